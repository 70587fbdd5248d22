* ------------------------------------------------------------------
* cell_pin.spice    a pin net inside nested gate nets
* ------------------------------------------------------------------

.subckt cell_pin P VSS
XL1 VSS G1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL2 VSS G2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL3 VSS G3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL4 VSS G4 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL5 VSS G5 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL6 VSS G6 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL7 VSS G7 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XM  VSS P  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR1 VSS G1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR2 VSS G2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR3 VSS G3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR4 VSS G4 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR5 VSS G5 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR6 VSS G6 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR7 VSS G7 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends cell_pin
