"""The axcorner command."""

import argparse
import json
import sys
import time
from pathlib import Path

from . import corners, extract, jobs, kit, liberty, measure, ticer

DEFAULT_CORNER = "tt_105C_1v70"
# The fastest input ramp of the kit grid (10 ps slew, 16.7 ps rail to rail) has its content below 100 GHz,
# and the slowest (1.5 ns slew) lies above 10 MHz. Every free node of the extracted cells has a time
# constant under 0.1 ps, so all are quick under this band.
DEFAULT_BAND = "1e7:1e11"
DEFAULT_MAX_DEGREE = 8


def _cells(arguments):
    names = arguments.cells.split(",") if arguments.cells else kit.CELLS
    return [kit.full_name(name.strip()) for name in names if name.strip()]


def _corner(text):
    corner = corners.parse(text)
    note = corners.extrapolation_note(corner)
    if note:
        print(f"warning: {note}", file=sys.stderr)
    return corner, note


def command_corners(arguments):
    rows = corners.list_corners()
    print(corners.table(rows))
    return 0


def command_extract(arguments):
    summary = extract.extract(_cells(arguments), arguments.build, arguments.jobs, diffusion=arguments.diffusion)
    for cell, data in summary.items():
        print(f"{kit.short_name(cell)}: {data['devices']} devices, {data['resistors']} resistors, "
              f"{data['capacitors']} capacitors, {data['nodes']} nodes")
    return 0


def command_reduce(arguments):
    band = ticer.parse_band(arguments.band)
    out = Path(arguments.build) / "reduce"
    for cell in _cells(arguments):
        source = Path(arguments.build) / "extract" / f"{cell}.spice"
        stats = ticer.reduce_file(source, out / f"{cell}.spice", band, max_degree=arguments.max_degree).stats
        print(f"{kit.short_name(cell)}: {stats['nodes_before']['all']} nodes to {stats['nodes_after']['all']}")
    return 0


def command_characterise(arguments):
    corner, _ = _corner(arguments.corner)
    measure.characterise(_cells(arguments), corner, arguments.build, arguments.netlist, arguments.jobs,
                         validate=corners.shipped(corner) is not None)
    return 0


def _withheld(arguments):
    return [kit.full_name(name.strip()) for name in (arguments.withhold or "").split(",") if name.strip()]


def _library(arguments, corner, note, validate):
    folder = Path(arguments.build) / ("validate" if validate else "") / "char" / corner.name
    withheld = _withheld(arguments)
    cells = liberty.read_char(folder, [cell for cell in _cells(arguments) if cell not in withheld])
    base = Path(arguments.build) / ("validate" if validate else "lib") / corner.name
    command = "axcorner " + " ".join(sys.argv[1:]) if sys.argv[0].endswith("axcorner") else \
        f"axcorner {'validate' if validate else 'run'} --corner {corner.name}"
    return liberty.write(cells, corner, base / liberty.file_name(corner), command, [note] if note else [])


def command_liberty(arguments):
    corner, note = _corner(arguments.corner)
    validate = corners.shipped(corner) is not None
    print(_library(arguments, corner, note, validate))
    return 0


def _stages(arguments, corner, validate):
    started = time.monotonic()
    cells = _cells(arguments)
    extract.extract(cells, arguments.build, arguments.jobs)
    band = ticer.parse_band(arguments.band)
    reduced = {}
    for cell in cells:
        source = Path(arguments.build) / "extract" / f"{cell}.spice"
        target = Path(arguments.build) / "reduce" / f"{cell}.spice"
        reduced[cell] = ticer.reduce_file(source, target, band, max_degree=arguments.max_degree).stats
    measure.characterise(cells, corner, arguments.build, "reduced", arguments.jobs, validate=validate)
    return cells, reduced, time.monotonic() - started


def _report(path, corner, note, cells, reduced, library, seconds, command, withheld=()):
    lines = [f"# axcorner run at {corner.name}", "",
             f"Command: `{command}`. Library: `{library}`. Wall time {seconds:.0f} s.", ""]
    if note:
        lines += [f"Note: {note}.", ""]
    if withheld:
        lines += [f"Left out of the library: {', '.join(kit.short_name(cell) for cell in withheld)}.", ""]
    lines += ["| cell | nodes before | nodes after |", "|---|---|---|"]
    for cell in cells:
        stats = reduced[cell]
        lines.append(f"| {kit.short_name(cell)} | {stats['nodes_before']['all']} | {stats['nodes_after']['all']} |")
    Path(path).write_text("\n".join(lines) + "\n")


def _every_stage(arguments, validate):
    corner, note = _corner(arguments.corner)
    if validate and corners.shipped(corner) is None:
        print(f"error: {corner.name} is not a shipped sky130_fd_sc_hd corner; use axcorner run", file=sys.stderr)
        return 2
    if not validate:
        corners.refuse_shipped(corner)
    cells, reduced, seconds = _stages(arguments, corner, validate)
    library = _library(arguments, corner, note, validate)
    _report(library.parent / "report.md", corner, note, cells, reduced, library, seconds,
            f"axcorner {'validate' if validate else 'run'} --corner {corner.name}", _withheld(arguments))
    print(library)
    return 0


def command_run(arguments):
    return _every_stage(arguments, validate=False)


def command_validate(arguments):
    return _every_stage(arguments, validate=True)


def command_ci(arguments):
    import tomllib

    with open(arguments.sample, "rb") as stream:
        sample = tomllib.load(stream)
    arguments.cells = ",".join(sample["cells"])
    withheld = sample.get("withheld", {})
    for name in sample["corners"]:
        arguments.corner = name
        arguments.withhold = ",".join(withheld.get(name, []))
        shipped = corners.shipped(corners.parse(name)) is not None
        status = (command_validate if shipped else command_run)(arguments)
        if status:
            return status
    return 0


def parser():
    top = argparse.ArgumentParser(prog="axcorner", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    def add(name, function, help_text, corner=False, cells=True):
        sub = commands.add_parser(name, help=help_text)
        sub.set_defaults(function=function)
        sub.add_argument("--build", default="build", help="build folder (default build)")
        sub.add_argument("--jobs", type=int, default=None, help="parallel runs (default: the number of cores)")
        if cells:
            sub.add_argument("--cells", default=None, help="comma-separated cells (default: the library's)")
        if corner:
            sub.add_argument("--corner", default=DEFAULT_CORNER, help="tt_105C_1v70 or tt:1.70:105")
        return sub

    add("corners", command_corners, "list the kit's Liberty corners", cells=False)
    extraction = add("extract", command_extract, "extract each cell with Magic, full RC")
    extraction.add_argument("--diffusion", choices=extract.DIFFUSION, default="ideal",
                            help="diffusion and its contacts as ideal conductors (default) or with the kit's "
                                 "resistance, which the device models already carry")
    reduce = add("reduce", command_reduce, "reduce the extracted netlists with TICER")
    characterise = add("characterise", command_characterise, "simulate every arc", corner=True)
    characterise.add_argument("--netlist", choices=sorted(measure.NETLISTS), default="reduced")
    library = add("liberty", command_liberty, "write the Liberty of characterised cells", corner=True)
    run = add("run", command_run, "every stage at a corner the kit does not ship", corner=True)
    validate = add("validate", command_validate, "every stage at a shipped corner, for the kit comparison",
                   corner=True)
    ci = add("ci", command_ci, "build the CI sample: every cell and corner that ci/sample.toml names", cells=False)
    ci.add_argument("sample", nargs="?", default="ci/sample.toml")
    for sub in (library, run, validate):
        sub.add_argument("--withhold", default=None, help="comma-separated cells to leave out of the library")
    for sub in (reduce, run, validate, ci):
        sub.add_argument("--band", default=DEFAULT_BAND, help=f"F_LO:F_HI in Hz (default {DEFAULT_BAND})")
        sub.add_argument("--max-degree", type=int, default=DEFAULT_MAX_DEGREE)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.function(arguments)
    except corners.ShippedCorner as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except (corners.CornerError, kit.KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except (extract.ExtractError, measure.MeasureError, liberty.LibertyError, jobs.JobError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
