# wiretrip mission library

The full library holds every cell in R, L and SL at the nine corners, characterised from the project's own ngspice runs and judged whole by `signoff run signoff/asap7_mission.toml`. This report was made by `make mission-signoff` at commit 0d63ffd on 2026-12-26 from one build folder. The shipped ASAP7 tables cover 0 C to 100 C only, so every -55 C and 125 C figure below extrapolates the device models and has no kit table to compare with.

## 1. Runs

The characterisation runs that made the build are listed below from its run record (build/char/runs.json). Wall time is that of the worker pool; CPU time is the sum over its worker processes.

| Run | Command | Commit | Start (UTC) | Workers | Cell-corners | Wall (s) | CPU (s) | Failed |
|---:|---|---|---|---:|---:|---:|---:|---|
| 1 | `python3 -m wiretrip --build build char --tasks (the cell-corners, slow cells first) -j 4` | 0d63ffd | 2026-12-25T23:41:59+00:00 | 4 | 216 | 6507 | 25266 | none |

In all, 216 cell-corners took 6507 s of wall time and 25266 CPU s. No result in the build took a point from the cache.

## 2. Sign-off

`signoff run signoff/asap7_mission.toml` gave PASS on this build. Its checks are listed below.

| Check | Result | Items passed | Items failed |
|---|---|---:|---:|
| lock | pass | 2 | 0 |
| logic | pass | 243 | 0 |
| liberty | pass | 684 | 0 |
| arcs | pass | 12177 | 0 |
| reference | pass | 3 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

`signoff run signoff/asap7_mission.toml --only logic` gave PARTIAL, with 243 of 243 logic items passed.

## 3. Corners

Each corner's merged library, the cells left out with their measured error, the worst held-out error over all its tables, the kit median and signoff's items for the corner are listed below.

| Corner | Cells written | Left out | Worst held-out error | Kit median | signoff items |
|---|---:|---|---|---|---|
| tt_0p70v_25c | 24 | FAx1_ASAP7_75t_L/A->SN (its delay follows another output's load, worst +196.42 % (+730.46 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/B->SN (its delay follows another output's load, worst +194.32 % (+722.94 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/CI->SN (its delay follows another output's load, worst +197.65 % (+731.61 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_R/A->SN (its delay follows another output's load, worst +211.93 % (+931.46 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/B->SN (its delay follows another output's load, worst +209.59 % (+919.63 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/CI->SN (its delay follows another output's load, worst +214.82 % (+934.29 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_SL/A->SN (its delay follows another output's load, worst +182.74 % (+567.22 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/B->SN (its delay follows another output's load, worst +180.68 % (+561.42 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/CI->SN (its delay follows another output's load, worst +183.87 % (+568.41 ps) at ss_0p63v_125c) | -1.70 % (-2.22 ps, XOR2xp5_ASAP7_75t_SL cell_fall B->Y (A)) | 2.23 % | 1457 passed |
| ff_0p77v_0c | 24 | FAx1_ASAP7_75t_L/A->SN (its delay follows another output's load, worst +196.42 % (+730.46 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/B->SN (its delay follows another output's load, worst +194.32 % (+722.94 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/CI->SN (its delay follows another output's load, worst +197.65 % (+731.61 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_R/A->SN (its delay follows another output's load, worst +211.93 % (+931.46 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/B->SN (its delay follows another output's load, worst +209.59 % (+919.63 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/CI->SN (its delay follows another output's load, worst +214.82 % (+934.29 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_SL/A->SN (its delay follows another output's load, worst +182.74 % (+567.22 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/B->SN (its delay follows another output's load, worst +180.68 % (+561.42 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/CI->SN (its delay follows another output's load, worst +183.87 % (+568.41 ps) at ss_0p63v_125c) | -2.09 % (-2.57 ps, XOR2xp5_ASAP7_75t_L cell_fall B->Y (A)) | 1.78 % | 1457 passed |
| ss_0p63v_100c | 24 | FAx1_ASAP7_75t_L/A->SN (its delay follows another output's load, worst +196.42 % (+730.46 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/B->SN (its delay follows another output's load, worst +194.32 % (+722.94 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/CI->SN (its delay follows another output's load, worst +197.65 % (+731.61 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_R/A->SN (its delay follows another output's load, worst +211.93 % (+931.46 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/B->SN (its delay follows another output's load, worst +209.59 % (+919.63 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/CI->SN (its delay follows another output's load, worst +214.82 % (+934.29 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_SL/A->SN (its delay follows another output's load, worst +182.74 % (+567.22 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/B->SN (its delay follows another output's load, worst +180.68 % (+561.42 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/CI->SN (its delay follows another output's load, worst +183.87 % (+568.41 ps) at ss_0p63v_125c) | +1.41 % (+0.49 ps, XOR2xp5_ASAP7_75t_SL rise_transition B->Y default) | 2.98 % | 1457 passed |
| tt_0p70v_125c | 24 | FAx1_ASAP7_75t_L/A->SN (its delay follows another output's load, worst +196.42 % (+730.46 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/B->SN (its delay follows another output's load, worst +194.32 % (+722.94 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/CI->SN (its delay follows another output's load, worst +197.65 % (+731.61 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_R/A->SN (its delay follows another output's load, worst +211.93 % (+931.46 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/B->SN (its delay follows another output's load, worst +209.59 % (+919.63 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/CI->SN (its delay follows another output's load, worst +214.82 % (+934.29 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_SL/A->SN (its delay follows another output's load, worst +182.74 % (+567.22 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/B->SN (its delay follows another output's load, worst +180.68 % (+561.42 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/CI->SN (its delay follows another output's load, worst +183.87 % (+568.41 ps) at ss_0p63v_125c) | +2.68 % (+0.72 ps, XOR2xp5_ASAP7_75t_SL rise_transition B->Y default) | no kit tables | 1456 passed |
| ff_0p77v_125c | 24 | FAx1_ASAP7_75t_L/A->SN (its delay follows another output's load, worst +196.42 % (+730.46 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/B->SN (its delay follows another output's load, worst +194.32 % (+722.94 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/CI->SN (its delay follows another output's load, worst +197.65 % (+731.61 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_R/A->SN (its delay follows another output's load, worst +211.93 % (+931.46 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/B->SN (its delay follows another output's load, worst +209.59 % (+919.63 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/CI->SN (its delay follows another output's load, worst +214.82 % (+934.29 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_SL/A->SN (its delay follows another output's load, worst +182.74 % (+567.22 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/B->SN (its delay follows another output's load, worst +180.68 % (+561.42 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/CI->SN (its delay follows another output's load, worst +183.87 % (+568.41 ps) at ss_0p63v_125c) | -1.75 % (-2.25 ps, XOR2xp5_ASAP7_75t_L cell_fall B->Y (A)) | no kit tables | 1456 passed |
| ss_0p63v_125c | 24 | FAx1_ASAP7_75t_L/A->SN (its delay follows another output's load, worst +196.42 % (+730.46 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/B->SN (its delay follows another output's load, worst +194.32 % (+722.94 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/CI->SN (its delay follows another output's load, worst +197.65 % (+731.61 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_R/A->SN (its delay follows another output's load, worst +211.93 % (+931.46 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/B->SN (its delay follows another output's load, worst +209.59 % (+919.63 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/CI->SN (its delay follows another output's load, worst +214.82 % (+934.29 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_SL/A->SN (its delay follows another output's load, worst +182.74 % (+567.22 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/B->SN (its delay follows another output's load, worst +180.68 % (+561.42 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/CI->SN (its delay follows another output's load, worst +183.87 % (+568.41 ps) at ss_0p63v_125c) | +1.37 % (+3.30 ps, XOR2xp5_ASAP7_75t_L cell_rise A->Y default) | no kit tables | 1456 passed |
| tt_0p70v_m55c | 24 | FAx1_ASAP7_75t_L/A->SN (its delay follows another output's load, worst +196.42 % (+730.46 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/B->SN (its delay follows another output's load, worst +194.32 % (+722.94 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/CI->SN (its delay follows another output's load, worst +197.65 % (+731.61 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_R/A->SN (its delay follows another output's load, worst +211.93 % (+931.46 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/B->SN (its delay follows another output's load, worst +209.59 % (+919.63 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/CI->SN (its delay follows another output's load, worst +214.82 % (+934.29 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_SL/A->SN (its delay follows another output's load, worst +182.74 % (+567.22 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/B->SN (its delay follows another output's load, worst +180.68 % (+561.42 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/CI->SN (its delay follows another output's load, worst +183.87 % (+568.41 ps) at ss_0p63v_125c) | -1.95 % (-2.44 ps, XOR2xp5_ASAP7_75t_SL cell_fall B->Y (A)) | no kit tables | 1456 passed |
| ff_0p77v_m55c | 24 | FAx1_ASAP7_75t_L/A->SN (its delay follows another output's load, worst +196.42 % (+730.46 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/B->SN (its delay follows another output's load, worst +194.32 % (+722.94 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/CI->SN (its delay follows another output's load, worst +197.65 % (+731.61 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_R/A->SN (its delay follows another output's load, worst +211.93 % (+931.46 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/B->SN (its delay follows another output's load, worst +209.59 % (+919.63 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/CI->SN (its delay follows another output's load, worst +214.82 % (+934.29 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_SL/A->SN (its delay follows another output's load, worst +182.74 % (+567.22 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/B->SN (its delay follows another output's load, worst +180.68 % (+561.42 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/CI->SN (its delay follows another output's load, worst +183.87 % (+568.41 ps) at ss_0p63v_125c) | -1.78 % (-1.78 ps, XOR2xp5_ASAP7_75t_SL cell_fall B->Y (A)) | no kit tables | 1456 passed |
| ss_0p63v_m55c | 24 | FAx1_ASAP7_75t_L/A->SN (its delay follows another output's load, worst +196.42 % (+730.46 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/B->SN (its delay follows another output's load, worst +194.32 % (+722.94 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_L/CI->SN (its delay follows another output's load, worst +197.65 % (+731.61 ps) at ss_0p63v_100c); FAx1_ASAP7_75t_R/A->SN (its delay follows another output's load, worst +211.93 % (+931.46 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/B->SN (its delay follows another output's load, worst +209.59 % (+919.63 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_R/CI->SN (its delay follows another output's load, worst +214.82 % (+934.29 ps) at ss_0p63v_m55c); FAx1_ASAP7_75t_SL/A->SN (its delay follows another output's load, worst +182.74 % (+567.22 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/B->SN (its delay follows another output's load, worst +180.68 % (+561.42 ps) at ss_0p63v_125c); FAx1_ASAP7_75t_SL/CI->SN (its delay follows another output's load, worst +183.87 % (+568.41 ps) at ss_0p63v_125c) | -1.29 % (-1.79 ps, OAI21xp5_ASAP7_75t_SL cell_rise B->Y (!A1 * A2)) | no kit tables | 1456 passed |
