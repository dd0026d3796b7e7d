# ------------------------------------------------------------------------------
# tests/cases/audit/sky130.toml  sky130 chains for the range audit, tt_025C_1v80
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- chains

# o21ai_1 past its largest load; its rising slew takes nand2_1 past 1.5 ns
[[chain]]
name       = "sky_load_origin"
corner     = "tt_025C_1v80"
range      = "overrun"
overrun_on = "both"
input_slew = 100
stages     = [
  { cell = "sky130_fd_sc_hd__inv_1",   input = "A",                                load = 5.0   },
  { cell = "sky130_fd_sc_hd__o21ai_1", input = "A1", ties = { A2 = 0, B1 = 1 },    load = 120.0 },
  { cell = "sky130_fd_sc_hd__nand2_1", input = "A",  ties = { B = 1 },             load = 8.0   },
  { cell = "sky130_fd_sc_hd__inv_1",   input = "A",                                load = 5.0   },
  { cell = "sky130_fd_sc_hd__inv_1",   input = "A",                                load = 200.0 },
]

# inv_1 rises to 1.74 ns inside its load index, xor2_1 reads it past 1.5 ns
[[chain]]
name       = "sky_slew_origin"
corner     = "tt_025C_1v80"
range      = "overrun"
overrun_on = "both"
input_slew = 100
stages     = [
  { cell = "sky130_fd_sc_hd__nand2_1", input = "A",  ties = { B = 1 },             load = 5.0   },
  { cell = "sky130_fd_sc_hd__inv_1",   input = "A",                                load = 160.0 },
  { cell = "sky130_fd_sc_hd__xor2_1",  input = "A",  ties = { B = 0 },             load = 10.0  },
  { cell = "sky130_fd_sc_hd__inv_1",   input = "A",                                load = 5.0   },
  { cell = "sky130_fd_sc_hd__inv_1",   input = "A",                                load = 200.0 },
]

# ---------------------------------------------------------------- expected audit
# Read from report_dcalc of the sensitised and tied runs on the committed
# liberty/wiretrip_tt_025C_1v80.lib, in ps and fF: slew index 10 to 1500 ps,
# load index 0.5 fF to 80.5764 fF (o21ai_1) and 181.284 fF (inv_1).

# sky_load_origin, rise: u2 load 120 + 2.483 (nand2_1 A) = 122.483 fF over
# 80.5764; u3/A indexed 2610.17 ps; u2 rise_transition at 48.07 ps and
# 80.5764 fF passes 1500 ps, so the re-run's u3/A is limited to 1500 ps and u3
# is back inside; u5 load 200 fF over 181.284 in both runs
[[expect]]
chain       = "sky_load_origin"
mode        = "sensitised"
path_edge   = "rise"
earliest    = "u2"
axis        = "load"
side        = "above"
assigned    = [["u3/A", "rise", 1500.0]]
limited     = true
inherited   = ["u3"]
independent = ["u5"]
new         = []

# fall: u2 load 122.483 fF over 80.5764; u3/A indexed 896.14 ps, inside; the
# re-run's u3/A takes 596.30 ps, u2 fall_transition at 93.32 ps and 80.5764 fF
[[expect]]
chain       = "sky_load_origin"
mode        = "sensitised"
path_edge   = "fall"
earliest    = "u2"
axis        = "load"
side        = "above"
assigned    = [["u3/A", "fall", 596.303567]]
limited     = false
inherited   = []
independent = ["u5"]
new         = []

[[expect]]
chain       = "sky_load_origin"
mode        = "tied"
path_edge   = "rise"
earliest    = "u2"
axis        = "load"
side        = "above"
assigned    = [["u3/A", "rise", 1500.0]]
limited     = true
inherited   = ["u3"]
independent = ["u5"]
new         = []

# sky_slew_origin, rise: u2 load 160 + 4.42 (xor2_1 A) = 164.42 fF inside
# 181.284; u3/A indexed 1739.56 ps over 1500; u5 load 200 fF over 181.284
[[expect]]
chain       = "sky_slew_origin"
mode        = "sensitised"
path_edge   = "rise"
earliest    = "u3"
axis        = "slew"
side        = "above"
assigned    = [["u3/A", "rise", 1500.0]]
limited     = false
inherited   = []
independent = ["u5"]
new         = []

# fall: u3/A 700.6 ps inside; the first stage out of range is u5 (200 fF)
[[expect]]
chain       = "sky_slew_origin"
mode        = "sensitised"
path_edge   = "fall"
earliest    = "u5"
axis        = "load"
side        = "above"
assigned    = []
limited     = false
inherited   = []
independent = []
new         = []
