# ----------------------------------------------------------------------------
# otherload.py  arcs whose timing follows another output's load
# ----------------------------------------------------------------------------
#
# A cell with two outputs is characterised with both outputs carrying the
# table's load. Where an input switches one output through the other (FAx1
# SN through CON), that output's delay follows the other output's load, which
# no Liberty form that OpenSTA 3.1.0 reads without a warning can carry. Such a
# pin pair is left out of the written library whole, default and every side
# state, because the states that remain would time it with the wrong sense.

import glob
import json
import math
import os

from . import header as headermod

# Arc bound of the specification: 5 % or 2 ps, whichever is larger.
ARC_PCT = 5.0
ARC_PS = 2.0

KINDS = ("delay", "slew")


class OtherLoadError(RuntimeError):
    pass


def pair_name(cell, related, pin):
    """The name that a left-out pin pair stands under: CELL/RELATED->PIN."""
    return f"{cell}/{related}->{pin}"


def _figure(row, key, where):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OtherLoadError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


def judge(rows, time_scale, cell="cell"):
    """Worst delay and slew error of every pin pair over its other-load runs, and whether it leaves.

    rows hold, per run, the pair (input, output), its side state and output edge, the point, the
    other outputs' loads, and the table's and the run's delay and slew in the library's time unit;
    time_scale is that unit in seconds. A pair leaves when the delay of any of its runs misses the
    arc bound: its output then switches through the other output. Returns {(input, output):
    {"delay": row, "slew": row, "leaves": bool}}, each row with error_pct, error_ps and ratio."""
    if not rows:
        raise OtherLoadError(f"{cell}: no other-load run")
    floor = ARC_PS * 1e-12 / time_scale
    pairs = {}
    for number, row in enumerate(rows, 1):
        where = f"{cell} other-load run {number}"
        if not isinstance(row, dict) or not row.get("input") or not row.get("output"):
            raise OtherLoadError(f"{where}: no pin pair")
        if not isinstance(row.get("other"), dict) or not row["other"]:
            raise OtherLoadError(f"{where}: no other output's load")
        entry = pairs.setdefault((row["input"], row["output"]), {"delay": None, "slew": None})
        for kind in KINDS:
            table, run = _figure(row, f"table_{kind}", where), _figure(row, f"run_{kind}", where)
            # a delay can be negative where the output crosses before a slow input does; a slew cannot
            if kind == "slew" and min(table, run) <= 0:
                raise OtherLoadError(f"{where}: a slew of {min(table, run)!r} is not positive")
            difference = table - run
            figure = {"side": row.get("side"), "when": row.get("when"), "edge": row.get("edge"),
                      "slew": row.get("slew"), "load": row.get("load"), "other": row["other"],
                      "table": table, "run": run,
                      "error_pct": 100.0 * difference / abs(run) if run else math.copysign(math.inf, difference),
                      "error_ps": difference * time_scale / 1e-12,
                      "ratio": abs(difference) / max(ARC_PCT / 100.0 * abs(run), floor)}
            if entry[kind] is None or figure["ratio"] > entry[kind]["ratio"]:
                entry[kind] = figure
    for entry in pairs.values():
        entry["leaves"] = entry["delay"]["ratio"] > 1.0
    return pairs


def result_pairs(result):
    """judge() of one characterisation result; {} for a cell with one output."""
    if len(result.get("outputs", [])) < 2:
        return {}
    figures = result.get("other_load")
    if not isinstance(figures, list):
        raise OtherLoadError(f"{result.get('cell')} at {result.get('corner')}: a cell with "
                             f"{len(result['outputs'])} outputs has no other-load runs")
    try:
        units = result["header"]["units"]
        to_ps, _ = headermod.unit_scales(units.get("time_unit"), units.get("capacitive_load_unit"), result.get("cell"))
    except (KeyError, TypeError, AttributeError, headermod.HeaderError) as error:
        raise OtherLoadError(f"{result.get('cell')}: no readable time unit ({error})") from None
    return judge(figures, to_ps * 1e-12, f"{result.get('cell')} at {result.get('corner')}")


def left_out(build_dir, cell):
    """Pin pairs of a cell that leave the written library at every corner of the build: those that
    leave at any corner whose result the build holds, so that every corner's library of the cell
    carries the same timing groups. Returns {(input, output): {"corner", "delay", "slew"}}, the
    figures of the corner where the delay errs most."""
    found = {}
    for path in sorted(glob.glob(os.path.join(build_dir, "char", "*", f"{cell}.json"))):
        try:
            with open(path) as handle:
                result = json.load(handle)
        except (OSError, ValueError) as error:
            raise OtherLoadError(f"cannot read {path}: {error}") from None
        for pair, entry in result_pairs(result).items():
            if not entry["leaves"]:
                continue
            if pair not in found or entry["delay"]["ratio"] > found[pair]["delay"]["ratio"]:
                found[pair] = {"corner": result.get("corner"), "delay": entry["delay"], "slew": entry["slew"]}
    return found
