# Voters against the kit's composites

## 1. Design

The voters idv_maj3_1 and idv_mai3_1 are compared with the composites that build the same functions from the kit's sg13g2_stdcell cells. The composites are listed below.

| project cell | function | kit composite |
|---|---|---|
| idv_maj3_1 | Y = majority(A, B, C) | Y = sg13g2_nand2_1(sg13g2_nand2_1(A, B), sg13g2_o21ai_1(A1 = A, A2 = B, B1 = C)) |
| idv_mai3_1 | Y = not majority(A, B, C) | sg13g2_a21o_1 (A1 = B, A2 = C, B1 = A) driving B1 of sg13g2_o21ai_1 (A1 = B, A2 = C) |

This report was written by `python -m identicalvoter.studies.compare --report doc/reports/voters_vs_kit.md` at commit 4b2a004. `make compare` extracts the netlists with `signoff extract` and then runs that command.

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
| Y rise delay (ps) | A | 0.02 ns | 1 fF | 92.4 | 63.1 | 1.47 | 56.0 | 120 | 0.47 |
| Y rise delay (ps) | A | 0.1 ns | 10 fF | 154 | 122 | 1.27 | 143 | 181 | 0.79 |
| Y rise delay (ps) | A | 0.5 ns | 50 fF | 379 | 320 | 1.19 | 528 | 410 | 1.29 |
| Y rise delay (ps) | B | 0.02 ns | 1 fF | 85.7 | 73.7 | 1.16 | 65.8 | 119 | 0.55 |
| Y rise delay (ps) | B | 0.1 ns | 10 fF | 148 | 129 | 1.15 | 154 | 179 | 0.86 |
| Y rise delay (ps) | B | 0.5 ns | 50 fF | 363 | 317 | 1.15 | 562 | 392 | 1.43 |
| Y rise delay (ps) | C | 0.02 ns | 1 fF | 83.3 | 73.3 | 1.14 | 40.1 | 54.7 | 0.73 |
| Y rise delay (ps) | C | 0.1 ns | 10 fF | 145 | 131 | 1.11 | 128 | 147 | 0.87 |
| Y rise delay (ps) | C | 0.5 ns | 50 fF | 369 | 329 | 1.12 | 535 | 573 | 0.93 |
| Y fall delay (ps) | A | 0.02 ns | 1 fF | 108 | 58.5 | 1.85 | 47.1 | 92.8 | 0.51 |
| Y fall delay (ps) | A | 0.1 ns | 10 fF | 169 | 128 | 1.32 | 122 | 165 | 0.74 |
| Y fall delay (ps) | A | 0.5 ns | 50 fF | 367 | 362 | 1.01 | 462 | 419 | 1.10 |
| Y fall delay (ps) | B | 0.02 ns | 1 fF | 109 | 114 | 0.96 | 48.5 | 109 | 0.44 |
| Y fall delay (ps) | B | 0.1 ns | 10 fF | 168 | 185 | 0.91 | 125 | 171 | 0.73 |
| Y fall delay (ps) | B | 0.5 ns | 50 fF | 378 | 461 | 0.82 | 464 | 406 | 1.14 |
| Y fall delay (ps) | C | 0.02 ns | 1 fF | 95.9 | 71.2 | 1.35 | 39.2 | 38.0 | 1.03 |
| Y fall delay (ps) | C | 0.1 ns | 10 fF | 159 | 144 | 1.10 | 115 | 104 | 1.11 |
| Y fall delay (ps) | C | 0.5 ns | 50 fF | 367 | 399 | 0.92 | 468 | 404 | 1.16 |
| energy per Y transition (fJ) | A | 0.02 ns | 1 fF | 9.31 | 6.93 | 1.34 | 4.42 | 12.4 | 0.36 |
| energy per Y transition (fJ) | A | 0.1 ns | 10 fF | 9.40 | 6.89 | 1.36 | 4.38 | 12.4 | 0.35 |
| energy per Y transition (fJ) | A | 0.5 ns | 50 fF | 9.69 | 7.97 | 1.22 | 4.46 | 13.3 | 0.34 |
| energy per Y transition (fJ) | B | 0.02 ns | 1 fF | 8.46 | 8.51 | 0.99 | 4.48 | 12.0 | 0.37 |
| energy per Y transition (fJ) | B | 0.1 ns | 10 fF | 8.29 | 8.41 | 0.99 | 4.40 | 12.1 | 0.36 |
| energy per Y transition (fJ) | B | 0.5 ns | 50 fF | 8.66 | 9.06 | 0.96 | 4.50 | 12.8 | 0.35 |
| energy per Y transition (fJ) | C | 0.02 ns | 1 fF | 8.17 | 8.22 | 0.99 | 3.29 | 3.47 | 0.95 |
| energy per Y transition (fJ) | C | 0.1 ns | 10 fF | 8.04 | 8.12 | 0.99 | 3.29 | 3.44 | 0.96 |
| energy per Y transition (fJ) | C | 0.5 ns | 50 fF | 8.61 | 9.20 | 0.94 | 3.47 | 3.62 | 0.96 |
| leakage, mean of eight states (pW) |  |  |  | 146 | 221 | 0.66 | 88.8 | 200 | 0.44 |
| leakage, worst state (pW) |  |  |  | 174 | 285 | 0.61 | 131 | 224 | 0.58 |
| area (um2) |  |  |  | 20.0 | 23.6 | 0.85 | 18.1 | 21.8 | 0.83 |

## 4. Corner ss

The figures at corner ss (1.08 V, 125 C) are listed below. Each project cell stands beside its kit composite, in the column headed kit, and the ratio is that of the project cell to the composite, so a ratio below 1 favours the project cell.

| figure | input | slew | load | idv_maj3_1 | kit | ratio | idv_mai3_1 | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|
| Y rise delay (ps) | A | 0.02 ns | 1 fF | 150 | 99.5 | 1.51 | 84.9 | 187 | 0.45 |
| Y rise delay (ps) | A | 0.1 ns | 10 fF | 233 | 175 | 1.33 | 210 | 264 | 0.80 |
| Y rise delay (ps) | A | 0.5 ns | 50 fF | 554 | 469 | 1.18 | 757 | 598 | 1.27 |
| Y rise delay (ps) | B | 0.02 ns | 1 fF | 138 | 116 | 1.19 | 101 | 185 | 0.55 |
| Y rise delay (ps) | B | 0.1 ns | 10 fF | 223 | 192 | 1.16 | 225 | 266 | 0.85 |
| Y rise delay (ps) | B | 0.5 ns | 50 fF | 536 | 477 | 1.12 | 788 | 587 | 1.34 |
| Y rise delay (ps) | C | 0.02 ns | 1 fF | 135 | 117 | 1.16 | 60.7 | 81.3 | 0.75 |
| Y rise delay (ps) | C | 0.1 ns | 10 fF | 214 | 191 | 1.12 | 183 | 209 | 0.88 |
| Y rise delay (ps) | C | 0.5 ns | 50 fF | 535 | 486 | 1.10 | 744 | 788 | 0.94 |
| Y fall delay (ps) | A | 0.02 ns | 1 fF | 169 | 89.5 | 1.89 | 74.3 | 146 | 0.51 |
| Y fall delay (ps) | A | 0.1 ns | 10 fF | 254 | 188 | 1.35 | 182 | 248 | 0.74 |
| Y fall delay (ps) | A | 0.5 ns | 50 fF | 548 | 565 | 0.97 | 662 | 651 | 1.02 |
| Y fall delay (ps) | B | 0.02 ns | 1 fF | 172 | 177 | 0.97 | 76.1 | 175 | 0.44 |
| Y fall delay (ps) | B | 0.1 ns | 10 fF | 249 | 273 | 0.91 | 185 | 256 | 0.72 |
| Y fall delay (ps) | B | 0.5 ns | 50 fF | 552 | 684 | 0.81 | 664 | 605 | 1.10 |
| Y fall delay (ps) | C | 0.02 ns | 1 fF | 152 | 109 | 1.39 | 61.2 | 58.0 | 1.06 |
| Y fall delay (ps) | C | 0.1 ns | 10 fF | 236 | 210 | 1.13 | 167 | 153 | 1.09 |
| Y fall delay (ps) | C | 0.5 ns | 50 fF | 540 | 605 | 0.89 | 652 | 574 | 1.14 |
| energy per Y transition (fJ) | A | 0.02 ns | 1 fF | 7.57 | 5.69 | 1.33 | 3.65 | 10.0 | 0.36 |
| energy per Y transition (fJ) | A | 0.1 ns | 10 fF | 7.69 | 5.62 | 1.37 | 3.62 | 10.0 | 0.36 |
| energy per Y transition (fJ) | A | 0.5 ns | 50 fF | 7.79 | 5.91 | 1.32 | 3.58 | 10.2 | 0.35 |
| energy per Y transition (fJ) | B | 0.02 ns | 1 fF | 6.91 | 6.87 | 1.01 | 3.71 | 9.69 | 0.38 |
| energy per Y transition (fJ) | B | 0.1 ns | 10 fF | 6.85 | 6.82 | 1.00 | 3.67 | 9.80 | 0.37 |
| energy per Y transition (fJ) | B | 0.5 ns | 50 fF | 6.83 | 6.96 | 0.98 | 3.60 | 9.96 | 0.36 |
| energy per Y transition (fJ) | C | 0.02 ns | 1 fF | 6.72 | 6.67 | 1.01 | 2.77 | 2.85 | 0.97 |
| energy per Y transition (fJ) | C | 0.1 ns | 10 fF | 6.65 | 6.57 | 1.01 | 2.77 | 2.82 | 0.98 |
| energy per Y transition (fJ) | C | 0.5 ns | 50 fF | 6.69 | 6.91 | 0.97 | 2.74 | 2.77 | 0.99 |
| leakage, mean of eight states (pW) |  |  |  | 823 | 1314 | 0.63 | 522 | 1176 | 0.44 |
| leakage, worst state (pW) |  |  |  | 1242 | 1666 | 0.75 | 1114 | 1721 | 0.65 |
| area (um2) |  |  |  | 20.0 | 23.6 | 0.85 | 18.1 | 21.8 | 0.83 |
