Generated at commit 817b7bc by the command below, the unseen-point run of make library.

# Unseen points at tt_105C_1v70

Written by `axcorner run --corner tt_105C_1v70 --unseen all`. Points: all (3 by 3 per arc and edge, seed 2), simulated on the full and the reduced netlist. The bound is 5 % or 2 ps of the full value, whichever is larger. The shares are table against full (the whole error), reduced against full (reduction), table against reduced (interpolation), and the largest half-step excess of the characterisation (time step and measurement, in ps past 0.5 % or 0.2 ps).

| cell | points | worst (ps, % of full) | at | reduction (ps) | interpolation (ps) | time step (ps) |
|---|---|---|---|---|---|---|
| clkinv_8 | 18 | 1.736, 3.18 | A to Y when no side input, rise, delay, 0.06907 ns, 21.19 fF | 0.001 | 13.093 | -0.188 |
| nand4b_2 | 72 | 28.023, 3.62 | C to Y when !A_N&B&D, rise, transition, 0.9269 ns, 129.7 fF | 0.010 | 28.023 | -0.183 |
| o2bb2ai_1 | 216 | 5.861, 2.52 | A2_N to Y when A1_N&B1&!B2, rise, delay, 0.993 ns, 1.982 fF | 0.001 | 21.137 | -0.194 |
| mux2i_4 | 108 | 16.002, 2.51 | A0 to Y when A1&!S, rise, delay, 1.289 ns, 35.36 fF | 0.000 | 23.554 | -0.167 |
| nand2_1 | 36 | 24.785, 2.88 | B to Y when A, rise, delay, 1.116 ns, 46.66 fF | 0.001 | 24.785 | -0.194 |
| fa_2 | 324 | 10.042, 2.33 | B to COUT when !A&CIN, rise, delay, 1.005 ns, 9.026 fF | 0.009 | 18.208 | -0.184 |
| xnor3_1 | 216 | 5.639, 2.08 | C to X when !A&!B, fall, delay, 0.4747 ns, 0.7133 fF | 0.010 | 14.825 | -0.198 |
| buf_1 | 18 | 2.990, 1.93 | A to X when no side input, fall, delay, 0.1771 ns, 2.579 fF | 0.001 | 3.411 | -0.188 |
