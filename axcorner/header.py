"""Liberty groups, the kit header, per-pin grids and LEF areas."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

RAMP_TOLERANCE = 1e-6  # relative to the row's full ramp time


class HeaderError(Exception):
    pass


class LibertyError(HeaderError):
    def __init__(self, source, line, message):
        self.source = source
        self.line = line
        super().__init__(f"{source}:{line}: {message}")


# LIBERTY GROUPS

@dataclass
class Attribute:
    name: str
    value: object  # str for a simple attribute, tuple of str for a complex one
    line: int
    complex: bool = False


@dataclass
class Group:
    kind: str
    args: tuple
    line: int
    source: str = "<text>"
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    @property
    def where(self):
        return f"{self.source}:{self.line}"

    def attribute(self, name):
        """The first simple attribute of that name, or None."""
        for attribute in self.attributes:
            if attribute.name == name and not attribute.complex:
                return attribute
        return None

    def simple(self, name, default=None):
        attribute = self.attribute(name)
        return default if attribute is None else attribute.value

    def complex(self, name):
        """Argument tuples of every complex attribute of that name, in order."""
        return [attribute.value for attribute in self.attributes if attribute.name == name and attribute.complex]

    def complex_attributes(self, name):
        return [attribute for attribute in self.attributes if attribute.name == name and attribute.complex]

    def subgroups(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def subgroup(self, kind, name=None):
        found = self.subgroups(kind, name)
        return found[0] if found else None


TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<open_string>")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:\[[^\]\n]*\]|[^\s(){}:;,"\\\[])+)
  | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)


class _Lexer:
    """Tokens as (kind, text, line); comments and continuations are dropped, newlines kept."""

    def __init__(self, text, source, start=0, line=1):
        self.source = source
        self.line = line
        self.buffer = []
        self.matches = TOKEN.finditer(text, start)

    def _read(self):
        for found in self.matches:
            kind = found.lastgroup
            text = found.group()
            line = self.line
            self.line += text.count("\n")
            if kind in ("space", "continuation"):
                continue
            if kind == "comment":
                if "\n" in text:
                    return ("newline", "\n", line)
                continue
            if kind == "open_comment":
                raise LibertyError(self.source, line, "comment is never closed")
            if kind == "open_string":
                raise LibertyError(self.source, line, "string is not closed on its line")
            if kind == "bad":
                raise LibertyError(self.source, line, f"unexpected character {text!r}")
            if kind == "string":
                text = re.sub(r"\\[ \t\r]*\n", "", text[1:-1])
            return (kind, text, line)
        return ("end", "", self.line)

    def peek(self, depth=0):
        while len(self.buffer) <= depth:
            self.buffer.append(self._read())
        return self.buffer[depth]

    def next(self):
        token = self.peek()
        self.buffer.pop(0)
        return token


def _is(token, *texts):
    return token[0] == "punct" and token[1] in texts


def _value_token(token):
    return token[0] in ("word", "string")


class _Parser:
    def __init__(self, lexer):
        self.lexer = lexer
        self.source = lexer.source

    def fail(self, line, message):
        raise LibertyError(self.source, line, message)

    def skip_newlines(self):
        while self.lexer.peek()[0] == "newline":
            self.lexer.next()

    def statement(self, parent):
        """One attribute or group into parent."""
        kind, name, line = self.lexer.next()
        if kind != "word":
            self.fail(line, f"expected an attribute or group name, found {name or kind!r}")
        following = self.lexer.next()
        if _is(following, ":"):
            parent.attributes.append(Attribute(name, self.simple_value(name, line), line))
            return
        if not _is(following, "("):
            self.fail(line, f"{name} is followed by {following[1] or following[0]!r}, not ':' or '('")
        args = self.arguments(name, line)

        # a group may open its brace on the next line
        depth = 0
        while self.lexer.peek(depth)[0] == "newline":
            depth += 1
        if _is(self.lexer.peek(depth), "{"):
            for _ in range(depth + 1):
                self.lexer.next()
            group = Group(name, args, line, self.source)
            self.body(group, closed=True)
            parent.groups.append(group)
            return

        self.end_of_statement(name)
        parent.attributes.append(Attribute(name, args, line, complex=True))

    def simple_value(self, name, line):
        if not _value_token(self.lexer.peek()):
            self.fail(line, f"{name} has no value")
        value = self.lexer.next()[1]
        self.end_of_statement(name)
        return value

    def end_of_statement(self, name):
        """A semicolon, or a line end, or the closing brace of the group."""
        token = self.lexer.peek()
        if _is(token, ";"):
            self.lexer.next()
            return
        if token[0] in ("newline", "end") or _is(token, "}"):
            return
        self.fail(token[2], f"unexpected {token[1]!r} in {name}")

    def arguments(self, name, line):
        args = []
        words = []
        while True:
            kind, text, where = self.lexer.next()
            if kind == "newline":
                continue
            if kind in ("word", "string"):
                words.append(text)
                continue
            if kind == "punct" and text in ",)":
                if words:
                    args.append(" ".join(words))
                elif text == "," or args:
                    self.fail(where, f"empty argument in {name}")
                words = []
                if text == ")":
                    return tuple(args)
                continue
            if kind == "end":
                self.fail(line, f"{name}( is never closed")
            self.fail(where, f"unexpected {text!r} in the arguments of {name}")

    def body(self, group, closed):
        """Statements up to the group's closing brace, or to the end of the text when not closed."""
        while True:
            self.skip_newlines()
            token = self.lexer.peek()
            if _is(token, "}"):
                if not closed:
                    self.fail(token[2], "'}' closes no group")
                self.lexer.next()
                if _is(self.lexer.peek(), ";"):
                    self.lexer.next()
                return
            if token[0] == "end":
                if closed:
                    self.fail(group.line, f"group {group.kind} ({group.name}) is never closed")
                return
            self.statement(group)


def read_groups(text, source="<text>"):
    """Every top-level group of a Liberty text; braces must balance."""
    parser = _Parser(_Lexer(text, source))
    top = Group("", (), 1, source)
    parser.body(top, closed=False)
    if top.attributes:
        first = top.attributes[0]
        raise LibertyError(source, first.line, f"attribute {first.name} outside any group")
    return top.groups


def read_liberty(path):
    """The library group of a whole Liberty file."""
    path = Path(path)
    groups = read_groups(path.read_text(), str(path))
    libraries = [group for group in groups if group.kind == "library"]
    if len(groups) != 1 or not libraries:
        raise HeaderError(f"{path}: expected one library group, found {[group.kind for group in groups]}")
    return libraries[0]


CELL_LINE = re.compile(r"^\s*cell\s*\(")


def library_header(path):
    """The library group as far as the first cell; the cells themselves are not read."""
    path = Path(path)
    source = str(path)
    lines = []
    cut = False
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            if CELL_LINE.match(line):
                cut = True
                break
            lines.append(line)
    parser = _Parser(_Lexer("".join(lines), source))

    # library ( name ) {
    parser.skip_newlines()
    kind, name, line = parser.lexer.next()
    if kind != "word" or name != "library":
        raise LibertyError(source, line, f"expected the library group, found {name or kind!r}")
    if not _is(parser.lexer.next(), "("):
        raise LibertyError(source, line, "library has no name")
    library = Group("library", parser.arguments("library", line), line, source)
    parser.skip_newlines()
    if not _is(parser.lexer.next(), "{"):
        raise LibertyError(source, line, "library group has no '{'")

    # a header cut at the first cell ends inside the library group
    parser.body(library, closed=not cut)
    parser.skip_newlines()
    rest = parser.lexer.peek()
    if rest[0] != "end":
        raise LibertyError(source, rest[2], f"{rest[1]!r} after the library group")
    return library


def find_cell(path, cell):
    """The named cell group, parsed alone from the file text."""
    path = Path(path)
    return _cell_group(path.read_text(), path, cell)


def _cell_pattern(cell):
    return re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)', re.MULTILINE)


def _cell_group(text, path, cell):
    found = list(_cell_pattern(cell).finditer(text))
    if not found:
        raise HeaderError(f"{path}: no cell {cell}")
    line = text.count("\n", 0, found[0].start()) + 1
    if len(found) > 1:
        raise HeaderError(f"{path}:{line}: cell {cell} is defined {len(found)} times")
    parser = _Parser(_Lexer(text, str(path), found[0].start(), line))
    holder = Group("", (), line, str(path))
    parser.statement(holder)
    if not holder.groups:
        raise HeaderError(f"{path}:{line}: cell {cell} has no group")
    group = holder.groups[0]

    # a brace missing inside the cell makes it swallow the next cell or the library's end
    parser.skip_newlines()
    swallowed = [inner for inner in _walk(group) if inner.kind in ("cell", "library")]
    if swallowed or parser.lexer.peek()[0] == "end":
        raise LibertyError(str(path), line, f"braces of cell {cell} do not balance")
    return group


def _walk(group):
    for inner in group.groups:
        yield inner
        yield from _walk(inner)


# KIT HEADER

@dataclass(frozen=True)
class DriverWaveform:
    slews: tuple       # ns
    voltages: tuple    # fraction of the rail
    values: tuple      # one row of times (ns) per slew


@dataclass(frozen=True)
class Header:
    path: Path
    library: str
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple  # (value, unit)
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    driver_waveform: DriverWaveform
    defines: tuple = ()           # (attribute, group, type)
    library_features: tuple = ()


UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
)


def _number(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise HeaderError(f"{where}: {what} is {text!r}, not a finite number")
    return value


def _numbers(text, what, where):
    return [_number(item.strip(), what, where) for item in text.split(",")]


def _required(group, name):
    attribute = group.attribute(name)
    if attribute is None:
        raise HeaderError(f"{group.where}: {group.kind} {group.name} has no {name}")
    return attribute


def read_header(path=None):
    path = Path(path) if path else kit.header_liberty()
    library = library_header(path)
    where = library.where
    values = {}

    for name in UNITS + ("delay_model",):
        values[name] = _required(library, name).value
    for name in NUMBERS:
        attribute = _required(library, name)
        values[name] = _number(attribute.value, name, f"{library.source}:{attribute.line}")

    load_units = library.complex_attributes("capacitive_load_unit")
    if not load_units:
        raise HeaderError(f"{where}: library {library.name} has no capacitive_load_unit")
    load_unit = load_units[0]
    if len(load_unit.value) != 2:
        raise HeaderError(f"{library.source}:{load_unit.line}: capacitive_load_unit needs a value and a unit")
    values["capacitive_load_unit"] = (
        _number(load_unit.value[0], "capacitive_load_unit", f"{library.source}:{load_unit.line}"),
        load_unit.value[1],
    )

    waveform = _driver_waveform(library)
    for edge in ("rise", "fall"):
        check_ramp(
            waveform,
            values[f"slew_lower_threshold_pct_{edge}"],
            values[f"slew_upper_threshold_pct_{edge}"],
            values["slew_derate_from_library"],
            f"{where} ({edge} thresholds)",
        )

    defines = tuple(tuple(args) for args in library.complex("define"))
    features = tuple(item for args in library.complex("library_features") for item in args)
    return Header(path=path, library=library.name, driver_waveform=waveform,
                  defines=defines, library_features=features, **values)


def _driver_waveform(library):
    waveforms = library.subgroups("normalized_driver_waveform")
    if not waveforms:
        raise HeaderError(f"{library.where}: library {library.name} has no normalized_driver_waveform")
    group = waveforms[0]
    table = {}
    for name in ("index_1", "index_2", "values"):
        found = group.complex_attributes(name)
        if not found:
            raise HeaderError(f"{group.where}: normalized_driver_waveform has no {name}")
        table[name] = found[0]
    slews = _numbers(" ,".join(table["index_1"].value), "index_1", f"{group.source}:{table['index_1'].line}")
    voltages = _numbers(" ,".join(table["index_2"].value), "index_2", f"{group.source}:{table['index_2'].line}")
    where = f"{group.source}:{table['values'].line}"
    rows = [_numbers(row, "values", where) for row in table["values"].value]
    if len(rows) != len(slews) or any(len(row) != len(voltages) for row in rows):
        raise HeaderError(f"{where}: normalized_driver_waveform values are not {len(slews)} rows of {len(voltages)}")
    return DriverWaveform(tuple(slews), tuple(voltages), tuple(tuple(row) for row in rows))


def check_ramp(waveform, lower, upper, derate, where):
    """Every row must run from rail to rail in slew * derate / (upper - lower) as a straight line."""
    if upper <= lower:
        raise HeaderError(f"{where}: slew thresholds {lower} and {upper} are not increasing")
    voltages = waveform.voltages
    if abs(voltages[0]) > RAMP_TOLERANCE or abs(voltages[-1] - 1) > RAMP_TOLERANCE:
        raise HeaderError(f"{where}: driver waveform voltages run from {voltages[0]} to {voltages[-1]}, not 0 to 1")
    for index, (slew, row) in enumerate(zip(waveform.slews, waveform.values), 1):
        full = slew * derate * 100 / (upper - lower)
        if full <= 0:
            raise HeaderError(f"{where}: driver waveform row {index} has slew {slew}")
        for voltage, time in zip(voltages, row):
            expected = voltage * full
            if abs(time - expected) > RAMP_TOLERANCE * full:
                raise HeaderError(
                    f"{where}: driver waveform row {index} (slew {slew} ns) is not a ramp: "
                    f"{time} at voltage {voltage} where {expected:.10g} is expected"
                )


# CELL GRIDS

DELAY_TABLES = ("cell_rise", "cell_fall")


@dataclass
class OutputGrid:
    pin: str
    related_pin: str
    table: str      # cell_rise or cell_fall
    slews: list     # index_1, ns
    loads: list     # index_2, pF


@dataclass
class CellGrids:
    cell: str
    outputs: dict         # output pin to OutputGrid
    max_transition: dict  # input pin to max_transition, where given


def pins(cell):
    """Every pin group of a cell with its direction; bus members take the bus direction."""
    found = []
    for group in cell.groups:
        if group.kind == "pin":
            found.append((group, group.simple("direction")))
        elif group.kind in ("bus", "bundle"):
            members = group.subgroups("pin") or [group]
            found.extend((pin, pin.simple("direction", group.simple("direction"))) for pin in members)
    return found


def _index(table, name, what):
    found = table.complex_attributes(name)
    if not found:
        raise HeaderError(f"{table.where}: {what} has no {name}")
    where = f"{table.source}:{found[0].line}"
    values = _numbers(" ,".join(found[0].value), name, where)
    if any(value < 0 for value in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise HeaderError(f"{where}: {what} {name} is not increasing from zero or above: {values}")
    return values


def output_grids(cell, path=None):
    path = Path(path) if path else kit.header_liberty()
    text = path.read_text()
    name = cell if _cell_pattern(cell).search(text) else kit.full_name(cell)
    group = _cell_group(text, path, name)
    outputs = {}
    max_transition = {}

    for pin, direction in pins(group):
        if direction is None:
            raise HeaderError(f"{pin.where}: pin {pin.name} of {name} has no direction")

        if direction == "input":
            attribute = pin.attribute("max_transition")
            if attribute is not None:
                max_transition[pin.name] = _number(attribute.value, "max_transition", f"{pin.source}:{attribute.line}")
            continue
        if direction != "output":
            continue

        table = related = None
        for timing in pin.subgroups("timing"):
            for candidate in timing.groups:
                if candidate.kind in DELAY_TABLES:
                    table, related = candidate, timing.simple("related_pin", "")
                    break
            if table is not None:
                break
        if table is None:
            raise HeaderError(f"{pin.where}: output pin {pin.name} of {name} has no cell_rise or cell_fall table")
        what = f"{name} pin {pin.name} {table.kind}"
        outputs[pin.name] = OutputGrid(pin.name, related, table.kind,
                                       _index(table, "index_1", what), _index(table, "index_2", what))

    if not outputs:
        raise HeaderError(f"{group.where}: cell {name} has no output pin")
    return CellGrids(name, outputs, max_transition)


# LEF AREA

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


def area(cell, path=None):
    """Cell area in um^2 from the MACRO's SIZE in the kit LEF."""
    path = Path(path) if path else kit.lef()
    name = kit.full_name(cell)
    text = path.read_text()
    start = re.search(r"^\s*MACRO\s+" + re.escape(name) + r"\s*$", text, re.MULTILINE)
    if not start:
        raise HeaderError(f"{path}: no MACRO {name}")
    end = re.compile(r"^\s*END\s+" + re.escape(name) + r"\s*$", re.MULTILINE).search(text, start.end())
    line = text.count("\n", 0, start.start()) + 1
    if not end:
        raise HeaderError(f"{path}:{line}: MACRO {name} has no END")
    size = SIZE.search(text, start.end(), end.start())
    if not size:
        raise HeaderError(f"{path}:{line}: MACRO {name} has no SIZE")
    where = f"{path}:{text.count(chr(10), 0, size.start()) + 1}"
    width = _number(size[1], "SIZE width", where)
    height = _number(size[2], "SIZE height", where)
    if width <= 0 or height <= 0:
        raise HeaderError(f"{where}: MACRO {name} has SIZE {width} BY {height}")
    return width * height
