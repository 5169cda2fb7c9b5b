import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .liberty_reader import LibertyError, library_header

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KIT_TEMPERATURES = (-40.0, 125.0)  # C, range of the kit's device models
KIT_VOLTAGES = (1.28, 1.95)        # V, range of the kit's own sky130_fd_sc_hd corners
VOLTAGE_MATCH = 0.005              # V, a corner this close to a shipped one is shipped
TEMPERATURE_MATCH = 0.5            # C
MATCH_SLACK = 1e-9                 # keeps a difference of exactly the match inside it
CONDITIONS_TOLERANCE = 1e-6        # hd file name against its own operating_conditions

EXTRAPOLATION_NOTE = "temperature {temp} C lies outside the kit's {low} to {high} C and is extrapolated"
VOLTAGE_NOTE = "supply {vdd} V lies outside the {low} to {high} V of the kit's corners and is extrapolated"

CORNER = re.compile(r"(?P<process>[a-z]+)_(?P<sign>n?)(?P<whole>\d+)(?:p(?P<fraction>\d+))?C_(?P<volts>\d+)v(?P<decimals>\d+)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"
TRIPLE = re.compile(rf"(?P<process>[a-z]+):(?P<vdd>{NUMBER}):(?P<temp>{NUMBER})")
HD_FILE = re.compile(rf"{re.escape(kit.PREFIX)}(?P<corner>[^_]+_[^_]+_[^_.]+)(?P<suffix>(?:_[A-Za-z]\w*)*)\.lib")
PROCESS_LABEL = re.compile(r"(?:^|_)((?:tt|ss|ff|sf|fs)(?:_(?:tt|ss|ff|sf|fs))?)(?=_)", re.IGNORECASE)


class CornerError(Exception):
    pass


class ShippedCorner(Exception):
    def __init__(self, corner, path):
        self.corner = corner
        self.path = Path(path)
        super().__init__(f"corner {corner.name} ships with the kit in {self.path}")


# CORNERS

def _plain(value, what):
    """Shortest decimal text of a float, without exponent or trailing .0."""
    if not math.isfinite(value):
        raise CornerError(f"{what} {value} is not a number")
    text = repr(float(value))
    if "e" in text:
        raise CornerError(f"{what} {value} cannot be written in a corner name")
    return text[:-2] if text.endswith(".0") else text


def kit_name(process, vdd, temp):
    """The corner as the kit writes it, such as tt_105C_1v70 or ss_n40C_1v28."""
    whole, _, fraction = _plain(abs(temp), "temperature").partition(".")
    sign = "n" if temp < 0 else ""
    temperature = sign + whole.zfill(2 if sign else 3) + (f"p{fraction}" if fraction else "")
    volts, _, decimals = _plain(vdd, "voltage").partition(".")
    return f"{process}_{temperature}C_{volts}v{decimals.ljust(2, '0')}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float   # V
    temp: float  # C

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CornerError(f"process {self.process!r} is not one of {', '.join(PROCESSES)}")
        if not self.vdd > 0:
            raise CornerError(f"supply {self.vdd} V is not positive")
        if not self.temp > -273.15:
            raise CornerError(f"temperature {self.temp} C is below absolute zero")
        expected = kit_name(self.process, self.vdd, self.temp)
        if self.name != expected:
            raise CornerError(f"corner name {self.name} does not match {expected}")


def make(process, vdd, temp):
    vdd = float(vdd)
    temp = float(temp) + 0.0  # no negative zero
    return Corner(kit_name(process, vdd, temp), process, vdd, temp)


def parse(text):
    """A corner from tt_105C_1v70 or tt:1.70:105 (process:volts:celsius)."""
    stripped = text.strip()
    found = CORNER.fullmatch(stripped)
    if found:
        temp = float(found["whole"] + "." + (found["fraction"] or "0"))
        if found["sign"]:
            temp = -temp
        vdd = float(found["volts"] + "." + found["decimals"])
        process = found["process"]
    else:
        found = TRIPLE.fullmatch(stripped)
        if not found:
            raise CornerError(f"{text!r} is not a corner (tt_105C_1v70 or tt:1.70:105)")
        process, vdd, temp = found["process"], float(found["vdd"]), float(found["temp"])
    if process not in PROCESSES:
        raise CornerError(f"{text!r} has process {process!r}, not one of {', '.join(PROCESSES)}")
    try:
        return make(process, vdd, temp)
    except CornerError as error:
        raise CornerError(f"{text!r}: {error}") from None


def extrapolated(corner):
    low, high = KIT_TEMPERATURES
    return not low <= corner.temp <= high


def extrapolation_note(corner):
    """The sentence for the terminal, the Liberty comment and the run report, or None."""
    notes = []
    if extrapolated(corner):
        low, high = KIT_TEMPERATURES
        notes.append(EXTRAPOLATION_NOTE.format(temp=_plain(corner.temp, "temperature"),
                                               low=_plain(low, "temperature"), high=_plain(high, "temperature")))
    low, high = KIT_VOLTAGES
    if not low <= corner.vdd <= high:
        notes.append(VOLTAGE_NOTE.format(vdd=_plain(corner.vdd, "voltage"), low=_plain(low, "voltage"),
                                         high=_plain(high, "voltage")))
    return ", and ".join(notes) or None


# KIT LIBERTY FILES

@dataclass(frozen=True)
class LibertyFile:
    library: str
    path: Path
    file: str             # relative to the library's lib folder
    status: str           # corner, read or not read
    process: str = None   # hd from the name, other libraries from the name where it has one
    voltages: tuple = ()  # V, from operating_conditions
    temperature: float = None
    conditions: str = ""  # operating_conditions group name
    corner: Corner = None  # hd files only
    suffix: str = ""      # hd name suffix such as _ccsnoise
    reason: str = ""      # why a file is not read, or where its name disagrees


def _conditions(library, source):
    """The operating_conditions group in force: the default one, or the only one."""
    groups = library.subgroups("operating_conditions")
    default = library.simple("default_operating_conditions")
    if default is not None:
        chosen = [group for group in groups if group.name == default]
        if not chosen:
            raise CornerError(f"{source}: default_operating_conditions {default} names no operating_conditions group")
        return chosen[0]
    if len(groups) != 1:
        raise CornerError(f"{source}: {len(groups)} operating_conditions groups and no default_operating_conditions")
    return groups[0]


def _value(group, name, source):
    attribute = group.attribute(name)
    if attribute is None:
        raise CornerError(f"{source}:{group.line}: {group.kind} {group.name} has no {name}")
    try:
        value = float(attribute.value)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CornerError(f"{source}:{attribute.line}: {name} is {attribute.value!r}, not a finite number")
    return value


def _read_hd(path, relative):
    source = str(path)
    found = HD_FILE.fullmatch(path.name)
    if not found:
        raise CornerError(f"{source}: file name does not name a {kit.LIBRARY} corner")
    try:
        corner = parse(found["corner"])
    except CornerError as error:
        raise CornerError(f"{source}: file name does not name a corner: {error}") from None

    try:
        library = library_header(path)
    except (LibertyError, OSError, UnicodeDecodeError) as error:
        raise CornerError(f"{source}: cannot read the header: {error}") from None
    conditions = _conditions(library, source)

    # the name must agree with the file's own conditions
    checks = [
        ("operating_conditions voltage", _value(conditions, "voltage", source), corner.vdd),
        ("operating_conditions temperature", _value(conditions, "temperature", source), corner.temp),
    ]
    if library.attribute("nom_voltage") is not None:
        checks.append(("nom_voltage", _value(library, "nom_voltage", source), corner.vdd))
    if library.attribute("nom_temperature") is not None:
        checks.append(("nom_temperature", _value(library, "nom_temperature", source), corner.temp))
    for what, value, expected in checks:
        if abs(value - expected) > CONDITIONS_TOLERANCE:
            raise CornerError(f"{source}: {what} is {value:g} but the file name says {corner.name}")

    return LibertyFile(
        library=kit.LIBRARY, path=path, file=relative, status="corner", process=corner.process,
        voltages=(corner.vdd,), temperature=corner.temp, conditions=conditions.name, corner=corner,
        suffix=found["suffix"],
    )


def _name_disagrees(path, voltages, temperature):
    """A note when the io naming (temperature and rails) does not hold the file's own conditions."""
    stem = path.stem
    temperatures = [(-1 if sign else 1) * float(number) for sign, number in re.findall(r"_(n?)(\d+)C(?=_|$)", stem)]
    rails = [float(f"{volts}.{decimals}") for volts, decimals in re.findall(r"_(\d+)[vV](\d+)(?=_|$)", stem)]
    rails += [float(f"{volts}.{decimals}") for volts, decimals in re.findall(r"_(\d+)p(\d+)V(?=_|$)", stem)]
    notes = []
    if temperatures and all(abs(value - temperature) > CONDITIONS_TOLERANCE for value in temperatures):
        notes.append(f"name says {temperatures[0]:g} C")
    if rails and any(all(abs(rail - voltage) > CONDITIONS_TOLERANCE for rail in rails) for voltage in voltages):
        notes.append(f"name says {', '.join(f'{rail:g}' for rail in rails)} V")
    return ", ".join(notes)


def _read_other(path, library_name, relative):
    label = PROCESS_LABEL.search(path.stem)
    process = label[1].lower() if label else None
    try:
        library = library_header(path)
        groups = library.subgroups("operating_conditions")
        if not groups:
            raise CornerError(f"{path}: no operating_conditions before the first cell")
        conditions = _conditions(library, str(path))
        voltages = tuple(_value(group, "voltage", str(path)) for group in groups)
        temperature = _value(conditions, "temperature", str(path))
    except (CornerError, LibertyError, OSError, UnicodeDecodeError) as error:
        return LibertyFile(library_name, path, relative, "not read", process, reason=str(error))
    return LibertyFile(
        library_name, path, relative, "read", process, voltages, temperature, conditions.name,
        reason=_name_disagrees(path, voltages, temperature),
    )


def _liberty_files(folder):
    if not folder.is_dir():
        return []
    return sorted(folder.rglob("*.lib"), key=lambda path: str(path.relative_to(folder)))


def hd_files(pdk=None):
    """The sky130_fd_sc_hd rows, read strictly."""
    folder = kit.liberty_dir(pdk)
    paths = _liberty_files(folder)
    if not paths:
        raise CornerError(f"no {kit.LIBRARY} Liberty files under {folder}")
    return [_read_hd(path, str(path.relative_to(folder))) for path in paths]


def list_corners(pdk=None):
    """One row for every Liberty file under libs.ref/*/lib/."""
    hd = hd_files(pdk)
    rows = []
    for library_dir in sorted(kit.ref(pdk).iterdir()):
        if library_dir.name == kit.LIBRARY:
            rows.extend(hd)
            continue
        folder = library_dir / "lib"
        for path in _liberty_files(folder):
            rows.append(_read_other(path, library_dir.name, str(path.relative_to(folder))))
    return rows


def table(rows):
    """Rows as aligned text lines for the terminal."""
    lines = [("library", "file", "process", "voltages", "temperature", "status")]
    for row in rows:
        voltages = ", ".join(f"{voltage:g}" for voltage in row.voltages)
        temperature = "" if row.temperature is None else f"{row.temperature:g}"
        status = f"{row.status} ({row.reason})" if row.reason else row.status
        lines.append((row.library, row.file, row.process or "", voltages, temperature, status))
    widths = [max(len(line[column]) for line in lines) for column in range(5)]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)) + "  " + line[5] for line in lines]


# SHIPPED CORNERS

def shipped(corner, pdk=None):
    """The hd file that ships this corner, or None."""
    rows = sorted(hd_files(pdk), key=lambda row: (row.suffix != "", row.file))
    for row in rows:
        if (row.corner.process == corner.process
                and abs(row.corner.vdd - corner.vdd) <= VOLTAGE_MATCH + MATCH_SLACK
                and abs(row.corner.temp - corner.temp) <= TEMPERATURE_MATCH + MATCH_SLACK):
            return row.path
    return None


def refuse_shipped(corner, pdk=None):
    path = shipped(corner, pdk)
    if path is not None:
        raise ShippedCorner(corner, path)
