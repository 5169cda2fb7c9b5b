import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from axcorner import extract, kit, netlist

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the path")
    build = tmp_path_factory.mktemp("build")
    extract.extract(kit.CELLS, build, 2)
    return build


@pytest.fixture(scope="module")
def schematics():
    return netlist.read(kit.schematic())


def _read(built, cell, suffix="spice"):
    return netlist.read_subckt(built / "extract" / f"{cell}.{suffix}", cell)


def _replace_lines(path, target, edit):
    text = path.read_text()
    target.write_text("\n".join(edit(line) for line in text.splitlines()) + "\n")
    return target


# NET NAMES

def test_net_of():
    assert extract.net_of("Y") == "Y"
    assert extract.net_of("Y.t3") == "Y"
    assert extract.net_of("VPWR.n12") == "VPWR"
    assert extract.net_of("a_112_297#") == "a_112_297"
    assert extract.net_of("a_112_297.t1") == "a_112_297"


# CAPACITANCE

def test_every_cell_passes_its_checks(built, schematics):
    for cell in kit.CELLS:
        extracted, conly = _read(built, cell), _read(built, cell, "conly.spice")
        extract.check(extracted, conly, schematics[cell.lower()])


def test_magic_rc_netlist_double_counts():
    # Magic's own RC netlist of o2bb2ai_1 writes each net's whole C-only total to VNB on its pieces and keeps
    # the couplings as well, so its Y net comes out about 61 % high; the check must refuse it.
    cell = "sky130_fd_sc_hd__o2bb2ai_1"
    raw = netlist.read_subckt(CASES / "o2bb2ai_1.rc.spice", cell)
    conly = netlist.read_subckt(CASES / "o2bb2ai_1.conly.spice", cell)
    with pytest.raises(extract.ExtractError, match="capacitance differs"):
        extract.check_capacitance(raw, conly)
    ours = extract.pair_totals(raw)
    theirs = extract.pair_totals(conly)

    def total(totals, net):
        return sum(value for pair, value in totals.items() if net in pair)

    assert total(ours, "Y") / total(theirs, "Y") == pytest.approx(1.61, abs=0.01)


def test_merge_keeps_couplings_and_spreads_ground():
    cell = "sky130_fd_sc_hd__o2bb2ai_1"
    raw = netlist.read_subckt(CASES / "o2bb2ai_1.rc.spice", cell)
    conly = netlist.read_subckt(CASES / "o2bb2ai_1.conly.spice", cell)
    merged = netlist.parse(extract.merge(raw, conly, "test"), "merged")[cell.lower()]
    extract.check_capacitance(merged, conly)
    # Y to a_112_297 is a coupling in the C-only netlist that Magic's RC netlist dropped
    couplings = [element for element in merged.of_kind("C")
                 if {extract.net_of(node) for node in element.nodes} == {"Y", "a_112_297"}]
    assert len(couplings) == 1 and couplings[0].value == pytest.approx(0.1354e-15)
    # Y to VNB is spread over Y's pieces in proportion to Magic's piece capacitances
    pieces = {element.nodes[0]: element.value for element in merged.of_kind("C")
              if extract.net_of(element.nodes[0]) == "Y" and element.nodes[1] == "VNB"}
    weights = {element.nodes[0]: element.value for element in raw.of_kind("C")
               if extract.net_of(element.nodes[0]) == "Y" and element.nodes[1] == "VNB"}
    assert set(pieces) == set(weights)
    assert sum(pieces.values()) == pytest.approx(0.01006e-15, rel=1e-5)
    for node in pieces:
        assert pieces[node] / sum(pieces.values()) == pytest.approx(weights[node] / sum(weights.values()), rel=1e-4)


@pytest.mark.parametrize("factor, fails", [(1.0099, False), (1.0101, True), (2.0, True), (0.5, True)])
def test_one_net_scaled(built, tmp_path, factor, fails):
    cell = "sky130_fd_sc_hd__o2bb2ai_1"
    path = built / "extract" / f"{cell}.spice"

    def scale(line):
        words = line.split()
        if line.startswith("C") and any(extract.net_of(node) == "Y" for node in words[1:3]):
            return f"{words[0]} {words[1]} {words[2]} {float(words[3]) * factor:.9g}"
        return line

    changed = netlist.read_subckt(_replace_lines(path, tmp_path / "scaled.spice", scale), cell)
    conly = _read(built, cell, "conly.spice")
    if fails:
        with pytest.raises(extract.ExtractError, match="Y"):
            extract.check_capacitance(changed, conly)
    else:
        extract.check_capacitance(changed, conly)


# PORTS AND DEVICES

def test_port_order(built, schematics):
    cell = "sky130_fd_sc_hd__nand4b_2"
    extracted = _read(built, cell)
    extracted.ports[0], extracted.ports[1] = extracted.ports[1], extracted.ports[0]
    with pytest.raises(extract.ExtractError, match="ports"):
        extract.check_ports(extracted, schematics[cell.lower()])


def test_device_size_and_count(built, schematics):
    cell = "sky130_fd_sc_hd__nand4b_2"
    schematic = schematics[cell.lower()]
    extracted = _read(built, cell)
    extracted.devices()[0].params["w"] = "0.64"
    with pytest.raises(extract.ExtractError, match="devices differ"):
        extract.check_devices(extracted, schematic)
    extracted = _read(built, cell)
    extracted.elements.remove(extracted.devices()[-1])
    with pytest.raises(extract.ExtractError, match="devices differ"):
        extract.check_devices(extracted, schematic)


# RESISTORS

def _drain_piece(extracted):
    """A resistor from one NMOS finger's drain piece to the rest of Y."""
    device = next(device for device in extracted.devices() if "nfet" in device.model and device.nodes[0].startswith("Y."))
    return next(element for element in extracted.of_kind("R") if device.nodes[0] in element.nodes)


def test_open_drain_piece_fails(built, schematics):
    cell = "sky130_fd_sc_hd__clkinv_8"
    extracted = _read(built, cell)
    extracted.elements.remove(_drain_piece(extracted))
    with pytest.raises(extract.ExtractError, match="net Y falls into 2 pieces"):
        extract.check_connectivity(extracted, schematics[cell.lower()])


def test_no_resistors_fails(built, schematics):
    cell = "sky130_fd_sc_hd__clkinv_8"
    extracted = _read(built, cell)
    extracted.elements = [element for element in extracted.elements if element.kind != "R"]
    with pytest.raises(extract.ExtractError, match="falls into"):
        extract.check_connectivity(extracted, schematics[cell.lower()])
    with pytest.raises(extract.ExtractError, match="no resistor"):
        extract.check_resistors(extracted)


def test_short_between_nets_fails(built, schematics):
    cell = "sky130_fd_sc_hd__clkinv_8"
    extracted = _read(built, cell)
    extracted.elements.append(netlist.Element("Rshort", ["Y.t7", "VGND.t2"], value=1.0, line="Rshort Y.t7 VGND.t2 1"))
    with pytest.raises(extract.ExtractError, match="join nets"):
        extract.check_connectivity(extracted, schematics[cell.lower()])


def _sheet_resistance(layer):
    tech = (kit.magicrc().parent / "sky130A.tech").read_text()
    found = re.search(r"^\s*resist\s+\(\*" + layer + r",[^)]*\)/active\s+(\d+)", tech, re.MULTILINE)
    return int(found[1]) / 1000


def _between(subckt, first, second):
    """Resistance between two nodes of the resistor network, by nodal analysis."""
    nodes = sorted({node for element in subckt.of_kind("R") for node in element.nodes})
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for element in subckt.of_kind("R"):
        i, j = (index[node] for node in element.nodes)
        conductance[i, i] += 1 / element.value
        conductance[j, j] += 1 / element.value
        conductance[i, j] -= 1 / element.value
        conductance[j, i] -= 1 / element.value
    keep = [position for position in range(len(nodes)) if position != index[second]]
    current = np.zeros(len(keep))
    current[keep.index(index[first])] = 1.0
    voltage = np.linalg.lstsq(conductance[np.ix_(keep, keep)], current, rcond=None)[0]
    return voltage[keep.index(index[first])]


# Two fingers that share one diffusion strip with no contact of its own between them, named by reading
# each cell's extracted devices: (device, terminal area key) twice and the diffusion layer.
SHARED = {
    "sky130_fd_sc_hd__clkinv_8": (("X19", 2, "as"), ("X2", 0, "ad"), "ndiff"),
    "sky130_fd_sc_hd__nand4b_2": (("X9", 0, "ad"), ("X6", 2, "as"), "ndiff"),
    "sky130_fd_sc_hd__o2bb2ai_1": (("X3", 2, "as"), ("X4", 0, "ad"), "ndiff"),
}


@pytest.mark.parametrize("cell", sorted(SHARED))
def test_terminal_resistance_against_sheet(built, cell):
    # A strip of diffusion W wide shared by two fingers has the length (area1 + area2) / W, where Magic
    # gives each finger's terminal its half of the area; its resistance is the sheet resistance times
    # length over width.
    extracted = _read(built, cell)
    devices = {device.name: device for device in extracted.devices()}
    (first, first_pin, first_key), (second, second_pin, second_key), layer = SHARED[cell]
    width = netlist.size(devices[first], "w")
    assert netlist.size(devices[second], "w") == width
    length = (float(devices[first].params[first_key]) + float(devices[second].params[second_key])) / width
    expected = _sheet_resistance(layer) * length / width
    found = _between(extracted, devices[first].nodes[first_pin], devices[second].nodes[second_pin])
    assert found == pytest.approx(expected, rel=0.01)
