Written by reports/kit_errors.py from reference.tt_025C_1v80.csv, signoff run signoff/axcorner.toml in .ci/run on commit 4371e6d.

Signed error of our tables against the kit's, in %, entries per bin (delays and transitions).

| bin (%) | clkinv_8 | nand4b_2 | o2bb2ai_1 |
|---|---|---|---|
| < -30 | 0 | 0 | 0 |
| -30 to -20 | 0 | 0 | 82 |
| -20 to -15 | 7 | 4 | 79 |
| -15 to -10 | 68 | 5 | 74 |
| -10 to -7.5 | 30 | 3 | 59 |
| -7.5 to -5 | 25 | 3 | 45 |
| -5 to -2.5 | 20 | 97 | 115 |
| -2.5 to 0 | 17 | 192 | 229 |
| 0 to 2.5 | 10 | 177 | 326 |
| 2.5 to 5 | 7 | 132 | 340 |
| 5 to 7.5 | 6 | 69 | 318 |
| 7.5 to 10 | 4 | 43 | 239 |
| 10 to 15 | 0 | 38 | 347 |
| 15 to 20 | 0 | 19 | 66 |
| 20 to 30 | 1 | 2 | 27 |
| >= 30 | 1 | 0 | 6 |
| median of absolute error | 8.28 | 2.58 | 6.02 |
| median signed error | -8.09 | +1.34 | +3.69 |
| entries | 196 | 784 | 2352 |
