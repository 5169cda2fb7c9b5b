"""Simulation costs: model loading per deck and one transient on reduced and full netlists."""

import argparse
import json
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from axcorner import build, cli, corners, jobs, kit, models

LOAD_RUNS = 3


def load_seconds(netlist, corner, loading):
    """Wall time of a deck that loads the models and the netlist, runs one operating point and quits."""
    deck = (f"* model loading\n{loading}\n.include \"{Path(netlist).resolve()}\"\n"
            f".temp {corner.temp}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n")
    times = []
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "load.sp").write_text(deck)
        (Path(folder) / ".spiceinit").write_text(jobs.SPICEINIT)
        for _ in range(LOAD_RUNS):
            start = time.monotonic()
            subprocess.run(["ngspice", "-b", "load.sp"], cwd=folder, check=True, capture_output=True)
            times.append(time.monotonic() - start)
    return sum(times) / len(times)


def deck_seconds(folder, corner, cell, validate):
    """Seconds of a cell's timing decks, added up, and their transients."""
    char = build.char_dir(folder, corner, validate)
    seconds = sum(json.loads((run / "result.json").read_text())["seconds"]
                  for run in (char / "run").glob(f"{cell}.[0-9]*"))
    return seconds, build.read(char / f"{cell}.json").json()["stats"]["transients"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/costs")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--loading", action="store_true", help="only the loading of the whole library and the subset")
    arguments = parser.parse_args()
    corner = corners.parse(arguments.corner)
    shipped = corners.shipped(corner) is not None
    root = Path(arguments.build)
    count = str(len(kit.CELLS))
    if cli.main(["extract", "--build", str(root), "--jobs", count]) or cli.main(["reduce", "--build", str(root)]):
        return 1
    whole = f'.lib "{kit.models()}" {corner.process}'
    subset = f'.include "{models.models(root, corner.process).path.resolve()}"'
    if arguments.loading:
        print(f"Loading at {corner.name}, the mean of {LOAD_RUNS} runs each, reduced netlists.\n")
        print("| cell | whole library s | subset s |")
        print("|---|---|---|")
        for cell in kit.CELLS:
            netlist = build.netlist(root, cell, "reduced")
            print(f"| {kit.short_name(cell)} | {load_seconds(netlist, corner, whole):.2f} | "
                  f"{load_seconds(netlist, corner, subset):.2f} |")
        return 0
    rows = []
    for netlist in ("reduced", "full"):
        if cli.main(["characterise", "--corner", corner.name, "--netlist", netlist, "--build", str(root),
                     "--jobs", count]):
            return 1
        for cell in kit.CELLS:
            seconds, transients = deck_seconds(root, corner, cell, validate=shipped)
            loading = load_seconds(build.netlist(root, cell, netlist), corner, subset)
            rows.append((kit.short_name(cell), netlist, seconds, transients, loading,
                         (seconds - loading) / transients))
        # the full run would otherwise take the reduced run's results
        for cell in kit.CELLS:
            for folder in (build.char_dir(root, corner, shipped) / "run").glob(f"{cell}*"):
                (folder / "result.json").unlink(missing_ok=True)
    print(f"| cell | netlist | deck s | transients | loading s | s per transient |")
    print("|---|---|---|---|---|---|")
    for cell, netlist, seconds, transients, loading, each in rows:
        print(f"| {cell} | {netlist} | {seconds:.1f} | {transients} | {loading:.2f} | {each:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
