# ----------------------------------------------------------------------------
# conftest.py  shared paths for the tests
# ----------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.environ.get("WIRETRIP_BUILD", os.path.join(ROOT, "build"))


def simulate_point(build, cell, corner, pin, edge, slew, load, side="-", max_step=None):
    """Outputs of one point from `wiretrip point`, simulated afresh in its own process."""
    import json
    import subprocess
    command = [sys.executable, "-m", "wiretrip", "--build", build, "point", "--cell", cell, "--corner", corner,
               "--pin", pin, "--side", side, "--edge", edge, "--slew", str(slew), "--load", str(load)]
    if max_step:
        command += ["--max-step", str(max_step)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise AssertionError(f"wiretrip point failed: {run.stderr[-1500:]}")
    return json.loads(run.stdout.strip().splitlines()[-1])
