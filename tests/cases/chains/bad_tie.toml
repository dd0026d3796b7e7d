# tests/cases/chains/bad_tie.toml  ties that block the driven input
[[chain]]
name = "bad_tie"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "NAND2xp5_ASAP7_75t_R", input = "A", ties = { B = 0 }, load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
]
