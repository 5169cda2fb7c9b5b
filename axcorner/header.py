import math
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .liberty_reader import LibertyError, cell_group, cell_pattern, library_header

RAMP_TOLERANCE = 1e-6  # relative to the row's full ramp time


class HeaderError(LibertyError):
    pass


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


UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
NUMBERS = THRESHOLDS + ("nom_process", "nom_voltage", "nom_temperature")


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

    return Header(path=path, library=library.name, driver_waveform=waveform,
                  **values)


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
    name = cell if cell_pattern(cell).search(text) else kit.full_name(cell)
    group = cell_group(text, path, name)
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
