import pytest

from axcorner import grid
from axcorner.grid import GridError

SLEWS = [0.01, 0.1, 0.5, 1.5]
LOADS = [0.0005, 0.01, 0.05]
# every entry differs, so a swapped axis or corner changes the result
VALUES = [[0.020, 0.031, 0.070],
          [0.026, 0.040, 0.083],
          [0.048, 0.066, 0.121],
          [0.090, 0.115, 0.190]]


def test_grid_points_are_returned_as_written():
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert grid.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[row][column])


def test_off_the_grid_in_both_axes_by_hand():
    # slew 0.3 is half way from 0.1 to 0.5, and the load a fifth of the way from 0.0005 to 0.01
    slew, load = 0.3, 0.0005 + 0.2 * (0.01 - 0.0005)
    low = 0.026 + 0.2 * (0.040 - 0.026)             # row 0.1
    high = 0.048 + 0.2 * (0.066 - 0.048)            # row 0.5
    assert grid.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(low + 0.5 * (high - low), rel=1e-12)


def test_last_interval_in_both_axes_by_hand():
    slew, load = 1.25, 0.04                          # 3/4 into the last slew interval, 3/4 into the last load one
    low = 0.066 + 0.75 * (0.121 - 0.066)
    high = 0.115 + 0.75 * (0.190 - 0.115)
    assert grid.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(low + 0.75 * (high - low), rel=1e-12)


def test_beyond_the_grid_extends_the_last_interval():
    slew, load = 2.0, 0.0005                          # half an interval past the last slew
    assert grid.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(0.090 + 0.5 * (0.090 - 0.048))
    below = grid.interpolate(SLEWS, LOADS, VALUES, 0.01, 0.0)
    assert below == pytest.approx(0.020 - (0.0005 / 0.0095) * (0.031 - 0.020))


@pytest.mark.parametrize("index_1, index_2, values, slew", [
    ([0.01], LOADS, VALUES[:1], 0.01),
    ([0.1, 0.01, 0.5, 1.5], LOADS, VALUES, 0.3),
    (SLEWS, LOADS, VALUES[:3], 0.3),
    (SLEWS, LOADS, [row[:] for row in VALUES[:2]] + [[0.048, float("nan"), 0.121], VALUES[3]], 0.3),
    (SLEWS, LOADS, VALUES, float("inf")),
])
def test_garbled_table_or_point_fails(index_1, index_2, values, slew):
    with pytest.raises(GridError):
        grid.interpolate(index_1, index_2, values, slew, 0.005)
