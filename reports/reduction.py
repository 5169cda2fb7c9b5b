"""Writes reports/reduction.md: the coupled-ladder study and the band study of the reducer.

Run from the project root: python reports/reduction.py [--build build/reduction] [--jobs N]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from axcorner import build, cli, compare, corners, kit, netlist, ticer

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = 20
LENGTH_UM = 10000.0                 # two 1 cm lines
DRIVER = 100.0                      # ohm, at the near end of both lines
FAR_LOAD = 10e-15                   # F, at the far end of both lines
RAMP = 0.2e-12                      # s, 0 to 1 V
STOP = 20e-9
LADDER_BANDS = [(1e6, high) for high in (1e12, 1e11, 1e10, 6e9, 3e9, 2e9, 1e9, 3e8)]
CELL_BANDS = [(1e7, high) for high in (1e14, 1e13, 3e12, 1e12, 1e11, 1e10)]
CORNER = "tt_025C_1v80"
OUTPUTS = ("a0", "a20", "b0", "b20")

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


# BAND STUDY

def band_study(folder, jobs):
    rows = []
    source = folder / "cells"
    if cli.main(["extract", "--build", str(source), "--jobs", str(jobs)]):
        raise SystemExit("extraction failed")
    for band in CELL_BANDS:
        target = folder / f"band_{band[1]:g}"
        shutil.rmtree(target, ignore_errors=True)
        shutil.copytree(source, target, ignore=shutil.ignore_patterns(".lock"))
        text = f"{band[0]:g}:{band[1]:g}"
        if cli.main(["reduce", "--build", str(target), "--band", text]):
            raise SystemExit(f"reduction at {text} failed")
        corner = corners.parse(CORNER)
        found = compare.compare(kit.CELLS, corner, target, "sample", jobs)
        for cell, data in found.items():
            stats = build.read(build.netlist(target, cell, "reduced").with_suffix(".json")).json()
            rows.append((band, cell, data, stats))
    return rows


# PLANTED FAULTS

REDUCER_FAULTS = ("quick_rule", "ground_dropped", "no_redistribution")


def fault_study(folder, jobs):
    """Each reducer fault applied to a copy of the package, the cells reduced with it and compared."""
    found = {}
    for name in REDUCER_FAULTS:
        copy = folder / f"fault_{name}"
        shutil.rmtree(copy, ignore_errors=True)
        for part in ("axcorner", "templates"):
            shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(folder / "cells" / "extract", copy / "build" / "extract")
        subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")],
                       cwd=copy, check=True, capture_output=True)
        environment = dict(os.environ, PYTHONPATH=str(copy))
        for words in (["reduce"], ["compare", "--corner", CORNER, "--points", "smallest-load", "--jobs", str(jobs)]):
            done = subprocess.run([sys.executable, "-m", "axcorner.cli", *words], cwd=copy, env=environment,
                                  capture_output=True, text=True)
        found[name] = (copy / "build" / "compare" / CORNER / "report.smallest-load.md").read_text(), done.returncode
    return found


# REPORT

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/reduction")
    parser.add_argument("--jobs", type=int, default=8)
    arguments = parser.parse_args()
    folder = Path(arguments.build)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()

    metal, before, ladder_rows = ladder_study(folder / "ladder")
    sheet, width, spacing, coupling, ground, resistance = metal
    cell_rows = band_study(folder, arguments.jobs)
    faults = fault_study(folder, arguments.jobs)

    out = [
        "# Reduction", "",
        f"Generated by `python reports/reduction.py` at commit {commit}. Both studies below come from that run.", "",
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

    out += ["", "## Band study on the cells", "",
            f"Each cell's extraction is reduced at every band and compared with the full netlist at {CORNER} on "
            "the CI sample's points (the smallest-load row and the four grid corners of every arc and edge). "
            "The worst difference is the one furthest past its bound of 5 % or 2 ps.", "",
            "| band (Hz) | cell | nodes | quick | normal | capped | worst delay (ps, %) | worst transition (ps, %) |",
            "|---|---|---|---|---|---|---|---|"]
    for band, cell, data, stats in cell_rows:
        delay = compare.worst([item for item in data["differences"] if item.quantity == "delay"])
        transition = compare.worst([item for item in data["differences"] if item.quantity == "transition"])
        full, reduced = data["nodes"]
        out.append(f"| {band[0]:g} to {band[1]:g} | {kit.short_name(cell)} | {full} to {reduced} | {stats['quick']} | "
                   f"{stats['normal']} | {stats['capped']} | {delay.ps:.3f}, {delay.pct:.2f} | "
                   f"{transition.ps:.3f}, {transition.pct:.2f} |")
    out += ["", "## Planted faults", "",
            "Each reducer fault of `tests/faults/` is applied to a copy of the package, the extractions above are "
            f"reduced with it at the default band, and `axcorner compare --points smallest-load` compares them "
            f"with the full netlists at {CORNER}. Each copy's report follows, with the command's exit status.", ""]
    for name, (text, status) in faults.items():
        table = [line for line in text.splitlines() if line.startswith("|")]
        out += [f"### {name} (exit {status})", ""] + table + [""]
    (ROOT / "reports" / "reduction.md").write_text("\n".join(out).rstrip() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
