# ----------------------------------------------------------------------------
# test_cache.py  a changed transistor re-simulates its own cell only
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import ROOT
from wiretrip import cache, characterize, kit, netlist

CELLS = ["AOI22xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
POINTS = [{"pin": "A", "side": "-", "edge": edge, "slew": slew, "load": load}
          for edge in ("rise", "fall") for slew in (5.0, 320.0) for load in (0.72, 46.08)]


def keys(path):
    the_kit = kit.Kit("asap7")
    found = {}
    for name in CELLS:
        base = characterize.cell_key(name, "tt_0p70v_25c", the_kit, path, "45")
        found[name] = [base.key(point) for point in POINTS]
    return found


@pytest.fixture(scope="module")
def netlist_copy(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "R.sp"
    path.write_text(netlist.prepare_text(kit.read_text(kit.Kit("asap7").netlist("R"))))
    return str(path)


def test_fin_length_change_misses_only_its_cell(netlist_copy):
    before = keys(netlist_copy)
    subprocess.run([sys.executable, os.path.join(ROOT, "tests", "faults", "double_fin_length.py"),
                    netlist_copy], check=True, capture_output=True)
    after = keys(netlist_copy)
    for name in CELLS:
        hits = [old == new for old, new in zip(before[name], after[name])]
        if name == "INVx1_ASAP7_75t_R":
            assert not any(hits), "every key of the damaged cell must miss"
        else:
            assert all(hits), f"every key of {name} must hit"


def test_point_changes_key():
    base = cache.CellKey("deck", "cell", __file__, __file__, {"a": 1}, 1.0, "45")
    assert base.key(POINTS[0]) != base.key(POINTS[1])
    assert base.key(POINTS[0]) == base.key(dict(POINTS[0]))


def test_thresholds_and_version_change_key():
    point = POINTS[0]
    first = cache.CellKey("deck", "cell", __file__, __file__, {"a": 10}, 1.0, "45").key(point)
    assert first != cache.CellKey("deck", "cell", __file__, __file__, {"a": 20}, 1.0, "45").key(point)
    assert first != cache.CellKey("deck", "cell", __file__, __file__, {"a": 10}, 0.6, "45").key(point)
    assert first != cache.CellKey("deck", "cell", __file__, __file__, {"a": 10}, 1.0, "44").key(point)


def test_store_round_trip(tmp_path):
    store = cache.Cache(str(tmp_path))
    assert store.get("ab" * 32) is None
    store.put("ab" * 32, {"delay": 1.5})
    assert store.get("ab" * 32) == {"delay": 1.5}
    assert (store.hits, store.misses) == (1, 1)
