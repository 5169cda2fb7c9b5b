import json
from dataclasses import dataclass, field
from pathlib import Path

from . import build, deck, header as kit_header, jobs, kit, logic, measure, netlist, pincap

NETLISTS = ("reduced", "full")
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
    truth: dict = None
    arcs: list = field(default_factory=list)
    sweeps: list = field(default_factory=list)
    tables: dict = None         # arc index to its four tables
    capacitance: dict = None    # input pin to {edge: pF}


def prepare(name, folder, kind, pdk):
    path = build.netlist(folder, name, kind)
    checked = build.read(path)
    subckt = netlist.subckt(checked.text, name, str(path))
    grids = {pin: (grid.slews, grid.loads) for pin, grid in kit_header.output_grids(name).outputs.items()}
    outputs = [port for port in subckt.ports if port in grids]
    inputs = [port for port in subckt.ports if port not in grids and port not in logic.SUPPLIES]
    sources = [checked.record, build.kit_input(kit.header_liberty(pdk)), build.kit_input(kit.models(pdk).parent)]
    return Cell(name, path, subckt, grids, inputs, outputs, sources, checked.extraction)


def _capacitance(cell, charges):
    found = {}
    for (pin, edge), value in charges.items():
        found.setdefault(pin, {})[edge] = value
    for pin in cell.inputs:
        if set(found.get(pin, {})) != {"rise", "fall"}:
            raise measure.MeasureError(f"{cell.name}: no pin capacitance for {pin}")
    return {pin: found[pin] for pin in cell.inputs}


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
                  "tables": cell.tables[index]} for index, arc in enumerate(cell.arcs)],
        "stats": stats,
    }


def characterise(names, corner, folder, kind="reduced", count=None, pdk=None, validate=False):
    """Writes build/char/CORNER/CELL.json (or build/validate/char/...) for every cell."""
    header = kit_header.read_header()
    target = build.char_dir(folder, corner, validate)
    target.mkdir(parents=True, exist_ok=True)
    cells = [prepare(name, folder, kind, pdk) for name in names]

    # truth tables and arcs
    truths = jobs.run([logic.logic_job(cell.name, cell.subckt, cell.path, corner,
                                       target / "run" / f"{cell.name}.logic", pdk,
                                       inputs=cell.inputs, outputs=cell.outputs) for cell in cells], count)
    for cell, result in zip(cells, truths):
        cell.truth = logic.table(result, cell.inputs, cell.outputs)
        cell.arcs = logic.arcs(cell.inputs, cell.outputs, cell.truth)

    # timing decks
    runs = []
    for cell in cells:
        first = {}
        for index, arc in enumerate(cell.arcs):
            first.setdefault(arc.pin, index)
        text, cell.sweeps = deck.render(cell.name, cell.subckt, cell.path, kind, corner, cell.arcs,
                                        {name: cell.grids[name] for name in cell.outputs}, header,
                                        set(first.values()), pdk)
        runs.append(jobs.Job(
            name=f"char {kit.short_name(cell.name)} {corner.name} {kind}", folder=target / "run" / cell.name,
            command=["ngspice", "-b", "cell.sp"], files={"cell.sp": text}, inputs=[cell.path, kit.models(pdk).parent],
            parse=lambda run_folder, stdout, sweeps=cell.sweeps: measure.measure(sweeps, stdout, header, corner.vdd),
            points=sum(len(sweep.points) for sweep in cell.sweeps)))
    results = jobs.run(runs, count)
    statistics = []
    for cell, (tables, charges, stats) in zip(cells, results):
        cell.tables = tables
        cell.capacitance = _capacitance(cell, charges)
        statistics.append(stats)

    # pin capacitance through a driver resistor
    seconds = jobs.run([pincap.job(cell.name, cell.subckt, cell.path, corner, cell.arcs, cell.capacitance,
                                   {name: f"{cell.grids[name][1][0]}p" for name in cell.outputs},
                                   target / "run" / f"{cell.name}.pincap", kind, pdk) for cell in cells], count)

    written = {}
    for cell, stats, second in zip(cells, statistics, seconds):
        data = _record(cell, corner, kind, stats, second)
        build.publish("characterisation", {target / f"{cell.name}.json": json.dumps(data, indent=1) + "\n"},
                      inputs=cell.sources, checks=list(CHECKS), extraction=cell.extraction,
                      parameters={"corner": corner.name, "netlist": kind})
        written[cell.name] = data
    return written
