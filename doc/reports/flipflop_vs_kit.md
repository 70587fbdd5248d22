# idv_dfftmr_1 against the kit's sg13g2_dfrbp_1

## 1. Design

The triplicated flip-flop idv_dfftmr_1 is compared with the kit's flip-flop sg13g2_dfrbp_1, whose RESET_B is held high. Both sample D on the rising edge of CLK.

This report was written by `python -m identicalvoter.studies.compare_flipflop --report doc/reports/flipflop_vs_kit.md` at commit 4908007. `make compare` extracts the netlists with `signoff extract` and then runs that command.

## 2. Benches

Both cells are simulated with ngspice from the flat netlists that `signoff extract` writes, with their wire capacitors and the kit's device models, at the corners listed below.

| corner | process | supply | temperature |
|---|---|---|---|
| tt | tt | 1.2 V | 25 C |
| ss | ss | 1.08 V | 125 C |

Every run first writes the starting state with a clock pulse of 20 ps edges. The measured CLK edge is a straight ramp whose 20 % to 80 % time is the stated slew, and Q carries the stated load. CLK to Q is taken at 50 % of the supply, with D moved 1 ns before CLK.

Setup and hold are found at a data and clock slew of 0.05 ns and a load of 10 fF, by 9 halvings of the bracket from -300 ps to 700 ps. Setup is the least time from the 50 % point of D to that of CLK at which the new value is captured, and hold the least time from CLK to D's return to its old value at which it is still captured. A point passes for idv_dfftmr_1 only when the master and slave storage nodes of all three copies hold the new value and each copy's slave output settles at most 1.1 times later than with D far from the edge. sg13g2_dfrbp_1 has no copies, so it is judged at Q by the same rule.

The energy per clock cycle is the energy that every source delivers, the supply, CLK and D, over a rising and a falling edge of CLK 1.5 ns apart. The window opens 0.5 ns before CLK rises. With Q unchanged D holds the stored value, and with Q toggling D moves to the other value as the window opens. The C V^2 that charges the load is left out, and each figure is the mean of both stored values. The capacitance of D is the charge that D draws on an edge of 0.05 ns, divided by the supply, with CLK held low after the state is written and with CLK held high after the edge. It is the mean of both D edges and both stored values, and the Liberty's figure of each cell is listed beside it. The leakage is the power that every source delivers, as the Liberty counts it, at the end of a run that holds each stored value for 4 us with CLK low and with CLK high, as the characterisation holds it, because nodes that float behind an open clocked inverter settle slowly. The area is the LEF width times the row height. The whole comparison took 264 ngspice runs, 11.4 core-minutes.

## 3. Corner tt

The figures at corner tt (1.2 V, 25 C) are listed below. The ratio is that of idv_dfftmr_1 to sg13g2_dfrbp_1, so a ratio below 1 favours idv_dfftmr_1.

| figure | clock slew | load | idv_dfftmr_1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|---|---|
| CLK to Q rise (ps) | 0.02 ns | 1 fF | 174 | 161 | 1.08 |
| CLK to Q rise (ps) | 0.05 ns | 10 fF | 216 | 202 | 1.07 |
| CLK to Q rise (ps) | 0.1 ns | 10 fF | 238 | 222 | 1.07 |
| CLK to Q rise (ps) | 0.5 ns | 50 fF | 447 | 433 | 1.03 |
| CLK to Q fall (ps) | 0.02 ns | 1 fF | 183 | 160 | 1.14 |
| CLK to Q fall (ps) | 0.05 ns | 10 fF | 220 | 197 | 1.12 |
| CLK to Q fall (ps) | 0.1 ns | 10 fF | 241 | 218 | 1.11 |
| CLK to Q fall (ps) | 0.5 ns | 50 fF | 418 | 404 | 1.03 |
| energy per clock cycle, Q unchanged (fJ) | 0.05 ns | 10 fF | 74.3 | 23.0 | 3.24 |
| energy per clock cycle, Q toggling (fJ) | 0.05 ns | 10 fF | 168 | 54.9 | 3.06 |
| capacitance of D, CLK low (fF) | 0.05 ns |  | 2.49 | 2.05 | 1.21 |
| capacitance of D, CLK high (fF) | 0.05 ns |  | 2.49 | 2.05 | 1.21 |
| capacitance of D in the Liberty (fF) |  |  | 2.49 | 1.55 | 1.60 |
| leakage, mean of four states (pW) |  |  | 1114 | 520 | 2.14 |
| leakage, worst state (pW) |  |  | 1131 | 586 | 1.93 |
| area (um2) |  |  | 169 | 52.6 | 3.21 |

Setup and hold at corner tt are listed below, with the difference of idv_dfftmr_1 less sg13g2_dfrbp_1.

| figure | idv_dfftmr_1 | sg13g2_dfrbp_1 | difference |
|---|---|---|---|
| setup, D rising (ps) | 206 | 161 | 44.9 |
| setup, D falling (ps) | 184 | 147 | 37.1 |
| hold, D rising (ps) | -155 | -20.7 | -135 |
| hold, D falling (ps) | -109 | -36.3 | -72.3 |

## 4. Corner ss

The figures at corner ss (1.08 V, 125 C) are listed below. The ratio is that of idv_dfftmr_1 to sg13g2_dfrbp_1, so a ratio below 1 favours idv_dfftmr_1.

| figure | clock slew | load | idv_dfftmr_1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|---|---|
| CLK to Q rise (ps) | 0.02 ns | 1 fF | 294 | 254 | 1.16 |
| CLK to Q rise (ps) | 0.05 ns | 10 fF | 353 | 310 | 1.14 |
| CLK to Q rise (ps) | 0.1 ns | 10 fF | 376 | 333 | 1.13 |
| CLK to Q rise (ps) | 0.5 ns | 50 fF | 684 | 641 | 1.07 |
| CLK to Q fall (ps) | 0.02 ns | 1 fF | 295 | 257 | 1.15 |
| CLK to Q fall (ps) | 0.05 ns | 10 fF | 346 | 309 | 1.12 |
| CLK to Q fall (ps) | 0.1 ns | 10 fF | 369 | 332 | 1.11 |
| CLK to Q fall (ps) | 0.5 ns | 50 fF | 634 | 615 | 1.03 |
| energy per clock cycle, Q unchanged (fJ) | 0.05 ns | 10 fF | 60.6 | 18.7 | 3.23 |
| energy per clock cycle, Q toggling (fJ) | 0.05 ns | 10 fF | 138 | 44.5 | 3.10 |
| capacitance of D, CLK low (fF) | 0.05 ns |  | 2.42 | 2.00 | 1.21 |
| capacitance of D, CLK high (fF) | 0.05 ns |  | 2.42 | 2.00 | 1.21 |
| capacitance of D in the Liberty (fF) |  |  | 2.42 | 1.46 | 1.65 |
| leakage, mean of four states (pW) |  |  | 5896 | 2626 | 2.25 |
| leakage, worst state (pW) |  |  | 6458 | 2997 | 2.15 |
| area (um2) |  |  | 169 | 52.6 | 3.21 |

Setup and hold at corner ss are listed below, with the difference of idv_dfftmr_1 less sg13g2_dfrbp_1.

| figure | idv_dfftmr_1 | sg13g2_dfrbp_1 | difference |
|---|---|---|---|
| setup, D rising (ps) | 341 | 274 | 66.4 |
| setup, D falling (ps) | 307 | 245 | 62.5 |
| hold, D rising (ps) | -251 | -22.7 | -229 |
| hold, D falling (ps) | -173 | -48.0 | -125 |
