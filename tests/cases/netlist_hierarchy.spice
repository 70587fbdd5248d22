* ------------------------------------------------------------------
* netlist_hierarchy.spice    a cell of two instances
* ------------------------------------------------------------------

.subckt case_pair A Y VDD VSS
x1 A  mid VDD VSS case_inv
x2 mid Y  VDD VSS case_inv
.ends case_pair

.subckt case_inv A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends case_inv
