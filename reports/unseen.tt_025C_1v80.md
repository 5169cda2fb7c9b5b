Generated at commit 817b7bc by the command below, the unseen-point run of make library.

# Unseen points at tt_025C_1v80

Written by `axcorner validate --corner tt_025C_1v80 --unseen all`. Points: all (3 by 3 per arc and edge, seed 2), simulated on the full and the reduced netlist. The bound is 5 % or 2 ps of the full value, whichever is larger. The shares are table against full (the whole error), reduced against full (reduction), table against reduced (interpolation), and the largest half-step excess of the characterisation (time step and measurement, in ps past 0.5 % or 0.2 ps).

| cell | points | worst (ps, % of full) | at | reduction (ps) | interpolation (ps) | time step (ps) |
|---|---|---|---|---|---|---|
| clkinv_8 | 18 | 4.249, 2.88 | A to Y when no side input, rise, transition, 0.8621 ns, 21.19 fF | 0.000 | 12.603 | -0.170 |
| nand4b_2 | 72 | 25.321, 3.34 | C to Y when !A_N&B&D, rise, transition, 0.9269 ns, 129.7 fF | 0.001 | 25.960 | -0.191 |
| o2bb2ai_1 | 216 | 3.602, 2.31 | A1_N to Y when A2_N&B1&B2, rise, delay, 0.4174 ns, 1.006 fF | 0.010 | 18.833 | -0.189 |
| mux2i_4 | 108 | 21.762, 2.83 | A0 to Y when A1&!S, rise, transition, 1.289 ns, 107.9 fF | 0.001 | 23.762 | -0.110 |
| nand2_1 | 36 | 17.695, 2.96 | B to Y when A, rise, transition, 1.116 ns, 46.66 fF | 0.000 | 21.257 | -0.150 |
| fa_2 | 324 | 9.644, 2.44 | A to COUT when B&!CIN, rise, delay, 1.101 ns, 2.557 fF | 0.003 | 17.312 | -0.180 |
| xnor3_1 | 216 | 9.092, 2.16 | A to X when !B&C, rise, delay, 1.159 ns, 0.8157 fF | 0.010 | 15.175 | -0.192 |
| buf_1 | 18 | 2.715, 1.75 | A to X when no side input, fall, delay, 0.1771 ns, 2.579 fF | 0.001 | 3.789 | -0.187 |
