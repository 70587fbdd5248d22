* ------------------------------------------------------------------
* cell_two_switches.spice    two switches with no common terminal
* ------------------------------------------------------------------

.subckt cell_two_switches A B P Q X Y VDD VSS
XN0 X A P VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP0 X A P VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN1 Y B Q VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP1 Y B Q VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends cell_two_switches
