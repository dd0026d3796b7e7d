# ----------------------------------------------------------------------------
# test_units.py  OpenSTA on a ns and pF library, read in ps and fF
# ----------------------------------------------------------------------------
#
# The case (tests/cases/units) times sky130_fd_sc_hd__inv_1 into
# sky130_fd_sc_hd__nand2_1 with sta/two_stage.tcl on the kit's shipped tt
# library, read where the kit keeps it. The case gives its slew in ps and its
# load in fF; the library's units are 1ns and 1pF.

import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT
from wiretrip import dcalc
from wiretrip import header as headermod
from wiretrip import kit as kitmod
from wiretrip import nldm

CASE = os.path.join(CASES, "units")
SCRIPT = os.path.join(ROOT, "sta", "two_stage.tcl")
UNITS_LINE = "set_cmd_units -time ps -capacitance fF"
STAGES = {"u1": "sky130_fd_sc_hd__inv_1", "u2": "sky130_fd_sc_hd__nand2_1"}
PRINTED = 0.001                     # ps or fF: half the last of six decimals in ns or pF, rounded up
LOOKUP = 0.01                       # ps between report_dcalc and the own lookup


def case():
    with open(os.path.join(CASE, "two_stage.toml"), "rb") as handle:
        return tomllib.load(handle)


def shipped_liberty():
    data = case()
    kit = kitmod.Kit(data["kit"])
    base, flavour = kitmod.split_name(STAGES["u1"])
    path = kit.liberty(base, flavour, data["process"])
    assert path.startswith(os.path.join(kit.pdk_root, "")), f"{path} is not read in place under {kit.pdk_root}"
    return path


def time_case(script, out):
    """report_dcalc text of u1 and u2 after one OpenSTA run of script on the case."""
    if shutil.which("sta") is None:
        raise AssertionError("OpenSTA (sta) not found")
    data = case()
    env = dict(os.environ, WT_LIBS=shipped_liberty(), WT_NETLIST=os.path.join(CASE, data["netlist"]),
               WT_INPUT_SLEW=f"{data['input_slew']:g}", WT_OUTPUT_LOAD=f"{data['output_load']:g}",
               WT_OUT=str(out))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], env=env, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    problems = re.findall(r"^\s*(?:Warning|Error)\b.*$", log, re.MULTILINE)
    if done.returncode != 0 or problems or "wiretrip: script ended" not in log:
        raise AssertionError(f"OpenSTA failed on the units case: {log[-1500:]}")
    return {stage: (out / f"{stage}.dcalc").read_text() for stage in STAGES}


@pytest.fixture(scope="module")
def units():
    return dcalc.library_units([shipped_liberty()])


@pytest.fixture(scope="module")
def reports(tmp_path_factory):
    return time_case(SCRIPT, tmp_path_factory.mktemp("units"))


@pytest.fixture(scope="module")
def reports_without_units(tmp_path_factory):
    """The same case with set_cmd_units taken out of a copy of the script."""
    folder = tmp_path_factory.mktemp("without_units")
    with open(SCRIPT) as handle:
        text = handle.read()
    assert text.count(UNITS_LINE + "\n") == 1, f"{SCRIPT} does not set its command units once"
    copy = folder / "two_stage.tcl"
    copy.write_text(text.replace(UNITS_LINE + "\n", ""))
    return time_case(str(copy), folder)


@pytest.fixture(scope="module")
def arcs(reports, units):
    return {stage: dcalc.parse(text, units, stage) for stage, text in reports.items()}


# ---------------------------------------------------------------- ps and fF
def test_library_is_in_ns_and_pf(units):
    (name, found), = units.items()
    assert name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert (found.time_to_ps, found.capacitance_to_ff) == (1000.0, 1000.0), \
        "report_dcalc must be read back in ps and fF through the library's units"


def test_indexed_slew_and_load_are_the_case_values(arcs):
    data = case()
    for arc in arcs["u1"]:
        assert arc.delay_slew == pytest.approx(data["input_slew"], abs=PRINTED)
        assert arc.slew_slew == pytest.approx(data["input_slew"], abs=PRINTED)
    for arc in arcs["u2"]:
        assert arc.delay_load == pytest.approx(data["output_load"], abs=PRINTED)
        assert arc.slew_load == pytest.approx(data["output_load"], abs=PRINTED)
        # u1 inverts, so u2's input edge is u1's output edge for the other input edge
        driver = dcalc.find(arcs["u1"], "rise" if arc.from_edge == "fall" else "fall")
        assert arc.delay_slew == pytest.approx(driver.slew, abs=PRINTED)


def test_delay_and_slew_are_the_own_lookup_of_the_shipped_table(arcs, units):
    scale = units["sky130_fd_sc_hd__tt_025C_1v80"]
    path = shipped_liberty()
    for stage, cell in STAGES.items():
        _, shipped = headermod.read_cell(path, cell)
        for arc in arcs[stage]:
            for figure, kinds in (("delay", ("cell_rise", "cell_fall")),
                                  ("slew", ("rise_transition", "fall_transition"))):
                own = {}
                slew = getattr(arc, f"{figure}_slew") / scale.time_to_ps
                load = getattr(arc, f"{figure}_load") / scale.capacitance_to_ff
                for kind in kinds:
                    table = nldm.Table(*shipped.tables[(arc.to_pin, arc.from_pin, None, kind)])
                    own[kind] = scale.time_to_ps * table.lookup(slew, load)
                edge, other = kinds if arc.to_edge == "rise" else kinds[::-1]
                got = getattr(arc, figure)
                assert got == pytest.approx(own[edge], abs=LOOKUP), f"{stage} {arc.from_edge} {figure}"
                # the bound is tight enough to tell the edges apart
                assert abs(got - own[other]) > 10 * LOOKUP, f"{stage} {arc.from_edge} {figure}"


def test_without_set_cmd_units_the_case_is_read_1000_times_off(reports_without_units, units):
    data = case()
    scale = units["sky130_fd_sc_hd__tt_025C_1v80"]
    slews = re.findall(r"input_net_transition = (\S+)", reports_without_units["u1"])
    loads = re.findall(r"total_output_net_capacitance = (\S+)", reports_without_units["u2"])
    assert slews and loads
    for value in slews:
        assert float(value) * scale.time_to_ps == pytest.approx(1000 * data["input_slew"], rel=1e-6)
    for value in loads:
        assert float(value) * scale.capacitance_to_ff == pytest.approx(1000 * data["output_load"], rel=1e-6)
    with pytest.raises(dcalc.DcalcError, match="command units are not ps"):
        dcalc.parse(reports_without_units["u1"], units, "u1")


def test_every_script_sets_its_command_units_after_the_libraries():
    scripts = sorted(name for name in os.listdir(os.path.join(ROOT, "sta")) if name.endswith(".tcl"))
    assert {"read_formats.tcl", "time_chain.tcl", "time_mapped.tcl", "two_stage.tcl"} <= set(scripts)
    for name in scripts:
        with open(os.path.join(ROOT, "sta", name)) as handle:
            lines = [line.strip() for line in handle]
        reads = [number for number, line in enumerate(lines) if line.startswith("read_liberty")]
        units_at = [number for number, line in enumerate(lines) if line == UNITS_LINE]
        uses = [number for number, line in enumerate(lines)
                if re.match(r"(set_input_transition|set_load|set_assigned_transition|read_verilog|report_)", line)]
        assert reads and len(units_at) == 1, name
        assert reads[-1] < units_at[0] and all(units_at[0] < number for number in uses), name


# ---------------------------------------------------------------- missing and garbled
def test_report_without_its_units_fails(reports, units):
    for missing in (None, {}):
        with pytest.raises(dcalc.DcalcError, match="no library units given"):
            dcalc.parse(reports["u1"], missing, "u1")
    with pytest.raises(dcalc.DcalcError, match="library sky130_fd_sc_hd__tt_025C_1v80 has no known units"):
        dcalc.parse(reports["u1"], {"nokit": next(iter(units.values()))}, "u1")


def test_report_with_an_unparsed_line_fails(reports, units):
    text = reports["u2"]
    for old, new in (("Table value = ", "Table value is "),
                     ("total_output_net_capacitance = ", "total_output_net_capacitance (pF) = "),
                     ("Driver waveform slew = ", "Driver waveform slew (ps) = ")):
        assert old in text
        with pytest.raises(dcalc.DcalcError, match="line not understood"):
            dcalc.parse(text.replace(old, new, 1), units, "u2")
    lines = text.splitlines()
    driver = next(number for number, line in enumerate(lines) if line.startswith("Driver waveform slew"))
    del lines[driver]
    with pytest.raises(dcalc.DcalcError, match="has no driver waveform slew"):
        dcalc.parse("\n".join(lines), units, "u2")


@pytest.mark.parametrize("driver, fails", [("462.587494", False), ("462.593", False), ("462.594", True),
                                            ("462.583", False), ("462.582", True), ("0.462588", True)])
def test_driver_waveform_slew_just_inside_and_past_its_bound(reports, units, driver, fails):
    # measured on a sky130 xor2_1 stage at 1.5 ns: Slew 0.462588 ns, driver waveform 462.587494 ps;
    # the bound is the printing steps and 1e-5 of the slew, 0.0056 ps here
    text = reports["u2"]
    lines = text.splitlines()
    at = next(number for number, line in enumerate(lines) if line.startswith("Driver waveform slew"))
    slew_at = max(number for number in range(at) if lines[number].startswith("Slew = "))
    lines[slew_at] = "Slew = 0.462588"
    lines[at] = f"Driver waveform slew = {driver}"
    if fails:
        with pytest.raises(dcalc.DcalcError, match="command units are not ps"):
            dcalc.parse("\n".join(lines), units, "u2")
    else:
        dcalc.parse("\n".join(lines), units, "u2")


def test_library_without_readable_units_fails(tmp_path):
    good = ('library (case) {\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n}\n')
    (tmp_path / "good.lib").write_text(good)
    assert dcalc.library_units([str(tmp_path / "good.lib")]) == {"case": dcalc.Units(1000.0, 1000.0)}
    for name, text, why in (
            ("no_time.lib", good.replace('  time_unit : "1ns";\n', ""), "lacks"),
            ("no_cap.lib", good.replace("  capacitive_load_unit (1, pf);\n", ""), "lacks"),
            ("bad_time.lib", good.replace('"1ns"', '"1nv"'), "unreadable time_unit"),
            ("bad_cap.lib", good.replace("(1, pf)", "(1, ps)"), "unreadable"),
            ("garbled.lib", good.replace("{", "", 1), "not parsed")):
        (tmp_path / name).write_text(text)
        with pytest.raises(dcalc.DcalcError, match=why):
            dcalc.library_units([str(tmp_path / name)])
    (tmp_path / "other.lib").write_text(good.replace("(1, pf)", "(1, ff)"))
    with pytest.raises(dcalc.DcalcError, match="read twice with different units"):
        dcalc.library_units([str(tmp_path / "good.lib"), str(tmp_path / "other.lib")])
    with pytest.raises(dcalc.DcalcError, match="unreadable"):
        dcalc.library_units([str(tmp_path / "none.lib")])
    with pytest.raises(dcalc.DcalcError, match="no library given"):
        dcalc.library_units([])
