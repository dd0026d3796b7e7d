# ----------------------------------------------------------------------------
# test_retry.py  decks that stop are run again
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import BUILD, CASES, ROOT
from wiretrip import audit, chains, chgtol, correlate, header, kit, liberty, pathsim, report, spice, summary, thresholds

CHAIN = "gen_tt_0p70v_25c_l_06"
DECK = os.path.join(CASES, "retry", f"{CHAIN}_rise.sp")
ROWS = os.path.join(CASES, "retry", f"{CHAIN}_rise.toml")
STOP = 220.661e-12
TOO_SMALL = ("ngspice failed on 'tran 1e-12 {stop:.9g} 0 2e-12': stderr doAnalyses: TRAN:  Timestep too small; "
             "time = {time:.9g}, timestep = 2.5e-24: trouble with node \"{node}\" | stderr tran simulation(s) aborted")

# a ring of one inverter and no delay, started at 1 ns while the chain settles: no time step can follow it
RING = ["vring_on ring_on 0 pwl(0 0 1n 0 1.001n 0.7)",
        "bring ring 0 v=((v(ring_on) > 0.35) && (v(ring_in) < 0.35)) ? 0.7 : 0",
        "rring ring ring_in 1",
        "cring ring_in 0 1e-21"]


def too_small(time, stop, node="xcell.n_m4_d"):
    return spice.SpiceError(TOO_SMALL.format(stop=stop, time=time, node=node))


# ---------------------------------------------------------------- options line
def test_retry_options_line_differs_only_by_chgtol():
    first = spice.options_line().split()
    retry = spice.options_line(default_chgtol=True).split()
    assert first[0] == retry[0] == ".options"
    assert [option for option in first if option != "chgtol=1e-16"] == retry
    assert len(first) == len(retry) + 1 and not any(option.startswith("chgtol") for option in retry)


# ---------------------------------------------------------------- where a run stopped
def test_stop_inside_the_run_names_time_and_node():
    message = str(too_small(3.26836e-09, 4.94324889e-09, "xstage2.xu1.noxref_8"))
    assert spice.stopped_inside(message, 4.94324889e-09) == (3.26836e-09, "xstage2.xu1.noxref_8")
    assert not spice.stopped_at_end(message, 4.94324889e-09)


def test_stop_at_the_stop_time_is_not_inside():
    # one unit in the sixth digit of 2.20661e-10 s is 1e-15 s
    just_inside = str(too_small(STOP - 1.5e-15, STOP))
    at_end = str(too_small(STOP - 0.5e-15, STOP))
    assert spice.stopped_inside(just_inside, STOP) is not None and not spice.stopped_at_end(just_inside, STOP)
    assert spice.stopped_inside(at_end, STOP) is None and spice.stopped_at_end(at_end, STOP)


REPLAY_STOP = 3.2498353e-10
REPLAY = ("ngspice failed on 'tran 1e-12 3.2498353e-10 0 2e-12': stderr doAnalyses: TRAN:  Timestep too small; "
          "time = {time}, timestep = 2.5e-24: trouble with node \"xcell.n_m4_g\" | stderr tran simulation(s) aborted")


def test_stop_time_printed_to_six_digits_is_the_stop_time():
    # full_over_ff_0p77v_m55c sensitised fall u4, run C of the nine-corner audit
    printed = REPLAY.format(time="3.24984e-10")
    assert spice.stopped_at_end(printed, REPLAY_STOP) and spice.stopped_inside(printed, REPLAY_STOP) is None
    within_a_unit = REPLAY.format(time="3.24983e-10")
    assert spice.stopped_at_end(within_a_unit, REPLAY_STOP)
    past_a_unit = REPLAY.format(time="3.24982e-10")
    assert not spice.stopped_at_end(past_a_unit, REPLAY_STOP)
    assert spice.stopped_inside(past_a_unit, REPLAY_STOP) == (3.24982e-10, "xcell.n_m4_g")
    for garbled in ("-3.2e-10", "0", "nan"):
        assert not spice.stopped_at_end(REPLAY.format(time=garbled), REPLAY_STOP)
        assert spice.stopped_inside(REPLAY.format(time=garbled), REPLAY_STOP) is None


def test_garbled_or_other_failure_is_not_a_stop_inside():
    assert spice.stopped_inside("Timestep too small; time = garbled", STOP) is None
    assert spice.stopped_inside("ngspice failed on 'tran': singular matrix", STOP) is None
    assert spice.stopped_inside("Timestep too small; time = 1e-10, timestep = 2.5e-24", STOP) == (1e-10, None)


# ---------------------------------------------------------------- stop at the own stop time
class FakeRunner:
    """tran() that stops at the stop time for the first `stops` calls, then finishes."""

    def __init__(self, stops, inside=False):
        self.stops = stops
        self.inside = inside
        self.calls = []
        self.cleared = 0

    def tran(self, stop):
        self.calls.append(stop)
        if len(self.calls) <= self.stops:
            raise too_small(stop * 0.5 if self.inside else stop, stop)

    def clear(self):
        self.cleared += 1


def test_stop_at_the_stop_time_moves_to_the_next_whole_picosecond():
    runner = FakeRunner(stops=2)
    end = spice.run_to_stop(runner.tran, STOP, 1e-12, runner.clear)
    assert runner.calls == pytest.approx([STOP, 221e-12, 222e-12], abs=1e-18)
    assert end == pytest.approx(222e-12, abs=1e-18) and runner.cleared == 2


def test_stop_at_the_stop_time_gives_up_after_two():
    runner = FakeRunner(stops=3)
    with pytest.raises(spice.SpiceError, match=r"time = 2.22e-10"):
        spice.run_to_stop(runner.tran, STOP, 1e-12, runner.clear)
    assert len(runner.calls) == spice.END_NUDGES + 1 == 3 and runner.cleared == 2


def test_stop_on_a_whole_picosecond_moves_one_picosecond():
    runner = FakeRunner(stops=1)
    assert spice.run_to_stop(runner.tran, 300e-12, 1e-12, runner.clear) == pytest.approx(301e-12, abs=1e-18)


def test_stop_inside_the_run_is_not_moved():
    runner = FakeRunner(stops=1, inside=True)
    with pytest.raises(spice.SpiceError):
        spice.run_to_stop(runner.tran, STOP, 1e-12, runner.clear)
    assert runner.calls == [STOP] and runner.cleared == 0


class FakeSession:
    """A libngspice session whose tran stops at its own stop time `stops` times."""

    def __init__(self, stops):
        self.stops = stops
        self.commands = []
        self.stop = None

    def source(self, path):
        self.commands.append(f"source {path}")

    def tran(self, line):
        self.commands.append(line)
        self.stop = float(line.split()[2])
        if sum(command.startswith("tran") for command in self.commands) <= self.stops:
            raise too_small(self.stop, self.stop)

    def command(self, text, check=True):
        self.commands.append(text)

    def fetch(self, names):
        time = np.linspace(0.0, self.stop, 50)
        return {"time": time, **{name: np.zeros_like(time) for name in names}}


def test_chain_simulator_moves_its_stop_time():
    simulator = pathsim.Simulator.__new__(pathsim.Simulator)
    simulator.session, simulator.runs = FakeSession(stops=2), 0
    vectors = simulator.run("deck.sp", ["chain_in"], STOP, 2e-12)
    trans = [command for command in simulator.session.commands if command.startswith("tran")]
    assert trans == [spice.tran_command(1e-12, stop, 2e-12) for stop in (STOP, 221e-12, 222e-12)]
    assert vectors["time"][-1] == pytest.approx(222e-12, abs=1e-18)
    assert simulator.session.commands.count("destroy all") == 2 and simulator.session.commands[-1] == "remcirc"


def test_chain_simulator_gives_up_after_two():
    simulator = pathsim.Simulator.__new__(pathsim.Simulator)
    simulator.session, simulator.runs = FakeSession(stops=3), 0
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        simulator.run("deck.sp", ["chain_in"], STOP, 2e-12)
    assert simulator.session.commands[-1] == "remcirc"


# ---------------------------------------------------------------- notes and reports
DETAIL = "\"Timestep too small\" at 3.268 ns at node xstage2.xu1.noxref_8"


def test_chgtol_retry_note_in_the_paths_report(tmp_path):
    note = correlate.retry_note({"chgtol": DETAIL, "post": ""})
    assert note == (f"run again with ngspice's default chgtol after {DETAIL}; "
                    f"run again with the time after the edge x{pathsim.RETRY_FACTOR:g}")
    row = {"chain": CHAIN, "corner": "tt_0p70v_25c", "range": "overrun", "mode": "sensitised", "path_edge": "rise",
           "timed": 1, "simulated": 1, "judged": 0, "sta_path_ps": 100.0, "spice_path_ps": 100.0, "error_pct": 0.0,
           "diff_ps": 0.0, "outside": "", "note": note}
    correlate.write_chain_rows([row], str(tmp_path / "paths" / "chains.csv"))
    correlate.write_rows([], str(tmp_path / "paths" / CHAIN / "stages.csv"))
    out = tmp_path / "paths.md"
    report.paths(str(tmp_path), str(out), "test", commit="0000000", date="2026-12-23")
    assert f"{CHAIN} rise (run again with ngspice's default chgtol after {DETAIL})" in out.read_text()


def test_chgtol_retry_note_in_the_summary_miss_list(tmp_path):
    note = correlate.retry_note({"chgtol": DETAIL})
    rows = [{"chain": CHAIN, "corner": "tt_0p70v_25c", "range": "overrun", "mode": "sensitised",
             "path_edge": "rise", "simulated": "1", "judged": "0", "error_pct": 0.0, "note": note}]
    audited = {"chain": CHAIN, "corner": "tt_0p70v_25c", "mode": "tied", "path_edge": "rise", "note": ""}
    for name, columns in (("stages.csv", audit.STAGE_COLUMNS), ("chains.csv", audit.CHAIN_COLUMNS)):
        correlate.write_table([audited], columns, str(tmp_path / "audit" / name))
    lines = summary.misses(str(tmp_path), kit.spec("asap7"), rows, [], str(tmp_path / "audit" / "stages.csv"), "9",
                           lambda name: name)
    assert f"- chain {CHAIN} sensitised rise: run again with ngspice's default chgtol after {DETAIL} (paths)" in lines


# ---------------------------------------------------------------- the recorded stopping chain
CASE_LIBRARY = os.path.join(ROOT, "tests", "cases", "audit", "wiretrip_tt_0p70v_25c.lib")


def case_inputs(deck):
    """The chain, its corner and kit, rows, enabled whens, input ramp and added capacitors of the committed
    rising path, as `wiretrip paths` gives them, from the library it was exported with."""
    with open(ROWS, "rb") as handle:
        rows = tomllib.load(handle)["stage"]
    chain = next(found for found in chains.load(os.path.join(ROOT, chains.GENERATED)) if found.name == CHAIN)
    # MAJIxp5 L and FAx1 L left the CI sample, so the pins and thresholds come from the 21-cell sample
    # that the deck was exported with (MAJIxp5 L is a receiver here, FAx1 L only a driver)
    merged_path = CASE_LIBRARY
    pins = liberty.read_model(merged_path)[1]
    extra = {(None, chains.OUTPUT_PORT): chain.output_load * 1e-15}
    for number, stage in enumerate(chain.stages, 1):
        for pin in stage.other_outputs:
            extra[(chain.instance(number), pin)] = chains.other_output_cap(chain, number, pins) * 1e-15
    merged = thresholds.read_library(merged_path)
    first = thresholds.resolve_pin([merged], chain.stages[0].cell, chain.stages[0].input)
    lower, upper = (first[key].value for key in thresholds.slew_keys("rise"))
    tfull = header.ramp_full_swing(chain.input_slew, merged.slew_derate, lower, upper) * 1e-12
    with open(deck) as handle:
        assert abs(pathsim.input_ramp_time(handle.read()) - tfull) <= 0.01 * tfull
    return {"chain": chain, "corner": kit.corner(chain.corner), "kit": kit.for_corner(chain.corner), "rows": rows,
            "whens": [row["when"] or None for row in rows], "tfull": tfull, "extra": extra}


def simulate(simulator, deck, folder):
    case = case_inputs(deck)
    return pathsim.simulate_path(simulator, deck, case["chain"], case["corner"], case["kit"],
                                 os.path.join(BUILD, "netlist", "all.sp"), "rise", case["rows"], case["whens"],
                                 case["tfull"], case["extra"], folder)


def simulate_case(deck, folder):
    """The committed rising path prepared with the CI build's netlists and simulated in this process;
    returns what the run took or the error."""
    simulator = pathsim.Simulator(os.path.join(folder, "run"), [kit.for_corner("tt_0p70v_25c")])
    try:
        vectors, _, path, retried = simulate(simulator, deck, folder)
    except pathsim.PathError as error:
        return {"error": str(error)}
    return {"deck": path, "retried": retried, "end": float(vectors["time"][-1])}


class StoppingSimulator:
    """Stands in for the chain simulator: every run stops with a too-small step at `at` (None: its stop time)."""

    def __init__(self, at, node):
        self.at = at
        self.node = node
        self.decks = []
        self.kits = {"asap7"}

    def run(self, deck_path, nodes, stop, max_step, kit=None):
        with open(deck_path) as handle:
            self.decks.append(handle.read().splitlines())
        raise too_small(self.at or stop, stop, self.node)


def test_stop_on_the_retry_names_the_node_of_ngspices_message(tmp_path):
    simulator = StoppingSimulator(1.5e-9, "xstage6.xu5.n_m6_g")
    with pytest.raises(pathsim.PathError) as caught:
        simulate(simulator, DECK, str(tmp_path))
    assert str(caught.value) == (f"chain {CHAIN} rise: ngspice stops with \"Timestep too small\" at 1.500 ns at node "
                                 f"xstage6.xu5.n_m6_g, also with its default chgtol")
    first, retry = simulator.decks
    assert [index for index, (a, b) in enumerate(zip(first, retry)) if a != b] == [1] and len(first) == len(retry)
    assert (first[1], retry[1]) == (spice.options_line(), spice.options_line(default_chgtol=True))


def test_stop_at_the_stop_time_is_not_run_with_the_default_chgtol(tmp_path):
    simulator = StoppingSimulator(None, "xstage6.xu5.n_m6_g")
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        simulate(simulator, DECK, str(tmp_path))
    assert len(simulator.decks) == 1


def in_own_process(deck, folder):
    """simulate_case in a process of its own, one libngspice session per process."""
    # the chain decks' netlists, from the build's prepared netlists, as make paths writes them
    pathsim.write_netlists(BUILD, kit.Kit("asap7"))
    script = ("import json, sys; sys.path.insert(0, sys.argv[1]); import test_retry; "
              "print(json.dumps(test_retry.simulate_case(*sys.argv[2:])))")
    done = subprocess.run([sys.executable, "-c", script, os.path.dirname(__file__), deck, folder], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    if done.returncode != 0:
        raise AssertionError(f"case simulation failed: {done.stderr[-2000:]}")
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_recorded_stop_runs_to_its_end_from_the_operating_point(tmp_path):
    """The committed deck stopped with "Timestep too small" at 3.268 ns at node xstage2.xu1.noxref_8 under
    chgtol=1e-16 when chains started with a supply ramp and a settle; from the DC operating point it runs
    to its stop time on the first run, with the project's options line. The retry itself is tested on
    the stopping stand-in above and on the ring deck below."""
    found = in_own_process(DECK, str(tmp_path))
    assert "error" not in found, found
    assert found["retried"] == {}
    assert found["deck"] == str(tmp_path / "sim_rise.sp")
    assert spice.options_line() in (tmp_path / "sim_rise.sp").read_text().splitlines()
    assert not (tmp_path / "sim_rise_chgtol_default.sp").exists()
    stop = pathsim.input_ramp_time(open(DECK).read())
    assert found["end"] > pathsim.LEAD + stop


def test_deck_that_stops_on_the_retry_names_chain_edge_and_node(tmp_path):
    lines = open(DECK).read().splitlines()
    at = lines.index("* Input source") - 1
    deck = tmp_path / "ring_rise.sp"
    deck.write_text("\n".join(lines[:at] + RING + lines[at:]) + "\n")
    found = in_own_process(str(deck), str(tmp_path))
    assert "error" in found, found
    assert found["error"].startswith(f"chain {CHAIN} rise: ngspice stops with \"Timestep too small\" at ")
    # the ring stops both runs where it starts, whichever node ngspice names
    assert re.search(r" at 1\.000 ns at node \S+, also with its default chgtol$", found["error"])
    assert "chgtol=1e-16" in (tmp_path / "sim_rise.sp").read_text()
    assert "chgtol" not in (tmp_path / "sim_rise_chgtol_default.sp").read_text()


# ---------------------------------------------------------------- the options-line comparison
def entry(delay, slew, name="c"):
    return {"chain": name, "corner": "tt_0p70v_25c", "path_edge": "rise", "stages": 3,
            "retried": {False: [], True: []}, "delay": (delay, "u1", 1.0), "slew": (slew, "u2", 1.0)}


def test_comparison_takes_the_largest_stage_in_both_orders():
    differences = [(0.05, "u1", 0.5), (-0.2, "u2", -1.0), (0.15, "u3", 0.7)]
    for order in (differences, differences[::-1]):
        assert chgtol.largest(order) == (-0.2, "u2", -1.0)
    with pytest.raises(chgtol.ChgtolError):
        chgtol.largest([])


@pytest.mark.parametrize("delay, slew, beyond", [(0.1, -0.1, 0), (0.1001, 0.0, 1), (0.0, -0.1001, 1)])
def test_comparison_bound_just_inside_and_just_past(delay, slew, beyond):
    text, found = chgtol.table([entry(delay, slew)], [], "made by hand")
    assert found == beyond
    assert text.splitlines()[0] == "made by: made by hand"
    assert ("BEYOND" in text) == bool(beyond) and f"{1 - beyond} of 1 paths agree within 0.1 ps" in text


def test_comparison_names_the_chains_it_could_not_measure(tmp_path):
    chain = next(found for found in chains.load(os.path.join(ROOT, chains.GENERATED)) if found.name == CHAIN)
    assert chgtol.measurable(chain, str(tmp_path), []) == "the build has no merged library at tt_0p70v_25c"
    rows = [{"chain": CHAIN, "mode": "sensitised", "path_edge": "rise", "simulated": 1, "note": ""},
            {"chain": CHAIN, "mode": "sensitised", "path_edge": "fall", "simulated": 0, "note": "simulation failed: x"}]
    assert chgtol.measurable(chain, BUILD, []) == "not in build/paths/chains.csv"
    assert chgtol.measurable(chain, BUILD, rows).endswith("not simulated in build/paths (simulation failed: x)")
    assert chgtol.measurable(chain, BUILD, [{**rows[1], "simulated": 1}, rows[0]]) is None
    text, _ = chgtol.table([entry(0.0, 0.0)], [(CHAIN, "the build has no merged library at ff_0p77v_m55c")], "x")
    assert f"{CHAIN}: the build has no merged library at ff_0p77v_m55c" in text
    assert text.rstrip().endswith("1 of 1 paths agree within 0.1 ps at every stage; 1 chains not measured.")
