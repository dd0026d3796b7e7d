# ----------------------------------------------------------------------------
# test_pathsim.py  exported chain decks, stage measurement and the path gate
# ----------------------------------------------------------------------------
#
# The simulated cases run `wiretrip paths` in a process of their own (one
# libngspice session per process) on a build folder that holds the committed
# tt_0p70v_25c sample as its merged library and the prepared netlists of the
# build.

import csv
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import BUILD, CASES, ROOT, sample_build, simulate_point
from wiretrip import chains, checks, correlate, kit, liberty, pathsim, report, spice

SAMPLE = os.path.join(ROOT, "liberty", "wiretrip_tt_0p70v_25c.lib")
CASES_TOML = os.path.join(CASES, "chains", "cases.toml")


@pytest.fixture(scope="module")
def buf_build(tmp_path_factory):
    build = sample_build(tmp_path_factory.mktemp("build"))
    done = subprocess.run([sys.executable, "-m", "wiretrip", "--build", str(build), "paths", "--chains", CASES_TOML,
                           "--chain", "buf_first"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    if done.returncode != 0:
        raise AssertionError(f"wiretrip paths failed: {done.stdout[-2000:]} {done.stderr[-2000:]}")
    return build


def stage_rows(build, name):
    return correlate.read_rows(os.path.join(str(build), "paths", name, "stages.csv"))


# ---------------------------------------------------------------- DR-8 and DR-28
def test_three_stage_export_runs_with_every_stage_measured(buf_build):
    rows = [row for row in stage_rows(buf_build, "buf_first") if row["mode"] == "sensitised"]
    assert len(rows) == 6
    for row in rows:
        assert row["spice_delay"] is not None and row["spice_delay"] > 0
        assert row["spice_slew"] is not None and row["spice_slew"] > 0
    chain_rows = correlate.read_chain_rows(os.path.join(str(buf_build), "paths", "chains.csv"))
    assert {(row["mode"], row["path_edge"]) for row in chain_rows if row["simulated"]} == {
        ("tied", "rise"), ("tied", "fall"), ("sensitised", "rise"), ("sensitised", "fall")}


def test_simulated_deck_takes_the_options_line(buf_build):
    for edge in ("rise", "fall"):
        with open(os.path.join(str(buf_build), "paths", "buf_first", "sensitised", f"sim_{edge}.sp")) as handle:
            lines = handle.read().splitlines()
        assert spice.options_line() in lines
        assert any(line.startswith(".include") and line.endswith('all.sp"') for line in lines)
        assert not any("stubs" in line for line in lines)
        # the chain starts from its DC operating point: no supply or tie ramps, and the input holds its
        # starting level until the lead
        assert not any("pwl" in line for line in lines if not line.startswith("v_in "))
        start = "0" if edge == "rise" else "0.7"
        assert any(line.startswith(f"v_in chain_in 0 pwl(0 {start} 2e-11 {start} ") for line in lines)
    assert spice.tran_command(1e-12, 1e-9, kit.Kit("asap7").max_step).endswith(" 0 2e-12")


def test_bufx8_stage_against_the_characterisers_own_run(buf_build):
    """Second simulation: BUFx8 R at the chain's 40 ps ramp and the load that report_dcalc indexed."""
    for edge in ("rise", "fall"):
        row = next(r for r in stage_rows(buf_build, "buf_first")
                   if r["mode"] == "sensitised" and r["path_edge"] == edge and r["stage"] == 1)
        own = simulate_point(BUILD, "BUFx8_ASAP7_75t_R", "tt_0p70v_25c", "A", edge, 40.0, row["load"])
        numbers = own["Y"]
        assert row["spice_delay"] == pytest.approx(numbers["delay"], abs=0.5), (edge, row, numbers)
        assert row["spice_slew"] == pytest.approx(numbers["slew"], abs=0.5), (edge, row, numbers)


# ---------------------------------------------------------------- ties
def test_tie_that_contradicts_the_when_fails_naming_the_stage(buf_build, tmp_path):
    model = liberty.read_model(SAMPLE)
    chain = next(c for c in chains.load(CASES_TOML) if c.name == "xor_b0")
    folder = tmp_path / "xor_b0"
    paths = chains.write(chain, str(folder), model[1])
    export = {"stubs": os.path.join(str(buf_build), "netlist", "stubs.sp"), "model": "/dev/null",
              "power": "VDD", "ground": "VSS"}
    correlate.time_run(chain, "sensitised", [SAMPLE], paths["v"], paths["spef"], str(folder / "sensitised"), model,
                       export=export)
    whens = [correlate.enabled_when(model, stage) for stage in chain.stages]
    with open(folder / "sensitised" / "path_rise_1.sp") as handle:
        text = handle.read()
    pathsim.check_ties(text, chain, whens)
    assert "v3 u2/B 0 0.000" in text
    bad = text.replace("v3 u2/B 0 0.000", "v3 u2/B 0 0.700")
    with pytest.raises(pathsim.PathError, match=r"stage u2 \(XOR2xp5_ASAP7_75t_R\): ties \{'B': 1\} in the exported "
                                                r"deck contradict the enabled arc's when \(!B\)"):
        pathsim.check_ties(bad, chain, whens)


# ---------------------------------------------------------------- the gate
def gate_row(chain, edge, error, mode="sensitised", mark="in", simulated=1):
    return {"chain": chain, "corner": "tt_0p70v_25c", "range": mark, "mode": mode, "path_edge": edge, "timed": 1,
            "simulated": simulated, "judged": int(mode == "sensitised" and mark == "in"), "sta_path_ps": 100.0,
            "spice_path_ps": 100.0, "error_pct": error, "diff_ps": error, "outside": "", "note": ""}


@pytest.mark.parametrize("error", [9.9, -9.9])
def test_gate_passes_just_inside(error):
    failures, worst, judged = correlate.path_gate([gate_row("c", "rise", error), gate_row("c", "fall", 1.0)], "")
    assert failures == [] and judged == {"c"} and worst["error_pct"] == error


@pytest.mark.parametrize("error", [10.1, -10.1])
def test_gate_fails_just_past(error):
    failures, _, _ = correlate.path_gate([gate_row("c", "rise", 1.0), gate_row("c", "fall", error)], "")
    assert len(failures) == 1, "a whole path 10.1 % off must fail the gate"
    assert failures[0][0] == "c" and "fall path" in failures[0][1]


def test_gate_names_the_worst_chain_in_both_orders():
    a = [gate_row("a", "rise", 3.0), gate_row("a", "fall", -1.0)]
    b = [gate_row("b", "rise", 1.0), gate_row("b", "fall", -6.0)]
    for rows in (a + b, b + a):
        _, worst, _ = correlate.path_gate(rows, "")
        assert worst["chain"] == "b" and worst["error_pct"] == -6.0


def test_gate_ignores_overrunning_and_tied_runs():
    rows = [gate_row("c", "rise", 1.0), gate_row("c", "fall", 1.0), gate_row("c", "rise", 30.0, mode="tied"),
            gate_row("o", "rise", 40.0, mark="overrun"), gate_row("o", "fall", 40.0, mark="overrun")]
    failures, worst, judged = correlate.path_gate(rows, "")
    assert failures == [] and judged == {"c"}


def test_gate_fails_when_an_in_range_chain_is_not_judged():
    rows = [gate_row("c", "rise", 1.0), gate_row("c", "fall", 1.0),
            {**gate_row("d", "-", 0.0), "mode": "-", "timed": 0, "simulated": 0, "judged": 0,
             "note": "not timed: cell X is not in the library; left out: FAx1_ASAP7_75t_L"}]
    failures, _, _ = correlate.path_gate(rows, "")
    assert [name for name, _ in failures] == ["d"]
    failures, _, _ = correlate.path_gate(rows, "FAx1_ASAP7_75t_L  left out at tt: held-out miss")
    assert failures == []


def test_gate_fails_when_no_chain_is_judged():
    failures, worst, judged = correlate.path_gate([gate_row("o", "rise", 1.0, mark="overrun")], "")
    assert failures == [("-", "no chain judged")] and worst is None


def test_chain_table_with_a_missing_column_or_a_word_fails(tmp_path):
    path = tmp_path / "chains.csv"
    path.write_text("chain,corner\nc,tt_0p70v_25c\n")
    with pytest.raises(correlate.TimingError, match="columns missing"):
        correlate.read_chain_rows(str(path))
    row = gate_row("c", "rise", 1.0)
    row["error_pct"] = "small"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=correlate.CHAIN_COLUMNS)
        writer.writeheader()
        writer.writerow(row)
    with pytest.raises(correlate.TimingError, match="not a number"):
        correlate.read_chain_rows(str(path))


def test_only_a_pending_row_key_excuses_a_left_out_cell(tmp_path):
    """A comment or another row's reason that mentions the cell is no pending row for it."""
    rows = [gate_row("c", "rise", 1.0), gate_row("c", "fall", 1.0),
            {**gate_row("d", "-", 0.0), "mode": "-", "timed": 0, "simulated": 0, "judged": 0,
             "note": "not timed: cell X is not in the library; left out: FAx1_ASAP7_75t_L"}]
    pending = tmp_path / "pending"
    pending.write_text("# FAx1_ASAP7_75t_L is slow\nplan:audit  waits for FAx1_ASAP7_75t_L\n")
    failures, _, _ = correlate.path_gate(rows, correlate.pending_names(str(pending)))
    assert [name for name, _ in failures] == ["d"]
    pending.write_text("plan:cell:FAx1_ASAP7_75t_L  held-out miss\n")
    failures, _, _ = correlate.path_gate(rows, correlate.pending_names(str(pending)))
    assert failures == []
    assert not checks.named("FAx1_ASAP7_75t_L", "plan:cell:FAx1_ASAP7_75t_LX")
    # a stage whose pin pair was left out needs the pair's own row
    rows[2]["note"] = "not timed: FAx1_ASAP7_75t_L has no arc from A to SN; left out: FAx1_ASAP7_75t_L/A->SN"
    failures, _, _ = correlate.path_gate(rows, correlate.pending_names(str(pending)))
    assert [name for name, _ in failures] == ["d"]
    pending.write_text("plan:arc:FAx1_ASAP7_75t_L/A->SN  delay follows CON's load\n")
    failures, _, _ = correlate.path_gate(rows, correlate.pending_names(str(pending)))
    assert failures == []
    with pytest.raises(correlate.TimingError, match="pending list missing"):
        correlate.pending_names(str(tmp_path / "none"))


def test_a_rerun_with_a_longer_time_is_written_in_the_note_and_the_report(tmp_path):
    assert correlate.retry_note([]) == ""
    note = correlate.retry_note(["post", "chgtol"])
    assert note == ("run again with ngspice's default chgtol; "
                    f"run again with the time after the edge x{pathsim.RETRY_FACTOR:g}")
    rows = [gate_row("c", "rise", 1.0), {**gate_row("c", "fall", 2.0), "note": note},
            {**gate_row("c", "fall", 2.0, mode="tied"), "note": note}]
    correlate.write_chain_rows(rows, str(tmp_path / "paths" / "chains.csv"))
    out = tmp_path / "paths.md"
    with pytest.raises(correlate.TimingError, match="stages.csv: missing"):
        report.paths(str(tmp_path), str(out), "test", commit="0000000", date="2026-12-23")
    correlate.write_rows([], str(tmp_path / "paths" / "c" / "stages.csv"))
    report.paths(str(tmp_path), str(out), "test", commit="0000000", date="2026-12-23")
    text = out.read_text()
    assert text.count("Paths run again") == 1
    assert f"c fall (run again with the time after the edge x{pathsim.RETRY_FACTOR:g})" in text
    assert "c rise (" not in text


def test_report_gives_every_trip_point_chain(tmp_path):
    tables = liberty.read_tables(SAMPLE)

    def stage_row(chain, mode, edge, delay):
        out_edge = "fall" if edge == "rise" else "rise"
        row = {key: 1.0 for key in correlate.STAGE_COLUMNS}
        row.update({"chain": chain, "corner": "tt_0p70v_25c", "mode": mode, "path_edge": edge, "stage": 1,
                    "instance": "u1", "cell": "INVx1_ASAP7_75t_R", "input": "A", "output": "Y", "when": "",
                    "library": "tripcopy" if mode.endswith("_copy") else "wiretrip_tt_0p70v_25c",
                    "out_edge": out_edge, "indexed_slew": 20.0, "in_range": 1, "out_of_range": "",
                    "sta_delay": delay, "sta_path": delay})
        for figure, kind in (("dcalc_delay", f"cell_{out_edge}"), ("dcalc_slew", f"{out_edge}_transition")):
            row[figure] = tables[("INVx1_ASAP7_75t_R", "Y", "A", None, kind)].lookup(20.0, 1.0)
        return row
    (tmp_path / "lib").mkdir()
    shutil.copy(SAMPLE, tmp_path / "lib" / "wiretrip_tt_0p70v_25c.lib")
    rows = []
    for name, delay in (("trip_a", 10.0), ("trip_b", 20.0)):
        rows += [gate_row(name, edge, 1.0, mode=mode) for mode in ("sensitised", "sensitised_copy")
                 for edge in ("rise", "fall")]
        (tmp_path / "paths" / name).mkdir(parents=True)
        shutil.copy(SAMPLE, tmp_path / "paths" / name / "tripcopy.lib")
        correlate.write_rows([stage_row(name, mode, edge, delay + (3.0 if mode.endswith("_copy") else 0.0))
                              for mode in ("sensitised", "sensitised_copy") for edge in ("rise", "fall")],
                             str(tmp_path / "paths" / name / "stages.csv"))
    correlate.write_chain_rows(rows, str(tmp_path / "paths" / "chains.csv"))
    out = tmp_path / "paths.md"
    report.paths(str(tmp_path), str(out), "test", commit="0000000", date="2026-12-23")
    text = out.read_text()
    assert text.count("### 2.4 Trip-point chain") == 1
    assert "| tt_0p70v_25c | 8 | 0 | +0.000000 ps (+0 %) |" in text
    assert "Chain trip_a: one SPICE run" in text and "Chain trip_b: one SPICE run" in text
    assert "- rise u1: STA 10.00 ps merged, 13.00 ps with the copy (+3.00 ps)" in text
    assert "- rise u1: STA 20.00 ps merged, 23.00 ps with the copy (+3.00 ps)" in text


# ---------------------------------------------------------------- a deck in a session of its own
RC_DECK = """* rc
.options rshunt=1e10 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
v_in in 0 pwl(0 0 10p 0 20p 1)
r1 in out 1k
c1 out 0 10f
.save v(in) v(out)
.end
"""


def test_deck_run_alone_equals_the_same_deck_in_a_session(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    alone, stop, runs = pathsim.run_alone(str(tmp_path / "run"), [], str(deck), ["in", "out"], 100e-12, 1e-12)
    here = subprocess.run([sys.executable, "-c", (
        "import json, sys; from wiretrip import pathsim, spice; "
        f"s = spice.Session({str(tmp_path / 'run2')!r}, None); "
        f"v, stop, runs = pathsim.run_deck(s, {str(deck)!r}, ['in', 'out'], 100e-12, 1e-12); "
        "print(json.dumps({k: list(map(float, x)) for k, x in v.items()}))")],
        cwd=ROOT, capture_output=True, text=True, check=True)
    session = json.loads(here.stdout.strip().splitlines()[-1])
    assert stop == 100e-12 and runs == 1
    assert sorted(alone) == sorted(session) == ["time", "v(in)", "v(out)"]
    for name in session:
        assert list(map(float, alone[name])) == session[name], name
    # hand figure, RC of 10 ps after a 10 ps ramp: e^-1 at the ramp's end, then 1 - (1 - e^-1) e^-1
    # 10 ps later
    t, out = alone["time"], alone["v(out)"]
    assert float(np.interp(20e-12, t, out)) == pytest.approx(np.exp(-1), abs=0.005)
    assert float(np.interp(30e-12, t, out)) == pytest.approx(1 - (1 - np.exp(-1)) * np.exp(-1), abs=0.005)


def test_deck_run_alone_passes_on_ngspices_failure(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(RC_DECK.replace("c1 out 0 10f", "x1 out 0 nosuchcell"))
    with pytest.raises(spice.SpiceError, match="nosuchcell|unknown subckt|could not find"):
        pathsim.run_alone(str(tmp_path / "run"), [], str(deck), ["in", "out"], 100e-12, 1e-12)


def sky130_description(tmp_path, old, new):
    """A copy of kits/sky130hd.toml with one line changed, as read by kit.Spec."""
    text = open(os.path.join(ROOT, "kits", "sky130hd.toml")).read()
    assert old in text
    (tmp_path / "sky130hd.toml").write_text(text.replace(old, new))
    return str(tmp_path / "sky130hd.toml")


@pytest.mark.parametrize("new, message", [
    ('one_deck_per_session = "yes"', "one_deck_per_session = 'yes' is not true or false"),
    ("one_deck_a_session = true", r"\[models\] has unknown keys \['one_deck_a_session'\]")])
def test_kit_that_reads_one_deck_a_session_is_named_in_its_file(tmp_path, new, message):
    assert kit.Kit("sky130hd").one_deck_per_session and not kit.Kit("asap7").one_deck_per_session
    with pytest.raises(kit.KitError, match=message):
        kit.Spec(sky130_description(tmp_path, "one_deck_per_session = true", new))


def test_command_ngspice_would_cut_fails_and_one_byte_less_runs(tmp_path):
    script = ("import sys; from wiretrip import spice; "
              f"s = spice.Session({str(tmp_path / 'run')!r}, None); "
              "s.command('echo ' + 'x' * (spice.COMMAND_LIMIT - 6)); "
              "s.command('echo ' + 'x' * (spice.COMMAND_LIMIT - 5))")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "command of 1000 bytes, which ngspice would cut" in done.stderr


def test_pwl_warning_of_ngspice_fails_the_run(tmp_path):
    deck = tmp_path / "pwl.sp"
    deck.write_text(RC_DECK.replace("pwl(0 0 10p 0 20p 1)", "pwl(0 0 20p 0 10p 1)"))
    with pytest.raises(spice.SpiceError, match="non-increasing PWL"):
        pathsim.run_alone(str(tmp_path / "run"), [], str(deck), ["in", "out"], 100e-12, 1e-12)
