import itertools
from dataclasses import dataclass
from pathlib import Path

from . import jobs, kit, netlist, templates

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
RAIL_BAND = 0.10                # an output within 10 % of a rail is a logic level


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    output: str
    pin: str                    # related pin
    side: tuple                 # ((pin, level), ...) for the other inputs, in port order
    sense: str                  # positive_unate or negative_unate

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)

    @property
    def title(self):
        state = self.when or "no side input"
        return f"{self.pin} to {self.output} when {state}"


def side_of(when):
    """((pin, level), ...) of a when string such as A&!B; empty for no side input."""
    if not when:
        return ()
    return tuple((term.lstrip("!"), 0 if term.startswith("!") else 1) for term in when.split("&"))


def arc_of(record):
    """The Arc of an arc as a characterisation record holds it."""
    return Arc(record["output"], record["pin"], side_of(record["when"]), record["sense"])


def vectors(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def wiring(subckt):
    """Deck node for each port, in port order."""
    return [SUPPLIES.get(port, port) for port in subckt.ports]


def render(cell, subckt, path, corner, inputs, outputs, models):
    return templates.render(
        "spice/logic.sp.j2",
        cell=cell, corner=corner, models=str(Path(models).resolve()), netlist=str(Path(path).resolve()),
        inputs=inputs, outputs=outputs, vectors=vectors(inputs), ports=wiring(subckt))


def levels(stdout, inputs, outputs, vdd):
    """{vector index: {output: 0 or 1}} from the deck's AXLOGIC lines; a level off the rails fails."""
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if not words or words[0] != "AXLOGIC":
            continue
        if len(words) != 2 + len(outputs) or not words[1].isdecimal():
            raise LogicError(f"garbled truth-table line: {line.strip()}")
        if int(words[1]) in found:
            raise LogicError(f"vector {words[1]} is printed twice")
        values = [netlist.number(word) for word in words[2:]]
        if any(value is None for value in values):
            raise LogicError(f"garbled truth-table line: {line.strip()}")
        state = {}
        for pin, value in zip(outputs, values):
            if abs(value) <= RAIL_BAND * vdd:
                state[pin] = 0
            elif abs(value - vdd) <= RAIL_BAND * vdd:
                state[pin] = 1
            else:
                raise LogicError(f"vector {words[1]}: {pin} sits at {value:.3f} V, off both rails")
        found[int(words[1])] = state
    count = 2 ** len(inputs)
    if sorted(found) != list(range(count)):
        missing = [index for index in range(count) if index not in found]
        raise LogicError(f"truth table has {len(found)} lines for {count} vectors, missing {missing or 'none'}")
    return found


def logic_job(cell, subckt, path, corner, folder, models, *, inputs, outputs):

    def parse(run_folder, stdout):
        return {str(index): state for index, state in levels(stdout, inputs, outputs, corner.vdd).items()}

    return jobs.Job(name=f"logic {kit.short_name(cell)} {corner.name}", folder=folder,
                    command=["ngspice", "-b", "logic.sp"], files={"logic.sp": render(cell, subckt, path, corner, inputs, outputs, models)},
                    inputs=[path, models], parse=parse, points=2 ** len(inputs))


def table(result, inputs, outputs):
    """{output: {vector tuple: level}} from a logic job's result."""
    rows = vectors(inputs)
    return {pin: {tuple(row[name] for name in inputs): result[str(index)][pin] for index, row in enumerate(rows)}
            for pin in outputs}


# FUNCTION STRINGS

def _combine(first, second):
    differ = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
    if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
        merged = list(first)
        merged[differ[0]] = "-"
        return tuple(merged)
    return None


def _covers(term, row):
    return all(want == "-" or want == got for want, got in zip(term, row))


def minimise(inputs, truth):
    """A smallest sum of products for the rows where truth is 1 (Quine-McCluskey, exact cover by search)."""
    ones = [tuple(str(level) for level in row) for row, value in sorted(truth.items()) if value]
    if not ones:
        return []
    terms, primes = set(ones), set()
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms), 2):
            joined = _combine(first, second)
            if joined:
                merged.add(joined)
                used.update((first, second))
        primes |= terms - used
        terms = merged
    primes = sorted(primes, key=lambda term: (-term.count("-"), term))
    for size in range(1, len(primes) + 1):
        for chosen in itertools.combinations(primes, size):
            if all(any(_covers(term, row) for term in chosen) for row in ones):
                return list(chosen)
    raise LogicError("no cover found")


def function(inputs, truth):
    """Liberty function string, e.g. (A1_N&A2_N) | (!B1&!B2)."""
    terms = minimise(inputs, truth)
    if not terms:
        return "0"
    words = []
    for term in terms:
        literals = [name if level == "1" else f"!{name}" for name, level in zip(inputs, term) if level != "-"]
        if not literals:
            return "1"
        words.append("(" + "&".join(literals) + ")" if len(literals) > 1 and len(terms) > 1 else "&".join(literals))
    return " | ".join(words)


# ARCS

def arcs(inputs, outputs, truth):
    """One arc for every output, related input and side state under which the output follows the input."""
    found = []
    for output in outputs:
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for side in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, side))
                low = truth[output][tuple({**state, pin: 0}[name] for name in inputs)]
                high = truth[output][tuple({**state, pin: 1}[name] for name in inputs)]
                if low == high:
                    continue
                sense = "positive_unate" if high == 1 else "negative_unate"
                found.append(Arc(output, pin, tuple(zip(others, side)), sense))
    return found
