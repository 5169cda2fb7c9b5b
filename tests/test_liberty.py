import copy

import pytest

from axcorner import build, corners, kit, liberty
from liberty_files import find_cell, read_liberty

CORNER = corners.parse("tt_105C_1v70")
HOT = corners.parse("tt:1.70:130")


def _tables(offset, rows, columns):
    return {kind: [[offset + index + 0.001 * row + 0.0001 * column + 1e-9 for column in range(columns)]
                   for row in range(rows)] for index, kind in enumerate(liberty.TABLES)}


def _cell(corner=CORNER):
    # two outputs with their own grids, as fa_2's SUM and COUT have
    return {
        "cell": "sky130_fd_sc_hd__fa_2",
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "inputs": ["A", "B", "CIN"],
        "capacitance": {pin: {"rise": 0.002 + index * 1e-4, "fall": 0.0018 + index * 1e-4}
                        for index, pin in enumerate(["A", "B", "CIN"])},
        "outputs": {
            "COUT": {"function": "(A&B) | (A&CIN) | (B&CIN)", "index_1": [0.01, 0.1], "index_2": [0.0005, 0.01, 0.293]},
            "SUM": {"function": "A^B^CIN", "index_1": [0.01, 0.1], "index_2": [0.0005, 0.02, 0.2884]},
        },
        "arcs": [
            {"output": "COUT", "pin": "A", "when": "B&!CIN", "sense": "positive_unate", "tables": _tables(0.1, 2, 3)},
            {"output": "SUM", "pin": "A", "when": "!B&!CIN", "sense": "positive_unate", "tables": _tables(0.2, 2, 3)},
        ],
    }


def _write(tmp_path, cells, corner=CORNER, notes=()):
    path = tmp_path / liberty.file_name(corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.render(cells, corner, "axcorner run --corner test", notes))
    return path


def _library(path):
    return read_liberty(path)


def _numbers(text):
    return [float(value) for value in text.split(",")]


def test_round_trip(tmp_path):
    data = _cell()
    # a negative arc among positive ones, and pins with unequal rise and fall capacitance
    data["arcs"].append({"output": "SUM", "pin": "B", "when": "A&!CIN", "sense": "negative_unate",
                         "tables": _tables(0.3, 2, 3)})
    library = _library(_write(tmp_path, [data]))
    assert library.name == "axcorner_sky130_fd_sc_hd__tt_105C_1v70"
    assert float(library.simple("nom_voltage")) == pytest.approx(1.7)
    assert float(library.simple("nom_temperature")) == pytest.approx(105)
    conditions = library.subgroup("operating_conditions")
    assert conditions.name == "tt_105C_1v70"
    assert float(conditions.simple("voltage")) == pytest.approx(1.7)
    assert float(conditions.simple("temperature")) == pytest.approx(105)
    rails = {name: float(level) for name, level in library.complex("voltage_map")}
    assert rails == pytest.approx({"VPWR": 1.7, "VGND": 0.0, "VPB": 1.7, "VNB": 0.0})
    cell = library.subgroup("cell")
    assert float(cell.simple("area")) == pytest.approx(kit.area("sky130_fd_sc_hd__fa_2"))
    pins = {pin.name: pin for pin in cell.subgroups("pin")}
    assert float(pins["A"].simple("capacitance")) == pytest.approx(0.0019)
    assert float(pins["B"].simple("rise_capacitance")) == pytest.approx(0.0021)
    assert float(pins["B"].simple("fall_capacitance")) == pytest.approx(0.0019)
    for output in ("COUT", "SUM"):
        grid = data["outputs"][output]
        assert pins[output].simple("function") == grid["function"]
        assert float(pins[output].simple("max_capacitance")) == pytest.approx(max(grid["index_2"]))
        arcs = [arc for arc in data["arcs"] if arc["output"] == output]
        timings = pins[output].subgroups("timing")
        assert len(timings) == len(arcs)
        for timing, arc in zip(timings, arcs):
            assert timing.simple("related_pin") == arc["pin"]
            assert timing.simple("timing_sense") == arc["sense"]
            assert timing.simple("when") == arc["when"]
            for kind in liberty.TABLES:
                table = timing.subgroup(kind)
                assert _numbers(table.complex("index_1")[0][0]) == pytest.approx(grid["index_1"])
                assert _numbers(table.complex("index_2")[0][0]) == pytest.approx(grid["index_2"])
                rows = [_numbers(row) for row in table.complex("values")[0]]
                for row, wanted in zip(rows, arc["tables"][kind], strict=True):
                    assert row == pytest.approx(wanted, rel=1e-6)


def test_two_writes_are_identical(tmp_path):
    first = _write(tmp_path / "one", [_cell()]).read_text()
    second = _write(tmp_path / "two", [_cell()]).read_text()
    assert first == second


def test_comment_names_command_and_extrapolation(tmp_path):
    note = corners.extrapolation_note(HOT)
    text = _write(tmp_path, [_cell(HOT)], HOT, [note]).read_text()
    comment = _library(tmp_path / liberty.file_name(HOT)).simple("comment")
    assert "axcorner run --corner test" in comment
    assert "extrapolated" in comment and "130" in comment
    assert "extrapolated" not in _write(tmp_path / "plain", [_cell()]).read_text()
    assert text


def test_no_when_on_a_single_arc(tmp_path):
    data = _cell()
    data["arcs"] = data["arcs"][:1]
    data["arcs"][0]["when"] = ""
    text = _write(tmp_path, [data]).read_text()
    assert "when" not in text


@pytest.mark.parametrize("damage", ["missing table", "empty entry", "short row", "other corner"])
def test_bad_input_fails(tmp_path, damage):
    data = copy.deepcopy(_cell())
    if damage == "missing table":
        del data["arcs"][0]["tables"]["cell_rise"]
    elif damage == "empty entry":
        data["arcs"][0]["tables"]["cell_rise"][1][2] = None
    elif damage == "short row":
        data["arcs"][0]["tables"]["fall_transition"][0].pop()
    else:
        data["corner"]["name"] = "tt_025C_1v80"
    with pytest.raises(liberty.LibertyError):
        _write(tmp_path, [data])


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(build.StageError, match=r"clkinv_8\.json is missing; rerun the characterisation stage"):
        liberty.library([kit.CELLS[0]], CORNER, tmp_path, False, "axcorner run")
    assert not (tmp_path / "lib").exists()


def test_empty_library_fails():
    with pytest.raises(liberty.LibertyError, match="no cells"):
        liberty.render([], CORNER, "axcorner run")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.1"])
def test_table_value_that_is_not_a_finite_number_fails(tmp_path, value):
    data = _cell()
    data["arcs"][1]["tables"]["rise_transition"][1][2] = value
    with pytest.raises(liberty.LibertyError, match="not a finite number"):
        _write(tmp_path, [data])


@pytest.mark.parametrize("order", [("COUT", "SUM"), ("SUM", "COUT")])
def test_max_transition_is_the_largest_slew_of_any_output(tmp_path, order):
    data = _cell()
    data["outputs"]["COUT"]["index_1"] = [0.01, 0.2]
    data["outputs"]["SUM"]["index_1"] = [0.01, 0.1]
    data["outputs"] = {name: data["outputs"][name] for name in order}
    for arc in data["arcs"]:
        arc["tables"] = _tables(0.1, 2, 3)
    cell = _library(_write(tmp_path, [data])).subgroup("cell")
    pins = {pin.name: pin for pin in cell.subgroups("pin")}
    assert float(pins["A"].simple("max_transition")) == pytest.approx(0.2)


@pytest.mark.parametrize("largest", [(0.2, 0.1), (0.1, 0.2)])
def test_output_max_transition_is_the_least_largest_slew_of_the_library(tmp_path, largest):
    cells = []
    for name, slew in zip(("sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_2"), largest):
        data = _cell()
        data["cell"] = name
        for output in data["outputs"].values():
            output["index_1"] = [0.01, slew]
        cells.append(data)
    library = _library(_write(tmp_path, cells))
    assert float(library.simple("default_max_transition")) == pytest.approx(0.1)
    for cell, slew in zip(library.subgroups("cell"), largest):
        pins = {pin.name: pin for pin in cell.subgroups("pin")}
        assert float(pins["A"].simple("max_transition")) == pytest.approx(slew)
        assert float(pins["SUM"].simple("max_transition")) == pytest.approx(0.1)
        assert float(pins["COUT"].simple("max_transition")) == pytest.approx(0.1)
