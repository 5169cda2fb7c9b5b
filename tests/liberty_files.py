from pathlib import Path

from axcorner.liberty_reader import LibertyError, cell_group, read_groups


def read_liberty(path):
    """The library group of a whole Liberty file."""
    path = Path(path)
    groups = read_groups(path.read_text(), str(path))
    libraries = [group for group in groups if group.kind == "library"]
    if len(groups) != 1 or not libraries:
        raise LibertyError(f"{path}: expected one library group, found {[group.kind for group in groups]}")
    return libraries[0]


def find_cell(path, cell):
    """The named cell group, parsed alone from the file text."""
    path = Path(path)
    return cell_group(path.read_text(), path, cell)
