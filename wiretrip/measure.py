# ----------------------------------------------------------------------------
# measure.py  delay, slew and charge from sampled waveforms
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(RuntimeError):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("waveform and time axis differ in shape or are too short")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time axis is not monotonic")
    return time, values


def crossings(time, values, level, edge):
    """Every time the waveform crosses level in the direction of edge."""
    time, values = _check(time, values)
    below = values < level
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    elif edge == "fall":
        index = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    span = values[index + 1] - values[index]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / span


def cross(time, values, level, edge, after=0.0):
    found = crossings(time, values, level, edge)
    found = found[found >= after]
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.4g} after {after:.4g}")
    return found[0]


def delay(time, vin, vout, vdd, in_edge, out_edge, in_pct, out_pct, after=0.0):
    """Input crossing at in_pct of vdd to the first output crossing at out_pct."""
    t_in = cross(time, vin, vdd * in_pct / 100.0, in_edge, after)
    t_out = cross(time, vout, vdd * out_pct / 100.0, out_edge, after)
    return t_out - t_in


def slew(time, vout, vdd, out_edge, lower_pct, upper_pct, derate, after=0.0):
    """Time between the slew thresholds, divided by the derate."""
    if not 0.0 < lower_pct < upper_pct < 100.0:
        raise MeasureError(f"slew thresholds {lower_pct}/{upper_pct} are not a valid pair")
    if derate <= 0:
        raise MeasureError("slew derate must be positive")
    lower = vdd * lower_pct / 100.0
    upper = vdd * upper_pct / 100.0
    if out_edge == "rise":
        t_end = cross(time, vout, upper, "rise", after)
        starts = crossings(time, vout, lower, "rise")
    else:
        t_end = cross(time, vout, lower, "fall", after)
        starts = crossings(time, vout, upper, "fall")
    starts = starts[(starts <= t_end) & (starts >= after)]
    if starts.size == 0:
        raise MeasureError(f"no {out_edge} start crossing before {t_end:.4g}")
    return (t_end - starts[-1]) / derate


def charge(time, current, start, stop):
    """Integral of current from start to stop, by the trapezoid rule."""
    time, current = _check(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("charge window lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def settled(values_at, vdd, expected, tolerance=0.01):
    """True when the value lies within tolerance of vdd from its expected rail."""
    target = vdd if expected else 0.0
    return abs(values_at - target) <= tolerance * vdd
