# wiretrip mission library

Made by `make lib CORNERS="ss_0p63v_100c ff_0p77v_0c" JOBS=5 with the Makefile of 9062d2d (20:48 to 21:22, 8272 CPU s), then python3 -m wiretrip char --tasks (the other six corners, FAx1 first) -j 8 at commit 7a0ea1c (21:52 to 22:58, 26759 CPU s for the 135 cells written), on 2026-12-22` at commit 650cb0e on 2026-12-22. The shipped ASAP7 tables cover 0 C to 100 C only, so every -55 C and 125 C figure below extrapolates the device models and has no kit table to compare with.

signoff/asap7_mission.toml verdict: not run.

## 1. Corners

Each corner's merged library, the cells left out with their measured error, the worst held-out error over all its tables and the kit median are listed below.

| Corner | Cells written | Left out | Worst held-out error | Kit median | Run |
|---|---:|---|---|---|---|
| tt_0p70v_25c | 24 | none | -1.71 % (-2.24 ps, XOR2xp5_ASAP7_75t_SL cell_fall) | signoff not run | all 24 cells outside CI; signoff/wiretrip.toml kit median 2.26 % (section 5 of the characterisation report) |
| ff_0p77v_0c | 21 | FAx1_ASAP7_75t_L (no table: FAx1_ASAP7_75t_L ff_0p77v_0c: input B rise, side state A=1,CI=1, slew 5, load 0.72: ngspice failed on 'tran 1e-12 3.2845e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 1.891e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted); FAx1_ASAP7_75t_SL (no table: FAx1_ASAP7_75t_SL ff_0p77v_0c: input B fall, side state A=0,CI=0, slew 5, load 46.08: ngspice failed on 'tran 1e-12 6.45205e-09 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 3.2509e-09, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted); XOR2xp5_ASAP7_75t_L (no table: XOR2xp5_ASAP7_75t_L ff_0p77v_0c: input A rise, side state B=1, slew 5, load 0.36: ngspice failed on 'tran 1e-12 2.7985e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 1.648e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_d" | stderr tran simulation(s) aborted) | -4.75 % (-0.92 ps, FAx1_ASAP7_75t_R fall_transition) | signoff not run | make lib, 5 workers |
| ss_0p63v_100c | 24 | none | +2.40 % (+0.83 ps, MAJIxp5_ASAP7_75t_SL rise_transition) | signoff not run | make lib, 5 workers |
| tt_0p70v_125c | 24 | none | +4.34 % (+1.51 ps, MAJIxp5_ASAP7_75t_SL rise_transition) | no kit tables | char -j 8 |
| ff_0p77v_125c | 23 | FAx1_ASAP7_75t_L (no table: FAx1_ASAP7_75t_L ff_0p77v_125c: input B rise, side state A=1,CI=1, slew 5, load 23.04: ngspice failed on 'tran 1e-12 1.28288898e-09 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 8.3049e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted) | +3.14 % (+0.86 ps, MAJIxp5_ASAP7_75t_SL rise_transition) | no kit tables | char -j 8; CI sample passes signoff/wiretrip_extremes.toml |
| ss_0p63v_125c | 24 | none | +1.41 % (+7.93 ps, XOR2xp5_ASAP7_75t_R rise_transition) | no kit tables | char -j 8 |
| tt_0p70v_m55c | 22 | FAx1_ASAP7_75t_R (no table: FAx1_ASAP7_75t_R tt_0p70v_m55c: input B rise, side state A=1,CI=1, slew 6.15572, load 0.886424: ngspice failed on 'tran 1e-12 2.36715969e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 1.37871e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted); FAx1_ASAP7_75t_SL (no table: FAx1_ASAP7_75t_SL tt_0p70v_m55c: input B rise, side state A=1,CI=1, slew 5, load 5.76: ngspice failed on 'tran 1e-12 3.51840722e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 2.27191e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted) | -1.96 % (-2.45 ps, XOR2xp5_ASAP7_75t_SL cell_fall) | no kit tables | char -j 8 |
| ff_0p77v_m55c | 18 | AOI22xp5_ASAP7_75t_L (no table: AOI22xp5_ASAP7_75t_L ff_0p77v_m55c: input A1 rise, side state A2=1,B1=0,B2=0, slew 5, load 0.72: ngspice failed on 'tran 1e-12 1.4785e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 1.01592e-10, timestep = 2.5e-24: trouble with node "xcell.noxref_9" | stderr tran simulation(s) aborted); FAx1_ASAP7_75t_L (no table: FAx1_ASAP7_75t_L ff_0p77v_m55c: input B rise, side state A=1,CI=1, slew 5, load 0.72: ngspice failed on 'tran 1e-12 2.56683475e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 1.17333e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted); FAx1_ASAP7_75t_R (no table: FAx1_ASAP7_75t_R ff_0p77v_m55c: input B rise, side state A=1,CI=1, slew 10, load 5.76: ngspice failed on 'tran 1e-12 4.95500001e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 2.495e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted); FAx1_ASAP7_75t_SL (no table: FAx1_ASAP7_75t_SL ff_0p77v_m55c: input B fall, side state A=0,CI=0, slew 5, load 23.04: ngspice failed on 'tran 1e-12 1.03519249e-09 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 6.36269e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_g" | stderr tran simulation(s) aborted); OAI21xp5_ASAP7_75t_L (no table: OAI21xp5_ASAP7_75t_L ff_0p77v_m55c: input B rise, side state A1=1,A2=1, slew 5, load 23.04: ngspice failed on 'tran 1e-12 8.1745e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 4.336e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_d" | stderr tran simulation(s) aborted); XOR2xp5_ASAP7_75t_L (no table: XOR2xp5_ASAP7_75t_L ff_0p77v_m55c: input A rise, side state B=1, slew 5, load 0.36: ngspice failed on 'tran 1e-12 2.7985e-10 0 2e-12 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 1.648e-10, timestep = 2.5e-24: trouble with node "xcell.n_m0_d" | stderr tran simulation(s) aborted) | -1.72 % (-1.72 ps, XOR2xp5_ASAP7_75t_SL cell_fall) | no kit tables | char -j 8 |
| ss_0p63v_m55c | 24 | none | -1.30 % (-2.08 ps, XOR2xp5_ASAP7_75t_SL cell_fall) | no kit tables | char -j 8; CI sample passes signoff/wiretrip_extremes.toml |
