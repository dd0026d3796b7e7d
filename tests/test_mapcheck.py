# ----------------------------------------------------------------------------
# test_mapcheck.py  mapped netlist holds library cells only
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT  # noqa: F401
from wiretrip import mapcheck

LIBRARY = {"INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"}
NETLIST = """module adder(a, b, y);
  input a;
  input b;
  output y;
  wire n1;
  INVx1_ASAP7_75t_R _1_ (
    .A(a),
    .Y(n1)
  );
  NAND2xp5_ASAP7_75t_R _2_ (.A(n1), .B(b), .Y(y));
  INVx1_ASAP7_75t_R _3_ (.A(b), .Y());
endmodule
"""


def test_counts_library_cells():
    assert mapcheck.cells_used(NETLIST, LIBRARY) == {"INVx1_ASAP7_75t_R": 2, "NAND2xp5_ASAP7_75t_R": 1}


def test_unmapped_cell_fails():
    with pytest.raises(mapcheck.MapError, match=r"\$_AND_"):
        mapcheck.cells_used(NETLIST.replace("NAND2xp5_ASAP7_75t_R _2_", "\\$_AND_ _2_"), LIBRARY)


def test_empty_netlist_fails():
    with pytest.raises(mapcheck.MapError):
        mapcheck.cells_used("module adder(a);\n  input a;\nendmodule\n", LIBRARY)
