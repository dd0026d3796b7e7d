# ----------------------------------------------------------------------------
# test_thresholds_sta.py  OpenSTA's trip points against the resolver's column
# ----------------------------------------------------------------------------
#
# Each case times two INVx1 stages in OpenSTA 3.1.0 (sta/two_stage.tcl): u1
# from a library with changed trip points, u2 from sta_base (10/90), which is
# read first and so also holds the port. report_dcalc's input_net_transition
# at u1 and at u2 is compared with the ratio that the OpenSTA column of
# `wiretrip thresholds` predicts, within 0.5 %, and with the ratio that the
# documented precedence predicts.

import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from wiretrip import dcalc, thresholds

STA_CASES = os.path.join(CASES, "thresholds", "sta")
PORT_SLEW = 40.0                    # ps
PORT_LOAD = 2.0                     # fF
TOLERANCE = 0.005


def case_files(case):
    return [os.path.join(STA_CASES, "base.lib"), os.path.join(STA_CASES, f"{case}.lib")]


def time_case(case, out):
    if shutil.which("sta") is None:
        raise AssertionError("OpenSTA (sta) not found")
    env = dict(os.environ, WT_LIBS=" ".join(case_files(case)), WT_OUT=str(out),
               WT_NETLIST=os.path.join(STA_CASES, f"{case}.v"),
               WT_INPUT_SLEW=f"{PORT_SLEW:g}", WT_OUTPUT_LOAD=f"{PORT_LOAD:g}")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "sta", "two_stage.tcl")],
                          env=env, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "wiretrip: script ended" not in log:
        raise AssertionError(f"OpenSTA failed on {case}: {log[-1500:]}")
    units = dcalc.library_units(case_files(case))
    return log, {stage: dcalc.read(os.path.join(out, f"{stage}.dcalc"), units) for stage in ("u1", "u2")}


def span(pair):
    return pair[1] - pair[0]


def predictions(case):
    """Ratios per input edge, at u1 from the port and at u2 from u1: OpenSTA column and resolver."""
    libraries = thresholds.read_libraries(case_files(case))
    base = libraries[0]
    cell = next(iter(libraries[1].cells))
    rows = {(row["cell"], row["in_edge"]): row for row in thresholds.arc_rows(libraries)}
    resolved = {name: thresholds.resolve_cell(libraries, name) for name in (cell, "INV_BASE")}
    port = {key: thresholds.Trip(value, "library") for key, value in base.values.items()}
    out = {}
    for edge in thresholds.EDGES:
        u1, u2 = rows[(cell, edge)], rows[("INV_BASE", edge)]
        # u1's output edge for u2's input edge is that edge itself (u1 inverts)
        driver = rows[(cell, "rise" if edge == "fall" else "fall")]
        out[edge] = {
            "sta_u1": span(u1["sta_slew_in"]) / span((base.values[thresholds.slew_keys(edge)[0]],
                                                       base.values[thresholds.slew_keys(edge)[1]])),
            "sta_u2": span(u2["sta_slew_in"]) / span(driver["sta_slew_out"]),
            "doc_u1": thresholds.resolved_slew_ratio(port, resolved[cell]["A"], edge),
            "doc_u2": thresholds.resolved_slew_ratio(resolved[cell]["Y"], resolved["INV_BASE"]["A"], edge),
        }
    return out


def measured(stages):
    out = {}
    for edge in thresholds.EDGES:
        u1 = dcalc.find(stages["u1"], edge)
        driver = dcalc.find(stages["u1"], "rise" if edge == "fall" else "fall")
        u2 = dcalc.find(stages["u2"], edge)
        out[edge] = {"u1": u1.delay_slew / PORT_SLEW, "u2": u2.delay_slew / driver.slew,
                     "u1_slew": u1.delay_slew, "u2_slew": u2.delay_slew, "driver_slew": driver.slew}
    return out


# case: (OpenSTA ratio at u1, at u2, documented ratio at u1, at u2), for every input edge
EXPECTED = {
    # 1: slews converted between libraries by the ratio of library-level spans
    "span_2080": (0.75, 4 / 3, 0.75, 4 / 3),
    # 2: pin-level slew thresholds ignored without a warning
    "pin_3070": (1.0, 1.0, 0.5, 2.0),
    # 3: a library without slew thresholds gets 20/80, not the first linked library's 10/90
    "no_slew": (0.75, 4 / 3, 1.0, 1.0),
    # 4: a 0/100 pair used as it stands, with Warning 1147, not replaced by 5/95
    "full_0_100": (1.25, 0.8, 90 / 80, 80 / 90),
    # 5: pin-level delay thresholds ignored as well; slews do not move
    "pin_delay_30": (1.0, 1.0, 1.0, 1.0),
    "lib_delay_30": (1.0, 1.0, 1.0, 1.0),
}


def path_delays(out):
    """Incremental delay of every pin on the rising-input path of report_checks."""
    delays = {}
    with open(os.path.join(out, "path.txt")) as handle:
        for line in handle:
            match = re.match(r"\s*([-\d.]+)\s+([-\d.]+)\s+([-\d.]+) [\^v] (\S+) \(", line)
            if match:
                delays[match.group(4)] = float(match.group(2))
    if not {"u1/A", "u1/Y", "u2/A", "u2/Y"} <= set(delays):
        raise AssertionError(f"report_checks path lacks a stage pin: {sorted(delays)}")
    return delays


def test_opensta_ignores_pin_level_delay_thresholds(tmp_path):
    """OpenSTA moves a delay between libraries whose delay thresholds differ; pin-level ones it ignores."""
    time_case("pin_delay_30", tmp_path)
    delays = path_delays(tmp_path)
    assert delays["u1/A"] == 0.0 and delays["u2/A"] == 0.0, \
        f"OpenSTA shifted a delay for pin-level delay thresholds: {delays}"
    rows = thresholds.arc_rows(thresholds.read_libraries(case_files("pin_delay_30")), ["INV_PINDELAY"])
    for row in rows:
        assert row["delay_in"] == (30.0,) and row["delay_in_source"] == "pin"
        assert row["sta_delay_in"] == (50.0,) and row["differs"]


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_opensta_converts_as_its_column_predicts(case, tmp_path):
    log, stages = time_case(case, tmp_path)
    predicted = predictions(case)
    got = measured(stages)
    sta_u1, sta_u2, doc_u1, doc_u2 = EXPECTED[case]
    for edge in thresholds.EDGES:
        for stage in ("u1", "u2"):
            assert got[edge][stage] == pytest.approx(predicted[edge][f"sta_{stage}"], rel=TOLERANCE), \
                f"OpenSTA's converted slew differs from the ratio its column predicts: {case} {edge} {stage} {got[edge]}"
        assert predicted[edge]["sta_u1"] == pytest.approx(sta_u1)
        assert predicted[edge]["sta_u2"] == pytest.approx(sta_u2)
        assert predicted[edge]["doc_u1"] == pytest.approx(doc_u1)
        assert predicted[edge]["doc_u2"] == pytest.approx(doc_u2)
        if predicted[edge]["doc_u2"] != pytest.approx(predicted[edge]["sta_u2"]):
            assert abs(got[edge]["u2"] / predicted[edge]["doc_u2"] - 1) > 10 * TOLERANCE


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_opensta_warnings_are_as_recorded(case, tmp_path):
    log, _ = time_case(case, tmp_path)
    warnings = sorted(set(re.findall(r"^(?:Warning|Error) \d+: .*$", log, re.MULTILINE)))
    if case == "full_0_100":
        assert [line.split(":")[0] for line in warnings] == ["Warning 1147", "Warning 1147"]
        assert all("slew_lower_threshold_pct_" in line and "not found" in line for line in warnings)
    else:
        assert warnings == []


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_report_dcalc_names_the_libraries(case, tmp_path):
    _, stages = time_case(case, tmp_path)
    name = thresholds.read_library(case_files(case)[1]).name
    assert {arc.library for arc in stages["u1"]} == {name}
    assert {arc.library for arc in stages["u2"]} == {"sta_base"}


def test_committed_cases_equal_their_generator():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", os.path.join(STA_CASES, "make_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, text in module.files().items():
        with open(os.path.join(STA_CASES, name)) as handle:
            assert handle.read() == text, f"{name} differs from make_cases.py; rerun it"


def test_opensta_shifts_a_delay_between_library_level_delay_thresholds(tmp_path):
    """The control for the case above: 30 % at library level moves the delay by slew x 20 / 80."""
    time_case("lib_delay_30", tmp_path)
    delays = path_delays(tmp_path)
    slews = {}
    with open(os.path.join(tmp_path, "path.txt")) as handle:
        for line in handle:
            match = re.match(r"\s*([-\d.]+)\s+[-\d.]+\s+[-\d.]+ [\^v] (\S+) \(", line)
            if match:
                slews[match.group(2)] = float(match.group(1))
    # port at 50 % of sta_base into u1/A at 30 %, rising: 40 ps x (30 - 50) / 80
    assert delays["u1/A"] == pytest.approx(PORT_SLEW * (30 - 50) / 80, abs=1e-5)
    # u1/Y at 30 % falling into u2/A at 50 %: minus slew x (50 - 30) / 80
    assert delays["u2/A"] == pytest.approx(-slews["u1/Y"] * (50 - 30) / 80, abs=1e-5)
