import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = ROOT / "tests" / "mutants"

# each deliberate bug and the tests that must fail on it
KILLERS = {
    "01_terminal_nets": ["tests/test_extract.py::test_gate_on_the_wrong_net_fails"],
    "02_gate_nets": ["tests/test_extract.py::test_gate_net_without_resistors_fails"],
    "03_charge_edge": ["tests/test_measure.py::test_measure_charge_is_kept_under_the_input_edge"],
    "04_ramp_thresholds": ["tests/test_measure.py::test_ramp_and_levels_follow_each_edge_thresholds"],
    "05_larger_step": ["tests/test_measure.py::test_step_follows_the_neighbours_transition"],
    "06_constant_sense": ["tests/test_liberty.py::test_round_trip"],
    "07_highest_degree": ["tests/test_ticer.py::test_lowest_degree_goes_first"],
    "08_stop_doubling": ["tests/test_measure.py::test_measure_counts_retries_and_stop_by_hand"],
    "09_retries_twice": ["tests/test_measure.py::test_measure_counts_retries_and_stop_by_hand"],
    "10_suffix_order": ["tests/test_corners.py::test_plain_file_is_named_before_a_suffixed_file_that_sorts_first"],
}


def _copy(target):
    for name in ("axcorner", "templates", "tests"):
        shutil.copytree(ROOT / name, target / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", target / "pyproject.toml")
    return target


def _pytest(folder, tests):
    environment = dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")
    found = subprocess.run([sys.executable, "-c", "import axcorner; print(axcorner.__file__)"], cwd=folder,
                           env=environment, capture_output=True, text=True)
    assert Path(found.stdout.strip()).is_relative_to(folder), f"the copy's package is not the one imported: {found}"
    return subprocess.run([sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", *tests],
                          cwd=folder, env=environment, capture_output=True, text=True)


def test_every_patch_has_its_tests():
    assert sorted(path.stem for path in MUTANTS.glob("*.patch")) == sorted(KILLERS)
    for path in MUTANTS.glob("*.patch"):
        assert path.read_text().startswith("Deliberate test bug"), path.name


def test_killing_tests_pass_without_a_patch(tmp_path):
    tests = sorted({test for tests in KILLERS.values() for test in tests})
    done = _pytest(_copy(tmp_path / "project"), tests)
    assert done.returncode == 0, done.stdout[-3000:]


@pytest.mark.parametrize("name", sorted(KILLERS))
def test_mutant_is_killed(name, tmp_path):
    folder = _copy(tmp_path / "project")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(MUTANTS / f"{name}.patch")],
                             cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, f"{name} does not apply: {applied.stdout}{applied.stderr}"
    done = _pytest(folder, KILLERS[name])
    assert done.returncode == 1, f"{name} survives:\n{done.stdout[-3000:]}"
