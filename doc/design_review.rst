.. ----------------------------------------------------------------------------
.. design_review.rst  review findings, fixes and the tests that cover them
.. ----------------------------------------------------------------------------

=========================
wiretrip design review
=========================

1. Findings
===========

The plan was reviewed before it was built, by reviewers who saw only the requirements and the plan and
reported faults with a failing case each. The table below keeps each finding, how severe it is, what
was changed and the test or run that now covers it. A row whose cover belongs to a part not built yet
names that part, and the part stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The deck names the netlist by path, so a damaged or regenerated netlist reuses every cached
       number and the fin-length fault can never fail.
     - high
     - The cache key covers the cell's own subcircuit and its PM\_ subcircuits, the model card and
       OSDI bytes, thresholds, derate, measurement version and ngspice version (wiretrip/cache.py).
     - tests/test_cache.py edits M0 of INVx1 in a netlist copy: every INVx1 key misses, every key of
       the other three cells hits. The double_fin_length [[fault]] in signoff.
   * - DR-2
     - A ramp of slew / 0.8 written into the code would drive a 320 ps row with a 240 ps input under a
       20/80 header.
     - medium
     - Full swing = slew x derate / ((upper - lower) / 100), every value from the header read.
     - tests/test_measure.py: 533.3 ps for 320 ps under tests/cases/headers/header_20_80.lib.
   * - DR-3
     - Every ASAP7 header is 10/90, so a patch forcing 10/90 changes no value in the real flow.
     - high
     - The fault is caught on an analytic ramp under the 20/80 case header (0.6 of the full swing
       against 0.8 with the patch).
     - slew_10_90 [[fault]] with tests/test_measure.py.
   * - DR-4
     - The extracted netlists have no reliable DC operating point with ngspice's defaults (MAJIxp5
       at ss_0p63v_m55c, FAx1 at tt 25 C with 010), and the transient operating-point search then
       runs for half an hour.
     - high
     - Every run starts from the DC operating point of its starting input vector, solved with
       ``rshunt=1e10``, KLU and ``noopiter`` (gmin and source stepping; KLU's first Newton solve
       gave OAI21xp5 L at ss_0p63v_m55c a false point, Y at 2.4e15 V), and ``abstol=1e-9``; every
       output must stand within 1 % of its rail at the operating point and at the edge, or the
       run fails.
     - The truth-table pass of every characterised cell; tests/test_op.py takes FAx1 R and MAJIxp5
       R at tt_0p70v_25c and ss_0p63v_m55c and stubs off-rail outputs; tests/test_dc_start.py.
   * - DR-5
     - Plots kept in the session grow by about 3 MB per FAx1 transient.
     - medium
     - The deck saves only input and output voltages and the input source currents, and each plot is
       destroyed after its vectors are copied.
     - Peak worker memory per cell in reports/characterisation.md, and the simulating worker's peak
       in its bench section (FAx1 R 114 MB against the 200 MB bound in the bench run at d6339d3).
   * - DR-6
     - The CI budget left out the midpoint pass, the held-out points and the fault rebuild.
     - medium
     - Midpoints on one side state per arc and edge (every state of a multi-state arc since DR-22);
       CPU time is recorded per point.
     - CI run time in the closing note of each issue, and the bench section of
       reports/characterisation.md.
   * - DR-7
     - The first fix left CON unloaded while SN was measured, but signoff's arcs bench and the
       shipped tables load both outputs (the shipped CI to SN table is 115 % above a CON-unloaded
       bench).
     - high
     - Every output carries the table's load in every table run. No output-to-output arc is
       written, because OpenSTA 3.1.0 prints Warning 1212 for a timing group from an output pin
       (and still builds the arc). The pairs whose delay follows the other output's load leave the
       library (DR-70).
     - The deck loads every output (decks/arc.sp); signoff liberty and arcs on the tt_0p70v_25c
       library, which holds FAx1_ASAP7_75t_R; fa_ripple, fa_heavy_con and fa_con_light load the
       other output unlike the path output.
   * - DR-8
     - write_path_spice cannot read the kit's extracted netlist and writes an empty deck.
     - high
     - A stub file of .subckt lines, swapped for the prepared netlists before simulation.
     - Not built yet: path correlation (plan:correlation).
   * - DR-9
     - A C-only SPEF gives OpenSTA and the exported deck different loads (-16 % arrival).
     - high
     - Every net gets a 1 mOhm \*RES to each load pin and port.
     - Not built yet: path correlation (plan:correlation).
   * - DR-10
     - With side inputs tied, OpenSTA hands on the largest slew of all arcs, false ones included.
     - high
     - Tied and sensitised runs; stages are compared on the sensitised run.
     - Not built yet: path correlation (plan:correlation).
   * - DR-11
     - A cell left out of the library turns a chain into a fragment that passes.
     - high
     - Link warnings are errors; each path must match its chain's start, end and stage count.
     - make check-map fails on any OpenSTA warning (wiretrip/mapcheck.py). The chain test waits for
       path correlation (plan:correlation).
   * - DR-12
     - Forcing the earliest stage's input slew makes a load-axis origin worse, and every later stage
       becomes independent by construction.
     - high
     - Move the out-of-range quantity to its nearest index edge; for a load-axis origin drive the next
       stage with the table slew at the clamped load.
     - tests/test_audit.py on the case chains of tests/cases/audit, timed in OpenSTA alone: in
       slew_origin u3 (AOI22xp5 SL) indexes 751.46 ps on the rising path and is given 320 ps at its
       own pin, and u4 moves from 359.65 ps to 256.68 ps (inherited) while u5 stays above its load
       index (independent); in load_origin u2 (BUFx8 R at 400.50 fF) hands u3 its table slew at
       368.64 fF. Section 7 holds the rest of the audit.
   * - DR-13
     - The 10 % path bound and the 5 % between-point bound were checked and hold.
     - none
     - No change.
     - The held-out gate (make check-heldout) in CI; the path gate waits for path correlation.
   * - DR-14
     - report_dcalc prints two decimals, and a lookup that clips instead of extrapolating differs by a
       factor of two at 640 ps.
     - medium
     - report_dcalc with -digits 6; wiretrip/nldm.py extrapolates linearly from the end intervals.
     - clip_to_edge [[fault]] with tests/test_nldm.py, whose worked value lies past the last index
       (202 against 124 when clipped). The report_dcalc check waits for path correlation.
   * - DR-15
     - ABC cannot map onto the six mission cells alone ("Could not match both phases of AIG node").
     - high
     - INVx1 and NAND2xp5 are characterised as supporting cells.
     - make check-map in CI maps tests/cases/map/adder.v onto INVx1 and NAND2xp5 and times it.
   * - DR-16
     - A fixed 350 ps settling time left FAx1 SN at 24 mV before the edge at 15 fF; FAx1 needs up to
       2.0 ns at tt_0p70v_25c and 2.6 ns at ss_0p63v_m55c with 46.08 fF.
     - high
     - No settling time is needed: every run starts from the DC operating point (DR-4).
     - tests/test_op.py: FAx1 R and MAJIxp5 R at the largest load index, at tt_0p70v_25c and
       ss_0p63v_m55c, every output within 1 % of its rail at the operating point.
   * - DR-17
     - A header copied with PreDriver20.5 makes signoff simulate that waveform against ramp-made tables
       (52.67 ps against 55.91 ps for BUFx8 at 80 ps and 11.52 fF).
     - high
     - No normalized_driver_waveform is written.
     - tests/test_liberty.py on the writer and on the built library; signoff arcs.
   * - DR-18
     - signoff's benches find no operating point at -55 C for FAx1, MAJIxp5 and AOI22xp5 in R.
     - high
     - Every configuration and the characteriser's deck set rshunt=1e10.
     - signoff/wiretrip.toml and decks/arc.sp carry the option. The -55 C runs wait for the mission
       corners (plan:corner, plan:config:wiretrip_extremes).
   * - DR-19
     - Doubling L of one of BUFx8's eight parallel output fingers moves no table by more than 1.94 ps,
       inside the 2 ps floor.
     - medium
     - The fault doubles L of M0 in INVx1_ASAP7_75t_R, its only pull-down.
     - The double_fin_length [[fault]] in signoff; tests/test_fin_fault.py simulates the damaged
       INVx1 directly: Y fall moves from 34.31 ps to 41.05 ps at 40 ps and 5.76 fF, and from
       131.33 ps to 156.37 ps at 160 ps and 23.04 fF (run of that test on this build).
   * - DR-70
     - FAx1 SN switches through CON, so its tables miss with CON loaded unlike SN (fa_heavy_con
       -71.9 %).
     - high
     - Pin pairs whose delay follows another output's load leave the library whole.
     - fa_ripple, fa_heavy_con, fa_con_light; tests/test_otherload.py.
   * - DR-71
     - Tables began after a supply ramp: MAJIxp5 R stack nodes stood undrained, slew +16.4 % at
       ss_0p63v_m55c.
     - high
     - Runs start from the DC operating point (DR-4).
     - tests/test_dc_start.py; the rebuilt library.

2. Second review
================

A second reading of the plan gave the three cases below. Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The audit reads only the sensitised run. An XOR2xp5 whose true arc gives 0.7 of the largest
       slew index hands about 1.25 times that index on in the tied run, so the next stage
       extrapolates there and nowhere in the sensitised run, and nothing is flagged.
     - high
     - The range check, the earliest-stage naming and the re-run classification run on the tied run
       too; each flag names its run and marks a slew that came from a false arc.
     - ``make audit`` in CI: on the rising path of over_xor, u3 indexes 218.38 ps in the sensitised
       run and 394.91 ps in the tied run, so it lies outside its table only in the tied run, where it
       is marked as taking a false-arc slew and labelled inherited (CI build of the change that
       built the audit).
   * - R2-2
     - No check would catch a pin capacitance wrong by a factor of two: delay tables use ideal loads,
       signoff compares capacitance only within a factor of 1.35, and the path bound hides 5 %.
     - medium
     - A second simulation drives INVx1 pin A through 30 kOhm from a step and integrates the source
       current with ngspice's own measure; the written rise and fall capacitances must agree within 5 %.
     - tests/test_pincap.py: written 0.6153 and 0.6150 fF against 0.6169 and 0.6149 fF (run of that
       test on the CI build).
   * - R2-3
     - The whole-path gate judges only chains with every stage in range, decided from the result being
       judged, so a tenfold input transition makes every chain "reported only" and the gate passes
       with no chain judged.
     - high
     - chains.toml marks each chain in range or overrunning per corner; the gate fails when a chain
       marked in range is not judged, unless a pending row names its left-out cell, and always when
       none is judged.
     - tests/test_pathsim.py: an in-range chain that is not judged fails the gate, and so does a run
       in which no chain is judged.

3. Review after the first landing
=================================

The characteriser was read again after it landed, together with a random off-grid draw that the
project does not hold and probes of OpenSTA. The findings that concern characterisation are kept
below; DR-23 to DR-25 and DR-29 belong to the resolver, the chains and the audit, and are kept with
those parts. The figures in the last column come from runs of this project's tests on the build of
the change that made the fix (f01ad42), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-20
     - With ngspice's default truncation control, 5 ps to 10 ps input edges stopped with "Timestep
       too small" at the fast and cold corners, and 12 cell-corners of the full run had no table
       (FAx1 R at tt_0p70v_m55c, input B rise with A=1 and CI=1, 6.16 ps, 0.886 fF, among them).
     - high
     - The deck takes signoff's own integration options besides the shunt,
       ``.options rshunt=1e10 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``, with the 2 ps
       maximum step kept, and the whole library is rebuilt.
     - tests/test_timestep_points.py simulates four points that failed (FAx1 R at tt_0p70v_m55c,
       FAx1 L and AOI22xp5 L at ff_0p77v_m55c, XOR2xp5 L at ff_0p77v_0c); each delay lies within
       0.011 ps of a run at a 0.5 ps step (bound 0.25 ps). The full run of reports/mission-library.md.
   * - DR-21
     - Settling and stop times were learned from the runs made before a point, and cached points
       taught nothing, so AOI22xp5 L at ff_0p77v_0c failed in a first run and passed from the cache.
     - medium
     - Every run starts from the DC operating point, so no settling time is learned; stop rates per
       input, side state and edge come from one run at the largest slew and load, made before the
       grid in a fixed order.
     - tests/test_point_only.py characterises XOR2xp5 R at ff_0p77v_125c fresh, deletes every other
       cache entry in name order, runs it again, and finds the same grid, tables, held-out values,
       pin capacitances and refinement log.
   * - DR-22
     - The default slew was the slew of the slowest-delay state, so it jumped where that state
       changed. Four XOR2xp5 default slews missed at off-grid points, the worst
       XOR2xp5_ASAP7_75t_SL A to Y fall_transition at 12.64 ps and 4.024 fF, tt_0p70v_25c (+40.4 %).
     - high
     - Each default entry is the largest value over the states at that point, for delay and slew
       separately. Every state of a multi-state arc is simulated at the grid midpoints and the
       default table is checked there, refined across the axis where its largest state changes.
     - tests/test_run_control.py checks the envelope on two state tables whose delays cross, in
       both orders. tests/test_draw_points.py runs every state at the four draw points against the
       rebuilt tables: +0.15 %, -0.01 %, -0.21 % and +0.03 % against the largest state's slew. The
       three committed samples were regenerated.
   * - DR-26
     - The CI budget was not re-derived for the new integration options, the cache-mixing test and
       the added cases, and a settling time fixed high enough for every vector would cost far more
       (BUFx8 at 368.64 fF: 25 ns at a 45 kOhm rate). Two-core CI was projected at 43 to 50 minutes.
     - medium
     - Settling rates per vector from the truth-table pass, stop rates per state and edge from one
       run at the largest slew and load, the cache-mixing test on XOR2xp5 R, and a measured two-core
       CI run for each change that adds to CI.
     - ``JOBS=2 taskset -c 0,1 bash .ci/run`` on a clean clone of 9194c7c with an empty HOME: exit 0
       in 1640 s, of which characterisation took 1285 s (2525 CPU s) and pytest 193 s. The bench
       section of reports/characterisation.md gives the CPU per run before and after the options.
   * - DR-27
     - The cache key left out run control, so a change of maximum step, print step or settling time
       on a warm cache would hit every key and show no movement.
     - medium
     - The key of a point covers the exact ``alterparam`` values and the ``tran`` line of its first
       attempt.
     - tests/test_run_control.py: a change of maximum step or of the margin misses every key of
       XOR2xp5 R, a change of the rate floor misses every calibration key and no other, a change of
       one state's stop rate misses only that state's keys, and keys do not depend on the order they
       are made in.
   * - DR-28
     - Chain and re-run decks would keep ngspice's defaults, so CI would compare tables made with
       gear against chains run with the trapezoidal rule.
     - medium
     - One options line and one maximum step in wiretrip/spice.py, used by decks/arc.sp and by every
       later deck.
     - tests/test_run_control.py finds the line in decks/arc.sp as rendered and the 2 ps step in the
       ``tran`` line. The chain decks are covered in section 6 and the audit's re-run decks in
       section 7.

4. Threshold resolver
=====================

DR-23 was found at review with two-stage INVx1 cases built from the written tt_0p70v_25c library.
Its fix is the resolver's OpenSTA column. Each behaviour below was timed again with the project's
own case (tests/cases/thresholds/sta, written by make_cases.py from the committed sample): u1 from
the changed library, u2 from sta_base (10/90, read first, so the port is its pin), a 40 ps input
transition and 2 fF on the output. The figures are report_dcalc's input_net_transition from
tests/test_thresholds_sta.py on the change that built the resolver; the load on u1 here is u2's pin
alone, so the slews differ from the review's 11.20 ps while the ratios are the same.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - OpenSTA 3.1.0 does not resolve trip points as the documents say, and a resolver that printed
       only the documented winner would say nothing about what the user's STA did.
     - high
     - wiretrip/thresholds.py resolves each attribute of each pin by the documented precedence and
       prints beside it the values that OpenSTA applies, marking every arc where they differ
       (``wiretrip thresholds``, ``make thresholds``). The characteriser takes its trip points only
       from the resolver, pin by pin.
     - tests/test_thresholds_sta.py, one case per behaviour, each within 0.5 % of the ratio that
       the OpenSTA column predicts, on both edges:

       1. span_2080 (u1 from a 20/80 library): the port's 40 ps became 30.00 ps at u1 (0.75), and
          u1's 13.10 ps and 11.06 ps became 17.46 ps and 14.74 ps at u2 (4/3). This conversion is
          also what the resolved pairs give for a straight ramp, so the row shows no ``*``.
       2. pin_3070 (30/70 at pin level on u1's pins): 40 ps stayed 40 ps and 15.64 ps and 13.18 ps
          stayed as they were at u2 (1, where the documented precedence gives 0.5 and 2), with no
          warning. As written.
       3. no_slew (u1's library without slew thresholds): 40 ps became 30.00 ps (0.75) and 13.10 ps
          became 17.46 ps (4/3), where the first library on the link path gives 10/90 and a ratio
          of 1. As written.
       4. full_0_100 (0/100): 40 ps became 50.00 ps (1.25) and 17.50 ps became 14.00 ps (0.8),
          where the fallback gives 9/8 and 8/9, with two Warning 1147 lines that name only
          slew_lower_threshold_pct_rise and _fall. As written; OpenSTA reports the lower value 0 as
          not found, yet uses it.
       5. pin_delay_30 and lib_delay_30, beyond the four: pin-level delay thresholds of 30 moved no
          delay, while the same 30 at library level moved u1/A by -10.00 ps (40 ps x -20 / 80) and
          u2/A by the slew x 20 / 80. OpenSTA ignores pin-level delay thresholds as it does slew
          ones.

       tests/test_thresholds.py holds the resolver's own cases (tests/cases/thresholds): each rank,
       rise at pin level with fall at library level, two link libraries in both orders, the limit
       pairs and delay values, the bad inputs, and a straight ramp measured at the 5/95 fallback
       (0.9 of its full swing) and at the 20/80 default (0.6). Faults library_over_pin and
       sta_pin_level are caught by the two files.

5. Chains in OpenSTA
====================

The faults of the first review that concern timing the chains were built with the chains. The
figures come from tests/test_chains.py on the committed tt_0p70v_25c sample (case chain xor_b0:
INVx1 R, XOR2xp5 R with B at 0 into 5.76 fF, INVx1 R; 40 ps in) and from ``make paths`` and
``wiretrip check dcalc`` on the CI build of the change that built them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - A C-only SPEF gives OpenSTA and the deck different loads: OpenSTA takes the \*CAP as the
       whole load, receivers included, and drops the port load.
     - high
     - Every net is written with its \*CAP at the driver and a 1 mOhm \*RES to each load pin and
       port (wiretrip/chains.py).
     - tests/test_chains.py: u1 of xor_b0 indexed 2.457897 fF on its falling output, which is the
       1.5 fF net plus XOR2xp5 R's A fall_capacitance of 0.957897 fF (the test's own sum of the two),
       and 2.464236 fF rising (rise_capacitance 0.964236 fF); the same net written C-only gave
       1.5 fF, and the whole rising path 83.98 ps against 92.45 ps.
   * - DR-10
     - With side inputs tied, OpenSTA takes the delay of the true ``when`` arc but hands the next
       stage the largest slew of all the pin pair's arcs, false ones included.
     - high
     - Each chain is timed tied and sensitised; the sensitised run disables every edge whose
       ``when`` is false under the ties and the default arc, found by evaluating OpenSTA's own
       condition of each edge (sta/time_chain.tcl), and the stage table records which arc stayed.
     - tests/test_chains.py: in the sensitised run u3's indexed slew equals the (!B) arc's table
       value at u2's lookup (48.98 ps on the rising path); in the tied run it equals the largest
       of the default, (B) and (!B) arcs into that edge, each at its own input edge's slew
       (87.10 ps), and the path differs by 8.5 ps.
   * - DR-11
     - A cell missing from the library becomes a black box, the path ends at it and a fragment
       passes.
     - high
     - A chain whose cell or enabled ``when`` arc is not in the merged library is not timed and is
       listed with the miss; OpenSTA's warnings and errors are errors; each timed path must run
       through every stage of the chain.
     - tests/test_chains.py: a case library without NAND2xp5 R stops chain nand_gone naming the
       cell; timed past that check, OpenSTA's link warning stops the run; a path report with the
       last stage cut out fails as not the chain's three stages.
   * - DR-14
     - report_dcalc prints two decimals by default, coarser than the 0.1 ps lookup bound at
       rounding.
     - low
     - report_dcalc is called with -digits 6, and ``wiretrip check dcalc`` compares the own
       lookup with it at every sensitised stage, extrapolated ones included.
     - ``wiretrip check dcalc`` in CI; the clip_to_edge fault, planted in a copy, makes it miss on
       the overrunning chains (over_xor u3 fall slew by -52.06 ps, -34.1 %, at a 539.7 ps input),
       besides tests/test_nldm.py. tests/test_chains.py holds the bound just inside and just past
       0.1 ps, the worst in both orders and the bilinear formula written out at one point.

6. Chains at transistor level
=============================

The figures come from tests/test_pathsim.py on the committed tt_0p70v_25c sample (case chain
buf_first: BUFx8 R into 10 fF, INVx1 R, INVx1 R; 40 ps in) and from the nine-corner run of
reports/paths.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-8
     - write_path_spice cannot read the kit's extracted netlist (Error 1605) and writes an empty
       deck.
     - high
     - OpenSTA is given build/netlist/stubs.sp (the .subckt line and ports of every cell), and the
       deck that is simulated includes build/netlist/all.sp instead.
     - tests/test_pathsim.py exports buf_first, simulates both paths to the end and measures every
       stage; no stub is included in the simulated deck. BUFx8 R as stage 1 measured 37.60 ps and
       40.09 ps of delay and 19.67 ps and 18.01 ps of slew (rise, fall) where the characteriser's
       own run at the same 40 ps and 10.615 fF gave 37.71, 40.21, 19.78 and 18.12 ps (bound
       0.5 ps).
   * - DR-28
     - The exported chain decks would keep ngspice's default numerics.
     - medium
     - The simulated deck takes the options line of wiretrip/spice.py, and its ``tran`` is
       spice.tran_command with the 2 ps maximum step from the DC operating point, as in
       characterisation.
     - tests/test_pathsim.py finds the options line in both simulated decks, and
       tests/test_audit.py in every re-run deck of the load_origin case chain.
   * - DR-30
     - Found while building: write_path_spice writes neither the output port's set_load
       capacitance nor anything on an FAx1 stage's other output, so the deck's last stage and
       FAx1 stages would see a lighter load than OpenSTA.
     - high
     - The correlator adds the port load and, inside the FAx1 stage's subcircuit, the path
       output's total load on the other output, as the SPEF carries it; it also checks every tie
       in the exported deck against the enabled arc's ``when`` and the chain's ties.
     - tests/test_pathsim.py: a copy of an exported xor_b0 deck with B tied high fails naming
       stage u2 and its ``when`` (!B). fa_sn and fa_con stay within 1.96 % over the whole path.

7. Extrapolation audit
======================

The findings of the review after the third landing that concern the audit were built with it. The
case figures come from tests/test_audit.py on the committed tt_0p70v_25c sample (tests/cases/audit,
timed in OpenSTA alone, and load_origin simulated), and the nine-corner figures from the run of
reports/audit.md (commit d9cb9f8).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-29
     - Grid refinement shortens a table's last interval and so changes the slope that
       extrapolation takes; read against whole chains, the written tables erred by up to 24.3 %
       where the kit's erred by 14.1 %.
     - medium
     - Every extrapolated stage of the sensitised runs is looked up on the written table and on the
       written table at the kit's own index values only, and both are judged against a direct run
       (DR-35). The refinement rule for the last interval stays as it is: against the direct runs
       the written table lies closer than the kit-index lookup, and a change of the rule would
       rebuild the library and waits for an issue of its own.
     - reports/audit.md section 6: over 127 extrapolated stages at nine corners the written table
       lies closer to the direct run by more than 0.01 % at 51 delays and 53 slews, the kit-index
       lookup at 4 and 10, and the rest are equal; the median size of the delay error is 0.57 %
       against 0.65 %, the worst +21.59 % against +21.92 % (full_slew_ss_0p63v_125c u3, AOI22xp5 SL
       at 1273.6 ps and 20.95 fF, rising path), and the worst slew error -9.34 % against -12.25 %
       at the same stage's falling path. At over_xor u3 (MAJIxp5 SL at 539.74 ps, falling path, CI)
       the direct run gives 23.46 ps, the written table +9.35 % and the kit-index table +14.48 %,
       while the chain error is +8.00 %. tests/test_audit.py checks the kit-index sub-table of a
       refined table and an extrapolation past the last index on both axes against the hand figure.
   * - DR-31
     - A load-axis origin hands the next stage its table slew at the largest load, which is still
       above the next table's slew index, so that stage is labelled independent by construction.
     - high
     - The assigned slew is limited to the next table's slew index, and chains.csv marks the limit.
     - tests/test_audit.py: in load_origin, u2 (BUFx8 R at 400.50 fF against 368.64 fF) gives
       446.32 ps on the falling path and 347.99 ps on the rising path, both limited to 320 ps,
       and u3 is inherited. In CI, over_xor u2 gives 403.32 ps on the falling path, limited to
       320 ps, and u3 is inherited; report_dcalc indexed 320.000000 ps and the SPICE re-run
       measured 320.000 ps. Over the 120 re-runs of the nine-corner run the two checks differ from
       the assigned slew by at most 0.000018 ps.
   * - DR-32
     - A copy run compared with the merged-library run marks every stage after the copied one as
       taking a false-arc slew.
     - high
     - Each tied run is compared with the sensitised run on the same libraries (tied with
       sensitised, tied_copy with sensitised_copy).
     - tests/test_audit.py: the trip chain's tied_copy runs carry no mark and name u3 as the
       earliest stage on both edges; the tied run of xor_b0 (XOR2xp5 R with B at 0) marks u3 on
       both edges and the sensitised run marks nothing; the mark just inside and just past 0.5 % or
       0.1 ps on both sides.
   * - DR-35
     - The kit-index lookup was judged against a chain at a slew that the stage never saw, so
       the comparison favoured whichever slope cancelled the driving stage's error.
     - medium
     - Both lookups are judged against a direct single-cell run at the stage's indexed slew and
       load with the run control of ``wiretrip point``, and the chain error stands beside them.
     - tests/test_audit.py: the audit's direct run of load_origin u2 (BUFx8 R at 19.48 ps and
       400.50 fF, falling path) gave 236.797124 ps, and ``wiretrip point`` at the same values
       236.797124 ps (bound 0.1 ps).
   * - DR-36
     - A real mapped design leaves a table below its smallest load, which the audit did not flag.
     - medium
     - The below side is flagged like the above side on both axes, and a case chain holds a
       below-range load.
     - tests/test_audit.py: a value on each index edge is in range and one just past it is out, on
       both axes and both sides; in below_load, u1 (INVx1 SL) drives 0.478 fF against 0.72 fF, on
       the rising path u2 then indexes 4.76 ps against 5 ps and is inherited after the assigned
       5.98 ps, and u4 at 0.3 fF is independent. The nine-corner chain full_below is flagged below
       its load index at every corner.

   * - DR-38
     - The direct runs of the stage-error split would load the stage with the net's capacitor alone,
       so the table term would measure the missing pin capacitance and the receiver term would hand
       it back with the opposite sign.
     - high
     - Every direct run loads every output of the cell (both for FAx1) with the load that
       report_dcalc indexed for that stage and edge, the net's capacitor plus the receivers' pin
       capacitance.
     - tests/test_audit.py: the B run of load_origin u4 (OAI21xp5 R, falling path, 3.06 fF indexed
       for a 2.0 fF net) equals ``wiretrip point`` at the measured slew and that load within 0.1 ps,
       in delay and in slew.
   * - DR-39
     - The replay needs the chain's waveforms, which lived only in memory during ``make paths``, and
       a replay read from a file outside the cache key could be stale.
     - high
     - ``make paths`` writes every probed pin's samples over its transition window to
       build/paths/CHAIN/waves_EDGE.txt, and the replay's cache key holds the hash of the samples
       and of the replay deck.
     - tests/test_audit.py: a stage whose input is missing from the samples, and a run without its
       samples file, fail naming the stage and the file. tests/test_decompose.py reads written
       samples back with the same hash and fails on garbled, short and unnamed ones.
   * - DR-40
     - Terms taken as percentages of different references do not add up to the stage's error, and
       the table term starts from the project's lookup while the stage's figure is report_dcalc's.
     - medium
     - Every term is given in ps and as a percent of the chain's SPICE figure, and report_dcalc
       against the lookup is a term of its own; a stage whose terms miss its error by more than
       0.01 ps is a problem that fails the audit.
     - tests/test_decompose.py: the closure just inside and just past 0.01 ps on both sides.
       tests/test_audit.py: every stage of load_origin adds up, and the path's rest is below
       0.05 ps. The CI audit splits 78 stages and the nine-corner audit (at 24dac95) 3211, and no
       stage's terms miss its error by more than 0.01 ps; one stage of the nine-corner build is
       not split because its replay stops (plan:split on signoff/pending).
   * - DR-41
     - In-range stages err beyond the stage bound because of the input waveform they receive, and
       the audit, which flags ranges only, names none of them.
     - high
     - The five-term split of every simulated stage, the shape figure of its input, and the
       ``shape`` mark on a stage whose waveform term alone exceeds 5 % or 2 ps.
     - The CI audit marks 16 of 78 split stages, among them over_xor fall u4 (INVx1 R, in range
       after an out-of-range stage), whose +21.19 % holds a waveform term of +4.55 ps (+14.61 %)
       with an input shape of 0.806, and trip rise u4 (in range, nothing out before it), whose
       +14.10 % holds +13.21 %. The nine-corner audit marks 298 of 2206 split ASAP7 stages and 195
       of 878 sky130 stages; among the 1709 ASAP7 stages in range with nothing out of range before
       them the waveform term reaches +15.54 % and the receiver term, whose median is +2.76 %,
       +12.45 % (reports/audit.md). tests/test_audit.py: the first stage of load_origin, driven by the
       chain's ramp, has handed-on and waveform terms within 0.1 ps and a shape of 1; the replay of
       u4 equals a plain ngspice deck driven by the same samples from the DC operating point within
       0.1 ps. tests/test_decompose.py: the shape of a ramp at 10/90 and 20/80, of an exponential
       tail against its hand figure, the mark just past and just inside 5 % and 2 ps, and the
       largest term of a path in both orders.

One own case of the audit misses and stays listed (plan:case:audit_rerun_single_cell in
signoff/pending): the re-run's driven stage of load_origin (NAND2xp5 L from a 320 ps ramp, falling
path) measured 29.26 ps where ``wiretrip point`` at report_dcalc's lumped 2.04 fF gave 30.21 ps,
0.95 ps beyond the case's 0.5 ps. The same stage in the first run, split by the audit in
tests/test_audit.py, has a receiver term of +0.95 ps: its replayed input into 2.04 fF is 0.95 ps
slower than the chain, where OAI21xp5 R pin A1 is the receiver. The re-run itself is not split.

8. sky130_fd_sc_hd
==================

Architecture section 13 carried DR-33 and DR-34 from its review, and both were built with the kit
descriptions and the project's Magic extraction (commits 1bb6a04 and e1ec06e). The parts of
datasheet section 17 that the architecture did not spell out (the run-control floors of the kit
file, the run made again at its stop time, the sorted capacitors, the grid groups, the 2 ps floor
in ps, the 10 ps step and the six-cell CI sample) were then read by one reviewer, who saw only the
requirements, the architecture and the datasheet, and who found DR-42 to DR-46. Each was checked
against a measurement before its fix went in; the figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-33
     - OpenSTA takes its command units from the first library read, so with the sky130 tt library
       (1ns, 1pF) the scripts' bare slews and loads were read as ns and pF. report_dcalc prints its
       lookups, Delay and Slew in the units of the cell's own library whatever set_cmd_units says:
       after ``set_cmd_units -time ps -capacitance fF``, 30 ps in and 2 fF out were printed as
       input_net_transition 0.030000 and total_output_net_capacitance 0.002000, while Driver
       waveform slew is printed in the command units (17.199551 for a Slew of 0.017200).
     - high
     - Every script in sta/ sets ``set_cmd_units -time ps -capacitance fF`` right after reading
       the libraries. wiretrip/dcalc.py scales each arc's indexes, Delay and Slew by the header
       units of the library the arc names (the libraries of the run, as its params.tcl lists
       them) into ps and fF, fails on a report without units or naming a library without them,
       and fails an arc whose Driver waveform slew is not its Slew in ps.
     - tests/test_units.py on tests/cases/units (sky130_fd_sc_hd__inv_1 into
       sky130_fd_sc_hd__nand2_1, 42 ps in, 2.5 fF out, sta/two_stage.tcl on the kit's shipped
       tt_025C_1v80 library read in place): u1 indexed 42 ps and u2 2.5 fF within 0.001, the
       print's rounding; the four delays and four slews equal the own lookup of the shipped
       tables within 0.0004 ps (bound 0.01 ps), and the table of the other edge lies 6.93 ps or
       more away. A copy of the script without set_cmd_units indexed 42000 ps and 2500 fF, and
       the reader refuses its report. On the ASAP7 libraries the 130 report_dcalc files under
       build/paths and build/audit read to the same figures as before the change, and
       time_chain.tcl (ten runs of build/paths), two_stage.tcl (two threshold cases),
       read_formats.tcl and the mapping check wrote the same files.
   * - DR-34
     - sky130_fd_sc_hd__fa_1 has one load grid per output at every kit corner (COUT ends at
       0.156565 pF and SUM at 0.15565 pF at tt_025C_1v80, with 0.00130294 and 0.00130167 pF as
       second values); the header reader stopped on "cell_rise tables on different grids", and the
       union of the grids would cost 1.86 times the runs.
     - high
     - The grid is kept per output: outputs that share a kit grid form one group, each group is
       refined on its own arcs, and a side state is run on the grid of every output its arcs drive,
       with both outputs loaded at that index value (wiretrip/characterize.py output_grids).
     - tests/test_sky130.py: the shipped grids of COUT and SUM differ as above; the grid pass of
       fa_1, recorded instead of simulated, runs a state that drives SUM only at SUM's loads and one
       that drives both at each output's loads; the committed fa_1 cell at tt_025C_1v80
       (liberty/sky130_fd_sc_hd__fa_1.tt_025C_1v80.lib, from the outside-CI build) carries each
       output's kit grid in its tables; its A->SUM entry at 0.122474 ns and SUM's 0.00882184 pF,
       simulated afresh, gives the table's 0.20915 ns, and 0.209358 ns at COUT's 0.00884774 pF.
       The one_output_grid fault in signoff/sky130hd.toml.
   * - DR-42
     - The step study compares held-out errors, table minus direct run, both at the step under
       study, so a shift that the step puts into both cancels; and it ran at tt_025C_1v80 only,
       while the fastest edges are at ff_n40C_1v95 (inv_1 Y fall 5.4 ps in the kit's table).
     - high
     - The rule of section 10 stands and sets 10 ps. The shift that it does not see was measured
       and is recorded here, not gated: the tables of the 10 ps build lie up to +0.79 ps
       (+0.73 %, fa_1 rise_transition CIN->COUT at 1.075 ns and 0.0061 pF) from the 2 ps build at
       common grid points, and those of the 5 ps build up to +0.33 ps, all in the same direction,
       within the arc bound of 5 % or 2 ps. At ff_n40C_1v95 the fastest points (0.01 ns,
       0.0005 pF) of inv_1, nand2_1, xor2_1 and buf_8 with ``wiretrip point`` at 10 ps against
       0.5 ps differ by at most 0.035 ps in delay (nand2_1, A falling) and 0.078 ps in slew
       (xor2_1, X falling).
     - reports/sky130hd-step-study.txt; signoff's arcs check, which simulates each table at grid
       and between-grid points, on the 10 ps CI sample and on the three kit corners
       (reports/sky130hd-library.md). A gate on the absolute shift against a finer step is not
       built.
   * - DR-43
     - The per-output grid code would not run in CI, because fa_1 is built outside it, and a test
       that reads a committed file cannot see a regression of the code.
     - medium
     - A CI test runs fa_1's grid pass on the kit's schematic netlist with the runs recorded, and
       a second simulates one A->SUM entry of the committed cell afresh at SUM's index and at
       COUT's.
     - tests/test_sky130.py, as under DR-34; the one_output_grid fault makes the first fail.
   * - DR-44
     - The CI time with the sky130 sample was projected, not measured, and the projection reached
       51 to 59 minutes.
     - medium
     - Two-core CI runs with the sample were measured; fa_1 and a22oi_1 (963 and 584 CPU s at
       10 ps) are outside CI.
     - A clean-clone two-core CI at 0ef00e6 passed in 3063 s, 466 s of it the sky130 sample
       (datasheet section 17.4).
   * - DR-45
     - The rate floor (10 kOhm), the 1.5 margin and the 1 fF term of the run control are ASAP7
       figures outside the kit file's ``[run]`` table; at buf_8's 5 pF load they give 75.5 ns of
       settling and as much after the ramp, about three times what the 1 % band needs.
     - low
     - The three figures moved into ``[run]`` as rate_floor, margin and extra_cap. ASAP7 keeps
       10 kOhm, 1.5 and 1 fF, so its commands, cache keys and tables are unchanged. sky130 takes
       800 Ohm, below the least time per farad that an output needs after the fastest edge at the
       largest load (847 Ohm, buf_8 at ff_n55C_1v95), and 1 fF, the least own capacitance found
       (inv_1), both from ``wiretrip settling`` over the eight cells at the nine corners
       (reports/sky130hd-settling.txt). The margin stays 1.5, and sky130's stop rate is calibrated at
       its smallest slew as well as its largest (DR-53).
     - tests/test_run_control.py stands just inside and just past each floor of both kits and
       rejects a missing or garbled figure; reports/sky130hd-run-control.txt compares the six-cell
       CI sample on a cold cache before and after the change (datasheet section 17.2).
   * - DR-46
     - No test stood just past the 2 ps floor in a 1 ns library, where a floor read as 2 ns would
       pass every sky130 table below 40 ns.
     - low
     - Cases on both sides of the floor and of the percentage, and of the refinement's 1 ps.
     - tests/test_checks.py: 1.99 ps passes and 2.01 ps fails on a 20 ps value in a 1 ns library,
       and 4.99 % passes and 5.01 % fails on a 95 ps value; tests/test_sky130.py: the refinement's
       floor is 0.001 ns, with 0.99 ps inside and 1.01 ps outside. The heldout_units fault makes the
       first fail.

9. Review after the seventh landing
===================================

The sky130 kit-corner build and its report landed at 458bfbb. One reviewer, who saw only the
requirements and the architecture, read the sky130 sections and the CI budget and reported the
rows below. DR-47 was measured at review with a second simulation outside the project. Its rows
DR-48, DR-49 and DR-51 belong to the sky130 chains and the limits, and are kept with those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-47
     - The kit's sky130 ss and ff tables do not come from the installed models. The first build
       missed the 10 % kit median at ss_100C_1v60 (11.37 %) and ff_n40C_1v95 (21.12 %) while
       signoff's arcs check passed every table against ngspice. A second simulation of inv_1 at
       four grid points of each corner tried the combined ss and ff sections, the older
       libs.tech/ngspice set, every other section of the combined file (sf, fs, ll, hh, hl, lh,
       ss_mm, ff_mm), the corner's temperature against 25 C and supplies of 1.40 V to 2.10 V. None
       brought both edges within 10 %. At ss the falling edge came out 15 % to 23 % fast and the
       rising edge 13 % to 19 % slow, and at ff the rising edge 30 % to 69 % slow. The pattern
       followed the process section at every kit file tried (tt_100C_1v80, ss_n40C_1v60,
       ss_n40C_1v76, ff_100C_1v95, ff_n40C_1v65). At the smallest slew and load the kit's ss
       tables are 1.52 to 2.14 times its tt tables, where the models give 1.40 to 1.60. The kit's
       Liberty names no model file or simulator.
     - high
     - None in the characterisation, which agrees with ngspice. Both corners stay out of the
       written library and on signoff/pending with their medians and this cause, and no
       ``unlike_kit`` is set, because that would drop the gate. Their libraries are still built,
       and signoff/sky130hd_measure.toml, run with ``--only reference,arcs``, gives their medians
       and arcs items. The six mission corners use the same sections, so every ss and ff figure of
       the library report carries its kit corner's median.
     - signoff reference on every kit corner at each build (``make library-signoff KIT=sky130hd``),
       and the medians per table kind and per cell in reports/sky130hd-library.md.
   * - DR-50
     - The CI headroom was taken from the faster of two two-core runs of nearly the same CI
       (2803 s and 3063 s), so an addition measured against it could pass 55 minutes.
     - medium
     - The budget is taken from the slower run. Each addition is measured as the larger of two
       two-core runs, and where CI would pass 55 minutes the characterisation's run time is cut
       first (DR-45), then the L and SL flavours of cells that CI also holds in R leave CI, heaviest
       first.
     - Two clean-clone two-core runs at 23bfe07, after AOI22xp5 L left CI, took 3225 s and
       3214 s (datasheet section 17.4); the two at ead888f before it took 3374 s and 3358 s. With
       the sky130 chains two runs at aabe79d took 3422 s and 3427 s, and AOI22xp5 SL, MAJIxp5 L
       and MAJIxp5 SL left CI; two runs at c9188df after the cut took 2796 s and 2790 s.

10. Review of the run-control change
====================================

Moving the rate floor, margin and extra capacitance into the kit file (DR-45) with sky130's own
figures changed sections 4.3 and 10 of the architecture: a first build with an 800 Ohm floor failed
xor2_1 at ss_100C_1v60 and ss_125C_1v60, and the fix calibrates the stop rate at both ends of the
slew axis. One reviewer, who saw only the requirements and the changed plan, worked cases through it
with probes of their own on the kit's schematic netlists and reported the rows below. DR-53 is the
change itself.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-53
     - With the 800 Ohm floor and the stop rate from the largest slew alone, xor2_1 at ss_100C_1v60
       and ss_125C_1v60 (A falling, B=0, 0.01 ns, 0.1618 pF) failed after its fourfold retry. After
       the 5 ns ramp the output is in its band before the ramp ends (-0.17 ns needed), while after
       the fast edge it needs 2.94 ns; with the 10 kOhm floor its first stop time was 2.94 ns, within
       a rounding of failing.
     - high
     - ``[run] calibration`` names the slews of the stop-rate runs: ``["largest"]`` for ASAP7, as
       before, and ``["largest", "smallest"]`` for sky130, whose stop rate is the larger of the two.
     - tests/test_run_control.py (both orders of the two rates, the floor, the largest end alone);
       tests/test_settling.py runs the next-to-smallest slew of that state at ss_125C_1v60 once,
       where four times the stop time of the largest end alone falls short.
   * - DR-54
     - The plan gave the stop-rate runs no first stop time of their own, so at the 800 Ohm floor
       inv_1 at tt (A falling, 0.1813 pF, 4.88 ns needed) would start at 0.72 ns and fail after its
       retry at 2.88 ns.
     - high (on the plan's text)
     - Every calibration run, at either end, starts from the rate floor and may run five times,
       each four times as long (inv_1's 4.88 ns is reached at the third run, 11.5 ns).
     - tests/test_run_control.py: the smallest-slew calibration point's key does not move with the
       stop rate; the inv_1 and xor2_1 states at ss_125C_1v60 in the nine-corner build.
   * - DR-55
     - Held-out errors compare a table with a direct run under the same run control, so a shift
       that both take cancels. A shorter settling moved buf_8's A falling delay at 5 pF by -1.25 ps
       (2096.34 ps to 2095.08 ps) in the reviewer's probe, while the held-out errors moved 0.1 ps.
     - medium
     - The gate stays on the held-out errors (0.2 ps). ``wiretrip heldout-move`` also gives the
       largest move of a table entry at the index points both builds hold, recorded and not gated,
       as DR-42 records the step's shift. Measured on the CI sample: -2.80 ps (-0.22 %) at nand2_1
       cell_rise A->Y, 0.01 ns and 0.1666 pF.
     - reports/sky130hd-run-control.txt; tests/test_stepstudy.py (the table move in ps on a 1 ns
       library, in both orders, at shared points only).
   * - DR-56
     - Nothing in CI would fail if the smallest-slew calibration were removed: the CI corners
       (tt_025C_1v80, ss_n55C_1v60, ff_125C_1v95) pass with the largest end alone.
     - medium
     - A case that needs it runs in CI.
     - tests/test_settling.py, as under DR-53.
   * - DR-57
     - The plan did not say which outputs the stop check and the calibration watch, and it gave
       1.5 ns as the largest slew at tt and ff, while buf_8's is 5 ns at every corner.
     - low
     - Both watch every output of the cell (fa_1's SUM and COUT), as the truth-table pass does,
       and the stop rate is the largest time any of them needs; the sentence on the slews is
       corrected.
     - The calibration code takes post_needed over every output; fa_1 at the nine corners in the
       nine-corner build.


11. sky130 chains: trip-point copy and overrun marks
====================================================

The trip-point copy had fixed slew pairs, 20/80 at library level and 10/90 on the copied cell's pins,
which suit ASAP7's 10/90 header alone. DR-48 was found at the review after the seventh landing
(section 9) on three sky130 inv_1 stages with the middle one on the copy. The figures of the fix come
from tests/test_trip_copy.py on the committed tt_025C_1v80 and tt_0p70v_25c samples and from
``wiretrip paths`` on the trip and trip_hd chains of a CI build. DR-51, from the same review,
belongs to the sky130 CI chains.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-48
     - With sky130's 20/80 header the copy's library-level pair was the merged library's own, so
       OpenSTA converted every slew by exactly 1 and the boundary check could not fail. The three
       inv_1 stages kept 117.4887 ps into the copy and 250.2810 ps out of it.
     - high
     - The copy keeps the merged library's library-level pair, at which its tables were measured,
       on every pin of the copied cell, and takes the kit file's ``[trip_copy] library_slew`` at
       library level (20/80 for ASAP7, 10/90 for sky130). A kit pair whose span equals the merged
       library's on either edge is refused, because OpenSTA converts by the spans alone. The sky130
       chain trip_hd is timed in CI. At review the three stages with a 10/90 copy gave 156.65 ps
       into the copy from 117.49 ps and 187.89 ps out of it from 250.52 ps.
     - tests/test_trip_copy.py: trip_hd's rising 1298.99 ps became 1731.99 ps into the copy (4/3)
       and 251.15 ps became 188.36 ps out of it (3/4), with 523.15 ps to 697.54 ps and 187.73 ps
       to 140.79 ps on the falling path. The same copy with 20/80 at library level misses at all
       four boundaries with a ratio of 1. The refused pairs, a missing or garbled kit pair and the
       boundary check just inside and just past 0.5 % or 0.1 ps are cases of their own. The ASAP7
       copy is the text that the fixed pairs wrote, and on the CI build tripcopy.lib and every
       file of build/paths/trip (report_dcalc, stages.csv and the SPICE figures) are the same as
       before the change.

   * - DR-51
     - The sky130 overrun rule gave only load-axis origins: a weak cell before a net of 0.25 pF or
       more is already past its own load index (0.077 pF to 0.181 pF), so the audit's slew-axis
       branch would never run on sky130, and a mark did not say on which edge a chain overruns.
     - medium
     - The slew-axis CI chain (sky_slew) drives a net inside inv_1's load index, whose 1.74 ns rise
       passes xor2_1's 1.5 ns index on the rising path alone; the load-axis chain (sky_load) drives
       122 fF from o21ai_1 against its 80.6 fF index. A chain's ``overrun_on`` names rise, fall or
       both, and ``wiretrip paths`` fails where the sensitised run disagrees. CI chains use the six
       CI cells only.
     - tests/test_chains.py: each mark against rows overrunning on rise, fall and both, in every
       order; the CI run of both chains; tests/cases/audit/sky130.toml with its labels read from
       the OpenSTA reports.

12. Review of the sky130 chain decks and replays
================================================

Two changes were made while the sky130 chains were built, after libngspice was measured to read
sky130's model file slower each time one session reads it again (4.4, 12.4, 21.3 and 42.3 s for one
deck read four times): a kit file may set ``one_deck_per_session``, and sky130's chain decks then
run in an ngspice process of their own; and the audit's run C alters the arc deck's sources instead
of reading a replay deck. They were built before this review, which is a fault of the process and is
recorded here. One reviewer, who saw only the requirements, the architecture and a description of
the two changes, probed libngspice with sky130 and ASAP7 decks and reported the rows below. The
fixes name the tests that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-59
     - ngspice cuts any command line near 1000 characters without a word (an ``echo`` of 1100 or 3000
       characters came back as 1025), so a long ``alter``, ``save`` or ``write`` line would run cut.
     - low
     - Session.command refuses a command of 1000 bytes or more; the replay builds each vector one
       element a command.
     - tests/test_pathsim.py: 999 bytes run and 1000 bytes fail; tests/test_decompose.py: a
       400-sample replay stays under 100 characters a command.
   * - DR-60
     - A replay loses its waveform on any retry that resets: after the alters, reset and tran drove
       the deck's own ramp (crossing at 250.5 ps against the replay's 397.5 ps), and the five terms
       still add up, so the split could not notice.
     - high
     - The alters are made after every run's alterparam and reset, on the first run and on every
       retry, and a run that ngspice stops at its stop time is made again without a reset. After
       each replay run the driven pin must lie within 1 mV of every sample, or the run fails.
     - tests/test_decompose.py: the pin check just inside (0.9 mV) and past (1.1 mV) on both
       sides.
   * - DR-61
     - Nothing independent checked run C once the separate replay deck was retired; ngspice takes
       an odd-length or non-increasing PWL vector with at most a warning and runs on with another
       waveform.
     - medium
     - A test writes the replay as a deck of its own and reads it afresh, for one ASAP7 and one
       sky130 stage, within 0.01 ps. ngspice's "non-increasing PWL time points" warning fails a
       run.
     - tests/test_decompose.py: INVx1 R and inv_1, delay and slew within 0.01 ps (0.002 ps of INVx1
       slew measured); tests/test_pathsim.py: a deck with decreasing PWL times fails.
   * - DR-62
     - The slowdown stays wherever one process reads several sky130 decks in turn: characterisation,
       the audit's direct runs, and later the limit runs and their check, about 5n² s for n decks.
     - high
     - None needed as built: characterisation and the audit's direct runs already take one cell and
       corner per process (one arc deck, maxtasksperchild=1), and run C no longer reads a deck. The
       limit runs of the next issue must keep that.
     - Before the change the audit of four sky130 CI chains took 1357 s wall and 2500 CPU s on two
       workers; after it, five chains took 61 s and 90 CPU s, with runs A and B taken from the cache
       of the first audit, so the figures are not of one cold run.
   * - DR-63
     - A failed run in the deck's own process could come back as a success or not at all: a tran
       stopped with "Timestep too small" still returned 0 from ngSpice_Command with partial vectors.
     - medium
     - The process runs the same session code as a worker, which reads ngspice's output for
       failure lines and raises; the caller requires the last time point to be the stop time, raises
       on a non-zero exit or a missing file, and deletes the vector file after reading it. There is
       no time limit, since the project's limits are counts.
     - tests/test_pathsim.py: ngspice's failure passes to the caller as the same error, and the same
       deck gives the same vectors to the last bit both ways.
   * - DR-64
     - The equality test on an RC deck cannot fail on what differs between the two ways of running
       (temperature, options, the working folder's .spiceinit); a misspelt kit key would silently
       keep decks in the session.
     - medium
     - Both ways open their session with the same code, which starts libngspice in the run folder
       that holds no .spiceinit; temperature and options are lines of the deck. Unknown keys of
       ``[models]`` are an error. The sky130 CI chains gave the same whole-path figures to the
       hundredth of a percent in a session and in processes of their own.
     - tests/test_pathsim.py: an unknown ``[models]`` key fails and sky130's flag reads true.
   * - DR-65
     - The change carried no measured CI cost: every sky130 chain deck now reads the model file
       afresh, about 5 s each.
     - medium
     - Measured as DR-50 requires, with two clean-clone two-core runs: 3422 s and 3427 s at
       aabe79d with the sky130 chains, their audit and case chains, past 55 minutes, so three more
       L and SL cells left CI (DR-50, datasheet section 17.4).
     - Two clean-clone two-core runs at c9188df took 2796 s and 2790 s (datasheet section 17.4).
   * - DR-66
     - ngspice does not read Python's numbers back exactly (1181 of 4000 repr values came back 1 to
       2 ulp off), so breakpoints placed in one function may still lie an ulp apart.
     - low
     - Samples closer than 1 fs are merged before the replay, and the shared breakpoints of every
       source are written from the same number. The reviewer's probes at 1 ulp, 4 ulp and 1e-22 s
       all ran to their end.
     - The review's probes; no test of the project's own.
   * - DR-67
     - The replay's cache key must hold the cell's whole key, or a changed transistor reuses stale
       replays.
     - low
     - None needed: the replay is keyed by the characteriser's cell key (the rendered arc deck, the
       cell's netlist, the model and OSDI files, thresholds, derate and ngspice version) with the
       samples' hash and the replay's commands.
     - tests/test_cache.py for the cell key.
   * - DR-68
     - Held-high side inputs held at vdd while the supply ramps would differ from the start of the
       ramp runs.
     - low
     - None needed: the supply is the deck's DC source, and every input, side inputs included,
       starts at its level at the DC operating point, as in the ramp runs.
     - tests/test_decompose.py: every input's breakpoints start at its level.
   * - DR-69
     - The deck's own process writes its vectors to a file, and its CPU time would be left out of
       the run records.
     - low
     - The file is deleted once read, as the chains' saved samples are kept under build/paths, and
       the paths and audit records count the CPU time of child processes.
     - build/paths/run.json and build/audit/run.json of a build.

13. Limits
==========

DR-49 was found when the plan for the limits was reviewed, before they were built; the fix is the
design that datasheet section 18 describes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-49
     - A limits check on chain stages would gate extrapolated stages and could judge none: which
       stages fall between the last index and a limit is incidental, and CI's over_aoi rise u3 and
       over_xor fall u3 sit at 1.69 times the index with table terms of +8.80 % and +9.35 %, so a
       limit set one candidate too high could pass. report_check_types lists a pin once, on its
       worse edge, and nothing for a pin without a limit.
     - high
     - The limits have held-out points of their own, placed by a fixed rule before any run (0.7 of
       the way from the last index to each limit, the other axis halfway between its middle and last
       index, and one point past both indices), judged by ``wiretrip check limits`` in CI. Chain
       stages stay reported only; the audit's ``limit`` column is worked out per stage and edge
       (within, beyond or no limit), and report_check_types is kept for the record.
     - tests/test_limitcheck.py: a copy of the rule without its "every smaller candidate passing"
       clause (tests/cases/limits/no_smaller_clause.patch) sets limits on a made-up error table
       whose held-out points then fail the check, where the rule's own limits pass;
       tests/test_chain_limits.py: stages just within and beyond each limit, and sky_load against
       report_check_types.
