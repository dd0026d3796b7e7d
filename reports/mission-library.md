# wiretrip mission library

The full library holds every cell in R, L and SL at the nine corners, characterised from the project's own ngspice runs and judged whole by `signoff run signoff/asap7_mission.toml`. This report was made by `make mission-signoff` at commit bf68f54 on 2026-12-25 from one build folder. The shipped ASAP7 tables cover 0 C to 100 C only, so every -55 C and 125 C figure below extrapolates the device models and has no kit table to compare with.

## 1. Runs

The characterisation runs that made the build are listed below from its run record (build/char/runs.json). Wall time is that of the worker pool; CPU time is the sum over its worker processes.

| Run | Command | Commit | Start (UTC) | Workers | Cell-corners | Wall (s) | CPU (s) | Failed |
|---:|---|---|---|---:|---:|---:|---:|---|
| 1 | `python3 -m wiretrip --build (a build folder outside the checkout) char --tasks (the cell-corners, slow cells first) -j 4` | c9188df | 2026-12-25T05:11:45+00:00 | 4 | 216 | 2675 | 9564 | none |

In all, 216 cell-corners took 2675 s of wall time and 9564 CPU s. 103 of the 216 results took points from the cache of an earlier run (181286 of 333644 points), so the CPU time above leaves out the runs that made them.

## 2. Sign-off

`signoff run signoff/asap7_mission.toml` gave PASS on this build. Its checks are listed below.

| Check | Result | Items passed | Items failed |
|---|---|---:|---:|
| lock | pass | 2 | 0 |
| logic | pass | 243 | 0 |
| liberty | pass | 684 | 0 |
| arcs | pass | 15417 | 0 |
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
| tt_0p70v_25c | 24 | none | -1.70 % (-2.22 ps, XOR2xp5_ASAP7_75t_SL cell_fall B->Y (A)) | 2.20 % | 1817 passed |
| ff_0p77v_0c | 24 | none | -2.09 % (-2.58 ps, XOR2xp5_ASAP7_75t_L cell_fall B->Y (A)) | 1.70 % | 1817 passed |
| ss_0p63v_100c | 24 | none | -1.91 % (-0.98 ps, FAx1_ASAP7_75t_R cell_rise CI->SN (A * B)) | 3.05 % | 1817 passed |
| tt_0p70v_125c | 24 | none | +2.68 % (+0.72 ps, XOR2xp5_ASAP7_75t_SL rise_transition B->Y default) | no kit tables | 1816 passed |
| ff_0p77v_125c | 24 | none | -1.75 % (-2.25 ps, XOR2xp5_ASAP7_75t_L cell_fall B->Y (A)) | no kit tables | 1816 passed |
| ss_0p63v_125c | 24 | none | +1.37 % (+3.32 ps, XOR2xp5_ASAP7_75t_L cell_rise A->Y default) | no kit tables | 1816 passed |
| tt_0p70v_m55c | 24 | none | -1.95 % (-2.44 ps, XOR2xp5_ASAP7_75t_SL cell_fall B->Y (A)) | no kit tables | 1816 passed |
| ff_0p77v_m55c | 24 | none | -1.78 % (-1.78 ps, XOR2xp5_ASAP7_75t_SL cell_fall B->Y (A)) | no kit tables | 1816 passed |
| ss_0p63v_m55c | 24 | none | -1.29 % (-1.79 ps, OAI21xp5_ASAP7_75t_SL cell_rise B->Y (!A1 * A2)) | no kit tables | 1816 passed |
