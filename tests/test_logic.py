# ----------------------------------------------------------------------------
# test_logic.py  functions, truth tables, arcs and side states
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT  # noqa: F401
from wiretrip import logic


def table_from(function, inputs, output="Y"):
    parsed = logic.Function(function)
    table = logic.TruthTable(inputs, [output])
    for vector in table.vectors():
        table.rows[vector] = {output: int(parsed(table.assignment(vector)))}
    return table


@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 1}, False),
    ("A'", {"A": 0}, True),
    ("A * B + C", {"A": 0, "B": 1, "C": 1}, True),
    ("A + B * C", {"A": 0, "B": 1, "C": 0}, False),
    ("A B | C", {"A": 1, "B": 1, "C": 0}, True),
    ("A ^ B * C", {"A": 1, "B": 1, "C": 0}, False),
    ("!(A1 & A2 | B1 & B2)", {"A1": 1, "A2": 1, "B1": 0, "B2": 0}, False),
    ("(!A * !B) + (!A * !C) + (!B * !C)", {"A": 0, "B": 1, "C": 0}, True),
])
def test_function_values(text, values, expected):
    assert logic.Function(text)(values) is expected


@pytest.mark.parametrize("text", ["A +", "(A * B", "A ) B", "", "A # B", "* A"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.Function(text)(dict(A=1, B=1))


def test_missing_pin_fails():
    with pytest.raises(logic.LogicError):
        logic.Function("A * B")({"A": 1})


def test_aoi22_states():
    table = table_from("!(A1 * A2 + B1 * B2)", ["A1", "A2", "B1", "B2"])
    arcs = logic.arcs(table)
    assert [(arc.input, len(arc.states), arc.sense) for arc in arcs] == [
        ("A1", 3, "negative_unate"), ("A2", 3, "negative_unate"),
        ("B1", 3, "negative_unate"), ("B2", 3, "negative_unate")]
    assert arcs[0].states[0].when == "(A2 * !B1 * !B2)"


def test_xor_default_arc_is_non_unate():
    arcs = logic.arcs(table_from("A ^ B", ["A", "B"]))
    assert arcs[0].sense == "non_unate"
    senses = {state.when: state.sense for state in arcs[0].states}
    assert senses == {"(!B)": "positive_unate", "(B)": "negative_unate"}
    negative = next(state for state in arcs[0].states if state.sense == "negative_unate")
    assert arcs[0].in_edge(negative, "rise") == "fall"


def test_fax1_state_count():
    inputs = ["A", "B", "CI"]
    table = logic.TruthTable(inputs, ["CON", "SN"])
    con = logic.Function("(!A * !B) + (!A * !CI) + (!B * !CI)")
    sn = logic.Function("(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)")
    for vector in table.vectors():
        values = table.assignment(vector)
        table.rows[vector] = {"CON": int(con(values)), "SN": int(sn(values))}
    assert sum(len(arc.states) for arc in logic.arcs(table)) == 18


def test_compare_finds_disagreement():
    table = table_from("!(A * B)", ["A", "B"])
    logic.compare(table, {"Y": "(!A) + (!B)"})
    table.rows[(1, 1)]["Y"] = 1
    with pytest.raises(logic.LogicError, match="disagrees"):
        logic.compare(table, {"Y": "(!A) + (!B)"})


def test_function_string_round_trip():
    table = table_from("A ^ B", ["A", "B"])
    text = logic.function_string(table, "Y")
    assert text == "(!A * B) + (A * !B)"
    logic.compare(table, {"Y": text})
