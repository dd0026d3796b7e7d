# tests/cases/chains/bad_nine_stages.toml  one stage past the longest chain
[[chain]]
name = "bad_long"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
]
