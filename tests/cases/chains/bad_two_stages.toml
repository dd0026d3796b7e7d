# tests/cases/chains/bad_two_stages.toml  one stage short of the smallest chain
[[chain]]
name = "bad_short"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
]
