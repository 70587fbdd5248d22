* ------------------------------------------------------------------
* cell_switch_pair.spice    master switches of a flip-flop copy
* ------------------------------------------------------------------

.subckt cell_switch_pair D CN CP MF VDD VSS
XN1 m  CN D  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 m  CP D  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN2 m  CP MF VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 m  CN MF VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ends cell_switch_pair
