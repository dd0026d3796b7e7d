# ------------------------------------------------------------------------------
# tests/cases/audit/chains.toml  chains for the range audit, tt_0p70v_25c
# ------------------------------------------------------------------------------
# Timed on wiretrip_tt_0p70v_25c.lib beside this file: the CI sample of 21 cells
# as make lib wrote and merged it at c39e04e, before AOI22xp5 SL and MAJIxp5 L
# left CI; its labels below were read from OpenSTA on that library.

# ---------------------------------------------------------------- chains

# slew overrun from a loaded full adder
# FAx1 SN at 43 fF gives 751 ps rising and 793 ps falling, inside its own
# table, so u3 is the first stage to index past 320 ps.
[[chain]]
name       = "slew_origin"
corner     = "tt_0p70v_25c"
range      = "overrun"
input_slew = 20
stages     = [
  { cell = "INVx1_ASAP7_75t_L",     input = "A",                                                    load = 1.0  },
  { cell = "FAx1_ASAP7_75t_R",      input = "A",  output = "SN", ties = { B = 1, CI = 1 },          load = 42.4 },
  { cell = "AOI22xp5_ASAP7_75t_SL", input = "A2",                ties = { A1 = 1, B1 = 0, B2 = 0 }, load = 20.5 },
  { cell = "NAND2xp5_ASAP7_75t_R",  input = "A",                 ties = { B = 1 },                  load = 2.0  },
  { cell = "INVx1_ASAP7_75t_L",     input = "A",                                                    load = 50.0 },
]

# buffer past its largest load
[[chain]]
name       = "load_origin"
corner     = "tt_0p70v_25c"
range      = "overrun"
input_slew = 30
stages     = [
  { cell = "INVx1_ASAP7_75t_SL",    input = "A",                                load = 1.0   },
  { cell = "BUFx8_ASAP7_75t_R",     input = "A",                                load = 400.0 },
  { cell = "NAND2xp5_ASAP7_75t_L",  input = "A",  ties = { B = 1 },             load = 1.5   },
  { cell = "OAI21xp5_ASAP7_75t_R",  input = "A1", ties = { A2 = 0, B = 1 },     load = 2.0   },
  { cell = "XOR2xp5_ASAP7_75t_SL",  input = "A",  ties = { B = 0 },             load = 30.0  },
]

# inverters below their smallest load
# u1 has no net capacitance, only the 0.478 fF of NAND2xp5 R pin A, and its
# falling slew extrapolates to 4.76 ps, under the 5 ps edge of u2.
[[chain]]
name       = "below_load"
corner     = "tt_0p70v_25c"
range      = "overrun"
input_slew = 6
stages     = [
  { cell = "INVx1_ASAP7_75t_SL",    input = "A",                                load = 0.0 },
  { cell = "NAND2xp5_ASAP7_75t_R",  input = "A",  ties = { B = 1 },             load = 1.0 },
  { cell = "MAJIxp5_ASAP7_75t_L",   input = "A",  ties = { B = 1, C = 0 },      load = 1.5 },
  { cell = "INVx1_ASAP7_75t_R",     input = "A",                                load = 0.3 },
]

# ---------------------------------------------------------------- expected audit

# slew_origin, sensitised
# u2 load 42.987904 fF inside 0.72 to 46.08, u3/A2 indexed 751.463867 ps over 320
# u3 load 20.977884 fF inside 0.36 to 23.04
# u4/A indexed 359.646179 ps, 256.682129 ps in the re-run
# u5 load 50 fF over 46.08 in both runs
[[expect]]
chain       = "slew_origin"
mode        = "sensitised"
path_edge   = "rise"
earliest    = "u3"
axis        = "slew"
side        = "above"
assigned    = [["u3/A2", "rise", 320.0]]
limited     = false
inherited   = ["u4"]
independent = ["u5"]
new         = []

# u3/A2 indexed 793.389893 ps over 320, load 20.978010 fF inside 0.36 to 23.04
# u4/A indexed 350.093292 ps, 248.702362 ps in the re-run
# u5 load 50 fF over 46.08 in both runs
[[expect]]
chain       = "slew_origin"
mode        = "sensitised"
path_edge   = "fall"
earliest    = "u3"
axis        = "slew"
side        = "above"
assigned    = [["u3/A2", "fall", 320.0]]
limited     = false
inherited   = ["u4"]
independent = ["u5"]
new         = []

# slew_origin, tied
# u2 pin slew is the worst of the four A to SN arcs, so u3/A2 indexes 1108.721924 ps
# u4/A indexed 453.875977 ps, 259.165039 ps in the re-run
# u5 load 50 fF over 46.08 in both runs
[[expect]]
chain       = "slew_origin"
mode        = "tied"
path_edge   = "rise"
earliest    = "u3"
axis        = "slew"
side        = "above"
assigned    = [["u3/A2", "rise", 320.0]]
limited     = false
inherited   = ["u4"]
independent = ["u5"]
new         = []

# u3/A2 indexed 793.389893 ps over 320
# u4/A indexed 388.275177 ps, 303.049438 ps in the re-run
# u5 load 50 fF over 46.08 in both runs
[[expect]]
chain       = "slew_origin"
mode        = "tied"
path_edge   = "fall"
earliest    = "u3"
axis        = "slew"
side        = "above"
assigned    = [["u3/A2", "fall", 320.0]]
limited     = false
inherited   = ["u4"]
independent = ["u5"]
new         = []

# load_origin, sensitised
# u2 load 400.501495 fF over 368.64, input slew 17.236435 ps inside 5 to 320
# u2 fall_transition at 17.236435 ps and 368.64 fF is 347.990276 ps, limited to 320
# u3/A indexed 377.625885 ps, 320 ps in the re-run
# u5 load 30 fF over 23.04 in both runs
[[expect]]
chain       = "load_origin"
mode        = "sensitised"
path_edge   = "rise"
earliest    = "u2"
axis        = "load"
side        = "above"
assigned    = [["u3/A", "fall", 320.0]]
limited     = true
inherited   = ["u3"]
independent = ["u5"]
new         = []

# u2 load 400.502472 fF over 368.64, input slew 19.476540 ps inside 5 to 320
# u2 rise_transition at 19.476540 ps and 368.64 fF is 446.324052 ps, limited to 320
# u3/A indexed 484.526367 ps, 320 ps in the re-run
# u5 load 30 fF over 23.04 in both runs
[[expect]]
chain       = "load_origin"
mode        = "sensitised"
path_edge   = "fall"
earliest    = "u2"
axis        = "load"
side        = "above"
assigned    = [["u3/A", "rise", 320.0]]
limited     = true
inherited   = ["u3"]
independent = ["u5"]
new         = []

# load_origin, tied
# the same figures as the sensitised run on u1 to u4
# u2 load 400.501495 fF, u3/A 377.625885 ps, 320 ps in the re-run, u5 load 30 fF
[[expect]]
chain       = "load_origin"
mode        = "tied"
path_edge   = "rise"
earliest    = "u2"
axis        = "load"
side        = "above"
assigned    = [["u3/A", "fall", 320.0]]
limited     = true
inherited   = ["u3"]
independent = ["u5"]
new         = []

# u2 load 400.502472 fF, u3/A 484.526367 ps, 320 ps in the re-run, u5 load 30 fF
[[expect]]
chain       = "load_origin"
mode        = "tied"
path_edge   = "fall"
earliest    = "u2"
axis        = "load"
side        = "above"
assigned    = [["u3/A", "rise", 320.0]]
limited     = true
inherited   = ["u3"]
independent = ["u5"]
new         = []

# below_load, sensitised
# u1 load 0.477884 fF under 0.72, input slew 6.000001 ps inside 5 to 320
# u1 fall_transition at 6.000001 ps and 0.72 fF is 5.978814 ps, inside 5 to 320
# u2/A indexed 4.761871 ps under 5, 5.978814 ps in the re-run
# u4 load 0.3 fF under 0.72 in both runs
[[expect]]
chain       = "below_load"
mode        = "sensitised"
path_edge   = "rise"
earliest    = "u1"
axis        = "load"
side        = "below"
assigned    = [["u2/A", "fall", 5.978814]]
limited     = false
inherited   = ["u2"]
independent = ["u4"]
new         = []

# u1 load 0.478009 fF under 0.72, input slew 6.000001 ps inside 5 to 320
# u1 rise_transition at 6.000001 ps and 0.72 fF is 7.215670 ps, inside 5 to 320
# u2/A indexed 5.670789 ps, 7.215670 ps in the re-run, inside both times
# u4 load 0.3 fF under 0.72 in both runs
[[expect]]
chain       = "below_load"
mode        = "sensitised"
path_edge   = "fall"
earliest    = "u1"
axis        = "load"
side        = "below"
assigned    = [["u2/A", "rise", 7.21567]]
limited     = false
inherited   = []
independent = ["u4"]
new         = []

# below_load, tied
# the same figures as the sensitised run on u1 and u2
# u1 load 0.477884 fF, u2/A 4.761871 ps, 5.978814 ps in the re-run, u4 load 0.3 fF
[[expect]]
chain       = "below_load"
mode        = "tied"
path_edge   = "rise"
earliest    = "u1"
axis        = "load"
side        = "below"
assigned    = [["u2/A", "fall", 5.978814]]
limited     = false
inherited   = ["u2"]
independent = ["u4"]
new         = []

# u1 load 0.478009 fF, u2/A 5.670789 ps, 7.215670 ps in the re-run, u4 load 0.3 fF
[[expect]]
chain       = "below_load"
mode        = "tied"
path_edge   = "fall"
earliest    = "u1"
axis        = "load"
side        = "below"
assigned    = [["u2/A", "rise", 7.21567]]
limited     = false
inherited   = []
independent = ["u4"]
new         = []
