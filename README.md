# wiretrip

wiretrip characterises ASAP7 standard cells with ngspice and writes NLDM Liberty for them, then
correlates chains of those cells timed in OpenSTA with transistor-level runs and audits every stage
that reads a table out of range. This release holds the
characterisation method, run on all eight cells (AOI22xp5, OAI21xp5, MAJIxp5, FAx1, XOR2xp5, BUFx8,
INVx1, NAND2xp5) in the R, L and SL flavours at the nine corners of doc/datasheet.rst, with the
integration options of signoff's own benches. CI characterises 18 of the 24 cells at tt_0p70v_25c
and three R cells at ss_0p63v_m55c and ff_0p77v_125c; the full library is built and judged outside
CI (section 3), and reports/mission-library.md records that run. FAx1's pin pairs to SN are left
out of every written library, because SN switches through CON and its delay follows CON's load,
which no Liberty form that OpenSTA reads without a warning can carry (datasheet section 5); they
stand on signoff/pending. The next release's first step,
sky130_fd_sc_hd, is characterised the same way from the project's own Magic extraction: eight cells
at its three kit corners and its six mission corners (125 C and -55 C), with six cells at
tt_025C_1v80 and inv_1 and xor2_1 at ss_n55C_1v60 and ff_125C_1v95 in CI (datasheet section 17,
reports/sky130hd-library.md). ss_100C_1v60 and ff_n40C_1v95 miss the 10 % kit median, because the
kit's ss and ff tables are spread wider than the released model sections, and stand on
signoff/pending. The sky130 chains run through OpenSTA, ngspice and the audit as ASAP7's do: five
in CI at tt_025C_1v80, and 84 generated ones at the seven written corners outside it.
reports/paths.md, reports/audit.md and reports/summary.md give both kits in sections of their own,
each from one command on one build that holds the nine ASAP7 corners and the seven written sky130
corners, with 395 chains (chains/chains.toml, chains/generated.toml and
chains/generated_sky130hd.toml). The summary gives the stage and whole-path error histograms by
flavour class and corner and the miss list. The design is in doc/datasheet.rst and its review in
doc/design_review.rst.

## 1. Set-up

Two commands set up and check a fresh machine, from the project's root:

    make          # confirms the kit names, characterises the CI sample and merges the library
    make test     # the same, then the unit tests, the own checks and signoff

`.ci/run` installs the Python packages of requirements.txt with pip and runs `make test`.

## 2. Tools

The tools below are used where the machine image installs them.

| Tool | Use |
|---|---|
| ngspice 45 (libngspice) | every simulation, through ctypes, with ASAP7's bsimcmg.osdi and sky130's combined models |
| Magic 8.3 (`magic -dnull -noconsole`) | extraction of the sky130 cells (decks/extract.tcl) |
| OpenSTA 3.1.0 (`sta`) | timing the mapped adder |
| Yosys 0.69 | mapping tests/cases/map/adder.v onto the written cells |
| signoff | sign-off of the written library |

`signoff` is a tool this project needs. It reads the written library with OpenSTA and Yosys, checks
the logic, re-simulates delays and slews on and off the grid, and compares the tables with the kit's.
Its last line is the verdict, and only SIGNOFF PASS is signed off. The configuration is
signoff/wiretrip.toml, and signoff/pending lists what is not built or not met yet.

Every package that requirements.txt names is served by PyPI, so none is replaced.

## 3. Commands

| Command | Does |
|---|---|
| `make lib CORNERS=... CELLS_<corner>=...` | characterise, write one Liberty file per cell, derive the limits of the cells of LIMIT_CELLS_<corner> and write again, merge the passing cells |
| `make check-heldout` | held-out points against the written tables (5 % or 2 ps) |
| `make check-limits` | held-out points of the max_transition and max_capacitance limits at the kit's limit corner, simulated and compared with the merged table's extrapolation (5 % or 2 ps), into build/limits/check_CORNER.csv |
| `make check-map` | Yosys maps the adder, OpenSTA times it with no warning |
| `make paths JOBS=N` | every chain of chains/chains.toml, chains/generated.toml and chains/generated_sky130hd.toml timed tied and sensitised in OpenSTA and simulated, one chain per worker and one pool per kit (`PATHS_ARGS=--ci` for the CI list, `--chain NAME` for one) into build/paths/, with the samples of every probed pin over its transition (waves_EDGE.txt) for the audit and OpenSTA's max_slew and max_capacitance violators of the sensitised run (check_types.txt) |
| `make generate-chains SEED=N [KIT=sky130hd]` | the kit's generated chains (chains/generated.toml, chains/generated_sky130hd.toml) drawn from the merged libraries of its corners whose library is written, and marked with their overrunning edges from the project's own NLDM propagation |
| `make check-paths` | whole-path gate: sensitised run of every chain marked in range within 10 % of SPICE |
| `make paths-report` | reports/paths.md from the chains of a build, a section per kit with its whole paths, the whole-path gate and the lookup against report_dcalc (`PATHS_COMMAND="..."` names the run that made the chains, `PATHS_REPORT=FILE` another file; `python3 -m wiretrip --build DIR report-paths --command "..."` reads the kit medians from every signoff report of the build) |
| `python3 -m wiretrip --build DIR chgtol --ci -j N --output FILE` | the chosen chains' sensitised paths simulated again with and without chgtol=1e-16, largest stage difference per chain and edge (`--corner C` for every chain at a corner; reports/chgtol.txt) |
| `make audit` | range flags, false-arc marks, the earliest out-of-range stage and its re-run in OpenSTA and SPICE for every timed run of build/paths, each extrapolated stage against a direct run, every simulated sensitised stage's error split into lookup, table, handed-on slew, waveform and receiver terms with the `shape` mark, and every stage within, beyond or without the written limits of its library, into build/audit/ |
| `make audit-report` | reports/audit.md from the audit of a build, a section per kit (`AUDIT_COMMAND="..."` names the run that made the audit; `python3 -m wiretrip --build DIR report-audit --command "..."` is the same) |
| `make check-dcalc` | own NLDM lookup against report_dcalc at every sensitised stage (0.5 % or 0.1 ps) |
| `make check-formats` | OpenSTA reads every written Liberty file and chain SPEF with no warning |
| `make thresholds` | trip points of every arc of each merged library, documented and as OpenSTA applies them, in build/thresholds/CORNER.txt (`THRESHOLD_LIBS="A.lib B.lib" THRESHOLD_CELLS=X` for other libraries) |
| `make signoff` | `signoff run` on signoff/wiretrip.toml, wiretrip_extremes.toml, sky130hd.toml and sky130hd_extremes.toml |
| `make report` | reports/summary.md and reports/figures/: a section per kit with its error histograms by flavour class and corner (figures named KIT_NAME.png) and its miss list, then the pending list, from the build's chains, audit and signoff reports (`SIGNOFF_NAMES="asap7_mission sky130hd_library sky130hd_measure"` for the full builds, `REPORT_DIR=DIR` for another folder) |
| `make char-report` | reports/characterisation.md from the last build and signoff run (`OUTSIDE_BUILD=DIR` adds FAx1 L and SL from a full-library build) |
| `make bench` | one side state of each R cell on the kit grid: runs, CPU s per run, worker memory |
| `make lib CORNERS=all` | all 24 cells at the nine corners, in one worker pool |
| `make extract KIT=sky130hd` | the kit's cells extracted from their Magic views into build/extracted/, checked against the schematic |
| `make lib KIT=sky130hd` | the sky130 CI sample at tt_025C_1v80, ss_n55C_1v60 and ff_125C_1v95 (`CORNERS=all`: the eight cells at the nine corners) |
| `make library-signoff KIT=sky130hd` | signoff/sky130hd_library.toml on the corners that pass and signoff/sky130hd_measure.toml (reference and arcs) on the two left-out kit corners, then reports/sky130hd-library.md |
| `python3 -m wiretrip settling --corners ... --cells ... -j N` | times per farad after the input ramp at the largest load, and each cell's own capacitance, behind the kit's `[run]` figures |
| `python3 -m wiretrip heldout-move --corner C --reference DIR --builds DIR ...` | held-out errors of builds made with other run control against a reference build (0.2 ps) |
| `make step-study KIT=sky130hd STEPS="2 5 10 20"` | the CI corner's cells characterised afresh at each maximum step, held-out errors against the finest (reports/sky130hd-step-study.txt) |
| `make mission-signoff` | signoff/asap7_mission.toml with `--only logic` and whole, then reports/mission-library.md |
| `python3 -m wiretrip char --corner C --cells ... -j N` | characterise with N workers |
| `python3 -m wiretrip limits --corner C --cells ... -j N` | max_transition and max_capacitance of each cell from direct runs past its last indices, one cell per worker, into build/limits/ (datasheet section 18); `make lib` runs it for the cells of LIMIT_CELLS_CORNER and writes them into the Liberty |
| `python3 -m wiretrip point --cell X --corner C --pin A --side B=1 --edge rise --slew S --load L` | one point simulated afresh, with the run control of characterisation (`--max-step PS` for a finer reference, `--run-control` to print its time after the ramp and the time it needed too) |
| `python3 -m wiretrip thresholds --lib A.lib [--lib B.lib] [--cell X]` | one row per arc: resolved trip points with their source, OpenSTA's values, `*` where they differ |
| `python3 -m wiretrip op --corner C --cells ... --vector 000` | outputs at the DC operating point of one input vector, and 100 ps after it, at the largest load |

The full library is built and judged with two commands:

    make lib CORNERS=all
    make mission-signoff

The chain reports of both kits come from one build that also holds the sky130 library
(`make lib KIT=sky130hd CORNERS=all` and `make library-signoff KIT=sky130hd`):

    make paths audit
    make paths-report audit-report report SIGNOFF_NAMES="asap7_mission sky130hd_library sky130hd_measure"

FAx1, AOI22xp5 and MAJIxp5 in L and SL are characterised in that build, and `make report
OUTSIDE_BUILD=DIR` takes their section of reports/characterisation.md from it. They can also be
built into the CI library and judged with the CI configuration:

    make lib CELLS_tt_0p70v_25c="$(make -s print-tt-all)"
    signoff run signoff/wiretrip.toml --only liberty,logic,arcs,reference \
        -D fax1_l=FAx1_ASAP7_75t_L -D fax1_sl=FAx1_ASAP7_75t_SL -D aoi22_l=AOI22xp5_ASAP7_75t_L \
        -D aoi22_sl=AOI22xp5_ASAP7_75t_SL -D maji_l=MAJIxp5_ASAP7_75t_L -D maji_sl=MAJIxp5_ASAP7_75t_SL

Outputs go under build/: prepared netlists in build/netlist/, results in build/char/CORNER/,
Liberty in build/lib/CORNER/ and build/lib/wiretrip_CORNER.lib, and the cache in build/cache/.

The sky130_fd_sc_hd library at its nine corners is built and judged with two commands:

    make lib KIT=sky130hd CORNERS=all
    make library-signoff KIT=sky130hd

The kit descriptions are kits/asap7.toml and kits/sky130hd.toml, and the sky130 netlists that the
decks include are the project's own extraction in build/extracted/CELL.spice.
