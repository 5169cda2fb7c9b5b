import shutil
import subprocess
from pathlib import Path

import pytest

from axcorner import corners, jobs, logic, measure, netlist, pincap
import kit_models

CASES = Path(__file__).parent / "cases"
CORNER = corners.parse("tt_025C_1v80")
VDD = CORNER.vdd
ARC = logic.Arc("Y", "A", (), "negative_unate")
CELL = "rc_inverter"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def _line(pin, edge, capacitance_pf, drive=20e-12, at_pin=70e-12, ideal=70e-12, last=None):
    charge = (-1 if edge == "rise" else 1) * capacitance_pf * 1e-12 * VDD
    last = (VDD if edge == "rise" else 0.0) if last is None else last
    return f"AXPINCAP {pin} {edge} {charge:.6e} {drive:.6e} {at_pin:.6e} {ideal:.6e} {last:.6e}"


def _stdout(scale_rise=1.0, scale_fall=1.0, **overrides):
    return "\n".join([_line("A", "rise", 0.002 * scale_rise, **overrides), _line("A", "fall", 0.003 * scale_fall)])


MEASURED = {"A": {"rise": 0.002, "fall": 0.003}}


# CHECK ON PRINTED LINES

@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
                                           (2.0, False), (0.5, False)])
def test_charge_bound(scale, passes):
    for stdout in (_stdout(scale_rise=scale), _stdout(scale_fall=scale)):
        if passes:
            pincap.check(stdout, MEASURED, VDD)
        else:
            with pytest.raises(measure.MeasureError, match="apart"):
                pincap.check(stdout, MEASURED, VDD)


def test_delay_equivalent_is_reported():
    found = pincap.check(_stdout(at_pin=80e-12, ideal=70e-12), MEASURED, VDD)
    assert found["A"]["rise"]["delay"] == pytest.approx(0.002 * 60 / 50)
    assert found["A"]["rise"]["charge"] == pytest.approx(0.002)


@pytest.mark.parametrize("stdout", [
    "AXPINCAP A rise 1e-15 2e-11 7e-11\n" + _line("A", "fall", 0.003),
    "AXPINCAP A rise x 2e-11 7e-11 7e-11 1.8\n" + _line("A", "fall", 0.003),
    _line("A", "rise", 0.002),
    _line("B", "rise", 0.002) + "\n" + _line("A", "fall", 0.003),
    "",
])
def test_garbled_or_missing_fails(stdout):
    with pytest.raises(measure.MeasureError):
        pincap.check(stdout, MEASURED, VDD)


def test_line_printed_twice_fails():
    with pytest.raises(measure.MeasureError, match="A rise is printed twice"):
        pincap.check(_stdout() + "\n" + _line("A", "rise", 0.002), MEASURED, VDD)


def test_unsettled_pin_fails():
    with pytest.raises(measure.MeasureError, match="ends at"):
        pincap.check(_stdout(last=1.7), MEASURED, VDD)


def test_crossing_before_driver_fails():
    with pytest.raises(measure.MeasureError, match="before its driver"):
        pincap.check(_stdout(at_pin=10e-12), MEASURED, VDD)


# SECOND SIMULATION OF A LINEAR PIN

def test_linear_pin_in_ngspice(tmp_path):
    # The fake cell's pin is a plain capacitor, so charge through the resistor is Cin times the swing
    # and the pin's delay equals the ideal capacitor's.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    source = CASES / "rc_inverter.spice"
    values = {words[0]: netlist.number(words[3]) for words in (line.split() for line in source.read_text().splitlines())
              if words and words[0][0] in "RC"}
    cin = values["Cin"] * 1e12
    subckt = netlist.Subckt(CELL, PORTS)
    capacitance = {"A": {"rise": cin, "fall": cin}}
    text = pincap.render(CELL, subckt, source, CORNER, [ARC], capacitance, {"Y": "0.5f"}, kit_models.subset())
    job = jobs.Job(name="pincap rc_inverter", folder=tmp_path / "run", command=["ngspice", "-b", "pincap.sp"],
                   files={"pincap.sp": text}, inputs=[source],
                   parse=lambda folder, stdout: pincap.check(stdout, capacitance, VDD))
    found = jobs.run([job], 1)[0]
    for edge in ("rise", "fall"):
        assert found["A"][edge]["charge"] == pytest.approx(cin, rel=1e-3)
        assert found["A"][edge]["delay"] == pytest.approx(cin, rel=1e-2)
