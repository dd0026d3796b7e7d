# ----------------------------------------------------------------------------
# test_run_control.py  options line, point-only run times, cache keys
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import BUILD, CASES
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
    # made-up stop rates, unequal per state and edge, as the calibration runs would give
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
    assert spice.options_line() == (".options rshunt=1e10 klu method=gear reltol=1e-3 abstol=1e-9 chgtol=1e-16 "
                                    "trtol=0.15 noopiter")


def test_tran_line_carries_the_maximum_step_and_starts_from_the_operating_point(run):
    point = points(run)[5]
    params, post, attempts = run.first_attempt(*point)
    tran = run.commands(params, post, point[0], point[2], point[3])[-1]
    assert tran.startswith("tran 1e-12 ") and tran.endswith(" 0 2e-12")
    assert "uic" not in tran


def test_deck_holds_dc_supplies_and_inputs_that_start_at_their_level(run):
    lines = run.deck_text.splitlines()
    assert "vdd VDD 0 {vdd}" in lines
    assert ".param tlead=2e-11" in lines
    assert "v_a A 0 pwl(0 {vdd*s_a} {tlead} {vdd*s_a} {tlead+tfull} {vdd*(s_a+d_a-2*s_a*d_a)})" in lines
    assert not any("tramp" in line or "tsettle" in line for line in lines)


def test_stop_time_is_the_lead_the_ramp_and_the_time_after_it():
    assert characterize.stop_time(100e-12, 30e-12) == pytest.approx(150e-12, rel=1e-12)


def test_calibration_point_gets_five_runs_from_the_rate_floor_and_others_two(run):
    slew, load = run.calibration_point()
    pin, side = run._states()[0]
    params, post, attempts = run.first_attempt(pin, side, "rise", slew, load)
    assert attempts == characterize.CALIBRATION_ATTEMPTS == 5
    assert post == characterize.post_time(run.control["rate_floor"], run._cap(load), run.control)
    params, post, attempts = run.first_attempt(pin, side, "rise", run.kit_slews[0], load)
    assert attempts == 2
    assert post == characterize.post_time(run.post_rate[(pin, side, "rise")], run._cap(load), run.control)


# ---------------------------------------------------------------- keys
def test_max_step_change_misses_every_key(run, monkeypatch):
    before = keys(run)
    monkeypatch.setattr(run, "max_step", 1.5e-12)
    after = keys(run)
    assert len(before) == len(points(run))
    assert not set(before.values()) & set(after.values())


def test_rate_floor_change_misses_every_calibration_key_and_no_other(run, monkeypatch):
    before = keys(run)
    monkeypatch.setitem(run.control, "rate_floor", run.control["rate_floor"] * 1.01)
    after = keys(run)
    calibration = run.calibration_point()
    for point, key in before.items():
        assert (after[point] != key) == (point[3:] == calibration), point


def test_margin_change_misses_every_key(run, monkeypatch):
    before = keys(run)
    monkeypatch.setitem(run.control, "margin", 1.6)
    after = keys(run)
    assert not set(before.values()) & set(after.values())


def test_one_state_rate_moves_only_its_points(run):
    before = keys(run)
    changed = next(iter(run.post_rate))
    run.post_rate[changed] *= 2
    after = keys(run)
    calibration = run.calibration_point()
    for point, key in before.items():
        moved = point[:3] == changed and point[3:] != calibration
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


# ---------------------------------------------------------------- floors
# The two floors of each kit's [run] table, just inside and just past each.
@pytest.mark.parametrize("kit_name", ["asap7", "sky130hd"])
@pytest.mark.parametrize("rule, floor", [(characterize.post_time, "post_floor")])
def test_time_floor(kit_name, rule, floor):
    control = kit.Kit(kit_name).run_control
    cap = 10e-15
    # the rate at which margin x rate x cap + offset equals the floor
    rate = (control[floor] - control["offset"]) / (control["margin"] * cap)
    if rate <= 0:
        # the floor equals the offset (sky130's post_floor): it holds only for an output that needs no time
        assert rule(0.0, cap, control) == control[floor]
        assert rule(1.0, cap, control) > control[floor]
        return
    inside = rule(rate * (1 - 1e-3), cap, control)
    past = rule(rate * (1 + 1e-3), cap, control)
    assert inside == control[floor]
    assert past > control[floor]
    assert past == pytest.approx(control["margin"] * rate * (1 + 1e-3) * cap + control["offset"], rel=1e-12)


@pytest.mark.parametrize("kit_name", ["asap7", "sky130hd"])
def test_rate_floor(kit_name):
    control = kit.Kit(kit_name).run_control
    cap = 50e-15
    floor = control["rate_floor"]
    assert characterize.time_per_farad(floor * cap * (1 - 1e-3), cap, control) == floor
    assert characterize.time_per_farad(floor * cap * (1 + 1e-3), cap, control) == pytest.approx(floor * (1 + 1e-3))
    # an output that never left its rail needs no time and gets the floor
    assert characterize.time_per_farad(-5e-11, cap, control) == floor


def test_run_control_figures_of_each_kit():
    """ASAP7 keeps the figures its written Liberty was made with; sky130's come from its settling study."""
    assert kit.Kit("asap7").run_control == {"post_floor": 30e-12, "offset": 20e-12,
                                            "rate_floor": 10e3, "margin": 1.5, "extra_cap": 1e-15,
                                            "calibration": ("largest",)}
    sky = kit.Kit("sky130hd").run_control
    assert sky["rate_floor"] == 800 and sky["margin"] == 1.5 and sky["extra_cap"] == 1e-15
    assert sky["calibration"] == ("largest", "smallest")


def _description(tmp_path, key, value):
    text = open(os.path.join(CASES, "kits", "nokit.toml")).read()
    lines = [line for line in text.splitlines() if not line.startswith(f"{key} ")]
    if value is not None:
        lines.append(f"{key} = {value}")
    path = tmp_path / "nokit.toml"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("key, value, message", [
    ("rate_floor", None, "rate_floor is missing"),
    ("rate_floor", '"ten"', "not a time per farad"),
    ("rate_floor", "0", "not a time per farad"),
    ("margin", "0.99", "not a factor of at least 1"),
    ("margin", "true", "not a factor of at least 1"),
    ("extra_cap", "1e-6", "not a capacitance"),
    ("extra_cap", None, "extra_cap is missing"),
    ("post_floor", "-1e-9", "not a time in seconds"),
])
def test_garbled_or_missing_run_figure_fails(tmp_path, key, value, message):
    with pytest.raises(kit.KitError, match=message):
        kit.Spec(_description(tmp_path, key, value))


@pytest.mark.parametrize("value", [None, "[]", '["middle"]', '["smallest"]', '["smallest", "largest"]',
                                   '["largest", "largest"]', '"largest"'])
def test_garbled_or_missing_calibration_fails(tmp_path, value):
    with pytest.raises(kit.KitError, match="calibration"):
        kit.Spec(_description(tmp_path, "calibration", value))


def test_run_figures_just_inside_their_ranges_read(tmp_path):
    assert kit.Spec(_description(tmp_path, "margin", "1.0")).run_control["margin"] == 1.0
    assert kit.Spec(_description(tmp_path, "extra_cap", "0.999e-9")).run_control["extra_cap"] == 0.999e-9


# ---------------------------------------------------------------- stop-rate calibration
def _recorded(run, needed):
    """Stands in for the calibration runs: post_needed_s by slew, and the slews asked for."""
    asked = []

    def point(pin, side, edge, slew, load):
        asked.append(slew)
        return {"post_needed_s": needed[slew]}
    run.run_point = point
    run.simulate_point = point
    run.post_rate.clear()
    return asked


@pytest.mark.parametrize("order", [(2e-9, 9e-9), (9e-9, 2e-9)])
def test_stop_rate_takes_the_larger_of_both_ends(run, monkeypatch, order):
    monkeypatch.setitem(run.control, "calibration", ("largest", "smallest"))
    largest, smallest = max(run.kit_slews), min(run.kit_slews)
    load = run.calibration_point()[1]
    asked = _recorded(run, {largest: order[0], smallest: order[1]})
    pin, side = run._states()[0]
    rate = run._post_rate(pin, side, "rise", cached=True)
    assert asked == [largest, smallest]
    assert rate == pytest.approx(9e-9 / run._cap(load))
    assert run.calibration_points() == [(largest, load), (smallest, load)]


def test_stop_rate_of_the_largest_end_alone(run):
    assert run.control["calibration"] == ("largest",)
    largest, smallest = max(run.kit_slews), min(run.kit_slews)
    asked = _recorded(run, {largest: 2e-9, smallest: 9e-9})
    pin, side = run._states()[0]
    rate = run._post_rate(pin, side, "fall", cached=False)
    assert asked == [largest]
    assert rate == pytest.approx(2e-9 / run._cap(run.calibration_point()[1]))


def test_stop_rate_never_below_the_floor(run, monkeypatch):
    monkeypatch.setitem(run.control, "calibration", ("largest", "smallest"))
    largest, smallest = max(run.kit_slews), min(run.kit_slews)
    _recorded(run, {largest: -1.7e-10, smallest: 1e-15})
    pin, side = run._states()[0]
    assert run._post_rate(pin, side, "rise", cached=True) == run.control["rate_floor"]


def test_smallest_slew_calibration_point_does_not_use_the_stop_rate(run, monkeypatch):
    monkeypatch.setitem(run.control, "calibration", ("largest", "smallest"))
    load = run.calibration_point()[1]
    slew = min(run.kit_slews)
    pin, side = run._states()[0]
    calibration = run.cache_key(pin, side, "rise", slew, load)[0]
    other = run.cache_key(pin, side, "rise", slew, min(run.kit_loads))[0]
    run.post_rate[(pin, side, "rise")] *= 3
    assert run.cache_key(pin, side, "rise", slew, load)[0] == calibration
    assert run.cache_key(pin, side, "rise", slew, min(run.kit_loads))[0] != other
