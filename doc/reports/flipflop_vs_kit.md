# idv_dfftmr_1 against the kit's sg13g2_dfrbp_1

## 1. Design

The triplicated flip-flop idv_dfftmr_1 is compared with the kit's flip-flop sg13g2_dfrbp_1, whose RESET_B is held high. Both sample D on the rising edge of CLK.

This report was written by `python -m identicalvoter.studies.compare_flipflop --report doc/reports/flipflop_vs_kit.md` at commit abaf519. `make compare` extracts the netlists with `signoff extract` and then runs that command.

## 2. Benches

Both cells are simulated with ngspice from the flat netlists that `signoff extract` writes, with their wire capacitors and the kit's device models, at the corners listed below.

| corner | process | supply | temperature |
|---|---|---|---|
| tt | tt | 1.2 V | 25 C |
| ss | ss | 1.08 V | 125 C |

Every run first writes the starting state with a clock pulse of 20 ps edges. The measured CLK edge is a straight ramp whose 20 % to 80 % time is the stated slew, and Q carries the stated load. CLK to Q is taken at 50 % of the supply, with D moved 1 ns before CLK.

Setup and hold are found at a data and clock slew of 0.1 ns and a load of 4 fF, by 9 halvings of the bracket from -300 ps to 700 ps. Setup is the least time from the 50 % point of D to that of CLK at which the new value is captured, and hold the least time from CLK to D's return to its old value at which it is still captured. A point passes for idv_dfftmr_1 only when the master and slave storage nodes of all three copies hold the new value and each copy's slave output settles at most 1.1 times later than with D far from the edge. sg13g2_dfrbp_1 has no copies, so it is judged at Q by the same rule.

The energy per clock cycle is the energy that every source delivers, the supply, CLK and D, over a rising and a falling edge of CLK 1.5 ns apart. The window opens 0.5 ns before CLK rises. With Q unchanged D holds the stored value, and with Q toggling D moves to the other value as the window opens. The C V^2 that charges the load is left out, and each figure is the mean of both stored values. The leakage is the power that every source delivers, as the Liberty counts it, at the end of a run that holds each stored value for 4 us with CLK low and with CLK high, as the characterisation holds it, because nodes that float behind an open clocked inverter settle slowly. The area is the LEF width times the row height. The whole comparison took 240 ngspice runs, 8.3 core-minutes.

## 3. Corner tt

The figures at corner tt (1.2 V, 25 C) are listed below. The ratio is that of idv_dfftmr_1 to sg13g2_dfrbp_1, so a ratio below 1 favours idv_dfftmr_1.

| figure | clock slew | load | idv_dfftmr_1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|---|---|
| CLK to Q rise (ps) | 0.02 ns | 1 fF | 282 | 161 | 1.75 |
| CLK to Q rise (ps) | 0.1 ns | 10 fF | 346 | 222 | 1.55 |
| CLK to Q rise (ps) | 0.5 ns | 50 fF | 582 | 433 | 1.34 |
| CLK to Q fall (ps) | 0.02 ns | 1 fF | 258 | 160 | 1.61 |
| CLK to Q fall (ps) | 0.1 ns | 10 fF | 319 | 218 | 1.46 |
| CLK to Q fall (ps) | 0.5 ns | 50 fF | 537 | 404 | 1.33 |
| energy per clock cycle, Q unchanged (fJ) | 0.1 ns | 4 fF | 76.8 | 22.5 | 3.42 |
| energy per clock cycle, Q toggling (fJ) | 0.1 ns | 4 fF | 149 | 54.2 | 2.74 |
| leakage, mean of four states (pW) |  |  | 911 | 520 | 1.75 |
| leakage, worst state (pW) |  |  | 926 | 586 | 1.58 |
| area (um2) |  |  | 154 | 52.6 | 2.93 |

Setup and hold at corner tt are listed below, with the difference of idv_dfftmr_1 less sg13g2_dfrbp_1.

| figure | idv_dfftmr_1 | sg13g2_dfrbp_1 | difference |
|---|---|---|---|
| setup, D rising (ps) | -12.9 | 163 | -176 |
| setup, D falling (ps) | 32.0 | 147 | -115 |
| hold, D rising (ps) | 77.0 | -22.7 | 99.6 |
| hold, D falling (ps) | -7.03 | -40.2 | 33.2 |

## 4. Corner ss

The figures at corner ss (1.08 V, 125 C) are listed below. The ratio is that of idv_dfftmr_1 to sg13g2_dfrbp_1, so a ratio below 1 favours idv_dfftmr_1.

| figure | clock slew | load | idv_dfftmr_1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|---|---|
| CLK to Q rise (ps) | 0.02 ns | 1 fF | 457 | 254 | 1.80 |
| CLK to Q rise (ps) | 0.1 ns | 10 fF | 538 | 333 | 1.62 |
| CLK to Q rise (ps) | 0.5 ns | 50 fF | 874 | 641 | 1.36 |
| CLK to Q fall (ps) | 0.02 ns | 1 fF | 405 | 257 | 1.57 |
| CLK to Q fall (ps) | 0.1 ns | 10 fF | 483 | 332 | 1.46 |
| CLK to Q fall (ps) | 0.5 ns | 50 fF | 799 | 615 | 1.30 |
| energy per clock cycle, Q unchanged (fJ) | 0.1 ns | 4 fF | 62.7 | 18.3 | 3.43 |
| energy per clock cycle, Q toggling (fJ) | 0.1 ns | 4 fF | 121 | 43.9 | 2.76 |
| leakage, mean of four states (pW) |  |  | 4897 | 2626 | 1.86 |
| leakage, worst state (pW) |  |  | 4924 | 2997 | 1.64 |
| area (um2) |  |  | 154 | 52.6 | 2.93 |

Setup and hold at corner ss are listed below, with the difference of idv_dfftmr_1 less sg13g2_dfrbp_1.

| figure | idv_dfftmr_1 | sg13g2_dfrbp_1 | difference |
|---|---|---|---|
| setup, D rising (ps) | -20.7 | 274 | -295 |
| setup, D falling (ps) | 45.7 | 245 | -199 |
| hold, D rising (ps) | 106 | -18.8 | 125 |
| hold, D falling (ps) | -8.98 | -50.0 | 41.0 |
