# ------------------------------------------------------------------------------
# time_mapped.tcl  time a mapped netlist on a written library
# ------------------------------------------------------------------------------

set liberty $::env(WT_LIBERTY)
set netlist $::env(WT_NETLIST)
set top     $::env(WT_TOP)

read_liberty $liberty
# Fix the command units at ps and fF, which OpenSTA otherwise takes from the
# first library read (1ns and 1pF for sky130).
set_cmd_units -time ps -capacitance fF
read_verilog $netlist
link_design $top

# unconstrained combinational timing
set_input_transition 20 [all_inputs]
set_load 2.0 [all_outputs]
report_checks -unconstrained -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -unconstrained -path_delay min -digits 3
puts "wiretrip: script ended"
exit
