# ----------------------------------------------------------------------------
# test_fin_fault.py  the damaged INVx1 moves by more than the arc bound
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT

# Y falls when A rises, through M0. Points at mid and large slew and load.
POINTS = [(40.0, 5.76), (160.0, 23.04)]


def point(build, slew, load):
    run = subprocess.run([sys.executable, "-m", "wiretrip", "--build", build, "point", "--cell",
                          "INVx1_ASAP7_75t_R", "--corner", "tt_0p70v_25c", "--pin", "A", "--edge", "rise",
                          "--slew", str(slew), "--load", str(load)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-1000:]
    return json.loads(run.stdout.strip().splitlines()[-1])["Y"]


@pytest.fixture(scope="module")
def damaged_build(tmp_path_factory):
    source = os.path.join(BUILD, "netlist", "R.sp")
    if not os.path.isfile(source):
        raise AssertionError("prepared netlist missing (run make lib first)")
    build = tmp_path_factory.mktemp("damaged")
    os.makedirs(build / "netlist")
    shutil.copy(source, build / "netlist" / "R.sp")
    subprocess.run([sys.executable, os.path.join(ROOT, "tests", "faults", "double_fin_length.py"),
                    str(build / "netlist" / "R.sp")], check=True, capture_output=True)
    return str(build)


@pytest.mark.parametrize("slew, load", POINTS)
def test_damaged_fall_delay_moves_past_the_bound(damaged_build, slew, load):
    clean = point(BUILD, slew, load)
    damaged = point(damaged_build, slew, load)
    assert clean["edge"] == damaged["edge"] == "fall"
    moved = damaged["delay"] - clean["delay"]
    print(f"INVx1 Y fall at {slew} ps, {load} fF: {clean['delay']:.2f} ps clean, {damaged['delay']:.2f} ps damaged")
    assert moved > max(0.05 * clean["delay"], 2.0)
