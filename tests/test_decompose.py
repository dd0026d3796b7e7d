# ----------------------------------------------------------------------------
# test_decompose.py  error terms, shape figure, saved waveforms
# ----------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import BUILD, ROOT
from wiretrip import characterize
from wiretrip import decompose
from wiretrip import measure
from wiretrip import waves

VDD = 0.7


def ramp(edge, tfull=100e-12, start=200e-12, points=601, stop=600e-12):
    t = np.linspace(0, stop, points)
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    return t, np.interp(t, [start, start + tfull], [low, high])


# ---------------------------------------------------------------- shape figure
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(10, 90), (20, 80)])
def test_shape_of_a_ramp_is_one(edge, lower, upper):
    t, v = ramp(edge)
    assert waves.shape(t, v, VDD, edge, lower, upper, "u1 A") == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("lower, upper, hand", [
    # v = vdd (1 - exp(-t / tau)): ln(0.7 / 0.3) over ln(0.9 / 0.1) and over ln(0.8 / 0.2), scaled to a ramp
    (10, 90, math.log(7 / 3) / math.log(9) * 80 / 40),
    (20, 80, math.log(7 / 3) / math.log(4) * 60 / 40),
])
def test_shape_of_an_exponential_tail_equals_the_hand_figure(lower, upper, hand):
    tau = 30e-12
    t = np.linspace(0, 600e-12, 60001)
    v = VDD * (1 - np.exp(-t / tau))
    assert waves.shape(t, v, VDD, "rise", lower, upper, "u2 A") == pytest.approx(hand, abs=1e-3)
    assert hand == pytest.approx(0.7712 if lower == 10 else 0.9168, abs=1e-4)


def test_waveform_short_of_the_far_threshold_fails_naming_the_stage():
    t = np.linspace(0, 400e-12, 401)
    v = np.interp(t, [100e-12, 200e-12], [0.0, 0.85 * VDD])
    with pytest.raises(waves.WaveError, match="chain c sensitised rise u3"):
        waves.shape(t, v, VDD, "rise", 10, 90, "chain c sensitised rise u3 (INVx1_ASAP7_75t_R) input u3/A")
    with pytest.raises(waves.WaveError, match="chain c sensitised rise u3"):
        waves.slew(t, v, VDD, "rise", 10, 90, 1.0, "chain c sensitised rise u3 (INVx1_ASAP7_75t_R) input u3/A")


def test_invalid_threshold_pair_fails():
    t, v = ramp("rise")
    with pytest.raises(waves.WaveError, match="not a valid pair"):
        waves.shape(t, v, VDD, "rise", 90, 10, "u1 A")


# ---------------------------------------------------------------- slew after a glitch
def glitch(edge):
    """Crosses the first slew threshold in a glitch and back, then makes its real transition."""
    t = np.array([0, 100, 110, 120, 200, 300, 600]) * 1e-12
    rise = np.array([0.0, 0.0, 0.15, 0.0, 0.0, VDD, VDD])
    return t, (rise if edge == "rise" else VDD - rise)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_takes_the_last_start_crossing_before_the_end_crossing(edge):
    t, v = glitch(edge)
    # 10 % to 90 % of the 200 ps to 300 ps ramp: 80 ps; from the glitch's crossing it would be 180 ps and more
    assert measure.slew(t, v, VDD, edge, 10, 90, 1.0) == pytest.approx(80e-12, rel=1e-9)
    assert waves.slew(t, v, VDD, edge, 10, 90, 1.0, "u2 A") == pytest.approx(80e-12, rel=1e-9)
    assert waves.shape(t, v, VDD, edge, 10, 90, "u2 A") == pytest.approx(1.0, abs=1e-9)


# ---------------------------------------------------------------- window and files
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_window_brackets_the_transition(edge):
    t, v = ramp(edge, tfull=100e-12, start=200e-12)
    before, after = (0, 1) if edge == "rise" else (1, 0)
    first, last = waves.window(t, v, VDD, before, after, 150e-12)
    # 1 ps samples: the ramp leaves the 1 % band after 1 ps and enters the far one 1 ps before its end
    assert t[first] == pytest.approx(201e-12, abs=1.01e-12)
    assert t[last] == pytest.approx(299e-12, abs=1.01e-12)
    assert abs(v[first] - VDD * before) <= 0.01 * VDD and abs(v[last] - VDD * after) <= 0.01 * VDD


def test_window_of_a_pin_that_never_settles_fails():
    t, v = ramp("rise", tfull=500e-12, start=200e-12, stop=600e-12)
    with pytest.raises(waves.WaveError, match="does not settle"):
        waves.window(t, v, VDD, 0, 1, 150e-12)


def test_samples_read_back_as_written(tmp_path):
    t, v = ramp("fall")
    path = str(tmp_path / "waves_fall.txt")
    waves.write(path, ["test"], [("u1/A", "fall", t[:50], v[:50]), ("u1/Y", "rise", t[50:90], v[50:90])])
    found = waves.read(path)
    assert sorted(found) == ["u1/A", "u1/Y"]
    edge, times, volts = found["u1/Y"]
    assert edge == "rise" and np.allclose(times, t[50:90], rtol=1e-11) and np.allclose(volts, v[50:90], atol=1e-9)
    assert waves.digest(times, volts) == waves.digest(t[50:90], v[50:90])


def test_missing_samples_fail_naming_the_file_and_pin(tmp_path):
    path = str(tmp_path / "waves_rise.txt")
    with pytest.raises(waves.WaveError, match="waves_rise.txt: missing"):
        waves.read(path)
    with open(path, "w") as handle:
        handle.write("pin u1/A rise 2\n1e-12 0.0\n2e-12 0.7\n")
    with pytest.raises(waves.WaveError, match="no samples of u3/A \\(chain c u3\\)"):
        waves.pin_samples(waves.read(path), "u3/A", path, "chain c u3")


@pytest.mark.parametrize("text, message", [
    ("pin u1/A rise 3\n1e-12 0.0\n2e-12 nope\n3e-12 0.7\n", "u1/A is not a number"),
    ("pin u1/A rise 3\n1e-12 0.0\n2e-12 0.3\n", "announces 3 samples"),
    ("u1/A rise\n", "line 1: not a pin line"),
])
def test_garbled_samples_fail_naming_the_file_and_pin(tmp_path, text, message):
    path = tmp_path / "waves_rise.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError, match=f"waves_rise.txt.*{message}"):
        waves.read(str(path))


def test_thinning_keeps_the_corners_of_a_ramp_and_the_bend_of_a_curve():
    t, v = ramp("rise")
    kept_t, kept_v = waves.thin(t, v, 1e-4 * VDD)
    assert list(kept_t) == pytest.approx([0.0, 200e-12, 300e-12, 600e-12], abs=1e-18)
    t = np.linspace(0, 200e-12, 2001)
    v = VDD * (1 - np.exp(-t / 30e-12))
    kept_t, kept_v = waves.thin(t, v, 3.5e-4)
    assert 3 < kept_t.size < 200
    assert np.max(np.abs(np.interp(t, kept_t, kept_v) - v)) <= 3.5e-4


def test_thinning_drops_samples_closer_than_the_spacing_and_keeps_the_last():
    t = np.array([0.0, 1e-12, 1e-12 + 1e-18, 2e-12, 2e-12 + 1e-19])
    v = np.array([0.0, 0.1, 0.1, 0.5, 0.5])
    kept_t, _ = waves.thin(t, v, 0.0, 1e-15)
    assert list(kept_t) == [0.0, 1e-12, 2e-12 + 1e-19]


# ---------------------------------------------------------------- terms
def test_terms_step_from_report_dcalc_to_the_chain_and_add_up():
    split = decompose.terms(30.0, 29.9, 28.0, 27.0, 25.0, 24.0)
    assert split == pytest.approx({"lookup": 0.1, "table": 1.9, "handed_on": 1.0, "waveform": 2.0, "receiver": 1.0})
    assert decompose.percents(split, 24.0)["waveform"] == pytest.approx(100 * 2.0 / 24.0)
    assert decompose.unclosed(split, 6.0) is None


@pytest.mark.parametrize("total, closed", [(6.0099, True), (5.9901, True), (6.0101, False), (5.9899, False)])
def test_terms_that_miss_the_stage_error_by_more_than_0p01_ps_are_unclosed(total, closed):
    split = decompose.terms(30.0, 29.9, 28.0, 27.0, 25.0, 24.0)
    assert (decompose.unclosed(split, total) is None) == closed


def test_a_missing_figure_or_a_zero_reference_fails():
    with pytest.raises(decompose.DecomposeError, match="missing"):
        decompose.terms(30.0, 29.9, None, 27.0, 25.0, 24.0)
    with pytest.raises(decompose.DecomposeError, match="zero"):
        decompose.percents({"table": 1.0}, 0.0)


@pytest.mark.parametrize("waveform, spice, marked", [
    (5.01, 100.0, True), (4.99, 100.0, False), (-5.01, 100.0, True),     # 5 % of 100 ps is the larger bound
    (2.01, 20.0, True), (1.99, 20.0, False), (-2.01, 20.0, True),        # 2 ps is the larger bound
])
def test_shape_mark_just_past_and_just_inside_the_stage_bound(waveform, spice, marked):
    assert decompose.beyond(waveform, spice) == marked
    assert bool(decompose.shape_marked({"delay": waveform}, {"delay": spice})) == marked


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0)])
def test_worst_term_of_a_path_in_both_orders(first, second):
    assert decompose.worst_term({"table": first, "waveform": second}) == (
        ("table", first) if abs(first) > abs(second) else ("waveform", second))
    assert decompose.worst_term({"waveform": first, "table": second}) == (
        ("waveform", first) if abs(first) > abs(second) else ("table", second))


def test_worst_term_of_nothing_fails():
    with pytest.raises(decompose.DecomposeError):
        decompose.worst_term({})


def test_path_split_sums_each_term_over_the_stages():
    stages = [decompose.terms(30.0, 29.9, 28.0, 27.0, 25.0, 24.0), decompose.terms(10.0, 10.0, 9.0, 9.5, 9.0, 8.0)]
    sums, percent = decompose.path_split(stages, 32.0)
    assert sums["waveform"] == pytest.approx(2.5)
    assert sums["handed_on"] == pytest.approx(0.5)
    assert percent["table"] == pytest.approx(100 * 2.9 / 32.0)
    with pytest.raises(decompose.DecomposeError):
        decompose.path_split([], 32.0)


# ---------------------------------------------------------------- replay sources
class _Replay:
    """The replay sources of characterize.Characterizer without a session."""
    name = "NAND2xp5_ASAP7_75t_R"
    inputs = ["A", "B"]
    vdd = 0.7
    replay_sources = characterize.Characterizer.replay_sources


def vectors_of(commands):
    """{source: breakpoints} from the let and alter commands of a replay."""
    found, sizes, altered = {}, {}, []
    for command in commands:
        words = command.split()
        if words[0] == "let" and words[3].startswith("vector("):
            sizes[words[1]] = int(words[3][7:-1])
            found[words[1]] = [None] * sizes[words[1]]
        elif words[0] == "let":
            name, index = words[1][:-1].split("[")
            found[name][int(index)] = float(words[3])
        else:
            assert words[0] == "alter" and words[2:4] == ["pwl", "="], command
            altered.append(words[1])
            assert found[words[4]] and None not in found[words[4]]
    return {source: found[f"wt_{source}"] for source in altered}


def test_replay_drives_only_its_pin_and_every_source_shares_its_breakpoints():
    drive = _Replay().replay_sources("A", np.array([1e-12, 3e-12, 5e-12]), np.array([-0.01, 0.35, 0.69]))
    tfull = 4e-12
    found = vectors_of(drive({"tfull": tfull, "s_a": 0, "s_b": 1}))
    edge = characterize.LEAD
    # the supply is the deck's DC source; every input starts at its level, the operating point's
    assert found == {"v_a": [0, -0.01, edge, -0.01, edge + 2e-12, 0.35, edge + tfull, 0.69],
                     "v_b": [0, 0.7, edge, 0.7, edge + tfull, 0.7]}


def test_long_replay_stays_under_the_command_line_limit():
    times = np.linspace(0.0, 100e-12, 400)
    drive = _Replay().replay_sources("A", times, np.linspace(0.0, 0.7, 400))
    commands = drive({"tfull": 100e-12, "s_a": 0, "s_b": 0})
    assert max(len(command) for command in commands) < 100
    assert len(vectors_of(commands)["v_a"]) == 2 * 400 + 2


def test_replay_of_one_sample_or_of_an_undriven_pin_fails():
    with pytest.raises(characterize.CharError, match="two samples"):
        _Replay().replay_sources("A", np.array([1e-12]), np.array([0.0]))
    with pytest.raises(characterize.CharError, match="has no input C"):
        _Replay().replay_sources("C", np.array([1e-12, 2e-12]), np.array([0.0, 0.7]))

# ---------------------------------------------------------------- replay against a deck of its own
REPLAY_AGAINST_DECK = r"""
import json, os, sys
import numpy as np
from wiretrip import characterize, kit, waves
cell, corner, pin, edge, load, build = sys.argv[1:7]
load = float(load)
run = characterize.Characterizer(cell, corner, kit.for_corner(corner), build)
run.truth_table()
vdd = run.vdd
times = np.linspace(0.0, 60e-12 if vdd < 1 else 400e-12, 41)
shape = 0.5 * (1 + np.tanh((times - times[-1] / 2) / (times[-1] / 8)))
volts = vdd * (shape if edge == "rise" else 1 - shape)
new = run.replay_point(pin, "-", edge, times, volts, load)["outputs"]

# the same waveform as a PWL source of a deck written here, read afresh
times, volts = waves.thin(times, volts, characterize.REPLAY_TOLERANCE * vdd, characterize.REPLAY_SPACING)
source = f"v_{pin.lower()} {pin} 0 pwl("
line = next(text for text in run.deck_text.splitlines() if text.startswith(source))
points = [f"+ 0 {volts[0]:.9e} {{tlead}} {volts[0]:.9e}"]
points += [f"+ {{tlead+{t - times[0]:.12e}}} {v:.9e}" for t, v in zip(times[1:-1], volts[1:-1])]
points.append(f"+ {{tlead+tfull}} {volts[-1]:.9e}")
deck = os.path.join(build, "replay_deck.sp")
with open(deck, "w") as handle:
    # the deck's own tfull is the samples' span, so its PWL reads increasing before alterparam
    handle.write(run.deck_text.replace(line, "\n".join([source] + points + ["+ )"]))
                 .replace(".param tfull=50p", f".param tfull={times[-1] - times[0]:.12e}"))
levels, _ = run._levels(pin, "-", edge)
cap = run._cap(load)
post = characterize.post_time(run._post_rate(pin, "-", edge, True), cap, run.control)
tfull = float(times[-1] - times[0])
params = run._params(levels, pin, 0.0, load, edge)
params["tfull"] = tfull
run.deck_path = deck
old = run._measure(pin, "-", edge, 0.0, load, params, post, 2, None, tfull)["outputs"]
print(json.dumps({"new": new, "old": old}))
"""


@pytest.mark.parametrize("cell, corner, edge, load", [("INVx1_ASAP7_75t_R", "tt_0p70v_25c", "rise", 2.0),
                                                      ("sky130_fd_sc_hd__inv_1", "tt_025C_1v80", "fall", 0.01)])
def test_replay_on_the_arc_deck_equals_a_replay_deck_of_its_own(tmp_path, cell, corner, edge, load):
    # second simulation of run C: the waveform as a source of a deck written here
    build = tmp_path / "build"
    build.mkdir()
    for folder in ("netlist", "extracted"):
        if os.path.isdir(os.path.join(BUILD, folder)):
            os.symlink(os.path.join(BUILD, folder), build / folder)
    done = subprocess.run([sys.executable, "-c", REPLAY_AGAINST_DECK, cell, corner, "A", edge, str(load), str(build)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stderr[-2000:]
    found = json.loads(done.stdout.strip().splitlines()[-1])
    for quantity in ("delay", "slew"):
        # the two place their breakpoints by different arithmetic, so the time steps differ by a hair
        # (0.002 ps of INVx1 slew measured); 0.01 ps is the review's bound (DR-61)
        assert found["new"]["Y"][quantity] == pytest.approx(found["old"]["Y"][quantity], abs=0.01), quantity


def test_replayed_pin_off_its_samples_fails():
    class Run:
        name, corner = "INVx1_ASAP7_75t_R", type("Corner", (), {"name": "tt_0p70v_25c"})
    drive = _Replay().replay_sources("A", np.array([0.0, 1e-12, 2e-12]), np.array([0.0, 0.35, 0.7]))
    drive({"tfull": 2e-12, "s_a": 0, "s_b": 0})
    t = np.linspace(0.0, 300e-12, 3001)
    edge = characterize.LEAD
    good = np.interp(t, [0, edge, edge + 1e-12, edge + 2e-12, 1], [0, 0, 0.35, 0.7, 0.7])
    check = characterize.Characterizer._check_replay
    check(Run(), {"time": t, "v(a)": good}, drive)
    for off in (0.0011, -0.0011):
        with pytest.raises(characterize.CharError, match="replayed pin A is 1.10 mV off its samples"):
            check(Run(), {"time": t, "v(a)": good + off}, drive)
    check(Run(), {"time": t, "v(a)": good + 0.0009}, drive)
