# ----------------------------------------------------------------------------
# test_sky130_mission.py  sky130 mission corners: kit grids and temperature
# ----------------------------------------------------------------------------

import functools
import json
import os
import re
import subprocess

import numpy as np
import pytest

from conftest import BUILD
from wiretrip import characterize, kit, liberty

FA = "sky130_fd_sc_hd__fa_1"
INV = "sky130_fd_sc_hd__inv_1"

# mission corners: process, temperature and supply, from their names
MISSION = {
    "tt_125C_1v80": ("tt", 125.0, 1.80), "ss_125C_1v60": ("ss", 125.0, 1.60), "ff_125C_1v95": ("ff", 125.0, 1.95),
    "tt_n55C_1v80": ("tt", -55.0, 1.80), "ss_n55C_1v60": ("ss", -55.0, 1.60), "ff_n55C_1v95": ("ff", -55.0, 1.95),
}
KIT_CORNER = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
# characterised in CI
CI = ("ss_n55C_1v60", "ff_125C_1v95")

# cell_fall (A rise, Y fall through the nfet) at the second kit slew and the fifth kit load.
# A fast edge into a load well above the cell's own capacitance leaves the delay to the
# pull-down's drive, which moves most with temperature. The hvt pfet's cell_rise hardly
# moves at ff: the same deck with A falling gave 0.2308 ns at 125 C and 0.2240 ns at 25 C
# (2.9 %) at this point.
SLEW_INDEX, LOAD_INDEX = 1, 4
TOLERANCE = 0.02
TEMPERATURE_SHIFT = 0.05

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PER_UNIT = 1000.0                   # ps per ns and fF per pF: the written tables are read in ps and fF


# ---------------------------------------------------------------- files
def _present(path, what, corner):
    if not os.path.isfile(path):
        raise AssertionError(
            f"{what} missing: {path} (run python3 -m wiretrip --build build char --corner {corner} "
            f"--cells {INV} sky130_fd_sc_hd__xor2_1 -j 2, then write --corner {corner})")
    return path


def char_result(build, corner):
    with open(_present(os.path.join(build, "char", corner, f"{INV}.json"), "characterisation result",
                       corner)) as handle:
        return json.load(handle)


def written_liberty(build, corner):
    return _present(os.path.join(build, "lib", corner, f"{INV}.lib"), "written Liberty", corner)


def kit_liberty(process):
    """The shipped Liberty of a process's kit corner, found without the kit description."""
    path = os.path.join(kit.Kit("sky130hd").root, "libs.ref", "sky130_fd_sc_hd", "lib",
                        f"sky130_fd_sc_hd__{KIT_CORNER[process]}.lib")
    return _present(path, "shipped kit Liberty", KIT_CORNER[process])


@functools.lru_cache(maxsize=None)
def kit_grids(process, cell):
    """index_1 and index_2 of each output pin's delay and transition tables, read as text.
    Every table of a pin must share one grid."""
    path = kit_liberty(process)
    with open(path) as handle:
        text = handle.read()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise AssertionError(f"{cell} not found in {path}")
    following = re.compile(r'^\s*cell \("', re.MULTILINE).search(text, start + 1)
    body = text[start:following.start() if following else len(text)]
    grids = {}
    for chunk in re.split(r'\bpin \("', body)[1:]:
        pin = chunk[:chunk.index('"')]
        found = set(re.findall(r'\b(?:' + "|".join(TABLES) + r')\s*\("[^"]*"\)\s*\{\s*'
                               r'index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)', chunk))
        if not found:
            continue
        axes = {tuple(tuple(float(item) for item in axis.split(",")) for axis in pair) for pair in found}
        if len(axes) != 1:
            raise AssertionError(f"{path}: {cell} pin {pin} has tables on {len(axes)} grids")
        grids[pin] = next(iter(axes))
    if not grids:
        raise AssertionError(f"{path}: {cell} has no delay table")
    return grids


def _same(axis, other):
    return len(axis) == len(other) and np.allclose(axis, other, rtol=1e-6, atol=0)


class StubSession:
    """Stands in for libngspice where only grids and deck text are wanted."""
    version = "45"

    def source(self, path):
        self.sourced = path


# ---------------------------------------------------------------- grids
def test_ss_and_tt_kit_grids_differ_per_output():
    tt, ss, ff = (kit_grids(process, FA) for process in ("tt", "ss", "ff"))
    assert set(tt) == set(ss) == set(ff) == {"COUT", "SUM"}
    for output in ("COUT", "SUM"):
        assert tt[output][0] != ss[output][0] and tt[output][1] != ss[output][1]
        assert ss[output][0][-1] == pytest.approx(5.0) and tt[output][0][-1] == pytest.approx(1.5)
        # ff keeps tt's slews but not its loads
        assert ff[output][0] == tt[output][0] and ff[output][1] != tt[output][1]
    for grids in (tt, ss, ff):
        assert grids["COUT"][1] != grids["SUM"][1]


@pytest.mark.parametrize("corner", sorted(MISSION))
def test_mission_corner_takes_its_process_kit_grid_per_output(tmp_path, corner):
    """fa_1 from the kit's schematic netlist in a build of its own, so no characterisation run is needed."""
    process, temp, vdd = MISSION[corner]
    sky = kit.Kit("sky130hd")
    described = kit.corner(corner)
    assert (described.process, described.temp, described.vdd, described.kit_tables) == (process, temp, vdd, False)
    schematic = kit.read_text(sky.extraction()["schematic"])
    body = re.search(r"^\.subckt " + FA + r" .*?^\.ends", schematic, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / f"{FA}.spice").write_text(body.group(0) + "\n")
    run = characterize.Characterizer(FA, corner, sky, str(build), run_dir=str(tmp_path / "run"),
                                     session=StubSession())

    assert run.liberty_source.endswith(f"sky130_fd_sc_hd__{KIT_CORNER[process]}.lib"), \
        f"{corner} reads {run.liberty_source}"
    own = kit_grids(process, FA)
    for output in ("COUT", "SUM"):
        grid = run.grid(output)
        assert grid.outputs == [output]
        assert grid.kit_slews == pytest.approx(own[output][0], rel=1e-9)
        assert grid.kit_loads == pytest.approx(own[output][1], rel=1e-9)
        assert grid.slews == grid.kit_slews and grid.loads == grid.kit_loads
        for other in sorted(set(KIT_CORNER) - {process}):
            theirs = kit_grids(other, FA)[output]
            assert not (_same(grid.kit_slews, theirs[0]) and _same(grid.kit_loads, theirs[1])), \
                f"{corner} {output} takes the {other} kit grid"

    assert re.search(rf"^\.param vdd={vdd:g}$", run.deck_text, re.MULTILINE)
    assert re.search(rf"^\.temp {temp:g}$", run.deck_text, re.MULTILINE)
    assert re.search(rf'^\.lib "[^"]*/libs\.tech/combined/sky130\.lib\.spice" {process}$', run.deck_text,
                     re.MULTILINE)


@pytest.mark.parametrize("corner", CI)
def test_written_inv_1_holds_every_kit_index_of_its_process(corner):
    process, temp, vdd = MISSION[corner]
    path = written_liberty(BUILD, corner)
    with open(path) as handle:
        text = handle.read()
    assert f"nom_temperature : {temp:g};" in text and f"nom_voltage : {vdd:g};" in text
    tables = liberty.read_tables(path)
    own_slews, own_loads = kit_grids(process, INV)["Y"]
    other = next(name for name in ("tt", "ss", "ff") if name != process)
    other_loads = kit_grids(other, INV)["Y"][1]
    for kind in TABLES:
        table = tables[(INV, "Y", "A", None, kind)]
        slews, loads = table.index_1 / PER_UNIT, table.index_2 / PER_UNIT
        missing = [value for value in own_slews if not np.isclose(slews, value, rtol=1e-5).any()]
        missing += [value for value in own_loads if not np.isclose(loads, value, rtol=1e-5).any()]
        assert not missing, f"{corner} {kind} lacks kit index values {missing}"
        assert not all(np.isclose(loads, value, rtol=1e-5).any() for value in other_loads), \
            f"{corner} {kind} holds every {other} kit load as well"


# ---------------------------------------------------------------- one point
def plain_delay(tmp_path, corner, slew, load, temp):
    """50 % delay in ns of inv_1's falling output from a plain ngspice deck.

    The transient starts from ngspice's DC operating point (no uic); with A low, inv_1 has
    one, Y at the supply. Every option is ngspice's default; the maximum step follows from
    the 1 ps print step."""
    process, _, vdd = MISSION[corner]
    netlist = _present(os.path.abspath(os.path.join(BUILD, "extracted", f"{INV}.spice")), "extracted netlist",
                       corner)
    with open(netlist) as handle:
        ports = re.search(rf"^\.subckt {INV} (.*)$", handle.read(), re.MULTILINE | re.IGNORECASE)
    assert ports, f"{netlist} holds no subcircuit {INV}"
    nodes = {"A": "a", "Y": "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    models = os.path.join(kit.Kit("sky130hd").root, "libs.tech", "combined", "sky130.lib.spice")
    full = slew / 0.6 * 1e-9
    deck = "\n".join([
        f"* inv_1 cell_fall, {process} models at {temp:g} C",
        f'.lib "{_present(models, "sky130 models", corner)}" {process}',
        f'.include "{netlist}"',
        f".temp {temp:g}",
        "",
        f"vpwr vpwr 0 {vdd:g}",
        "vgnd vgnd 0 0",
        f"va a 0 pwl(0 0 1n 0 {1e-9 + full:.9e} {vdd:g})",
        "xinv " + " ".join(nodes[port] for port in ports.group(1).split()) + f" {INV}",
        f"cload y 0 {load * 1e-12:.9e}",
        "",
        ".control",
        "set num_threads=1",
        "tran 1p 5n",
        "meas tran start find v(y) at=0.5n",
        f"meas tran delay trig v(a) val={vdd / 2:g} rise=1 targ v(y) val={vdd / 2:g} fall=1",
        "meas tran low find v(y) at=5n",
        ".endc",
        ".end",
        ""])
    path = tmp_path / f"inv_1_{corner}_{temp:g}C.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=str(tmp_path), capture_output=True, text=True,
                         timeout=300)
    found = dict(re.findall(r"^(start|delay|low)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    if run.returncode != 0 or set(found) != {"start", "delay", "low"}:
        raise AssertionError(f"plain deck {path.name} did not measure: {run.stdout[-1500:]} {run.stderr[-1500:]}")
    assert re.search(rf"^Doing analysis at TEMP = {temp:f} ", run.stdout, re.MULTILINE), \
        f"plain deck {path.name} ran at another temperature"
    start, low = float(found["start"]), float(found["low"])
    assert abs(start - vdd) < 0.01 * vdd and abs(low) < 0.01 * vdd, f"Y from {start} V to {low} V"
    return float(found["delay"]) * 1e9


@pytest.mark.parametrize("corner", CI)
def test_mission_point_equals_a_plain_deck_at_its_temperature(tmp_path, corner):
    process, temp, _ = MISSION[corner]
    tables = liberty.read_tables(written_liberty(BUILD, corner))
    result = char_result(BUILD, corner)
    assert result["temp"] == temp and result["process"] == process

    kit_slews, kit_loads = kit_grids(process, INV)["Y"]
    slew, load = kit_slews[SLEW_INDEX], kit_loads[LOAD_INDEX]
    fall = tables[(INV, "Y", "A", None, "cell_fall")]
    rise = tables[(INV, "Y", "A", None, "cell_rise")]
    i = int(np.flatnonzero(np.isclose(fall.index_1, slew * PER_UNIT, rtol=1e-5))[0])
    j = int(np.flatnonzero(np.isclose(fall.index_2, load * PER_UNIT, rtol=1e-5))[0])
    entry = float(fall.values[i][j]) / PER_UNIT
    grid = result["grids"]["Y"]
    row = int(np.flatnonzero(np.isclose(grid["slews"], slew, rtol=1e-5))[0])
    column = int(np.flatnonzero(np.isclose(grid["loads"], load, rtol=1e-5))[0])
    arc = result["arcs"][0]
    assert (arc["input"], arc["output"], len(result["arcs"])) == ("A", "Y", 1)
    assert entry == pytest.approx(arc["default"]["delay_fall"][row][column], rel=1e-5)

    at_corner = plain_delay(tmp_path, corner, slew, load, temp)
    at_25 = plain_delay(tmp_path, corner, slew, load, 25.0)
    shift = (at_25 - entry) / entry
    print(f"inv_1 cell_fall at {corner}, {slew:g} ns, {load:g} pF: table {entry:.6f} ns, plain deck "
          f"{at_corner:.6f} ns at {temp:g} C ({(at_corner - entry) / entry * 100:+.2f} %), "
          f"{at_25:.6f} ns at 25 C ({shift * 100:+.2f} %); cell_rise {rise.values[i][j] / PER_UNIT:.6f} ns")
    assert entry == pytest.approx(at_corner, rel=TOLERANCE)
    assert abs(shift) > TEMPERATURE_SHIFT, "the table entry does not tell the corner's temperature from 25 C"
    assert abs(rise.values[i][j] / PER_UNIT - at_corner) > TOLERANCE * at_corner, \
        "cell_rise cannot be told from cell_fall"


# ---------------------------------------------------------------- missing files
def test_missing_result_or_liberty_fails_with_its_path(tmp_path):
    with pytest.raises(AssertionError, match=r"characterisation result missing: .*ss_n55C_1v60/.*inv_1\.json"):
        char_result(str(tmp_path), "ss_n55C_1v60")
    with pytest.raises(AssertionError, match=r"written Liberty missing: .*ff_125C_1v95/.*inv_1\.lib"):
        written_liberty(str(tmp_path), "ff_125C_1v95")
