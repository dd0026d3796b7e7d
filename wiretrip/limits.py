# ----------------------------------------------------------------------------
# limits.py  max_transition and max_capacitance from extrapolation error
# ----------------------------------------------------------------------------

import csv
import json
import math
import os
import resource
import traceback
from dataclasses import dataclass

from . import characterize
from . import checks
from . import kit as kitmod
from . import liberty
from . import measure
from . import spice

MULTIPLES = (1.25, 1.5, 2.0, 3.0, 4.0)
BOUND_PCT = 5.0
FLOOR_PS = 2.0

KINDS = ("max_transition", "max_capacitance")
EDGES = ("rise", "fall")
QUANTITIES = (("delay", "cell"), ("slew", "transition"))
STEPS = (1.0,) + MULTIPLES

MISS_COLUMNS = ["cell", "pin", "kind", "input", "output", "when", "edge", "quantity", "slew_ps", "load_ff",
                "table_ps", "direct_ps", "error_ps", "error_pct"]
DEFAULT_WHEN = "default"


class LimitError(RuntimeError):
    pass


class DirectRunError(LimitError):
    """A direct run that did not give a number."""


# ---------------------------------------------------------------- the rule
def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitError(f"{what} is not a finite number: {value!r}")
    return float(value)


def passes(table_value, direct_value):
    """Table value within 5 % or 2 ps of its direct run, whichever is larger; both in ps."""
    table_value = _number(table_value, "table value")
    direct_value = _number(direct_value, "direct value")
    return abs(table_value - direct_value) <= max(BOUND_PCT / 100.0 * abs(direct_value), FLOOR_PS)


def limit_multiple(passed):
    """Largest candidate that passes with every smaller candidate passing too, 1.0 when 1.25 misses."""
    missing = [multiple for multiple in MULTIPLES if multiple not in passed]
    if missing:
        raise LimitError("no verdict for candidate " + ", ".join(f"{value:g}" for value in missing))
    limit = 1.0
    for multiple in MULTIPLES:
        if not isinstance(passed[multiple], bool):
            raise LimitError(f"verdict of candidate {multiple:g} is not true or false: {passed[multiple]!r}")
        if not passed[multiple]:
            break
        limit = multiple
    return limit


def step_down(multiple):
    """The candidate below multiple; the last index (1.0) has none."""
    if multiple not in STEPS:
        raise LimitError(f"{multiple!r} is no candidate multiple")
    position = STEPS.index(multiple)
    if position == 0:
        raise LimitError("a limit at the last index cannot step down")
    return STEPS[position - 1]


# ---------------------------------------------------------------- written tables
@dataclass(frozen=True)
class Group:
    """One written timing group: an arc's default (when None, over every state) or one state's."""
    input: str
    output: str
    when: object
    states: tuple

    @property
    def label(self):
        return self.when or DEFAULT_WHEN


def in_edge(state, out_edge):
    if state["sense"] == "positive_unate":
        return out_edge
    return "fall" if out_edge == "rise" else "rise"


def _check_envelope(result, arc):
    # The result keeps no note of which state gave a default entry. The default is the entry-by-entry
    # largest of the state tables (characterize.default_tables), so its value at a new point is the
    # largest direct run over the states there, and the result must bear that out on its own grid.
    for key, default in arc["default"].items():
        if key.startswith("heldout_"):
            continue
        states = [state["tables"][key] for state in arc["states"]]
        for i, row in enumerate(default):
            for j, value in enumerate(row):
                if value != max(table[i][j] for table in states):
                    raise LimitError(f"{result['cell']} {arc['input']}->{arc['output']}: default {key} at "
                                     f"[{i}][{j}] is not the largest of its states")


def written_groups(result, tables, source):
    """Every timing group that the written library holds for the result, with its four tables."""
    cell = result["cell"]
    groups = []
    for arc in result["arcs"]:
        _check_envelope(result, arc)
        found = [Group(arc["input"], arc["output"], None, tuple(arc["states"]))]
        if len(result["inputs"]) > 1:
            found += [Group(arc["input"], arc["output"], state["when"], (state,)) for state in arc["states"]]
        for group in found:
            for edge in EDGES:
                for _, prefix in QUANTITIES:
                    key = (cell, group.output, group.input, group.when, table_kind(prefix, edge))
                    if key not in tables:
                        raise LimitError(f"{source}: table {key} is missing")
        groups += found
    return groups


def table_kind(prefix, edge):
    return f"cell_{edge}" if prefix == "cell" else f"{edge}_transition"


def _same_axis(values, index, scale, what):
    if len(values) != len(index) or any(abs(value * scale - found) > 1e-5 * abs(found)
                                        for value, found in zip(values, index)):
        raise LimitError(f"{what} of the written library {list(index)} is not the characterised grid")


def grids(result, tables, groups):
    """{output: (slews, loads)} in the library's units, checked against the written tables."""
    to_ps, to_ff = checks.unit_scales(result)
    found = {}
    for group in groups:
        slews, loads = liberty.output_grid(result, group.output)
        for edge in EDGES:
            for _, prefix in QUANTITIES:
                table = tables[(result["cell"], group.output, group.input, group.when, table_kind(prefix, edge))]
                where = f"{result['cell']} {group.input}->{group.output} {group.label}"
                _same_axis(slews, table.index_1, to_ps, f"{where} slew index")
                _same_axis(loads, table.index_2, to_ff, f"{where} load index")
        found[group.output] = (list(slews), list(loads))
    return found


def held(axis):
    """First, middle and last index value; the middle is the characteriser's centre."""
    return sorted({axis[0], axis[len(axis) // 2], axis[-1]})


# ---------------------------------------------------------------- judging
class Judge:
    """Tables of one cell against its direct runs.

    direct(pin, side, edge, slew, load) gives {output: {"edge", "delay", "slew"}} in ps for a run at a
    slew and load in the library's units, or raises DirectRunError."""

    def __init__(self, result, tables, direct, source):
        self.result = result
        self.cell = result["cell"]
        self.tables = tables
        self.direct = direct
        self.to_ps, self.to_ff = checks.unit_scales(result)
        self.groups = written_groups(result, tables, source)
        self.grids = grids(result, tables, self.groups)
        self.runs = {}

    def run(self, pin, side, edge, slew, load, output, what):
        key = (pin, side, edge, round(slew, 9), round(load, 9))
        where = (f"{self.cell}: {what}, direct run of input {pin} {edge}, side {side}, at "
                 f"{slew * self.to_ps:g} ps, {load * self.to_ff:g} fF")
        if key not in self.runs:
            try:
                self.runs[key] = self.direct(pin, side, edge, slew, load)
            except DirectRunError as error:
                raise LimitError(f"{where} failed: {error}") from None
        numbers = self.runs[key].get(output)
        if numbers is None:
            raise LimitError(f"{where} gave no {output}")
        for quantity, _ in QUANTITIES:
            _number(numbers.get(quantity), f"{where}: {output} {quantity}")
        return numbers

    def misses(self, group, slew, load, limit_pin=None, kind=None):
        """Rows of every delay and slew of a group, both edges, beyond the bound at one point; the corner
        try gives no pin or kind, which the step that a miss causes fills in."""
        what = f"{kind} of {limit_pin}" if kind else f"corner try of {group.input}->{group.output}"
        rows = []
        for edge in EDGES:
            direct = {}
            for state in group.states:
                numbers = self.run(group.input, state["side"], in_edge(state, edge), slew, load, group.output, what)
                if numbers["edge"] != edge:
                    raise LimitError(f"{self.cell}: input {group.input} with side {state['side']} gave a "
                                     f"{numbers['edge']} output {group.output} where {edge} was expected")
                for quantity, _ in QUANTITIES:
                    direct[quantity] = max(direct.get(quantity, -math.inf), numbers[quantity])
            for quantity, prefix in QUANTITIES:
                table = self.tables[(self.cell, group.output, group.input, group.when, table_kind(prefix, edge))]
                value = table.lookup(slew * self.to_ps, load * self.to_ff)
                if passes(value, direct[quantity]):
                    continue
                error_ps = value - direct[quantity]
                rows.append({"cell": self.cell, "pin": limit_pin, "kind": kind, "input": group.input,
                             "output": group.output, "when": group.label, "edge": edge, "quantity": quantity,
                             "slew_ps": slew * self.to_ps, "load_ff": load * self.to_ff, "table_ps": value,
                             "direct_ps": direct[quantity], "error_ps": error_ps,
                             "error_pct": 100.0 * error_ps / abs(direct[quantity]) if direct[quantity] else math.inf})
        return rows


# ---------------------------------------------------------------- derivation
def _last_index(judge, pin, kind):
    axis = 0 if kind == "max_transition" else 1
    groups = [group for group in judge.groups if (group.input if axis == 0 else group.output) == pin]
    if not groups:
        raise LimitError(f"{judge.cell}: pin {pin} has no arc")
    lasts = {judge.grids[group.output][axis][-1] for group in groups}
    if len(lasts) != 1:
        raise LimitError(f"{judge.cell}: the arcs of pin {pin} end on different indices {sorted(lasts)}, "
                         f"so one {kind} cannot be a multiple of its last index")
    return lasts.pop(), groups


def _axis_try(judge, pin, kind):
    """Multiple of one pin's own axis and the misses at the first candidate that failed."""
    last, groups = _last_index(judge, pin, kind)
    passed, missed = {}, {}
    for multiple in MULTIPLES:
        rows = []
        for group in groups:
            slews, loads = judge.grids[group.output]
            if kind == "max_transition":
                points = [(multiple * last, load) for load in held(loads)]
            else:
                points = [(slew, multiple * last) for slew in held(slews)]
            for slew, load in points:
                rows += judge.misses(group, slew, load, pin, kind)
        passed[multiple] = not rows
        missed[multiple] = rows
    multiple = limit_multiple(passed)
    failed = [value for value in MULTIPLES if not passed[value]]
    return last, multiple, missed[failed[0]] if failed else []


def derive(result, tables, direct, source="<library>"):
    """Limits of one cell and the misses that set them.

    Returns {"pins": {pin: {"kind", "last_index", "limit", "multiple"}} in ps and fF, "misses": rows,
    "steps": (pin, multiple, multiple after) of the corner try, "points": direct points run}."""
    judge = Judge(result, tables, direct, source)
    pins, setting = {}, {}
    for kind, names in (("max_transition", result["inputs"]), ("max_capacitance", result["outputs"])):
        for pin in names:
            last, multiple, rows = _axis_try(judge, pin, kind)
            pins[pin] = {"kind": kind, "last": last, "multiple": multiple}
            setting[pin] = rows

    # corner try: every arc at both limits, max_capacitance stepping first
    arcs = sorted({(group.input, group.output) for group in judge.groups})
    steps = []
    while True:
        missed = {}
        for group in judge.groups:
            entry_in, entry_out = pins[group.input], pins[group.output]
            rows = judge.misses(group, entry_in["multiple"] * entry_in["last"],
                                entry_out["multiple"] * entry_out["last"])
            if rows:
                missed.setdefault((group.input, group.output), []).extend(rows)
        if not missed:
            break
        stepped = {}
        for arc in arcs:
            if arc not in missed:
                continue
            pin = arc[1] if pins[arc[1]]["multiple"] > 1.0 else arc[0]
            if pins[pin]["multiple"] == 1.0:
                raise LimitError(f"{result['cell']}: {arc[0]}->{arc[1]} misses at its last indices")
            stepped.setdefault(pin, []).extend(missed[arc])
        for pin, rows in stepped.items():
            steps.append((pin, pins[pin]["multiple"], step_down(pins[pin]["multiple"])))
            pins[pin]["multiple"] = steps[-1][2]
            kind = pins[pin]["kind"]
            setting[pin] = [{**row, "pin": pin, "kind": kind} for row in rows]

    limits, misses = {}, []
    scales = {"max_transition": judge.to_ps, "max_capacitance": judge.to_ff}
    for pin, entry in pins.items():
        last = entry["last"] * scales[entry["kind"]]
        limits[pin] = {"kind": entry["kind"], "last_index": _round(last),
                       "limit": _round(entry["multiple"] * last), "multiple": entry["multiple"]}
        misses += setting[pin]
    return {"pins": limits, "misses": misses, "steps": steps, "points": len(judge.runs)}


def _round(value):
    return float(f"{value:.9g}")


# ---------------------------------------------------------------- one cell
def result_path(build, corner, name):
    return os.path.join(build, "char", corner, f"{name}.json")


def library_path(build, corner, name):
    return os.path.join(build, "lib", corner, f"{name}.lib")


def cell_task(task):
    """Worker: the limits of one cell at one corner from its direct runs, in a process of its own.

    Returns the cell, the corner, the error that stopped it (None when it finished) and what derive
    gives, with the cell's runs, simulated CPU s and cache hits and the process's CPU s."""
    name, corner, build = task
    try:
        failed = checks.failures(build, corner)
        if name in failed:
            raise LimitError(f"{name} failed its characterisation at {corner}: {failed[name]}")
        result = checks.load_result(result_path(build, corner, name))
        source = library_path(build, corner, name)
        tables = liberty.read_model(source)[0]
        run = characterize.Characterizer(name, corner, kitmod.for_corner(corner), build)
        run.truth_table()

        # the characteriser works in the shipped library's units, which the result was written in
        to_ps, to_ff = run.header.time_to_ps, run.header.capacitance_to_ff
        if (to_ps, to_ff) != checks.unit_scales(result):
            raise LimitError(f"{name}: the shipped header's units differ from those of its result")

        def direct(pin, side, edge, slew, load):
            try:
                numbers = run.run_point(pin, side, edge, slew, load)
            except (characterize.CharError, spice.SpiceError, measure.MeasureError) as error:
                raise DirectRunError(str(error)) from None
            return {output: {"edge": entry["edge"], "delay": entry["delay"] * to_ps, "slew": entry["slew"] * to_ps}
                    for output, entry in numbers["outputs"].items()}

        found = derive(result, tables, direct, source)
        return name, corner, None, {**found, "runs": run.runs, "cpu_s": run.cpu, "cache_hits": run.cache.hits,
                                    "process_cpu_s": _process_cpu()}
    except (LimitError, checks.CheckError, liberty.LibertyError, characterize.CharError, spice.SpiceError,
            kitmod.KitError) as error:
        return name, corner, str(error), {"process_cpu_s": _process_cpu()}
    except Exception as error:
        return name, corner, f"{error}\n{traceback.format_exc(limit=3)}", {"process_cpu_s": _process_cpu()}


def _process_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- files
def folder(build):
    return os.path.join(build, "limits")


def limits_path(build, corner):
    return os.path.join(folder(build), f"{corner}.json")


def misses_path(build, corner):
    return os.path.join(folder(build), f"{corner}.csv")


def write_limits(build, corner, kit, cells):
    path = limits_path(build, corner)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        json.dump({"corner": corner, "kit": kit, "cells": {name: cells[name] for name in sorted(cells)}},
                  handle, indent=1)
    return path


def write_misses(build, corner, rows):
    path = misses_path(build, corner)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=MISS_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    return path


def _pin_entry(entry, where):
    if not isinstance(entry, dict):
        raise LimitError(f"{where} is not a table")
    for key in ("kind", "last_index", "limit", "multiple"):
        if key not in entry:
            raise LimitError(f"{where} has no {key}")
    if entry["kind"] not in KINDS:
        raise LimitError(f"{where}: kind {entry['kind']!r} is neither of {', '.join(KINDS)}")
    last = _number(entry["last_index"], f"{where} last_index")
    limit = _number(entry["limit"], f"{where} limit")
    multiple = _number(entry["multiple"], f"{where} multiple")
    if last <= 0:
        raise LimitError(f"{where}: last_index {last:g} is not positive")
    if multiple not in STEPS:
        raise LimitError(f"{where}: multiple {multiple:g} is none of {', '.join(f'{m:g}' for m in STEPS)}")
    if abs(limit - multiple * last) > 1e-6 * limit:
        raise LimitError(f"{where}: limit {limit:g} is not {multiple:g} times {last:g}")
    return entry


def read_limits(path, corner=None):
    """build/limits/CORNER.json, every entry checked; a missing file is an error."""
    if not os.path.isfile(path):
        raise LimitError(f"{path}: limits file not found")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise LimitError(f"{path}: cannot read ({error})") from None
    if not isinstance(data, dict):
        raise LimitError(f"{path} is not a table")
    for key in ("corner", "kit", "cells"):
        if key not in data:
            raise LimitError(f"{path} has no {key}")
    if corner is not None and data["corner"] != corner:
        raise LimitError(f"{path} holds corner {data['corner']!r}, not {corner}")
    if not isinstance(data["cells"], dict):
        raise LimitError(f"{path}: cells is not a table")
    for cell, entry in data["cells"].items():
        where = f"{path}: {cell}"
        if not isinstance(entry, dict) or not isinstance(entry.get("pins"), dict):
            raise LimitError(f"{where} has no table of pins")
        if not entry["pins"]:
            raise LimitError(f"{where} has no pin")
        for key in ("runs", "cpu_s"):
            if key not in entry:
                raise LimitError(f"{where} has no {key}")
            _number(entry[key], f"{where} {key}")
        for pin, pin_entry in entry["pins"].items():
            _pin_entry(pin_entry, f"{where} pin {pin}")
    return data


def read_misses(path):
    """Rows of build/limits/CORNER.csv, numbers read back as floats."""
    if not os.path.isfile(path):
        raise LimitError(f"{path}: misses file not found")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != MISS_COLUMNS:
            raise LimitError(f"{path}: columns {reader.fieldnames} are not {MISS_COLUMNS}")
        rows = []
        for line, row in enumerate(reader, 2):
            where = f"{path} line {line}"
            if None in row or any(value is None for value in row.values()):
                raise LimitError(f"{where} does not hold {len(MISS_COLUMNS)} fields")
            if row["kind"] not in KINDS:
                raise LimitError(f"{where}: kind {row['kind']!r} is neither of {', '.join(KINDS)}")
            if row["edge"] not in EDGES or row["quantity"] not in ("delay", "slew"):
                raise LimitError(f"{where}: edge {row['edge']!r} or quantity {row['quantity']!r} unknown")
            for key in MISS_COLUMNS[8:]:
                try:
                    row[key] = float(row[key])
                except ValueError:
                    raise LimitError(f"{where}: {key} {row[key]!r} is not a number") from None
            rows.append(row)
    return rows


def cell_limits(data, result):
    """One cell's entry of a limits file, checked against its characterisation result, or None."""
    entry = data["cells"].get(result["cell"])
    if entry is None:
        return None
    to_ps, to_ff = checks.unit_scales(result)
    for pin, pin_entry in entry["pins"].items():
        where = f"{result['cell']} pin {pin}"
        if pin_entry["kind"] == "max_transition":
            if pin not in result["inputs"]:
                raise LimitError(f"{where}: max_transition on a pin that is not an input")
            arcs = [arc for arc in result["arcs"] if arc["input"] == pin]
            lasts = {liberty.output_grid(result, arc["output"])[0][-1] * to_ps for arc in arcs}
        else:
            if pin not in result["outputs"]:
                raise LimitError(f"{where}: max_capacitance on a pin that is not an output")
            lasts = {liberty.output_grid(result, pin)[1][-1] * to_ff}
        if not any(abs(last - pin_entry["last_index"]) <= 1e-6 * last for last in lasts):
            raise LimitError(f"{where}: the limit was derived on last index {pin_entry['last_index']:g}, "
                             f"the result ends on {sorted(lasts)} (run wiretrip limits again)")
    return entry["pins"]
