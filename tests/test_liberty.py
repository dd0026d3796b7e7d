# ----------------------------------------------------------------------------
# test_liberty.py  written Liberty reads back as written
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import BUILD
from wiretrip import liberty

SLEWS = [5.0, 20.0, 80.0]
LOADS = [1.0, 4.0]


def _tables(offset):
    return {f"{kind}_{edge}": [[offset + 10 * i + j + (2 if edge == "fall" else 0) + (5 if kind == "slew" else 0)
                                for j in range(2)] for i in range(3)]
            for kind in ("delay", "slew") for edge in ("rise", "fall")}


def result(cell="NAND2xp5_ASAP7_75t_R"):
    states = [{"side": "B=1", "when": "(B)", "sense": "negative_unate", "tables": _tables(1)}]
    arcs = [{"input": pin, "output": "Y", "sense": "negative_unate", "states": states
             if pin == "A" else [{**states[0], "when": "(A)"}], "default": _tables(1)} for pin in ("B", "A")]
    return {"cell": cell, "corner": "tt_0p70v_25c", "vdd": 0.7, "temp": 25,
            "header": {"thresholds": {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                                      "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                                      "slew_lower_threshold_pct_rise": 10, "slew_upper_threshold_pct_rise": 90,
                                      "slew_lower_threshold_pct_fall": 10, "slew_upper_threshold_pct_fall": 90},
                       "slew_derate": 1.0,
                       "units": {"time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA",
                                 "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1pW",
                                 "capacitive_load_unit": [1.0, "ff"]}},
            "area": 0.08748, "inputs": ["A", "B"], "outputs": ["Y"],
            "netlist_source": "ASAP7 kit netlists", "ports": {"power": "VDD", "ground": "VSS", "body": {}},
            "functions": {"Y": "(!A) + (!B)"}, "slews": SLEWS, "loads": LOADS,
            "pin_caps": {"A": {"rise": 0.5, "fall": 0.52}, "B": {"rise": 0.6, "fall": 0.58}}, "arcs": arcs}


def test_written_tables_read_back(tmp_path):
    path = liberty.write_cell(result(), str(tmp_path / "cell.lib"))
    tables = liberty.read_tables(path)
    assert len(tables) == 16
    table = tables[("NAND2xp5_ASAP7_75t_R", "Y", "A", "(B)", "fall_transition")]
    assert list(table.index_1) == SLEWS and list(table.index_2) == LOADS
    assert table.lookup(80.0, 4.0) == pytest.approx(1 + 20 + 1 + 2 + 5)
    text = open(path).read()
    assert "normalized_driver_waveform" not in text
    assert "rise_capacitance : 0.5;" in text and "capacitance : 0.51;" in text


def test_fixed_order(tmp_path):
    text = open(liberty.write_cell(result(), str(tmp_path / "cell.lib"))).read()
    order = [text.index(marker) for marker in ("pin (A)", "pin (B)", "pin (Y)", 'related_pin : "A"',
                                                 'when : "(B)"', 'related_pin : "B"')]
    assert order == sorted(order)


def test_merge_orders_cells_and_refuses_duplicates(tmp_path):
    first = liberty.write_cell(result("NAND2xp5_ASAP7_75t_R"), str(tmp_path / "b.lib"))
    second = liberty.write_cell(result("AOI22xp5_ASAP7_75t_R"), str(tmp_path / "a.lib"))
    merged = liberty.merge([first, second], str(tmp_path / "merged.lib"))
    assert liberty.cells_in(merged) == ["AOI22xp5_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
    assert len(liberty.read_tables(merged)) == 32
    with pytest.raises(liberty.LibertyError):
        liberty.merge([first, first], str(tmp_path / "twice.lib"))


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (y) { pin (A) { direction : input; } ")
    with pytest.raises(liberty.LibertyError):
        liberty.read_tables(str(path))


def test_built_library_has_no_driver_waveform():
    path = os.path.join(BUILD, "lib", "wiretrip_tt_0p70v_25c.lib")
    if not os.path.isfile(path):
        raise AssertionError(f"merged library missing: {path} (run make lib first)")
    assert "normalized_driver_waveform" not in open(path).read()
