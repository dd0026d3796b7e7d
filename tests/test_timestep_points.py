# ----------------------------------------------------------------------------
# test_timestep_points.py  fast edges that stopped ngspice's default control
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import BUILD, simulate_point

# Points where the trapezoidal rule with ngspice's default truncation control
# stopped with "Timestep too small" in the full run before the deck took
# signoff's integration options. Each must simulate, and its delay must stay
# within 0.25 ps of a run at a 0.5 ps maximum step.
POINTS = [
    ("FAx1_ASAP7_75t_R", "tt_0p70v_m55c", "B", "A=1,CI=1", "rise", 6.15572, 0.886424),
    ("FAx1_ASAP7_75t_L", "ff_0p77v_m55c", "B", "A=1,CI=1", "rise", 5.0, 0.72),
    ("XOR2xp5_ASAP7_75t_L", "ff_0p77v_0c", "A", "B=1", "rise", 5.0, 0.36),
    ("AOI22xp5_ASAP7_75t_L", "ff_0p77v_m55c", "A1", "A2=1,B1=0,B2=0", "rise", 5.0, 0.72),
]
TOLERANCE_PS = 0.25
FINE_STEP_PS = 0.5


@pytest.mark.parametrize("cell, corner, pin, side, edge, slew, load", POINTS)
def test_fast_edge_simulates_and_matches_a_fine_step(cell, corner, pin, side, edge, slew, load):
    flavour = cell.rsplit("_", 1)[1]
    if not os.path.isfile(os.path.join(BUILD, "netlist", f"{flavour}.sp")):
        raise AssertionError("prepared netlist missing (run make lib first)")
    coarse = simulate_point(BUILD, cell, corner, pin, edge, slew, load, side)
    fine = simulate_point(BUILD, cell, corner, pin, edge, slew, load, side, FINE_STEP_PS)
    assert coarse.keys() == fine.keys() and coarse
    for output in coarse:
        print(f"{cell} {corner} {pin} {edge} {side} {slew} ps {load} fF {output}: delay "
              f"{coarse[output]['delay']:.3f} ps at 2 ps, {fine[output]['delay']:.3f} ps at 0.5 ps; slew "
              f"{coarse[output]['slew']:.3f} ps, {fine[output]['slew']:.3f} ps")
        assert coarse[output]["edge"] == fine[output]["edge"]
        assert abs(coarse[output]["delay"] - fine[output]["delay"]) <= TOLERANCE_PS
