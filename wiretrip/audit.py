# ----------------------------------------------------------------------------
# audit.py  range flags, earliest stage, re-runs, extrapolation
# ----------------------------------------------------------------------------

import csv
import os
from dataclasses import dataclass

import numpy as np

from . import characterize
from . import correlate
from . import decompose
from . import header as headermod
from . import kit as kitmod
from . import liberty
from . import measure
from . import nldm
from . import pathsim
from . import spice
from . import thresholds
from . import waves

# assigned slew against report_dcalc and the SPICE re-run, and the false-arc mark: 0.5 % or 0.1 ps
ASSIGNED_PCT = 0.5
ASSIGNED_PS = 0.1
FALSE_ARC_PCT = 0.5
FALSE_ARC_PS = 0.1

PAIRS = {"tied": "sensitised", "tied_copy": "sensitised_copy"}
JUDGED = ("sensitised", "sensitised_copy")
EDGES = ("rise", "fall")
LABELS = ("earliest", "inherited", "independent", "new")

STAGE_COLUMNS = [
    "chain", "corner", "mode", "path_edge", "stage", "instance", "cell", "library", "input", "output", "when",
    "in_edge", "out_edge", "indexed_slew", "load", "slew_min", "slew_max", "load_min", "load_max",
    "slew_side", "load_side", "limit", "false_arc", "paired_slew", "label",
    "sta_delay", "sta_slew", "spice_delay", "spice_slew", "delay_error_pct", "slew_error_pct",
    "rerun_indexed_slew", "rerun_load", "rerun_slew_side", "rerun_load_side", "rerun_sta_delay",
    "rerun_sta_slew", "rerun_spice_delay", "rerun_spice_slew", "rerun_delay_error_pct", "rerun_slew_error_pct",
    "direct_delay", "direct_slew", "written_delay", "written_slew", "kit_delay", "kit_slew",
    "written_delay_error_pct", "written_slew_error_pct", "kit_delay_error_pct", "kit_slew_error_pct",
    "dcalc_delay", "dcalc_slew", "spice_in_slew", "shape", "mark", "mark_on",
    "lookup_delay", "lookup_slew", "a_delay", "a_slew", "b_delay", "b_slew", "c_delay", "c_slew",
] + [f"{term}_{quantity}_{unit}" for quantity in decompose.QUANTITIES for unit in ("ps", "pct")
     for term in decompose.TERMS]
CHAIN_COLUMNS = [
    "chain", "corner", "mode", "path_edge", "simulated", "outside", "earliest", "axis", "side", "value", "limits",
    "assigned", "table_slew", "limited", "dcalc_assigned", "spice_assigned", "inherited", "independent", "new",
    "false_arc", "rerun_from", "rerun_sta_ps", "rerun_spice_ps", "rerun_error_pct", "note",
    "spice_path_ps", "diff_ps", "shape", "worst_term", "rest_path_ps",
] + [f"{term}_path_{unit}" for unit in ("ps", "pct") for term in decompose.TERMS]


LIMITS = {"max_transition": ("input", "ps"), "max_capacitance": ("output", "fF")}
WITHIN, NO_LIMIT = "within", "no limit"


class AuditError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flag:
    axis: str        # slew or load
    side: str        # below or above
    value: float
    low: float
    high: float


# ---------------------------------------------------------------- range flags
def side(value, low, high):
    """below, above, or None when value lies on the index or inside it."""
    if value < low:
        return "below"
    if value > high:
        return "above"
    return None


def flags(row):
    """Every axis on which the stage lies outside the table that report_dcalc used."""
    found = []
    for axis, value, low, high in (("slew", row["indexed_slew"], row["slew_min"], row["slew_max"]),
                                   ("load", row["load"], row["load_min"], row["load_max"])):
        where = side(value, low, high)
        if where:
            found.append(Flag(axis, where, value, low, high))
    return found


def earliest(rows):
    """The out-of-range stage with the least number among one run and edge's rows, or None."""
    numbers = [row["stage"] for row in rows]
    if len(set(numbers)) != len(numbers):
        raise AuditError(f"stage numbers repeat in one run and edge: {sorted(numbers)}")
    outside = [row for row in rows if flags(row)]
    return min(outside, key=lambda row: row["stage"]) if outside else None


def false_arc_marks(tied, sensitised):
    """{stage: sensitised run's indexed slew} of the tied rows whose indexed slew differs from it
    by more than 0.5 % or 0.1 ps; both lists are one edge of runs on the same libraries."""
    paired = {row["stage"]: row for row in sensitised}
    marks = {}
    for row in tied:
        other = paired.get(row["stage"])
        if other is None:
            raise AuditError(f"chain {row['chain']} {row['instance']} {row['path_edge']}: no sensitised row "
                             f"beside the {row['mode']} row")
        if not nldm.within(row["indexed_slew"], other["indexed_slew"], FALSE_ARC_PCT, FALSE_ARC_PS):
            marks[row["stage"]] = other["indexed_slew"]
    return marks


# ---------------------------------------------------------------- written limits
def pin_limits(path):
    """{cell: {pin: {"direction", "max_transition" in ps or "max_capacitance" in fF}}} of a written
    library (liberty.read_model's pins); a pin without a limit has neither key."""
    try:
        return liberty.read_model(path)[1]
    except (liberty.LibertyError, nldm.TableError) as error:
        raise AuditError(str(error)) from None


def chain_limits(rows, folder, build, read):
    """pin_limits() of every library that one chain's stage rows name, keyed by library name; read
    caches them by file path."""
    limits = {}
    for row in rows:
        name = row["library"]
        if name in limits:
            continue
        try:
            source = correlate.library_source(row, folder, build)
        except correlate.TimingError as error:
            raise AuditError(str(error)) from None
        if source not in read:
            read[source] = pin_limits(source)
        limits[name] = read[source]
    return limits


def stage_limit(row, pins):
    """within, beyond (naming each pin and limit passed) or no limit: the stage's indexed slew against
    its input pin's max_transition and its load against its output pin's max_capacitance.

    pins: pin_limits() of the stage's library. A value on its limit is within."""
    where = f"chain {row['chain']} {row['mode']} {row['path_edge']} {row['instance']}"
    cell = pins.get(row["cell"])
    if cell is None:
        raise AuditError(f"{where}: cell {row['cell']} is not in its library {row['library']}")
    checks = []
    for kind, pin, value in (("max_transition", row["input"], row["indexed_slew"]),
                             ("max_capacitance", row["output"], row["load"])):
        if pin not in cell:
            raise AuditError(f"{where}: {row['cell']} has no pin {pin} in {row['library']}")
        if kind in cell[pin]:
            checks.append((kind, pin, value, cell[pin][kind]))
    if not checks:
        return NO_LIMIT
    beyond = [f"{row['instance']}/{pin} {kind} {limit:g} {LIMITS[kind][1]}"
              for kind, pin, value, limit in checks if value > limit]
    return "beyond " + " and ".join(beyond) if beyond else WITHIN


def limit_class(text, where):
    """within, beyond or no limit of an audit row's limit column; anything else is an error."""
    if text in (WITHIN, NO_LIMIT):
        return text
    if text.startswith("beyond ") and (" max_transition " in text or " max_capacitance " in text):
        return "beyond"
    raise AuditError(f"{where}: limit {text!r} is neither within, beyond nor no limit")


# ---------------------------------------------------------------- re-run
def clamp(value, low, high):
    return min(max(value, low), high)


def table_key(row, kind):
    return (row["cell"], row["output"], row["input"], row["when"] or None, kind)


def assignment(origin, following, tables):
    """Slews that bring the origin back inside its table, as (pin, edge, ps) for set_assigned_transition.

    A slew-axis origin's own input pin gets the nearest slew index edge. A load-axis origin hands the
    next stage the slew of its own table at its clamped input slew and the nearest load index edge,
    limited to the next table's slew index (design review DR-31). Returns the assignments, the
    origin's table slew before the limit (None on the slew axis) and whether the limit was applied."""
    axes = {flag.axis for flag in flags(origin)}
    if not axes:
        raise AuditError(f"chain {origin['chain']} {origin['instance']}: stage is inside its table")
    slew = clamp(origin["indexed_slew"], origin["slew_min"], origin["slew_max"])
    assigned = []
    if "slew" in axes:
        assigned.append((f"{origin['instance']}/{origin['input']}", origin["in_edge"], slew))
    table_slew, limited = None, False
    if "load" in axes and following is not None:
        key = table_key(origin, f"{origin['out_edge']}_transition")
        if key not in tables:
            raise AuditError(f"chain {origin['chain']} {origin['instance']}: no table {key}")
        load = clamp(origin["load"], origin["load_min"], origin["load_max"])
        table_slew = tables[key].lookup(slew, load)
        value = clamp(table_slew, following["slew_min"], following["slew_max"])
        limited = value != table_slew
        assigned.append((f"{following['instance']}/{following['input']}", following["in_edge"], value))
    return assigned, table_slew, limited


def classify(first, rerun, origin):
    """{stage: label} of the stages after the origin that lie outside their table in either run."""
    after = {row["stage"]: row for row in rerun}
    labels = {}
    for row in first:
        if row["stage"] <= origin:
            continue
        if row["stage"] not in after:
            raise AuditError(f"chain {row['chain']} {row['instance']}: missing from the re-run")
        before_out, after_out = bool(flags(row)), bool(flags(after[row["stage"]]))
        if before_out and not after_out:
            labels[row["stage"]] = "inherited"
        elif before_out:
            labels[row["stage"]] = "independent"
        elif after_out:
            labels[row["stage"]] = "new"
    return labels


def assigned_misses(assigned, rerun):
    """Assigned slews that report_dcalc did not index at their pin, as (pin, assigned, indexed)."""
    by_pin = {f"{row['instance']}/{row['input']}": row for row in rerun}
    misses = []
    for pin, _, slew in assigned:
        row = by_pin.get(pin)
        if row is None:
            raise AuditError(f"assigned pin {pin} is on no stage of the re-run")
        if not nldm.within(row["indexed_slew"], slew, ASSIGNED_PCT, ASSIGNED_PS):
            misses.append((pin, slew, row["indexed_slew"]))
    return misses


# ---------------------------------------------------------------- kit-index lookup
def kit_table(table, slews, loads):
    """The written table at the kit's own index values only; every one must be in the written index."""
    def rows_of(axis, wanted, name):
        found = []
        for value in wanted:
            hits = np.nonzero(np.isclose(axis, value, rtol=1e-9, atol=1e-9))[0]
            if hits.size != 1:
                raise AuditError(f"written {name} {list(axis)} lacks the kit's index value {value:g}")
            found.append(int(hits[0]))
        return found
    i = rows_of(table.index_1, slews, "index_1")
    j = rows_of(table.index_2, loads, "index_2")
    return nldm.Table([table.index_1[k] for k in i], [table.index_2[k] for k in j], table.values[np.ix_(i, j)])


_KIT_GRIDS = {}


def kit_grid(cell, corner_name, kit):
    """The kit's own slew and load index values of a cell at a corner's process, in ps and fF."""
    process = kitmod.corner(corner_name).process
    if (cell, process) not in _KIT_GRIDS:
        base, flavour = kitmod.split_name(cell)
        shipped_header, shipped = headermod.read_cell(kit.liberty(base, flavour, process), cell)
        _KIT_GRIDS[(cell, process)] = ([float(x) * shipped_header.time_to_ps for x in shipped.slews],
                                       [float(x) * shipped_header.capacitance_to_ff for x in shipped.loads])
    return _KIT_GRIDS[(cell, process)]


# ---------------------------------------------------------------- direct runs
def side_state(stage):
    """The side state of a stage's ties as `wiretrip point --side` takes it."""
    return ",".join(f"{pin}={value}" for pin, value in sorted(stage.ties.items())) or "-"


def direct_task(task):
    """Worker: one cell at one corner, its ramp points (runs A and B, cached as characterisation
    caches them) and its replays (run C, cached under the samples' hash).

    Points give slews in ps and loads in fF. Returns the cell, the corner, {point: the output's
    numbers in ps or the error text of that run} and the error that stopped the cell as a whole
    (None when it started)."""
    name, corner, build, points, samples = task
    try:
        run = characterize.Characterizer(name, corner, kitmod.for_corner(corner), build)
        run.truth_table()
    except (characterize.CharError, spice.SpiceError, kitmod.KitError) as error:
        return name, corner, {}, str(error)

    # the characteriser works in the shipped library's units
    to_ps, to_ff = run.header.time_to_ps, run.header.capacitance_to_ff
    found = {}
    for point in points:
        try:
            if point[0] == "replay":
                _, pin, side_text, edge, load, output, ident = point
                times, volts = samples[ident]
                numbers = run.replay_point(pin, side_text, edge, times, volts, load / to_ff)
            else:
                _, pin, side_text, edge, slew, load, output = point
                numbers = run.run_point(pin, side_text, edge, slew / to_ps, load / to_ff)
        except characterize.CharError as error:
            found[point] = str(error)
            continue
        if output not in numbers["outputs"]:
            found[point] = f"{pin} {edge} with {side_text} does not toggle {output}"
            continue
        numbers = numbers["outputs"][output]
        found[point] = {**numbers, "delay": numbers["delay"] * to_ps, "slew": numbers["slew"] * to_ps}
    return name, corner, found, None


# ---------------------------------------------------------------- one chain
def group(rows):
    """{(mode, path_edge): rows in stage order}."""
    runs = {}
    for row in rows:
        runs.setdefault((row["mode"], row["path_edge"]), []).append(row)
    for key in runs:
        runs[key].sort(key=lambda row: row["stage"])
    return runs


def spice_complete(chain_name, runs, simulated):
    """Every run and edge that chains.csv records as simulated holds SPICE figures at every stage."""
    for key in sorted(simulated):
        if key not in runs:
            raise AuditError(f"chain {chain_name} {key[0]} {key[1]}: simulated but has no stage rows")
        for row in runs[key]:
            if row["spice_delay"] is None or row["spice_slew"] is None:
                raise AuditError(f"chain {chain_name} {key[0]} {key[1]} {row['instance']}: simulated but "
                                 f"without its SPICE figures")


class ChainAudit:
    """The audit of one timed chain: flags, marks, earliest stages and re-runs of every run and edge."""

    def __init__(self, chain, build, out, model, tables):
        self.chain = chain
        self.build = build
        self.out = out
        self.model = model
        self.tables = tables
        self.paths = os.path.abspath(os.path.join(build, "paths", chain.name))
        self.merged = os.path.abspath(liberty.merged_path(build, chain.corner))

    def libraries(self, mode):
        if mode.endswith("_copy"):
            copy, replace = correlate.copy_binding(self.chain, self.paths)
            return [self.merged, copy], replace
        return [self.merged], []

    def retime(self, mode, path_edge, assigned):
        """The run timed again in OpenSTA with the assigned slews; its rows for one edge."""
        libraries, replace = self.libraries(mode)
        folder = os.path.join(self.out, self.chain.name, f"{mode}_{path_edge}")
        try:
            rows = correlate.time_run(self.chain, mode, libraries, os.path.join(self.paths, f"{self.chain.name}.v"),
                                      os.path.join(self.paths, f"{self.chain.name}.spef"), folder, self.model,
                                      replace, assigned=assigned)
        except (correlate.TimingError, correlate.NotTimed) as error:
            raise AuditError(f"chain {self.chain.name} {mode} {path_edge} re-run: {error}") from None
        return [row for row in rows if row["path_edge"] == path_edge]


def rerun_start(assigned):
    """Stage number of the deepest assigned pin, where the SPICE re-run is driven."""
    return max(int(pin.split("/")[0][1:]) for pin, _, _ in assigned)


class Rerunner:
    """SPICE re-runs of a build, one libngspice session, each deck simulated once."""

    def __init__(self, simulator, build):
        self.simulator = simulator
        self.build = build
        self.netlists = {}
        self.done = {}

    def kit_netlists(self, corner):
        """The corner's kit and the netlists of that kit, written once."""
        kit = kitmod.for_corner(corner)
        if kit.name not in self.netlists:
            self.netlists[kit.name] = pathsim.write_netlists(self.build, kit)
        return kit, self.netlists[kit.name]

    def run(self, chain, context, mode, path_edge, start, slew, rows, folder):
        """Vectors of the chain from gate u(start) on, its input pin driven by an ideal ramp of slew ps
        whose full swing comes from that pin's resolved slew thresholds in the run's libraries.

        rows: the re-run's rows from stage start on. Returns (vectors, edge time, pin, slew measured, deck,
        retries taken)."""
        stage = chain.stages[start - 1]
        pin = f"{chain.instance(start)}/{stage.input}"
        trips = context["trips"][mode][chain.instance(start)][stage.input]
        in_edge = rows[0]["in_edge"]
        lower, upper = (trips[name].value for name in thresholds.slew_keys(in_edge))
        key = (chain.name, path_edge, start, round(slew, 6), lower, upper)
        if key in self.done:
            return self.done[key]
        derate = context["merged"].slew_derate
        tfull = headermod.ramp_full_swing(slew, derate, lower, upper) * 1e-12
        corner = kitmod.corner(chain.corner)
        os.makedirs(folder, exist_ok=True)
        try:
            kit, netlists = self.kit_netlists(chain.corner)
            vectors, edge_time, deck, retried = pathsim.simulate_path(
                self.simulator, correlate.exported_path(self.build, chain, path_edge), chain, corner,
                kit, netlists["all"], path_edge, rows, context["whens"], tfull,
                context["extra"], folder, start=start, deck_name=f"rerun_{path_edge}_u{start}_{len(self.done)}.sp")
            measured = measure.slew(vectors["time"], vectors[pin], corner.vdd, in_edge, lower, upper, derate,
                                    after=edge_time) * 1e12
        except (pathsim.PathError, spice.SpiceError, measure.MeasureError) as error:
            raise AuditError(f"chain {chain.name} {path_edge} SPICE re-run from {pin}: {error}") from None
        self.done[key] = (vectors, edge_time, pin, measured, deck, retried)
        return self.done[key]


def _pct(value):
    return round(100 * value, 4)


def audit_chain(chain, build, out, model, tables_read, simulated, rerunner=None, samples=None, limits_read=None):
    """Stage rows and chain rows of one chain, every run and edge. simulated: the (mode, edge) pairs
    that chains.csv records as simulated; rerunner: None to time the re-runs in OpenSTA only;
    samples: a dict that collects the input waveforms to replay (None leaves the split out);
    limits_read: a dict that caches the libraries' written limits by file path."""
    path = os.path.join(build, "paths", chain.name, "stages.csv")
    try:
        rows = correlate.read_rows(path)
        tables = correlate.chain_tables(rows, os.path.dirname(path), build, tables_read)
    except correlate.TimingError as error:
        raise AuditError(f"chain {chain.name}: {error}") from None
    limits = chain_limits(rows, os.path.dirname(path), build, {} if limits_read is None else limits_read)
    for row in rows:
        if bool(row["in_range"]) == bool(flags(row)):
            raise AuditError(f"{path}: {row['mode']} {row['path_edge']} {row['instance']} is marked "
                             f"in_range {row['in_range']} against its own limits")
    runs = group(rows)
    spice_complete(chain.name, runs, simulated)
    audit = ChainAudit(chain, build, out, model, tables)
    context = None
    if (rerunner is not None or samples is not None) and simulated:
        context = correlate.simulation_context(chain, build, [mode for mode, _ in runs], model)
    stage_out, chain_out = [], []
    for (mode, path_edge), first in sorted(runs.items()):
        simulated_run = (mode, path_edge) in simulated
        marks = {}
        if mode in PAIRS:
            pair = runs.get((PAIRS[mode], path_edge))
            if pair is None:
                raise AuditError(f"chain {chain.name} {mode} {path_edge}: no {PAIRS[mode]} run to compare")
            marks = false_arc_marks(first, pair)
        origin = earliest(first)
        entry = {"chain": chain.name, "corner": chain.corner, "mode": mode, "path_edge": path_edge,
                 "simulated": int(simulated_run), "outside": sum(1 for row in first if flags(row)),
                 "false_arc": " ".join(f"u{stage}" for stage in sorted(marks)), "note": ""}
        labels, rerun, spice_after = {}, {}, {}
        if origin is not None:
            origin_flags = flags(origin)
            labels[origin["stage"]] = "earliest"
            entry.update({"earliest": origin["instance"],
                          "axis": " and ".join(flag.axis for flag in origin_flags),
                          "side": " and ".join(flag.side for flag in origin_flags),
                          "value": " and ".join(f"{flag.value:.6g}" for flag in origin_flags),
                          "limits": " and ".join(f"{flag.low:g} to {flag.high:g}" for flag in origin_flags)})
            following = first[origin["stage"]] if origin["stage"] < len(first) else None
            assigned, table_slew, limited = assignment(origin, following, tables[origin["library"]])
            if following is None and not assigned:
                entry["note"] = "last stage out on the load axis only: no later stage to re-run"
            if assigned:
                entry.update({"assigned": "; ".join(f"{pin} {edge} {slew:.6f}" for pin, edge, slew in assigned),
                              "table_slew": "" if table_slew is None else round(table_slew, 6),
                              "limited": int(limited)})
                rerun_rows = audit.retime(mode, path_edge, assigned)
                rerun = {row["stage"]: row for row in rerun_rows}
                misses = assigned_misses(assigned, rerun_rows)
                by_pin = {f"{row['instance']}/{row['input']}": row for row in rerun_rows}
                entry["dcalc_assigned"] = "; ".join(f"{by_pin[pin]['indexed_slew']:.6f}" for pin, _, _ in assigned)
                for pin, slew, got in misses:
                    entry["note"] += f" report_dcalc indexed {got:.6f} ps at {pin}, assigned {slew:.6f} ps;"
                labels.update(classify(first, rerun_rows, origin["stage"]))
                start = rerun_start(assigned)
                entry["rerun_from"] = f"u{start}"
                entry["rerun_sta_ps"] = round(sum(rerun[number]["sta_delay"]
                                                  for number in range(start, len(first) + 1)), 4)
                if context is not None and simulated_run:
                    after_rows = [rerun[number] for number in range(start, len(first) + 1)]
                    slew = next(value for pin, _, value in assigned if pin.startswith(f"u{start}/"))
                    vectors, edge_time, pin, measured, _, retried = rerunner.run(
                        chain, context, mode, path_edge, start, slew, after_rows,
                        os.path.join(out, chain.name, f"{mode}_{path_edge}"))
                    if retried:
                        entry["note"] += "".join(f" re-run {part};"
                                                 for part in correlate.retry_note(retried).split("; "))
                    entry["spice_assigned"] = round(measured, 6)
                    if not nldm.within(measured, slew, ASSIGNED_PCT, ASSIGNED_PS):
                        entry["note"] += f" SPICE re-run measured {measured:.6f} ps at {pin}, assigned {slew:.6f} ps;"
                    results, spice_path = pathsim.measure_stages(
                        vectors, chain, after_rows, context["trips"][mode], kitmod.corner(chain.corner).vdd,
                        edge_time, context["merged"].slew_derate, driven=pin)
                    for row, result in zip(after_rows, results):
                        spice_after[row["stage"]] = result
                    entry["rerun_spice_ps"] = round(spice_path, 4)
                    entry["rerun_error_pct"] = _pct(nldm.error(entry["rerun_sta_ps"], spice_path)[0])
        for name in ("inherited", "independent", "new"):
            entry[name] = " ".join(f"u{stage}" for stage, label in sorted(labels.items()) if label == name)
        entry["note"] = entry["note"].strip()
        chain_out.append(entry)
        written = [stage_row(row, marks, labels, rerun.get(row["stage"]), spice_after.get(row["stage"]), mode in PAIRS)
                   for row in first]
        for row in written:
            row["limit"] = stage_limit(row, limits[row["library"]])
        if samples is not None and simulated_run and mode in JUDGED:
            split_inputs(chain, mode, path_edge, written, context, build, samples)
        stage_out += written
    return stage_out, chain_out, tables


def split_inputs(chain, mode, path_edge, rows, context, build, samples):
    """Input slew and shape of every stage of one run from the chain's saved samples, and the points
    of its three direct runs: A at the indexed slew, B at the measured slew, C replaying the input."""
    path = correlate.waves_path(build, chain, path_edge)
    try:
        saved = waves.read(path)
    except waves.WaveError as error:
        raise AuditError(f"chain {chain.name} {path_edge}: {error}") from None
    vdd = kitmod.corner(chain.corner).vdd
    derate = context["merged"].slew_derate
    for row in rows:
        node = f"{row['instance']}/{row['input']}"
        what = f"chain {chain.name} {mode} {path_edge} {row['instance']} ({row['cell']}) input {node}"
        try:
            edge, times, volts = waves.pin_samples(saved, node, path, what)
            if edge != row["in_edge"]:
                raise waves.WaveError(f"{what}: the samples show a {edge} edge, the path a {row['in_edge']} one")
            trips = context["trips"][mode][row["instance"]][row["input"]]
            lower, upper = (trips[key].value for key in thresholds.slew_keys(edge))
            measured = round(waves.slew(times, volts, vdd, edge, lower, upper, derate, what) * 1e12, 6)
            figure = waves.shape(times, volts, vdd, edge, lower, upper, what)
        except waves.WaveError as error:
            raise AuditError(str(error)) from None
        ident = (chain.name, path_edge, node)
        samples[ident] = (times, volts)
        side_text = side_state(chain.stages[row["stage"] - 1])
        row.update({"spice_in_slew": measured, "shape": round(figure, 4), "_points": (
            ("ramp", row["input"], side_text, edge, row["indexed_slew"], row["load"], row["output"]),
            ("ramp", row["input"], side_text, edge, measured, row["load"], row["output"]),
            ("replay", row["input"], side_text, edge, row["load"], row["output"], ident))})


def stage_row(row, marks, labels, rerun, spice_after, tied):
    out = {key: row.get(key, "") for key in STAGE_COLUMNS if key in row}
    by_axis = {flag.axis: flag.side for flag in flags(row)}
    out.update({"slew_side": by_axis.get("slew", ""), "load_side": by_axis.get("load", ""),
                "false_arc": int(row["stage"] in marks) if tied else "",
                "paired_slew": marks.get(row["stage"], ""), "label": labels.get(row["stage"], "")})
    for key in ("spice_delay", "spice_slew", "delay_error_pct", "slew_error_pct"):
        out[key] = "" if row.get(key) is None else row[key]
    if rerun is not None:
        rerun_axes = {flag.axis: flag.side for flag in flags(rerun)}
        out.update({"rerun_indexed_slew": rerun["indexed_slew"], "rerun_load": rerun["load"],
                    "rerun_slew_side": rerun_axes.get("slew", ""), "rerun_load_side": rerun_axes.get("load", ""),
                    "rerun_sta_delay": rerun["sta_delay"], "rerun_sta_slew": rerun["sta_slew"]})
        if spice_after is not None:
            out.update({"rerun_spice_delay": round(spice_after["delay"], 6),
                        "rerun_spice_slew": round(spice_after["slew"], 6),
                        "rerun_delay_error_pct": _pct(nldm.error(rerun["sta_delay"], spice_after["delay"])[0]),
                        "rerun_slew_error_pct": _pct(nldm.error(rerun["sta_slew"], spice_after["slew"])[0])})
    return out


# ---------------------------------------------------------------- extrapolation apart from the chain
def direct_point(row, definitions):
    """The direct run of an extrapolated stage of a sensitised run, as direct_task takes it, or None."""
    if row["mode"] not in JUDGED or not (row["slew_side"] or row["load_side"]):
        return None
    stage = definitions[row["chain"]].stages[int(row["stage"]) - 1]
    return ("ramp", row["input"], side_state(stage), row["in_edge"], float(row["indexed_slew"]), float(row["load"]),
            row["output"])


def direct_points(stage_rows, definitions):
    """Points of every extrapolated stage of the sensitised runs and of every split, per cell and corner."""
    tasks = {}
    for row in stage_rows:
        point = direct_point(row, definitions)
        found = tasks.setdefault((row["cell"], row["corner"]), set())
        if point is not None:
            found.add(point)
        found.update(row.get("_points", ()))
    return {key: sorted(points) for key, points in tasks.items() if points}


def direct_result(direct, row, point, run_name):
    """The numbers of one direct run of a stage; a failed run or a wrong output edge is an error."""
    numbers = direct[(row["cell"], row["corner"])][point]
    where = f"chain {row['chain']} {row['mode']} {row['path_edge']} {row['instance']} ({row['cell']})"
    if isinstance(numbers, str):
        raise AuditError(f"{where}: direct run {run_name} failed: {numbers}")
    if numbers["edge"] != row["out_edge"]:
        raise AuditError(f"{where}: direct run {run_name} gives a {numbers['edge']} output, the path a "
                         f"{row['out_edge']} one")
    return numbers


def judge_extrapolation(stage_rows, definitions, tables_by_chain, direct):
    """Written-table and kit-index lookups beside the direct run, on every extrapolated sensitised stage.
    Returns the problems: direct runs that failed."""
    problems = []
    for row in stage_rows:
        point = direct_point(row, definitions)
        if point is None:
            continue
        try:
            numbers = direct_result(direct, row, point, "at the indexed slew")
        except AuditError as error:
            problems.append(str(error))
            continue
        tables = tables_by_chain[row["chain"]][row["library"]]
        slews, loads = kit_grid(row["cell"], row["corner"], kitmod.for_corner(row["corner"]))
        for quantity, kind in (("delay", f"cell_{row['out_edge']}"), ("slew", f"{row['out_edge']}_transition")):
            key = table_key(row, kind)
            if key not in tables:
                raise AuditError(f"chain {row['chain']} {row['instance']}: no table {key}")
            written = tables[key].lookup(row["indexed_slew"], row["load"])
            kit_value = kit_table(tables[key], slews, loads).lookup(row["indexed_slew"], row["load"])
            reference = numbers[quantity]
            row.update({f"direct_{quantity}": round(reference, 6), f"written_{quantity}": round(written, 6),
                        f"kit_{quantity}": round(kit_value, 6),
                        f"written_{quantity}_error_pct": _pct(nldm.error(written, reference)[0]),
                        f"kit_{quantity}_error_pct": _pct(nldm.error(kit_value, reference)[0])})
    return problems


# ---------------------------------------------------------------- where a stage's error comes from
RUN_NAMES = ("A at the indexed slew", "B at the measured slew", "C replaying the input")


def split_stage(row, tables, direct):
    """The five terms of one stage for delay and slew, written into its row. Returns the problems:
    a failed direct run or terms that do not add up to the stage's error."""
    problems = []
    try:
        runs = [direct_result(direct, row, point, name) for point, name in zip(row["_points"], RUN_NAMES)]
    except AuditError as error:
        return [str(error)]
    marked = []
    for quantity, kind in (("delay", f"cell_{row['out_edge']}"), ("slew", f"{row['out_edge']}_transition")):
        key = table_key(row, kind)
        if key not in tables:
            raise AuditError(f"chain {row['chain']} {row['instance']}: no table {key}")
        lookup = tables[key].lookup(row["indexed_slew"], row["load"])
        spice = row[f"spice_{quantity}"]
        try:
            split = decompose.terms(row[f"dcalc_{quantity}"], lookup, *(run[quantity] for run in runs), spice)
            percent = decompose.percents(split, spice)
        except decompose.DecomposeError as error:
            raise AuditError(f"chain {row['chain']} {row['mode']} {row['path_edge']} {row['instance']} "
                             f"{quantity}: {error}") from None
        row[f"lookup_{quantity}"] = round(lookup, 6)
        for letter, run in zip("abc", runs):
            row[f"{letter}_{quantity}"] = round(run[quantity], 6)
        for term in decompose.TERMS:
            row[f"{term}_{quantity}_ps"] = round(split[term], 4)
            row[f"{term}_{quantity}_pct"] = round(percent[term], 4)
        rest = decompose.unclosed(split, row[f"sta_{quantity}"] - spice)
        if rest is not None:
            problems.append(f"chain {row['chain']} {row['mode']} {row['path_edge']} {row['instance']}: the {quantity} "
                            f"terms add up to {rest:+.4f} ps beside the stage's error")
        if decompose.beyond(split["waveform"], spice):
            marked.append(quantity)
    row["mark"] = "shape" if marked else ""
    row["mark_on"] = " and ".join(marked)
    return problems


def unsplit(rows):
    """Audit file rows whose split was started (their shape figure is set) and has no terms."""
    return [row for row in rows if row["mode"] in JUDGED and row["shape"] != "" and row["receiver_delay_ps"] == ""]


def split_paths(stage_rows, chain_rows, summary):
    """Each delay term summed over the stages of every split run and edge, over its SPICE path delay."""
    paths = {(row["chain"], row["mode"], row["path_edge"]): row for row in summary if row["simulated"]}
    stages = {}
    for row in stage_rows:
        stages.setdefault((row["chain"], row["mode"], row["path_edge"]), []).append(row)
    for entry in chain_rows:
        key = (entry["chain"], entry["mode"], entry["path_edge"])
        rows = stages.get(key, [])
        if not rows or not all("_points" in row for row in rows):
            continue
        entry["shape"] = " ".join(row["instance"] for row in rows if row.get("mark"))
        if not all(row.get("receiver_delay_ps", "") != "" for row in rows):
            continue
        if key not in paths:
            raise AuditError(f"chain {key[0]} {key[1]} {key[2]}: split but not simulated in chains.csv")
        spice_path, diff = paths[key]["spice_path_ps"], paths[key]["diff_ps"]
        sums, percent = decompose.path_split([{term: row[f"{term}_delay_ps"] for term in decompose.TERMS}
                                              for row in rows], spice_path)
        entry.update({"spice_path_ps": spice_path, "diff_ps": diff,
                      "rest_path_ps": round(diff - sum(sums.values()), 4),
                      "worst_term": decompose.worst_term(sums)[0]})
        for term in decompose.TERMS:
            entry[f"{term}_path_ps"] = round(sums[term], 4)
            entry[f"{term}_path_pct"] = round(percent[term], 4)


# ---------------------------------------------------------------- files
def read_csv(path, columns):
    """Rows of an audit file; a missing file or column is an error that names it."""
    if not os.path.isfile(path):
        raise AuditError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(columns) - set(reader.fieldnames or [])
        if missing:
            raise AuditError(f"{path}: columns missing: {sorted(missing)}")
        return list(reader)


def number(row, key, path):
    """A figure of an audit row as a float, None where blank; anything else is an error."""
    text = row[key]
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise AuditError(f"{path}: {row['chain']} {row['mode']} {row.get('instance', '')} {key} is not a number: "
                         f"{text!r}") from None


# ---------------------------------------------------------------- whole build
def run(build, chain_list, mapper=None, rerunner=None, only=None):
    """Audit every timed chain of build/paths; write build/audit/stages.csv and chains.csv.

    mapper: maps direct_task over tasks (None leaves the direct runs out, with rerunner None: OpenSTA only).
    Returns (stage rows, chain rows, problems); a problem is an audit figure that could not be made
    or a check of the assigned slew that missed."""
    summary = correlate.read_chain_rows(os.path.join(build, "paths", "chains.csv"))
    definitions = {chain.name: chain for chain in chain_list}
    out = os.path.join(build, "audit")
    names = []
    for row in summary:
        if row["chain"] not in names and (only is None or row["chain"] in only):
            names.append(row["chain"])
    if not names:
        raise AuditError(f"{build}/paths/chains.csv names no chain")
    models, tables_read, limits_read, tables_by_chain, samples = {}, {}, {}, {}, {}
    stage_rows, chain_rows, problems = [], [], []
    for name in names:
        rows = [row for row in summary if row["chain"] == name]
        if not any(row["timed"] for row in rows):
            chain_rows.append({"chain": name, "corner": rows[0]["corner"], "mode": "-", "path_edge": "-",
                               "note": f"not audited, not timed: {rows[0]['note']}"})
            continue
        if name not in definitions:
            raise AuditError(f"chain {name}: timed in {build}/paths but not defined in the chain list")
        chain = definitions[name]
        if chain.corner not in models:
            models[chain.corner] = liberty.read_model(liberty.merged_path(build, chain.corner))
        simulated = {(row["mode"], row["path_edge"]) for row in rows if row["simulated"]}
        stages, entries, tables_by_chain[name] = audit_chain(chain, build, out, models[chain.corner], tables_read,
                                                             simulated, rerunner,
                                                             samples if mapper is not None else None, limits_read)
        if rerunner is not None and not simulated:
            problems.append(f"chain {name}: not simulated, so its re-runs were not simulated")
        stage_rows += stages
        chain_rows += entries
        problems += [f"chain {name} {entry['mode']} {entry['path_edge']}: {entry['note']}" for entry in entries
                     if "assigned" in entry["note"]]
    if mapper is not None:
        tasks = direct_points(stage_rows, definitions)
        direct = {}
        work = [(cell, corner, build, points, {point[-1]: samples[point[-1]] for point in points
                                               if point[0] == "replay"})
                for (cell, corner), points in sorted(tasks.items())]
        for cell, corner, found, error in mapper(direct_task, work):
            if error:
                raise AuditError(f"direct runs of {cell} at {corner}: {error}")
            direct[(cell, corner)] = found
        problems += judge_extrapolation(stage_rows, definitions, tables_by_chain, direct)
        for row in stage_rows:
            if "_points" in row:
                problems += split_stage(row, tables_by_chain[row["chain"]][row["library"]], direct)
        split_paths(stage_rows, chain_rows, summary)
    correlate.write_table(stage_rows, STAGE_COLUMNS, os.path.join(out, "stages.csv"))
    correlate.write_table(chain_rows, CHAIN_COLUMNS, os.path.join(out, "chains.csv"))
    return stage_rows, chain_rows, problems


# ---------------------------------------------------------------- figures
def worst(rows, key, path="<rows>"):
    """The row whose figure under key is largest in size (blank figures left out), or None."""
    found = None
    for row in rows:
        value = number(row, key, path)
        if value is None:
            continue
        if found is None or abs(value) > abs(found[1]):
            found = (row, value)
    return found


def median_size(rows, key, path="<rows>"):
    """Median of the sizes of the figures under key (blank figures left out), or None."""
    values = sorted(abs(value) for value in (number(row, key, path) for row in rows) if value is not None)
    if not values:
        return None
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else 0.5 * (values[middle - 1] + values[middle])
