# Voters against the kit's composites

## 1. Design

The voters idv_maj3_1 and idv_mai3_1 are compared with the composites that build the same functions from the kit's sg13g2_stdcell cells. The composites are listed below.

| project cell | function | kit composite |
|---|---|---|
| idv_maj3_1 | Y = majority(A, B, C) | Y = sg13g2_nand2_1(sg13g2_nand2_1(A, B), sg13g2_o21ai_1(A1 = A, A2 = B, B1 = C)) |
| idv_mai3_1 | Y = not majority(A, B, C) | sg13g2_a21o_1 (A1 = B, A2 = C, B1 = A) driving B1 of sg13g2_o21ai_1 (A1 = B, A2 = C) |

This report was written by `python -m identicalvoter.studies.compare --report doc/reports/voters_vs_kit.md` at commit abaf519. `make compare` extracts the netlists with `signoff extract` and then runs that command.

## 2. Benches

Every circuit is simulated with ngspice from the flat netlists that `signoff extract` writes, with their wire capacitors and the kit's device models, at the corners of the specification listed below.

| corner | process | supply | temperature |
|---|---|---|---|
| tt | tt | 1.2 V | 25 C |
| ss | ss | 1.08 V | 125 C |

The switching input is a straight ramp whose 20 % to 80 % time is the stated slew, and Y carries the stated load to ground. Delays are measured at 50 % of the supply. The side inputs are held at the levels listed below, which let the switching input through to Y.

| switching input | A | B | C |
|---|---|---|---|
| A | ramp | 1 | 0 |
| B | 0 | ramp | 1 |
| C | 1 | 0 | ramp |

The energy per Y transition is the energy drawn from the supply over one rise and one fall of Y, less the C V^2 that charges the load, divided by two. The leakage is the power that every source delivers, the supply and the three inputs, as the Liberty counts it, in each of the eight input states. Each state is solved as an operating point, in which Y is also checked against the cell's function. The area of a project cell is its LEF width times the row height of 3.78 um, and that of a composite is the sum of the SIZE of its cells in the kit's sg13g2_stdcell LEF. The whole comparison took 32 ngspice runs.

## 3. Corner tt

The figures at corner tt (1.2 V, 25 C) are listed below. Each project cell stands beside its kit composite, in the column headed kit, and the ratio is that of the project cell to the composite, so a ratio below 1 favours the project cell.

| figure | input | slew | load | idv_maj3_1 | kit | ratio | idv_mai3_1 | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|
| Y rise delay (ps) | A | 0.02 ns | 1 fF | 87.9 | 63.1 | 1.39 | 55.8 | 120 | 0.47 |
| Y rise delay (ps) | A | 0.1 ns | 10 fF | 149 | 122 | 1.22 | 143 | 181 | 0.79 |
| Y rise delay (ps) | A | 0.5 ns | 50 fF | 371 | 320 | 1.16 | 528 | 410 | 1.29 |
| Y rise delay (ps) | B | 0.02 ns | 1 fF | 91.9 | 73.7 | 1.25 | 59.8 | 119 | 0.50 |
| Y rise delay (ps) | B | 0.1 ns | 10 fF | 156 | 129 | 1.21 | 148 | 179 | 0.83 |
| Y rise delay (ps) | B | 0.5 ns | 50 fF | 377 | 317 | 1.19 | 556 | 392 | 1.42 |
| Y rise delay (ps) | C | 0.02 ns | 1 fF | 83.9 | 73.3 | 1.14 | 38.5 | 54.7 | 0.70 |
| Y rise delay (ps) | C | 0.1 ns | 10 fF | 146 | 131 | 1.11 | 126 | 147 | 0.86 |
| Y rise delay (ps) | C | 0.5 ns | 50 fF | 370 | 329 | 1.12 | 533 | 573 | 0.93 |
| Y fall delay (ps) | A | 0.02 ns | 1 fF | 103 | 58.5 | 1.76 | 46.7 | 92.8 | 0.50 |
| Y fall delay (ps) | A | 0.1 ns | 10 fF | 163 | 128 | 1.28 | 122 | 165 | 0.74 |
| Y fall delay (ps) | A | 0.5 ns | 50 fF | 357 | 362 | 0.99 | 463 | 419 | 1.10 |
| Y fall delay (ps) | B | 0.02 ns | 1 fF | 119 | 114 | 1.04 | 44.5 | 109 | 0.41 |
| Y fall delay (ps) | B | 0.1 ns | 10 fF | 177 | 185 | 0.96 | 120 | 171 | 0.70 |
| Y fall delay (ps) | B | 0.5 ns | 50 fF | 393 | 461 | 0.85 | 459 | 406 | 1.13 |
| Y fall delay (ps) | C | 0.02 ns | 1 fF | 95.2 | 71.2 | 1.34 | 38.5 | 38.0 | 1.01 |
| Y fall delay (ps) | C | 0.1 ns | 10 fF | 158 | 144 | 1.10 | 114 | 104 | 1.10 |
| Y fall delay (ps) | C | 0.5 ns | 50 fF | 365 | 399 | 0.92 | 468 | 404 | 1.16 |
| energy per Y transition (fJ) | A | 0.02 ns | 1 fF | 8.77 | 6.93 | 1.26 | 4.42 | 12.4 | 0.36 |
| energy per Y transition (fJ) | A | 0.1 ns | 10 fF | 8.87 | 6.89 | 1.29 | 4.38 | 12.4 | 0.35 |
| energy per Y transition (fJ) | A | 0.5 ns | 50 fF | 9.20 | 7.97 | 1.15 | 4.47 | 13.3 | 0.34 |
| energy per Y transition (fJ) | B | 0.02 ns | 1 fF | 9.18 | 8.51 | 1.08 | 4.05 | 12.0 | 0.34 |
| energy per Y transition (fJ) | B | 0.1 ns | 10 fF | 8.97 | 8.41 | 1.07 | 4.00 | 12.1 | 0.33 |
| energy per Y transition (fJ) | B | 0.5 ns | 50 fF | 9.24 | 9.06 | 1.02 | 4.12 | 12.8 | 0.32 |
| energy per Y transition (fJ) | C | 0.02 ns | 1 fF | 8.17 | 8.22 | 0.99 | 3.18 | 3.47 | 0.92 |
| energy per Y transition (fJ) | C | 0.1 ns | 10 fF | 8.03 | 8.12 | 0.99 | 3.19 | 3.44 | 0.93 |
| energy per Y transition (fJ) | C | 0.5 ns | 50 fF | 8.60 | 9.20 | 0.93 | 3.38 | 3.62 | 0.93 |
| leakage, mean of eight states (pW) |  |  |  | 191 | 291 | 0.66 | 134 | 265 | 0.50 |
| leakage, worst state (pW) |  |  |  | 228 | 353 | 0.65 | 191 | 314 | 0.61 |
| area (um2) |  |  |  | 20.0 | 23.6 | 0.85 | 18.1 | 21.8 | 0.83 |

## 4. Corner ss

The figures at corner ss (1.08 V, 125 C) are listed below. Each project cell stands beside its kit composite, in the column headed kit, and the ratio is that of the project cell to the composite, so a ratio below 1 favours the project cell.

| figure | input | slew | load | idv_maj3_1 | kit | ratio | idv_mai3_1 | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|
| Y rise delay (ps) | A | 0.02 ns | 1 fF | 142 | 99.5 | 1.43 | 84.5 | 187 | 0.45 |
| Y rise delay (ps) | A | 0.1 ns | 10 fF | 224 | 175 | 1.28 | 210 | 264 | 0.79 |
| Y rise delay (ps) | A | 0.5 ns | 50 fF | 543 | 469 | 1.16 | 758 | 598 | 1.27 |
| Y rise delay (ps) | B | 0.02 ns | 1 fF | 148 | 116 | 1.27 | 91.1 | 185 | 0.49 |
| Y rise delay (ps) | B | 0.1 ns | 10 fF | 235 | 192 | 1.23 | 216 | 266 | 0.81 |
| Y rise delay (ps) | B | 0.5 ns | 50 fF | 555 | 477 | 1.16 | 778 | 587 | 1.33 |
| Y rise delay (ps) | C | 0.02 ns | 1 fF | 136 | 117 | 1.17 | 58.2 | 81.3 | 0.72 |
| Y rise delay (ps) | C | 0.1 ns | 10 fF | 216 | 191 | 1.13 | 180 | 209 | 0.86 |
| Y rise delay (ps) | C | 0.5 ns | 50 fF | 536 | 486 | 1.10 | 741 | 788 | 0.94 |
| Y fall delay (ps) | A | 0.02 ns | 1 fF | 161 | 89.5 | 1.80 | 73.5 | 146 | 0.50 |
| Y fall delay (ps) | A | 0.1 ns | 10 fF | 245 | 188 | 1.30 | 182 | 248 | 0.74 |
| Y fall delay (ps) | A | 0.5 ns | 50 fF | 535 | 565 | 0.95 | 662 | 651 | 1.02 |
| Y fall delay (ps) | B | 0.02 ns | 1 fF | 187 | 177 | 1.06 | 69.3 | 175 | 0.40 |
| Y fall delay (ps) | B | 0.1 ns | 10 fF | 265 | 273 | 0.97 | 177 | 256 | 0.69 |
| Y fall delay (ps) | B | 0.5 ns | 50 fF | 571 | 684 | 0.84 | 655 | 605 | 1.08 |
| Y fall delay (ps) | C | 0.02 ns | 1 fF | 151 | 109 | 1.38 | 60.0 | 58.0 | 1.03 |
| Y fall delay (ps) | C | 0.1 ns | 10 fF | 235 | 210 | 1.12 | 166 | 153 | 1.09 |
| Y fall delay (ps) | C | 0.5 ns | 50 fF | 538 | 605 | 0.89 | 651 | 574 | 1.13 |
| energy per Y transition (fJ) | A | 0.02 ns | 1 fF | 7.15 | 5.69 | 1.26 | 3.64 | 10.0 | 0.36 |
| energy per Y transition (fJ) | A | 0.1 ns | 10 fF | 7.26 | 5.62 | 1.29 | 3.61 | 10.0 | 0.36 |
| energy per Y transition (fJ) | A | 0.5 ns | 50 fF | 7.37 | 5.91 | 1.25 | 3.58 | 10.2 | 0.35 |
| energy per Y transition (fJ) | B | 0.02 ns | 1 fF | 7.47 | 6.87 | 1.09 | 3.35 | 9.69 | 0.35 |
| energy per Y transition (fJ) | B | 0.1 ns | 10 fF | 7.39 | 6.82 | 1.08 | 3.32 | 9.80 | 0.34 |
| energy per Y transition (fJ) | B | 0.5 ns | 50 fF | 7.34 | 6.96 | 1.05 | 3.27 | 9.96 | 0.33 |
| energy per Y transition (fJ) | C | 0.02 ns | 1 fF | 6.71 | 6.67 | 1.01 | 2.68 | 2.85 | 0.94 |
| energy per Y transition (fJ) | C | 0.1 ns | 10 fF | 6.65 | 6.57 | 1.01 | 2.69 | 2.82 | 0.95 |
| energy per Y transition (fJ) | C | 0.5 ns | 50 fF | 6.69 | 6.91 | 0.97 | 2.66 | 2.77 | 0.96 |
| leakage, mean of eight states (pW) |  |  |  | 831 | 1327 | 0.63 | 530 | 1187 | 0.45 |
| leakage, worst state (pW) |  |  |  | 1255 | 1696 | 0.74 | 1128 | 1742 | 0.65 |
| area (um2) |  |  |  | 20.0 | 23.6 | 0.85 | 18.1 | 21.8 | 0.83 |
