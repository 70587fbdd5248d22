* ------------------------------------------------------------------
* idv_dfftmr_1.spice    triplicated D flip-flop with majority voter
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* One copy: input inverter and transmission-gate master-slave flip-flop
* ------------------------------------------------------------------

* The copy takes the buffered D on db through an input inverter of its own, so the
* net that joins the copies meets only gates, and every copy stores the inverse of
* D. The master stores m and mb and is transparent while CLK is low. The slave
* stores sb and s and takes mb while CLK is high, so s follows the inverse of D
* after the rising edge.
.subckt idv_dfftmr_copy db CLK s VDD VSS

* input inverter
XNI0 dn  db  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPI0 dn  db  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* clock inverters
XCN0 cn  CLK VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XCP0 cn  CLK VDD VDD sg13_lv_pmos w=0.61u l=0.13u ng=1 m=1
XCN1 cp  cn  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XCP1 cp  cn  VDD VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1

* master input switch, on while CLK is low
XTN1 m   cn  dn  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XTP1 m   cp  dn  VDD sg13_lv_pmos w=0.61u l=0.13u ng=1 m=1

* The keepers and feedback switches are at the least width that holds a contact of
* its own. They hold a node only while its input switch is off, and any more width
* loads cn and cp.

* master loop
XIN1 mb  m   VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XIP1 mb  m   VDD VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XIN2 mf  mb  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XIP2 mf  mb  VDD VDD sg13_lv_pmos w=0.61u l=0.13u ng=1 m=1
XTN2 m   cp  mf  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XTP2 m   cn  mf  VDD sg13_lv_pmos w=0.61u l=0.13u ng=1 m=1

* slave input switch, on while CLK is high
XTN3 sb  cp  mb  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XTP3 sb  cn  mb  VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1

* slave loop
XIN3 s   sb  VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XIP3 s   sb  VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XIN4 sf  s   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XIP4 sf  s   VDD VDD sg13_lv_pmos w=0.61u l=0.13u ng=1 m=1
XTN4 sb  cn  sf  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XTP4 sb  cp  sf  VDD sg13_lv_pmos w=0.61u l=0.13u ng=1 m=1

.ends idv_dfftmr_copy

* ------------------------------------------------------------------
* Voter: inverting mirror majority gate
* ------------------------------------------------------------------

* The copies store the inverse of D, so the inverting majority gate drives Q itself
* and gives D back.
.subckt idv_dfftmr_voter A B C Y VDD VSS

* inverting majority, pull-down
XN0 n2  A  VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XN1 Y   B  n2  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XN2 n1  A  VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XN3 n1  B  VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XN4 Y   C  n1  VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1

* inverting majority, pull-up
XP0 p2  A  VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XP1 Y   B  p2  VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XP2 p1  A  VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XP3 p1  B  VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XP4 Y   C  p1  VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1

.ends idv_dfftmr_voter

* ------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------

* D meets one small gate in both clock phases, and db drives the three copies.
.subckt idv_dfftmr_input D db VDD VSS
XN0 dn  D   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 dn  D   VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN1 db  dn  VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP1 db  dn  VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends idv_dfftmr_input

* ------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------

* The copy outputs carry the names of the slave storage nodes, so that the netlist
* that signoff extract writes keeps x1_s, x2_s and x3_s beside x1_m and the rest.
.subckt idv_dfftmr_1 D CLK Q VDD VSS
xi D db VDD VSS idv_dfftmr_input
x1 db CLK x1_s VDD VSS idv_dfftmr_copy
x2 db CLK x2_s VDD VSS idv_dfftmr_copy
x3 db CLK x3_s VDD VSS idv_dfftmr_copy
xv x1_s x2_s x3_s Q VDD VSS idv_dfftmr_voter
.ends idv_dfftmr_1
