"""Step rules of the timing decks against converged values, into reports/step-study.md."""
import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from axcorner import (characterise, corners, deck, grid, jobs, kit, liberty_reader, logic, measure,  # noqa: E402
                      netlist, refine, unseen)
from axcorner import header as kit_header  # noqa: E402

CELLS = ("sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__mux2i_4", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xnor3_1")
CORNERS = ("tt_025C_1v80", "tt_105C_1v70")
GRIDS = ROOT / "grids" / "sky130_fd_sc_hd.json"
LIBRARY = ROOT / "lib" / "axcorner_sky130_fd_sc_hd__{corner}.lib"
RULES = ("present", "solver", "adopted", "looser")
LOOSER_RELTOL = 3e-4
DECK_POINTS = 150
CONVERGED_PS = 0.01             # a further halving moves delay and transition by less than this
HALVINGS = 3                    # of the present step at most, for the converged value
# cells whose converged values are taken only at the grid's corners, its middle and its largest-slew row
FEWER = ("sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__mux2i_4", "sky130_fd_sc_hd__xnor3_1")
TARGET_PCT = 0.5                # the time-step target, of the converged value
TARGET_PS = 0.2
# Points of unseen decks studied alone, each stepped from its table's transition as an unseen deck is:
# cell, corner, arc, edge and the slew and load of the CI draw, by place. A step of a twentieth of the
# output's transition failed the half-step check of this one in the CI run of commit 516d854.
CASES = (("sky130_fd_sc_hd__xnor3_1", "tt_025C_1v80", "A to X when !B&!C", "rise", (0, 1)),)
PRESENT_STEPS = 20              # the present rule: this share of the shorter of ramp and transition,
PRESENT_SLOW_RAMP = 4           # halved again under a ramp this many times the transition
FINE = ("tin", "tout", "tlow", "thigh", "tsettle", "stop")
STUDY = ROOT / "build" / "step"


# DECK EDITS

POINT_ALTER = re.compile(r"^alter @v_\w+\[pwl\] = \[ 0( \S+){5} \]$")


def _point_chunks(lines):
    """Line ranges of the points, in deck order, from a point's input alter to its destroy."""
    starts = [index for index, line in enumerate(lines) if POINT_ALTER.match(line)]
    ends = [index for index, line in enumerate(lines) if line == "destroy all"]
    if len(starts) != len(ends) or any(end < start for start, end in zip(starts, ends)):
        raise SystemExit("the deck's points could not be split")
    return list(zip(starts, ends))


def _transition(point):
    """The transition that the rendered step follows: the neighbour's, as a deck variable, or the
    expected one of an own grid, as a number; None for a sweep's first point, which follows its ramp."""
    found = re.fullmatch(rf"(\S+) / {deck.STEPS_PER_EDGE}", point.step)
    if found:
        return found.group(1)
    if point.step != f"{deck._number(point.ramp)} / {deck.FIRST_STEPS}":
        raise SystemExit(f"point {point.id}: no rule reads the step {point.step}")
    return None


def _neighbour(point):
    found = re.fullmatch(r"\$slew_(\d+)", _transition(point) or "")
    return int(found.group(1)) if found else None


def _present_step(point, transition):
    ramp = deck._number(point.ramp)
    if transition is None:
        return [f"let tmax = {ramp} / {PRESENT_STEPS}"]
    smaller = f"(({ramp}) + ({transition}) - abs(({ramp}) - ({transition}))) / 2"
    return [f"let tmax = ({smaller}) / {PRESENT_STEPS}", f"if {ramp} > {PRESENT_SLOW_RAMP} * {transition}",
            "let tmax = tmax / 2", "end"]


def _options(rule):
    """The deck's options line under a rule; the halving runs take the solver's."""
    if rule == "present":
        return None
    if rule == "solver":
        return ".options klu"
    options = dict(deck.OPTIONS, reltol=LOOSER_RELTOL) if rule == "looser" else deck.OPTIONS
    return ".options klu " + " ".join(f"{name}={value:g}" for name, value in options.items())


def _crossing(line):
    """A deck's crossing measure again, at the full precision of the time vector, since meas keeps 6
    digits (0.01 ps above 1 ns). Like meas it interpolates linearly between time points."""
    found = MEASURE.match(line)
    if not found:
        raise SystemExit(f"unknown measure: {line}")
    name, node, level, direction, which = found.groups()
    inside = "(ax_a lt 0) * (ax_b ge 0)" if direction == "rise" else "(ax_a gt 0) * (ax_b le 0)"
    pick = "vecmax(ax_k * ax_i)" if which == "last" else "vecmin(ax_k * ax_i + (1 - ax_k) * (ax_m + 1))"
    return [f"let ax_y = v({node}) - {level}", "let ax_m = length(ax_y) - 2", "let ax_a = ax_y[0,ax_m]",
            "let ax_b = ax_y[1,ax_m+1]", f"let ax_k = {inside}", "let ax_i = vector(ax_m + 1)", f"let ax_j = {pick}",
            f"let fine_{name} = time[ax_j] - ax_y[ax_j] * (time[ax_j + 1] - time[ax_j]) "
            "/ (ax_y[ax_j + 1] - ax_y[ax_j])"]


MEASURE = re.compile(r"^meas tran (\w+) when v\((\w+)\)=(\S+) (rise|fall)=(last|1)$")


def _fine(label, point, measures, stop=True):
    lines = [line for measure_line in measures for line in _crossing(measure_line)]
    names = [f"fine_{MEASURE.match(line).group(1)}" for line in measures] + (["stop"] if stop else [])
    return lines + [f'echo "{label} {point.id}"', "print " + " ".join(names), f'echo "AXCOST {point.id}"',
                    "rusage trantime tranpoints"]


def edit(text, sweeps, rule, steps=None):
    """The rendered deck under a rule, with every crossing printed again at full precision. The adopted
    rule is the deck as rendered. steps gives each point id a fixed (step, stop) instead, for the halving
    runs, whose half-step reruns are left out."""
    lines = text.splitlines()
    chunks = _point_chunks(lines)
    points = [point for sweep in sweeps for point in sweep.points]
    if len(points) != len(chunks):
        raise SystemExit(f"{len(chunks)} point blocks for {len(points)} points")
    present = rule in ("present", "solver") or steps is not None
    out, previous_end = [], -1
    for point, (start, end) in zip(points, chunks):
        out += lines[previous_end + 1:start]
        previous_end = end
        chunk = lines[start:end + 1]
        step_at = next(index for index, line in enumerate(chunk) if line.startswith("let tmax = "))
        retried_at = chunk.index("let retried = 0")
        echo_at = next(index for index, line in enumerate(chunk) if line.startswith('echo "AXPOINT'))
        slew_at = chunk.index(f'set slew_{point.id} = "$&slew"')
        measures = [line for line in chunk[retried_at:echo_at] if line.startswith("meas tran ")]
        body = chunk[:step_at]
        if steps is not None:
            step, stop = steps[point.id]
            body = [line for line in body if not line.startswith("let stop = ")]
            body += [f"let stop = {stop:.9e}", f"let tmax = {step:.9e}"]
        elif present:
            body += _present_step(point, _transition(point))
        else:
            body += chunk[step_at:step_at + 1]
        charge_at = chunk.index("let charge = 0")
        body += chunk[step_at + 1:charge_at]
        body += chunk[charge_at:echo_at + 1] + _fine("AXFINE", point, measures)
        body += chunk[echo_at + 1:slew_at + 1]
        rest = chunk[slew_at + 1:]
        if point.half:
            if rest[:2] != ["let tmax = tmax / 2", f"option trtol={deck.HALF_TRTOL}"]:
                raise SystemExit(f"point {point.id}: no half-step rerun where one was rendered")
            half_end = next(index for index, line in enumerate(rest) if line.startswith('echo "AXHALF'))
            if steps is None:
                rerun = rest[2:half_end + 1]
                body += rest[:1 if present else 2] + rerun
                body += _fine("AXFINEHALF", point, [line for line in rerun if line.startswith("meas tran ")], False)
            rest = rest[half_end + 1:]
        out += body + rest
    out += lines[chunks[-1][1] + 1:]
    if present:
        out = [line for line in out if not line.startswith("option trtol=")]
    options = _options("solver" if steps is not None else rule)
    found = [index for index, line in enumerate(out) if line.startswith(".options klu")]
    control = out.index(".control")
    if len(found) != 1 or not out[control + 1].startswith("save "):
        raise SystemExit("the deck's options or save lines are not as rendered")
    if options is None:
        del out[control + 1]
        del out[found[0]]
    else:
        out[found[0]] = options
    out.insert(out.index(".control") + 1, "set numdgt=12")
    return "\n".join(out) + "\n"


# RUNS

@dataclass
class Result:
    fine: dict                  # FINE names to seconds, 12 digits
    half: dict = None
    seconds: float = 0.0        # transient time of the point, retries included
    steps: int = 0              # time points
    half_seconds: float = 0.0
    failure: str = None


def _printed(stdout):
    """{point id: AXPOINT fields} and {point id: AXHALF fields}; a line with a failed measurement is None."""
    found = {"AXPOINT": {}, "AXHALF": {}}
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] not in (["AXPOINT"], ["AXHALF"]):
            continue
        names = measure.FIELDS if words[0] == "AXPOINT" else measure.HALF_FIELDS
        values = [netlist.number(word) for word in words[2:]]
        complete = len(values) == len(names) and all(value is not None for value in values)
        found[words[0]][int(words[1])] = dict(zip(names, values)) if complete else None
    return found["AXPOINT"], found["AXHALF"]


def parse(sweeps, stdout, header, vdd):
    """{point id: Result} of one study deck. A point whose measurement failed, which did not settle or
    which the deck never reached keeps its failure; garbled study lines stop the study."""
    points, halves = _printed(stdout)
    found, marker, total = {}, None, (0.0, 0)
    lines = stdout.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] in (["AXFINE"], ["AXFINEHALF"]):
            identity = int(words[1])
            names = FINE if words[0] == "AXFINE" else FINE[:4]
            values = {}
            for following in lines[number + 1:number + 1 + len(names)]:
                # print names a vector by its plot, such as tran3.tin or const.stop
                name, _, value = following.partition(" = ")
                values[name.strip().rpartition(".")[2].removeprefix("fine_")] = float(value)
            if sorted(values) != sorted(names):
                raise SystemExit(f"point {identity}: garbled fine values after {line}")
            result = found.setdefault(identity, Result({}))
            if words[0] == "AXFINE":
                result.fine = values
            else:
                result.half = values
            marker = words[0]
        elif words[:1] == ["AXCOST"]:
            identity = int(words[1])
            seconds = steps = None
            for following in lines[number + 1:number + 5]:
                if following.startswith("Transient analysis time"):
                    seconds = float(following.split("=")[1])
                elif following.startswith("Transient timepoints"):
                    steps = int(following.split("=")[1])
            if seconds is None or steps is None:
                raise SystemExit(f"point {identity}: no transient statistics after {line}")
            spent = (seconds - total[0], steps - total[1])
            total = (seconds, steps)
            if marker == "AXFINE":
                found[identity].seconds, found[identity].steps = spent
            else:
                found[identity].half_seconds = spent[0]
    for sweep in sweeps:
        for point in sweep.points:
            result = found.setdefault(point.id, Result({}))
            if point.id not in points:
                result.failure = "the deck ended before it"
                continue
            if points[point.id] is None:
                result.failure = "a measurement failed"
                continue
            try:
                measure.check_settled(points[point.id], sweep.edge, vdd)
            except measure.MeasureError as error:
                result.failure = str(error)
                continue
            pairs = [(result.fine, points[point.id])]
            if result.half is not None:
                pairs.append((result.half, halves[point.id]))
            for fine, coarse in pairs:
                for name in fine:
                    if abs(fine[name] - coarse[name]) > 1e-5 * abs(coarse[name]):
                        raise SystemExit(f"{sweep.title}: point {point.id}'s {name} is {fine[name]:.9e} against meas "
                                         f"{coarse[name]:.6e}")
            if point.half and result.half is None and "AXHALF" in stdout:
                raise SystemExit(f"{sweep.title}: half-step rerun of point {point.id} missing")
    return found


def timing(values, edge):
    delay, transition = measure.timing(values, edge, 1.0)
    return delay * 1e12, transition * 1e12


@dataclass
class Cell:
    name: str
    corner: object
    cell: object
    grids: dict


def cells(folder, header, count):
    """The cells at each corner with their arcs and committed grids."""
    found = []
    for corner_name in CORNERS:
        corner = corners.parse(corner_name)
        grids = refine.read(GRIDS, corner, list(CELLS))
        prepared = [characterise.prepare(name, folder, "reduced", corner) for name in CELLS]
        truths = jobs.run([logic.logic_job(cell.name, cell.subckt, cell.path, corner,
                                           STUDY / corner.name / f"{cell.name}.logic", cell.models,
                                           inputs=cell.inputs, outputs=cell.outputs) for cell in prepared], count)
        for cell, truth in zip(prepared, truths):
            cell.truth = logic.table(truth, cell.inputs, cell.outputs)
            cell.arcs = logic.arcs(cell.inputs, cell.outputs, cell.truth)
            found.append(Cell(cell.name, corner, cell, characterise.arc_grids(cell, grids[cell.name])))
    return found


def subgrid(slews, loads):
    """The grid's first, middle and last slew, each at every load of the grid."""
    return [slews[0], slews[len(slews) // 2], slews[-1]], list(loads)


def _library_tables(corner, name, arc):
    """An arc's tables in the committed Liberty sample of the corner, as {table: (index_1, index_2, values)}."""
    path = Path(str(LIBRARY).format(corner=corner.name))
    group = liberty_reader.cell_group(path.read_text(), path, name)
    pin = group.subgroup("pin", arc.output)
    for timing_group in pin.subgroups("timing"):
        if (timing_group.simple("related_pin"), timing_group.simple("when", "")) != (arc.pin, arc.when or ""):
            continue
        found = {}
        for table in timing_group.groups:
            axes = [[float(value) for value in table.complex(axis)[0][0].split(",")] for axis in ("index_1", "index_2")]
            values = [[float(value) for value in row.split(",")] for row in table.complex("values")[0]]
            found[table.kind] = (*axes, values)
        return found
    raise SystemExit(f"{path}: {name} has no arc {arc.title}")


def case_points(entry):
    """The cases of this cell and corner, as (arc index, edge, own grid), each stepped and stopped from the
    committed library's tables as an unseen deck is from its characterisation."""
    found = []
    for name, corner_name, title, edge, (row, column) in CASES:
        if (name, corner_name) != (entry.name, entry.corner.name):
            continue
        index = next(place for place, arc in enumerate(entry.cell.arcs) if arc.title == title)
        arc = entry.cell.arcs[index]
        slews, loads = entry.cell.grids[arc.output]
        slews, loads = unseen.draw(name, title, edge, slews, loads, "ci")
        slew, load = slews[row], loads[column]
        tables = _library_tables(entry.corner, name, arc)
        transition = grid.interpolate(*tables[f"{edge}_transition"], slew, load)
        delay = grid.interpolate(*tables[f"cell_{edge}"], slew, load)
        found.append((index, edge, ([slew], [load], [[transition]], [[delay + deck.SETTLE_TRANSITIONS * transition]])))
    return found


def render(entry, header, members, own, only_own=False):
    cell = entry.cell
    arcs = [cell.arcs[index] for index, _ in members]
    grids = {output: cell.grids[output] for output in cell.outputs}
    smallest = {output: cell.grids[output][1][0] for output in cell.outputs}
    return deck.render(cell.name, cell.subckt, cell.path, "reduced", entry.corner, arcs, grids, header,
                       set(), cell.models, smallest, own, only_own)


def job(entry, header, name, folder, text, sweeps):
    found = characterise.timing_job(name, folder, text, sweeps, entry.cell, entry.corner, header)
    found.parse = lambda run_folder, stdout: parse(sweeps, stdout, header, entry.corner.vdd)
    return found


def rule_plans(entries, header):
    """Every rule's decks, interleaved so that the rules share the machine's load, and the cases' decks."""
    plans = []
    for entry in entries:
        members = [(index, "study") for index in range(len(entry.cell.arcs))]
        own = {(index, edge): (*subgrid(*entry.grids[(index, edge)]), None)
               for index in range(len(members)) for edge in ("rise", "fall")}
        sizes = [sum(len(own[(local, edge)][0]) * len(own[(local, edge)][1]) for edge in ("rise", "fall"))
                 for local in range(len(members))]
        groups = [([members[local] for local in group],
                   {(position, edge): own[(local, edge)] for position, local in enumerate(group)
                    for edge in ("rise", "fall")}, False)
                  for group in characterise.deck_groups(sizes, DECK_POINTS)]
        groups += [([(index, "case")], {(0, edge): grid_of}, True) for index, edge, grid_of in case_points(entry)]
        for part, (chosen_members, chosen_own, case) in enumerate(groups, 1):
            text, sweeps = render(entry, header, chosen_members, chosen_own, only_own=case)
            for rule in RULES:
                plans.append((entry, part, rule, sweeps, chosen_members, case, edit(text, sweeps, rule)))
    return plans


def present_step(ramp, transition):
    """The present rule's maximum step (s) from the ramp and the transition it follows, None for a first point."""
    if transition is None:
        return ramp / PRESENT_STEPS
    step = min(ramp, transition) / PRESENT_STEPS
    return step / 2 if ramp > PRESENT_SLOW_RAMP * transition else step


def halving_plans(entries, header, wanted, level):
    """Decks of the points in wanted, each a one-point grid at its present step over 2 ** level."""
    plans = []
    for entry in entries:
        items = [item for item in wanted if item["entry"] is entry]
        for part in range(0, len(items), DECK_POINTS):
            chunk = items[part:part + DECK_POINTS]
            members = [(item["arc"], "point") for item in chunk]
            own = {(position, item["edge"]): ([item["slew"]], [item["load"]], None)
                   for position, item in enumerate(chunk)}
            text, sweeps = render(entry, header, members, own, only_own=True)
            steps = {sweep.points[0].id: (item["step"] / 2 ** level, item["stop"])
                     for sweep, item in zip(sweeps, chunk)}
            plans.append((entry, part // DECK_POINTS + 1, chunk, sweeps, edit(text, sweeps, "present", steps)))
    return plans


# STUDY

def _bound(value):
    return max(TARGET_PCT / 100 * abs(value), TARGET_PS)


def run_rules(entries, header, count):
    plans = rule_plans(entries, header)
    runs = [job(entry, header, f"step {kit.short_name(entry.name)} {entry.corner.name} {rule} {part}",
                STUDY / entry.corner.name / rule / f"{entry.name}.{part}", text, sweeps)
            for entry, part, rule, sweeps, members, case, text in plans]
    results = jobs.run(runs, count)
    by_plan = {(id(entry), part, rule): result
               for (entry, part, rule, *_), result in zip(plans, results)}
    items = []
    for entry, part, rule, sweeps, members, case, text in plans:
        if rule != "present":
            continue
        present = by_plan[(id(entry), part, "present")]
        failed = [(point.id, present[point.id].failure) for sweep in sweeps for point in sweep.points
                  if present[point.id].failure]
        if failed:
            raise SystemExit(f"{entry.name} {entry.corner.name} part {part}: the present rule failed at {failed}")
        for sweep in sweeps:
            index = members[sweep.arc][0]
            for point in sweep.points:
                near = _neighbour(point)
                if near is not None:
                    transition = abs(present[near].fine["thigh"] - present[near].fine["tlow"])
                else:
                    transition = None if _transition(point) is None else float(_transition(point))
                items.append({
                    "column": point.column, "columns": 1 + max(other.column for other in sweep.points),
                    "entry": entry, "arc": index, "title": entry.cell.arcs[index].title, "edge": sweep.edge,
                    "slew": point.slew, "load": point.load, "row": point.row, "case": case,
                    "step": present_step(point.ramp, transition), "stop": present[point.id].fine["stop"],
                    "values": [timing(present[point.id].fine, sweep.edge)],
                    "rules": {name: by_plan[(id(entry), part, name)][point.id] for name in RULES},
                })
    return items


def chosen(item):
    """Whether the point's converged value is taken: every point, or on the cells of FEWER the grid's
    corners, its middle and its largest-slew row, and every case."""
    if item["case"] or item["entry"].name not in FEWER:
        return True
    last = item["columns"] - 1
    return item["row"] == 2 or (item["row"] == 0 and item["column"] in (0, last)) or \
        (item["row"] == 1 and item["column"] == item["columns"] // 2)


def converge(entries, header, items, count):
    """Halves the chosen points' present step until a further halving moves the delay and the transition
    by less than CONVERGED_PS, HALVINGS times at most; returns the points that did not get there."""
    wanted = [item for item in items if chosen(item)]
    for level in range(1, HALVINGS + 1):
        plans = halving_plans(entries, header, wanted, level)
        runs = [job(entry, header, f"halving {kit.short_name(entry.name)} {entry.corner.name} {level} {part}",
                    STUDY / entry.corner.name / f"halving{level}" / f"{entry.name}.{part}", text, sweeps)
                for entry, part, chunk, sweeps, text in plans]
        results = jobs.run(runs, count)
        for (entry, part, chunk, sweeps, text), result in zip(plans, results):
            for item, sweep in zip(chunk, sweeps):
                found = result[sweep.points[0].id]
                if found.failure:
                    item["failed"] = f"halving {level}: {found.failure}"
                    continue
                item["values"].append(timing(found.fine, item["edge"]))
                before, after = item["values"][-2:]
                if all(abs(first - second) < CONVERGED_PS for first, second in zip(before, after)):
                    item["converged"] = after
                    item["level"] = level
        wanted = [item for item in wanted if "converged" not in item and "failed" not in item]
        if not wanted:
            break
    for item in wanted:
        before, after = item["values"][-2:]
        item["converged"] = after
        item["level"] = HALVINGS
        item["residual"] = max(abs(first - second) for first, second in zip(before, after))
    return wanted


def _errors(items, rule):
    """Worst error in ps, worst in %, worst share of the target, the points over it and the points whose
    run failed."""
    worst_ps = worst_pct = worst_share = 0.0
    over = failed = 0
    for item in items:
        if item["rules"][rule].failure:
            failed += 1
            continue
        values = timing(item["rules"][rule].fine, item["edge"])
        shares = []
        for value, converged in zip(values, item["converged"]):
            error = abs(value - converged)
            worst_ps = max(worst_ps, error)
            worst_pct = max(worst_pct, 100 * error / abs(converged))
            shares.append(error / _bound(converged))
        worst_share = max(worst_share, *shares)
        over += max(shares) > 1
    return worst_ps, worst_pct, worst_share, over, failed


def _half_excess(items, rule):
    """Largest excess of a half-step rerun over the deck check's bound, in ps."""
    excesses = [measure.half_step_error(None, item["rules"][rule].fine, item["rules"][rule].half, item["edge"], 1.0)
                for item in items if item["rules"][rule].half and not item["rules"][rule].failure]
    return max(excesses), len(excesses)


def _core_hours():
    """The ngspice seconds that every run of the study stored, summed."""
    seconds = 0.0
    for path in STUDY.glob("*/**/result.json"):
        seconds += json.loads(path.read_text())["seconds"]
    return seconds / 3600


def _options_text(options):
    return ", ".join(f"{name} {value:g}" for name, value in options.items())


def report(entries, items, commit, jobs_count):
    done = [item for item in items if "converged" in item and not item["case"]]
    grid_items = [item for item in items if not item["case"]]
    looser = dict(deck.OPTIONS, reltol=LOOSER_RELTOL)
    lines = [
        "# Step rules against converged values", "",
        f"Written by reports/step_study.py (`.venv/bin/python reports/step_study.py --jobs {jobs_count}`) at commit "
        f"{commit}. Its ngspice runs took {_core_hours():.1f} core-hours, one thread a run and {jobs_count} runs at a "
        "time, and other work on the machine weighed on every rule alike because the rules ran interleaved.", "",
        "Every arc and edge of " + ", ".join(kit.short_name(name) for name in CELLS) + " was swept on the reduced "
        "netlists at both CI corners, at the first, middle and last slew of its committed refined grid, each at every "
        "load of the grid, which holds the grid's corners, its middle and its whole largest-slew row. The decks are "
        "rendered by deck.render as a characterisation deck is, with steps and stops estimated from the neighbouring "
        "points, and each rule then replaces the lines that set the step and the solver. The four rules ran side by "
        "side in one run, interleaved deck by deck, and the cost is ngspice's own transient time (`rusage trantime`), "
        "so model loading is not in it. A point's cost counts its retries but not its half-step rerun.", "",
        "| rule | maximum step | solver and tolerances | half-step rerun |", "|---|---|---|---|",
        f"| present | the shorter of the ramp and the neighbour's transition over {PRESENT_STEPS}, halved again where "
        f"the ramp is over {PRESENT_SLOW_RAMP} transitions | Sparse 1.3, every vector kept, ngspice's defaults "
        "(reltol 0.001, trtol 7, chgtol 1e-14) | half the step |",
        "| solver | as present | KLU, and only the vectors that the measurements read | half the step |",
        f"| adopted | the neighbour's transition over {deck.STEPS_PER_EDGE} | KLU, the measured vectors, "
        f"{_options_text(deck.OPTIONS)} | half the step, trtol {deck.HALF_TRTOL:g} |",
        f"| looser | as adopted | as adopted, but reltol {LOOSER_RELTOL:g} | half the step, trtol "
        f"{deck.HALF_TRTOL:g} |", "",
        "A sweep's first point has no neighbour and takes its ramp over "
        f"{deck.FIRST_STEPS} under every rule. The adopted rule is the deck's own (`axcorner/deck.py`), so its "
        "decks are the product's as rendered. Under it ngspice's truncation-error control chooses the step, "
        f"bounded by the neighbour's transition over {deck.STEPS_PER_EDGE}. That control is idle at ngspice's "
        "default charge tolerance of 1e-14 C, several times the charge that these cells switch, so the adopted rule "
        "sets it to 1e-18 C.", "",
        "The converged value of a point is the present step halved again and again under the solver rule, each "
        "halving a deck of one-point grids at the present step over 2, 4, 8 and so on (with the present rule's "
        f"stop), until a further halving moved the delay and the transition by less than {CONVERGED_PS} ps. Every "
        "crossing was taken again from the time vector at full precision, as meas keeps six digits (0.01 ps above "
        f"1 ns). The target is {TARGET_PCT} % or {TARGET_PS} ps of the converged value, whichever is larger.", "",
        "## Points", "",
        "The converged values were taken at every point of " + ", ".join(
            kit.short_name(name) for name in CELLS if name not in FEWER) + ", and at the corners, the middle and the "
        "largest-slew row of the grids of " + ", ".join(kit.short_name(name) for name in FEWER) + ", whose other "
        "points ran under every rule for the cost and the neighbours' estimates. A point still moving by "
        f"{CONVERGED_PS} ps or more after {HALVINGS} halvings is judged against its last value, and the table gives "
        "the largest such last move.", "",
        "| cell | corner | points run | converged values | halvings | not within 0.01 ps | largest last move |",
        "|---|---|---|---|---|---|---|"]
    for entry in entries:
        mine = [item for item in grid_items if item["entry"] is entry]
        judged = [item for item in mine if "converged" in item]
        levels = [item["level"] for item in judged]
        moves = [item["residual"] for item in judged if "residual" in item]
        lines.append(f"| {kit.short_name(entry.name)} | {entry.corner.name} | {len(mine)} | {len(judged)} | "
                     f"{min(levels)} to {max(levels)} | {len(moves)} | "
                     + (f"{max(moves):.3f} ps" if moves else "") + " |")
    failed = [item for item in items if "failed" in item]
    if failed:
        lines += ["", f"{len(failed)} points failed a halving run and have no converged value: "
                  + "; ".join(f"{kit.short_name(item['entry'].name)} {item['entry'].corner.name} {item['title']}, "
                              f"output {item['edge']}, {item['slew']} ns, {item['load']} pF ({item['failed']})"
                              for item in failed) + "."]
    lines += ["", "## Worst error against the converged value", "",
              "Each cell is the worst delay or transition error in ps, the worst in %, the worst share of the target, "
              "and the points over the target.", "",
              "| cell | corner | " + " | ".join(RULES) + " |", "|---|---|" + "---|" * len(RULES)]
    for entry in entries:
        mine = [item for item in done if item["entry"] is entry]
        cells_text = []
        for rule in RULES:
            worst_ps, worst_pct, share, over, failures = _errors(mine, rule)
            cells_text.append(f"{worst_ps:.3f} ps, {worst_pct:.3f} %, {share:.2f}, {over} over"
                              + (f", {failures} failed" if failures else ""))
        lines.append(f"| {kit.short_name(entry.name)} | {entry.corner.name} | " + " | ".join(cells_text) + " |")
    bounded = {rule: max(_errors([item], rule)[2] + item.get("residual", 0) / _bound(min(item["converged"]))
                         for item in done if not item["rules"][rule].failure) for rule in RULES}
    lines += ["", "With each point's last move added to its error, the worst shares of the target would be "
              + ", ".join(f"{bounded[rule]:.2f} ({rule})" for rule in RULES) + "."]
    cases = [item for item in items if item["case"]]
    if cases:
        lines += ["", "## Cases", "",
                  "Points of the unseen decks, each run alone with its step from the transition of the committed "
                  "Liberty sample's table at the point and its stop from that table's delay, as an unseen deck takes "
                  "them from the characterisation. Each cell gives the delay and the transition in ps, and the "
                  "half-step rerun's excess over the check's bound.", "",
                  "| point | converged | " + " | ".join(RULES) + " |", "|---|---|" + "---|" * len(RULES)]
        for item in cases:
            texts = []
            for rule in RULES:
                result = item["rules"][rule]
                if result.failure:
                    texts.append(f"failed: {result.failure}")
                    continue
                delay, transition = timing(result.fine, item["edge"])
                excess = measure.half_step_error(None, result.fine, result.half, item["edge"], 1.0) \
                    if result.half else None
                texts.append(f"{delay:.2f}, {transition:.2f}" + (f", half {excess:+.3f} ps" if excess is not None
                                                                 else ""))
            converged = item.get("converged")
            lines.append(f"| {kit.short_name(item['entry'].name)} {item['entry'].corner.name} {item['title']}, "
                         f"output {item['edge']}, {item['slew']:.4g} ns, {item['load'] * 1e3:.4g} fF | "
                         + (f"{converged[0]:.2f}, {converged[1]:.2f}" if converged else item.get("failed", ""))
                         + " | " + " | ".join(texts) + " |")
    lines += ["", "## Cost per transient", "",
              "Seconds of ngspice transient time and time points a point (one transient, or more where it retried), "
              "with the ratio to the present rule's seconds. The three slews weigh the first and the last row more "
              "than a whole grid does, and a fast first row with a large load is where the present rule spent most.",
              "", "| cell | corner | " + " | ".join(RULES) + " |", "|---|---|" + "---|" * len(RULES)]
    totals = {rule: [0.0, 0, 0] for rule in RULES}
    for entry in entries:
        mine = [item for item in grid_items if item["entry"] is entry]
        ran = {rule: [item["rules"][rule] for item in mine if item["rules"][rule].fine] for rule in RULES}
        seconds = {rule: sum(result.seconds for result in ran[rule]) / len(ran[rule]) for rule in RULES}
        steps = {rule: sum(result.steps for result in ran[rule]) / len(ran[rule]) for rule in RULES}
        for rule in RULES:
            totals[rule][0] += sum(result.seconds for result in ran[rule])
            totals[rule][1] += sum(result.steps for result in ran[rule])
            totals[rule][2] += len(ran[rule])
        lines.append(f"| {kit.short_name(entry.name)} | {entry.corner.name} | " + " | ".join(
            f"{seconds[rule]:.3f} s, {steps[rule]:.0f}, {seconds[rule] / seconds['present']:.2f}" for rule in RULES)
            + " |")
    mean = {rule: totals[rule][0] / totals[rule][2] for rule in RULES}
    lines.append("| all | both | " + " | ".join(
        f"{mean[rule]:.3f} s, {totals[rule][1] / totals[rule][2]:.0f}, {mean[rule] / mean['present']:.2f}"
        for rule in RULES) + " |")
    for rule in RULES:
        for entry in entries:
            failures = {}
            for item in grid_items:
                failure = item["rules"][rule].failure
                if item["entry"] is entry and failure:
                    failures[failure] = failures.get(failure, 0) + 1
            if failures:
                lines.append("")
                lines.append(f"Under the {rule} rule, {kit.short_name(entry.name)} at {entry.corner.name} failed at "
                             + " and ".join(f"{count} point{'s' if count > 1 else ''} ({reason})"
                                            for reason, count in failures.items())
                             + ". A deck ends at a point whose output has not settled, as in the product, so the later "
                               "points of that deck never ran.")
    lines += ["",
              "## Half-step reruns", "",
              f"The largest excess of a half-step rerun over {measure.HALF_STEP_PCT} % or {measure.HALF_STEP_PS} ps, as "
              "the deck's check takes it (zero or less passes), over the reruns of each deck's first arc.", "",
              "| cell | corner | reruns | " + " | ".join(RULES) + " |", "|---|---|---|" + "---|" * len(RULES)]
    for entry in entries:
        mine = [item for item in grid_items if item["entry"] is entry]
        found = {rule: _half_excess(mine, rule) for rule in RULES}
        lines.append(f"| {kit.short_name(entry.name)} | {entry.corner.name} | {found['present'][1]} | "
                     + " | ".join(f"{found[rule][0]:+.3f} ps" for rule in RULES) + " |")
    return "\n".join(lines) + "\n"


def _commit():
    return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                          cwd=ROOT).stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs (default 4)")
    arguments = parser.parse_args(argv)
    header = kit_header.read_header()
    entries = cells(ROOT / "build", header, arguments.jobs)
    items = run_rules(entries, header, arguments.jobs)
    converge(entries, header, items, arguments.jobs)
    text = report(entries, items, _commit(), arguments.jobs)
    (ROOT / "reports" / "step-study.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
