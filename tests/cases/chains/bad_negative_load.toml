# tests/cases/chains/bad_negative_load.toml  a negative load
[[chain]]
name = "bad_load"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = -0.5 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
]
