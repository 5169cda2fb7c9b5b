import json
from dataclasses import dataclass, field
from pathlib import Path

from . import build, deck, header as kit_header, jobs, kit, logic, measure, models, netlist, pincap

NETLISTS = ("reduced", "full")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DECK_POINTS = 400               # transients a timing deck holds at most, four arcs of a 7 by 7 grid
CHECKS = ("logic levels", "every point measured and settled", "half-step rerun",
          "pin capacitance through a driver resistor")


@dataclass
class Cell:
    name: str
    path: Path                  # netlist the decks include
    subckt: object
    grids: dict                 # output pin to (slews, loads)
    inputs: list
    outputs: list
    sources: list               # manifest entries of the files read
    extraction: str             # digest of the extraction it comes from
    models: Path                # the model subset the decks load
    truth: dict = None
    arcs: list = field(default_factory=list)
    sweeps: list = field(default_factory=list)
    tables: dict = None         # arc index to its four tables
    own: dict = None            # (arc index, edge) to the (slews, loads) of its tables
    capacitance: dict = None    # input pin to {edge: pF}


def prepare(name, folder, kind, corner, pdk=None):
    """A cell's netlist and grids; a netlist that names a device outside the model subset fails here."""
    path = build.netlist(folder, name, kind)
    checked = build.read(path)
    subckt = netlist.subckt(checked.text, name, str(path))
    models.check(subckt, path)
    subset = models.models(folder, corner.process, pdk)
    grids = {pin: (grid.slews, grid.loads) for pin, grid in kit_header.output_grids(name).outputs.items()}
    outputs = [port for port in subckt.ports if port in grids]
    inputs = [port for port in subckt.ports if port not in grids and port not in logic.SUPPLIES]
    sources = [checked.record, build.kit_input(kit.header_liberty(pdk)), subset.record]
    return Cell(name, path, subckt, grids, inputs, outputs, sources, checked.extraction, subset.path)


def timing_job(name, folder, text, sweeps, cell, corner, header):
    """The ngspice run of one timing deck, measured into tables, pin charges and statistics."""
    return jobs.Job(name=name, folder=folder, command=["ngspice", "-b", "cell.sp"], files={"cell.sp": text},
                    inputs=[cell.path, cell.models],
                    parse=lambda run_folder, stdout: measure.measure(sweeps, stdout, header, corner.vdd),
                    points=sum(len(sweep.points) for sweep in sweeps), weight=len(cell.subckt.elements))


def deck_groups(sizes, limit=DECK_POINTS):
    """Runs of consecutive arcs, as arc indices, whose transients (sizes, an arc's each) stay within
    limit a deck."""
    groups, size = [], 0
    for index, points in enumerate(sizes):
        if not groups or size + points > limit:
            groups.append([])
            size = 0
        groups[-1].append(index)
        size += points
    return groups


def _merged(stats):
    """Run statistics of a cell's decks, added up."""
    total = {"transients": 0, "stop_s": 0.0, "settle_s": 0.0, "retries": 0, "half_step": []}
    for part in stats:
        for key in total:
            total[key] += part[key]
    return total


def _capacitance(cell, charges):
    found = {}
    for (pin, edge), value in charges.items():
        found.setdefault(pin, {})[edge] = value
    for pin in cell.inputs:
        if set(found.get(pin, {})) != {"rise", "fall"}:
            raise measure.MeasureError(f"{cell.name}: no pin capacitance for {pin}")
    return {pin: found[pin] for pin in cell.inputs}


def arc_grids(cell, grids):
    """(arc index, edge) to (slews, loads): the kit's grid of the arc's output, or the arc's own.

    grids maps an arc's title to {edge: (slews, loads)}; None means the kit's grids. A refined grid
    must keep the kit's end points, so that the output limits stay the kit's.
    """
    found = {}
    for index, arc in enumerate(cell.arcs):
        kit_grid = cell.grids[arc.output]
        for edge in ("rise", "fall"):
            if grids is None:
                found[(index, edge)] = kit_grid
                continue
            if arc.title not in grids or edge not in grids[arc.title]:
                raise measure.MeasureError(f"{cell.name}: the grids give no {edge} grid for {arc.title}; "
                                           "refine this corner with axcorner refine or use the kit's grids")
            slews, loads = (list(axis) for axis in grids[arc.title][edge])
            for axis, kit_axis, what in ((slews, kit_grid[0], "slew"), (loads, kit_grid[1], "load")):
                if (len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:]))
                        or not set(kit_axis) <= set(axis) or (axis[0], axis[-1]) != (kit_axis[0], kit_axis[-1])):
                    raise measure.MeasureError(f"{cell.name} {arc.title}, output {edge}: the {what} grid {axis} "
                                               f"does not hold the kit's {kit_axis} in increasing order")
            found[(index, edge)] = (slews, loads)
    return found


def _record(cell, corner, kind, stats, second):
    return {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": kind, "inputs": cell.inputs,
        "capacitance": cell.capacitance,
        "capacitance_second": second,
        "outputs": {name: {"function": logic.function(cell.inputs, cell.truth[name]),
                           "index_1": cell.grids[name][0], "index_2": cell.grids[name][1]} for name in cell.outputs},
        "arcs": [{"output": arc.output, "pin": arc.pin, "when": arc.when, "sense": arc.sense,
                  "index": {edge: {"index_1": cell.own[(index, edge)][0], "index_2": cell.own[(index, edge)][1]}
                            for edge in ("rise", "fall")},
                  "tables": {name: value for name, value in cell.tables[index].items() if name in TABLES},
                  "steps": {edge: {"tmax": cell.tables[index][f"tmax_{edge}"], "stop": cell.tables[index][f"stop_{edge}"]}
                            for edge in ("rise", "fall")}} for index, arc in enumerate(cell.arcs)],
        "stats": stats,
    }


def characterise(names, corner, folder, kind="reduced", count=None, pdk=None, validate=False, grids=None,
                 target=None):
    """Writes build/char/CORNER/CELL.json (or build/validate/char/...) for every cell that passes.

    grids maps a cell to its arcs' grids (see arc_grids), and must name every cell; None gives every
    cell the kit's grids. target replaces the folder, as the refinement's rounds do. A cell that fails leaves the
    others to be written, and the failures are raised together at the end.
    """
    header = kit_header.read_header()
    target = target or build.char_dir(folder, corner, validate)
    target.mkdir(parents=True, exist_ok=True)
    cells = [prepare(name, folder, kind, corner, pdk) for name in names]
    failed = {}

    def keep(results, errors):
        """The cells whose job passed, with their results; a cell whose job failed is dropped."""
        kept = []
        for index, (cell, result) in enumerate(zip(list(cells), results)):
            if index in errors:
                failed[cell.name] = errors[index]
            else:
                kept.append((cell, result))
        return kept

    # truth tables and arcs
    found = keep(*jobs.run_each([logic.logic_job(cell.name, cell.subckt, cell.path, corner,
                                                 target / "run" / f"{cell.name}.logic", cell.models,
                                                 inputs=cell.inputs, outputs=cell.outputs) for cell in cells], count))
    cells = []
    for cell, result in found:
        try:
            cell.truth = logic.table(result, cell.inputs, cell.outputs)
            cell.arcs = logic.arcs(cell.inputs, cell.outputs, cell.truth)
            if grids is not None and cell.name not in grids:
                raise measure.MeasureError(f"{cell.name}: the grids name no such cell at {corner.name}; refine it "
                                           "with axcorner refine or use the kit's grids")
            cell.own = arc_grids(cell, None if grids is None else grids[cell.name])
        except (logic.LogicError, measure.MeasureError) as error:
            failed[cell.name] = f"{cell.name}: {error}"
            continue
        cells.append(cell)

    # timing decks, a large cell's split so that they run side by side
    runs, owners = [], []
    for cell in cells:
        first = {}
        for index, arc in enumerate(cell.arcs):
            first.setdefault(arc.pin, index)
        sizes = [sum(len(cell.own[(index, edge)][0]) * len(cell.own[(index, edge)][1]) for edge in ("rise", "fall"))
                 for index in range(len(cell.arcs))]
        for part, group in enumerate(deck_groups(sizes), 1):
            arcs = [cell.arcs[index] for index in group]
            own = {(local, edge): (*cell.own[(index, edge)], None)
                   for local, index in enumerate(group) for edge in ("rise", "fall")}
            text, sweeps = deck.render(cell.name, cell.subckt, cell.path, kind, corner, arcs,
                                       {name: cell.grids[name] for name in cell.outputs}, header,
                                       {local for local, index in enumerate(group) if index in first.values()}, cell.models,
                                       own=own)
            cell.sweeps += sweeps
            runs.append(timing_job(f"char {kit.short_name(cell.name)} {corner.name} {kind} {part}",
                                   target / "run" / f"{cell.name}.{part}", text, sweeps, cell, corner, header))
            owners.append((cell, group))
    results, errors = jobs.run_each(runs, count)
    for index, (cell, _) in enumerate(owners):
        if index in errors:
            failed.setdefault(cell.name, errors[index])

    kept, statistics = [], {}
    for cell in cells:
        if cell.name in failed:
            continue
        tables, charges, stats = {}, {}, []
        for (owner, group), result in zip(owners, results):
            if owner is cell:
                tables.update({group[local]: value for local, value in result[0].items()})
                charges.update(result[1])
                stats.append(result[2])
        try:
            cell.capacitance = _capacitance(cell, charges)
        except measure.MeasureError as error:
            failed[cell.name] = str(error)
            continue
        cell.tables = tables
        statistics[cell.name] = _merged(stats)
        kept.append(cell)
    cells = kept

    # pin capacitance through a driver resistor
    found = keep(*jobs.run_each([pincap.job(cell.name, cell.subckt, cell.path, corner, cell.arcs, cell.capacitance,
                                            {name: f"{cell.grids[name][1][0]}p" for name in cell.outputs},
                                            target / "run" / f"{cell.name}.pincap", kind, cell.models) for cell in cells],
                                count))

    written = {}
    for cell, second in found:
        data = _record(cell, corner, kind, statistics[cell.name], second)
        build.publish("characterisation", {target / f"{cell.name}.json": json.dumps(data, indent=1) + "\n"},
                      inputs=cell.sources, checks=list(CHECKS), extraction=cell.extraction,
                      parameters={"corner": corner.name, "netlist": kind})
        written[cell.name] = data
    if failed:
        raise measure.MeasureError(f"{len(failed)} of {len(names)} cells failed at {corner.name} and were not "
                                   f"written: " + "; ".join(failed[name] for name in names if name in failed))
    return written
