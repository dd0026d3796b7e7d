# ----------------------------------------------------------------------------
# test_otherload.py  pin pairs whose timing follows another output's load
# ----------------------------------------------------------------------------

import copy
import json
import os
import re
import subprocess

import pytest

from conftest import BUILD, ROOT
from test_liberty import result as nand_result
from wiretrip import checks, correlate, kit, liberty, otherload

FAX1 = "FAx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"
RESULT = os.path.join(BUILD, "char", CORNER, f"{FAX1}.json")


def run(table_delay, run_delay, table_slew=10.0, run_slew=10.0, related="A", pin="SN", side="B=1,CI=0"):
    return {"input": related, "output": pin, "side": side, "when": "(B * !CI)", "edge": "rise", "slew": 5.0,
            "load": 0.72, "other": {"CON": 46.08}, "table_delay": table_delay, "run_delay": run_delay,
            "table_slew": table_slew, "run_slew": run_slew}


@pytest.fixture(scope="module")
def built():
    if not os.path.isfile(RESULT):
        raise AssertionError(f"characterisation result missing: {RESULT} (run make lib first)")
    with open(RESULT) as handle:
        return json.load(handle)


# ---------------------------------------------------------------- the rule
@pytest.mark.parametrize("table, truth, leaves", [
    (105.0, 100.0, False), (105.01, 100.0, True),      # 5 % above the 2 ps floor
    (95.0, 100.0, False), (94.99, 100.0, True),
    (22.0, 20.0, False), (22.01, 20.0, True),          # 2 ps below 40 ps
    (18.0, 20.0, False), (17.99, 20.0, True),
])
def test_delay_just_inside_and_just_past_the_arc_bound(table, truth, leaves):
    pairs = otherload.judge([run(table, truth)], 1e-12)
    assert pairs[("A", "SN")]["leaves"] is leaves


def test_negative_delay_is_judged_on_its_size():
    """A slow input can let the output cross first (FAx1 L at ff_0p77v_125c gave -3.49 ps)."""
    assert not otherload.judge([run(-1.5, -3.49)], 1e-12)[("A", "SN")]["leaves"]
    entry = otherload.judge([run(-1.48, -3.49)], 1e-12)[("A", "SN")]
    assert entry["leaves"] and entry["delay"]["error_pct"] == pytest.approx(100 * 2.01 / 3.49)
    assert otherload.judge([run(-200.0, -189.0)], 1e-12)[("A", "SN")]["leaves"]
    assert not otherload.judge([run(-198.45, -189.0)], 1e-12)[("A", "SN")]["leaves"]


def test_floor_in_a_nanosecond_library():
    assert not otherload.judge([run(0.022, 0.020)], 1e-9)[("A", "SN")]["leaves"]
    assert otherload.judge([run(0.02201, 0.020)], 1e-9)[("A", "SN")]["leaves"]
    assert otherload.judge([run(0.02201, 0.020)], 1e-9)[("A", "SN")]["delay"]["error_ps"] == pytest.approx(2.01)


def test_worst_in_both_orders():
    small, large = run(101.0, 100.0, side="B=0,CI=1"), run(130.0, 100.0, side="B=1,CI=0")
    for rows in ([small, large], [large, small]):
        entry = otherload.judge(rows, 1e-12)[("A", "SN")]
        assert entry["delay"]["side"] == "B=1,CI=0"
        assert entry["delay"]["error_pct"] == pytest.approx(30.0)
        assert entry["leaves"]


def test_slew_alone_does_not_take_the_pair_out():
    entry = otherload.judge([run(100.0, 100.0, table_slew=12.0, run_slew=10.0, pin="CON")], 1e-12)[("A", "CON")]
    assert not entry["leaves"]
    assert entry["slew"]["ratio"] == pytest.approx(1.0) and entry["slew"]["error_pct"] == pytest.approx(20.0)


def test_one_state_takes_its_pair_out_and_no_other():
    rows = [run(100.0, 100.0), run(300.0, 100.0, side="B=0,CI=1"), run(100.0, 100.0, related="B")]
    pairs = otherload.judge(rows, 1e-12)
    assert pairs[("A", "SN")]["leaves"] and not pairs[("B", "SN")]["leaves"]


@pytest.mark.parametrize("change, message", [
    ({"table_delay": "fast"}, "table_delay is not a number"),
    ({"run_slew": float("nan")}, "run_slew is not a number"),
    ({"run_slew": 0.0}, "a slew of 0.0 is not positive"),
    ({"table_slew": -1.0}, "a slew of -1.0 is not positive"),
    ({"other": {}}, "no other output's load"),
    ({"input": None}, "no pin pair"),
])
def test_garbled_run_fails(change, message):
    with pytest.raises(otherload.OtherLoadError, match=message):
        otherload.judge([{**run(100.0, 100.0), **change}], 1e-12)


def test_no_run_fails():
    with pytest.raises(otherload.OtherLoadError, match="no other-load run"):
        otherload.judge([], 1e-12)


def two_outputs(rows):
    found = nand_result(FAX1)
    found["outputs"] = ["CON", "SN"]
    found["other_load"] = rows
    return found


def test_two_outputs_need_their_runs_and_one_needs_none():
    assert otherload.result_pairs(nand_result()) == {}
    found = two_outputs(None)
    del found["other_load"]
    with pytest.raises(otherload.OtherLoadError, match="has no other-load runs"):
        otherload.result_pairs(found)


def write_result(build, corner, found):
    path = build / "char" / corner / f"{found['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({**found, "corner": corner}))


def test_a_pair_that_leaves_at_one_corner_leaves_at_every_corner(tmp_path):
    write_result(tmp_path, "tt_0p70v_25c", two_outputs([run(100.0, 100.0)]))
    write_result(tmp_path, "ss_0p63v_m55c", two_outputs([run(100.0, 100.0), run(250.0, 100.0, side="B=0,CI=1")]))
    found = otherload.left_out(str(tmp_path), FAX1)
    assert list(found) == [("A", "SN")] and found[("A", "SN")]["corner"] == "ss_0p63v_m55c"
    write_result(tmp_path, "ff_0p77v_125c", {**two_outputs([run(100.0, 100.0)]), "other_load": "garbled"})
    with pytest.raises(otherload.OtherLoadError, match="has no other-load runs"):
        otherload.left_out(str(tmp_path), FAX1)


# ---------------------------------------------------------------- writer and checks
def with_heldout(found):
    """The made-up result with one held-out point per table, at its first grid point."""
    found = copy.deepcopy(found)
    for arc in found["arcs"]:
        for key in list(arc["default"]):
            arc["default"][f"heldout_{key}"] = [[5.0, 1.0, arc["default"][key][0][0]]]
        for state in arc["states"]:
            state["heldout"] = {key: [[5.0, 1.0, table[0][0]]] for key, table in state["tables"].items()}
    return found


def test_left_out_pair_has_no_timing_group_and_the_others_stay(tmp_path):
    found = with_heldout(nand_result())
    path = liberty.write_cell(found, str(tmp_path / "cell.lib"), left_out={("A", "Y")})
    tables = liberty.read_tables(path)
    assert not any(key[2] == "A" for key in tables)
    assert {key[2] for key in tables} == {"B"} and len(tables) == 8
    rows = checks.heldout_rows(found, tables, {("A", "Y")})
    assert {row["related_pin"] for row in rows} == {"B"} and all(row["pass"] for row in rows)
    whole = liberty.read_tables(liberty.write_cell(found, str(tmp_path / "whole.lib")))
    with pytest.raises(checks.CheckError, match="of a left-out pair is in the library"):
        checks.heldout_rows(found, whole, {("A", "Y")})
    with pytest.raises(checks.CheckError, match="is missing from the library"):
        checks.heldout_rows(found, tables)


def test_pair_row_names_the_pair_and_not_its_cell():
    keys = "plan:arc:FAx1_ASAP7_75t_R/A->SN sky130hd_library:liberty:sky130_fd_sc_hd__inv_1/ss_100C_1v60/present"
    assert checks.named("FAx1_ASAP7_75t_R/A->SN", keys)
    assert not checks.named("FAx1_ASAP7_75t_R/B->SN", keys)
    assert not checks.named("FAx1_ASAP7_75t_R", keys)
    assert not checks.named("FAx1_ASAP7_75t_L/A->SN", keys)
    assert checks.named("sky130_fd_sc_hd__inv_1", keys)


def test_stage_of_a_left_out_pair_is_not_timed_and_names_the_pair():
    chain = next(chain for chain in correlate.chainsmod.load(os.path.join(ROOT, "chains", "chains.toml"))
                 if chain.name == "fa_heavy_con")
    senses = {(FAX1, "CON", "B", None): "negative_unate", ("INVx1_ASAP7_75t_R", "Y", "A", None): "negative_unate"}
    model = ({}, {FAX1: {}, "INVx1_ASAP7_75t_R": {}}, senses)
    with pytest.raises(correlate.NotTimed) as caught:
        correlate.enabled_when(model, chain.stages[1])
    assert caught.value.cell == "FAx1_ASAP7_75t_R/B->SN"


# ---------------------------------------------------------------- the CI build
def test_built_fax1_leaves_out_the_pairs_through_con(built):
    pairs = otherload.result_pairs(built)
    assert {pair for pair, entry in pairs.items() if entry["leaves"]} == {("A", "SN"), ("B", "SN"), ("CI", "SN")}
    merged = liberty.read_tables(os.path.join(BUILD, "lib", f"wiretrip_{CORNER}.lib"))
    assert not any(key[0] == FAX1 and key[1] == "SN" for key in merged)
    assert {key[2] for key in merged if key[0] == FAX1 and key[1] == "CON"} == {"A", "B", "CI"}


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending plan:case:fax1_con_slew): CON's slew moves "
                   "beyond the arc bound with SN's load at CON's smallest load index")
def test_built_fax1_con_slew_holds_with_the_load_on_sn(built):
    pairs = otherload.result_pairs(built)
    for pin in ("A", "B", "CI"):
        assert pairs[(pin, "CON")]["slew"]["ratio"] <= 1.0, pairs[(pin, "CON")]["slew"]


def plain_deck(built, row, folder):
    """A deck of its own for one other-load run, started from a DC operating point."""
    asap7 = kit.Kit("asap7")
    corner = kit.corner(CORNER)
    vdd = corner.vdd
    header = built["header"]
    lower = header["thresholds"][f"slew_lower_threshold_pct_{row['edge']}"]
    upper = header["thresholds"][f"slew_upper_threshold_pct_{row['edge']}"]
    levels = dict(item.split("=") for item in row["side"].split(","))
    # the driven input's edge for this output edge, from the result's arc sense
    arc = next(arc for arc in built["arcs"] if arc["input"] == row["input"] and arc["output"] == row["output"])
    state = next(state for state in arc["states"] if state["side"] == row["side"])
    in_edge = row["edge"] if state["sense"] == "positive_unate" else ("fall" if row["edge"] == "rise" else "rise")
    in_lower = header["thresholds"][f"slew_lower_threshold_pct_{in_edge}"]
    in_upper = header["thresholds"][f"slew_upper_threshold_pct_{in_edge}"]
    full = row["slew"] * header["slew_derate"] / ((in_upper - in_lower) / 100) * 1e-12
    start, end = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    loads = {row["output"]: row["load"], **row["other"]}
    netlist = os.path.join(BUILD, "netlist", "R.sp")
    ports = ["VSS", "VDD", "A", "B", "CI", "CON", "SN"]
    sources = [f"v{pin.lower()} {pin} 0 {float(levels[pin]) * vdd:g}" for pin in levels]
    sources.append(f"v{row['input'].lower()} {row['input']} 0 pwl(0 {start:g} 20p {start:g} {20e-12 + full:.6g} {end:g})")
    out = row["output"].lower()
    direction = row["edge"]
    text = "\n".join([
        f"* {FAX1} {row['input']} {in_edge}, {row['side']}, other-load run, {CORNER}",
        ".options rshunt=1e10 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
        asap7.model_line(CORNER), f'.include "{netlist}"', f".temp {corner.temp:g}",
        f"vdd VDD 0 {vdd:g}", "vss VSS 0 0", *sources,
        f"xcell {' '.join(ports)} {FAX1}",
        *[f"c{pin.lower()} {pin} 0 {value:g}f" for pin, value in loads.items()],
        ".tran 0.1p 3n 0 0.5p",
        f".meas tran delay trig v({row['input']}) val={vdd / 2:g} {in_edge}=1 targ v({out}) val={vdd / 2:g} "
        f"{direction}=1",
        f".meas tran slew trig v({out}) val={lower / 100 * vdd:g} {direction}=1 targ v({out}) "
        f"val={upper / 100 * vdd:g} {direction}=1",
        ".control", f"pre_osdi {asap7.osdi()}", "set num_threads=1", "run", ".endc", ".end", ""])
    deck = folder / "otherload.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"^(delay|slew)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    if done.returncode != 0 or len(found) != 2:
        raise AssertionError(f"plain deck did not measure: {done.stdout[-600:]} {done.stderr[-600:]}")
    return float(found["delay"]) * 1e12, float(found["slew"]) * 1e12 / header["slew_derate"]


def test_one_other_load_run_against_a_deck_of_its_own(built, tmp_path):
    """B rising with A=0 and CI=1 turns CON and then SN; at SN's smallest load with CON at its largest
    the plain deck must give the run's delay and slew, tightly enough to tell the run from the
    table's equal-load value (about a third of it) and from the other edge."""
    row = next(row for row in built["other_load"]
               if row["input"] == "B" and row["output"] == "SN" and row["side"] == "A=0,CI=1"
               and row["edge"] == "rise" and row["slew"] == min(r["slew"] for r in built["other_load"])
               and row["load"] == min(r["load"] for r in built["other_load"]) and row["other"]["CON"] > 40)
    delay, slew = plain_deck(built, row, tmp_path)
    print(f"B->SN rise at {row['slew']:g} ps and SN {row['load']:g} fF with CON {row['other']['CON']:g} fF: run "
          f"{row['run_delay']:.3f} ps and {row['run_slew']:.3f} ps, deck {delay:.3f} ps and {slew:.3f} ps, "
          f"table {row['table_delay']:.3f} ps and {row['table_slew']:.3f} ps")
    assert row["run_delay"] == pytest.approx(delay, rel=0.005)
    assert row["run_slew"] == pytest.approx(slew, rel=0.005)
    assert abs(row["table_delay"] - delay) > 0.5 * delay
    fall = next(other for other in built["other_load"]
                if other["edge"] == "fall" and all(other[key] == row[key] for key in
                                                   ("input", "output", "side", "slew", "load", "other")))
    assert abs(fall["run_delay"] - row["run_delay"]) > 0.01 * delay
