# ------------------------------------------------------------------------------
# time_chain.tcl  time one chain, tied or sensitised, and write its reports
# ------------------------------------------------------------------------------
# WT_PARAMS names a Tcl file, written by wiretrip/correlate.py, that sets:
#   wt_libs         Liberty files, merged library first
#   wt_verilog      chain netlist          wt_top  its module
#   wt_spef         chain parasitics       wt_replace  {instance lib/cell ...}
#   wt_input_slew   ps on chain_in         wt_output_load  fF on chain_out
#   wt_stages       {instance input output {pin value ...}} per stage
#   wt_mode         tied or sensitised     wt_out  folder for the reports
#   wt_export       1 to export the paths with write_path_spice, with
#                   wt_stubs (subcircuit stubs), wt_model (model card) and
#                   wt_power and wt_ground (the kit's supply ports)
#   wt_assigned     {pin rise|fall ps ...} set with set_assigned_transition
#                   (the audit's re-run), empty otherwise
#   wt_check_types  file for the max_slew and max_capacitance violators, or
#                   empty to leave that report out
# Per stage it writes INSTANCE.edges (every timing edge from the driven input
# to the output, in OpenSTA's order, with its sense, state and condition) and
# INSTANCE.dcalc; then path_rise.txt and path_fall.txt from report_checks.

source $::env(WT_PARAMS)

foreach liberty $wt_libs {
  read_liberty $liberty
}
# Fix the command units at ps and fF, which OpenSTA otherwise takes from the
# first library read (1ns and 1pF for sky130).
set_cmd_units -time ps -capacitance fF
read_verilog $wt_verilog
link_design $wt_top
foreach {instance cell} $wt_replace {
  replace_cell $instance $cell
}
read_spef $wt_spef

set_input_transition $wt_input_slew [get_ports chain_in]
set_load $wt_output_load [get_ports chain_out]
if {[info exists wt_assigned]} {
  foreach {pin edge slew} $wt_assigned {
    set_assigned_transition -$edge $slew [get_pins $pin]
  }
}

# true when a `when` condition holds under the stage's ties
proc cond_true {cond ties} {
  set text $cond
  foreach {pin value} $ties {
    regsub -all "\\m${pin}\\M" $text $value text
  }
  if {[regexp {[A-Za-z_]} $text]} {
    error "wiretrip: condition $cond names a pin without a tie"
  }
  set text [string map {"*" "&&" "+" "||"} $text]
  # the condition is the expression, so it is not braced
  return [expr $text]
}

foreach stage $wt_stages {
  lassign $stage instance input output ties
  set handle [open $wt_out/$instance.edges w]
  set edges [get_timing_edges -from $instance/$input -to $instance/$output]
  set conditional 0
  foreach edge $edges {
    if {[$edge cond] ne ""} {
      set conditional 1
    }
  }
  set number 0
  foreach edge $edges {
    set cond [$edge cond]
    if {$cond eq ""} {
      set state default
    } elseif {[cond_true $cond $ties]} {
      set state true
    } else {
      set state false
    }
    # sensitised: only the arc whose `when` holds stays enabled (design review
    # DR-10); a cell without `when` arcs keeps its one default arc
    if {$wt_mode eq "sensitised" && $conditional && $state ne "true"} {
      set_disable_timing $edge
    }
    puts $handle "$number\t[$edge sense]\t$state\t$cond"
    incr number
  }
  close $handle
}

foreach stage $wt_stages {
  lassign $stage instance input output
  report_dcalc -from $instance/$input -to $instance/$output -digits 6 > $wt_out/$instance.dcalc
}
report_checks -unconstrained -rise_from [get_ports chain_in] -to [get_ports chain_out] \
  -fields {slew input_pins} -digits 6 > $wt_out/path_rise.txt
report_checks -unconstrained -fall_from [get_ports chain_in] -to [get_ports chain_out] \
  -fields {slew input_pins} -digits 6 > $wt_out/path_fall.txt
# the limits are reported for the record and never gated; -violators lists
# each pin once, on its worse edge
if {[info exists wt_check_types] && $wt_check_types ne ""} {
  report_check_types -max_slew -max_capacitance -violators -digits 6 > $wt_check_types
}
# export the rising and the falling path for simulation: the stubs hold only
# the .subckt lines, because OpenSTA cannot read the kit's extracted bodies
# (design review DR-8)
if {[info exists wt_export] && $wt_export ne ""} {
  foreach edge {rise fall} {
    write_path_spice -path_args [list -${edge}_from [get_ports chain_in] -to [get_ports chain_out] \
      -unconstrained] -spice_file $wt_out/path_$edge -lib_subckt_file $wt_stubs \
      -model_file $wt_model -power $wt_power -ground $wt_ground -simulator ngspice
  }
}
puts "wiretrip: script ended"
exit
