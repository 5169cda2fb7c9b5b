import json
import re
import shutil

import pytest

from axcorner import build, characterise, cli, corners, deck, header, jobs, kit, logic, models, netlist
import kit_models
import spice_runs
from test_logic import cell_pins, kit_subckt

CORNER = "tt_025C_1v80"


def _subckts(text):
    return [found.lower() for found in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)]


# THE SUBSET

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    checked = models.write(folder, "tt")
    return folder, checked


def test_subset_holds_the_two_devices_and_every_line_outside_a_subcircuit(written):
    _, checked = written
    files = {}
    expanded = models.expand(kit.models(), "tt", files)
    text = checked.content.decode("latin-1")
    body = text.splitlines(keepends=True)[1:]

    assert _subckts(text) == [device.lower() for device in models.DEVICES]
    # the kit's lines byte for byte and in the kit's order, less the other devices' blocks
    wanted, block = [], None
    for _, line in expanded:
        opening = re.match(r"^\s*\.subckt\s+(\S+)", line, re.I)
        block = opening[1].lower() if opening else block
        if block is None or block in {device.lower() for device in models.DEVICES}:
            wanted.append(line)
        if block and re.match(r"^\s*\.ends\b", line, re.I):
            block = None
    assert body == wanted
    assert len(body) < len(expanded) / 3
    assert sum(1 for line in body if re.match(r"^\s*\.param\b", line, re.I)) > 300
    assert not any(re.match(r"^\s*\.(include|inc|lib|endl)\b", line, re.I) for line in body)


def test_subset_has_a_manifest_of_every_kit_file_it_read(written):
    folder, checked = written
    assert checked.manifest["stage"] == "model subset"
    read = {item["kit"] for item in checked.manifest["inputs"]}
    assert "libs.tech/combined/sky130.lib.spice" in read
    assert "libs.tech/combined/continuous/models_fet.spice" in read
    assert "libs.tech/combined/continuous/parameters_fet_tt.spice" in read
    assert not any(".." in name for name in read)
    assert models.models(folder, "tt").content == checked.content


def test_edited_subset_is_written_again_from_the_kit(written, tmp_path):
    folder, checked = written
    copy = tmp_path / "build"
    shutil.copytree(folder, copy)
    target = models.path(copy, "tt")
    target.write_bytes(target.read_bytes().replace(b"mult=1", b"mult=2", 1))
    assert models.models(copy, "tt").content == checked.content


def test_subset_of_each_process_reads_its_own_parameters(tmp_path):
    checked = models.write(tmp_path, "ss")
    read = {item["kit"] for item in checked.manifest["inputs"]}
    assert "libs.tech/combined/continuous/parameters_fet_ss.spice" in read
    assert "libs.tech/combined/continuous/parameters_fet_tt.spice" not in read
    assert _subckts(checked.text) == [device.lower() for device in models.DEVICES]


# GARBLED KIT FILES

def _library(folder, body, section="tt"):
    (folder / "devices.spice").write_text(body)
    path = folder / "combined.lib.spice"
    path.write_text(f"* library\n.lib {section}\n.param corner_factor=1\n.include devices.spice\n.endl {section}\n")
    return path


DEVICE = ".subckt dev d g s b\nm1 d g s b inner\n.model inner nmos\n.ends\n"


def test_subset_follows_a_device_into_the_subcircuits_it_calls(tmp_path):
    body = (".subckt other a b\nr1 a b 1\n.ends\n"
            ".subckt base d g s b\nm1 d g s b inner\n.ends\n"
            ".subckt dev d g s b\nxbase d g s b base w = 1\n.ends\n.param after=2\n")
    kept = "".join(models.subset(models.expand(_library(tmp_path, body), "tt"), ["DEV"]))
    assert _subckts(kept) == ["base", "dev"]
    assert ".param corner_factor=1\n" in kept and ".param after=2\n" in kept


@pytest.mark.parametrize("body, section, devices, message", [
    (DEVICE, "tt", ["missing_device"], "define no subcircuit missing_device"),
    (DEVICE, "ff", ["dev"], "no section .lib tt"),
    (".subckt dev d g s b\nm1 d g s b inner\n", "tt", ["dev"], ".subckt dev has no .ends"),
    (".include gone.spice\n" + DEVICE, "tt", ["dev"], "gone.spice"),
])
def test_garbled_kit_models_fail(tmp_path, body, section, devices, message):
    path = _library(tmp_path, body, section)
    with pytest.raises(models.ModelError, match=re.escape(message)):
        models.subset(models.expand(path, "tt"), devices)


def test_section_without_its_end_fails(tmp_path):
    path = tmp_path / "combined.lib.spice"
    path.write_text(".lib tt\n.param a=1\n")
    with pytest.raises(models.ModelError, match=r"\.lib tt has no \.endl"):
        models.expand(path, "tt")


# DEVICES OUTSIDE THE SUBSET

def test_netlist_naming_another_device_fails_with_the_device_and_the_file(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VGND VPWR\n"
                    "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                    "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15\n.ends\n")
    subckt = netlist.read_subckt(path, "cell")
    with pytest.raises(models.ModelError, match=rf"{re.escape(str(path))}: X1 instantiates sky130_fd_pr__pfet_01v8_lvt"):
        models.check(subckt, path)
    models.check(subckt, path, devices=(*models.DEVICES, "sky130_fd_pr__pfet_01v8_lvt"))


def test_reduced_netlist_with_another_device_stops_before_any_deck_runs(tmp_path, capsys):
    folder = tmp_path / "build"
    cell = "sky130_fd_sc_hd__clkinv_8"
    assert cli.main(["extract", "--cells", cell, "--build", str(folder), "--jobs", "1"]) == 0
    assert cli.main(["reduce", "--cells", cell, "--build", str(folder)]) == 0
    # a reduction that passes its own checks, so that only the device check can stop it
    source = build.read(build.netlist(folder, cell, "full"))
    target = build.netlist(folder, cell, "reduced")
    text = build.read(target).text.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt")
    build.publish("reduction", {target: text, target.with_suffix(".json"): target.with_suffix(".json").read_text()},
                  inputs=[source.record], checks=[], extraction=source.extraction)
    assert cli.main(["characterise", "--corner", CORNER, "--grids", "kit", "--cells", cell, "--build", str(folder)]) == 1
    error = capsys.readouterr().err
    assert f"{target}: " in error and "instantiates sky130_fd_pr__pfet_01v8_lvt" in error
    assert not (folder / "validate" / "char" / CORNER / "run").exists()


# SAME VALUES AS THE WHOLE LIBRARY

def test_deck_on_the_subset_prints_what_the_whole_library_prints(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    cell = "sky130_fd_sc_hd__nand2_1"
    path, subckt = kit_subckt(cell, tmp_path)
    inputs, outputs = cell_pins(cell, subckt)
    arcs = logic.arcs(inputs, outputs, {"Y": {(a, b): int(not (a and b)) for a in (0, 1) for b in (0, 1)}})
    corner = corners.parse(CORNER)
    grids = {"Y": ([0.01, 0.5, 1.5], [0.0005, 0.01, 0.06])}
    subset = kit_models.subset()
    text, sweeps = deck.render(cell, subckt, path, "full", corner, arcs[:1], grids, header.read_header(), {0}, subset)
    line = f'.include "{subset.resolve()}"\n'
    assert text.count(line) == 1
    printed = {}
    for name, deck_text in (("subset", text), ("whole", text.replace(line, f'.lib "{kit.models()}" tt\n'))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cell.sp").write_text(deck_text)
        (folder / ".spiceinit").write_text(jobs.SPICEINIT)
        stdout = spice_runs.run(folder)
        printed[name] = [line for line in stdout.splitlines() if line.startswith(("AXPOINT", "AXHALF", "AXCHARGE"))]
    assert len(printed["subset"]) == 2 * (9 + 5 + 1)
    assert printed["subset"] == printed["whole"]


def test_job_key_covers_the_subset_bytes(tmp_path):
    subset = tmp_path / "models" / "tt.spice"
    subset.parent.mkdir()
    shutil.copy(kit_models.subset(), subset)
    job = jobs.Job(name="key", folder=tmp_path / "run", command=["ngspice", "-b", "cell.sp"],
                   files={"cell.sp": "* deck\n"}, inputs=[subset])
    before = jobs.key(job, fresh=True)
    subset.write_bytes(subset.read_bytes().replace(b"mult=1", b"mult=2", 1))
    assert jobs.key(job, fresh=True) != before
