# ----------------------------------------------------------------------------
# correlate.py  time chains in OpenSTA and keep one row per stage
# ----------------------------------------------------------------------------
#
# Each chain is timed tied (side inputs tied in the netlist, as a design team
# runs OpenSTA) and sensitised (every arc whose `when` is false under the ties,
# and the default arc, disabled; design review DR-10). A warning or error from
# OpenSTA is an error, and a timed path whose start, end or stage count differs
# from the chain is an error (DR-11).

import csv
import glob
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

from . import chains as chainsmod
from . import checks
from . import dcalc
from . import header as headermod
from . import kit as kitmod
from . import liberty
from . import logic
from . import nldm
from . import otherload
from . import pathsim
from . import thresholds
from . import waves

HERE = os.path.dirname(os.path.abspath(__file__))
TIME_CHAIN = os.path.join(os.path.dirname(HERE), "sta", "time_chain.tcl")
READ_FORMATS = os.path.join(os.path.dirname(HERE), "sta", "read_formats.tcl")
STA_RUNS = 600                      # seconds a single OpenSTA run may take before it is an error
LOOKUP_PCT = 0.5                    # lookup against report_dcalc: 0.5 % or 0.1 ps (datasheet section 10)
LOOKUP_PS = 0.1
BOUNDARY_PCT = 0.5                  # trip-point boundary check, the same bound
BOUNDARY_PS = 0.1
MODES = ("tied", "sensitised")

STAGE_COLUMNS = [
    "chain", "corner", "mode", "path_edge", "stage", "instance", "cell", "library", "input", "output",
    "when", "in_edge", "out_edge", "driver_slew", "indexed_slew", "load", "sta_delay", "sta_slew",
    "dcalc_delay", "dcalc_slew", "slew_min", "slew_max", "load_min", "load_max", "in_range", "out_of_range",
    "sta_path", "spice_delay", "spice_slew", "delay_error_pct", "delay_diff_ps", "slew_error_pct", "slew_diff_ps",
]
SPICE_COLUMNS = ("spice_delay", "spice_slew", "delay_error_pct", "delay_diff_ps", "slew_error_pct", "slew_diff_ps")
CHAIN_COLUMNS = ["chain", "corner", "range", "mode", "path_edge", "timed", "simulated", "judged", "sta_path_ps",
                 "spice_path_ps", "error_pct", "diff_ps", "outside", "note"]
PATH_BOUND_PCT = 10.0               # whole path against SPICE, chains in range (datasheet section 10)
CHECK_TYPES = "check_types.txt"
CHECK_KINDS = {"max slew": "max_slew", "max capacitance": "max_capacitance"}


class TimingError(RuntimeError):
    pass


class NotTimed(RuntimeError):
    """A chain that cannot be timed because a cell or an enabled arc was left out."""

    def __init__(self, message, cell=None):
        super().__init__(message)
        self.cell = cell


# ---------------------------------------------------------------- report_checks
_PATH_ROW = re.compile(r"\s*(?P<slew>[-\d.]+)\s+(?P<delay>[-\d.]+)\s+(?P<time>[-\d.]+) (?P<edge>[\^v]) "
                       r"(?P<pin>\S+) \((?P<cell>[^)]+)\)$")
_PATH_KNOWN = [re.compile(pattern) for pattern in (
    r"Startpoint: .*$", r"Endpoint: .*$", r"Path Group: .*$", r"Path Type: .*$",
    r"\s*Slew\s+Delay\s+Time\s+Description$", r"-+$", r"\s*[-\d.]+\s+[-\d.]+ [\^v] input external delay$",
    r"\s*[-\d.]+\s+data arrival time$", r"\(Path is unconstrained\)$")]


@dataclass
class PathRow:
    slew: float
    delay: float
    time: float
    edge: str
    pin: str
    cell: str


def parse_path(text, source):
    """The start, the end and the pin rows of one report_checks path."""
    start = end = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _PATH_ROW.match(line)
        if match:
            rows.append(PathRow(float(match["slew"]), float(match["delay"]), float(match["time"]),
                                dcalc.EDGE[match["edge"]], match["pin"], match["cell"]))
            continue
        if line.startswith("Startpoint: "):
            start = line.split()[1]
        elif line.startswith("Endpoint: "):
            end = line.split()[1]
        if not any(pattern.match(line) for pattern in _PATH_KNOWN):
            raise TimingError(f"{source} line {number}: line not understood: {line!r}")
    if start is None or end is None or not rows:
        raise TimingError(f"{source}: no timed path (start {start}, end {end}, {len(rows)} pins)")
    return start, end, rows


# ---------------------------------------------------------------- report_check_types
_CHECK_ROW = re.compile(r"(?P<pin>\S+)\s+(?P<limit>[-\d.]+)\s+(?P<value>[-\d.]+)\s+(?P<slack>[-\d.]+) \(VIOLATED\)$")
_CHECK_HEADS = {"max_slew": re.compile(r"Pin\s+Limit\s+Slew\s+Slack$"),
                "max_capacitance": re.compile(r"Pin\s+Limit\s+Cap\s+Slack$")}


@dataclass(frozen=True)
class Violation:
    limit: float
    value: float
    slack: float


def check_types_path(build, chain):
    return os.path.join(build, "paths", chain.name, CHECK_TYPES)


def read_check_types(path):
    """{"max_slew": {pin: Violation}, "max_capacitance": {pin: Violation}} of one
    report_check_types -violators report, in the command units (ps and fF). An empty report has no
    violator; a missing file, a line not understood or a pin listed twice in one check is an error."""
    if not os.path.isfile(path):
        raise TimingError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    found = {kind: {} for kind in CHECK_KINDS.values()}
    kind, state = None, None
    for number, line in enumerate(lines, 1):
        where = f"{path} line {number}"
        if not line.strip():
            continue
        if line in CHECK_KINDS:
            if state not in (None, "rows"):
                raise TimingError(f"{where}: the {kind} check ends before its rows")
            kind, state = CHECK_KINDS[line], "head"
            continue
        if state == "head" and _CHECK_HEADS[kind].match(line):
            state = "rule"
            continue
        if state == "rule" and re.fullmatch(r"-+", line):
            state = "rows"
            continue
        match = _CHECK_ROW.match(line) if state == "rows" else None
        if match is None:
            raise TimingError(f"{where}: line not understood: {line!r}")
        try:
            limit, value, slack = (float(match[key]) for key in ("limit", "value", "slack"))
        except ValueError:
            raise TimingError(f"{where}: a figure is not a number: {line!r}") from None
        # OpenSTA keeps the figures in single precision, so the slack can miss limit - value by a few 1e-6
        if abs(slack - (limit - value)) > max(1e-3, 1e-6 * abs(limit)) or value <= limit:
            raise TimingError(f"{where}: {match['pin']} limit {limit:g}, value {value:g} and slack {slack:g} "
                              f"are not a violation")
        if match["pin"] in found[kind]:
            raise TimingError(f"{where}: {match['pin']} is listed twice under {kind}")
        found[kind][match["pin"]] = Violation(limit, value, slack)
    if state not in (None, "rows"):
        raise TimingError(f"{path}: the {kind} check ends before its rows")
    return found


def check_types_text(found):
    """One line naming every violator of a read_check_types() result, or "" when there is none."""
    units = {"max_slew": "ps", "max_capacitance": "fF"}
    parts = [f"{pin} {kind} {entry.value:g} {units[kind]} over {entry.limit:g} {units[kind]}"
             for kind, pins in found.items() for pin, entry in sorted(pins.items())]
    return "; ".join(parts)


def read_edges(path):
    """INSTANCE.edges: OpenSTA's timing edges from the driven input to the output, in order."""
    edges = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            parts = line.rstrip("\n").split("\t")
            if len(parts) != 4 or parts[2] not in ("true", "false", "default"):
                raise TimingError(f"{path} line {number}: not an edge record: {line!r}")
            edges.append({"sense": parts[1], "state": parts[2], "cond": parts[3]})
    return edges


# ---------------------------------------------------------------- prerequisites
def enabled_when(model, stage):
    """The Liberty `when` of the arc that is true under the stage's ties (None for a single-input cell)."""
    _, pins, senses = model
    if stage.cell not in pins:
        raise NotTimed(f"cell {stage.cell} is not in the library", stage.cell)
    if not any(cell == stage.cell and pin == stage.output and related == stage.input
               for cell, pin, related, _ in senses):
        raise NotTimed(f"{stage.cell} has no arc from {stage.input} to {stage.output}",
                       otherload.pair_name(stage.cell, stage.input, stage.output))
    try:
        return chainsmod.enabled_arc(senses, stage)
    except chainsmod.ChainError as error:
        raise NotTimed(str(error), stage.cell) from None


# ---------------------------------------------------------------- one run
def _tcl_list(items):
    return "{" + " ".join(str(item) for item in items) + "}"


def write_params(path, chain, libraries, verilog, spef, mode, out, replace=(), export=None, assigned=(),
                 check_types=None):
    stages = []
    for number, stage in enumerate(chain.stages, 1):
        ties = " ".join(f"{pin} {value}" for pin, value in sorted(stage.ties.items()))
        stages.append(f"{{{chain.instance(number)} {stage.input} {stage.output} {{{ties}}}}}")
    lines = [
        "# Generated by wiretrip (wiretrip/correlate.py): parameters of sta/time_chain.tcl",
        f"set wt_libs {_tcl_list(libraries)}",
        f"set wt_verilog {verilog}",
        f"set wt_top {chain.name}",
        f"set wt_spef {spef}",
        f"set wt_replace {_tcl_list(replace)}",
        f"set wt_input_slew {chain.input_slew:g}",
        f"set wt_output_load {chain.output_load:g}",
        f"set wt_stages {{{' '.join(stages)}}}",
        f"set wt_mode {mode}",
        f"set wt_out {out}",
        f"set wt_assigned {_tcl_list(f'{pin} {edge} {slew:.6f}' for pin, edge, slew in assigned)}",
        f"set wt_check_types {{{check_types or ''}}}",
    ]
    if export:
        lines += ["set wt_export 1", f"set wt_stubs {export['stubs']}", f"set wt_model {export['model']}",
                  f"set wt_power {export['power']}", f"set wt_ground {export['ground']}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_sta(script, env, source):
    """Run OpenSTA on a script; any Warning or Error line is an error."""
    if shutil.which("sta") is None:
        raise TimingError("OpenSTA (sta) not found")
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], env={**os.environ, **env},
                              capture_output=True, text=True, timeout=STA_RUNS)
    except subprocess.TimeoutExpired:
        raise TimingError(f"{source}: OpenSTA did not finish in {STA_RUNS} s") from None
    log = done.stdout + done.stderr
    problems = [line for line in log.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if problems:
        raise TimingError(f"{source}: OpenSTA reported: " + " | ".join(problems[:5]))
    if done.returncode != 0 or "wiretrip: script ended" not in log:
        raise TimingError(f"{source}: OpenSTA failed (exit {done.returncode}): {log[-800:]}")
    return log


def time_run(chain, mode, libraries, verilog, spef, out, model, replace=(), export=None, assigned=(),
             check_types=None):
    """Time one chain in one mode; return its stage rows for both input edges.

    export: {"stubs": path, "model": path, "power": port, "ground": port} to write the rising and falling path with write_path_spice.
    assigned: (pin, edge, ps) slews set on pins with set_assigned_transition.
    check_types: the file for report_check_types' max_slew and max_capacitance violators, read back
    after the run (None leaves the report out)."""
    whens = [enabled_when(model, stage) for stage in chain.stages]
    os.makedirs(out, exist_ok=True)
    params = os.path.join(out, "params.tcl")
    if check_types and os.path.exists(check_types):
        os.remove(check_types)
    write_params(params, chain, libraries, verilog, spef, "sensitised" if mode.startswith("sensitised") else "tied",
                 out, replace, export, assigned, check_types)
    run_sta(TIME_CHAIN, {"WT_PARAMS": params}, f"chain {chain.name} {mode}")
    if check_types:
        read_check_types(check_types)
    return stage_rows(chain, mode, out, model, whens)


def run_units(out):
    """Units of the libraries that the run in folder out read, as its params.tcl names them."""
    params = os.path.join(out, "params.tcl")
    try:
        with open(params) as handle:
            text = handle.read()
    except OSError as error:
        raise TimingError(f"{params}: unreadable, so report_dcalc's units are unknown ({error})") from None
    match = re.search(r"^set wt_libs \{(.*)\}$", text, re.MULTILINE)
    if not match or not match.group(1).split():
        raise TimingError(f"{params}: names no library, so report_dcalc's units are unknown")
    try:
        return dcalc.library_units(match.group(1).split())
    except dcalc.DcalcError as error:
        raise TimingError(str(error)) from None


def _kept_set(chain, number, out, mode, units):
    """The arc set of report_dcalc that belongs to the true `when` (or the only arc)."""
    instance = chain.instance(number)
    edges = read_edges(os.path.join(out, f"{instance}.edges"))
    try:
        arcs = dcalc.read(os.path.join(out, f"{instance}.dcalc"), units)
    except dcalc.DcalcError as error:
        raise TimingError(str(error)) from None
    sets = sorted({arc.arc_set for arc in arcs})
    if len(sets) != len(edges):
        raise TimingError(f"chain {chain.name} {mode} {instance}: {len(edges)} edges but {len(sets)} "
                          f"timing groups in report_dcalc")
    for index, edge in enumerate(edges):
        senses = {arc.sense for arc in arcs if arc.arc_set == index}
        if senses != {edge["sense"]}:
            raise TimingError(f"chain {chain.name} {mode} {instance}: edge {index} is {edge['sense']} but "
                              f"report_dcalc gives {sorted(senses)}")
    true = [index for index, edge in enumerate(edges) if edge["state"] == "true"]
    if len(edges) == 1 and edges[0]["state"] == "default":
        true = [0]
    if len(true) != 1:
        raise TimingError(f"chain {chain.name} {mode} {instance}: {len(true)} edges whose condition holds")
    stage = chain.stages[number - 1]
    cond = edges[true[0]]["cond"]
    if cond and not logic.Function(cond)(stage.ties):
        raise TimingError(f"chain {chain.name} {mode} {instance}: OpenSTA's kept condition {cond} is false "
                          f"under {stage.ties}")
    return [arc for arc in arcs if arc.arc_set == true[0]]


def stage_rows(chain, mode, out, model, whens):
    """Stage rows of one timed run; model is read_model() of the merged library, in ps and fF like
    the report_dcalc figures that it is compared with."""
    tables = model[0]
    rows = []
    units = run_units(out)
    kept = {number: _kept_set(chain, number, out, mode, units) for number in range(1, len(chain.stages) + 1)}
    for path_edge in ("rise", "fall"):
        source = os.path.join(out, f"path_{path_edge}.txt")
        if not os.path.isfile(source):
            raise TimingError(f"{source}: missing")
        with open(source) as handle:
            start, end, path = parse_path(handle.read(), source)
        expected = [chainsmod.INPUT_PORT]
        for number, stage in enumerate(chain.stages, 1):
            expected += [f"u{number}/{stage.input}", f"u{number}/{stage.output}"]
        expected.append(chainsmod.OUTPUT_PORT)
        pins = [row.pin for row in path]
        if start != chainsmod.INPUT_PORT or end != chainsmod.OUTPUT_PORT or pins != expected:
            raise TimingError(f"chain {chain.name} {mode} {path_edge}: timed path {start} to {end} through "
                              f"{len(pins)} pins {pins} is not the chain's {len(chain.stages)} stages")
        if path[0].edge != path_edge:
            raise TimingError(f"chain {chain.name} {mode}: path_{path_edge} starts with a {path[0].edge} edge")
        for number, stage in enumerate(chain.stages, 1):
            pin_in, pin_out = path[2 * number - 1], path[2 * number]
            driver = path[2 * number - 2]
            arcs = [arc for arc in kept[number] if arc.from_edge == pin_in.edge and arc.to_edge == pin_out.edge]
            if len(arcs) != 1:
                raise TimingError(f"chain {chain.name} {mode} u{number}: {len(arcs)} arcs for "
                                  f"{pin_in.edge} to {pin_out.edge} in report_dcalc")
            arc = arcs[0]
            key = (stage.cell, stage.output, stage.input, whens[number - 1], f"cell_{pin_out.edge}")
            if key not in tables:
                raise TimingError(f"chain {chain.name}: no table {key}")
            table = tables[key]
            slew_in = table.index_1[0] <= arc.delay_slew <= table.index_1[-1]
            load_in = table.index_2[0] <= arc.delay_load <= table.index_2[-1]
            outside = []
            if not slew_in:
                outside.append("slew " + ("below" if arc.delay_slew < table.index_1[0] else "above"))
            if not load_in:
                outside.append("load " + ("below" if arc.delay_load < table.index_2[0] else "above"))
            rows.append({
                "chain": chain.name, "corner": chain.corner, "mode": mode, "path_edge": path_edge,
                "stage": number, "instance": f"u{number}", "cell": stage.cell, "library": arc.library,
                "input": stage.input, "output": stage.output, "when": whens[number - 1] or "",
                "in_edge": pin_in.edge, "out_edge": pin_out.edge,
                "driver_slew": driver.slew, "indexed_slew": arc.delay_slew, "load": arc.delay_load,
                "sta_delay": round(pin_out.time - pin_in.time, 6), "sta_slew": pin_out.slew,
                "dcalc_delay": arc.delay, "dcalc_slew": arc.slew,
                "slew_min": float(table.index_1[0]), "slew_max": float(table.index_1[-1]),
                "load_min": float(table.index_2[0]), "load_max": float(table.index_2[-1]),
                "in_range": int(slew_in and load_in), "out_of_range": " and ".join(outside),
                # arrival at chain_out from chain_in, wire delays included
                "sta_path": round(path[-1].time - path[0].time, 6),
            })
    return rows


# ---------------------------------------------------------------- stage tables
def write_table(rows, columns, path):
    """A CSV file of rows in the given columns; a key a row lacks is written blank."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in columns})


def write_rows(rows, path):
    write_table(rows, STAGE_COLUMNS, path)


_NUMERIC = ("driver_slew", "indexed_slew", "load", "sta_delay", "sta_slew", "dcalc_delay", "dcalc_slew",
            "slew_min", "slew_max", "load_min", "load_max", "sta_path")


def read_rows(path):
    if not os.path.isfile(path):
        raise TimingError(f"{path}: missing")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(STAGE_COLUMNS) - set(reader.fieldnames or [])
        if missing:
            raise TimingError(f"{path}: columns missing: {sorted(missing)}")
        for number, row in enumerate(reader, 2):
            try:
                for key in _NUMERIC:
                    row[key] = float(row[key])
                for key in SPICE_COLUMNS:
                    row[key] = float(row[key]) if row[key] != "" else None
                row["stage"] = int(row["stage"])
                row["in_range"] = int(row["in_range"])
            except (TypeError, ValueError):
                raise TimingError(f"{path} line {number}: a figure is not a number") from None
            rows.append(row)
    return rows


# ---------------------------------------------------------------- checks
def check_lookup(rows, tables_by_library):
    """Own NLDM lookup at each stage's indexed slew and load against report_dcalc.

    tables_by_library: read_tables() per library name, in ps and fF like the rows. Returns
    (failures, worst) where worst is (row, quantity, relative error, difference)."""
    failures = []
    worst = None
    for row in rows:
        tables = tables_by_library.get(row["library"])
        if tables is None:
            raise TimingError(f"chain {row['chain']} {row['instance']}: library {row['library']} not read")
        when = row["when"] or None
        for quantity, kind, figure in (("delay", f"cell_{row['out_edge']}", "dcalc_delay"),
                                       ("slew", f"{row['out_edge']}_transition", "dcalc_slew")):
            key = (row["cell"], row["output"], row["input"], when, kind)
            if key not in tables:
                raise TimingError(f"chain {row['chain']} {row['instance']}: no table {key}")
            own = tables[key].lookup(row["indexed_slew"], row["load"])
            relative, difference = nldm.error(own, row[figure])
            entry = (row, quantity, relative, difference)
            if worst is None or abs(difference) > abs(worst[3]):
                worst = entry
            if not nldm.within(own, row[figure], LOOKUP_PCT, LOOKUP_PS):
                failures.append(entry)
    return failures, worst


def library_source(row, folder, build):
    """The file of the library that a stage row names: its corner's merged library or the chain's
    trip-point copy in folder."""
    name = row["library"]
    if name == chainsmod.COPY_LIBRARY:
        return os.path.join(folder, f"{chainsmod.COPY_LIBRARY}.lib")
    if name == liberty.library_name(row["corner"]):
        return liberty.merged_path(build, row["corner"])
    raise TimingError(f"chain {row['chain']} {row['instance']}: report_dcalc names library {name}, "
                      f"neither {liberty.library_name(row['corner'])} nor {chainsmod.COPY_LIBRARY}")


def chain_tables(rows, folder, build, read):
    """Timing tables of the libraries that one chain's stage rows name, keyed by library name.

    A row names either its corner's merged library or the chain's own trip-point copy
    (folder/tripcopy.lib); any other name is an error. read caches the tables by file path, so
    two chains' copies of the same name stay apart."""
    tables = {}
    for row in rows:
        name = row["library"]
        if name in tables:
            continue
        source = library_source(row, folder, build)
        if source not in read:
            try:
                read[source] = liberty.read_tables(source)
            except liberty.LibertyError as error:
                raise TimingError(str(error)) from None
        tables[name] = read[source]
    return tables


def expected_ratios(merged_file, copy_path):
    """Ratios into and out of the copied stage that OpenSTA's column predicts, per edge."""
    merged = thresholds.read_library(merged_file)
    copy = thresholds.read_library(copy_path)
    return {edge: (thresholds.opensta_slew_ratio(merged, copy, edge),
                   thresholds.opensta_slew_ratio(copy, merged, edge)) for edge in thresholds.EDGES}


def check_boundary(rows, copied, ratios):
    """At each library boundary the indexed slew equals the driver's slew times the predicted ratio.

    rows: one run's stage rows; copied: the copied stage number; ratios: expected_ratios().
    Returns a list of (row, expected, got) that miss 0.5 % or 0.1 ps."""
    misses = []
    by_key = {(row["path_edge"], row["stage"]): row for row in rows}
    checked = 0
    for path_edge in ("rise", "fall"):
        for number, into in ((copied, True), (copied + 1, False)):
            row = by_key.get((path_edge, number))
            if row is None:
                continue
            if number == 1:
                driver_slew = row["driver_slew"]
            else:
                driver_slew = by_key[(path_edge, number - 1)]["dcalc_slew"]
            ratio = ratios[row["in_edge"]][0 if into else 1]
            expected = driver_slew * ratio
            checked += 1
            if not nldm.within(row["indexed_slew"], expected, BOUNDARY_PCT, BOUNDARY_PS):
                misses.append((row, expected, row["indexed_slew"]))
    if checked == 0:
        raise TimingError("boundary check found no stage at a library boundary")
    return misses


# ---------------------------------------------------------------- one chain, every run
def copy_binding(chain, folder):
    """The trip-point copy's file in the chain's folder and the replace_cell pair onto it."""
    stage = chain.stages[chain.trip_copy - 1]
    return (os.path.join(folder, f"{chainsmod.COPY_LIBRARY}.lib"),
            [chain.instance(chain.trip_copy), f"{chainsmod.COPY_LIBRARY}/{stage.cell}"])


def time_chain(chain, build, models, export=None):
    """Write the chain's Verilog and SPEF and time it in every mode.

    models: {corner: read_model(merged library)}. Returns {mode: rows}; the trip-point chain
    also has tied_copy and sensitised_copy, timed with one stage moved onto the copy."""
    folder = os.path.abspath(os.path.join(build, "paths", chain.name))
    # an earlier run's files must not stand for a chain that this run cannot time
    shutil.rmtree(folder, ignore_errors=True)
    merged = os.path.abspath(liberty.merged_path(build, chain.corner))
    if not os.path.isfile(merged):
        raise NotTimed(f"merged library {merged} not built")
    model = models[chain.corner]
    for stage in chain.stages:
        enabled_when(model, stage)
    paths = chainsmod.write(chain, folder, model[1])
    runs = {}
    for mode in MODES:
        runs[mode] = time_run(chain, mode, [merged], paths["v"], paths["spef"], os.path.join(folder, mode), model,
                              export=export if mode == "sensitised" else None,
                              check_types=os.path.join(folder, CHECK_TYPES) if mode == "sensitised" else None)
    if chain.trip_copy:
        copy, replace = copy_binding(chain, folder)
        with open(merged) as handle:
            text = chainsmod.trip_copy(handle.read(), chain.stages[chain.trip_copy - 1].cell,
                                       kitmod.spec(kitmod.kit_of(chain.corner)).copy_slew)
        with open(copy, "w") as handle:
            handle.write(text)
        for mode in MODES:
            runs[f"{mode}_copy"] = time_run(chain, f"{mode}_copy", [merged, copy], paths["v"], paths["spef"],
                                            os.path.join(folder, f"{mode}_copy"), model, replace)
    rows = [row for mode in runs for row in runs[mode]]
    write_rows(rows, os.path.join(folder, "stages.csv"))
    return runs


def range_verdict(chain, runs):
    """None when the chain's mark, with the path edges it names, agrees with its sensitised run on
    the merged library, else the reason."""
    outside = [row for row in runs["sensitised"] if not row["in_range"]]
    if chain.range == "in" and outside:
        names = ", ".join(f"{row['instance']} ({row['path_edge']}: {row['out_of_range']})" for row in outside)
        return f"marked in range but {names} lie outside their tables"
    if chain.range == "overrun" and not outside:
        return "marked overrunning but every stage lies inside its table"
    if chain.overrun_on:
        for edge in ("rise", "fall"):
            here = [row for row in outside if row["path_edge"] == edge]
            if edge in chain.overrun_edges and not here:
                return f"marked overrunning on {chain.overrun_on} but every stage of the {edge} path lies inside"
            if edge not in chain.overrun_edges and here:
                names = ", ".join(f"{row['instance']} ({row['out_of_range']})" for row in here)
                return f"marked overrunning on {chain.overrun_on} but on the {edge} path {names} lie outside"
    return None


def pending_names(pending_path):
    """The keys of the pending list's rows, as one text (comments and reasons left out)."""
    try:
        return " ".join(key for key, _ in checks.pending_rows(pending_path))
    except checks.CheckError as error:
        raise TimingError(str(error)) from None


# ---------------------------------------------------------------- formats
def check_formats(build):
    """OpenSTA reads every written Liberty file, and every chain's SPEF on its library, with no
    warning and no error. Returns (files read, failures)."""
    libraries = sorted(glob.glob(os.path.join(build, "lib", "*.lib")) +
                       glob.glob(os.path.join(build, "lib", "*", "*.lib")) +
                       glob.glob(os.path.join(build, "paths", "*", f"{chainsmod.COPY_LIBRARY}.lib")))
    spefs = sorted(glob.glob(os.path.join(build, "paths", "*", "*.spef")))
    read, failures = [], []
    for path in libraries:
        try:
            run_sta(READ_FORMATS, {"WT_LIBS": os.path.abspath(path), "WT_VERILOG": ""}, path)
            read.append(path)
        except TimingError as error:
            failures.append(str(error))
    for path in spefs:
        folder = os.path.dirname(path)
        name = os.path.splitext(os.path.basename(path))[0]
        params = os.path.join(folder, "sensitised", "params.tcl")
        try:
            with open(params) as handle:
                text = handle.read()
            libs = re.search(r"^set wt_libs \{(.*)\}$", text, re.MULTILINE).group(1).split()
            run_sta(READ_FORMATS, {"WT_LIBS": " ".join(libs), "WT_VERILOG": os.path.abspath(
                os.path.join(folder, f"{name}.v")), "WT_TOP": name, "WT_SPEF": os.path.abspath(path)}, path)
            read.append(path)
        except (OSError, AttributeError) as error:
            failures.append(f"{path}: its chain's timing parameters are unreadable ({error})")
        except TimingError as error:
            failures.append(str(error))
    return read, failures


# ---------------------------------------------------------------- transistor level
def exported_path(build, chain, path_edge):
    return os.path.join(build, "paths", chain.name, "sensitised", f"path_{path_edge}_1.sp")


def simulation_context(chain, build, modes, model):
    """What simulating and measuring one chain's runs needs: the merged library's trip points, the
    capacitors that write_path_spice leaves out, the enabled arcs and every mode's resolved trip points."""
    folder = os.path.abspath(os.path.join(build, "paths", chain.name))
    merged = thresholds.read_library(os.path.abspath(liberty.merged_path(build, chain.corner)))
    libraries = {mode: [merged] for mode in modes}
    replace = {}
    if chain.trip_copy:
        copy = thresholds.read_library(os.path.join(folder, f"{chainsmod.COPY_LIBRARY}.lib"))
        for mode in modes:
            if mode.endswith("_copy"):
                libraries[mode] = [merged, copy]
                replace[mode] = (chain.instance(chain.trip_copy), copy.name)
    pins = model[1]
    extra = {(None, chainsmod.OUTPUT_PORT): chain.output_load * 1e-15}
    for number, stage in enumerate(chain.stages, 1):
        for pin in stage.other_outputs:
            extra[(chain.instance(number), pin)] = chainsmod.other_output_cap(chain, number, pins) * 1e-15
    return {"merged": merged, "extra": extra, "whens": [enabled_when(model, stage) for stage in chain.stages],
            "trips": {mode: pathsim.stage_trips(libraries[mode], chain, replace.get(mode)) for mode in modes}}


def input_full_swing(chain, merged, exported, path_edge):
    """Rail-to-rail time in seconds of the chain's input ramp at the first stage's resolved slew pair,
    which OpenSTA's exported deck must give within 1 %."""
    if not os.path.isfile(exported):
        raise TimingError(f"{exported}: write_path_spice wrote no deck")
    with open(exported) as handle:
        text = handle.read()
    first = pathsim.stage_trips([merged], chain)[chain.instance(1)][chain.stages[0].input]
    lower, upper = (first[key].value for key in thresholds.slew_keys(path_edge))
    tfull = headermod.ramp_full_swing(chain.input_slew, merged.slew_derate, lower, upper) * 1e-12
    exported_ramp = pathsim.input_ramp_time(text)
    if abs(exported_ramp - tfull) > 0.01 * tfull:
        raise TimingError(f"chain {chain.name} {path_edge}: OpenSTA's input ramp takes "
                          f"{exported_ramp:.4g} s, the resolved thresholds give {tfull:.4g} s")
    return tfull


def simulate_chain(chain, build, runs, simulator, kit, model, netlists):
    """Simulate the rising and the falling path of the sensitised run once, and compare every run's
    stages and whole path with it. Adds the SPICE columns to the stage rows; returns chain rows.

    model: read_model() of the corner's merged library; netlists: pathsim.write_netlists() of its kit."""
    folder = os.path.abspath(os.path.join(build, "paths", chain.name))
    context = simulation_context(chain, build, runs, model)
    merged, extra, whens, mode_trips = context["merged"], context["extra"], context["whens"], context["trips"]
    corner = kitmod.corner(chain.corner)
    chain_rows = []
    for path_edge in ("rise", "fall"):
        exported = exported_path(build, chain, path_edge)
        rows = [row for row in runs["sensitised"] if row["path_edge"] == path_edge]
        tfull = input_full_swing(chain, merged, exported, path_edge)
        vectors, edge_time, deck, retried = pathsim.simulate_path(simulator, exported, chain, corner,
                                                         kit, netlists["all"], path_edge,
                                                         rows, whens, tfull, extra, os.path.dirname(exported))
        write_waves(chain, corner, path_edge, vectors, edge_time, rows, waves_path(build, chain, path_edge))
        for mode, mode_rows in runs.items():
            edge_rows = [row for row in mode_rows if row["path_edge"] == path_edge]
            stages, spice_path = pathsim.measure_stages(vectors, chain, edge_rows, mode_trips[mode], corner.vdd,
                                                        edge_time, merged.slew_derate)
            for row, result in zip(edge_rows, stages):
                row["spice_delay"], row["spice_slew"] = round(result["delay"], 6), round(result["slew"], 6)
                for quantity in ("delay", "slew"):
                    relative, difference = nldm.error(row[f"sta_{quantity}"], result[quantity])
                    row[f"{quantity}_error_pct"] = round(100 * relative, 4)
                    row[f"{quantity}_diff_ps"] = round(difference, 4)
            sta_path = edge_rows[0]["sta_path"]
            relative, difference = nldm.error(sta_path, spice_path)
            outside = [f"{row['instance']} {row['out_of_range']}" for row in edge_rows if not row["in_range"]]
            chain_rows.append({
                "chain": chain.name, "corner": chain.corner, "range": chain.range, "mode": mode,
                "path_edge": path_edge, "timed": 1, "simulated": 1,
                "judged": int(mode == "sensitised" and chain.range == "in"),
                "sta_path_ps": round(sta_path, 4), "spice_path_ps": round(spice_path, 4),
                "error_pct": round(100 * relative, 4), "diff_ps": round(difference, 4),
                "outside": "; ".join(outside), "note": retry_note(retried)})
    write_rows([row for mode in runs for row in runs[mode]], os.path.join(folder, "stages.csv"))
    return chain_rows


def waves_path(build, chain, path_edge):
    return os.path.join(build, "paths", chain.name, f"waves_{path_edge}.txt")


def write_waves(chain, corner, path_edge, vectors, edge_time, rows, path):
    """The samples of every probed pin over its transition window, for the audit's replays."""
    before, after = pathsim.node_levels(chain, rows, path_edge)
    pins = []
    for node in [key for key in vectors if key != "time"]:
        edge = "rise" if after[node] else "fall"
        try:
            first, last = waves.window(vectors["time"], vectors[node], corner.vdd, before[node], after[node],
                                       edge_time)
        except waves.WaveError as error:
            raise TimingError(f"chain {chain.name} {path_edge} {node}: {error}") from None
        pins.append((node, edge, vectors["time"][first:last + 1], vectors[node][first:last + 1]))
    waves.write(path, [f"wiretrip waveform samples (wiretrip/correlate.py): chain {chain.name}, {path_edge} path, "
                       f"{corner.name}, vdd {corner.vdd:g} V, seconds and volts"], pins)


def retry_note(retried):
    """The note of a chain row whose simulation was run again with a longer stop, or with ngspice's
    default chgtol; retried holds the names, or {name: detail}."""
    words = {"post": f"the time after the edge x{pathsim.RETRY_FACTOR:g}", "chgtol": "ngspice's default chgtol"}
    details = retried if isinstance(retried, dict) else {}
    return "; ".join(f"run again with {words[name]}" + (f" after {details[name]}" if details.get(name) else "")
                     for name in sorted(retried))


def write_chain_rows(rows, path):
    write_table(rows, CHAIN_COLUMNS, path)


def read_chain_rows(path):
    if not os.path.isfile(path):
        raise TimingError(f"{path}: missing")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(CHAIN_COLUMNS) - set(reader.fieldnames or [])
        if missing:
            raise TimingError(f"{path}: columns missing: {sorted(missing)}")
        for number, row in enumerate(reader, 2):
            try:
                for key in ("timed", "simulated", "judged"):
                    row[key] = int(row[key])
                if row["simulated"]:
                    for key in ("sta_path_ps", "spice_path_ps", "error_pct", "diff_ps"):
                        row[key] = float(row[key])
            except (TypeError, ValueError):
                raise TimingError(f"{path} line {number}: a figure is not a number") from None
            rows.append(row)
    return rows


def path_gate(rows, pending_text, bound=PATH_BOUND_PCT):
    """The whole-path gate over chains.csv rows.

    Every chain marked in range must be judged (its sensitised run simulated on both edges) and
    within bound; a chain that is not judged passes only where a pending row's key names each of
    its left-out cells (given in its note as 'left out: CELL'); pending_text is pending_names().
    Returns (failures, worst row, judged)."""
    failures = []
    worst = None
    judged = set()
    chains_in = {}
    for row in rows:
        if row["range"] == "in":
            chains_in.setdefault(row["chain"], []).append(row)
    for name, chain_rows in chains_in.items():
        gated = [row for row in chain_rows if row["judged"] and row["simulated"]]
        edges = {row["path_edge"] for row in gated}
        if edges != {"rise", "fall"}:
            cells = re.findall(r"left out: (\S+)", " ".join(row["note"] for row in chain_rows))
            if cells and all(checks.named(cell, pending_text) for cell in cells):
                continue
            failures.append((name, f"marked in range but not judged ({'; '.join(r['note'] for r in chain_rows)})"))
            continue
        judged.add(name)
        for row in gated:
            if worst is None or abs(row["error_pct"]) > abs(worst["error_pct"]):
                worst = row
            if abs(row["error_pct"]) > bound:
                failures.append((name, f"{row['path_edge']} path {row['error_pct']:+.2f} % "
                                       f"({row['diff_ps']:+.2f} ps) beyond {bound:g} %"))
    if not judged:
        failures.append(("-", "no chain judged"))
    return failures, worst, judged


def trip_cost(rows):
    """Per stage and over the path: the copy run's STA delay less the merged run's, beside SPICE."""
    lines = []
    for path_edge in ("rise", "fall"):
        merged = {row["stage"]: row for row in rows if row["mode"] == "sensitised" and row["path_edge"] == path_edge}
        copy = {row["stage"]: row for row in rows if row["mode"] == "sensitised_copy" and row["path_edge"] == path_edge}
        if set(merged) != set(copy) or not merged:
            raise TimingError(f"trip-point chain lacks the merged or the copy run on the {path_edge} path")
        for stage in sorted(merged):
            m, c = merged[stage], copy[stage]
            spice = m["spice_delay"]
            lines.append(f"{path_edge} {m['instance']}: STA {m['sta_delay']:.2f} ps merged, {c['sta_delay']:.2f} ps "
                         f"with the copy ({c['sta_delay'] - m['sta_delay']:+.2f} ps), SPICE "
                         f"{'-' if spice is None else f'{spice:.2f} ps'}"
                         f"{'' if c['in_range'] else '; copy run outside: ' + c['out_of_range']}")
        total_m = next(iter(merged.values()))["sta_path"]
        total_c = next(iter(copy.values()))["sta_path"]
        lines.append(f"{path_edge} path: STA {total_m:.2f} ps merged, {total_c:.2f} ps with the copy "
                     f"({total_c - total_m:+.2f} ps)")
    return lines
