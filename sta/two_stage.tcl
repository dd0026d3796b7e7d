# ------------------------------------------------------------------------------
# two_stage.tcl  time a two-stage trip-point case and write report_dcalc per stage
# ------------------------------------------------------------------------------
# WT_LIBS     Liberty files in link order
# WT_NETLIST  Verilog of module top with instances u1 and u2
# WT_OUT      folder for u1.dcalc, u2.dcalc and path.txt

foreach liberty $::env(WT_LIBS) {
  read_liberty $liberty
}
read_verilog $::env(WT_NETLIST)
link_design top

set_input_transition 40 [all_inputs]
set_load 2.0 [all_outputs]
foreach stage {u1 u2} {
  report_dcalc -from $stage/A -to $stage/Y -digits 6 > $::env(WT_OUT)/$stage.dcalc
}
report_checks -unconstrained -rise_from [all_inputs] -fields {slew input_pins} -digits 6 > $::env(WT_OUT)/path.txt
puts "wiretrip: script ended"
exit
