# ------------------------------------------------------------------------------
# chain.toml  sky130 chain timed on the committed tt_025C_1v80 sample
# ------------------------------------------------------------------------------
# Slew in ps and loads in fF, every stage well inside its table.

[[chain]]
name = "units_chain"
corner = "tt_025C_1v80"
range = "in"
input_slew = 60
stages = [
  { cell = "sky130_fd_sc_hd__inv_1", input = "A", load = 3 },
  { cell = "sky130_fd_sc_hd__nand2_1", input = "B", ties = { A = 1 }, load = 5 },
  { cell = "sky130_fd_sc_hd__xor2_1", input = "A", ties = { B = 0 }, load = 4 },
  { cell = "sky130_fd_sc_hd__inv_1", input = "A", load = 6 },
]
