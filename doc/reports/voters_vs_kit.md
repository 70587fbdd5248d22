# Voters against the kit's composites

## 1. Design

The voters idv_maj3_1 and idv_mai3_1 are compared with the composites that build the same functions from the kit's sg13g2_stdcell cells. The composites are listed below.

| project cell | function | kit composite |
|---|---|---|
| idv_maj3_1 | Y = majority(A, B, C) | Y = sg13g2_nand2_1(sg13g2_nand2_1(A, B), sg13g2_o21ai_1(A1 = A, A2 = B, B1 = C)) |
| idv_mai3_1 | Y = not majority(A, B, C) | sg13g2_a21o_1 (A1 = B, A2 = C, B1 = A) driving B1 of sg13g2_o21ai_1 (A1 = B, A2 = C) |

This report was written by `python -m identicalvoter.studies.compare --report doc/reports/voters_vs_kit.md` at commit 4908007. `make compare` extracts the netlists with `signoff extract` and then runs that command.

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
| Y rise delay (ps) | A | 0.02 ns | 1 fF | 88.5 | 63.1 | 1.40 | 57.8 | 120 | 0.48 |
| Y rise delay (ps) | A | 0.1 ns | 10 fF | 150 | 122 | 1.23 | 146 | 181 | 0.81 |
| Y rise delay (ps) | A | 0.5 ns | 50 fF | 371 | 320 | 1.16 | 531 | 410 | 1.30 |
| Y rise delay (ps) | B | 0.02 ns | 1 fF | 92.5 | 73.7 | 1.25 | 62.4 | 119 | 0.52 |
| Y rise delay (ps) | B | 0.1 ns | 10 fF | 157 | 129 | 1.22 | 151 | 179 | 0.84 |
| Y rise delay (ps) | B | 0.5 ns | 50 fF | 379 | 317 | 1.20 | 558 | 392 | 1.42 |
| Y rise delay (ps) | C | 0.02 ns | 1 fF | 83.9 | 73.3 | 1.15 | 38.5 | 54.7 | 0.70 |
| Y rise delay (ps) | C | 0.1 ns | 10 fF | 146 | 131 | 1.11 | 126 | 147 | 0.86 |
| Y rise delay (ps) | C | 0.5 ns | 50 fF | 370 | 329 | 1.12 | 533 | 573 | 0.93 |
| Y fall delay (ps) | A | 0.02 ns | 1 fF | 104 | 58.5 | 1.77 | 48.8 | 92.8 | 0.53 |
| Y fall delay (ps) | A | 0.1 ns | 10 fF | 164 | 128 | 1.28 | 124 | 165 | 0.75 |
| Y fall delay (ps) | A | 0.5 ns | 50 fF | 358 | 362 | 0.99 | 465 | 419 | 1.11 |
| Y fall delay (ps) | B | 0.02 ns | 1 fF | 120 | 114 | 1.05 | 45.6 | 109 | 0.42 |
| Y fall delay (ps) | B | 0.1 ns | 10 fF | 178 | 185 | 0.96 | 122 | 171 | 0.71 |
| Y fall delay (ps) | B | 0.5 ns | 50 fF | 394 | 461 | 0.85 | 461 | 406 | 1.13 |
| Y fall delay (ps) | C | 0.02 ns | 1 fF | 95.2 | 71.2 | 1.34 | 38.3 | 38.0 | 1.01 |
| Y fall delay (ps) | C | 0.1 ns | 10 fF | 158 | 144 | 1.10 | 114 | 104 | 1.10 |
| Y fall delay (ps) | C | 0.5 ns | 50 fF | 366 | 399 | 0.92 | 468 | 404 | 1.16 |
| energy per Y transition (fJ) | A | 0.02 ns | 1 fF | 8.82 | 6.93 | 1.27 | 4.64 | 12.4 | 0.37 |
| energy per Y transition (fJ) | A | 0.1 ns | 10 fF | 8.91 | 6.89 | 1.29 | 4.58 | 12.4 | 0.37 |
| energy per Y transition (fJ) | A | 0.5 ns | 50 fF | 9.23 | 7.97 | 1.16 | 4.65 | 13.3 | 0.35 |
| energy per Y transition (fJ) | B | 0.02 ns | 1 fF | 9.25 | 8.51 | 1.09 | 4.15 | 12.0 | 0.35 |
| energy per Y transition (fJ) | B | 0.1 ns | 10 fF | 9.05 | 8.41 | 1.08 | 4.09 | 12.1 | 0.34 |
| energy per Y transition (fJ) | B | 0.5 ns | 50 fF | 9.31 | 9.06 | 1.03 | 4.20 | 12.8 | 0.33 |
| energy per Y transition (fJ) | C | 0.02 ns | 1 fF | 8.17 | 8.22 | 0.99 | 3.17 | 3.47 | 0.91 |
| energy per Y transition (fJ) | C | 0.1 ns | 10 fF | 8.04 | 8.12 | 0.99 | 3.17 | 3.44 | 0.92 |
| energy per Y transition (fJ) | C | 0.5 ns | 50 fF | 8.61 | 9.20 | 0.94 | 3.36 | 3.62 | 0.93 |
| leakage, mean of eight states (pW) |  |  |  | 191 | 291 | 0.66 | 134 | 265 | 0.50 |
| leakage, worst state (pW) |  |  |  | 228 | 353 | 0.65 | 191 | 314 | 0.61 |
| area (um2) |  |  |  | 20.0 | 23.6 | 0.85 | 18.1 | 21.8 | 0.83 |

## 4. Corner ss

The figures at corner ss (1.08 V, 125 C) are listed below. Each project cell stands beside its kit composite, in the column headed kit, and the ratio is that of the project cell to the composite, so a ratio below 1 favours the project cell.

| figure | input | slew | load | idv_maj3_1 | kit | ratio | idv_mai3_1 | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|
| Y rise delay (ps) | A | 0.02 ns | 1 fF | 143 | 99.5 | 1.44 | 87.5 | 187 | 0.47 |
| Y rise delay (ps) | A | 0.1 ns | 10 fF | 225 | 175 | 1.29 | 214 | 264 | 0.81 |
| Y rise delay (ps) | A | 0.5 ns | 50 fF | 544 | 469 | 1.16 | 762 | 598 | 1.27 |
| Y rise delay (ps) | B | 0.02 ns | 1 fF | 149 | 116 | 1.28 | 95.8 | 185 | 0.52 |
| Y rise delay (ps) | B | 0.1 ns | 10 fF | 236 | 192 | 1.23 | 220 | 266 | 0.83 |
| Y rise delay (ps) | B | 0.5 ns | 50 fF | 557 | 477 | 1.17 | 782 | 587 | 1.33 |
| Y rise delay (ps) | C | 0.02 ns | 1 fF | 136 | 117 | 1.17 | 58.2 | 81.3 | 0.72 |
| Y rise delay (ps) | C | 0.1 ns | 10 fF | 216 | 191 | 1.13 | 180 | 209 | 0.86 |
| Y rise delay (ps) | C | 0.5 ns | 50 fF | 537 | 486 | 1.10 | 741 | 788 | 0.94 |
| Y fall delay (ps) | A | 0.02 ns | 1 fF | 162 | 89.5 | 1.81 | 77.2 | 146 | 0.53 |
| Y fall delay (ps) | A | 0.1 ns | 10 fF | 246 | 188 | 1.31 | 186 | 248 | 0.75 |
| Y fall delay (ps) | A | 0.5 ns | 50 fF | 536 | 565 | 0.95 | 666 | 651 | 1.02 |
| Y fall delay (ps) | B | 0.02 ns | 1 fF | 188 | 177 | 1.07 | 71.2 | 175 | 0.41 |
| Y fall delay (ps) | B | 0.1 ns | 10 fF | 266 | 273 | 0.97 | 179 | 256 | 0.70 |
| Y fall delay (ps) | B | 0.5 ns | 50 fF | 573 | 684 | 0.84 | 658 | 605 | 1.09 |
| Y fall delay (ps) | C | 0.02 ns | 1 fF | 151 | 109 | 1.38 | 59.6 | 58.0 | 1.03 |
| Y fall delay (ps) | C | 0.1 ns | 10 fF | 235 | 210 | 1.12 | 166 | 153 | 1.08 |
| Y fall delay (ps) | C | 0.5 ns | 50 fF | 538 | 605 | 0.89 | 651 | 574 | 1.13 |
| energy per Y transition (fJ) | A | 0.02 ns | 1 fF | 7.19 | 5.69 | 1.26 | 3.82 | 10.0 | 0.38 |
| energy per Y transition (fJ) | A | 0.1 ns | 10 fF | 7.30 | 5.62 | 1.30 | 3.78 | 10.0 | 0.38 |
| energy per Y transition (fJ) | A | 0.5 ns | 50 fF | 7.40 | 5.91 | 1.25 | 3.73 | 10.2 | 0.37 |
| energy per Y transition (fJ) | B | 0.02 ns | 1 fF | 7.53 | 6.87 | 1.10 | 3.45 | 9.69 | 0.36 |
| energy per Y transition (fJ) | B | 0.1 ns | 10 fF | 7.45 | 6.82 | 1.09 | 3.42 | 9.80 | 0.35 |
| energy per Y transition (fJ) | B | 0.5 ns | 50 fF | 7.39 | 6.96 | 1.06 | 3.36 | 9.96 | 0.34 |
| energy per Y transition (fJ) | C | 0.02 ns | 1 fF | 6.72 | 6.67 | 1.01 | 2.66 | 2.85 | 0.93 |
| energy per Y transition (fJ) | C | 0.1 ns | 10 fF | 6.66 | 6.57 | 1.01 | 2.67 | 2.82 | 0.95 |
| energy per Y transition (fJ) | C | 0.5 ns | 50 fF | 6.69 | 6.91 | 0.97 | 2.65 | 2.77 | 0.96 |
| leakage, mean of eight states (pW) |  |  |  | 831 | 1327 | 0.63 | 530 | 1187 | 0.45 |
| leakage, worst state (pW) |  |  |  | 1255 | 1696 | 0.74 | 1128 | 1742 | 0.65 |
| area (um2) |  |  |  | 20.0 | 23.6 | 0.85 | 18.1 | 21.8 | 0.83 |
