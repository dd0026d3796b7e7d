# ----------------------------------------------------------------------------
# test_pincap.py  one written pin capacitance against a second simulation
# ----------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from conftest import BUILD, CASES

# The second deck drives pin A through 30 kOhm from a step and integrates the
# source current with ngspice's own measure. Both edges settle well inside the
# window. 5 % catches half an edge's charge and a factor of 2.
BOUND = 0.05
VDD = 0.7


@pytest.fixture(scope="module")
def second():
    deck = os.path.join(CASES, "reference", "invx1_pincap.sp")
    run = subprocess.run(["ngspice", "-b", deck], cwd=os.path.dirname(BUILD), capture_output=True,
                         text=True, timeout=300)
    found = dict(re.findall(r"^(qrise|qfall)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    if run.returncode != 0 or len(found) != 2:
        raise AssertionError(f"second deck did not measure: {run.stdout[-400:]} {run.stderr[-400:]}")
    return {edge: abs(float(found[f"q{edge}"])) / VDD * 1e15 for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def written():
    path = os.path.join(BUILD, "lib", "wiretrip_tt_0p70v_25c.lib")
    if not os.path.isfile(path):
        raise AssertionError(f"merged library missing: {path} (run make lib first)")
    text = open(path).read()
    cell = text[text.index("cell (INVx1_ASAP7_75t_R)"):]
    start = cell.index("    pin (A)")
    pin = cell[start:cell.index("}", start)]
    return {edge: float(re.search(rf"{edge}_capacitance : (\S+);", pin).group(1)) for edge in ("rise", "fall")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_invx1_pin_capacitance(second, written, edge):
    print(f"INVx1 A {edge}_capacitance: written {written[edge]:.4f} fF, second simulation {second[edge]:.4f} fF")
    assert written[edge] == pytest.approx(second[edge], rel=BOUND)
