* ------------------------------------------------------------------
* compare_switched_input.spice    register stand-in with a switched D load
* ------------------------------------------------------------------

* While CLK is low a transmission gate joins D to 20 fF, and while CLK is high it
* is off, so D draws about 20 fF more charge in the low phase. Q follows D through
* two inverters.
.subckt compare_switched_input Q CLK D VDD VSS
XN0 clk_b CLK   VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP0 clk_b CLK   VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XN1 held  clk_b D   VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP1 held  CLK   D   VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
C0  held  VSS 20f
XN2 d_b   D     VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP2 d_b   D     VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XN3 Q     d_b   VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP3 Q     d_b   VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends compare_switched_input
