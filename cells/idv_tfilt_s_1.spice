* ------------------------------------------------------------------
* idv_tfilt_s_1.spice    short transient filter, guard stage and keeper
* ------------------------------------------------------------------

.subckt idv_tfilt_s_1 A X VDD VSS

* input inverter
XN0  ab   A    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0  ab   A    VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* Delay line of four inverters, each with a stacked PMOS. The rising edges through
* the stacks carry most of the delay, because a PMOS in full gate drive slows less
* from tt to ss than an NMOS.
XN1  d1   ab   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP1  p1   ab   VDD  VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
XP2  d1   ab   p1   VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
XN2  d2   d1   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP3  p2   d1   VDD  VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
XP4  d2   d1   p2   VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
XN3  d3   d2   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP5  p3   d2   VDD  VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
XP6  d3   d2   p3   VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
XN4  abd  d3   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP7  p4   d3   VDD  VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
XP8  abd  d3   p4   VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1

* Gate-capacitance loads on the line, NMOS with source and drain on VSS. Their
* channel inverts later in a rising edge at ss, where the threshold is higher and
* vdd lower, so they add less delay there than a fixed capacitance would.
XC2  VSS  d2   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XC3  VSS  d2   VSS  VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 m=1
XC4  VSS  d3   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XC5  VSS  abd  VSS  VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 m=1

* Guard stage. The undelayed input drives the devices at the rails, so that a
* pulse on it cannot share the charge of the stack with the guard node.
XN5  gn   ab   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XN6  g    abd  gn   VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP9  gp   ab   VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP10 g    abd  gp   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* Level-restoring keeper, a stack of three. A single device as weak would be
* narrower than the least PMOS that holds a contact on the generator's rows.
XP11 k1   gb   VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP12 k2   gb   k1   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP13 g    gb   k2   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* output buffer
XN7  gb   g    VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP14 gb   g    VDD  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN8  X    gb   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP15 X    gb   VDD  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends idv_tfilt_s_1
