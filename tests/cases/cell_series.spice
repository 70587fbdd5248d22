* ------------------------------------------------------------------
* cell_series.spice    series devices inside nested gate nets
* ------------------------------------------------------------------

.subckt cell_series VSS
XL1 VSS G1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL2 VSS G2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XL3 VSS G3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XS1 S   B  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XS2 VSS B  S   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR3 VSS G3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR2 VSS G2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XR1 VSS G1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends cell_series
