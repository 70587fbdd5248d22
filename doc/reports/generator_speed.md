# Generator speed against a baseline

## 1. Design

Every cell is built by the generator of this tree and by that of commit b028d98, each from its own recipes and schematics, and the figures are taken from the build reports. The orders are the placement orders tried over all slices of a cell, and the CPU time is that of all its solves. The routing cost is the cost of the cell or the sum over its slices. A first cost is the cost of the first routing before improvement, where the build report gives it.

This report was written by `python -m identicalvoter.studies.generator_speed` at commit 507097d.

## 2. Results

The figures are listed below, with the ratio of this tree's CPU time to that of b028d98.

Each pair of figures is this tree's and then b028d98's.

| cell | width (um) | orders | CPU time of solves (s) | ratio | first cost | final cost |
|---|---|---|---|---|---|---|
| idv_dfftmr_1 | 40.80 / 40.80 | 12 / 12 | 701.1 / 749.5 | 0.94 | not reported / not reported | 319 / 319 |
| idv_mai3_1 | 4.80 / 4.80 | 9 / 9 | 176.1 / 180.4 | 0.98 | not reported / not reported | 58 / 58 |
| idv_maj3_1 | 5.28 / 5.28 | 5 / 5 | 107.5 / 104.2 | 1.03 | not reported / not reported | 81 / 81 |
| idv_tfilt_s_1 | 15.84 / 15.84 | 1 / 1 | 157.5 / 147.7 | 1.07 | not reported / not reported | 221 / 221 |
