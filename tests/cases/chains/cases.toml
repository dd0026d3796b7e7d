# tests/cases/chains/cases.toml  chains for the timing tests, on the committed
# tt_0p70v_25c sample

# DR-9 and DR-10: an XOR2xp5 with B at 0 between two inverters
[[chain]]
name = "xor_b0"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 40
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.5 },
  { cell = "XOR2xp5_ASAP7_75t_R", input = "A", ties = { B = 0 }, load = 5.76 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 2.0 },
]

# DR-11: NAND2xp5 is taken out of the case library
[[chain]]
name = "nand_gone"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 20
stages = [
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
  { cell = "NAND2xp5_ASAP7_75t_R", input = "A", ties = { B = 1 }, load = 1.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.0 },
]

# DR-8 and the second simulation: BUFx8 first, driven by the ideal ramp
[[chain]]
name = "buf_first"
corner = "tt_0p70v_25c"
range = "in"
input_slew = 40
stages = [
  { cell = "BUFx8_ASAP7_75t_R", input = "A", load = 10.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 2.0 },
  { cell = "INVx1_ASAP7_75t_R", input = "A", load = 1.5 },
]
