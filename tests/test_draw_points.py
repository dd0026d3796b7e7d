# ----------------------------------------------------------------------------
# test_draw_points.py  off-grid draw misses against the rebuilt default tables
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import BUILD, ROOT, simulate_point
from wiretrip import checks, liberty

# Default-arc slews that a random off-grid draw found off by more than the
# bound when the default took the slowest state's slew. Each state of the arc
# is simulated at the point, and the largest slew is compared with the merged
# library's default table. Y = A ^ B, so each state reaches the output edge
# from the input edge given beside it.
POINTS = [
    ("XOR2xp5_ASAP7_75t_SL", "tt_0p70v_25c", "A", "fall_transition", 12.64, 4.024,
     [("B=0", "fall"), ("B=1", "rise")]),
    ("XOR2xp5_ASAP7_75t_R", "tt_0p70v_25c", "B", "fall_transition", 6.40, 4.492,
     [("A=0", "fall"), ("A=1", "rise")]),
    ("XOR2xp5_ASAP7_75t_SL", "tt_0p70v_25c", "B", "rise_transition", 292.44, 1.555,
     [("A=0", "rise"), ("A=1", "fall")]),
    ("XOR2xp5_ASAP7_75t_R", "ff_0p77v_125c", "B", "fall_transition", 6.77, 5.057,
     [("A=0", "fall"), ("A=1", "rise")]),
]


def pending_key(cell, corner, pin, kind, slew, load):
    return f"plan:draw:{cell}/{corner}:{pin}->Y:{kind}@{slew:g}ps,{load:g}fF"


@pytest.mark.parametrize("cell, corner, pin, kind, slew, load, states", POINTS)
def test_default_slew_at_draw_point(cell, corner, pin, kind, slew, load, states):
    library = os.path.join(BUILD, "lib", f"wiretrip_{corner}.lib")
    if not os.path.isfile(library):
        raise AssertionError(f"merged library missing: {library} (run make lib first)")
    tables = liberty.read_tables(library)
    if (cell, "Y", pin, None, kind) not in tables:
        raise AssertionError(f"{cell} has no default {kind} from {pin} in {library}")
    table = tables[(cell, "Y", pin, None, kind)].lookup(slew, load)

    out_edge = kind.split("_")[0]
    found = []
    for side, in_edge in states:
        numbers = simulate_point(BUILD, cell, corner, pin, in_edge, slew, load, side)["Y"]
        assert numbers["edge"] == out_edge, f"{side} {in_edge} gave a {numbers['edge']} output"
        found.append(numbers["slew"])
    spice = max(found)
    error = table - spice
    within = abs(error) <= checks.bound(spice)
    print(f"{cell} {corner} {pin}->Y default {kind} at {slew} ps, {load} fF: table {table:.2f} ps, "
          f"SPICE {spice:.2f} ps (states {', '.join(f'{value:.2f}' for value in found)}), "
          f"{100 * error / spice:+.2f} %")

    key = pending_key(cell, corner, pin, kind, slew, load)
    listed = key in {row for row, _ in checks.pending_rows(os.path.join(ROOT, "signoff", "pending"))}
    if within:
        assert not listed, f"{key} passes now; its pending row must go"
    elif listed:
        pytest.xfail(f"listed miss {key}: {100 * error / spice:+.2f} % ({error:+.2f} ps)")
    else:
        raise AssertionError(f"{key} misses by {100 * error / spice:+.2f} % ({error:+.2f} ps) and has no "
                             f"pending row")
