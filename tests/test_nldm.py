# ----------------------------------------------------------------------------
# test_nldm.py  table lookup off the grid and past its edges
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT  # noqa: F401
from wiretrip import nldm

# 3x3 table whose corners all differ, and not a plane: v = 2 s + 3 c + s c / 10 + s^2 / 100
SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0]
VALUES = [[2 * s + 3 * c + s * c / 10 + s * s / 100 for c in LOADS] for s in SLEWS]
# rows: 10 -> 25, 29, 37 ; 20 -> 49, 54, 64 ; 40 -> 103, 110, 124


@pytest.fixture
def table():
    return nldm.Table(SLEWS, LOADS, VALUES)


def test_corner_values_all_differ():
    flat = [value for row in VALUES for value in row]
    assert len(set(flat)) == len(flat)


def test_grid_points(table):
    assert table.lookup(20.0, 2.0) == pytest.approx(54.0)
    assert table.lookup(40.0, 4.0) == pytest.approx(124.0)


def test_off_grid_both_axes_first_interval(table):
    # s = 15 is halfway, c = 1.25 is a quarter: at c = 1.25, 26 and 50.25; halfway 38.125
    assert table.lookup(15.0, 1.25) == pytest.approx(38.125, abs=1e-9)


def test_off_grid_last_interval(table):
    # s = 30 (u = 0.5), c = 3 (v = 0.5) in the last cell: mean of 54, 64, 110, 124
    assert table.lookup(30.0, 3.0) == pytest.approx(88.0, abs=1e-9)


def test_past_last_index_extrapolates(table):
    # s = 60: u = 2 in the last slew interval; c = 6: v = 2 in the last load interval
    # along c at s = 20: 54 + 2 * 10 = 74 ; at s = 40: 110 + 2 * 14 = 138
    # along s: 74 + 2 * 64 = 202 (clipping to the edge would give 124)
    assert table.lookup(60.0, 6.0) == pytest.approx(202.0, abs=1e-9), \
        "lookup past the last index must extrapolate linearly"


def test_below_first_index_extrapolates(table):
    # s = 5 (u = -0.5), c = 0.5 (v = -0.5) from the first cell
    # at s = 10: 25 - 0.5 * 4 = 23 ; at s = 20: 49 - 0.5 * 5 = 46.5 ; along s: 23 - 0.5 * 23.5
    assert table.lookup(5.0, 0.5) == pytest.approx(11.25, abs=1e-9)


def test_in_range(table):
    assert table.in_range(40.0, 4.0)
    assert not table.in_range(40.001, 4.0)
    assert not table.in_range(10.0, 0.999)


@pytest.mark.parametrize("slews, loads, values", [
    ([10, 10, 40], LOADS, VALUES),
    ([40, 20, 10], LOADS, VALUES),
    (SLEWS, LOADS, VALUES[:2]),
    (SLEWS, LOADS, [[1, 2, float("nan")], [1, 2, 3], [1, 2, 3]]),
    ([10], [1], [[1]]),
])
def test_garbled_tables_fail(slews, loads, values):
    with pytest.raises(nldm.TableError):
        nldm.Table(slews, loads, values)


def test_nan_lookup_fails(table):
    with pytest.raises(nldm.TableError):
        table.lookup(float("nan"), 1.0)


def test_within_bound():
    # 5 % of 100 ps is 5 ps; 2 ps floor below 40 ps
    assert nldm.within(104.99, 100.0, 5, 2)
    assert not nldm.within(105.01, 100.0, 5, 2)
    assert nldm.within(11.99, 10.0, 5, 2)
    assert not nldm.within(12.01, 10.0, 5, 2)
    assert not nldm.within(94.99, 100.0, 5, 2)
