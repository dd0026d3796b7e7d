# ------------------------------------------------------------------------------
# read_formats.tcl  read written Liberty, and a chain's Verilog and SPEF
# ------------------------------------------------------------------------------
# WT_LIBS     Liberty files to read, in order
# WT_VERILOG  optional: chain netlist, linked as WT_TOP, then WT_SPEF is read

foreach liberty $::env(WT_LIBS) {
  read_liberty $liberty
}
# Fix the command units at ps and fF, which OpenSTA otherwise takes from the
# first library read (1ns and 1pF for sky130).
set_cmd_units -time ps -capacitance fF
if {[info exists ::env(WT_VERILOG)] && $::env(WT_VERILOG) ne ""} {
  read_verilog $::env(WT_VERILOG)
  link_design $::env(WT_TOP)
  read_spef $::env(WT_SPEF)
}
puts "wiretrip: script ended"
exit
