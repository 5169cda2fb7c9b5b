# Grid refinement at tt_105C_1v70

Written by `axcorner refine --corner tt_105C_1v70` at commit 3c244ed. Every slew interval is probed at its centre on every load of the grid and every load interval at its centre on every slew, on the reduced netlist. A probe misses when its table value is off by more than 2.5 % or 1 ps; its interval then gets points at its thirds. 2 rounds at most.

| round | arcs and edges probed | probes | missed | worst probe |
|---|---|---|---|---|
| 1 | 112 | 9408 | 41 | clkinv_8 A to Y when no side input, rise, delay at 1.5 ns, 233.6 fF: 1.96 of the target |
| 2 | 41 | 2633 | 0 | clkinv_8 A to Y when no side input, rise, delay at 1.075 ns, 188.6 fF: 0.93 of the target |

| cell | arcs | table points, kit grid | table points, refined |
|---|---|---|---|
| buf_1 | 1 | 98 | 112 |
| clkinv_8 | 1 | 98 | 234 |
| fa_2 | 18 | 1764 | 1862 |
| mux2i_4 | 6 | 588 | 942 |
| nand2_1 | 2 | 196 | 364 |
| nand4b_2 | 4 | 392 | 448 |
| o2bb2ai_1 | 12 | 1176 | 1372 |
| xnor3_1 | 12 | 1176 | 1288 |
