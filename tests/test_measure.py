# ----------------------------------------------------------------------------
# test_measure.py  delay, slew and charge on analytic waveforms
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from conftest import CASES
from wiretrip import header, measure

VDD = 1.8


def ramp(time, start, full, rising=True):
    share = np.clip((time - start) / full, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


@pytest.fixture
def header_20_80():
    with open(os.path.join(CASES, "headers", "header_20_80.lib")) as handle:
        return header.read_header_text(handle.read(), "header_20_80.lib")


@pytest.fixture
def time_axis():
    return np.linspace(0.0, 1000.0, 10001)


# slew under the header's thresholds
def test_slew_20_80_header_is_0p6_of_full_swing(header_20_80, time_axis):
    lower, upper = header_20_80.slew_pcts("rise")
    out = ramp(time_axis, 100.0, 500.0)
    value = measure.slew(time_axis, out, VDD, "rise", lower, upper, header_20_80.slew_derate)
    assert value == pytest.approx(300.0, abs=0.01), "slew under the 20/80 header must be 0.6 of the full swing"


def test_slew_falling_edge(header_20_80, time_axis):
    lower, upper = header_20_80.slew_pcts("fall")
    out = ramp(time_axis, 100.0, 250.0, rising=False)
    assert measure.slew(time_axis, out, VDD, "fall", lower, upper, 1.0) == pytest.approx(150.0, abs=0.01)


def test_slew_derate_divides(time_axis):
    out = ramp(time_axis, 100.0, 500.0)
    assert measure.slew(time_axis, out, VDD, "rise", 20, 80, 0.6) == pytest.approx(500.0, abs=0.02)


def test_ramp_for_320ps_under_20_80_header(header_20_80):
    assert header_20_80.full_swing(320.0, "rise") == pytest.approx(533.333, abs=0.01)
    assert header_20_80.full_swing(320.0, "fall") == pytest.approx(533.333, abs=0.01)


# delay
def test_delay_between_ramps(time_axis):
    vin = ramp(time_axis, 100.0, 40.0)
    vout = ramp(time_axis, 130.0, 80.0, rising=False)
    # input 50 % at 120, output 50 % at 170
    assert measure.delay(time_axis, vin, vout, VDD, "rise", "fall", 50, 50) == pytest.approx(50.0, abs=0.01)


def test_delay_uses_given_thresholds(time_axis):
    vin = ramp(time_axis, 100.0, 100.0)
    vout = ramp(time_axis, 100.0, 100.0)
    assert measure.delay(time_axis, vin, vout, VDD, "rise", "rise", 30, 70) == pytest.approx(40.0, abs=0.01)


def test_delay_negative_when_output_leads(time_axis):
    vin = ramp(time_axis, 100.0, 400.0)
    vout = ramp(time_axis, 200.0, 50.0, rising=False)
    assert measure.delay(time_axis, vin, vout, VDD, "rise", "fall", 50, 50) == pytest.approx(-75.0, abs=0.01)


def test_first_crossing_after_glitch(time_axis):
    vout = ramp(time_axis, 300.0, 100.0)
    vout = vout + np.where((time_axis > 100) & (time_axis < 120), 0.8 * VDD, 0.0)
    assert measure.cross(time_axis, vout, 0.5 * VDD, "rise", after=150.0) == pytest.approx(350.0, abs=0.01)


# limits and garbled input
@pytest.mark.parametrize("lower, upper", [(0, 100), (80, 20), (50, 50), (0.0, 50), (50, 100.0)])
def test_invalid_pairs_fail(time_axis, lower, upper):
    out = ramp(time_axis, 100.0, 500.0)
    with pytest.raises(measure.MeasureError):
        measure.slew(time_axis, out, VDD, "rise", lower, upper, 1.0)


def test_pair_just_inside_limits(time_axis):
    out = ramp(time_axis, 100.0, 500.0)
    assert measure.slew(time_axis, out, VDD, "rise", 0.01, 99.99, 1.0) == pytest.approx(499.9, abs=0.02)


def test_nan_waveform_fails(time_axis):
    out = ramp(time_axis, 100.0, 500.0)
    out[500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.slew(time_axis, out, VDD, "rise", 10, 90, 1.0)


def test_no_crossing_fails(time_axis):
    with pytest.raises(measure.MeasureError):
        measure.delay(time_axis, ramp(time_axis, 100, 50), np.zeros_like(time_axis), VDD,
                      "rise", "rise", 50, 50)


def test_shape_mismatch_fails(time_axis):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time_axis, np.zeros(10), 0.5, "rise")


def test_bad_edge_name_fails(time_axis):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time_axis, ramp(time_axis, 100, 50), 0.9, "up")


# charge
def test_charge_of_constant_current():
    time = np.linspace(0.0, 1e-9, 101)
    current = np.full_like(time, 2e-6)
    assert measure.charge(time, current, 0.1e-9, 0.6e-9) == pytest.approx(1e-15, rel=1e-9)


def test_charge_window_outside_fails():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, np.zeros_like(time), 0.5e-9, 2e-9)


def test_settled_band():
    assert measure.settled(0.7 * 0.991, 0.7, True)
    assert not measure.settled(0.7 * 0.989, 0.7, True)
    assert measure.settled(0.7 * 0.009, 0.7, False)
    assert not measure.settled(0.7 * 0.011, 0.7, False)
