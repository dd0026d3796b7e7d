# tests/cases/chains/bad_other_load.toml  other_load on a cell with one output
[[chain]]
name = "bad_other"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0, other_load = 2.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
]
