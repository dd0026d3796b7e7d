# tests/cases/chains/bad_negative_other_load.toml  a negative capacitor on FAx1's other output
[[chain]]
name = "bad_other_negative"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "FAx1_ASAP7_75t_R", input = "A", output = "SN", ties = { B = 1, CI = 0 }, load = 0.5, other_load = -0.1 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.5 },
]
