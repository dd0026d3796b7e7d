# ----------------------------------------------------------------------------
# test_reference_deck.py  one BUFx8 grid point against a standalone reference deck
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess

import pytest

from conftest import BUILD, CASES

# Tight enough to catch a factor of 2 and a swapped edge: at this point the
# rise and fall delays differ by 0.22 ps and the slews by 11 ps.
TOLERANCE_PS = 0.15
RESULT = os.path.join(BUILD, "char", "tt_0p70v_25c", "BUFx8_ASAP7_75t_R.json")


def reference_run(edge):
    deck = os.path.join(CASES, "reference", f"bufx8_{edge}.sp")
    run = subprocess.run(["ngspice", "-b", deck], cwd=os.path.dirname(BUILD), capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(delay_ps|slew_ps)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    if run.returncode != 0 or len(found) != 2:
        raise AssertionError(f"reference deck {deck} did not measure: {run.stdout[-400:]} {run.stderr[-400:]}")
    return float(found["delay_ps"]) * 1e12, float(found["slew_ps"]) * 1e12


@pytest.fixture(scope="module")
def tables():
    if not os.path.isfile(RESULT):
        raise AssertionError(f"characterisation result missing: {RESULT} (run make lib first)")
    with open(RESULT) as handle:
        result = json.load(handle)
    arc = result["arcs"][0]
    i = result["slews"].index(40.0)
    j = result["loads"].index(46.08)
    return {key: arc["default"][key][i][j] for key in arc["default"] if not key.startswith("heldout")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bufx8_point_matches_reference_deck(tables, edge):
    delay, slew = reference_run(edge)
    assert tables[f"delay_{edge}"] == pytest.approx(delay, abs=TOLERANCE_PS)
    assert tables[f"slew_{edge}"] == pytest.approx(slew, abs=TOLERANCE_PS)


def test_edges_are_distinguishable(tables):
    assert abs(tables["delay_rise"] - tables["delay_fall"]) > TOLERANCE_PS
    assert abs(tables["slew_rise"] - tables["slew_fall"]) > TOLERANCE_PS
