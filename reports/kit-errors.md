Written by reports/kit_errors.py from reference.tt_025C_1v80.csv, signoff run signoff/axcorner.toml (make signoff) on commit 2a51d9e, libraries of make sample.

Signed error of our tables against the kit's, in %, entries per bin (delays and transitions).

| bin (%) | buf_1 | clkinv_8 | fa_2 | mux2i_4 | nand2_1 | nand4b_2 | o2bb2ai_1 | xnor3_1 |
|---|---|---|---|---|---|---|---|---|
| < -30 | 0 | 0 | 39 | 71 | 1 | 0 | 0 | 0 |
| -30 to -20 | 0 | 0 | 130 | 128 | 1 | 0 | 87 | 1 |
| -20 to -15 | 0 | 7 | 142 | 254 | 2 | 6 | 90 | 4 |
| -15 to -10 | 0 | 202 | 79 | 384 | 2 | 12 | 83 | 65 |
| -10 to -7.5 | 0 | 72 | 47 | 362 | 1 | 4 | 66 | 82 |
| -7.5 to -5 | 0 | 47 | 103 | 241 | 5 | 4 | 45 | 170 |
| -5 to -2.5 | 0 | 57 | 176 | 203 | 1 | 107 | 122 | 377 |
| -2.5 to 0 | 10 | 68 | 468 | 165 | 7 | 258 | 274 | 403 |
| 0 to 2.5 | 19 | 52 | 771 | 102 | 33 | 233 | 464 | 344 |
| 2.5 to 5 | 18 | 33 | 1006 | 53 | 173 | 156 | 521 | 237 |
| 5 to 7.5 | 19 | 13 | 410 | 48 | 309 | 83 | 408 | 244 |
| 7.5 to 10 | 39 | 13 | 247 | 26 | 162 | 51 | 272 | 336 |
| 10 to 15 | 56 | 3 | 198 | 41 | 90 | 50 | 379 | 321 |
| 15 to 20 | 86 | 2 | 48 | 26 | 57 | 27 | 78 | 43 |
| 20 to 30 | 5 | 2 | 0 | 38 | 99 | 5 | 36 | 5 |
| >= 30 | 0 | 1 | 0 | 10 | 9 | 0 | 15 | 0 |
| median of absolute error | 11.72 | 8.05 | 4.21 | 9.12 | 7.06 | 2.54 | 5.52 | 4.77 |
| median signed error | +11.72 | -7.05 | +2.40 | -8.38 | +7.02 | +1.11 | +3.66 | +1.59 |
| entries | 252 | 572 | 3864 | 2152 | 952 | 996 | 2940 | 2632 |

Median of the absolute error over the whole library: 5.26 % (14360 entries).
