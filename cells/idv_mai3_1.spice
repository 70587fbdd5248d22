* ------------------------------------------------------------------
* idv_mai3_1.spice    inverting majority of three, mirror form
* ------------------------------------------------------------------

.subckt idv_mai3_1 A B C Y VDD VSS

* pull-down: A.B or C.(A+B)
XN0 n2  A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 Y   B n2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 n1  A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN3 n1  B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN4 Y   C n1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

* pull-up: the same network in PMOS
XP0 p2  A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP1 Y   B p2  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP2 p1  A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP3 p1  B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP4 Y   C p1  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

.ends idv_mai3_1
