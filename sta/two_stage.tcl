# ------------------------------------------------------------------------------
# two_stage.tcl  time a two-stage case and write report_dcalc per stage
# ------------------------------------------------------------------------------
# WT_LIBS         Liberty files in link order
# WT_NETLIST      Verilog of module top with instances u1 and u2
# WT_INPUT_SLEW   ps on every input
# WT_OUTPUT_LOAD  fF on every output
# WT_OUT          folder for u1.dcalc, u2.dcalc and path.txt

foreach liberty $::env(WT_LIBS) {
  read_liberty $liberty
}
# Fix the command units at ps and fF, which OpenSTA otherwise takes from the
# first library read (1ns and 1pF for sky130).
set_cmd_units -time ps -capacitance fF
read_verilog $::env(WT_NETLIST)
link_design top

set_input_transition $::env(WT_INPUT_SLEW) [all_inputs]
set_load $::env(WT_OUTPUT_LOAD) [all_outputs]
foreach stage {u1 u2} {
  report_dcalc -from $stage/A -to $stage/Y -digits 6 > $::env(WT_OUT)/$stage.dcalc
}
report_checks -unconstrained -rise_from [all_inputs] -fields {slew input_pins} -digits 6 > $::env(WT_OUT)/path.txt
puts "wiretrip: script ended"
exit
