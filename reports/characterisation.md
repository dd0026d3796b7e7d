# wiretrip characterisation report

Made by `.ci/run (make test JOBS=8) on 8 cores, then make report` at commit 3eddbd0 on 2026-12-22. Every figure below comes from that run.

## 1. tt_0p70v_25c

signoff's kit median error at tt_0p70v_25c is 2.50 % (bound 25 %); the signoff verdict was PASS.

### 1.1 Runs per cell

The runs, CPU time and worker memory of each cell are listed below.

| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) |
|---|---:|---:|---:|---:|---:|---|
| AOI22xp5_ASAP7_75t_R | 2384 | 2521 | 170.7 | 0.068 | 137 | 8 x 9 |
| BUFx8_ASAP7_75t_R | 178 | 178 | 141.5 | 0.795 | 134 | 7 x 7 |
| INVx1_ASAP7_75t_R | 406 | 406 | 9.8 | 0.024 | 133 | 9 x 11 |
| NAND2xp5_ASAP7_75t_R | 812 | 838 | 31.8 | 0.038 | 134 | 9 x 11 |

A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also where this build took the point from the cache. The truth-table runs (a few per cell) are not counted. Peak memory is that of this build's worker.

### 1.2 Worst held-out error per table

Each table is compared with direct runs at four held-out points; the worst point against the bound of 5 % or 2 ps, whichever is larger, is listed.

| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |
|---|---|---|---|---:|---:|---:|---:|---|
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
| BUFx8_ASAP7_75t_R | cell_fall | A | default | 259.921 | 299.429 | -0.50 | -1.07 | pass |
| BUFx8_ASAP7_75t_R | cell_rise | A | default | 259.921 | 299.429 | -0.40 | -0.92 | pass |
| BUFx8_ASAP7_75t_R | fall_transition | A | default | 6.15572 | 7.09139 | +0.57 | +0.08 | pass |
| BUFx8_ASAP7_75t_R | rise_transition | A | default | 16.245 | 28.3656 | +0.21 | +0.08 | pass |
| INVx1_ASAP7_75t_R | cell_fall | A | default | 259.921 | 37.4286 | +0.31 | +0.65 | pass |
| INVx1_ASAP7_75t_R | cell_rise | A | default | 6.15572 | 0.886424 | -0.33 | -0.03 | pass |
| INVx1_ASAP7_75t_R | fall_transition | A | default | 24.6229 | 2.33929 | +0.96 | +0.19 | pass |
| INVx1_ASAP7_75t_R | rise_transition | A | default | 24.6229 | 2.33929 | +0.81 | +0.20 | pass |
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

