# ----------------------------------------------------------------------------
# test_run_control.py  options line, point-only run times, cache keys
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import BUILD
from wiretrip import characterize, kit, logic, spice

CELL = "XOR2xp5_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


class StubSession:
    """Stands in for libngspice where only deck text and keys are wanted."""
    version = "45"

    def source(self, path):
        self.sourced = path


@pytest.fixture
def run(tmp_path):
    if not os.path.isfile(os.path.join(BUILD, "netlist", "R.sp")):
        raise AssertionError("prepared netlist missing (run make lib first)")
    found = characterize.Characterizer(CELL, CORNER, kit.Kit("asap7"), BUILD, run_dir=str(tmp_path),
                                       session=StubSession())
    table = logic.TruthTable(found.inputs, found.outputs)
    functions = {out: logic.Function(found.shipped.functions[out]) for out in found.outputs}
    for vector in table.vectors():
        table.rows[vector] = {out: int(functions[out](table.assignment(vector))) for out in found.outputs}
    found.table = table
    found.arcs = logic.arcs(table)
    # made-up rates, unequal per vector and per state, as a truth-table pass would give
    for number, vector in enumerate(table.vectors()):
        found.settle_rate[characterize.vector_key(table.assignment(vector))] = 12e3 + 1e3 * number
    for number, (pin, side) in enumerate(found._states()):
        for edge in ("rise", "fall"):
            found.post_rate[(pin, side, edge)] = 15e3 + 500 * number + (100 if edge == "fall" else 0)
    return found


def points(run):
    return [(pin, side, edge, slew, load) for pin, side in run._states() for edge in ("rise", "fall")
            for slew in run.kit_slews for load in run.kit_loads]


def keys(run, order=None):
    return {point: run.cache_key(*point)[0] for point in (order or points(run))}


# ---------------------------------------------------------------- options line
def test_options_line_in_rendered_deck(run):
    lines = run.deck_text.splitlines()
    assert spice.options_line() in lines
    assert spice.options_line() == ".options rshunt=1e10 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"


def test_tran_line_carries_the_maximum_step(run):
    point = points(run)[5]
    params, settle, post = run.first_attempt(*point)
    tran = run.commands(params, settle, post, point[0], point[2], point[3])[-1]
    assert tran.startswith("tran 1e-12 ") and tran.endswith(" 0 2e-12 uic")


# ---------------------------------------------------------------- keys
def test_max_step_change_misses_every_key(run, monkeypatch):
    before = keys(run)
    monkeypatch.setattr(run, "max_step", 1.5e-12)
    after = keys(run)
    assert len(before) == len(points(run))
    assert not set(before.values()) & set(after.values())


def test_settling_estimate_change_misses_every_key(run):
    before = keys(run)
    for vector in run.settle_rate:
        run.settle_rate[vector] *= 1.01
    after = keys(run)
    assert not set(before.values()) & set(after.values())


def test_margin_change_misses_every_key(run, monkeypatch):
    before = keys(run)
    monkeypatch.setattr(characterize, "MARGIN", 1.6)
    after = keys(run)
    assert not set(before.values()) & set(after.values())


def test_one_vector_rate_moves_only_its_points(run):
    before = keys(run)
    changed = characterize.vector_key({"A": 0, "B": 1})
    run.settle_rate[changed] *= 2
    after = keys(run)
    calibration = run.calibration_point()
    for point, key in before.items():
        levels, final = run._levels(point[0], point[1], point[2])
        # the calibration run's stop time also takes the rate of the vector it ends in
        moved = characterize.vector_key(levels) == changed or (
            point[3:] == calibration and characterize.vector_key(final) == changed)
        assert (after[point] != key) == moved, point


def test_keys_do_not_depend_on_order(run):
    forward = keys(run)
    backward = keys(run, list(reversed(points(run))))
    assert forward == backward


def test_calibration_point_does_not_use_the_stop_rate(run):
    slew, load = run.calibration_point()
    pin, side = run._states()[0]
    calibration = run.cache_key(pin, side, "rise", slew, load)[0]
    other = run.cache_key(pin, side, "rise", run.kit_slews[0], load)[0]
    run.post_rate[(pin, side, "rise")] *= 3
    assert run.cache_key(pin, side, "rise", slew, load)[0] == calibration
    assert run.cache_key(pin, side, "rise", run.kit_slews[0], load)[0] != other


def test_point_before_truth_table_fails(run):
    run.table = None
    with pytest.raises(characterize.CharError, match="truth-table pass"):
        run.cache_key(*points(run)[0])


# ---------------------------------------------------------------- envelope
# Two states whose delays cross between the load columns. In the first column
# the faster state has the larger slew, so the slowest-delay rule and the
# envelope differ there.
STATE_B0 = {"delay": [[26.0, 30.0], [27.0, 31.0]], "slew": [[34.0, 40.0], [35.0, 41.0]]}
STATE_B1 = {"delay": [[24.0, 32.0], [25.0, 33.0]], "slew": [[38.0, 60.0], [36.0, 61.0]]}


@pytest.mark.parametrize("order", [(STATE_B0, STATE_B1), (STATE_B1, STATE_B0)])
def test_envelope_takes_delay_and_slew_separately(order):
    delay = characterize.envelope([state["delay"] for state in order])
    slew = characterize.envelope([state["slew"] for state in order])
    assert delay == [[26.0, 32.0], [27.0, 33.0]]
    assert slew == [[38.0, 60.0], [36.0, 61.0]]


def test_envelope_differs_from_slowest_state_slew():
    states = (STATE_B0, STATE_B1)
    slowest = [[max(states, key=lambda state: state["delay"][i][j])["slew"][i][j] for j in (0, 1)]
               for i in (0, 1)]
    assert slowest == [[34.0, 60.0], [35.0, 61.0]]
    assert characterize.envelope([state["slew"] for state in states]) != slowest


def test_envelope_of_nothing_or_ragged_tables_fails():
    with pytest.raises(characterize.CharError):
        characterize.envelope([])
    with pytest.raises(characterize.CharError):
        characterize.envelope([[[1.0, 2.0]], [[1.0], [2.0]]])


@pytest.mark.parametrize("swap", [False, True])
def test_kink_axes(swap):
    across_load = [[[1, 5], [1, 5]], [[2, 4], [2, 4]]]
    across_slew = [[[1, 1], [5, 5]], [[2, 2], [4, 4]]]
    none = [[[1, 1], [1, 1]], [[2, 2], [2, 2]]]
    both = [[[1, 5], [5, 5]], [[2, 4], [4, 1]]]
    pick = (lambda tables: tables[::-1]) if swap else (lambda tables: tables)
    assert characterize.kink_axes(pick(across_load)) == ("load",)
    assert characterize.kink_axes(pick(across_slew)) == ("slew",)
    assert characterize.kink_axes(pick(none)) == ("slew", "load")
    assert characterize.kink_axes(pick(both)) == ("slew", "load")
