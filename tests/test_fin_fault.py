# ----------------------------------------------------------------------------
# test_fin_fault.py  the damaged INVx1 moves by more than the arc bound
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT, simulate_point

# Y falls when A rises, through M0. Points at mid and large slew and load.
POINTS = [(40.0, 5.76), (160.0, 23.04)]


def point(build, slew, load):
    return simulate_point(build, "INVx1_ASAP7_75t_R", "tt_0p70v_25c", "A", "rise", slew, load)["Y"]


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
