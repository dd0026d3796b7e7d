# ------------------------------------------------------------------------------
# nokit.toml  a kit description whose [ports] lacks ground
# ------------------------------------------------------------------------------

name        = "nokit"
description = "nokit netlists"
root        = "$PDK_ROOT/nokit"
max_step    = 2e-12
cells       = [{name = "nokit_inv_1", base = "inv_1", flavour = "hd"}]
corners     = [{name = "nokit_tt", process = "tt", vdd = 1.8, temp = 25, kit_tables = true}]

[netlist]
prepared = "extracted/{cell}.spice"

[models]
file = "{root}/models/nokit.lib"

[views]
liberty = "{root}/lib/nokit_{process}.lib"
lef     = "{root}/lef/nokit.lef"

[ports]
power  = "VPWR"
body   = {}

[flavours]
hd = "hd"

[trip_copy]
library_slew = [10, 90]

[run]
post_floor   = 0.5e-9
offset       = 0.5e-9
rate_floor   = 10e3
margin       = 1.5
extra_cap    = 1e-15
calibration  = ["largest", "smallest"]
