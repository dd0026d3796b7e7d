# ----------------------------------------------------------------------------
# test_dc_start.py  tables against direct runs from the DC operating point
# ----------------------------------------------------------------------------
#
# A cell whose inputs have stood still starts from the DC operating point of its
# input vector. Each point here is run in a plain ngspice deck of its own from
# that operating point, with one linear input ramp of the table's slew (10 to
# 90 %) and the table's load on Y, and compared with the written table at the
# arc bound of 5 % or 2 ps (datasheet section 4). The points are those of
# design review DR-71.

import os

import pytest

from conftest import BUILD, ROOT, plain_point
from wiretrip import characterize, liberty, nldm

CELL = "MAJIxp5_ASAP7_75t_R"

# corner, driven pin, its edge, held inputs, when, output edge, slew (ps), load (fF), kind
POINTS = [
    ("ss_0p63v_m55c", "C", "fall", {"A": 0, "B": 1}, "(!A * B)", "rise", 320.0, 0.36, "rise_transition"),
    ("ss_0p63v_m55c", "B", "fall", {"A": 0, "C": 1}, "(!A * C)", "rise", 320.0, 0.36, "cell_rise"),
    ("tt_0p70v_25c", "C", "fall", {"A": 0, "B": 1}, "(!A * B)", "rise", 160.0, 0.36, "rise_transition"),
]

SOURCES = {"committed": lambda corner: os.path.join(ROOT, "liberty", f"wiretrip_{corner}.lib"),
           "build": lambda corner: os.path.join(BUILD, "lib", f"wiretrip_{corner}.lib")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Delay and slew of each point from its plain deck, run once for both sources."""
    found = {}
    netlist = os.path.join(BUILD, "netlist", "R.sp")
    if not os.path.isfile(netlist):
        raise AssertionError(f"prepared netlist missing: {netlist} (run make lib first)")
    for number, (corner, pin, in_edge, levels, _, out_edge, slew, load, _) in enumerate(POINTS):
        folder = tmp_path_factory.mktemp(f"point{number}")
        found[number] = plain_point(str(folder), "asap7", corner, CELL, netlist, levels, pin, in_edge,
                                    slew / 0.8 * 1e-12, {"Y": load * 1e-15}, "Y", out_edge)
    return found


@pytest.mark.parametrize("source", sorted(SOURCES))
@pytest.mark.parametrize("number", range(len(POINTS)))
def test_table_holds_against_a_run_from_the_operating_point(runs, source, number):
    corner, pin, _, _, when, _, slew, load, kind = POINTS[number]
    path = SOURCES[source](corner)
    tables = liberty.read_tables(path)
    key = (CELL, "Y", pin, when, kind)
    if key not in tables:
        raise AssertionError(f"{path} has no table {key}")
    table = tables[key].lookup(slew, load)
    delay, out_slew = runs[number]
    run = out_slew if kind.endswith("transition") else delay
    print(f"{corner} {pin}->Y {when} {kind} at {slew:g} ps, {load:g} fF: table {table:.2f} ps, run {run:.2f} ps")
    assert nldm.within(table, run, characterize.ARC_PCT, characterize.ARC_PS), \
        f"{kind} {table:.2f} ps against {run:.2f} ps, beyond 5 % or 2 ps"
