# ----------------------------------------------------------------------------
# test_powerup.py  outputs settled after power-up at the largest load
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT

CELLS = ["FAx1_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R"]


@pytest.mark.parametrize("corner", ["tt_0p70v_25c", "ss_0p63v_m55c"])
def test_outputs_settled_before_the_edge(corner):
    if not os.path.isfile(os.path.join(BUILD, "netlist", "R.sp")):
        raise AssertionError("prepared netlist missing (run make lib first)")
    run = subprocess.run([sys.executable, "-m", "wiretrip", "--build", BUILD, "powerup", "--corner", corner,
                          "--cells", *CELLS, "--vector", "000", "-j", "2"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(run.stdout)
    lines = [line for line in run.stdout.splitlines() if line.startswith("powerup")]
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(lines) == 3 and all(line.endswith("pass") for line in lines)
    for line in lines:
        share = float(re.search(r"\(rail \d, ([\d.]+) % of the supply\)", line).group(1))
        assert share <= 1.0
