# ----------------------------------------------------------------------------
# test_sky130_chains.py  sky130 chain decks, kits and a stage against a plain deck
# ----------------------------------------------------------------------------

import csv
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import BUILD, ROOT
from wiretrip import chains, kit, pathsim

SAMPLE = os.path.join(ROOT, "liberty", "wiretrip_tt_025C_1v80.lib")
CORNER = "tt_025C_1v80"
CHAIN = """
[[chain]]
name = "two_cells"
corner = "tt_025C_1v80"
range = "in"
input_slew = 100
stages = [
  { cell = "sky130_fd_sc_hd__inv_1", input = "A", load = 10.0 },
  { cell = "sky130_fd_sc_hd__nand2_1", input = "A", ties = { B = 1 }, load = 5.0 },
  { cell = "sky130_fd_sc_hd__inv_1", input = "A", load = 5.0 },
]
"""


def text(corner=CORNER, cell="sky130_fd_sc_hd__inv_1"):
    return CHAIN.replace('corner = "tt_025C_1v80"', f'corner = "{corner}"').replace(
        'cell = "sky130_fd_sc_hd__inv_1", input = "A", load = 10.0', f'cell = "{cell}", input = "A", load = 10.0')


# ---------------------------------------------------------------- wrong kit, missing netlist
def test_chain_naming_a_cell_of_the_other_kit_fails():
    with pytest.raises(chains.ChainError, match="INVx1_ASAP7_75t_R is a cell of kit asap7, and corner "
                                                "tt_025C_1v80 is of kit sky130hd"):
        chains.parse(tomllib.loads(text(cell="INVx1_ASAP7_75t_R")))


def test_chain_at_a_corner_of_no_kit_fails():
    with pytest.raises(chains.ChainError, match="unknown corner 'nokit_tt'"):
        chains.parse(tomllib.loads(text(corner="nokit_tt")))


def test_missing_extracted_netlist_fails_naming_it(tmp_path):
    (tmp_path / "extracted").mkdir()
    with pytest.raises(pathsim.PathError, match=r"extracted netlist missing: .*sky130_fd_sc_hd__a22oi_1\.spice"):
        pathsim.write_netlists(str(tmp_path), kit.Kit("sky130hd"))


# ---------------------------------------------------------------- one stage against a plain deck
PLAIN = """* plain deck: inv_1 driving nand2_1 (B high), as the chain's first two stages
.options rshunt=1e10 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.lib "{model}" tt
.include "{inv}"
.include "{nand}"
.temp 25
vdd vpwr 0 1.8
vss vgnd 0 0
vin a 0 pwl(0 0 1n 0 {end:.6e} 1.8)
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
cy y 0 {net:.6e}
x2 y vpwr vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__nand2_1
cz z 0 {far:.6e}
.control
set num_threads=1
tran 1p 3n 0 10p
wrdata {out} v(a) v(y)
.endc
.end
"""


def test_sky130_stage_in_the_chain_deck_against_a_plain_deck(tmp_path):
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / f"wiretrip_{CORNER}.lib").write_text(open(SAMPLE).read())
    os.symlink(os.path.join(BUILD, "extracted"), build / "extracted")
    cases = tmp_path / "chain.toml"
    cases.write_text(CHAIN)
    done = subprocess.run([sys.executable, "-m", "wiretrip", "--build", str(build), "paths", "--chains", str(cases),
                           "-j", "1"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-1500:] + done.stderr[-1500:]
    with open(build / "paths" / "two_cells" / "stages.csv", newline="") as handle:
        row = next(r for r in csv.DictReader(handle)
                   if (r["mode"], r["path_edge"], r["instance"]) == ("sensitised", "rise", "u1"))

    # the chain's input ramp: 100 ps between 20 % and 80 % is 166.7 ps from rail to rail; the net
    # carries 10 fF, the nand2_1 stage its 5 fF and the last inv_1's pin
    sky = kit.Kit("sky130hd")
    inv_pin = 2.42198e-15
    out = tmp_path / "plain.txt"
    deck = tmp_path / "plain.sp"
    deck.write_text(PLAIN.format(model=sky.model(CORNER), inv=sky.prepared("sky130_fd_sc_hd__inv_1", str(build)),
                                 nand=sky.prepared("sky130_fd_sc_hd__nand2_1", str(build)),
                                 end=1e-9 + 100e-12 / 0.6, net=10e-15, far=5e-15 + inv_pin, out=out))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, check=True,
                   timeout=900)
    data = np.loadtxt(out)
    t, a, y = data[:, 0], data[:, 1], data[:, 3]
    half = 0.9
    t_in = np.interp(half, a[t > 0.9e-9], t[t > 0.9e-9])
    falling = t > t_in - 50e-12
    t_out = np.interp(-half, -y[falling], t[falling])
    plain = (t_out - t_in) * 1e12
    print(f"inv_1 into 10 fF and nand2_1: chain deck {float(row['spice_delay']):.2f} ps, plain deck {plain:.2f} ps")
    assert float(row["spice_delay"]) == pytest.approx(plain, rel=0.02)
