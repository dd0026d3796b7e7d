# ----------------------------------------------------------------------------
# test_kit.py  kit names, netlist preparation and the shipped header
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from conftest import CASES
from wiretrip import header, kit, netlist


def test_unknown_kit_stops():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.Kit("nokit")


def test_every_name_confirmed():
    kit.Kit("asap7").confirm_names(kit.all_names(kit="asap7"), "tt")
    assert len(kit.all_names(kit="asap7")) == 24


def test_missing_cell_named():
    with pytest.raises(kit.KitError, match="NOCELLx1_ASAP7_75t_R"):
        kit.Kit("asap7").confirm_names(["INVx1_ASAP7_75t_R", "NOCELLx1_ASAP7_75t_R"], "tt")


def test_garbled_name_fails():
    with pytest.raises(kit.KitError):
        kit.split_name("INVx1_ASAP7_75t_X")


def test_corner_table():
    corner = kit.corner("ss_0p63v_m55c")
    assert (corner.process, corner.vdd, corner.temp, corner.kit_tables) == ("ss", 0.63, -55, False)
    with pytest.raises(kit.KitError):
        kit.corner("tt_0p70v_26c")


# netlist preparation
def test_prepare_renames_and_drops_width():
    text = ("* cell\n.subckt X VSS VDD A Y\n"
            "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027\n"
            "MM1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3\n"
            "cc_1 Y A 0.01f\nr1 A B 10.3 $w=1.39e-08\n.ends\n")
    prepared = netlist.prepare_text(text).splitlines()
    assert prepared[2] == "NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027"
    assert prepared[3] == "NMM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3"
    assert prepared[4:] == ["cc_1 Y A 0.01f", "r1 A B 10.3 $w=1.39e-08", ".ends"]


def test_cell_text_holds_its_parasitics():
    text = netlist.prepare_text(kit.read_text(kit.Kit("asap7").netlist("R")))
    body = netlist.cell_text(text, "INVx1_ASAP7_75t_R")
    assert ".subckt PM_INVx1_ASAP7_75t_R%A" in body and ".subckt PM_INVx1_ASAP7_75t_R%Y" in body
    assert "NAND2" not in body
    with pytest.raises(netlist.NetlistError):
        netlist.cell_text(text, "NOCELLx1_ASAP7_75t_R")


# shipped header and grid
def test_asap7_header_and_grid():
    source = kit.Kit("asap7").liberty("INVx1", "R", "tt")
    shipped_header, cell = header.read_cell(source, "INVx1_ASAP7_75t_R")
    assert shipped_header.slew_pcts("rise") == (10.0, 90.0)
    assert shipped_header.full_swing(320.0, "rise") == pytest.approx(400.0)
    assert shipped_header.time_scale == 1e-12 and shipped_header.cap_scale == 1e-15
    assert np.allclose(cell.slews, [5, 10, 20, 40, 80, 160, 320])
    assert np.allclose(cell.loads, [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08])
    assert cell.functions == {"Y": "!A"}


def _header(replace=None, drop=None):
    with open(os.path.join(CASES, "headers", "header_20_80.lib")) as handle:
        text = handle.read()
    if drop:
        text = "\n".join(line for line in text.splitlines() if drop not in line)
    if replace:
        text = text.replace(*replace)
    return header.read_header_text(text)


def test_header_missing_attribute_fails():
    with pytest.raises(header.HeaderError, match="slew_upper_threshold_pct_fall"):
        _header(drop="slew_upper_threshold_pct_fall")


def test_header_garbled_value_fails():
    with pytest.raises(header.HeaderError):
        _header(replace=("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : twenty"))


@pytest.mark.parametrize("value, ok", [("99.9", True), ("100", False), ("0.1", True), ("0", False)])
def test_header_threshold_limits(value, ok):
    text = ("slew_upper_threshold_pct_rise : 80", f"slew_upper_threshold_pct_rise : {value}")
    if value in ("0.1", "0"):
        text = ("slew_lower_threshold_pct_rise : 20", f"slew_lower_threshold_pct_rise : {value}")
    if ok:
        _header(replace=text)
    else:
        with pytest.raises(header.HeaderError):
            _header(replace=text)


def test_header_inverted_pair_fails():
    with pytest.raises(header.HeaderError):
        _header(replace=("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 85"))
