from collections import Counter

import pytest

from coobiq import capbank


def test_unit_counts_are_the_ratio_set():
    counts = Counter(array for _, _, array in capbank.units() if array)
    assert counts == capbank.COUNTS
    assert sum(counts.values()) == 79


def test_plan_is_a_full_grid():
    rows = capbank.grid()
    assert len({len(row) for row in rows}) == 1
    assert set(key for line in capbank.PLAN.split() for key in line) <= set(capbank.KEYS)


@pytest.mark.parametrize("array", list(capbank.COUNTS))
def test_centroid_on_the_centre(array):
    # an even array lands exactly on the centre, an odd one within half a pitch in each axis
    row, column = capbank.centroid(array)
    centre_row, centre_column = capbank.centre()
    bound = 1e-9 if capbank.COUNTS[array] % 2 == 0 else 0.5
    assert abs(row - centre_row) <= bound
    assert abs(column - centre_column) <= bound


def test_ring_of_dummies():
    rows = capbank.grid()
    edge = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    assert all(array is None for array in edge)


def test_inner_grid_is_point_symmetric_but_for_the_odd_arrays_lone_units():
    rows = capbank.grid()
    last_row, last_column = len(rows) - 1, len(rows[0]) - 1
    unlike = [(row, column) for row, column, array in capbank.units()
              if array != rows[last_row - row][last_column - column]]
    assert all(capbank.COUNTS[rows[row][column]] % 2 for row, column in unlike)
    assert len(unlike) <= 2
