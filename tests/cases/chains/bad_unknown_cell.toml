# tests/cases/chains/bad_unknown_cell.toml  a cell that is not one of the 24
[[chain]]
name = "bad_cell"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "NOR2xp33_ASAP7_75t_R", input = "A", ties = { B = 0 }, load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
]
