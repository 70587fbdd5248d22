* ------------------------------------------------------------------
* sequential_standin.spice    one-copy flip-flop with labelled storage
* ------------------------------------------------------------------

* A transmission-gate master and slave with the storage labels of one copy, x1, behind
* an input inverter, so that its nodes hold the inverse of D as the library's copies
* do. The inverted clock x1_cn carries 50 fF, so that each rise of x1_cn, on the falling
* edge of CLK, draws about 50 fF times vdd squared from VDD. Its inverter is wide, so
* that x1_cn settles within the 0.3 ns between the written state and a measured edge.
.subckt sequential_standin D CLK Q VDD VSS

* clock inverters
XN0 x1_cn CLK   VSS VSS sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1
XP0 x1_cn CLK   VDD VDD sg13_lv_pmos w=3.0u  l=0.13u ng=1 m=1
XN1 x1_cp x1_cn VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP1 x1_cp x1_cn VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
C0  x1_cn VSS 50f

* input inverter
XN11 x1_dn D    VSS   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP11 x1_dn D    VDD   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* master, open while CLK is low
XN2 x1_dn x1_cn x1_m  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP2 x1_dn x1_cp x1_m  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN3 x1_mb x1_m  VSS   VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP3 x1_mb x1_m  VDD   VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XN4 x1_mf x1_mb VSS   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN5 x1_m  x1_cp x1_mf VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4 x1_mg x1_mb VDD   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP5 x1_m  x1_cn x1_mg VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* slave, open while CLK is high
XN6 x1_mb x1_cp x1_sb VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP6 x1_mb x1_cn x1_sb VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN7 x1_s  x1_sb VSS   VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP7 x1_s  x1_sb VDD   VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XN8 x1_sf x1_s  VSS   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN9 x1_sb x1_cn x1_sf VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP8 x1_sg x1_s  VDD   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XP9 x1_sb x1_cp x1_sg VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* output, with a narrow pull-up so that Q rises more slowly than it falls
XN10 Q x1_s  VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP10 Q x1_s  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends sequential_standin
