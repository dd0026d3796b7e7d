# ----------------------------------------------------------------------------
# test_stepstudy.py  held-out moves between maximum steps
# ----------------------------------------------------------------------------

import pytest

from wiretrip import nldm, stepstudy

KEY = ("sky130_fd_sc_hd__inv_1", "Y", "A", None, "cell_fall")


def _result(spice, unit="1ns"):
    points = [[0.02, 0.001, spice[0]], [0.9, 0.1, spice[1]]]
    heldout = {f"heldout_{kind}_{edge}": points for kind in ("delay", "slew") for edge in ("rise", "fall")}
    units = {"time_unit": unit, "capacitive_load_unit": [1, "pf"]}
    return {"cell": KEY[0], "inputs": ["A"], "header": {"units": units},
            "arcs": [{"input": "A", "output": "Y", "default": heldout, "states": []}]}


def _tables():
    """A 1 ns and 1 pF table as read_tables() gives it, in ps and fF."""
    table = nldm.Table([10.0, 1000.0], [0.5, 200.0], [[10.0, 50.0], [200.0, 400.0]])
    return {KEY[:4] + (kind,): table for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def test_errors_are_in_picoseconds():
    errors = stepstudy.heldout_errors(_result([0.0150, 0.3]), _tables())
    in_ns = nldm.Table([0.01, 1.0], [0.0005, 0.2], [[0.010, 0.050], [0.200, 0.400]])
    expected = (in_ns.lookup(0.02, 0.001) - 0.0150) * 1000
    assert errors[(KEY, 0.02, 0.001)] == pytest.approx(expected, rel=1e-9)


def test_largest_move_in_both_orders():
    reference = {"a": 0.0, "b": 0.0}
    assert stepstudy.largest_move(reference, {"a": 0.15, "b": -0.25}) == (-0.25, "b")
    assert stepstudy.largest_move(reference, {"a": -0.25, "b": 0.15}) == (-0.25, "a")


def test_limit_is_strict():
    rows = [{"step_ps": 2, "within": True}, {"step_ps": 5, "within": abs(0.2) < stepstudy.MOVE_LIMIT_PS},
            {"step_ps": 10, "within": abs(0.1999) < stepstudy.MOVE_LIMIT_PS}]
    assert rows[1]["within"] is False
    assert stepstudy.chosen_step(rows) == 10


def test_different_points_or_no_points_fail():
    with pytest.raises(stepstudy.StudyError, match="different held-out points"):
        stepstudy.largest_move({"a": 0.0}, {"b": 0.0})
    with pytest.raises(stepstudy.StudyError):
        stepstudy.largest_move({}, {})


def test_missing_table_or_unit_fails():
    with pytest.raises(stepstudy.StudyError, match="missing"):
        stepstudy.heldout_errors(_result([0.015, 0.3]), {})
    broken = _result([0.015, 0.3])
    del broken["header"]["units"]["time_unit"]
    with pytest.raises(Exception, match="time unit"):
        stepstudy.heldout_errors(broken, _tables())


def test_missing_build_fails(tmp_path):
    with pytest.raises(stepstudy.StudyError):
        stepstudy.study([str(tmp_path / "a"), str(tmp_path / "b")], "tt_025C_1v80", ["sky130_fd_sc_hd__inv_1"])


# ---------------------------------------------------------------- run-control comparison
def _builds(monkeypatch, found):
    monkeypatch.setattr(stepstudy, "build_errors", lambda build, corner, cells: found[build])
    monkeypatch.setattr(stepstudy, "build_tables", lambda build, corner, cells: (build, (1000.0, 1000.0)))
    monkeypatch.setattr(stepstudy, "table_moves", lambda reference, candidate, scale: (0.5, 100.0, (KEY, 0.01, 0.2)))


@pytest.mark.parametrize("move, within", [(0.199, True), (0.201, False), (-0.201, False)])
def test_compare_limit_on_both_sides(monkeypatch, move, within):
    _builds(monkeypatch, {"before": ({"a": 0.5, "b": -0.1}, 900.0, 10, 1e-11),
                          "after": ({"a": 0.5 + move, "b": -0.1}, 760.0, 12, 1e-11)})
    rows = stepstudy.compare("before", ["after"], "tt_025C_1v80", ["x"])
    assert rows[0]["move_ps"] == 0.0 and rows[0]["within"]
    assert rows[1]["move_ps"] == pytest.approx(move) and rows[1]["at"] == "a"
    assert rows[1]["within"] is within
    assert (rows[0]["cpu_s"], rows[1]["cpu_s"], rows[1]["runs"]) == (900.0, 760.0, 12)


@pytest.mark.parametrize("moves", [(0.05, -0.15), (-0.15, 0.05)])
def test_compare_takes_the_largest_move_in_both_orders(monkeypatch, moves):
    _builds(monkeypatch, {"before": ({"a": 0.0, "b": 0.0}, 1.0, 1, 1e-11),
                          "after": ({"a": moves[0], "b": moves[1]}, 1.0, 1, 1e-11)})
    row = stepstudy.compare("before", ["after"], "tt_025C_1v80", ["x"])[1]
    assert row["move_ps"] == -0.15 and row["at"] == ("b" if moves[1] == -0.15 else "a")


def test_compare_without_builds_or_with_a_missing_one_fails(tmp_path):
    with pytest.raises(stepstudy.StudyError, match="beside its reference"):
        stepstudy.compare(str(tmp_path), [], "tt_025C_1v80", ["sky130_fd_sc_hd__inv_1"])
    with pytest.raises(stepstudy.StudyError, match="no characterisation result"):
        stepstudy.compare(str(tmp_path / "a"), [str(tmp_path / "b")], "tt_025C_1v80", ["sky130_fd_sc_hd__inv_1"])


# ---------------------------------------------------------------- table entries
NS_PF = (1000.0, 1000.0)            # ps and fF per unit of a 1 ns and 1 pF library


def _entries(values, index_1=(0.01, 1.0), index_2=(0.0005, 0.2)):
    """A 1 ns and 1 pF table given in its own units, as read_tables() gives it in ps and fF."""
    return {KEY: nldm.Table([1000 * value for value in index_1], [1000 * value for value in index_2],
                            [[1000 * value for value in row] for row in values])}


@pytest.mark.parametrize("order", [(0.0012, -0.0008), (-0.0008, 0.0012)])
def test_table_move_in_ps_takes_the_largest_in_both_orders(order):
    reference = _entries([[0.010, 0.050], [0.200, 0.400]])
    candidate = _entries([[0.010 + order[0], 0.050], [0.200, 0.400 + order[1]]])
    move, value, (key, slew, load) = stepstudy.table_moves(reference, candidate, NS_PF)
    # 1.2 ps on a 1 ns library; the point is given in the library's units, as the held-out points are
    assert move == pytest.approx(1.2)
    where = (0.01, 0.0005, 10.0) if order[0] > 0 else (1.0, 0.2, 400.0)
    assert (slew, load) == pytest.approx(where[:2], rel=1e-12) and value == pytest.approx(where[2])


def test_table_move_only_at_shared_index_points():
    reference = _entries([[0.010, 0.050], [0.200, 0.400]])
    refined = _entries([[0.010, 0.030, 0.050], [0.200, 0.900, 0.401]], index_2=(0.0005, 0.01, 0.2))
    move, _, (_, slew, load) = stepstudy.table_moves(reference, refined, NS_PF)
    assert move == pytest.approx(1.0) and (slew, load) == pytest.approx((1.0, 0.2), rel=1e-12)


def test_table_move_without_shared_points_or_tables_fails():
    with pytest.raises(stepstudy.StudyError, match="share no index point"):
        stepstudy.table_moves(_entries([[1, 2], [3, 4]]), _entries([[1, 2], [3, 4]], index_1=(0.02, 2.0)), NS_PF)
    with pytest.raises(stepstudy.StudyError, match="different tables"):
        stepstudy.table_moves(_entries([[1, 2], [3, 4]]), {}, NS_PF)
