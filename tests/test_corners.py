import re

import pytest

from axcorner import corners, kit
from axcorner.corners import CornerError, ShippedCorner
from axcorner.kit import KitError

TT_FILE = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def header_text(path):
    """A kit Liberty file up to its first cell, closed."""
    lines = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines) + "}\n"


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A small kit tree under tmp_path with two real hd files linked in; returns its hd lib folder."""
    real = kit.liberty_dir()
    real_sram = kit.ref() / "sky130_sram_macros" / "lib"
    folder = tmp_path / "sky130A" / "libs.ref" / kit.LIBRARY / "lib"
    folder.mkdir(parents=True)
    for name in (TT_FILE, "sky130_fd_sc_hd__ss_n40C_1v28.lib"):
        (folder / name).symlink_to(real / name)
    sram = tmp_path / "sky130A" / "libs.ref" / "sky130_sram_macros" / "lib"
    sram.mkdir(parents=True)
    for path in sorted(real_sram.glob("*.lib"))[:2]:
        (sram / path.name).symlink_to(path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    return folder


# PARSING

@pytest.mark.parametrize("text, name, process, vdd, temp", [
    ("tt_105C_1v70", "tt_105C_1v70", "tt", 1.70, 105),
    ("tt:1.70:105", "tt_105C_1v70", "tt", 1.70, 105),
    ("tt:1.7:105", "tt_105C_1v70", "tt", 1.70, 105),
    ("ss_n40C_1v28", "ss_n40C_1v28", "ss", 1.28, -40),
    ("ss:1.28:-40", "ss_n40C_1v28", "ss", 1.28, -40),
    ("tt_025C_1v80", "tt_025C_1v80", "tt", 1.80, 25),
    ("ff:1.95:0", "ff_000C_1v95", "ff", 1.95, 0),
    ("fs:1.8:-5", "fs_n05C_1v80", "fs", 1.8, -5),
    ("sf:1.705:105.5", "sf_105p5C_1v705", "sf", 1.705, 105.5),
    ("tt_105p5C_1v705", "tt_105p5C_1v705", "tt", 1.705, 105.5),
    ("tt:1.8:130", "tt_130C_1v80", "tt", 1.8, 130),
])
def test_parse(text, name, process, vdd, temp):
    corner = corners.parse(text)
    assert (corner.name, corner.process) == (name, process)
    assert corner.vdd == pytest.approx(vdd, abs=1e-12)
    assert corner.temp == pytest.approx(temp, abs=1e-12)
    assert corners.parse(corner.name) == corner


@pytest.mark.parametrize("text", [
    "tt_105X_1v70", "zz:1.7:105", "tt:abc:105", "zz_105C_1v70", "tt_105C_1v70_ccsnoise",
    "tt_105C", "tt:1.7", "tt:1.7:105:1", "tt:0:25", "tt:-1.8:25", "tt:1.8:-300", "TT:1.8:25", "",
])
def test_bad_corner_fails(text):
    with pytest.raises(CornerError) as error:
        corners.parse(text)
    assert repr(text) in str(error.value)


def test_corner_name_must_match_values():
    with pytest.raises(CornerError, match="does not match tt_105C_1v70"):
        corners.Corner("tt_105C_1v80", "tt", 1.7, 105)


# EXTRAPOLATION

@pytest.mark.parametrize("temp, expected", [(125, False), (125.1, True), (-40, False), (-40.1, True), (25, False)])
def test_extrapolated(temp, expected):
    corner = corners.make("tt", 1.8, temp)
    assert corners.extrapolated(corner) is expected
    assert (corners.extrapolation_note(corner) is not None) is expected


def test_extrapolation_note():
    note = corners.extrapolation_note(corners.parse("tt:1.8:130"))
    assert note == "temperature 130 C lies outside the kit's -40 to 125 C and is extrapolated"
    assert "-40.1 C" in corners.extrapolation_note(corners.parse("ss_n40p1C_1v60"))


@pytest.mark.parametrize("vdd, noted", [(1.28, False), (1.2799, True), (1.95, False), (1.9501, True), (17, True)])
def test_supply_outside_the_kit_corners_is_noted(vdd, noted):
    note = corners.extrapolation_note(corners.make("tt", vdd, 25))
    assert (note is not None) is noted
    if noted:
        assert note.startswith(f"supply {vdd:g} V lies outside the 1.28 to 1.95 V of the kit's corners")


def test_kit_voltages_span_the_kit_corners():
    voltages = [row.corner.vdd for row in corners.hd_files()]
    assert (min(voltages), max(voltages)) == corners.KIT_VOLTAGES


def test_both_notes_at_once():
    note = corners.extrapolation_note(corners.parse("tt:2.0:130"))
    assert note == ("temperature 130 C lies outside the kit's -40 to 125 C and is extrapolated, and supply 2 V "
                    "lies outside the 1.28 to 1.95 V of the kit's corners and is extrapolated")


# KIT LISTING

def test_list_corners_on_the_kit():
    rows = corners.list_corners()
    hd = [row for row in rows if row.library == kit.LIBRARY]
    assert len(hd) == 18
    assert all(row.status == "corner" for row in hd)
    assert sorted(row.file for row in hd if row.suffix) == [
        "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib", "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"]
    assert len({row.corner for row in hd}) == 16
    assert len({row.corner for row in corners.hd_files()}) == 16

    libraries = {row.library for row in rows}
    assert {"sky130_fd_io", "sky130_sram_macros"} <= libraries
    others = [row for row in rows if row.library != kit.LIBRARY]
    assert others
    for row in others:
        assert row.status in ("read", "not read")
        if row.status == "read":
            assert row.voltages and row.temperature is not None
        else:
            assert row.reason
    sram = [row for row in others if row.library == "sky130_sram_macros"]
    assert sram and all(row.status == "read" and row.conditions == "OC" for row in sram)
    assert len(corners.table(rows)) == len(rows) + 1


def test_shipped_corner_is_refused():
    corner = corners.parse("tt_025C_1v80")
    with pytest.raises(ShippedCorner) as error:
        corners.refuse_shipped(corner)
    assert error.value.path == kit.header_liberty()
    assert TT_FILE in str(error.value)


@pytest.mark.parametrize("vdd, temp, refused", [
    (1.795, 25, True), (1.794, 25, False), (1.805, 25, True), (1.806, 25, False),
    (1.8, 25.5, True), (1.8, 25.6, False), (1.8, 24.5, True), (1.8, 24.4, False),
])
def test_shipped_limits(vdd, temp, refused):
    corner = corners.make("tt", vdd, temp)
    found = corners.shipped(corner)
    assert (found == kit.header_liberty()) if refused else found is None


def test_other_process_is_not_shipped():
    assert corners.shipped(corners.parse("ff:1.8:25")) is None
    corners.refuse_shipped(corners.parse("tt_105C_1v70"))


def test_plain_file_is_named_before_ccsnoise():
    path = corners.shipped(corners.parse("ss_n40C_1v60"))
    assert path.name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"


def test_plain_file_is_named_before_a_suffixed_file_that_sorts_first(fake_kit):
    # 1.795 V lies within 5 mV of both files, and the ccsnoise file's name sorts before the plain one
    text = header_text(fake_kit / TT_FILE)
    for old, new in (("        voltage : 1.8000000000;", "        voltage : 1.7900000000;"),
                     ("    nom_voltage : 1.8000000000;", "    nom_voltage : 1.7900000000;")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    suffixed = fake_kit / "sky130_fd_sc_hd__tt_025C_1v79_ccsnoise.lib"
    suffixed.write_text(text)
    assert sorted([suffixed.name, TT_FILE])[0] == suffixed.name
    assert corners.shipped(corners.parse("tt:1.795:25")).name == TT_FILE


# WRONG OR DAMAGED KITS

def test_nokit_by_environment_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        corners.list_corners()
    with pytest.raises(KitError, match="nokit"):
        corners.shipped(corners.parse("tt:1.7:105"))


def test_nokit_by_argument_fails():
    with pytest.raises(KitError, match="nokit"):
        corners.list_corners(pdk="nokit")


def test_fake_kit_lists_its_files(fake_kit):
    rows = corners.list_corners()
    assert [row.file for row in rows if row.library == kit.LIBRARY] == [
        "sky130_fd_sc_hd__ss_n40C_1v28.lib", TT_FILE]
    assert [row.status for row in rows if row.library == "sky130_sram_macros"] == ["read", "read"]


def test_garbled_hd_name_fails(fake_kit):
    (fake_kit / "sky130_fd_sc_hd__tt_025X_1v80.lib").symlink_to(fake_kit / TT_FILE)
    with pytest.raises(CornerError, match="sky130_fd_sc_hd__tt_025X_1v80.lib"):
        corners.list_corners()
    with pytest.raises(CornerError, match="sky130_fd_sc_hd__tt_025X_1v80.lib"):
        corners.shipped(corners.parse("tt:1.7:105"))


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__tt_025C.lib", "sky130_fd_sc_hd__zz_025C_1v80.lib"])
def test_hd_name_without_corner_fails(fake_kit, name):
    (fake_kit / name).symlink_to(fake_kit / TT_FILE)
    with pytest.raises(CornerError, match=name):
        corners.list_corners()


def replace_tt(folder, text):
    (folder / TT_FILE).unlink()
    (folder / TT_FILE).write_text(text)


@pytest.mark.parametrize("old, new, what", [
    ("        voltage : 1.8000000000;", "        voltage : 1.7000000000;", "operating_conditions voltage"),
    ("        voltage : 1.8000000000;", "        voltage : 1.8000020000;", "operating_conditions voltage"),
    ("        temperature : 25.000000000;", "        temperature : 26.000000000;", "operating_conditions temperature"),
    ("    nom_voltage : 1.8000000000;", "    nom_voltage : 1.7990000000;", "nom_voltage"),
    ("    nom_temperature : 25.000000000;", "    nom_temperature : 24.999998000;", "nom_temperature"),
])
def test_hd_copy_with_changed_conditions_fails(fake_kit, old, new, what):
    text = header_text(fake_kit / TT_FILE)
    assert text.count(old) == 1
    replace_tt(fake_kit, text.replace(old, new))
    with pytest.raises(CornerError, match=f"{TT_FILE}: {what}"):
        corners.list_corners()


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_hd_copy_with_conditions_not_finite_fails(fake_kit, value):
    text = header_text(fake_kit / TT_FILE)
    replace_tt(fake_kit, text.replace("        voltage : 1.8000000000;", f"        voltage : {value};"))
    with pytest.raises(CornerError, match=f"{TT_FILE}:\\d+: voltage is '{value}', not a finite number"):
        corners.list_corners()


def test_hd_copy_within_tolerance_is_read(fake_kit):
    text = header_text(fake_kit / TT_FILE)
    replace_tt(fake_kit, text.replace("        voltage : 1.8000000000;", "        voltage : 1.8000005000;"))
    assert corners.hd_files()[-1].corner == corners.parse("tt_025C_1v80")


def test_hd_copy_without_nominal_values_is_read(fake_kit):
    text = re.sub(r"    nom_(voltage|temperature) : .*\n", "", header_text(fake_kit / TT_FILE))
    replace_tt(fake_kit, text)
    assert corners.hd_files()[-1].corner == corners.parse("tt_025C_1v80")


def test_hd_copy_without_conditions_fails(fake_kit):
    text = re.sub(r"operating_conditions \(\"tt_025C_1v80\"\) \{[^}]*\}", "", header_text(fake_kit / TT_FILE))
    replace_tt(fake_kit, text)
    with pytest.raises(CornerError, match=f"{TT_FILE}: default_operating_conditions tt_025C_1v80 names no"):
        corners.list_corners()


def test_unreadable_hd_header_fails(fake_kit):
    text = header_text(fake_kit / TT_FILE).replace("    time_unit : \"1ns\";", "    time_unit \"1ns\";")
    replace_tt(fake_kit, text)
    with pytest.raises(CornerError, match=f"{TT_FILE}: cannot read the header"):
        corners.shipped(corners.parse("tt:1.7:105"))


def test_empty_hd_folder_fails(fake_kit):
    for path in fake_kit.iterdir():
        path.unlink()
    with pytest.raises(CornerError, match="no sky130_fd_sc_hd Liberty files"):
        corners.shipped(corners.parse("tt:1.7:105"))


def test_unreadable_other_file_is_listed(fake_kit):
    sram = fake_kit.parents[1] / "sky130_sram_macros" / "lib"
    (sram / "broken.lib").write_text("library (broken) {\n  operating_conditions (OC) {\n    voltage : 1.8;\n")
    (sram / "nested").mkdir()
    (sram / "nested" / "plain.lib").write_text("library (plain) {\n  time_unit : \"1ns\";\n}\n")
    rows = {row.file: row for row in corners.list_corners() if row.library == "sky130_sram_macros"}
    assert rows["broken.lib"].status == "not read"
    assert "never closed" in rows["broken.lib"].reason
    assert rows["nested/plain.lib"].status == "not read"
    assert "no operating_conditions" in rows["nested/plain.lib"].reason
