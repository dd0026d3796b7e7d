# wiretrip characterisation report

Made by `JOBS=2 taskset -c 0,1 bash .ci/run (2125 s wall on two cores, empty HOME, clean clone), then make char-report` at commit 30a3dde on 2026-12-26. Every figure below comes from that run, except where a section names another.

## 1. tt_0p70v_25c

signoff's kit median error at tt_0p70v_25c is 2.32 % (bound 25 %); the signoff verdict was PASS (wiretrip), PASS (wiretrip_extremes).
make check-map mapped tests/cases/map/adder.v onto INVx1_ASAP7_75t_L x3, MAJIxp5_ASAP7_75t_R x3, NAND2xp5_ASAP7_75t_L x1, OAI21xp5_ASAP7_75t_L x1, XOR2xp5_ASAP7_75t_L x8 from this library, and OpenSTA timed it with no warning.

### 1.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| AOI22xp5_ASAP7_75t_R | 3960 | 3984 | 121.0 | 0.030 | 133 | 9 x 9 | 2.46 |
| BUFx8_ASAP7_75t_L | 178 | 178 | 39.0 | 0.219 | 115 | 7 x 7 | 1.99 |
| BUFx8_ASAP7_75t_R | 178 | 178 | 39.1 | 0.219 | 116 | 7 x 7 | 2.67 |
| BUFx8_ASAP7_75t_SL | 178 | 178 | 35.7 | 0.201 | 116 | 7 x 7 | 1.59 |
| FAx1_ASAP7_75t_R | 2136 | 2160 | 414.3 | 0.192 | 120 | 7 x 7 | 2.66 |
| INVx1_ASAP7_75t_L | 368 | 368 | 4.1 | 0.011 | 116 | 9 x 10 | 2.01 |
| INVx1_ASAP7_75t_R | 406 | 406 | 4.0 | 0.010 | 115 | 9 x 11 | 2.87 |
| INVx1_ASAP7_75t_SL | 368 | 368 | 3.9 | 0.011 | 115 | 9 x 10 | 2.06 |
| MAJIxp5_ASAP7_75t_R | 1524 | 1536 | 70.8 | 0.046 | 118 | 8 x 8 | 2.59 |
| NAND2xp5_ASAP7_75t_L | 736 | 736 | 11.9 | 0.016 | 116 | 9 x 10 | 2.46 |
| NAND2xp5_ASAP7_75t_R | 812 | 816 | 14.0 | 0.017 | 116 | 9 x 11 | 2.97 |
| NAND2xp5_ASAP7_75t_SL | 584 | 590 | 9.4 | 0.016 | 116 | 8 x 9 | 2.30 |
| OAI21xp5_ASAP7_75t_L | 1840 | 1842 | 35.9 | 0.019 | 126 | 9 x 10 | 2.04 |
| OAI21xp5_ASAP7_75t_R | 1840 | 1846 | 38.7 | 0.021 | 127 | 9 x 10 | 2.74 |
| OAI21xp5_ASAP7_75t_SL | 1460 | 1470 | 29.5 | 0.020 | 126 | 8 x 9 | 1.98 |
| XOR2xp5_ASAP7_75t_L | 1320 | 1324 | 49.5 | 0.037 | 117 | 8 x 10 | 2.12 |
| XOR2xp5_ASAP7_75t_R | 1072 | 1078 | 46.9 | 0.044 | 117 | 8 x 9 | 2.70 |
| XOR2xp5_ASAP7_75t_SL | 920 | 927 | 35.2 | 0.038 | 117 | 8 x 8 | 1.75 |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (one per input vector) are not counted. Peak memory is that of this build's worker, which may have been served from the cache. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 1.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.25 | -0.45 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.17 | -0.33 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.39 | +0.99 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | (A2 * !B1 * !B2) | 24.6229 | 1.16964 | +0.76 | +0.18 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.26 | -0.46 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.06 | -0.13 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | (A2 * !B1 * B2) | 24.6229 | 1.16964 | +0.49 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.27 | -0.48 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | (A2 * B1 * !B2) | 24.6229 | 1.16964 | -0.14 | -0.03 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.39 | +0.99 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | (A2 * B1 * !B2) | 24.6229 | 1.16964 | +0.57 | +0.17 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A1 | default | 259.921 | 18.7143 | -0.25 | -0.45 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A1 | default | 259.921 | 18.7143 | -0.06 | -0.13 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A1 | default | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.49 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.15 | -0.29 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.19 | -0.36 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | +0.48 | +1.26 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | (A1 * !B1 * !B2) | 24.6229 | 1.16964 | +0.99 | +0.22 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.16 | -0.31 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.07 | -0.14 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.48 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -0.16 | -0.32 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | -0.20 | -0.04 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | +0.57 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | A2 | default | 259.921 | 18.7143 | -0.15 | -0.29 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | A2 | default | 259.921 | 18.7143 | -0.07 | -0.14 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | A2 | default | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.48 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.30 | -0.53 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.16 | -0.32 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.40 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.51 | +1.35 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.29 | -0.52 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | (!A1 * A2 * B2) | 24.6229 | 1.16964 | +0.03 | +0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.40 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | (!A1 * A2 * B2) | 24.6229 | 1.16964 | +0.68 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.30 | -0.53 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | (A1 * !A2 * B2) | 16.245 | 1.77285 | +0.03 | +0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.41 | +1.03 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | (A1 * !A2 * B2) | 24.6229 | 1.16964 | +0.77 | +0.23 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B1 | default | 259.921 | 18.7143 | -0.29 | -0.52 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B1 | default | 24.6229 | 1.16964 | +0.03 | +0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B1 | default | 259.921 | 18.7143 | +0.40 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B1 | default | 24.6229 | 1.16964 | +0.68 | +0.21 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.46 | -0.08 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.48 | -0.09 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | (!A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.96 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | +0.52 | +1.38 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | -0.41 | -0.07 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | (!A1 * A2 * B1) | 16.245 | 1.77285 | +0.04 | +0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | +0.50 | +1.31 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | +0.74 | +0.22 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.49 | -0.09 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.11 | -0.02 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | +0.50 | +1.31 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.83 | +0.23 | pass |
| AOI22xp5_ASAP7_75t_R | cell_fall | B2 | default | 24.6229 | 1.16964 | -0.41 | -0.07 | pass |
| AOI22xp5_ASAP7_75t_R | cell_rise | B2 | default | 16.245 | 1.77285 | +0.04 | +0.01 | pass |
| AOI22xp5_ASAP7_75t_R | fall_transition | B2 | default | 259.921 | 18.7143 | +0.50 | +1.31 | pass |
| AOI22xp5_ASAP7_75t_R | rise_transition | B2 | default | 24.6229 | 1.16964 | +0.74 | +0.22 | pass |
| BUFx8_ASAP7_75t_L | cell_fall | A | default | 259.921 | 299.429 | -0.36 | -0.62 | pass |
| BUFx8_ASAP7_75t_L | cell_rise | A | default | 259.921 | 299.429 | -0.32 | -0.59 | pass |
| BUFx8_ASAP7_75t_L | fall_transition | A | default | 24.6229 | 18.7143 | +0.28 | +0.06 | pass |
| BUFx8_ASAP7_75t_L | rise_transition | A | default | 16.245 | 28.3656 | +0.23 | +0.08 | pass |
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.50 | -1.07 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.40 | -0.92 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 6.15572 | 7.09139 | -0.35 | -0.05 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 16.245 | 28.3656 | +0.17 | +0.07 | pass |
| BUFx8_ASAP7_75t_SL | cell_fall | A | default | 24.6229 | 18.7143 | -0.37 | -0.10 | pass |
| BUFx8_ASAP7_75t_SL | cell_rise | A | default | 24.6229 | 18.7143 | -0.47 | -0.13 | pass |
| BUFx8_ASAP7_75t_SL | fall_transition | A | default | 24.6229 | 18.7143 | +0.43 | +0.09 | pass |
| BUFx8_ASAP7_75t_SL | rise_transition | A | default | 24.6229 | 18.7143 | +0.46 | +0.10 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (!B * CI) | 16.245 | 3.5457 | -0.10 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (!B * CI) | 6.15572 | 0.886424 | -0.12 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (!B * CI) | 259.921 | 37.4286 | +0.37 | +1.83 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.40 | +0.24 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | (B * !CI) | 24.6229 | 2.33929 | -0.09 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | (B * !CI) | 16.245 | 3.5457 | -0.12 | -0.05 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | (B * !CI) | 259.921 | 37.4286 | +0.38 | +1.87 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.35 | +0.21 | pass |
| FAx1_ASAP7_75t_R | cell_fall | A | default | 16.245 | 3.5457 | -0.10 | -0.04 | pass |
| FAx1_ASAP7_75t_R | cell_rise | A | default | 16.245 | 3.5457 | -0.12 | -0.05 | pass |
| FAx1_ASAP7_75t_R | fall_transition | A | default | 259.921 | 37.4286 | +0.37 | +1.83 | pass |
| FAx1_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 2.33929 | +0.40 | +0.24 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (!A * CI) | 16.245 | 3.5457 | -0.13 | -0.05 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (!A * CI) | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.40 | +0.17 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.48 | +0.29 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | (A * !CI) | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | (A * !CI) | 16.245 | 3.5457 | -0.16 | -0.07 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.73 | +0.32 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | (A * !CI) | 6.15572 | 0.886424 | +0.50 | +0.19 | pass |
| FAx1_ASAP7_75t_R | cell_fall | B | default | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | B | default | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | B | default | 24.6229 | 2.33929 | +0.73 | +0.32 | pass |
| FAx1_ASAP7_75t_R | rise_transition | B | default | 6.15572 | 0.886424 | +0.50 | +0.19 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (!A * B) | 16.245 | 3.5457 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (!A * B) | 16.245 | 3.5457 | -0.04 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (!A * B) | 259.921 | 37.4286 | +0.65 | +3.15 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.57 | +0.34 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | (A * !B) | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | (A * !B) | 16.245 | 3.5457 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | (A * !B) | 259.921 | 37.4286 | +0.64 | +3.15 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.65 | +0.40 | pass |
| FAx1_ASAP7_75t_R | cell_fall | CI | default | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_R | cell_rise | CI | default | 16.245 | 3.5457 | -0.04 | -0.02 | pass |
| FAx1_ASAP7_75t_R | fall_transition | CI | default | 24.6229 | 2.33929 | +0.70 | +0.30 | pass |
| FAx1_ASAP7_75t_R | rise_transition | CI | default | 24.6229 | 2.33929 | +0.65 | +0.40 | pass |
| INVx1_ASAP7_75t_L | cell_fall | A | default | 24.6229 | 2.33929 | -2.03 | -0.29 | pass |
| INVx1_ASAP7_75t_L | cell_rise | A | default | 24.6229 | 2.33929 | -1.06 | -0.17 | pass |
| INVx1_ASAP7_75t_L | fall_transition | A | default | 259.921 | 37.4286 | +0.46 | +1.16 | pass |
| INVx1_ASAP7_75t_L | rise_transition | A | default | 24.6229 | 2.33929 | +0.78 | +0.18 | pass |
| INVx1_ASAP7_75t_R | cell_fall | A | default | 24.6229 | 2.33929 | -0.27 | -0.05 | pass |
| INVx1_ASAP7_75t_R | cell_rise | A | default | 24.6229 | 2.33929 | -0.12 | -0.02 | pass |
| INVx1_ASAP7_75t_R | fall_transition | A | default | 259.921 | 37.4286 | +0.54 | +1.50 | pass |
| INVx1_ASAP7_75t_R | rise_transition | A | default | 259.921 | 37.4286 | +0.49 | +1.70 | pass |
| INVx1_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 37.4286 | -1.20 | -1.78 | pass |
| INVx1_ASAP7_75t_SL | cell_rise | A | default | 24.6229 | 2.33929 | -1.68 | -0.24 | pass |
| INVx1_ASAP7_75t_SL | fall_transition | A | default | 259.921 | 37.4286 | +0.44 | +1.04 | pass |
| INVx1_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 37.4286 | +0.43 | +1.22 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -0.15 | -0.30 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (!B * C) | 16.245 | 1.77285 | -0.09 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (!B * C) | 259.921 | 18.7143 | +0.50 | +1.31 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.90 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (B * !C) | 24.6229 | 1.16964 | -0.38 | -0.07 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (B * !C) | 16.245 | 1.77285 | -0.04 | -0.01 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (B * !C) | 259.921 | 18.7143 | +0.50 | +1.32 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.80 | +0.24 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -0.15 | -0.30 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | default | 16.245 | 1.77285 | -0.04 | -0.01 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.50 | +1.32 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.90 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -0.15 | -0.29 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (!A * C) | 259.921 | 18.7143 | -0.14 | -0.32 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (!A * C) | 24.6229 | 1.16964 | +0.85 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (!A * C) | 24.6229 | 1.16964 | +0.56 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.31 | -0.55 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (A * !C) | 24.6229 | 1.16964 | +0.09 | +0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (A * !C) | 259.921 | 18.7143 | +0.38 | +0.98 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (A * !C) | 24.6229 | 1.16964 | +0.93 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -0.15 | -0.29 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | default | 24.6229 | 1.16964 | +0.09 | +0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.57 | +1.47 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.68 | +2.34 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.26 | -0.47 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (!A * B) | 16.245 | 1.77285 | -0.18 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.38 | +0.98 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.45 | +0.13 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.24 | -0.44 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (A * !B) | 24.6229 | 1.16964 | -0.10 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.37 | +0.95 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (A * !B) | 259.921 | 18.7143 | +0.32 | +1.09 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | default | 259.921 | 18.7143 | -0.24 | -0.44 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | default | 16.245 | 1.77285 | -0.18 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | default | 259.921 | 18.7143 | +0.37 | +0.95 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | default | 259.921 | 18.7143 | +0.32 | +1.10 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | A | (B) | 259.921 | 18.7143 | -0.80 | -1.06 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | A | (B) | 259.921 | 18.7143 | -0.61 | -1.02 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | A | (B) | 259.921 | 18.7143 | +0.41 | +0.90 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | A | (B) | 259.921 | 18.7143 | +0.40 | +0.98 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | A | default | 259.921 | 18.7143 | -0.80 | -1.06 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | A | default | 259.921 | 18.7143 | -0.61 | -1.02 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | A | default | 259.921 | 18.7143 | +0.41 | +0.90 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | A | default | 259.921 | 18.7143 | +0.40 | +0.98 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | B | (A) | 259.921 | 18.7143 | -1.20 | -1.85 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | B | (A) | 259.921 | 18.7143 | -0.66 | -1.12 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | B | (A) | 16.245 | 1.77285 | +0.56 | +0.13 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | B | (A) | 24.6229 | 1.16964 | +0.97 | +0.19 | pass |
| NAND2xp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -1.20 | -1.85 | pass |
| NAND2xp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -0.66 | -1.12 | pass |
| NAND2xp5_ASAP7_75t_L | fall_transition | B | default | 16.245 | 1.77285 | +0.56 | +0.13 | pass |
| NAND2xp5_ASAP7_75t_L | rise_transition | B | default | 24.6229 | 1.16964 | +0.97 | +0.19 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | A | (B) | 259.921 | 18.7143 | -0.31 | -0.54 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | A | (B) | 259.921 | 18.7143 | -0.10 | -0.19 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.41 | +1.03 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | A | (B) | 259.921 | 18.7143 | +0.53 | +1.44 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -0.31 | -0.54 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | -0.10 | -0.19 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.41 | +1.03 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | A | default | 259.921 | 18.7143 | +0.53 | +1.44 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | B | (A) | 259.921 | 18.7143 | -0.20 | -0.39 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | B | (A) | 259.921 | 18.7143 | -0.11 | -0.22 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.52 | +1.33 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | B | (A) | 259.921 | 18.7143 | +0.54 | +1.48 | pass |
| NAND2xp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -0.20 | -0.39 | pass |
| NAND2xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.11 | -0.22 | pass |
| NAND2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.52 | +1.33 | pass |
| NAND2xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.54 | +1.48 | pass |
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
| NAND2xp5_ASAP7_75t_SL | fall_transition | B | (A) | 16.245 | 1.77285 | +0.58 | +0.12 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | B | (A) | 259.921 | 18.7143 | +0.47 | +1.06 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -1.28 | -1.64 | pass |
| NAND2xp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -1.04 | -1.50 | pass |
| NAND2xp5_ASAP7_75t_SL | fall_transition | B | default | 16.245 | 1.77285 | +0.58 | +0.12 | pass |
| NAND2xp5_ASAP7_75t_SL | rise_transition | B | default | 259.921 | 18.7143 | +0.47 | +1.06 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A1 | (!A2 * B) | 259.921 | 18.7143 | -1.08 | -1.68 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A1 | (!A2 * B) | 259.921 | 18.7143 | -0.39 | -0.67 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A1 | (!A2 * B) | 259.921 | 18.7143 | +0.32 | +0.74 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.62 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A1 | default | 259.921 | 18.7143 | -1.08 | -1.68 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A1 | default | 259.921 | 18.7143 | -0.39 | -0.67 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A1 | default | 259.921 | 18.7143 | +0.32 | +0.74 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.62 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A2 | (!A1 * B) | 259.921 | 18.7143 | -1.14 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A2 | (!A1 * B) | 24.6229 | 1.16964 | -0.71 | -0.12 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +0.71 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A2 | (!A1 * B) | 16.245 | 1.77285 | +0.55 | +0.17 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | A2 | default | 259.921 | 18.7143 | -1.14 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | A2 | default | 24.6229 | 1.16964 | -0.71 | -0.12 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | A2 | default | 24.6229 | 1.16964 | +0.71 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | A2 | default | 16.245 | 1.77285 | +0.55 | +0.17 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | (!A1 * A2) | 259.921 | 18.7143 | -0.72 | -0.97 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | (!A1 * A2) | 259.921 | 18.7143 | -1.34 | -1.80 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.38 | +0.85 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | (!A1 * A2) | 16.245 | 1.77285 | +0.84 | +0.15 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | (A1 * !A2) | 259.921 | 18.7143 | -0.71 | -0.96 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | (A1 * !A2) | 259.921 | 18.7143 | -1.32 | -1.79 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.38 | +0.85 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.39 | +0.71 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | (A1 * A2) | 259.921 | 18.7143 | -1.12 | -1.40 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | (A1 * A2) | 259.921 | 18.7143 | -1.31 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.29 | +0.54 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.34 | +0.62 | pass |
| OAI21xp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -0.71 | -0.96 | pass |
| OAI21xp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -1.31 | -1.77 | pass |
| OAI21xp5_ASAP7_75t_L | fall_transition | B | default | 259.921 | 18.7143 | +0.38 | +0.85 | pass |
| OAI21xp5_ASAP7_75t_L | rise_transition | B | default | 259.921 | 18.7143 | +0.39 | +0.71 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A1 | (!A2 * B) | 24.6229 | 1.16964 | -0.37 | -0.07 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A1 | (!A2 * B) | 24.6229 | 1.16964 | -0.22 | -0.05 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A1 | (!A2 * B) | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.65 | +0.18 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A1 | default | 24.6229 | 1.16964 | -0.37 | -0.07 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A1 | default | 24.6229 | 1.16964 | -0.22 | -0.05 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A1 | default | 259.921 | 18.7143 | +0.49 | +1.28 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.65 | +0.18 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A2 | (!A1 * B) | 24.6229 | 1.16964 | -0.47 | -0.09 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A2 | (!A1 * B) | 24.6229 | 1.16964 | -0.07 | -0.01 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +0.95 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A2 | (!A1 * B) | 24.6229 | 1.16964 | +0.89 | +0.25 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | A2 | default | 24.6229 | 1.16964 | -0.47 | -0.09 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | A2 | default | 24.6229 | 1.16964 | -0.07 | -0.01 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | A2 | default | 24.6229 | 1.16964 | +0.95 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.89 | +0.25 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | (!A1 * A2) | 259.921 | 18.7143 | -0.29 | -0.52 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | (!A1 * A2) | 259.921 | 18.7143 | -0.87 | -1.42 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.40 | +1.01 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.58 | +1.15 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | (A1 * !A2) | 259.921 | 18.7143 | -0.28 | -0.49 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | (A1 * !A2) | 259.921 | 18.7143 | -0.85 | -1.39 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.39 | +0.99 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.58 | +1.16 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | (A1 * A2) | 259.921 | 18.7143 | -0.71 | -1.14 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | (A1 * A2) | 259.921 | 18.7143 | -0.84 | -1.38 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.50 | +1.01 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.57 | +1.14 | pass |
| OAI21xp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -0.28 | -0.49 | pass |
| OAI21xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.84 | -1.38 | pass |
| OAI21xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.39 | +0.99 | pass |
| OAI21xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.58 | +1.16 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A1 | (!A2 * B) | 259.921 | 18.7143 | -1.12 | -1.46 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A1 | (!A2 * B) | 259.921 | 18.7143 | -0.56 | -0.78 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A1 | (!A2 * B) | 16.245 | 1.77285 | +0.59 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A1 | (!A2 * B) | 24.6229 | 1.16964 | +0.92 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A1 | default | 259.921 | 18.7143 | -1.12 | -1.46 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A1 | default | 259.921 | 18.7143 | -0.56 | -0.78 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A1 | default | 16.245 | 1.77285 | +0.59 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.92 | +0.20 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A2 | (!A1 * B) | 259.921 | 18.7143 | -1.23 | -1.59 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A2 | (!A1 * B) | 259.921 | 18.7143 | -0.75 | -1.19 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A2 | (!A1 * B) | 16.245 | 1.77285 | +0.73 | +0.16 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A2 | (!A1 * B) | 16.245 | 1.77285 | +0.56 | +0.16 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | A2 | default | 259.921 | 18.7143 | -1.23 | -1.59 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | A2 | default | 259.921 | 18.7143 | -0.75 | -1.19 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | A2 | default | 16.245 | 1.77285 | +0.73 | +0.16 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | A2 | default | 16.245 | 1.77285 | +0.56 | +0.16 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | (!A1 * A2) | 259.921 | 18.7143 | -0.65 | -0.70 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | (!A1 * A2) | 259.921 | 18.7143 | -1.07 | -1.19 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.43 | +0.90 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | (!A1 * A2) | 259.921 | 18.7143 | +0.33 | +0.58 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | (A1 * !A2) | 259.921 | 18.7143 | -0.63 | -0.69 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | (A1 * !A2) | 259.921 | 18.7143 | -1.05 | -1.18 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.42 | +0.89 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | (A1 * !A2) | 259.921 | 18.7143 | +0.34 | +0.61 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | (A1 * A2) | 259.921 | 18.7143 | -1.07 | -1.07 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | (A1 * A2) | 259.921 | 18.7143 | -1.03 | -1.17 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | (A1 * A2) | 16.245 | 1.77285 | +0.77 | +0.14 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | (A1 * A2) | 259.921 | 18.7143 | +0.28 | +0.49 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -0.63 | -0.69 | pass |
| OAI21xp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -1.03 | -1.17 | pass |
| OAI21xp5_ASAP7_75t_SL | fall_transition | B | default | 259.921 | 18.7143 | +0.42 | +0.89 | pass |
| OAI21xp5_ASAP7_75t_SL | rise_transition | B | default | 259.921 | 18.7143 | +0.34 | +0.61 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | A | (!B) | 24.6229 | 1.16964 | -0.64 | -0.13 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.56 | -0.14 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | A | (!B) | 259.921 | 18.7143 | +0.16 | +0.18 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | A | (!B) | 6.15572 | 0.443212 | +0.36 | +0.05 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | A | (B) | 259.921 | 18.7143 | -0.72 | -0.97 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | A | (B) | 259.921 | 18.7143 | -0.33 | -0.57 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | A | (B) | 259.921 | 18.7143 | +0.40 | +0.89 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | A | (B) | 259.921 | 18.7143 | +0.30 | +0.89 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | A | default | 259.921 | 18.7143 | -0.72 | -0.97 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | A | default | 24.6229 | 1.16964 | -0.56 | -0.14 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | A | default | 259.921 | 18.7143 | +0.40 | +0.89 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | A | default | 259.921 | 18.7143 | +0.30 | +0.89 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | B | (!A) | 24.6229 | 1.16964 | -0.87 | -0.18 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | B | (!A) | 24.6229 | 1.16964 | -0.47 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | B | (!A) | 259.921 | 18.7143 | +0.17 | +0.20 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | B | (!A) | 16.245 | 1.77285 | +0.08 | +0.03 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | B | (A) | 259.921 | 18.7143 | -1.06 | -1.65 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | B | (A) | 259.921 | 18.7143 | -0.38 | -0.64 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | B | (A) | 24.6229 | 1.16964 | +0.62 | +0.13 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | B | (A) | 259.921 | 18.7143 | +0.32 | +0.92 | pass |
| XOR2xp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -1.06 | -1.65 | pass |
| XOR2xp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -0.38 | -0.64 | pass |
| XOR2xp5_ASAP7_75t_L | fall_transition | B | default | 24.6229 | 1.16964 | +0.62 | +0.13 | pass |
| XOR2xp5_ASAP7_75t_L | rise_transition | B | default | 24.6229 | 1.16964 | +2.03 | +0.52 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (!B) | 24.6229 | 1.16964 | -0.42 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.37 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (!B) | 24.6229 | 1.16964 | +0.44 | +0.06 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (!B) | 24.6229 | 1.16964 | +0.14 | +0.04 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (B) | 259.921 | 18.7143 | -0.27 | -0.47 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (B) | 259.921 | 18.7143 | -0.06 | -0.14 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (B) | 259.921 | 18.7143 | +0.32 | +1.10 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | default | 24.6229 | 1.16964 | -0.42 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | default | 24.6229 | 1.16964 | -0.37 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.39 | +1.00 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | default | 259.921 | 18.7143 | +0.32 | +1.10 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (!A) | 24.6229 | 1.16964 | -0.46 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (!A) | 24.6229 | 1.16964 | -0.39 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (!A) | 24.6229 | 1.16964 | +0.59 | +0.08 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (!A) | 6.15572 | 0.443212 | +0.16 | +0.03 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (A) | 259.921 | 18.7143 | -0.16 | -0.31 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (A) | 259.921 | 18.7143 | -0.07 | -0.16 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.49 | +1.27 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (A) | 259.921 | 18.7143 | +0.33 | +1.12 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | default | 24.6229 | 1.16964 | -0.46 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | default | 24.6229 | 1.16964 | -0.39 | -0.12 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.49 | +1.27 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | default | 24.6229 | 1.16964 | +0.67 | +0.20 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | A | (!B) | 259.921 | 18.7143 | -0.58 | -0.46 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.46 | -0.10 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | A | (!B) | 259.921 | 18.7143 | +0.24 | +0.26 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | A | (!B) | 16.245 | 1.77285 | +0.10 | +0.03 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | A | (B) | 259.921 | 18.7143 | -1.14 | -1.22 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | A | (B) | 259.921 | 18.7143 | -0.51 | -0.73 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | A | (B) | 259.921 | 18.7143 | +0.80 | +1.72 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | A | (B) | 259.921 | 18.7143 | +0.77 | +2.07 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 18.7143 | -1.14 | -1.22 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 18.7143 | -0.51 | -0.73 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | A | default | 259.921 | 18.7143 | +0.80 | +1.72 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | A | default | 259.921 | 18.7143 | +0.77 | +2.07 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | B | (!A) | 259.921 | 18.7143 | -0.43 | -0.37 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | B | (!A) | 259.921 | 18.7143 | -0.20 | -0.24 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | B | (!A) | 259.921 | 18.7143 | +0.28 | +0.30 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | B | (!A) | 24.6229 | 1.16964 | +0.25 | +0.06 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | B | (A) | 259.921 | 18.7143 | -1.70 | -2.22 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | B | (A) | 259.921 | 18.7143 | -0.68 | -0.95 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | B | (A) | 259.921 | 18.7143 | +0.55 | +1.24 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | B | (A) | 259.921 | 18.7143 | +0.75 | +1.98 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -1.70 | -2.22 | pass |
| XOR2xp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -0.68 | -0.95 | pass |
| XOR2xp5_ASAP7_75t_SL | fall_transition | B | default | 259.921 | 18.7143 | +0.55 | +1.24 | pass |
| XOR2xp5_ASAP7_75t_SL | rise_transition | B | default | 24.6229 | 1.16964 | +2.35 | +0.54 | pass |

## 2. ss_0p63v_m55c

The shipped tables cover 0 C to 100 C only. Every figure at ss_0p63v_m55c (-55 C) extrapolates the device models, and no kit table exists to compare with. The signoff verdict was PASS (wiretrip), PASS (wiretrip_extremes).

### 2.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| BUFx8_ASAP7_75t_R | 178 | 178 | 40.8 | 0.229 | 116 | 7 x 7 | none |
| MAJIxp5_ASAP7_75t_R | 1296 | 1308 | 61.3 | 0.047 | 117 | 8 x 7 | none |
| XOR2xp5_ASAP7_75t_R | 864 | 870 | 40.1 | 0.046 | 117 | 7 x 8 | none |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (one per input vector) are not counted. Peak memory is that of this build's worker, which may have been served from the cache. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 2.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.41 | -1.24 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.34 | -1.09 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 6.15572 | 7.09139 | -0.18 | -0.03 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 18.7143 | +0.12 | +0.04 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (!B * C) | 16.245 | 1.77285 | -0.08 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (!B * C) | 16.245 | 1.77285 | -0.08 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (!B * C) | 259.921 | 18.7143 | +0.79 | +2.58 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.72 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (B * !C) | 16.245 | 1.77285 | -0.08 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (B * !C) | 16.245 | 1.77285 | -0.06 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (B * !C) | 259.921 | 18.7143 | +0.80 | +2.60 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (B * !C) | 24.6229 | 1.16964 | +0.74 | +0.27 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | default | 16.245 | 1.77285 | -0.08 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | default | 16.245 | 1.77285 | -0.06 | -0.02 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.80 | +2.60 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.72 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (!A * C) | 16.245 | 1.77285 | -0.13 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (!A * C) | 16.245 | 1.77285 | -0.12 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (!A * C) | 259.921 | 18.7143 | +0.79 | +2.53 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (!A * C) | 259.921 | 18.7143 | +0.39 | +1.73 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (A * !C) | 16.245 | 1.77285 | -0.19 | -0.06 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (A * !C) | 16.245 | 1.77285 | -0.08 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +0.78 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (A * !C) | 259.921 | 18.7143 | +0.62 | +2.73 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | default | 16.245 | 1.77285 | -0.13 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | default | 16.245 | 1.77285 | -0.08 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.85 | +2.74 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.42 | +1.86 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (!A * B) | 24.6229 | 1.16964 | -0.11 | -0.03 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (!A * B) | 24.6229 | 1.16964 | -0.19 | -0.06 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.50 | +1.61 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (!A * B) | 259.921 | 18.7143 | +0.39 | +1.72 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (A * !B) | 16.245 | 1.77285 | -0.16 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (A * !B) | 16.245 | 1.77285 | -0.11 | -0.04 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.48 | +1.57 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (A * !B) | 24.6229 | 1.16964 | +0.46 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | default | 16.245 | 1.77285 | -0.16 | -0.05 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | default | 24.6229 | 1.16964 | -0.19 | -0.06 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | default | 259.921 | 18.7143 | +0.48 | +1.57 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | default | 24.6229 | 1.16964 | +0.46 | +0.18 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (!B) | 259.921 | 18.7143 | -0.55 | -0.97 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (!B) | 259.921 | 18.7143 | -0.30 | -0.89 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (!B) | 259.921 | 18.7143 | +0.06 | +0.10 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (!B) | 6.15572 | 0.443212 | -0.15 | -0.03 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (B) | 24.6229 | 1.16964 | -0.13 | -0.03 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (B) | 16.245 | 1.77285 | -0.09 | -0.03 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.51 | +1.65 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (B) | 259.921 | 18.7143 | +0.42 | +1.83 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | default | 16.245 | 1.77285 | -0.23 | -0.09 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | +0.81 | +2.45 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.51 | +1.65 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | default | 259.921 | 18.7143 | +0.42 | +1.83 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (!A) | 259.921 | 18.7143 | -0.63 | -1.11 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (!A) | 259.921 | 18.7143 | -0.29 | -0.85 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (!A) | 259.921 | 18.7143 | +0.04 | +0.08 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (!A) | 16.245 | 1.77285 | +0.04 | +0.02 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (A) | 16.245 | 1.77285 | -0.06 | -0.02 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (A) | 16.245 | 1.77285 | -0.11 | -0.04 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (A) | 259.921 | 18.7143 | +0.79 | +2.55 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (A) | 24.6229 | 1.16964 | +0.58 | +0.22 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | default | 16.245 | 1.77285 | -0.11 | -0.04 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | +0.46 | +1.40 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | default | 259.921 | 18.7143 | +0.79 | +2.55 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | default | 259.921 | 18.7143 | +0.50 | +2.21 | pass |

## 3. ff_0p77v_125c

The shipped tables cover 0 C to 100 C only. Every figure at ff_0p77v_125c (125 C) extrapolates the device models, and no kit table exists to compare with. The signoff verdict was PASS (wiretrip), PASS (wiretrip_extremes).

### 3.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| BUFx8_ASAP7_75t_R | 178 | 178 | 35.8 | 0.201 | 116 | 7 x 7 | none |
| MAJIxp5_ASAP7_75t_R | 1752 | 1758 | 71.2 | 0.040 | 118 | 8 x 9 | none |
| XOR2xp5_ASAP7_75t_R | 1224 | 1228 | 45.8 | 0.037 | 117 | 8 x 10 | none |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (one per input vector) are not counted. Peak memory is that of this build's worker, which may have been served from the cache. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 3.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.39 | -0.65 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.34 | -0.59 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 259.921 | 299.429 | +0.14 | +0.33 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 16.245 | 28.3656 | +0.22 | +0.07 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -1.05 | -1.66 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (!B * C) | 259.921 | 18.7143 | -0.45 | -0.80 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (!B * C) | 16.245 | 1.77285 | +0.66 | +0.17 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (!B * C) | 16.245 | 1.77285 | +0.57 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -1.08 | -1.69 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | (B * !C) | 259.921 | 18.7143 | -0.43 | -0.77 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | (B * !C) | 16.245 | 1.77285 | +0.78 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | (B * !C) | 16.245 | 1.77285 | +0.66 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -1.05 | -1.66 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | -0.43 | -0.77 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | A | default | 16.245 | 1.77285 | +0.78 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | A | default | 16.245 | 1.77285 | +0.57 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -1.02 | -1.61 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (!A * C) | 259.921 | 18.7143 | -0.67 | -1.09 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (!A * C) | 16.245 | 1.77285 | +0.84 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (!A * C) | 16.245 | 1.77285 | +0.58 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.73 | -0.99 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | (A * !C) | 259.921 | 18.7143 | -0.40 | -0.72 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +1.09 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | (A * !C) | 16.245 | 1.77285 | +0.73 | +0.24 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -1.02 | -1.61 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.40 | -0.72 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | B | default | 16.245 | 1.77285 | +0.84 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | B | default | 16.245 | 1.77285 | +0.85 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.69 | -0.93 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (!A * B) | 259.921 | 18.7143 | -0.51 | -0.84 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.44 | +0.97 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.61 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.68 | -0.92 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | (A * !B) | 259.921 | 18.7143 | -0.53 | -0.86 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | (A * !B) | 24.6229 | 1.16964 | +0.91 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | (A * !B) | 259.921 | 18.7143 | +0.35 | +0.97 | pass |
| MAJIxp5_ASAP7_75t_R | cell_fall | C | default | 259.921 | 18.7143 | -0.68 | -0.92 | pass |
| MAJIxp5_ASAP7_75t_R | cell_rise | C | default | 259.921 | 18.7143 | -0.51 | -0.84 | pass |
| MAJIxp5_ASAP7_75t_R | fall_transition | C | default | 259.921 | 18.7143 | +0.44 | +0.99 | pass |
| MAJIxp5_ASAP7_75t_R | rise_transition | C | default | 259.921 | 18.7143 | +0.35 | +0.99 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (!B) | 24.6229 | 1.16964 | -0.67 | -0.13 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (!B) | 24.6229 | 1.16964 | -0.59 | -0.14 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (!B) | 259.921 | 18.7143 | +0.15 | +0.17 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (!B) | 24.6229 | 1.16964 | +0.18 | +0.04 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | (B) | 259.921 | 18.7143 | -0.70 | -0.94 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | (B) | 259.921 | 18.7143 | -0.53 | -0.86 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | (B) | 259.921 | 18.7143 | +0.43 | +0.96 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | (B) | 24.6229 | 1.16964 | +0.57 | +0.15 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | A | default | 259.921 | 18.7143 | -0.70 | -0.94 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | A | default | 259.921 | 18.7143 | -0.53 | -0.86 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | A | default | 259.921 | 18.7143 | +0.43 | +0.96 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 1.16964 | +0.57 | +0.15 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (!A) | 24.6229 | 1.16964 | -0.93 | -0.19 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (!A) | 24.6229 | 1.16964 | -0.45 | -0.11 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (!A) | 259.921 | 18.7143 | +0.20 | +0.22 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (!A) | 24.6229 | 1.16964 | +0.13 | +0.03 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | (A) | 259.921 | 18.7143 | -1.06 | -1.64 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | (A) | 259.921 | 18.7143 | -0.59 | -0.95 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | (A) | 16.245 | 1.77285 | +0.53 | +0.14 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | (A) | 259.921 | 18.7143 | +0.35 | +0.99 | pass |
| XOR2xp5_ASAP7_75t_R | cell_fall | B | default | 259.921 | 18.7143 | -1.06 | -1.64 | pass |
| XOR2xp5_ASAP7_75t_R | cell_rise | B | default | 259.921 | 18.7143 | -0.59 | -0.95 | pass |
| XOR2xp5_ASAP7_75t_R | fall_transition | B | default | 16.245 | 1.77285 | +0.53 | +0.14 | pass |
| XOR2xp5_ASAP7_75t_R | rise_transition | B | default | 24.6229 | 1.16964 | +2.75 | +0.68 | pass |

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

## 5. FAx1_ASAP7_75t_L, FAx1_ASAP7_75t_SL, AOI22xp5_ASAP7_75t_L, AOI22xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_SL at tt_0p70v_25c, outside CI

These cells are characterised outside CI for their run time. The figures of this section come from the build of `make lib CORNERS=all` (characterised at commit 0d63ffd on 2026-12-25, 0d63ffd on 2026-12-26, 0d63ffd with uncommitted changes on 2026-12-26), judged by `signoff run signoff/asap7_mission.toml` with the verdict PASS.

signoff's kit median error over that library at tt_0p70v_25c is 2.23 % (bound 25 %).

### 5.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) | Kit median (%) |
|---|---:|---:|---:|---:|---:|---|---:|
| AOI22xp5_ASAP7_75t_L | 4416 | 4424 | 120.6 | 0.027 | 133 | 9 x 10 | 1.96 |
| AOI22xp5_ASAP7_75t_SL | 3504 | 3536 | 92.4 | 0.026 | 133 | 8 x 9 | 2.05 |
| FAx1_ASAP7_75t_L | 3048 | 3072 | 516.9 | 0.168 | 122 | 8 x 8 | 2.01 |
| FAx1_ASAP7_75t_SL | 3504 | 3525 | 531.8 | 0.151 | 122 | 9 x 8 | 1.90 |
| MAJIxp5_ASAP7_75t_L | 2208 | 2214 | 86.6 | 0.039 | 119 | 9 x 10 | 1.99 |
| MAJIxp5_ASAP7_75t_SL | 1752 | 1769 | 71.7 | 0.041 | 118 | 8 x 9 | 2.10 |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (one per input vector) are not counted. Peak memory is that of this build's worker, which may have been served from the cache. The kit median per cell is the median of |own - kit| / kit over signoff's reference table (models/reference.CORNER.csv of the signoff run).

### 5.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.70 | -0.95 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.84 | -1.29 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.38 | +0.86 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.38 | +0.89 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.71 | -0.97 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.32 | -0.55 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.40 | +0.91 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | (A2 * !B1 * B2) | 24.6229 | 1.16964 | +0.50 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.72 | -0.98 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.34 | -0.59 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.40 | +0.90 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | (A2 * B1 * !B2) | 24.6229 | 1.16964 | +0.62 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A1 | default | 259.921 | 18.7143 | -0.70 | -0.95 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A1 | default | 259.921 | 18.7143 | -0.32 | -0.55 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A1 | default | 259.921 | 18.7143 | +0.40 | +0.91 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A1 | default | 24.6229 | 1.16964 | +0.50 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -1.02 | -1.61 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.89 | -1.37 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | (A1 * !B1 * !B2) | 24.6229 | 1.16964 | +0.57 | +0.12 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | (A1 * !B1 * !B2) | 24.6229 | 1.16964 | +0.79 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -1.04 | -1.64 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.37 | -0.63 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | (A1 * !B1 * B2) | 16.245 | 1.77285 | +0.53 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.53 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -1.06 | -1.66 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -0.39 | -0.67 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | +0.31 | +0.73 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | +0.60 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | A2 | default | 259.921 | 18.7143 | -1.02 | -1.61 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | A2 | default | 259.921 | 18.7143 | -0.37 | -0.63 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | A2 | default | 16.245 | 1.77285 | +0.53 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.53 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.74 | -1.00 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.93 | -1.49 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.40 | +0.89 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.34 | +0.81 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.76 | -1.02 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.21 | -0.40 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.41 | +0.92 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.32 | +0.95 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.76 | -1.03 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.23 | -0.44 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.41 | +0.91 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | (A1 * !A2 * B2) | 16.245 | 1.77285 | +0.49 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B1 | default | 259.921 | 18.7143 | -0.76 | -1.02 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B1 | default | 259.921 | 18.7143 | -0.21 | -0.40 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B1 | default | 259.921 | 18.7143 | +0.41 | +0.92 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B1 | default | 259.921 | 18.7143 | +0.32 | +0.95 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -1.11 | -1.74 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -0.99 | -1.59 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | (!A1 * !A2 * B1) | 16.245 | 1.77285 | +0.53 | +0.13 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | (!A1 * !A2 * B1) | 16.245 | 1.77285 | +0.66 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -1.11 | -1.74 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -0.25 | -0.46 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | +0.74 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | +0.66 | +0.17 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | -1.14 | -1.77 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | -0.68 | -0.12 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.74 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | (A1 * !A2 * B1) | 16.245 | 1.77285 | +0.44 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_L | cell_fall | B2 | default | 259.921 | 18.7143 | -1.11 | -1.74 | pass |
| AOI22xp5_ASAP7_75t_L | cell_rise | B2 | default | 259.921 | 18.7143 | -0.25 | -0.46 | pass |
| AOI22xp5_ASAP7_75t_L | fall_transition | B2 | default | 24.6229 | 1.16964 | +0.74 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_L | rise_transition | B2 | default | 24.6229 | 1.16964 | +0.66 | +0.17 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.65 | -0.71 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | -0.75 | -0.95 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.45 | +0.95 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | (A2 * !B1 * !B2) | 259.921 | 18.7143 | +0.46 | +1.01 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.69 | -0.74 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | -0.44 | -0.62 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.48 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | (A2 * !B1 * B2) | 259.921 | 18.7143 | +0.44 | +1.18 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.70 | -0.75 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | -0.45 | -0.63 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.47 | +1.01 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | (A2 * B1 * !B2) | 259.921 | 18.7143 | +0.45 | +1.20 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A1 | default | 259.921 | 18.7143 | -0.65 | -0.71 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A1 | default | 259.921 | 18.7143 | -0.44 | -0.62 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A1 | default | 259.921 | 18.7143 | +0.48 | +1.02 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A1 | default | 259.921 | 18.7143 | +0.44 | +1.18 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -1.07 | -1.41 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | -0.87 | -1.09 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | (A1 * !B1 * !B2) | 16.245 | 1.77285 | +0.56 | +0.14 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | (A1 * !B1 * !B2) | 259.921 | 18.7143 | +0.45 | +0.96 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -1.10 | -1.44 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | (A1 * !B1 * B2) | 259.921 | 18.7143 | -0.55 | -0.77 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.67 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | (A1 * !B1 * B2) | 24.6229 | 1.16964 | +0.86 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -1.11 | -1.45 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | (A1 * B1 * !B2) | 259.921 | 18.7143 | -0.56 | -0.78 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | (A1 * B1 * !B2) | 16.245 | 1.77285 | +0.67 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | (A1 * B1 * !B2) | 24.6229 | 1.16964 | +0.98 | +0.22 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | A2 | default | 259.921 | 18.7143 | -1.07 | -1.41 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | A2 | default | 259.921 | 18.7143 | -0.55 | -0.77 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | A2 | default | 24.6229 | 1.16964 | +0.67 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | A2 | default | 24.6229 | 1.16964 | +0.86 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -0.75 | -0.80 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | -1.01 | -1.37 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | (!A1 * !A2 * B2) | 259.921 | 18.7143 | +0.45 | +0.95 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | (!A1 * !A2 * B2) | 16.245 | 1.77285 | +0.70 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.82 | -0.87 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | -0.60 | -0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | (!A1 * A2 * B2) | 259.921 | 18.7143 | +0.46 | +0.98 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | (!A1 * A2 * B2) | 16.245 | 1.77285 | +0.52 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.83 | -0.88 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | -0.63 | -1.01 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | (A1 * !A2 * B2) | 259.921 | 18.7143 | +0.46 | +0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | (A1 * !A2 * B2) | 24.6229 | 1.16964 | +0.80 | +0.20 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B1 | default | 259.921 | 18.7143 | -0.75 | -0.80 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B1 | default | 259.921 | 18.7143 | -0.60 | -0.97 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B1 | default | 259.921 | 18.7143 | +0.46 | +0.98 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B1 | default | 16.245 | 1.77285 | +0.52 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -1.16 | -1.51 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | (!A1 * !A2 * B1) | 259.921 | 18.7143 | -1.12 | -1.51 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | (!A1 * !A2 * B1) | 16.245 | 1.77285 | +0.69 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | (!A1 * !A2 * B1) | 16.245 | 1.77285 | +0.73 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -1.21 | -1.58 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | (!A1 * A2 * B1) | 259.921 | 18.7143 | -0.71 | -1.14 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | (!A1 * A2 * B1) | 16.245 | 1.77285 | +0.79 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | (!A1 * A2 * B1) | 24.6229 | 1.16964 | +0.65 | +0.16 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | -1.23 | -1.59 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | (A1 * !A2 * B1) | 259.921 | 18.7143 | -0.75 | -1.19 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | (A1 * !A2 * B1) | 16.245 | 1.77285 | +0.79 | +0.17 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | (A1 * !A2 * B1) | 24.6229 | 1.16964 | +0.68 | +0.15 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_fall | B2 | default | 259.921 | 18.7143 | -1.16 | -1.51 | pass |
| AOI22xp5_ASAP7_75t_SL | cell_rise | B2 | default | 259.921 | 18.7143 | -0.71 | -1.14 | pass |
| AOI22xp5_ASAP7_75t_SL | fall_transition | B2 | default | 16.245 | 1.77285 | +0.79 | +0.19 | pass |
| AOI22xp5_ASAP7_75t_SL | rise_transition | B2 | default | 24.6229 | 1.16964 | +0.65 | +0.16 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (!B * CI) | 24.6229 | 2.33929 | -0.12 | -0.03 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (!B * CI) | 16.245 | 3.5457 | -0.03 | -0.01 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.39 | +0.15 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.39 | +0.20 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | (B * !CI) | 24.6229 | 2.33929 | -0.13 | -0.03 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | (B * !CI) | 16.245 | 3.5457 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.42 | +0.16 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.37 | +0.19 | pass |
| FAx1_ASAP7_75t_L | cell_fall | A | default | 24.6229 | 2.33929 | -0.12 | -0.03 | pass |
| FAx1_ASAP7_75t_L | cell_rise | A | default | 16.245 | 3.5457 | -0.08 | -0.03 | pass |
| FAx1_ASAP7_75t_L | fall_transition | A | default | 24.6229 | 2.33929 | +0.42 | +0.16 | pass |
| FAx1_ASAP7_75t_L | rise_transition | A | default | 24.6229 | 2.33929 | +0.39 | +0.20 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (!A * CI) | 24.6229 | 2.33929 | -0.22 | -0.05 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (!A * CI) | 24.6229 | 2.33929 | +0.06 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.43 | +0.16 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.69 | +0.36 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | (A * !CI) | 16.245 | 3.5457 | -0.05 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | (A * !CI) | 16.245 | 3.5457 | -0.13 | -0.05 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.60 | +0.23 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.48 | +0.25 | pass |
| FAx1_ASAP7_75t_L | cell_fall | B | default | 16.245 | 3.5457 | -0.05 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | B | default | 24.6229 | 2.33929 | +0.06 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | B | default | 24.6229 | 2.33929 | +0.60 | +0.23 | pass |
| FAx1_ASAP7_75t_L | rise_transition | B | default | 24.6229 | 2.33929 | +0.69 | +0.36 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (!A * B) | 24.6229 | 2.33929 | -0.09 | -0.02 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (!A * B) | 24.6229 | 2.33929 | +0.07 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.59 | +0.22 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.49 | +0.26 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | (A * !B) | 16.245 | 3.5457 | -0.03 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | (A * !B) | 16.245 | 3.5457 | -0.05 | -0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.57 | +0.22 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.60 | +0.32 | pass |
| FAx1_ASAP7_75t_L | cell_fall | CI | default | 16.245 | 3.5457 | -0.03 | -0.01 | pass |
| FAx1_ASAP7_75t_L | cell_rise | CI | default | 24.6229 | 2.33929 | +0.07 | +0.02 | pass |
| FAx1_ASAP7_75t_L | fall_transition | CI | default | 24.6229 | 2.33929 | +0.65 | +0.25 | pass |
| FAx1_ASAP7_75t_L | rise_transition | CI | default | 24.6229 | 2.33929 | +0.60 | +0.32 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (!B * CI) | 24.6229 | 2.33929 | -0.17 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (!B * CI) | 259.921 | 37.4286 | +0.11 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.51 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (!B * CI) | 24.6229 | 2.33929 | +0.44 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | (B * !CI) | 259.921 | 37.4286 | -0.09 | -0.16 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | (B * !CI) | 259.921 | 37.4286 | +0.11 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.66 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | (B * !CI) | 24.6229 | 2.33929 | +0.46 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | A | default | 24.6229 | 2.33929 | -0.17 | -0.03 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 37.4286 | +0.11 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | A | default | 24.6229 | 2.33929 | +0.66 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | A | default | 24.6229 | 2.33929 | +0.44 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (!A * CI) | 24.6229 | 2.33929 | -0.49 | -0.10 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (!A * CI) | 24.6229 | 2.33929 | +0.19 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.67 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (!A * CI) | 24.6229 | 2.33929 | +0.53 | +0.26 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | (A * !CI) | 259.921 | 37.4286 | -0.06 | -0.14 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | (A * !CI) | 259.921 | 37.4286 | +0.07 | +0.18 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.62 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | (A * !CI) | 24.6229 | 2.33929 | +0.48 | +0.23 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 37.4286 | -0.06 | -0.14 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | B | default | 24.6229 | 2.33929 | +0.19 | +0.05 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | B | default | 24.6229 | 2.33929 | +0.62 | +0.22 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | B | default | 24.6229 | 2.33929 | +0.53 | +0.26 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (!A * B) | 24.6229 | 2.33929 | -0.24 | -0.05 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (!A * B) | 24.6229 | 2.33929 | +0.14 | +0.03 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.66 | +0.24 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (!A * B) | 24.6229 | 2.33929 | +0.57 | +0.27 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | (A * !B) | 24.6229 | 2.33929 | -0.17 | -0.04 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | (A * !B) | 259.921 | 37.4286 | +0.08 | +0.21 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.54 | +0.19 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | (A * !B) | 24.6229 | 2.33929 | +0.57 | +0.28 | pass |
| FAx1_ASAP7_75t_SL | cell_fall | CI | default | 24.6229 | 2.33929 | -0.17 | -0.04 | pass |
| FAx1_ASAP7_75t_SL | cell_rise | CI | default | 24.6229 | 2.33929 | +0.14 | +0.03 | pass |
| FAx1_ASAP7_75t_SL | fall_transition | CI | default | 24.6229 | 2.33929 | +0.87 | +0.31 | pass |
| FAx1_ASAP7_75t_SL | rise_transition | CI | default | 24.6229 | 2.33929 | +0.57 | +0.28 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -1.05 | -1.66 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | A | (!B * C) | 259.921 | 18.7143 | -0.23 | -0.44 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | A | (!B * C) | 24.6229 | 1.16964 | +0.67 | +0.14 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | A | (!B * C) | 16.245 | 1.77285 | +0.44 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -1.07 | -1.69 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | A | (B * !C) | 259.921 | 18.7143 | -0.23 | -0.43 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | A | (B * !C) | 16.245 | 1.77285 | +0.61 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | A | (B * !C) | 16.245 | 1.77285 | +0.47 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | A | default | 259.921 | 18.7143 | -1.05 | -1.66 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | A | default | 259.921 | 18.7143 | -0.23 | -0.43 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | A | default | 16.245 | 1.77285 | +0.61 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | A | default | 16.245 | 1.77285 | +0.44 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -1.02 | -1.62 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | B | (!A * C) | 259.921 | 18.7143 | -0.42 | -0.74 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | B | (!A * C) | 16.245 | 1.77285 | +0.78 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | B | (!A * C) | 16.245 | 1.77285 | +0.55 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.75 | -1.03 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | B | (A * !C) | 259.921 | 18.7143 | -0.21 | -0.39 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +1.04 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | B | (A * !C) | 16.245 | 1.77285 | +0.64 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | B | default | 259.921 | 18.7143 | -1.02 | -1.62 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | B | default | 259.921 | 18.7143 | -0.21 | -0.39 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | B | default | 16.245 | 1.77285 | +0.78 | +0.20 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | B | default | 16.245 | 1.77285 | +0.64 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.71 | -0.97 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | C | (!A * B) | 259.921 | 18.7143 | -0.32 | -0.56 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.40 | +0.90 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.69 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.70 | -0.96 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | C | (A * !B) | 259.921 | 18.7143 | -0.33 | -0.57 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.40 | +0.91 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | C | (A * !B) | 24.6229 | 1.16964 | +0.60 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_L | cell_fall | C | default | 259.921 | 18.7143 | -0.70 | -0.96 | pass |
| MAJIxp5_ASAP7_75t_L | cell_rise | C | default | 259.921 | 18.7143 | -0.32 | -0.56 | pass |
| MAJIxp5_ASAP7_75t_L | fall_transition | C | default | 259.921 | 18.7143 | +0.40 | +0.91 | pass |
| MAJIxp5_ASAP7_75t_L | rise_transition | C | default | 24.6229 | 1.16964 | +0.60 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | A | (!B * C) | 259.921 | 18.7143 | -1.21 | -1.59 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | A | (!B * C) | 259.921 | 18.7143 | -0.69 | -1.12 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | A | (!B * C) | 16.245 | 1.77285 | +0.69 | +0.16 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | A | (!B * C) | 16.245 | 1.77285 | +0.58 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | A | (B * !C) | 259.921 | 18.7143 | -1.21 | -1.59 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | A | (B * !C) | 259.921 | 18.7143 | -0.68 | -1.10 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | A | (B * !C) | 16.245 | 1.77285 | +0.62 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | A | (B * !C) | 6.15572 | 0.443212 | +1.15 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | A | default | 259.921 | 18.7143 | -1.21 | -1.59 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | A | default | 259.921 | 18.7143 | -0.68 | -1.10 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | A | default | 16.245 | 1.77285 | +0.62 | +0.15 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | A | default | 16.245 | 1.77285 | +0.58 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | B | (!A * C) | 259.921 | 18.7143 | -1.10 | -1.45 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | B | (!A * C) | 24.6229 | 1.16964 | -1.50 | -0.23 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | B | (!A * C) | 24.6229 | 1.16964 | +0.89 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | B | (!A * C) | 24.6229 | 1.16964 | +1.02 | +0.25 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | B | (A * !C) | 259.921 | 18.7143 | -0.80 | -0.86 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | B | (A * !C) | 259.921 | 18.7143 | -0.61 | -0.99 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | B | (A * !C) | 24.6229 | 1.16964 | +1.13 | +0.22 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | B | (A * !C) | 16.245 | 1.77285 | +0.69 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | B | default | 259.921 | 18.7143 | -1.10 | -1.45 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | B | default | 259.921 | 18.7143 | -0.61 | -0.99 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | B | default | 24.6229 | 1.16964 | +0.89 | +0.18 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | B | default | 16.245 | 1.77285 | +0.69 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | C | (!A * B) | 259.921 | 18.7143 | -0.69 | -0.75 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | C | (!A * B) | 259.921 | 18.7143 | -0.43 | -0.62 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | C | (!A * B) | 259.921 | 18.7143 | +0.47 | +1.02 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | C | (!A * B) | 24.6229 | 1.16964 | +0.88 | +0.21 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | C | (A * !B) | 259.921 | 18.7143 | -0.67 | -0.73 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | C | (A * !B) | 259.921 | 18.7143 | -0.44 | -0.63 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | C | (A * !B) | 259.921 | 18.7143 | +0.49 | +1.06 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | C | (A * !B) | 24.6229 | 1.16964 | +0.73 | +0.19 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_fall | C | default | 259.921 | 18.7143 | -0.67 | -0.73 | pass |
| MAJIxp5_ASAP7_75t_SL | cell_rise | C | default | 259.921 | 18.7143 | -0.43 | -0.62 | pass |
| MAJIxp5_ASAP7_75t_SL | fall_transition | C | default | 259.921 | 18.7143 | +0.50 | +1.07 | pass |
| MAJIxp5_ASAP7_75t_SL | rise_transition | C | default | 259.921 | 18.7143 | +0.48 | +1.30 | pass |

