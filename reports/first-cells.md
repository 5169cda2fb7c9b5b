# First cells

clkinv_8, nand4b_2 and o2bb2ai_1 go through the whole chain at tt_025C_1v80 (shipped, written by `axcorner validate`) and tt_105C_1v70 (new, written by `axcorner run`). Every figure below names the command and the commit of the run that made it.

## Sign-off

`.ci/run` on a clean clone of commit 4371e6d, with an empty HOME, ended with SIGNOFF OPEN: lock not applicable (the clone has no shared lock folder beside it), logic, reference and arcs passed, and liberty open on its one listed row. That row is clkinv_8 at tt_105C_1v70, left out of that library because its A to Y fall delay between grid points (slew 1075 ps, load 233.6 fF) is 6.8 % under ngspice on the kit grid. At tt_025C_1v80 the same cell passes every arcs item, and the grid refinement of issue 4 is the fix.

## Kit median

The sign-off tool's figure `kit_median_error_tt_025C_1v80_extracted_pct` is **5.05 %** (gate 10 %), from `signoff run signoff/axcorner.toml` in `.ci/run` on commit 4371e6d, over 3,332 entries of delays and transitions.

The first run of the chain, with Magic's resistance on diffusion and diffusion contacts, missed the gate. Before we measured any variant, we wrote down these candidates with their physical reasons:

1. Diffusion resistance counted twice. The sky130 MOSFET models carry their own source and drain series resistance, RSH times NRD and NRS. Magic writes AD, AS, PD and PS but no NRD or NRS, so each device takes the model default NRD = NRS = 0.14/W, with RSH fitted to measured devices that have their own contacts (about 125 ohm a side on a 0.65 um nfet, computed from the model card's RSH = 89.1/W + 443.5 and NRD = 0.14/W). The extraction then adds the diffusion from the gate edge to the contact (120 ohm/sq n, 197 ohm/sq p) and the diffusion contacts (185 ohm n and 585 ohm p per contact), so the same resistance is in the netlist twice.
2. Supply-net resistance. The extraction carries the resistance of VPWR and VGND inside the cell (up to about 240 ohm on clkinv_8's VGND in the extraction of commit bf1cc3d) from a single port node. In a placed row the rails abut and are fed from both ends.
3. Capacitance totals. The C-only totals are Magic's. A total that is too high slows every arc by the same share at small loads.
4. Thresholds and driver waveform. The kit header gives 50 % delay thresholds, 20 % and 80 % slew thresholds, derate 1 and a straight ramp, and the decks use exactly these, so no difference was expected from them and none was measured.

Each variant was then measured by the sign-off tool's reference check (`python reports/extraction_study.py`, commit 9a27a5c, each variant in its own folder under `build/study/`, reduced netlists at tt_025C_1v80). The cell columns give the median of the absolute error and, in parentheses, the median signed error, own against kit, from the tool's reference CSV.

| variant | kit median (%) | clkinv_8 (%) | nand4b_2 (%) | o2bb2ai_1 (%) |
|---|---|---|---|---|
| diffusion and its contacts with the kit's resistance | 10.73 | 1.8 (-0.2) | 14.9 (+14.8) | 10.8 (+9.7) |
| diffusion and its contacts ideal (the product's recipe) | 5.05 | 8.3 (-8.1) | 2.6 (+1.3) | 6.0 (+3.7) |
| resistive diffusion, VPWR, VGND, VPB and VNB each one node | 7.52 | 6.2 (-6.2) | 8.1 (+7.7) | 7.5 (+5.8) |
| the C-only extraction, no resistors | 4.46 | 8.7 (-8.7) | 2.7 (-1.2) | 5.2 (+2.7) |

Candidate 1 accounts for most of the difference: the four-high NMOS stack of nand4b_2 moves from 14.9 % to 2.6 %, and the falls, which go through the stack, move most. The product extracts diffusion and its contacts as ideal conductors, and keeps the resistance of poly, li1, metals and wells. Candidate 2 was not adopted: with ideal diffusion the kit median is already within the gate, and the supply resistance of a cell is real. clkinv_8 is 8 % fast against the kit with ideal diffusion and C-only alike, and close to the kit only with the doubled diffusion resistance, so its remaining difference is not in the extraction's resistors.

Part of the spread of o2bb2ai_1 (the tail from -20 % to -30 %) comes from pairing: our library has one arc for each side state, the kit one arc for each related pin, and the tool compares each of our arcs with the kit's, so a side state faster than the kit's worst lands below zero.

## Error histogram per cell

Written by `reports/kit_errors.py` from the sign-off tool's `reference.tt_025C_1v80.csv` of the `.ci/run` on commit 4371e6d (`python reports/kit_errors.py build/signoff/axcorner/models/reference.tt_025C_1v80.csv --run ... --text reports/kit-errors.md --plot reports/kit-errors.png`). The table is in `reports/kit-errors.md` and the plot in `reports/kit-errors.png`.

| bin (%) | clkinv_8 | nand4b_2 | o2bb2ai_1 |
|---|---|---|---|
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
| 30 and over | 1 | 0 | 6 |

![Signed error of our tables against the kit's, per cell](kit-errors.png)

## Reduction

Node counts of the RC netlists before and after TICER at the default band (10 MHz to 100 GHz, degree cap 8), from `build/reduce/CELL.json` of the `.ci/run` on commit 4371e6d. Every free node was quick; none was slow or normal.

| cell | nodes before | free before | nodes after | free after (over the degree cap) |
|---|---|---|---|---|
| clkinv_8 | 158 | 90 | 77 | 9 |
| nand4b_2 | 113 | 45 | 69 | 1 |
| o2bb2ai_1 | 56 | 14 | 42 | 0 |

## Decks

From the characterisation results of the `.ci/run` on commit 4371e6d (`stats` and `capacitance_second` in `build/*/char/CORNER/CELL.json`).

| cell | corner | transients | retried points | simulated stop over settle time | second pin capacitance, worst | delay-equivalent over charge |
|---|---|---|---|---|---|---|
| clkinv_8 | tt_025C_1v80 | 116 | 8 | 1.26 | 0.10 % | 1.00 to 1.17 |
| nand4b_2 | tt_025C_1v80 | 407 | 5 | 1.11 | 0.58 % | 0.87 to 1.23 |
| o2bb2ai_1 | tt_025C_1v80 | 1199 | 13 | 1.09 | 0.50 % | 0.89 to 1.21 |
| clkinv_8 | tt_105C_1v70 | 114 | 6 | 1.22 | 0.06 % | 1.03 to 1.15 |
| nand4b_2 | tt_105C_1v70 | 407 | 5 | 1.12 | 0.61 % | 0.87 to 1.21 |
| o2bb2ai_1 | tt_105C_1v70 | 1201 | 15 | 1.10 | 0.58 % | 0.89 to 1.24 |

Every half-step rerun lay at least 0.12 ps inside its bound of 0.5 % or 0.2 ps. The summed stop stays within the 1.3 budget on every deck.

## Costs

Measured by `python reports/costs.py` (commit 9abcfb4; its reduced decks were the stored results of the same decks run a few minutes before at commit 9a27a5c, whose deck code is the same). Each deck ran at tt_025C_1v80 with one thread, three decks at a time. Loading is the wall time of a deck that loads the combined models and the netlist and solves one operating point, the mean of three runs; a transient's cost is the deck's time less its loading, over its transients.

| cell | netlist | deck (s) | transients | loading (s) | per transient (s) |
|---|---|---|---|---|---|
| clkinv_8 | reduced | 17.9 | 116 | 4.96 | 0.112 |
| nand4b_2 | reduced | 42.0 | 407 | 4.61 | 0.092 |
| o2bb2ai_1 | reduced | 53.3 | 1199 | 4.58 | 0.041 |
| clkinv_8 | full | 22.3 | 116 | 5.44 | 0.145 |
| nand4b_2 | full | 44.7 | 407 | 5.68 | 0.096 |
| o2bb2ai_1 | full | 58.8 | 1199 | 5.31 | 0.045 |

Over all 1,722 transients of a corner a transient costs 0.058 s on the reduced netlists and 0.064 s on the full ones, and loading the models costs 5.1 s a deck. The plan's 0.44 s was measured on the full fa_2 with a fixed 5 ps step; the step here follows each point's own time scale.

## CI wall time

| run | wall time |
|---|---|
| `HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 4371e6d, 8 cores | 212 s |
| the same under `taskset -c 0,1` | 250 s |

Both are well inside the budgets of 20 minutes on 8 cores and 45 on 2. The longest deck, o2bb2ai_1, takes about a minute, so two cores lose little.
