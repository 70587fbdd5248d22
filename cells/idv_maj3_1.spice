* ------------------------------------------------------------------
* idv_maj3_1.spice    majority of three, mirror gate and inverter
* ------------------------------------------------------------------

.subckt idv_maj3_1 A B C Y VDD VSS

* inverting majority, pull-down
XN0 n2  A  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 yb  B  n2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 n1  A  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN3 n1  B  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN4 yb  C  n1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

* inverting majority, pull-up
XP0 p2  A  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP1 yb  B  p2  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP2 p1  A  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP3 p1  B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP4 yb  C  p1  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* output inverter
XN5 Y   yb VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP5 Y   yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends idv_maj3_1
