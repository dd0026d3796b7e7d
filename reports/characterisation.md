# wiretrip characterisation report

Made by `JOBS=2 taskset -c 0,1 bash .ci/run (1640 s wall on two cores, empty HOME, clean clone), then make report` at commit 9194c7c on 2026-12-23. Every figure below comes from that run, except where a section names another.

## 1. tt_0p70v_25c

signoff's kit median error at tt_0p70v_25c is 2.24 % (bound 25 %); the signoff verdict was PASS (wiretrip), PASS (wiretrip_extremes).
make check-map mapped tests/cases/map/adder.v onto INVx1_ASAP7_75t_L x3, MAJIxp5_ASAP7_75t_L x3, NAND2xp5_ASAP7_75t_L x1, OAI21xp5_ASAP7_75t_L x1, XOR2xp5_ASAP7_75t_L x8 from this library, and OpenSTA timed it with no warning.

### 1.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| AOI22xp5_ASAP7_75t_L | 4416 | 4416 | 171.6 | 0.039 | 143 | 9 x 10 | 1.92 |
| AOI22xp5_ASAP7_75t_R | 3960 | 3960 | 158.7 | 0.040 | 143 | 9 x 9 | 2.33 |
| AOI22xp5_ASAP7_75t_SL | 3504 | 3528 | 134.0 | 0.038 | 143 | 8 x 9 | 2.05 |
| BUFx8_ASAP7_75t_L | 178 | 178 | 72.2 | 0.406 | 113 | 7 x 7 | 2.00 |
| BUFx8_ASAP7_75t_R | 178 | 178 | 64.0 | 0.360 | 113 | 7 x 7 | 2.68 |
| BUFx8_ASAP7_75t_SL | 178 | 178 | 65.1 | 0.366 | 113 | 7 x 7 | 1.61 |
| FAx1_ASAP7_75t_R | 2136 | 2136 | 636.5 | 0.298 | 118 | 7 x 7 | 2.64 |
| INVx1_ASAP7_75t_L | 368 | 368 | 5.0 | 0.014 | 113 | 9 x 10 | 2.00 |
| INVx1_ASAP7_75t_R | 406 | 406 | 5.6 | 0.014 | 113 | 9 x 11 | 2.87 |
| INVx1_ASAP7_75t_SL | 368 | 368 | 4.9 | 0.013 | 113 | 9 x 10 | 2.06 |
| MAJIxp5_ASAP7_75t_L | 2208 | 2208 | 131.8 | 0.060 | 116 | 9 x 10 | 1.94 |
| MAJIxp5_ASAP7_75t_R | 1524 | 1524 | 91.8 | 0.060 | 116 | 8 x 8 | 2.30 |
| MAJIxp5_ASAP7_75t_SL | 1752 | 1763 | 95.3 | 0.054 | 116 | 8 x 9 | 2.09 |
| NAND2xp5_ASAP7_75t_L | 736 | 736 | 15.9 | 0.022 | 114 | 9 x 10 | 2.47 |
| NAND2xp5_ASAP7_75t_R | 812 | 812 | 17.1 | 0.021 | 114 | 9 x 11 | 2.86 |
| NAND2xp5_ASAP7_75t_SL | 584 | 590 | 12.7 | 0.022 | 114 | 8 x 9 | 2.30 |
| OAI21xp5_ASAP7_75t_L | 1840 | 1840 | 52.0 | 0.028 | 123 | 9 x 10 | 2.02 |
| OAI21xp5_ASAP7_75t_R | 1840 | 1840 | 51.8 | 0.028 | 137 | 9 x 10 | 2.63 |
| OAI21xp5_ASAP7_75t_SL | 1460 | 1468 | 40.8 | 0.028 | 137 | 8 x 9 | 1.97 |
| XOR2xp5_ASAP7_75t_L | 1320 | 1320 | 69.0 | 0.052 | 115 | 8 x 10 | 2.06 |
| XOR2xp5_ASAP7_75t_R | 1072 | 1072 | 60.1 | 0.056 | 115 | 8 x 9 | 2.59 |
| XOR2xp5_ASAP7_75t_SL | 920 | 924 | 45.6 | 0.049 | 114 | 8 x 8 | 1.75 |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (one per input vector) are not counted. Peak memory is that of this build's worker, which may have been served from the cache. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 1.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.70 | -0.96 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.83 | -1.29 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.38 | +0.86 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.38 | +0.89 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.72 | -0.97 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.32 | -0.55 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.40 | +0.91 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.30 | +0.89 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.72 | -0.98 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.34 | -0.59 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.40 | +0.91 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.31 | +0.91 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | default | 259.921 | 18.7143 | -0.70 | -0.96 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | default | 259.921 | 18.7143 | -0.32 | -0.55 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | default | 259.921 | 18.7143 | +0.40 | +0.91 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | default | 259.921 | 18.7143 | +0.30 | +0.89 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -1.02 | -1.61 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.89 | -1.37 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | (A1 * !B1 * !B2) | 16.245 | 1.77285 | +0.46 | +0.12 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | +0.40 | +0.92 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -1.05 | -1.64 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.37 | -0.63 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.67 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.52 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -1.07 | -1.67 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -0.39 | -0.67 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | +0.31 | +0.73 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | +0.62 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | default | 259.921 | 18.7143 | -1.02 | -1.61 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | default | 259.921 | 18.7143 | -0.37 | -0.63 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | default | 24.6229 | 1.16964 | +0.67 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.52 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.75 | -1.01 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.93 | -1.49 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.40 | +0.89 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.34 | +0.81 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.76 | -1.02 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.21 | -0.40 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.41 | +0.93 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | (!A1 * A2 * B2) | 24.6229 | 1.16964 | +0.48 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.77 | -1.03 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.23 | -0.44 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.41 | +0.91 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | (A1 * !A2 * B2) | 6.15572 | 0.443212 | +1.19 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | default | 259.921 | 18.7143 | -0.76 | -1.02 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | default | 259.921 | 18.7143 | -0.21 | -0.40 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | default | 259.921 | 18.7143 | +0.41 | +0.93 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | default | 24.6229 | 1.16964 | +0.48 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -1.12 | -1.74 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -0.99 | -1.59 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | +0.30 | +0.70 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.83 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -1.12 | -1.75 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -0.25 | -0.47 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | +0.32 | +0.75 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | (!A1 * A2 * B1) | 16.245 | 1.77285 | +0.46 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | -1.14 | -1.77 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.64 | -0.11 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | +0.32 | +0.73 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.62 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | default | 259.921 | 18.7143 | -1.12 | -1.75 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | default | 259.921 | 18.7143 | -0.25 | -0.47 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | default | 259.921 | 18.7143 | +0.32 | +0.75 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | default | 16.245 | 1.77285 | +0.46 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.26 | -0.46 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.17 | -0.33 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.39 | +0.99 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | (A2 * !B1 * !B2) | 24.6229 | 1.16964 | +0.76 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.27 | -0.47 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.06 | -0.13 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.32 | +1.10 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.27 | -0.48 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | (A2 * B1 * !B2) | 24.6229 | 1.16964 | -0.12 | -0.03 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | (A2 * B1 * !B2) | 24.6229 | 1.16964 | +0.54 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | default | 259.921 | 18.7143 | -0.26 | -0.46 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | default | 259.921 | 18.7143 | -0.06 | -0.13 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | default | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | default | 259.921 | 18.7143 | +0.32 | +1.10 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.15 | -0.30 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.19 | -0.37 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | +0.48 | +1.26 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | +0.46 | +1.23 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.16 | -0.31 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.07 | -0.15 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.54 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -0.17 | -0.32 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | -0.15 | -0.03 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | +0.49 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | default | 259.921 | 18.7143 | -0.15 | -0.30 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | default | 259.921 | 18.7143 | -0.07 | -0.15 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | default | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.54 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.30 | -0.53 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.16 | -0.32 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.41 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | (!A1 * !A2 * B2) | 24.6229 | 1.16964 | +0.92 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.30 | -0.53 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | (!A1 * A2 * B2) | 16.245 | 1.77285 | +0.02 | +0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.40 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | (!A1 * A2 * B2) | 24.6229 | 1.16964 | +0.68 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.30 | -0.53 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | (A1 * !A2 * B2) | 24.6229 | 1.16964 | -0.07 | -0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.41 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | (A1 * !A2 * B2) | 24.6229 | 1.16964 | +0.66 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | default | 259.921 | 18.7143 | -0.30 | -0.53 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | default | 16.245 | 1.77285 | +0.02 | +0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | default | 259.921 | 18.7143 | +0.40 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | default | 24.6229 | 1.16964 | +0.68 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.49 | -0.09 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.47 | -0.09 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | +0.50 | +1.30 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.97 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | -0.44 | -0.08 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | (!A1 * A2 * B1) | 6.15572 | 0.443212 | +0.08 | +0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | +0.50 | +1.31 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | +0.69 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.49 | -0.09 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.13 | -0.03 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | +0.50 | +1.30 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.82 | +0.23 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | default | 24.6229 | 1.16964 | -0.44 | -0.08 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | default | 6.15572 | 0.443212 | +0.08 | +0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | default | 259.921 | 18.7143 | +0.50 | +1.31 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | default | 24.6229 | 1.16964 | +0.69 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.65 | -0.71 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.75 | -0.95 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.45 | +0.95 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.46 | +1.01 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.69 | -0.74 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.43 | -0.62 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.48 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.44 | +1.18 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.70 | -0.75 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.45 | -0.63 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.48 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | (A2 * B1 * !B2) | 24.6229 | 1.16964 | +0.80 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | default | 259.921 | 18.7143 | -0.65 | -0.71 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | default | 259.921 | 18.7143 | -0.43 | -0.62 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | default | 259.921 | 18.7143 | +0.48 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | default | 259.921 | 18.7143 | +0.44 | +1.18 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -1.07 | -1.41 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.87 | -1.09 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | (A1 * !B1 * !B2) | 16.245 | 1.77285 | +0.62 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | +0.44 | +0.96 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -1.10 | -1.44 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.54 | -0.77 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | (A1 * !B1 * B2) | 16.245 | 1.77285 | +0.54 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.78 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -1.11 | -1.45 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -0.56 | -0.78 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | (A1 * B1 * !B2) | 16.245 | 1.77285 | +0.64 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | +1.02 | +0.23 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | default | 259.921 | 18.7143 | -1.07 | -1.41 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | default | 259.921 | 18.7143 | -0.54 | -0.77 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | default | 16.245 | 1.77285 | +0.54 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.78 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.75 | -0.80 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -1.01 | -1.37 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.45 | +0.95 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.39 | +0.85 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.82 | -0.87 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.60 | -0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.46 | +0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.38 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.84 | -0.89 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.63 | -1.01 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.46 | +0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | (A1 * !A2 * B2) | 24.6229 | 1.16964 | +0.81 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | default | 259.921 | 18.7143 | -0.75 | -0.80 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | default | 259.921 | 18.7143 | -0.60 | -0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | default | 259.921 | 18.7143 | +0.46 | +0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | default | 259.921 | 18.7143 | +0.38 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -1.16 | -1.51 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -1.12 | -1.51 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | (!A1 * !A2 * B1) | 16.245 | 1.77285 | +0.63 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | +0.36 | +0.79 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -1.22 | -1.58 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -0.71 | -1.14 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | (!A1 * A2 * B1) | 16.245 | 1.77285 | +0.57 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | +0.72 | +0.17 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | -1.23 | -1.59 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | -0.75 | -1.19 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | (A1 * !A2 * B1) | 16.245 | 1.77285 | +0.66 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.73 | +0.17 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | default | 259.921 | 18.7143 | -1.16 | -1.51 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | default | 259.921 | 18.7143 | -0.71 | -1.14 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | default | 16.245 | 1.77285 | +0.57 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | default | 24.6229 | 1.16964 | +0.72 | +0.17 | pass |
| BUFx8_ASAP7_75t_L | cell_fall | A | default | 259.921 | 299.429 | -0.36 | -0.62 | pass |
| BUFx8_ASAP7_75t_L | cell_rise | A | default | 259.921 | 299.429 | -0.32 | -0.59 | pass |
| BUFx8_ASAP7_75t_L | fall_transition | A | default | 24.6229 | 18.7143 | +0.24 | +0.05 | pass |
| BUFx8_ASAP7_75t_L | rise_transition | A | default | 16.245 | 28.3656 | +0.24 | +0.08 | pass |
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.50 | -1.07 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.40 | -0.92 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 259.921 | 299.429 | +0.09 | +0.26 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 16.245 | 28.3656 | +0.16 | +0.07 | pass |
| BUFx8_ASAP7_75t_SL | cell_fall | A | default | 24.6229 | 18.7143 | -0.37 | -0.10 | pass |
| BUFx8_ASAP7_75t_SL | cell_rise | A | default | 24.6229 | 18.7143 | -0.45 | -0.12 | pass |
| BUFx8_ASAP7_75t_SL | fall_transition | A | default | 24.6229 | 18.7143 | +0.50 | +0.10 | pass |
| BUFx8_ASAP7_75t_SL | rise_transition | A | default | 24.6229 | 18.7143 | +0.58 | +0.13 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (!B * CI) | 16.245 | 3.5457 | -0.11 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (!B * CI) | 6.15572 | 0.886424 | -0.10 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (!B * CI) | 259.921 | 37.4286 | +0.37 | +1.83 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.42 | +0.26 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (B * !CI) | 24.6229 | 2.33929 | -0.09 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (B * !CI) | 16.245 | 3.5457 | -0.09 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (B * !CI) | 259.921 | 37.4286 | +0.38 | +1.87 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.42 | +0.25 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | default | 16.245 | 3.5457 | -0.11 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | default | 16.245 | 3.5457 | -0.09 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | default | 259.921 | 37.4286 | +0.37 | +1.83 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 2.33929 | +0.42 | +0.26 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (!A * CI) | 16.245 | 3.5457 | -0.12 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (!A * CI) | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (!A * CI) | 259.921 | 37.4286 | +0.38 | +1.86 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.51 | +0.31 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (A * !CI) | 16.245 | 3.5457 | -0.06 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (A * !CI) | 16.245 | 3.5457 | -0.13 | -0.06 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.65 | +0.28 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.50 | +0.30 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | default | 16.245 | 3.5457 | -0.06 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | default | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | default | 24.6229 | 2.33929 | +0.65 | +0.28 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | default | 24.6229 | 2.33929 | +0.51 | +0.31 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (!A * B) | 16.245 | 3.5457 | -0.06 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (!A * B) | 16.245 | 3.5457 | -0.04 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (!A * B) | 259.921 | 37.4286 | +0.64 | +3.14 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.61 | +0.36 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (A * !B) | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (A * !B) | 16.245 | 3.5457 | -0.07 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.68 | +0.29 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.67 | +0.41 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | default | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | default | 16.245 | 3.5457 | -0.04 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | default | 24.6229 | 2.33929 | +0.83 | +0.36 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | default | 24.6229 | 2.33929 | +0.67 | +0.41 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (!B * !CI) | 24.6229 | 2.33929 | -0.18 | -0.05 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (!B * !CI) | 6.15572 | 0.886424 | -0.10 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (!B * !CI) | 259.921 | 37.4286 | +0.38 | +1.85 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (!B * !CI) | 24.6229 | 2.33929 | +0.27 | +0.21 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (!B * CI) | 6.15572 | 0.886424 | -0.09 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (!B * CI) | 6.15572 | 0.886424 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | -0.06 | -0.03 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.04 | +0.02 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (B * !CI) | 6.15572 | 0.886424 | -0.09 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (B * !CI) | 6.15572 | 0.886424 | -0.09 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (B * !CI) | 6.15572 | 0.886424 | -0.08 | -0.02 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (B * !CI) | 6.15572 | 0.886424 | -0.03 | -0.01 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (B * CI) | 24.6229 | 2.33929 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (B * CI) | 24.6229 | 2.33929 | -0.12 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (B * CI) | 24.6229 | 2.33929 | +0.31 | +0.17 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (B * CI) | 259.921 | 37.4286 | +0.33 | +2.19 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | default | 6.15572 | 0.886424 | -0.09 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | default | 6.15572 | 0.886424 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | default | 24.6229 | 2.33929 | +0.31 | +0.17 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 2.33929 | +0.27 | +0.21 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (!A * !CI) | 24.6229 | 2.33929 | -0.21 | -0.06 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (!A * !CI) | 24.6229 | 2.33929 | -0.09 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (!A * !CI) | 259.921 | 37.4286 | +0.38 | +1.84 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (!A * !CI) | 24.6229 | 2.33929 | +0.21 | +0.16 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (!A * CI) | 6.15572 | 0.886424 | -0.06 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (!A * CI) | 6.15572 | 0.886424 | -0.09 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.02 | +0.01 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (!A * CI) | 6.15572 | 0.886424 | -0.08 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (A * !CI) | 6.15572 | 0.886424 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (A * !CI) | 24.6229 | 2.33929 | -0.06 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.02 | +0.01 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.02 | +0.01 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (A * CI) | 24.6229 | 2.33929 | -0.11 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (A * CI) | 24.6229 | 2.33929 | -0.16 | -0.06 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (A * CI) | 259.921 | 37.4286 | +0.19 | +1.30 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (A * CI) | 259.921 | 37.4286 | +0.33 | +2.17 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | default | 16.245 | 3.5457 | -0.04 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | default | 6.15572 | 0.886424 | -0.09 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | default | 259.921 | 37.4286 | +0.19 | +1.30 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | default | 24.6229 | 2.33929 | +0.21 | +0.16 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (!A * !B) | 24.6229 | 2.33929 | -0.27 | -0.07 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (!A * !B) | 16.245 | 3.5457 | -0.06 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (!A * !B) | 259.921 | 37.4286 | +0.38 | +1.85 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (!A * !B) | 259.921 | 37.4286 | +0.22 | +2.13 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (!A * B) | 6.15572 | 0.886424 | -0.03 | -0.01 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (!A * B) | 24.6229 | 2.33929 | -0.06 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (!A * B) | 6.15572 | 0.886424 | -0.11 | -0.03 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (!A * B) | 6.15572 | 0.886424 | -0.09 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (A * !B) | 6.15572 | 0.886424 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (A * !B) | 24.6229 | 2.33929 | -0.06 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (A * !B) | 6.15572 | 0.886424 | -0.05 | -0.01 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (A * !B) | 6.15572 | 0.886424 | -0.04 | -0.01 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (A * B) | 16.245 | 3.5457 | -0.07 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (A * B) | 16.245 | 3.5457 | -0.14 | -0.06 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.43 | +0.24 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.50 | +0.26 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | default | 6.15572 | 0.886424 | -0.03 | -0.01 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | default | 24.6229 | 2.33929 | -0.06 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | default | 24.6229 | 2.33929 | +0.43 | +0.24 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | default | 259.921 | 37.4286 | +0.22 | +2.13 | pass |
| INVx1_ASAP7_75t_L | cell_fall | A | default | 24.6229 | 2.33929 | -2.07 | -0.30 | pass |
| INVx1_ASAP7_75t_L | cell_rise | A | default | 24.6229 | 2.33929 | -1.01 | -0.17 | pass |
| INVx1_ASAP7_75t_L | fall_transition | A | default | 259.921 | 37.4286 | +0.47 | +1.17 | pass |
| INVx1_ASAP7_75t_L | rise_transition | A | default | 259.921 | 37.4286 | +0.42 | +1.29 | pass |
| INVx1_ASAP7_75t_R | cell_fall | A | default | 24.6229 | 2.33929 | -0.28 | -0.05 | pass |
| INVx1_ASAP7_75t_R | cell_rise | A | default | 24.6229 | 2.33929 | -0.12 | -0.02 | pass |
| INVx1_ASAP7_75t_R | fall_transition | A | default | 259.921 | 37.4286 | +0.54 | +1.49 | pass |
| INVx1_ASAP7_75t_R | rise_transition | A | default | 259.921 | 37.4286 | +0.49 | +1.70 | pass |
| INVx1_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 37.4286 | -1.20 | -1.78 | pass |
| INVx1_ASAP7_75t_SL | cell_rise | A | default | 24.6229 | 2.33929 | -1.65 | -0.23 | pass |
| INVx1_ASAP7_75t_SL | fall_transition | A | default | 259.921 | 37.4286 | +0.44 | +1.04 | pass |
| INVx1_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 37.4286 | +0.43 | +1.22 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -1.05 | -1.67 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | A | (!B * C) | 259.921 | 18.7143 | -0.24 | -0.45 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.80 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.66 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -1.08 | -1.70 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | A | (B * !C) | 259.921 | 18.7143 | -0.23 | -0.43 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.67 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.66 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | A | default | 259.921 | 18.7143 | -1.05 | -1.67 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | A | default | 259.921 | 18.7143 | -0.23 | -0.43 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | A | default | 24.6229 | 1.16964 | +0.67 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | A | default | 24.6229 | 1.16964 | +0.66 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -1.02 | -1.62 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | B | (!A * C) | 259.921 | 18.7143 | -0.43 | -0.75 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | B | (!A * C) | 16.245 | 1.77285 | +0.77 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | B | (!A * C) | 16.245 | 1.77285 | +0.52 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.75 | -1.03 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | B | (A * !C) | 259.921 | 18.7143 | -0.21 | -0.39 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +1.11 | +0.23 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | B | (A * !C) | 16.245 | 1.77285 | +0.69 | +0.24 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -1.02 | -1.62 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -0.21 | -0.39 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | B | default | 16.245 | 1.77285 | +0.77 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | B | default | 16.245 | 1.77285 | +0.69 | +0.24 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.71 | -0.97 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | C | (!A * B) | 259.921 | 18.7143 | -0.32 | -0.56 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.40 | +0.91 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.68 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.70 | -0.96 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | C | (A * !B) | 259.921 | 18.7143 | -0.33 | -0.57 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.41 | +0.92 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | C | (A * !B) | 24.6229 | 1.16964 | +0.54 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | C | default | 259.921 | 18.7143 | -0.70 | -0.96 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | C | default | 259.921 | 18.7143 | -0.32 | -0.56 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | C | default | 259.921 | 18.7143 | +0.41 | +0.92 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | C | default | 24.6229 | 1.16964 | +0.54 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -0.15 | -0.30 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (!B * C) | 16.245 | 1.77285 | -0.08 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.90 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.89 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (B * !C) | 24.6229 | 1.16964 | -0.38 | -0.07 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (B * !C) | 16.245 | 1.77285 | -0.04 | -0.01 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (B * !C) | 16.245 | 1.77285 | +0.73 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.74 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -0.15 | -0.30 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | default | 16.245 | 1.77285 | -0.04 | -0.01 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | default | 16.245 | 1.77285 | +0.73 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.89 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -0.15 | -0.30 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (!A * C) | 16.245 | 1.77285 | -0.16 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (!A * C) | 259.921 | 18.7143 | +0.49 | +1.27 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (!A * C) | 259.921 | 18.7143 | +0.32 | +1.11 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.31 | -0.57 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (A * !C) | 24.6229 | 1.16964 | +0.07 | +0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (A * !C) | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (A * !C) | 24.6229 | 1.16964 | +0.69 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -0.15 | -0.30 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | default | 24.6229 | 1.16964 | +0.07 | +0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.58 | +1.52 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.77 | +2.65 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.26 | -0.47 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (!A * B) | 16.245 | 1.77285 | -0.15 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.39 | +0.99 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.43 | +0.13 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.25 | -0.45 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (A * !B) | 24.6229 | 1.16964 | -0.11 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.38 | +0.97 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (A * !B) | 16.245 | 1.77285 | +0.34 | +0.14 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | default | 259.921 | 18.7143 | -0.25 | -0.45 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | default | 24.6229 | 1.16964 | -0.11 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | default | 259.921 | 18.7143 | +0.38 | +0.97 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | default | 16.245 | 1.77285 | +0.34 | +0.14 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -1.21 | -1.59 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | A | (!B * C) | 259.921 | 18.7143 | -0.69 | -1.12 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | A | (!B * C) | 16.245 | 1.77285 | +0.57 | +0.14 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.84 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -1.22 | -1.59 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | A | (B * !C) | 259.921 | 18.7143 | -0.68 | -1.10 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | A | (B * !C) | 16.245 | 1.77285 | +0.67 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | A | (B * !C) | 6.15572 | 0.443212 | +1.37 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 18.7143 | -1.21 | -1.59 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 18.7143 | -0.68 | -1.10 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | A | default | 16.245 | 1.77285 | +0.67 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | A | default | 24.6229 | 1.16964 | +0.84 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -1.10 | -1.46 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | B | (!A * C) | 259.921 | 18.7143 | -0.57 | -0.81 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | B | (!A * C) | 16.245 | 1.77285 | +0.72 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | B | (!A * C) | 24.6229 | 1.16964 | +0.99 | +0.24 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.80 | -0.86 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | B | (A * !C) | 259.921 | 18.7143 | -0.61 | -0.99 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +1.10 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | B | (A * !C) | 16.245 | 1.77285 | +0.65 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -1.10 | -1.46 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -0.61 | -0.99 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | B | default | 16.245 | 1.77285 | +0.72 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | B | default | 16.245 | 1.77285 | +0.65 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.70 | -0.75 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | C | (!A * B) | 259.921 | 18.7143 | -0.43 | -0.62 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.47 | +1.02 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.90 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.67 | -0.73 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | C | (A * !B) | 259.921 | 18.7143 | -0.44 | -0.62 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.49 | +1.07 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | C | (A * !B) | 24.6229 | 1.16964 | +0.80 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | C | default | 259.921 | 18.7143 | -0.67 | -0.73 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | C | default | 259.921 | 18.7143 | -0.43 | -0.62 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | C | default | 259.921 | 18.7143 | +0.50 | +1.07 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | C | default | 24.6229 | 1.16964 | +0.80 | +0.21 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | A | (B) | 259.921 | 18.7143 | -0.80 | -1.07 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | A | (B) | 259.921 | 18.7143 | -0.61 | -1.03 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | A | (B) | 259.921 | 18.7143 | +0.41 | +0.91 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | A | (B) | 259.921 | 18.7143 | +0.40 | +0.98 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | A | default | 259.921 | 18.7143 | -0.80 | -1.07 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | A | default | 259.921 | 18.7143 | -0.61 | -1.03 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | A | default | 259.921 | 18.7143 | +0.41 | +0.91 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | A | default | 259.921 | 18.7143 | +0.40 | +0.98 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | B | (A) | 259.921 | 18.7143 | -1.20 | -1.85 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | B | (A) | 259.921 | 18.7143 | -0.67 | -1.12 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | B | (A) | 16.245 | 1.77285 | +0.56 | +0.13 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | B | (A) | 16.245 | 1.77285 | +0.76 | +0.18 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -1.20 | -1.85 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -0.67 | -1.12 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | B | default | 16.245 | 1.77285 | +0.56 | +0.13 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | B | default | 16.245 | 1.77285 | +0.76 | +0.18 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | A | (B) | 259.921 | 18.7143 | -0.31 | -0.55 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | A | (B) | 259.921 | 18.7143 | -0.10 | -0.19 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.42 | +1.04 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | A | (B) | 259.921 | 18.7143 | +0.52 | +1.43 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -0.31 | -0.55 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | -0.10 | -0.19 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.42 | +1.04 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | A | default | 259.921 | 18.7143 | +0.52 | +1.43 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | B | (A) | 24.6229 | 1.16964 | -0.49 | -0.09 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | B | (A) | 259.921 | 18.7143 | -0.11 | -0.22 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.52 | +1.33 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | B | (A) | 259.921 | 18.7143 | +0.54 | +1.47 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | B | default | 24.6229 | 1.16964 | -0.49 | -0.09 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.11 | -0.22 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.52 | +1.33 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.54 | +1.47 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_fall | A | (B) | 259.921 | 18.7143 | -0.84 | -0.88 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_rise | A | (B) | 259.921 | 18.7143 | -0.93 | -1.36 | pass |
| NAND2xp5_ASAP7_75t_SL | fall_transition | A | (B) | 259.921 | 18.7143 | +0.42 | +0.89 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | A | (B) | 259.921 | 18.7143 | +0.48 | +1.09 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 18.7143 | -0.84 | -0.88 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 18.7143 | -0.93 | -1.36 | pass |
| NAND2xp5_ASAP7_75t_SL | fall_transition | A | default | 259.921 | 18.7143 | +0.42 | +0.89 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 18.7143 | +0.48 | +1.09 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_fall | B | (A) | 259.921 | 18.7143 | -1.28 | -1.64 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_rise | B | (A) | 259.921 | 18.7143 | -1.04 | -1.50 | pass |
| NAND2xp5_ASAP7_75t_SL | fall_transition | B | (A) | 16.245 | 1.77285 | +0.65 | +0.14 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | B | (A) | 259.921 | 18.7143 | +0.47 | +1.06 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -1.28 | -1.64 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -1.04 | -1.50 | pass |
| NAND2xp5_ASAP7_75t_SL | fall_transition | B | default | 16.245 | 1.77285 | +0.65 | +0.14 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | B | default | 259.921 | 18.7143 | +0.47 | +1.06 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A1 | (!A2 * B) | 259.921 | 18.7143 | -1.08 | -1.69 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A1 | (!A2 * B) | 259.921 | 18.7143 | -0.39 | -0.67 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.72 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.59 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A1 | default | 259.921 | 18.7143 | -1.08 | -1.69 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A1 | default | 259.921 | 18.7143 | -0.39 | -0.67 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A1 | default | 24.6229 | 1.16964 | +0.72 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.59 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A2 | (!A1 * B) | 259.921 | 18.7143 | -1.14 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A2 | (!A1 * B) | 259.921 | 18.7143 | -0.27 | -0.51 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +0.72 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A2 | (!A1 * B) | 16.245 | 1.77285 | +0.46 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A2 | default | 259.921 | 18.7143 | -1.14 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A2 | default | 259.921 | 18.7143 | -0.27 | -0.51 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A2 | default | 24.6229 | 1.16964 | +0.72 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A2 | default | 16.245 | 1.77285 | +0.46 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | (!A1 * A2) | 259.921 | 18.7143 | -0.73 | -0.98 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | (!A1 * A2) | 259.921 | 18.7143 | -1.34 | -1.80 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.38 | +0.85 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.38 | +0.70 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | (A1 * !A2) | 259.921 | 18.7143 | -0.71 | -0.96 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | (A1 * !A2) | 259.921 | 18.7143 | -1.33 | -1.79 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.38 | +0.85 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.38 | +0.71 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | (A1 * A2) | 259.921 | 18.7143 | -1.12 | -1.40 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | (A1 * A2) | 259.921 | 18.7143 | -1.31 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.29 | +0.54 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.34 | +0.63 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -0.71 | -0.96 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -1.31 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | default | 259.921 | 18.7143 | +0.38 | +0.85 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | default | 259.921 | 18.7143 | +0.38 | +0.71 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A1 | (!A2 * B) | 259.921 | 18.7143 | -0.17 | -0.33 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A1 | (!A2 * B) | 24.6229 | 1.16964 | -0.23 | -0.05 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A1 | (!A2 * B) | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.60 | +0.17 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A1 | default | 259.921 | 18.7143 | -0.17 | -0.33 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A1 | default | 24.6229 | 1.16964 | -0.23 | -0.05 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A1 | default | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.60 | +0.17 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A2 | (!A1 * B) | 24.6229 | 1.16964 | -0.44 | -0.08 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A2 | (!A1 * B) | 24.6229 | 1.16964 | -0.11 | -0.02 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +1.05 | +0.22 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +0.90 | +0.25 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A2 | default | 24.6229 | 1.16964 | -0.44 | -0.08 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A2 | default | 24.6229 | 1.16964 | -0.11 | -0.02 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A2 | default | 24.6229 | 1.16964 | +1.05 | +0.22 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.90 | +0.25 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | (!A1 * A2) | 259.921 | 18.7143 | -0.30 | -0.52 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | (!A1 * A2) | 259.921 | 18.7143 | -0.87 | -1.42 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.41 | +1.02 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.58 | +1.15 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | (A1 * !A2) | 259.921 | 18.7143 | -0.28 | -0.49 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | (A1 * !A2) | 259.921 | 18.7143 | -0.86 | -1.40 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.58 | +1.16 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | (A1 * A2) | 259.921 | 18.7143 | -0.71 | -1.15 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | (A1 * A2) | 259.921 | 18.7143 | -0.84 | -1.38 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.50 | +1.02 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.57 | +1.14 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -0.28 | -0.49 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.84 | -1.38 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.58 | +1.16 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A1 | (!A2 * B) | 259.921 | 18.7143 | -1.12 | -1.46 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A1 | (!A2 * B) | 259.921 | 18.7143 | -0.56 | -0.78 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A1 | (!A2 * B) | 16.245 | 1.77285 | +0.59 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.96 | +0.21 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A1 | default | 259.921 | 18.7143 | -1.12 | -1.46 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A1 | default | 259.921 | 18.7143 | -0.56 | -0.78 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A1 | default | 16.245 | 1.77285 | +0.59 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.96 | +0.21 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A2 | (!A1 * B) | 259.921 | 18.7143 | -1.23 | -1.59 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A2 | (!A1 * B) | 259.921 | 18.7143 | -0.75 | -1.19 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A2 | (!A1 * B) | 16.245 | 1.77285 | +0.63 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +0.71 | +0.16 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A2 | default | 259.921 | 18.7143 | -1.23 | -1.59 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A2 | default | 259.921 | 18.7143 | -0.75 | -1.19 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A2 | default | 16.245 | 1.77285 | +0.63 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.71 | +0.16 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | (!A1 * A2) | 259.921 | 18.7143 | -0.65 | -0.70 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | (!A1 * A2) | 259.921 | 18.7143 | -1.07 | -1.19 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.43 | +0.90 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.33 | +0.58 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | (A1 * !A2) | 259.921 | 18.7143 | -0.63 | -0.69 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | (A1 * !A2) | 259.921 | 18.7143 | -1.05 | -1.18 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.42 | +0.89 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | (A1 * !A2) | 16.245 | 1.77285 | +0.96 | +0.18 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | (A1 * A2) | 259.921 | 18.7143 | -1.07 | -1.07 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | (A1 * A2) | 259.921 | 18.7143 | -1.03 | -1.17 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | (A1 * A2) | 16.245 | 1.77285 | +0.78 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | (A1 * A2) | 16.245 | 1.77285 | +0.85 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -0.63 | -0.69 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -1.03 | -1.17 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | default | 259.921 | 18.7143 | +0.42 | +0.89 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | default | 16.245 | 1.77285 | +0.96 | +0.18 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | A | (!B) | 24.6229 | 1.16964 | -0.63 | -0.13 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.54 | -0.13 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | A | (!B) | 259.921 | 18.7143 | +0.15 | +0.17 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | A | (!B) | 24.6229 | 1.16964 | -0.08 | -0.02 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | A | (B) | 259.921 | 18.7143 | -0.72 | -0.98 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | A | (B) | 259.921 | 18.7143 | -0.33 | -0.58 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | A | (B) | 259.921 | 18.7143 | +0.40 | +0.90 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | A | (B) | 24.6229 | 1.16964 | +0.48 | +0.13 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | A | default | 259.921 | 18.7143 | -0.72 | -0.98 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | A | default | 259.921 | 18.7143 | -0.33 | -0.58 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | A | default | 259.921 | 18.7143 | +0.40 | +0.90 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | A | default | 24.6229 | 1.16964 | +0.48 | +0.13 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | B | (!A) | 24.6229 | 1.16964 | -0.86 | -0.18 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | B | (!A) | 24.6229 | 1.16964 | -0.48 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | B | (!A) | 259.921 | 18.7143 | +0.15 | +0.18 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | B | (!A) | 24.6229 | 1.16964 | -0.15 | -0.04 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | B | (A) | 259.921 | 18.7143 | -1.06 | -1.66 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | B | (A) | 259.921 | 18.7143 | -0.38 | -0.65 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | B | (A) | 259.921 | 18.7143 | +0.31 | +0.73 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | B | (A) | 24.6229 | 1.16964 | +0.67 | +0.17 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -1.06 | -1.66 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -0.38 | -0.65 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | B | default | 259.921 | 18.7143 | +0.31 | +0.73 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | B | default | 24.6229 | 1.16964 | +2.04 | +0.52 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (!B) | 24.6229 | 1.16964 | -0.43 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.37 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (!B) | 24.6229 | 1.16964 | +0.37 | +0.05 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (!B) | 24.6229 | 1.16964 | +0.16 | +0.05 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (B) | 259.921 | 18.7143 | -0.27 | -0.48 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (B) | 259.921 | 18.7143 | -0.07 | -0.14 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (B) | 24.6229 | 1.16964 | +0.47 | +0.14 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | default | 24.6229 | 1.16964 | -0.43 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | default | 24.6229 | 1.16964 | -0.37 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.47 | +0.14 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (!A) | 24.6229 | 1.16964 | -0.44 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (!A) | 24.6229 | 1.16964 | -0.39 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (!A) | 24.6229 | 1.16964 | +0.64 | +0.09 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (!A) | 6.15572 | 0.443212 | +0.26 | +0.05 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (A) | 259.921 | 18.7143 | -0.16 | -0.32 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (A) | 259.921 | 18.7143 | -0.08 | -0.16 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.49 | +1.27 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (A) | 24.6229 | 1.16964 | +0.61 | +0.18 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | default | 24.6229 | 1.16964 | -0.44 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | default | 24.6229 | 1.16964 | -0.39 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.49 | +1.27 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | default | 24.6229 | 1.16964 | +0.84 | +0.25 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | A | (!B) | 259.921 | 18.7143 | -0.59 | -0.46 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.49 | -0.10 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | A | (!B) | 259.921 | 18.7143 | +0.24 | +0.26 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | A | (!B) | 16.245 | 1.77285 | +0.26 | +0.07 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | A | (B) | 259.921 | 18.7143 | -1.14 | -1.23 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | A | (B) | 259.921 | 18.7143 | -0.51 | -0.73 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | A | (B) | 259.921 | 18.7143 | +0.81 | +1.73 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | A | (B) | 259.921 | 18.7143 | +0.78 | +2.07 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 18.7143 | -1.14 | -1.23 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 18.7143 | -0.51 | -0.73 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | A | default | 259.921 | 18.7143 | +0.81 | +1.73 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 18.7143 | +0.78 | +2.07 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | B | (!A) | 259.921 | 18.7143 | -0.43 | -0.38 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | B | (!A) | 259.921 | 18.7143 | -0.20 | -0.24 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | B | (!A) | 259.921 | 18.7143 | +0.27 | +0.29 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | B | (!A) | 24.6229 | 1.16964 | +0.31 | +0.07 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | B | (A) | 259.921 | 18.7143 | -1.70 | -2.22 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | B | (A) | 259.921 | 18.7143 | -0.68 | -0.95 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | B | (A) | 259.921 | 18.7143 | +0.55 | +1.23 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | B | (A) | 259.921 | 18.7143 | +0.75 | +1.98 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -1.70 | -2.22 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -0.68 | -0.95 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | B | default | 259.921 | 18.7143 | +0.55 | +1.23 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | B | default | 24.6229 | 1.16964 | +2.32 | +0.54 | pass |

## 2. ss_0p63v_m55c

The shipped tables cover 0 C to 100 C only. Every figure at ss_0p63v_m55c (-55 C) extrapolates the device models, and no kit table exists to compare with. The signoff verdict was PASS (wiretrip), PASS (wiretrip_extremes).

### 2.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| BUFx8_ASAP7_75t_R | 178 | 178 | 68.3 | 0.384 | 113 | 7 x 7 | none |
| MAJIxp5_ASAP7_75t_R | 1068 | 1068 | 76.7 | 0.072 | 115 | 7 x 7 | none |
| XOR2xp5_ASAP7_75t_R | 864 | 864 | 57.6 | 0.067 | 114 | 7 x 8 | none |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (one per input vector) are not counted. Peak memory is that of this build's worker, which may have been served from the cache. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 2.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.41 | -1.24 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.34 | -1.09 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 6.15572 | 7.09139 | -0.26 | -0.05 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 6.15572 | 7.09139 | +0.26 | +0.05 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (!B * C) | 16.245 | 1.77285 | -0.05 | -0.01 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (!B * C) | 16.245 | 1.77285 | -0.07 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (!B * C) | 259.921 | 18.7143 | +0.79 | +2.57 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.68 | +0.26 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (B * !C) | 16.245 | 1.77285 | -0.10 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (B * !C) | 16.245 | 1.77285 | -0.07 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (B * !C) | 259.921 | 18.7143 | +0.80 | +2.59 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.73 | +0.27 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | default | 16.245 | 1.77285 | -0.05 | -0.01 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | default | 16.245 | 1.77285 | -0.07 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.80 | +2.59 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.68 | +0.26 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (!A * C) | 16.245 | 1.77285 | -0.11 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (!A * C) | 16.245 | 1.77285 | -0.14 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (!A * C) | 259.921 | 18.7143 | +0.78 | +2.52 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (!A * C) | 259.921 | 18.7143 | +0.41 | +1.81 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (A * !C) | 16.245 | 1.77285 | -0.17 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (A * !C) | 16.245 | 1.77285 | -0.08 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +0.74 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (A * !C) | 259.921 | 18.7143 | +0.62 | +2.72 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | default | 16.245 | 1.77285 | -0.11 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | default | 16.245 | 1.77285 | -0.08 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.84 | +2.71 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.51 | +2.26 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (!A * B) | 24.6229 | 1.16964 | -0.13 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (!A * B) | 16.245 | 1.77285 | -0.13 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.50 | +1.61 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.45 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (A * !B) | 16.245 | 1.77285 | -0.16 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (A * !B) | 16.245 | 1.77285 | -0.08 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.49 | +1.58 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (A * !B) | 259.921 | 18.7143 | +0.41 | +1.82 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | default | 24.6229 | 1.16964 | -0.12 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | default | 16.245 | 1.77285 | -0.08 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | default | 259.921 | 18.7143 | +0.49 | +1.58 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | default | 259.921 | 18.7143 | +0.41 | +1.80 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (!B) | 259.921 | 18.7143 | -0.55 | -0.97 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (!B) | 259.921 | 18.7143 | -0.30 | -0.89 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (!B) | 16.245 | 1.77285 | -0.25 | -0.06 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (!B) | 24.6229 | 1.16964 | +0.08 | +0.03 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (B) | 24.6229 | 1.16964 | -0.10 | -0.02 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (B) | 16.245 | 1.77285 | -0.07 | -0.03 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.51 | +1.65 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (B) | 259.921 | 18.7143 | +0.42 | +1.86 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | default | 16.245 | 1.77285 | -0.19 | -0.07 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | +0.88 | +2.68 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.51 | +1.65 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | default | 259.921 | 18.7143 | +0.42 | +1.86 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (!A) | 259.921 | 18.7143 | -0.63 | -1.12 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (!A) | 259.921 | 18.7143 | -0.29 | -0.85 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (!A) | 16.245 | 1.77285 | -0.32 | -0.08 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (!A) | 24.6229 | 1.16964 | +0.05 | +0.02 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (A) | 16.245 | 1.77285 | -0.07 | -0.02 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (A) | 16.245 | 1.77285 | -0.10 | -0.03 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.79 | +2.55 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (A) | 24.6229 | 1.16964 | +0.54 | +0.20 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | default | 16.245 | 1.77285 | -0.09 | -0.03 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | +0.53 | +1.59 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.79 | +2.55 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.50 | +2.21 | pass |

## 3. ff_0p77v_125c

The shipped tables cover 0 C to 100 C only. Every figure at ff_0p77v_125c (125 C) extrapolates the device models, and no kit table exists to compare with. The signoff verdict was PASS (wiretrip), PASS (wiretrip_extremes).

### 3.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| BUFx8_ASAP7_75t_R | 178 | 178 | 68.4 | 0.384 | 113 | 7 x 7 | none |
| MAJIxp5_ASAP7_75t_R | 1752 | 1752 | 97.6 | 0.056 | 116 | 8 x 9 | none |
| XOR2xp5_ASAP7_75t_R | 1224 | 1224 | 66.9 | 0.055 | 115 | 8 x 10 | none |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (one per input vector) are not counted. Peak memory is that of this build's worker, which may have been served from the cache. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 3.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.39 | -0.65 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.34 | -0.59 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 259.921 | 299.429 | +0.14 | +0.33 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 16.245 | 28.3656 | +0.23 | +0.07 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -1.06 | -1.66 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (!B * C) | 259.921 | 18.7143 | -0.45 | -0.80 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (!B * C) | 16.245 | 1.77285 | +0.64 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (!B * C) | 16.245 | 1.77285 | +0.57 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -1.09 | -1.70 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (B * !C) | 259.921 | 18.7143 | -0.43 | -0.77 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (B * !C) | 16.245 | 1.77285 | +0.78 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (B * !C) | 16.245 | 1.77285 | +0.61 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -1.06 | -1.66 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | -0.43 | -0.77 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | default | 16.245 | 1.77285 | +0.78 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | default | 16.245 | 1.77285 | +0.57 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -1.02 | -1.61 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (!A * C) | 259.921 | 18.7143 | -0.67 | -1.09 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (!A * C) | 24.6229 | 1.16964 | +0.96 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (!A * C) | 16.245 | 1.77285 | +0.61 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.73 | -1.00 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (A * !C) | 259.921 | 18.7143 | -0.40 | -0.72 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +1.15 | +0.23 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (A * !C) | 16.245 | 1.77285 | +0.82 | +0.27 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -1.02 | -1.61 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.40 | -0.72 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | default | 24.6229 | 1.16964 | +0.96 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | default | 16.245 | 1.77285 | +0.89 | +0.29 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.69 | -0.94 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (!A * B) | 259.921 | 18.7143 | -0.51 | -0.84 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.44 | +0.97 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (!A * B) | 259.921 | 18.7143 | +0.35 | +0.99 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.68 | -0.92 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (A * !B) | 259.921 | 18.7143 | -0.53 | -0.86 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (A * !B) | 24.6229 | 1.16964 | +0.90 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (A * !B) | 259.921 | 18.7143 | +0.35 | +0.98 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | default | 259.921 | 18.7143 | -0.68 | -0.92 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | default | 259.921 | 18.7143 | -0.51 | -0.84 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | default | 259.921 | 18.7143 | +0.44 | +0.99 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | default | 259.921 | 18.7143 | +0.35 | +0.99 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (!B) | 24.6229 | 1.16964 | -0.69 | -0.14 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.58 | -0.14 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (!B) | 259.921 | 18.7143 | +0.16 | +0.18 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (!B) | 24.6229 | 1.16964 | +0.22 | +0.05 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (B) | 259.921 | 18.7143 | -0.70 | -0.94 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (B) | 259.921 | 18.7143 | -0.54 | -0.86 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.43 | +0.96 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (B) | 24.6229 | 1.16964 | +0.53 | +0.14 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -0.70 | -0.94 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | -0.54 | -0.86 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.43 | +0.96 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.53 | +0.14 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (!A) | 24.6229 | 1.16964 | -0.94 | -0.19 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (!A) | 24.6229 | 1.16964 | -0.45 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (!A) | 259.921 | 18.7143 | +0.20 | +0.22 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (!A) | 24.6229 | 1.16964 | +0.10 | +0.03 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (A) | 259.921 | 18.7143 | -1.06 | -1.65 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (A) | 259.921 | 18.7143 | -0.60 | -0.96 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (A) | 16.245 | 1.77285 | +0.53 | +0.14 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (A) | 24.6229 | 1.16964 | +0.66 | +0.16 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -1.06 | -1.65 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.60 | -0.96 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | default | 16.245 | 1.77285 | +0.53 | +0.14 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | default | 24.6229 | 1.16964 | +2.79 | +0.69 | pass |

## 4. Budget

`make bench` simulates one side state of each R cell on the 7x7 kit grid at tt_0p70v_25c, both edges, with no cache. Its runs are the grid's 98 and the re-runs among them, and with point-only run times also the two runs that measure the state's stop time; the truth-table pass is not counted.

### 4.1 ngspice's default integration

The bench output below was made at commit d6339d3, whose deck had the options line `.options rshunt=1e10` and ngspice's default trapezoidal integration.

| Cell | Side state | Runs | CPU s per run | Worker peak memory (MB) |
|---|---|---:|---:|---:|
| INVx1_ASAP7_75t_R | A->Y - | 98 | 0.017 | 113 |
| NAND2xp5_ASAP7_75t_R | A->Y B=1 | 103 | 0.027 | 113 |
| OAI21xp5_ASAP7_75t_R | A1->Y A2=0,B=1 | 105 | 0.043 | 124 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1,B1=0,B2=0 | 106 | 0.047 | 130 |
| XOR2xp5_ASAP7_75t_R | A->Y B=0 | 104 | 0.072 | 113 |
| MAJIxp5_ASAP7_75t_R | A->Y B=0,C=1 | 106 | 0.078 | 113 |
| BUFx8_ASAP7_75t_R | A->Y - | 98 | 0.418 | 113 |
| FAx1_ASAP7_75t_R | A->CON B=0,CI=1 | 106 | 0.391 | 114 |

### 4.2 signoff's integration options

The bench output below was made with the options line of this build.

| Cell | Side state | Runs | CPU s per run | Worker peak memory (MB) |
|---|---|---:|---:|---:|
| INVx1_ASAP7_75t_R | A->Y - | 100 | 0.016 | 112 |
| NAND2xp5_ASAP7_75t_R | A->Y B=1 | 100 | 0.025 | 113 |
| OAI21xp5_ASAP7_75t_R | A1->Y A2=0,B=1 | 100 | 0.038 | 123 |
| AOI22xp5_ASAP7_75t_R | A1->Y A2=1,B1=0,B2=0 | 100 | 0.043 | 130 |
| XOR2xp5_ASAP7_75t_R | A->Y B=0 | 100 | 0.069 | 113 |
| MAJIxp5_ASAP7_75t_R | A->Y B=0,C=1 | 100 | 0.066 | 113 |
| FAx1_ASAP7_75t_R | A->CON B=0,CI=1 | 100 | 0.355 | 114 |
| BUFx8_ASAP7_75t_R | A->Y - | 100 | 0.426 | 113 |

## 5. FAx1_ASAP7_75t_L, FAx1_ASAP7_75t_SL at tt_0p70v_25c, outside CI

These cells are characterised outside CI for their run time. The figures of this section come from the build of `make lib CORNERS=all` (characterised at commit 4e28f17 on 2026-12-23), judged by `signoff run signoff/asap7_mission.toml` with the verdict PASS.

signoff's kit median error over that library at tt_0p70v_25c is 2.20 % (bound 25 %).

### 5.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| FAx1_ASAP7_75t_L | 3048 | 3048 | 851.6 | 0.279 | 120 | 8 x 8 | 2.14 |
| FAx1_ASAP7_75t_SL | 3504 | 3504 | 870.5 | 0.248 | 121 | 9 x 8 | 1.82 |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (one per input vector) are not counted. Peak memory is that of this build's worker, which may have been served from the cache. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 5.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| FAx1_ASAP7_75t_L | cell_fall | A | (!B * CI) | 24.6229 | 2.33929 | -0.12 | -0.03 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (!B * CI) | 16.245 | 3.5457 | -0.03 | -0.01 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.32 | +0.12 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.41 | +0.22 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (B * !CI) | 24.6229 | 2.33929 | -0.14 | -0.03 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (B * !CI) | 16.245 | 3.5457 | -0.07 | -0.03 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.42 | +0.16 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.37 | +0.19 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | default | 24.6229 | 2.33929 | -0.12 | -0.03 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | default | 16.245 | 3.5457 | -0.07 | -0.03 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | default | 24.6229 | 2.33929 | +0.42 | +0.16 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | default | 24.6229 | 2.33929 | +0.41 | +0.22 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (!A * CI) | 24.6229 | 2.33929 | -0.23 | -0.05 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (!A * CI) | 24.6229 | 2.33929 | +0.05 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.42 | +0.16 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.65 | +0.34 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (A * !CI) | 16.245 | 3.5457 | -0.05 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (A * !CI) | 16.245 | 3.5457 | -0.12 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.66 | +0.25 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.42 | +0.22 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | default | 16.245 | 3.5457 | -0.05 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | default | 24.6229 | 2.33929 | +0.05 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | default | 24.6229 | 2.33929 | +0.66 | +0.25 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | default | 24.6229 | 2.33929 | +0.65 | +0.34 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (!A * B) | 24.6229 | 2.33929 | -0.08 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (!A * B) | 24.6229 | 2.33929 | +0.07 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.62 | +0.23 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.56 | +0.29 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (A * !B) | 16.245 | 3.5457 | -0.05 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (A * !B) | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.56 | +0.21 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.61 | +0.32 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | default | 16.245 | 3.5457 | -0.05 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | default | 24.6229 | 2.33929 | +0.07 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | default | 24.6229 | 2.33929 | +0.72 | +0.27 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | default | 24.6229 | 2.33929 | +0.61 | +0.32 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (!B * !CI) | 24.6229 | 2.33929 | -0.28 | -0.06 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (!B * !CI) | 6.15572 | 0.886424 | -0.09 | -0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (!B * !CI) | 24.6229 | 2.33929 | +0.39 | +0.13 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (!B * !CI) | 24.6229 | 2.33929 | +0.24 | +0.15 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (!B * CI) | 6.15572 | 0.886424 | -0.07 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (!B * CI) | 24.6229 | 2.33929 | -0.11 | -0.06 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (!B * CI) | 6.15572 | 0.886424 | +0.25 | +0.05 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.03 | +0.01 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (B * !CI) | 6.15572 | 0.886424 | -0.11 | -0.04 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (B * !CI) | 24.6229 | 2.33929 | -0.10 | -0.06 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.08 | +0.03 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (B * !CI) | 6.15572 | 0.886424 | +0.16 | +0.04 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (B * CI) | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (B * CI) | 16.245 | 3.5457 | -0.12 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (B * CI) | 24.6229 | 2.33929 | +0.35 | +0.17 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (B * CI) | 24.6229 | 2.33929 | +0.35 | +0.15 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | default | 6.15572 | 0.886424 | -0.11 | -0.04 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | default | 24.6229 | 2.33929 | -0.11 | -0.06 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | default | 24.6229 | 2.33929 | +0.35 | +0.17 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | default | 24.6229 | 2.33929 | +0.24 | +0.15 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (!A * !CI) | 24.6229 | 2.33929 | -0.29 | -0.06 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (!A * !CI) | 16.245 | 3.5457 | -0.09 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (!A * !CI) | 24.6229 | 2.33929 | +0.45 | +0.15 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (!A * !CI) | 24.6229 | 2.33929 | +0.16 | +0.10 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (!A * CI) | 16.245 | 3.5457 | -0.03 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (!A * CI) | 24.6229 | 2.33929 | -0.09 | -0.05 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (!A * CI) | 16.245 | 3.5457 | +0.03 | +0.02 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (!A * CI) | 6.15572 | 0.886424 | +0.23 | +0.06 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (A * !CI) | 6.15572 | 0.886424 | -0.11 | -0.04 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (A * !CI) | 24.6229 | 2.33929 | -0.07 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (A * !CI) | 6.15572 | 0.886424 | -0.13 | -0.03 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (A * !CI) | 6.15572 | 0.886424 | +0.12 | +0.03 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (A * CI) | 16.245 | 3.5457 | -0.09 | -0.03 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (A * CI) | 16.245 | 3.5457 | -0.11 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (A * CI) | 16.245 | 3.5457 | +0.20 | +0.13 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (A * CI) | 24.6229 | 2.33929 | +0.30 | +0.13 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | default | 16.245 | 3.5457 | -0.03 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | default | 24.6229 | 2.33929 | -0.07 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | default | 16.245 | 3.5457 | +0.20 | +0.13 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | default | 24.6229 | 2.33929 | +0.16 | +0.10 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (!A * !B) | 24.6229 | 2.33929 | -0.42 | -0.09 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (!A * !B) | 24.6229 | 2.33929 | +0.08 | +0.03 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (!A * !B) | 24.6229 | 2.33929 | +0.43 | +0.14 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (!A * !B) | 24.6229 | 2.33929 | +0.57 | +0.37 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (!A * B) | 6.15572 | 0.886424 | -0.03 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (!A * B) | 24.6229 | 2.33929 | -0.11 | -0.06 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (!A * B) | 6.15572 | 0.886424 | -0.13 | -0.03 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.03 | +0.02 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (A * !B) | 6.15572 | 0.886424 | -0.04 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (A * !B) | 24.6229 | 2.33929 | -0.09 | -0.05 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (A * !B) | 6.15572 | 0.886424 | -0.12 | -0.02 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.04 | +0.02 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (A * B) | 16.245 | 3.5457 | -0.06 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (A * B) | 16.245 | 3.5457 | -0.16 | -0.05 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.54 | +0.26 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.32 | +0.14 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | default | 6.15572 | 0.886424 | -0.03 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | default | 24.6229 | 2.33929 | -0.09 | -0.05 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | default | 24.6229 | 2.33929 | +0.54 | +0.26 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | default | 24.6229 | 2.33929 | +0.57 | +0.37 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (!B * CI) | 24.6229 | 2.33929 | -0.16 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (!B * CI) | 259.921 | 37.4286 | +0.11 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.54 | +0.19 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.44 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (B * !CI) | 24.6229 | 2.33929 | -0.19 | -0.04 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (B * !CI) | 259.921 | 37.4286 | +0.11 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.55 | +0.20 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.45 | +0.21 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | default | 24.6229 | 2.33929 | -0.16 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 37.4286 | +0.11 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | default | 24.6229 | 2.33929 | +0.55 | +0.20 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | default | 24.6229 | 2.33929 | +0.44 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (!A * CI) | 24.6229 | 2.33929 | -0.46 | -0.09 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (!A * CI) | 24.6229 | 2.33929 | +0.20 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.65 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.51 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (A * !CI) | 24.6229 | 2.33929 | -0.12 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (A * !CI) | 259.921 | 37.4286 | +0.07 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.64 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.46 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | default | 24.6229 | 2.33929 | -0.12 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | default | 24.6229 | 2.33929 | +0.20 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | default | 24.6229 | 2.33929 | +0.64 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | default | 24.6229 | 2.33929 | +0.51 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (!A * B) | 24.6229 | 2.33929 | -0.26 | -0.05 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (!A * B) | 24.6229 | 2.33929 | +0.13 | +0.03 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.65 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.55 | +0.26 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (A * !B) | 24.6229 | 2.33929 | -0.21 | -0.04 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (A * !B) | 259.921 | 37.4286 | +0.08 | +0.21 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.52 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.52 | +0.25 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | default | 24.6229 | 2.33929 | -0.21 | -0.04 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | default | 24.6229 | 2.33929 | +0.13 | +0.03 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | default | 24.6229 | 2.33929 | +0.76 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | default | 24.6229 | 2.33929 | +0.52 | +0.25 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (!B * !CI) | 24.6229 | 2.33929 | -0.50 | -0.09 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (!B * !CI) | 24.6229 | 2.33929 | +0.23 | +0.07 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (!B * !CI) | 24.6229 | 2.33929 | +0.68 | +0.21 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (!B * !CI) | 24.6229 | 2.33929 | +0.26 | +0.15 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (!B * CI) | 259.921 | 37.4286 | +0.04 | +0.20 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (!B * CI) | 24.6229 | 2.33929 | -0.10 | -0.05 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.11 | +0.04 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.07 | +0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (B * !CI) | 6.15572 | 0.886424 | -0.10 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (B * !CI) | 24.6229 | 2.33929 | -0.06 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.18 | +0.07 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (B * !CI) | 6.15572 | 0.886424 | +0.25 | +0.06 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (B * CI) | 259.921 | 37.4286 | +0.09 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (B * CI) | 259.921 | 37.4286 | +0.08 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (B * CI) | 24.6229 | 2.33929 | +0.45 | +0.20 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (B * CI) | 24.6229 | 2.33929 | +0.52 | +0.20 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | default | 6.15572 | 0.886424 | -0.10 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | default | 24.6229 | 2.33929 | -0.10 | -0.05 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | default | 24.6229 | 2.33929 | +0.45 | +0.20 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | default | 24.6229 | 2.33929 | +0.26 | +0.15 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (!A * !CI) | 24.6229 | 2.33929 | -0.44 | -0.08 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (!A * !CI) | 24.6229 | 2.33929 | +0.23 | +0.07 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (!A * !CI) | 24.6229 | 2.33929 | +0.63 | +0.20 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (!A * !CI) | 24.6229 | 2.33929 | +0.27 | +0.16 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (!A * CI) | 24.6229 | 2.33929 | +0.04 | +0.02 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (!A * CI) | 24.6229 | 2.33929 | -0.10 | -0.04 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (!A * CI) | 6.15572 | 0.886424 | -0.08 | -0.02 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (!A * CI) | 6.15572 | 0.886424 | -0.10 | -0.02 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (A * !CI) | 6.15572 | 0.886424 | -0.10 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (A * !CI) | 24.6229 | 2.33929 | -0.05 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.07 | +0.03 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.06 | +0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (A * CI) | 259.921 | 37.4286 | +0.13 | +0.29 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (A * CI) | 259.921 | 37.4286 | +0.10 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (A * CI) | 24.6229 | 2.33929 | +0.41 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (A * CI) | 24.6229 | 2.33929 | +0.41 | +0.17 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | default | 24.6229 | 2.33929 | +0.04 | +0.02 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | default | 24.6229 | 2.33929 | -0.05 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | default | 24.6229 | 2.33929 | +0.41 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | default | 24.6229 | 2.33929 | +0.27 | +0.16 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (!A * !B) | 24.6229 | 2.33929 | -0.89 | -0.16 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (!A * !B) | 24.6229 | 2.33929 | +0.21 | +0.07 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (!A * !B) | 24.6229 | 2.33929 | +0.69 | +0.21 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (!A * !B) | 24.6229 | 2.33929 | +0.37 | +0.21 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (!A * B) | 16.245 | 3.5457 | +0.03 | +0.02 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (!A * B) | 24.6229 | 2.33929 | -0.17 | -0.08 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.13 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.05 | +0.02 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (A * !B) | 16.245 | 3.5457 | +0.03 | +0.02 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (A * !B) | 24.6229 | 2.33929 | -0.16 | -0.08 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.20 | +0.07 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.12 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (A * B) | 259.921 | 37.4286 | +0.07 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (A * B) | 24.6229 | 2.33929 | -0.29 | -0.06 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.55 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.54 | +0.21 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | default | 16.245 | 3.5457 | +0.03 | +0.02 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | default | 24.6229 | 2.33929 | -0.16 | -0.08 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | default | 24.6229 | 2.33929 | +0.55 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | default | 24.6229 | 2.33929 | +0.37 | +0.21 | pass |

