import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from axcorner import build, cli, kit

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__clkinv_8"
CORNER = "tt_105C_1v70"
C67 = ("C67 A Y 1.25589e-15", "C67 A Y 2.51178e-15")
LIBRARY = f"lib/{CORNER}/axcorner_sky130_fd_sc_hd__{CORNER}.lib"


def axcorner(*words):
    return cli.main([str(word) for word in words])


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """clkinv_8 through every stage at tt_105C_1v70."""
    folder = tmp_path_factory.mktemp("chain") / "build"
    for words in (["extract"], ["reduce"], ["characterise", "--corner", CORNER], ["liberty", "--corner", CORNER]):
        assert axcorner(*words, "--cells", CELL, "--build", folder, "--jobs", 2) == 0
    return folder


@pytest.fixture
def copy(chain, tmp_path):
    target = tmp_path / "build"
    shutil.copytree(chain, target)
    return target


def _edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def _snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*"))
            if path.is_file() and "run" not in path.relative_to(folder).parts and path.name != ".lock"}


def _kit_copy(tmp_path, edit):
    """A sky130A under tmp_path that links to the installed kit, with the hd schematic edited."""
    source = kit.root()
    root = tmp_path / "pdk" / "sky130A"
    (root / "libs.ref" / kit.LIBRARY / "spice").mkdir(parents=True)
    (root / "libs.tech").symlink_to(source / "libs.tech")
    for item in (source / "libs.ref").iterdir():
        if item.name != kit.LIBRARY:
            (root / "libs.ref" / item.name).symlink_to(item)
    for item in (source / "libs.ref" / kit.LIBRARY).iterdir():
        if item.name != "spice":
            (root / "libs.ref" / kit.LIBRARY / item.name).symlink_to(item)
    schematic = kit.schematic()
    (root / "libs.ref" / kit.LIBRARY / "spice" / schematic.name).write_text(edit(schematic.read_text()))
    return root.parent


# FAILED AND CORRUPTED STAGES

def test_manifest_records_outputs_and_kit_inputs(chain):
    data = json.loads((chain / "extract" / f"{CELL}.manifest.json").read_text())
    assert data["stage"] == "extraction" and data["passed"] is True
    netlist = chain / "extract" / f"{CELL}.spice"
    assert data["outputs"][netlist.name] == build.digest(netlist) == data["extraction"]
    mag = str((kit.mag_dir() / f"{CELL}.mag").resolve())
    assert {"path": mag, "sha256": build.digest(mag)} in data["inputs"]
    library = json.loads((chain / LIBRARY.replace(".lib", ".manifest.json")).read_text())
    assert library["extraction"] == {CELL: data["extraction"]}


def test_failed_extraction_keeps_the_good_netlist(copy, tmp_path, monkeypatch, capsys):
    before = _snapshot(copy / "extract")

    def widen(text):
        start = text.index(f".subckt {CELL} ")
        line = "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u"
        assert text.index(line, start) < text.index(".ends", start)
        return text[:start] + text[start:].replace(line, line.replace("w=420000u", "w=840000u"), 1)

    monkeypatch.setenv("PDK_ROOT", str(_kit_copy(tmp_path, widen)))
    assert axcorner("extract", "--cells", CELL, "--build", copy) == 1
    assert "devices differ from the schematic's" in capsys.readouterr().err
    assert _snapshot(copy / "extract") == before
    monkeypatch.undo()
    assert axcorner("reduce", "--cells", CELL, "--build", copy) == 0


@pytest.mark.parametrize("words", [["reduce"], ["characterise", "--corner", CORNER, "--netlist", "full"],
                                   ["liberty", "--corner", CORNER]])
def test_doubled_coupling_stops_every_later_stage(copy, words, capsys):
    netlist = copy / "extract" / f"{CELL}.spice"
    _edit(netlist, *C67)
    before = _snapshot(copy)
    assert axcorner(*words, "--cells", CELL, "--build", copy) == 1
    error = capsys.readouterr().err
    assert f"{netlist} differs from its manifest" in error
    assert "rerun the extraction stage (axcorner extract)" in error
    assert _snapshot(copy) == before


def test_new_band_stops_liberty_at_characterisation(copy, capsys):
    assert axcorner("reduce", "--cells", CELL, "--build", copy, "--band", "1e9:1e11") == 0
    assert axcorner("liberty", "--corner", CORNER, "--cells", CELL, "--build", copy) == 1
    error = capsys.readouterr().err
    assert f"char/{CORNER}/{CELL}.json is stale: its input" in error
    assert f"rerun the characterisation stage (axcorner characterise --corner {CORNER})" in error


def test_library_older_than_its_extraction_stops_signoff(copy, tmp_path, monkeypatch, capsys):
    config = tmp_path / "signoff.toml"
    config.write_text(f'[[corner]]\nname = "{CORNER}"\nlib = ["{copy / LIBRARY}"]\n'
                      f'[library]\ncells = ["{CELL}"]\nnetlist = "{copy}/extract/{{cell}}.spice"\n')
    assert axcorner("verify", config) == 0

    # a newer extraction that passed its own checks
    netlist = copy / "extract" / f"{CELL}.spice"
    text = netlist.read_text().replace(*C67)
    manifest = json.loads(build.manifest_of(netlist).read_text())
    build.publish("extraction", {netlist: text}, manifest["inputs"], manifest["checks"],
                  build.digest_bytes(text.encode()))
    assert axcorner("verify", config) == 1
    error = capsys.readouterr().err
    assert CELL in error and "rerun" in error


def test_truncated_characterisation_names_its_file(copy, capsys):
    path = copy / "char" / CORNER / f"{CELL}.json"
    path.write_text(path.read_text()[:2000])
    assert axcorner("liberty", "--corner", CORNER, "--cells", CELL, "--build", copy) == 1
    assert f"{path} differs from its manifest" in capsys.readouterr().err

    # the same truncation with a manifest that matches it
    manifest = json.loads(build.manifest_of(path).read_text())
    manifest["outputs"][path.name] = build.digest(path)
    build.manifest_of(path).write_text(json.dumps(manifest))
    assert axcorner("liberty", "--corner", CORNER, "--cells", CELL, "--build", copy) == 1
    assert re.search(rf"{re.escape(str(path))}: Expecting .*; rerun the characterisation", capsys.readouterr().err)


def test_garbled_netlist_with_a_matching_manifest_names_its_line(copy, capsys):
    netlist = copy / "extract" / f"{CELL}.spice"
    lines = netlist.read_text().splitlines()
    number = next(index for index, line in enumerate(lines, 1) if line.startswith("C67 "))
    lines[number - 1] = "C67 A Y"
    manifest = json.loads(build.manifest_of(netlist).read_text())
    text = "\n".join(lines) + "\n"
    build.publish("extraction", {netlist: text}, manifest["inputs"], manifest["checks"],
                  build.digest_bytes(text.encode()))
    assert axcorner("reduce", "--cells", CELL, "--build", copy) == 1
    error = capsys.readouterr().err
    assert f"{netlist}:{number}:" in error and "Traceback" not in error


@pytest.mark.parametrize("damage", ["no manifest", "garbled manifest", "failed manifest"])
def test_output_without_a_good_manifest_stops(copy, damage, capsys):
    manifest = build.manifest_of(copy / "reduce" / f"{CELL}.spice")
    if damage == "no manifest":
        manifest.unlink()
    elif damage == "garbled manifest":
        manifest.write_text(manifest.read_text()[:40])
    else:
        data = json.loads(manifest.read_text())
        data["passed"] = False
        manifest.write_text(json.dumps(data))
    assert axcorner("characterise", "--corner", CORNER, "--cells", CELL, "--build", copy) == 1
    assert "rerun the reduction stage (axcorner reduce)" in capsys.readouterr().err


def test_unextracted_build_names_the_file_and_stage(tmp_path, capsys):
    assert axcorner("characterise", "--corner", CORNER, "--cells", CELL, "--build", tmp_path) == 1
    error = capsys.readouterr().err
    assert f"{tmp_path}/reduce/{CELL}.spice is missing; rerun the reduction stage" in error
    assert "Traceback" not in error


# LOCK

def test_second_writing_command_names_the_holder(tmp_path, capsys):
    holder = subprocess.Popen(
        [sys.executable, "-c", "import sys; from axcorner import build\n"
         f"with build.Lock({str(tmp_path)!r}, 'axcorner run'):\n    print('held', flush=True); sys.stdin.read()"],
        stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True, cwd=ROOT)
    try:
        assert holder.stdout.readline().strip() == "held"
        assert axcorner("reduce", "--cells", CELL, "--build", tmp_path) == 1
        assert f"is held by process {holder.pid} (axcorner run)" in capsys.readouterr().err
    finally:
        holder.communicate("")
    assert axcorner("reduce", "--cells", CELL, "--build", tmp_path) == 1
    assert "is missing" in capsys.readouterr().err


# SET-UP

def test_venv_without_its_stamp_is_installed_again(tmp_path):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / ".venv" / "bin").mkdir(parents=True)
    stamp = tmp_path / ".venv" / "installed"
    stamp.touch()
    os.utime(tmp_path / "pyproject.toml", (1, 1))

    def plan():
        return subprocess.run(["make", "-n", "test"], cwd=tmp_path, capture_output=True, text=True).stdout

    assert "pip install" not in plan()
    stamp.unlink()
    assert "pip install" in plan()
    stamp.touch()
    os.utime(stamp, (2, 2))
    os.utime(tmp_path / "pyproject.toml", (3, 3))
    assert "pip install" in plan()
