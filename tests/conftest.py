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
