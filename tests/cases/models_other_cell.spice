* ------------------------------------------------------------------
* models_other_cell.spice    a netlist whose subcircuit has another name
* ------------------------------------------------------------------

.subckt idv_other_1 A B C Y VDD VSS
XN5 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP5 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends idv_other_1
