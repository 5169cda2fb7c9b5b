# axcorner

axcorner re-characterises sky130_fd_sc_hd combinational cells at operating corners that the kit does not ship, such as tt at 1.70 V and 105 C. Each cell layout is extracted with Magic (full RC), the parasitic network is reduced with TICER, every timing arc is simulated over the kit's index grid in ngspice, and the tables are written as NLDM Liberty that OpenSTA and Yosys read.

## Design

A run is a chain of stages. Each stage reads and writes files under `build/`, so any stage can be rerun alone.

| stage | code | writes |
|---|---|---|
| extraction | `axcorner/extract.py`, `templates/magic/extract.tcl` | `build/extract/CELL.spice` (RC), `CELL.conly.spice` |
| reduction | `axcorner/ticer.py` | `build/reduce/CELL.spice`, `CELL.json` |
| characterisation | `axcorner/logic.py`, `axcorner/deck.py`, `axcorner/measure.py`, `templates/spice/*.sp.j2` | `build/char/CORNER/CELL.json` |
| Liberty | `axcorner/liberty.py` | `build/lib/CORNER/axcorner_sky130_fd_sc_hd__CORNER.lib` |

`axcorner run --corner tt_105C_1v70` (or `--corner tt:1.70:105`) runs every stage for the library's cells. It refuses a corner that the kit ships for sky130_fd_sc_hd (voltage within 5 mV, temperature within 0.5 C) and exits 2 naming the shipped file. `axcorner validate --corner tt_025C_1v80` is the only path for a shipped corner. It writes under `build/validate/`, so that the sign-off run can compare our tables with the kit's. A temperature outside -40 to 125 C is accepted and reported as extrapolated on the terminal, in the library's `comment` and in the run report (`report.md` beside the library).

| command | does |
|---|---|
| `axcorner corners` | lists every Liberty file of the kit with its process, voltages and temperature |
| `axcorner extract` | Magic RC and C-only extraction, with the checks below |
| `axcorner reduce [--band F_LO:F_HI] [--max-degree N]` | TICER reduction of the RC netlists |
| `axcorner characterise --corner C [--netlist reduced\|full]` | truth tables, arcs, tables and pin capacitances |
| `axcorner liberty --corner C` | the Liberty of the characterised cells |
| `axcorner run --corner C` | every stage at a new corner |
| `axcorner validate --corner C` | every stage at a shipped corner |
| `axcorner ci [ci/sample.toml]` | the CI sample: every listed cell at every listed corner |

Every stage takes `--cells`, `--build` and `--jobs` (default: the number of cores). Each ngspice or Magic run has its own folder and one thread. Its result is kept beside its deck, keyed on the deck text, the bytes of every file it reads (netlist and models) and the tool's version, so a change upstream reruns exactly the jobs it touches.

### Extraction

Magic extracts each cell twice from the kit's `mag` view: with resistance (`extresist`) and with capacitance only. The resistance run uses a copy of the kit's technology file in which diffusion and diffusion contacts are ideal conductors. The sky130 MOSFET models carry their own source and drain series resistance (RSH times NRD and NRS, with NRD = NRS = 0.14/W when the netlist gives none, as Magic's does), fitted to measured devices with their contacts, so extracting that resistance again would count it twice. Poly, poly contacts, li1, metals and wells keep the kit's values.

The RC netlist keeps Magic's resistors and devices, and takes its capacitors from the C-only extraction. A coupling between two nets keeps its C-only value and joins the two nets' anchor nodes: the port node, or for an internal net the piece with the largest capacitance to `VNB`. A net's capacitance to `VNB` is the C-only value, spread over the net's pieces in proportion to the capacitance that Magic's RC run gave each piece.

Magic's own RC netlist is not used as it stands. It writes each net's whole C-only total to `VNB` on the net's pieces and keeps the net-to-net couplings as well, and couplings to internal nets become grounded capacitors. In o2bb2ai_1's Magic netlist kept in `tests/cases`, the Y net comes to 0.78 fF against 0.48 fF, 1.61 times, which `tests/test_extract.py` checks. An RC extraction only splits a net's wire into pieces and adds no capacitance, so the C-only totals are the reference.

Each extraction must pass these checks, or the stage fails:

- the port order equals the kit schematic's, because every deck instantiates by position;
- the device count and the multiset of (model, W, L) equal the schematic's;
- with resistors shorted, every net is in one piece and every device terminal lies on the schematic's net, so an open or missing resistor fails;
- every port net and every net that drives a gate has resistors (a net of diffusion alone, such as the node between two stacked fingers, has none);
- each net's capacitance to `VNB` and to every other net equals the C-only extraction's within 1 %.

A test compares one net per cell with a calculation from the layout's rectangles and the technology file's sheet and contact resistances, so a resistor of the wrong scale fails. Two simplifications of Magic's are kept: pins of one net with the same label are joined as one node, so the li1 between them carries no resistance, and a gate's terminal sits in the middle of its poly, so half the gate's poly is in series with it.

### Reduction

The reducer follows "TICER: Realizable Reduction of Extracted RC Circuits". Ground is node 0 and `VNB`. Ports, device terminals and ground are fixed. A node is quick when 2 pi F_HI tau < 0.1 and slow when 2 pi F_LO tau > 10, with tau the node's capacitance over its conductance. The quick rule is a first-order expansion in s tau, so at the band's top a node that is eliminated changes the transfer admittance through it by at most 0.5 % in magnitude. Nodes are eliminated lowest degree first, and a node above the degree cap (default 8) stays. Every original element between two surviving nodes is copied as written, so a band wider than every time constant gives back the input's element list unchanged.

The default band is 10 MHz to 100 GHz. The fastest input ramp of the kit grid (10 ps slew, 16.7 ps rail to rail) has its content below 100 GHz, and the slowest (1.5 ns) lies well above 10 MHz. In the `.ci/run` of commit 4371e6d every free node of the three cells was quick under this band, and none was slow (report on the first cells).

### Characterisation

The truth table comes from ngspice operating points on the extracted netlist, one for every input vector; an output within 10 % of a rail is a logic level and anything else fails the cell. For every output and input, each assignment of the other inputs under which the output follows the input is a side state and becomes one timing group with its own `when`.

Each cell has one deck per corner and netlist, rendered from `templates/spice/cell.sp.j2`. The input is a straight ramp, rail to rail in slew x derate / (upper - lower slew threshold), with the kit header's thresholds of each edge (50 % for delay, 20 % and 80 % for transition). Delay is taken to the output's last 50 % crossing in the expected direction, and the output must start at the other rail and end within 1 % of its own.

The maximum time step is one twentieth of the shorter of the input ramp and the neighbouring point's output transition. The stop time is the input's 50 % crossing plus 1.1 times the time the output needs to settle, estimated from the nearest point simulated before it plus the change between the same two positions in the row above or in the previous sweep of that output and edge. A point that has not settled runs again to twice its stop, once, and then fails the cell. A sweep's first point has no neighbour of its own arc and may double its stop up to five times. Every deck also reruns five points of its first arc (the grid's corners and middle) with half the step, and these must agree within 0.5 % or 0.2 ps.

Pin capacitance is the charge drawn from the input source over the swing, per edge, in the first side state, at the third slew index and the smallest load. A second deck charges every input, in the same side state, from a 1 ps step through a resistor of 50 ps over the pin's capacitance, and the charge through the resistor must equal the Liberty value within 1 %. The main run stops once the output has settled within 1 % of its rail, which bounds the Miller charge it can miss. The same deck also reports the capacitance that gives the pin's delay to 90 % of the swing, with no limit, because charging through a resistor weights the end of the swing more than charge over swing does.

A cell whose model misses a sign-off item at a corner is left out of that corner's library (`--withhold`, set for CI in `ci/sample.toml`) and stands in `signoff/pending` with its measured error.

### Not built yet

Grid refinement, the unseen-point gate, reduced against unreduced comparison, correlation through OpenSTA and Yosys, SPEF nets and the ff and ss corners are listed in `signoff/pending`. When the unseen-point gate is built, `axcorner run` will simulate it at the requested corner on the full netlist, leave out every arc that misses, name each with its error and exit non-zero, so that a user's own corner is never written without it.

## Set-up

The machine provides Magic, ngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs to sign off its libraries. Install the package with `pip install -e ".[test,plot]"`.

    make library    # axcorner run at the default corner, tt_105C_1v70
    make test       # the tests, the CI sample, the sign-off run and the pending list

`make test` runs `signoff run signoff/axcorner.toml`. Only a run whose last line is SIGNOFF PASS is signed off. `signoff/pending` lists every figure not yet met and every part of the specification not built yet. CI (`.ci/run`) installs the package into a fresh virtual environment, checks that `magic`, `ngspice`, `sta`, `yosys` and `signoff` are on the path, and runs `make test`.
