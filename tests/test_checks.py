# ----------------------------------------------------------------------------
# test_checks.py  held-out gate and pending-list rules
# ----------------------------------------------------------------------------

import json

import pytest

from conftest import ROOT  # noqa: F401
from wiretrip import checks, nldm


def test_bound_is_larger_of_pct_and_floor():
    assert checks.bound(100.0) == pytest.approx(5.0)
    assert checks.bound(20.0) == pytest.approx(2.0)


@pytest.mark.parametrize("table, spice, ok", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    (11.99, 10.0, True), (12.01, 10.0, False), (8.01, 10.0, True), (7.99, 10.0, False),
])
def test_just_inside_and_past_the_limit(table, spice, ok):
    assert (checks.worst([(10, 1, table, spice)])["ratio"] <= 1.0) is ok


def test_worst_picked_in_both_orders():
    small = (10, 1, 101.0, 100.0)
    large = (20, 2, 104.0, 100.0)
    assert checks.worst([small, large])["slew"] == 20
    assert checks.worst([large, small])["slew"] == 20


def test_worst_judged_against_each_bound():
    # 3 ps on 100 ps is 0.6 of its bound; 1.5 ps on 10 ps is 0.75 of the 2 ps floor
    first = (10, 1, 103.0, 100.0)
    second = (20, 2, 11.5, 10.0)
    assert checks.worst([first, second])["slew"] == 20
    assert checks.worst([second, first])["slew"] == 20


def test_empty_or_garbled_points_fail():
    with pytest.raises(checks.CheckError):
        checks.worst([])
    with pytest.raises(checks.CheckError):
        checks.worst([(10, 1, float("nan"), 100.0)])
    with pytest.raises(checks.CheckError):
        checks.worst([(10, 1, "12", 100.0)])


def _result(points=((7.0, 1.0, 20.0), (30.0, 3.0, 36.5)), unit="1ps", cap=(1.0, "ff")):
    points = [list(point) for point in points]
    heldout = {f"{kind}_{edge}": points for kind in ("delay", "slew") for edge in ("rise", "fall")}
    default = {f"heldout_{key}": value for key, value in heldout.items()}
    return {"cell": "INVx1_ASAP7_75t_R", "corner": "tt_0p70v_25c", "inputs": ["A"], "outputs": ["Y"],
            "header": {"units": {"time_unit": unit, "capacitive_load_unit": list(cap)}},
            "arcs": [{"input": "A", "output": "Y", "states": [], "default": default}]}


def _tables(values, scale=1.0):
    """The same table in every kind, read_tables() style in ps and fF; scale is ps and fF per unit
    of the library whose values and indices are given."""
    table = nldm.Table([5 * scale, 10 * scale, 40 * scale], [0.5 * scale, 2 * scale, 4 * scale],
                       [[value * scale for value in row] for row in values])
    kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    return {("INVx1_ASAP7_75t_R", "Y", "A", None, kind): table for kind in kinds}


def test_heldout_rows_pass_and_miss():
    flat = [[20.0, 20.0, 40.0], [20.0, 20.0, 40.0], [40.0, 40.0, 40.0]]
    rows = checks.heldout_rows(_result(), _tables(flat))
    assert len(rows) == 4
    assert all(row["pass"] for row in rows), rows
    shifted = [[23.0, 23.0, 40.0], [23.0, 23.0, 40.0], [40.0, 40.0, 40.0]]
    assert not any(row["pass"] for row in checks.heldout_rows(_result(), _tables(shifted)))


@pytest.mark.parametrize("spice, passes", [
    (0.02 - 0.00199, True), (0.02 - 0.00201, False),      # 2 ps floor on a 20 ps value
    (0.1 / 1.0499, True), (0.1 / 1.0501, False),          # 5 % of a 95 ps value
])
def test_heldout_bound_is_taken_in_picoseconds(spice, passes):
    """A 1 ns and 1 pF library whose tables are read in ps and fF, on both sides of the floor and of
    the percentage; read as bare numbers, each of these errors would pass against a floor of 2 ns."""
    table = [[0.02, 0.02, 0.1], [0.02, 0.02, 0.1], [0.1, 0.1, 0.1]]
    point = (7.0, 1.0, spice) if spice < 0.05 else (40.0, 4.0, spice)
    rows = checks.heldout_rows(_result((point,), unit="1ns", cap=(1.0, "pf")), _tables(table, 1000.0))
    expected = (nldm.Table([5, 10, 40], [0.5, 2, 4], table).lookup(*point[:2]) - spice) * 1000
    assert rows[0]["error_ps"] == pytest.approx(expected, rel=1e-6), "held-out errors must be taken in ps in a 1 ns library"
    assert all(row["pass"] == passes for row in rows), "held-out errors must be taken in ps in a 1 ns library"


def test_result_without_time_unit_fails():
    result = _result()
    del result["header"]
    with pytest.raises(checks.CheckError, match="time unit"):
        checks.heldout_rows(result, _tables([[20.0] * 3] * 3))


def test_result_without_capacitance_unit_fails():
    for cap in (None, (1.0, "pv"), ("one", "pf")):
        result = _result()
        if cap is None:
            del result["header"]["units"]["capacitive_load_unit"]
        else:
            result["header"]["units"]["capacitive_load_unit"] = list(cap)
        with pytest.raises(checks.CheckError, match="capacitance unit"):
            checks.heldout_rows(result, _tables([[20.0] * 3] * 3))


def test_heldout_load_is_taken_in_femtofarads():
    """A held-out load of 2 pF on a table read in fF; taken as 2 fF, it would be extrapolated far
    below the load index and miss."""
    table = nldm.Table([5, 10, 40], [500, 2000, 4000], [[20.0, 40.0, 40.0], [20.0, 40.0, 40.0], [40.0] * 3])
    tables = {("INVx1_ASAP7_75t_R", "Y", "A", None, kind): table
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    rows = checks.heldout_rows(_result(((7.0, 2.0, 40.0),), cap=(1.0, "pf")), tables)
    assert all(row["pass"] and row["error_ps"] == pytest.approx(0.0, abs=1e-9) for row in rows)
    assert rows[0]["load"] == 2.0, "the held-out point is reported in the library's units"
    rows = checks.heldout_rows(_result(((7.0, 2.0, 40.0),), cap=(1.0, "ff")), tables)
    assert not any(row["pass"] for row in rows)


def test_table_missing_from_library_fails():
    tables = _tables([[20.0] * 3] * 3)
    tables.pop(("INVx1_ASAP7_75t_R", "Y", "A", None, "cell_fall"))
    with pytest.raises(checks.CheckError, match="missing"):
        checks.heldout_rows(_result(), tables)


def test_missing_and_garbled_result_fail(tmp_path):
    with pytest.raises(checks.CheckError):
        checks.load_result(str(tmp_path / "none.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(checks.CheckError):
        checks.load_result(str(garbled))
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"cell": "X"}))
    with pytest.raises(checks.CheckError):
        checks.load_result(str(partial))


def test_pending_rows_and_accuracy_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nwiretrip:liberty:XOR2xp5_ASAP7_75t_R/tt_0p70v_25c/present  4.1 % held out\n"
                    "plan:resolver  not built yet\n")
    rows = checks.pending_rows(str(path))
    assert [key for key, _ in rows] == ["wiretrip:liberty:XOR2xp5_ASAP7_75t_R/tt_0p70v_25c/present",
                                        "plan:resolver"]
    assert checks.accuracy_rows(rows) == []
    assert checks.accuracy_rows([("wiretrip:arcs", "x"), ("wiretrip_extremes:reference:tt", "y"),
                                 ("own:heldout", "z")]) == [("wiretrip:arcs", "x"),
                                                            ("wiretrip_extremes:reference:tt", "y"),
                                                            ("own:heldout", "z")]


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:resolver\n")
    with pytest.raises(checks.CheckError):
        checks.pending_rows(str(path))
    with pytest.raises(checks.CheckError):
        checks.pending_rows(str(tmp_path / "absent"))


def test_failure_record_read_and_garbled(tmp_path):
    assert checks.failures(str(tmp_path), "tt_0p70v_25c") == {}
    folder = tmp_path / "char" / "tt_0p70v_25c"
    folder.mkdir(parents=True)
    (folder / "failed.json").write_text('{"FAx1_ASAP7_75t_L": "Timestep too small"}')
    assert checks.failures(str(tmp_path), "tt_0p70v_25c") == {"FAx1_ASAP7_75t_L": "Timestep too small"}
    (folder / "failed.json").write_text('{"FAx1_ASAP7_75t_L": ')
    with pytest.raises(checks.CheckError):
        checks.failures(str(tmp_path), "tt_0p70v_25c")
    (folder / "failed.json").write_text('["FAx1_ASAP7_75t_L"]')
    with pytest.raises(checks.CheckError):
        checks.failures(str(tmp_path), "tt_0p70v_25c")
