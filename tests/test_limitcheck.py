# ----------------------------------------------------------------------------
# test_limitcheck.py  held-out points of the limits and their judge
# ----------------------------------------------------------------------------

import csv
import importlib
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import types

import pytest

from conftest import BUILD, CASES, ROOT, simulate_point
import wiretrip
from wiretrip import cli, limitcheck, liberty, nldm

CORNER = "tt_0p70v_25c"
INV = "INVx1_ASAP7_75t_R"
# a cell of the kit that the CI library leaves out
OUTSIDE = "FAx1_ASAP7_75t_L"
LIMITS_CASE = os.path.join(CASES, "limits", f"held_{CORNER}.json")
PATCH = os.path.join(CASES, "limits", "no_smaller_clause.patch")

# made-up grid, in ps and fF
SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
CANDIDATES = (1.25, 1.5, 2.0, 3.0, 4.0)


# ---------------------------------------------------------------- set-up
def real_rule():
    path = os.path.join(ROOT, "wiretrip", "limits.py")
    if not os.path.isfile(path):
        raise AssertionError("wiretrip/limits.py missing: the limit rule of the derivation is needed")
    return importlib.import_module("wiretrip.limits")


@pytest.fixture
def rule(monkeypatch):
    """The derivation's wiretrip.limits, or where it is not in the package yet a stand-in that holds
    its candidates only, so that placement and reading can be tested without it."""
    try:
        return importlib.import_module("wiretrip.limits")
    except ModuleNotFoundError:
        stand_in = types.ModuleType("wiretrip.limits")
        stand_in.MULTIPLES = CANDIDATES
        monkeypatch.setitem(sys.modules, "wiretrip.limits", stand_in)
        monkeypatch.setattr(wiretrip, "limits", stand_in, raising=False)
        return stand_in


def made_up_tables(cell="X", slews=SLEWS, loads=LOADS, arcs=(("A", "Y"),)):
    table = nldm.Table(slews, loads, [[100.0 + 0.5 * s + 4.0 * l for l in loads] for s in slews])
    return {(cell, output, pin, None, kind): table for pin, output in arcs for kind in limitcheck.QUANTITIES}


def pin(kind, last, multiple):
    return {"kind": kind, "last_index": last, "limit": multiple * last, "multiple": multiple}


def entry(transition=1.5, capacitance=1.5, slews=SLEWS, loads=LOADS):
    return {"pins": {"A": pin("max_transition", slews[-1], transition),
                     "Y": pin("max_capacitance", loads[-1], capacitance)}}


def one_state_result(cell="X"):
    return {"cell": cell, "arcs": [{"input": "A", "output": "Y",
                                    "states": [{"side": "-", "when": None, "sense": "negative_unate"}]}]}


def run_made_up(points, result, tables, direct_of):
    """Rows of the points as check limits builds them, with direct_of(slew, load, table value) in place
    of the simulator."""
    found = {}
    for request in limitcheck.requests(points, result):
        pin_name, side, edge, slew, load = request
        out_edge = "fall" if edge == "rise" else "rise"
        found[request] = {}
        for arc in result["arcs"]:
            if arc["input"] == pin_name:
                value = tables[(result["cell"], arc["output"], pin_name, None, "cell_rise")].lookup(slew, load)
                number = direct_of(slew, load, value)
                found[request][arc["output"]] = {"edge": out_edge, "delay": number, "slew": number}
    return limitcheck.compare(points, result, tables, found)


def _with_limits(text, limits_text):
    """Library text carrying the limits of a limits file (ASAP7 units, ps and fF), where it can be read."""
    try:
        found = json.loads(limits_text)
        cells = found["cells"].items()
    except (ValueError, KeyError, TypeError, AttributeError):
        return text
    for cell, entry in cells:
        start = text.find(f"  cell ({cell}) {{")
        if start < 0 or not isinstance(entry, dict) or not isinstance(entry.get("pins"), dict):
            continue
        for pin, item in entry["pins"].items():
            if not isinstance(item, dict) or not isinstance(item.get("limit"), (int, float)):
                continue
            match = re.compile(rf"    pin \({pin}\) {{\n      direction : \w+;\n").search(text, start)
            if match:
                line = f"      {item.get('kind')} : {item['limit']:.6g};\n"
                text = text[:match.end()] + line + text[match.end():]
    return text


def sample_build(tmp_path, limits_text=None):
    """A build folder holding the build's merged library with the limits of the limits file in place
    of its own, the build's results and netlists, and that limits file."""
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    merged = liberty.merged_path(BUILD, CORNER)
    if not os.path.isfile(merged):
        raise AssertionError(f"merged library missing: {merged} (run make lib first)")
    with open(merged) as handle:
        text = re.sub(r"^ *max_(transition|capacitance) : [^;\n]*;\n", "", handle.read(), flags=re.MULTILINE)
    if limits_text is None:
        with open(LIMITS_CASE) as handle:
            limits_text = handle.read()
    (build / "lib" / os.path.basename(merged)).write_text(_with_limits(text, limits_text))
    os.symlink(os.path.join(os.path.abspath(BUILD), "char"), build / "char")
    os.symlink(os.path.join(os.path.abspath(BUILD), "netlist"), build / "netlist")
    (build / "limits").mkdir()
    (build / "limits" / f"{CORNER}.json").write_text(limits_text)
    return build


def case_limits():
    with open(LIMITS_CASE) as handle:
        return json.load(handle)


# ---------------------------------------------------------------- placement
def test_points_at_seven_tenths_with_the_other_axis_halfway(rule):
    points = limitcheck.place("X", entry(1.5, 2.0), made_up_tables())
    found = {point["point"]: (point["slew"], point["load"]) for point in points}
    # middle index is index 3 of seven on both axes
    assert found["max_transition"] == pytest.approx((320.0 + 0.7 * 160.0, 0.5 * (5.76 + 46.08)))
    assert found["max_capacitance"] == pytest.approx((0.5 * (40.0 + 320.0), 46.08 + 0.7 * 46.08))
    assert found["quadrant"] == pytest.approx((432.0, 78.336))
    for slew, load in found.values():
        for value, axis in ((slew, SLEWS), (load, LOADS)):
            assert all(abs(value - m * axis[-1]) > 1e-6 for m in CANDIDATES)
            assert all(abs(value - held) > 1e-6 for held in (axis[0], axis[3], axis[-1]))


@pytest.mark.parametrize("transition, capacitance, kinds", [
    (1.0, 1.0, []), (1.25, 1.0, ["max_transition"]), (1.0, 4.0, ["max_capacitance"]),
    (4.0, 1.25, ["max_transition", "max_capacitance", "quadrant"]),
])
def test_only_limits_above_the_last_index_get_points(rule, transition, capacitance, kinds):
    points = limitcheck.place("X", entry(transition, capacitance), made_up_tables())
    assert [point["point"] for point in points] == kinds


def test_every_arc_of_a_pin_gets_its_point(rule):
    tables = made_up_tables(arcs=(("A", "Y"), ("B", "Y")))
    limits = entry(1.5, 1.5)
    limits["pins"]["B"] = pin("max_transition", 320.0, 1.0)
    points = limitcheck.place("X", limits, tables)
    assert [(p["point"], p["input"]) for p in points] == [
        ("max_transition", "A"), ("max_capacitance", "A"), ("quadrant", "A"), ("max_capacitance", "B")]


# A multiple of 1 + 0.25 / 0.7 puts the point at 1.25 times the last index, on a candidate.
ON_CANDIDATE = 1.0 + 0.25 / 0.7


@pytest.mark.parametrize("limits, slews, loads, axis, what", [
    (entry(ON_CANDIDATE, 1.0), SLEWS, LOADS, "slew", "candidate"),
    (entry(1.0, ON_CANDIDATE), SLEWS, LOADS, "load", "candidate"),
    (entry(1.0, 1.5, slews=[40.0, 320.0]), [40.0, 320.0], LOADS, "slew", "held value"),
    (entry(1.5, 1.0, loads=[5.76, 46.08]), SLEWS, [5.76, 46.08], "load", "held value"),
])
def test_a_point_on_a_candidate_or_held_value_fails(rule, limits, slews, loads, axis, what):
    # with two index values the middle is the last, so halfway between them is a held value
    with pytest.raises(limitcheck.LimitCheckError, match=f"{axis} .* lies on the {what}"):
        limitcheck.place("X", limits, made_up_tables(slews=slews, loads=loads))


def test_last_index_other_than_the_tables_fails(rule):
    limits = entry()
    limits["pins"]["Y"]["last_index"] = 23.04
    with pytest.raises(limitcheck.LimitCheckError, match="Y last_index 23.04 is not the table's last index 46.08"):
        limitcheck.place("X", limits, made_up_tables())


def test_pin_without_its_limit_fails(rule):
    limits = entry()
    del limits["pins"]["Y"]
    with pytest.raises(limitcheck.LimitCheckError, match="Y has no max_capacitance"):
        limitcheck.place("X", limits, made_up_tables())


# ---------------------------------------------------------------- judging
def judged_one(table, direct):
    _, worst = limitcheck.judge([{"cell": "X", "table": table, "direct": direct}])
    return worst["pass"]


@pytest.mark.parametrize("table, direct, ok", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    (11.99, 10.0, True), (12.01, 10.0, False), (8.01, 10.0, True), (7.99, 10.0, False),
])
def test_just_inside_and_past_five_percent_and_two_ps(table, direct, ok):
    assert judged_one(table, direct) is ok


def test_judge_agrees_with_the_limit_rule():
    rule = real_rule()
    assert (rule.BOUND_PCT, rule.FLOOR_PS) == (5.0, 2.0)
    for table, direct in ((104.99, 100.0), (105.01, 100.0), (11.99, 10.0), (12.01, 10.0), (7.99, 10.0)):
        assert judged_one(table, direct) is bool(rule.passes(table, direct))


@pytest.mark.parametrize("first, second", [((103.0, 100.0), (11.5, 10.0)), ((101.0, 100.0), (104.0, 100.0))])
def test_unequal_errors_pick_the_same_worst_in_both_orders(first, second):
    rows = [{"cell": "first", "table": first[0], "direct": first[1]},
            {"cell": "second", "table": second[0], "direct": second[1]}]
    assert limitcheck.judge(rows)[1]["cell"] == "second"
    assert limitcheck.judge(rows[::-1])[1]["cell"] == "second"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_table_is_judged_against_the_larger_state(rule, order):
    tables = made_up_tables()
    tables.update({("X", "Y", "A", f"({side})", kind): tables[("X", "Y", "A", None, kind)]
                   for side in ("B", "!B") for kind in limitcheck.QUANTITIES})
    states = [{"side": "B=1", "when": "(B)", "sense": "negative_unate"},
              {"side": "B=0", "when": "(!B)", "sense": "negative_unate"}]
    result = {"cell": "X", "arcs": [{"input": "A", "output": "Y", "states": [states[i] for i in order]}]}
    points = limitcheck.place("X", entry(1.5, 1.0), tables)
    found = {}
    for request in limitcheck.requests(points, result):
        # side B=1 runs 10 % above side B=0
        value = 500.0 * (1.1 if request[1] == "B=1" else 1.0)
        found[request] = {"Y": {"edge": "fall" if request[2] == "rise" else "rise", "delay": value, "slew": value}}
    rows = limitcheck.compare(points, result, tables, found)
    directs = {row["when"]: row["direct"] for row in rows}
    assert directs == {"": pytest.approx(550.0), "(B)": pytest.approx(550.0), "(!B)": pytest.approx(500.0)}


def test_no_point_to_judge_fails():
    with pytest.raises(limitcheck.LimitCheckError, match="no held-out point"):
        limitcheck.judge([])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "12", None, True])
def test_garbled_value_fails(value):
    with pytest.raises(limitcheck.LimitCheckError, match="not a number"):
        limitcheck.judge([{"cell": "X", "table": value, "direct": 100.0}])


def test_failed_or_missing_run_fails(rule):
    points = limitcheck.place("X", entry(1.5, 1.0), made_up_tables())
    result = one_state_result()
    requests = limitcheck.requests(points, result)
    with pytest.raises(limitcheck.LimitCheckError, match="no direct run"):
        limitcheck.compare(points, result, made_up_tables(), {})
    failed = {request: "Timestep too small" for request in requests}
    with pytest.raises(limitcheck.LimitCheckError, match="failed: Timestep too small"):
        limitcheck.compare(points, result, made_up_tables(), failed)


def test_output_edge_other_than_the_arc_gives_fails(rule):
    points = limitcheck.place("X", entry(1.5, 1.0), made_up_tables())
    result = one_state_result()
    swapped = {request: {"Y": {"edge": request[2], "delay": 500.0, "slew": 500.0}}
               for request in limitcheck.requests(points, result)}
    with pytest.raises(limitcheck.LimitCheckError, match="does not make Y"):
        limitcheck.compare(points, result, made_up_tables(), swapped)


# ---------------------------------------------------------------- limits file
def write_case(tmp_path, text):
    path = tmp_path / f"{CORNER}.json"
    path.write_text(text)
    return str(path)


def garbled(change):
    found = case_limits()
    change(found)
    return json.dumps(found)


def _set(path, value):
    def change(found):
        target = found
        for key in path[:-1]:
            target = target[key]
        if value is KeyError:
            del target[path[-1]]
        else:
            target[path[-1]] = value
    return change


A = ("cells", INV, "pins", "A")


@pytest.mark.parametrize("text, message", [
    ("{\"corner\": ", "cannot read"),
    ("[]", "is not a table"),
    (garbled(_set(("corner",), "ff_0p77v_125c")), "is of corner 'ff_0p77v_125c'"),
    (garbled(_set(("kit",), "nokit")), "names kit 'nokit', not asap7"),
    (garbled(_set(("cells",), {})), "names no cell"),
    (garbled(_set(("cells", INV, "pins"), {})), f"{INV} has no pin"),
    (garbled(_set(A + ("kind",), "max_slew")), "A: kind 'max_slew' is neither of max_transition, max_capacitance"),
    (garbled(_set(A + ("limit",), "480")), "A limit is not a finite number"),
    (garbled(_set(A + ("last_index",), KeyError)), "A has no last_index"),
    (garbled(_set(A + ("multiple",), 1.75)), "A: multiple 1.75 is none of 1, 1.25, 1.5, 2, 3, 4"),
    (garbled(_set(A + ("limit",), 500.0)), "A: limit 500 is not 1.5 times 320"),
    (garbled(_set(A + ("last_index",), -320.0)), "last_index -320 is not positive"),
])
def test_garbled_limits_file_fails(rule, tmp_path, text, message):
    with pytest.raises(limitcheck.LimitCheckError, match=message):
        limitcheck.read_limits(write_case(tmp_path, text), CORNER)


def test_missing_limits_file_fails(rule, tmp_path):
    with pytest.raises(limitcheck.LimitCheckError, match="missing"):
        limitcheck.read_limits(str(tmp_path / f"{CORNER}.json"), CORNER)


def test_case_file_reads(rule):
    assert limitcheck.read_limits(LIMITS_CASE, CORNER)["cells"][INV]["pins"]["Y"]["limit"] == 69.12


@pytest.mark.parametrize("pins, message", [
    ({"A": {"direction": "input"}}, "no pin Y in the library"),
    ({"A": {"direction": "input", "max_transition": 480.0}, "Y": {"direction": "output", "max_capacitance": 69.12},
      "B": {"direction": "input"}}, "B: no max_transition in the limits file"),
    ({"A": {"direction": "input"}, "Y": {"direction": "output", "max_capacitance": 69.12}},
     "A: the library carries no max_transition, while the limits file gives 480"),
    ({"A": {"direction": "output"}, "Y": {"direction": "output"}}, "A is an output pin with a max_transition"),
    ({"A": {"direction": "input", "max_transition": 400.0}, "Y": {"direction": "output"}},
     "the library's max_transition 400 is not the limits file's 480"),
    ({"A": {"direction": "input", "max_transition": 480.0}, "Y": {"direction": "output", "max_capacitance": 0.06912}},
     "the library's max_capacitance 0.06912 is not the limits file's 69.12"),
])
def test_pins_against_the_library(rule, pins, message):
    with pytest.raises(limitcheck.LimitCheckError, match=message):
        limitcheck.confirm_pins(INV, case_limits()["cells"][INV], pins)


def test_pins_that_agree_pass(rule):
    pins = {"A": {"direction": "input", "max_transition": 480.0},
            "Y": {"direction": "output", "max_capacitance": 69.12}}
    limitcheck.confirm_pins(INV, case_limits()["cells"][INV], pins)


def test_cell_missing_from_the_library_fails(rule, tmp_path):
    found = case_limits()
    found["cells"][OUTSIDE] = found["cells"].pop(INV)
    build = sample_build(tmp_path, json.dumps(found))
    with pytest.raises(limitcheck.LimitCheckError, match=f"{OUTSIDE} is named in .* but is not in"):
        limitcheck.prepare(str(build), CORNER)


def test_other_cells_than_asked_fail(rule, tmp_path):
    build = sample_build(tmp_path)
    with pytest.raises(limitcheck.LimitCheckError, match=f"names {INV}, not NAND2xp5_ASAP7_75t_R"):
        limitcheck.prepare(str(build), CORNER, ["NAND2xp5_ASAP7_75t_R"])


def test_every_limit_at_its_last_index_leaves_no_point(rule, tmp_path):
    found = case_limits()
    for item in found["cells"][INV]["pins"].values():
        item["limit"], item["multiple"] = item["last_index"], 1.0
    build = sample_build(tmp_path, json.dumps(found))
    with pytest.raises(limitcheck.LimitCheckError, match="no held-out point to judge"):
        limitcheck.run_corner(str(build), CORNER, lambda worker, tasks: map(worker, tasks))


def check_limits(build, capsys, *extra):
    """Exit status and printout of check limits on the build, run in this process so that the
    rule fixture holds."""
    status = cli.main(["--build", str(build), "check", "limits", "--corners", CORNER, "-j", "1", *extra])
    return status, capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (None, f"{CORNER}.json missing"),
    ("{", "cannot read"),
])
def test_command_fails_on_a_missing_or_garbled_limits_file(rule, tmp_path, capsys, change, message):
    build = sample_build(tmp_path, change or "")
    if change is None:
        os.remove(build / "limits" / f"{CORNER}.json")
    status, out = check_limits(build, capsys)
    assert status == 1
    assert message in out and out.strip().endswith("check limits: FAIL")


def test_command_fails_on_a_cell_missing_from_the_library(rule, tmp_path, capsys):
    found = case_limits()
    found["cells"][OUTSIDE] = found["cells"].pop(INV)
    status, out = check_limits(sample_build(tmp_path, json.dumps(found)), capsys)
    assert status == 1 and f"{OUTSIDE} is named in" in out


# ---------------------------------------------------------------- simulated
def test_command_simulates_the_points_as_wiretrip_point_does(rule, tmp_path, capsys):
    build = sample_build(tmp_path)
    status, out = check_limits(build, capsys, "--cells", INV)
    assert os.path.isfile(build / "limits" / f"check_{CORNER}.csv"), out
    with open(build / "limits" / f"check_{CORNER}.csv") as handle:
        rows = list(csv.DictReader(handle))

    # one arc, three points, four tables of the default group each
    assert [row["point"] for row in rows] == ["max_transition"] * 4 + ["max_capacitance"] * 4 + ["quadrant"] * 4
    missed = [row for row in rows if row["pass"] == "MISS"]
    assert status == (1 if missed else 0), out
    assert out.count(f"{CORNER} {INV}") == 3

    # the quadrant point at 432 ps and 62.208 fF, against a fresh run of wiretrip point
    quadrant = [row for row in rows if row["point"] == "quadrant"]
    assert float(quadrant[0]["slew_ps"]) == pytest.approx(432.0)
    assert float(quadrant[0]["load_ff"]) == pytest.approx(62.208)
    outputs = simulate_point(str(build), INV, CORNER, "A", "rise", 432.0, 62.208)
    row = next(row for row in quadrant if row["quantity"] == "delay" and row["edge"] == "fall")
    assert float(row["direct_ps"]) == pytest.approx(outputs["Y"]["delay"], abs=0.01)
    table = liberty.read_tables(liberty.merged_path(str(build), CORNER))[(INV, "Y", "A", None, "cell_fall")]
    assert float(row["table_ps"]) == pytest.approx(table.lookup(432.0, 62.208), rel=1e-5)


# ---------------------------------------------------------------- patch test
def patched_rule(tmp_path):
    """wiretrip.limits of a copy of the package with no_smaller_clause.patch applied."""
    real_rule()
    copy_root = tmp_path / "copy"
    for folder in ("wiretrip", "kits"):
        shutil.copytree(os.path.join(ROOT, folder), copy_root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy_root), "-i", PATCH],
                         capture_output=True, text=True)
    assert run.returncode == 0, f"no_smaller_clause.patch does not apply: {run.stdout}{run.stderr}"
    spec = importlib.util.spec_from_file_location("wiretrip_patched", copy_root / "wiretrip" / "__init__.py",
                                                  submodule_search_locations=[str(copy_root / "wiretrip")])
    package = importlib.util.module_from_spec(spec)
    sys.modules["wiretrip_patched"] = package
    spec.loader.exec_module(package)
    return importlib.import_module("wiretrip_patched.limits")


@pytest.fixture
def copied_rule(tmp_path):
    try:
        yield patched_rule(tmp_path)
    finally:
        for name in [name for name in sys.modules if name.split(".")[0] == "wiretrip_patched"]:
            del sys.modules[name]


def slew_error(multiple):
    """Made-up relative error of the extrapolation on the slew axis: none below 1.25 times the last
    index and at exactly 2, 3 and 4 times, 8 % everywhere else."""
    if multiple < 1.25 or any(abs(multiple - m) < 1e-9 for m in (2.0, 3.0, 4.0)):
        return 0.0
    return 0.08


def load_error(multiple):
    """Made-up relative error on the load axis: 1 % per last index past it, 3 % at four times."""
    return 0.01 * max(0.0, multiple - 1.0)


def made_up_direct(slew, load, table_value):
    return table_value / (1.0 + slew_error(slew / SLEWS[-1]) + load_error(load / LOADS[-1]))


def made_up_limits(rule, tables):
    """The limit pair that rule.limit_multiple gives from candidates judged on the made-up errors."""
    def candidate_rows(slew, load):
        return [{"cell": "X", "point": "candidate", "table": tables[key].lookup(slew, load),
                 "direct": made_up_direct(slew, load, tables[key].lookup(slew, load))}
                for key in tables]

    held_slews, held_loads = limitcheck.held_values(SLEWS), limitcheck.held_values(LOADS)
    transition = {m: limitcheck.judge([row for load in held_loads
                                       for row in candidate_rows(m * SLEWS[-1], load)])[1]["pass"]
                  for m in rule.MULTIPLES}
    capacitance = {m: limitcheck.judge([row for slew in held_slews
                                        for row in candidate_rows(slew, m * LOADS[-1])])[1]["pass"]
                   for m in rule.MULTIPLES}
    pair = entry(rule.limit_multiple(transition), rule.limit_multiple(capacitance))

    # the corner of both limits passes, so no step-down enters this case
    corner = candidate_rows(pair["pins"]["A"]["limit"], pair["pins"]["Y"]["limit"])
    assert limitcheck.judge(corner)[1]["pass"]
    return pair


def made_up_check(limits, tables):
    points = limitcheck.place("X", limits, tables)
    return limitcheck.judge(run_made_up(points, one_state_result(), tables, made_up_direct))


def test_patch_says_it_is_a_deliberate_bug():
    with open(PATCH) as handle:
        assert handle.readline().startswith("Deliberate test bug:")


def test_limits_without_the_smaller_clause_fail_the_check(copied_rule):
    rule = real_rule()
    tables = made_up_tables()

    kept = made_up_limits(rule, tables)
    assert kept["pins"]["A"]["multiple"] == 1.0 and kept["pins"]["Y"]["multiple"] == 4.0
    judged, worst = made_up_check(kept, tables)
    assert worst["pass"] and {row["point"] for row in judged} == {"max_capacitance"}

    dropped = made_up_limits(copied_rule, tables)
    assert dropped["pins"]["A"]["multiple"] == 4.0
    judged, worst = made_up_check(dropped, tables)
    assert not worst["pass"] and worst["point"] in ("max_transition", "quadrant")
