# axcorner

axcorner re-characterises sky130_fd_sc_hd combinational cells at operating corners that the kit does not ship, such as tt at 1.70 V and 105 C. Each cell layout is extracted with Magic (full RC), the parasitic network is reduced with TICER, every timing arc is simulated in ngspice over the kit's index grid with points added where it is too coarse, and the tables are written as NLDM Liberty that OpenSTA and Yosys read.

## Design

A run is a chain of stages. Each stage reads and writes files under `build/`, so any stage can be rerun alone. Paths under `build/` come from `axcorner/build.py`, which also holds the manifests and the lock.

| stage | code | writes |
|---|---|---|
| extraction | `axcorner/extract.py`, `templates/magic/extract.tcl` | `build/extract/CELL.spice` (RC), `CELL.conly.spice` |
| reduction | `axcorner/ticer.py` | `build/reduce/CELL.spice`, `CELL.json` |
| model subset | `axcorner/models.py` | `build/models/PROCESS.spice` |
| characterisation | `axcorner/characterise.py` (stage), `logic.py`, `deck.py`, `measure.py`, `pincap.py`, `templates/spice/*.sp.j2` | `build/char/CORNER/CELL.json` |
| unseen points | `axcorner/unseen.py`, `grid.py` | `build/unseen/CORNER/CELL.json` |
| grid refinement (`make library` only) | `axcorner/refine.py` | `grids/sky130_fd_sc_hd.json`, `build/refine/` |
| Liberty | `axcorner/liberty.py` | `build/lib/CORNER/axcorner_sky130_fd_sc_hd__CORNER.lib` |
| correlation | `axcorner/correlate.py`, `sta/correlate.tcl`, `sta/common.tcl`, `templates/yosys/map.ys.j2`, `synth/correlate.v` | `build/correlate/CORNER/` |
| routing | `axcorner/route.py`, `flow/route.tcl`, `synth/nets.v` | `build/route/nets.v`, `nets.spef` |
| net reduction | `axcorner/spef.py`, `ticer.py` | `build/spef/nets.spef`, `nets.nets.json` |
| net comparison | `axcorner/nets.py`, `sta/nets.tcl` | `build/nets/CORNER/report.md`, the SDF files |

The kit's Liberty files are read by `axcorner/liberty_reader.py`, and `header.py` interprets the header and grids that it returns. Every template is rendered through one Jinja environment (`axcorner/templates.py`).

The library holds clkinv_8, nand4b_2, o2bb2ai_1, mux2i_4, nand2_1, fa_2, xnor3_1 and buf_1, and the inverter family inv_1, inv_2, inv_4, inv_8 and inv_16 (`axcorner/kit.py`). buf_1 is there so that ABC finds a buffer when it maps a design onto the library. The five inverters have one function and fingers of one size (nfet W = 0.65 um, pfet W = 1.0 um, L = 0.15 um), so an error against the kit that follows their drive strength comes from the layout, the netlist or the deck, never from a model bin. The CI sample stays the first eight cells (`ci/sample.toml`).

A cell that the method cannot time is refused by kind before any deck runs, with exit 2, because every deck times combinational arcs from an input to an output and drives VPWR, VGND, VPB and VNB alone. The kind is read from the cell's group in the kit's Liberty: a fill or tap cell has none, a cell with other supply pins (such as KAPWR) is refused for them, a flip-flop or latch holds a `ff`, `latch` or `statetable` group, a three-state output carries `three_state`, a decap or diode cell has no output, and a tie cell (conb_1) no input. A cell whose schematic holds a device outside the model subset, such as mux4_2 with `sky130_fd_pr__special_nfet_01v8`, is refused too. The table of bad inputs below gives one command of each.

`axcorner run --corner tt_105C_1v70` (or `--corner tt:1.70:105`) runs every stage for the library's cells. It refuses a corner that the kit ships for sky130_fd_sc_hd (voltage within 5 mV, temperature within 0.5 C) and exits 2 naming the shipped file. `axcorner validate --corner tt_025C_1v80` is the only path for a shipped corner. It writes under `build/validate/`, so that the sign-off run can compare our tables with the kit's. A temperature outside -40 to 125 C, or a supply outside the 1.28 to 1.95 V of the kit's own corners, is accepted and reported as extrapolated on the terminal, in the library's `comment` and in the run report (`report.md` beside the library).

| command | does |
|---|---|
| `axcorner corners` | lists every Liberty file of the kit with its process, voltages and temperature |
| `axcorner extract` | Magic RC and C-only extraction, with the checks below |
| `axcorner reduce [--band F_LO:F_HI] [--max-degree N]` | TICER reduction of the RC netlists |
| `axcorner models [--process P]` | the model subset of one process corner (every simulating command writes it when it is missing or stale) |
| `axcorner characterise --corner C [--netlist reduced\|full] [--grids FILE\|kit]` | truth tables, arcs, tables and pin capacitances |
| `axcorner refine --corner C [--grids FILE] [--commit REV]` | probes every grid interval and grid cell and writes the refined grids of the corner into the grids file |
| `axcorner liberty --corner C` | the Liberty of the characterised cells |
| `axcorner run --corner C` | every stage at a new corner |
| `axcorner validate --corner C` | every stage at a shipped corner |
| `axcorner ci [ci/sample.toml]` | the CI sample: every listed cell at every listed corner, compared reduced against full on the sample's points at the corners its `compare` list names |
| `axcorner unseen --corner C [--points ci\|all]` | the unseen points of every arc against the characterised tables |
| `axcorner compare --corner C [--points sample\|smallest-load\|all]` | the full netlist of each cell at the points, against the reduced netlist's characterised tables |
| `axcorner correlate --corner C` | maps `synth/correlate.v` onto the written library, compares report_dcalc with the tables and times the worst paths in ngspice |
| `axcorner nets --corner C [--band F_LO:F_HI]` | routes `synth/nets.v` once, reduces its SPEF and compares the reduced nets with the original in OpenSTA |
| `axcorner verify [signoff/axcorner.toml] [--run COMMAND]` | checks that each library of a sign-off configuration comes from the netlists it names |

Every stage takes `--cells`, `--build` and `--jobs` (default: the number of cores). Each ngspice or Magic run has its own folder and one thread. The run folder keeps the tool's raw output, keyed on the deck text, the bytes of every file the run reads (netlist and models) and the tool's version, so a change upstream reruns exactly the jobs it touches. The output is parsed and checked again on every use, so a tightened limit applies to stored runs too. The key is computed again after each run, and a run whose inputs changed meanwhile stores nothing and fails.

### Stage integrity

Each stage writes its outputs under unique temporary names, and we rename them into place only after the stage's own checks have passed. Beside them the stage writes a manifest (`CELL.manifest.json`, or one named after the library) with the stage, the SHA-256 of each output, the checks passed, and the path and digest of every input it read. Inputs under `build/` are recorded relative to the manifest, so a build folder can be moved whole. The kit's files are recorded by absolute path.

A stage opens its inputs under `build/` through their manifests and follows the chain back to the extraction. An input that is missing, has no manifest or a garbled one, or differs from its manifest stops the run, and so does a stage whose recorded inputs differ from the present outputs of the stage above or from the kit's present files. The message names the file and the first stage to rerun. An edited netlist therefore never reaches a Liberty file.

`make signoff` runs `axcorner verify signoff/axcorner.toml --run "signoff run signoff/axcorner.toml"`, which checks the libraries and then runs the sign-off with the build folder still locked. The sign-off run reads `build/extract/CELL.spice` directly, so each library that the configuration names must have been made from exactly those netlists, cell by cell.

Every command that writes under `build/` holds an exclusive lock on `build/.lock`. A second one exits 1 and names the process that holds it.

### Extraction

We extract each cell twice with Magic from the kit's `mag` view, with resistance (`extresist`) and with capacitance only. The resistance run uses a copy of the kit's technology file in which diffusion and diffusion contacts are ideal conductors. The sky130 MOSFET models carry their own source and drain series resistance (RSH times NRD and NRS, with NRD = NRS = 0.14/W when the netlist gives none, as Magic's does), fitted to measured devices with their contacts, so extracting that resistance again would count it twice. The models' NRD and NRS depend on W alone, so they stand for a finger contacted along its width. Where a finger's diffusion has a single contact, as in most pfets of mux2i_4 and some of xnor3_1 and fa_2, the extra resistance of that contact and of the diffusion along the width is in neither the models nor our netlist, so the tables leave it out. Poly, poly contacts, li1, metals and wells keep the kit's values.

The RC netlist keeps Magic's resistors and devices, and takes its capacitors from the C-only extraction. A coupling between two nets keeps its C-only value and joins the two nets' anchor nodes: the port node, or for an internal net the piece with the largest capacitance to `VNB`. A net's capacitance to `VNB` is the C-only value, spread over the net's pieces in proportion to the capacitance that Magic's RC run gave each piece.

Magic's own RC netlist is not used as it stands. It writes each net's whole C-only total to `VNB` on the net's pieces and keeps the net-to-net couplings as well, and couplings to internal nets become grounded capacitors. In o2bb2ai_1's Magic netlist kept in `tests/cases`, the Y net comes to 0.78 fF against 0.48 fF, 1.61 times, which `tests/test_extract.py` checks. An RC extraction only splits a net's wire into pieces and adds no capacitance, so the C-only totals are the reference.

Each extraction must pass these checks, or the stage fails:

- the port order equals the kit schematic's, because every deck instantiates by position;
- the device count and the multiset of (model, W, L) equal the schematic's;
- with resistors shorted, every net is in one piece and every device terminal lies on the schematic's net, so an open or missing resistor fails;
- every port net and every net that drives a gate has resistors (a net of diffusion alone, such as the node between two stacked fingers, has none);
- each net's capacitance to `VNB` and to every other net equals the C-only extraction's within 1 %.

Every device line also carries the BSIM4 layout parameters `sa`, `sb` and `sd`, which the kit's `nfet_01v8` and `pfet_01v8_hvt` subcircuits pass to their models, whose hvt PMOS bins hold a stress model (`ku0`, `kvth0`, `kvsat`, with `saref` and `sbref` of 1.1 to 3 um). Magic writes none of them, and with `sa = sb = 0` the stress effect is off. `axcorner/layout.py` reads them from the kit's view with the definitions of the BSIM4 MOSFET Model User's Manual (chapter Stress Effect Model): `sa` and `sb` are the distances from the two edges of the gate to the ends of its diffusion along the channel, through any other gates on the same diffusion, and `sd` is 0 for the single-finger instances that Magic writes. Where the diffusion's end jogs across the gate's width, the gate is cut into strips and the manual's effective value for an irregular diffusion is taken (section Effective SA and SB for Irregular LOD): 1/(SAeff + L/2) is the width-weighted mean of 1/(sa_i + L/2), and the same for SB. fa_2's output pfet at x = 7.195 um (W = 1 um) has sa = 0.25 um over 0.37 um of its width and 3.46 um over the rest, so SAeff = 0.684 um. 13 of fa_2's 32 gates jog (five of them over a strip of 0.01 um only) and 18 of xnor3_1's 22. Each device of the RC netlist is matched to Magic's device by its gate and diffusion nodes in the extraction's `.res.ext` file, whose gate corner then finds the gate in the view, and its W and L must equal Magic's. The values are written in the kit's unit, because the models set `.option scale=1.0u` and ngspice scales `sa` and `sb` as it scales W and L: a pfet of W = 1 and L = 0.15 with `sa = sb = 0.265` draws 154.7 uA at tt, 25 C and 1.8 V, against 133.7 uA with the stress effect off and 255.8 uA with the lengths written in metres (`tests/test_layout.py`). A device whose gate is not one rectangle of the device's size, or whose diffusion does not reach past both gate edges, fails the extraction with the device named. The parameters are the models' own, so they are taken for that reason alone, and the kit error before and after (`reports/kit-bias.md`) chose nothing.

A test compares one net per cell with a calculation from the layout's rectangles and the technology file's sheet and contact resistances, so a resistor of the wrong scale fails. Two simplifications of Magic's are kept: pins of one net with the same label are joined as one node, so the li1 between them carries no resistance, and a gate's terminal sits in the middle of its poly, so half the gate's poly is in series with it.

### Reduction

The reducer follows "TICER: Realizable Reduction of Extracted RC Circuits". Ground is node 0 and `VNB`. Ports, device terminals and ground are fixed. The band is turned into time constants with the paper's f = 4/tau (section Nodal Time-Constants), so a node is quick when tau < 4/F_HI and slow when tau > 4/F_LO, with tau the node's capacitance over its conductance. Nodes are eliminated lowest degree first, and a node above the degree cap (default 8) stays. Every original element between two surviving nodes is copied as written, so a band wider than every time constant gives back the input's element list unchanged.

The conversion is loose at the band's top. A node just quick at F_HI has 2 pi F_HI tau close to 8 pi, so a pole inside the band can be lost. A T network of 1 kohm, 1 kohm and 0.2 pF (tau = 100 ps) loses its 1.6 GHz pole under a band up to 10 GHz, and its reduced transfer admittance is then 1.41 times the true one at 1.6 GHz and 45 degrees ahead of it. Under the fastest ramp of the grid and loads of 0.02 to 6 pF, its 50 % delay moves by up to 31.5 ps (7.0 % at 0.06 pF) and its transition by up to 137 ps (13.9 % at 0.06 pF). `reports/reduction.md` keeps this case as the conversion's known limit.

The default band is 10 MHz to 10 THz, so a node is quick below 0.4 ps and slow above 400 ns. F_HI is chosen from T networks driven by the fastest ramp of the grid (10 ps slew, 16.7 ps rail to rail). In `reports/reduction.md` a single eliminated node of tau = 0.4 ps moves a delay by at most 0.14 ps and a transition by at most 0.48 ps over loads of 0.1 to 30 times its own capacitance, which is 0.60 of the design target of 2 % or 0.8 ps. At 1 ps the transition moves by 1.04 ps, past the target, so 10 THz is the lowest decade of F_HI that keeps a node at the limit inside it.

Every free node of the cells is quick up to F_HI = 100 THz (tau below 40 fs when it is eliminated), so every F_HI from 10 GHz to 100 THz eliminates each free node that the degree cap allows and gives the same netlists. In the band study at tt_105C_1v70, run under the earlier step rule with every deck at the same fixed steps, these stay within 0.010 ps of the full netlists on the CI sample's points, at most 0.007 of the design target (fa_2). F_LO does not matter for the cells, because none of their nodes is slow for any F_LO up to 1 THz, and 10 MHz puts the slow limit far above the longest stop of a deck (6.4 ns). At the default band, `axcorner compare --corner tt_105C_1v70 --points smallest-load --jobs 2` (commit 9fc66f8, `reports/reduced-against-full.smallest-load.tt_105C_1v70.md`) finds fa_2 furthest from its full netlist, at 0.010 ps (0.01 %). The run on every point would take about 90 minutes on 2 cores and was not made. Under the present step rule each netlist picks its own steps, so a band study would now measure a floor of up to 0.71 ps (section on the comparison below), and it was not run again.

The reduced element lists of the cells equal those of the band used before, 10 MHz to 100 GHz under the earlier rule of 2 pi F tau against 0.1 and 10, so the committed libraries and grids stand. Routing nets, with resistances of hundreds of ohms, come later, and the band will be studied on them then.

We check the reduction in two ways. `axcorner compare` simulates the full netlist of each cell at points of its characterised grid and compares each delay and transition with the reduced netlist's characterised table at the same point. It reports the worst difference against the specification's bound (5 % or 2 ps, whichever is larger), which fails the command, and against the design target of 2 % or 0.8 ps, which is reported. The characterisation already holds the reduced value of every grid point, so the reduced netlist does not run again. It also records the maximum step and the stop that each point ran at, and the full netlist runs each point under exactly those and the same tolerances, so that the difference is the reduction's and not a difference of step rule. The truncation-error control picks its steps from each netlist's own charges, so the two time grids differ, and that difference is the comparison's floor. Over the CI sample at tt_105C_1v70 the design review of the step rule measured at most 0.71 ps (0.04 %, nand2_1 B to Y rising, at 1.5 ns and 166.6 fF), 0.053 of the design target, against 0.010 ps under the old rule. The comparison reads the characterisation through its manifest and refuses one of another netlist or corner, so after a new reduction it stops until the cells are characterised again. Where no slow node was eliminated it also compares each net pair's capacitance with the full netlist's within 1e-6, because a quick elimination only moves capacitance between the nodes of a net. CI compares the smallest-load row and the four grid corners of every arc and edge at tt_105C_1v70 only, the corner that `compare` in `ci/sample.toml` names, in decks of at most 32 points that run side by side. `make library` compares every point of each arc's characterised grid, refined points included, at its corner and writes `reports/reduced-against-full.CORNER.md`. The reducer's own properties are tested on small cases in `tests/cases/` against hand calculations, and `reports/reduction.md` holds the coupled-ladder study, the band study and the planted faults (`python reports/reduction.py`).

Four planted faults of the reducer sit in `tests/faults/` as patches, each entered in `signoff/axcorner.toml`. The sign-off tool applies each to a copy of the project, reduces again, characterises clkinv_8 at tt_025C_1v80 on the kit's grid and compares it at the smallest load index, which must print `outside tolerance`. The three faults of the quick rule change no arc of our cells by more than 2 ps at that load, so the net-capacitance comparison is what catches them. The slow-rule fault is caught by the slow-node star case, because the cells never eliminate a slow node.

### Models

Every deck of ours loads a subset of the kit's combined models that `axcorner/models.py` writes once per process corner to `build/models/PROCESS.spice`. It expands the `.lib PROCESS` section of `libs.tech/combined/sky130.lib.spice` with every file that the section includes, keeps every line outside a subcircuit, and keeps the subcircuits of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` (and of any subcircuit they call) with the rest dropped. The kept lines are the kit's, byte for byte, so the models are the same and only the loading is shorter: 0.10 to 0.20 s a deck against 7.3 to 9.4 s for the whole library, for the reduced netlists of the eight cells at tt_025C_1v80, under a load average of 7 to 18 on 8 cores (`python reports/costs.py --loading`). `tests/test_models.py` runs one nand2_1 deck on the whole library and on the subset and requires the same printed lines.

The subset has a manifest like a stage output, with the digest of every kit file it read, and every job's key covers its bytes. A command that simulates writes it again when it is missing or when a kit file has changed. A netlist that instantiates any other device fails before a deck runs, naming the device and the file. The sign-off run loads the whole library by itself.

### Characterisation

The truth table comes from ngspice operating points on the extracted netlist, one for every input vector; an output within 10 % of a rail is a logic level and anything else fails the cell. For every output and input, each assignment of the other inputs under which the output follows the input is a side state and becomes one timing group with its own `when`.

A cell's arcs are split into decks of at most 400 transients per corner and netlist, rendered from `templates/spice/cell.sp.j2`, so that the decks of a large cell run side by side. The input is a straight ramp, rail to rail in slew x derate / (upper - lower slew threshold), with the kit header's thresholds of each edge (50 % for delay, 20 % and 80 % for transition). Delay is taken to the output's last 50 % crossing in the expected direction, and the output must start at the other rail and end within 1 % of its own.

The maximum time step is one tenth of the neighbouring point's output transition, and a sweep's first point, which has no neighbour, takes one twentieth of its input ramp. Inside that bound ngspice's truncation-error control picks the step, with reltol 1e-4, trtol 1 and chgtol 1e-18. Its default charge tolerance of 1e-14 C is several times the charge that these cells switch, so at the defaults the control never shortens a step and the bound alone decides. Set far below, it resolves whatever switches fastest in the cell, such as a first stage that follows a fast input while the output moves slowly, and a slow input ramp no longer runs at a fine step from start to end. The decks use ngspice's KLU solver and keep only the vectors that the measurements read (the inputs, the outputs and the inputs' currents).

The step study (`reports/step-study.md`, written by `reports/step_study.py`) measured this rule against values converged by halving the step, on every arc and edge of fa_2, mux2i_4, nand2_1 and xnor3_1 at both CI corners, side by side with the rule it replaced (one twentieth of the shorter of the ramp and the neighbour's transition, halved again under a ramp over four transitions) and with that rule on the KLU solver alone. On the study's points (the first, middle and last slew of each grid, at every load) every point stayed within the time-step target of 0.5 % or 0.2 ps, at worst 0.54 of it, and the transient time fell to 0.36 of the old rule's, of which the solver alone gives 0.71. The study's converged values come from ngspice's default reltol of 1e-3 and leave out the other slews of fa_2, mux2i_4 and xnor3_1. Against references at reltol 1e-5, the design review of the rule found fa_2's CIN to SUM when !A&B, rising, at 0.1225 ns and 1.443 fF (tt_105C_1v70) at 0.62 of the target, the worst seen, and the transition errors lean one way, by +0.04 to +0.10 % on a cell's mean. Whole decks gain less than single transients, because the three slews of the study weigh the costly first row: over the decks of the CI sample the review measured 0.49 of the old CPU time for characterisation, 0.60 for unseen points and 0.37 for the comparison. The study also runs xnor3_1's unseen point A to X when !B&!C, rising, at 0.105 ns and 120 fF (tt_025C_1v80), whose half-step check failed in the clean-clone CI run of commit 516d854 under a step of a twentieth of the output's transition with no truncation-error control, because its first stage switches with the fast input while the output moves slowly. Under the adopted rule it lies 0.14 ps from its converged delay and 0.87 ps (0.07 %) from its converged transition. A looser reltol of 3e-4 saved another fifth of the time but reached 0.94 of the target, so it was not taken.

The stop time is the input's 50 % crossing plus 1.1 times the time the output needs to settle, estimated from the nearest point simulated before it plus the change between the same two positions in the row above or in the previous sweep of that output and edge. A neighbour's need is scaled by at most four times, because the corners of a comparison sample lie 150 slews apart and some refinement probes 127 loads apart, and such a point may double its stop as a first point does. An unseen point's stop comes from its table instead: the delay plus three transitions, since an exponential tail takes 2.8 transitions from 50 % to 1 %. A point that has not settled runs again to twice its stop, once, and then fails the cell. A sweep's first point has no neighbour of its own arc and may double its stop up to five times. Every deck also reruns the corners and the middle of its first arc's grid with half the maximum step and a quarter of trtol, since a trapezoidal step goes as the square root of trtol (five points, or fewer on a grid of two rows or columns). The two runs must agree within 0.5 % or 0.2 ps, the time-step target. The rerun shows only part of the step's own error, 0.55 to 0.75 of it on the points of the design review of the step rule (finding V1) and 0.82 on one refinement probe of nand4b_2 run alone at its step, so the check sees a point whose error exceeds the target by up to about 1.8 times only when it is larger still. A bound of half the target was tried and failed that nand4b_2 probe (A_N to Y when B&C&D, rising, at 1.5 ns and 0.93 fF, tt_025C_1v80), which lies 0.197 ps, 0.56 of the target, from its converged transition at its step of 7 ps, so the target stays the bound and the step study is what bounds the rule's error.

Pin capacitance is the charge drawn from the input source over the swing, per edge, in the first side state, at the third slew index and the smallest load. A second deck charges every input, in the same side state, from a 1 ps step through a resistor of 50 ps over the pin's capacitance, and the charge through the resistor must equal the Liberty value within 1 %. Nodes that the measured output does not show may still be moving when it has settled, and their Miller charge is part of the pin's (fa_2's SUM falls some hundreds of picoseconds after COUT when B rises, and an internal node of xnor3_1 moves on after X has settled). The charge point therefore runs again to 4 and 8 times its stop, takes the charge of the longer run, and fails the cell when the two differ by more than 0.25 %. The same deck also reports the capacitance that gives the pin's delay to 90 % of the swing, with no limit, because charging through a resistor weights the end of the swing more than charge over swing does.

### Liberty

Each input pin's `max_transition` is the largest slew of its own cell's grid, so that no table of the cell is read beyond its index. An output's transition is the input slew of whatever it drives, so each output pin's `max_transition`, and the library's `default_max_transition`, is the least of the largest slews over the library's cells. STA then flags any net whose slew would read a downstream table past its last index.

A cell whose model misses a sign-off item at a corner is left out of that corner's library (`--withhold`, set for CI in `ci/sample.toml`) and stands in `signoff/pending` with its measured error.

### Grids

`make library` refines the kit's grid of every arc and edge (`axcorner refine`, `axcorner/refine.py`). Each slew interval is probed at its centre on every load of the grid, each load interval at its centre on every slew, and each grid cell at its centre, on the reduced netlist. A probe whose simulated delay or transition differs from the table's interpolated value by more than 2.5 % or 1 ps, whichever is larger, adds points at the thirds of its interval, rounded to four significant digits, so that no probe becomes a grid point. A centre probe that misses adds the thirds of both its intervals. The second round characterises the refined grids and probes only what the first round did not: the new intervals on every grid line, the old intervals on the new grid lines, and every grid cell with a new interval. Two rounds at most. What the second round still misses gets its thirds too, and is left to the unseen points. Probing the two axes apart names the axis whose interval is too wide, so a table grows only along it where it can. At a cell's centre the interpolation errors of both axes add up, so a centre can miss where every probe on the cell's sides passes, and a bend that vanishes on every grid line shows only there. In the unseen points drawn with seed 11 on the grids and libraries of commit ea68a4b, before the centre probes, the worst came to 4.40 % at tt_105C_1v70 and 3.95 % at tt_025C_1v80, both at nand2_1's A to Y when B, rising, at 1.018 ns and 13.39 fF, inside a grid cell that the edge probes had passed. `tests/test_refine.py` holds a table whose bend is zero on every grid line, which the edge probes pass and the centre probe fails, with its cases on and just past the target, and a table curved along each axis alone whose edge probes pass at 0.90 and 0.98 of the target while its centre misses. The `make library` run of commit 6931730 on a fresh clone, which took 3,651 s on six cores (`taskset -c 2-7`) while a 2-core CI held the other two for its first half hour, shows what the centre probes cost and give. Round 1 took 14,640 probes a corner against 10,248, and round 2 took 27,051 at tt_105C_1v70 and 30,493 at tt_025C_1v80 against 4,131 and 5,745. Centre probes missed 602 and 667 values in round 1, against 178 and 312 at a slew and 143 and 164 at a load. The library's table points, which are the characterisation's transients, grew from 7,806 to 14,092 at tt_105C_1v70 and from 8,548 to 15,240 at tt_025C_1v80, and the CI sample's from 6,416 to 11,146 and from 7,034 to 12,304, against the grids of commit 137877e. No unseen point of seed 2 lies over the 2.5 % or 1 ps target at either corner (`reports/unseen.*.md`). The unseen points of seed 11, drawn again on the new grids and tables of that run, came to 2.75 % at tt_105C_1v70 and 2.82 % at tt_025C_1v80 at worst, both at fa_2's CIN to SUM when A&B, falling transition, at 0.4176 ns and 1.235 fF, with one point over the target at each corner, against 4.40 % and 3.95 % before.

The refined grids are written to `grids/sky130_fd_sc_hd.json`, each cell at each corner with the command and commit that refined it and its probe counts, and committed. Every other command reads that file (`--grids`, default `grids/sky130_fd_sc_hd.json`), and a cell or corner it does not hold fails with the command that refines it. `--grids kit` takes the kit's grids instead. A refined grid must hold every point of the kit's grid, so an output's `max_capacitance` and `max_transition` are the kit's. Each arc's rise tables share one grid and its fall tables another, and the Liberty writes a template for each shape. The pin charge is taken at the kit's third slew, which every refined grid holds. CI never refines. `make library` writes the refinement report to `reports/refinement.CORNER.md`.

### Unseen points

Every `axcorner run` and `validate` ends with the unseen points of every arc and edge, a fixed 2 by 2 grid drawn with seed 2 from the arc's name and the kit's grid of its output: one slew and one load off the grid, and one slew and one load in the last interval, each between 10 % and 90 % of its interval. Drawing from the kit's intervals keeps the set where it is when a grid is refined. A point can then lie near a refined grid point, though never on one. They are simulated on the full and on the reduced netlist, in decks of at most 48 points that run side by side, and compared with the characterised table, interpolated as OpenSTA does (`axcorner/grid.py`). The worst error must be within 5 % or 2 ps of the full netlist's value, whichever is larger. Each cell's result is a stage output (`build/unseen/CORNER/CELL.json`) that `axcorner liberty` requires, so no library is written without it. An arc with a point outside the bound is left out of the library alone, named with its error in the output, in the run report and in the library's `comment`, and the command exits 1. When that arc is the last one from its pin to its output, the whole cell is left out instead, because STA would otherwise drop every path through that pin without a warning. `--withhold CELL/TITLE` leaves out an arc that is known to miss and is listed in `signoff/pending` (`own:arcs:CELL/CORNER/PIN-OUTPUT/WHEN/present`), such as `--withhold "o2bb2ai_1/B2 to Y when !A1_N&!A2_N&!B1"`, and the command then exits 0. A withheld arc that passes its unseen points fails the command, so that its row is removed. `--unseen all` draws 3 by 3 points, which hold the 2 by 2, and `make library` uses it and writes its report to `reports/unseen.CORNER.md`. The unseen points are drawn after the grids are refined and are never used to choose them. The report (`build/unseen/CORNER/report.*.md`) gives the three shares of the error apart: reduced against full (reduction), table against reduced (interpolation), and the largest half-step excess of the characterisation (time step and measurement). Beside the worst point it counts the points whose table delay or transition lies over the refinement's target of 2.5 % or 1 ps, once against the reduced netlist, as the refinement probes, and once against the full one. The counts are figures and not gates.

### Correlation

`axcorner correlate --corner C` (`axcorner/correlate.py`) checks a written library the way a user's flow reads it. `synth/correlate.v` holds a 4-bit ripple adder of fa_2 instances whose carry out drives a buf_1, a bank of four mux2i_4, an xnor3_1 parity tree and random logic behind them. Yosys maps it onto the library with `abc -liberty` (`templates/yosys/map.ys.j2`). ABC's default script fails on this cell set, so the script runs ABC's `map`, and fa_2, which ABC warns about as a cell with two outputs, is kept from ABC and stays as written. A warning or an error in Yosys's log fails the mapping, and the output names every cell kind of the library that the mapped netlist leaves out.

OpenSTA then reads the library and the mapped netlist (`sta/correlate.tcl`). The ports sit on a virtual clock with the third slew (53.1 ps) and the third load (3.47 fF) of nand2_1's kit grid. `report_dcalc` runs on every arc of every instance, and its delay and slew must agree with our own interpolation of the written table (`axcorner/grid.py`) at the same slew and load within 0.5 % or 0.1 ps. report_dcalc does not name an arc's `when`, so the timing group is the one whose delay table holds the four entries that OpenSTA prints around the point.

`write_path_spice` writes the three worst paths, with the reduced netlists as the subcircuits and a model file that loads the model subset of the corner's process. VPB and VNB are tied by the voltage sources that OpenSTA gives each `pg_pin`. We then make three changes to each deck before ngspice runs it:

- The load that `set_load` puts on an output port is added to each net of the path that reaches one, because the deck leaves it out.
- Each gate's side inputs are set from the `when` of the arc that OpenSTA timed, which is the arc whose report_dcalc delay equals the gate's delay on the path. write_path_spice sets them from the cell's function alone, and on fa_2's CIN falling to SUM rising it set A and B low, where SUM follows CIN and never rises.
- The run takes a 1 ps maximum step and measures from the 50 % point at the path's start to the last 50 % point of its end in the path's direction. The end must settle within 1 % of its rail.

ngspice's time must lie within 10 % of OpenSTA's arrival on each path. This is an accuracy gate, so a miss fails the command and CI. CI runs the correlation at both corners after their libraries, and `make correlation` writes both corners' reports to `reports/correlation.md`.

OpenSTA's subcircuit reader takes the last word of every line that starts with x inside a needed subcircuit as another subcircuit to find. A transistor line with parameters breaks it, so the file we give it holds each cell's `.subckt` line with an `.include` of the device lines.

### Kit bias

Against the kit's tables the library stays within the specification's 10 % (the sign-off's reference check), but its error follows the drive strength. `reports/kit-bias.md` (written by `reports/kit_bias.py`) gives the signed median of each cell's tables at tt_025C_1v80 against the kit's, from the sign-off reference of the CI run of commit 286e0c1, before the layout parameters, and of the `make library` run of commit 137877e, after them. The layout parameters took nand2_1's `cell_rise` from +18.8 % to +8.5 % and buf_1's from +12.5 % to +9.8 %, left clkinv_8 (-8.7 %) and mux2i_4 (-15.6 %) nearly where they were, and moved nand2_1's `cell_fall` from +5.7 % to +11.4 %. The median of the absolute error over the library went from 5.28 % to 4.83 %. These medians are over the points of our refined tables, where the sign-off compares them, so they move when the grids do. In the sign-off of the `make library` run of commit 6931730, on the grids refined with centre probes, the library's median came to 5.58 % and ten of the thirteen cells still had a `cell_rise` or `cell_fall` median outside 5 % (mux2i_4's `cell_rise` at -14.6 %, nand2_1's `cell_fall` at +11.8 %).

The inverter family shows the trend with no model bin in the way, so `reports/bias-study.md` (written by `reports/bias_study.py` at commit 0c4c095) characterises the five inverters at tt_025C_1v80 on the kit's grid, with one change at a time against the present netlist and deck, and takes each median over the kit's 49 points. The candidates and the reason for each:

- No layout parameters. The stress model raises the hvt PMOS current on a short diffusion, and a single finger has the shortest, so leaving the parameters out should slow the rise of the small cells most.
- Resistive diffusion. The diffusion and its contacts extracted with the kit's sheet resistance add series resistance at every finger. The models hold their own for a finger contacted along its width, so for such a finger this counts it twice (section Extraction), but it shows how far a cell's tables move with resistance at its fingers.
- Lumped wiring. Every resistor of the extraction is shorted, so each net carries its capacitance on one node. A wide cell has the longest gate and output wiring, so its delay should fall most.
- Driven input. The input is driven by the reduced inv_4, whose own load is set so that the edge has the grid's slew, in place of a ramp. A real edge has a slower tail than a ramp. This is for the report only, because the decks keep the kit header's ramp.

| cell | present | no layout parameters | resistive diffusion | lumped wiring | driven input against the ramp |
|---|---|---|---|---|---|
| inv_1 | +10.8 / +4.2 | +27.2 / -2.3 | +14.8 / +9.3 | +9.2 / +2.7 | +2.8 / +2.0 |
| inv_2 | +7.1 / +6.0 | +17.1 / +1.3 | +10.6 / +11.0 | +5.2 / +4.1 | +1.8 / +1.3 |
| inv_4 | -1.0 / +0.5 | +2.5 / -0.5 | +6.2 / +11.0 | -2.3 / -1.0 | +1.6 / +2.1 |
| inv_8 | -4.1 / -2.7 | -3.8 / -3.7 | +2.1 / +7.8 | -5.3 / -4.3 | +1.3 / +2.7 |
| inv_16 | -11.2 / -14.8 | -12.7 / -14.8 | -4.3 / -5.8 | -14.0 / -17.7 | +1.2 / +2.4 |

Each entry is the signed median of `cell_rise` / `cell_fall` in %, against the kit, or for the driven input against our ramp at the same slew. The layout parameters take inv_1's `cell_rise` from +27.2 % to +10.8 % and leave inv_16 near where it was, so they remove about half of the rise trend, as the stress model predicts. Resistive diffusion makes every inverter 4 to 11 % slower and brings inv_16 closest to the kit, but takes inv_1 further from it, so the spread between the two stays about 20 points. Lumped wiring makes inv_16 faster still, and the driven input slows every inverter by 1 to 3 % alike. None of the three was adopted. What remains is a spread of about 22 points in `cell_rise` from inv_1 to inv_16 at the kit's points, and in the library's sign-off at 137877e ten of the thirteen cells have a `cell_rise` or `cell_fall` median outside 5 % (mux2i_4 at -15.6 % the furthest). The goal of every cell within 5 % is not met and stands in `signoff/pending` as `own:goals:kit-bias`. The measurements point to something that grows with the cell's width and slows the kit's wide cells, which neither the wiring nor the input waveform gives. Only added resistance at the fingers moves inv_16 towards the kit, and it moves inv_1 away, so no single cause among these explains the trend.

### Routing nets

`axcorner nets --corner C` applies the reducer to the routing nets of a placed and routed block and compares the reduced nets with the original ones in OpenSTA. `synth/nets.v` is mapped by Yosys onto the corner's written library, as in the correlation stage, and placed and routed by OpenROAD from `flow/route.tcl`, which reads the kit's LEF and the flow's `make_tracks.tcl` and `rcx_patterns.rules` where `$FLOW_HOME/platforms/sky130hd` keeps them. Detailed routing runs on one thread, and the stage blanks the date that OpenRCX writes, so two routes give the same SPEF (`tests/test_route.py`). Tap and filler cells and the power grid are left out, because the block exists only to give routed nets, and the cell rails are tied to two supply nets so that the router does not route through them. OpenRCX extracts with coupling capacitance and with no resistor merged (`-max_res 0`). One route serves every corner: a route that is still current is kept, whichever corner's library mapped it, and the report names that library. The SPEF is extracted at the rules' one corner, so the nets are the same at every corner.

`axcorner/spef.py` reads the header, the name map, the ports and every `*D_NET`, and writes them back in the same units and names. OpenRCX lists each coupling capacitor under both of its nets, so the reader takes it once, keyed by its two nodes, and fails naming both lines when the two values differ. The writer lists it under both nets again. The whole block goes to the reducer as one network with ground as node 0 and every `*CONN` pin fixed, and a coupling is a branch between two nets. Only nodes with one or two resistors are eliminated. OpenSTA reduces each net as a tree from its driver and leaves out any resistor that closes a loop, so a node with three resistors, whose elimination leaves a triangle, is kept. With that rule every reduced net is a tree. In a trial run without it, on the block routed with the `lib/` samples and timed at tt_105C_1v70, 37 nets came out with loops and wire delays moved by up to ten times (12.4 ps against 123.5 ps from `sel[1]` to a mux select), while an exact solve of those nets gave the same Elmore delays before and after. `tests/test_nets.py` holds OpenSTA dropping the resistor that closes a loop. Each net's total is computed again from what is written, and where no slow node goes it must equal the original's within the rounding of the six written digits. `build/spef/nets.nets.json` holds every net's total and node count before and after.

`sta/nets.tcl` times the block with each SPEF under OpenSTA's default delay calculator and under `arnoldi`. `report_dcalc` gives the cell arcs. It prints nothing for a wire arc, so wire delays come from `get_timing_edges` and the edge's `delay_max_rise` and related properties, and load slews from the pin's `slew_max_rise` and related properties. The wire arcs read must be exactly the SPEF's driver-to-load pairs. Every delay and slew with the reduced SPEF must lie within 5 % or 2 ps of the original's, and a miss fails the command and CI. The report gives the worst of each kind against the design target of 0.5 % or 0.2 ps. Each cell arc must also equal our own interpolation of its table at the slew and load that OpenSTA printed, within 0.5 % or 0.1 ps, and one wire delay is checked against the Elmore delay of its net worked out from the SPEF in `tests/test_nets.py`. From each SPEF OpenSTA writes an SDF file with `-digits 6`, because the default three digits round every delay to 1 ps, and a fresh OpenSTA reads it back with no warning and must give every endpoint's arrival within 0.1 ps. The read-back needs `sdf_cond` beside each `when` of the library: without it `write_sdf` gives the IOPATHs of one pin pair no COND, and `read_sdf` lays the last one on every arc of that pair. In the same trial, with `lib/` samples that had no `sdf_cond`, `sum[0]` read back 431.8 ps early.

CI runs `axcorner nets` at both CI corners after their libraries. `make nets` writes `reports/nets.md`. The paths of the block with each SPEF's parasitics in ngspice and the planted faults on the routing nets are not built yet and stand in `signoff/pending`.

### Liberty sample

`lib/` holds the libraries of both CI corners as the CI sample writes them, and each names its command in its `comment`. The sign-off run's rebuilt check (`[[rebuilt]]` in `signoff/axcorner.toml`) holds them to the libraries that the run has just rebuilt, within 1 % or 0.5 ps. After a change that moves a table, copy the rebuilt libraries from `build/validate/tt_025C_1v80/` and `build/lib/tt_105C_1v70/` into `lib/` and commit them.

### Not built yet

The paths and planted faults of the routing nets, and the ff and ss corners, are listed in `signoff/pending`.

## Bad inputs

Each input below is refused with the message shown and a non-zero exit, and leaves nothing under a final name. Exit 2 marks a bad argument or configuration, exit 1 a stage that cannot go on, and exit 130 an interrupt. Each row is a test, and `tests/test_cli.py` checks that the table and the tests agree. A command row runs as written in an empty build folder.

| input | message | exit | test |
|---|---|---|---|
| `axcorner reduce --cells sky130_fd_sc_hs__inv_1` | is a cell of sky130_fd_sc_hs, not of sky130_fd_sc_hd | 2 | command |
| `axcorner reduce --cells nand9_1` | sky130_fd_sc_hd has no cell nand9_1 | 2 | command |
| `axcorner run --corner tt_105C_1v70 --grids kit --cells conb_1` | conb_1 has no input pin (a tie cell) | 2 | command |
| `axcorner run --corner tt_105C_1v70 --grids kit --cells ebufn_1` | ebufn_1 has a three-state output (Z) | 2 | command |
| `axcorner run --corner tt_105C_1v70 --grids kit --cells dfxtp_1` | dfxtp_1 is sequential (its Liberty holds a ff group) | 2 | command |
| `axcorner run --corner tt_105C_1v70 --grids kit --cells fill_1` | fill_1 is a fill or tap cell | 2 | command |
| `axcorner reduce --cells decap_3` | decap_3 has no output pin | 2 | command |
| `axcorner reduce --cells lpflow_inputisolatch_1` | is sequential | 2 | command |
| `axcorner run --corner tt_105C_1v70 --grids kit --cells mux4_2` | mux4_2 has the devices sky130_fd_pr__special_nfet_01v8 | 2 | command |
| `axcorner liberty --cells ,` | --cells names no cell | 2 | command |
| `axcorner liberty --cells clkinv_8 --withhold clkinv_8` | every cell is withheld | 2 | command |
| `axcorner liberty --cells clkinv_8 --withhold nand2_1` | which is not among the cells | 2 | command |
| `axcorner run --corner tt_025C_1v80` | ships with the kit | 2 | command |
| `axcorner run --corner tt:1.795:25` | ships with the kit | 2 | command |
| `axcorner validate --corner tt_105C_1v70` | is not a shipped sky130_fd_sc_hd corner | 2 | command |
| `axcorner run --corner tt_105X_1v70` | is not a corner | 2 | command |
| `axcorner run --corner tt:nan:25` | is not a corner | 2 | command |
| `axcorner reduce --band 1e11:1e7` | needs 0 < F_LO < F_HI | 2 | command |
| `axcorner liberty --cells clkinv_8,sky130_fd_sc_hd__clkinv_8` | more than once | 2 | command |
| `axcorner extract --jobs 0` | is not a whole number of at least 1 | 2 | command |
| `axcorner extract --jobs -2` | is not a whole number of at least 1 | 2 | command |
| `axcorner reduce --max-degree 0` | is not a whole number of at least 1 | 2 | command |
| `axcorner models --process xx` | --process is one of | 2 | command |
| a reduced netlist that instantiates sky130_fd_pr__pfet_01v8_lvt, then `axcorner characterise` | instantiates sky130_fd_pr__pfet_01v8_lvt, which the model subset | 1 | test_reduced_netlist_with_another_device_stops_before_any_deck_runs |
| `axcorner characterise --corner tt_105C_1v70 --grids kit --cells clkinv_8` | is missing; rerun the reduction stage | 1 | command |
| `axcorner characterise --corner tt_105C_1v70 --grids none.json --cells clkinv_8` | no grids file none.json | 1 | command |
| `axcorner liberty --corner tt_105C_1v70 --cells clkinv_8` | is missing; rerun the characterisation stage | 1 | command |
| `axcorner reduce --build ""` | --build names no folder | 2 | test_empty_build_folder_is_refused |
| a CI sample with a missing, garbled or mistyped key | the file and the key | 2 | test_bad_ci_sample_names_its_file |
| a sign-off configuration with a garbled or mistyped key, or a short cell name, then `axcorner verify` | the file and the key | 2 | test_verify_of_a_bad_configuration_fails |
| Ctrl-C during a run | interrupted | 130 | test_interrupt_says_so |
| `PDK=nokit axcorner corners` | no kit named nokit | 2 | test_kit_named_nokit |
| a kit schematic with one nfet's W doubled, then `axcorner extract` | devices differ from the schematic's | 1 | test_failed_extraction_keeps_the_good_netlist |
| a device whose diffusion ends at a gate edge in the kit's view, then `axcorner extract` | has no diffusion on one side | 1 | test_device_whose_diffusion_cannot_be_measured_is_named |
| clkinv_8's `C67 A Y` doubled after extraction, then `reduce`, `characterise --netlist full` or `liberty` | differs from its manifest; rerun the extraction stage | 1 | test_doubled_coupling_stops_every_later_stage |
| a netlist line cut short, with a manifest that matches it | FILE:LINE | 1 | test_garbled_netlist_with_a_matching_manifest_names_its_line |
| a truncated `build/char/CORNER/CELL.json` | differs from its manifest | 1 | test_truncated_characterisation_names_its_file |
| a stage output with no manifest, a garbled one or a failed one | rerun the reduction stage | 1 | test_output_without_a_good_manifest_stops |
| a manifest whose fields have the wrong form | not a manifest | 1 | test_manifest_of_the_wrong_form_stops |
| an extraction and its manifest copied into `build/reduce/` | was written by the extraction stage | 1 | test_output_copied_into_another_stage_folder_stops |
| a characterisation copied into another corner's folder, then `liberty` there | was characterised at | 1 | test_characterisation_of_another_corner_names_its_file |
| a characterisation alone in an empty build folder, then `liberty` | is missing; rerun the reduction stage | 1 | test_characterisation_alone_names_the_missing_reduction |
| a kit schematic or model file edited after its stage ran | is stale: its input | 1 | test_edited_kit_file_makes_its_stage_stale |
| a stored run's output edited | (the run is made again) | 0 | test_stored_output_edited_after_the_run_runs_again |
| `axcorner reduce --band 1e9:1e11`, then `axcorner liberty` alone | is stale; rerun the characterisation stage | 1 | test_new_band_stops_liberty_at_characterisation |
| a library older than its extraction, then `make signoff` | was characterised from another extraction | 1 | test_library_older_than_its_extraction_stops_signoff |
| a sign-off configuration whose libraries are missing, then `axcorner verify` | no library matches | 1 | test_verify_of_a_bad_configuration_fails |
| `axcorner liberty` before `axcorner unseen` | is missing; rerun the unseen points stage | 1 | test_library_needs_the_unseen_points_of_every_cell |
| `axcorner liberty` with a missed unseen point on the only arc from a pin | would keep no arc from | 1 | test_library_refuses_a_pin_left_with_no_arc |
| `axcorner liberty --cells nand2_1 --withhold nand2_1/` | an arc with no title | 2 | command |
| `axcorner liberty --withhold` naming an arc that the cell lacks | has no arc | 1 | test_library_refuses_a_withheld_arc_the_cell_lacks |
| a second writing command on one build folder | is held by process | 1 | test_second_writing_command_names_the_holder |
| the same after `build/.lock` was deleted outside axcorner | is held by another process | 1 | test_lock_file_deleted_by_hand_still_keeps_a_second_writer_out |
| a run whose input changes while it runs | an input changed while the run went on | 1 | test_input_changed_during_the_run_stores_nothing |
| a stored run under a tightened parse limit | the limit's own message | 1 | test_stored_output_is_parsed_again_under_a_tighter_limit |
| a grids file that is missing, not JSON, without the corner or the cell, or with a garbled grid | holds no grids, is not JSON or has a garbled grid | 1 | test_a_bad_grids_file_fails |
| a grid without every point of the kit's, or out of order | does not hold the kit's | 1 | test_a_grid_without_the_kits_points_fails |
| a grids file without an arc or an edge of a cell | no fall grid for | 1 | test_an_arc_the_grids_do_not_name_fails |
| `nan` or `inf` for a threshold in the kit header | not a finite number | 1 | test_threshold_that_is_not_finite_fails |
| `nan` or `inf` in the kit's operating conditions | not a finite number | 2 | test_hd_copy_with_conditions_not_finite_fails |
| `nan`, `inf` or text in a table to be written | not a finite number | 1 | test_table_value_that_is_not_a_finite_number_fails |
| an `AXPOINT` or `AXHALF` line printed twice | is printed twice | 1 | test_lines_printed_twice_fails |
| an `AXPINCAP` line printed twice | is printed twice | 1 | test_line_printed_twice_fails |
| a `.venv` without its install stamp | (make installs it again) | 0 | test_venv_without_its_stamp_is_installed_again |
| `axcorner nets --corner tt_105C_1v70` | is missing; rerun the liberty stage | 1 | command |
| a SPEF with a garbled `*D_NET` line | the file and line, `*D_NET is not *D_NET NAME TOTAL` | 1 | test_bad_input_fails_naming_file_and_line |
| a SPEF name whose index the `*NAME_MAP` does not hold | is not in the *NAME_MAP | 1 | test_bad_input_fails_naming_file_and_line |
| a SPEF net with no `*END` before the next net or the end of the file | has no *END | 1 | test_missing_end_at_the_end_of_the_file_fails |
| a negative capacitor, resistor or total in a SPEF | has a negative value | 1 | test_bad_input_fails_naming_file_and_line |
| a SPEF unit other than the standard's | has the unknown unit | 1 | test_bad_input_fails_naming_file_and_line |
| the two listings of a coupling capacitor with different values | both lines named | 1 | test_listings_that_differ_fail_naming_both_lines |
| `axcorner nets` with no `openroad` on the path | openroad is not on the path | 1 | test_a_missing_openroad_fails_with_the_message |
| an OpenROAD run that fails | its log named | 1 | test_a_failing_openroad_run_names_its_log |
| a reduced SPEF that was reduced from another route | is not a reduction of | 1 | test_the_reduced_spef_must_be_a_reduction_of_the_original |
| an OpenSTA run whose wire arcs differ in count from the SPEF's driver-to-load pairs | wire arcs | 1 | test_a_wire_arc_count_other_than_the_spef_pairs_fails |

## Tests

`make pytest` spreads the tests over `JOBS` workers (default: every core) with pytest-xdist and `--dist loadgroup`. Tests that share an expensive module fixture carry one `xdist_group`, so that the fixture is built on one worker only. These are the chain of every stage in `tests/test_stages.py`, the extraction of every cell in `tests/test_extract.py`, the truth tables in `tests/test_logic.py` and the two inverter decks in `tests/test_measure.py`. Every other test goes to whichever worker is free. Tests named by node id, as in `make pytest TESTS=tests/test_ticer.py::test_slow_node_star_is_the_series_capacitance`, run in one process, where starting a worker on every core would take longer than the test. Each test writes only under its own temporary folder. The ngspice runs that the tests start themselves are stopped by a cap of 1 GiB on their address space and not by a time-out, because parallel workers stretch a run's wall time several times over.

In the clean-clone CI runs of commit 286e0c1, `make pytest` took 44 s of wall time and 179 CPU seconds on 8 workers, and 81 s and 156 CPU seconds on 2 workers under `taskset -c 0,1`. The earlier step rule made the same tests cost 404 CPU seconds on commit 11730de, because the stage chain of `tests/test_stages.py` and the inverter decks run real transients.

We keep ten deliberate bugs in `tests/mutants/`, each a patch whose first lines say so. `tests/test_mutants.py` applies each one to a copy of the package and runs the tests named for it, which must fail, and runs the same tests on the unpatched copy, which must pass. The list is fixed.

## Set-up

The machine must provide Magic, ngspice, OpenSTA (`sta`), OpenROAD (`openroad`) with the flow's sky130hd platform under `$FLOW_HOME`, Yosys, Icarus Verilog (`iverilog`, which checks our truth tables against the kit's Verilog models), Python 3.11 with `venv`, `patch`, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs to sign off its libraries. The two commands below do the rest of the set-up. Either creates `.venv` and installs the package into it when the environment or its install stamp (`.venv/installed`) is missing or older than `pyproject.toml`.

    make library    # refined grids, the whole library at tt_105C_1v70 and tt_025C_1v80, its reports and its sign-off
    make test       # the tests, the CI sample with its reduced-against-full comparison, the sign-off run and the pending list

`make library` builds every cell of the library in `build-library/`: at each of tt_105C_1v70 and tt_025C_1v80 (validated, `LIBRARY_CORNERS`) it refines the grids into `grids/sky130_fd_sc_hd.json`, runs the whole chain with the 3 by 3 unseen points, and compares reduced against full netlists at every grid point, and then it runs `signoff run signoff/axcorner-library.toml` on both libraries. Its reports go to `reports/` (`refinement`, `unseen` and `reduced-against-full` of each corner, and `signoff-library.md`), each naming its commit. The whole library is released only from a `make library` run whose sign-off passed. The CI sample keeps `build/`, because the locked limits file reads the validated corner of CI from `build/validate/`, so the two never write the same Liberty file or job record. Each holds the lock of its own folder, so nothing stops them from running side by side in one tree, but `make library` rewrites `grids/sky130_fd_sc_hd.json`, which the CI sample reads, so they must not. `axcorner verify` refuses a configuration whose cell list differs from the cells of a Liberty it reads. On a fresh clone of commit 137877e with an empty HOME, `make library JOBS=8` took 2,113 s of wall time on 8 cores and ended with SIGNOFF PASS, while unit tests and single-thread runs of other work held about one core. With the centre probes of section Grids, the run of commit 6931730 took 3,651 s on six cores (`make library JOBS=6` under `taskset -c 2-7`) and ended with SIGNOFF PASS. `make library` gives `axcorner refine` the commit it started from (`--commit`), because the first corner's refinement rewrites the grids file and leaves the checkout dirty for the second.

`make test` runs `signoff run signoff/axcorner.toml`. Only a run whose last line is SIGNOFF PASS is signed off. `signoff/pending` lists every figure not yet met and every part of the specification not built yet. CI (`.ci/run`) checks that `magic`, `ngspice`, `sta`, `yosys`, `iverilog`, `openroad` and `signoff` are on the path and that `$FLOW_HOME` holds the sky130hd platform, and runs `make test` in a fresh clone. CI must end within 20 minutes on 8 cores and 45 on 2. On a clean clone of commit ba5fbc3 with an empty HOME, `.ci/run` took 915 s on all 8 cores of a machine that ran little else, and 2,368 s under `taskset -c 0,1`, while a helper's single-thread runs held some of the other six cores. Both ended with SIGNOFF PASS. That commit carries the grids refined with the centre probes, which hold 23,450 table points over the CI sample's two corners against 13,450 before, and the routing nets. The runs of commit 4f3c6ae, with the earlier grids and without the routing nets, took 683 s (commit b27d162, which differs only in its `lib/` samples and stage tests) and 1,741 s, and those of commit 286e0c1, before the layout parameters, 710 s and 1,852 s.

`make test` ends with a table of its stages, made from the stored job records: the jobs, their CPU seconds (each tool's own) and the wall seconds in which any job of the stage ran. The table below gives the two runs of commit ba5fbc3 beside the 2-core runs of commit 4f3c6ae and of commit a4a012b, before the present step rule. A stage enters CI only with its row here.

| stage | jobs | CPU s, 8 cores | wall s, 8 cores | CPU s, 2 cores | wall s, 2 cores | CPU s, 2 cores, 4f3c6ae | CPU s, 2 cores, a4a012b |
|---|---|---|---|---|---|---|---|
| pytest | | 413 | 103 | 431 | 218 | 186 | 196 |
| extraction | 8 | 10 | 1 | 9 | 5 | 9 | 58, with truth tables, pin capacitance and mapping |
| truth tables | 24 | 8 | 1 | 6 | 3 | 7 | |
| characterisation | 68 | 2,929 | 379 | 2,930 | 1,474 | 2,006 | 5,226 |
| pin capacitance | 16 | 35 | 9 | 36 | 18 | 35 | |
| unseen points | 48 | 363 | 49 | 278 | 140 | 342 | 615 |
| reduced against full | 41 | 321 | 41 | 210 | 106 | 218 | 814 |
| mapping and STA | 4 | 1 | 1 | 1 | 1 | 1 | |
| paths | 6 | 204 | 130 | 209 | 138 | 200 | 173 |
| routing | 2 | 38 | 38 | 35 | 35 | | |
| net comparison | 12 | 5 | 3 | 5 | 3 | | |
| Python between runs | | | 62 | | 56 | | |
| sign-off run | | 217 | 71 | 204 | 137 | 140 | 262 |
| CI wall time | | | 915 | | 2,368 | 1,741 s wall | 3,851 s wall |

On 2 cores, characterisation, unseen points and the comparison came to 0.43, 0.61 and 0.38 of their CPU time on commit a4a012b in the run of commit 286e0c1, and to 0.38, 0.56 and 0.27 in the run of commit 4f3c6ae. The centre probes' grids raised the characterisation from 2,006 to 2,930 CPU seconds on 2 cores, and pytest's two routes of the block, which run one after the other on the routing worker, raised its wall time from 94 to 218 s. The path decks keep their fixed step of 1 ps and did not change.
