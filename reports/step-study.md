# Step rules against converged values

Written by reports/step_study.py (`.venv/bin/python reports/step_study.py --jobs 4`) at commit b55a10d. Its ngspice runs took 5.0 core-hours, one thread a run and four runs at a time, on a machine that other runs shared.

Every arc and edge of fa_2, mux2i_4 and nand2_1 was swept on the reduced netlists at both CI corners, at the first, middle and last slew of its committed refined grid, each at every load of the grid, which holds the grid's corners, its middle and its whole largest-slew row. The decks are rendered by deck.render with neighbour-estimated steps and stops, as a characterisation deck is, and each rule then replaces the lines that set the step. The four rules ran side by side in one run, interleaved deck by deck, and the cost is ngspice's own transient time (`rusage trantime`), so model loading is not in it. A point's cost counts its retries and, under the window rule, its rerun at the present rule, but not its half-step rerun.

The converged value of a point is the present rule's measurement with the step halved again and again, each halving a deck of one-point grids at the present step over 2, 4, 8 and so on (with the present rule's stop), until a further halving moved the delay and the transition by less than 0.01 ps. Every crossing was taken again from the time vector at full precision, as meas keeps six digits (0.01 ps above 1 ns). The target is 0.5 % or 0.2 ps of the converged value, whichever is larger.

| rule | maximum step | also |
|---|---|---|
| present | the shorter of the ramp and the neighbour's transition over 20, over 40 where the ramp is over 4 transitions | |
| segments | the neighbour's transition over 20, over 40 where the ramp is over 4 transitions | a ramp shorter than that transition is cut into 8 pieces, whose corners ngspice steps onto |
| tolerance | the neighbour's transition over 10 | reltol 0.0001, trtol 1, chgtol 1e-18 |
| window | the neighbour's transition | the short ramp in 8 pieces, and breakpoints 2.5 output steps apart from 2 transitions before the neighbour's 50 % crossing to 4 after; the present rule again, at the same stop and with no retry, where the 20 or 80 % crossing falls outside |

The present rule is the deck's rule. Under the tolerance rule each half-step rerun sets trtol to an eighth and leaves it so for the later points of its deck, so most of that rule's points ran at trtol 0.125 and its column does not measure trtol 1.

The half-step rerun halves the maximum step under every rule, and also the ramp's pieces (segments, window), the window's spacing (window) and trtol by 8 (tolerance).

## Points

The converged values were taken at every point of nand2_1, and at the corners, the middle and the largest-slew row of the grids of fa_2 and mux2i_4, whose other points ran under every rule for the cost and the neighbours' estimates. A point still moving by 0.01 ps or more after 3 halvings is judged against its last value, and the table gives the largest such last move.

| cell | corner | points run | converged values | halvings | not within 0.01 ps | largest last move |
|---|---|---|---|---|---|---|
| fa_2 | tt_025C_1v80 | 756 | 360 | 1 to 3 | 80 | 0.086 ps |
| mux2i_4 | tt_025C_1v80 | 306 | 138 | 1 to 3 | 79 | 0.068 ps |
| nand2_1 | tt_025C_1v80 | 126 | 126 | 1 to 3 | 21 | 0.025 ps |
| fa_2 | tt_105C_1v70 | 756 | 360 | 1 to 3 | 107 | 0.135 ps |
| mux2i_4 | tt_105C_1v70 | 288 | 132 | 1 to 3 | 85 | 0.068 ps |
| nand2_1 | tt_105C_1v70 | 108 | 108 | 1 to 3 | 28 | 0.048 ps |

## Worst error against the converged value

Each cell is the worst delay or transition error in ps, the worst in %, the worst share of the target, and the points over the target.

| cell | corner | present | segments | tolerance | window |
|---|---|---|---|---|---|
| fa_2 | tt_025C_1v80 | 0.099 ps, 0.097 %, 0.17, 0 over | 0.404 ps, 0.097 %, 0.17, 0 over | 0.452 ps, 0.253 %, 0.48, 0 over | 24.081 ps, 1.996 %, 3.99, 29 over |
| mux2i_4 | tt_025C_1v80 | 0.371 ps, 0.328 %, 0.47, 0 over | 1.695 ps, 0.328 %, 0.47, 0 over | 0.991 ps, 0.194 %, 0.28, 0 over | 5.753 ps, 3.400 %, 4.37, 7 over |
| nand2_1 | tt_025C_1v80 | 0.431 ps, 0.186 %, 0.19, 0 over | 0.431 ps, 0.186 %, 0.19, 0 over | 1.434 ps, 0.236 %, 0.47, 0 over | 1.024 ps, 0.659 %, 1.32, 2 over |
| fa_2 | tt_105C_1v70 | 0.119 ps, 0.077 %, 0.15, 0 over | 0.354 ps, 0.077 %, 0.15, 0 over | 0.447 ps, 0.281 %, 0.56, 0 over | 15.093 ps, 0.854 %, 1.71, 22 over, 27 failed |
| mux2i_4 | tt_105C_1v70 | 0.715 ps, 0.100 %, 0.20, 0 over | 0.715 ps, 0.100 %, 0.20, 0 over | 1.199 ps, 0.158 %, 0.32, 0 over | 5.985 ps, 0.867 %, 1.73, 6 over |
| nand2_1 | tt_105C_1v70 | 0.806 ps, 0.101 %, 0.20, 0 over | 0.806 ps, 0.101 %, 0.20, 0 over | 1.750 ps, 0.220 %, 0.44, 0 over | 1.025 ps, 0.844 %, 1.69, 2 over |

With each point's last move added to its error, the worst shares of the target would be 0.55 (present), 0.55 (segments), 0.67 (tolerance), 4.37 (window).

## Cost per transient

Seconds of ngspice transient time and time points a point (one transient, or more where it retried or fell back), with the ratio to the present rule's seconds. The three slews weigh the first and the last row more than a whole grid does, and a fast first row with a large load is where the present rule spent most.

| cell | corner | present | segments | tolerance | window |
|---|---|---|---|---|---|
| fa_2 | tt_025C_1v80 | 2.045 s, 1247, 1.00 | 1.249 s, 750, 0.61 | 1.039 s, 542, 0.51 | 0.928 s, 513, 0.45 |
| mux2i_4 | tt_025C_1v80 | 0.684 s, 650, 1.00 | 0.433 s, 359, 0.63 | 0.407 s, 348, 0.60 | 0.376 s, 342, 0.55 |
| nand2_1 | tt_025C_1v80 | 0.052 s, 656, 1.00 | 0.029 s, 334, 0.56 | 0.020 s, 236, 0.39 | 0.030 s, 349, 0.57 |
| fa_2 | tt_105C_1v70 | 1.121 s, 1195, 1.00 | 0.668 s, 680, 0.60 | 0.590 s, 535, 0.53 | 0.545 s, 495, 0.49 |
| mux2i_4 | tt_105C_1v70 | 0.547 s, 719, 1.00 | 0.292 s, 355, 0.53 | 0.308 s, 359, 0.56 | 0.273 s, 334, 0.50 |
| nand2_1 | tt_105C_1v70 | 0.037 s, 781, 1.00 | 0.018 s, 341, 0.49 | 0.013 s, 240, 0.35 | 0.019 s, 334, 0.50 |
| all | both | 1.184 s, 1034, 1.00 | 0.714 s, 586, 0.60 | 0.619 s, 461, 0.52 | 0.562 s, 445, 0.47 |

The window rule fell back to the present rule at 87 of 2340 points.
Under the window rule, fa_2 at tt_105C_1v70 failed at 1 point (a measurement failed) and 48 points (the deck ended before it). A deck ends at a point whose output has not settled, as in the product, so the later points of that deck never ran.

## Half-step reruns

The largest excess of a half-step rerun over 0.5 % or 0.2 ps, as the deck's check takes it (zero or less passes), over the reruns of each deck's first arc.

| cell | corner | reruns | present | segments | tolerance | window |
|---|---|---|---|---|---|---|
| fa_2 | tt_025C_1v80 | 60 | -0.189 ps | -0.189 ps | -0.121 ps | +4.859 ps |
| mux2i_4 | tt_025C_1v80 | 30 | -0.183 ps | -0.183 ps | -0.194 ps | -0.032 ps |
| nand2_1 | tt_025C_1v80 | 10 | -0.193 ps | -0.193 ps | -0.190 ps | -0.193 ps |
| fa_2 | tt_105C_1v70 | 60 | -0.184 ps | -0.184 ps | -0.144 ps | +0.841 ps |
| mux2i_4 | tt_105C_1v70 | 20 | -0.167 ps | -0.167 ps | -0.196 ps | -0.167 ps |
| nand2_1 | tt_105C_1v70 | 10 | -0.194 ps | -0.194 ps | -0.198 ps | -0.163 ps |
