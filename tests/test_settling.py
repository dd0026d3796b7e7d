# ----------------------------------------------------------------------------
# test_settling.py  settling study behind the run control
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT, simulate_point
from wiretrip import kit, settling

INV = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"


def _row(cell, corner, step, own):
    return {"cell": cell, "corner": corner, "load": 1e-13, "stop": (5e3, 2e4),
            "step": step, "own": own, "given": (1.5, 2.0), "runs": 10, "cpu_s": 1.0}


# ---------------------------------------------------------------- arithmetic
def test_own_capacitance_by_hand():
    # 10 kohm over 2 fF of its own: 25 ps at 0.5 fF, 1.02 ns at 100 fF
    assert settling.own_capacitance(2.5e-11, 1.02e-9, 0.5e-15, 100e-15) == pytest.approx(2e-15, rel=1e-9)


def test_own_capacitance_needs_a_slower_large_load():
    with pytest.raises(settling.SettlingError):
        settling.own_capacitance(1e-9, 1e-9, 0.5e-15, 100e-15)
    with pytest.raises(settling.SettlingError):
        settling.own_capacitance(1e-9, 0.9e-9, 0.5e-15, 100e-15)


def test_positive_span_drops_outputs_that_never_moved():
    assert settling.positive([-10.0, 300.0, 2e4]) == (300.0, 2e4)
    assert settling.positive([-1.0, 0.0]) == (None, None)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_figures_in_both_orders(order):
    rows = [_row("a", CORNER, (900.0, 3e3), (2e-15, 5e-15)), _row("b", "ff_n55C_1v95", (847.0, 3e3), (1e-15, 9e-15))]
    text = settling.table([rows[index] for index in order])
    assert "least step rate: 847 ohm (b at ff_n55C_1v95)" in text
    assert "least own capacitance: 1.00 fF (b at ff_n55C_1v95)" in text


def test_table_without_a_step_rate_fails():
    with pytest.raises(settling.SettlingError):
        settling.table([_row("a", CORNER, (None, None), (1e-15, 2e-15))])
    with pytest.raises(settling.SettlingError):
        settling.table([])


# ---------------------------------------------------------------- second simulation
def test_step_rate_against_a_point_run(tmp_path):
    """inv_1's fastest edges at its largest load, measured by the study and by `wiretrip point` in its
    own process: both give the same time after the ramp, so the rate is not off by a unit or an edge."""
    if not os.path.isfile(os.path.join(BUILD, "extracted", f"{INV}.spice")):
        raise AssertionError("extracted netlist missing (run make extract KIT=sky130hd first)")
    # one libngspice session per process, so the study runs in a process of its own
    script = ("import json, sys; from wiretrip import settling; "
              "print(json.dumps(settling.measure(*sys.argv[1:4], run_dir=sys.argv[4])))")
    run = subprocess.run([sys.executable, "-c", script, INV, CORNER, BUILD, str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise AssertionError(f"settling study failed: {run.stderr[-1500:]}")
    found = json.loads(run.stdout.strip().splitlines()[-1])
    sky = kit.Kit("sky130hd")
    load = found["load"] * 1e12
    slew = 0.01
    needed = {edge: simulate_point(BUILD, INV, CORNER, "A", edge, slew, load, run_control=True)["post_needed_s"]
              for edge in ("rise", "fall")}
    cap = found["load"] + sky.run_control["extra_cap"]
    assert found["step"][0] == pytest.approx(min(needed.values()) / cap, rel=1e-6)
    assert found["step"][1] == pytest.approx(max(needed.values()) / cap, rel=1e-6)
    # the two edges of inv_1 settle at rates more than 2 apart, so a swapped edge fails above
    assert max(needed.values()) > 2 * min(needed.values())


# ---------------------------------------------------------------- both ends of the slew axis
def test_fast_edge_after_a_slow_calibration_runs_once():
    """xor2_1 at ss_125C_1v60, A falling with B=0 at the largest load: after the 5 ns ramp the output
    is settled before the ramp ends, so the largest slew alone would give the rate floor and a first
    stop time that even its fourfold retry leaves short of what the next-to-smallest slew needs. With
    the smallest slew calibrated as well, that point runs once."""
    corner, cell = "ss_125C_1v60", "sky130_fd_sc_hd__xor2_1"
    if not os.path.isfile(os.path.join(BUILD, "extracted", f"{cell}.spice")):
        raise AssertionError("extracted netlist missing (run make extract KIT=sky130hd first)")
    control = kit.Kit("sky130hd").run_control
    assert control["calibration"] == ("largest", "smallest")
    load = 0.161753
    slow = simulate_point(BUILD, cell, corner, "A", "fall", 5.0, load, side="B=0", run_control=True)
    fast = simulate_point(BUILD, cell, corner, "A", "fall", 0.0281727, load, side="B=0", run_control=True)
    assert slow["post_needed_s"] < 0.1e-9
    largest_alone = max(control["post_floor"], control["margin"] * control["rate_floor"]
                        * (load * 1e-12 + control["extra_cap"]) + control["offset"])
    assert 4 * largest_alone < fast["post_needed_s"]
    assert fast["runs"] == 1 and fast["post_s"] > fast["post_needed_s"]
