# ----------------------------------------------------------------------------
# characterize.py  NLDM tables of one cell, flavour and corner
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import string
import time

import numpy as np

from . import cache as cachemod
from . import header as headermod
from . import kit as kitmod
from . import logic
from . import measure
from . import netlist
from . import nldm
from .spice import Session, SpiceError

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(os.path.dirname(HERE), "decks", "arc.sp")

# Arc bound of the specification: 5 % or 2 ps, whichever is larger.
ARC_PCT = 5.0
ARC_PS = 2.0

# Run control. Times are in seconds.
RAMP = 50e-12           # supply and held-high inputs, from zero
MAX_STEP = 2e-12        # a 10 ps step moves an FAx1 slew by 2.1 ps
PRINT_STEP = 1e-12
SETTLE_BAND = 0.01      # outputs within 1 % of a rail
RETRY_FACTOR = 4.0
PRIOR_RESISTANCE = 45e3  # settling time per farad of load before any run
FLOOR_RESISTANCE = 10e3  # least settling time per farad once runs have taught one
EXTRA_CAP = 1e-15        # stands in for the cell's own output capacitance
MIN_SETTLE = 40e-12
MIN_POST = 30e-12
REFINE_PASSES = 2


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


def render_deck(template_text, cell, corner, model, netlist_path, ports, inputs, outputs):
    params = "\n".join(f".param s_{pin.lower()}=0 d_{pin.lower()}=0" for pin in inputs)
    sources = []
    for pin in inputs:
        s, d = f"s_{pin.lower()}", f"d_{pin.lower()}"
        sources.append(
            f"v_{pin.lower()} {pin} 0 pwl(0 0 {{tramp}} {{vdd*{s}}} {{tramp+tsettle}} {{vdd*{s}}} "
            f"{{tramp+tsettle+tfull}} {{vdd*({s}+{d}-2*{s}*{d})}})")
    loads = "\n".join(f"c_{pin.lower()} {pin} 0 {{cl}}" for pin in outputs)
    saves = " ".join([f"v({pin})" for pin in inputs + outputs] + [f"i(v_{pin.lower()})" for pin in inputs])
    return string.Template(template_text).substitute(
        cell=cell, corner=corner.name, model=model, netlist=netlist_path, temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", level_params=params, input_sources="\n".join(sources),
        ports=" ".join(ports), load_caps=loads, saves=saves)


def cell_key(name, corner_name, kit, netlist_path, ngspice_version, template=DECK):
    """Cache key base of one cell and corner, without a session."""
    corner = kitmod.corner(corner_name)
    base, flavour = kitmod.split_name(name)
    shipped_header, shipped = headermod.read_cell(kit.liberty(base, flavour, corner.process), name)
    with open(netlist_path) as handle:
        text = handle.read()
    with open(template) as handle:
        deck = render_deck(handle.read(), name, corner, kit.model(corner_name), netlist_path,
                           netlist.ports(text, name), list(shipped.inputs), sorted(shipped.functions))
    return cachemod.CellKey(deck, netlist.cell_text(text, name), kit.model(corner_name), kit.osdi(),
                            shipped_header.thresholds, shipped_header.slew_derate, ngspice_version,
                            netlist_path)


class Characterizer:
    def __init__(self, name, corner_name, kit, build_dir="build", run_dir=None, session=None,
                 template=DECK):
        self.name = name
        self.base, self.flavour = kitmod.split_name(name)
        self.corner = kitmod.corner(corner_name)
        self.kit = kit
        self.build_dir = build_dir
        kit.confirm_names([name], self.corner.process)

        self.liberty_source = kit.liberty(self.base, self.flavour, self.corner.process)
        self.header, self.shipped = headermod.read_cell(self.liberty_source, name)
        self.slews = [float(x) for x in self.shipped.slews]
        self.loads = [float(x) for x in self.shipped.loads]
        self.kit_slews = list(self.slews)
        self.kit_loads = list(self.loads)

        self.netlist_path = os.path.abspath(os.path.join(build_dir, "netlist", f"{self.flavour}.sp"))
        if not os.path.isfile(self.netlist_path):
            raise CharError(f"prepared netlist missing: {self.netlist_path}")
        with open(self.netlist_path) as handle:
            text = handle.read()
        self.cell_text = netlist.cell_text(text, name)
        self.ports = netlist.ports(text, name)
        self.outputs = sorted(self.shipped.functions)
        self.inputs = list(self.shipped.inputs)
        signal_ports = set(self.ports) - {"VDD", "VSS"}
        if signal_ports != set(self.inputs) | set(self.outputs):
            raise CharError(f"{name}: netlist ports {sorted(signal_ports)} differ from Liberty pins "
                            f"{sorted(self.inputs + self.outputs)}")

        self.model = kit.model(self.corner.name)
        self.osdi = kit.osdi()
        with open(template) as handle:
            self.deck_text = render_deck(handle.read(), name, self.corner, self.model,
                                         self.netlist_path, self.ports, self.inputs, self.outputs)
        self.run_dir = os.path.abspath(run_dir or os.path.join(build_dir, "run", str(os.getpid())))
        os.makedirs(self.run_dir, exist_ok=True)
        self.deck_path = os.path.join(self.run_dir, f"{name}.{self.corner.name}.sp")
        with open(self.deck_path, "w") as handle:
            handle.write(self.deck_text)

        kitmod.clear_cache()
        self.session = session or Session(self.run_dir, self.osdi)
        self.session.source(self.deck_path)
        self.key = cachemod.CellKey(self.deck_text, self.cell_text, self.model, self.osdi,
                                    self.header.thresholds, self.header.slew_derate,
                                    self.session.version, self.netlist_path)
        self.cache = cachemod.Cache(os.path.join(build_dir, "cache"))

        self.vdd = self.corner.vdd
        self.results = {}
        self.runs = 0
        self.cpu = 0.0
        self.settle_rate = {}
        self.post_rate = {}
        self.table = None
        self.arcs = None

    # ------------------------------------------------------------ one run
    def _params(self, levels, driven, slew, load, edge, settle):
        params = {"cl": load * self.header.cap_scale, "tsettle": settle}
        params["tfull"] = self.header.full_swing(slew, edge) * self.header.time_scale if driven else 1e-12
        for pin in self.inputs:
            params[f"s_{pin.lower()}"] = levels[pin]
            params[f"d_{pin.lower()}"] = 1 if pin == driven else 0
        return params

    def _simulate(self, params, stop):
        start = time.process_time()
        self.session.alter(params)
        self.session.tran(PRINT_STEP, stop, MAX_STEP)
        names = [f"v({pin.lower()})" for pin in self.inputs + self.outputs]
        names += [f"i(v_{pin.lower()})" for pin in self.inputs]
        vectors = self.session.fetch(names)
        self.cpu += time.process_time() - start
        self.runs += 1
        return vectors

    def _last_outside(self, t, v, rail, before):
        outside = np.nonzero((np.abs(v - rail) > SETTLE_BAND * self.vdd) & (t <= before))[0]
        return t[outside[-1]] if outside.size else t[0]

    def truth_table(self):
        table = logic.TruthTable(self.inputs, self.outputs)
        load = self.loads[0]
        for vector in table.vectors():
            levels = dict(zip(self.inputs, vector))
            settle = 200e-12
            for attempt in (0, 1):
                stop = RAMP + settle
                vectors = self._simulate(self._params(levels, None, 0, load, "rise", settle), stop)
                row = {}
                for pin in self.outputs:
                    final = float(vectors[f"v({pin.lower()})"][-1])
                    if measure.settled(final, self.vdd, True):
                        row[pin] = 1
                    elif measure.settled(final, self.vdd, False):
                        row[pin] = 0
                if len(row) == len(self.outputs):
                    break
                settle *= RETRY_FACTOR
            else:
                raise CharError(f"{self.name} {self.corner.name}: inputs {levels} leave an output "
                                f"off the rails after power-up")
            table.rows[vector] = row
        self.table = table
        return table

    def powerup(self, levels, load):
        """Output voltages at the end of the settling time that a point at this load gets."""
        cap = load * self.header.cap_scale + EXTRA_CAP
        settle = max(MIN_SETTLE, 1.5 * PRIOR_RESISTANCE * cap + 20e-12)
        expected = {out: self.table.value(self.table.vector(levels), out) for out in self.outputs}
        for attempt in (0, 1):
            vectors = self._simulate(self._params(levels, None, 0, load, "rise", settle), RAMP + settle)
            at_edge = {out: float(vectors[f"v({out.lower()})"][-1]) for out in self.outputs}
            if all(measure.settled(at_edge[out], self.vdd, expected[out]) for out in self.outputs):
                break
            if attempt == 0:
                settle *= RETRY_FACTOR
        return expected, at_edge, settle

    def point_key(self, pin, side, edge, slew, load):
        return (pin, side, edge, round(slew, 6), round(load, 6))

    def run_point(self, pin, side, edge, slew, load):
        """Delay and slew of every output that the edge toggles, cached."""
        key = self.point_key(pin, side, edge, slew, load)
        if key in self.results:
            return self.results[key]
        point = {"pin": pin, "side": side, "edge": edge, "slew": key[3], "load": key[4]}
        cache_key = self.key.key(point)
        cached = self.cache.get(cache_key)
        if cached is not None:
            self.results[key] = cached
            return cached
        runs_before, cpu_before = self.runs, self.cpu
        try:
            numbers = self._run_point(pin, side, edge, slew, load)
        except (SpiceError, measure.MeasureError) as error:
            raise CharError(f"{self.name} {self.corner.name}: input {pin} {edge}, side state "
                            f"{side or '-'}, slew {slew:g}, load {load:g}: {error}") from None
        numbers["runs"] = self.runs - runs_before
        numbers["cpu_s"] = self.cpu - cpu_before
        self.cache.put(cache_key, numbers)
        self.results[key] = numbers
        return numbers

    def _levels(self, pin, side, edge):
        levels = {name: int(level) for name, level in _split_side(side)}
        levels[pin] = 0 if edge == "rise" else 1
        final = dict(levels)
        final[pin] = 1 - levels[pin]
        return levels, final

    def _run_point(self, pin, side, edge, slew, load):
        levels, final = self._levels(pin, side, edge)
        before = {out: self.table.value(self.table.vector(levels), out) for out in self.outputs}
        after = {out: self.table.value(self.table.vector(final), out) for out in self.outputs}
        toggled = [out for out in self.outputs if before[out] != after[out]]
        if not toggled:
            raise CharError(f"{self.name}: {pin} {edge} with {side} toggles no output")

        cap = load * self.header.cap_scale + EXTRA_CAP
        vector_key = tuple(sorted(levels.items()))
        run_key = (pin, side, edge)
        settle = max(MIN_SETTLE, 1.5 * self.settle_rate.get(vector_key, PRIOR_RESISTANCE) * cap + 20e-12)
        post = max(MIN_POST, 1.5 * self.post_rate.get(run_key, PRIOR_RESISTANCE) * cap + 20e-12)
        tfull = self.header.full_swing(slew, edge) * self.header.time_scale
        retried = set()
        while True:
            edge_time = RAMP + settle
            stop = edge_time + tfull + post
            vectors = self._simulate(self._params(levels, pin, slew, load, edge, settle), stop)
            t = vectors["time"]
            if abs(t[-1] - stop) > 1e-15 + 1e-6 * stop:
                raise SpiceError(f"transient ended at {t[-1]:.4g} s, not {stop:.4g} s")
            unsettled = [out for out in self.outputs
                         if not measure.settled(np.interp(edge_time, t, vectors[f"v({out.lower()})"]),
                                                self.vdd, before[out])]
            if unsettled:
                if "settle" in retried:
                    raise CharError(f"{self.name} {self.corner.name}: outputs {unsettled} not within "
                                    f"1 % of a rail before the edge after {settle * 1e12:.0f} ps "
                                    f"(input {pin} {edge}, side {side or '-'}, slew {slew:g}, load {load:g})")
                retried.add("settle")
                settle *= RETRY_FACTOR
                continue
            unfinished = [out for out in self.outputs
                          if not measure.settled(vectors[f"v({out.lower()})"][-1], self.vdd, after[out])]
            if unfinished:
                if "post" in retried:
                    raise CharError(f"{self.name} {self.corner.name}: outputs {unfinished} not within "
                                    f"1 % of a rail by the stop time (input {pin} {edge}, side "
                                    f"{side or '-'}, slew {slew:g}, load {load:g})")
                retried.add("post")
                post *= RETRY_FACTOR
                continue
            break

        # time constants learned for the next point
        needed_settle = max(self._last_outside(t, vectors[f"v({out.lower()})"],
                                               self.vdd if before[out] else 0.0, edge_time)
                            for out in self.outputs) - RAMP
        self.settle_rate[vector_key] = max(needed_settle / cap, FLOOR_RESISTANCE)
        needed_post = max(self._last_outside(t, vectors[f"v({out.lower()})"],
                                             self.vdd if after[out] else 0.0, stop)
                          for out in self.outputs) - edge_time - tfull
        self.post_rate[run_key] = max(needed_post / cap, FLOOR_RESISTANCE)

        vin = vectors[f"v({pin.lower()})"]
        out_numbers = {}
        scale = self.header.time_scale
        for out in toggled:
            out_edge = "rise" if after[out] else "fall"
            vout = vectors[f"v({out.lower()})"]
            delay = measure.delay(t, vin, vout, self.vdd, edge, out_edge,
                                  self.header.delay_pct("input", edge),
                                  self.header.delay_pct("output", out_edge), after=edge_time)
            lower, upper = self.header.slew_pcts(out_edge)
            out_slew = measure.slew(t, vout, self.vdd, out_edge, lower, upper,
                                    self.header.slew_derate, after=edge_time)
            out_numbers[out] = {"edge": out_edge, "delay": delay / scale, "slew": out_slew / scale}
        charge = measure.charge(t, vectors[f"i(v_{pin.lower()})"], edge_time, t[-1])
        at_edge = {out: float(np.interp(edge_time, t, vectors[f"v({out.lower()})"])) for out in self.outputs}
        return {"outputs": out_numbers, "charge": charge, "at_edge": at_edge, "settle_s": settle}

    # ------------------------------------------------------------- tables
    def _states(self):
        """Every distinct (input, side) pair that some arc needs."""
        pairs = {}
        for arc in self.arcs:
            for state in arc.states:
                pairs[(arc.input, state.key)] = True
        return list(pairs)

    def run_grid(self, slews, loads, pairs=None):
        for pin, side in pairs or self._states():
            for edge in ("rise", "fall"):
                for load in sorted(loads):
                    for slew in sorted(slews):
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
        slews = slews or self.slews
        loads = loads or self.loads
        return [[self.value(arc, state, out_edge, kind, s, l) for l in loads] for s in slews]

    def default_tables(self, arc, out_edge, slews=None, loads=None):
        """Largest delay over the states at each point, with that state's slew."""
        slews = slews or self.slews
        loads = loads or self.loads
        delays, slew_values = [], []
        for s in slews:
            delay_row, slew_row = [], []
            for l in loads:
                candidates = [(self.value(arc, st, out_edge, "delay", s, l),
                               self.value(arc, st, out_edge, "slew", s, l)) for st in arc.states]
                worst = max(candidates, key=lambda pair: pair[0])
                delay_row.append(worst[0])
                slew_row.append(worst[1])
            delays.append(delay_row)
            slew_values.append(slew_row)
        return delays, slew_values

    # ---------------------------------------------------------- refinement
    def refine(self):
        """Add grid values where the error between points exceeds half the arc bound."""
        log = []
        for passes in range(REFINE_PASSES):
            add_slews, add_loads = set(), set()
            centre_slew = self.slews[len(self.slews) // 2]
            centre_load = self.loads[len(self.loads) // 2]
            for arc in self.arcs:
                for out_edge in ("rise", "fall"):
                    state = max(arc.states, key=lambda st: self.value(arc, st, out_edge, "delay",
                                                                      centre_slew, centre_load))
                    in_edge = arc.in_edge(state, out_edge)
                    for i in range(len(self.slews) - 1):
                        for j in range(len(self.loads) - 1):
                            s_mid = round((self.slews[i] + self.slews[i + 1]) / 2, 6)
                            l_mid = round((self.loads[j] + self.loads[j + 1]) / 2, 6)
                            self.run_point(arc.input, state.key, in_edge, s_mid, l_mid)
                            for kind in ("delay", "slew"):
                                corners = [[self.value(arc, state, out_edge, kind, s, l)
                                            for l in self.loads[j:j + 2]] for s in self.slews[i:i + 2]]
                                table = nldm.Table(self.slews[i:i + 2], self.loads[j:j + 2], corners)
                                guess = table.lookup(s_mid, l_mid)
                                truth = self.value(arc, state, out_edge, kind, s_mid, l_mid)
                                if not nldm.within(guess, truth, ARC_PCT / 2, ARC_PS / 2):
                                    add_slews.add(s_mid)
                                    add_loads.add(l_mid)
                                    log.append({"pass": passes + 1, "arc": f"{arc.input}->{arc.output}",
                                                "edge": out_edge, "kind": kind, "slew": s_mid,
                                                "load": l_mid, "table": guess, "spice": truth})
            if not add_slews and not add_loads:
                break
            self.slews = sorted(set(self.slews) | add_slews)
            self.loads = sorted(set(self.loads) | add_loads)
            self.run_grid(self.slews, self.loads)
        return log

    # ------------------------------------------------------------ held out
    def heldout(self):
        points = heldout_grid(self.kit_slews, self.kit_loads)
        for pin, side in self._states():
            for edge in ("rise", "fall"):
                for slew, load in points:
                    self.run_point(pin, side, edge, slew, load)
        return points

    # ------------------------------------------------------ pin capacitance
    def pin_caps(self):
        slew = self.kit_slews[len(self.kit_slews) // 2]
        load = self.kit_loads[len(self.kit_loads) // 2]
        caps = {}
        for pin in self.inputs:
            arc = next(arc for arc in self.arcs if arc.input == pin)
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
        self.run_grid(self.slews, self.loads)
        refinement = self.refine()
        points = self.heldout()
        caps = self.pin_caps()
        return self.result(refinement, points, caps, time.time() - wall)

    def result(self, refinement, points, caps, wall):
        arcs = []
        for arc in self.arcs:
            entry = {"input": arc.input, "output": arc.output, "sense": arc.sense, "states": [],
                     "default": {}}
            for state in arc.states:
                tables = {}
                heldout = {}
                for out_edge in ("rise", "fall"):
                    for kind in ("delay", "slew"):
                        tables[f"{kind}_{out_edge}"] = self.state_table(arc, state, out_edge, kind)
                        heldout[f"{kind}_{out_edge}"] = [
                            [s, l, self.value(arc, state, out_edge, kind, s, l)] for s, l in points]
                entry["states"].append({"side": state.key, "when": state.when, "sense": state.sense,
                                        "tables": tables, "heldout": heldout})
            for out_edge in ("rise", "fall"):
                delays, slews = self.default_tables(arc, out_edge)
                entry["default"][f"delay_{out_edge}"] = delays
                entry["default"][f"slew_{out_edge}"] = slews
                held_delay, held_slew = [], []
                for s, l in points:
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
            "area": lef_area(self.kit.lef(self.flavour), self.name),
            "inputs": self.inputs, "outputs": self.outputs,
            "functions": {out: logic.function_string(self.table, out) for out in self.outputs},
            "shipped_functions": self.shipped.functions,
            "truth_table": {"".join(map(str, k)): v for k, v in self.table.rows.items()},
            "slews": self.slews, "loads": self.loads,
            "kit_slews": self.kit_slews, "kit_loads": self.kit_loads,
            "heldout_points": points, "refinement": refinement, "pin_caps": caps, "arcs": arcs,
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


def characterize(name, corner_name, kit, build_dir="build", run_dir=None):
    result = Characterizer(name, corner_name, kit, build_dir, run_dir).run()
    path = os.path.join(build_dir, "char", corner_name, f"{name}.json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        json.dump(result, handle, indent=1)
    return path
