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

from axcorner import characterise, corners, deck, jobs, kit, logic, measure, netlist, refine  # noqa: E402
from axcorner import header as kit_header  # noqa: E402

CELLS = ("sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__mux2i_4", "sky130_fd_sc_hd__nand2_1")
CORNERS = ("tt_025C_1v80", "tt_105C_1v70")
GRIDS = ROOT / "grids" / "sky130_fd_sc_hd.json"
RULES = ("present", "segments", "tolerance", "window")
DECK_POINTS = 150
CONVERGED_PS = 0.01             # a further halving moves delay and transition by less than this
HALVINGS = 3                    # of the present step at most, for the converged value
# cells whose converged values are taken only at the grid's corners, its middle and its largest-slew row
FEWER = ("sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__mux2i_4")
TARGET_PCT = measure.HALF_STEP_PCT
TARGET_PS = measure.HALF_STEP_PS
SEGMENTS = 8                    # a short ramp's pieces under the segments and window rules
TOLERANCES = {"reltol": 1e-4, "trtol": 1, "chgtol": 1e-18}
TOLERANCE_STEPS = 10            # tolerance rule: maximum step, this share of the neighbour's transition
WINDOW = (2, 4)                 # window rule: transitions before and after the neighbour's 50 % crossing
WINDOW_SPACING = 2.5            # breakpoint spacing, in output steps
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


def _neighbour(point):
    found = re.search(r"\$slew_(\d+)", point.step)
    return int(found.group(1)) if found else None


def _smaller(first, second):
    return f"(({first}) + ({second}) - abs(({first}) - ({second}))) / 2"


def _present_step(point, slew):
    ramp = deck._number(point.ramp)
    if slew is None:
        return [f"let tmax = {ramp} / {deck.STEPS_PER_EDGE}"]
    return [f"let tmax = ({_smaller(ramp, slew)}) / {deck.STEPS_PER_EDGE}",
            f"if {ramp} > {deck.SLOW_RAMP} * {slew}", "let tmax = tmax / 2", "end"]


def _output_step(point, slew, share):
    ramp = deck._number(point.ramp)
    return [f"let tmax = {slew} / {share}", f"if {ramp} > {deck.SLOW_RAMP} * {slew}", "let tmax = tmax / 2", "end"]


def _segmented(sweep, point, pieces):
    v0, v1 = float(sweep["v0"]), float(sweep["v1"])
    times = [point.t0 + point.ramp * index / pieces for index in range(pieces + 1)]
    values = [v0 + (v1 - v0) * index / pieces for index in range(pieces + 1)]
    pairs = " ".join(f"{time:.9e} {value:.9e}" for time, value in zip(times, values))
    return f"alter @v_{sweep['pin']}[pwl] = [ 0 {sweep['v0']} {pairs} ]"


def _plain(sweep, point):
    return (f"alter @v_{sweep['pin']}[pwl] = [ 0 {sweep['v0']} {deck._number(point.t0)} {sweep['v0']} "
            f"{deck._number(point.t1)} {sweep['v1']} ]")


def _window(point, near, t50, spacing_share):
    slew, delay = f"$slew_{near}", f"$delay_{near}"
    before, after = WINDOW
    start = deck._larger(f"{t50} + {delay} - {before} * {slew}", deck._number(point.t0))
    return [f"let wstart = {start}", f"let wend = {t50} + {delay} + {after} * {slew}",
            f"let spacing = {WINDOW_SPACING} * {slew} / {spacing_share}",
            f"if {deck._number(point.ramp)} > {deck.SLOW_RAMP} * {slew}", "let spacing = spacing / 2", "end",
            "let count = floor((wend - wstart) / spacing) + 2", "let window = vector(2 * count)",
            "let index = 0", "while index < count", "let window[2 * index] = wstart + index * spacing",
            "let window[2 * index + 1] = 0", "let index = index + 1", "end", "alter @v_win[pwl] = window"]


def _setup(rule, sweep, point, near, t50, half=False):
    """Lines that set the maximum step (and the rule's breakpoints) before a point's transient."""
    slew = None if near is None else f"$slew_{near}"
    ramp = deck._number(point.ramp)
    pieces = SEGMENTS * (2 if half else 1)
    if rule == "present" or near is None:
        lines = _present_step(point, slew)
        if rule == "window":
            lines.append("alter @v_win[pwl] = [ 0 0 1 0 ]")
    elif rule == "segments":
        lines = _output_step(point, slew, deck.STEPS_PER_EDGE)
        lines += [f"if {ramp} < {slew}", _segmented(sweep, point, pieces), "end"]
    elif rule == "tolerance":
        lines = [f"let tmax = {slew} / {TOLERANCE_STEPS}"]
    elif rule == "window":
        lines = [f"let tmax = {slew}", f"if {ramp} < {slew}", _segmented(sweep, point, pieces), "end"]
        lines += _window(point, near, t50, deck.STEPS_PER_EDGE * (2 if half else 1))
        lines.append("let fellback = 0")
    else:
        raise SystemExit(f"no rule {rule}")
    return lines


def _half(rule, sweep, point, near, t50, rerun):
    """The half-step rerun under each rule, with every quantity that sets the step halved."""
    if near is None or rule == "present":
        lines = ["let tmax = tmax / 2"]
    elif rule == "segments":
        lines = _setup(rule, sweep, point, near, t50, half=True) + ["let tmax = tmax / 2"]
    elif rule == "tolerance":
        lines = [f"let tmax = $slew_{near} / {TOLERANCE_STEPS} / 2", f"option trtol={TOLERANCES['trtol'] / 8:g}"]
    else:
        lines = ["if fellback", "let tmax = tmax / 2", "else"]
        lines += _setup(rule, sweep, point, near, t50, half=True)[:-1] + ["let tmax = tmax / 2", "end"]
    lines += rerun + _fine("AXFINEHALF", point, [line for line in rerun if line.startswith("meas tran ")], False)
    if rule == "tolerance" and near is not None:
        lines.append(f"option trtol={TOLERANCES['trtol']:g}")
    return lines


def _fallback(sweep, point, near, measures):
    """Window rule: the present rule again where the output's 20 and 80 % crossings left the window."""
    lines = ["let first = (tlow + thigh - abs(tlow - thigh)) / 2", "let last = (tlow + thigh + abs(tlow - thigh)) / 2",
             "if first < wstart or last > wend", f'echo "AXFALLBACK {point.id}"',
             "alter @v_win[pwl] = [ 0 0 1 0 ]", _plain(sweep, point)]
    lines += _present_step(point, f"$slew_{near}")
    lines += ["tran $&tmax $&stop 0 $&tmax", f"let vlast = v({sweep['output']})[length(v({sweep['output']})) - 1]",
              f"let vfirst = v({sweep['output']})[0]", "let fellback = 1"]
    return lines + measures + ["end"]


MEASURE = re.compile(r"^meas tran (\w+) when v\((\w+)\)=(\S+) (rise|fall)=(last|1)$")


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


def _fine(label, point, measures, stop=True):
    lines = [line for measure_line in measures for line in _crossing(measure_line)]
    names = [f"fine_{MEASURE.match(line).group(1)}" for line in measures] + (["stop"] if stop else [])
    return lines + [f'echo "{label} {point.id}"', "print " + " ".join(names), f'echo "AXCOST {point.id}"',
                    "rusage trantime tranpoints"]


def edit(text, sweeps, views, rule, steps=None):
    """The rendered deck with the rule's step lines. steps gives each point id a fixed (step, stop)
    instead, for the halving runs, whose half-step reruns are left out."""
    lines = text.splitlines()
    chunks = _point_chunks(lines)
    points = [(sweep, view, point) for sweep, view in zip(sweeps, views) for point in sweep.points]
    if len(points) != len(chunks):
        raise SystemExit(f"{len(chunks)} point blocks for {len(points)} points")
    out, previous_end = [], -1
    for (sweep, view, point), (start, end) in zip(points, chunks):
        out += lines[previous_end + 1:start]
        previous_end = end
        near = _neighbour(point)
        t50 = next(item["t50"] for item in view["points"] if item["id"] == point.id)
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
        else:
            body += _setup(rule, view, point, near, t50)
        charge_at = chunk.index("let charge = 0")
        body += chunk[retried_at:charge_at]
        if rule == "window" and near is not None and steps is None:
            body += _fallback(view, point, near, measures)
        body += chunk[charge_at:echo_at + 1] + _fine("AXFINE", point, measures)
        body += chunk[echo_at + 1:slew_at + 1] + ["let delay = tout - tin", f'set delay_{point.id} = "$&delay"']
        rest = chunk[slew_at + 1:]
        if point.half:
            if rest[0] != "let tmax = tmax / 2":
                raise SystemExit(f"point {point.id}: no half-step rerun where one was rendered")
            half_end = next(index for index, line in enumerate(rest) if line.startswith('echo "AXHALF'))
            if steps is None:
                rerun_at = next(index for index, line in enumerate(rest) if line.startswith("tran "))
                body += _half(rule, view, point, near, t50, rest[rerun_at:half_end + 1])
            rest = rest[half_end + 1:]
        out += body + rest
    out += lines[chunks[-1][1] + 1:]
    control = ["set numdgt=12"]
    if rule == "tolerance" and steps is None:
        control.append("option " + " ".join(f"{name}={value:g}" for name, value in TOLERANCES.items()))
    deck_text = "\n".join(out) + "\n"
    deck_text = deck_text.replace("\n.control\n", "\n.control\n" + "\n".join(control) + "\n", 1)
    if rule == "window" and steps is None:
        deck_text = deck_text.replace("\n.control\n", "\nv_win win 0 pwl(0 0 1 0)\nr_win win 0 1k\n.control\n", 1)
    return deck_text


# RUNS

@dataclass
class Result:
    fine: dict                  # FINE names to seconds, 12 digits
    half: dict = None
    seconds: float = 0.0        # transient time of the point, retries and fallback included
    steps: int = 0              # time points
    half_seconds: float = 0.0
    fallback: bool = False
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
        if words[:1] == ["AXFALLBACK"]:
            found.setdefault(int(words[1]), Result({})).fallback = True
        elif words[:1] in (["AXFINE"], ["AXFINEHALF"]):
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


def render(entry, header, members, own, only_own=False):
    cell = entry.cell
    arcs = [cell.arcs[index] for index, _ in members]
    grids = {output: cell.grids[output] for output in cell.outputs}
    smallest = {output: cell.grids[output][1][0] for output in cell.outputs}
    text, sweeps = deck.render(cell.name, cell.subckt, cell.path, "reduced", entry.corner, arcs, grids, header,
                               set(), cell.models, smallest, own, only_own)
    views = [deck._view(sweep, entry.corner.vdd, header) for sweep in sweeps]
    return text, sweeps, views


def job(entry, header, name, folder, text, sweeps):
    found = characterise.timing_job(name, folder, text, sweeps, entry.cell, entry.corner, header)
    found.parse = lambda run_folder, stdout: parse(sweeps, stdout, header, entry.corner.vdd)
    return found


def rule_plans(entries, header):
    """Every rule's decks, interleaved so that the rules share the machine's load."""
    plans = []
    for entry in entries:
        members = [(index, "study") for index in range(len(entry.cell.arcs))]
        own = {(index, edge): (*subgrid(*entry.grids[(index, edge)]), None)
               for index in range(len(members)) for edge in ("rise", "fall")}
        sizes = [sum(len(own[(local, edge)][0]) * len(own[(local, edge)][1]) for edge in ("rise", "fall"))
                 for local in range(len(members))]
        for part, group in enumerate(characterise.deck_groups(sizes, DECK_POINTS), 1):
            chosen = [members[local] for local in group]
            chosen_own = {(position, edge): own[(local, edge)] for position, local in enumerate(group)
                          for edge in ("rise", "fall")}
            text, sweeps, views = render(entry, header, chosen, chosen_own)
            for rule in RULES:
                plans.append((entry, part, rule, sweeps, views, chosen, edit(text, sweeps, views, rule)))
    return plans


def present_step(ramp, slew):
    if slew is None:
        return ramp / deck.STEPS_PER_EDGE
    step = min(ramp, slew) / deck.STEPS_PER_EDGE
    return step / 2 if ramp > deck.SLOW_RAMP * slew else step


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
            text, sweeps, views = render(entry, header, members, own, only_own=True)
            steps = {sweep.points[0].id: (item["step"] / 2 ** level, item["stop"])
                     for sweep, item in zip(sweeps, chunk)}
            plans.append((entry, part // DECK_POINTS + 1, chunk, sweeps, edit(text, sweeps, views, "present", steps)))
    return plans


# STUDY

def _bound(value):
    return max(TARGET_PCT / 100 * abs(value), TARGET_PS)


def run_rules(entries, header, count):
    plans = rule_plans(entries, header)
    runs = [job(entry, header, f"step {kit.short_name(entry.name)} {entry.corner.name} {rule} {part}",
                STUDY / entry.corner.name / rule / f"{entry.name}.{part}", text, sweeps)
            for entry, part, rule, sweeps, views, chosen, text in plans]
    results = jobs.run(runs, count)
    by_plan = {(id(entry), part, rule): result
               for (entry, part, rule, *_), result in zip(plans, results)}
    items = []
    for entry, part, rule, sweeps, views, chosen, text in plans:
        if rule != "present":
            continue
        present = by_plan[(id(entry), part, "present")]
        failed = [(point.id, present[point.id].failure) for sweep in sweeps for point in sweep.points
                  if present[point.id].failure]
        if failed:
            raise SystemExit(f"{entry.name} {entry.corner.name} part {part}: the present rule failed at {failed}")
        for sweep in sweeps:
            index = chosen[sweep.arc][0]
            for point in sweep.points:
                near = _neighbour(point)
                slew = None if near is None else abs(present[near].fine["thigh"] - present[near].fine["tlow"])
                items.append({
                    "column": point.column, "columns": 1 + max(other.column for other in sweep.points),
                    "entry": entry, "arc": index, "title": entry.cell.arcs[index].title, "edge": sweep.edge,
                    "slew": point.slew, "load": point.load, "row": point.row,
                    "step": present_step(point.ramp, slew), "stop": present[point.id].fine["stop"],
                    "values": [timing(present[point.id].fine, sweep.edge)],
                    "rules": {name: by_plan[(id(entry), part, name)][point.id] for name in RULES},
                })
    return items


def chosen(item):
    """Whether the point's converged value is taken: every point, or on the cells of FEWER the grid's
    corners, its middle and its largest-slew row."""
    if item["entry"].name not in FEWER:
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
    """Largest excess of a half-step rerun over 0.5 % or 0.2 ps, in ps, as the deck check takes it."""
    excesses = [measure.half_step_error(None, item["rules"][rule].fine, item["rules"][rule].half, item["edge"], 1.0)
                for item in items if item["rules"][rule].half and not item["rules"][rule].failure]
    return max(excesses), len(excesses)


def _core_hours():
    """The ngspice seconds that every run of the study stored, summed."""
    seconds = 0.0
    for path in STUDY.glob("*/**/result.json"):
        seconds += json.loads(path.read_text())["seconds"]
    return seconds / 3600


def report(entries, items, commit):
    done = [item for item in items if "converged" in item]
    lines = [
        "# Step rules against converged values", "",
        f"Written by reports/step_study.py (`.venv/bin/python reports/step_study.py --jobs 4`) at commit {commit}. "
        f"Its ngspice runs took {_core_hours():.1f} core-hours, one thread a run and four runs at a time, on a machine "
        "that other runs shared.", "",
        "Every arc and edge of fa_2, mux2i_4 and nand2_1 was swept on the reduced netlists at both CI corners, "
        "at the first, middle and last slew of its committed refined grid, each at every load of the grid, which "
        "holds the grid's corners, its middle and its whole largest-slew row. The decks are rendered by deck.render "
        "with neighbour-estimated steps and stops, as a characterisation deck is, and each rule then replaces the "
        "lines that set the step. The four rules "
        "ran side by side in one run, interleaved deck by deck, and the cost is ngspice's own transient time "
        "(`rusage trantime`), so model loading is not in it. A point's cost counts its retries and, under the window "
        "rule, its rerun at the present rule, but not its half-step rerun.", "",
        "The converged value of a point is the present rule's measurement with the step halved again and again, each "
        "halving a deck of one-point grids at the present step over 2, 4, 8 and so on (with the present rule's stop), "
        f"until a further halving moved the delay and the transition by less than {CONVERGED_PS} ps. Every crossing "
        "was taken again from the time vector at full precision, as meas keeps six digits (0.01 ps above 1 ns). "
        "The target is "
        f"{TARGET_PCT} % or {TARGET_PS} ps of the converged value, whichever is larger.", "",
        "| rule | maximum step | also |", "|---|---|---|",
        "| present | the shorter of the ramp and the neighbour's transition over 20, over 40 where the ramp is over 4 "
        "transitions | |",
        "| segments | the neighbour's transition over 20, over 40 where the ramp is over 4 transitions | a ramp "
        "shorter "
        f"than that transition is cut into {SEGMENTS} pieces, whose corners ngspice steps onto |",
        f"| tolerance | the neighbour's transition over {TOLERANCE_STEPS} | "
        + ", ".join(f"{name} {value:g}" for name, value in TOLERANCES.items()) + " |",
        f"| window | the neighbour's transition | the short ramp in {SEGMENTS} pieces, and breakpoints "
        f"{WINDOW_SPACING} output steps apart from {WINDOW[0]} transitions before the neighbour's 50 % crossing to "
        f"{WINDOW[1]} after; the present rule again, at the same stop and with no retry, where the 20 or 80 % "
        "crossing falls outside |", "",
        "The present rule is the deck's rule. Under the tolerance rule each half-step rerun sets trtol to an eighth "
        "and leaves it so for the later points of its deck, so most of that rule's points ran at trtol 0.125 and its "
        "column does not measure trtol 1.",
        "",
        "The half-step rerun halves the maximum step under every rule, and also the ramp's pieces (segments, window), "
        "the window's spacing (window) and trtol by 8 (tolerance).", "",
        "## Points", "",
        "The converged values were taken at every point of nand2_1, and at the corners, the middle and the "
        "largest-slew row of the grids of fa_2 and mux2i_4, whose other points ran under every rule for the cost "
        f"and the neighbours' estimates. A point still moving by {CONVERGED_PS} ps or more after {HALVINGS} "
        "halvings is judged against its last value, and the table gives the largest such last move.", "",
        "| cell | corner | points run | converged values | halvings | not within 0.01 ps | largest last move |",
        "|---|---|---|---|---|---|---|"]
    for entry in entries:
        mine = [item for item in items if item["entry"] is entry]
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
            worst_ps, worst_pct, share, over, failed = _errors(mine, rule)
            cells_text.append(f"{worst_ps:.3f} ps, {worst_pct:.3f} %, {share:.2f}, {over} over"
                              + (f", {failed} failed" if failed else ""))
        lines.append(f"| {kit.short_name(entry.name)} | {entry.corner.name} | " + " | ".join(cells_text) + " |")
    bounded = {rule: max(_errors([item], rule)[2] + item.get("residual", 0) / _bound(min(item["converged"]))
                         for item in done if not item["rules"][rule].failure) for rule in RULES}
    lines += ["", "With each point's last move added to its error, the worst shares of the target would be "
              + ", ".join(f"{bounded[rule]:.2f} ({rule})" for rule in RULES) + "."]
    lines += ["", "## Cost per transient", "",
              "Seconds of ngspice transient time and time points a point (one transient, or more where it retried "
              "or fell back), with the ratio to the present rule's seconds. The three slews weigh the first and the "
              "last row more than a whole grid does, and a fast first row with a large load is where the present "
              "rule spent most.", "",
              "| cell | corner | " + " | ".join(RULES) + " |", "|---|---|" + "---|" * len(RULES)]
    totals = {rule: [0.0, 0, 0] for rule in RULES}
    for entry in entries:
        mine = [item for item in items if item["entry"] is entry]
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
    fallbacks = sum(item["rules"]["window"].fallback for item in items)
    lines += ["", f"The window rule fell back to the present rule at {fallbacks} of {len(items)} points."]
    for rule in RULES:
        for entry in entries:
            failures = {}
            for item in items:
                failure = item["rules"][rule].failure
                if item["entry"] is entry and failure:
                    failures[failure] = failures.get(failure, 0) + 1
            if failures:
                lines.append(f"Under the {rule} rule, {kit.short_name(entry.name)} at {entry.corner.name} failed at "
                             + " and ".join(f"{count} point{'s' if count > 1 else ''} ({reason})"
                                            for reason, count in failures.items())
                             + ". A deck ends at a point whose output has not settled, as in the product, so the later "
                               "points of that deck never ran.")
    lines += ["",
              "## Half-step reruns", "",
              "The largest excess of a half-step rerun over 0.5 % or 0.2 ps, as the deck's check takes it (zero or "
              "less passes), over the reruns of each deck's first arc.", "",
              "| cell | corner | reruns | " + " | ".join(RULES) + " |", "|---|---|---|" + "---|" * len(RULES)]
    for entry in entries:
        mine = [item for item in items if item["entry"] is entry]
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
    text = report(entries, items, _commit())
    (ROOT / "reports" / "step-study.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
