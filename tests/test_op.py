# ----------------------------------------------------------------------------
# test_op.py  outputs at the DC operating point, and runs that start from it
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import BUILD, ROOT
from test_run_control import StubSession
from wiretrip import characterize, kit, logic

CELLS = ["FAx1_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R"]


@pytest.mark.parametrize("corner", ["tt_0p70v_25c", "ss_0p63v_m55c"])
def test_outputs_on_their_rails_at_the_operating_point(corner):
    if not os.path.isfile(os.path.join(BUILD, "netlist", "R.sp")):
        raise AssertionError("prepared netlist missing (run make lib first)")
    run = subprocess.run([sys.executable, "-m", "wiretrip", "--build", BUILD, "op", "--corner", corner,
                          "--cells", *CELLS, "--vector", "011", "-j", "2"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(run.stdout)
    lines = [line for line in run.stdout.splitlines() if line.startswith("op ")]
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(lines) == 3 and all(line.endswith("pass") for line in lines)
    for line in lines:
        share = float(re.search(r"\(rail \d, ([\d.]+) % of the supply\)", line).group(1))
        assert share <= 1.0


# ---------------------------------------------------------------- stubbed runs
@pytest.fixture
def run(tmp_path):
    if not os.path.isfile(os.path.join(BUILD, "netlist", "R.sp")):
        raise AssertionError("prepared netlist missing (run make lib first)")
    return characterize.Characterizer("NAND2xp5_ASAP7_75t_R", "tt_0p70v_25c", kit.Kit("asap7"), BUILD,
                                      run_dir=str(tmp_path), session=StubSession())


def flat(run, volts, stop=characterize.TRUTH_STOP, end=None):
    """A stub of one run: every output at volts from the start, or moving to end by the stop."""
    def simulate(params, until, max_step=None, drive=None):
        t = np.linspace(0.0, until, 101)
        vectors = {"time": t, "stop": until}
        for out in run.outputs:
            vectors[f"v({out.lower()})"] = np.linspace(volts, volts if end is None else end, t.size)
        for pin in run.inputs:
            vectors[f"v({pin.lower()})"] = np.zeros(t.size)
            vectors[f"i(v_{pin.lower()})"] = np.zeros(t.size)
        return vectors
    return simulate


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True), (0.5, True)])
def test_truth_table_takes_outputs_within_one_percent_of_a_rail(run, share, fails):
    run._simulate = flat(run, share * run.vdd)
    if fails:
        with pytest.raises(characterize.CharError, match="off the rails at the DC operating point"):
            run.truth_table()
    else:
        table = run.truth_table()
        assert all(row == {"Y": 0} for row in table.rows.values())


def test_truth_table_fails_an_output_that_leaves_its_operating_point(run):
    run._simulate = flat(run, run.vdd, end=0.0)
    with pytest.raises(characterize.CharError, match="after 100 ps"):
        run.truth_table()


def test_truth_table_reads_the_high_rail_from_the_start(run):
    run._simulate = flat(run, run.vdd * 0.995)
    assert all(row == {"Y": 1} for row in run.truth_table().rows.values())


def with_table(run):
    table = logic.TruthTable(run.inputs, run.outputs)
    function = logic.Function(run.shipped.functions["Y"])
    for vector in table.vectors():
        table.rows[vector] = {"Y": int(function(table.assignment(vector)))}
    run.table = table
    run.arcs = logic.arcs(table)
    return run


def test_point_whose_output_is_off_its_rail_at_the_edge_fails_without_a_second_run(run):
    """A rising A with B=1 starts with Y high; Y at mid-rail at the edge is a false operating point."""
    with_table(run)
    calls = []

    def simulate(params, until, max_step=None, drive=None):
        calls.append(until)
        return flat(run, 0.5 * run.vdd)(params, until)
    run._simulate = simulate
    params = run._params({"A": 0, "B": 1}, "A", 20.0, 1.0, "rise")
    with pytest.raises(characterize.CharError, match="at the edge, from the DC operating point"):
        run._run_point("A", "B=1", "rise", 20.0, 1.0, params, 50e-12, 5, None)
    assert len(calls) == 1


@pytest.mark.parametrize("attempts", [2, 5])
def test_point_that_ends_off_its_rail_runs_its_attempts_each_four_times_longer(run, attempts):
    with_table(run)
    calls = []

    def simulate(params, until, max_step=None, drive=None):
        calls.append(until)
        # Y high at the edge and still high at the stop: it never falls
        return flat(run, run.vdd)(params, until)
    run._simulate = simulate
    params = run._params({"A": 0, "B": 1}, "A", 20.0, 1.0, "rise")
    with pytest.raises(characterize.CharError, match=f"by the stop time after {attempts} runs"):
        run._run_point("A", "B=1", "rise", 20.0, 1.0, params, 50e-12, attempts, None)
    assert len(calls) == attempts
    tfull = run.full_swing("A", 20.0, "rise")
    posts = [stop - characterize.LEAD - tfull for stop in calls]
    assert posts == pytest.approx([50e-12 * 4 ** number for number in range(attempts)], rel=1e-9)
