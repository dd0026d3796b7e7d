# ----------------------------------------------------------------------------
# test_dcalc.py  reading report_dcalc: every figure, and failure on bad input
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import CASES, ROOT
from wiretrip import dcalc

FIXTURE = os.path.join(ROOT, "tests", "fixtures", "dcalc", "full_0_100_u1.dcalc")
LIBRARY = os.path.join(CASES, "thresholds", "sta", "full_0_100.lib")


def text():
    with open(FIXTURE) as handle:
        return handle.read()


def units():
    return dcalc.library_units([LIBRARY])


def test_both_edges_read_with_their_lookups():
    arcs = dcalc.parse(text(), units(), "fixture")
    assert [(arc.from_edge, arc.to_edge) for arc in arcs] == [("rise", "fall"), ("fall", "rise")]
    rise = dcalc.find(arcs, "rise")
    assert (rise.library, rise.cell, rise.sense) == ("sta_full", "INV_FULL", "negative_unate")
    assert (rise.delay_slew, rise.delay_load, rise.delay) == (50.000004, 0.615478, 14.595674)
    assert (rise.slew_slew, rise.slew_load, rise.slew) == (50.000004, 0.615478, 14.771925)
    fall = dcalc.find(arcs, "fall", "rise")
    assert (fall.delay, fall.slew, fall.delay_load) == (16.358389, 17.498823, 0.615216)


def test_line_not_understood_fails():
    bad = text().replace("PVT scale factor = 1.000000", "PVT scale factor is one", 1)
    with pytest.raises(dcalc.DcalcError, match=r"fixture line \d+: line not understood"):
        dcalc.parse(bad, units(), "fixture")


def test_missing_slew_fails():
    lines = text().splitlines()
    first_slew = next(n for n, line in enumerate(lines) if line.startswith("Slew = "))
    del lines[first_slew]
    with pytest.raises(dcalc.DcalcError, match="has no slew"):
        dcalc.parse("\n".join(lines), units(), "fixture")


def test_garbled_number_fails():
    bad = text().replace("Delay = 14.595674", "Delay = 14.59x674", 1)
    with pytest.raises(dcalc.DcalcError, match="line not understood"):
        dcalc.parse(bad, units(), "fixture")


def test_empty_report_and_missing_file_fail(tmp_path):
    with pytest.raises(dcalc.DcalcError, match="no arc found"):
        dcalc.parse("", units(), "empty")
    with pytest.raises(dcalc.DcalcError, match="unreadable"):
        dcalc.read(str(tmp_path / "none.dcalc"), units())


def test_find_needs_exactly_one_arc():
    arcs = dcalc.parse(text(), units(), "fixture")
    with pytest.raises(dcalc.DcalcError, match="2 arcs"):
        dcalc.find(arcs + arcs, "rise")
