import math
from pathlib import Path

from . import deck, jobs, kit, logic, netlist, templates
from .measure import MeasureError

TOLERANCE = 0.01                # charge through a driver resistor against the Liberty value
# The delay-equivalent capacitance is reported with no limit, because charging through a resistor weights
# the end of the swing more than charge over swing does, and the two part with the shape of C(v).
LEVEL = 0.9
TAU = 50e-12                    # driver resistance times pin capacitance
EDGE = 1e-12                    # driver step, rail to rail
SPAN = 20                       # time constants simulated after the step


def render(cell, subckt, path, corner, arcs, capacitance, loads, models):
    """Each input, in its first side state, charged through a resistor beside an ideal capacitor of its value."""
    cases = []
    for pin in capacitance:
        arc = next(arc for arc in arcs if arc.pin == pin)
        resistance = TAU / ((capacitance[pin]["rise"] + capacitance[pin]["fall"]) / 2 * 1e-12)
        for edge in ("rise", "fall"):
            cases.append({
                "pin": pin, "edge": edge, "resistance": f"{resistance:.6e}",
                "capacitance": f"{capacitance[pin][edge] * 1e-12:.6e}",
                "levels": {name: f"{level * corner.vdd:.6e}" for name, level in arc.side},
                "v0": 0.0 if edge == "rise" else corner.vdd, "v1": corner.vdd if edge == "rise" else 0.0,
                "t1": f"{deck.START + EDGE:.6e}",
                "level": corner.vdd * (LEVEL if edge == "rise" else 1 - LEVEL),
                "step": f"{TAU / 50:.6e}", "stop": f"{deck.START + EDGE + SPAN * TAU:.6e}",
            })
    return templates.render(
        "spice/pincap.sp.j2",
        cell=cell, corner=corner, models=str(Path(models).resolve()), netlist=str(Path(path).resolve()),
        inputs=list(capacitance), cases=cases, start=f"{deck.START:.6e}", short="1e-3", loads=loads,
        ports=logic.wiring(subckt))


def check(stdout, capacitance, vdd, tolerance=TOLERANCE):
    """{pin: {edge: {"charge", "delay"}}} in pF; the charge through the resistor must match within the tolerance."""
    found = {}
    for line in stdout.splitlines():
        if not line.startswith("AXPINCAP"):
            continue
        words = line.split()
        values = [netlist.number(word) for word in words[3:]]
        if len(words) != 8 or any(value is None or not math.isfinite(value) for value in values):
            raise MeasureError(f"garbled pin capacitance line: {line.strip()}")
        pin, edge = words[1], words[2]
        if pin not in capacitance or edge not in ("rise", "fall"):
            raise MeasureError(f"pin capacitance line for an unknown pin or edge: {line.strip()}")
        if edge in found.get(pin, {}):
            raise MeasureError(f"pin capacitance of {pin} {edge} is printed twice")
        charge, drive, at_pin, ideal, last = values
        final = vdd if edge == "rise" else 0.0
        if abs(last - final) > deck.SETTLE * vdd:
            raise MeasureError(f"{pin} {edge}: the pin ends at {last:.4f} V, not at {final} V")
        if at_pin <= drive or ideal <= drive:
            raise MeasureError(f"{pin} {edge}: a node crossed before its driver: {line.strip()}")
        sign = -1 if edge == "rise" else 1
        found.setdefault(pin, {})[edge] = {
            "charge": sign * charge / vdd * 1e12,
            "delay": capacitance[pin][edge] * (at_pin - drive) / (ideal - drive),
        }
    for pin in capacitance:
        for edge in ("rise", "fall"):
            if edge not in found.get(pin, {}):
                raise MeasureError(f"the pin capacitance deck printed nothing for {pin} {edge}")
            measured, second = capacitance[pin][edge], found[pin][edge]["charge"]
            if abs(second - measured) > tolerance * abs(measured):
                raise MeasureError(f"{pin} {edge} capacitance {measured * 1e3:.4g} fF, but {second * 1e3:.4g} fF "
                                   f"through a driver resistor, more than {tolerance:.0%} apart")
    return found


def job(cell, subckt, path, corner, arcs, capacitance, loads, folder, kind, models):
    return jobs.Job(name=f"pincap {kit.short_name(cell)} {corner.name} {kind}", folder=folder,
                    command=["ngspice", "-b", "pincap.sp"],
                    files={"pincap.sp": render(cell, subckt, path, corner, arcs, capacitance, loads, models)},
                    inputs=[path, models],
                    parse=lambda run_folder, stdout: check(stdout, capacitance, corner.vdd),
                    points=2 * len(capacitance))
