Written by reports/step_study.py at commit 88ccd9b.

mux2i_4, A0 rising to Y falling with A1 high and S low, 1.5 ns slew, 0.5 fF, tt_025C_1v80, reduced netlist. The delay at each maximum step, and its difference from the smallest step's.

| maximum step (ps) | delay (ps) | difference (ps) |
|---|---|---|
| 22 | 20.161 | +0.947 |
| 11 | 19.628 | +0.414 |
| 5.5 | 19.305 | +0.091 |
| 2.75 | 19.216 | +0.002 |
| 1 | 19.214 | +0.000 |
| 0.5 | 19.214 | +0.000 |
| 0.25 | 19.214 | +0.000 |
