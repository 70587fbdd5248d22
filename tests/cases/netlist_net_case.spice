* ------------------------------------------------------------------
* netlist_net_case.spice    one net spelled in two cases
* ------------------------------------------------------------------

.subckt case_inv A Y VDD VSS
XN0 Y A vss VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
