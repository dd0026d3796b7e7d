# ----------------------------------------------------------------------------
# test_thresholds.py  trip-point precedence, limits, link order and bad input
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import BUILD, CASES, ROOT
from wiretrip import characterize, kit, measure, thresholds

HERE = os.path.join(CASES, "thresholds")


def lib(name):
    return os.path.join(HERE, name)


def limits(tmp_path, lower, upper, delay=50):
    with open(lib("limits.lib.in")) as handle:
        text = handle.read()
    path = tmp_path / f"limits_{lower}_{upper}_{delay}.lib"
    path.write_text(text.replace("@LOWER@", str(lower)).replace("@UPPER@", str(upper))
                    .replace("@DELAY@", str(delay)))
    return thresholds.read_libraries([str(path)])


def pin(paths, cell, name):
    return thresholds.resolve_pin(thresholds.read_libraries([lib(path) for path in paths]), cell, name)


# ---------------------------------------------------------------- precedence
def test_pin_level_wins_over_library():
    trips = pin(["pin_level.lib"], "INVP", "A")
    assert trips["slew_lower_threshold_pct_rise"] == thresholds.Trip(30.0, "pin"), \
        "pin-level trip point must win over the library group"
    assert trips["slew_upper_threshold_pct_rise"] == thresholds.Trip(70.0, "pin")
    assert trips["input_threshold_pct_rise"] == thresholds.Trip(40.0, "pin")


def test_each_attribute_resolved_on_its_own():
    """Rise at pin level, fall at library level, on the same pin."""
    trips = pin(["pin_level.lib"], "INVP", "A")
    assert trips["slew_lower_threshold_pct_fall"] == thresholds.Trip(10.0, "library")
    assert trips["slew_upper_threshold_pct_fall"] == thresholds.Trip(90.0, "library")
    assert trips["input_threshold_pct_fall"] == thresholds.Trip(50.0, "library")


def test_library_level_where_the_pin_sets_nothing():
    trips = pin(["pin_level.lib"], "INVP", "Y")
    assert {trip.source for trip in trips.values()} == {"library"}
    assert trips["slew_lower_threshold_pct_rise"].value == 10.0


def test_first_library_on_the_link_path():
    trips = pin(["bare.lib", "link_a.lib", "link_b.lib"], "BUFN", "A")
    assert trips["slew_lower_threshold_pct_rise"] == thresholds.Trip(10.0, "link:linka")
    assert trips["slew_upper_threshold_pct_rise"] == thresholds.Trip(90.0, "link:linka")
    assert trips["input_threshold_pct_rise"] == thresholds.Trip(45.0, "link:linka")


def test_link_order_reversed_gives_the_other_library():
    trips = pin(["bare.lib", "link_b.lib", "link_a.lib"], "BUFN", "A")
    assert trips["slew_lower_threshold_pct_rise"] == thresholds.Trip(30.0, "link:linkb")
    assert trips["slew_upper_threshold_pct_rise"] == thresholds.Trip(70.0, "link:linkb")
    assert trips["input_threshold_pct_rise"] == thresholds.Trip(55.0, "link:linkb")
    # link_b sets no fall attribute, so the next library on the path gives it
    assert trips["slew_lower_threshold_pct_fall"] == thresholds.Trip(10.0, "link:linka")
    assert trips["output_threshold_pct_fall"] == thresholds.Trip(45.0, "link:linka")


def test_own_library_wins_over_an_earlier_library_on_the_path():
    trips = pin(["link_b.lib", "pin_level.lib"], "INVP", "Y")
    assert trips["slew_lower_threshold_pct_rise"] == thresholds.Trip(10.0, "library")


def test_default_where_no_library_defines_it():
    trips = pin(["bare.lib"], "BUFN", "Y")
    for edge in thresholds.EDGES:
        lower, upper = thresholds.slew_keys(edge)
        assert trips[lower] == thresholds.Trip(20.0, "default")
        assert trips[upper] == thresholds.Trip(80.0, "default")
        for kind in thresholds.DELAY_KINDS:
            assert trips[thresholds.delay_key(kind, edge)] == thresholds.Trip(50.0, "default")


def test_cell_bound_to_the_first_library_that_holds_it(tmp_path):
    copy = tmp_path / "pin_copy.lib"
    copy.write_text(open(lib("pin_level.lib")).read().replace("library (pinlib)", "library (pincopy)")
                    .replace("slew_lower_threshold_pct_rise : 30", "slew_lower_threshold_pct_rise : 35"))
    first = thresholds.read_libraries([str(copy), lib("pin_level.lib")])
    second = thresholds.read_libraries([lib("pin_level.lib"), str(copy)])
    assert thresholds.resolve_pin(first, "INVP", "A")["slew_lower_threshold_pct_rise"].value == 35.0
    assert thresholds.resolve_pin(second, "INVP", "A")["slew_lower_threshold_pct_rise"].value == 30.0


# ---------------------------------------------------------------- limits
@pytest.mark.parametrize("lower, upper", [(0.001, 99.999), (5, 95), (10, 90)])
def test_valid_pair_stands(tmp_path, lower, upper):
    trips = thresholds.resolve_pin(limits(tmp_path, lower, upper), "INVL", "Y")
    assert trips["slew_lower_threshold_pct_rise"] == thresholds.Trip(float(lower), "library")
    assert trips["slew_upper_threshold_pct_rise"] == thresholds.Trip(float(upper), "library")


@pytest.mark.parametrize("lower, upper", [(0, 100), (0, 99.999), (0.001, 100), (50, 50), (60, 40), (-1, 90)])
def test_invalid_pair_falls_back_to_5_95(tmp_path, lower, upper):
    trips = thresholds.resolve_pin(limits(tmp_path, lower, upper), "INVL", "Y")
    assert trips["slew_lower_threshold_pct_rise"] == thresholds.Trip(5.0, "fallback")
    assert trips["slew_upper_threshold_pct_rise"] == thresholds.Trip(95.0, "fallback")
    # the fall pair of the same pin is valid and stands
    assert trips["slew_lower_threshold_pct_fall"] == thresholds.Trip(10.0, "library")


@pytest.mark.parametrize("delay", [0, 100])
def test_delay_threshold_at_a_limit_falls_back_to_50(tmp_path, delay):
    trips = thresholds.resolve_pin(limits(tmp_path, 10, 90, delay), "INVL", "A")
    assert trips["input_threshold_pct_rise"] == thresholds.Trip(50.0, "fallback")
    assert trips["output_threshold_pct_rise"] == thresholds.Trip(50.0, "fallback")


@pytest.mark.parametrize("delay", [0.001, 99.999])
def test_delay_threshold_just_inside_stands(tmp_path, delay):
    trips = thresholds.resolve_pin(limits(tmp_path, 10, 90, delay), "INVL", "A")
    assert trips["input_threshold_pct_rise"] == thresholds.Trip(delay, "library")


# ---------------------------------------------------------------- bad input
def test_missing_library_fails_naming_the_file():
    with pytest.raises(thresholds.ThresholdError, match="nokit.lib: library file not found"):
        thresholds.read_libraries([lib("nokit.lib")])


def test_unreadable_value_fails_naming_file_and_attribute():
    with pytest.raises(thresholds.ThresholdError,
                       match=r"abc_value.lib: library slew_lower_threshold_pct_rise is not a number: 'abc'"):
        thresholds.read_libraries([lib("abc_value.lib")])


def test_unparsable_liberty_fails_naming_the_file():
    with pytest.raises(thresholds.ThresholdError, match=r"unparsable.lib: Liberty does not parse"):
        thresholds.read_libraries([lib("unparsable.lib")])


def test_unknown_cell_and_pin_fail():
    libraries = thresholds.read_libraries([lib("pin_level.lib")])
    with pytest.raises(thresholds.ThresholdError, match="cell NOCELL is in none of"):
        thresholds.resolve_pin(libraries, "NOCELL", "A")
    with pytest.raises(thresholds.ThresholdError, match="cell INVP has no pin B"):
        thresholds.resolve_pin(libraries, "INVP", "B")


def test_no_library_fails():
    with pytest.raises(thresholds.ThresholdError, match="no library given"):
        thresholds.read_libraries([])


# ---------------------------------------------------------------- measurement at a resolved pair
def test_ramp_slew_at_the_5_95_fallback_is_0p9_of_the_full_swing(tmp_path):
    """Hand calculation: a straight ramp crosses 5 % and 95 % 0.9 of its full swing apart."""
    vdd, start, full = 0.7, 100.0, 500.0
    time_axis = np.linspace(0.0, 1000.0, 100001)
    ramp = vdd * np.clip((time_axis - start) / full, 0.0, 1.0)
    fallback = thresholds.resolve_pin(limits(tmp_path, 0, 100), "INVL", "Y")
    default = pin(["bare.lib"], "BUFN", "Y")
    measured = {}
    for name, trips in (("fallback", fallback), ("default", default)):
        lower, upper = (trips[key].value for key in thresholds.slew_keys("rise"))
        measured[name] = measure.slew(time_axis, ramp, vdd, "rise", lower, upper, 1.0)
    assert measured["fallback"] == pytest.approx(0.9 * full, abs=0.01)
    assert measured["default"] == pytest.approx(0.6 * full, abs=0.01)


# ---------------------------------------------------------------- OpenSTA column
def test_opensta_column_ignores_pin_level_values():
    libraries = thresholds.read_libraries([lib("pin_level.lib")])
    applied = thresholds.opensta_pin(libraries, "INVP", "A")
    assert applied["slew_lower_threshold_pct_rise"] == 10.0
    assert applied["input_threshold_pct_rise"] == 50.0


def test_opensta_column_gives_a_bare_library_20_80_not_the_link_path():
    libraries = thresholds.read_libraries([lib("bare.lib"), lib("link_a.lib")])
    applied = thresholds.opensta_pin(libraries, "BUFN", "A")
    assert applied["slew_lower_threshold_pct_rise"] == 20.0
    assert applied["slew_upper_threshold_pct_rise"] == 80.0


def test_opensta_column_keeps_0_100(tmp_path):
    applied = thresholds.opensta_pin(limits(tmp_path, 0, 100), "INVL", "Y")
    assert (applied["slew_lower_threshold_pct_rise"], applied["slew_upper_threshold_pct_rise"]) == (0.0, 100.0)


def test_opensta_slew_ratio_in_both_orders():
    narrow, wide = thresholds.read_libraries([lib("link_b.lib"), lib("link_a.lib")])
    assert thresholds.opensta_slew_ratio(wide, narrow, "rise") == pytest.approx(0.5)
    assert thresholds.opensta_slew_ratio(narrow, wide, "rise") == pytest.approx(2.0)
    assert thresholds.opensta_slew_ratio(wide, wide, "rise") == 1.0
    # link_b has no fall pair, so OpenSTA gives it 20/80
    assert thresholds.opensta_slew_ratio(wide, narrow, "fall") == pytest.approx(0.75)


def test_rows_mark_the_arcs_that_differ():
    rows = thresholds.arc_rows(thresholds.read_libraries([lib("pin_level.lib")]))
    marks = {(row["in_edge"], row["out_edge"]): row["differs"] for row in rows}
    assert marks == {("rise", "fall"): True, ("fall", "rise"): False}
    rising = next(row for row in rows if row["in_edge"] == "rise")
    assert rising["slew_in"] == (30.0, 70.0) and rising["slew_in_source"] == "pin"
    assert rising["sta_slew_in"] == (10.0, 90.0)
    assert rising["delay_in"] == (40.0,) and rising["delay_out_source"] == "library"


def test_rows_mixed_sources_are_printed_per_value(tmp_path):
    text = open(lib("pin_level.lib")).read().replace("      slew_upper_threshold_pct_rise : 70;\n", "")
    path = tmp_path / "mixed.lib"
    path.write_text(text)
    rows = thresholds.arc_rows(thresholds.read_libraries([str(path)]))
    rising = next(row for row in rows if row["in_edge"] == "rise")
    assert rising["slew_in"] == (30.0, 90.0) and rising["slew_in_source"] == "pin/library"


# ---------------------------------------------------------------- command line
def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "wiretrip", "thresholds", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_one_row_per_arc():
    done = run_cli("--lib", lib("bare.lib"), "--lib", lib("link_b.lib"), "--lib", lib("link_a.lib"),
                   "--lib", lib("pin_level.lib"))
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith(("BUFN", "INVP"))]
    assert len(rows) == 4
    assert "link:linkb" in next(line for line in rows if line.startswith("BUFN") and "rise>rise" in line)
    assert done.stdout.strip().endswith("3 where OpenSTA 3.1.0 applies other trip points than the documented "
                                        "precedence (marked *)")


@pytest.mark.parametrize("name, message", [("nokit.lib", "library file not found"),
                                           ("abc_value.lib", "slew_lower_threshold_pct_rise is not a number"),
                                           ("unparsable.lib", "Liberty does not parse")])
def test_command_fails_on_bad_input(name, message):
    done = run_cli("--lib", lib(name))
    assert done.returncode == 1
    assert name in done.stderr and message in done.stderr


def test_command_fails_on_an_unknown_cell():
    done = run_cli("--lib", lib("pin_level.lib"), "--cell", "NOCELL")
    assert done.returncode == 1 and "NOCELL" in done.stderr


# ---------------------------------------------------------------- characteriser
def test_characteriser_takes_its_trip_points_from_the_resolver():
    """The kit's libraries set trip points at library level only: 10/90 and 50, source library."""
    the_kit = kit.Kit("asap7")
    name = "XOR2xp5_ASAP7_75t_R"
    trips = characterize.cell_trips(the_kit.liberty("XOR2xp5", "R", "TT"), name)
    assert sorted(trips) == ["A", "B", "Y"]
    for values in trips.values():
        assert {trip.source for trip in values.values()} == {"library"}
        assert values["slew_lower_threshold_pct_rise"].value == 10.0
        assert values["slew_upper_threshold_pct_fall"].value == 90.0


def test_characteriser_ramp_follows_the_driven_pin(tmp_path):
    if not os.path.isfile(os.path.join(BUILD, "netlist", "R.sp")):
        raise AssertionError("prepared netlist missing (run make lib first)")

    class StubSession:
        version = "45"

        def source(self, path):
            self.sourced = path

    run = characterize.Characterizer("XOR2xp5_ASAP7_75t_R", "tt_0p70v_25c", kit.Kit("asap7"), BUILD,
                                     run_dir=str(tmp_path), session=StubSession())
    assert run.full_swing("A", 320.0, "rise") == pytest.approx(400e-12)
    run.trips["A"] = {**run.trips["A"],
                      "slew_lower_threshold_pct_rise": thresholds.Trip(20.0, "pin"),
                      "slew_upper_threshold_pct_rise": thresholds.Trip(80.0, "pin")}
    assert run.full_swing("A", 320.0, "rise") == pytest.approx(533.333e-12, rel=1e-5)
    assert run.full_swing("B", 320.0, "rise") == pytest.approx(400e-12)
    assert run.full_swing("A", 320.0, "fall") == pytest.approx(400e-12)
