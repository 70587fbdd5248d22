* ------------------------------------------------------------------
* netlist_good.spice    inverting majority, mirror form
* ------------------------------------------------------------------

.SUBCKT case_mai3 A B C Y VDD VSS

* pull-down
XN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 n2 A VSS VSS sg13_lv_nmos w=740n l=130n ng=1 m=1
XN3 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 Y C n2 VSS sg13_lv_nmos
+ w=0.74u l=0.13u ng=1 m=1

* pull-up
xp0 p1 A VDD VDD SG13_LV_PMOS w=1.12u l=0.13u ng=1 m=1
XP1 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP3 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP4 Y C p2 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1

.ends case_mai3
