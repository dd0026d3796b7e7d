# ----------------------------------------------------------------------------
# limitcheck.py  held-out points of the transition and load limits
# ----------------------------------------------------------------------------

import csv
import math
import os

from . import characterize
from . import checks
from . import kit as kitmod
from . import liberty
from . import limits as limitsmod
from . import spice

KINDS = ("max_transition", "max_capacitance")
QUADRANT = "quadrant"

# share of the way from the last index to the limit
FRACTION = 0.7

# relative closeness at which two index values count as the same
SAME = 1e-9

# A limit or index value written in two places agrees to 1e-5, because Liberty
# holds six significant digits.
WRITTEN = 1e-5

QUANTITIES = {"cell_rise": ("delay", "rise"), "rise_transition": ("slew", "rise"),
              "cell_fall": ("delay", "fall"), "fall_transition": ("slew", "fall")}

COLUMNS = ["cell", "point", "input", "output", "when", "edge", "quantity", "slew_ps", "load_ff",
           "table_ps", "direct_ps", "error_ps", "error_pct", "bound_ps", "pass"]


class LimitCheckError(RuntimeError):
    pass


def _multiples():
    return tuple(float(multiple) for multiple in limitsmod.MULTIPLES)


def _close(first, second, relative):
    return abs(first - second) <= relative * max(abs(first), abs(second))


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitCheckError(f"{where} is not a number: {value!r}")
    return float(value)


# ---------------------------------------------------------------- limits file
def limits_path(build, corner):
    return os.path.join(build, "limits", f"{corner}.json")


def read_limits(path, corner):
    """build/limits/CORNER.json, every field that the check takes confirmed."""
    if not os.path.isfile(path):
        raise LimitCheckError(f"{path} missing (run wiretrip limits --corner {corner})")
    try:
        found = limitsmod.read_limits(path)
    except limitsmod.LimitError as error:
        raise LimitCheckError(str(error)) from None
    if found.get("corner") != corner:
        raise LimitCheckError(f"{path} is of corner {found.get('corner')!r}, not {corner}")
    try:
        kit_name = kitmod.corner(corner).kit
    except kitmod.KitError as error:
        raise LimitCheckError(str(error)) from None
    if found.get("kit") != kit_name:
        raise LimitCheckError(f"{path} names kit {found.get('kit')!r}, not {kit_name}")
    cells = found.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise LimitCheckError(f"{path} names no cell")

    allowed = (1.0,) + _multiples()
    for cell, entry in cells.items():
        pins = entry.get("pins") if isinstance(entry, dict) else None
        if not isinstance(pins, dict) or not pins:
            raise LimitCheckError(f"{path}: {cell} has no pins")
        for pin, item in pins.items():
            where = f"{path}: {cell} {pin}"
            if not isinstance(item, dict):
                raise LimitCheckError(f"{where} is not a table")
            if item.get("kind") not in KINDS:
                raise LimitCheckError(f"{where} has kind {item.get('kind')!r}")
            last = _number(item.get("last_index"), f"{where} last_index")
            limit = _number(item.get("limit"), f"{where} limit")
            multiple = _number(item.get("multiple"), f"{where} multiple")
            if last <= 0:
                raise LimitCheckError(f"{where} last_index {last:g} is not positive")
            if not any(_close(multiple, value, SAME) for value in allowed):
                raise LimitCheckError(f"{where} multiple {multiple:g} is neither 1 nor a candidate")
            if not _close(limit, multiple * last, WRITTEN):
                raise LimitCheckError(f"{where} limit {limit:g} is not {multiple:g} times {last:g}")
    return found


def confirm_pins(cell, entry, pins):
    """Every input pin holds a max_transition and every output pin a max_capacitance, in the limits
    file and in the library alike, and both give the same value.

    pins: read_model's pin entries of the cell, in ps and fF."""
    limits = entry["pins"]
    unknown = sorted(set(limits) - set(pins))
    if unknown:
        raise LimitCheckError(f"{cell} has no pin {', '.join(unknown)} in the library")
    for pin, found in sorted(pins.items()):
        kind = {"input": "max_transition", "output": "max_capacitance"}.get(found["direction"])
        if kind is None:
            continue
        if pin not in limits:
            raise LimitCheckError(f"{cell} {pin}: no {kind} in the limits file")
        if limits[pin]["kind"] != kind:
            raise LimitCheckError(f"{cell} {pin} is an {found['direction']} pin with a {limits[pin]['kind']}")
        if kind not in found:
            raise LimitCheckError(f"{cell} {pin}: the library carries no {kind}, while the limits file "
                                  f"gives {limits[pin]['limit']:g}")
        if not _close(float(found[kind]), limits[pin]["limit"], WRITTEN):
            raise LimitCheckError(f"{cell} {pin}: the library's {kind} {found[kind]:g} is not the limits "
                                  f"file's {limits[pin]['limit']:g}")


# ---------------------------------------------------------------- placement
def arc_indices(cell, tables):
    """{(input, output): (slew index, load index)} of a cell from its tables, in ps and fF."""
    found = {}
    for (name, output, related, when, kind), table in tables.items():
        if name != cell:
            continue
        axes = (tuple(float(x) for x in table.index_1), tuple(float(x) for x in table.index_2))
        if found.setdefault((related, output), axes) != axes:
            raise LimitCheckError(f"{cell} {related}->{output}: the arc's tables differ in their index")
    return found


def held_values(axis):
    """First, middle and last index value; the middle is the characteriser's centre, index n // 2."""
    return axis[0], axis[len(axis) // 2], axis[-1]


def past(item):
    return item["last_index"] + FRACTION * (item["limit"] - item["last_index"])


def halfway(axis):
    _, middle, last = held_values(axis)
    return 0.5 * (middle + last)


def _off_grid(value, axis, where):
    """Stop a placed value that falls on a candidate or a held value of its axis."""
    for multiple in _multiples():
        if _close(value, multiple * axis[-1], SAME):
            raise LimitCheckError(f"{where} {value:g} lies on the candidate {multiple:g} times {axis[-1]:g}")
    for held in held_values(axis):
        if _close(value, held, SAME):
            raise LimitCheckError(f"{where} {value:g} lies on the held value {held:g}")


def place(cell, entry, tables):
    """Held-out points of a cell's limits, fixed by its limits file entry and its table indices alone.

    A pin with a limit above its last index gets a point at FRACTION of the way to the limit, with the
    other axis halfway between its middle and last index, on every arc from or to it. An arc whose
    input and output both have such a limit gets a point at FRACTION of the way to both."""
    limits = entry["pins"]
    arcs = arc_indices(cell, tables)
    if not arcs:
        raise LimitCheckError(f"{cell} has no timing table in the library")
    points = []
    for (pin, output), (slews, loads) in sorted(arcs.items()):
        found = {}
        for name, axis, kind in ((pin, slews, "max_transition"), (output, loads, "max_capacitance")):
            item = limits.get(name)
            if item is None or item["kind"] != kind:
                raise LimitCheckError(f"{cell} {pin}->{output}: {name} has no {kind}")
            if not _close(item["last_index"], axis[-1], WRITTEN):
                raise LimitCheckError(f"{cell} {pin}->{output}: {name} last_index {item['last_index']:g} is not "
                                      f"the table's last index {axis[-1]:g}")
            if item["limit"] > item["last_index"] * (1 + SAME):
                found[kind] = past(item)
        arc_points = []
        if "max_transition" in found:
            arc_points.append(("max_transition", found["max_transition"], halfway(loads)))
        if "max_capacitance" in found:
            arc_points.append(("max_capacitance", halfway(slews), found["max_capacitance"]))
        if len(found) == 2:
            arc_points.append((QUADRANT, found["max_transition"], found["max_capacitance"]))
        for kind, slew, load in arc_points:
            where = f"{cell} {kind} point of {pin}->{output}"
            _off_grid(slew, slews, f"{where}: slew")
            _off_grid(load, loads, f"{where}: load")
            points.append({"cell": cell, "point": kind, "input": pin, "output": output,
                           "slew": slew, "load": load})
    return points


# ---------------------------------------------------------------- judging
def judge(rows):
    """Every row's table value against its direct run, 5 % or 2 ps, and the worst row.

    rows carry "table" and "direct" in ps; a row passes within the bound."""
    if not rows:
        raise LimitCheckError("no held-out point of the limits to judge")
    judged = []
    for row in rows:
        table = _number(row.get("table"), f"table value of {_label(row)}")
        direct = _number(row.get("direct"), f"direct value of {_label(row)}")
        difference = table - direct
        bound = checks.bound(direct)
        judged.append({**row, "error_ps": difference,
                       "error_pct": 100.0 * difference / abs(direct) if direct else math.inf,
                       "bound_ps": bound, "ratio": abs(difference) / bound, "pass": abs(difference) <= bound})
    return judged, max(judged, key=lambda row: row["ratio"])


def _label(row):
    return (f"{row.get('cell')} {row.get('point')} {row.get('input')}->{row.get('output')} "
            f"{row.get('when') or 'default'} {row.get('quantity')} {row.get('edge')}")


# ---------------------------------------------------------------- direct runs
def _result_arc(result, pin, output):
    for arc in result["arcs"]:
        if arc["input"] == pin and arc["output"] == output:
            return arc
    raise LimitCheckError(f"{result['cell']}: the characterisation result has no arc {pin}->{output}")


def in_edge(sense, out_edge):
    if sense == "positive_unate":
        return out_edge
    return "fall" if out_edge == "rise" else "rise"


def requests(points, result):
    """Direct runs of the points, (pin, side, input edge, slew ps, load fF), each once, in order."""
    found = {}
    for point in points:
        for state in _result_arc(result, point["input"], point["output"])["states"]:
            for out_edge in ("rise", "fall"):
                found[(point["input"], state["side"], in_edge(state["sense"], out_edge),
                       point["slew"], point["load"])] = True
    return list(found)


def simulate_task(task):
    """Worker: the direct runs of one cell at one corner, in a process of their own.

    Returns the cell, the corner, {request: {output: {"edge", "delay", "slew"} in ps} or the error
    text of that run}, the runs and CPU seconds, and the error that stopped the cell as a whole."""
    name, corner, build, wanted = task
    try:
        run = characterize.Characterizer(name, corner, kitmod.for_corner(corner), build)
        run.truth_table()
    except (characterize.CharError, spice.SpiceError, kitmod.KitError, OSError) as error:
        return name, corner, {}, {}, str(error)

    # the characteriser works in the shipped library's units
    to_ps, to_ff = run.header.time_to_ps, run.header.capacitance_to_ff
    found = {}
    for request in wanted:
        pin, side, edge, slew, load = request
        try:
            numbers = run.run_point(pin, side, edge, slew / to_ps, load / to_ff)
        except (characterize.CharError, spice.SpiceError) as error:
            found[request] = str(error)
            continue
        found[request] = {output: {"edge": entry["edge"], "delay": entry["delay"] * to_ps,
                                   "slew": entry["slew"] * to_ps}
                          for output, entry in numbers["outputs"].items()}
    return name, corner, found, {"runs": run.runs, "cpu_s": run.cpu}, None


def compare(points, result, tables, direct):
    """Rows of table value against direct run for every written table of each point's arc.

    A when-table is taken against its own side state, the default table against the largest value
    over the side states, as the characteriser builds it."""
    rows = []
    cell = result["cell"]
    for point in points:
        arc = _result_arc(result, point["input"], point["output"])
        values = {}
        for state in arc["states"]:
            for out_edge in ("rise", "fall"):
                request = (point["input"], state["side"], in_edge(state["sense"], out_edge),
                           point["slew"], point["load"])
                found = direct.get(request)
                if found is None:
                    raise LimitCheckError(f"{cell} {point['input']}->{point['output']}: no direct run at "
                                          f"{point['slew']:g} ps, {point['load']:g} fF (side {state['side']})")
                if isinstance(found, str):
                    raise LimitCheckError(f"{cell} {point['input']} {request[2]} with {state['side']} at "
                                          f"{point['slew']:g} ps, {point['load']:g} fF failed: {found}")
                entry = found.get(point["output"])
                if entry is None or entry["edge"] != out_edge:
                    raise LimitCheckError(f"{cell} {point['input']} {request[2]} with {state['side']} does not "
                                          f"make {point['output']} {out_edge}")
                values[(state["when"], out_edge)] = entry

        whens = sorted({key[3] for key in tables
                        if key[:3] == (cell, point["output"], point["input"])}, key=lambda when: when or "")
        if None not in whens:
            raise LimitCheckError(f"{cell} {point['input']}->{point['output']}: no default table in the library")
        for when in whens:
            for kind, (quantity, edge) in QUANTITIES.items():
                table = tables.get((cell, point["output"], point["input"], when, kind))
                if table is None:
                    raise LimitCheckError(f"{cell} {point['input']}->{point['output']} when {when}: no {kind}")
                if when is None:
                    reference = max(values[(state["when"], edge)][quantity] for state in arc["states"])
                elif (when, edge) in values:
                    reference = values[(when, edge)][quantity]
                else:
                    raise LimitCheckError(f"{cell} {point['input']}->{point['output']}: the library's when "
                                          f"{when} is no side state of the characterisation result")
                rows.append({**point, "when": when or "", "edge": edge, "quantity": quantity,
                             "table": table.lookup(point["slew"], point["load"]), "direct": reference})
    return rows


# ---------------------------------------------------------------- one corner
def prepare(build, corner, cells=None):
    """{cell: (points, characterisation result)} of every cell that build/limits/CORNER.json names,
    and the merged library's tables."""
    path = limits_path(build, corner)
    limits = read_limits(path, corner)
    if cells is not None and sorted(cells) != sorted(limits["cells"]):
        raise LimitCheckError(f"{path} names {', '.join(sorted(limits['cells']))}, not {', '.join(sorted(cells))}")
    merged = liberty.merged_path(build, corner)
    try:
        tables, pins, _ = liberty.read_model(merged)
    except liberty.LibertyError as error:
        raise LimitCheckError(str(error)) from None
    plan = {}
    for cell, entry in sorted(limits["cells"].items()):
        if cell not in pins:
            raise LimitCheckError(f"{cell} is named in {path} but is not in {merged}")
        confirm_pins(cell, entry, pins[cell])
        try:
            result = checks.load_result(os.path.join(build, "char", corner, f"{cell}.json"))
        except checks.CheckError as error:
            raise LimitCheckError(str(error)) from None
        plan[cell] = (place(cell, entry, tables), result)
    return plan, tables


def write_rows(rows, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["cell"], row["point"], row["input"], row["output"], row["when"], row["edge"],
                             row["quantity"], f"{row['slew']:.6g}", f"{row['load']:.6g}", f"{row['table']:.6g}",
                             f"{row['direct']:.6g}", f"{row['error_ps']:.4f}", f"{row['error_pct']:.4f}",
                             f"{row['bound_ps']:.4f}", "pass" if row["pass"] else "MISS"])


def run_corner(build, corner, mapper, cells=None):
    """Rows of every held-out point of a corner's limits, the failed runs, and the runs and CPU
    seconds per cell; mapper maps simulate_task over one task per cell."""
    plan, tables = prepare(build, corner, cells)
    tasks = [(cell, corner, os.path.abspath(build), requests(points, result))
             for cell, (points, result) in plan.items() if points]
    if not tasks:
        raise LimitCheckError(f"{corner}: every limit is at its last index, so no held-out point to judge")
    rows, failures, figures = [], [], {}
    for cell, _, found, cell_figures, error in mapper(simulate_task, tasks):
        if error:
            failures.append(f"direct runs of {cell} at {corner}: {error}")
            continue
        figures[cell] = cell_figures
        failed = [(request, text) for request, text in found.items() if isinstance(text, str)]
        for (pin, side, edge, slew, load), text in failed:
            failures.append(f"{cell} {pin} {edge} with {side} at {slew:g} ps, {load:g} fF: {text}")
        if failed:
            continue
        points, result = plan[cell]
        try:
            rows += compare(points, result, tables, found)
        except LimitCheckError as error:
            failures.append(str(error))
    order = {cell: index for index, cell in enumerate(plan)}
    rows.sort(key=lambda row: order[row["cell"]])
    return rows, failures, figures
