# ----------------------------------------------------------------------------
# test_unit_reader.py  one reader of Liberty time and capacitance units
# ----------------------------------------------------------------------------

import os
import re

import pytest

from conftest import CASES, ROOT
from wiretrip import checks, dcalc, liberty
from wiretrip import header as headermod

HEADER = os.path.join(CASES, "headers", "header_20_80.lib")
SAMPLE = os.path.join(ROOT, "liberty", "wiretrip_tt_025C_1v80.lib")
TIME_LINE = 'time_unit : "1ps";'


def header_text(old=None, new=None):
    with open(HEADER) as handle:
        text = handle.read()
    if old is not None:
        assert text.count(old) == 1, f"{HEADER} does not hold {old!r} once"
        text = text.replace(old, new)
    return text


# ---------------------------------------------------------------- scales
@pytest.mark.parametrize("time, cap, scales", [
    ("1ps", (1, "ff"), (1.0, 1.0)),
    ('"1ns"', (1.0, "pf"), (1000.0, 1000.0)),
    ("10ps", (0.1, "pf"), (10.0, 100.0)),
    ("1.0NS", ("1", "FF"), (1000.0, 1.0)),
    ("100fs", (1, "nf"), (0.1, 1e6)),
])
def test_scales_in_ps_and_ff(time, cap, scales):
    assert headermod.unit_scales(time, cap, "case") == pytest.approx(scales, rel=1e-12)


@pytest.mark.parametrize("time, cap, why", [
    (None, (1, "ff"), "lacks its time_unit"),
    ("1ps", None, "lacks its capacitive_load_unit"),
    ("1nv", (1, "ff"), "unreadable time_unit"),
    ("1", (1, "ff"), "unreadable time_unit"),
    ("ns", (1, "ff"), "unreadable time_unit"),
    ("1ps", (1, "pv"), "unreadable capacitive_load_unit"),
    ("1ps", ("one", "ff"), "unreadable capacitive_load_unit"),
    ("1ps", ("ff",), "unreadable capacitive_load_unit"),
    ("1ps", "ff", "unreadable capacitive_load_unit"),
    ("0ps", (1, "ff"), "not positive"),
    ("1ps", (0, "ff"), "not positive"),
    ("1ps", ("nan", "ff"), "not positive"),
])
def test_missing_or_garbled_unit_fails_naming_the_source(time, cap, why):
    with pytest.raises(headermod.HeaderError, match=r"^case\.lib: .*" + why):
        headermod.unit_scales(time, cap, "case.lib")


def test_header_keeps_seconds_and_farads():
    found = headermod.read_header_text(header_text(TIME_LINE, 'time_unit : "1ns";'), "case.lib")
    assert (found.time_to_ps, found.capacitance_to_ff) == (1000.0, 1.0)
    assert (found.time_scale, found.cap_scale) == (1e-9, 1e-15)
    assert found.units["time_unit"] == "1ns" and found.units["capacitive_load_unit"] == (1.0, "ff")


@pytest.mark.parametrize("old, new, why", [
    (TIME_LINE, 'time_unit : "1nv";', "unreadable time_unit"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (one,ff);", "unreadable capacitive_load_unit"),
    ("  capacitive_load_unit (1,ff);\n", "", "lacks its capacitive_load_unit"),
])
def test_shipped_header_with_a_garbled_unit_fails(old, new, why):
    with pytest.raises(headermod.HeaderError, match=r"^case\.lib: .*" + why):
        headermod.read_header_text(header_text(old, new), "case.lib")


# ---------------------------------------------------------------- every caller
def test_every_reader_takes_its_scales_from_the_one_reader(monkeypatch):
    """unit_scales replaced by one that records its sources and gives 7 ps and 3 fF per unit."""
    real = liberty.read_model(SAMPLE)
    sources = []

    def fake(time_unit, capacitive_load_unit, source):
        sources.append(str(source))
        return 7.0, 3.0
    monkeypatch.setattr(headermod, "unit_scales", fake)

    assert headermod.read_header_text(header_text(), "case.lib").time_scale == pytest.approx(7e-12)
    assert sources[-1] == "case.lib"

    assert dcalc.library_units([SAMPLE]) == {"wiretrip_tt_025C_1v80": dcalc.Units(7.0, 3.0)}
    assert sources[-1] == SAMPLE

    tables, pins, _ = liberty.read_model(SAMPLE)
    assert sources[-1] == SAMPLE
    key = next(iter(real[0]))
    assert tables[key].values == pytest.approx(real[0][key].values * 7.0 / 1000.0, rel=1e-12)
    assert tables[key].index_2 == pytest.approx(real[0][key].index_2 * 3.0 / 1000.0, rel=1e-12)

    result = {"cell": "INVx1_ASAP7_75t_R", "header": {"units": {"time_unit": "1ps", "capacitive_load_unit": [1, "ff"]}}}
    assert checks.unit_scales(result) == (7.0, 3.0)
    assert sources[-1] == "INVx1_ASAP7_75t_R"


def test_callers_keep_the_source_in_their_error(tmp_path):
    path = tmp_path / "bad.lib"
    with open(SAMPLE) as handle:
        path.write_text(handle.read().replace('time_unit : "1ns";', 'time_unit : "1nv";', 1))
    with pytest.raises(dcalc.DcalcError, match=re.escape(str(path)) + ": unreadable time_unit"):
        dcalc.library_units([str(path)])
    with pytest.raises(liberty.LibertyError, match=re.escape(str(path)) + ": unreadable time_unit"):
        liberty.read_model(str(path))
    result = {"cell": "INVx1_ASAP7_75t_R", "header": {"units": {"time_unit": "1nv", "capacitive_load_unit": [1, "ff"]}}}
    with pytest.raises(checks.CheckError, match="INVx1_ASAP7_75t_R: no readable time unit .*unreadable time_unit"):
        checks.unit_scales(result)
