* ------------------------------------------------------------------
* compare_standin.spice    register stand-in of known switched capacitance
* ------------------------------------------------------------------

* CLK drives an inverter whose output carries 50 fF, and Q follows D through two
* inverters, so that a clock cycle draws about 50 fF times vdd squared from VDD.
.subckt compare_standin Q CLK D VDD VSS
XN0 clk_b CLK VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP0 clk_b CLK VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
C0  clk_b VSS 50f
XN1 d_b   D     VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP1 d_b   D     VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XN2 Q     d_b   VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP2 Q     d_b   VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends compare_standin
