* ------------------------------------------------------------------
* models_stuck.spice    majority whose output never leaves 0
* ------------------------------------------------------------------

.subckt idv_maj3_1 A B C Y VDD VSS

* inputs, loaded and left unused
XN0 VSS A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 VSS B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 VSS C VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

* output inverter with its input tied high
XN5 Y VDD VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP5 Y VDD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends idv_maj3_1
