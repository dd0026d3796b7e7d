# ----------------------------------------------------------------------------
# test_summary.py  histogram counts, medians, inputs and the summary's figures
# ----------------------------------------------------------------------------

import csv
import json
import os

import pytest

from wiretrip import audit, correlate, decompose, summary


# ---------------------------------------------------------------- counts and figures
def test_bin_counts_equal_a_hand_count_with_a_value_on_an_edge():
    values = [-3.0, -1.5, -0.2, 0.0, 0.4, 1.0, 1.9, 2.0, 3.99, 4.0]
    edges = [-4.0, -2.0, 0.0, 2.0, 4.0]
    # counted per bin: [-4, -2) holds -3; [-2, 0) holds -1.5 and -0.2; [0, 2) holds 0, 0.4, 1.0 and 1.9;
    # [2, 4] holds 2.0, 3.99 and 4.0 (0.0 and 2.0 lie on inner edges, 4.0 on the last)
    assert summary.counts(values, edges) == [1, 2, 4, 3]


def test_edges_cover_the_values_on_a_round_step():
    edges = summary.bin_edges([-3.0, 0.4, 4.0])
    assert edges == [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert summary.counts([-3.0, 0.4, 4.0], edges) == [1, 0, 0, 1, 0, 0, 0, 1]
    assert summary.bin_edges([12.0, 61.0]) == [10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]


def test_value_outside_the_edges_fails():
    with pytest.raises(summary.SummaryError, match="outside the edges"):
        summary.counts([4.1], [0.0, 2.0, 4.0])


@pytest.mark.parametrize("values, middle, far", [
    ([1.0, -7.0, 3.0, 2.0], 1.5, -7.0),
    ([2.0, 3.0, -7.0, 1.0], 1.5, -7.0),
    ([6.5, -2.0, 0.5], 0.5, 6.5),
    ([0.5, -2.0, 6.5], 0.5, 6.5),
    ([-4.0, 4.0], 0.0, 4.0),
    ([4.0, -4.0], 0.0, 4.0),
])
def test_median_and_worst_in_both_orders(values, middle, far):
    assert summary.median(values) == middle
    assert summary.worst(values) == far


def test_median_and_worst_of_nothing_fail():
    with pytest.raises(summary.SummaryError):
        summary.median([])
    with pytest.raises(summary.SummaryError):
        summary.worst([])


# ---------------------------------------------------------------- inputs
def write_csv(path, columns, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in columns})


def test_missing_column_fails_naming_the_file(tmp_path):
    path = str(tmp_path / "chains.csv")
    write_csv(path, ["chain", "corner"], [{"chain": "a", "corner": "tt_0p70v_25c"}])
    with pytest.raises(summary.SummaryError, match=f"{path}: column error_pct missing"):
        summary.read_table(path, ["chain", "corner", "error_pct"])


def test_empty_input_fails_naming_the_file(tmp_path):
    path = str(tmp_path / "chains.csv")
    write_csv(path, ["chain", "error_pct"], [])
    with pytest.raises(summary.SummaryError, match=f"{path}: no rows"):
        summary.read_table(path, ["chain", "error_pct"])


def test_missing_file_fails_naming_it(tmp_path):
    path = str(tmp_path / "nothing.csv")
    with pytest.raises(summary.SummaryError, match=f"{path}: missing"):
        summary.read_table(path, ["chain"])


@pytest.mark.parametrize("text", ["abc", "", "nan"])
def test_non_numeric_figure_fails_naming_the_file(tmp_path, text):
    path = str(tmp_path / "chains.csv")
    write_csv(path, ["chain", "error_pct"], [{"chain": "a", "error_pct": "1.0"}, {"chain": "b", "error_pct": text}])
    rows = summary.read_table(path, ["chain", "error_pct"])
    assert summary.figure(rows[0], "error_pct", path) == 1.0
    with pytest.raises(summary.SummaryError, match=f"{path} line 3: error_pct is not"):
        summary.figure(rows[1], "error_pct", path)


# ---------------------------------------------------------------- a made-up build
RUN = {"command": "python3 -m wiretrip char", "commit": "abc1234", "start": "2026-12-01T00:00:00+00:00",
       "wall_s": 10.0, "cpu_s": 20.0, "jobs": 2}


def stage(chain, edge, number, cell, in_range, delay, slew):
    return {"chain": chain, "corner": "tt_0p70v_25c", "mode": "sensitised", "path_edge": edge, "stage": number,
            "instance": f"u{number}", "cell": cell, "in_range": in_range, "delay_error_pct": delay,
            "slew_error_pct": slew, "delay_diff_ps": delay / 10, "slew_diff_ps": slew / 10}


def split(*percents):
    """The delay terms of a split stage in percent, in the order of decompose.TERMS."""
    return {**{f"{term}_delay_pct": value for term, value in zip(decompose.TERMS, percents)},
            "receiver_delay_ps": percents[-1] / 10}


def path(chain, mark, edge, error):
    return {"chain": chain, "corner": "tt_0p70v_25c", "range": mark, "mode": "sensitised", "path_edge": edge,
            "timed": 1, "simulated": 1, "judged": int(mark == "in"), "sta_path_ps": 100.0 + error,
            "spice_path_ps": 100.0, "error_pct": error, "diff_ps": error, "outside": "", "note": ""}


@pytest.fixture
def made_up(tmp_path):
    build = tmp_path / "build"
    (build / "char").mkdir(parents=True)
    (build / "char" / "runs.json").write_text(json.dumps([{**RUN, "tasks": ["tt_0p70v_25c:INVx1_ASAP7_75t_R"],
                                                           "failed": []}]))
    for step in ("paths", "audit"):
        (build / step).mkdir()
        (build / step / "run.json").write_text(json.dumps({**RUN, "command": f"python3 -m wiretrip {step}"}))
    write_csv(str(build / "paths" / "chains.csv"), correlate.CHAIN_COLUMNS, [
        path("a", "in", "rise", 2.5), path("a", "in", "fall", -6.25),
        path("b", "overrun", "rise", 12.0), path("b", "overrun", "fall", 9.0)])
    write_csv(str(build / "paths" / "a" / "stages.csv"), correlate.STAGE_COLUMNS, [
        stage("a", edge, number, "INVx1_ASAP7_75t_R", 1, error, -error)
        for edge, errors in (("rise", (1.0, 3.0)), ("fall", (-2.0, 4.0))) for number, error in enumerate(errors, 1)])
    write_csv(str(build / "paths" / "b" / "stages.csv"), correlate.STAGE_COLUMNS, [
        stage("b", "rise", 1, "XOR2xp5_ASAP7_75t_L", 0, 0.5, 0.25),
        stage("b", "rise", 2, "INVx1_ASAP7_75t_SL", 0, 14.0, 11.0),
        stage("b", "fall", 1, "XOR2xp5_ASAP7_75t_L", 0, 0.75, 0.5),
        stage("b", "fall", 2, "INVx1_ASAP7_75t_SL", 1, 5.0, 6.0)])
    outside = {"corner": "tt_0p70v_25c", "mode": "sensitised", "chain": "b", "indexed_slew": 20.0, "load": 30.0,
               "limit": "no limit"}
    write_csv(str(build / "audit" / "stages.csv"), audit.STAGE_COLUMNS, [
        {**outside, **split(0.0, 0.1, 0.0, 0.2, 0.2), "path_edge": "rise", "stage": 1, "instance": "u1",
         "cell": "XOR2xp5_ASAP7_75t_L", "load_side": "above", "label": "earliest", "delay_error_pct": 0.5,
         "slew_error_pct": 0.25},
        {**outside, **split(0.0, 4.0, 6.0, 3.5, 0.5), "path_edge": "rise", "stage": 2, "instance": "u2",
         "cell": "INVx1_ASAP7_75t_SL", "slew_side": "above", "label": "inherited", "indexed_slew": 400.0,
         "load": 1.0, "delay_error_pct": 14.0, "slew_error_pct": 11.0, "limit": "beyond u2/A max_transition 360 ps",
         "table_slew_pct": -5.5},
        {**outside, "path_edge": "fall", "stage": 1, "instance": "u1", "cell": "XOR2xp5_ASAP7_75t_L",
         "load_side": "above", "label": "earliest", "delay_error_pct": 0.75, "slew_error_pct": 0.5,
         "limit": "within"}])
    write_csv(str(build / "audit" / "chains.csv"), audit.CHAIN_COLUMNS, [
        {"chain": "b", "corner": "tt_0p70v_25c", "mode": "sensitised", "path_edge": "rise",
         "note": "re-run run again with the time after the edge x4"}])
    signoff = build / "signoff" / "wiretrip"
    (signoff / "models").mkdir(parents=True)
    (signoff / "report.json").write_text(json.dumps({
        "verdict": "PASS", "figures": {"kit_median_error_tt_0p70v_25c_plain_pct": 3.5},
        "checks": {"arcs": {"items": [
            {"name": "INVx1_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall", "table_ps": 10.2, "ngspice_ps": 10.0},
            {"name": "XOR2xp5_ASAP7_75t_L/tt_0p70v_25c/slew/A-Y/rise", "table_ps": 21.0, "ngspice_ps": [18.0, 20.0]},
            {"name": "XOR2xp5_ASAP7_75t_L/tt_0p70v_25c/delay/A-Y/rise", "table_ps": 19.0, "ngspice_ps": [18.0, 20.0]},
            {"name": "INVx1_ASAP7_75t_R/tt_0p70v_25c/capacitance/A", "status": "pass"}]}}}))
    (signoff / "run.json").write_text(json.dumps({"command": "signoff run signoff/wiretrip.toml", "commit": "abc1234",
                                                  "finished": "2026-12-01T01:00:00+00:00"}))
    write_csv(str(signoff / "models" / "reference.tt_0p70v_25c.csv"), ["cell", "own_ps", "kit_ps"], [
        {"cell": "INVx1_ASAP7_75t_R", "own_ps": 11.0, "kit_ps": 10.0},
        {"cell": "XOR2xp5_ASAP7_75t_L", "own_ps": 19.0, "kit_ps": 20.0}])
    pending = tmp_path / "pending"
    pending.write_text("plan:example  a part not built yet\n")
    return build, str(signoff / "report.json"), str(pending)


def make(made_up, tmp_path):
    build, report_json, pending = made_up
    out = tmp_path / "report"
    out.mkdir(exist_ok=True)
    return summary.write(str(build), str(out), "make report", [report_json], pending, commit="abc1234",
                         date="2026-12-02"), out


def test_summary_quotes_the_whole_path_of_chains_csv(made_up, tmp_path):
    text = open(make(made_up, tmp_path)[0]).read()
    rows = summary.read_table(str(made_up[0] / "paths" / "chains.csv"), ["chain", "path_edge", "error_pct"])
    fall = next(row for row in rows if (row["chain"], row["path_edge"]) == ("a", "fall"))
    assert f"| tt_0p70v_25c | R | in | 2 | {float(fall['error_pct']):+.2f} | -6.25 | a | fall |" in text
    assert "| tt_0p70v_25c | mixed | overrun | 2 | +12.00 | +12.00 | b | rise |" in text


def test_summary_counts_stages_runs_and_misses(made_up, tmp_path):
    path, out = make(made_up, tmp_path)
    text = open(path).read()
    # in-range stages: a's four R stages and b's fall u2 in SL
    assert "| tt_0p70v_25c | R | 4 | +2.00 | +4.00 | -2.00 | -4.00 |" in text
    assert "| tt_0p70v_25c | SL | 1 | +5.00 | +5.00 | +6.00 | +6.00 |" in text
    assert "| 4 | signoff | `signoff run signoff/wiretrip.toml` | abc1234 | finished 2026-12-01T01:00:00+00:00 |" in text
    assert "| tt_0p70v_25c | 3.50 |" in text
    assert "- `plan:example` a part not built yet" in text
    assert "| b | tt_0p70v_25c | sensitised | rise | u2 INVx1_ASAP7_75t_SL | slew above | inherited |" in text
    assert "audit re-run of b sensitised rise: run again with the time after the edge x4 (run 3)" in text
    assert "No chain marked in range is beyond 10 %" in text
    # the split stages: b rise u1 earliest and u2 inherited
    assert "| earliest | 1 | +0.20 | +0.20 | " in text
    assert "| inherited | 1 | +3.50 | +3.50 | " in text
    assert "0 of 2 split stages are marked shape" in text
    # b rise u2 beyond with its split, b fall u1 within and unsplit
    assert "| tt_0p70v_25c | 1 | 1 | 1 | +4.00 / +4.00 | -5.50 / -5.50 |" in text
    for name in ("stage_delay_flavour", "path_in_class", "outside_slew_axis", "arcs_flavour", "kit_flavour",
                 "term_waveform", "term_receiver"):
        assert (out / "figures" / f"asap7_{name}.png").stat().st_size > 1000


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_table_term_of_the_beyond_stages_in_both_orders(made_up, tmp_path, order):
    build = made_up[0]
    stages = summary.read_table(str(build / "audit" / "stages.csv"), audit.STAGE_COLUMNS)
    other = {**stages[1], "instance": "u3", "stage": 3, "table_delay_pct": "-7.0", "table_slew_pct": "2.5",
             "limit": "beyond u3/Y max_capacitance 46.08 fF"}
    pair = [stages[1], other]
    write_csv(str(build / "audit" / "stages.csv"), audit.STAGE_COLUMNS,
              [stages[0]] + [pair[index] for index in order] + stages[2:])
    text = open(make(made_up, tmp_path)[0]).read()
    assert "| tt_0p70v_25c | 1 | 2 | 1 | -1.50 / -7.00 | -1.50 / -5.50 |" in text


def test_garbled_limit_fails_the_summary_naming_the_file_and_line(made_up, tmp_path):
    build = made_up[0]
    stages = summary.read_table(str(build / "audit" / "stages.csv"), audit.STAGE_COLUMNS)
    stages[2]["limit"] = "beyond"
    write_csv(str(build / "audit" / "stages.csv"), audit.STAGE_COLUMNS, stages)
    with pytest.raises(summary.SummaryError, match=r"audit/stages.csv line 4: limit 'beyond' is neither"):
        make(made_up, tmp_path)


def test_arcs_item_inside_a_side_state_span_counts_as_zero(made_up):
    items = summary.arcs_items([made_up[1]])
    assert [round(item["error"], 6) for item in items] == [2.0, 5.0, 0.0]


def test_chain_past_the_bound_is_a_miss(made_up, tmp_path):
    build = made_up[0]
    rows = summary.read_table(str(build / "paths" / "chains.csv"), correlate.CHAIN_COLUMNS)
    rows[1]["error_pct"] = "-10.5"
    write_csv(str(build / "paths" / "chains.csv"), correlate.CHAIN_COLUMNS, rows)
    text = open(make(made_up, tmp_path)[0]).read()
    assert "- a (tt_0p70v_25c) fall: -10.50 % (-6.25 ps)" in text


@pytest.mark.parametrize("damage, file, message", [
    ("column", "paths/chains.csv", "column error_pct missing"),
    ("empty", "audit/stages.csv", "no rows"),
    ("text", "paths/a/stages.csv", "delay_error_pct is not a number: 'x'"),
    ("missing", "audit/run.json", "missing"),
])
def test_garbled_input_fails_naming_the_file(made_up, tmp_path, damage, file, message):
    target = made_up[0] / file
    if damage == "missing":
        target.unlink()
    else:
        with open(target, newline="") as handle:
            reader = csv.DictReader(handle)
            columns, rows = list(reader.fieldnames), list(reader)
        if damage == "column":
            columns.remove("error_pct")
        elif damage == "empty":
            rows = []
        else:
            rows[0]["delay_error_pct"] = "x"
        write_csv(str(target), columns, rows)
    with pytest.raises(summary.SummaryError) as caught:
        make(made_up, tmp_path)
    assert str(target) in str(caught.value) and message in str(caught.value)


def test_out_of_range_stage_of_a_chain_not_simulated_is_listed_without_errors(made_up, tmp_path):
    build = made_up[0]
    rows = summary.read_table(str(build / "paths" / "chains.csv"), correlate.CHAIN_COLUMNS)
    rows.append({**path("c", "overrun", "rise", 0.0), "simulated": 0, "spice_path_ps": "", "error_pct": "",
                 "diff_ps": "", "note": "simulation failed: timestep too small"})
    write_csv(str(build / "paths" / "chains.csv"), correlate.CHAIN_COLUMNS, rows)
    stages = summary.read_table(str(build / "audit" / "stages.csv"), audit.STAGE_COLUMNS)
    stages.append({**stages[0], "chain": "c", "delay_error_pct": "", "slew_error_pct": ""})
    write_csv(str(build / "audit" / "stages.csv"), audit.STAGE_COLUMNS, stages)
    text = open(make(made_up, tmp_path)[0]).read()
    assert "| c | tt_0p70v_25c | sensitised | rise | u1 XOR2xp5_ASAP7_75t_L | load above | earliest | 20.00 | " \
           "30.000 | not simulated | not simulated |" in text
    assert "- c (tt_0p70v_25c, marked overrun): not simulated, so not judged; simulation failed" in text
    assert "- chain c: simulation failed: timestep too small (run 2)" in text
    stages[-1]["chain"] = "b"
    write_csv(str(build / "audit" / "stages.csv"), audit.STAGE_COLUMNS, stages)
    with pytest.raises(summary.SummaryError, match="delay_error_pct is not a number: ''"):
        make(made_up, tmp_path)


def test_far_values_of_a_large_histogram_fall_below_and_above_the_bins():
    values = [float(value) for value in range(-49, 50)] + [-5000.0, 9000.0]
    histogram = summary.Histogram("case", "case", "error (%)", [("all", values)])
    label, count, middle, far, found = histogram.rows[0]
    assert histogram.edges[0] >= -50.0 and histogram.edges[-1] <= 60.0
    assert (count, middle, far) == (101, 0.0, 9000.0)
    assert found[0] == 1 and found[-1] == 1 and sum(found) == 101
    small = summary.Histogram("case", "case", "error (%)", [("all", values[:40] + [9000.0])])
    assert small.rows[0][4][-1] == 0 and small.edges[-1] >= 9000.0
