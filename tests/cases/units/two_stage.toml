# ------------------------------------------------------------------------------
# two_stage.toml  sky130 units case: netlist, library, port slew and load
# ------------------------------------------------------------------------------

netlist     = "two_stage.v"
kit         = "sky130hd"
process     = "tt"           # the kit's shipped tt_025C_1v80 library: 1ns, 1pF
input_slew  = 42.0           # ps, set_input_transition on every input
output_load = 2.5            # fF, set_load on every output
