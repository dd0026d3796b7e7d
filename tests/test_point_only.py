# ----------------------------------------------------------------------------
# test_point_only.py  half the cache gone, the same tables
# ----------------------------------------------------------------------------

import glob
import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT

CELL = "XOR2xp5_ASAP7_75t_R"
CORNER = "ff_0p77v_125c"
COMPARED = ("slews", "loads", "arcs", "pin_caps", "refinement", "truth_table", "functions")


def characterise(build):
    run = subprocess.run([sys.executable, "-m", "wiretrip", "--build", build, "char", "--corner", CORNER,
                          "--cells", CELL, "-j", "1"], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert run.returncode == 0, run.stdout[-1000:] + run.stderr[-2000:]
    with open(os.path.join(build, "char", CORNER, f"{CELL}.json")) as handle:
        return json.load(handle)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    source = os.path.join(BUILD, "netlist", "R.sp")
    if not os.path.isfile(source):
        raise AssertionError("prepared netlist missing (run make lib first)")
    build = str(tmp_path_factory.mktemp("point_only"))
    os.makedirs(os.path.join(build, "netlist"))
    shutil.copy(source, os.path.join(build, "netlist", "R.sp"))
    fresh = characterise(build)

    # every other entry in name order goes
    entries = sorted(glob.glob(os.path.join(build, "cache", "*", "*.json")))
    for path in entries[::2]:
        os.remove(path)
    os.remove(os.path.join(build, "char", CORNER, f"{CELL}.json"))
    mixed = characterise(build)
    return fresh, mixed, len(entries)


def test_fresh_run_was_not_cached(runs):
    fresh, _, entries = runs
    assert fresh["cache_hits"] == 0
    assert entries == fresh["cache_misses"] > 100


def test_second_run_took_half_from_the_cache(runs):
    _, mixed, entries = runs
    assert mixed["cache_hits"] == entries // 2
    assert mixed["cache_misses"] == entries - entries // 2


@pytest.mark.parametrize("key", COMPARED)
def test_tables_identical(runs, key):
    fresh, mixed, _ = runs
    assert mixed[key] == fresh[key]
