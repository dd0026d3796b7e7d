# wiretrip characterisation report

Made by `JOBS=2 taskset -c 0,1 bash .ci/run (2023 s wall on two cores), then make report; bench from make bench at commit 35c8ecc` at commit 650cb0e on 2026-12-22. Every figure below comes from that run.

## 1. tt_0p70v_25c

signoff's kit median error at tt_0p70v_25c is 2.28 % (bound 25 %); the signoff verdict was PASS (wiretrip), PASS (wiretrip_extremes).
make check-map mapped tests/cases/map/adder.v onto INVx1_ASAP7_75t_L x3, MAJIxp5_ASAP7_75t_L x3, NAND2xp5_ASAP7_75t_L x1, OAI21xp5_ASAP7_75t_L x1, XOR2xp5_ASAP7_75t_L x8 from this library, and OpenSTA timed it with no warning.

### 1.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| AOI22xp5_ASAP7_75t_L | 2976 | 3126 | 210.8 | 0.067 | 129 | 9 x 10 | 1.98 |
| AOI22xp5_ASAP7_75t_R | 2384 | 2521 | 160.3 | 0.064 | 143 | 8 x 9 | 2.36 |
| AOI22xp5_ASAP7_75t_SL | 2384 | 2486 | 166.0 | 0.067 | 129 | 8 x 9 | 2.10 |
| BUFx8_ASAP7_75t_L | 178 | 178 | 129.9 | 0.730 | 113 | 7 x 7 | 2.04 |
| BUFx8_ASAP7_75t_R | 178 | 178 | 109.2 | 0.613 | 113 | 7 x 7 | 2.71 |
| BUFx8_ASAP7_75t_SL | 178 | 178 | 120.7 | 0.678 | 113 | 7 x 7 | 1.66 |
| FAx1_ASAP7_75t_R | 1488 | 1597 | 999.9 | 0.626 | 117 | 7 x 7 | 2.85 |
| INVx1_ASAP7_75t_L | 368 | 368 | 10.6 | 0.029 | 113 | 9 x 10 | 2.01 |
| INVx1_ASAP7_75t_R | 406 | 406 | 10.7 | 0.026 | 113 | 9 x 11 | 2.81 |
| INVx1_ASAP7_75t_SL | 368 | 368 | 6.8 | 0.019 | 113 | 9 x 10 | 2.03 |
| MAJIxp5_ASAP7_75t_L | 1668 | 1756 | 174.7 | 0.099 | 115 | 9 x 10 | 1.99 |
| MAJIxp5_ASAP7_75t_R | 1170 | 1240 | 112.0 | 0.090 | 115 | 8 x 8 | 2.36 |
| MAJIxp5_ASAP7_75t_SL | 1332 | 1392 | 116.2 | 0.083 | 115 | 8 x 9 | 2.10 |
| NAND2xp5_ASAP7_75t_L | 736 | 753 | 29.7 | 0.039 | 114 | 9 x 10 | 2.48 |
| NAND2xp5_ASAP7_75t_R | 812 | 838 | 26.7 | 0.032 | 114 | 9 x 11 | 2.83 |
| NAND2xp5_ASAP7_75t_SL | 584 | 596 | 22.3 | 0.037 | 113 | 8 x 9 | 2.31 |
| OAI21xp5_ASAP7_75t_L | 1480 | 1516 | 66.5 | 0.044 | 118 | 9 x 10 | 2.07 |
| OAI21xp5_ASAP7_75t_R | 1480 | 1526 | 66.6 | 0.044 | 137 | 9 x 10 | 2.68 |
| OAI21xp5_ASAP7_75t_SL | 1180 | 1200 | 62.1 | 0.052 | 137 | 8 x 9 | 1.93 |
| XOR2xp5_ASAP7_75t_L | 568 | 596 | 61.9 | 0.104 | 113 | 7 x 7 | 2.27 |
| XOR2xp5_ASAP7_75t_R | 568 | 602 | 52.7 | 0.087 | 113 | 7 x 7 | 2.69 |
| XOR2xp5_ASAP7_75t_SL | 568 | 593 | 63.1 | 0.106 | 114 | 7 x 7 | 2.01 |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (a few per cell) are not counted. Peak memory is that of this build's worker, which may have been served from the cache; the bench section gives the simulating worker's peak. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 1.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.72 | -0.98 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.83 | -1.29 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.39 | +0.88 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | (A2 * !B1 * !B2) | 16.245 | 1.77285 | +0.61 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.75 | -1.01 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.32 | -0.55 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.41 | +0.93 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | (A2 * !B1 * B2) | 24.6229 | 1.16964 | +0.54 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.74 | -1.01 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.34 | -0.59 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.42 | +0.94 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | (A2 * B1 * !B2) | 24.6229 | 1.16964 | +0.57 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | default | 259.921 | 18.7143 | -0.72 | -0.98 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | default | 259.921 | 18.7143 | -0.32 | -0.55 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | default | 259.921 | 18.7143 | +0.39 | +0.88 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.54 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -1.03 | -1.62 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.89 | -1.36 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | (A1 * !B1 * !B2) | 6.15572 | 0.443212 | +1.36 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | +0.40 | +0.92 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -1.07 | -1.67 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.37 | -0.63 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.89 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.58 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -1.08 | -1.69 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -0.39 | -0.67 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | +0.84 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | (A1 * B1 * !B2) | 6.15572 | 0.443212 | +1.35 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | default | 259.921 | 18.7143 | -1.03 | -1.62 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | default | 259.921 | 18.7143 | -0.37 | -0.63 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | default | 6.15572 | 0.443212 | +1.36 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.58 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.77 | -1.03 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.93 | -1.49 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.41 | +0.91 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.34 | +0.80 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.79 | -1.07 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.21 | -0.40 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.42 | +0.94 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | (!A1 * A2 * B2) | 24.6229 | 1.16964 | +0.64 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.79 | -1.06 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.23 | -0.44 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.42 | +0.94 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | (A1 * !A2 * B2) | 24.6229 | 1.16964 | +0.50 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | default | 259.921 | 18.7143 | -0.79 | -1.07 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | default | 259.921 | 18.7143 | -0.21 | -0.40 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | default | 259.921 | 18.7143 | +0.42 | +0.94 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | default | 24.6229 | 1.16964 | +0.64 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -1.12 | -1.75 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -0.99 | -1.59 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | (!A1 * !A2 * B1) | 6.15572 | 0.443212 | +1.97 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | (!A1 * !A2 * B1) | 6.15572 | 0.443212 | +1.98 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -1.14 | -1.78 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -0.25 | -0.47 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | (!A1 * A2 * B1) | 6.15572 | 0.443212 | +1.37 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | (!A1 * A2 * B1) | 16.245 | 1.77285 | +0.57 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | -1.15 | -1.79 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.69 | -0.12 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | (A1 * !A2 * B1) | 6.15572 | 0.443212 | +2.27 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.70 | +0.17 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | default | 259.921 | 18.7143 | -1.14 | -1.78 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | default | 259.921 | 18.7143 | -0.25 | -0.47 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | default | 6.15572 | 0.443212 | +1.37 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | default | 16.245 | 1.77285 | +0.57 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.28 | -0.51 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.17 | -0.33 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.40 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | (A2 * !B1 * !B2) | 24.6229 | 1.16964 | +0.77 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.30 | -0.54 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.06 | -0.13 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.40 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.32 | +1.09 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.30 | -0.53 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | (A2 * B1 * !B2) | 24.6229 | 1.16964 | -0.15 | -0.03 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.41 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.33 | +1.11 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | default | 259.921 | 18.7143 | -0.28 | -0.51 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | default | 259.921 | 18.7143 | -0.06 | -0.13 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | default | 259.921 | 18.7143 | +0.40 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | default | 259.921 | 18.7143 | +0.32 | +1.09 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.17 | -0.33 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | (A1 * !B1 * !B2) | 24.6229 | 1.16964 | -0.41 | -0.08 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | (A1 * !B1 * !B2) | 24.6229 | 1.16964 | +0.90 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | (A1 * !B1 * !B2) | 24.6229 | 1.16964 | +0.92 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.19 | -0.37 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.07 | -0.15 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | +0.50 | +1.31 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.48 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -0.19 | -0.36 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | -0.19 | -0.04 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | +0.50 | +1.32 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | +0.57 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | default | 259.921 | 18.7143 | -0.17 | -0.33 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | default | 259.921 | 18.7143 | -0.07 | -0.15 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | default | 24.6229 | 1.16964 | +0.90 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.48 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.33 | -0.58 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.16 | -0.32 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.42 | +1.06 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.51 | +1.35 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.34 | -0.59 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | (!A1 * A2 * B2) | 6.15572 | 0.443212 | -0.17 | -0.02 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.41 | +1.05 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.44 | +1.50 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.33 | -0.59 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | (A1 * !A2 * B2) | 6.15572 | 0.443212 | -0.24 | -0.03 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.42 | +1.06 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | (A1 * !A2 * B2) | 24.6229 | 1.16964 | +0.68 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | default | 259.921 | 18.7143 | -0.34 | -0.59 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | default | 6.15572 | 0.443212 | -0.17 | -0.02 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | default | 259.921 | 18.7143 | +0.41 | +1.05 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | default | 259.921 | 18.7143 | +0.44 | +1.50 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.48 | -0.09 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.45 | -0.08 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | +1.15 | +0.24 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.95 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -0.21 | -0.41 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | (!A1 * A2 * B1) | 6.15572 | 0.443212 | -0.21 | -0.03 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | +0.94 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | +0.78 | +0.23 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.46 | -0.08 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.10 | -0.02 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +1.30 | +0.27 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.93 | +0.26 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | default | 259.921 | 18.7143 | -0.21 | -0.41 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | default | 6.15572 | 0.443212 | -0.21 | -0.03 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | default | 24.6229 | 1.16964 | +0.94 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | default | 24.6229 | 1.16964 | +0.78 | +0.23 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.67 | -0.73 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.75 | -0.95 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.46 | +0.98 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | (A2 * !B1 * !B2) | 24.6229 | 1.16964 | +0.98 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.72 | -0.77 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.43 | -0.62 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.49 | +1.06 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.44 | +1.19 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.73 | -0.78 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.45 | -0.63 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.49 | +1.06 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.45 | +1.20 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | default | 259.921 | 18.7143 | -0.67 | -0.73 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | default | 259.921 | 18.7143 | -0.43 | -0.62 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | default | 259.921 | 18.7143 | +0.46 | +0.98 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | default | 259.921 | 18.7143 | +0.44 | +1.19 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -1.08 | -1.42 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.87 | -1.09 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | (A1 * !B1 * !B2) | 16.245 | 1.77285 | +0.96 | +0.23 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | +0.44 | +0.96 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -1.12 | -1.47 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.54 | -0.77 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | (A1 * !B1 * B2) | 16.245 | 1.77285 | +0.57 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.78 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -1.13 | -1.48 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -0.56 | -0.78 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | (A1 * B1 * !B2) | 16.245 | 1.77285 | +0.58 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | +0.81 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | default | 259.921 | 18.7143 | -1.08 | -1.42 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | default | 259.921 | 18.7143 | -0.54 | -0.77 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | default | 16.245 | 1.77285 | +0.96 | +0.23 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.78 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.77 | -0.82 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -1.01 | -1.37 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.46 | +0.98 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.39 | +0.86 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.85 | -0.90 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.60 | -0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.48 | +1.01 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.38 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.86 | -0.91 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.63 | -1.01 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.47 | +1.00 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.38 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | default | 259.921 | 18.7143 | -0.77 | -0.82 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | default | 259.921 | 18.7143 | -0.60 | -0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | default | 259.921 | 18.7143 | +0.46 | +0.98 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | default | 259.921 | 18.7143 | +0.38 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -1.17 | -1.53 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -1.12 | -1.51 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | (!A1 * !A2 * B1) | 16.245 | 1.77285 | +0.94 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | (!A1 * !A2 * B1) | 16.245 | 1.77285 | +0.83 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -1.24 | -1.61 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -0.71 | -1.14 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | (!A1 * A2 * B1) | 16.245 | 1.77285 | +0.66 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | +0.80 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | -1.25 | -1.62 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | -0.75 | -1.19 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | (A1 * !A2 * B1) | 16.245 | 1.77285 | +0.90 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.81 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | default | 259.921 | 18.7143 | -1.17 | -1.53 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | default | 259.921 | 18.7143 | -0.71 | -1.14 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | default | 16.245 | 1.77285 | +0.66 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | default | 24.6229 | 1.16964 | +0.80 | +0.19 | pass |
| BUFx8_ASAP7_75t_L | cell_fall | A | default | 259.921 | 299.429 | -0.36 | -0.62 | pass |
| BUFx8_ASAP7_75t_L | cell_rise | A | default | 259.921 | 299.429 | -0.32 | -0.59 | pass |
| BUFx8_ASAP7_75t_L | fall_transition | A | default | 24.6229 | 18.7143 | +0.50 | +0.11 | pass |
| BUFx8_ASAP7_75t_L | rise_transition | A | default | 6.15572 | 7.09139 | -0.71 | -0.10 | pass |
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.50 | -1.07 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.40 | -0.92 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 6.15572 | 7.09139 | +0.57 | +0.08 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 16.245 | 28.3656 | +0.21 | +0.08 | pass |
| BUFx8_ASAP7_75t_SL | cell_fall | A | default | 24.6229 | 18.7143 | -0.36 | -0.10 | pass |
| BUFx8_ASAP7_75t_SL | cell_rise | A | default | 24.6229 | 18.7143 | -0.47 | -0.12 | pass |
| BUFx8_ASAP7_75t_SL | fall_transition | A | default | 24.6229 | 18.7143 | +0.60 | +0.12 | pass |
| BUFx8_ASAP7_75t_SL | rise_transition | A | default | 24.6229 | 18.7143 | +0.46 | +0.10 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (!B * CI) | 259.921 | 37.4286 | +0.20 | +0.58 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (!B * CI) | 24.6229 | 2.33929 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (!B * CI) | 259.921 | 37.4286 | +0.34 | +1.69 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.38 | +0.23 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (B * !CI) | 259.921 | 37.4286 | +0.22 | +0.64 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (B * !CI) | 24.6229 | 2.33929 | -0.15 | -0.06 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (B * !CI) | 259.921 | 37.4286 | +0.35 | +1.71 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.39 | +0.23 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | default | 259.921 | 37.4286 | +0.20 | +0.58 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | default | 24.6229 | 2.33929 | -0.15 | -0.06 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | default | 259.921 | 37.4286 | +0.34 | +1.69 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 2.33929 | +0.39 | +0.23 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (!A * CI) | 259.921 | 37.4286 | +0.19 | +0.55 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (!A * CI) | 6.15572 | 0.886424 | -0.22 | -0.05 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.48 | +0.20 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.49 | +0.30 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (A * !CI) | 259.921 | 37.4286 | +0.06 | +0.18 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (A * !CI) | 24.6229 | 2.33929 | -0.15 | -0.06 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.70 | +0.30 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.52 | +0.32 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | default | 259.921 | 37.4286 | +0.06 | +0.18 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | default | 6.15572 | 0.886424 | -0.22 | -0.05 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | default | 24.6229 | 2.33929 | +0.70 | +0.30 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | default | 24.6229 | 2.33929 | +0.49 | +0.30 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (!A * B) | 259.921 | 37.4286 | +0.22 | +0.67 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (!A * B) | 6.15572 | 0.886424 | -0.10 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.61 | +0.26 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.57 | +0.34 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (A * !B) | 259.921 | 37.4286 | +0.06 | +0.19 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (A * !B) | 16.245 | 3.5457 | -0.06 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.72 | +0.31 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.64 | +0.39 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | default | 259.921 | 37.4286 | +0.06 | +0.19 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | default | 6.15572 | 0.886424 | -0.10 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | default | 24.6229 | 2.33929 | +0.72 | +0.31 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | default | 24.6229 | 2.33929 | +0.57 | +0.34 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (!B * !CI) | 259.921 | 37.4286 | +0.54 | +1.59 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (!B * !CI) | 6.15572 | 0.886424 | -0.20 | -0.05 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (!B * !CI) | 259.921 | 37.4286 | +0.30 | +1.47 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (!B * !CI) | 24.6229 | 2.33929 | +0.29 | +0.22 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (!B * CI) | 6.15572 | 0.886424 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (!B * CI) | 24.6229 | 2.33929 | -0.10 | -0.07 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.07 | +0.03 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (!B * CI) | 6.15572 | 0.886424 | -0.06 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (B * !CI) | 6.15572 | 0.886424 | -0.12 | -0.05 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (B * !CI) | 259.921 | 37.4286 | +0.08 | +0.64 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (B * !CI) | 6.15572 | 0.886424 | -0.13 | -0.03 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (B * !CI) | 6.15572 | 0.886424 | +0.18 | +0.05 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (B * CI) | 24.6229 | 2.33929 | -0.11 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (B * CI) | 16.245 | 3.5457 | -0.24 | -0.10 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (B * CI) | 259.921 | 37.4286 | +0.29 | +2.01 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (B * CI) | 259.921 | 37.4286 | +0.34 | +2.22 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | default | 6.15572 | 0.886424 | -0.12 | -0.05 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | default | 24.6229 | 2.33929 | -0.10 | -0.07 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | default | 6.15572 | 0.886424 | -0.13 | -0.03 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | default | 6.15572 | 0.886424 | -0.06 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (!A * !CI) | 259.921 | 37.4286 | +0.54 | +1.59 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (!A * !CI) | 24.6229 | 2.33929 | -0.12 | -0.06 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (!A * !CI) | 259.921 | 37.4286 | +0.30 | +1.46 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (!A * !CI) | 24.6229 | 2.33929 | +0.22 | +0.17 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (!A * CI) | 6.15572 | 0.886424 | -0.19 | -0.08 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (!A * CI) | 24.6229 | 2.33929 | -0.08 | -0.06 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (!A * CI) | 6.15572 | 0.886424 | +0.05 | +0.01 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (!A * CI) | 16.245 | 3.5457 | +0.02 | +0.02 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (A * !CI) | 6.15572 | 0.886424 | -0.12 | -0.05 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (A * !CI) | 6.15572 | 0.886424 | -0.09 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | -0.04 | -0.02 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (A * !CI) | 6.15572 | 0.886424 | +0.10 | +0.03 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (A * CI) | 24.6229 | 2.33929 | -0.20 | -0.07 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (A * CI) | 16.245 | 3.5457 | -0.23 | -0.10 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (A * CI) | 259.921 | 37.4286 | +0.19 | +1.33 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (A * CI) | 259.921 | 37.4286 | +0.33 | +2.20 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | default | 6.15572 | 0.886424 | -0.16 | -0.07 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | default | 24.6229 | 2.33929 | -0.05 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | default | 6.15572 | 0.886424 | -0.28 | -0.07 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | default | 16.245 | 3.5457 | -0.15 | -0.12 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (!A * !B) | 259.921 | 37.4286 | +0.53 | +1.54 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (!A * !B) | 6.15572 | 0.886424 | -0.28 | -0.08 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (!A * !B) | 259.921 | 37.4286 | +0.30 | +1.47 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (!A * !B) | 259.921 | 37.4286 | +0.22 | +2.14 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (!A * B) | 6.15572 | 0.886424 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (!A * B) | 259.921 | 37.4286 | +0.08 | +0.65 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (!A * B) | 6.15572 | 0.886424 | +0.09 | +0.02 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.04 | +0.03 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (A * !B) | 6.15572 | 0.886424 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (A * !B) | 24.6229 | 2.33929 | -0.06 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (A * !B) | 259.921 | 37.4286 | +0.01 | +0.03 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (A * !B) | 16.245 | 3.5457 | -0.01 | -0.01 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (A * B) | 259.921 | 37.4286 | +0.51 | +2.05 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (A * B) | 16.245 | 3.5457 | -0.27 | -0.11 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.42 | +0.23 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.51 | +0.26 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | default | 6.15572 | 0.886424 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | default | 24.6229 | 2.33929 | -0.06 | -0.04 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | default | 6.15572 | 0.886424 | +0.09 | +0.02 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | default | 16.245 | 3.5457 | -0.01 | -0.01 | pass |
| INVx1_ASAP7_75t_L | cell_fall | A | default | 24.6229 | 2.33929 | -1.97 | -0.29 | pass |
| INVx1_ASAP7_75t_L | cell_rise | A | default | 24.6229 | 2.33929 | -1.02 | -0.17 | pass |
| INVx1_ASAP7_75t_L | fall_transition | A | default | 24.6229 | 2.33929 | +1.20 | +0.22 | pass |
| INVx1_ASAP7_75t_L | rise_transition | A | default | 259.921 | 37.4286 | +0.42 | +1.29 | pass |
| INVx1_ASAP7_75t_R | cell_fall | A | default | 259.921 | 37.4286 | +0.31 | +0.65 | pass |
| INVx1_ASAP7_75t_R | cell_rise | A | default | 6.15572 | 0.886424 | -0.33 | -0.03 | pass |
| INVx1_ASAP7_75t_R | fall_transition | A | default | 24.6229 | 2.33929 | +0.96 | +0.19 | pass |
| INVx1_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 2.33929 | +0.81 | +0.20 | pass |
| INVx1_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 37.4286 | -1.16 | -1.73 | pass |
| INVx1_ASAP7_75t_SL | cell_rise | A | default | 24.6229 | 2.33929 | -1.62 | -0.23 | pass |
| INVx1_ASAP7_75t_SL | fall_transition | A | default | 259.921 | 37.4286 | +0.40 | +0.96 | pass |
| INVx1_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 37.4286 | +0.43 | +1.21 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -1.07 | -1.69 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | A | (!B * C) | 259.921 | 18.7143 | -0.24 | -0.45 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | A | (!B * C) | 6.15572 | 0.443212 | +1.83 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.64 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -1.10 | -1.74 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | A | (B * !C) | 259.921 | 18.7143 | -0.22 | -0.43 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | A | (B * !C) | 6.15572 | 0.443212 | +1.71 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.68 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | A | default | 259.921 | 18.7143 | -1.07 | -1.69 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | A | default | 259.921 | 18.7143 | -0.22 | -0.43 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | A | default | 6.15572 | 0.443212 | +1.83 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | A | default | 24.6229 | 1.16964 | +0.68 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -1.04 | -1.64 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | B | (!A * C) | 259.921 | 18.7143 | -0.43 | -0.75 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | B | (!A * C) | 24.6229 | 1.16964 | +0.74 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | B | (!A * C) | 16.245 | 1.77285 | +0.52 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.80 | -1.09 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | B | (A * !C) | 259.921 | 18.7143 | -0.21 | -0.39 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +1.03 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | B | (A * !C) | 24.6229 | 1.16964 | +0.85 | +0.23 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -1.04 | -1.64 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -0.21 | -0.39 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | B | default | 24.6229 | 1.16964 | +0.74 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | B | default | 24.6229 | 1.16964 | +0.85 | +0.23 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.74 | -1.01 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | C | (!A * B) | 259.921 | 18.7143 | -0.32 | -0.56 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | C | (!A * B) | 24.6229 | 1.16964 | +1.03 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.57 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.74 | -1.02 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | C | (A * !B) | 259.921 | 18.7143 | -0.33 | -0.57 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | C | (A * !B) | 24.6229 | 1.16964 | +1.05 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | C | (A * !B) | 24.6229 | 1.16964 | +0.62 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | C | default | 259.921 | 18.7143 | -0.74 | -1.02 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | C | default | 259.921 | 18.7143 | -0.32 | -0.56 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | C | default | 24.6229 | 1.16964 | +1.05 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | C | default | 16.245 | 1.77285 | +1.27 | +0.43 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -0.17 | -0.34 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (!B * C) | 24.6229 | 1.16964 | -0.07 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (!B * C) | 24.6229 | 1.16964 | +1.26 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.62 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -0.20 | -0.40 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (B * !C) | 6.15572 | 0.443212 | -0.16 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.96 | +0.23 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.76 | +0.23 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -0.17 | -0.34 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | default | 6.15572 | 0.443212 | -0.16 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | default | 24.6229 | 1.16964 | +1.26 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.76 | +0.23 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -0.17 | -0.34 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (!A * C) | 16.245 | 1.77285 | -0.19 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (!A * C) | 24.6229 | 1.16964 | +1.28 | +0.29 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (!A * C) | 259.921 | 18.7143 | +0.32 | +1.11 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (A * !C) | 24.6229 | 1.16964 | -0.80 | -0.15 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (A * !C) | 6.15572 | 0.443212 | -0.20 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (A * !C) | 259.921 | 18.7143 | +0.41 | +1.06 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (A * !C) | 24.6229 | 1.16964 | +0.64 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -0.17 | -0.34 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | default | 6.15572 | 0.443212 | -0.20 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | default | 24.6229 | 1.16964 | +1.28 | +0.29 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | default | 24.6229 | 1.16964 | +0.64 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.30 | -0.54 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (!A * B) | 16.245 | 1.77285 | -0.16 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.40 | +1.02 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.43 | +0.13 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.31 | -0.56 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (A * !B) | 24.6229 | 1.16964 | -0.11 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (A * !B) | 24.6229 | 1.16964 | +0.85 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (A * !B) | 259.921 | 18.7143 | +0.32 | +1.09 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | default | 259.921 | 18.7143 | -0.31 | -0.56 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | default | 259.921 | 18.7143 | -0.06 | -0.13 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | default | 6.15572 | 0.443212 | -1.75 | -0.23 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | default | 24.6229 | 1.16964 | -0.72 | -0.22 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -1.23 | -1.61 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | A | (!B * C) | 259.921 | 18.7143 | -0.69 | -1.12 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.82 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | A | (!B * C) | 16.245 | 1.77285 | +0.47 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -1.24 | -1.63 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | A | (B * !C) | 259.921 | 18.7143 | -0.68 | -1.10 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | A | (B * !C) | 16.245 | 1.77285 | +0.87 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | A | (B * !C) | 6.15572 | 0.443212 | +1.62 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 18.7143 | -1.23 | -1.61 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 18.7143 | -0.68 | -1.10 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | A | default | 24.6229 | 1.16964 | +0.82 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | A | default | 6.15572 | 0.443212 | +1.62 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -1.12 | -1.48 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | B | (!A * C) | 259.921 | 18.7143 | -0.57 | -0.81 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | B | (!A * C) | 24.6229 | 1.16964 | +0.95 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | B | (!A * C) | 24.6229 | 1.16964 | +0.96 | +0.24 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.85 | -0.91 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | B | (A * !C) | 259.921 | 18.7143 | -0.61 | -0.99 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +1.27 | +0.25 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | B | (A * !C) | 24.6229 | 1.16964 | +0.73 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -1.12 | -1.48 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -0.61 | -0.99 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | B | default | 24.6229 | 1.16964 | +0.95 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | B | default | 24.6229 | 1.16964 | +0.73 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.72 | -0.78 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | C | (!A * B) | 259.921 | 18.7143 | -0.43 | -0.61 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.49 | +1.06 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.92 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.71 | -0.77 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | C | (A * !B) | 259.921 | 18.7143 | -0.44 | -0.62 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.52 | +1.13 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | C | (A * !B) | 259.921 | 18.7143 | +0.45 | +1.20 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | C | default | 259.921 | 18.7143 | -0.71 | -0.77 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | C | default | 259.921 | 18.7143 | -0.43 | -0.61 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | C | default | 259.921 | 18.7143 | +0.52 | +1.13 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | C | default | 24.6229 | 1.16964 | -1.67 | -0.43 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | A | (B) | 259.921 | 18.7143 | -0.82 | -1.10 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | A | (B) | 259.921 | 18.7143 | -0.61 | -1.02 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | A | (B) | 259.921 | 18.7143 | +0.42 | +0.94 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | A | (B) | 6.15572 | 0.443212 | +1.71 | +0.17 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | A | default | 259.921 | 18.7143 | -0.82 | -1.10 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | A | default | 259.921 | 18.7143 | -0.61 | -1.02 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | A | default | 259.921 | 18.7143 | +0.42 | +0.94 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | A | default | 6.15572 | 0.443212 | +1.71 | +0.17 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | B | (A) | 259.921 | 18.7143 | -1.21 | -1.86 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | B | (A) | 259.921 | 18.7143 | -0.67 | -1.12 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | B | (A) | 16.245 | 1.77285 | +0.64 | +0.15 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | B | (A) | 259.921 | 18.7143 | +0.42 | +1.02 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -1.21 | -1.86 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -0.67 | -1.12 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | B | default | 16.245 | 1.77285 | +0.64 | +0.15 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | B | default | 259.921 | 18.7143 | +0.42 | +1.02 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | A | (B) | 259.921 | 18.7143 | -0.34 | -0.60 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | A | (B) | 259.921 | 18.7143 | -0.10 | -0.19 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.43 | +1.07 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | A | (B) | 259.921 | 18.7143 | +0.53 | +1.44 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -0.34 | -0.60 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | -0.10 | -0.19 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.43 | +1.07 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | A | default | 259.921 | 18.7143 | +0.53 | +1.44 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | B | (A) | 24.6229 | 1.16964 | -0.54 | -0.10 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | B | (A) | 259.921 | 18.7143 | -0.11 | -0.22 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.53 | +1.36 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | B | (A) | 259.921 | 18.7143 | +0.54 | +1.47 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | B | default | 24.6229 | 1.16964 | -0.54 | -0.10 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.11 | -0.22 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.53 | +1.36 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.54 | +1.47 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_fall | A | (B) | 259.921 | 18.7143 | -0.87 | -0.90 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_rise | A | (B) | 259.921 | 18.7143 | -0.93 | -1.36 | pass |
| NAND2xp5_ASAP7_75t_SL | fall_transition | A | (B) | 259.921 | 18.7143 | +0.44 | +0.92 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | A | (B) | 259.921 | 18.7143 | +0.48 | +1.09 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 18.7143 | -0.87 | -0.90 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 18.7143 | -0.93 | -1.36 | pass |
| NAND2xp5_ASAP7_75t_SL | fall_transition | A | default | 259.921 | 18.7143 | +0.44 | +0.92 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 18.7143 | +0.48 | +1.09 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_fall | B | (A) | 259.921 | 18.7143 | -1.30 | -1.66 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_rise | B | (A) | 259.921 | 18.7143 | -1.04 | -1.50 | pass |
| NAND2xp5_ASAP7_75t_SL | fall_transition | B | (A) | 16.245 | 1.77285 | +0.72 | +0.15 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | B | (A) | 16.245 | 1.77285 | +0.94 | +0.20 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -1.30 | -1.66 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -1.04 | -1.50 | pass |
| NAND2xp5_ASAP7_75t_SL | fall_transition | B | default | 16.245 | 1.77285 | +0.72 | +0.15 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | B | default | 16.245 | 1.77285 | +0.94 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A1 | (!A2 * B) | 259.921 | 18.7143 | -1.09 | -1.70 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A1 | (!A2 * B) | 259.921 | 18.7143 | -0.40 | -0.68 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.97 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.57 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A1 | default | 259.921 | 18.7143 | -1.09 | -1.70 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A1 | default | 259.921 | 18.7143 | -0.40 | -0.68 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A1 | default | 24.6229 | 1.16964 | +0.97 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.57 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A2 | (!A1 * B) | 259.921 | 18.7143 | -1.15 | -1.79 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A2 | (!A1 * B) | 24.6229 | 1.16964 | -0.70 | -0.12 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A2 | (!A1 * B) | 6.15572 | 0.443212 | +2.22 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A2 | (!A1 * B) | 16.245 | 1.77285 | +0.54 | +0.17 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A2 | default | 259.921 | 18.7143 | -1.15 | -1.79 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A2 | default | 24.6229 | 1.16964 | -0.70 | -0.12 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A2 | default | 6.15572 | 0.443212 | +2.22 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A2 | default | 16.245 | 1.77285 | +0.54 | +0.17 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | (!A1 * A2) | 259.921 | 18.7143 | -0.70 | -0.94 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | (!A1 * A2) | 259.921 | 18.7143 | -1.34 | -1.80 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.37 | +0.82 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.38 | +0.69 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | (A1 * !A2) | 259.921 | 18.7143 | -0.68 | -0.92 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | (A1 * !A2) | 259.921 | 18.7143 | -1.33 | -1.79 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.37 | +0.82 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.38 | +0.71 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | (A1 * A2) | 259.921 | 18.7143 | -1.10 | -1.37 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | (A1 * A2) | 259.921 | 18.7143 | -1.31 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | (A1 * A2) | 6.15572 | 0.443212 | +2.69 | +0.21 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.35 | +0.63 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -0.68 | -0.92 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -1.31 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | default | 259.921 | 18.7143 | +0.37 | +0.82 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | default | 259.921 | 18.7143 | +0.35 | +0.63 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A1 | (!A2 * B) | 259.921 | 18.7143 | -0.19 | -0.36 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A1 | (!A2 * B) | 24.6229 | 1.16964 | -0.20 | -0.04 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A1 | (!A2 * B) | 259.921 | 18.7143 | +0.50 | +1.31 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.55 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A1 | default | 259.921 | 18.7143 | -0.19 | -0.36 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A1 | default | 24.6229 | 1.16964 | -0.20 | -0.04 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A1 | default | 259.921 | 18.7143 | +0.50 | +1.31 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.55 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A2 | (!A1 * B) | 24.6229 | 1.16964 | -0.47 | -0.09 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A2 | (!A1 * B) | 24.6229 | 1.16964 | -0.11 | -0.02 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +1.28 | +0.27 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +0.86 | +0.24 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A2 | default | 24.6229 | 1.16964 | -0.47 | -0.09 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A2 | default | 24.6229 | 1.16964 | -0.11 | -0.02 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A2 | default | 24.6229 | 1.16964 | +1.28 | +0.27 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.86 | +0.24 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | (!A1 * A2) | 24.6229 | 1.16964 | -0.66 | -0.11 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | (!A1 * A2) | 259.921 | 18.7143 | -0.87 | -1.42 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.35 | +0.89 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | (!A1 * A2) | 24.6229 | 1.16964 | +1.48 | +0.25 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | (A1 * !A2) | 24.6229 | 1.16964 | -0.42 | -0.08 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | (A1 * !A2) | 259.921 | 18.7143 | -0.86 | -1.40 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | (A1 * !A2) | 24.6229 | 1.16964 | +0.67 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | (A1 * !A2) | 24.6229 | 1.16964 | +1.26 | +0.23 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | (A1 * A2) | 259.921 | 18.7143 | -0.62 | -1.00 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | (A1 * A2) | 259.921 | 18.7143 | -0.84 | -1.38 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.42 | +0.86 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.57 | +1.13 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | default | 24.6229 | 1.16964 | -0.42 | -0.08 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.84 | -1.38 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | default | 24.6229 | 1.16964 | +0.67 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.57 | +1.13 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A1 | (!A2 * B) | 259.921 | 18.7143 | -1.14 | -1.48 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A1 | (!A2 * B) | 259.921 | 18.7143 | -0.56 | -0.78 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A1 | (!A2 * B) | 16.245 | 1.77285 | +0.63 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.87 | +0.19 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A1 | default | 259.921 | 18.7143 | -1.14 | -1.48 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A1 | default | 259.921 | 18.7143 | -0.56 | -0.78 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A1 | default | 16.245 | 1.77285 | +0.63 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.87 | +0.19 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A2 | (!A1 * B) | 259.921 | 18.7143 | -1.25 | -1.62 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A2 | (!A1 * B) | 259.921 | 18.7143 | -0.75 | -1.19 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A2 | (!A1 * B) | 16.245 | 1.77285 | +0.92 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +0.81 | +0.18 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A2 | default | 259.921 | 18.7143 | -1.25 | -1.62 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A2 | default | 259.921 | 18.7143 | -0.75 | -1.19 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A2 | default | 16.245 | 1.77285 | +0.92 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.81 | +0.18 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | (!A1 * A2) | 259.921 | 18.7143 | -0.65 | -0.70 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | (!A1 * A2) | 259.921 | 18.7143 | -1.07 | -1.19 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.42 | +0.89 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.33 | +0.58 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | (A1 * !A2) | 259.921 | 18.7143 | -0.63 | -0.68 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | (A1 * !A2) | 259.921 | 18.7143 | -1.05 | -1.18 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.42 | +0.89 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.34 | +0.60 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | (A1 * A2) | 259.921 | 18.7143 | -1.07 | -1.07 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | (A1 * A2) | 259.921 | 18.7143 | -1.03 | -1.17 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | (A1 * A2) | 16.245 | 1.77285 | +0.53 | +0.10 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | (A1 * A2) | 16.245 | 1.77285 | +0.75 | +0.13 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -0.63 | -0.68 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -1.03 | -1.17 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | default | 259.921 | 18.7143 | +0.42 | +0.89 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | default | 16.245 | 1.77285 | +0.75 | +0.13 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | A | (!B) | 259.921 | 18.7143 | -0.38 | -0.35 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.59 | -0.15 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | A | (!B) | 6.15572 | 0.443212 | +1.52 | +0.12 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | A | (!B) | 6.15572 | 0.443212 | +0.83 | +0.12 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | A | (B) | 259.921 | 18.7143 | -1.04 | -1.41 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | A | (B) | 259.921 | 18.7143 | -0.46 | -0.80 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | A | (B) | 259.921 | 18.7143 | +0.70 | +1.58 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | A | (B) | 259.921 | 18.7143 | +0.53 | +1.56 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | A | default | 259.921 | 18.7143 | -1.04 | -1.41 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | A | default | 259.921 | 18.7143 | -0.46 | -0.80 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | A | default | 259.921 | 18.7143 | +0.70 | +1.58 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | A | default | 259.921 | 18.7143 | +0.53 | +1.56 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | B | (!A) | 24.6229 | 1.16964 | -0.89 | -0.19 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | B | (!A) | 24.6229 | 1.16964 | -0.42 | -0.10 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | B | (!A) | 259.921 | 18.7143 | +0.19 | +0.22 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | B | (!A) | 6.15572 | 0.443212 | -0.58 | -0.09 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | B | (A) | 259.921 | 18.7143 | -1.39 | -2.18 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | B | (A) | 259.921 | 18.7143 | -0.51 | -0.88 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | B | (A) | 259.921 | 18.7143 | +0.59 | +1.39 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | B | (A) | 259.921 | 18.7143 | +0.55 | +1.60 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -1.39 | -2.18 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -0.51 | -0.88 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | B | default | 259.921 | 18.7143 | +0.59 | +1.39 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | B | default | 259.921 | 18.7143 | +0.55 | +1.60 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (!B) | 259.921 | 18.7143 | -0.49 | -0.56 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (!B) | 259.921 | 18.7143 | -0.30 | -0.62 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (!B) | 6.15572 | 0.443212 | -0.92 | -0.09 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (!B) | 6.15572 | 0.443212 | -0.23 | -0.04 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (B) | 259.921 | 18.7143 | -0.44 | -0.79 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (B) | 259.921 | 18.7143 | -0.12 | -0.27 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.69 | +1.76 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (B) | 259.921 | 18.7143 | +0.56 | +1.92 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -0.44 | -0.79 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | default | 24.6229 | 1.16964 | -0.34 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.69 | +1.76 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | default | 259.921 | 18.7143 | +0.56 | +1.92 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (!A) | 259.921 | 18.7143 | -0.53 | -0.62 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (!A) | 24.6229 | 1.16964 | -0.39 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (!A) | 24.6229 | 1.16964 | +0.57 | +0.08 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (!A) | 6.15572 | 0.443212 | +0.51 | +0.09 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (A) | 259.921 | 18.7143 | -0.35 | -0.69 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (A) | 259.921 | 18.7143 | -0.13 | -0.29 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.86 | +2.26 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (A) | 259.921 | 18.7143 | +0.57 | +1.95 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -0.35 | -0.69 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | default | 24.6229 | 1.16964 | -0.39 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.86 | +2.26 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.57 | +1.95 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | A | (!B) | 259.921 | 18.7143 | -0.59 | -0.47 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.51 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | A | (!B) | 16.245 | 1.77285 | +1.04 | +0.15 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | A | (!B) | 16.245 | 1.77285 | +0.07 | +0.02 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | A | (B) | 259.921 | 18.7143 | -1.16 | -1.25 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | A | (B) | 259.921 | 18.7143 | -0.51 | -0.73 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | A | (B) | 259.921 | 18.7143 | +0.82 | +1.75 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | A | (B) | 259.921 | 18.7143 | +0.77 | +2.07 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 18.7143 | -1.16 | -1.25 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 18.7143 | -0.51 | -0.73 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | A | default | 259.921 | 18.7143 | +0.82 | +1.75 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 18.7143 | +0.77 | +2.07 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | B | (!A) | 259.921 | 18.7143 | -0.43 | -0.38 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | B | (!A) | 259.921 | 18.7143 | -0.19 | -0.23 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | B | (!A) | 16.245 | 1.77285 | +0.90 | +0.13 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | B | (!A) | 24.6229 | 1.16964 | +0.63 | +0.14 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | B | (A) | 259.921 | 18.7143 | -1.71 | -2.24 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | B | (A) | 259.921 | 18.7143 | -0.68 | -0.95 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | B | (A) | 259.921 | 18.7143 | +0.56 | +1.26 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | B | (A) | 259.921 | 18.7143 | +0.74 | +1.97 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -1.71 | -2.24 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -0.68 | -0.95 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | B | default | 259.921 | 18.7143 | +0.56 | +1.26 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | B | default | 259.921 | 18.7143 | +0.74 | +1.97 | pass |

## 2. ss_0p63v_m55c

The shipped tables cover 0 C to 100 C only. Every figure at ss_0p63v_m55c (-55 C) extrapolates the device models, and no kit table exists to compare with; the signoff verdict was PASS (wiretrip), PASS (wiretrip_extremes).

### 2.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| BUFx8_ASAP7_75t_R | 178 | 178 | 116.5 | 0.654 | 113 | 7 x 7 | none |
| MAJIxp5_ASAP7_75t_R | 852 | 913 | 114.3 | 0.125 | 114 | 7 x 7 | none |
| XOR2xp5_ASAP7_75t_R | 568 | 604 | 65.3 | 0.108 | 114 | 7 x 7 | none |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (a few per cell) are not counted. Peak memory is that of this build's worker, which may have been served from the cache; the bench section gives the simulating worker's peak. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 2.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.41 | -1.24 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.34 | -1.09 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 6.15572 | 7.09139 | -0.30 | -0.06 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 16.245 | 28.3656 | +0.12 | +0.06 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (!B * C) | 6.15572 | 0.443212 | -0.18 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (!B * C) | 16.245 | 1.77285 | -0.05 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (!B * C) | 259.921 | 18.7143 | +0.80 | +2.60 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.72 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (B * !C) | 6.15572 | 0.443212 | -0.50 | -0.06 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (B * !C) | 16.245 | 1.77285 | -0.06 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (B * !C) | 259.921 | 18.7143 | +0.80 | +2.60 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.73 | +0.27 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | default | 6.15572 | 0.443212 | -0.18 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | default | 16.245 | 1.77285 | -0.06 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.80 | +2.60 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.73 | +0.27 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (!A * C) | 6.15572 | 0.443212 | -0.19 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (!A * C) | 16.245 | 1.77285 | -0.16 | -0.06 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (!A * C) | 259.921 | 18.7143 | +0.79 | +2.55 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (!A * C) | 259.921 | 18.7143 | +0.41 | +1.81 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (A * !C) | 6.15572 | 0.443212 | -0.67 | -0.09 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (A * !C) | 16.245 | 1.77285 | -0.09 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +0.77 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (A * !C) | 259.921 | 18.7143 | +0.62 | +2.73 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | default | 6.15572 | 0.443212 | -0.19 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | default | 16.245 | 1.77285 | -0.09 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.79 | +2.55 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.62 | +2.73 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (!A * B) | 24.6229 | 1.16964 | -0.15 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (!A * B) | 16.245 | 1.77285 | -0.13 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.51 | +1.63 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (!A * B) | 259.921 | 18.7143 | +0.41 | +1.80 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (A * !B) | 24.6229 | 1.16964 | -0.30 | -0.08 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (A * !B) | 16.245 | 1.77285 | -0.12 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.50 | +1.62 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (A * !B) | 259.921 | 18.7143 | +0.41 | +1.82 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | default | 24.6229 | 1.16964 | -0.30 | -0.08 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | default | 16.245 | 1.77285 | -0.12 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | default | 16.245 | 1.77285 | +0.73 | +0.27 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | default | 259.921 | 18.7143 | +0.41 | +1.80 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (!B) | 259.921 | 18.7143 | -0.61 | -1.06 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (!B) | 259.921 | 18.7143 | -0.30 | -0.89 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (!B) | 6.15572 | 0.443212 | -0.97 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (!B) | 24.6229 | 1.16964 | +0.04 | +0.01 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (B) | 24.6229 | 1.16964 | -0.10 | -0.02 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (B) | 16.245 | 1.77285 | -0.11 | -0.04 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.52 | +1.67 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (B) | 259.921 | 18.7143 | +0.42 | +1.86 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | default | 16.245 | 1.77285 | -0.19 | -0.07 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | +0.88 | +2.69 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.52 | +1.67 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | default | 259.921 | 18.7143 | +0.24 | +1.08 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (!A) | 259.921 | 18.7143 | -0.64 | -1.13 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (!A) | 259.921 | 18.7143 | -0.29 | -0.85 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (!A) | 6.15572 | 0.443212 | -0.74 | -0.09 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (!A) | 24.6229 | 1.16964 | +0.04 | +0.02 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (A) | 6.15572 | 0.443212 | -0.18 | -0.02 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (A) | 16.245 | 1.77285 | -0.14 | -0.05 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.80 | +2.57 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (A) | 24.6229 | 1.16964 | +0.48 | +0.18 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | default | 24.6229 | 1.16964 | -0.08 | -0.03 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | +0.53 | +1.60 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.80 | +2.57 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.49 | +2.14 | pass |

## 3. ff_0p77v_125c

The shipped tables cover 0 C to 100 C only. Every figure at ff_0p77v_125c (125 C) extrapolates the device models, and no kit table exists to compare with; the signoff verdict was PASS (wiretrip), PASS (wiretrip_extremes).

### 3.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| BUFx8_ASAP7_75t_R | 178 | 178 | 116.7 | 0.656 | 113 | 7 x 7 | none |
| MAJIxp5_ASAP7_75t_R | 1332 | 1399 | 137.4 | 0.098 | 115 | 8 x 9 | none |
| XOR2xp5_ASAP7_75t_R | 568 | 596 | 56.0 | 0.094 | 114 | 7 x 7 | none |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (a few per cell) are not counted. Peak memory is that of this build's worker, which may have been served from the cache; the bench section gives the simulating worker's peak. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 3.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.39 | -0.65 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.34 | -0.59 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 24.6229 | 18.7143 | +0.35 | +0.07 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 18.7143 | +0.34 | +0.08 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -1.07 | -1.68 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (!B * C) | 259.921 | 18.7143 | -0.45 | -0.80 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (!B * C) | 6.15572 | 0.443212 | +1.74 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (!B * C) | 6.15572 | 0.443212 | +1.45 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -1.11 | -1.74 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (B * !C) | 259.921 | 18.7143 | -0.43 | -0.77 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (B * !C) | 16.245 | 1.77285 | +0.74 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (B * !C) | 16.245 | 1.77285 | +0.53 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -1.07 | -1.68 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | -0.43 | -0.77 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | default | 6.15572 | 0.443212 | +1.74 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | default | 16.245 | 1.77285 | +0.53 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -1.04 | -1.63 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (!A * C) | 259.921 | 18.7143 | -0.67 | -1.09 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (!A * C) | 16.245 | 1.77285 | +0.63 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (!A * C) | 24.6229 | 1.16964 | +0.79 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.79 | -1.07 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (A * !C) | 259.921 | 18.7143 | -0.40 | -0.72 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +1.09 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (A * !C) | 16.245 | 1.77285 | +0.73 | +0.24 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -1.04 | -1.63 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.40 | -0.72 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | default | 16.245 | 1.77285 | +0.63 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | default | 16.245 | 1.77285 | +0.73 | +0.24 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.72 | -0.97 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (!A * B) | 259.921 | 18.7143 | -0.51 | -0.84 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.45 | +1.00 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.65 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.73 | -0.99 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (A * !B) | 259.921 | 18.7143 | -0.53 | -0.86 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.47 | +1.05 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (A * !B) | 259.921 | 18.7143 | +0.35 | +0.98 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | default | 259.921 | 18.7143 | -0.73 | -0.99 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | default | 259.921 | 18.7143 | -0.51 | -0.84 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | default | 259.921 | 18.7143 | +0.47 | +1.05 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | default | 16.245 | 1.77285 | +1.19 | +0.39 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (!B) | 259.921 | 18.7143 | -0.47 | -0.39 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.53 | -0.13 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (!B) | 6.15572 | 0.443212 | +1.20 | +0.09 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (!B) | 24.6229 | 1.16964 | +0.15 | +0.04 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (B) | 259.921 | 18.7143 | -1.02 | -1.37 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (B) | 259.921 | 18.7143 | -0.67 | -1.09 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.76 | +1.70 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (B) | 259.921 | 18.7143 | +0.60 | +1.68 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -1.02 | -1.37 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | -0.67 | -1.08 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.76 | +1.70 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.15 | +0.04 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (!A) | 24.6229 | 1.16964 | -0.92 | -0.19 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (!A) | 24.6229 | 1.16964 | -0.44 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (!A) | 24.6229 | 1.16964 | -0.88 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (!A) | 24.6229 | 1.16964 | -0.17 | -0.04 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (A) | 259.921 | 18.7143 | -1.38 | -2.15 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (A) | 259.921 | 18.7143 | -0.74 | -1.19 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.64 | +1.48 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (A) | 259.921 | 18.7143 | +0.61 | +1.72 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -1.38 | -2.15 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.74 | -1.19 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.64 | +1.48 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.61 | +1.72 | pass |

## 4. Budget

`make bench` characterised one side state of each R cell on the 7x7 kit grid, both edges, with no cache; its output is below.

| Cell | Side state | Runs | CPU s per run | Worker peak memory (MB) |
|---|---|---:|---:|---:|
| AOI22xp5_ASAP7_75t_R | A1->Y | A2=1,B1=0,B2=0 | 106 | 0.065 | 129 |
| MAJIxp5_ASAP7_75t_R | A->Y | B=0,C=1 | 106 | 0.099 | 113 |
| OAI21xp5_ASAP7_75t_R | A1->Y | A2=0,B=1 | 105 | 0.051 | 123 |
| XOR2xp5_ASAP7_75t_R | A->Y | B=0 | 104 | 0.082 | 112 |
| NAND2xp5_ASAP7_75t_R | A->Y | B=1 | 103 | 0.034 | 112 |
| INVx1_ASAP7_75t_R | A->Y | - | 98 | 0.019 | 112 |
| FAx1_ASAP7_75t_R | A->CON | B=0,CI=1 | 106 | 0.564 | 114 |
| BUFx8_ASAP7_75t_R | A->Y | - | 98 | 0.573 | 113 |

## 5. FAx1 in L and SL at tt_0p70v_25c, outside CI

FAx1 in L and SL is characterised and judged outside CI, because CI on two cores would take about 51 minutes with it (2023 s measured without it, plus 2031 CPU s for the two cells shared over two cores). The run was `make lib CELLS_tt_0p70v_25c="$(make -s print-tt-all)"` followed by `signoff run signoff/wiretrip.toml --only liberty,logic,arcs,reference -D fax1_l=FAx1_ASAP7_75t_L -D fax1_sl=FAx1_ASAP7_75t_SL` on the 24-cell library, at commit 650cb0e on 2026-12-22. signoff passed liberty (76 items), logic (27), arcs (1809) and reference; its verdict is PARTIAL because the other checks were left out of that run. The peak memory of these two workers (285 MB) was read with a figure that counted pages inherited from the parent process, before workers were spawned fresh; section 4 gives the simulating worker's peak.

signoff's kit median error at tt_0p70v_25c is 2.26 % (bound 25 %); the signoff verdict was PARTIAL (wiretrip).

### 5.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| FAx1_ASAP7_75t_L | 1986 | 2135 | 1184.8 | 0.555 | 285 | 8 x 8 | 2.34 |
| FAx1_ASAP7_75t_SL | 1488 | 1609 | 846.6 | 0.526 | 284 | 7 x 7 | 1.97 |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (a few per cell) are not counted. Peak memory is that of this build's worker, which may have been served from the cache; the bench section gives the simulating worker's peak. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 5.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| FAx1_ASAP7_75t_L | cell_fall | A | (!B * CI) | 259.921 | 37.4286 | +0.30 | +0.70 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (!B * CI) | 6.15572 | 0.886424 | -0.19 | -0.03 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.38 | +0.15 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.36 | +0.19 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (B * !CI) | 259.921 | 37.4286 | +0.33 | +0.76 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (B * !CI) | 16.245 | 3.5457 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.41 | +0.16 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.41 | +0.21 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | default | 259.921 | 37.4286 | +0.30 | +0.70 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | default | 16.245 | 3.5457 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | default | 6.15572 | 0.886424 | -1.08 | -0.25 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | default | 6.15572 | 0.886424 | -0.80 | -0.26 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (!A * CI) | 259.921 | 37.4286 | +0.28 | +0.65 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (!A * CI) | 24.6229 | 2.33929 | +0.06 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.47 | +0.18 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.61 | +0.32 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (A * !CI) | 259.921 | 37.4286 | +0.13 | +0.33 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (A * !CI) | 16.245 | 3.5457 | -0.10 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.64 | +0.25 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.49 | +0.26 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | default | 259.921 | 37.4286 | +0.13 | +0.33 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | default | 24.6229 | 2.33929 | +0.06 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | default | 24.6229 | 2.33929 | +0.64 | +0.25 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | default | 24.6229 | 2.33929 | +0.61 | +0.32 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (!A * B) | 259.921 | 37.4286 | +0.32 | +0.79 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (!A * B) | 24.6229 | 2.33929 | +0.07 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.71 | +0.27 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.57 | +0.30 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (A * !B) | 259.921 | 37.4286 | +0.13 | +0.34 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (A * !B) | 16.245 | 3.5457 | -0.02 | -0.01 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.55 | +0.21 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.65 | +0.34 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | default | 259.921 | 37.4286 | +0.13 | +0.34 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | default | 24.6229 | 2.33929 | +0.07 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | default | 24.6229 | 2.33929 | +0.55 | +0.21 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | default | 24.6229 | 2.33929 | +0.57 | +0.30 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (!B * !CI) | 259.921 | 37.4286 | +0.53 | +1.21 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (!B * !CI) | 259.921 | 37.4286 | +0.06 | +0.26 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (!B * !CI) | 24.6229 | 2.33929 | +0.39 | +0.13 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (!B * !CI) | 24.6229 | 2.33929 | +0.25 | +0.16 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (!B * CI) | 6.15572 | 0.886424 | -0.16 | -0.05 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (!B * CI) | 24.6229 | 2.33929 | -0.12 | -0.07 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.12 | +0.05 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (!B * CI) | 6.15572 | 0.886424 | -0.22 | -0.06 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (B * !CI) | 24.6229 | 2.33929 | -0.10 | -0.06 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (B * !CI) | 6.15572 | 0.886424 | -0.27 | -0.08 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (B * !CI) | 6.15572 | 0.886424 | +0.32 | +0.07 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (B * !CI) | 6.15572 | 0.886424 | +0.15 | +0.04 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (B * CI) | 6.15572 | 0.886424 | -0.24 | -0.04 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (B * CI) | 6.15572 | 0.886424 | +0.51 | +0.07 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (B * CI) | 24.6229 | 2.33929 | +0.32 | +0.15 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (B * CI) | 24.6229 | 2.33929 | +0.34 | +0.15 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | default | 24.6229 | 2.33929 | -0.10 | -0.06 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | default | 24.6229 | 2.33929 | -0.12 | -0.07 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | default | 6.15572 | 0.886424 | +0.32 | +0.07 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | default | 6.15572 | 0.886424 | -0.22 | -0.06 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (!A * !CI) | 259.921 | 37.4286 | +0.54 | +1.23 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (!A * !CI) | 259.921 | 37.4286 | +0.13 | +0.50 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (!A * !CI) | 24.6229 | 2.33929 | +0.41 | +0.14 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (!A * !CI) | 24.6229 | 2.33929 | +0.16 | +0.10 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (!A * CI) | 24.6229 | 2.33929 | -0.03 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (!A * CI) | 259.921 | 37.4286 | +0.12 | +0.69 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (!A * CI) | 6.15572 | 0.886424 | +0.20 | +0.04 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.10 | +0.05 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (A * !CI) | 24.6229 | 2.33929 | -0.07 | -0.04 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (A * !CI) | 24.6229 | 2.33929 | -0.07 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (A * !CI) | 6.15572 | 0.886424 | +0.23 | +0.05 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.11 | +0.05 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (A * CI) | 6.15572 | 0.886424 | -0.67 | -0.10 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (A * CI) | 16.245 | 3.5457 | -0.15 | -0.05 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (A * CI) | 24.6229 | 2.33929 | +0.19 | +0.09 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (A * CI) | 24.6229 | 2.33929 | +0.27 | +0.12 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | default | 24.6229 | 2.33929 | -0.03 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | default | 24.6229 | 2.33929 | -0.07 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | default | 6.15572 | 0.886424 | +0.20 | +0.04 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | default | 6.15572 | 0.886424 | -2.00 | -0.51 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (!A * !B) | 259.921 | 37.4286 | +0.51 | +1.16 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (!A * !B) | 259.921 | 37.4286 | +0.10 | +0.40 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (!A * !B) | 24.6229 | 2.33929 | +0.46 | +0.15 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (!A * !B) | 24.6229 | 2.33929 | +0.57 | +0.37 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (!A * B) | 24.6229 | 2.33929 | -0.02 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (!A * B) | 259.921 | 37.4286 | +0.12 | +0.76 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.07 | +0.03 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (!A * B) | 6.15572 | 0.886424 | +0.12 | +0.03 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (A * !B) | 24.6229 | 2.33929 | -0.04 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (A * !B) | 24.6229 | 2.33929 | -0.08 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.06 | +0.02 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.11 | +0.05 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (A * B) | 259.921 | 37.4286 | +0.59 | +1.88 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (A * B) | 16.245 | 3.5457 | -0.19 | -0.06 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.55 | +0.26 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.37 | +0.16 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | default | 24.6229 | 2.33929 | -0.02 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | default | 24.6229 | 2.33929 | -0.08 | -0.04 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | default | 24.6229 | 2.33929 | +0.07 | +0.03 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | default | 24.6229 | 2.33929 | +0.11 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (!B * CI) | 259.921 | 37.4286 | +0.32 | +0.61 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (!B * CI) | 259.921 | 37.4286 | +0.18 | +0.43 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (!B * CI) | 259.921 | 37.4286 | +0.48 | +1.86 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (!B * CI) | 259.921 | 37.4286 | +0.50 | +2.50 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (B * !CI) | 259.921 | 37.4286 | +0.34 | +0.64 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (B * !CI) | 259.921 | 37.4286 | +0.18 | +0.45 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.62 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (B * !CI) | 259.921 | 37.4286 | +0.49 | +2.48 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 37.4286 | +0.32 | +0.61 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 37.4286 | +0.18 | +0.45 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | default | 259.921 | 37.4286 | +0.48 | +1.86 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 37.4286 | +0.49 | +2.48 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (!A * CI) | 24.6229 | 2.33929 | -0.58 | -0.11 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (!A * CI) | 259.921 | 37.4286 | +0.17 | +0.45 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.65 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (!A * CI) | 259.921 | 37.4286 | +0.55 | +2.74 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (A * !CI) | 24.6229 | 2.33929 | -0.12 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (A * !CI) | 259.921 | 37.4286 | +0.12 | +0.28 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.74 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.49 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | default | 24.6229 | 2.33929 | -0.12 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 37.4286 | +0.17 | +0.45 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | default | 24.6229 | 2.33929 | +0.74 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | default | 259.921 | 37.4286 | +0.55 | +2.74 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (!A * B) | 259.921 | 37.4286 | +0.22 | +0.45 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (!A * B) | 259.921 | 37.4286 | +0.14 | +0.38 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.68 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (!A * B) | 259.921 | 37.4286 | +0.54 | +2.75 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (A * !B) | 24.6229 | 2.33929 | -0.19 | -0.04 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (A * !B) | 259.921 | 37.4286 | +0.14 | +0.37 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (A * !B) | 259.921 | 37.4286 | +0.59 | +2.32 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (A * !B) | 259.921 | 37.4286 | +0.55 | +2.78 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | default | 24.6229 | 2.33929 | -0.19 | -0.04 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | default | 259.921 | 37.4286 | +0.14 | +0.38 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | default | 259.921 | 37.4286 | +0.59 | +2.32 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | default | 259.921 | 37.4286 | +0.54 | +2.75 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (!B * !CI) | 259.921 | 37.4286 | +0.35 | +0.64 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (!B * !CI) | 259.921 | 37.4286 | +0.27 | +0.91 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (!B * !CI) | 24.6229 | 2.33929 | +0.74 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (!B * !CI) | 259.921 | 37.4286 | +0.34 | +2.43 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (!B * CI) | 259.921 | 37.4286 | +0.07 | +0.35 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (!B * CI) | 259.921 | 37.4286 | +0.17 | +0.85 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.09 | +0.03 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (!B * CI) | 259.921 | 37.4286 | +0.03 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (B * !CI) | 259.921 | 37.4286 | +0.07 | +0.34 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (B * !CI) | 259.921 | 37.4286 | +0.19 | +0.93 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.14 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.08 | +0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (B * CI) | 259.921 | 37.4286 | +0.08 | +0.21 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (B * CI) | 259.921 | 37.4286 | +0.12 | +0.28 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (B * CI) | 259.921 | 37.4286 | +0.52 | +2.74 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (B * CI) | 259.921 | 37.4286 | +0.53 | +2.62 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 37.4286 | +0.07 | +0.34 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 37.4286 | +0.17 | +0.85 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | default | 24.6229 | 2.33929 | +0.14 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 37.4286 | +0.03 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (!A * !CI) | 259.921 | 37.4286 | +0.39 | +0.72 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (!A * !CI) | 259.921 | 37.4286 | +0.42 | +1.34 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (!A * !CI) | 24.6229 | 2.33929 | +0.62 | +0.20 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (!A * !CI) | 259.921 | 37.4286 | +0.34 | +2.36 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (!A * CI) | 259.921 | 37.4286 | +0.06 | +0.30 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (!A * CI) | 259.921 | 37.4286 | +0.16 | +0.75 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (!A * CI) | 6.15572 | 0.886424 | +0.47 | +0.09 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (!A * CI) | 6.15572 | 0.886424 | +0.24 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (A * !CI) | 259.921 | 37.4286 | +0.05 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (A * !CI) | 24.6229 | 2.33929 | -0.07 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.18 | +0.06 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.08 | +0.04 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (A * CI) | 259.921 | 37.4286 | +0.14 | +0.34 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (A * CI) | 259.921 | 37.4286 | +0.16 | +0.37 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (A * CI) | 259.921 | 37.4286 | +0.44 | +2.34 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (A * CI) | 259.921 | 37.4286 | +0.55 | +2.72 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 37.4286 | +0.06 | +0.30 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | default | 24.6229 | 2.33929 | -0.07 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | default | 6.15572 | 0.886424 | +0.47 | +0.09 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | default | 24.6229 | 2.33929 | +0.08 | +0.04 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (!A * !B) | 24.6229 | 2.33929 | -1.11 | -0.20 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (!A * !B) | 259.921 | 37.4286 | +0.29 | +1.02 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (!A * !B) | 24.6229 | 2.33929 | +0.78 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (!A * !B) | 259.921 | 37.4286 | +0.39 | +2.78 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (!A * B) | 6.15572 | 0.886424 | +0.06 | +0.02 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (!A * B) | 24.6229 | 2.33929 | -0.18 | -0.08 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.27 | +0.10 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (!A * B) | 6.15572 | 0.886424 | -0.36 | -0.08 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (A * !B) | 259.921 | 37.4286 | +0.04 | +0.19 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (A * !B) | 24.6229 | 2.33929 | -0.15 | -0.07 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.26 | +0.09 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.18 | +0.08 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (A * B) | 259.921 | 37.4286 | +0.08 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (A * B) | 24.6229 | 2.33929 | -0.24 | -0.05 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (A * B) | 24.6229 | 2.33929 | +0.60 | +0.26 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (A * B) | 259.921 | 37.4286 | +0.52 | +2.54 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | default | 6.15572 | 0.886424 | +0.06 | +0.02 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | default | 24.6229 | 2.33929 | -0.15 | -0.07 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | default | 24.6229 | 2.33929 | +0.27 | +0.10 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | default | 24.6229 | 2.33929 | +0.18 | +0.08 | pass |

