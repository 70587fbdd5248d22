* ------------------------------------------------------------------
* cell_strap.spice    gate nets that cross an inverter output
* ------------------------------------------------------------------

.subckt cell_strap VDD VSS
XL1 VSS G1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL2 VSS G2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL3 VSS G3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL4 VSS G4 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN  X   G4 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP  X   G4 VDD VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XR1 VSS G1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR2 VSS G2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR3 VSS G3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR4 VSS G4 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends cell_strap
