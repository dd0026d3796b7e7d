# ----------------------------------------------------------------------------
# test_limits.py  max_transition and max_capacitance derivation and Liberty
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, CASES, ROOT
from wiretrip import checks, correlate, kit, liberty, limits, nldm

LIMIT_CASES = os.path.join(CASES, "limits")
ASAP7 = ("INVx1_ASAP7_75t_R", "tt_0p70v_25c")
SKY130 = ("sky130_fd_sc_hd__inv_1", "tt_025C_1v80")

# the plain deck against the characteriser's own direct run at the same point
PLAIN_PCT = 1.0
PLAIN_PS = 0.5


# ---------------------------------------------------------------- the rule
@pytest.mark.parametrize("table, direct, ok", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    (21.99, 20.0, True), (22.01, 20.0, False), (18.01, 20.0, True), (17.99, 20.0, False),
    (1.99, 0.0, True), (-2.01, 0.0, False),
])
def test_passes_just_inside_and_past_the_percentage_and_the_floor(table, direct, ok):
    assert limits.passes(table, direct) is ok


@pytest.mark.parametrize("table, direct", [(float("nan"), 1.0), (1.0, float("inf")), ("12", 10.0), (None, 1.0)])
def test_passes_refuses_what_is_not_a_number(table, direct):
    with pytest.raises(limits.LimitError, match="not a finite number"):
        limits.passes(table, direct)


def verdicts(failing=()):
    return {multiple: multiple not in failing for multiple in limits.MULTIPLES}


@pytest.mark.parametrize("failing, expected", [
    ((), 4.0), ((4.0,), 3.0), ((2.0,), 1.5), ((2.0, 4.0), 1.5), ((1.5,), 1.25), ((1.25,), 1.0),
    ((1.25, 1.5, 2.0, 3.0, 4.0), 1.0),
])
def test_limit_is_the_last_candidate_of_an_unbroken_pass(failing, expected):
    assert limits.limit_multiple(verdicts(failing)) == expected


def test_a_missing_or_garbled_verdict_fails_naming_the_candidate():
    passed = verdicts()
    del passed[3.0]
    with pytest.raises(limits.LimitError, match="candidate 3$"):
        limits.limit_multiple(passed)
    with pytest.raises(limits.LimitError, match="candidate 2 is not true or false"):
        limits.limit_multiple({**verdicts(), 2.0: "yes"})


def test_step_down_walks_the_candidates_to_the_last_index():
    found, multiple = [], 4.0
    while multiple > 1.0:
        multiple = limits.step_down(multiple)
        found.append(multiple)
    assert found == [3.0, 2.0, 1.5, 1.25, 1.0]
    with pytest.raises(limits.LimitError, match="cannot step"):
        limits.step_down(1.0)
    with pytest.raises(limits.LimitError, match="no candidate"):
        limits.step_down(2.5)


# ---------------------------------------------------------------- a made-up cell
SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0]


def linear(quantity, slew_ps, load_ff):
    """Made-up delay and slew, linear so that extrapolating the table is exact."""
    if quantity == "delay":
        return 100.0 + 0.5 * slew_ps + 10.0 * load_ff
    return 80.0 + 0.2 * slew_ps + 25.0 * load_ff


def made_up_case(time_unit="1ps", cap_unit=(1.0, "ff")):
    """A NAND2-like cell (inputs A and B, output Y, one negative-unate state per arc) written in the
    given units, and its tables as read_model gives them, in ps and fF."""
    to_ps, to_ff = checks.unit_scales({"header": {"units": {"time_unit": time_unit,
                                                             "capacitive_load_unit": list(cap_unit)}}})
    slews = [value / to_ps for value in SLEWS]
    loads = [value / to_ff for value in LOADS]
    result = {"cell": "MADE", "corner": "tt_0p70v_25c", "kit": "asap7", "inputs": ["A", "B"], "outputs": ["Y"],
              "header": {"units": {"time_unit": time_unit, "capacitive_load_unit": list(cap_unit)}},
              "grids": {"Y": {"slews": slews, "loads": loads}}, "arcs": []}
    tables = {}
    for pin, other in (("A", "B"), ("B", "A")):
        grid = {f"{quantity}_{edge}": [[linear(quantity, s, l) / to_ps for l in LOADS] for s in SLEWS]
                for quantity in ("delay", "slew") for edge in limits.EDGES}
        state = {"side": f"{other}=1", "when": f"({other})", "sense": "negative_unate", "tables": grid}
        result["arcs"].append({"input": pin, "output": "Y", "sense": "negative_unate", "states": [state],
                               "default": dict(grid)})
        for when in (None, f"({other})"):
            for quantity, prefix in limits.QUANTITIES:
                for edge in limits.EDGES:
                    values = [[linear(quantity, s, l) for l in LOADS] for s in SLEWS]
                    tables[("MADE", "Y", pin, when, limits.table_kind(prefix, edge))] = nldm.Table(SLEWS, LOADS, values)
    return result, tables, to_ps, to_ff


def made_up_direct(error, to_ps=1.0, to_ff=1.0, calls=None):
    """direct() whose delay and slew sit a made-up fraction error(pin, slew multiple, load multiple) off
    the table; the input edge is turned into the output edge of a negative-unate arc."""
    def direct(pin, side, edge, slew, load):
        slew_ps, load_ff = slew * to_ps, load * to_ff
        if calls is not None:
            calls.append((pin, side, edge, slew_ps, load_ff))
        off = error(pin, round(slew_ps / SLEWS[-1], 9), round(load_ff / LOADS[-1], 9))
        out_edge = "fall" if edge == "rise" else "rise"
        return {"Y": {"edge": out_edge, **{quantity: linear(quantity, slew_ps, load_ff) * (1 + off)
                                           for quantity in ("delay", "slew")}}}
    return direct


def derived(error, **units):
    result, tables, to_ps, to_ff = made_up_case(**units)
    return limits.derive(result, tables, made_up_direct(error, to_ps, to_ff))


def test_exact_extrapolation_gives_four_times_every_last_index():
    found = derived(lambda pin, s, l: 0.0)
    assert {pin: entry["multiple"] for pin, entry in found["pins"].items()} == {"A": 4.0, "B": 4.0, "Y": 4.0}
    assert found["pins"]["A"] == {"kind": "max_transition", "last_index": 40.0, "limit": 160.0, "multiple": 4.0}
    assert found["pins"]["Y"] == {"kind": "max_capacitance", "last_index": 4.0, "limit": 16.0, "multiple": 4.0}
    assert found["misses"] == [] and found["steps"] == []


def test_the_runs_are_the_candidates_at_the_held_values_on_both_edges():
    result, tables, to_ps, to_ff = made_up_case()
    calls = []
    limits.derive(result, tables, made_up_direct(lambda pin, s, l: 0.0, calls=calls))
    slew_points = {(s, l) for _, _, _, s, l in calls if s > SLEWS[-1]}
    load_points = {(s, l) for _, _, _, s, l in calls if l > LOADS[-1] and s <= SLEWS[-1]}
    assert slew_points - {(160.0, 16.0)} == {(m * 40.0, l) for m in limits.MULTIPLES for l in LOADS}
    assert load_points == {(s, m * 4.0) for m in limits.MULTIPLES for s in SLEWS}
    assert {edge for _, _, edge, _, _ in calls} == {"rise", "fall"}
    assert {(pin, side) for pin, side, _, _, _ in calls} == {("A", "B=1"), ("B", "A=1")}


def test_a_miss_at_twice_with_three_times_passing_gives_one_and_a_half():
    found = derived(lambda pin, s, l: 0.08 if l == 2.0 else 0.0)
    assert found["pins"]["Y"]["multiple"] == 1.5 and found["pins"]["Y"]["limit"] == 6.0
    assert found["pins"]["A"]["multiple"] == 4.0
    assert found["misses"] and all(row["pin"] == "Y" and row["load_ff"] == 8.0 for row in found["misses"])
    assert {row["when"] for row in found["misses"]} == {"default", "(A)", "(B)"}


def test_a_miss_at_one_and_a_quarter_gives_the_last_index():
    found = derived(lambda pin, s, l: 0.06 if pin == "B" and s > 1.0 else 0.0)
    assert found["pins"]["B"] == {"kind": "max_transition", "last_index": 40.0, "limit": 40.0, "multiple": 1.0}
    assert found["pins"]["A"]["multiple"] == 4.0
    assert {row["slew_ps"] for row in found["misses"]} == {50.0}


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_unequal_errors_over_arcs_give_the_same_limit_in_both_orders(first, second):
    def error(pin, s, l):
        if pin == first and l >= 3.0:
            return 0.1
        if pin == second and l >= 2.0:
            return 0.1
        return 0.0
    found = derived(error)
    assert found["pins"]["Y"]["multiple"] == 1.5
    assert {row["input"] for row in found["misses"]} == {second}


def test_the_floor_and_percentage_in_a_ns_and_pf_library():
    # 2.4 % on a 100 ps delay is inside; 6 % is past, whatever the library's units
    inside = derived(lambda pin, s, l: 0.024, time_unit="1ns", cap_unit=(1.0, "pf"))
    past = derived(lambda pin, s, l: 0.06 if s > 1.0 else 0.0, time_unit="1ns", cap_unit=(1.0, "pf"))
    assert {entry["multiple"] for entry in inside["pins"].values()} == {4.0}
    assert inside["pins"]["A"]["last_index"] == pytest.approx(40.0)
    assert past["pins"]["A"]["multiple"] == 1.0 and past["pins"]["Y"]["multiple"] == 4.0
    assert past["misses"] and all(row["slew_ps"] == pytest.approx(50.0) for row in past["misses"])


def test_a_corner_miss_steps_max_capacitance_first():
    found = derived(lambda pin, s, l: 0.1 if s > 1.0 and l > 2.0 else 0.0)
    assert {pin: entry["multiple"] for pin, entry in found["pins"].items()} == {"A": 4.0, "B": 4.0, "Y": 2.0}
    assert found["steps"] == [("Y", 4.0, 3.0), ("Y", 3.0, 2.0)]
    rows = found["misses"]
    assert rows and all(row["pin"] == "Y" and row["kind"] == "max_capacitance" for row in rows)
    assert {(row["slew_ps"], row["load_ff"]) for row in rows} == {(160.0, 12.0)}


def test_a_corner_miss_past_the_last_load_steps_max_capacitance_to_it():
    found = derived(lambda pin, s, l: 0.1 if s > 2.0 and l > 1.0 else 0.0)
    assert found["pins"]["Y"]["multiple"] == 1.0
    assert [step[2] for step in found["steps"]] == [3.0, 2.0, 1.5, 1.25, 1.0]
    assert found["pins"]["A"]["multiple"] == found["pins"]["B"]["multiple"] == 4.0


# ---------------------------------------------------------------- failed and missing runs
def test_a_failed_direct_run_fails_naming_the_cell_pin_and_point():
    result, tables, _, _ = made_up_case()

    def direct(pin, side, edge, slew, load):
        if load > 4.0 * 1.4:
            raise limits.DirectRunError("Timestep too small")
        return made_up_direct(lambda *_: 0.0)(pin, side, edge, slew, load)
    with pytest.raises(limits.LimitError, match=r"MADE: max_capacitance of Y, direct run of input A \w+, side B=1, "
                                                r"at 10 ps, 6 fF failed: Timestep too small"):
        limits.derive(result, tables, direct)


def test_a_missing_direct_run_fails_naming_the_cell_pin_and_point():
    result, tables, _, _ = made_up_case()

    def direct(pin, side, edge, slew, load):
        return {} if slew > 40.0 else made_up_direct(lambda *_: 0.0)(pin, side, edge, slew, load)
    with pytest.raises(limits.LimitError, match=r"MADE: max_transition of A, direct run of input A \w+, side B=1, "
                                                r"at 50 ps, 1 fF gave no Y"):
        limits.derive(result, tables, direct)


def test_a_direct_run_without_a_number_fails():
    result, tables, _, _ = made_up_case()

    def direct(pin, side, edge, slew, load):
        found = made_up_direct(lambda *_: 0.0)(pin, side, edge, slew, load)
        found["Y"]["slew"] = float("nan")
        return found
    with pytest.raises(limits.LimitError, match="Y slew is not a finite number"):
        limits.derive(result, tables, direct)


def test_a_run_on_the_other_edge_fails():
    result, tables, _, _ = made_up_case()

    def direct(pin, side, edge, slew, load):
        found = made_up_direct(lambda *_: 0.0)(pin, side, edge, slew, load)
        found["Y"]["edge"] = edge
        return found
    with pytest.raises(limits.LimitError, match="output Y where (rise|fall) was expected"):
        limits.derive(result, tables, direct)


def test_a_table_missing_from_the_library_fails_naming_it():
    result, tables, _, _ = made_up_case()
    del tables[("MADE", "Y", "B", "(A)", "fall_transition")]
    with pytest.raises(limits.LimitError, match=r"made\.lib: table \('MADE', 'Y', 'B', '\(A\)', 'fall_transition'\)"):
        limits.derive(result, tables, made_up_direct(lambda *_: 0.0), "made.lib")


def test_a_default_table_that_is_not_the_envelope_fails():
    result, tables, _, _ = made_up_case()
    result["arcs"][0]["default"]["delay_rise"] = [[value + 1.0 for value in row]
                                                  for row in result["arcs"][0]["default"]["delay_rise"]]
    with pytest.raises(limits.LimitError, match="A->Y: default delay_rise .* is not the largest of its states"):
        limits.derive(result, tables, made_up_direct(lambda *_: 0.0))


def test_a_written_grid_other_than_the_result_fails():
    result, tables, _, _ = made_up_case()
    result["grids"]["Y"]["loads"] = [1.0, 2.0, 4.5]
    with pytest.raises(limits.LimitError, match="load index of the written library .* is not the characterised grid"):
        limits.derive(result, tables, made_up_direct(lambda *_: 0.0))


def test_cell_task_fails_on_a_missing_result_and_a_failed_characterisation(tmp_path):
    name, corner, error, _ = limits.cell_task(("INVx1_ASAP7_75t_R", "tt_0p70v_25c", str(tmp_path)))
    assert error and "INVx1_ASAP7_75t_R.json" in error
    (tmp_path / "char" / "tt_0p70v_25c").mkdir(parents=True)
    (tmp_path / "char" / "tt_0p70v_25c" / "failed.json").write_text(json.dumps({"INVx1_ASAP7_75t_R": "no arc"}))
    _, _, error, _ = limits.cell_task(("INVx1_ASAP7_75t_R", "tt_0p70v_25c", str(tmp_path)))
    assert error == "INVx1_ASAP7_75t_R failed its characterisation at tt_0p70v_25c: no arc"


# ---------------------------------------------------------------- limits and misses files
@pytest.mark.parametrize("name, message", [
    ("truncated.json", "cannot read"),
    ("bad_kind.json", "INVx1_ASAP7_75t_R pin Y: kind 'max_slew' is neither"),
    ("bad_multiple.json", "INVx1_ASAP7_75t_R pin A: multiple 2.5 is none of"),
    ("limit_off.json", "INVx1_ASAP7_75t_R pin Y: limit 69120 is not 1.5 times 46.08"),
    ("no_runs.json", "INVx1_ASAP7_75t_R has no runs"),
    ("no_limit.json", "INVx1_ASAP7_75t_R pin A has no limit"),
    ("text_limit.json", "INVx1_ASAP7_75t_R pin A limit is not a finite number"),
])
def test_a_garbled_limits_file_fails_naming_the_item(name, message):
    path = os.path.join(LIMIT_CASES, name)
    with pytest.raises(limits.LimitError, match=re.escape(path) + ".*" + re.escape(message)):
        limits.read_limits(path, "tt_0p70v_25c")


def test_a_missing_limits_file_or_another_corner_fails(tmp_path):
    with pytest.raises(limits.LimitError, match="limits file not found"):
        limits.read_limits(str(tmp_path / "tt_0p70v_25c.json"))
    path = limits.write_limits(str(tmp_path), "tt_0p70v_25c", "asap7", {})
    assert limits.read_limits(path, "tt_0p70v_25c")["cells"] == {}
    with pytest.raises(limits.LimitError, match="holds corner 'tt_0p70v_25c', not ss_0p63v_m55c"):
        limits.read_limits(path, "ss_0p63v_m55c")


@pytest.mark.parametrize("name, message", [
    ("missing_column.csv", "columns"),
    ("not_a_number.csv", "line 3: direct_ps 'n/a' is not a number"),
    ("short_line.csv", "line 2 does not hold 14 fields"),
    ("bad_edge.csv", "line 2: edge 'up'"),
])
def test_a_garbled_misses_file_fails_naming_the_item(name, message):
    path = os.path.join(LIMIT_CASES, name)
    with pytest.raises(limits.LimitError, match=re.escape(path) + ".*" + re.escape(message)):
        limits.read_misses(path)


def test_misses_read_back_as_written(tmp_path):
    found = derived(lambda pin, s, l: 0.08 if l == 2.0 else 0.0)
    path = limits.write_misses(str(tmp_path), "tt_0p70v_25c", found["misses"])
    rows = limits.read_misses(path)
    assert len(rows) == len(found["misses"])
    for row, written in zip(rows, found["misses"]):
        for key in limits.MISS_COLUMNS:
            assert row[key] == (pytest.approx(written[key], rel=1e-5) if key.endswith(("_ps", "_ff", "_pct"))
                                else written[key])


# ---------------------------------------------------------------- Liberty
def build_result(cell, corner):
    path = os.path.join(BUILD, "char", corner, f"{cell}.json")
    if not os.path.isfile(path):
        raise AssertionError(f"characterisation result missing: {path} (run make lib and make lib KIT=sky130hd)")
    return checks.load_result(path)


def made_up_limits(result, slew_multiple=1.5, load_multiple=2.0):
    """Limits of every pin of a result at made-up multiples of its last indices, in ps and fF."""
    to_ps, to_ff = checks.unit_scales(result)
    found = {}
    for pin in result["inputs"]:
        last = liberty.output_grid(result, result["outputs"][0])[0][-1] * to_ps
        found[pin] = {"kind": "max_transition", "last_index": last, "limit": slew_multiple * last,
                      "multiple": slew_multiple}
    for pin in result["outputs"]:
        last = liberty.output_grid(result, pin)[1][-1] * to_ff
        found[pin] = {"kind": "max_capacitance", "last_index": last, "limit": load_multiple * last,
                      "multiple": load_multiple}
    return found


@pytest.mark.parametrize("cell, corner, transition, capacitance", [
    (ASAP7[0], ASAP7[1], "480", "92.16"),
    (SKY130[0], SKY130[1], "2.25", "0.362568"),
])
def test_limits_are_written_in_the_library_units_and_read_back_in_ps_and_ff(tmp_path, cell, corner, transition,
                                                                            capacitance):
    result = build_result(cell, corner)
    chosen = made_up_limits(result)
    path = liberty.write_cell(result, str(tmp_path / f"{cell}.lib"), chosen)
    text = open(path).read()
    assert re.search(r"pin \(A\) \{\n      direction : input;\n(?:.*\n)*?      max_transition : " + transition + ";",
                     text)
    assert re.search(r"pin \(Y\) \{\n      direction : output;\n(?:.*\n)*?      max_capacitance : " + capacitance + ";",
                     text)
    assert text.count("max_transition") == 1 and text.count("max_capacitance") == 1
    pins = liberty.read_model(path)[1][cell]
    assert pins["A"]["max_transition"] == pytest.approx(chosen["A"]["limit"], rel=1e-6)
    assert pins["Y"]["max_capacitance"] == pytest.approx(chosen["Y"]["limit"], rel=1e-6)
    assert "max_capacitance" not in pins["A"] and "max_transition" not in pins["Y"]

    plain = liberty.write_cell(result, str(tmp_path / "plain.lib"))
    assert "max_" not in open(plain).read()
    assert not {"max_transition", "max_capacitance"} & {key for entry in liberty.read_model(plain)[1][cell].values()
                                                         for key in entry}


@pytest.mark.parametrize("cell, corner", [ASAP7, SKY130])
def test_merge_keeps_the_limits_and_opensta_and_yosys_read_them_with_no_warning(tmp_path, cell, corner):
    result = build_result(cell, corner)
    limited = liberty.write_cell(result, str(tmp_path / f"{cell}.lib"), made_up_limits(result))
    other = "NAND2xp5_ASAP7_75t_R" if corner == ASAP7[1] else "sky130_fd_sc_hd__nand2_1"
    bare = liberty.write_cell(build_result(other, corner), str(tmp_path / f"{other}.lib"))
    merged = liberty.merge([limited, bare], str(tmp_path / "merged.lib"))
    pins = liberty.read_model(merged)[1]
    assert pins[cell]["A"]["max_transition"] == liberty.read_model(limited)[1][cell]["A"]["max_transition"]
    assert not any(key.startswith("max_") for entry in pins[other].values() for key in entry)

    log = correlate.run_sta(correlate.READ_FORMATS, {"WT_LIBS": merged, "WT_VERILOG": ""}, merged)
    assert "wiretrip: script ended" in log
    if shutil.which("yosys") is None:
        raise AssertionError("yosys not found")
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {merged}"], capture_output=True, text=True,
                         timeout=300, env={**os.environ, "TMPDIR": "/tmp"})
    warnings = [line for line in (run.stdout + run.stderr).splitlines() if re.search(r"warning|error", line, re.I)]
    assert run.returncode == 0 and not warnings, warnings
    assert re.search(r"Imported 2 cell types", run.stdout)


def test_a_limit_on_the_wrong_pin_fails(tmp_path):
    result = build_result(*ASAP7)
    chosen = made_up_limits(result)
    with pytest.raises(liberty.LibertyError, match="pin A carries max_capacitance"):
        liberty.write_cell(result, str(tmp_path / "a.lib"), {"A": {**chosen["Y"]}})
    with pytest.raises(liberty.LibertyError, match="has no pin Z"):
        liberty.write_cell(result, str(tmp_path / "z.lib"), {"Z": chosen["A"]})


@pytest.mark.parametrize("value", ["abc", "-4", "0"])
def test_a_garbled_limit_attribute_fails_naming_the_pin(tmp_path, value):
    result = build_result(*ASAP7)
    text = open(liberty.write_cell(result, str(tmp_path / "good.lib"), made_up_limits(result))).read()
    path = tmp_path / "bad.lib"
    path.write_text(text.replace("max_transition : 480;", f"max_transition : {value};"))
    with pytest.raises(liberty.LibertyError, match=f"{ASAP7[0]} pin A max_transition .* is not a positive number"):
        liberty.read_model(str(path))


# ---------------------------------------------------------------- write
def sample_build(tmp_path, cell, corner):
    """A build folder holding one cell's result and its links to the prepared netlists."""
    build = tmp_path / "build"
    (build / "char" / corner).mkdir(parents=True)
    shutil.copy(os.path.join(BUILD, "char", corner, f"{cell}.json"), build / "char" / corner)
    for folder in ("netlist", "extracted"):
        if os.path.isdir(os.path.join(BUILD, folder)):
            os.symlink(os.path.join(BUILD, folder), build / folder)
    return build


def wiretrip(build, *args):
    return subprocess.run([sys.executable, "-m", "wiretrip", "--build", str(build), *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=1800)


def test_write_fails_on_limits_of_a_cell_without_a_result_or_of_another_grid(tmp_path):
    cell, corner = ASAP7
    build = sample_build(tmp_path, cell, corner)
    result = build_result(cell, corner)
    limits.write_limits(str(build), corner, "asap7", {"BUFx8_ASAP7_75t_R": {"pins": made_up_limits(result),
                                                                            "runs": 1, "cpu_s": 0.1}})
    run = wiretrip(build, "write", "--corner", corner)
    assert run.returncode == 1 and "names BUFx8_ASAP7_75t_R, which has no result at tt_0p70v_25c" in run.stderr

    moved = made_up_limits(result)
    moved["Y"] = {**moved["Y"], "last_index": 11.52, "limit": 23.04}
    limits.write_limits(str(build), corner, "asap7", {cell: {"pins": moved, "runs": 1, "cpu_s": 0.1}})
    run = wiretrip(build, "write", "--corner", corner)
    assert run.returncode == 1 and f"{cell} pin Y: the limit was derived on last index 11.52" in run.stderr

    (build / "limits" / f"{corner}.json").write_text("{")
    run = wiretrip(build, "write", "--corner", corner)
    assert run.returncode == 1 and "cannot read" in run.stderr


def test_limits_fails_on_a_corner_of_no_kit_a_missing_result_and_a_garbled_run_record(tmp_path):
    run = wiretrip(tmp_path, "limits", "--corner", "nokit", "--cells", ASAP7[0])
    assert run.returncode == 1 and "unknown corner nokit" in run.stderr

    run = wiretrip(tmp_path, "limits", "--corner", ASAP7[1], "--cells", ASAP7[0], "-j", "1")
    assert run.returncode == 1 and f"FAILED {ASAP7[0]} {ASAP7[1]}: cannot read" in run.stderr
    assert limits.read_limits(limits.limits_path(str(tmp_path), ASAP7[1]))["cells"] == {}

    (tmp_path / "limits" / "run.json").write_text("[")
    run = wiretrip(tmp_path, "limits", "--corner", ASAP7[1], "--cells", ASAP7[0], "-j", "1")
    assert run.returncode == 1 and "cannot read" in run.stderr and "run.json" in run.stderr


# ---------------------------------------------------------------- a second simulation
@pytest.fixture(scope="module", params=[ASAP7, SKY130], ids=["asap7", "sky130"])
def derived_cell(request, tmp_path_factory):
    """One cell's limits derived and written on a build of its own, with a cold cache."""
    cell, corner = request.param
    build = sample_build(tmp_path_factory.mktemp(cell), cell, corner)
    run = wiretrip(build, "write", "--corner", corner)
    assert run.returncode == 0, run.stderr
    run = wiretrip(build, "limits", "--corner", corner, "--cells", cell, "-j", "1")
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    run = wiretrip(build, "write", "--corner", corner)
    assert run.returncode == 0, run.stderr
    library = os.path.join(build, "lib", corner, f"{cell}.lib")
    return {"cell": cell, "corner": corner, "build": str(build), "library": library,
            "model": liberty.read_model(library), "result": build_result(cell, corner),
            "limits": limits.read_limits(limits.limits_path(str(build), corner), corner),
            "misses": limits.read_misses(limits.misses_path(str(build), corner))}


def plain_run(tmp_path, found, edge, slew_ps, load_ff):
    """Delay and slew in ps of the cell's output edge at a slew and load, from a plain ngspice deck that
    starts from its DC operating point with ngspice's default integration."""
    cell, corner, result = found["cell"], found["corner"], found["result"]
    the_kit = kit.for_corner(corner)
    vdd = result["vdd"]
    thresholds = result["header"]["thresholds"]
    derate = result["header"]["slew_derate"]
    in_edge = "fall" if edge == "rise" else "rise"
    assert result["arcs"][0]["sense"] == "negative_unate"
    netlist = the_kit.prepared(cell, BUILD)
    with open(netlist) as handle:
        ports = re.search(rf"^\.subckt {cell} (.*)$", handle.read(), re.MULTILINE | re.IGNORECASE)
    assert ports, f"{netlist} holds no subcircuit {cell}"
    nodes = {"A": "a", "Y": "y", the_kit.power: "vdd", the_kit.ground: "vss"}
    nodes.update({port: nodes[rail] for port, rail in the_kit.body.items()})

    def level(pct):
        return pct / 100.0 * vdd

    lower, upper = (thresholds[f"slew_{side}_threshold_pct_{in_edge}"] for side in ("lower", "upper"))
    full = slew_ps * derate / ((upper - lower) / 100.0) * 1e-12
    start = 200e-12
    table = found["model"][0][(cell, "Y", "A", None, f"cell_{edge}")].lookup(slew_ps, load_ff)
    out_table = found["model"][0][(cell, "Y", "A", None, f"{edge}_transition")].lookup(slew_ps, load_ff)
    stop = start + full + 4 * (abs(table) + out_table) * 1e-12 + 200e-12
    high, low = (vdd, 0.0) if in_edge == "fall" else (0.0, vdd)
    out_lower, out_upper = (thresholds[f"slew_{side}_threshold_pct_{edge}"] for side in ("lower", "upper"))
    crossing = "rise" if edge == "rise" else "fall"
    osdi = the_kit.osdi()
    deck = "\n".join([
        f"* {cell} A {in_edge}, Y {edge}, {slew_ps:g} ps, {load_ff:g} fF at {corner}",
        ".options rshunt=1e10",
        the_kit.model_line(corner),
        f'.include "{netlist}"',
        f".temp {result['temp']:g}",
        "",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"va a 0 pwl(0 {high:g} {start:.9e} {high:g} {start + full:.9e} {low:g})",
        "xcell " + " ".join(nodes[port] for port in ports.group(1).split()) + f" {cell}",
        f"cload y 0 {load_ff * 1e-15:.9e}",
        "",
        ".control",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "set num_threads=1",
        f"tran 1p {stop:.9e} 0 1p",
        f"meas tran tin when v(a)={level(thresholds[f'input_threshold_pct_{in_edge}']):.9g} {in_edge}=1",
        f"meas tran tout when v(y)={level(thresholds[f'output_threshold_pct_{edge}']):.9g} {crossing}=1",
        f"meas tran tlow when v(y)={level(out_lower):.9g} {crossing}=1",
        f"meas tran thigh when v(y)={level(out_upper):.9g} {crossing}=1",
        f"meas tran first find v(y) at={start:.9e}",
        f"meas tran last find v(y) at={stop - 2e-12:.9e}",
        ".endc",
        ".end",
        ""])
    path = tmp_path / f"{cell}_{edge}_{slew_ps:g}_{load_ff:g}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=str(tmp_path), capture_output=True, text=True,
                         timeout=600)
    found_values = dict(re.findall(r"^(tin|tout|tlow|thigh|first|last)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    if run.returncode != 0 or len(found_values) != 6:
        raise AssertionError(f"plain deck {path.name} did not measure: {run.stdout[-1500:]} {run.stderr[-1500:]}")
    values = {key: float(value) for key, value in found_values.items()}
    settled_before, settled_after = (vdd, 0.0) if edge == "fall" else (0.0, vdd)
    assert abs(values["first"] - settled_before) < 0.01 * vdd and abs(values["last"] - settled_after) < 0.01 * vdd, \
        f"Y from {values['first']} V to {values['last']} V"
    return {"delay": (values["tout"] - values["tin"]) * 1e12,
            "slew": abs(values["thigh"] - values["tlow"]) / derate * 1e12}


def test_the_limit_passes_and_the_next_candidate_misses_in_a_plain_deck(tmp_path, derived_cell):
    found = derived_cell
    cell = found["cell"]
    pins = found["limits"]["cells"][cell]["pins"]
    tables, written = found["model"][0], found["model"][1][cell]
    last_slew = tables[(cell, "Y", "A", None, "cell_rise")].index_1[-1]
    assert pins["A"]["last_index"] == pytest.approx(last_slew, rel=1e-9)

    # the written limit, read back from the Liberty, is a candidate multiple of the written index
    limit = written["A"]["max_transition"]
    multiple = limit / last_slew
    assert multiple == pytest.approx(pins["A"]["multiple"], rel=1e-6) and pins["A"]["multiple"] in limits.STEPS
    assert multiple < limits.MULTIPLES[-1], f"{cell} A passes at every candidate, so no miss can be shown"
    next_multiple = limits.MULTIPLES[limits.MULTIPLES.index(pins["A"]["multiple"]) + 1] \
        if pins["A"]["multiple"] > 1.0 else limits.MULTIPLES[0]

    # the miss that set the limit, the worst against its bound
    rows = [row for row in found["misses"] if row["pin"] == "A" and row["kind"] == "max_transition"]
    assert rows, f"no miss of {cell} A in the misses file"
    row = max(rows, key=lambda row: abs(row["error_ps"]) / max(0.05 * abs(row["direct_ps"]), 2.0))
    assert row["slew_ps"] == pytest.approx(next_multiple * last_slew, rel=1e-5)
    kind = f"cell_{row['edge']}" if row["quantity"] == "delay" else f"{row['edge']}_transition"
    table = tables[(cell, "Y", "A", None, kind)]
    assert row["table_ps"] == pytest.approx(table.lookup(row["slew_ps"], row["load_ff"]), rel=1e-5)

    at_limit = plain_run(tmp_path, found, row["edge"], limit, row["load_ff"])
    past = plain_run(tmp_path, found, row["edge"], row["slew_ps"], row["load_ff"])
    at_limit_table = table.lookup(limit, row["load_ff"])
    print(f"{cell} A {row['quantity']} {row['edge']} at {row['load_ff']:g} fF: limit {limit:g} ps table "
          f"{at_limit_table:.3f} plain {at_limit[row['quantity']]:.3f}; next {row['slew_ps']:g} ps table "
          f"{row['table_ps']:.3f} plain {past[row['quantity']]:.3f} characteriser {row['direct_ps']:.3f}")

    # the plain deck is the characteriser's own run, on the same edge and in the same units
    assert past[row["quantity"]] == pytest.approx(row["direct_ps"], rel=PLAIN_PCT / 100, abs=PLAIN_PS)
    assert limits.passes(at_limit_table, at_limit[row["quantity"]])
    assert not limits.passes(row["table_ps"], past[row["quantity"]])
