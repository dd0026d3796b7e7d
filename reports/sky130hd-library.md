# wiretrip sky130hd library

This report covers the cells of kits/sky130hd.toml (sky130_fd_sc_hd cells extracted from the kit's Magic views) at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_125C_1v80, ss_125C_1v60, ff_125C_1v95, tt_n55C_1v80, ss_n55C_1v60 and ff_n55C_1v95, characterised from the project's own ngspice runs. The library is judged by `signoff run signoff/sky130hd_library.toml`, and the corners that it leaves out by `signoff run signoff/sky130hd_measure.toml --only reference,arcs`. This report was made by `make library-signoff KIT=sky130hd` at commit 0d63ffd with uncommitted changes on 2026-12-26 from one build folder.

The kit ships tables at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, the corners of kits/sky130hd.toml with kit tables, which span -40 C to 100 C. The corners tt_125C_1v80, ss_125C_1v60, ff_125C_1v95, tt_n55C_1v80, ss_n55C_1v60 and ff_n55C_1v95 have no kit tables, so signoff judges them by liberty, logic and arcs only. A figure at a temperature outside the kit tables' range extrapolates the device models, and its row in section 3 says so.

## 1. Runs

The characterisation runs that made the build are listed below from its run record (build/char/runs.json). Wall time is that of the worker pool; CPU time is the sum over its worker processes.

| Run | Command | Commit | Start (UTC) | Workers | Cell-corners | Wall (s) | CPU (s) | Failed |
|---:|---|---|---|---:|---:|---:|---:|---|
| 1 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 4` | 0d63ffd | 2026-12-25T23:41:59+00:00 | 4 | 216 | 6507 | 25266 | none |
| 2 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 1` | 0d63ffd | 2026-12-26T01:31:29+00:00 | 1 | 10 | 446 | 392 | sky130_fd_sc_hd__o21ai_1 ff_n40C_1v95 |
| 3 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 3` | 0d63ffd | 2026-12-25T23:41:48+00:00 | 3 | 72 | 7525 | 21480 | sky130_fd_sc_hd__o21ai_1 ff_n40C_1v95 |
| 4 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 1` | 0d63ffd | 2026-12-26T01:31:30+00:00 | 1 | 15 | 966 | 918 | none |
| 5 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 1` | 0d63ffd | 2026-12-26T00:58:26+00:00 | 1 | 45 | 3091 | 3014 | none |
| 6 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 8` | 0d63ffd with uncommitted changes | 2026-12-26T01:49:23+00:00 | 8 | 72 | 73 | 516 | none |

In all, 430 cell-corners took 18608 s of wall time and 51584 CPU s. The results in the build took points from the cache of an earlier run: sky130_fd_sc_hd__a22oi_1 at tt_025C_1v80 (6696 of 6696 points); sky130_fd_sc_hd__buf_8 at tt_025C_1v80 (722 of 722 points); sky130_fd_sc_hd__fa_1 at tt_025C_1v80 (4188 of 4188 points); sky130_fd_sc_hd__inv_1 at tt_025C_1v80 (720 of 720 points); sky130_fd_sc_hd__maj3_1 at tt_025C_1v80 (2436 of 2436 points); sky130_fd_sc_hd__nand2_1 at tt_025C_1v80 (1116 of 1116 points); sky130_fd_sc_hd__o21ai_1 at tt_025C_1v80 (2790 of 2790 points); sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 (2016 of 2016 points); sky130_fd_sc_hd__a22oi_1 at ss_100C_1v60 (8328 of 8328 points); sky130_fd_sc_hd__buf_8 at ss_100C_1v60 (546 of 546 points); sky130_fd_sc_hd__fa_1 at ss_100C_1v60 (7848 of 7848 points); sky130_fd_sc_hd__inv_1 at ss_100C_1v60 (942 of 942 points); sky130_fd_sc_hd__maj3_1 at ss_100C_1v60 (4032 of 4032 points); sky130_fd_sc_hd__nand2_1 at ss_100C_1v60 (1632 of 1632 points); sky130_fd_sc_hd__o21ai_1 at ss_100C_1v60 (3760 of 3760 points); sky130_fd_sc_hd__xor2_1 at ss_100C_1v60 (2408 of 2408 points); sky130_fd_sc_hd__a22oi_1 at ff_n40C_1v95 (8904 of 8904 points); sky130_fd_sc_hd__buf_8 at ff_n40C_1v95 (792 of 792 points); sky130_fd_sc_hd__fa_1 at ff_n40C_1v95 (5388 of 5388 points); sky130_fd_sc_hd__inv_1 at ff_n40C_1v95 (794 of 794 points); sky130_fd_sc_hd__maj3_1 at ff_n40C_1v95 (2436 of 2436 points); sky130_fd_sc_hd__nand2_1 at ff_n40C_1v95 (1440 of 1440 points); sky130_fd_sc_hd__o21ai_1 at ff_n40C_1v95 (3820 of 3820 points); sky130_fd_sc_hd__xor2_1 at ff_n40C_1v95 (2016 of 2016 points); sky130_fd_sc_hd__a22oi_1 at tt_125C_1v80 (6696 of 6696 points); sky130_fd_sc_hd__buf_8 at tt_125C_1v80 (612 of 612 points); sky130_fd_sc_hd__fa_1 at tt_125C_1v80 (4776 of 4776 points); sky130_fd_sc_hd__inv_1 at tt_125C_1v80 (558 of 558 points); sky130_fd_sc_hd__maj3_1 at tt_125C_1v80 (2436 of 2436 points); sky130_fd_sc_hd__nand2_1 at tt_125C_1v80 (1116 of 1116 points); sky130_fd_sc_hd__o21ai_1 at tt_125C_1v80 (2600 of 2600 points); sky130_fd_sc_hd__xor2_1 at tt_125C_1v80 (1992 of 1992 points); sky130_fd_sc_hd__a22oi_1 at ss_125C_1v60 (7536 of 7536 points); sky130_fd_sc_hd__buf_8 at ss_125C_1v60 (480 of 480 points); sky130_fd_sc_hd__fa_1 at ss_125C_1v60 (8484 of 8484 points); sky130_fd_sc_hd__inv_1 at ss_125C_1v60 (892 of 892 points); sky130_fd_sc_hd__maj3_1 at ss_125C_1v60 (4032 of 4032 points); sky130_fd_sc_hd__nand2_1 at ss_125C_1v60 (1584 of 1584 points); sky130_fd_sc_hd__o21ai_1 at ss_125C_1v60 (3580 of 3580 points); sky130_fd_sc_hd__xor2_1 at ss_125C_1v60 (2424 of 2424 points); sky130_fd_sc_hd__a22oi_1 at ff_125C_1v95 (6696 of 6696 points); sky130_fd_sc_hd__buf_8 at ff_125C_1v95 (722 of 722 points); sky130_fd_sc_hd__fa_1 at ff_125C_1v95 (4860 of 4860 points); sky130_fd_sc_hd__inv_1 at ff_125C_1v95 (720 of 720 points); sky130_fd_sc_hd__maj3_1 at ff_125C_1v95 (2976 of 2976 points); sky130_fd_sc_hd__nand2_1 at ff_125C_1v95 (1292 of 1292 points); sky130_fd_sc_hd__o21ai_1 at ff_125C_1v95 (3380 of 3380 points); sky130_fd_sc_hd__xor2_1 at ff_125C_1v95 (1784 of 1784 points); sky130_fd_sc_hd__a22oi_1 at tt_n55C_1v80 (6696 of 6696 points); sky130_fd_sc_hd__buf_8 at tt_n55C_1v80 (722 of 722 points); sky130_fd_sc_hd__fa_1 at tt_n55C_1v80 (7800 of 7800 points); sky130_fd_sc_hd__inv_1 at tt_n55C_1v80 (698 of 698 points); sky130_fd_sc_hd__maj3_1 at tt_n55C_1v80 (3864 of 3864 points); sky130_fd_sc_hd__nand2_1 at tt_n55C_1v80 (1212 of 1212 points); sky130_fd_sc_hd__o21ai_1 at tt_n55C_1v80 (2790 of 2790 points); sky130_fd_sc_hd__xor2_1 at tt_n55C_1v80 (2104 of 2104 points); sky130_fd_sc_hd__a22oi_1 at ss_n55C_1v60 (6696 of 6696 points); sky130_fd_sc_hd__buf_8 at ss_n55C_1v60 (406 of 406 points); sky130_fd_sc_hd__fa_1 at ss_n55C_1v60 (9600 of 9600 points); sky130_fd_sc_hd__inv_1 at ss_n55C_1v60 (742 of 742 points); sky130_fd_sc_hd__maj3_1 at ss_n55C_1v60 (4416 of 4416 points); sky130_fd_sc_hd__nand2_1 at ss_n55C_1v60 (1192 of 1192 points); sky130_fd_sc_hd__o21ai_1 at ss_n55C_1v60 (2980 of 2980 points); sky130_fd_sc_hd__xor2_1 at ss_n55C_1v60 (2776 of 2776 points); sky130_fd_sc_hd__a22oi_1 at ff_n55C_1v95 (8904 of 8904 points); sky130_fd_sc_hd__buf_8 at ff_n55C_1v95 (792 of 792 points); sky130_fd_sc_hd__fa_1 at ff_n55C_1v95 (5388 of 5388 points); sky130_fd_sc_hd__inv_1 at ff_n55C_1v95 (794 of 794 points); sky130_fd_sc_hd__maj3_1 at ff_n55C_1v95 (2784 of 2784 points); sky130_fd_sc_hd__nand2_1 at ff_n55C_1v95 (1492 of 1492 points); sky130_fd_sc_hd__o21ai_1 at ff_n55C_1v95 (3820 of 3820 points); sky130_fd_sc_hd__xor2_1 at ff_n55C_1v95 (2168 of 2168 points).

## 2. Sign-off

`signoff run signoff/sky130hd_library.toml` gave OPEN on this build. Its checks are listed below.

| Check | Result | Items passed | Items failed |
|---|---|---:|---:|
| lock | pass | 2 | 0 |
| logic | pass | 63 | 0 |
| liberty | open | 196 | 2 |
| arcs | pass | 3437 | 0 |
| reference | pass | 1 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The measuring run `signoff run signoff/sky130hd_measure.toml --only reference,arcs` gave FAIL. It judges ss_100C_1v60 and ff_n40C_1v95, which signoff/sky130hd_library.toml leaves out, and its FAIL is a figure of these corners, not the library's verdict. It did not run lock, logic, liberty, spec, rebuilt, goals and faults. Its checks are listed below.

| Check | Result | Items passed | Items failed |
|---|---|---:|---:|
| arcs | pass | 982 | 0 |
| reference | fail | 0 | 2 |

signoff/sky130hd_library.toml holds tt_025C_1v80, tt_125C_1v80, ss_125C_1v60, ff_125C_1v95, tt_n55C_1v80, ss_n55C_1v60 and ff_n55C_1v95, so its verdict OPEN is the sign-off of these corners. It leaves out ss_100C_1v60 (kit median 10.84 %) and ff_n40C_1v95 (kit median 21.17 %), which the measuring run judged.

## 3. Corners

Each corner's kit tables, the run that judged it, its merged library, the cells left out with their measured error, the worst held-out error over all its tables (in ps, from the tables in the library's own units), the kit median and the corner's arcs items and other signoff items from the run that judged it are listed below. A corner without kit tables carries the kit median of the kit corner of its process.

| Corner | Kit tables | Judged by | Cells written | Left out | Worst held-out error | Kit median | arcs items | Other items |
|---|---|---|---:|---|---|---|---|---|
| tt_025C_1v80 | shipped (25 C) | signoff/sky130hd_library.toml | 8 | sky130_fd_sc_hd__fa_1/B->SUM (its delay follows another output's load, worst +5.15 % (+50.91 ps) at ss_n55C_1v60); sky130_fd_sc_hd__fa_1/CIN->SUM (its delay follows another output's load, worst +5.51 % (+50.62 ps) at ss_n55C_1v60) | +1.83 % (+0.70 ps, sky130_fd_sc_hd__o21ai_1 fall_transition B1->Y (!A1 * A2)) | 7.21 % | 491 passed, 0 failed | 38 passed, 0 failed |
| ss_100C_1v60 | shipped (100 C) | signoff/sky130hd_measure.toml | 8 | the whole corner: signoff/sky130hd_library.toml gives it no library; sky130_fd_sc_hd__fa_1/B->SUM (its delay follows another output's load, worst +5.15 % (+50.91 ps) at ss_n55C_1v60); sky130_fd_sc_hd__fa_1/CIN->SUM (its delay follows another output's load, worst +5.51 % (+50.62 ps) at ss_n55C_1v60) | +1.69 % (+1.23 ps, sky130_fd_sc_hd__nand2_1 rise_transition A->Y (B)) | 10.84 % | 491 passed, 0 failed | 0 passed, 1 failed (ss_100C_1v60/extracted) |
| ff_n40C_1v95 | shipped (-40 C) | signoff/sky130hd_measure.toml | 8 | the whole corner: signoff/sky130hd_library.toml gives it no library; sky130_fd_sc_hd__fa_1/B->SUM (its delay follows another output's load, worst +5.15 % (+50.91 ps) at ss_n55C_1v60); sky130_fd_sc_hd__fa_1/CIN->SUM (its delay follows another output's load, worst +5.51 % (+50.62 ps) at ss_n55C_1v60) | +2.00 % (+0.72 ps, sky130_fd_sc_hd__xor2_1 fall_transition B->X default) | 21.17 % | 491 passed, 0 failed | 0 passed, 1 failed (ff_n40C_1v95/extracted) |
| tt_125C_1v80 | none, 125 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | sky130_fd_sc_hd__fa_1/B->SUM (its delay follows another output's load, worst +5.15 % (+50.91 ps) at ss_n55C_1v60); sky130_fd_sc_hd__fa_1/CIN->SUM (its delay follows another output's load, worst +5.51 % (+50.62 ps) at ss_n55C_1v60) | -2.14 % (-0.99 ps, sky130_fd_sc_hd__o21ai_1 cell_fall B1->Y (A1 * A2)) | no kit table (tt_025C_1v80: 7.21 %) | 491 passed, 0 failed | 37 passed, 0 failed |
| ss_125C_1v60 | none, 125 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | sky130_fd_sc_hd__fa_1/B->SUM (its delay follows another output's load, worst +5.15 % (+50.91 ps) at ss_n55C_1v60); sky130_fd_sc_hd__fa_1/CIN->SUM (its delay follows another output's load, worst +5.51 % (+50.62 ps) at ss_n55C_1v60) | +1.74 % (+1.25 ps, sky130_fd_sc_hd__nand2_1 rise_transition A->Y (B)) | no kit table (ss_100C_1v60: 10.84 %) | 491 passed, 0 failed | 37 passed, 0 failed |
| ff_125C_1v95 | none, 125 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | sky130_fd_sc_hd__fa_1/B->SUM (its delay follows another output's load, worst +5.15 % (+50.91 ps) at ss_n55C_1v60); sky130_fd_sc_hd__fa_1/CIN->SUM (its delay follows another output's load, worst +5.51 % (+50.62 ps) at ss_n55C_1v60) | +1.80 % (+0.72 ps, sky130_fd_sc_hd__o21ai_1 fall_transition B1->Y (!A1 * A2)) | no kit table (ff_n40C_1v95: 21.17 %) | 491 passed, 0 failed | 37 passed, 0 failed |
| tt_n55C_1v80 | none, -55 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | sky130_fd_sc_hd__fa_1/B->SUM (its delay follows another output's load, worst +5.15 % (+50.91 ps) at ss_n55C_1v60); sky130_fd_sc_hd__fa_1/CIN->SUM (its delay follows another output's load, worst +5.51 % (+50.62 ps) at ss_n55C_1v60) | +2.23 % (+0.89 ps, sky130_fd_sc_hd__xor2_1 fall_transition B->X default) | no kit table (tt_025C_1v80: 7.21 %) | 491 passed, 0 failed | 37 passed, 0 failed |
| ss_n55C_1v60 | none, -55 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | sky130_fd_sc_hd__fa_1/B->SUM (its delay follows another output's load, worst +5.15 % (+50.91 ps) at ss_n55C_1v60); sky130_fd_sc_hd__fa_1/CIN->SUM (its delay follows another output's load, worst +5.51 % (+50.62 ps) at ss_n55C_1v60) | +2.41 % (+1.11 ps, sky130_fd_sc_hd__o21ai_1 fall_transition B1->Y default) | no kit table (ss_100C_1v60: 10.84 %) | 491 passed, 0 failed | 37 passed, 0 failed |
| ff_n55C_1v95 | none, -55 C lies outside the kit tables' range of -40 C to 100 C, and every figure here extrapolates the device models | signoff/sky130hd_library.toml | 8 | sky130_fd_sc_hd__fa_1/B->SUM (its delay follows another output's load, worst +5.15 % (+50.91 ps) at ss_n55C_1v60); sky130_fd_sc_hd__fa_1/CIN->SUM (its delay follows another output's load, worst +5.51 % (+50.62 ps) at ss_n55C_1v60) | +1.91 % (+0.64 ps, sky130_fd_sc_hd__nand2_1 fall_transition A->Y (B)) | no kit table (ff_n40C_1v95: 21.17 %) | 491 passed, 0 failed | 37 passed, 0 failed |

## 4. Kit median by table kind

Sections 4 and 5 cover the kit corners, the only ones with kit tables to compare with.

The median error of the written tables against the kit's at each grid entry that signoff compared (models/reference.CORNER.csv of the run that judged the corner), as median absolute / median signed error in percent of the kit's value. A negative signed error means the kit's table is above the project's.

| Corner | cell_fall | cell_rise | fall_transition | rise_transition |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 4.13 / +1.58 | 9.83 / +8.77 | 5.10 / +3.23 | 10.35 / +8.13 |
| ss_100C_1v60 | 20.86 / -20.86 | 5.65 / -2.61 | 15.65 / -15.65 | 4.78 / -4.10 |
| ff_n40C_1v95 | 22.72 / +22.72 | 26.16 / +26.16 | 8.50 / +8.31 | 29.45 / +29.45 |

## 5. Kit median by cell

The same figures for each cell over its four table kinds.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| sky130_fd_sc_hd__a22oi_1 | 4.48 / +1.34 | 15.92 / -14.71 | 21.27 / +21.27 |
| sky130_fd_sc_hd__buf_8 | 5.94 / -3.35 | 20.90 / -20.90 | 9.74 / +5.28 |
| sky130_fd_sc_hd__fa_1 | 8.39 / +8.15 | 7.76 / -7.74 | 23.87 / +23.87 |
| sky130_fd_sc_hd__inv_1 | 10.07 / +6.47 | 18.22 / -1.97 | 26.01 / +26.01 |
| sky130_fd_sc_hd__maj3_1 | 6.36 / +5.95 | 10.66 / -10.63 | 18.84 / +18.84 |
| sky130_fd_sc_hd__nand2_1 | 9.18 / +9.01 | 10.20 / -2.24 | 22.17 / +22.17 |
| sky130_fd_sc_hd__o21ai_1 | 9.76 / +5.69 | 10.10 / -7.35 | 22.39 / +22.39 |
| sky130_fd_sc_hd__xor2_1 | 9.85 / +9.85 | 6.40 / -5.63 | 19.62 / +19.62 |
