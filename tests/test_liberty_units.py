# ----------------------------------------------------------------------------
# test_liberty_units.py  written libraries read back in ps and fF
# ----------------------------------------------------------------------------

import os
import re
import subprocess

import numpy as np
import pytest

from conftest import BUILD, CASES, ROOT
from wiretrip import chains, correlate, header, kit, liberty

SAMPLE = os.path.join(ROOT, "liberty", "wiretrip_tt_025C_1v80.lib")
LIBRARY = "wiretrip_tt_025C_1v80"
INV = "sky130_fd_sc_hd__inv_1"
CHAIN = os.path.join(CASES, "units", "chain.toml")
TIME_LINE = 'time_unit : "1ns";'
CAP_LINE = "capacitive_load_unit (1,pf);"

# inv_1 at the fourth slew and the eleventh load of the sample's grid (87.8 ps, 9.52 fF)
SLEW_INDEX, LOAD_INDEX = 3, 10
TOLERANCE = 0.02
PIN_CAP_FF = (1.0, 5.0)             # a plausible input pin of a 130 nm inverter


def sample_text():
    with open(SAMPLE) as handle:
        return handle.read()


def copy_with(tmp_path, name, old, new):
    """A copy of the sample with one header line changed (new None takes it out)."""
    text = sample_text()
    assert text.count(old) == 1, f"{SAMPLE} does not hold {old!r} once"
    path = tmp_path / name
    path.write_text(text.replace(old + "\n", "") if new is None else text.replace(old, new))
    return str(path)


@pytest.fixture(scope="module")
def model():
    return liberty.read_model(SAMPLE)


# ---------------------------------------------------------------- one entry against ngspice
def plain_inv_rise(tmp_path, slew_s, load_f, thresholds, vdd):
    """Delay and slew in seconds of inv_1's rising output from a plain ngspice deck, A falling."""
    netlist = os.path.abspath(os.path.join(BUILD, "extracted", f"{INV}.spice"))
    if not os.path.isfile(netlist):
        raise AssertionError(f"extracted netlist missing: {netlist} (run make extract KIT=sky130hd)")
    with open(netlist) as handle:
        ports = re.search(rf"^\.subckt {INV} (.*)$", handle.read(), re.MULTILINE | re.IGNORECASE)
    assert ports, f"{netlist} holds no subcircuit {INV}"
    models = os.path.join(kit.Kit("sky130hd").root, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(models):
        raise AssertionError(f"sky130 models missing: {models}")
    nodes = {"A": "a", "Y": "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

    # the ramp's full swing is the slew over the span of the slew thresholds
    lower, upper = thresholds["slew_lower_threshold_pct_rise"], thresholds["slew_upper_threshold_pct_rise"]
    full = slew_s / ((upper - lower) / 100)
    input_trip = thresholds["input_threshold_pct_fall"] / 100 * vdd
    output_trip = thresholds["output_threshold_pct_rise"] / 100 * vdd
    deck = "\n".join([
        "* inv_1 cell_rise and rise_transition in seconds and farads",
        f'.lib "{models}" tt',
        f'.include "{netlist}"',
        ".temp 25",
        "",
        f"vpwr vpwr 0 {vdd:g}",
        "vgnd vgnd 0 0",
        f"va a 0 pwl(0 {vdd:g} 1n {vdd:g} {1e-9 + full:.9e} 0)",
        "xinv " + " ".join(nodes[port] for port in ports.group(1).split()) + f" {INV}",
        f"cload y 0 {load_f:.9e}",
        "",
        ".control",
        "set num_threads=1",
        "tran 1p 4n",
        f"meas tran delay trig v(a) val={input_trip:g} fall=1 targ v(y) val={output_trip:g} rise=1",
        f"meas tran tlow when v(y)={lower / 100 * vdd:g} rise=1",
        f"meas tran thigh when v(y)={upper / 100 * vdd:g} rise=1",
        "meas tran high find v(y) at=4n",
        ".endc",
        ".end",
        ""])
    path = tmp_path / "inv_1_rise.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=str(tmp_path), capture_output=True, text=True,
                         timeout=300)
    found = dict(re.findall(r"^(delay|tlow|thigh|high)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    if run.returncode != 0 or set(found) != {"delay", "tlow", "thigh", "high"}:
        raise AssertionError(f"plain deck did not measure: {run.stdout[-1500:]} {run.stderr[-1500:]}")
    assert abs(float(found["high"]) - vdd) < 0.01 * vdd, f"Y ends at {found['high']} V"
    return float(found["delay"]), float(found["thigh"]) - float(found["tlow"])


def test_sky130_entry_equals_a_plain_ngspice_run_in_seconds_and_farads(tmp_path, model):
    tables = model[0]
    shipped = header.read_header_text(sample_text(), SAMPLE)
    assert shipped.slew_pcts("rise") == (20.0, 80.0) and shipped.delay_pct("output", "rise") == 50.0
    assert shipped.slew_derate == 1.0
    delay_table = tables[(INV, "Y", "A", None, "cell_rise")]
    slew_table = tables[(INV, "Y", "A", None, "rise_transition")]
    slew_ps, load_ff = float(delay_table.index_1[SLEW_INDEX]), float(delay_table.index_2[LOAD_INDEX])
    delay_ps = delay_table.lookup(slew_ps, load_ff)
    out_slew_ps = slew_table.lookup(slew_ps, load_ff)

    delay_s, out_slew_s = plain_inv_rise(tmp_path, slew_ps * 1e-12, load_ff * 1e-15, shipped.thresholds,
                                         shipped.nom_voltage)
    print(f"inv_1 A fall to Y rise at {slew_ps:g} ps and {load_ff:g} fF: cell_rise {delay_ps:.3f} ps, "
          f"ngspice {delay_s * 1e12:.3f} ps; rise_transition {out_slew_ps:.3f} ps, ngspice {out_slew_s * 1e12:.3f} ps")
    assert 1.0 < slew_ps < 1500.0 and 0.5 < load_ff < 200.0, "the sample's grid is not read in ps and fF"
    assert delay_ps * 1e-12 == pytest.approx(delay_s, rel=TOLERANCE)
    assert out_slew_ps * 1e-12 == pytest.approx(out_slew_s, rel=TOLERANCE)


def test_sky130_pin_capacitance_in_ff(model):
    pins = model[1][INV]["A"]
    block = re.search(r"cell \(" + INV + r"\) \{.*?pin \(A\) \{(.*?)\}", sample_text(), re.DOTALL).group(1)
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        written = float(re.search(rf"^\s*{key} : (\S+);", block, re.MULTILINE).group(1))
        assert PIN_CAP_FF[0] < pins[key] < PIN_CAP_FF[1], f"inv_1 A {key} {pins[key]} is not in fF"
        assert pins[key] == pytest.approx(1000 * written, rel=1e-12)


# ---------------------------------------------------------------- a factor of 1000
def test_a_ps_header_gives_times_1000_times_smaller(tmp_path, model):
    tables, pins, _ = model
    other_tables, other_pins, _ = liberty.read_model(copy_with(tmp_path, "ps.lib", TIME_LINE, 'time_unit : "1ps";'))
    assert set(other_tables) == set(tables)
    for key, table in tables.items():
        other = other_tables[key]
        assert np.allclose(other.index_1 * 1000, table.index_1, rtol=1e-12, atol=0)
        assert np.allclose(other.values * 1000, table.values, rtol=1e-12, atol=0)
        assert np.array_equal(other.index_2, table.index_2)
    limited = [(cell, name) for cell, cell_pins in pins.items() for name, entry in cell_pins.items()
               if "max_transition" in entry]
    assert limited, "the sample carries no max_transition"
    for cell, name in limited:
        assert other_pins[cell][name]["max_transition"] * 1000 == pytest.approx(pins[cell][name]["max_transition"],
                                                                                rel=1e-12)
    assert ({cell: {name: {key: value for key, value in entry.items() if key != "max_transition"}
                    for name, entry in cell_pins.items()} for cell, cell_pins in other_pins.items()}
            == {cell: {name: {key: value for key, value in entry.items() if key != "max_transition"}
                       for name, entry in cell_pins.items()} for cell, cell_pins in pins.items()})


def test_a_ff_header_gives_capacitances_1000_times_smaller(tmp_path, model):
    tables, pins, _ = model
    other_tables, other_pins, _ = liberty.read_model(copy_with(tmp_path, "ff.lib", CAP_LINE,
                                                               "capacitive_load_unit (1,ff);"))
    for key, table in tables.items():
        other = other_tables[key]
        assert np.allclose(other.index_2 * 1000, table.index_2, rtol=1e-12, atol=0)
        assert np.array_equal(other.index_1, table.index_1) and np.array_equal(other.values, table.values)
    for cell, cell_pins in pins.items():
        for name, entry in cell_pins.items():
            for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
                if key in entry:
                    assert other_pins[cell][name][key] * 1000 == pytest.approx(entry[key], rel=1e-12)
            if "max_transition" in entry:
                assert other_pins[cell][name]["max_transition"] == entry["max_transition"]


@pytest.fixture(scope="module")
def timed(tmp_path_factory, model):
    """The case chain's sensitised run timed in OpenSTA on the sample, and the chain."""
    folder = tmp_path_factory.mktemp("units_chain")
    chain, = chains.load(CHAIN)
    paths = chains.write(chain, str(folder), model[1])
    rows = correlate.time_run(chain, "sensitised", [SAMPLE], paths["v"], paths["spef"], str(folder / "sensitised"),
                              model)
    return chain, rows


def test_opensta_rows_read_in_ps_and_ff_agree_with_the_sample(timed, model):
    chain, rows = timed
    assert len(rows) == 2 * len(chain.stages)
    assert all(row["library"] == LIBRARY and row["in_range"] for row in rows)
    first = model[0][(chain.stages[0].cell, "Y", "A", None, "cell_rise")]
    assert all(row["slew_min"] == first.index_1[0] == pytest.approx(10.0) for row in rows if row["stage"] == 1)
    failures, worst = correlate.check_lookup(rows, {LIBRARY: model[0]})
    print(f"worst lookup against report_dcalc: {worst[1]} {worst[3]:+.4f} ps at {worst[0]['instance']}")
    assert not failures

    # the propagation hands on what report_dcalc indexed, pin capacitances included
    lookups = chains.propagate(chain, model)
    for row in rows:
        found = lookups[row["path_edge"]][row["stage"] - 1]
        assert found.slew == pytest.approx(row["indexed_slew"], rel=0.005, abs=0.1)
        assert found.load == pytest.approx(row["load"], rel=0.005)
    assert chains.range_mark(lookups, chains.MARK_MARGIN) == "in"


@pytest.mark.parametrize("name, old, new", [("ps.lib", TIME_LINE, 'time_unit : "1ps";'),
                                            ("ff.lib", CAP_LINE, "capacitive_load_unit (1,ff);")])
def test_lookup_against_a_table_read_1000_times_off_fails(tmp_path, timed, name, old, new):
    chain, rows = timed
    wrong = liberty.read_model(copy_with(tmp_path, name, old, new))
    failures, _ = correlate.check_lookup(rows, {LIBRARY: wrong[0]})
    assert len(failures) == 2 * len(rows)
    assert chains.range_mark(chains.propagate(chain, wrong), chains.MARK_MARGIN) == "overrun"


# ---------------------------------------------------------------- missing and garbled units
@pytest.mark.parametrize("name, old, new, what", [
    ("no_time.lib", TIME_LINE, None, "lacks its time_unit"),
    ("no_cap.lib", CAP_LINE, None, "capacitive_load_unit"),
    ("bad_time.lib", TIME_LINE, 'time_unit : "1nv";', "unreadable time_unit"),
    ("bare_time.lib", TIME_LINE, 'time_unit : "1";', "unreadable time_unit"),
    ("bad_cap.lib", CAP_LINE, "capacitive_load_unit (1,pv);", "unreadable"),
    ("one_cap.lib", CAP_LINE, "capacitive_load_unit (pf);", "unreadable"),
    ("zero_cap.lib", CAP_LINE, "capacitive_load_unit (0,pf);", "not positive"),
])
def test_missing_or_garbled_unit_fails_naming_the_file(tmp_path, name, old, new, what):
    path = copy_with(tmp_path, name, old, new)
    with pytest.raises(liberty.LibertyError, match=re.escape(path) + ".*" + what):
        liberty.read_model(path)
