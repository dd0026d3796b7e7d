# wiretrip mission library

Made by `make lib CORNERS="ss_0p63v_100c ff_0p77v_0c" JOBS=5 with the Makefile of 9062d2d, 20:48 to 21:22 on 2026-12-22, 8272 CPU s for 44 cells; AOI22xp5_ASAP7_75t_L at ff_0p77v_0c, which had failed there, passed on a re-run from the cache at 21:40; the other corners as the Run column says` at commit 650cb0e on 2026-12-22. The shipped ASAP7 tables cover 0 C to 100 C only, so every -55 C and 125 C figure below extrapolates the device models and has no kit table to compare with.

signoff/asap7_mission.toml verdict: not run.

## 1. Corners

Each corner's merged library, the cells left out with their measured error, the worst held-out error over all its tables and the kit median are listed below.

| Corner | Cells written | Left out | Worst held-out error | Kit median | Run |
|---|---:|---|---|---|---|
| tt_0p70v_25c | 24 | none | -1.71 % (-2.24 ps, XOR2xp5_ASAP7_75t_SL cell_fall) | signoff not run | all 24 cells outside CI; signoff/wiretrip.toml kit median 2.26 % (section 5 of the characterisation report) |
| ff_0p77v_0c | 21 | FAx1_ASAP7_75t_L (no table: FAx1_ASAP7_75t_L ff_0p77v_0c: input B rise, side state A=1,CI=1, slew 5, load 0.72: ngspice failed on 'tran 1e-12 3.2845e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 1.891e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted); FAx1_ASAP7_75t_SL (no table: FAx1_ASAP7_75t_SL ff_0p77v_0c: input B fall, side state A=0,CI=0, slew 5, load 46.08: ngspice failed on 'tran 1e-12 6.45205e-09 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 3.2509e-09, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted); XOR2xp5_ASAP7_75t_L (no table: XOR2xp5_ASAP7_75t_L ff_0p77v_0c: input A rise, side state B=1, slew 5, load 0.36: ngspice failed on 'tran 1e-12 2.7985e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 1.648e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_d" | stderr tran simulation(s) aborted) | -4.75 % (-0.92 ps, FAx1_ASAP7_75t_R fall_transition) | signoff not run | make lib, 5 workers |
| ss_0p63v_100c | 24 | none | +2.40 % (+0.83 ps, MAJIxp5_ASAP7_75t_SL rise_transition) | signoff not run | make lib, 5 workers, 34 min with ff_0p77v_0c |
| tt_0p70v_125c | 0 | not run yet | none | none |  |
| ff_0p77v_125c | 3 | none | -1.38 % (-2.15 ps, XOR2xp5_ASAP7_75t_R cell_fall) | no kit tables | CI sample, signoff/wiretrip_extremes.toml PASS |
| ss_0p63v_125c | 0 | not run yet | none | none |  |
| tt_0p70v_m55c | 0 | not run yet | none | none |  |
| ff_0p77v_m55c | 0 | not run yet | none | none |  |
| ss_0p63v_m55c | 3 | none | +0.88 % (+2.69 ps, XOR2xp5_ASAP7_75t_R cell_rise) | no kit tables | CI sample, signoff/wiretrip_extremes.toml PASS |
