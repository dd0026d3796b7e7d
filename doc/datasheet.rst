.. ----------------------------------------------------------------------------
.. datasheet.rst  wiretrip characterisation method
.. ----------------------------------------------------------------------------

=====================
wiretrip datasheet
=====================

1. Design
=========

wiretrip writes NLDM Liberty for ASAP7 and sky130_fd_sc_hd cells from its own ngspice runs on
extracted netlists: the ASAP7 kit's own, with its BSIM-CMG models, and the project's Magic
extraction of the sky130 cells, with the kit's combined models (section 17). The shipped Liberty is
read only for its header (thresholds, slew derate, units), each output's index grid and the function
strings, and its tables serve as the reference that signoff compares with. One Liberty file is
written per cell and corner and the passing cells of a corner are merged into
build/lib/wiretrip_CORNER.lib.

Each kit is described by one file, kits/asap7.toml and kits/sky130hd.toml, which gives the netlist
source, the model file and its sections, the shipped Liberty and LEF, the cells by full name with
their flavours, the supply, ground and body ports, the corners, the maximum time step and the floors
of the run control. The code reads a kit through its file only, and corner and cell names are unique
over all kit files, so a corner names its kit. ``make ... KIT=sky130hd`` selects the sky130 cells and
corners; ``KIT=asap7`` is the default.

2. Flow
=======

The steps of ``make lib`` are listed below.

=====  ==============================  ===============================================
Step   Command                         Result
=====  ==============================  ===============================================
1      ``wiretrip netlist``            kit names of all 24 cells confirmed in the netlists and
                                       the shipped Liberty; build/netlist/FLAVOUR.sp prepared
                                       (``wiretrip extract`` for sky130, section 17)
2      ``wiretrip char``               build/char/CORNER/CELL.json with tables, held-out
                                       runs and pin capacitances
3      ``wiretrip write``              build/lib/CORNER/CELL.lib
4      ``wiretrip limits``             build/limits/CORNER.json and CORNER.csv for the cells
                                       that the Makefile's LIMIT_CELLS_CORNER names
                                       (section 18), then ``wiretrip write`` again
5      ``wiretrip merge``              build/lib/wiretrip_CORNER.lib of the cells that pass
                                       the held-out gate
=====  ==============================  ===============================================

The prepared netlist renames every MOSFET to start with N and drops its W, and nothing else. A
missing kit name stops the run with an error that names it.

3. Corners
==========

Each corner takes its model card, supply and temperature from its kit file (kits/asap7.toml for
the table below), and every written library carries them as its operating conditions. The header and grid of a corner are
those of the shipped Liberty of the same process.

=================  =======  =======  ========  ==========
Corner             Model    VDD (V)  Temp (C)  Kit tables
=================  =======  =======  ========  ==========
tt_0p70v_25c       7nm_TT   0.70     25        yes
ff_0p77v_0c        7nm_FF   0.77     0         yes
ss_0p63v_100c      7nm_SS   0.63     100       yes
tt_0p70v_125c      7nm_TT   0.70     125       no
ff_0p77v_125c      7nm_FF   0.77     125       no
ss_0p63v_125c      7nm_SS   0.63     125       no
tt_0p70v_m55c      7nm_TT   0.70     -55       no
ff_0p77v_m55c      7nm_FF   0.77     -55       no
ss_0p63v_m55c      7nm_SS   0.63     -55       no
=================  =======  =======  ========  ==========

The shipped tables cover 0 C to 100 C only. Every -55 C and 125 C figure extrapolates the device
models and has no kit table to be compared with.

CI characterises 18 cells at tt_0p70v_25c (all eight in R, and BUFx8, OAI21xp5, XOR2xp5, NAND2xp5
and INVx1 in L and SL, section 17.4) and BUFx8, XOR2xp5 and MAJIxp5 in R at ss_0p63v_m55c and
ff_0p77v_125c, judged by signoff/wiretrip.toml and signoff/wiretrip_extremes.toml.
``make lib CORNERS=all`` builds all 24 cells at the nine corners for signoff/asap7_mission.toml.

4. Testbench
============

One template, decks/arc.sp, serves every cell. It is rendered once per cell and corner and sourced
once into a libngspice session, which loads the kit's compiled model once where it has one
(bsimcmg.osdi for ASAP7) and runs with one thread. Points are set with ``alterparam`` and ``reset``
and each runs one ``tran`` with the kit's maximum step (2 ps for ASAP7, 10 ps for sky130, section
17.3).

Every run starts from the DC operating point of its starting input vector, which ngspice solves
before the transient (no ``uic``): the supply and every held input are DC sources, so the cell
starts settled, as one whose inputs have stood still. The driven input holds its starting level
for 20 ps and then makes one straight edge whose full swing is slew x derate / ((upper - lower) /
100). Every output carries an ideal capacitor of its own, which
is the table's load except in the other-load runs of section 5. FAx1 has two outputs, and both
carry the table's load in every table run, because that is how signoff's arcs bench and the shipped
tables load it. No arc from CON to SN is written. OpenSTA 3.1.0 prints Warning 1212 for a timing
group from an output pin and still builds the arc (the kit's FAx1 is timed through CON that way),
and its table lookup gives a related_out_total_output_net_capacitance axis the value 0 whatever the
other output's load. No Liberty form that OpenSTA reads without a warning therefore carries CON's
load into SN's timing, and section 5 leaves out the pin pairs whose delay follows it.

The options line is kept in wiretrip/spice.py and the maximum step in the kit file, and both are
used by every deck that the project writes. The line is shown below.

::

    .options rshunt=1e10 klu method=gear reltol=1e-3 abstol=1e-9 chgtol=1e-16 trtol=0.15 noopiter

The integration options are those of signoff's own benches, and ``rshunt`` is the shunt that the
signoff configurations set, so that both simulate one circuit with one method. With ngspice's
defaults, 5 ps to 10 ps edges at the fast and cold corners stopped with "Timestep too small". The
operating point needs ``rshunt`` on the cold stacks; ``noopiter`` goes straight to gmin and source
stepping, because KLU's first Newton solve gave OAI21xp5_ASAP7_75t_L at ss_0p63v_m55c, inputs 010,
a false operating point with Y at 2.4e15 V; and ``abstol=1e-9`` keeps the transient from stopping
with "Timestep too small" at a stack node that the operating point leaves at a leakage current
(design review DR-4).

The stop time of a point depends on that point alone. Before the grid, one run per input, side
state and edge at the largest slew and load (and for sky130 also at the smallest slew) measures the
time per farad that the outputs take to settle after the input ramp ends. That time per farad,
never below the kit's rate floor, sets the time after the ramp of every other point of the state
and edge as margin x rate x (load + extra_cap) + offset, never less than the post floor. A
calibration run starts from the rate floor and may run five times, each four times as long as the
one before; every other run may run twice. An output that is not within 1 % of its rail at the
edge fails the run at once, because a run that starts from the operating point cannot settle
further before it; an output not within 1 % of its final rail after the last run fails it too. The
error names the cell, input, edge, side state and point, and no failed point receives a value.

The figures come from the kit file's ``[run]`` table and are listed below. sky130's floors and
offset are longer because its two-stage cells need a few hundred ps at the smallest load, and its
rate floor and extra capacitance come from its settling study (section 17.2).

==============  ========  ========  ==============================================================
Figure          ASAP7     sky130    Use
==============  ========  ========  ==============================================================
post_floor      30 ps     0.5 ns    least time after the input ramp
offset          20 ps     0.5 ns    added to margin x rate x (load + extra_cap)
rate_floor      10 kOhm   800 Ohm   least time per farad, and the calibration runs' first guess
margin          1.5       1.5       on a measured time per farad
extra_cap       1 fF      1 fF      stands in for the cell's own output capacitance
==============  ========  ========  ==============================================================

ngspice can stop a rounding error short of the stop time, with "Timestep too small" and a last step
of 2.5e-24 s, as it did on sky130_fd_sc_hd__buf_8 at tt_025C_1v80 (A rising, 1.77477 ns, 0.05 pF,
stop 5.53795 ns). Such a run is made again to the next whole picosecond, at most twice; any other
failure stands. ngspice prints the time of the stop to six significant digits, so a stop within one
unit of the sixth digit of the stop time counts as at the stop time: the replay of
full_over_ff_0p77v_m55c sensitised fall u4 stopped at 0.32498353 ns and was printed as
3.24984e-10 s, 1.4e-6 of the stop time off. The rule is kept once in wiretrip/spice.py and applies to every deck that the project
runs: the characteriser's points, the audit's direct runs and replays, the chain decks and the
audit's re-runs.

5. Logic and arcs
=================

The function of every output is read from a truth table of DC operating points, one per input
vector at the largest load: each vector's run holds its operating point for 100 ps with no edge,
and every output must stand within 1 % of one rail at the operating point and at the end, or the
cell fails. The table is compared with the shipped function string; a disagreement stops the run. For each
output and input, every assignment of the other inputs under which the input toggles the output is a
side state, written as a timing group with its ``when``. One default arc without ``when`` is written
per input and output pair. Each of its entries is the largest value of that table over the side
states at that point, taken for delay and for slew separately, so the default bounds every state. A
cell with one input has the default arc only. One run serves every output that
its edge toggles.

A cell with more than one output is run again after its held-out points (section 7). Every side
state of every arc, on both edges, is run at the four corners of its output's kit grid (first and
last slew, first and last load) with every other output at the smallest and then at the largest
load index of its own kit grid. A run whose loads are all the point's own is the table's run, so
it is not made again, and FAx1 takes 144 such runs. Each run is compared with the table. A pin
pair leaves the written library, its default and every ``when``, where the delay of any of its
runs misses the arc bound (5 % or 2 ps, whichever is larger): its output then switches through the
other output, and the states that remained would time the pair with the wrong sense and too fast.
A pair that leaves at one corner of a build leaves at every corner of that build, so that the
libraries of a cell carry the same timing groups. Each left-out pair stands on signoff/pending as
``plan:arc:CELL/RELATED->PIN`` with its measured error, and build/lib/CORNER/left_out.json lists
it with its worst run.

In FAx1, A, B and CI each switch SN through CON in the two side states where the other two inputs
differ, so the pairs to SN leave and SN carries no timing group. OpenSTA then finds no path through
SN. A chain through SN is not timed (section 12). The worst runs of FAx1_ASAP7_75t_R at
tt_0p70v_25c in ``make lib`` of the CI sample are listed below. Each error is (table - run) / run.

==========  =======  ==================================================================  =================
Pair        Written  Worst delay                                                          Worst slew
==========  =======  ==================================================================  =================
A->SN       no       +196.2 % (+617.9 ps), SN falling at 46.08 fF with CON at 0.72 fF     -77.8 %
B->SN       no       +193.7 % (+608.7 ps), the same point                                 -77.7 %
CI->SN      no       +199.1 % (+620.2 ps), the same point                                 -76.8 %
A->CON      yes      -0.5 % (-0.09 ps), CON rising at 0.72 fF with SN at 46.08 fF        +11.6 % (+8.1 ps)
B->CON      yes      -0.6 % (-0.12 ps), the same point                                    +14.1 % (+4.4 ps)
CI->CON     yes      -0.7 % (-0.12 ps), the same point                                    +10.2 % (+8.2 ps)
==========  =======  ==================================================================  =================

sky130_fd_sc_hd__fa_1 drives each output through an inverter of its own, and still the delay of its
B and CIN pairs to SUM follows COUT's load: with SUM at its smallest load index and COUT at its
largest, B->SUM misses by 1.03 times the bound and CIN->SUM by 1.10 times (+5.51 %, +50.62 ps) at
ss_n55C_1v60, and CIN->SUM by 1.02 times at ff_125C_1v95 and 1.0001 times at tt_n55C_1v80, in
``make lib KIT=sky130hd CORNERS=all``. Both pairs therefore leave fa_1's library at every corner,
and its A pairs and COUT pairs stay (0.95 times at worst). fa_1 is characterised outside CI, and its committed cell (section 17.4) carries
neither pair.

The CON pairs' delay holds, and their slew misses the arc bound at CON's smallest load index with SN
at its largest, by up to 2.32 times the bound (A->CON from a 320 ps input); at CON 1.44 fF it still
misses by 1.51 times, and at CON 2.88 fF it holds, 0.79 times at worst, in other-load runs of every
CON state from 5 ps and 320 ps with SN at 46.08 fF on the CI build. The slew miss is the receiver's coupling that a table of one output's load cannot
carry. It stands on signoff/pending as a listed case (plan:case:fax1_con_slew), and the chain
fa_con_light judges it over a whole path (section 12).

6. Measurement
==============

Delay runs from the input crossing at input_threshold_pct to the first output crossing at
output_threshold_pct after the edge starts. The slew is the time between the output's slew
thresholds divided by slew_derate_from_library. Every trip point, including the driven input's slew
pair that sets the length of its ramp, is the one that the resolver gives for that pin of the cell
in its shipped library (section 11); the kit's libraries set them at library level only (10/90 for
slew, 50 for delay), so every pin takes the library's values. Crossings are interpolated linearly between samples.
Pin capacitance is the charge drawn from the input's source from the start of the edge to the end of
the run, divided by the supply, with the output at the kit grid's middle load and the input at its
middle slew, for each edge. ``capacitance`` is the mean of rise and fall.

7. Grid and held-out points
===========================

The kit grid (seven slews, seven loads) is simulated for every side state. Then, for each arc and
output edge, the side state slowest at the grid centre is simulated at the arithmetic midpoint of
every interval and compared with bilinear interpolation. Where an arc has more than one side state,
every state is simulated at the midpoints and the default table is checked there too, because its
envelope bends where the largest state changes. Where delay or slew errs by more than half of the
arc bound (2.5 % or 1 ps), the midpoint values are added to the cell's grid and the new rows and
columns are simulated for every side state. A default table that errs is refined only across the
axis on which its largest state changes within the interval, or across both where it changes on
both or on neither. The pass runs at most twice.

Four held-out points per table lie at 0.3 and 0.7 of the log intervals of the kit grid: in the
first interval of both axes, in the last of both, and in two middle intervals. They are simulated
directly and compared with the written table. The gate is 5 % or 2 ps, whichever is larger, for the
worst point of every table (``make check-heldout``). A cell that misses is left out of the merged
library and must stand on signoff/pending by name.

8. Cache
========

Every point is cached in build/cache/ under a SHA-256 key of the rendered deck (include paths taken
out), the text of the cell's own subcircuit and its PM\_ subcircuits (for sky130, the extracted
subcircuit), the model file and OSDI bytes (for sky130, the top file of the combined models, whose
section stands in the deck),
the thresholds and derate, the measurement version, the ngspice version and the point. The point's
part holds the exact ``alterparam`` values of its first attempt and its ``tran`` line with the print step, stop time and maximum step. A changed transistor therefore
re-simulates its own cell only, and a change of run control misses every key that it touches.
Because a point's run control depends on the point alone, a build that takes part of its points
from the cache writes the same tables as a fresh one.

9. Liberty
==========

Each file holds the header's thresholds, derate and units, the corner's operating conditions, the
cell's area from the LEF, the pg_pins of the kit's supply, ground and body ports (VDD and VSS for
ASAP7; VPWR, VGND and the wells VPB and VNB for sky130, with their voltage_map), the input
capacitances, each output's function and the
timing groups with related_pin, timing_sense, timing_type, ``when``, cell_rise, cell_fall,
rise_transition and fall_transition, less the pin pairs that section 5 leaves out. No normalized_driver_waveform is written, because the tables
are made with a straight ramp. Leakage and internal power are not written. Pins are written by name,
timing groups by related pin and then ``when``. A cell that build/limits/CORNER.json names carries
max_transition on its input pins and max_capacitance on its output pins, in the library's units
(section 18), and no other cell carries either.

10. Verification
================

The checks below run in ``make test``.

============================  ====================================================================
Check                         Fails when
============================  ====================================================================
``pytest``                    a unit test of kit names, header, netlist, measurement, lookup,
                              logic, cache, run control, envelope or writer fails; the BUFx8
                              point differs from the standalone reference deck by more than
                              0.15 ps; INVx1's written pin capacitance differs from a second
                              simulation by more than 5 %; FAx1 or MAJIxp5 is not within 1 % of
                              a rail at the DC operating point of a vector at the largest load
                              (tt_0p70v_25c and ss_0p63v_m55c), or a stub of an output off its
                              rail is taken; one of three MAJIxp5 R tables (ss_0p63v_m55c C->Y
                              and B->Y, tt_0p70v_25c C->Y), committed or built, misses a plain
                              ngspice run from the DC operating point by more than 5 % or 2 ps;
                              the damaged INVx1 moves by less than the arc
                              bound; XOR2xp5 R at ff_0p77v_125c gives other tables with half of
                              its cache entries deleted; one of four fast-edge points fails to
                              simulate or differs by more than 0.25 ps of delay from a 0.5 ps
                              step run; one of four off-grid default-arc slews misses the
                              written table by more than 5 % or 2 ps without a pending row; a
                              case of the threshold resolver fails; or a slew that OpenSTA
                              converts in a trip-point case differs by more than 0.5 % from the
                              ratio that the OpenSTA column predicts; or an audit case fails
                              (range flags on and just past each index edge, the earliest stage,
                              the false-arc mark, the assigned slews, the kit-index lookup, the
                              labels of the case chains, the re-run deck's options line and the
                              direct run against ``wiretrip point``); or a case of the chain
                              generator (one seed, one file; marks and propagation against
                              OpenSTA) or of the summary (bin counts, median and worst, inputs)
                              fails; or a sky130 case fails (kit files missing, garbled or naming
                              nokit, the tt header, the extraction of inv_1 against its hand sum,
                              fa_1's grids, a written inv_1 table and the committed sample's
                              inv_1 delay and slew, read back in ps and fF, against a plain
                              ngspice deck in seconds and farads within 2 %, the sample's inv_1
                              pin capacitance in fF, a copy of the sample whose header says 1ps
                              or 1fF read 1000 times smaller and failing the lookup on an
                              OpenSTA chain of the sample, a missing or garbled unit, the
                              two-stage report_dcalc case of DR-33, the step study's picks,
                              fa_1's grids at the six mission corners against the kit file of
                              each one's process, one inv_1
                              entry at ss_n55C_1v60 and at ff_125C_1v95 against a plain ngspice
                              deck within 2 % where the same deck at 25 C differs by more than
                              5 %); or a run-control case fails (just inside and just past each
                              floor of both kits, a missing or garbled ``[run]`` figure, the
                              settling study's step rate against ``wiretrip point``); or a
                              limits-check case fails (points off the candidates and held
                              values on both axes, just inside and just past 5 % and 2 ps, a
                              missing or garbled limits file, a cell missing from the library,
                              the points against ``wiretrip point``, and a copy of the limit
                              rule patched with tests/cases/limits/no_smaller_clause.patch
                              whose limits must fail the check on a made-up error table where
                              the rule's own pass, DR-49); or an other-load case fails (the arc
                              bound just inside and just past on both sides of 40 ps, the worst
                              in both orders, a missing or garbled run, a pair that leaves at
                              one corner leaving at every corner, the writer and the held-out
                              check without the pair, the pair's pending name, FAx1's three SN
                              pairs left out of the CI build, and its B->SN run with CON at
                              46.08 fF against a deck of its own from a DC operating point within
                              0.5 %); or a
                              committed report or the first line of chains/generated.toml names
                              an absolute folder
``make check-heldout``        a written table misses 5 % or 2 ps at a held-out point (run for
                              both kits, the floor taken in ps through the header's time unit),
                              a table of a left-out pin pair is written, or a left-out pair has
                              no pending row naming it (section 5)
``make check-limits``         a delay or slew of any written table misses 5 % or 2 ps at a
                              held-out point of the limits, a direct run fails, or no point is
                              judged, or build/limits/CORNER.json is missing or garbled or names
                              a cell or pin that the merged library lacks (tt_0p70v_25c and
                              tt_025C_1v80). Each pin with a limit above its last index has a
                              point at 0.7 of the way from the last index to the limit, with the
                              other axis halfway between its middle (index n // 2) and last
                              index, on every arc from or to it, and every arc whose input and
                              output both have one has a point at 0.7 of the way to both. The
                              points are placed from the limits and indices alone, and a point
                              that falls on a candidate or held value of the derivation fails.
``make paths``                a chain cannot be read or timed (OpenSTA warning or error, a
                              path whose start, end or stage count differs from the chain, a
                              stage whose kept arc is not the one whose ``when`` holds), a
                              chain's range mark disagrees with its sensitised run, the
                              trip-point chain misses its boundary check, or a chain that
                              holds a left-out cell or pin pair has no pending row naming it
``make audit``                a stage table is missing or garbled, a simulated run has no SPICE
                              figures, a re-run cannot be timed or simulated, or an assigned slew
                              is not indexed by report_dcalc or measured in the SPICE re-run
                              within 0.5 % or 0.1 ps
``make check-paths``          a chain marked in range misses SPICE by more than 10 % over the
                              whole path on either edge of its sensitised run, is not judged
                              without a pending row naming its left-out cell or pin pair, or no
                              chain is judged
``make report``               a run record, stage table, audit table or signoff report is missing
                              or garbled, or a figure is not a number (written to build/report/)
``make check-dcalc``          the own lookup misses report_dcalc by more than 0.5 % or 0.1 ps
                              at a stage of a sensitised run, or no stage is judged
``make check-formats``        OpenSTA prints a warning or error reading a written Liberty
                              file or a chain's SPEF, or no SPEF is found
``make thresholds``           a merged library, a threshold value or a cell cannot be read
                              (the trip points of every arc are written to
                              build/thresholds/CORNER.txt)
``make check-map``            Yosys cannot map the adder onto the written cells, or OpenSTA
                              prints a warning or error timing it (tt_0p70v_25c and
                              tt_025C_1v80)
``signoff run``               SIGNOFF FAIL of wiretrip.toml, wiretrip_extremes.toml,
                              sky130hd.toml or sky130hd_extremes.toml: liberty, logic, arcs,
                              reference, rebuilt or faults
``wiretrip check pending``    an accuracy gate stands on signoff/pending
============================  ====================================================================

Eight faults are planted by signoff in a copy of the project: the fin length of INVx1's M0 doubled
in build/netlist/R.sp (caught by signoff's arcs check), the slew measured at 10/90
(tests/test_measure.py), the lookup clipped to the table edge (tests/test_nldm.py, and
``wiretrip check dcalc`` on the chains that overrun their tables), the library
group asked before the pin group (tests/test_thresholds.py), an OpenSTA column that takes
pin-level trip points (tests/test_thresholds_sta.py), a whole-path bound of 20 %
(tests/test_pathsim.py) and the inherited and independent labels swapped (tests/test_audit.py, on
the case chains of tests/cases/audit, whose labels were read from their OpenSTA reports).
signoff/sky130hd.toml plants three more: fa_1's outputs on one grid (tests/test_sky130.py), the
held-out error taken in the library's unit (tests/test_checks.py) and report_dcalc read without
the library's units (tests/test_units.py).

11. Trip points
===============

wiretrip/thresholds.py resolves every trip-point attribute of every pin on its own: the input and
output delay thresholds and the lower and upper slew thresholds, for rise and for fall. The
precedence is the one that the PDVerse STA Mentor Guide gives on trip points, slew and the
extrapolation chain (section Technical Explanation).

====  ============================================  =======================
Rank  Source                                        Printed as
====  ============================================  =======================
1     pin group of the cell in its library          ``pin``
2     library group of the cell's library           ``library``
3     first library on the link path that sets it   ``link:NAME``
4     20/80 for slew, 50 for delay                  ``default``
====  ============================================  =======================

A cell belongs to the first library on the link path that holds it, as linking binds it. A slew
pair is invalid when a value lies outside 0 to 100 exclusive or the lower is not below the upper
(0/100, 0/99.999, 0.001/100, 50/50 and 60/40 are invalid; 0.001/99.999 stands). An invalid pair
falls back to 5/95, as the PDVerse STA Mentor Guide, Question 39 gives (section Technical
Explanation); a delay threshold outside 0 to 100 exclusive falls back to 50. Both are printed as
``fallback``. A missing file, a value that is not a number and a file that does not parse stop the
command with an error that names the file and, where there is one, the attribute.

``wiretrip thresholds --lib A.lib [--lib B.lib ...] [--cell NAME ...]`` reads the libraries in link
order and prints one row per arc (cell, related pin, pin, input and output edge): the delay
thresholds at the input and the output, the slew pair at the input (the table's index) and at the
output, each with its source, then the values that OpenSTA 3.1.0 applies, and a ``*`` where the two
differ. ``make thresholds`` runs it on the merged library of every corner of the build.

OpenSTA 3.1.0 applies the library-level values of the cell's own library, or 20/80 and 50 where
that library sets none; it ignores pin-level slew and delay thresholds without a warning, and takes
a 0/100 pair as it stands with Warning 1147. Between two libraries it scales a slew by the ratio of
their library-level slew spans and shifts the delay by the slew times the difference of their delay
thresholds over the driver's span; the port counts as a pin of the first library read. Each
behaviour is timed in tests/test_thresholds_sta.py on two INVx1 stages made from the committed
tt_0p70v_25c sample (tests/cases/thresholds/sta), and the figures are in the design review, DR-23.

12. Chains in OpenSTA
=====================

chains/chains.toml holds the chains of both kits, a corner naming its kit: per chain its corner, its
range mark at that corner (``in``: every stage inside its table in the sensitised run on the merged
library; ``overrun``: at least one stage outside), for an overrunning chain the path edges on which
it overruns (``overrun_on``: rise, fall or both, DR-51), the input transition, and per stage the
cell's full kit name, the driven input, the output (for FAx1), the ties of the side inputs and the
lumped load of the stage's output net beside the next stage's pin. The last stage's load is set on
the output port with set_load. An FAx1 stage may set ``other_load``, the capacitor on its other
output. A chain has 3 to 8 stages; an unknown cell, an input that the cell lacks, a negative load,
an ``other_load`` that is negative, not a number or on a cell of one output, ties that do not name
exactly the side inputs or that block the driven input, and a chain of 2 or 9 stages stop the read
with an error that names the chain.

=============  ==============  =========  ==========================================================
Chain          Corner          Mark       Stages (driven input; ties)
=============  ==============  =========  ==========================================================
mix_a          tt_0p70v_25c    in         INVx1 R, AOI22xp5 R (A1; A2=1 B1=0 B2=0), XOR2xp5 SL
                                          (A; B=0), MAJIxp5 R (A; B=1 C=0), OAI21xp5 L (A1; A2=0 B=1)
mix_b          tt_0p70v_25c    in         BUFx8 SL, MAJIxp5 R (B; A=0 C=1), XOR2xp5 R (B; A=1),
                                          AOI22xp5 R (B2; A1=0 A2=1 B1=1)
fa_sn          tt_0p70v_25c    in         INVx1 L, FAx1 R (A to SN; B=0 CI=0), XOR2xp5 L (A; B=1)
fa_con         tt_0p70v_25c    in         BUFx8 R, FAx1 R (CI to CON; A=1 B=0), AOI22xp5 R
                                          (A1; A2=1 B1=0 B2=1), INVx1 SL
fa_ripple      tt_0p70v_25c    in         INVx1 R, FAx1 R (A to SN; B=1 CI=0) into 0.5 fF with CON at
                                          2.3 fF, INVx1 R: one bit of a ripple adder
fa_heavy_con   tt_0p70v_25c    in         INVx1 R, FAx1 R (B to SN; A=0 CI=1) into 1.5 fF with CON at
                                          30 fF, INVx1 R
fa_con_light   tt_0p70v_25c    in         INVx1 R, FAx1 R (A to CON; B=1 CI=0) into 0.3 fF with SN at
                                          46 fF, INVx1 R
over_aoi       tt_0p70v_25c    overrun    INVx1 R, AOI22xp5 R (A1) into 40 fF, BUFx8 L, XOR2xp5 SL
over_xor       tt_0p70v_25c    overrun    OAI21xp5 SL (B), XOR2xp5 R (B; A=0) into 30 fF,
                                          MAJIxp5 R (C), INVx1 R, AOI22xp5 R (B1)
trip           tt_0p70v_25c    in         four INVx1 R; stage 2 drives 34.5 fF and moves onto the copy
ext_ss         ss_0p63v_m55c   in         BUFx8 R into 5 fF, XOR2xp5 R (A; B=0), MAJIxp5 R (A; B=0 C=1)
ext_ff         ff_0p77v_125c   in         as ext_ss
trip_hd        tt_025C_1v80    in         nand2_1 (A; B=1), inv_1 into 120 fF, inv_1 on the copy,
                                          maj3_1 (A; B=1 C=0), o21ai_1 (A1; A2=0 B1=1)
sky_in_a       tt_025C_1v80    in         inv_1, nand2_1 (A; B=1), xor2_1 (A; B=0), o21ai_1 (A1;
                                          A2=0 B1=1)
sky_in_b       tt_025C_1v80    in         buf_8 into 60 fF, maj3_1 (B; A=0 C=1), inv_1, xor2_1 (B;
                                          A=1), nand2_1 (B; A=1)
sky_slew       tt_025C_1v80    overrun    nand2_1 (A; B=1), inv_1 into 160 fF, xor2_1 (A; B=0),
                                          inv_1; rise only
sky_load       tt_025C_1v80    overrun    inv_1, o21ai_1 (A1; A2=0 B1=1) into 120 fF, nand2_1 (A;
                                          B=1), inv_1; both edges
full_a         all nine        in         INVx1 L, AOI22xp5 SL (A1), XOR2xp5 R (A; B=0), MAJIxp5 L
                                          (A; B=1 C=0), OAI21xp5 SL (A1; A2=0 B=1), FAx1 L (A to SN)
full_b         all nine        in         BUFx8 L, FAx1 SL (CI to CON; A=1 B=0), XOR2xp5 SL (B; A=1),
                                          MAJIxp5 R (C; A=1 B=0), AOI22xp5 L (B2)
full_over      all nine        overrun    INVx1 SL, XOR2xp5 L (A; B=0) into 30 fF, MAJIxp5 SL (B),
                                          OAI21xp5 R (B)
full_slew      all nine        overrun    INVx1 L, FAx1 R (A to SN; B=1 CI=1) into 42.4 fF, AOI22xp5
                                          SL (A2), NAND2xp5 R (A; B=1), INVx1 L into 50 fF
full_below     all nine        overrun    INVx1 SL into NAND2xp5 R pin A alone, NAND2xp5 R, MAJIxp5
                                          L (A; B=1 C=0), INVx1 R into 0.3 fF
=============  ==============  =========  ==========================================================

The first fourteen are timed in CI (``ci = true``). The cells of the sky130 chains are listed
without their sky130_fd_sc_hd\_\_ prefix, and they use the six cells of the sky130 CI sample only. A
small sky130 cell's rising output at its own last load index already passes the 1.5 ns slew index
(inv_1 1.92 ns, nand2_1 1.78 ns, o21ai_1 1.75 ns, xor2_1 1.68 ns in the written tt tables) while the
falling one stays under 0.9 ns. sky_slew therefore drives a net inside inv_1's load index (164 fF
against 181 fF), and xor2_1 reads its 1.74 ns rise past its slew index on the rising path alone.
sky_load drives 122 fF from o21ai_1, past its 80.6 fF index, on both edges (DR-51). full_a, full_b,
full_over, full_slew and full_below are defined once with a list of corners and a mark per corner,
and give chains NAME_CORNER; they need the full library (``make lib CORNERS=all``) and are timed
with ``make paths`` on that build. full_slew and full_below repeat the audit's case designs of
tests/cases/audit at every corner.

chains/generated.toml (ASAP7) and chains/generated_sky130hd.toml hold the chains that the summary's
histograms need, drawn by ``wiretrip chains generate --kit KIT --seed N`` (``make generate-chains``)
from the merged library of each corner of the kit whose library is written, and committed with a
first line that names the command, its kit and its seed. The written corners are the ``[[corner]]``
entries of the kit's library configuration, which the kit file's ``[chains] library`` names
(signoff/asap7_mission.toml, signoff/sky130hd_library.toml). A corner of the kit that the
configuration leaves out gets no chains, and naming one is an error. Each left-out corner must have
a ``NAME:liberty:CORNER/present`` row of signoff/pending, NAME being the configuration's file name
without .toml, and no written corner may have one. Either disagreement, and a missing or unreadable
configuration, stops the command with an error that names the corner or the file. The draw
depends on the seed and the libraries alone, and its cells, counts, input transitions and least net
come from the kit file's ``[chains]`` table. ASAP7 gets seven chains per corner in each flavour
class, R, L, SL and mixed (at least two flavours), five in range and two overrunning. sky130 has one
flavour and gets twelve per corner, nine in range and three overrunning, with an input transition
of 40 ps to 400 ps and at least 1 fF of capacitor per net.
The rules below are ASAP7's:

=================  ===========================================================================
Part               Rule
=================  ===========================================================================
Stages             3 to 8, each a cell of the class's flavours; more than half are mission cells
                   (the others INVx1 and NAND2xp5); the driven input, the output (FAx1) and a
                   side state that passes the input are drawn
Input transition   10 ps to 80 ps, drawn on a log scale
In range (five)    each net's total load (its capacitor plus the next pin) drawn on a log scale
                   between the driving table's first and fourth load index, and never less than
                   0.2 fF of capacitor
Overrun (two)      one stage before the last is AOI22xp5 or XOR2xp5 and drives 0.7 to 1.5 times
                   its largest load index
Mark               from the project's own propagation through the enabled arcs of the merged
                   library: the chain's input transition at u1, each table slew handed on, each
                   load the capacitor plus the next pin's rise or fall capacitance; ``in`` when
                   every stage is at least 2 % inside both indices on both edges, ``overrun`` when
                   one is at least 2 % outside; a chain in between is drawn again
=================  ===========================================================================

The 2 % margin keeps a mark away from an index edge, where a rounding in OpenSTA could turn it. The
generator writes ``overrun_on`` from the same propagation, and chains/generated.toml, drawn before
that, names no edges; a chain without ``overrun_on`` is checked for an overrun on either edge.
On the committed tt_0p70v_25c sample the propagation gives the slew and load that report_dcalc
indexed at every stage of a drawn chain within 0.5 % or 0.1 ps, and ``make paths`` fails where
OpenSTA's sensitised run contradicts a mark, as for chains/chains.toml.

``make paths JOBS=N`` (``wiretrip paths -j N``) reads every chain file and runs one chain and
corner per worker, in one worker pool per kit. Each worker holds one libngspice session on one
thread and its own run folder (build/run/paths/KIT_wN). build/paths/chains.csv is written in the order of the chain files whatever
finishes first, and build/paths/run.json records the command, commit, start, wall and CPU time and
workers of the run.

``make paths`` writes build/paths/CHAIN/CHAIN.v and CHAIN.spef. Every net carries its lumped load
as \*CAP at the driver and a 1 mOhm \*RES from the driver to each load pin and port, because OpenSTA
reads a C-only net as a total that already holds the receivers' pins and drops the port load (design
review DR-9). The other output of an FAx1 stage carries its ``other_load`` where the chain sets
one, and otherwise the path output's total load, net and receiver pin, which is the only condition
that the FAx1 tables are made in. SN's timing fails the whole-path bound when CON carries a load
unlike SN's, because SN switches through CON and its table then gives up to three times its delay
(section 5), so FAx1's pairs to SN are left out of the library and no chain is timed through
SN until the FAx1 model follows CON's load. fa_ripple and fa_heavy_con load CON unlike SN and fa_con_light loads SN unlike CON.
sta/time_chain.tcl reads the merged library, the Verilog and the SPEF, sets the input
transition and the output load, and writes report_dcalc -digits 6 for every stage and report_checks
for the rising and the falling input, twice:

* tied: the side inputs are constants in the netlist, as a design team times it;
* sensitised: every timing edge whose ``when`` is false under the ties, and the default arc, is
  disabled with set_disable_timing, so one arc per stage stays enabled (DR-10).

OpenSTA's warnings and errors are errors, and each timed path must run from chain_in through every
stage's driven input and output to chain_out (DR-11). A chain that holds a cell left out of the
merged library, a stage whose pin pair was left out (section 5), or a stage whose enabled ``when``
arc was left out, is not timed and is listed with that miss, and its note names the cell or the
pair (left out: FAx1_ASAP7_75t_R/A->SN). Every chain through FAx1's SN is so listed, fa_ripple and
fa_heavy_con among them. build/paths/CHAIN/stages.csv keeps per run, input edge and stage the library that
report_dcalc names, the enabled ``when``, the edges, the driving stage's output slew, the slew and
load that report_dcalc indexed, the path's delay and slew, report_dcalc's table delay and slew, the
table's index limits, whether the stage lies inside them and the arrival at chain_out.
build/paths/chains.csv lists every run and edge of every chain with its out-of-range stages, and
every chain that was not timed with its reason.

The sensitised run also writes ``report_check_types -max_slew -max_capacitance -violators -digits 6``
to build/paths/CHAIN/check_types.txt, in ps and fF. OpenSTA lists each pin past its written limit
once, on its worse edge, and nothing for a pin without a limit. The report is kept for the record
and never gated, and ``make paths`` prints the chains that it names. A missing report, a line that
is not one OpenSTA 3.1.0 writes, a row whose slack is not its limit less its value and a pin listed
twice under one check fail the chain.

A trip-point chain is timed a second time with one stage moved by replace_cell onto
build/paths/CHAIN/tripcopy.lib, a copy of the merged library named tripcopy (DR-24, DR-25, DR-48).
Every pin of the copied cell keeps the merged library's library-level slew pair, at which its tables
were measured, as a pin-level pair. At library level the copy takes the pair of the kit file's
``[trip_copy] library_slew``. OpenSTA converts a slew between two libraries by their library-level
spans alone, so a kit pair whose span equals the merged library's on either edge is refused with an
error. A missing or garbled kit pair stops the kit file's read. The pairs of each kit and the ratios
that OpenSTA's column of the resolver predicts are listed below.

==========  ======  ==============  =============  ===============  =================
Kit         Header  Copy (library)  Into the copy  Out of the copy  Chain (copied)
==========  ======  ==============  =============  ===============  =================
asap7       10/90   20/80           0.75           4/3              trip (stage 2)
sky130hd    20/80   10/90           4/3            0.75             trip_hd (stage 3)
==========  ======  ==============  =============  ===============  =================

At both boundaries the slew that report_dcalc indexed must equal the driving stage's output slew
times that ratio within 0.5 % or 0.1 ps. The check takes the slew of the driving stage's enabled
arc, while a tied run hands on the largest slew of every arc (DR-10). The copied stage and the stage
before it therefore have one arc each.

Each chain is placed so that the enlarged side of the conversion overruns its table while the run
on the merged library stays inside. In trip the copied stage drives the next INVx1 at 0.75 to 1 of
its 320 ps slew index, and 4/3 takes that input past the index. In trip_hd the second stage drives
the copied inv_1 at 1299 ps on the rising path, 0.87 of its 1.5 ns index, and 4/3 gives 1732 ps. No
sky130 CI cell gives both edges in that band at a load inside its own table (nand2_1 comes closest
with 1.50 ns rising and 1.12 ns falling at 142 fF), so trip_hd overruns on the rising path alone.

``wiretrip check dcalc`` evaluates wiretrip/nldm.py on the written table of each sensitised stage's
enabled arc at the slew and load that report_dcalc indexed, and compares it with report_dcalc's
delay and slew: 0.5 % or 0.1 ps at every stage, extrapolated ones included (DR-14).
``wiretrip check formats`` has OpenSTA read every written Liberty file on its own and every chain's
SPEF on its libraries.

13. Chains at transistor level
==============================

``make paths`` also exports the rising and the falling path of every chain's sensitised run with
write_path_spice, with the kit's supply ports as its power and ground. OpenSTA 3.1.0 cannot read
the kit's extracted subcircuits (Error 1605, design review DR-8), so it is given the kit's stub
file, which holds only the .subckt line and ports of every cell: build/netlist/stubs.sp for ASAP7
(every cell in every flavour) and build/extracted/stubs.sp for sky130. wiretrip/pathsim.py then
writes the deck that is simulated, build/paths/CHAIN/sensitised/sim_EDGE.sp:

* the title, the options line of wiretrip/spice.py, the corner's model line (ASAP7's model card,
  sky130's combined file and section), the kit's netlists in place of the stubs
  (build/netlist/all.sp, the three prepared netlists, or build/extracted/all.sp, the extracted
  netlists that the sky130 tables were made from), and the corner's temperature (DR-28);
* the stages and stage subcircuits as OpenSTA wrote them, their supplies and ties DC sources, and
  every body port (sky130's VPB and VNB) tied to its rail by a 0 V source, as in characterisation;
* the input source, held at its start level from the DC operating point for 20 ps and then ramped
  over the full swing that the resolver's slew pair of the first stage's input gives for the
  chain's input transition (checked against OpenSTA's own ramp within 1 %);
* the output port's load from set_load and, on an FAx1 stage's other output, its ``other_load`` or
  the path output's total load, neither of which write_path_spice writes;
* a .save of every pin on the path.

Before simulation every tie in the exported deck is checked against the ``when`` of the stage's
enabled arc and against the chain's ties; a mismatch is an error that names the stage. The deck is
run with the kit's maximum step (2 ps for ASAP7, 10 ps for sky130) from the chain's DC operating
point, as a characterisation run starts (section 4). An ASAP7 deck runs in
the worker's libngspice session. libngspice reads sky130's model file slower each time one session
reads it again (4.4, 12.4, 21.3 and 42.3 s for one deck read four times in a session, measured
here), so a kit file may set ``one_deck_per_session`` and sky130's does: each of its chain decks
runs in an ngspice process of its own (``python3 -m wiretrip.pathsim``), which hands back the
vectors or ngspice's error, and gives the same vectors as a session to the last bit
(tests/test_pathsim.py). The stop time after the edge is the path's STA delay plus three times its
largest slew plus 200 ps. A run whose path pins are not within 1 % of their rails at the edge is an
error at once, since no longer start would change a DC operating point; one whose pins have not
settled by the stop time is run again with four times the time after the edge, and a second
failure is an error. A run taken again is written in the note column of build/paths/chains.csv and named in
reports/paths.md.

A chain deck that ngspice stops with "Timestep too small" before its own stop time is run once more
with ``chgtol=1e-16`` left out of the options line, so that ngspice's default applies, and with
nothing else changed. The retry deck is written beside the first as sim_EDGE_chgtol_default.sp, and
the note column gives the retry with the time and node of the first stop. A deck that stops on the
retry too is an error that names the chain, the edge and the node, and the chain is listed as not
simulated. The node is the one that ngspice names, which need not be the cause. In
gen_tt_0p70v_25c_l_06 ngspice names xstage2.xu1.noxref_8 also for a stop that a broken source
elsewhere in the deck causes. ``wiretrip chgtol`` simulates chosen chains with both options lines and gives the largest
stage difference per chain and edge (reports/chgtol.txt). On the ASAP7 CI chains the default moves
a stage by up to 0.18 ps in delay and 0.45 ps in slew, and on the 25 simulated ff_0p77v_m55c chains
of the nine-corner build (50 paths) by up to 0.40 ps in delay and 1.01 ps in slew, so a retried
chain's figures are not those of the options line to within 0.1 ps. On the nine-corner build at
0d63ffd, whose chains start from the DC operating point, no path stopped and none was run again
(reports/paths.md).

Each stage's delay runs from its input pin's crossing at the input threshold to its output pin's
crossing at the output threshold, and its slew is the time between the output pin's slew thresholds,
all as the resolver gives them for that stage's pins in that run's libraries. The one SPICE run of a
chain is compared with every timing of it: (STA - SPICE) / SPICE and the difference in ps per stage
(build/paths/CHAIN/stages.csv) and for the whole path from chain_in to chain_out
(build/paths/chains.csv). ``wiretrip check paths`` is the gate: the sensitised run of every chain
marked in range must lie within 10 % on both edges. Tied runs, overrunning chains, the trip-point
chains' runs with the copy and out-of-range stages are printed with their error and not gated; each
trip-point chain's cost of OpenSTA's trip points is printed per stage and over the path.
``wiretrip report-paths`` (``make paths-report``) writes reports/paths.md from a build.

The three chain reports (reports/paths.md, reports/audit.md and reports/summary.md) give each kit
of the build's chains a numbered section of its own, ASAP7 first, in the order of the kit files.
A build with chains of one kit gives that section alone, and a chain at a corner that no kit file
describes fails the command with its name. Each section names the kit's corners and states the
temperature range of the kit's tables from its kit file (0 C to 100 C for ASAP7, -40 C to 100 C for
sky130), so every 125 C and -55 C figure is marked as extrapolated. A sky130 corner reads the
shipped library of its process's kit corner, so each sky130 section also gives the kit median that
each of its corners carries from that kit corner and names the corners whose kit corner lies
beyond the bound (ss and ff, section 17.4). The median is read from the signoff reports given
(``--signoff``, by default every report.json under build/signoff/ for reports/paths.md), and a
needed median that none holds, or one given twice with two values, fails the command. The bound is
the limits' reference_plain_pct or reference_extracted_pct of the configuration that made the
report, signoff/NAME.toml and the files it includes for build/signoff/NAME/report.json. A median
whose configuration sets no bound, and two reports of one kit with two bounds, fail the command. In
reports/paths.md a kit's section holds its whole paths, the worst in-range path per corner, the
whole-path gate's count of judged chains and paths beyond 10 %, the lookup of every sensitised
stage against report_dcalc as ``wiretrip check dcalc`` makes it (per corner, over the chains of
build/paths/chains.csv) and its trip-point chains.

The samples of every probed pin over its transition window are written to
build/paths/CHAIN/waves_EDGE.txt (seconds and volts, never committed), so that the audit can replay
a stage's input without simulating the chain again (DR-39). A pin's window runs from its last
sample within 1 % of vdd of its starting rail before it first leaves that rail, to the first sample
from which it stays within 1 % of its final rail to the end of the run.


14. Extrapolation audit
=======================

``make audit`` (``wiretrip audit``) reads the stage tables and build/paths/chains.csv of every
timed chain and writes build/audit/stages.csv, one row per chain, run, edge and stage, and
build/audit/chains.csv, one row per chain, run and edge. It covers every run (tied, sensitised and,
for the trip-point chain, tied_copy and sensitised_copy) on both edges.

A stage is out of range when the slew that report_dcalc indexed or the stage's load lies below the
smallest or above the largest index value of the table that report_dcalc used. A value on an index
edge is in range. Each flag gives the axis, the side, the value, the index limits and the stage's
delay and slew error against the chain's SPICE run. A stage of a tied run is marked as taking a
false-arc slew when its indexed slew differs from that of the sensitised run on the same libraries
(tied against sensitised, tied_copy against sensitised_copy) by more than 0.5 % or 0.1 ps (design
review DR-32).

The earliest out-of-range stage of each run and edge is named, and the run is timed again in
OpenSTA with set_assigned_transition:

=====================  ==========================================================================
Earliest stage         Assigned slew
=====================  ==========================================================================
slew out of range      its own input pin: the nearest edge of its slew index
load out of range      the next stage's input pin: the earliest stage's transition table at its
                       clamped input slew and the nearest edge of its load index, limited to the
                       next table's slew index (DR-31; chains.csv marks the limit)
both out               both of the above
=====================  ==========================================================================

The table of a load-axis origin is that of its enabled arc in every run, so a tied run takes the
same table as the sensitised run and not the largest slew of the pin pair's arcs that OpenSTA hands
on.

A later stage that was out of range and is back in range in the re-run is inherited, one still out
is independent, and one that is out only in the re-run is listed as new with no label. A stage out
on the load axis only, with no stage after it, is not re-run. The SPICE re-run deck is the exported
sensitised path with the stages before the deepest assigned pin left out and that pin driven from
an ideal ramp, whose full swing comes from the pin's resolved slew thresholds in the run's
libraries. It takes the options line, maximum step, start from the DC operating point and retries
of section 13
(build/audit/CHAIN/MODE_EDGE/rerun_*.sp). Every stage keeps its figures of both runs, and the
re-run's path is taken from the assigned pin to chain_out.

The assigned slew is checked twice: report_dcalc must index it at its pin, and the slew that the
SPICE re-run measures there must equal it, both within 0.5 % or 0.1 ps. A miss, a garbled or
missing stage table, a row whose in-range mark disagrees with its own limits, a simulated run
without SPICE figures and a re-run that cannot be timed or simulated fail the command.

Every stage row also carries a ``limit`` column, worked out from the written limits of the library
that report_dcalc names for it. The indexed slew is compared with the max_transition of the stage's
input pin and the load with the max_capacitance of its output pin, both read in ps and fF whatever
the library's units:

=============  ===================================================================================
Limit          Stage
=============  ===================================================================================
within         at least one of the two pins carries a limit, and no value lies past its limit (a
               value on its limit is within)
beyond         a value lies past its limit; the column names each such pin and limit
               (``beyond u3/A max_transition 1500 ps``), so a stage beyond one limit and within
               the other is beyond
no limit       neither pin carries a limit
=============  ===================================================================================

A limit that is not one positive number, a limit given twice and a limit on a pin of the other
direction fail the audit and name the cell and pin. The column is reported and never gated, and
``wiretrip audit`` prints every beyond stage of the sensitised runs.

Every extrapolated stage of the sensitised runs is also simulated alone at its indexed slew and
load, with the side state of its enabled arc and the run control of ``wiretrip point``, one worker
per cell and corner. The written table and the table at the kit's own index values only (the
written table at those indices, with the same linear extrapolation) are looked up at the same
point, and both are compared with that direct run, with the chain error beside them (DR-29, DR-35).
Extrapolated stages are reported and never gated.

``make test`` runs the audit on the CI chains with its re-runs and direct runs simulated. The
nine-corner audit runs outside CI on the build of ``make lib CORNERS=all``, and
``wiretrip report-audit --command "..."`` (``make audit-report``) writes reports/audit.md from it,
with the audit's figures in a section per kit (section 13).


15. Where a stage's error comes from
====================================

A stage's error is report_dcalc's figure less the chain's SPICE figure. The audit prices what makes
it up on every simulated stage of the sensitised runs and of the trip-point chain's
sensitised_copy run, on both edges, in range or not. Each stage is simulated alone three times with
the characteriser's deck, options line, maximum step, start from the DC operating point and side
ties, and every output
of the cell (both for FAx1) is loaded with the load that report_dcalc indexed for that stage and
edge, the net's capacitor plus the receivers' pin capacitance (DR-38):

===  ============================================================================================
Run  Input
===  ============================================================================================
A    a ramp at the slew that report_dcalc indexed
B    a ramp at the slew that the chain's SPICE run measured at the stage's input pin, at that
     pin's resolved slew thresholds
C    the chain's own input waveform at that pin, replayed from build/paths/CHAIN/waves_EDGE.txt
     as a piecewise-linear source
===  ============================================================================================

A and B are points of the characteriser (``wiretrip point`` simulates the same point afresh) and are
cached with its points. C runs on the arc deck itself: after the run's alterparam and reset, every
input source is given absolute breakpoints with ``alter``, the driven pin's the saved samples, so
the arc deck is read once a session. The first sample is the driven pin's level at the DC operating
point and is held to the edge at 20 ps, and the samples follow from the edge on. ngspice cuts a command line near
1000 characters, so each source's breakpoints are set one element a command into a vector that
``alter`` takes whole. The replay keeps the samples needed to stay within 0.05 % of vdd of every
sample left out, and none closer than 1 fs to the one before, so a ramp replays as its two corners
and the time step is controlled as in a ramp run. Every source's breakpoints are worked out in one
place, because two breakpoints a rounding error apart stop ngspice with "Timestep too small", and
the next run's reset restores the deck's own sources. The replay of one AOI22xp5 SL stage gave the
same delay and slew as a replay deck read afresh to within 1e-8 ps, in 0.08 s against 0.70 s. C is
cached under a key that holds the hash of the saved samples and the replay's commands (DR-39). The three runs go to the audit's pool,
one worker per cell and corner.

The five terms are given for delay and for slew in build/audit/stages.csv, in ps and as a percent of
the chain's SPICE figure, so that both add up to the stage's error (DR-40):

==============  ===========================================================================
Term            Difference
==============  ===========================================================================
lookup          report_dcalc less the project's lookup of the written table
table           that lookup less A: interpolation inside the grid, extrapolation outside it
handed_on       A less B: what a slew that went wrong upstream costs at this stage
waveform        B less C: the input's shape against a ramp of the same slew
receiver        C less the chain: the next stage's transistors and the wire against the
                Liberty pin capacitance
==============  ===========================================================================

A stage whose five terms differ from its error (STA less SPICE) by more than 0.01 ps, a stage
without its saved waveform, a waveform that never reaches a slew threshold and a direct run that
fails are problems; the audit names each and fails, and a failed run leaves the stage's terms
blank. Each stage also gets the shape figure of its input, the time between 30 % and 70 % of the
swing over the time between the pin's slew thresholds, scaled so that a ramp gives 1, both taken
from the last start crossing before the end crossing as the slew measurement takes them. A stage
whose waveform term alone exceeds the stage bound, 5 % of the chain's figure or 2 ps, whichever is
larger, on delay or on slew, is marked ``shape`` (DR-41), in range or not; the audit prints every
marked stage by chain, run, edge and instance.

A whole path is split the same way in build/audit/chains.csv: each delay term summed over its
stages, in ps and over the path's SPICE delay, the largest term, the marked stages and the rest (the
path's error less the terms, which the wires and the measurement from chain_in to chain_out hold).
reports/audit.md gives the median and worst of each term by class of stage (in range with no stage
out of range before it, in range after one, earliest, inherited and independent), by flavour and by
corner, names every marked stage, and splits every path with a stage out of range. It then counts
the stage rows within, beyond and without a written limit per corner and run, and names every
beyond stage of the sensitised runs with its table term for delay and slew beside its error against
the chain's SPICE run.


16. Summary report
==================

``make report`` (``wiretrip summary``) writes reports/summary.md and its PNG histograms in
reports/figures/ from one build: the chains' stage tables and build/paths/chains.csv, the audit's
build/audit/stages.csv and chains.csv, the run records (build/char/runs.json,
build/paths/run.json, build/audit/run.json, and the run.json that ``wiretrip record-signoff`` writes
beside each signoff report.json), signoff's report.json with its models/reference.CORNER.csv, and
signoff/pending. ``SIGNOFF_NAMES`` names the signoff configurations of the build (wiretrip,
wiretrip_extremes, sky130hd and sky130hd_extremes in CI; asap7_mission, sky130hd_library and
sky130hd_measure for the full builds). ``make test`` makes it from the CI build into build/report/,
and reports/paths.md and reports/audit.md into build/paths/ and build/audit/, so a broken report
fails CI. The committed reports/paths.md, reports/audit.md and reports/summary.md come from one
build that holds the nine ASAP7 corners and the seven written sky130 corners, with the generated
chains of both kits.

Each kit has a section of its own (section 13) with every histogram and miss list below, drawn
over that kit's chains, corners and signoff runs alone. The flavour classes are those of the
kit's chain generator: each flavour, and mixed where the kit has more than one (R, L, SL and mixed
for ASAP7, hd alone for sky130). A figure file carries the kit's name
(reports/figures/asap7_stage_delay_flavour.png). A kit whose chains no signoff report given
covers, by arcs items or a kit median, fails the command. The rows of signoff/pending close the
summary.

The populations are drawn apart, because only the first is bounded:

========================  =======================================================================
Histogram                 Population and error
========================  =======================================================================
In-range stages           every stage of a sensitised run on the merged library inside both
                          indices, after an out-of-range stage too; (STA - SPICE) / SPICE of delay
                          and of slew, by flavour and by corner
Whole paths               sensitised runs of chains marked in range, and of overrunning chains
                          apart; arrival at chain_out, by flavour class of the kit and by
                          corner
Out-of-range stages       the audit's out-of-range stages of the sensitised and the sensitised
                          copy runs; delay and slew error by label (earliest, inherited,
                          independent) and by axis and side
Table against ngspice     delay and slew items of signoff's arcs check, (table_ps - ngspice_ps) /
                          ngspice_ps by flavour; a table inside the span of a default arc's side
                          states counts as 0, one outside is compared with the nearer end
Table against the kit     (own - kit) / kit over signoff's reference table at the reference
                          corners, by flavour
Stage error terms         the audit's split stages; each of the five delay terms in percent of the
                          chain's SPICE delay, by class of stage (section 15)
========================  =======================================================================

Each histogram gives per group the count, the median and the worst (the value of largest size, the
positive one of two of equal size), and the table beside it the same numbers and the count of every
bin on shared edges. The step of the edges is the smallest of the 1, 2, 2.5, 5 series that covers the
values in at most ten bins. A value on an inner edge falls in the bin above it and the last bin holds
its upper edge. With 100 values or more the bins cover the 1st to the 99th percentile, and the values
beyond are counted below and above them, because a few near-zero kit entries reach thousands of
percent. A missing file or column, an empty table and a figure that is not a number fail the command
and name the file.

Each kit's section also counts the stages of the sensitised and sensitised copy runs within,
beyond and without a written limit per corner (the audit's ``limit`` column, section 14), with the
median and worst table term for delay and for slew over the beyond stages that were split. A limit
column that is none of the three fails the command and names the file and line.

The summary quotes signoff's kit median per reference corner of each kit against the bound of
its netlists (25 % plain, 10 % extracted), states which figures extrapolate the device models,
and names the runs of every section by number in its table of runs (command, commit, start and,
for signoff, when its report was written). Each kit's miss list gives:

* each cell of the run record that failed or was left out of a library of the kit, with its
  measured error;
* every chain marked in range beyond 10 % on an edge, and every chain that was not simulated;
* every out-of-range stage with its label, slew, load and error;
* every characterised cell whose points were run again with a longer settling or stop time (its
  runs beyond one per point), and every chain simulation and audit re-run that was run again or
  failed.

17. sky130_fd_sc_hd
===================

The same characterisation runs on eight cells of the SkyWater 130 nm high-density library, described
by kits/sky130hd.toml. The cells match the ASAP7 set by function where the library allows; it has no
inverting majority gate, so maj3_1 stands in for MAJIxp5, and fa_1 has true outputs. The functions
are derived from the truth table of the netlist and compared with the shipped strings, as for ASAP7.

==========================  ===========  ================================
Cell                        Outputs      Function
==========================  ===========  ================================
sky130_fd_sc_hd__a22oi_1    Y            !(A1&A2 | B1&B2)
sky130_fd_sc_hd__o21ai_1    Y            !((A1|A2)&B1)
sky130_fd_sc_hd__maj3_1     X            maj(A,B,C)
sky130_fd_sc_hd__fa_1       COUT, SUM    maj(A,B,CIN), A^B^CIN
sky130_fd_sc_hd__xor2_1     X            A^B
sky130_fd_sc_hd__buf_8      X            A
sky130_fd_sc_hd__inv_1      Y            !A
sky130_fd_sc_hd__nand2_1    Y            !(A&B)
==========================  ===========  ================================

17.1 Netlists
-------------

``make extract KIT=sky130hd`` (``wiretrip extract``) runs decks/extract.tcl in
``magic -dnull -noconsole`` with the kit's sky130A.magicrc, once per cell, from the scratch folder
build/extracted/ext/. The script loads the cell's .mag, runs ``extract do local`` and ``extract all``,
and writes the netlist with ``ext2spice lvs`` and ``ext2spice cthresh 0`` into
build/extracted/CELL.spice, a flat subcircuit of the devices and every coupling capacitance.
Without ``extract do local`` Magic writes its .ext file next to the .mag, into the kit, so the
script stops if a .ext appears there. wiretrip/extract.py then checks the netlist against the
kit's schematic (libs.ref/sky130_fd_sc_hd/spice): the port order, the device count, the model of
every device and its W and L must agree, and every value must parse. Magic writes the capacitors
in an order that changes from run to run, so they are sorted by their node pair and value and
numbered again; the cache keys on that text. Couplings below 1 aF are written by ext2spice as 0
and are kept.

The extraction of the eight cells is listed below (``make extract KIT=sky130hd`` at e1ec06e).

========================  =======  =============  ==========  ===============================
Cell                      Devices  Capacitors     Total (fF)  Smallest / largest above 0 (fF)
========================  =======  =============  ==========  ===============================
sky130_fd_sc_hd__a22oi_1  8        54 (6 at 0)    3.63056     0.00101 / 0.60476
sky130_fd_sc_hd__o21ai_1  6        40 (5 at 0)    2.60474     0.00450 / 0.42757
sky130_fd_sc_hd__maj3_1   14       58 (12 at 0)   5.07378     0.00117 / 0.78196
sky130_fd_sc_hd__fa_1     28       112 (26 at 0)  12.44332    0.00111 / 1.49072
sky130_fd_sc_hd__xor2_1   10       46 (3 at 0)    4.15789     0.00137 / 0.69336
sky130_fd_sc_hd__buf_8    22       21             7.01042     0.00160 / 1.13634
sky130_fd_sc_hd__inv_1    2        15             1.56305     0.01319 / 0.33898
sky130_fd_sc_hd__nand2_1  4        24 (1 at 0)    1.97431     0.00201 / 0.33898
========================  =======  =============  ==========  ===============================

17.2 Decks and models
---------------------

The device models are $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, loaded with ``.lib``
and the corner's process section (tt, ss or ff), once per session, as signoff simulates them. No
OSDI model is loaded. VPWR is a DC source, VGND is the ground, and the body ports VPB and VNB
sit on VPWR and VGND in every deck. The written Liberty has pg_pins VPWR (primary_power), VGND
(primary_ground), VPB (nwell) and VNB (pwell) with their voltage_map.

The shipped header is read as for ASAP7 and differs from it in every respect that the reader must
not assume: 20/80 slew thresholds, 50 % delay thresholds, a time unit of 1 ns and a capacitance
unit of 1 pF. The ramp's full swing is therefore slew / 0.6, and a 0.6 ns slew drives a 1 ns ramp.
The written Liberty keeps the kit's units. The held-out gate and the refinement rule take their
2 ps floor in ps through the header's time unit, so a sky130 table is judged at 0.002 of its own
unit. Every OpenSTA script sets ``set_cmd_units -time ps -capacitance fF`` after reading the
libraries, and the report_dcalc reader scales each arc's figures by the units of the library that
the arc names (DR-33).

Every time_unit and capacitive_load_unit is read by one function, unit_scales of
wiretrip/header.py, which gives ps per time unit and fF per capacitance unit to the shipped header,
the written libraries, the libraries of a report_dcalc run and the held-out check. A unit that is
missing or cannot be read is an error naming its file or cell. A written library is brought into
ps and fF in wiretrip/liberty.py, which returns its slew indices, delays and slews in ps and its
load indices and pin capacitances in fF. The chains, the lookup check, the audit and the
held-out check therefore work in ps and fF for both kits. The characterisation result keeps its
held-out runs in the library's units, so each point is scaled by the result's header before it is
looked up, and the held-out rows still give its slew and load in the library's units.

fa_1's two outputs have a load grid each at every kit corner (COUT ends at 0.156565 pF and SUM at
0.15565 pF at tt_025C_1v80, with 0.00130294 and 0.00130167 pF as second values). The grid is kept
per output: the outputs that share a kit grid form one group, each group is refined on its own
arcs, and a side state is run on the grid of every output that its arcs drive, with both outputs
loaded at that index value. A state that toggles both outputs is therefore run at both grids
(DR-34).

The run control is that of section 4 with sky130's figures of the kit file's ``[run]`` table. Its
floors and offset are those of the first build: with the ASAP7 figures (40 ps, 30 ps, 20 ps) maj3_1
at 10 ps and 0.5 fF was still moving at the stop time after its one retry. The rate floor and the
extra capacitance come from a settling study, ``wiretrip settling`` over the eight cells at the
nine corners, all at the largest load (reports/sky130hd-settling.txt). It gives each state's and
edge's time per farad after the largest and after the smallest slew, and each cell's own
capacitance as its settling sees it. The study was run when every run started from a supply ramp;
it measures the time after the input ramp, which the start does not enter, and it has not been run
again since runs start from the DC operating point (section 4). The least time per farad
after the fastest edge was 847 Ohm (buf_8 at ff_n55C_1v95), so the floor is 800 Ohm, and the least
own capacitance was 1.00 fF (inv_1 at ff_n55C_1v95), so extra_cap stays 1 fF. With ASAP7's 10 kOhm
floor the whole run of buf_8's fastest edges at 5 pF was 4.3 to 10.4 times what it needed, and
that of the small cells 1.3 to 2.4 times (the same study run before the change).

sky130's largest slew index is 5 ns at ss and for buf_8 at every corner, and an output can settle
inside such a ramp. sky130's stop rate is therefore the larger of the rates after the largest and
after the smallest slew, both at the largest load (``calibration = ["largest", "smallest"]``,
DR-53), while ASAP7 keeps the largest alone and its tables are unchanged. A first build with the
largest slew alone failed xor2_1 at ss_100C_1v60 and ss_125C_1v60 (A falling, B=0, 0.01 ns,
0.1618 pF): after the 5 ns ramp the output needed -0.17 ns, after the fast edge 2.94 ns, and the
fourfold retry of a 0.695 ns first stop time fell short.

With the new figures the whole run of buf_8's fastest edges at 5 pF is 1.74 to 2.41 times what it
needs, and that of the other cells 1.50 to 2.73 times (reports/sky130hd-settling.txt, from the
nine-corner build at c8c1f95). The change was measured on the six-cell CI sample at tt_025C_1v80:
458bfbb and 8485803 characterised it side by side on a cold cache, with one worker each on a core
of its own (``wiretrip heldout-move``, reports/sky130hd-run-control.txt). The figures are listed
below.

==================================  ============  ============
Figure                              458bfbb       8485803
==================================  ============  ============
CPU s of the six cells              986.0         911.9
CPU s of buf_8                      243.9         141.8
CPU s of maj3_1                     284.5         302.5
Runs                                9774          9786
Largest held-out move               reference     -0.090 ps
Largest table move at a shared      reference     -2.800 ps
index point                                       (-0.22 %)
==================================  ============  ============

The largest held-out move (buf_8 cell_fall A->X at 3.66 ns and 3.15 pF) is within the 0.2 ps that
section 10 allows. Held-out errors compare a table with a direct run under the same run control,
so a shift common to both cancels (DR-55). The largest move of a table entry is therefore
recorded as well, and is not a gate: nand2_1 cell_rise A->Y at 0.01 ns and 0.1666 pF moved from
1254.24 ps by -2.80 ps. Both builds started every run from a supply ramp and a settling time, which
the decks no longer have (section 4). buf_8 takes 42 % less CPU, while the smallest-slew calibration lengthens the
runs after the ramp of maj3_1, xor2_1 and o21ai_1 by a few percent.

17.3 Time step
--------------

The maximum step was set by the rule of section 10 from a study at tt_025C_1v80: the eight cells
were characterised afresh, each build on a cold cache, at 2, 5, 10 and 20 ps, and every held-out
error of every written table (table minus the direct run, at the held-out points) was compared
with the 2 ps build (``wiretrip step-study``, reports/sky130hd-step-study.txt). The four builds ran
from a copy of the working tree before commit e1ec06e, whose characterisation code they share, so
their run records name no commit; the 2 ps build took the kit file's step of the time, and the
others ``--max-step``. The figures are listed below.

=========  ==================  ========  =====================================================
Step (ps)  Largest move (ps)   CPU (s)   Where
=========  ==================  ========  =====================================================
2          0 (reference)       4944
5          -0.077              3079      fa_1 rise_transition CIN->SUM default, 0.0128 ns, 0.67 fF
10         -0.100              2518      fa_1 fall_transition B->SUM default, 0.0414 ns, 4.5 fF
20         -0.217              2272      xor2_1 fall_transition B->X (!A), 1.168 ns, 59.8 fF
=========  ==================  ========  =====================================================

10 ps is the largest step whose every held-out error moves by less than 0.2 ps, and it is this
kit's maximum step. It halves the CPU time of the 2 ps build.

17.4 Corners and sign-off
-------------------------

The eight cells are characterised at nine corners. The three kit corners carry the reference
check, and the six mission corners use the same process sections and supplies at 125 C and -55 C,
each on the grid of the kit file of its process. The kit's tables span -40 C to 100 C, so every
125 C and -55 C figure lies outside them and extrapolates the device models. The figures below are
signoff's, from ``make library-signoff KIT=sky130hd`` (reports/sky130hd-library.md) on the build of
``make lib KIT=sky130hd CORNERS=all`` at 0d63ffd. That pool ran with three workers beside the
nine-corner ASAP7 build, and three one-worker pools (``wiretrip char --tasks``) took the smaller
cells from the other end of the task list on the cores that the ASAP7 build freed. The pools share
the build's cache, so a pool that reached a cell another had finished took its points from it. Two
pools wrote and read the result of o21ai_1 at ff_n40C_1v95 at once and failed on it, so ``make lib``
ran again with eight workers, every point from the cache. In all the sky130 build took 7729 s of
wall time and 26320 CPU s (reports/sky130hd-library.md lists its runs).

==============  =======  =======  ========  ===================  ======================  ==========
Corner          Section  VDD (V)  Temp (C)  Kit median           Worst held-out error    State
==============  =======  =======  ========  ===================  ======================  ==========
tt_025C_1v80    tt       1.80     25        7.21 %               +1.83 % (+0.70 ps)      signed off
ss_100C_1v60    ss       1.60     100       10.84 %              +1.69 % (+1.23 ps)      left out
ff_n40C_1v95    ff       1.95     -40       21.17 %              +2.00 % (+0.72 ps)      left out
tt_125C_1v80    tt       1.80     125       none (tt: 7.21 %)    -2.14 % (-0.99 ps)      signed off
ss_125C_1v60    ss       1.60     125       none (ss: 10.84 %)   +1.74 % (+1.25 ps)      signed off
ff_125C_1v95    ff       1.95     125       none (ff: 21.17 %)   +1.80 % (+0.72 ps)      signed off
tt_n55C_1v80    tt       1.80     -55       none (tt: 7.21 %)    +2.23 % (+0.89 ps)      signed off
ss_n55C_1v60    ss       1.60     -55       none (ss: 10.84 %)   +2.41 % (+1.11 ps)      signed off
ff_n55C_1v95    ff       1.95     -55       none (ff: 21.17 %)   +1.91 % (+0.64 ps)      signed off
==============  =======  =======  ========  ===================  ======================  ==========

signoff/sky130hd_library.toml holds the seven corners marked signed off and gave OPEN, with the two
left-out corners as its only open items: liberty 196 items, logic 63 and arcs 3437 passed, and
the reference check passed at tt_025C_1v80. Its liberty check notes the two fa_1 pairs to SUM that
section 5 leaves out. The logic and arcs benches found an operating point
for every cell at -55 C with the shunt of every configuration (DR-18), so no cell is left out.
A mission corner has no kit table, and its median column gives that of the kit corner of its
process, which the same model section missed at ss and ff.

The median bound against the kit's tables is 10 % because the netlists carry parasitics, and it
is not widened. At ss_100C_1v60 the kit's falling tables are slower than the project's (cell_fall
median -20.86 %, fall_transition -15.65 %) while the rising ones agree within 5.65 %; at
ff_n40C_1v95 the kit's tables are faster in every kind (cell_rise +26.16 %, rise_transition
+29.45 %, cell_fall +22.72 %, fall_transition +8.31 %, signed medians of own minus kit over kit).
A second simulation of inv_1 at review found no model section, temperature or supply that brings
both edges within 10 %: the kit's ss and ff tables are spread wider than the released sections
(DR-47). Both corners are therefore left out of signoff/sky130hd_library.toml, no ``unlike_kit``
is set, and they stand on signoff/pending with their medians. Their libraries are still built,
and signoff/sky130hd_measure.toml, run with ``--only reference,arcs``, measures their medians and
passed all 982 of their arcs items.

CI characterises maj3_1, buf_8, xor2_1, o21ai_1, nand2_1 and inv_1 at tt_025C_1v80, judged by
signoff/sky130hd.toml, and inv_1 and xor2_1 at ss_n55C_1v60 and ff_125C_1v95, judged by
signoff/sky130hd_extremes.toml, whose locked limits name those two corners. The extremes gave
SIGNOFF PASS (liberty 20, logic 4 and arcs 118 items) on the committed sample. fa_1 and a22oi_1
take 659 and 342 CPU s at tt_025C_1v80 and more at ss (1675 and 550 s at ss_100C_1v60, in the
nine-corner build at 0d63ffd), so they
are built outside CI with the rest of the library. fa_1's cell at tt_025C_1v80 is committed from
the nine-corner build (liberty/sky130_fd_sc_hd__fa_1.tt_025C_1v80.lib), and tests/test_sky130.py
checks that each output's tables carry its own kit grid.

The CI budget is 55 minutes on two cores, taken as the slower of two clean-clone runs (DR-50).
With the mission-corner sample and the run-control change, two runs at ead888f took 3374 s and
3358 s, past the budget, although the unit tests already shared out over both workers by file
(pytest-xdist, 243 s against 459 s serially on one build) and xor2_1 went first at every sky130
corner. AOI22xp5 L, the heaviest of the L and SL cells that CI also holds in R (221 CPU s), then
left CI, and the two CI chains that used it moved to AOI22xp5 SL. Two clean-clone runs at 23bfe07
took 3225 s and 3214 s with SIGNOFF PASS on all four configurations, so the budget figure is
3225 s. In the first of them ASAP7's characterisation took 1580 s (3067 CPU s), sky130's 814 s
(1604 CPU s), the unit tests 283 s, the chains 39 s and the audit 94 s.

The sky130 chains, their audit and their case chains then took two clean-clone runs at aabe79d to
3422 s and 3427 s, with SIGNOFF PASS on all four configurations: the chains 75 s (135 CPU s), the
audit 117 s (186 CPU s), the unit tests 283 s and the faults of signoff/wiretrip.toml 212 s, while
ASAP7's characterisation took 1780 s against 1580 s before with the same cells. The next L and SL
cells that CI also holds in R then left CI, heaviest first by their CPU time in that run: AOI22xp5 SL
(186 CPU s), MAJIxp5 L (165 CPU s) and MAJIxp5 SL (133 CPU s). The CI chains that used them took
AOI22xp5 R and MAJIxp5 R, with their marks unchanged, and the audit's case chains keep the 21-cell
sample they were read from (tests/cases/audit/wiretrip_tt_0p70v_25c.lib). After this cut two
clean-clone two-core runs at c9188df took 2796 s and 2790 s with SIGNOFF PASS on all four
configurations, so the budget figure is 2796 s. In the first of them ASAP7's characterisation took
1248 s (2411 CPU s), sky130's 718 s (1417 CPU s), the unit tests 299 s, the chains 78 s (135 CPU s),
the audit 103 s (155 CPU s) and the faults of signoff/wiretrip.toml 181 s. With every run
starting from the DC operating point (section 4), two clean-clone two-core runs took 2125 s at
30a3dde (reports/characterisation.md) and 1950 s at 4f76cab, which differs from it in tests and
figures only, both with SIGNOFF PASS on all four configurations, so the budget figure is 2125 s.

17.5 Chains and audit
---------------------

The sky130 chains run through the same steps as ASAP7's: OpenSTA with the tied and the sensitised
run, the trip-point chain with its copy, write_path_spice with the kit's stubs, the chain deck with
the extracted netlists and the wells tied to their rails, the whole-path gate, ``check dcalc``, the
audit with its re-runs and the five-term split. The Liberty readers give every index, table and pin
capacitance in ps and fF, converted once where a library is read by its header's units, so a sky130
library (1 ns, 1 pF) and an ASAP7 library (1 ps, 1 fF) reach the correlator, the lookup check, the
audit and the chain writer alike. A sky130 table entry of inv_1 read back that way agrees with a plain
ngspice deck in seconds and farads within 2 % (tests/test_liberty_units.py), and a copy of the
library whose header claims 1 ps fails the lookup check at every stage.

The five sky130 CI chains at tt_025C_1v80 gave the whole-path errors below on a CI build of the
six-cell sample (``wiretrip paths --ci``), and the lookup check held every one of their stages
within 0.011 ps.

===========  ========  ===============  ===============  =====================================
Chain        Mark      Sensitised rise  Sensitised fall  Out of range (sensitised)
===========  ========  ===============  ===============  =====================================
sky_in_a     in        -0.93 %          -2.34 %          none
sky_in_b     in        -0.86 %          -1.75 %          none
sky_slew     overrun   -0.36 %          -1.28 %          rise: u3 slew 1739.6 ps
sky_load     overrun   +2.65 %          -0.57 %          u2 load 122.5 fF; rise: u3 slew 2610 ps
trip_hd      in        +0.89 %          -0.72 %          none (the copy run: rise u3 at 1732 ps)
===========  ========  ===============  ===============  =====================================

The seven written corners were correlated on the chains of chains/generated_sky130hd.toml (84
chains, 21 of them overrunning) and the CI chains with ``wiretrip paths`` and ``wiretrip audit``, on
one build that holds them with the nine ASAP7 corners (reports/paths.md, reports/audit.md,
reports/summary.md, each in a section per kit). The whole-path gate judged 56 of the 66 in-range
sky130 chains on both edges and none lay beyond 10 %; the worst was -2.71 % (-47.75 ps,
gen_ss_125C_1v60_hd_09 fall). The other ten pass through fa_1's B or CIN pin to SUM, which section 5
leaves out, and are not timed. The lookup check held all 878 sky130 stage rows within 0.5 % or
0.1 ps (largest -0.019 ps). The audit split all 878 simulated sky130 stages into their five terms
and labelled 18 inherited stages in the sensitised runs, whose delay error has a median of
+12.01 % and reaches +78.11 % (maj3_1 at ff_n55C_1v95 reading a 3.23 ns slew into 1.07 fF), most of
it the table's extrapolation. In-range sensitised stages with nothing out of range before them
keep a median of +0.26 %, while the waveform and receiver terms of single stages reach -47.44 % and
+39.51 % and cancel in part. Every
figure at 125 C and -55 C extrapolates the device models, and the ss and ff figures come from
process sections whose kit corners miss the 10 % median (section 17.4).

The audit's own sky130 case chains (tests/cases/audit/sky130.toml) hold a load-axis origin with an
inherited and an independent later stage, and a slew-axis origin, their labels read from their
OpenSTA reports. The swap_labels and clip_to_edge faults make them fail (faults swap_labels_sky130
and clip_to_edge_sky130 of signoff/wiretrip.toml). A slew-axis origin with an inherited later stage
could not be placed with the six CI cells. Only a positive-unate arc passes a rising slew on, and
those of xor2_1, maj3_1 and buf_8 move their rising output slew by at most 1.6 ps between a 1.74 ns
and a 1.5 ns input in the written tables (xor2_1 0.06 ps and 1.5 ps, maj3_1 0.25 ps to 0.96 ps,
buf_8 0.03 ps, at 0.9 and 1.0 of their last load index), so a later stage would have to sit within
that much of the 1.5 ns index.

A chain deck that stops with "Timestep too small" runs again with ngspice's default chgtol
(section 13). On the CI chains of both kits the two options lines differ by more than 0.1 ps at
some stage of 27 of 28 paths, up to 0.55 ps in delay and 0.96 ps in slew on sky130
(reports/chgtol.txt), so a retried chain carries that much of the time step's error, named in its
note.


18. Limits
==========

The max_transition of every input pin and the max_capacitance of every output pin are set by how
far the written tables extrapolate within the arc bound. Five candidates lie past the last index, at
1.25, 1.5, 2, 3 and 4 times it. For max_transition the input slew is set to each candidate of the
last slew index and held at the first, middle and last load index of each arc's table; for
max_capacitance the load is set to each candidate of the last load index and held at the first,
middle and last slew index. The middle index is the characteriser's centre, the entry at n // 2 of
an axis of n values. Every point is run for every side state and both output edges with the
characteriser's own point run, so every output carries the load and the run control and cache are
those of characterisation. Each cell and corner runs in a process of its own (DR-62).

Every written table is judged at every point: each ``when`` table against its own state's run, and
the default table against the largest run over the arc's states, because each default entry is the
largest state value at its point (section 5). The result keeps no note of which state gave an entry,
so the derivation confirms that the default tables are the envelope of the state tables on the grid
and stops otherwise. The table's value is the linear extrapolation that OpenSTA takes and that
``check dcalc`` holds to report_dcalc. A candidate passes when every delay and slew of every arc
from the input pin, or to the output pin, lies within 5 % or 2 ps of its direct run at every held
value. The limit is the largest candidate that passes with every smaller one passing, and the last
index itself (multiple 1.0) where 1.25 times already misses. All five candidates are run whatever
the first miss.

The pair is then tried together, every arc at its input's max_transition and its output's
max_capacitance. Where an arc misses, its output's max_capacitance steps down one candidate and the
whole cell is tried again, and only an output already at its last index passes the step to the
input's max_transition. An arc at both last indices sits on its grid point, so a miss there is an
error. A failed or missing direct run, a table that the library lacks and a written index that
differs from the characterised grid stop the cell with an error that names the cell, the limit, the
run and its point, and the cell then gets no limit. All the arcs of a pin must end on one index, or
the pin could not carry a single multiple.

``wiretrip limits --corner C --cells ... -j N`` writes the files below.

==========================  ===================================================================
File                        Contents
==========================  ===================================================================
build/limits/CORNER.json    per cell its pins (kind, last index, limit, multiple), runs and
                            simulated CPU s; ps for max_transition, fF for max_capacitance
build/limits/CORNER.csv     every miss that set a limit: cell, pin, kind, input, output, when,
                            output edge, quantity, slew (ps), load (fF), table, direct run and
                            error (ps and %)
build/limits/run.json       per kit and corner the last run's command, commit, wall and CPU
                            time, workers, runs and cells
==========================  ===================================================================

A miss that set a limit is one at the first candidate that failed on its axis, or, for a pin that the
pair try stepped, one at the pair point that caused its last step. ``wiretrip write`` converts each
limit into the library's units (1 ps and 1 fF for ASAP7, 1 ns and 1 pF for sky130), and refuses a
file whose last index differs from the cell's result. OpenSTA reads the limits in those units with
no warning, and Yosys reads the library with no warning.

CI derives the limits of four cells, named in the Makefile, and the committed tt samples in
liberty/ carry them. The figures below come from ``make lib`` and ``make lib KIT=sky130hd`` of the
CI sample with one worker each.

==============================  ====  ===============  ============  ==========  ========  ============
Cell                            Pin   Kind             Last index    Limit       Multiple  Set by
==============================  ====  ===============  ============  ==========  ========  ============
INVx1_ASAP7_75t_R               A     max_transition   320 ps        480 ps      1.5       axis, 2.0
INVx1_ASAP7_75t_R               Y     max_capacitance  46.08 fF      69.12 fF    1.5       pair, 2.0
NAND2xp5_ASAP7_75t_R            A, B  max_transition   320 ps        480 ps      1.5       axis, 2.0
NAND2xp5_ASAP7_75t_R            Y     max_capacitance  23.04 fF      34.56 fF    1.5       pair, 2.0
sky130_fd_sc_hd__inv_1          A     max_transition   1500 ps       1875 ps     1.25      axis, 1.5
sky130_fd_sc_hd__inv_1          Y     max_capacitance  181.284 fF    226.605 fF  1.25      pair, 1.5
sky130_fd_sc_hd__nand2_1        A, B  max_transition   1500 ps       1500 ps     1.0       axis, 1.25
sky130_fd_sc_hd__nand2_1        Y     max_capacitance  166.636 fF    249.954 fF  1.5       axis, 2.0
==============================  ====  ===============  ============  ==========  ========  ============

The last column gives the try that set the limit and the candidate that missed. On the slew axis
the ASAP7 cells miss in delay at twice their slew index, by up to +11.9 % (NAND2xp5 A with a falling
output into 0.36 fF), and inv_1 at 1.5 times, by +10.0 % (falling output into 6.543 fF). The pair try
stepped the ASAP7 outputs from twice their load index, where the table's output slew reads 5.4 % low
(INVx1) and 5.5 % low (NAND2xp5) at the input's limit, and inv_1 Y from 1.5 times, where its falling
delay reads 5.5 % high. The nand2_1 inputs miss at 1.25 times on a falling
delay near zero at the first load (-0.30 ps in the table against -3.45 ps from A, 17.86 ps against
14.69 ps from B), past the 2 ps floor, so neither carries a limit above its index. The ASAP7 pair took
198 runs (7.9 CPU s simulated, 10.9 CPU s in the worker, 10 s wall) and the sky130 pair 190 runs
(8.8 CPU s simulated, 19.9 CPU s in the worker, 19 s wall), most of the difference being the model
reading of each sky130 process.

tests/test_limits.py holds the rule just inside and past 5 % and 2 ps, unequal errors over arcs in
both orders, the pair try stepping max_capacitance first, made-up cells in ps and ns libraries, the
limits read back in each library's units, and failed, missing and garbled inputs. It derives the
limits of INVx1_ASAP7_75t_R and sky130_fd_sc_hd__inv_1 on a build of their own, and a plain ngspice
deck from the DC operating point, with ngspice's default integration, passes at pin A's written limit
and misses at the next candidate, at the miss of the misses file that errs most against its bound.
The same deck agrees with the characteriser's direct run there within 1 % or 0.5 ps (0.011 ps and
0.040 ps), so a unit off by 1000 or a swapped edge fails it.
