import bisect
import math


class GridError(Exception):
    pass


def _interval(index, value, what):
    """Lower corner of the interval that holds value; the first or last interval outside the grid."""
    if len(index) < 2:
        raise GridError(f"{what} index {index} has fewer than two points")
    if any(not math.isfinite(item) for item in index) or any(b <= a for a, b in zip(index, index[1:])):
        raise GridError(f"{what} index {index} is not increasing")
    if not math.isfinite(value):
        raise GridError(f"{what} {value} is not a finite number")
    return min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)


def interpolate(index_1, index_2, values, slew, load):
    """A table's value at (slew, load): bilinear inside the grid, linear from the last interval outside it.

    This is what OpenSTA does with a table of input_net_transition and total_output_net_capacitance.
    """
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise GridError(f"table is not {len(index_1)} by {len(index_2)}")
    row = _interval(index_1, slew, "slew")
    column = _interval(index_2, load, "load")
    x = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    y = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    corners = [values[row][column], values[row][column + 1], values[row + 1][column], values[row + 1][column + 1]]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in corners):
        raise GridError(f"table entries around slew {slew}, load {load} are {corners}")
    low = corners[0] + (corners[1] - corners[0]) * y
    high = corners[2] + (corners[3] - corners[2]) * y
    return low + (high - low) * x
