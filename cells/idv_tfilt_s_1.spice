* ------------------------------------------------------------------
* idv_tfilt_s_1.spice    short transient filter, guard stage and keeper
* ------------------------------------------------------------------

.subckt idv_tfilt_s_1 A X VDD VSS

* input inverter
XN0  ab   A    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0  ab   A    VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* Delay line of four inverters, each with a stacked PMOS, and the last with a
* stacked NMOS as well. Stacks of minimum length fit the generator's gate pitch,
* where long gates would not. The sizes set the filter width near the middle of
* its limits at both corners on the extracted cell.
XN1  d1   ab   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP1  p1   ab   VDD  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP2  d1   ab   p1   VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XN2  d2   d1   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP3  p2   d1   VDD  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP4  d2   d1   p2   VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XN3  d3   d2   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP5  p3   d2   VDD  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP6  d3   d2   p3   VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XN4  n4   d3   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XN5  abd  d3   n4   VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP7  p4   d3   VDD  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP8  abd  d3   p4   VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1

* Guard stage. The undelayed input drives the devices at the rails, so that a
* pulse on it cannot share the charge of the stack with the guard node.
XN6  gn   ab   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XN7  g    abd  gn   VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP9  gp   ab   VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP10 g    abd  gp   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* Level-restoring keeper, a stack of three. A single device as weak would be
* narrower than the least PMOS that holds a contact on the generator's rows.
XP11 k1   gb   VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP12 k2   gb   k1   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP13 g    gb   k2   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* output buffer
XN8  gb   g    VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP14 gb   g    VDD  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN9  X    gb   VSS  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP15 X    gb   VDD  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends idv_tfilt_s_1
