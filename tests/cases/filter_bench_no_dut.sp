* filter bench with no instance XDUT
* ------------------------------------------------------------------
* filter_bench_no_dut.sp    bench case without the device under test
* ------------------------------------------------------------------

VDD VDD 0 {vdd}
VSS VSS 0 0

.end
