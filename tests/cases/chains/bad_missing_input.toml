# tests/cases/chains/bad_missing_input.toml  an input that the cell lacks
[[chain]]
name = "bad_input"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "XOR2xp5_ASAP7_75t_R", input = "C", ties = { B = 0 }, load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
]
