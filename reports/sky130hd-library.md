# wiretrip sky130hd library

The library holds the cells of kits/sky130hd.toml (sky130_fd_sc_hd cells extracted from the kit's Magic views) at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, characterised from the project's own ngspice runs and judged by `signoff run signoff/sky130hd_library.toml`. This report was made by `make library-signoff KIT=sky130hd` at commit dc706df on 2026-12-24 from one build folder. The corners tt_125C_1v80, ss_125C_1v60, ff_125C_1v95, tt_n55C_1v80, ss_n55C_1v60, ff_n55C_1v95 are not built yet and stand on signoff/pending.

## 1. Runs

The characterisation runs that made the build are listed below from its run record (build/char/runs.json). Wall time is that of the worker pool; CPU time is the sum over its worker processes.

| Run | Command | Commit | Start (UTC) | Workers | Cell-corners | Wall (s) | CPU (s) | Failed |
|---:|---|---|---|---:|---:|---:|---:|---|
| 1 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 6` | e1ec06e | 2026-12-24T05:30:52+00:00 | 6 | 6 | 8 | 44 | none |
| 2 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 6` | e1ec06e | 2026-12-24T05:31:14+00:00 | 6 | 24 | 2974 | 8563 | none |

In all, 30 cell-corners took 2982 s of wall time and 8607 CPU s. The results in the build took points from the cache of an earlier run: sky130_fd_sc_hd__a22oi_1 at tt_025C_1v80 (6696 of 6696 points); sky130_fd_sc_hd__buf_8 at tt_025C_1v80 (722 of 722 points); sky130_fd_sc_hd__fa_1 at tt_025C_1v80 (3960 of 3960 points); sky130_fd_sc_hd__inv_1 at tt_025C_1v80 (720 of 720 points); sky130_fd_sc_hd__maj3_1 at tt_025C_1v80 (2208 of 2208 points); sky130_fd_sc_hd__nand2_1 at tt_025C_1v80 (1116 of 1116 points); sky130_fd_sc_hd__o21ai_1 at tt_025C_1v80 (2790 of 2790 points); sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 (2176 of 2176 points).

## 2. Sign-off

`signoff run signoff/sky130hd_library.toml` gave OPEN on this build. Its checks are listed below.

| Check | Result | Items passed | Items failed |
|---|---|---:|---:|
| lock | pass | 2 | 0 |
| logic | pass | 9 | 0 |
| liberty | open | 28 | 8 |
| arcs | pass | 571 | 0 |
| reference | pass | 1 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The kit medians below come from `signoff run signoff/sky130hd_measure.toml --only reference`, which gave FAIL and compares every built kit corner, those that signoff/sky130hd_library.toml leaves out for missing the bound included.

## 3. Corners

Each corner's merged library, the cells left out with their measured error, the worst held-out error over all its tables (in ps, from the tables in the library's own units), signoff's kit median and its items for the corner are listed below.

| Corner | Cells written | Left out | Worst held-out error | Kit median | signoff items |
|---|---:|---|---|---|---|
| tt_025C_1v80 | 8 | none | +2.26 % (+0.69 ps, sky130_fd_sc_hd__o21ai_1 fall_transition B1->Y (A1 * A2)) | 6.86 % | 609 passed |
| ss_100C_1v60 | 8 | the whole corner: signoff/sky130hd_library.toml gives it no library | +1.70 % (+1.01 ps, sky130_fd_sc_hd__o21ai_1 fall_transition B1->Y (!A1 * A2)) | 11.37 % | 0 passed, 1 failed (ss_100C_1v60/present) |
| ff_n40C_1v95 | 8 | the whole corner: signoff/sky130hd_library.toml gives it no library | +2.01 % (+0.72 ps, sky130_fd_sc_hd__xor2_1 fall_transition B->X default) | 21.12 % | 0 passed, 1 failed (ff_n40C_1v95/present) |

## 4. Kit median by table kind

The median error of the written tables against the kit's at each grid entry that signoff compared (models/reference.CORNER.csv), as median absolute / median signed error in percent of the kit's value. A negative signed error means the kit's table is above the project's.

| Corner | cell_fall | cell_rise | fall_transition | rise_transition |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 3.86 / +1.20 | 9.11 / +7.81 | 5.05 / +2.92 | 10.38 / +8.45 |
| ss_100C_1v60 | 21.33 / -21.33 | 6.05 / -3.69 | 15.99 / -15.99 | 4.16 / -3.31 |
| ff_n40C_1v95 | 21.93 / +21.93 | 25.62 / +25.62 | 8.33 / +8.16 | 29.68 / +29.68 |

## 5. Kit median by cell

The same figures for each cell over its four table kinds.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| sky130_fd_sc_hd__a22oi_1 | 4.16 / +1.31 | 15.85 / -14.86 | 20.69 / +20.69 |
| sky130_fd_sc_hd__buf_8 | 5.96 / -3.37 | 20.93 / -20.93 | 9.73 / +5.28 |
| sky130_fd_sc_hd__fa_1 | 8.14 / +7.19 | 9.99 / -9.99 | 25.16 / +25.16 |
| sky130_fd_sc_hd__inv_1 | 10.02 / +6.42 | 18.24 / -2.09 | 26.01 / +26.01 |
| sky130_fd_sc_hd__maj3_1 | 5.83 / +5.15 | 11.14 / -11.14 | 17.61 / +17.61 |
| sky130_fd_sc_hd__nand2_1 | 9.28 / +9.16 | 10.19 / -2.15 | 22.16 / +22.16 |
| sky130_fd_sc_hd__o21ai_1 | 9.62 / +5.05 | 10.69 / -8.72 | 22.25 / +22.25 |
| sky130_fd_sc_hd__xor2_1 | 8.79 / +8.79 | 5.76 / -5.50 | 19.22 / +19.22 |
