# ----------------------------------------------------------------------------
# stepstudy.py  held-out errors across maximum time steps
# ----------------------------------------------------------------------------

import os

from . import checks
from . import liberty

# A faster run is taken only where every held-out error moves by less than this.
MOVE_LIMIT_PS = 0.2


class StudyError(RuntimeError):
    pass


def heldout_errors(result, tables):
    """Table minus SPICE in ps at every held-out point of every table that the result writes.

    tables: read_tables() of the written library, in ps and fF. The points keep the library's
    units, as the result stores them."""
    time_scale, cap_scale = checks.unit_scales(result)
    errors = {}
    for key, points in checks._simulated(result).items():
        if key not in tables:
            raise StudyError(f"table {key} is missing from the library")
        for slew, load, spice in points:
            table = tables[key].lookup(slew * time_scale, load * cap_scale)
            errors[(key, slew, load)] = table - spice * time_scale
    if not errors:
        raise StudyError(f"{result['cell']}: no held-out point")
    return errors


def largest_move(reference, candidate):
    """Largest change of a held-out error between two builds, and the point where it lies."""
    if set(reference) != set(candidate):
        differ = sorted(str(key) for key in set(reference) ^ set(candidate))
        raise StudyError(f"the builds hold different held-out points: {', '.join(differ[:3])}")
    if not reference:
        raise StudyError("no held-out point to compare")
    key = max(reference, key=lambda key: abs(candidate[key] - reference[key]))
    return candidate[key] - reference[key], key


def build_errors(build, corner, cells):
    """Held-out errors of every cell of one build, with its CPU seconds and runs."""
    errors, cpu, runs, steps = {}, 0.0, 0, set()
    for cell in cells:
        path = os.path.join(build, "char", corner, f"{cell}.json")
        if not os.path.isfile(path):
            raise StudyError(f"no characterisation result {path}")
        result = checks.load_result(path)
        if "max_step" not in result:
            raise StudyError(f"{path} does not record its maximum step")
        steps.add(result["max_step"])
        library = os.path.join(build, "lib", corner, f"{cell}.lib")
        if not os.path.isfile(library):
            raise StudyError(f"no written library {library}")
        for key, value in heldout_errors(result, liberty.read_tables(library)).items():
            errors[key] = value
        cpu += result["cpu_s"]
        runs += result["runs"]
    if len(steps) != 1:
        raise StudyError(f"{build}: cells ran at {len(steps)} maximum steps")
    return errors, cpu, runs, steps.pop()


def study(builds, corner, cells):
    """One row per build, the reference (finest step) first: its step, the largest held-out move
    against the reference and where, CPU seconds and runs."""
    if len(builds) < 2:
        raise StudyError("a step study needs a reference build and at least one other")
    found = [build_errors(build, corner, cells) for build in builds]
    order = sorted(range(len(builds)), key=lambda index: found[index][3])
    reference = found[order[0]][0]
    rows = []
    for index in order:
        errors, cpu, runs, step = found[index]
        move, key = largest_move(reference, errors)
        rows.append({"build": builds[index], "step_ps": step * 1e12, "move_ps": move, "at": key,
                     "cpu_s": cpu, "runs": runs, "within": abs(move) < MOVE_LIMIT_PS})
    return rows


def table_moves(reference, candidate, units):
    """Largest change of a table entry between two libraries at the index points both hold, in ps,
    with the entry's reference value in ps and where it lies in the library's units (units: ps and
    fF per library unit), as the held-out points are given. Held-out errors cannot see a shift that
    both the table and its direct run take, so this is read beside them."""
    time_scale, cap_scale = units
    if set(reference) != set(candidate):
        differ = sorted(str(key) for key in set(reference) ^ set(candidate))
        raise StudyError(f"the libraries hold different tables: {', '.join(differ[:3])}")
    found = None
    for key, table in reference.items():
        other = candidate[key]
        for i, slew in enumerate(table.index_1):
            for j, load in enumerate(table.index_2):
                at_i = [n for n, value in enumerate(other.index_1) if abs(value - slew) <= 1e-9 * abs(slew)]
                at_j = [n for n, value in enumerate(other.index_2) if abs(value - load) <= 1e-9 * abs(load)]
                if not at_i or not at_j:
                    continue
                move = other.values[at_i[0], at_j[0]] - table.values[i, j]
                if found is None or abs(move) > abs(found[0]):
                    found = (move, table.values[i, j], (key, float(slew) / time_scale, float(load) / cap_scale))
    if found is None:
        raise StudyError("the libraries share no index point")
    return found


def build_tables(build, corner, cells):
    """Tables of every cell of one build in ps and fF, with the library's ps and fF per unit."""
    tables, scales = {}, set()
    for cell in cells:
        path = os.path.join(build, "char", corner, f"{cell}.json")
        if not os.path.isfile(path):
            raise StudyError(f"no characterisation result {path}")
        result = checks.load_result(path)
        scales.add(checks.unit_scales(result))
        library = os.path.join(build, "lib", corner, f"{cell}.lib")
        if not os.path.isfile(library):
            raise StudyError(f"no written library {library}")
        tables.update(liberty.read_tables(library))
    if len(scales) != 1:
        raise StudyError(f"{build}: the cells' libraries use {len(scales)} sets of units")
    return tables, scales.pop()


def compare(reference, builds, corner, cells):
    """One row per build against a reference build made with other run control: the largest held-out
    move and where, CPU seconds and runs, the reference first with no move."""
    if not builds:
        raise StudyError("a comparison needs a build beside its reference")
    errors, cpu, runs, step = build_errors(reference, corner, cells)
    rows = [{"build": reference, "step_ps": step * 1e12, "move_ps": 0.0, "at": None, "cpu_s": cpu, "runs": runs,
             "within": True}]
    tables, units = build_tables(reference, corner, cells)
    for build in builds:
        found, cpu, runs, step = build_errors(build, corner, cells)
        move, key = largest_move(errors, found)
        table_move, value, where = table_moves(tables, build_tables(build, corner, cells)[0], units)
        rows.append({"build": build, "step_ps": step * 1e12, "move_ps": move, "at": key, "cpu_s": cpu,
                     "runs": runs, "within": abs(move) < MOVE_LIMIT_PS, "table_move_ps": table_move,
                     "table_value_ps": value, "table_at": where})
    return rows


def chosen_step(rows):
    """Largest step whose every held-out error moves by less than the limit, in ps."""
    within = [row["step_ps"] for row in rows if row["within"]]
    if not within:
        raise StudyError("no build keeps the limit, not even the reference")
    return max(within)
