* ------------------------------------------------------------------
* cell_crossing.spice    orders that trade wire length for crossings
* ------------------------------------------------------------------

.subckt cell_crossing A B C D VSS
XN0 D   B C   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 A   B D   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 VSS B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN3 VSS A D   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends cell_crossing
