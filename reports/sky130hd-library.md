# wiretrip sky130hd library

This report covers the cells of kits/sky130hd.toml (sky130_fd_sc_hd cells extracted from the kit's Magic views) at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_125C_1v80, ss_125C_1v60, ff_125C_1v95, tt_n55C_1v80, ss_n55C_1v60 and ff_n55C_1v95, characterised from the project's own ngspice runs. The library is judged by `signoff run signoff/sky130hd_library.toml`, and the corners that it leaves out by `signoff run signoff/sky130hd_measure.toml --only reference,arcs`. This report was made by `make library-signoff KIT=sky130hd` at commit 14cd783 on 2026-12-24 from one build folder.

The kit ships tables at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, the corners of kits/sky130hd.toml with kit tables, which span -40 C to 100 C. The corners tt_125C_1v80, ss_125C_1v60, ff_125C_1v95, tt_n55C_1v80, ss_n55C_1v60 and ff_n55C_1v95 have no kit tables, so signoff judges them by liberty, logic and arcs only. A figure at a temperature outside the kit tables' range extrapolates the device models, and its row in section 3 says so.

## 1. Runs

The characterisation runs that made the build are listed below from its run record (build/char/runs.json). Wall time is that of the worker pool; CPU time is the sum over its worker processes.

| Run | Command | Commit | Start (UTC) | Workers | Cell-corners | Wall (s) | CPU (s) | Failed |
|---:|---|---|---|---:|---:|---:|---:|---|
| 1 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 6` | c8c1f95 | 2026-12-24T19:36:52+00:00 | 6 | 72 | 3564 | 20421 | none |

In all, 72 cell-corners took 3564 s of wall time and 20421 CPU s. The results in the build took points from the cache of an earlier run: sky130_fd_sc_hd__a22oi_1 at tt_025C_1v80 (6696 of 6696 points); sky130_fd_sc_hd__fa_1 at tt_025C_1v80 (3972 of 3972 points); sky130_fd_sc_hd__a22oi_1 at ss_100C_1v60 (8328 of 8328 points); sky130_fd_sc_hd__fa_1 at ss_100C_1v60 (8220 of 8220 points); sky130_fd_sc_hd__a22oi_1 at ff_n40C_1v95 (8904 of 8904 points); sky130_fd_sc_hd__fa_1 at ff_n40C_1v95 (5172 of 5172 points); sky130_fd_sc_hd__a22oi_1 at tt_125C_1v80 (6696 of 6696 points); sky130_fd_sc_hd__fa_1 at tt_125C_1v80 (4200 of 4200 points); sky130_fd_sc_hd__a22oi_1 at ss_125C_1v60 (7536 of 7536 points); sky130_fd_sc_hd__fa_1 at ss_125C_1v60 (2832 of 8124 points); sky130_fd_sc_hd__a22oi_1 at ff_125C_1v95 (2302 of 6696 points); sky130_fd_sc_hd__fa_1 at ff_125C_1v95 (2982 of 4200 points); sky130_fd_sc_hd__fa_1 at tt_n55C_1v80 (310 of 6120 points).

## 2. Sign-off

`signoff run signoff/sky130hd_library.toml` gave OPEN on this build. Its checks are listed below.

| Check | Result | Items passed | Items failed |
|---|---|---:|---:|
| lock | pass | 2 | 0 |
| logic | pass | 63 | 0 |
| liberty | open | 196 | 2 |
| arcs | pass | 3997 | 0 |
| reference | pass | 1 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The measuring run `signoff run signoff/sky130hd_measure.toml --only reference,arcs` gave FAIL. It judges ss_100C_1v60 and ff_n40C_1v95, which signoff/sky130hd_library.toml leaves out, and its FAIL is a figure of these corners, not the library's verdict. It did not run lock, logic, liberty, spec, rebuilt, goals and faults. Its checks are listed below.

| Check | Result | Items passed | Items failed |
|---|---|---:|---:|
| arcs | pass | 1142 | 0 |
| reference | fail | 0 | 2 |

signoff/sky130hd_library.toml holds tt_025C_1v80, tt_125C_1v80, ss_125C_1v60, ff_125C_1v95, tt_n55C_1v80, ss_n55C_1v60 and ff_n55C_1v95, so its verdict OPEN is the sign-off of these corners. It leaves out ss_100C_1v60 (kit median 11.37 %) and ff_n40C_1v95 (kit median 21.12 %), which the measuring run judged.

## 3. Corners

Each corner's kit tables, the run that judged it, its merged library, the cells left out with their measured error, the worst held-out error over all its tables (in ps, from the tables in the library's own units), the kit median and the corner's arcs items and other signoff items from the run that judged it are listed below. A corner without kit tables carries the kit median of the kit corner of its process.

| Corner | Kit tables | Judged by | Cells written | Left out | Worst held-out error | Kit median | arcs items | Other items |
|---|---|---|---:|---|---|---|---|---|
| tt_025C_1v80 | shipped (25 C) | signoff/sky130hd_library.toml | 8 | no cell | +2.26 % (+0.69 ps, sky130_fd_sc_hd__o21ai_1 fall_transition B1->Y (A1 * A2)) | 6.86 % | 571 passed, 0 failed | 38 passed, 0 failed |
| ss_100C_1v60 | shipped (100 C) | signoff/sky130hd_measure.toml | 8 | the whole corner: signoff/sky130hd_library.toml gives it no library | +1.70 % (+1.01 ps, sky130_fd_sc_hd__o21ai_1 fall_transition B1->Y (!A1 * A2)) | 11.37 % | 571 passed, 0 failed | 0 passed, 1 failed (ss_100C_1v60/extracted) |
| ff_n40C_1v95 | shipped (-40 C) | signoff/sky130hd_measure.toml | 8 | the whole corner: signoff/sky130hd_library.toml gives it no library | +2.01 % (+0.72 ps, sky130_fd_sc_hd__xor2_1 fall_transition B->X default) | 21.12 % | 571 passed, 0 failed | 0 passed, 1 failed (ff_n40C_1v95/extracted) |
| tt_125C_1v80 | none, 125 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | no cell | +2.47 % (+0.79 ps, sky130_fd_sc_hd__inv_1 fall_transition A->Y default) | no kit table (tt_025C_1v80: 6.86 %) | 571 passed, 0 failed | 37 passed, 0 failed |
| ss_125C_1v60 | none, 125 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | no cell | +1.68 % (+1.14 ps, sky130_fd_sc_hd__nand2_1 fall_transition A->Y (B)) | no kit table (ss_100C_1v60: 11.37 %) | 571 passed, 0 failed | 37 passed, 0 failed |
| ff_125C_1v95 | none, 125 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | no cell | +1.90 % (+0.76 ps, sky130_fd_sc_hd__o21ai_1 fall_transition B1->Y (!A1 * A2)) | no kit table (ff_n40C_1v95: 21.12 %) | 571 passed, 0 failed | 37 passed, 0 failed |
| tt_n55C_1v80 | none, -55 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | no cell | +2.19 % (+0.88 ps, sky130_fd_sc_hd__xor2_1 fall_transition B->X default) | no kit table (tt_025C_1v80: 6.86 %) | 571 passed, 0 failed | 37 passed, 0 failed |
| ss_n55C_1v60 | none, -55 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | no cell | +2.46 % (+1.13 ps, sky130_fd_sc_hd__o21ai_1 fall_transition B1->Y default) | no kit table (ss_100C_1v60: 11.37 %) | 571 passed, 0 failed | 37 passed, 0 failed |
| ff_n55C_1v95 | none, -55 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | no cell | +1.97 % (+0.66 ps, sky130_fd_sc_hd__nand2_1 fall_transition A->Y (B)) | no kit table (ff_n40C_1v95: 21.12 %) | 571 passed, 0 failed | 37 passed, 0 failed |

## 4. Kit median by table kind

Sections 4 and 5 cover the kit corners, the only ones with kit tables to compare with.

The median error of the written tables against the kit's at each grid entry that signoff compared (models/reference.CORNER.csv of the run that judged the corner), as median absolute / median signed error in percent of the kit's value. A negative signed error means the kit's table is above the project's.

| Corner | cell_fall | cell_rise | fall_transition | rise_transition |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 3.86 / +1.20 | 9.11 / +7.80 | 5.05 / +2.92 | 10.38 / +8.45 |
| ss_100C_1v60 | 21.33 / -21.33 | 6.10 / -3.73 | 15.99 / -15.99 | 4.16 / -3.31 |
| ff_n40C_1v95 | 21.93 / +21.93 | 25.62 / +25.62 | 8.33 / +8.16 | 29.68 / +29.68 |

## 5. Kit median by cell

The same figures for each cell over its four table kinds.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| sky130_fd_sc_hd__a22oi_1 | 4.16 / +1.31 | 15.85 / -14.86 | 20.69 / +20.69 |
| sky130_fd_sc_hd__buf_8 | 5.96 / -3.36 | 20.93 / -20.93 | 9.73 / +5.28 |
| sky130_fd_sc_hd__fa_1 | 8.14 / +7.19 | 10.00 / -10.00 | 25.16 / +25.16 |
| sky130_fd_sc_hd__inv_1 | 10.02 / +6.42 | 18.23 / -2.09 | 26.01 / +26.01 |
| sky130_fd_sc_hd__maj3_1 | 5.83 / +5.15 | 11.14 / -11.14 | 17.61 / +17.61 |
| sky130_fd_sc_hd__nand2_1 | 9.28 / +9.16 | 10.19 / -2.15 | 22.16 / +22.16 |
| sky130_fd_sc_hd__o21ai_1 | 9.62 / +5.05 | 10.69 / -8.72 | 22.25 / +22.25 |
| sky130_fd_sc_hd__xor2_1 | 8.79 / +8.79 | 5.76 / -5.50 | 19.22 / +19.22 |
