* tfilt_s    one pulse through the short transient filter
* ------------------------------------------------------------------
* tfilt_s.sp    short transient filter on one pulse
* ------------------------------------------------------------------

* The runner, identicalvoter.studies.filters, adds the pulse source VA on A, the
* 5 fF load on X and the transient, and repeats the run for every pulse width.
XDUT A X VDD VSS idv_tfilt_s_1

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

.end
