* ------------------------------------------------------------------
* cell_narrow_pmos.spice    NAND3 with one PMOS too narrow to contact
* ------------------------------------------------------------------

.subckt cell_narrow_pmos A B C Y VDD VSS
XN0 Y  A n1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 n1 B n2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 n2 C VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP0 Y  A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP1 Y  B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP2 Y  C VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends cell_narrow_pmos
