# Upsets of idv_dfftmr_1

## 1. Design

The bench upset_dfftmr strikes the twelve storage nodes of idv_dfftmr_1, m, mb, s and sb of each copy, on the netlist that `signoff extract` writes. A strike is a double-exponential current of time constants 10 ps and 100 ps that pulls the node towards the rail of the value that it does not hold. D and CLK reach the cell through sg13g2_buf_1, and Q carries 10 fF.

The results below were made by `signoff run signoff/identicalvoter.toml`, which runs the bench at each corner, and this report was written from them by `python -m identicalvoter.studies.upsets report --report doc/reports/upsets_dfftmr.md` at commit 0b4d1f2.

## 2. Critical charges

Each node is struck while its latch holds, 250 ps after the CLK source starts the edge that closes the latch, rising for the master and falling for the slave. A node is upset when its copy's slave output is not within 10 % of vdd of the value clocked in at the next rising edge of CLK. The critical charge is found by 5 halvings of the range from 1 fC to 100 fC on a logarithmic scale, at each corner on its own. Each entry gives the greatest charge at which the node held and the least at which it was upset, in femtocoulombs, for both values that the node stores.

The critical charges at tt are listed below.

| node | latch | stores 1 | stores 0 |
|---|---|---|---|
| x1_m | master | 13.3 to 15.4 | 13.3 to 15.4 |
| x1_mb | master | 36.5 to 42.2 | 48.7 to 56.2 |
| x1_s | slave | 48.7 to 56.2 | 48.7 to 56.2 |
| x1_sb | slave | 13.3 to 15.4 | 13.3 to 15.4 |
| x2_m | master | 13.3 to 15.4 | 13.3 to 15.4 |
| x2_mb | master | 36.5 to 42.2 | 48.7 to 56.2 |
| x2_s | slave | 42.2 to 48.7 | 48.7 to 56.2 |
| x2_sb | slave | 13.3 to 15.4 | 13.3 to 15.4 |
| x3_m | master | 13.3 to 15.4 | 13.3 to 15.4 |
| x3_mb | master | 36.5 to 42.2 | 48.7 to 56.2 |
| x3_s | slave | 42.2 to 48.7 | 48.7 to 56.2 |
| x3_sb | slave | 13.3 to 15.4 | 13.3 to 15.4 |

At tt the least critical charge is 13.3 fC, at x1_m, x1_sb, x2_m, x2_sb, x3_m and x3_sb, storing either value. It meets the stretch row upset_dfftmr_qcrit, which asks for 5 fC.

The critical charges at ss are listed below.

| node | latch | stores 1 | stores 0 |
|---|---|---|---|
| x1_m | master | 10 to 11.5 | 8.66 to 10 |
| x1_mb | master | 27.4 to 31.6 | 36.5 to 42.2 |
| x1_s | slave | 31.6 to 36.5 | 42.2 to 48.7 |
| x1_sb | slave | 5.62 to 6.49 | 15.4 to 17.8 |
| x2_m | master | 10 to 11.5 | 8.66 to 10 |
| x2_mb | master | 27.4 to 31.6 | 36.5 to 42.2 |
| x2_s | slave | 27.4 to 31.6 | 42.2 to 48.7 |
| x2_sb | slave | 5.62 to 6.49 | 15.4 to 17.8 |
| x3_m | master | 10 to 11.5 | 8.66 to 10 |
| x3_mb | master | 27.4 to 31.6 | 36.5 to 42.2 |
| x3_s | slave | 27.4 to 31.6 | 42.2 to 48.7 |
| x3_sb | slave | 5.62 to 6.49 | 15.4 to 17.8 |

At ss the least critical charge is 5.62 fC, at x1_sb, x2_sb and x3_sb storing 1. It meets the stretch row upset_dfftmr_qcrit, which asks for 5 fC.

## 3. Single strikes

Every node is struck once while its latch holds, as above, and once at each of 150 ps and 50 ps before the CLK source starts the edge that closes its open latch. At the cell's CLK pin both lie inside the last 300 ps of the phase, which the bench checks in every run. The masters are struck so while CLK is low, where an ideal source on D would hide a strike that reaches the other copies through the shared input (finding F1 of the Design review of the architecture). Each strike carries twice the greatest charge that upset a node at that corner, with D at 1 and at 0. Q changes when it crosses half of vdd after the strike, and a copy is upset when its slave output is wrong at the next rising edge, or after it for a master struck while CLK is low.

At tt the strikes carried 112 fC, and their results are listed below.

| phase | latch | strikes | Q changed | copy upset |
|---|---|---|---|---|
| hold | master | 12 | 0 | 12 |
| hold | slave | 12 | 0 | 12 |
| open | master | 24 | 0 | 18 |
| open | slave | 24 | 0 | 16 |

At tt 0 of 72 single strikes changed Q, against the limit of none in upset_dfftmr_single.

At ss the strikes carried 97.4 fC, and their results are listed below.

| phase | latch | strikes | Q changed | copy upset |
|---|---|---|---|---|
| hold | master | 12 | 0 | 12 |
| hold | slave | 12 | 0 | 12 |
| open | master | 24 | 0 | 18 |
| open | slave | 24 | 0 | 14 |

At ss 0 of 72 single strikes changed Q, against the limit of none in upset_dfftmr_single.

## 4. Double strikes

The same strike is applied at once to the same node of two copies while their latches hold, for every pair of copies, every node and both values of D. Two upset copies outvote the third, so each strike that changes Q is a failure of the register, which the specification expects and upset_dfftmr_double asks to be shown at least once.

The double strikes that changed Q were 24 of 24 at tt and 24 of 24 at ss. Each pair of struck nodes is listed below with the change of Q at each corner and value of D.

| struck nodes | tt, D = 1 | tt, D = 0 | ss, D = 1 | ss, D = 0 |
|---|---|---|---|---|
| x1_m and x2_m | yes | yes | yes | yes |
| x1_mb and x2_mb | yes | yes | yes | yes |
| x1_s and x2_s | yes | yes | yes | yes |
| x1_sb and x2_sb | yes | yes | yes | yes |
| x1_m and x3_m | yes | yes | yes | yes |
| x1_mb and x3_mb | yes | yes | yes | yes |
| x1_s and x3_s | yes | yes | yes | yes |
| x1_sb and x3_sb | yes | yes | yes | yes |
| x2_m and x3_m | yes | yes | yes | yes |
| x2_mb and x3_mb | yes | yes | yes | yes |
| x2_s and x3_s | yes | yes | yes | yes |
| x2_sb and x3_sb | yes | yes | yes | yes |

## 5. Copy spacing

The least distance between the drain diffusions of storage nodes of two copies is 4.410 um, between x1_s and x2_m, measured on the cell's GDS. It meets the stretch row upset_dfftmr_spacing, which asks for 2 um.

## 6. Runs

Each corner runs its searches with D at 1 in one ngspice session and those with D at 0 in another, and its single and double strikes in two more, so the models are loaded four times. The runs and the ngspice time of each corner are listed below.

| corner | runs | core-minutes |
|---|---|---|
| tt | 216 | 2.01 |
| ss | 216 | 1.83 |
