# ----------------------------------------------------------------------------
# nldm.py  NLDM table lookup, bilinear with linear extrapolation
# ----------------------------------------------------------------------------

import numpy as np


class TableError(RuntimeError):
    pass


def _axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise TableError(f"{name} needs at least two values")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} must rise strictly")
    return axis


def _interval(axis, value):
    """Lower index of the interval used; the end intervals serve beyond the axis."""
    index = int(np.searchsorted(axis, value, side="right")) - 1
    return min(max(index, 0), axis.size - 2)


class Table:
    def __init__(self, index_1, index_2, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = _axis(index_2, "index_2")
        self.values = np.asarray(values, dtype=float)
        if self.values.shape != (self.index_1.size, self.index_2.size):
            raise TableError(f"values are {self.values.shape}, axes give "
                             f"{(self.index_1.size, self.index_2.size)}")
        if not np.all(np.isfinite(self.values)):
            raise TableError("values hold nan or inf")

    def lookup(self, x1, x2):
        """Value at (x1, x2), extrapolated linearly from the end intervals outside the grid."""
        if not (np.isfinite(x1) and np.isfinite(x2)):
            raise TableError("lookup point is not finite")
        i = _interval(self.index_1, x1)
        j = _interval(self.index_2, x2)
        x1_low, x1_high = self.index_1[i], self.index_1[i + 1]
        x2_low, x2_high = self.index_2[j], self.index_2[j + 1]
        u = (x1 - x1_low) / (x1_high - x1_low)
        v = (x2 - x2_low) / (x2_high - x2_low)
        corner = self.values
        return float((1 - u) * (1 - v) * corner[i, j] + u * (1 - v) * corner[i + 1, j]
                     + (1 - u) * v * corner[i, j + 1] + u * v * corner[i + 1, j + 1])

    def in_range(self, x1, x2):
        return (self.index_1[0] <= x1 <= self.index_1[-1]
                and self.index_2[0] <= x2 <= self.index_2[-1])


def error(table_value, reference):
    """Signed relative error of a table value against a reference, and the difference."""
    if reference == 0:
        raise TableError("reference value is zero")
    return (table_value - reference) / abs(reference), table_value - reference


def within(table_value, reference, pct, floor):
    """True when the difference is within pct of the reference or within floor, whichever is larger."""
    relative, absolute = error(table_value, reference)
    return abs(absolute) <= max(pct / 100.0 * abs(reference), floor)
