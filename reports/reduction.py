"""Writes reports/reduction.md: the coupled ladder, T networks at the fastest ramp, the band study of the
reducer on the cells and its planted faults.

Run from the project root: python reports/reduction.py [--build build/reduction] [--jobs N]
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from axcorner import build, characterise, cli, compare, corners, kit, netlist, ticer

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = 20
LENGTH_UM = 10000.0                 # two 1 cm lines
DRIVER = 100.0                      # ohm, at the near end of both lines
FAR_LOAD = 10e-15                   # F, at the far end of both lines
RAMP = 0.2e-12                      # s, 0 to 1 V
STOP = 20e-9
LADDER_BANDS = [(1e6, high) for high in (1e14, 1e13, 3e12, 1e12, 6e11, 3e11, 1e11, 3e10)]
OUTPUTS = ("a0", "a20", "b0", "b20")

FASTEST_RAMP = 0.01e-9 / 0.6        # s, the grid's 10 ps slew (20 to 80 %) rail to rail
LEG = 1000.0                        # ohm, each leg of the T networks
TAUS = (0.1e-12, 0.2e-12, 0.4e-12, 1e-12, 2e-12, 4e-12, 10e-12, 100e-12)
LOAD_RATIOS = (0.1, 0.3, 1.0, 3.0, 10.0, 30.0)     # load over the T's own capacitance
LIMIT_BAND = (1e8, 1e10)
LIMIT_TAU = 100e-12                 # 1 kohm, 1 kohm and 0.2 pF
LIMIT_FREQUENCIES = (1 / (2 * math.pi * LIMIT_TAU), 1e10)

CELL_LOW = 1e7
CELL_HIGHS = (1e16, 1e15, 1e14, 1e13, 1e12, 1e11, 1e10)
CELL_LOWS = (1e5, 1e7, 1e9, 1e11, 1e12)
BAND_CORNER = "tt_105C_1v70"
FAULT_CORNER = "tt_025C_1v80"       # the corner and cell of make compare-fault
FAULT_CELL = "sky130_fd_sc_hd__clkinv_8"

LINES_TCL = """drc off
snap internal
cellname rename (UNNAMED) lines
box values 0um 0um {length}um {width}um
paint metal4
label a c metal4
box values 0um {far}um {length}um {top}um
paint metal4
label b c metal4
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
"""


# METAL 4 FROM THE KIT

def _tech_number(pattern, text, what):
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        raise SystemExit(f"the kit's technology file has no {what}")
    return float(found[1])


def metal4():
    """Sheet resistance, minimum width and spacing from the technology file, and capacitances per um from Magic."""
    tech = (kit.magicrc().parent / "sky130A.tech").read_text()
    sheet = _tech_number(r"^\s*resist\s+\(allm4\)/metal4\s+(\d+)", tech, "metal4 resistance") / 1000
    width = _tech_number(r'^\s*width allm4,m4fill (\d+) "Metal4 width', tech, "metal4 width") / 1000
    spacing = _tech_number(r'^\s*spacing allm4\s+allm4,obsm4,m4fill (\d+)', tech, "metal4 spacing") / 1000
    length = 100.0
    with tempfile.TemporaryDirectory() as folder:
        script = LINES_TCL.format(length=length, width=width, far=width + spacing, top=2 * width + spacing)
        (Path(folder) / "lines.tcl").write_text(script)
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "lines.tcl"], cwd=folder,
                       capture_output=True, check=True, stdin=subprocess.DEVNULL)
        lines = (Path(folder) / "lines.spice").read_text()
    values = {}
    for line in lines.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            values[frozenset(words[1:3])] = netlist.number(words[3])
    coupling = values[frozenset(("a", "b"))] / length
    ground = values[frozenset(("a", "VSUBS"))] / length
    return sheet, width, spacing, coupling, ground


# LADDER

def ladder(sheet, width, coupling, ground):
    section = LENGTH_UM / SECTIONS
    resistance = sheet * section / width
    lines = [".subckt ladder a0 a20 b0 b20"]
    for line in "ab":
        for index in range(1, SECTIONS + 1):
            lines.append(f"R{line}{index} {line}{index - 1} {line}{index} {resistance!r}")
            lines.append(f"C{line}{index} {line}{index} 0 {ground * section!r}")
    for index in range(1, SECTIONS + 1):
        lines.append(f"Cx{index} a{index} b{index} {coupling * section!r}")
    return "\n".join(lines + [".ends"]) + "\n", resistance


DECK = """* coupled ladder, {what}
.include "ladder.spice"
Vramp drive 0 pwl(0 0 {ramp} 1)
Rdrive drive a0 {driver}
Rquiet b0 0 {driver}
Ca a20 0 {load}
Cb b20 0 {load}
X1 a0 a20 b0 b20 ladder
.control
tran 0.01p {stop} 0 1p
wrdata out.txt {vectors}
quit
.endc
.end
"""


def waveforms(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ladder.spice").write_text(text)
    (folder / "deck.sp").write_text(DECK.format(what=folder.name, ramp=RAMP, driver=DRIVER, load=FAR_LOAD, stop=STOP,
                                                vectors=" ".join(f"v({name})" for name in OUTPUTS)))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True, stdin=subprocess.DEVNULL)
    data = np.loadtxt(folder / "out.txt")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1]) for index, name in enumerate(OUTPUTS)}


def peak_errors(original, reduced):
    errors = {}
    for name in OUTPUTS:
        times = np.union1d(original[name][0], reduced[name][0])
        errors[name] = float(np.max(np.abs(np.interp(times, *original[name]) - np.interp(times, *reduced[name]))))
    return errors


def ladder_study(folder):
    sheet, width, spacing, coupling, ground = metal4()
    text, resistance = ladder(sheet, width, coupling, ground)
    original = netlist.subckt(text)
    before = len({node for element in original.elements for node in element.nodes} - {"0"})
    reference = waveforms(folder / "original", text)
    rows = []
    for band in LADDER_BANDS:
        result = ticer.reduce(original, band, ground=())
        reduced = netlist.subckt(result.text)
        after = len({node for element in reduced.elements for node in element.nodes} - {"0"})
        errors = peak_errors(reference, waveforms(folder / f"{band[1]:g}", result.text))
        rows.append((band, after, result.stats, errors))
    return (sheet, width, spacing, coupling, ground, resistance), before, rows


def histogram(values, edges):
    counts = [0] * (len(edges) + 1)
    for value in values:
        counts[sum(value >= edge for edge in edges)] += 1
    labels = [f"under {edges[0]:g} V"] + [f"{low:g} to {high:g} V" for low, high in zip(edges, edges[1:])] \
        + [f"{edges[-1]:g} V and over"]
    return list(zip(labels, counts))


# T NETWORKS AT THE FASTEST RAMP

def tee(tau):
    capacitance = 2 * tau / LEG
    return f".subckt tee 1 2\nR1 1 n {LEG!r}\nR2 n 2 {LEG!r}\nC1 n 0 {capacitance!r}\n.ends\n", capacitance


TEE_DECK = """* T network, {what}
.include "tee.spice"
Vin in 0 pwl(0 0 {ramp!r} 1)
{loads}
.control
tran {step!r} {stop!r} 0 {step!r}
{measures}
quit
.endc
.end
"""


def _ngspice(folder, deck, files):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    found = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("AXT ")]
    if done.returncode or not found:
        raise SystemExit(f"ngspice failed in {folder}")
    return found


def tee_edges(folder, text, tau, loads):
    """50 % delay and 20 to 80 % transition at each load, from an ideal ramp at port 1."""
    capacitance = 2 * tau / LEG
    step = min(FASTEST_RAMP, tau) / 50
    stop = FASTEST_RAMP + 4 * LEG * (capacitance + 2 * max(loads))     # four Elmore delays of the largest load
    lines, measures = [], []
    for index, load in enumerate(loads, 1):
        lines += [f"X{index} in out{index} tee", f"C{index} out{index} 0 {load!r}"]
        measures += [f"meas tran delay{index} trig v(in) val=0.5 rise=1 targ v(out{index}) val=0.5 rise=1",
                     f"meas tran low{index} when v(out{index})=0.2 rise=1",
                     f"meas tran high{index} when v(out{index})=0.8 rise=1",
                     f'echo "AXT {index} $&delay{index} $&low{index} $&high{index}"']
    deck = TEE_DECK.format(what=folder.name, ramp=FASTEST_RAMP, step=step, stop=stop, loads="\n".join(lines),
                           measures="\n".join(measures))
    found = _ngspice(folder, deck, {"tee.spice": text})
    if [row[0] for row in found] != [str(index) for index in range(1, len(loads) + 1)]:
        raise SystemExit(f"ngspice printed {len(found)} of {len(loads)} loads in {folder}")
    return [(float(delay), float(high) - float(low)) for _, delay, low, high in found]


def tee_study(folder):
    """Each T network as written and reduced at the band whose top is 1/tau, at every load."""
    rows = []
    for tau in TAUS:
        text, capacitance = tee(tau)
        result = ticer.reduce(netlist.subckt(text), (1e6, 1 / tau))
        if result.stats["quick"] != 1:
            raise SystemExit(f"the T network of tau {tau:g} s was not reduced")
        loads = [ratio * capacitance for ratio in LOAD_RATIOS]
        full = tee_edges(folder / f"{tau:g}" / "full", text, tau, loads)
        reduced = tee_edges(folder / f"{tau:g}" / "reduced", result.text, tau, loads)
        rows.append((tau, capacitance, list(zip(LOAD_RATIOS, full, reduced))))
    return rows


def target_ratio(difference, value):
    return difference / max(compare.TARGET_PCT / 100 * value, compare.TARGET_PS * 1e-12)


AC_DECK = """* T network, {what}, transfer admittance
.include "tee.spice"
V1 a 0 dc 0 ac 1
X1 a b tee
Vm b 0 dc 0
.control
{runs}
quit
.endc
.end
"""


def limit_study(folder):
    """The T network of 1 kohm, 1 kohm and 0.2 pF, as written and reduced at LIMIT_BAND: y21 in ngspice."""
    text, _ = tee(LIMIT_TAU)
    result = ticer.reduce(netlist.subckt(text), LIMIT_BAND)
    default = ticer.reduce(netlist.subckt(text), ticer.parse_band(cli.DEFAULT_BAND))
    runs = []
    for index, frequency in enumerate(LIMIT_FREQUENCIES):
        runs += [f"ac lin 1 {frequency!r} {frequency!r}", f"let m{index} = mag(i(vm))", f"let p{index} = ph(i(vm))",
                 f'echo "AXT {index} $&m{index} $&p{index}"']
    found = {}
    for what, netlist_text in (("full", text), ("reduced", result.text)):
        rows = _ngspice(folder / "limit" / what, AC_DECK.format(what=what, runs="\n".join(runs)),
                        {"tee.spice": netlist_text})
        if len(rows) != len(LIMIT_FREQUENCIES):
            raise SystemExit(f"ngspice printed {len(rows)} of {len(LIMIT_FREQUENCIES)} frequencies")
        found[what] = [(float(magnitude), float(phase)) for _, magnitude, phase in rows]
    return result.stats, default.stats, found


# BAND STUDY

def _elements(build_folder, cell):
    """The reduced netlist without its first line, which names the band."""
    return build.netlist(build_folder, cell, "reduced").read_text().split("\n", 1)[1]


def band_study(folder, jobs):
    """Every cell reduced at each F_HI and compared with its full netlist. A cell whose reduced elements
    equal those of a band already compared takes that band's figures."""
    source = folder / "cells"
    if cli.main(["extract", "--build", str(source), "--jobs", str(jobs)]):
        raise SystemExit("extraction failed")
    target = folder / "bands"
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target, ignore=shutil.ignore_patterns(".lock"))
    corner = corners.parse(BAND_CORNER)

    # one build folder, so that the full netlists' runs are stored once and found again
    rows, compared = [], {}
    for high in CELL_HIGHS:
        text = f"{CELL_LOW:g}:{high:g}"
        if cli.main(["reduce", "--build", str(target), "--band", text]):
            raise SystemExit(f"reduction at {text} failed")
        fresh = [cell for cell in kit.CELLS if (cell, _elements(target, cell)) not in compared]
        found = {}
        if fresh:
            # the comparison takes the reduced values from a characterisation of the same netlists
            characterise.characterise(fresh, corner, target, "reduced", jobs)
            found = compare.compare(fresh, corner, target, "sample", jobs)
        for cell in kit.CELLS:
            key = (cell, _elements(target, cell))
            if cell in found:
                compared[key] = (high, found[cell])
            stats = build.read(build.netlist(target, cell, "reduced").with_suffix(".json")).json()
            rows.append((high, cell, stats, *compared[key]))
    return rows


def low_study(folder):
    """Slow nodes of every cell at each F_LO under the default F_HI, from the reduction alone."""
    high = ticer.parse_band(cli.DEFAULT_BAND)[1]
    found = {}
    for cell in kit.CELLS:
        original = netlist.subckt(build.netlist(folder / "cells", cell, "full").read_text(), cell)
        for low in CELL_LOWS:
            found[(low, cell)] = ticer.reduce(original, (low, high)).stats
    return high, found


# PLANTED FAULTS

REDUCER_FAULTS = ("quick_rule", "ground_dropped", "no_redistribution")


def fault_study(folder, jobs):
    """Each reducer fault applied to a copy of the package, the cells reduced with it and one compared."""
    found = {}
    for name in REDUCER_FAULTS:
        copy = folder / f"fault_{name}"
        shutil.rmtree(copy, ignore_errors=True)
        for part in ("axcorner", "templates"):
            shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(folder / "cells" / "extract", copy / "build" / "extract")
        subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")],
                       cwd=copy, check=True, capture_output=True)
        command = [sys.executable, "-m", "axcorner.cli"]
        environment = dict(os.environ, PYTHONPATH=str(copy))
        if subprocess.run([*command, "reduce"], cwd=copy, env=environment, capture_output=True).returncode:
            raise SystemExit(f"reduction with the fault {name} failed")
        cell = ["--cells", kit.short_name(FAULT_CELL), "--jobs", str(jobs)]
        if subprocess.run([*command, "characterise", "--corner", FAULT_CORNER, "--grids", "kit", *cell], cwd=copy,
                          env=environment, capture_output=True).returncode:
            raise SystemExit(f"characterisation with the fault {name} failed")
        done = subprocess.run([*command, "compare", "--corner", FAULT_CORNER, "--points", "smallest-load", *cell],
                              cwd=copy, env=environment, capture_output=True, text=True)
        report = (copy / "build" / "compare" / FAULT_CORNER / "report.smallest-load.md").read_text()
        found[name] = report, done.returncode, done.stdout.count("outside tolerance")
    return found


# REPORT

def _ps(seconds):
    return f"{seconds * 1e12:.3f}"


def ladder_section(metal, before, ladder_rows):
    sheet, width, spacing, coupling, ground, resistance = metal
    out = [
        "## Coupled ladder", "",
        f"Two 1 cm metal 4 lines at minimum width ({width:g} um) and spacing ({spacing:g} um) are cut into "
        f"{SECTIONS} sections each. The sheet resistance ({sheet * 1000:g} mohm per square) comes from the kit's "
        f"technology file, and the capacitances come from Magic's extraction of two 100 um lines drawn with the "
        f"kit: {coupling * 1e18:.1f} aF/um between the lines and {ground * 1e18:.1f} aF/um from each line to "
        f"the substrate. Each section is {resistance:.2f} ohm, {ground * LENGTH_UM / SECTIONS * 1e15:.2f} fF to "
        f"ground and {coupling * LENGTH_UM / SECTIONS * 1e15:.2f} fF between the lines.", "",
        f"Line a is driven from a 1 V, {RAMP * 1e12:g} ps ramp through {DRIVER:g} ohm, line b is held through "
        f"{DRIVER:g} ohm, and both far ends carry {FAR_LOAD * 1e15:g} fF. ngspice simulates the original and each "
        f"reduced ladder for {STOP * 1e9:g} ns, and the peak error is the largest difference of a port's voltage "
        f"over the run. The ladder has {before} nodes. The reference paper reduces its coupled ladder from 42 "
        f"nodes to 12 (section Examples, Figure 3).", "",
        "| band (Hz) | nodes | quick | slow | peak error a0 (V) | a20 | b0 | b20 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for band, after, stats, errors in ladder_rows:
        out.append(f"| {band[0]:g} to {band[1]:g} | {after} | {stats['quick']} | {stats['slow']} | "
                   + " | ".join(f"{errors[name]:.2e}" for name in OUTPUTS) + " |")
    out += ["", "Peak errors of every port and band:", "", "| peak error | count |", "|---|---|"]
    every = [value for _, _, _, errors in ladder_rows for value in errors.values()]
    out += [f"| {label} | {count} |" for label, count in histogram(every, [1e-4, 1e-3, 1e-2, 1e-1])]
    return out + [""]


def tee_section(tee_rows):
    out = [
        "## T networks at the fastest ramp", "",
        f"A T network of two {LEG / 1000:g} kohm legs and a capacitance C from the middle node to ground has the "
        f"node time constant tau = C / (2 / {LEG:g} ohm). Port 1 is driven by an ideal 1 V ramp of "
        f"{FASTEST_RAMP * 1e12:.1f} ps, the grid's fastest slew of 10 ps from 20 to 80 %, and port 2 carries a load "
        f"of {', '.join(f'{ratio:g}' for ratio in LOAD_RATIOS)} times C. ngspice simulates each network as written "
        "and as reduced at a band whose top is 1 / tau, so that its node is quick. The table gives, over the loads, "
        "the largest difference of the 50 % delay and of the 20 to 80 % transition at port 2, each with its load "
        f"and its ratio to the design target ({compare.TARGET_PCT:g} % or {compare.TARGET_PS:g} ps, whichever is "
        "larger). A node is quick under F_HI when tau < 4 / F_HI.", "",
        "| tau (ps) | quick when F_HI is below (Hz) | C (fF) | worst delay difference (ps, %, load / C) | target ratio "
        "| worst transition difference (ps, %, load / C) | target ratio |",
        "|---|---|---|---|---|---|---|",
    ]
    for tau, capacitance, loads in tee_rows:
        cells = [f"{tau * 1e12:g}", f"{ticer.EDGE_TAU / tau:.3g}", f"{capacitance * 1e15:g}"]
        for index in (0, 1):
            ratio, full, reduced = max(loads, key=lambda item: target_ratio(abs(item[2][index] - item[1][index]),
                                                                             item[1][index]))
            difference = abs(reduced[index] - full[index])
            cells += [f"{_ps(difference)}, {100 * difference / full[index]:.2f}, {ratio:g}",
                      f"{target_ratio(difference, full[index]):.2f}"]
        out.append("| " + " | ".join(cells) + " |")
    return out + [""]


def limit_section(limit, tee_rows):
    stats, default, found = limit
    out = [
        "## Known limit of the conversion", "",
        f"The T network of 1 kohm, 1 kohm and 0.2 pF has tau = {LIMIT_TAU * 1e12:g} ps and its pole at "
        f"1 / (2 pi tau) = {LIMIT_FREQUENCIES[0] / 1e9:.2f} GHz. Under the band {LIMIT_BAND[0]:g}:{LIMIT_BAND[1]:g} "
        f"Hz its node is below 4 / F_HI = {ticer.EDGE_TAU / LIMIT_BAND[1] * 1e12:g} ps, so it is quick "
        f"({stats['quick']} quick, {stats['normal']} normal) and the pole is lost, although it lies inside the "
        f"band. Under the default band {cli.DEFAULT_BAND} the node is kept ({default['quick']} quick, "
        f"{default['normal']} normal). ngspice gives the transfer admittance y21 (port 2 shorted) of the network "
        "as written and as reduced:", "",
        "| frequency (GHz) | full y21 (mS, degrees) | reduced y21 (mS, degrees) | magnitude ratio | phase difference "
        "(degrees) |",
        "|---|---|---|---|---|",
    ]
    for frequency, (full_magnitude, full_phase), (magnitude, phase) in zip(LIMIT_FREQUENCIES, found["full"],
                                                                           found["reduced"]):
        out.append(f"| {frequency / 1e9:.2f} | {full_magnitude * 1e3:.4f}, {math.degrees(full_phase):.2f} | "
                   f"{magnitude * 1e3:.4f}, {math.degrees(phase):.2f} | {magnitude / full_magnitude:.4f} | "
                   f"{math.degrees(phase - full_phase):.2f} |")
    loads = next(loads for tau, _, loads in tee_rows if tau == LIMIT_TAU)
    out += ["", f"At the fastest ramp, from the {LIMIT_TAU * 1e12:g} ps row of the T networks above:", "",
            "| load (pF) | full delay (ps) | reduced delay (ps) | reduced - full (ps, %) | full transition (ps) "
            "| reduced transition (ps) | reduced - full (ps, %) |",
            "|---|---|---|---|---|---|---|"]
    capacitance = 2 * LIMIT_TAU / LEG
    for ratio, full, reduced in loads:
        cells = [f"{ratio * capacitance * 1e12:g}"]
        for index in (0, 1):
            difference = reduced[index] - full[index]
            cells += [_ps(full[index]), _ps(reduced[index]),
                      f"{_ps(difference)}, {100 * difference / full[index]:.2f}"]
        out.append("| " + " | ".join(cells) + " |")
    return out + [""]


def band_section(cell_rows, lows):
    high_default, low_stats = lows
    out = [
        "## Band study on the cells", "",
        f"Each cell's extraction is reduced at F_LO = {CELL_LOW:g} Hz and every F_HI below, and compared with the "
        f"full netlist at {BAND_CORNER} on the CI sample's points (the smallest-load row and the two other grid "
        "corners of every arc and edge) by `axcorner compare`'s code. Where a cell's reduced elements equal those "
        "of a band already compared, that band's figures are given and named in the last column. The worst "
        f"difference is the one furthest past the design target ({compare.TARGET_PCT:g} % or "
        f"{compare.TARGET_PS:g} ps, whichever is larger), and the ratio is its difference over that target.", "",
        "| F_HI (Hz) | 4 / F_HI (ps) | nodes of every cell | worst delay ratio (cell) "
        "| worst transition ratio (cell) |",
        "|---|---|---|---|---|",
    ]
    for high in CELL_HIGHS:
        rows = [row for row in cell_rows if row[0] == high]
        nodes = sum(data["nodes"][1] for _, _, _, _, data in rows)
        full = sum(data["nodes"][0] for _, _, _, _, data in rows)
        cells = [f"{high:g}", f"{ticer.EDGE_TAU / high * 1e12:.3g}", f"{full} to {nodes}"]
        for quantity in ("delay", "transition"):
            worst = max(((compare.worst([item for item in data["differences"] if item.quantity == quantity],
                                        compare.TARGET_PCT, compare.TARGET_PS), cell)
                         for _, cell, _, _, data in rows),
                        key=lambda pair: pair[0].ratio(compare.TARGET_PCT, compare.TARGET_PS))
            cells.append(f"{worst[0].ratio(compare.TARGET_PCT, compare.TARGET_PS):.4f} ({kit.short_name(worst[1])})")
        out.append("| " + " | ".join(cells) + " |")

    out += ["", "Every cell at every F_HI:", "",
            "| F_HI (Hz) | cell | nodes | quick | normal | capped | worst delay (ps, %) | worst transition (ps, %) "
            "| figures of F_HI (Hz) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for high, cell, stats, first, data in cell_rows:
        worst = [compare.worst([item for item in data["differences"] if item.quantity == quantity],
                               compare.TARGET_PCT, compare.TARGET_PS) for quantity in ("delay", "transition")]
        full, reduced = data["nodes"]
        out.append(f"| {high:g} | {kit.short_name(cell)} | {full} to {reduced} | {stats['quick']} | "
                   f"{stats['normal']} | {stats['capped']} | {worst[0].ps:.3f}, {worst[0].pct:.3f} | "
                   f"{worst[1].ps:.3f}, {worst[1].pct:.3f} | {first:g} |")

    out += ["", f"F_LO decides only which nodes are slow. At F_HI = {high_default:g} Hz the cells' slow nodes and "
            "node counts at each F_LO, from the reduction alone:", "",
            "| F_LO (Hz) | slow above (ns) | " + " | ".join(kit.short_name(cell) for cell in kit.CELLS) + " |",
            "|---|---|" + "---|" * len(kit.CELLS)]
    for low in CELL_LOWS:
        cells = [f"{low:g}", f"{ticer.EDGE_TAU / low * 1e9:.3g}"]
        for cell in kit.CELLS:
            stats = low_stats[(low, cell)]
            cells.append(f"{stats['slow']} slow, {stats['nodes_after']['all']} nodes")
        out.append("| " + " | ".join(cells) + " |")
    return out + [""]


def fault_section(faults):
    out = ["## Planted faults", "",
           "Each reducer fault of `tests/faults/` is applied to a copy of the package, the extractions above are "
           f"reduced with it at the default band, and `axcorner compare --corner {FAULT_CORNER} --points "
           f"smallest-load --cells {kit.short_name(FAULT_CELL)}` compares it with the full netlist, as "
           "`make compare-fault` does in the sign-off run. Each copy's report follows, with the command's exit "
           "status and its count of lines that say `outside tolerance`.", ""]
    for name, (text, status, misses) in faults.items():
        table = [line for line in text.splitlines() if line.startswith("|")]
        out += [f"### {name} (exit {status}, {misses} lines outside tolerance)", ""] + table + [""]
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/reduction")
    parser.add_argument("--jobs", type=int, default=8)
    arguments = parser.parse_args()
    folder = Path(arguments.build)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()

    metal, before, ladder_rows = ladder_study(folder / "ladder")
    tee_rows = tee_study(folder / "tee")
    limit = limit_study(folder / "tee")
    cell_rows = band_study(folder, arguments.jobs)
    lows = low_study(folder)
    faults = fault_study(folder, arguments.jobs)

    out = ["# Reduction", "",
           f"Generated by `python reports/reduction.py --jobs {arguments.jobs}` at commit {commit}. Every study "
           "below comes from that run.", ""]
    out += ladder_section(metal, before, ladder_rows)
    out += tee_section(tee_rows)
    out += limit_section(limit, tee_rows)
    out += band_section(cell_rows, lows)
    out += fault_section(faults)
    (ROOT / "reports" / "reduction.md").write_text("\n".join(out).rstrip() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
