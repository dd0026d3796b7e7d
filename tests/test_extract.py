# ----------------------------------------------------------------------------
# test_extract.py  Magic extraction of sky130_fd_sc_hd cells and its checks
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from wiretrip import extract

PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
MAG_DIR   = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "mag")
MAGICRC   = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
SCHEMATIC = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
HERE      = os.path.join(CASES, "extract")

INV       = "sky130_fd_sc_hd__inv_1"
INV_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

# inv_1 couplings in fF, as Magic writes them
INV_TOTAL = (0.01774 + 0.06649 + 0.04506 + 0.01319 + 0.12759 + 0.0476 + 0.09986 + 0.04571
             + 0.03401 + 0.04768 + 0.24421 + 0.0961 + 0.20582 + 0.13301 + 0.33898)


def command(out, *cells):
    return [sys.executable, "-m", "wiretrip.extract", "--out", str(out), "--mag-dir", MAG_DIR,
            "--magicrc", MAGICRC, "--schematic", SCHEMATIC, *cells]


def case(name):
    with open(os.path.join(HERE, name)) as handle:
        return handle.read()


# ---------------------------------------------------------------- extraction
def test_inv_1_devices_capacitors_and_ports(tmp_path):
    run = subprocess.run(command(tmp_path, INV), cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    with open(tmp_path / f"{INV}.spice") as handle:
        extracted = extract.parse_netlist(handle.read(), INV)
    assert len(extracted.devices) == 2
    assert len(extracted.capacitors) == 15
    assert sum(capacitor.value for capacitor in extracted.capacitors) == pytest.approx(INV_TOTAL * 1e-15, rel=1e-9)
    assert extracted.ports == extract.read_schematic(SCHEMATIC, INV).ports == INV_PORTS
    assert not os.path.exists(os.path.join(MAG_DIR, f"{INV}.ext")), "magic wrote into the kit"
    assert f"{INV} " in run.stdout and "devices   2" in run.stdout


def test_ports_reordered_to_the_schematic():
    text = case("reordered_inv_1.spice")
    extracted = extract.parse_netlist(text, INV)
    ports, notes = extract.compare(extracted, extract.read_schematic(SCHEMATIC, INV))
    assert ports == INV_PORTS and "reordered" in notes[0]
    written = extract.reorder_ports(text, INV, ports)
    assert extract.parse_netlist(written, INV).ports == INV_PORTS
    assert written.splitlines()[3:] == text.splitlines()[3:], "body must stay as Magic wrote it"


# ---------------------------------------------------------------- failures
def test_missing_layout_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="no layout view"):
        extract.run_magic("sky130_fd_sc_hd__nokit_inv_1", MAG_DIR, MAGICRC, str(tmp_path))
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, CELL="sky130_fd_sc_hd__nokit_inv_1",
               MAG=os.path.join(MAG_DIR, "sky130_fd_sc_hd__nokit_inv_1.mag"), OUT=str(tmp_path / "nokit.spice"))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, extract.SCRIPT], cwd=tmp_path,
                         env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert run.returncode == 1 and "no such file" in run.stderr
    assert not os.path.exists(tmp_path / "nokit.spice")


def test_garbled_capacitor_fails():
    with pytest.raises(extract.ExtractError, match=r"capacitor C8: unreadable value '0\.0l319f'"):
        extract.parse_netlist(case("garbled_inv_1.spice"), INV)


def test_missing_magic_fails(tmp_path):
    (tmp_path / "bin").mkdir()
    env = dict(os.environ, PATH=str(tmp_path / "bin"))
    run = subprocess.run(command(tmp_path / "out", INV), cwd=ROOT, env=env, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 1
    assert "magic not found on PATH" in run.stderr
    assert not os.path.exists(tmp_path / "out" / f"{INV}.spice")
