import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases"

# the reduced case as {node pair: [conductance, capacitance]}, from the package found on the path
REDUCE = """
import json, sys
from axcorner import netlist, ticer
subckt = netlist.read_subckt(sys.argv[1])
reduced = netlist.subckt(ticer.reduce(subckt, (float(sys.argv[2]), float(sys.argv[3]))).text)
pairs = {}
for element in reduced.of_kind("R") + reduced.of_kind("C"):
    branch = pairs.setdefault("-".join(sorted(element.nodes)), [0.0, 0.0])
    if element.kind == "R":
        branch[0] += 1 / element.value
    else:
        branch[1] += element.value
print(json.dumps(pairs))
"""


def _reduced(folder, case, band):
    environment = dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")
    done = subprocess.run([sys.executable, "-c", REDUCE, str(CASES / f"ticer_{case}.spice"), *map(str, band)],
                          cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def _copy(tmp_path, fault=None):
    folder = tmp_path / "project"
    for name in ("axcorner", "templates", "tests"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{fault}.patch")],
                                 cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return folder


def _capacitance(pairs):
    return sum(capacitance for _, capacitance in pairs.values())


# t_ground: n joins 1 through 200 ohm and 0.5 fF, 2 through 600 ohm, and VNB through 3 fF
G1, G2 = 1 / 200, 1 / 600
GAMMA = G1 + G2
COUPLING, SHUNT = 0.5e-15, 3e-15
CORRECT = SHUNT + COUPLING - COUPLING * G1 / GAMMA     # the loss c_iN g_iN / gamma_N of the branch to 1


def test_patches_say_what_they_are():
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == [
        "ground_dropped", "no_redistribution", "quick_rule", "slow_rule_gamma"]
    for path in FAULTS.glob("*.patch"):
        assert path.read_text().startswith("Deliberate test bug"), path.name


def test_unpatched_copy_keeps_the_hand_calculation(tmp_path):
    pairs = _reduced(_copy(tmp_path), "t_ground", (1e6, 1e9))
    assert _capacitance(pairs) == pytest.approx(CORRECT, rel=1e-9)


@pytest.mark.parametrize("fault, total", [
    ("quick_rule", COUPLING * SHUNT / GAMMA),               # only the 1-VNB pair has capacitance on both sides
    ("ground_dropped", COUPLING * G2 / GAMMA),              # only the 1-2 pair is formed
    ("no_redistribution", 0.0),
])
def test_quick_faults_against_the_hand_calculation(tmp_path, fault, total):
    pairs = _reduced(_copy(tmp_path, fault), "t_ground", (1e6, 1e9))
    assert _capacitance(pairs) == pytest.approx(total, rel=1e-9, abs=1e-30)
    if fault == "ground_dropped":
        assert CORRECT - _capacitance(pairs) == pytest.approx(SHUNT, rel=1e-9)


def test_slow_fault_against_the_hand_calculation(tmp_path):
    # slow_star: 1 fF and 3 fF to a node held by 1 Mohm
    folder = _copy(tmp_path, "slow_rule_gamma")
    pairs = _reduced(folder, "slow_star", (1e10, 1e12))
    assert pairs["1-2"][1] == pytest.approx(1e-15 * 3e-15 * 1e6, rel=1e-9)
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_ticer.py::test_slow_node_star_is_the_series_capacitance"],
                          cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)), capture_output=True, text=True)
    assert done.returncode == 1 and "1 failed" in done.stdout
