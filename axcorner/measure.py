"""Delay, transition and pin capacitance from the deck's printed crossings, and the characterisation stage."""

import json
import math
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import build as build_paths, deck, header as kit_header, jobs, kit, logic, netlist

FIELDS = ("tin", "tout", "tlow", "thigh", "tsettle", "vfirst", "vlast", "stop", "charge", "retried")
HALF_FIELDS = ("tin", "tout", "tlow", "thigh")
HALF_STEP_PCT = 0.5             # half-step rerun against the point, or
HALF_STEP_PS = 0.2              # this many picoseconds, whichever is larger
NETLISTS = ("reduced", "full")
CHECKS = ("logic levels", "every point measured and settled", "half-step rerun",
          "pin capacitance through a driver resistor")
PINCAP_TOLERANCE = 0.01         # charge through a driver resistor against the Liberty value
# The delay-equivalent capacitance is reported with no limit: charging through a resistor weights the end
# of the swing more than charge over swing does, so the two part with the shape of C(v), which moves with
# Vt over the supply (1.34 times apart on clkinv_8 at 1.40 V and -40 C).
PINCAP_LEVEL = 0.9
PINCAP_TAU = 50e-12             # driver resistance times pin capacitance
PINCAP_EDGE = 1e-12             # driver step, rail to rail
PINCAP_SPAN = 20                # time constants simulated after the step


class MeasureError(Exception):
    def __init__(self, message, point=None):
        super().__init__(message)
        self.point = point      # deck point id of a bad line, where it can be read


def _numbers(line, names):
    words = line.split()
    point = int(words[1]) if len(words) > 1 and words[1].isdigit() else None
    if point is None or len(words) != 2 + len(names):
        raise MeasureError(f"garbled or incomplete line (a measurement failed): {line.strip()}", point)
    values = [netlist.number(word) for word in words[2:]]
    if any(value is None or not math.isfinite(value) for value in values):
        raise MeasureError(f"garbled line: {line.strip()}", point)
    return point, dict(zip(names, values))


def lines(stdout):
    """{id: fields} of the AXPOINT lines and of the AXHALF lines."""
    points, halves = {}, {}
    for line in stdout.splitlines():
        for head, names, found in (("AXPOINT", FIELDS, points), ("AXHALF", HALF_FIELDS, halves)):
            if line.startswith(head):
                index, values = _numbers(line, names)
                if index in found:
                    raise MeasureError(f"{head} {index} is printed twice", index)
                found[index] = values
    return points, halves


def timing(values, edge, derate):
    """Delay and transition in seconds; a transition whose crossings come in the wrong order fails."""
    delay = values["tout"] - values["tin"]
    if edge == "rise":
        transition = (values["thigh"] - values["tlow"]) / derate
    else:
        transition = (values["tlow"] - values["thigh"]) / derate
    if transition <= 0:
        raise MeasureError(f"the output's {edge} crossings are out of order")
    return delay, transition


def check_settled(values, edge, vdd):
    final = vdd if edge == "rise" else 0.0
    start = vdd - final
    if abs(values["vlast"] - final) > deck.SETTLE * vdd:
        raise MeasureError(f"output ends at {values['vlast']:.4f} V, not within {deck.SETTLE:.0%} of {final} V")
    if abs(values["vfirst"] - start) > deck.SETTLE * vdd:
        raise MeasureError(f"output starts at {values['vfirst']:.4f} V, not at the other rail {start} V")


def half_step_error(point, full, half, edge, derate):
    """The larger excess of delay or transition over the half-step bound, in ps; zero or less passes."""
    worst = -math.inf
    for first, second in zip(timing(full, edge, derate), timing(half, edge, derate)):
        bound = max(HALF_STEP_PCT / 100 * abs(second), HALF_STEP_PS * 1e-12)
        worst = max(worst, (abs(first - second) - bound) * 1e12)
    return worst


def measure(sweeps, stdout, header, vdd):
    """Tables, pin charges and run statistics of one deck's output; any failed point fails the deck."""
    try:
        points, halves = lines(stdout)
    except MeasureError as error:
        named = [(sweep, point) for sweep in sweeps for point in sweep.points if point.id == error.point]
        if not named:
            raise
        sweep, point = named[0]
        raise MeasureError(f"{sweep.title}, slew {point.slew} ns, load {point.load} pF: {error}") from None
    derate = header.slew_derate_from_library
    arcs = {}
    charges = {}
    stats = {"transients": 0, "stop_s": 0.0, "settle_s": 0.0, "retries": 0, "half_step": []}
    for sweep in sweeps:
        rows = 1 + max(point.row for point in sweep.points)
        columns = 1 + max(point.column for point in sweep.points)
        delays = [[None] * columns for _ in range(rows)]
        transitions = [[None] * columns for _ in range(rows)]
        for point in sweep.points:
            if point.id not in points:
                raise MeasureError(f"{sweep.title}: point {point.id} missing from the output")
            values = points[point.id]
            try:
                check_settled(values, sweep.edge, vdd)
                delay, transition = timing(values, sweep.edge, derate)
            except MeasureError as error:
                raise MeasureError(f"{sweep.title}, slew {point.slew} ns, load {point.load} pF: {error}") from None
            delays[point.row][point.column] = delay * 1e9
            transitions[point.row][point.column] = transition * 1e9
            retried = int(values["retried"])
            stats["transients"] += 1 + retried
            stats["retries"] += retried
            # each retry ran to half the next one's stop before
            stats["stop_s"] += values["stop"] * (2 - 0.5 ** retried)
            stats["settle_s"] += values["tsettle"]
            if point.charge:
                sign = -1 if sweep.in_edge == "rise" else 1
                capacitance = sign * values["charge"] / vdd
                if capacitance <= 0:
                    raise MeasureError(f"{sweep.title}: pin {sweep.pin} drew charge of the wrong sign")
                charges[(sweep.pin, sweep.in_edge)] = capacitance * 1e12
            if point.half:
                if point.id not in halves:
                    raise MeasureError(f"{sweep.title}: half-step rerun of point {point.id} missing")
                excess = half_step_error(point, values, halves[point.id], sweep.edge, derate)
                stats["transients"] += 1
                stats["half_step"].append({"arc": sweep.title, "slew": point.slew, "load": point.load,
                                           "excess_ps": round(excess, 4)})
                if excess > 0:
                    raise MeasureError(f"{sweep.title}, slew {point.slew} ns, load {point.load} pF: the half-step "
                                       f"rerun differs by {excess:.3f} ps more than {HALF_STEP_PCT} % or "
                                       f"{HALF_STEP_PS} ps")
        tables = arcs.setdefault(sweep.arc, {})
        tables[f"cell_{sweep.edge}"] = delays
        tables[f"{sweep.edge}_transition"] = transitions
    return arcs, charges, stats


# PIN CAPACITANCE, SECOND SIMULATION

def pincap_deck(cell, subckt, path, corner, arcs, capacitance, loads, pdk=None):
    """Each input, in its first side state, charged through a resistor beside an ideal capacitor of its value."""
    cases = []
    for pin in capacitance:
        arc = next(arc for arc in arcs if arc.pin == pin)
        resistance = PINCAP_TAU / ((capacitance[pin]["rise"] + capacitance[pin]["fall"]) / 2 * 1e-12)
        for edge in ("rise", "fall"):
            cases.append({
                "pin": pin, "edge": edge, "resistance": f"{resistance:.6e}",
                "capacitance": f"{capacitance[pin][edge] * 1e-12:.6e}",
                "levels": {name: f"{level * corner.vdd:.6e}" for name, level in arc.side},
                "v0": 0.0 if edge == "rise" else corner.vdd, "v1": corner.vdd if edge == "rise" else 0.0,
                "t1": f"{deck.START + PINCAP_EDGE:.6e}",
                "level": corner.vdd * (PINCAP_LEVEL if edge == "rise" else 1 - PINCAP_LEVEL),
                "step": f"{PINCAP_TAU / 50:.6e}", "stop": f"{deck.START + PINCAP_EDGE + PINCAP_SPAN * PINCAP_TAU:.6e}",
            })
    environment = Environment(loader=FileSystemLoader(deck.TEMPLATES), undefined=StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("pincap.sp.j2").render(
        cell=cell, corner=corner, models=str(kit.models(pdk)), netlist=str(Path(path).resolve()),
        inputs=list(capacitance), cases=cases, start=f"{deck.START:.6e}", short="1e-3", loads=loads,
        ports=logic.wiring(subckt))


def pincap_check(stdout, capacitance, vdd, tolerance=PINCAP_TOLERANCE):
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


# STAGE

def characterise(cells, corner, build, kind="reduced", count=None, pdk=None, validate=False):
    """Writes build/char/CORNER/CELL.json (or build/validate/char/...) for every cell."""
    header = kit_header.read_header()
    out = build_paths.char_dir(build, corner, validate)
    out.mkdir(parents=True, exist_ok=True)
    prepared = {}
    logic_jobs = []
    for cell in cells:
        path = build_paths.netlist(build, cell, kind)
        checked = build_paths.read(path)
        subckt = netlist.subckt(checked.text, cell, str(path))
        grids = {pin: (grid.slews, grid.loads) for pin, grid in kit_header.output_grids(cell).outputs.items()}
        outputs = [name for name in subckt.ports if name in grids]
        inputs = [name for name in subckt.ports if name not in grids and name not in logic.SUPPLIES]
        sources = [checked.record, build_paths.kit_input(kit.header_liberty(pdk)),
                   build_paths.kit_input(kit.models(pdk).parent)]
        prepared[cell] = (path, subckt, grids, inputs, outputs, sources, checked.extraction)
        logic_jobs.append(logic.logic_job(cell, subckt, path, corner, out / "run" / f"{cell}.logic", pdk,
                                          inputs=inputs, outputs=outputs))
    truths = jobs.run(logic_jobs, count)

    decks = []
    for cell, result in zip(cells, truths):
        path, subckt, grids, inputs, outputs, sources, extraction = prepared[cell]
        truth = logic.table(result, inputs, outputs)
        arcs = logic.arcs(inputs, outputs, truth)
        first = {}
        for index, arc in enumerate(arcs):
            first.setdefault(arc.pin, index)
        text, sweeps = deck.render(cell, subckt, path, kind, corner, arcs,
                                   {name: grids[name] for name in outputs}, header, set(first.values()), pdk)
        prepared[cell] += (truth, arcs, sweeps)

        def parse(run_folder, stdout, sweeps=sweeps):
            tables, charges, stats = measure(sweeps, stdout, header, corner.vdd)
            return {"tables": {str(key): value for key, value in tables.items()},
                    "charges": [[pin, edge, value] for (pin, edge), value in charges.items()], "stats": stats}

        points = sum(len(sweep.points) for sweep in sweeps)
        decks.append(jobs.Job(name=f"char {kit.short_name(cell)} {corner.name} {kind}", folder=out / "run" / cell,
                              command=["ngspice", "-b", "cell.sp"], files={"cell.sp": text},
                              inputs=[path, kit.models(pdk).parent], parse=parse, points=points))
    results = jobs.run(decks, count)

    checks = []
    capacitances = {}
    for cell, result in zip(cells, results):
        path, subckt, grids, inputs, outputs, sources, extraction, truth, arcs, sweeps = prepared[cell]
        capacitance = {}
        for pin, edge, value in result["charges"]:
            capacitance.setdefault(pin, {})[edge] = value
        for pin in inputs:
            if set(capacitance.get(pin, {})) != {"rise", "fall"}:
                raise MeasureError(f"{cell}: no pin capacitance for {pin}")
        capacitances[cell] = capacitance
        loads = {name: f"{grids[name][1][0]}p" for name in outputs}
        ordered = {pin: capacitance[pin] for pin in inputs}
        text = pincap_deck(cell, subckt, path, corner, arcs, ordered, loads, pdk)

        def parse(run_folder, stdout, measured=ordered):
            return pincap_check(stdout, measured, corner.vdd)

        checks.append(jobs.Job(name=f"pincap {kit.short_name(cell)} {corner.name} {kind}",
                               folder=out / "run" / f"{cell}.pincap", command=["ngspice", "-b", "pincap.sp"],
                               files={"pincap.sp": text}, inputs=[path, kit.models(pdk).parent], parse=parse,
                               points=2 * len(inputs)))
    equivalents = jobs.run(checks, count)

    written = {}
    for cell, result, equivalent in zip(cells, results, equivalents):
        path, subckt, grids, inputs, outputs, sources, extraction, truth, arcs, sweeps = prepared[cell]
        capacitance = capacitances[cell]
        data = {
            "cell": cell, "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                                     "temp": corner.temp},
            "netlist": kind, "inputs": inputs,
            "capacitance": {pin: capacitance[pin] for pin in inputs},
            "capacitance_second": equivalent,
            "outputs": {name: {"function": logic.function(inputs, truth[name]),
                               "index_1": grids[name][0], "index_2": grids[name][1]} for name in outputs},
            "arcs": [{"output": arc.output, "pin": arc.pin, "when": arc.when, "sense": arc.sense,
                      "tables": result["tables"][str(index)]} for index, arc in enumerate(arcs)],
            "stats": result["stats"],
        }
        build_paths.publish("characterisation", {out / f"{cell}.json": json.dumps(data, indent=1) + "\n"},
                            inputs=sources, checks=list(CHECKS), extraction=extraction,
                            parameters={"corner": corner.name, "netlist": kind})
        written[cell] = data
    return written
