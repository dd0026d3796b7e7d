# tests/cases/chains/bad_other_load_word.toml  other_load that is not a number
[[chain]]
name = "bad_other_word"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "FAx1_ASAP7_75t_R", input = "A", output = "SN", ties = { B = 1, CI = 0 }, load = 0.5, other_load = "2.3 fF" },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.5 },
]
