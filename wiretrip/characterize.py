# ----------------------------------------------------------------------------
# characterize.py  NLDM tables of one cell, flavour and corner
# ----------------------------------------------------------------------------

import hashlib
import json
import math
import os
import re
import string
import time
from dataclasses import dataclass, field

import numpy as np

from . import cache as cachemod
from . import header as headermod
from . import kit as kitmod
from . import logic
from . import measure
from . import netlist
from . import nldm
from . import spice
from . import thresholds
from . import waves
from .spice import Session, SpiceError

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(os.path.dirname(HERE), "decks", "arc.sp")

# Arc bound of the specification: 5 % or 2 ps, whichever is larger.
ARC_PCT = 5.0
ARC_PS = 2.0

# Run control. Times are in seconds. Every run starts from the DC operating point
# of its starting input vector (datasheet section 4).
LEAD = 20e-12           # the driven input holds its starting level this long before its ramp
PRINT_STEP = 1e-12
SETTLE_BAND = 0.01      # outputs within 1 % of a rail
RETRY_FACTOR = 4.0
TRUTH_STOP = 100e-12    # truth-table runs: the operating point, held with no edge
CALIBRATION_ATTEMPTS = 5  # stop-rate runs, from the kit's rate floor, each four times as long
REFINE_PASSES = 2
REPLAY_TOLERANCE = 5e-4  # of vdd: samples a replay may leave out of its straight segments
REPLAY_SPACING = 1e-15   # least time between two replayed samples
REPLAY_CHECK = 1e-3      # V, the replayed pin against its samples


def post_time(rate, cap, control):
    """Time after the input ramp ends, up to the stop, at a time per farad and a load; control is
    the kit's [run] table."""
    return max(control["post_floor"], control["margin"] * rate * cap + control["offset"])


def time_per_farad(needed, cap, control):
    """Measured time per farad of a settling output, never below the kit's rate floor."""
    return max(needed / cap, control["rate_floor"])


def stop_time(tfull, post):
    """End of a point's run: the lead before the input ramp, the ramp, the time after it."""
    return LEAD + tfull + post


def envelope(tables):
    """Entry by entry, the largest value over equally shaped state tables."""
    if not tables:
        raise CharError("no state table to take the envelope of")
    shape = (len(tables[0]), len(tables[0][0]))
    if any((len(table), len(table[0])) != shape for table in tables):
        raise CharError("state tables differ in shape")
    return [[max(table[i][j] for table in tables) for j in range(shape[1])] for i in range(shape[0])]


def refine_floor(time_scale):
    """Half the arc bound's floor in a library's time unit (time_scale in seconds)."""
    return ARC_PS / 2 * 1e-12 / time_scale


def kink_axes(tables):
    """Axes across which the largest state changes in one 2x2 grid interval.

    tables holds each state's four corner values, [slew][load]. An envelope bends
    where the largest state changes, so a default table that errs between points
    is refined only across that axis; where the largest state changes across both
    axes or across neither, both are refined.
    """
    largest = [[max(range(len(tables)), key=lambda k: tables[k][a][b]) for b in (0, 1)] for a in (0, 1)]
    across_load = any(row[0] != row[1] for row in largest)
    across_slew = any(largest[0][b] != largest[1][b] for b in (0, 1))
    if across_load != across_slew:
        return ("load",) if across_load else ("slew",)
    return ("slew", "load")


class CharError(RuntimeError):
    pass


def heldout_points(axis):
    """Positions at 0.3 and 0.7 of the log intervals that the held-out rule names."""
    axis = np.asarray(axis, dtype=float)
    last = axis.size - 2
    middle = max(1, (axis.size - 1) // 2 - 1)

    def at(interval, fraction):
        low, high = math.log(axis[interval]), math.log(axis[interval + 1])
        return round(math.exp(low + fraction * (high - low)), 6)
    return at, last, middle


def heldout_grid(slews, loads):
    slew_at, slew_last, slew_middle = heldout_points(slews)
    load_at, load_last, load_middle = heldout_points(loads)
    return [
        (slew_at(0, 0.3), load_at(0, 0.3)),
        (slew_at(slew_last, 0.7), load_at(load_last, 0.7)),
        (slew_at(slew_middle, 0.3), load_at(1, 0.7)),
        (slew_at(1, 0.7), load_at(load_middle, 0.3)),
    ]


def render_deck(template_text, cell, corner, kit, netlist_path, ports, inputs, outputs):
    params = "\n".join(f".param s_{pin.lower()}=0 d_{pin.lower()}=0" for pin in inputs)
    sources = []
    for pin in inputs:
        s, d = f"s_{pin.lower()}", f"d_{pin.lower()}"
        sources.append(
            f"v_{pin.lower()} {pin} 0 pwl(0 {{vdd*{s}}} {{tlead}} {{vdd*{s}}} "
            f"{{tlead+tfull}} {{vdd*({s}+{d}-2*{s}*{d})}})")
    loads = "\n".join(f"c_{pin.lower()} {pin} 0 {{cl_{pin.lower()}}}" for pin in outputs)
    load_params = ".param " + " ".join(f"cl_{pin.lower()}=1f" for pin in outputs)
    saves = " ".join([f"v({pin})" for pin in inputs + outputs] + [f"i(v_{pin.lower()})" for pin in inputs])
    return string.Template(template_text).substitute(
        options=spice.options_line(), cell=cell, corner=corner.name, models=kit.model_line(corner.name),
        netlist=netlist_path, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", lead=f"{LEAD:g}",
        level_params=params,
        load_params=load_params,
        input_sources="\n".join(sources), power=kit.power, ground=kit.ground,
        nodes=" ".join(kit.node(port) for port in ports), load_caps=loads, saves=saves)


def cell_trips(liberty_path, name):
    """Trip points of every pin of a kit cell, from the resolver with the cell's own library as link path."""
    return thresholds.resolve_cell([thresholds.read_library(liberty_path, [name])], name)


def key_thresholds(trips):
    """The resolved trip points as one flat mapping, for the cache key."""
    return {f"{pin}.{attribute}": trip.value for pin, values in trips.items() for attribute, trip in values.items()}


def cell_key(name, corner_name, kit, netlist_path, ngspice_version, template=DECK):
    """Cache key base of one cell and corner, without a session."""
    corner = kitmod.corner(corner_name)
    base, flavour = kitmod.split_name(name)
    shipped_header, shipped = headermod.read_cell(kit.liberty(base, flavour, corner.process), name)
    with open(netlist_path) as handle:
        text = handle.read()
    with open(template) as handle:
        deck = render_deck(handle.read(), name, corner, kit, netlist_path,
                           netlist.ports(text, name), list(shipped.inputs), sorted(shipped.functions))
    return cachemod.CellKey(deck, netlist.cell_text(text, name), kit.model(corner_name), kit.osdi(),
                            key_thresholds(cell_trips(kit.liberty(base, flavour, corner.process), name)),
                            shipped_header.slew_derate, ngspice_version, netlist_path)


@dataclass
class Grid:
    """Index values of the outputs that share one kit grid."""
    outputs: list
    slews: list
    loads: list
    kit_slews: list
    kit_loads: list
    points: list = field(default_factory=list)


def output_grids(outputs, shipped_grids):
    """Outputs grouped by their kit grid, in output order; outputs on one grid share the group."""
    groups = {}
    for out in outputs:
        if out not in shipped_grids:
            raise CharError(f"output {out} has no kit grid")
        slews, loads = (tuple(float(x) for x in axis) for axis in shipped_grids[out])
        if (slews, loads) in groups:
            groups[(slews, loads)].outputs.append(out)
        else:
            groups[(slews, loads)] = Grid([out], list(slews), list(loads), list(slews), list(loads))
    return list(groups.values())


class Characterizer:
    def __init__(self, name, corner_name, kit, build_dir="build", run_dir=None, session=None,
                 template=DECK, max_step=None):
        self.name = name
        self.base, self.flavour = kitmod.split_name(name)
        self.corner = kitmod.corner(corner_name)
        self.kit = kit
        self.build_dir = build_dir
        kit.confirm_names([name], self.corner.process)

        self.liberty_source = kit.liberty(self.base, self.flavour, self.corner.process)
        self.header, self.shipped = headermod.read_cell(self.liberty_source, name)
        # every trip point of the testbench and the measurement comes from the resolver
        self.trips = cell_trips(self.liberty_source, name)

        self.netlist_path = kit.prepared(name, build_dir)
        if not os.path.isfile(self.netlist_path):
            raise CharError(f"prepared netlist missing: {self.netlist_path}")
        with open(self.netlist_path) as handle:
            text = handle.read()
        self.cell_text = netlist.cell_text(text, name)
        self.ports = netlist.ports(text, name)
        self.outputs = sorted(self.shipped.functions)
        self.inputs = list(self.shipped.inputs)
        signal_ports = set(self.ports) - kit.supply_ports()
        if signal_ports != set(self.inputs) | set(self.outputs):
            raise CharError(f"{name}: netlist ports {sorted(signal_ports)} differ from Liberty pins "
                            f"{sorted(self.inputs + self.outputs)}")
        self.grids = output_grids(self.outputs, self.shipped.grids)

        self.model = kit.model(self.corner.name)
        self.osdi = kit.osdi()
        self.max_step = max_step or kit.max_step
        self.control = kit.run_control
        with open(template) as handle:
            self.deck_text = render_deck(handle.read(), name, self.corner, kit,
                                         self.netlist_path, self.ports, self.inputs, self.outputs)
        self.run_dir = os.path.abspath(run_dir or os.path.join(build_dir, "run", str(os.getpid())))
        os.makedirs(self.run_dir, exist_ok=True)
        self.deck_path = os.path.join(self.run_dir, f"{name}.{self.corner.name}.sp")
        with open(self.deck_path, "w") as handle:
            handle.write(self.deck_text)

        kitmod.clear_cache()
        self.session = session or Session(self.run_dir, self.osdi)
        self.session.source(self.deck_path)
        self.loaded = self.deck_path
        self.key = cachemod.CellKey(self.deck_text, self.cell_text, self.model, self.osdi,
                                    key_thresholds(self.trips), self.header.slew_derate,
                                    self.session.version, self.netlist_path)
        self.cache = cachemod.Cache(os.path.join(build_dir, "cache"))

        self.vdd = self.corner.vdd
        self.results = {}
        self.runs = 0
        self.cpu = 0.0
        self.post_rate = {}
        self.post_needed = {}
        self.table = None
        self.arcs = None

    # ------------------------------------------------------------ grids
    def grid(self, output):
        for grid in self.grids:
            if output in grid.outputs:
                return grid
        raise CharError(f"{self.name}: no grid holds output {output}")

    @property
    def slews(self):
        return self.grids[0].slews

    @property
    def loads(self):
        return self.grids[0].loads

    @property
    def kit_slews(self):
        return self.grids[0].kit_slews

    @property
    def kit_loads(self):
        return self.grids[0].kit_loads

    def _state_grids(self, pin, side):
        """Grids of the outputs that the arcs of one input and side state drive."""
        outputs = {arc.output for arc in self.arcs for state in arc.states
                   if arc.input == pin and state.key == side}
        return [grid for grid in self.grids if outputs & set(grid.outputs)]

    # ------------------------------------------------------------ one run
    def _params(self, levels, driven, slew, load, edge, other=None):
        """Run parameters; every output carries load, except those that other gives a load of
        their own."""
        params = {}
        for out in self.outputs:
            params[f"cl_{out.lower()}"] = (other or {}).get(out, load) * self.header.cap_scale
        params["tfull"] = self.full_swing(driven, slew, edge) if driven else 1e-12
        for pin in self.inputs:
            params[f"s_{pin.lower()}"] = levels[pin]
            params[f"d_{pin.lower()}"] = 1 if pin == driven else 0
        return params

    def _simulate(self, params, stop, max_step=None, drive=None):
        """One run of the arc deck with params; drive(params), when given, returns the alter commands
        that replace the deck's sources for this run (a replay)."""
        start = time.process_time()
        if self.loaded != self.deck_path:
            self.session.command("remcirc")
            self.session.source(self.deck_path)
            self.loaded = self.deck_path
        self.session.alter(params)
        for command in (drive(params) if drive else []):
            self.session.command(command)
        step = max_step or self.max_step

        def clear():
            self.session.command("destroy all", check=False)
            self.runs += 1

        stop = spice.run_to_stop(lambda end: self.session.tran(spice.tran_command(PRINT_STEP, end, step)),
                                 stop, PRINT_STEP, clear)
        names = [f"v({pin.lower()})" for pin in self.inputs + self.outputs]
        names += [f"i(v_{pin.lower()})" for pin in self.inputs]
        vectors = self.session.fetch(names)
        vectors["stop"] = stop
        self.cpu += time.process_time() - start
        self.runs += 1
        return vectors

    def _last_outside(self, t, v, rail, before):
        outside = np.nonzero((np.abs(v - rail) > SETTLE_BAND * self.vdd) & (t <= before))[0]
        return t[outside[-1]] if outside.size else t[0]

    def trip(self, pin, attribute):
        """One resolved trip point of one pin, in percent."""
        return self.trips[pin][attribute].value

    def full_swing(self, pin, slew, edge):
        """Rail-to-rail time in seconds of a ramp whose slew at the pin's resolved pair is slew."""
        lower, upper = (self.trip(pin, key) for key in thresholds.slew_keys(edge))
        return headermod.ramp_full_swing(slew, self.header.slew_derate, lower, upper) * self.header.time_scale

    def _cap(self, load):
        return load * self.header.cap_scale + self.control["extra_cap"]

    def truth_table(self):
        """Outputs of every input vector at its DC operating point, at the largest load.

        Each vector's run starts from its operating point and holds it for TRUTH_STOP with no
        edge. Every output must stand within 1 % of a rail at the operating point and at the
        end of the run, on the same rail; an output between the rails, or one that leaves its
        operating point, fails the cell. The runs are always simulated and never cached.
        """
        table = logic.TruthTable(self.inputs, self.outputs)
        load = self.calibration_point()[1]
        for vector in table.vectors():
            levels = dict(zip(self.inputs, vector))
            start, end = self.operating_point(levels, load)
            row = {}
            for pin in self.outputs:
                for level in (1, 0):
                    if measure.settled(start[pin], self.vdd, level) and measure.settled(end[pin], self.vdd, level):
                        row[pin] = level
                if pin not in row:
                    raise CharError(f"{self.name} {self.corner.name}: inputs {levels} leave output {pin} off "
                                    f"the rails at the DC operating point ({start[pin]:.4g} V) or after "
                                    f"{TRUTH_STOP * 1e12:.0f} ps ({end[pin]:.4g} V)")
            table.rows[vector] = row
        self.table = table
        return table

    def operating_point(self, levels, load):
        """Output voltages at the DC operating point of an input vector and TRUTH_STOP after it,
        from one run with no edge: ({output: V}, {output: V})."""
        vectors = self._simulate(self._params(levels, None, 0, load, "rise"), TRUTH_STOP)
        start = {out: float(vectors[f"v({out.lower()})"][0]) for out in self.outputs}
        end = {out: float(vectors[f"v({out.lower()})"][-1]) for out in self.outputs}
        return start, end

    def point_key(self, pin, side, edge, slew, load):
        return (pin, side, edge, round(slew, 6), round(load, 6))

    def calibration_point(self):
        """Largest slew and load, where the stop time per farad of each state and edge is measured."""
        return (max(value for grid in self.grids for value in grid.kit_slews),
                max(value for grid in self.grids for value in grid.kit_loads))

    def calibration_points(self):
        """Points of the stop-rate runs, in the kit's order: the largest slew, and where the kit asks
        for it the smallest, both at the largest load."""
        slews = {"largest": max(value for grid in self.grids for value in grid.kit_slews),
                 "smallest": min(value for grid in self.grids for value in grid.kit_slews)}
        load = self.calibration_point()[1]
        return [(slews[end], load) for end in self.control["calibration"]]

    def _post_rate(self, pin, side, edge, cached):
        key = (pin, side, edge)
        if key not in self.post_rate:
            needed = []
            for slew, load in self.calibration_points():
                if cached:
                    numbers = self.run_point(pin, side, edge, slew, load)
                else:
                    numbers = self.simulate_point(pin, side, edge, slew, load)
                needed.append(numbers["post_needed_s"])
            self.post_needed[key] = max(needed)
            self.post_rate[key] = time_per_farad(max(needed), self._cap(load), self.control)
        return self.post_rate[key]

    def first_attempt(self, pin, side, edge, slew, load, cached=True):
        """Parameters, time after the ramp and number of runs allowed of a point, from that point
        alone. A calibration point starts from the kit's rate floor and may run CALIBRATION_ATTEMPTS
        times, each four times as long; every other point starts from its state's measured rate
        and may run twice."""
        if self.table is None:
            raise CharError(f"{self.name}: the truth-table pass must run before any point")
        levels, _ = self._levels(pin, side, edge)
        cap = self._cap(load)
        calibration = {tuple(round(x, 6) for x in point) for point in self.calibration_points()}
        if (round(slew, 6), round(load, 6)) in calibration:
            post = post_time(self.control["rate_floor"], cap, self.control)
            attempts = CALIBRATION_ATTEMPTS
        else:
            post = post_time(self._post_rate(pin, side, edge, cached), cap, self.control)
            attempts = 2
        params = self._params(levels, pin, slew, load, edge)
        return params, post, attempts

    def commands(self, params, post, pin, edge, slew, max_step=None):
        """ngspice commands of one run: alterparam lines, reset and the tran line."""
        tfull = self.full_swing(pin, slew, edge)
        stop = stop_time(tfull, post)
        return spice.alter_commands(params) + [spice.tran_command(PRINT_STEP, stop, max_step or self.max_step)]

    def cache_key(self, pin, side, edge, slew, load):
        """Key of a point over the exact commands of its first attempt, with that attempt."""
        params, post, attempts = self.first_attempt(pin, side, edge, slew, load)
        point = {"pin": pin, "side": side, "edge": edge, "slew": round(slew, 6), "load": round(load, 6),
                 "commands": self.commands(params, post, pin, edge, slew)}
        return self.key.key(point), (params, post, attempts)

    def run_point(self, pin, side, edge, slew, load):
        """Delay and slew of every output that the edge toggles, cached."""
        key = self.point_key(pin, side, edge, slew, load)
        if key in self.results:
            return self.results[key]
        cache_key, (params, post, attempts) = self.cache_key(pin, side, edge, slew, load)
        cached = self.cache.get(cache_key)
        if cached is not None:
            self.results[key] = cached
            return cached
        numbers = self._measure(pin, side, edge, slew, load, params, post, attempts, None)
        self.cache.put(cache_key, numbers)
        self.results[key] = numbers
        return numbers

    def simulate_point(self, pin, side, edge, slew, load, max_step=None):
        """One point simulated afresh, with the run control that characterisation gives it."""
        params, post, attempts = self.first_attempt(pin, side, edge, slew, load, cached=False)
        return self._measure(pin, side, edge, slew, load, params, post, attempts, max_step)

    def _measure(self, pin, side, edge, slew, load, params, post, attempts, max_step, tfull=None, replay=None):
        runs_before, cpu_before = self.runs, self.cpu
        try:
            numbers = self._run_point(pin, side, edge, slew, load, params, post, attempts, max_step, tfull,
                                      replay)
        except (SpiceError, measure.MeasureError) as error:
            drive = f"slew {slew:g}" if replay is None else "replayed waveform"
            raise CharError(f"{self.name} {self.corner.name}: input {pin} {edge}, side state "
                            f"{side or '-'}, {drive}, load {load:g}: {error}") from None
        numbers["runs"] = self.runs - runs_before
        numbers["cpu_s"] = self.cpu - cpu_before
        return numbers

    def _levels(self, pin, side, edge):
        levels = {name: int(level) for name, level in _split_side(side)}
        levels[pin] = 0 if edge == "rise" else 1
        final = dict(levels)
        final[pin] = 1 - levels[pin]
        return levels, final

    # ------------------------------------------------------------ replay
    def replay_sources(self, pin, times, volts):
        """drive(params): alter commands that give every input of the arc deck absolute breakpoints for
        one run, with pin driven by sampled volts. The first sample is held from the start, the DC
        operating point, to the edge at LEAD, and the samples follow from the edge on; tfull must be
        set to the samples' span.

        The deck is read once a session, because the sky130 model file takes longer to read each time a
        session reads it again; `reset` after the next alterparam restores the deck's own sources.
        Every breakpoint is worked out here, so that no two sources put theirs a rounding error apart."""
        if pin not in self.inputs:
            raise CharError(f"{self.name}: the arc deck has no input {pin}")
        if times.size < 2:
            raise CharError(f"{self.name}: a replayed waveform needs two samples")
        offsets = [float(t - times[0]) for t in times[1:-1]]

        def vector(source, points):
            # ngspice cuts a command line near 1000 characters, so the breakpoints go into a vector
            # one element a command
            name = f"wt_{source}"
            return ([f"let {name} = vector({len(points)})"]
                    + [f"let {name}[{index}] = {value:.17g}" for index, value in enumerate(points)]
                    + [f"alter {source} pwl = {name}"])

        def drive(params):
            drive.edge = edge = LEAD
            end = edge + params["tfull"]
            commands = []
            for name in self.inputs:
                if name == pin:
                    points = [0.0, float(volts[0]), edge, float(volts[0])]
                    for offset, value in zip(offsets, volts[1:-1]):
                        points += [edge + offset, float(value)]
                    points += [end, float(volts[-1])]
                else:
                    level = self.vdd * params[f"s_{name.lower()}"]
                    points = [0.0, level, edge, level, end, level]
                commands += vector(f"v_{name.lower()}", points)
            return commands

        drive.pin, drive.offsets, drive.volts = pin, [0.0] + offsets, [float(value) for value in volts[:-1]]
        return drive

    def _check_replay(self, vectors, drive):
        """The driven pin must follow the replayed samples; a source that ngspice did not take as given
        (a cut vector, a reset after the alter) fails here."""
        t, v = vectors["time"], vectors[f"v({drive.pin.lower()})"]
        found = np.interp([drive.edge + offset for offset in drive.offsets], t, v)
        worst = float(np.max(np.abs(found - np.array(drive.volts))))
        if worst > REPLAY_CHECK:
            raise CharError(f"{self.name} {self.corner.name}: the replayed pin {drive.pin} is {worst * 1e3:.2f} mV "
                            f"off its samples")

    def replay_point(self, pin, side, edge, times, volts, load, max_step=None):
        """Delay and slew of every toggled output with pin driven by a sampled waveform (seconds and
        volts), with the run control of a point at this load; cached under the samples' hash."""
        if self.table is None:
            raise CharError(f"{self.name}: the truth-table pass must run before any point")
        samples = waves.digest(times, volts)
        times, volts = waves.thin(times, volts, REPLAY_TOLERANCE * self.vdd, REPLAY_SPACING)
        levels, _ = self._levels(pin, side, edge)
        cap = self._cap(load)
        post = post_time(self._post_rate(pin, side, edge, True), cap, self.control)
        tfull = float(times[-1] - times[0])
        params = self._params(levels, pin, 0.0, load, edge)
        params["tfull"] = tfull
        drive = self.replay_sources(pin, times, volts)
        point = {"replay": pin, "side": side, "edge": edge, "load": round(load, 6), "samples": samples,
                 "commands": spice.alter_commands(params) + drive(params) + [spice.tran_command(
                     PRINT_STEP, stop_time(tfull, post), max_step or self.max_step)]}
        key = self.key.key(point)
        cached = self.cache.get(key)
        if cached is not None:
            return cached
        numbers = self._measure(pin, side, edge, 0.0, load, params, post, 2, max_step, tfull, drive)
        self.cache.put(key, numbers)
        return numbers

    def _run_point(self, pin, side, edge, slew, load, params, post, attempts, max_step, tfull=None, replay=None):
        levels, final = self._levels(pin, side, edge)
        before = {out: self.table.value(self.table.vector(levels), out) for out in self.outputs}
        after = {out: self.table.value(self.table.vector(final), out) for out in self.outputs}
        toggled = [out for out in self.outputs if before[out] != after[out]]
        if not toggled:
            raise CharError(f"{self.name}: {pin} {edge} with {side} toggles no output")

        drive = f"slew {slew:g}" if replay is None else "replayed waveform"
        if tfull is None:
            tfull = self.full_swing(pin, slew, edge)
        edge_time = LEAD
        for attempt in range(attempts):
            stop = stop_time(tfull, post)
            vectors = self._simulate(params, stop, max_step, replay)
            if replay is not None:
                self._check_replay(vectors, replay)
            t = vectors["time"]
            stop = vectors["stop"]
            if abs(t[-1] - stop) > 1e-15 + 1e-6 * stop:
                raise SpiceError(f"transient ended at {t[-1]:.4g} s, not {stop:.4g} s")
            off = [out for out in self.outputs
                   if not measure.settled(np.interp(edge_time, t, vectors[f"v({out.lower()})"]),
                                          self.vdd, before[out])]
            if off:
                # the run starts from the operating point, so an output off its rail at the edge
                # is a false operating point and no longer start would mend it
                raise CharError(f"{self.name} {self.corner.name}: outputs {off} not within 1 % of a rail "
                                f"at the edge, from the DC operating point (input {pin} {edge}, side "
                                f"{side or '-'}, {drive}, load {load:g})")
            unfinished = [out for out in self.outputs
                          if not measure.settled(vectors[f"v({out.lower()})"][-1], self.vdd, after[out])]
            if not unfinished:
                break
            post *= RETRY_FACTOR
        else:
            raise CharError(f"{self.name} {self.corner.name}: outputs {unfinished} not within 1 % of a rail "
                            f"by the stop time after {attempts} runs (input {pin} {edge}, side "
                            f"{side or '-'}, {drive}, load {load:g})")

        post_needed = max(self._last_outside(t, vectors[f"v({out.lower()})"],
                                             self.vdd if after[out] else 0.0, stop)
                          for out in self.outputs) - edge_time - tfull

        vin = vectors[f"v({pin.lower()})"]
        out_numbers = {}
        scale = self.header.time_scale
        for out in toggled:
            out_edge = "rise" if after[out] else "fall"
            vout = vectors[f"v({out.lower()})"]
            delay = measure.delay(t, vin, vout, self.vdd, edge, out_edge,
                                  self.trip(pin, thresholds.delay_key("input", edge)),
                                  self.trip(out, thresholds.delay_key("output", out_edge)), after=edge_time)
            lower, upper = (self.trip(out, key) for key in thresholds.slew_keys(out_edge))
            out_slew = measure.slew(t, vout, self.vdd, out_edge, lower, upper,
                                    self.header.slew_derate, after=edge_time)
            out_numbers[out] = {"edge": out_edge, "delay": delay / scale, "slew": out_slew / scale}
        charge = measure.charge(t, vectors[f"i(v_{pin.lower()})"], edge_time, t[-1])
        at_edge = {out: float(np.interp(edge_time, t, vectors[f"v({out.lower()})"])) for out in self.outputs}
        return {"outputs": out_numbers, "charge": charge, "at_edge": at_edge, "post_s": post,
                "post_needed_s": post_needed}

    # ------------------------------------------------------------- tables
    def _states(self):
        """Every distinct (input, side) pair that some arc needs."""
        pairs = {}
        for arc in self.arcs:
            for state in arc.states:
                pairs[(arc.input, state.key)] = True
        return list(pairs)

    def calibrate(self):
        """Stop time per farad of every state and edge, in a fixed order, before the grid."""
        for pin, side in self._states():
            for edge in ("rise", "fall"):
                self._post_rate(pin, side, edge, cached=True)

    def run_grid(self, pairs=None):
        """Every state on the grid of each output it drives; every output carries the point's load."""
        for pin, side in pairs or self._states():
            for edge in ("rise", "fall"):
                for grid in self._state_grids(pin, side):
                    for load in sorted(grid.loads):
                        for slew in sorted(grid.slews):
                            self.run_point(pin, side, edge, slew, load)

    def value(self, arc, state, out_edge, kind, slew, load):
        in_edge = arc.in_edge(state, out_edge)
        numbers = self.results[self.point_key(arc.input, state.key, in_edge, slew, load)]
        entry = numbers["outputs"][arc.output]
        if entry["edge"] != out_edge:
            raise CharError(f"{self.name}: {arc.input} to {arc.output} gave a {entry['edge']} output "
                            f"where {out_edge} was expected")
        return entry[kind]

    def state_table(self, arc, state, out_edge, kind, slews=None, loads=None):
        slews = slews or self.grid(arc.output).slews
        loads = loads or self.grid(arc.output).loads
        return [[self.value(arc, state, out_edge, kind, s, l) for l in loads] for s in slews]

    def envelope_value(self, arc, out_edge, kind, slew, load):
        """Default-arc entry at one point: the largest value over the side states."""
        return max(self.value(arc, state, out_edge, kind, slew, load) for state in arc.states)

    def default_tables(self, arc, out_edge, slews=None, loads=None):
        """Envelope of the states, taken for delay and slew separately."""
        return tuple(envelope([self.state_table(arc, state, out_edge, kind, slews, loads)
                               for state in arc.states]) for kind in ("delay", "slew"))

    # ---------------------------------------------------------- refinement
    def _midpoint_error(self, grid, lookup, i, j, s_mid, l_mid):
        corners = [[lookup(s, l) for l in grid.loads[j:j + 2]] for s in grid.slews[i:i + 2]]
        guess = nldm.Table(grid.slews[i:i + 2], grid.loads[j:j + 2], corners).lookup(s_mid, l_mid)
        return guess, lookup(s_mid, l_mid)

    def _kink_axes(self, grid, arc, out_edge, kind, i, j):
        return kink_axes([[[self.value(arc, state, out_edge, kind, s, l) for l in grid.loads[j:j + 2]]
                           for s in grid.slews[i:i + 2]] for state in arc.states])

    def refine(self):
        """Add grid values where the error between points exceeds half the arc bound.

        The slowest state of each arc and edge is checked, and the default table
        too where the arc has more than one state, so every state of such an arc
        is simulated at the midpoints. Each output grid is refined on its own arcs.
        """
        log = []
        floor = refine_floor(self.header.time_scale)
        for passes in range(REFINE_PASSES):
            added = []
            for grid in self.grids:
                add_slews, add_loads = set(), set()
                centre_slew = grid.slews[len(grid.slews) // 2]
                centre_load = grid.loads[len(grid.loads) // 2]
                for arc in (arc for arc in self.arcs if arc.output in grid.outputs):
                    for out_edge in ("rise", "fall"):
                        slowest = max(arc.states, key=lambda st: self.value(arc, st, out_edge, "delay",
                                                                            centre_slew, centre_load))
                        simulated = arc.states if len(arc.states) > 1 else [slowest]
                        for i in range(len(grid.slews) - 1):
                            for j in range(len(grid.loads) - 1):
                                s_mid = round((grid.slews[i] + grid.slews[i + 1]) / 2, 6)
                                l_mid = round((grid.loads[j] + grid.loads[j + 1]) / 2, 6)
                                for state in simulated:
                                    self.run_point(arc.input, state.key, arc.in_edge(state, out_edge), s_mid, l_mid)
                                for kind in ("delay", "slew"):
                                    candidates = [(slowest.when or "-",
                                                   lambda s, l: self.value(arc, slowest, out_edge, kind, s, l))]
                                    if len(arc.states) > 1:
                                        candidates.append(("default",
                                                           lambda s, l: self.envelope_value(arc, out_edge, kind, s, l)))
                                    for table_name, lookup in candidates:
                                        guess, truth = self._midpoint_error(grid, lookup, i, j, s_mid, l_mid)
                                        if nldm.within(guess, truth, ARC_PCT / 2, floor):
                                            continue
                                        axes = (self._kink_axes(grid, arc, out_edge, kind, i, j)
                                                if table_name == "default" else ("slew", "load"))
                                        if "slew" in axes:
                                            add_slews.add(s_mid)
                                        if "load" in axes:
                                            add_loads.add(l_mid)
                                        log.append({"pass": passes + 1, "arc": f"{arc.input}->{arc.output}",
                                                    "table": table_name, "edge": out_edge, "kind": kind,
                                                    "slew": s_mid, "load": l_mid, "table_value": guess,
                                                    "spice": truth, "added": list(axes)})
                added.append((grid, add_slews, add_loads))
            if not any(add_slews or add_loads for _, add_slews, add_loads in added):
                break
            for grid, add_slews, add_loads in added:
                grid.slews = sorted(set(grid.slews) | add_slews)
                grid.loads = sorted(set(grid.loads) | add_loads)
            self.run_grid()
        return log

    # ------------------------------------------------------------ held out
    def heldout(self):
        for grid in self.grids:
            grid.points = heldout_grid(grid.kit_slews, grid.kit_loads)
        for pin, side in self._states():
            for edge in ("rise", "fall"):
                for grid in self._state_grids(pin, side):
                    for slew, load in grid.points:
                        self.run_point(pin, side, edge, slew, load)
        return self.grids[0].points

    # ---------------------------------------------------------- other loads
    def other_load_point(self, pin, side, edge, slew, load, other):
        """One point with the outputs that other names at loads of their own, cached. The time after
        the edge is that of the heaviest output."""
        if self.table is None:
            raise CharError(f"{self.name}: the truth-table pass must run before any point")
        levels, _ = self._levels(pin, side, edge)
        cap = self._cap(max([load] + list(other.values())))
        post = post_time(self._post_rate(pin, side, edge, True), cap, self.control)
        params = self._params(levels, pin, slew, load, edge, other)
        point = {"pin": pin, "side": side, "edge": edge, "slew": round(slew, 6), "load": round(load, 6),
                 "other": {out: round(value, 6) for out, value in sorted(other.items())},
                 "commands": self.commands(params, post, pin, edge, slew)}
        key = self.key.key(point)
        cached = self.cache.get(key)
        if cached is not None:
            return cached
        try:
            numbers = self._measure(pin, side, edge, slew, load, params, post, 2, None)
        except CharError as error:
            loads = ", ".join(f"{out} at {value:g}" for out, value in sorted(other.items()))
            raise CharError(f"{error} ({loads})") from None
        self.cache.put(key, numbers)
        return numbers

    def other_loads(self):
        """Every side state of every arc of a cell with several outputs, at the four corners of its
        output's kit grid, with every other output at the smallest and then at the largest load
        index of its own kit grid, beside the run at the table's own condition. A run whose loads
        are all the point's own is that run, so it is not made again."""
        if len(self.outputs) < 2:
            return None
        rows = []
        for arc in self.arcs:
            grid = self.grid(arc.output)
            others = [out for out in self.outputs if out != arc.output]
            for state in arc.states:
                for out_edge in ("rise", "fall"):
                    in_edge = arc.in_edge(state, out_edge)
                    for slew in (grid.kit_slews[0], grid.kit_slews[-1]):
                        for load in (grid.kit_loads[0], grid.kit_loads[-1]):
                            for end in (0, -1):
                                other = {out: self.grid(out).kit_loads[end] for out in others}
                                if all(round(value, 6) == round(load, 6) for value in other.values()):
                                    continue
                                numbers = self.other_load_point(arc.input, state.key, in_edge, slew, load, other)
                                entry = numbers["outputs"].get(arc.output)
                                if entry is None or entry["edge"] != out_edge:
                                    raise CharError(f"{self.name}: {arc.input} to {arc.output} with {state.key} "
                                                    f"gave no {out_edge} output with other loads {other}")
                                rows.append({"input": arc.input, "output": arc.output, "side": state.key,
                                             "when": state.when, "edge": out_edge, "slew": slew, "load": load,
                                             "other": other,
                                             "table_delay": self.value(arc, state, out_edge, "delay", slew, load),
                                             "run_delay": entry["delay"],
                                             "table_slew": self.value(arc, state, out_edge, "slew", slew, load),
                                             "run_slew": entry["slew"]})
        return rows

    # ------------------------------------------------------ pin capacitance
    def pin_caps(self):
        caps = {}
        for pin in self.inputs:
            arc = next(arc for arc in self.arcs if arc.input == pin)
            grid = self.grid(arc.output)
            slew = grid.kit_slews[len(grid.kit_slews) // 2]
            load = grid.kit_loads[len(grid.kit_loads) // 2]
            state = arc.states[0]
            values = {}
            for edge in ("rise", "fall"):
                numbers = self.run_point(pin, state.key, edge, slew, load)
                values[edge] = abs(numbers["charge"]) / self.vdd / self.header.cap_scale
            caps[pin] = {"rise": values["rise"], "fall": values["fall"],
                         "side": state.key, "slew": slew, "load": load}
        return caps

    # ----------------------------------------------------------------- all
    def run(self):
        wall = time.time()
        self.truth_table()
        logic.compare(self.table, self.shipped.functions)
        self.arcs = logic.arcs(self.table)
        if not self.arcs:
            raise CharError(f"{self.name}: no arc found")
        self.calibrate()
        self.run_grid()
        refinement = self.refine()
        points = self.heldout()
        other_load = self.other_loads()
        caps = self.pin_caps()
        return self.result(refinement, points, caps, time.time() - wall, other_load)

    def result(self, refinement, points, caps, wall, other_load=None):
        arcs = []
        for arc in self.arcs:
            entry = {"input": arc.input, "output": arc.output, "sense": arc.sense, "states": [],
                     "default": {}}
            arc_points = self.grid(arc.output).points
            for state in arc.states:
                tables = {}
                heldout = {}
                for out_edge in ("rise", "fall"):
                    for kind in ("delay", "slew"):
                        tables[f"{kind}_{out_edge}"] = self.state_table(arc, state, out_edge, kind)
                        heldout[f"{kind}_{out_edge}"] = [
                            [s, l, self.value(arc, state, out_edge, kind, s, l)] for s, l in arc_points]
                entry["states"].append({"side": state.key, "when": state.when, "sense": state.sense,
                                        "tables": tables, "heldout": heldout})
            for out_edge in ("rise", "fall"):
                delays, slews = self.default_tables(arc, out_edge)
                entry["default"][f"delay_{out_edge}"] = delays
                entry["default"][f"slew_{out_edge}"] = slews
                held_delay, held_slew = [], []
                for s, l in arc_points:
                    d, sl = self.default_tables(arc, out_edge, [s], [l])
                    held_delay.append([s, l, d[0][0]])
                    held_slew.append([s, l, sl[0][0]])
                entry["default"][f"heldout_delay_{out_edge}"] = held_delay
                entry["default"][f"heldout_slew_{out_edge}"] = held_slew
            arcs.append(entry)
        return {
            "cell": self.name, "corner": self.corner.name, "vdd": self.corner.vdd,
            "temp": self.corner.temp, "process": self.corner.process,
            "liberty_source": self.liberty_source, "header": {
                "thresholds": self.header.thresholds, "slew_derate": self.header.slew_derate,
                "units": {k: v for k, v in self.header.units.items()}},
            "pin_thresholds": {pin: {key: trip.value for key, trip in values.items()
                                     if trip.value != self.header.thresholds[key]}
                               for pin, values in self.trips.items()},
            "area": lef_area(self.kit.lef(self.flavour), self.name),
            "inputs": self.inputs, "outputs": self.outputs,
            "functions": {out: logic.function_string(self.table, out) for out in self.outputs},
            "shipped_functions": self.shipped.functions,
            "truth_table": {"".join(map(str, k)): v for k, v in self.table.rows.items()},
            "slews": self.slews, "loads": self.loads,
            "kit_slews": self.kit_slews, "kit_loads": self.kit_loads,
            "heldout_points": points,
            "grids": {out: {"slews": grid.slews, "loads": grid.loads, "kit_slews": grid.kit_slews,
                            "kit_loads": grid.kit_loads, "heldout_points": grid.points}
                      for grid in self.grids for out in grid.outputs},
            "kit": self.kit.name, "netlist_source": self.kit.description,
            "ports": {"power": self.kit.power, "ground": self.kit.ground, "body": self.kit.body},
            "refinement": refinement, "pin_caps": caps, "arcs": arcs,
            **({"other_load": other_load} if other_load is not None else {}),
            "runs": self.runs, "cpu_s": self.cpu, "wall_s": wall,
            "points": len(self.results),
            "point_runs": sum(numbers.get("runs", 0) for numbers in self.results.values()),
            "point_cpu_s": sum(numbers.get("cpu_s", 0.0) for numbers in self.results.values()),
            "cache_hits": self.cache.hits, "cache_misses": self.cache.misses,
            "peak_rss_mb": peak_memory_mb(),
            "ngspice": self.session.version,
        }


def peak_memory_mb():
    """High-water resident memory of this process image (VmHWM, which exec resets)."""
    with open("/proc/self/status") as handle:
        for line in handle:
            if line.startswith("VmHWM:"):
                return int(line.split()[1]) / 1024.0
    raise CharError("VmHWM not found in /proc/self/status")


def _split_side(side):
    if side == "-":
        return []
    return [tuple(item.split("=")) for item in side.split(",")]


def lef_area(path, name):
    text = kitmod.read_text(path)
    match = re.search(r"^MACRO\s+" + re.escape(name) + r"\s*$(.*?)^END\s+" + re.escape(name),
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise CharError(f"{name} not found in {path}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise CharError(f"{name} has no SIZE in {path}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def characterize(name, corner_name, kit, build_dir="build", run_dir=None, max_step=None):
    run = Characterizer(name, corner_name, kit, build_dir, run_dir, max_step=max_step)
    result = run.run()
    result["max_step"] = run.max_step
    path = os.path.join(build_dir, "char", corner_name, f"{name}.json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        json.dump(result, handle, indent=1)
    return path
