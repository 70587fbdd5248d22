* ------------------------------------------------------------------
* cell_nand2.spice    two-input NAND for generator tests
* ------------------------------------------------------------------

.subckt cell_nand2 A B Y VDD VSS
XN0 Y  A n1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP0 Y  A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP1 Y  B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends cell_nand2
