# Voters against the kit's composites

## 1. Design

The voters idv_maj3_1 and idv_mai3_1 are compared with the composites that build the same functions from the kit's sg13g2_stdcell cells. The composites are listed below.

| project cell | function | kit composite |
|---|---|---|
| idv_maj3_1 | Y = majority(A, B, C) | Y = sg13g2_nand2_1(sg13g2_nand2_1(A, B), sg13g2_o21ai_1(A1 = A, A2 = B, B1 = C)) |
| idv_mai3_1 | Y = not majority(A, B, C) | sg13g2_a21o_1 (A1 = B, A2 = C, B1 = A) driving B1 of sg13g2_o21ai_1 (A1 = B, A2 = C) |

This report was written by `python -m identicalvoter.studies.compare --report doc/reports/voters_vs_kit.md` at commit a72ede8. `make compare` extracts the netlists with `signoff extract` and then runs that command.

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

The energy per Y transition is the energy drawn from the supply over one rise and one fall of Y, less the C V^2 that charges the load, divided by two. The leakage is the supply current times the supply in each of the eight input states, each solved as an operating point, in which Y is also checked against the cell's function. The area of a project cell is its LEF width times the row height of 3.78 um, and that of a composite is the sum of the SIZE of its cells in the kit's sg13g2_stdcell LEF. The whole comparison took 32 ngspice runs.

## 3. Corner tt

The figures at corner tt (1.2 V, 25 C) are listed below. Each project cell stands beside its kit composite, in the column headed kit, and the ratio is that of the project cell to the composite, so a ratio below 1 favours the project cell.

| figure | input | slew | load | idv_maj3_1 | kit | ratio | idv_mai3_1 | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|
| Y rise delay (ps) | A | 0.02 ns | 1 fF | 93.3 | 63.1 | 1.48 | 57.9 | 120 | 0.48 |
| Y rise delay (ps) | A | 0.1 ns | 10 fF | 155 | 122 | 1.27 | 146 | 181 | 0.81 |
| Y rise delay (ps) | A | 0.5 ns | 50 fF | 381 | 320 | 1.19 | 532 | 410 | 1.30 |
| Y rise delay (ps) | B | 0.02 ns | 1 fF | 85.1 | 73.7 | 1.16 | 60.5 | 119 | 0.51 |
| Y rise delay (ps) | B | 0.1 ns | 10 fF | 148 | 129 | 1.14 | 149 | 179 | 0.83 |
| Y rise delay (ps) | B | 0.5 ns | 50 fF | 362 | 317 | 1.14 | 556 | 392 | 1.42 |
| Y rise delay (ps) | C | 0.02 ns | 1 fF | 83.3 | 73.3 | 1.14 | 38.5 | 54.7 | 0.70 |
| Y rise delay (ps) | C | 0.1 ns | 10 fF | 145 | 131 | 1.11 | 126 | 147 | 0.86 |
| Y rise delay (ps) | C | 0.5 ns | 50 fF | 369 | 329 | 1.12 | 533 | 573 | 0.93 |
| Y fall delay (ps) | A | 0.02 ns | 1 fF | 109 | 58.5 | 1.86 | 48.9 | 92.8 | 0.53 |
| Y fall delay (ps) | A | 0.1 ns | 10 fF | 170 | 128 | 1.33 | 124 | 165 | 0.75 |
| Y fall delay (ps) | A | 0.5 ns | 50 fF | 369 | 362 | 1.02 | 465 | 419 | 1.11 |
| Y fall delay (ps) | B | 0.02 ns | 1 fF | 109 | 114 | 0.95 | 44.5 | 109 | 0.41 |
| Y fall delay (ps) | B | 0.1 ns | 10 fF | 167 | 185 | 0.90 | 120 | 171 | 0.70 |
| Y fall delay (ps) | B | 0.5 ns | 50 fF | 376 | 461 | 0.82 | 459 | 406 | 1.13 |
| Y fall delay (ps) | C | 0.02 ns | 1 fF | 95.9 | 71.2 | 1.35 | 38.3 | 38.0 | 1.01 |
| Y fall delay (ps) | C | 0.1 ns | 10 fF | 159 | 144 | 1.11 | 114 | 104 | 1.10 |
| Y fall delay (ps) | C | 0.5 ns | 50 fF | 367 | 399 | 0.92 | 468 | 404 | 1.16 |
| energy per Y transition (fJ) | A | 0.02 ns | 1 fF | 9.40 | 6.93 | 1.36 | 4.65 | 12.4 | 0.37 |
| energy per Y transition (fJ) | A | 0.1 ns | 10 fF | 9.50 | 6.89 | 1.38 | 4.60 | 12.4 | 0.37 |
| energy per Y transition (fJ) | A | 0.5 ns | 50 fF | 9.78 | 7.97 | 1.23 | 4.67 | 13.3 | 0.35 |
| energy per Y transition (fJ) | B | 0.02 ns | 1 fF | 8.40 | 8.51 | 0.99 | 4.02 | 12.0 | 0.33 |
| energy per Y transition (fJ) | B | 0.1 ns | 10 fF | 8.23 | 8.41 | 0.98 | 3.97 | 12.1 | 0.33 |
| energy per Y transition (fJ) | B | 0.5 ns | 50 fF | 8.61 | 9.06 | 0.95 | 4.08 | 12.8 | 0.32 |
| energy per Y transition (fJ) | C | 0.02 ns | 1 fF | 8.18 | 8.22 | 1.00 | 3.17 | 3.47 | 0.91 |
| energy per Y transition (fJ) | C | 0.1 ns | 10 fF | 8.05 | 8.12 | 0.99 | 3.17 | 3.44 | 0.92 |
| energy per Y transition (fJ) | C | 0.5 ns | 50 fF | 8.62 | 9.20 | 0.94 | 3.36 | 3.62 | 0.93 |
| leakage, mean of eight states (pW) |  |  |  | 146 | 221 | 0.66 | 88.8 | 200 | 0.44 |
| leakage, worst state (pW) |  |  |  | 174 | 285 | 0.61 | 131 | 224 | 0.58 |
| area (um2) |  |  |  | 20.0 | 23.6 | 0.85 | 18.1 | 21.8 | 0.83 |

## 4. Corner ss

The figures at corner ss (1.08 V, 125 C) are listed below. Each project cell stands beside its kit composite, in the column headed kit, and the ratio is that of the project cell to the composite, so a ratio below 1 favours the project cell.

| figure | input | slew | load | idv_maj3_1 | kit | ratio | idv_mai3_1 | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|
| Y rise delay (ps) | A | 0.02 ns | 1 fF | 151 | 99.5 | 1.52 | 87.7 | 187 | 0.47 |
| Y rise delay (ps) | A | 0.1 ns | 10 fF | 234 | 175 | 1.34 | 214 | 264 | 0.81 |
| Y rise delay (ps) | A | 0.5 ns | 50 fF | 556 | 469 | 1.18 | 762 | 598 | 1.27 |
| Y rise delay (ps) | B | 0.02 ns | 1 fF | 137 | 116 | 1.18 | 92.8 | 185 | 0.50 |
| Y rise delay (ps) | B | 0.1 ns | 10 fF | 222 | 192 | 1.16 | 217 | 266 | 0.82 |
| Y rise delay (ps) | B | 0.5 ns | 50 fF | 535 | 477 | 1.12 | 779 | 587 | 1.33 |
| Y rise delay (ps) | C | 0.02 ns | 1 fF | 135 | 117 | 1.16 | 58.2 | 81.3 | 0.72 |
| Y rise delay (ps) | C | 0.1 ns | 10 fF | 214 | 191 | 1.12 | 180 | 209 | 0.86 |
| Y rise delay (ps) | C | 0.5 ns | 50 fF | 535 | 486 | 1.10 | 741 | 788 | 0.94 |
| Y fall delay (ps) | A | 0.02 ns | 1 fF | 170 | 89.5 | 1.90 | 77.4 | 146 | 0.53 |
| Y fall delay (ps) | A | 0.1 ns | 10 fF | 256 | 188 | 1.36 | 186 | 248 | 0.75 |
| Y fall delay (ps) | A | 0.5 ns | 50 fF | 551 | 565 | 0.98 | 666 | 651 | 1.02 |
| Y fall delay (ps) | B | 0.02 ns | 1 fF | 171 | 177 | 0.97 | 69.3 | 175 | 0.40 |
| Y fall delay (ps) | B | 0.1 ns | 10 fF | 248 | 273 | 0.91 | 177 | 256 | 0.69 |
| Y fall delay (ps) | B | 0.5 ns | 50 fF | 550 | 684 | 0.80 | 656 | 605 | 1.08 |
| Y fall delay (ps) | C | 0.02 ns | 1 fF | 152 | 109 | 1.39 | 59.7 | 58.0 | 1.03 |
| Y fall delay (ps) | C | 0.1 ns | 10 fF | 237 | 210 | 1.13 | 166 | 153 | 1.08 |
| Y fall delay (ps) | C | 0.5 ns | 50 fF | 540 | 605 | 0.89 | 651 | 574 | 1.13 |
| energy per Y transition (fJ) | A | 0.02 ns | 1 fF | 7.64 | 5.69 | 1.34 | 3.83 | 10.0 | 0.38 |
| energy per Y transition (fJ) | A | 0.1 ns | 10 fF | 7.76 | 5.62 | 1.38 | 3.79 | 10.0 | 0.38 |
| energy per Y transition (fJ) | A | 0.5 ns | 50 fF | 7.87 | 5.91 | 1.33 | 3.75 | 10.2 | 0.37 |
| energy per Y transition (fJ) | B | 0.02 ns | 1 fF | 6.87 | 6.87 | 1.00 | 3.34 | 9.69 | 0.34 |
| energy per Y transition (fJ) | B | 0.1 ns | 10 fF | 6.80 | 6.82 | 1.00 | 3.31 | 9.80 | 0.34 |
| energy per Y transition (fJ) | B | 0.5 ns | 50 fF | 6.79 | 6.96 | 0.97 | 3.26 | 9.96 | 0.33 |
| energy per Y transition (fJ) | C | 0.02 ns | 1 fF | 6.73 | 6.67 | 1.01 | 2.66 | 2.85 | 0.93 |
| energy per Y transition (fJ) | C | 0.1 ns | 10 fF | 6.66 | 6.57 | 1.01 | 2.67 | 2.82 | 0.95 |
| energy per Y transition (fJ) | C | 0.5 ns | 50 fF | 6.70 | 6.91 | 0.97 | 2.65 | 2.77 | 0.96 |
| leakage, mean of eight states (pW) |  |  |  | 823 | 1314 | 0.63 | 522 | 1176 | 0.44 |
| leakage, worst state (pW) |  |  |  | 1242 | 1666 | 0.75 | 1114 | 1721 | 0.65 |
| area (um2) |  |  |  | 20.0 | 23.6 | 0.85 | 18.1 | 21.8 | 0.83 |
