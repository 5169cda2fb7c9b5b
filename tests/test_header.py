import re
from dataclasses import replace
from pathlib import Path

import pytest

from axcorner import header, kit, liberty_reader
from axcorner.header import HeaderError
from axcorner.kit import KitError
from axcorner.liberty_reader import LibertyError
from liberty_files import find_cell, read_liberty

CASES = Path(__file__).parent / "cases"
READER_CASE = CASES / "liberty_reader.lib"


def header_copy(tmp_path, edit=None):
    """The kit header up to its first cell, closed, edited and written to tmp_path."""
    lines = []
    with open(kit.header_liberty()) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    text = "".join(lines) + "}\n"
    if edit:
        edited = edit(text)
        assert edited != text
        text = edited
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


def kit_cell_text(cell):
    text = kit.header_liberty().read_text()
    start = text.index(f'cell ("{kit.full_name(cell)}")')
    end = text.find("\n    cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


# HEADER

def test_kit_header_values():
    read = header.read_header()
    assert read.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert read.delay_model == "table_lookup"
    assert read.time_unit == "1ns"
    assert read.voltage_unit == "1V"
    assert read.capacitive_load_unit == (1.0, "pf")
    for edge in ("rise", "fall"):
        assert getattr(read, f"input_threshold_pct_{edge}") == 50
        assert getattr(read, f"output_threshold_pct_{edge}") == 50
        assert getattr(read, f"slew_lower_threshold_pct_{edge}") == 20
        assert getattr(read, f"slew_upper_threshold_pct_{edge}") == 80
    assert read.slew_derate_from_library == 1.0
    assert read.nom_voltage == pytest.approx(1.8)
    assert read.nom_temperature == pytest.approx(25)


def test_driver_waveform_is_a_ramp():
    read = header.read_header()
    waveform = read.driver_waveform
    swing = (read.slew_upper_threshold_pct_rise - read.slew_lower_threshold_pct_rise) / 100
    assert waveform.voltages[0] == 0 and waveform.voltages[-1] == 1
    assert len(waveform.values) == len(waveform.slews)
    for slew, row in zip(waveform.slews, waveform.values):
        full = slew * read.slew_derate_from_library / swing
        assert [time / full for time in row] == pytest.approx(waveform.voltages, abs=1e-6)


@pytest.mark.parametrize("scale, passes", [(1 + 0.99e-6, True), (1 + 1.01e-6, False), (1 - 0.99e-6, True),
                                           (1 - 1.01e-6, False)])
def test_ramp_tolerance(scale, passes):
    waveform = header.read_header().driver_waveform
    rows = [list(row) for row in waveform.values]
    rows[-1][-1] *= scale
    bent = replace(waveform, values=tuple(tuple(row) for row in rows))
    if passes:
        header.check_ramp(bent, 20, 80, 1.0, "case")
    else:
        with pytest.raises(HeaderError, match=f"row {len(rows)}"):
            header.check_ramp(bent, 20, 80, 1.0, "case")


def test_ramp_against_other_thresholds_fails():
    waveform = header.read_header().driver_waveform
    with pytest.raises(HeaderError, match="not a ramp"):
        header.check_ramp(waveform, 10, 90, 1.0, "case")


@pytest.mark.parametrize("name", [
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_derate_from_library", "delay_model",
    "nom_process", "nom_voltage", "nom_temperature", "capacitive_load_unit",
])
def test_missing_attribute_fails(tmp_path, name):
    path = header_copy(tmp_path, lambda text: re.sub(rf"(?m)^\s*{name}\s*[:(].*\n", "", text))
    with pytest.raises(HeaderError, match=name):
        header.read_header(path)


def test_missing_driver_waveform_fails(tmp_path):
    path = header_copy(tmp_path, lambda text: re.sub(r"normalized_driver_waveform[^}]*}", "", text))
    with pytest.raises(HeaderError, match="normalized_driver_waveform"):
        header.read_header(path)


def test_garbled_driver_waveform_row_fails(tmp_path):
    path = header_copy(tmp_path, lambda text: text.replace("0.0192088180", "0.0200000000", 1))
    with pytest.raises(HeaderError, match="row 2"):
        header.read_header(path)


def test_short_driver_waveform_row_fails(tmp_path):
    path = header_copy(tmp_path, lambda text: text.replace('"0.0000000000, 1.2500000000, 2.5000000000"', '"0.0, 2.5"', 1))
    with pytest.raises(HeaderError, match="rows of 3"):
        header.read_header(path)


def test_non_numeric_threshold_fails(tmp_path):
    path = header_copy(tmp_path, lambda text: text.replace("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : half"))
    with pytest.raises(HeaderError, match=r"header\.lib:\d+: input_threshold_pct_rise"):
        header.read_header(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_threshold_that_is_not_finite_fails(tmp_path, value):
    path = header_copy(tmp_path, lambda text: text.replace("input_threshold_pct_rise : 50.000000000",
                                                           f"input_threshold_pct_rise : {value}"))
    with pytest.raises(HeaderError, match=r"header\.lib:\d+: input_threshold_pct_rise .* not a finite number"):
        header.read_header(path)


def test_header_copy_reads_like_the_kit(tmp_path):
    assert replace(header.read_header(header_copy(tmp_path)), path=None) == replace(header.read_header(), path=None)


# OUTPUT GRIDS

def test_clkinv_8_grid():
    grids = header.output_grids("clkinv_8")
    assert grids.cell == "sky130_fd_sc_hd__clkinv_8"
    assert list(grids.outputs) == ["Y"]
    assert len(grids.outputs["Y"].slews) == 7
    assert len(grids.outputs["Y"].loads) == 7
    assert set(grids.max_transition) == {"A"}


def first_cell_rise_index_2(cell, pin):
    body = kit_cell_text(cell)
    start = body.index(f'pin ("{pin}")')
    found = re.search(r'cell_rise \("\w+"\) \{\s*index_1\("[^"]*"\);\s*index_2\("([^"]*)"\)', body[start:])
    return [float(item) for item in found[1].split(",")]


def test_fa_2_outputs_have_their_own_loads():
    grids = header.output_grids("fa_2")
    cout = grids.outputs["COUT"].loads
    total = grids.outputs["SUM"].loads
    assert cout == first_cell_rise_index_2("fa_2", "COUT")
    assert total == first_cell_rise_index_2("fa_2", "SUM")
    assert cout != total
    assert max(cout) > max(total)
    assert set(grids.max_transition) == {"A", "B", "CIN"}


def test_template_placeholders_are_not_used():
    grids = header.output_grids("nand4b_2")
    assert grids.outputs["Y"].slews[:2] != [1.0, 2.0]
    assert grids.outputs["Y"].loads[0] < 1


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hd__clkinv_99"):
        header.output_grids("clkinv_99")


def reader_copy(tmp_path, old, new):
    text = READER_CASE.read_text()
    assert old in text
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_case_grids_take_the_first_delay_table():
    grids = header.output_grids("case_inv", READER_CASE)
    assert grids.outputs["Y"].table == "cell_fall"
    assert grids.outputs["Y"].slews == [0.02, 0.4]
    assert grids.outputs["Y"].loads == [0.002, 0.2]
    assert grids.max_transition == {"A": 1.2}


def test_bus_member_takes_the_bus_direction():
    grids = header.output_grids("case_bus", READER_CASE)
    assert list(grids.outputs) == ["Z"]
    assert grids.outputs["Z"].related_pin == "D[0]"
    assert grids.max_transition == {}


def test_table_without_index_fails(tmp_path):
    path = reader_copy(tmp_path, 'index_2 ("0.002, 0.2");', "")
    with pytest.raises(HeaderError, match=r"case_inv pin Y cell_fall has no index_2"):
        header.output_grids("case_inv", path)


def test_output_without_delay_table_fails(tmp_path):
    text = READER_CASE.read_text()
    start = text.index("      timing () {")
    end = text.index("\n    }\n  }\n\n  cell (case_bus)")
    path = tmp_path / "case.lib"
    path.write_text(text[:start] + text[end + 1:])
    with pytest.raises(HeaderError, match="pin Y of case_inv has no cell_rise or cell_fall"):
        header.output_grids("case_inv", path)


def test_pin_without_direction_fails(tmp_path):
    path = reader_copy(tmp_path, "pin (A) { direction : input; ", "pin (A) { ")
    with pytest.raises(HeaderError, match="pin A of case_inv has no direction"):
        header.output_grids("case_inv", path)


def test_cell_without_output_fails(tmp_path):
    path = reader_copy(tmp_path, "      direction : output;\n      function", "      direction : input;\n      function")
    with pytest.raises(HeaderError, match="case_inv has no output pin"):
        header.output_grids("case_inv", path)


@pytest.mark.parametrize("new", ['"0.01, 0.01"', '"0.5, 0.01"', '"-0.01, 0.5"'])
def test_index_out_of_order_fails(tmp_path, new):
    path = reader_copy(tmp_path, '"0.02, 0.4"', new)
    with pytest.raises(HeaderError, match="index_1 is not increasing"):
        header.output_grids("case_inv", path)


# AREA

@pytest.mark.parametrize("cell", kit.CELLS)
def test_area_matches_lef_and_liberty(cell):
    lef = kit.lef().read_text()
    start = lef.index(f"MACRO {cell}\n")
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef[start:])
    expected = float(size[1]) * float(size[2])
    assert kit.area(cell) == pytest.approx(expected, rel=1e-12)
    liberty_area = float(find_cell(kit.header_liberty(), cell).simple("area"))
    assert kit.area(kit.short_name(cell)) == pytest.approx(liberty_area, rel=1e-9)


def test_missing_macro_fails():
    with pytest.raises(KitError, match="no MACRO sky130_fd_sc_hd__clkinv_99"):
        kit.area("clkinv_99")


def test_macro_without_size_fails(tmp_path):
    lef = kit.lef().read_text()
    start = lef.index("MACRO sky130_fd_sc_hd__clkinv_8\n")
    end = lef.index("END sky130_fd_sc_hd__clkinv_8\n", start)
    macro = lef[start:end + len("END sky130_fd_sc_hd__clkinv_8\n")]
    path = tmp_path / "cells.lef"
    path.write_text(re.sub(r"\n\s*SIZE [^;]*;", "", macro))
    with pytest.raises(KitError, match="has no SIZE"):
        kit.area("clkinv_8", path)


# LIBERTY READER

def test_reader_case_structure():
    (library,) = liberty_reader.read_groups(READER_CASE.read_text(), str(READER_CASE))
    assert library.kind == "library" and library.name == "case_reader"
    assert library.simple("revision") == "2.5"
    assert library.simple("time_unit") == "1ns"
    assert library.complex("capacitive_load_unit") == [("1", "pf")]
    assert library.complex("define") == [("case_attribute", "cell", "string")]
    assert [group.kind for group in library.groups] == ["type", "lu_table_template", "lu_table_template", "cell", "cell"]
    assert library.subgroup("type").simple("bit_width") == "4"

    cell = library.subgroup("cell", "case_inv")
    assert cell.line == 18
    assert cell.simple("case_attribute") == "kept"
    rise = cell.subgroup("pin", "Y").subgroup("timing").subgroup("cell_rise")
    assert rise.complex("index_2") == [("0.001, 0.1",)]
    assert rise.complex("values") == [("0.02, 0.03", "0.2, 0.3")]
    bus = library.subgroup("cell", "case_bus").subgroup("bus")
    assert bus.subgroup("pin").name == "D[3:0]"


def test_find_cell_parses_one_group():
    cell = find_cell(READER_CASE, "case_bus")
    assert cell.line == 45
    assert cell.subgroup("pin", "Z").simple("direction") == "output"


@pytest.mark.parametrize("old, new, message", [
    ("    }\n  }\n\n  cell (case_bus)", "    }\n\n  cell (case_bus)", r":3: group library \(case_reader\) is never closed"),
    ("  cell (case_bus) {\n", "  cell (case_bus) {\n  {\n", r":46: expected an attribute or group name, found '\{'"),
    ("      pin (D[3:0]) { capacitance : 0.001; }\n", "      pin (D[3:0]) { capacitance : 0.001; }\n    }\n", r":64: '}' closes no group"),
    ("    area : 2.5;\n", "    area = 2.5;\n", r":20: area is followed by '='"),
    ('    case_attribute : "kept";\n', '    case_attribute : "kept;\n', r":21: string is not closed"),
    ("    pin (A) {", "    pin (A {", r":22: unexpected '\{' in the arguments of pin"),
    ("  revision : 2.5\n", "  revision :\n", r":9: revision has no value"),
    ("  time_unit : \"1ns\";\n", "  time_unit : \"1ns\" 2;\n", r":5: unexpected '2' in time_unit"),
    ("bus ranges */", "bus ranges", r":1: comment is never closed"),
])
def test_reader_errors_name_the_line(tmp_path, old, new, message):
    path = reader_copy(tmp_path, old, new)
    with pytest.raises(LibertyError, match=message):
        read_liberty(path)


@pytest.mark.parametrize("cell, old, new", [
    ("case_inv", "    }\n  }\n\n  cell (case_bus)", "    }\n\n  cell (case_bus)"),
    ("case_bus", "          values (\"0.02, 0.03\", \"0.2, 0.3\");\n        }\n", "          values (\"0.02, 0.03\", \"0.2, 0.3\");\n"),
])
def test_find_cell_with_a_missing_brace_fails(tmp_path, cell, old, new):
    path = reader_copy(tmp_path, old, new)
    with pytest.raises(LibertyError, match=f"braces of cell {cell} do not balance"):
        find_cell(path, cell)


def test_header_of_a_garbled_file_fails(tmp_path):
    path = header_copy(tmp_path, lambda text: text.replace("    delay_model : \"table_lookup\";", "    delay_model \"table_lookup\";"))
    with pytest.raises(LibertyError, match=r"header\.lib:\d+: delay_model is followed by"):
        header.read_header(path)
