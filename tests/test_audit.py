# ----------------------------------------------------------------------------
# test_audit.py  range flags, labels, re-runs and extrapolation lookups
# ----------------------------------------------------------------------------
#
# The labelled cases time the chains of tests/cases/audit/chains.toml on the
# committed tt_0p70v_25c sample in OpenSTA alone. The simulated cases run
# `wiretrip paths` and `wiretrip audit` in processes of their own on a build
# folder that holds the sample and the prepared netlists of the build.

import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT, sample_build, simulate_point
from wiretrip import audit, chains, correlate, decompose, liberty, nldm, report, spice, waves

# the case chains need AOI22xp5 SL and MAJIxp5 L, which left the CI sample, so they are timed on the
# 21-cell sample that the case chains were read from (committed beside them)
SAMPLE = os.path.join(CASES, "audit", "wiretrip_tt_0p70v_25c.lib")
AUDIT_CASES = os.path.join(CASES, "audit", "chains.toml")
CHAIN_CASES = os.path.join(CASES, "chains", "cases.toml")
CORNER = "tt_0p70v_25c"


def stage(number, slew=20.0, load=2.0, **extra):
    row = {"chain": "case", "corner": CORNER, "mode": "sensitised", "path_edge": "rise", "stage": number,
           "instance": f"u{number}", "cell": "INVx1_ASAP7_75t_R", "library": "lib", "input": "A", "output": "Y",
           "when": "", "in_edge": "rise", "out_edge": "fall", "indexed_slew": slew, "load": load,
           "slew_min": 5.0, "slew_max": 320.0, "load_min": 0.72, "load_max": 23.04}
    row.update(extra)
    return row


# ---------------------------------------------------------------- range flags
@pytest.mark.parametrize("axis, value, expected", [
    ("slew", 5.0, None), ("slew", 320.0, None), ("slew", 4.999999, "below"), ("slew", 320.000001, "above"),
    ("load", 0.72, None), ("load", 23.04, None), ("load", 0.719999, "below"), ("load", 23.040001, "above"),
])
def test_index_edge_is_in_range_and_just_past_it_is_out(axis, value, expected):
    row = stage(1, **{("indexed_slew" if axis == "slew" else "load"): value})
    found = audit.flags(row)
    if expected is None:
        assert found == []
    else:
        assert [(flag.axis, flag.side, flag.value) for flag in found] == [(axis, expected, value)]


def test_both_axes_are_flagged_with_their_limits():
    found = audit.flags(stage(1, slew=400.0, load=0.5))
    assert [(flag.axis, flag.side, flag.low, flag.high) for flag in found] == [
        ("slew", "above", 5.0, 320.0), ("load", "below", 0.72, 23.04)]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_earliest_stage_in_both_listing_orders(order):
    rows = [stage(1), stage(2, load=30.0), stage(3), stage(4, slew=500.0)]
    assert audit.earliest([rows[index] for index in order])["stage"] == 2


def test_earliest_of_an_in_range_run_is_none_and_repeated_stages_fail():
    assert audit.earliest([stage(1), stage(2)]) is None
    with pytest.raises(audit.AuditError, match="repeat"):
        audit.earliest([stage(1, load=30.0), stage(1)])


@pytest.mark.parametrize("tied, marked", [
    (100.5, False), (100.501, True), (99.5, False), (99.499, True),     # 0.5 % of 100 ps
    (10.1, False), (10.1001, True), (9.9, False), (9.8999, True),       # the 0.1 ps floor
])
def test_false_arc_mark_just_inside_and_just_past_the_bound(tied, marked):
    sensitised = 100.0 if tied > 50 else 10.0
    marks = audit.false_arc_marks([stage(2, slew=tied, mode="tied")], [stage(2, slew=sensitised)])
    assert (2 in marks) == marked


def test_false_arc_mark_without_its_sensitised_row_fails():
    with pytest.raises(audit.AuditError, match="no sensitised row"):
        audit.false_arc_marks([stage(3, mode="tied")], [stage(2)])


# ---------------------------------------------------------------- assignment
def made_up_table():
    # corners all differ; bilinear in each cell of the grid
    return nldm.Table([10.0, 40.0, 160.0], [1.0, 4.0, 16.0],
                      [[12.0, 30.0, 95.0], [20.0, 41.0, 110.0], [70.0, 95.0, 180.0]])


def test_slew_axis_origin_is_assigned_the_nearest_slew_edge_on_both_sides():
    above, _, _ = audit.assignment(stage(2, slew=412.5), stage(3), {})
    below, _, _ = audit.assignment(stage(2, slew=2.5), stage(3), {})
    assert above == [("u2/A", "rise", 320.0)]
    assert below == [("u2/A", "rise", 5.0)]


def test_load_axis_origin_hands_on_its_table_slew_at_the_clamped_load():
    table = made_up_table()
    origin = stage(2, slew=25.0, load=30.0, slew_min=10.0, slew_max=160.0, load_min=1.0, load_max=16.0)
    tables = {("INVx1_ASAP7_75t_R", "Y", "A", None, "fall_transition"): table}
    assigned, table_slew, limited = audit.assignment(origin, stage(3, in_edge="fall"), tables)
    # hand figure: load clamped to 16 fF, slew 25 ps halfway between 10 and 40 ps: (95 + 110) / 2
    assert table_slew == pytest.approx(102.5, abs=1e-9)
    assert assigned == [("u3/A", "fall", pytest.approx(102.5))]
    assert not limited


def test_load_axis_origin_slew_is_limited_to_the_next_slew_index():
    table = made_up_table()
    origin = stage(2, slew=400.0, load=30.0, slew_min=10.0, slew_max=160.0, load_min=1.0, load_max=16.0)
    tables = {("INVx1_ASAP7_75t_R", "Y", "A", None, "fall_transition"): table}
    assigned, table_slew, limited = audit.assignment(origin, stage(3, slew_max=150.0), tables)
    # both axes out: the origin's own pin to 160 ps, the next pin to 180 ps limited to 150 ps
    assert table_slew == pytest.approx(180.0)
    assert assigned == [("u2/A", "rise", 160.0), ("u3/A", "rise", 150.0)]
    assert limited


def test_assignment_of_an_in_range_stage_or_without_its_table_fails():
    with pytest.raises(audit.AuditError, match="inside its table"):
        audit.assignment(stage(2), stage(3), {})
    with pytest.raises(audit.AuditError, match="no table"):
        audit.assignment(stage(2, load=30.0), stage(3), {})


def test_labels_of_later_stages():
    first = [stage(1), stage(2, load=30.0), stage(3, slew=400.0), stage(4, load=40.0), stage(5)]
    rerun = [stage(1), stage(2, load=30.0), stage(3, slew=320.0), stage(4, load=40.0), stage(5, slew=2.0)]
    assert audit.classify(first, rerun, 2) == {3: "inherited", 4: "independent", 5: "new"}, \
        "labels differ from the OpenSTA reading"


@pytest.mark.parametrize("indexed, missed", [(100.5, False), (100.51, True), (99.49, True), (320.0, False)])
def test_assigned_slew_must_be_indexed_at_its_pin(indexed, missed):
    assigned = [("u3/A", "rise", 100.0 if indexed < 300 else 320.0)]
    misses = audit.assigned_misses(assigned, [stage(3, slew=indexed)])
    assert bool(misses) == missed


def test_assigned_pin_on_no_stage_fails():
    with pytest.raises(audit.AuditError, match="on no stage"):
        audit.assigned_misses([("u9/A", "rise", 10.0)], [stage(3)])


# ---------------------------------------------------------------- kit-index lookup
def test_kit_index_table_holds_exactly_the_kit_indices_of_a_refined_table():
    refined = nldm.Table([5.0, 10.0, 20.0, 240.0, 320.0], [0.72, 1.44, 3.0, 23.04],
                         [[row * 10 + column for column in range(4)] for row in range(5)])
    kit = audit.kit_table(refined, [5.0, 10.0, 20.0, 320.0], [0.72, 1.44, 23.04])
    assert list(kit.index_1) == [5.0, 10.0, 20.0, 320.0]
    assert list(kit.index_2) == [0.72, 1.44, 23.04]
    assert kit.values.tolist() == [[0, 1, 3], [10, 11, 13], [20, 21, 23], [40, 41, 43]]


def test_kit_index_missing_from_the_written_table_fails():
    with pytest.raises(audit.AuditError, match="lacks the kit's index value 80"):
        audit.kit_table(made_up_table(), [10.0, 80.0], [1.0, 16.0])


def test_extrapolation_past_the_last_index_on_both_axes_equals_the_hand_figure():
    table = made_up_table()
    # last interval on both axes, u = (220 - 40) / 120 = 1.5, v = (22 - 4) / 12 = 1.5
    hand = (0.25 * 41.0 + (-0.75) * 110.0 + (-0.75) * 95.0 + 2.25 * 180.0)
    assert hand == pytest.approx(261.5)
    assert table.lookup(220.0, 22.0) == pytest.approx(hand, abs=1e-9)
    kit = audit.kit_table(table, [10.0, 160.0], [1.0, 16.0])
    # on the kit's corners alone: u = 210 / 150 = 1.4, v = 21 / 15 = 1.4
    kit_hand = (-0.4 * -0.4 * 12.0 + 1.4 * -0.4 * 70.0 + -0.4 * 1.4 * 95.0 + 1.4 * 1.4 * 180.0)
    assert kit.lookup(220.0, 22.0) == pytest.approx(kit_hand, abs=1e-9)
    assert kit_hand != pytest.approx(hand)


# ---------------------------------------------------------------- bad inputs
def write_summary(build, rows):
    correlate.write_chain_rows(rows, os.path.join(build, "paths", "chains.csv"))


def summary_row(name, simulated=0):
    return {"chain": name, "corner": CORNER, "range": "overrun", "mode": "sensitised", "path_edge": "rise",
            "timed": 1, "simulated": simulated, "judged": 0, "sta_path_ps": 10.0, "note": ""}


@pytest.fixture(scope="module")
def audit_chains():
    return {chain.name: chain for chain in chains.load(AUDIT_CASES)}


@pytest.fixture(scope="module")
def model():
    return liberty.read_model(SAMPLE)


def case_build(tmp_path):
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    shutil.copy(SAMPLE, build / "lib" / f"wiretrip_{CORNER}.lib")
    return str(build)


def test_missing_stage_table_fails_naming_the_chain(tmp_path, audit_chains):
    build = case_build(tmp_path)
    write_summary(build, [summary_row("load_origin")])
    with pytest.raises(audit.AuditError, match="chain load_origin.*stages.csv: missing"):
        audit.run(build, audit_chains.values(), None)


def timed_case(build, chain, model):
    runs = correlate.time_chain(chain, build, {CORNER: model})
    write_summary(build, [{**summary_row(chain.name), "mode": mode, "path_edge": edge}
                          for mode in runs for edge in ("rise", "fall")])
    return os.path.join(build, "paths", chain.name, "stages.csv")


def test_garbled_stage_row_fails_naming_the_file_and_line(tmp_path, audit_chains, model):
    build = case_build(tmp_path)
    path = timed_case(build, audit_chains["load_origin"], model)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    rows[2]["driver_slew"] = "fast"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=correlate.STAGE_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    with pytest.raises(audit.AuditError, match="stages.csv line 4: a figure is not a number"):
        audit.run(build, audit_chains.values(), None)


def test_stage_marked_against_its_own_limits_fails(tmp_path, audit_chains, model):
    build = case_build(tmp_path)
    path = timed_case(build, audit_chains["load_origin"], model)
    rows = correlate.read_rows(path)
    outside = next(row for row in rows if not row["in_range"])
    outside["in_range"] = 1
    correlate.write_rows(rows, path)
    with pytest.raises(audit.AuditError, match=f"{outside['instance']} is marked in_range 1"):
        audit.run(build, audit_chains.values(), None)


def test_simulated_chain_without_its_spice_figures_fails(tmp_path, audit_chains, model):
    build = case_build(tmp_path)
    timed_case(build, audit_chains["load_origin"], model)
    write_summary(build, [{**summary_row("load_origin", simulated=1), "mode": "sensitised", "path_edge": "fall",
                           "spice_path_ps": 10.0, "error_pct": 0.0, "diff_ps": 0.0}])
    with pytest.raises(audit.AuditError, match="chain load_origin sensitised fall u1: simulated but without its "
                                               "SPICE figures"):
        audit.run(build, audit_chains.values(), None)


def test_audit_file_with_a_missing_column_or_a_garbled_figure_fails(tmp_path):
    path = str(tmp_path / "stages.csv")
    with open(path, "w") as handle:
        handle.write("chain,mode\nload_origin,sensitised\n")
    with pytest.raises(audit.AuditError, match="columns missing"):
        audit.read_csv(path, audit.STAGE_COLUMNS)
    with pytest.raises(audit.AuditError, match="missing"):
        audit.read_csv(str(tmp_path / "none.csv"), audit.STAGE_COLUMNS)
    with pytest.raises(audit.AuditError, match="direct_delay is not a number"):
        audit.number({"chain": "c", "mode": "sensitised", "direct_delay": "1.2.3"}, "direct_delay", path)


@pytest.mark.parametrize("values", [("-3.5", "2.0", ""), ("", "2.0", "-3.5")])
def test_worst_and_median_on_unequal_figures_in_both_orders(values):
    rows = [{"chain": "c", "mode": "sensitised", "figure": value} for value in values]
    row, value = audit.worst(rows, "figure")
    assert value == -3.5 and row["figure"] == "-3.5"
    assert audit.median_size(rows, "figure") == pytest.approx(2.75)
    assert audit.worst([{"chain": "c", "mode": "m", "figure": ""}], "figure") is None


# ---------------------------------------------------------------- case chains in OpenSTA
def expectations():
    with open(AUDIT_CASES, "rb") as handle:
        return tomllib.load(handle)["expect"]


@pytest.fixture(scope="module")
def case_audit(tmp_path_factory, audit_chains, model):
    build = case_build(tmp_path_factory.mktemp("cases"))
    summary = []
    for chain in audit_chains.values():
        runs = correlate.time_chain(chain, build, {CORNER: model})
        summary += [{**summary_row(chain.name), "mode": mode, "path_edge": edge}
                    for mode in runs for edge in ("rise", "fall")]
    write_summary(build, summary)
    stage_rows, chain_rows, problems = audit.run(build, audit_chains.values(), None)
    return stage_rows, chain_rows, problems


def test_case_file_covers_each_kind_of_origin(audit_chains):
    expected = expectations()
    axes = {entry["axis"] for entry in expected if entry["mode"] == "sensitised"}
    assert {"slew", "load"} <= axes
    assert any(entry["limited"] and entry["inherited"] for entry in expected)
    for axis in ("slew", "load"):
        entries = [entry for entry in expected if entry["axis"] == axis and entry["mode"] == "sensitised"]
        assert any(entry["inherited"] for entry in entries) and any(entry["independent"] for entry in entries)
    assert any("below" in entry["side"] for entry in expected)


@pytest.mark.parametrize("entry", expectations(), ids=lambda entry: f"{entry['chain']}-{entry['mode']}-"
                                                                  f"{entry['path_edge']}")
def test_case_chain_labels_match_the_opensta_reading(case_audit, entry):
    _, chain_rows, problems = case_audit
    assert problems == []
    found = next(row for row in chain_rows if (row["chain"], row["mode"], row["path_edge"]) ==
                 (entry["chain"], entry["mode"], entry["path_edge"]))
    assert found["earliest"] == entry["earliest"]
    assert found["axis"] == entry["axis"]
    assert found["side"] == entry["side"]
    assigned = [part.split() for part in found["assigned"].split("; ")] if found["assigned"] else []
    assert [(pin, edge) for pin, edge, _ in assigned] == [(pin, edge) for pin, edge, _ in entry["assigned"]]
    for (_, _, got), (_, _, want) in zip(assigned, entry["assigned"]):
        assert float(got) == pytest.approx(want, abs=1e-3)
    assert bool(found.get("limited")) == entry["limited"]
    for label in ("inherited", "independent", "new"):
        assert found[label].split() == entry[label], f"{label} labels differ from the OpenSTA reading"


# ---------------------------------------------------------------- sky130 case chains in OpenSTA
SKY_SAMPLE = os.path.join(ROOT, "liberty", "wiretrip_tt_025C_1v80.lib")
SKY_CASES = os.path.join(CASES, "audit", "sky130.toml")
SKY_CORNER = "tt_025C_1v80"


def sky_expectations():
    with open(SKY_CASES, "rb") as handle:
        return tomllib.load(handle)["expect"]


@pytest.fixture(scope="module")
def sky_case_audit(tmp_path_factory):
    build = tmp_path_factory.mktemp("sky130") / "build"
    (build / "lib").mkdir(parents=True)
    shutil.copy(SKY_SAMPLE, build / "lib" / f"wiretrip_{SKY_CORNER}.lib")
    sky_model = liberty.read_model(SKY_SAMPLE)
    found = chains.load(SKY_CASES)
    summary, runs_by_chain = [], {}
    for chain in found:
        runs_by_chain[chain.name] = correlate.time_chain(chain, str(build), {SKY_CORNER: sky_model})
        summary += [{**summary_row(chain.name), "corner": SKY_CORNER, "mode": mode, "path_edge": edge}
                    for mode in runs_by_chain[chain.name] for edge in ("rise", "fall")]
    write_summary(str(build), summary)
    stage_rows, chain_rows, problems = audit.run(str(build), found, None)
    return str(build), runs_by_chain, chain_rows, problems


@pytest.mark.parametrize("entry", sky_expectations(), ids=lambda entry: f"{entry['chain']}-{entry['mode']}-"
                                                                      f"{entry['path_edge']}")
def test_sky130_case_chain_labels_match_the_opensta_reading(sky_case_audit, entry):
    _, _, chain_rows, problems = sky_case_audit
    assert problems == []
    found = next(row for row in chain_rows if (row["chain"], row["mode"], row["path_edge"]) ==
                 (entry["chain"], entry["mode"], entry["path_edge"]))
    assert (found["earliest"], found["axis"], found["side"]) == (entry["earliest"], entry["axis"], entry["side"])
    assigned = [part.split() for part in found["assigned"].split("; ")] if found.get("assigned") else []
    assert [(pin, edge) for pin, edge, _ in assigned] == [(pin, edge) for pin, edge, _ in entry["assigned"]]
    for (_, _, got), (_, _, want) in zip(assigned, entry["assigned"]):
        assert float(got) == pytest.approx(want, abs=1e-3)
    assert bool(found.get("limited")) == entry["limited"]
    for label in ("inherited", "independent", "new"):
        assert found.get(label, "").split() == entry[label], f"{label} labels differ from the OpenSTA reading"


def test_sky130_case_chains_hold_a_later_stage_of_each_label_and_both_axes():
    expected = sky_expectations()
    assert {entry["axis"] for entry in expected} == {"slew", "load"}
    assert any(entry["inherited"] for entry in expected) and any(entry["independent"] for entry in expected)


def test_sky130_case_chain_lookup_holds_against_report_dcalc(sky_case_audit):
    # every stage, the extrapolated ones included, in ps and fF from a 1 ns, 1 pF library
    _, runs_by_chain, _, _ = sky_case_audit
    tables = {"wiretrip_tt_025C_1v80": liberty.read_tables(SKY_SAMPLE)}
    rows = [row for runs in runs_by_chain.values() for row in runs["sensitised"]]
    outside = [row for row in rows if not row["in_range"]]
    assert len(rows) == 20 and len(outside) >= 6
    failures, worst = correlate.check_lookup(rows, tables)
    assert failures == [], f"own lookup off report_dcalc: {[(r['chain'], r['instance'], q) for r, q, _, _ in failures]}"


def test_assigned_slew_is_indexed_by_report_dcalc_in_every_case_rerun(case_audit):
    _, chain_rows, _ = case_audit
    checked = 0
    for row in chain_rows:
        if not row.get("assigned"):
            continue
        for part, indexed in zip(row["assigned"].split("; "), row["dcalc_assigned"].split("; ")):
            assert nldm.within(float(indexed), float(part.split()[2]), audit.ASSIGNED_PCT, audit.ASSIGNED_PS)
            checked += 1
    assert checked > 0


def test_trip_chain_copy_runs_carry_no_false_arc_mark(tmp_path, model):
    # DR-32: tied_copy against sensitised_copy, not against the merged-library run
    build = case_build(tmp_path)
    trip = next(chain for chain in chains.load(os.path.join(ROOT, "chains", "chains.toml")) if chain.name == "trip")
    timed_case(build, trip, model)
    _, chain_rows, _ = audit.run(build, [trip], None)
    copy_rows = [row for row in chain_rows if row["mode"] == "tied_copy"]
    assert len(copy_rows) == 2 and all(row["false_arc"] == "" for row in copy_rows)
    assert all(row["earliest"] == "u3" for row in copy_rows)


def test_xor_with_b_tied_carries_a_false_arc_mark_in_its_tied_run(tmp_path, model):
    build = case_build(tmp_path)
    xor = next(chain for chain in chains.load(CHAIN_CASES) if chain.name == "xor_b0")
    timed_case(build, xor, model)
    stage_rows, _, _ = audit.run(build, [xor], None)
    tied = [row for row in stage_rows if row["mode"] == "tied" and row["instance"] == "u3"]
    assert tied and all(row["false_arc"] == 1 for row in tied)
    sensitised = [row for row in stage_rows if row["mode"] == "sensitised"]
    assert all(row["false_arc"] == "" for row in sensitised)


# ---------------------------------------------------------------- simulated
@pytest.fixture(scope="module")
def simulated_audit(tmp_path_factory):
    build = sample_build(tmp_path_factory.mktemp("simulated"))
    for command in (["paths", "--chains", AUDIT_CASES, "--chain", "load_origin"],
                    ["audit", "--chains", AUDIT_CASES, "-j", "1"]):
        done = subprocess.run([sys.executable, "-m", "wiretrip", "--build", str(build)] + command, cwd=ROOT,
                              capture_output=True, text=True, timeout=1200)
        if done.returncode != 0:
            raise AssertionError(f"wiretrip {command[0]} failed: {done.stdout[-2000:]} {done.stderr[-2000:]}")
    with open(build / "audit" / "stages.csv", newline="") as handle:
        stage_rows = list(csv.DictReader(handle))
    with open(build / "audit" / "chains.csv", newline="") as handle:
        chain_rows = list(csv.DictReader(handle))
    return str(build), stage_rows, chain_rows


def test_rerun_deck_holds_the_options_line(simulated_audit):
    build, _, chain_rows = simulated_audit
    decks = sorted(name for name in os.listdir(os.path.join(build, "audit", "load_origin", "sensitised_fall"))
                   if name.startswith("rerun_")) + sorted(
        name for name in os.listdir(os.path.join(build, "audit", "load_origin", "sensitised_rise"))
        if name.startswith("rerun_"))
    assert decks
    for folder in ("sensitised_fall", "sensitised_rise"):
        for name in os.listdir(os.path.join(build, "audit", "load_origin", folder)):
            if name.startswith("rerun_"):
                with open(os.path.join(build, "audit", "load_origin", folder, name)) as handle:
                    text = handle.read()
                assert spice.options_line() in text.splitlines()
                assert "chain_in" not in text.split(".save")[1]
                # the re-run starts at u3: the input net, u1 and u2 are left out
                instances = [line.split()[0] for line in text.splitlines() if line.startswith("xstage")]
                assert instances == ["xstage4", "xstage5", "xstage6"]
                assert any(line.startswith("v_in u3/A 0 pwl(") for line in text.splitlines())


def test_spice_rerun_slew_at_the_assigned_pin_equals_the_assigned_slew(simulated_audit):
    _, _, chain_rows = simulated_audit
    checked = [row for row in chain_rows if row["spice_assigned"]]
    assert checked
    for row in checked:
        slew = float(row["assigned"].split("; ")[-1].split()[2])
        assert nldm.within(float(row["spice_assigned"]), slew, audit.ASSIGNED_PCT, audit.ASSIGNED_PS)


def test_direct_run_equals_wiretrip_point(simulated_audit, audit_chains):
    # second simulation of one extrapolated stage: the audit's direct run against `wiretrip point`
    build, stage_rows, _ = simulated_audit
    row = next(row for row in stage_rows if row["direct_delay"])
    chain = audit_chains[row["chain"]]
    side = audit.side_state(chain.stages[int(row["stage"]) - 1])
    outputs = simulate_point(build, row["cell"], row["corner"], row["input"], row["in_edge"],
                             float(row["indexed_slew"]), float(row["load"]), side)
    assert outputs[row["output"]]["delay"] == pytest.approx(float(row["direct_delay"]), abs=0.1)
    assert outputs[row["output"]]["slew"] == pytest.approx(float(row["direct_slew"]), abs=0.1)


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending plan:case:audit_rerun_single_cell): at a "
                   "320 ps ramp the re-run's NAND2xp5 L delay is 0.95 ps below a single-cell run into "
                   "report_dcalc's lumped load, past the 0.5 ps of this case")
def test_rerun_first_stage_agrees_with_a_single_cell_run(simulated_audit):
    # the re-run's driven stage against `wiretrip point` at the assigned slew and report_dcalc's load
    build, stage_rows, chain_rows = simulated_audit
    entry = next(row for row in chain_rows if row["mode"] == "sensitised" and row["spice_assigned"])
    start = int(entry["rerun_from"][1:])
    row = next(row for row in stage_rows if (row["chain"], row["mode"], row["path_edge"], int(row["stage"])) ==
               (entry["chain"], "sensitised", entry["path_edge"], start))
    side = audit.side_state(chains.load(AUDIT_CASES)[[c.name for c in chains.load(AUDIT_CASES)].index(
        entry["chain"])].stages[start - 1])
    outputs = simulate_point(build, row["cell"], row["corner"], row["input"], row["in_edge"],
                             float(row["rerun_indexed_slew"]), float(row["rerun_load"]), side)
    print(f"{entry['chain']} {entry['path_edge']} {row['instance']} {row['cell']}: re-run "
          f"{float(row['rerun_spice_delay']):.2f} ps, point {outputs[row['output']]['delay']:.2f} ps at "
          f"{float(row['rerun_indexed_slew']):g} ps and {float(row['rerun_load']):g} fF")
    assert outputs[row["output"]]["delay"] == pytest.approx(float(row["rerun_spice_delay"]), abs=0.5)


# ---------------------------------------------------------------- where a stage's error comes from
def split_rows(stage_rows, chain="load_origin", mode="sensitised"):
    return [row for row in stage_rows if row["chain"] == chain and row["mode"] == mode and row["receiver_delay_ps"]]


def test_every_simulated_sensitised_stage_is_split_on_both_edges(simulated_audit):
    _, stage_rows, chain_rows = simulated_audit
    rows = split_rows(stage_rows)
    assert sorted((row["path_edge"], row["instance"]) for row in rows) == sorted(
        (edge, f"u{number}") for edge in ("rise", "fall") for number in range(1, 6))
    for row in rows:
        for quantity in ("delay", "slew"):
            total = float(row[f"sta_{quantity}"]) - float(row[f"spice_{quantity}"])
            assert sum(float(row[f"{term}_{quantity}_ps"]) for term in decompose.TERMS) == pytest.approx(
                total, abs=0.01 + 5e-4)
    entry = next(row for row in chain_rows if (row["chain"], row["mode"], row["path_edge"]) ==
                 ("load_origin", "sensitised", "fall"))
    assert entry["worst_term"] in decompose.TERMS
    assert abs(float(entry["rest_path_ps"])) < 0.05


def test_first_stage_driven_by_the_chain_ramp_has_no_handed_on_or_waveform_term(simulated_audit):
    _, stage_rows, _ = simulated_audit
    first = [row for row in split_rows(stage_rows) if row["instance"] == "u1"]
    assert len(first) == 2
    for row in first:
        assert float(row["shape"]) == pytest.approx(1.0, abs=0.01)
        for quantity in ("delay", "slew"):
            assert abs(float(row[f"handed_on_{quantity}_ps"])) <= 0.1
            assert abs(float(row[f"waveform_{quantity}_ps"])) <= 0.1


def test_b_run_equals_wiretrip_point_at_the_measured_slew(simulated_audit, audit_chains):
    # the ramp at the measured slew, loaded with report_dcalc's load (design review DR-38)
    build, stage_rows, _ = simulated_audit
    row = next(row for row in split_rows(stage_rows) if (row["path_edge"], row["instance"]) == ("fall", "u4"))
    side = audit.side_state(audit_chains["load_origin"].stages[3])
    outputs = simulate_point(build, row["cell"], row["corner"], row["input"], row["in_edge"],
                             float(row["spice_in_slew"]), float(row["load"]), side)
    assert outputs[row["output"]]["delay"] == pytest.approx(float(row["b_delay"]), abs=0.1)
    assert outputs[row["output"]]["slew"] == pytest.approx(float(row["b_slew"]), abs=0.1)


def plain_replay(build, row, ties, tmp_path):
    """A standalone ngspice deck of the stage's cell driven by every saved sample of its input, from the
    DC operating point of its starting vector, measured with .meas; returns the delay and the slew in
    ps."""
    path_edge, node = row["path_edge"], f"{row['instance']}/{row['input']}"
    _, times, volts = waves.read(os.path.join(build, "paths", row["chain"], f"waves_{path_edge}.txt"))[node]
    start = 100e-12
    points = " ".join(f"{start + t - times[0]:.12e} {v:.9e}" for t, v in zip(times, volts))
    stop = start + times[-1] - times[0] + 600e-12
    held = "0.7"
    first = f"0 {volts[0]:.9e}"
    sources = "\n".join(f"v_{pin} {pin} 0 {held if level else 0}" for pin, level in sorted(ties.items()))
    in_edge, out_edge = row["in_edge"], row["out_edge"]
    slew_from, slew_to = (0.07, 0.63) if out_edge == "rise" else (0.63, 0.07)
    deck = f"""* {row['cell']} driven by the saved samples of {node}, {row['chain']} {path_edge}
{spice.options_line()}
.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
.include "{os.path.join(build, 'netlist', 'R.sp')}"
.temp 25
vdd VDD 0 {held}
vss VSS 0 0
v_in {row['input']} 0 pwl({first} {points})
{sources}
xcell A1 VSS VDD A2 B Y {row['cell']}
c_y Y 0 {float(row['load']) * 1e-15:.6g}
.tran 1p {stop:.6g} 0 2p
.meas tran delay_s trig v({row['input']}) val=0.35 {in_edge}=1 targ v(Y) val=0.35 {out_edge}=1
.meas tran slew_s trig v(Y) val={slew_from} {out_edge}=1 targ v(Y) val={slew_to} {out_edge}=1
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
run
.endc
.end
"""
    path = tmp_path / "plain_replay.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=str(tmp_path), capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(delay_s|slew_s)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    if run.returncode != 0 or len(found) != 2:
        raise AssertionError(f"plain replay deck did not measure: {run.stdout[-600:]} {run.stderr[-600:]}")
    return float(found["delay_s"]) * 1e12, float(found["slew_s"]) * 1e12


def replayed_stage(simulated_audit):
    # u4 OAI21xp5_ASAP7_75t_R, A1 driven, A2 = 0 and B = 1; pins in the order of its .subckt line
    build, stage_rows, _ = simulated_audit
    row = next(row for row in split_rows(stage_rows) if (row["path_edge"], row["instance"]) == ("fall", "u4"))
    with open(os.path.join(build, "netlist", "R.sp")) as handle:
        header = next(line for line in handle if line.startswith(".subckt OAI21xp5_ASAP7_75t_R "))
    assert header.split()[2:] == ["A1", "VSS", "VDD", "A2", "B", "Y"]
    return build, row


def test_replay_run_equals_a_plain_deck_from_a_dc_operating_point(simulated_audit, audit_chains, tmp_path):
    build, row = replayed_stage(simulated_audit)
    delay, slew = plain_replay(build, row, audit_chains["load_origin"].stages[3].ties, tmp_path)
    assert float(row["c_delay"]) == pytest.approx(delay, abs=0.1)
    assert float(row["c_slew"]) == pytest.approx(slew, abs=0.1)
    # tight enough to tell the replay from the ramp at the measured slew
    assert abs(float(row["b_delay"]) - delay) > 0.1 or abs(float(row["b_slew"]) - slew) > 0.1


def test_stage_without_its_saved_waveform_fails_naming_the_stage(simulated_audit, audit_chains, model, tmp_path):
    build, stage_rows, _ = simulated_audit
    chain = audit_chains["load_origin"]
    source = os.path.join(build, "paths", "load_origin", "waves_fall.txt")
    saved = waves.read(source)
    other = tmp_path / "build"
    waves.write(str(other / "paths" / "load_origin" / "waves_fall.txt"), ["u3/A left out"],
                [(node, *saved[node]) for node in saved if node != "u3/A"])
    rows = correlate.read_rows(os.path.join(build, "paths", "load_origin", "stages.csv"))
    rows = [row for row in rows if row["mode"] == "sensitised" and row["path_edge"] == "fall"]
    context = correlate.simulation_context(chain, build, ["sensitised"], model)
    with pytest.raises(audit.AuditError, match="no samples of u3/A \\(chain load_origin sensitised fall u3 "
                                                "\\(NAND2xp5_ASAP7_75t_L\\)"):
        audit.split_inputs(chain, "sensitised", "fall", rows, context, str(other), {})
    with pytest.raises(audit.AuditError, match="waves_rise.txt: missing"):
        audit.split_inputs(chain, "sensitised", "rise", rows, context, str(other), {})


def test_failed_direct_run_is_a_problem_naming_the_stage_and_gives_no_number(simulated_audit):
    _, stage_rows, _ = simulated_audit
    row = {**next(row for row in split_rows(stage_rows) if row["instance"] == "u2"), "stage": 2}
    for key in [f"{term}_{quantity}_ps" for term in decompose.TERMS for quantity in decompose.QUANTITIES]:
        del row[key]
    points = (("ramp", "A", "-", row["in_edge"], 1.0, 1.0, "Y"), ("ramp", "A", "-", row["in_edge"], 2.0, 1.0, "Y"),
              ("replay", "A", "-", row["in_edge"], 1.0, "Y", ("load_origin", row["path_edge"], "u2/A")))
    row["_points"] = points
    good = {"edge": row["out_edge"], "delay": 10.0, "slew": 12.0}
    direct = {(row["cell"], row["corner"]): {points[0]: good, points[1]: good,
                                             points[2]: "Timestep too small"}}
    problems = audit.split_stage(row, {}, direct)
    assert problems == [f"chain load_origin sensitised {row['path_edge']} u2 ({row['cell']}): direct run C replaying "
                        f"the input failed: Timestep too small"]
    assert not any(key.endswith("_ps") and key.split("_")[0] in ("lookup", "table", "waveform", "receiver")
                   for key in row)


def audit_report(build, tmp_path):
    output = str(tmp_path / "audit.md")
    report.audit(build, output, "pytest", commit="test", date="2026-12-23")
    with open(output) as handle:
        return handle.read()


def test_unsplit_rows_are_the_started_splits_without_terms():
    started = {"mode": "sensitised", "shape": "0.8", "receiver_delay_ps": ""}
    rows = [started, {**started, "receiver_delay_ps": "0.5"}, {**started, "shape": ""},
            {**started, "mode": "tied"}, {**started, "mode": "sensitised_copy"}]
    assert audit.unsplit(rows) == [rows[0], rows[4]]


def test_report_gives_the_audit_figures(simulated_audit, tmp_path):
    build, stage_rows, chain_rows = simulated_audit
    text = audit_report(build, tmp_path)
    assert "Command: `pytest`, commit test, date 2026-12-23" in text
    entry = next(row for row in chain_rows if row["mode"] == "sensitised" and row["path_edge"] == "fall")
    assert f"| load_origin | {CORNER} | sensitised | fall | {entry['earliest']} " in text
    assert f"{float(entry['rerun_error_pct']):+.2f} % |" in text
    row = next(row for row in stage_rows if row["direct_delay"] and row["mode"] == "sensitised")
    assert f"{float(row['written_delay_error_pct']):+.2f} %" in text


def test_report_gives_the_split_of_stages_and_paths(simulated_audit, tmp_path):
    build, stage_rows, chain_rows = simulated_audit
    text = audit_report(build, tmp_path)
    assert "### 2.6 Where stage errors come from" in text
    rows = split_rows(stage_rows)
    marked = [row for row in rows if row["mark"]]
    assert f"{len(marked)} of {len(rows)} split stages are marked shape" in text
    for row in marked:
        assert (f"| load_origin | {CORNER} | sensitised | {row['path_edge']} | {row['instance']} {row['cell']} | "
                in text)
    entry = next(row for row in chain_rows if (row["chain"], row["mode"], row["path_edge"]) ==
                 ("load_origin", "sensitised", "fall"))
    assert (f"| load_origin | {CORNER} | sensitised | fall | {float(entry['diff_ps']):+.2f} | "
            + " | ".join(f"{float(entry[f'{term}_path_pct']):+.2f} %" for term in decompose.TERMS)) in text


def test_report_with_a_garbled_term_fails_naming_the_file(simulated_audit, tmp_path):
    build, stage_rows, chain_rows = simulated_audit
    (tmp_path / "audit").mkdir()
    shutil.copy(os.path.join(build, "audit", "chains.csv"), tmp_path / "audit" / "chains.csv")
    rows = [dict(row) for row in stage_rows]
    garbled = next(row for row in rows if row["receiver_delay_ps"])
    garbled["waveform_delay_pct"] = "n/a"
    correlate.write_table(rows, audit.STAGE_COLUMNS, str(tmp_path / "audit" / "stages.csv"))
    with pytest.raises(audit.AuditError, match=f"stages.csv: load_origin sensitised {garbled['instance']} "
                                               f"waveform_delay_pct is not a number: 'n/a'"):
        report.audit(str(tmp_path), str(tmp_path / "audit.md"), "pytest")


def test_report_without_the_audit_fails_naming_the_file(tmp_path):
    with pytest.raises(report.ReportError, match="stages.csv: missing"):
        report.audit(str(tmp_path), str(tmp_path / "audit.md"), "pytest")
