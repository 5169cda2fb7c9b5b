import os
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"

# the cells the library holds so far
CELLS = [
    "sky130_fd_sc_hd__clkinv_8",
    "sky130_fd_sc_hd__nand4b_2",
    "sky130_fd_sc_hd__o2bb2ai_1",
]


class KitError(Exception):
    pass


def root(pdk=None):
    """The sky130A folder, from PDK_ROOT and PDK (default sky130A)."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    name = pdk or os.environ.get("PDK") or "sky130A"
    path = Path(base) / name
    if not (path / "libs.ref").is_dir():
        raise KitError(f"no kit named {name} under {base}")
    return path


def ref(pdk=None):
    return root(pdk) / "libs.ref"


def cells_dir(pdk=None):
    return ref(pdk) / LIBRARY


def liberty_dir(pdk=None):
    return cells_dir(pdk) / "lib"


def header_liberty(pdk=None):
    return liberty_dir(pdk) / f"{LIBRARY}__tt_025C_1v80.lib"


def schematic(pdk=None):
    return cells_dir(pdk) / "spice" / f"{LIBRARY}.spice"


def lef(pdk=None):
    return cells_dir(pdk) / "lef" / f"{LIBRARY}.lef"


def verilog(pdk=None):
    return cells_dir(pdk) / "verilog" / f"{LIBRARY}.v"


def mag_dir(pdk=None):
    return cells_dir(pdk) / "mag"


def magicrc(pdk=None):
    return root(pdk) / "libs.tech" / "magic" / "sky130A.magicrc"


def models(pdk=None):
    return root(pdk) / "libs.tech" / "combined" / "sky130.lib.spice"


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def cell(name, pdk=None):
    """The full name of a cell of the library that has a layout in the kit."""
    if "__" in name and not name.startswith(PREFIX):
        raise KitError(f"{name} is a cell of {name.split('__')[0]}, not of {LIBRARY}")
    full = full_name(name)
    if not (mag_dir(pdk) / f"{full}.mag").is_file():
        raise KitError(f"{LIBRARY} has no cell {short_name(full)} (no layout {full}.mag in the kit)")
    return full


def short_name(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell
