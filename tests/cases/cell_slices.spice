* ------------------------------------------------------------------
* cell_slices.spice    two buffers and a NAND as slices
* ------------------------------------------------------------------

.subckt cell_slices_buffer A Y VDD VSS
XN0 n   A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP0 n   A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN1 Y   n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP1 Y   n VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends cell_slices_buffer

.subckt cell_slices_nand A B Y VDD VSS
XN0 Y  A n1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP0 Y  A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP1 Y  B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends cell_slices_nand

.subckt cell_slices D Q VDD VSS
x1 D a VDD VSS cell_slices_buffer
x2 D b VDD VSS cell_slices_buffer
xv a b Q VDD VSS cell_slices_nand
.ends cell_slices
