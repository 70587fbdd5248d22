* ------------------------------------------------------------------
* cell_switch.spice    one transmission gate for generator tests
* ------------------------------------------------------------------

.subckt cell_switch A CN CP Y VDD VSS
XN0 Y CN A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 Y CP A VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ends cell_switch
