"""Kit median of each extraction variant, by the sign-off tool's reference check at tt_025C_1v80."""

import argparse
import collections
import csv
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from axcorner import build, kit

CORNER = "tt_025C_1v80"
VARIANTS = {
    "resistive diffusion": "diffusion and its contacts with the kit's resistance",
    "ideal diffusion": "diffusion and its contacts ideal (the product's recipe)",
    "supply nets shorted": "resistive diffusion, VPWR, VGND, VPB and VNB each one node",
    "C-only": "the C-only extraction, no resistors",
}
SUPPLY_PIECE = re.compile(r"^(VPWR|VGND|VPB|VNB)\.[tn]\d+$")


def short_supplies(text):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "RCX":
            words = [SUPPLY_PIECE.sub(r"\1", word) for word in words]
            if words[0][0] == "R" and words[1] == words[2]:
                continue
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def republish(path, text, variant):
    """The variant's netlist under the extraction's name, with a manifest that says what made it."""
    checked = build.read(path)
    build.publish("extraction", {path: text}, checked.manifest["inputs"],
                  [f"{variant}: edited by reports/extraction_study.py from the checked extraction"],
                  build.digest_bytes(text.encode()), {"variant": variant, "edited_from": checked.extraction})


def axcorner(root, *arguments):
    subprocess.run([sys.executable, "-m", "axcorner.cli", *arguments], cwd=root, check=True)


def study(root, variant, project):
    root.mkdir(parents=True, exist_ok=True)
    shutil.copytree(project / "signoff", root / "signoff", dirs_exist_ok=True)
    axcorner(root, "extract", "--diffusion", "ideal" if variant == "ideal diffusion" else "resistive")
    for cell in kit.CELLS:
        path = build.netlist(root / "build", cell, "full")
        if variant == "supply nets shorted":
            republish(path, short_supplies(path.read_text()), variant)
        elif variant == "C-only":
            republish(path, path.with_name(f"{cell}.conly.spice").read_text(), variant)
    axcorner(root, "reduce")
    axcorner(root, "characterise", "--corner", CORNER)
    axcorner(root, "liberty", "--corner", CORNER)
    subprocess.run(["signoff", "run", "signoff/axcorner.toml", "--only", "reference"], cwd=root)
    report = json.loads((root / "build" / "signoff" / "axcorner" / "report.json").read_text())
    figure = report["figures"][f"kit_median_error_{CORNER}_extracted_pct"]
    errors = collections.defaultdict(list)
    with open(root / "build" / "signoff" / "axcorner" / "models" / f"reference.{CORNER}.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            own, wanted = float(row["own_ps"]), float(row["kit_ps"])
            errors[kit.short_name(row["cell"])].append(100 * (own - wanted) / wanted)
    return figure, {cell: (float(np.median(np.abs(values))), float(np.median(values))) for cell, values in errors.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/study", type=Path)
    arguments = parser.parse_args()
    project = Path.cwd()
    rows = []
    for variant in VARIANTS:
        root = arguments.build / variant.replace(" ", "-").lower()
        figure, cells = study(root, variant, project)
        rows.append((variant, figure, cells))
    names = list(rows[0][2])
    print("| variant | kit median (%) | " + " | ".join(f"{name} (%)" for name in names) + " |")
    print("|---|---|" + "---|" * len(names))
    for variant, figure, cells in rows:
        print(f"| {VARIANTS[variant]} | {figure:.2f} | " +
              " | ".join(f"{cells[name][0]:.1f} ({cells[name][1]:+.1f})" for name in names) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
