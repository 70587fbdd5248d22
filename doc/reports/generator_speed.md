# Generator speed against a baseline

## 1. Design

Every cell is built by the generator of this tree and by that of commit b028d98, each from its own recipes and schematics, and the figures are taken from the build reports. The orders are the placement orders tried over all slices of a cell, and the CPU time is that of all its solves. The routing cost is the cost of the cell or the sum over its slices. A first cost is the cost of the first routing before improvement, where the build report gives it.

This report was written by `python -m identicalvoter.studies.generator_speed --workers 3` at commit eabf6d7.

## 2. Results

The figures are listed below, with the ratio of this tree's CPU time to that of b028d98 and the target of each cell for this tree's CPU time.

Each pair of figures is this tree's and then b028d98's.

| cell | width (um) | orders | CPU time of solves (s) | ratio | target (s) | met | first cost | final cost |
|---|---|---|---|---|---|---|---|---|
| idv_dfftmr_1 | 40.80 / 40.80 | 13 / 12 | 361.7 / 746.1 | 0.48 | 120 | no | 354 / not reported | 329 / 319 |
| idv_mai3_1 | 4.80 / 4.80 | 9 / 9 | 25.9 / 179.4 | 0.14 | 20 | no | 66 / not reported | 59 / 58 |
| idv_maj3_1 | 5.28 / 5.28 | 5 / 5 | 16.6 / 112.0 | 0.15 | 20 | yes | 93 / not reported | 83 / 81 |
| idv_tfilt_s_1 | 15.84 / 15.84 | 1 / 1 | 50.9 / 159.4 | 0.32 | 40 | no | 313 / not reported | 299 / 221 |
