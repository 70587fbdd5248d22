* ------------------------------------------------------------------
* dfftmr_unbuffered.spice    register whose D drives every master switch
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* One copy: transmission-gate master-slave flip-flop
* ------------------------------------------------------------------

* The master stores m and mb and is transparent while CLK is low. The slave stores
* sb and s and takes mb while CLK is high, so s follows D after the rising edge.
.subckt idv_dfftmr_copy D CLK s VDD VSS

* clock inverters
XCN0 cn  CLK VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XCP0 cn  CLK VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XCN1 cp  cn  VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XCP1 cp  cn  VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1

* master input switch, on while CLK is low
XTN1 m   cn  D   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XTP1 m   cp  D   VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* master loop
XIN1 mb  m   VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XIP1 mb  m   VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XIN2 mf  mb  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XIP2 mf  mb  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XTN2 m   cp  mf  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XTP2 m   cn  mf  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* slave input switch, on while CLK is high
XTN3 sb  cp  mb  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XTP3 sb  cn  mb  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* slave loop
XIN3 s   sb  VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XIP3 s   sb  VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XIN4 sf  s   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XIP4 sf  s   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XTN4 sb  cn  sf  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XTP4 sb  cp  sf  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

.ends idv_dfftmr_copy

* ------------------------------------------------------------------
* Voter: mirror majority gate and output inverter
* ------------------------------------------------------------------

.subckt idv_dfftmr_voter A B C Y VDD VSS

* inverting majority, pull-down
XN0 n2  A  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 yb  B  n2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 n1  A  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN3 n1  B  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN4 yb  C  n1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

* inverting majority, pull-up
XP0 p2  A  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP1 yb  B  p2  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP2 p1  A  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP3 p1  B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP4 yb  C  p1  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* output inverter, the drive of sg13g2_dfrbp_1
XN5 Y   yb VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP5 Y   yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends idv_dfftmr_voter

* ------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------

* The schematic of idv_dfftmr_1 before its input stage, kept for the strike case of
* design review F1.
.subckt dfftmr_unbuffered D CLK Q VDD VSS
x1 D CLK x1_s VDD VSS idv_dfftmr_copy
x2 D CLK x2_s VDD VSS idv_dfftmr_copy
x3 D CLK x3_s VDD VSS idv_dfftmr_copy
xv x1_s x2_s x3_s Q VDD VSS idv_dfftmr_voter
.ends dfftmr_unbuffered
