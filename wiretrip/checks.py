# ----------------------------------------------------------------------------
# checks.py  held-out accuracy gate and pending-list reading
# ----------------------------------------------------------------------------

import glob
import json
import os
import re

from . import header as headermod
from . import liberty
from . import otherload

# Bound of the specification for tables against direct runs.
HELDOUT_PCT = 5.0
HELDOUT_PS = 2.0


class CheckError(RuntimeError):
    pass


def bound(reference, pct=HELDOUT_PCT, floor=HELDOUT_PS):
    return max(pct / 100.0 * abs(reference), floor)


def worst(points):
    """Point with the largest error against its bound; points are (slew, load, table, spice)."""
    if not points:
        raise CheckError("no held-out points")
    rows = []
    for slew, load, table, spice in points:
        for value in (slew, load, table, spice):
            if not isinstance(value, (int, float)) or value != value:
                raise CheckError(f"held-out point holds a non-number: {value!r}")
        difference = table - spice
        rows.append({"slew": slew, "load": load, "table": table, "spice": spice,
                     "error_ps": difference,
                     "error_pct": 100.0 * difference / abs(spice) if spice else float("inf"),
                     "ratio": abs(difference) / bound(spice)})
    return max(rows, key=lambda row: row["ratio"])


def _simulated(result):
    """Held-out simulations per written table, keyed like liberty.read_tables."""
    kinds = dict((key, kind) for kind, key in liberty.KINDS)
    found = {}
    for arc in result["arcs"]:
        groups = [(None, {key: arc["default"][f"heldout_{key}"] for key in kinds})]
        if len(result["inputs"]) > 1:
            groups += [(state["when"], state["heldout"]) for state in arc["states"]]
        for when, heldout in groups:
            for key, kind in kinds.items():
                found[(result["cell"], arc["output"], arc["input"], when, kind)] = heldout[key]
    return found


def unit_scales(result):
    """Picoseconds per time unit and femtofarads per capacitance unit of a characterisation
    result's library."""
    try:
        units = result["header"]["units"]
        return headermod.unit_scales(units.get("time_unit"), units.get("capacitive_load_unit"), result.get("cell"))
    except (KeyError, TypeError, AttributeError, headermod.HeaderError) as error:
        raise CheckError(f"{result.get('cell')}: no readable time unit or capacitance unit ({error})") from None


def heldout_rows(result, tables, left_out=()):
    """Worst held-out error of every table that the result says should be written, less the
    (input, output) pairs of left_out.

    tables: read_tables() of the written library, in ps and fF. The held-out runs are stored in
    the library's units, so each point is looked up in ps and fF, its delays and slews are given
    in ps and its slew and load indices stay in the library's units."""
    rows = []
    time_scale, cap_scale = unit_scales(result)
    for key, points in sorted(_simulated(result).items(), key=lambda item: str(item[0])):
        if (key[2], key[1]) in left_out:
            if any(other[:3] == key[:3] for other in tables):
                raise CheckError(f"table {key} of a left-out pair is in the library")
            continue
        if key not in tables:
            raise CheckError(f"table {key} is missing from the library")
        table = tables[key]
        worst_row = worst([(s, l, table.lookup(s * time_scale, l * cap_scale), v * time_scale)
                           for s, l, v in points])
        cell, pin, related, when, kind = key
        rows.append({"cell": cell, "pin": pin, "related_pin": related, "when": when or "",
                     "kind": kind, **worst_row, "pass": worst_row["ratio"] <= 1.0})
    return rows


def load_result(path):
    try:
        with open(path) as handle:
            result = json.load(handle)
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    for key in ("cell", "corner", "arcs", "inputs", "outputs"):
        if key not in result:
            raise CheckError(f"{path} has no {key}")
    return result


def left_out_pairs(build_dir, result):
    """The (input, output) pairs of a result's cell that leave the written library, with their
    figures (otherload.left_out over every corner of the build)."""
    if len(result["outputs"]) < 2:
        return {}
    try:
        return otherload.left_out(build_dir, result["cell"])
    except otherload.OtherLoadError as error:
        raise CheckError(str(error)) from None


def cell_heldout(result_path, library_path, build_dir):
    result = load_result(result_path)
    if not os.path.isfile(library_path):
        raise CheckError(f"library missing: {library_path}")
    return heldout_rows(result, liberty.read_tables(library_path), left_out_pairs(build_dir, result))


def named(name, pending_keys):
    """True when a pending row's key names a cell or a pin pair (CELL/RELATED->PIN) as a whole
    word; a cell is not named by a row of one of its pin pairs."""
    return re.search(rf"(?<![\w]){re.escape(name)}(?![\w])(?!/\w+->)", pending_keys) is not None


def pending_rows(path="signoff/pending"):
    if not os.path.isfile(path):
        raise CheckError(f"pending list missing: {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, _, reason = line.partition(" ")
            if not reason.strip():
                raise CheckError(f"pending row without a reason: {line}")
            rows.append((key, reason.strip()))
    return rows


def result_paths(build_dir, corner):
    """Characterisation results of a corner; failed.json lists failures, not results."""
    return sorted(path for path in glob.glob(os.path.join(build_dir, "char", corner, "*.json"))
                  if os.path.basename(path) != "failed.json")


def failures(build_dir, corner):
    """Cells whose characterisation failed in the last run that took them, with the reason."""
    path = os.path.join(build_dir, "char", corner, "failed.json")
    if not os.path.isfile(path):
        return {}
    try:
        with open(path) as handle:
            found = json.load(handle)
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if not isinstance(found, dict):
        raise CheckError(f"{path} is not a table of cells")
    return found


def check_heldout(build_dir, corner, pending_path="signoff/pending", cells=None):
    """Rows for every cell meant for the merged library, and the failures that stop CI."""
    results = result_paths(build_dir, corner)
    if cells:
        wanted = [os.path.join(build_dir, "char", corner, f"{name}.json") for name in sorted(cells)]
        missing = [path for path in wanted if path not in results]
        if missing:
            raise CheckError("no characterisation results for " + ", ".join(missing))
        results = wanted
    if not results:
        raise CheckError(f"no characterisation results in {build_dir}/char/{corner}")
    merged = liberty.merged_path(build_dir, corner)
    if not os.path.isfile(merged):
        raise CheckError(f"merged library missing: {merged}")
    written = set(liberty.cells_in(merged))
    merged_tables = liberty.read_tables(merged)
    pending = " ".join(key for key, _ in pending_rows(pending_path))
    rows, failures = [], []
    for path in results:
        result = load_result(path)
        cell = result["cell"]
        left_out = left_out_pairs(build_dir, result)
        if cell in written:
            cell_rows = heldout_rows(result, merged_tables, left_out)
        else:
            cell_rows = heldout_rows(result, liberty.read_tables(
                os.path.join(build_dir, "lib", corner, f"{cell}.lib")), left_out)
        for related, pin in sorted(left_out):
            if not named(otherload.pair_name(cell, related, pin), pending):
                failures.append(f"{otherload.pair_name(cell, related, pin)} is left out but has no pending row")
        rows += cell_rows
        missed = [row for row in cell_rows if not row["pass"]]
        if cell in written and missed:
            failures.append(f"{cell} is in the merged library and misses the held-out bound")
        if cell not in written and not missed:
            failures.append(f"{cell} passes but is not in the merged library")
        if cell not in written and missed and not named(cell, pending):
            failures.append(f"{cell} is left out but has no pending row")
    return rows, failures


# Keys of the accuracy gates: signoff's arcs and reference checks of a models
# configuration, and the project's own held-out, path and lookup checks.
ACCURACY_CHECKS = ("arcs", "reference", "heldout", "paths", "dcalc")


def accuracy_rows(rows):
    """Rows whose key names an accuracy gate as the thing left open."""
    standing = []
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] in ACCURACY_CHECKS:
            standing.append((key, reason))
    return standing
