<!-- summary.md: a report that names its folders as relative or outside the checkout, written for the tests -->
# wiretrip summary

## 1. Runs

This summary was made by `make report BUILD=(a build folder outside the checkout) SIGNOFF_NAMES=asap7_mission`.

| Run | Step | Command | Commit | Start (UTC) | Workers | Wall (s) | CPU (s) |
|---:|---|---|---|---|---:|---:|---:|
| 1 | characterisation | `python3 -m wiretrip --build build/step/5 char --tasks (the cell-corners) -j 6` | c8c86df | 2026-12-23T20:42:57+00:00 | 6 | 7126 | 42151 |
| 2 | paths | `python3 -m wiretrip --build (a build folder outside the checkout) paths -j 6` | 24dac95 | 2026-12-24T01:34:18+00:00 | 6 | 486 | 2798 |

The error is (STA - SPICE) / SPICE at the 20/80 trip points of pins A/B, 1/2 of the stages marked, over
the kit's tables in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib and ${PDK_ROOT}/sky130A/libs.tech, read
from audit/stages.csv of the build and reports/figures/arcs_flavour.png, as https://github.com/The-OpenROAD-Project/OpenSTA/blob/master/README.md describes.

![Table against ngspice](figures/arcs_flavour.png)
