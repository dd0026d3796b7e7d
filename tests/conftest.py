# ----------------------------------------------------------------------------
# conftest.py  shared paths for the tests
# ----------------------------------------------------------------------------

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.environ.get("WIRETRIP_BUILD", os.path.join(ROOT, "build"))


def sample_build(build):
    """A build folder (a pathlib path) holding the committed tt_0p70v_25c sample as its merged library
    and links to the prepared netlists of the build."""
    import shutil
    netlists = os.path.join(BUILD, "netlist")
    if not all(os.path.isfile(os.path.join(netlists, f"{flavour}.sp")) for flavour in ("R", "L", "SL")):
        raise AssertionError("prepared netlists missing (run make lib first)")
    (build / "lib").mkdir()
    shutil.copy(os.path.join(ROOT, "liberty", "wiretrip_tt_0p70v_25c.lib"), build / "lib" / "wiretrip_tt_0p70v_25c.lib")
    (build / "netlist").mkdir()
    for flavour in ("R", "L", "SL"):
        os.symlink(os.path.join(netlists, f"{flavour}.sp"), build / "netlist" / f"{flavour}.sp")
    return build


def simulate_point(build, cell, corner, pin, edge, slew, load, side="-", max_step=None, run_control=False):
    """Outputs of one point from `wiretrip point`, simulated afresh in its own process (with
    run_control, the outputs beside the settling time and the time after the ramp)."""
    import json
    import subprocess
    command = [sys.executable, "-m", "wiretrip", "--build", build, "point", "--cell", cell, "--corner", corner,
               "--pin", pin, "--side", side, "--edge", edge, "--slew", str(slew), "--load", str(load)]
    if max_step:
        command += ["--max-step", str(max_step)]
    if run_control:
        command.append("--run-control")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise AssertionError(f"wiretrip point failed: {run.stderr[-1500:]}")
    return json.loads(run.stdout.strip().splitlines()[-1])


def with_library_slew(text, pair):
    """A Liberty text with its library-level slew thresholds set to pair on both edges."""
    text, count = re.subn(r"^  slew_(lower|upper)_threshold_pct_(rise|fall) : [^;\n]*;",
                          lambda found: f"  slew_{found[1]}_threshold_pct_{found[2]} : "
                                        f"{pair[0] if found[1] == 'lower' else pair[1]:g};", text, flags=re.MULTILINE)
    if count != 4:
        raise AssertionError(f"{count} library-level slew thresholds, not 4")
    return text


def plain_point(folder, kit_name, corner_name, cell, netlist_path, levels, pin, in_edge, full_swing, loads,
                output, out_edge, delay_trips=(50.0, 50.0), slew_trips=(10.0, 90.0), stop=3e-9, step=0.5e-12):
    """Delay and slew (ps) of one output from a plain ngspice deck of its own, with the project's
    options line and nothing else of its decks: DC supplies and held inputs, a transient from the DC operating point of the starting vector (no uic), and pin driven
    by one linear ramp of full_swing seconds rail to rail, 20 ps after the start. levels: {pin: 0 or
    1} of every held input; loads: {output: farad}; the cell's ports are read from the netlist."""
    import subprocess
    from wiretrip import kit as kitmod
    from wiretrip import netlist as netlistmod
    from wiretrip import spice
    kit = kitmod.Kit(kit_name)
    corner = kitmod.corner(corner_name)
    vdd = corner.vdd
    with open(netlist_path) as handle:
        ports = netlistmod.ports(handle.read(), cell)
    supplies = {kit.power: vdd, kit.ground: 0.0}
    start, end = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    sources = [f"v_{port.lower()} {port} 0 {value:g}" for port, value in supplies.items()]
    sources += [f"v_{name.lower()} {name} 0 {level * vdd:g}" for name, level in levels.items() if name != pin]
    sources.append(f"v_{pin.lower()} {pin} 0 pwl(0 {start:g} 20p {start:g} {20e-12 + full_swing:.9g} {end:g})")
    lower, upper = (value / 100 * vdd for value in slew_trips)
    first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
    text = "\n".join([
        f"* plain deck: {cell} {pin} {in_edge} with {levels} at {corner_name}, from the DC operating point",
        spice.options_line(),
        kit.model_line(corner_name), f'.include "{netlist_path}"', f".temp {corner.temp:g}",
        *sources,
        f"xcell {' '.join(kit.node(port) for port in ports)} {cell}",
        *[f"c_{name.lower()} {name} 0 {farad:.9g}" for name, farad in loads.items()],
        f".tran 0.1p {stop:.9g} 0 {step:.9g}",
        f".meas tran delay trig v({pin}) val={delay_trips[0] / 100 * vdd:g} {in_edge}=1 "
        f"targ v({output}) val={delay_trips[1] / 100 * vdd:g} {out_edge}=1",
        f".meas tran slew trig v({output}) val={first:g} {out_edge}=1 targ v({output}) val={second:g} {out_edge}=1",
        ".control", *([f"pre_osdi {kit.osdi()}"] if kit.osdi() else []), "set num_threads=1", "run", ".endc",
        ".end", ""])
    deck = os.path.join(folder, "plain.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"^(delay|slew)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    if done.returncode != 0 or len(found) != 2:
        raise AssertionError(f"plain deck did not measure: {done.stdout[-600:]} {done.stderr[-600:]}")
    return float(found["delay"]) * 1e12, float(found["slew"]) * 1e12
