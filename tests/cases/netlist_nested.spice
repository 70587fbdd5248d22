* ------------------------------------------------------------------
* netlist_nested.spice    subckt opened inside another
* ------------------------------------------------------------------

.subckt case_outer A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.subckt case_inner A Y VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
.ends
