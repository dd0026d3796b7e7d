# ----------------------------------------------------------------------------
# report.py  characterisation and mission-library reports
# ----------------------------------------------------------------------------

import csv
import datetime
import glob
import json
import os
import re
import statistics
import subprocess
import tomllib

from . import audit as auditmod
from . import checks
from . import correlate
from . import decompose
from . import kit as kitmod
from . import liberty


class ReportError(RuntimeError):
    pass


NOTE_POINTS = (
    "A point is one edge at one grid, midpoint or held-out position; runs count re-runs with a longer "
    "settling or stop time too. Runs and CPU time are those recorded when each point was simulated, also "
    "where this build took the point from the cache. The truth-table runs (one per input vector) are not "
    "counted. Peak memory is that of this build's worker, which may have been served from the cache. The "
    "kit median per cell is the median of |own - kit| / kit over signoff's reference table "
    "(models/reference.CORNER.csv of the signoff run).")

CHECKOUT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTSIDE = "a build folder outside the checkout"

# An absolute path in a command line or message, not part of a URL or the tail of $NAME, ${NAME} or $(NAME)
ABSOLUTE = re.compile(r"(?<![\w.$})/~])(?:~[\w.-]*)?/(?!/)[^\s,;:()\[\]'\"`<>|]+")


def head_commit():
    try:
        run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True).stdout.strip()
    except FileNotFoundError:
        return "unknown"
    commit = run.stdout.strip() or "unknown"
    return commit + (" with uncommitted changes" if dirty else "")


# ------------------------------------------------------------------ folder names
def folder_name(path):
    """A folder or file as a committed report names it: relative inside the checkout, otherwise
    OUTSIDE. A relative path stays as given unless it climbs out."""
    if path.startswith("~"):
        return OUTSIDE
    if not os.path.isabs(path):
        return OUTSIDE if os.path.normpath(path).split(os.sep)[0] == ".." else path
    for root in dict.fromkeys((CHECKOUT, os.path.realpath(CHECKOUT))):
        relative = os.path.relpath(os.path.normpath(path), root)
        if relative.split(os.sep)[0] != "..":
            return relative
    return OUTSIDE


def command_text(text):
    """A command line or message as a committed report gives it, each absolute path in it renamed
    by folder_name and OUTSIDE in brackets, as the command's own words go on after it."""
    def rename(match):
        name = folder_name(match.group())
        return f"({name})" if name == OUTSIDE else name
    return ABSOLUTE.sub(rename, text)


# ------------------------------------------------------------------ reading
def load_signoff(path):
    if not os.path.isfile(path):
        raise ReportError(f"signoff report missing: {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} does not read as a signoff report: {error}") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path} is not a signoff report")
    for key in ("verdict", "checks"):
        if key not in report:
            raise ReportError(f"{path} has no {key}")
    if not isinstance(report["checks"], dict):
        raise ReportError(f"{path}: checks is not a table of checks")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or "status" not in check:
            raise ReportError(f"{path}: check {name} has no status")
        items = check.get("items", [])
        if not isinstance(items, list) or not all(
                isinstance(item, dict) and isinstance(item.get("name"), str)
                and item.get("status") in ("pass", "fail", "error") for item in items):
            raise ReportError(f"{path}: check {name} has an item without a name or a status")
    figures = report.get("figures") or {}
    if not isinstance(figures, dict) or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) for value in figures.values()):
        raise ReportError(f"{path}: a figure is not a number")
    return report


def kit_medians(signoff_report):
    report = load_signoff(signoff_report)
    figures = report.get("figures") or {}
    return {key: value for key, value in figures.items() if key.startswith("kit_median_error_")}, \
        report["verdict"]


def cell_medians(signoff_reports, corner):
    """Median kit error per cell from signoff's reference table, where one was written."""
    errors = {}
    for path in signoff_reports:
        table = os.path.join(os.path.dirname(path), "models", f"reference.{corner}.csv")
        if not os.path.isfile(table):
            continue
        with open(table) as handle:
            for row in csv.DictReader(handle):
                kit = float(row["kit_ps"])
                if kit:
                    errors.setdefault(row["cell"], []).append(abs(float(row["own_ps"]) - kit) / abs(kit))
    return {cell: 100.0 * statistics.median(values) for cell, values in errors.items()}


def run_records(build_dir):
    path = os.path.join(build_dir, "char", "runs.json")
    if not os.path.isfile(path):
        raise ReportError(f"run record missing: {path}")
    with open(path) as handle:
        runs = json.load(handle)
    for run in runs:
        for key in ("command", "commit", "start", "wall_s", "cpu_s", "jobs", "tasks", "failed"):
            if key not in run:
                raise ReportError(f"{path}: a run has no {key}")
    return runs


def left_out(build_dir, corner):
    """Cells and pin pairs of a corner left out of its library, each with its measured error or
    failure."""
    path = os.path.join(build_dir, "lib", corner, "left_out.json")
    if not os.path.isfile(path):
        return []
    with open(path) as handle:
        entries = json.load(handle)
    found = []
    for item in entries:
        if "no_table" in item:
            found.append(f"{item['cell']} (no table: {item['no_table']})")
        elif "pair" in item:
            delay = item["delay"]
            found.append(f"{item['pair']} (its delay follows another output's load, worst {delay['error_pct']:+.2f} % "
                         f"({delay['error_ps']:+.2f} ps) at {item['corner']})")
        else:
            worst = item["worst"]
            found.append(f"{item['cell']} ({item['tables_missed']} tables miss, worst {worst['error_pct']:+.2f} % "
                         f"({worst['error_ps']:+.2f} ps) in {worst['kind']} {worst['related_pin']}->{worst['pin']} "
                         f"{worst['when'] or 'default'})")
    return found


def parse_bench(path):
    """Rows of `wiretrip bench` output: cell, state, runs, CPU s per run, peak MB."""
    rows = []
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"(\S+)\s+(\S+ \S+)\s+(\d+)\s+([\d.]+)\s+(\d+)\s*", line)
            if match:
                rows.append(match.groups())
    if not rows:
        raise ReportError(f"no bench rows in {path}")
    return rows


# ------------------------------------------------------------------ sections
def extrapolation_note(corner):
    found = kitmod.corner(corner)
    return (f"The shipped tables cover 0 C to 100 C only. Every figure at {corner} ({found.temp:g} C) "
            "extrapolates the device models, and no kit table exists to compare with.")


def cell_sections(build_dir, corner, cells, signoff_reports, number):
    """Runs per cell and worst held-out error per table, with the held-out failures."""
    rows, failures = checks.check_heldout(build_dir, corner, cells=cells)
    per_cell = cell_medians(signoff_reports, corner)
    lines = [f"### {number}.1 Runs per cell", "",
             "The runs, CPU time and worker memory of each cell are listed below.", "",
             "| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) "
             "| Kit median (%) |",
             "|---|---:|---:|---:|---:|---:|---|---:|"]
    paths = checks.result_paths(build_dir, corner)
    if cells:
        paths = [os.path.join(build_dir, "char", corner, f"{name}.json") for name in sorted(cells)]
    for path in paths:
        result = checks.load_result(path)
        lines.append(f"| {result['cell']} | {result['points']} | {result['point_runs']} | "
                     f"{result['point_cpu_s']:.1f} | "
                     f"{result['point_cpu_s'] / max(result['point_runs'], 1):.3f} | "
                     f"{result['peak_rss_mb']:.0f} | "
                     f"{len(result['slews'])} x {len(result['loads'])} | "
                     + (f"{per_cell[result['cell']]:.2f} |" if result["cell"] in per_cell else "none |"))
    lines += ["", NOTE_POINTS, "",
              f"### {number}.2 Worst held-out error per table", "",
              "Each table is compared with direct runs at four held-out points; the worst point "
              "against the bound of 5 % or 2 ps, whichever is larger, is listed.", "",
              "| Cell | Table | From | When | Slew | Load | Error (%) | Error (ps) | Result |",
              "|---|---|---|---|---:|---:|---:|---:|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['kind']} | {row['related_pin']} | {row['when'] or 'default'} | "
                     f"{row['slew']:g} | {row['load']:g} | {row['error_pct']:+.2f} | "
                     f"{row['error_ps']:+.2f} | {'pass' if row['pass'] else 'miss'} |")
    lines.append("")
    if failures:
        lines += ["Held-out check failures:", ""] + [f"- {failure}" for failure in failures] + [""]
    return lines


def bench_table(path):
    lines = ["| Cell | Side state | Runs | CPU s per run | Worker peak memory (MB) |",
             "|---|---|---:|---:|---:|"]
    lines += ["| " + " | ".join(row) + " |" for row in parse_bench(path)]
    return lines + [""]


def characterisation(build_dir, corners, output, command, signoff_reports, cells=None, bench=None, commit=None,
                     bench_before=None, outside=None):
    """outside names a build outside CI and the cells of it that get a section of their own."""
    medians, verdicts = {}, []
    for path in signoff_reports:
        found, verdict = kit_medians(path)
        medians.update(found)
        verdicts.append(f"{verdict} ({os.path.basename(os.path.dirname(path))})")
    verdict = ", ".join(verdicts)
    bounds = kit_bounds(signoff_reports)
    if not commit:
        commit = ", ".join(sorted({run["commit"] for run in run_records(build_dir)}))
    lines = ["# wiretrip characterisation report", "",
             f"Made by `{command_text(command)}` at commit {commit} on "
             f"{datetime.date.today().isoformat()}. Every figure below comes from that run, except where "
             "a section names another.", ""]
    number = 0
    for number, corner in enumerate(corners, start=1):
        lines += [f"## {number}. {corner}", ""]
        key = f"kit_median_error_{corner}_plain_pct"
        if not kitmod.corner(corner).kit_tables:
            lines.append(f"{extrapolation_note(corner)} The signoff verdict was {verdict}.")
        elif key in medians:
            bound = bounds[kitmod.kit_of(corner)]["plain"]
            lines.append(f"signoff's kit median error at {corner} is {medians[key]:.2f} % "
                         f"(bound {bound:g} %); the signoff verdict was {verdict}.")
        else:
            lines.append(f"signoff reported no kit median for {corner}.")
        mapped = os.path.join(build_dir, "map", corner, "cells.txt")
        if os.path.isfile(mapped):
            with open(mapped) as handle:
                lines.append(f"make check-map mapped tests/cases/map/adder.v onto {handle.read().strip()} "
                             "from this library, and OpenSTA timed it with no warning.")
        lines.append("")
        lines += cell_sections(build_dir, corner, cells, signoff_reports, number)
    if bench:
        number += 1
        lines += [f"## {number}. Budget", "",
                  "`make bench` simulates one side state of each R cell on the 7x7 kit grid at "
                  "tt_0p70v_25c, both edges, with no cache. Its runs are the grid's 98 and the re-runs "
                  "among them, and with point-only run times also the two runs that measure the "
                  "state's stop time; the truth-table pass is not counted.", ""]
        if bench_before:
            label, path = bench_before
            lines += [f"### {number}.1 ngspice's default integration", "",
                      f"The bench output below was made at commit {label}, whose deck had the options line "
                      "`.options rshunt=1e10` and ngspice's default trapezoidal integration.", ""]
            lines += bench_table(path)
            lines += [f"### {number}.2 signoff's integration options", "",
                      "The bench output below was made with the options line of this build.", ""]
        lines += bench_table(bench)
    if outside:
        number += 1
        corner = outside["corner"]
        found, verdict = kit_medians(outside["signoff"])
        made = ", ".join(sorted({f"{run['commit']} on {run['start'][:10]}" for run in run_records(outside["build"])}))
        lines += [f"## {number}. {', '.join(outside['cells'])} at {corner}, outside CI", "",
                  f"These cells are characterised outside CI for their run time. The figures of this section "
                  f"come from the build of `{command_text(outside['command'])}` (characterised at commit {made}), "
                  f"judged by `{command_text(outside['signoff_command'])}` with the verdict {verdict}.", ""]
        key = f"kit_median_error_{corner}_plain_pct"
        if key in found:
            bound = kit_bounds([outside["signoff"]])[kitmod.kit_of(corner)]["plain"]
            lines += [f"signoff's kit median error over that library at {corner} is {found[key]:.2f} % "
                      f"(bound {bound:g} %).", ""]
        lines += cell_sections(outside["build"], corner, outside["cells"], [outside["signoff"]], number)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output


# ------------------------------------------------------------------ mission
def signoff_by_corner(report, corner):
    """Items of signoff's checks that name the corner: passed and failed counts, failed names."""
    passed, failed = 0, []
    for check in report["checks"].values():
        for item in check.get("items", []):
            if corner in item.get("name", "").split("/"):
                if item.get("status") == "pass":
                    passed += 1
                elif item.get("status") in ("fail", "error"):
                    failed.append(item["name"])
    return passed, failed


def run_table(runs):
    """Section lines of the characterisation runs of a build, from its run record."""
    lines = ["## 1. Runs", "",
             "The characterisation runs that made the build are listed below from its run record "
             "(build/char/runs.json). Wall time is that of the worker pool; CPU time is the sum over its "
             "worker processes.", "",
             "| Run | Command | Commit | Start (UTC) | Workers | Cell-corners | Wall (s) | CPU (s) | Failed |",
             "|---:|---|---|---|---:|---:|---:|---:|---|"]
    for number, run in enumerate(runs, start=1):
        shown = run["command"]
        if len(run["tasks"]) > 4:
            shown = re.sub(r"--tasks( \S+)+?( -j \d+)$", r"--tasks (the cell-corners, slow cells first)\2", shown)
        lines.append(f"| {number} | `{command_text(shown)}` | {run['commit']} | {run['start']} | {run['jobs']} | "
                     f"{len(run['tasks'])} | {run['wall_s']:.0f} | {run['cpu_s']:.0f} | "
                     f"{', '.join(run['failed']) or 'none'} |")
    return lines


def cache_text(build_dir, corners):
    """How many of the build's results took points from the cache of an earlier run, whose CPU time
    the run record does not hold."""
    hits, points, results, cached = 0, 0, 0, 0
    for name in corners:
        for path in checks.result_paths(build_dir, name):
            result = checks.load_result(path)
            if not all(isinstance(result.get(key), int) for key in ("cache_hits", "cache_misses")):
                raise ReportError(f"{path} gives no count of its cache hits and misses")
            results += 1
            points += result["cache_hits"] + result["cache_misses"]
            if result["cache_hits"]:
                cached += 1
                hits += result["cache_hits"]
    if not cached:
        return "No result in the build took a point from the cache."
    return (f"{cached} of the {results} results took points from the cache of an earlier run ({hits} of "
            f"{points} points), so the CPU time above leaves out the runs that made them.")


def check_table(report):
    """Table rows of signoff's checks: result, items passed and failed."""
    lines = []
    for name, check in report["checks"].items():
        items = check.get("items", [])
        lines.append(f"| {name} | {check['status']} | {sum(1 for i in items if i.get('status') == 'pass')} | "
                     f"{sum(1 for i in items if i.get('status') in ('fail', 'error'))} |")
    return lines


def mission(build_dir, corners, output, command, signoff_report, logic_report=None, commit=None):
    """Full-library report: the runs, signoff's verdicts and every corner's cells."""
    report = load_signoff(signoff_report)
    medians = {key: value for key, value in (report.get("figures") or {}).items()
               if key.startswith("kit_median_error_")}
    logic = load_signoff(logic_report) if logic_report else None
    runs = run_records(build_dir)

    lines = ["# wiretrip mission library", "",
             "The full library holds every cell in R, L and SL at the nine corners, characterised from "
             "the project's own ngspice runs and judged whole by `signoff run signoff/asap7_mission.toml`. "
             f"This report was made by `{command_text(command)}` at commit {commit or head_commit()} on "
             f"{datetime.date.today().isoformat()} from one build folder. The shipped ASAP7 tables cover "
             "0 C to 100 C only, so every -55 C and 125 C figure below extrapolates the device models and "
             "has no kit table to compare with.", "",
             ] + run_table(runs)
    lines += ["", f"In all, {sum(len(run['tasks']) for run in runs)} cell-corners took "
              f"{sum(run['wall_s'] for run in runs):.0f} s of wall time and "
              f"{sum(run['cpu_s'] for run in runs):.0f} CPU s. " + cache_text(build_dir, corners), "",
              "## 2. Sign-off", "",
              f"`signoff run signoff/asap7_mission.toml` gave {report['verdict']} on this build. Its checks "
              "are listed below.", "",
              "| Check | Result | Items passed | Items failed |",
              "|---|---|---:|---:|"]
    lines += check_table(report)
    if logic:
        items = logic["checks"].get("logic", {}).get("items", [])
        lines += ["", f"`signoff run signoff/asap7_mission.toml --only logic` gave {logic['verdict']}, with "
                  f"{sum(1 for i in items if i.get('status') == 'pass')} of {len(items)} logic items passed."]
    lines += ["", "## 3. Corners", "",
              "Each corner's merged library, the cells left out with their measured error, the worst "
              "held-out error over all its tables, the kit median and signoff's items for the corner are "
              "listed below.", "",
              "| Corner | Cells written | Left out | Worst held-out error | Kit median | signoff items |",
              "|---|---:|---|---|---|---|"]
    for corner in corners:
        merged = liberty.merged_path(build_dir, corner)
        if not os.path.isfile(merged):
            lines.append(f"| {corner} | 0 | not run | none | none | none |")
            continue
        written = liberty.cells_in(merged)
        rows, _ = checks.check_heldout(build_dir, corner, cells=written)
        worst = max(rows, key=lambda row: row["ratio"])
        key = f"kit_median_error_{corner}_plain_pct"
        median = f"{medians[key]:.2f} %" if key in medians else (
            "no kit tables" if not kitmod.corner(corner).kit_tables else "not reported")
        passed, failed = signoff_by_corner(report, corner)
        items = f"{passed} passed" + (f", {len(failed)} failed ({', '.join(failed)})" if failed else "")
        lines.append(f"| {corner} | {len(written)} | {'; '.join(left_out(build_dir, corner)) or 'none'} | "
                     f"{worst['error_pct']:+.2f} % ({worst['error_ps']:+.2f} ps, {worst['cell']} {worst['kind']} "
                     f"{worst['related_pin']}->{worst['pin']} {worst['when'] or 'default'}) | {median} | {items} |")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output


def reference_medians(signoff_report, corner):
    """Median kit error (own against kit, in percent of the kit's value) over signoff's reference
    table of a corner, by table kind and by cell: {"kind": {kind: (absolute, signed, entries)},
    "cell": {cell: (absolute, signed, entries)}}; None where no table was written."""
    table = os.path.join(os.path.dirname(signoff_report), "models", f"reference.{corner}.csv")
    if not os.path.isfile(table):
        return None
    groups = {"kind": {}, "cell": {}}
    with open(table) as handle:
        reader = csv.DictReader(handle)
        missing = {"cell", "table", "own_ps", "kit_ps"} - set(reader.fieldnames or ())
        if missing:
            raise ReportError(f"{table} has no column {', '.join(sorted(missing))}")
        for row in reader:
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError:
                raise ReportError(f"{table}: unreadable row {row}") from None
            if not kit:
                continue
            error = 100.0 * (own - kit) / abs(kit)
            groups["kind"].setdefault(row["table"], []).append(error)
            groups["cell"].setdefault(row["cell"], []).append(error)
    if not groups["cell"]:
        raise ReportError(f"{table} holds no entry")
    return {group: {name: (statistics.median(abs(value) for value in values), statistics.median(values),
                           len(values)) for name, values in found.items()}
            for group, found in groups.items()}


# ------------------------------------------------------------------ kit library
MEDIAN_KINDS = ("extracted", "plain")


def spoken(names, joined="and"):
    """Names as a sentence lists them: a, b and c."""
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" {joined} " + names[-1]


def held_corners(config):
    """Corners to which a signoff configuration gives a library. Its included files are not read,
    since signoff keeps the lib paths out of the locked limits. A corner that an include holds has
    arcs items that this list lacks, and kit_library fails on those."""
    if not os.path.isfile(config):
        raise ReportError(f"signoff configuration missing: {config}")
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"signoff configuration {config} is unreadable: {error}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) and "name" in entry for entry in entries):
        raise ReportError(f"{config}: a [[corner]] has no name")
    return [entry["name"] for entry in entries if entry.get("lib")]


def kit_range(spec):
    """Least and greatest temperature of the kit's corners with kit tables."""
    temperatures = [corner.temp for corner in spec.corners.values() if corner.kit_tables]
    if not temperatures:
        raise ReportError(f"{spec.path}: no corner has kit_tables = true")
    return min(temperatures), max(temperatures)


def kit_corner_of(spec, corner):
    """The kit corner of a corner's process, from the kit's [process] table. A kit without that
    table (ASAP7) has one kit corner per process, which is taken instead."""
    process = spec.corners[corner].process
    entry = spec.process.get(process)
    if isinstance(entry, dict) and "kit_corner" in entry:
        name = entry["kit_corner"]
    elif entry is None and not spec.process:
        found = [other.name for other in spec.corners.values() if other.kit_tables and other.process == process]
        if len(found) != 1:
            raise ReportError(f"{spec.path}: no [process] table, and process {process} has "
                              f"{len(found)} corners with kit tables")
        name = found[0]
    else:
        raise ReportError(f"{spec.path}: [process] gives process {process} no kit_corner")
    if name not in spec.corners or not spec.corners[name].kit_tables or spec.corners[name].process != process:
        raise ReportError(f"{spec.path}: kit corner {name} of process {process} is no corner of that "
                          "process with kit tables")
    return name


def corner_medians(report, corner):
    """signoff's kit median figures of a corner, by netlist kind."""
    figures = report.get("figures") or {}
    return {kind: figures[f"kit_median_error_{corner}_{kind}_pct"] for kind in MEDIAN_KINDS
            if f"kit_median_error_{corner}_{kind}_pct" in figures}


def median_text(found):
    if len(found) == 1:
        return f"{next(iter(found.values())):.2f} %"
    return ", ".join(f"{value:.2f} % ({kind})" for kind, value in found.items())


def arcs_corners(report, names):
    """Corners among names that the arcs items of a report name."""
    items = report["checks"].get("arcs", {}).get("items", [])
    return {name for name in names if any(name in item["name"].split("/") for item in items)}


def items_text(passed, failed):
    if not passed and not failed:
        return "no item"
    return f"{passed} passed, {len(failed)} failed" + (f" ({', '.join(failed)})" if failed else "")


def signoff_run(report_path, config, role):
    """One signoff run of the report: its report, configuration, the corners it holds and the
    command recorded beside it by wiretrip record-signoff."""
    found = {"role": role, "path": report_path, "report": load_signoff(report_path),
             "config": command_text(config), "held": held_corners(config)}
    record = os.path.join(os.path.dirname(report_path), "run.json")
    found["command"] = f"signoff run {found['config']}"
    if os.path.isfile(record):
        try:
            with open(record) as handle:
                found["command"] = command_text(json.load(handle)["command"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ReportError(f"{record} names no command: {error}") from None
    if "arcs" not in found["report"]["checks"]:
        raise ReportError(f"{report_path} has no arcs check")
    return found


def kit_library(build_dir, kit_name, corners, output, command, signoff_report, config, commit=None,
                measure_report=None, measure_config=None):
    """Library report of one kit's corners: the runs, both signoff verdicts and checks, each corner's
    cells and items from the run that judged it, and the kit median by corner, table kind and cell.
    The measuring run (measure_report, made by measure_config) judges the kit corners that the
    library's configuration leaves out."""
    spec = kitmod.spec(kit_name)
    unknown = [name for name in corners if name not in spec.corners]
    if unknown:
        raise ReportError(f"kits/{kit_name}.toml has no corner {spoken(unknown)}")
    if bool(measure_report) != bool(measure_config):
        raise ReportError("the measuring run needs both its report and its configuration")
    library = signoff_run(signoff_report, config, "library")
    runs = [library] + ([signoff_run(measure_report, measure_config, "measuring")] if measure_report else [])

    # which run judges each corner
    for run in runs:
        stray = arcs_corners(run["report"], spec.corners) - set(run["held"])
        if stray:
            raise ReportError(f"{run['path']} has arcs items at {spoken(sorted(stray))}, to which "
                              f"{run['config']} gives no library")
    judge = {}
    for name in spec.corners:
        judge[name] = next((run for run in runs if name in run["held"]), None)
    for name in corners:
        if judge[name] and name not in arcs_corners(judge[name]["report"], [name]):
            raise ReportError(f"{judge[name]['path']} has no arcs item at {name}, which "
                              f"{judge[name]['config']} holds")

    def built(name):
        return os.path.isfile(liberty.merged_path(build_dir, name))

    def unjudged(name):
        return "built and not judged" if built(name) else "not built"

    # kit medians of the kit corners, from the runs that judged them
    kit_corners = [name for name, found in spec.corners.items() if found.kit_tables]
    medians, reference_runs = {}, {}
    for name in kit_corners:
        judging = [run for run in runs if name in run["held"]]
        if not judging:
            continue
        run = next((run for run in judging if corner_medians(run["report"], name)), None)
        if run is None:
            raise ReportError(f"kit corner {name}: no kit median in {spoken(other['path'] for other in judging)}")
        medians[name], reference_runs[name] = median_text(corner_medians(run["report"], name)), run

    def median_of(name):
        if name in medians:
            return medians[name]
        return "not judged" if built(name) else "not built"

    low, high = kit_range(spec)
    span = f"{low:g} C to {high:g} C"

    def tables_text(name):
        found = spec.corners[name]
        if found.kit_tables:
            return f"shipped ({found.temp:g} C)"
        if low <= found.temp <= high:
            return f"none, the kit ships no table at {found.temp:g} C, inside the kit tables' range of {span}"
        return (f"none, {found.temp:g} C lies outside the kit tables' range of {span}, and every figure here "
                "extrapolates the device models")

    made = f"`{command_text(command)}` at commit {commit or head_commit()} on {datetime.date.today().isoformat()}"
    mission_corners = [name for name in corners if not spec.corners[name].kit_tables]
    uncovered = [name for name in spec.corners if name not in corners]
    lines = [f"# wiretrip {kit_name} library", "",
             f"This report covers the cells of kits/{kit_name}.toml ({spec.description}) at {spoken(corners)}, "
             f"characterised from the project's own ngspice runs. The library is judged by `{library['command']}`"
             + (f", and the corners that it leaves out by `{runs[1]['command']}`" if len(runs) > 1 else "")
             + f". This report was made by {made} from one build folder."
             + (f" The kit description also lists {spoken(uncovered)}, which this report does not cover."
                if uncovered else ""), "",
             f"The kit ships tables at {spoken(kit_corners)}, the corners of kits/{kit_name}.toml with kit tables, "
             f"which span {span}."
             + (f" The corners {spoken(mission_corners)} have no kit tables, so signoff judges them by liberty, "
                "logic and arcs only. A figure at a temperature outside the kit tables' range extrapolates the "
                "device models, and its row in section 3 says so." if mission_corners else ""), ""]

    records = run_records(build_dir)
    cached = []
    for name in corners:
        for path in checks.result_paths(build_dir, name):
            result = checks.load_result(path)
            if result.get("cache_hits"):
                cached.append(f"{result['cell']} at {name} ({result['cache_hits']} of "
                              f"{result['cache_hits'] + result['cache_misses']} points)")
    lines += run_table(records)
    lines += ["", f"In all, {sum(len(run['tasks']) for run in records)} cell-corners took "
              f"{sum(run['wall_s'] for run in records):.0f} s of wall time and "
              f"{sum(run['cpu_s'] for run in records):.0f} CPU s. "
              + (f"The results in the build took points from the cache of an earlier run: {'; '.join(cached)}."
                 if cached else "No result in the build took a point from the cache."), "",
              "## 2. Sign-off", ""]

    # both verdicts, then what each run holds
    for run in runs:
        report = run["report"]
        judged = [name for name in corners if judge[name] is run]
        words = (f"`{run['command']}` gave {report['verdict']} on this build." if run["role"] == "library" else
                 f"The measuring run `{run['command']}` gave {report['verdict']}. It judges "
                 f"{spoken(judged) if judged else 'no corner of this report'}, which {library['config']} leaves "
                 f"out, and its {report['verdict']} is a figure of these corners, not the library's verdict.")
        if report.get("not_run"):
            words += f" It did not run {spoken(report['not_run'])}."
        lines += [f"{words} Its checks are listed below.", "",
                  "| Check | Result | Items passed | Items failed |",
                  "|---|---|---:|---:|"] + check_table(report) + [""]
    holds = [name for name in corners if name in library["held"]]
    measured = [name for name in corners if name not in library["held"] and judge[name]]
    alone = [name for name in corners if not judge[name]]
    words = (f"{library['config']} holds {spoken(holds)}, so its verdict {library['report']['verdict']} is the "
             "sign-off of these corners." if holds else f"{library['config']} holds no corner of this report.")
    if measured:
        words += " It leaves out " + spoken(f"{name} (kit median {medians[name]})" if name in medians
                                            else f"{name} (no kit tables)" for name in measured)
        words += ", which the measuring run judged."
    if alone:
        words += " Neither run holds " + spoken((f"{name} ({unjudged(name)})" for name in alone), "or") + "."
    lines.append(words)

    lines += ["", "## 3. Corners", "",
              "Each corner's kit tables, the run that judged it, its merged library, the cells left out with "
              "their measured error, the worst held-out error over all its tables (in ps, from the tables in "
              "the library's own units), the kit median and the corner's arcs items and other signoff items "
              "from the run that judged it are listed below. A corner without kit tables carries the kit "
              "median of the kit corner of its process.", "",
              "| Corner | Kit tables | Judged by | Cells written | Left out | Worst held-out error | Kit median "
              "| arcs items | Other items |",
              "|---|---|---|---:|---|---|---|---|---|"]
    for name in corners:
        run = judge[name]
        if spec.corners[name].kit_tables:
            median = median_of(name)
        else:
            kit_corner = kit_corner_of(spec, name)
            median = f"no kit table ({kit_corner}: {median_of(kit_corner)})"
        if run:
            arcs = signoff_by_corner({"checks": {"arcs": run["report"]["checks"]["arcs"]}}, name)
            others = signoff_by_corner({"checks": {key: check for key, check in run["report"]["checks"].items()
                                                   if key != "arcs"}}, name)
            judged, arcs, others = run["config"], items_text(*arcs), items_text(*others)
        else:
            judged = arcs = others = "not judged"
        merged = liberty.merged_path(build_dir, name)
        if not os.path.isfile(merged):
            lines.append(f"| {name} | {tables_text(name)} | {judged} | not built | not built | not built | {median} "
                         f"| {arcs} | {others} |")
            continue
        written = liberty.cells_in(merged)
        try:
            rows, _ = checks.check_heldout(build_dir, name, cells=written)
        except checks.CheckError as error:
            raise ReportError(f"{name}: {error}") from None
        if not rows:
            raise ReportError(f"{name}: the merged library {merged} has no held-out rows")
        worst = max(rows, key=lambda row: row["ratio"])
        missing = left_out(build_dir, name)
        if name not in library["held"]:
            missing.insert(0, f"the whole corner: {library['config']} gives it no library")
        lines.append(f"| {name} | {tables_text(name)} | {judged} | {len(written)} | "
                     f"{'; '.join(missing) or 'no cell'} | {worst['error_pct']:+.2f} % ({worst['error_ps']:+.2f} ps, "
                     f"{worst['cell']} {worst['kind']} {worst['related_pin']}->{worst['pin']} "
                     f"{worst['when'] or 'default'}) | {median} | {arcs} | {others} |")

    # sections 4 and 5: the judged kit corners
    judged_kit = [name for name in corners if name in reference_runs]
    by_corner = {}
    for name in judged_kit:
        by_corner[name] = reference_medians(reference_runs[name]["path"], name)
        if by_corner[name] is None:
            raise ReportError(f"kit corner {name}: {reference_runs[name]['path']} has a kit median and no "
                              f"models/reference.{name}.csv beside it")
    left_kit = [name for name in corners if spec.corners[name].kit_tables and name not in reference_runs]
    kinds = sorted({kind for found in by_corner.values() for kind in found["kind"]})
    cells = sorted({cell for found in by_corner.values() for cell in found["cell"]})
    lines += ["", "## 4. Kit median by table kind", "",
              "Sections 4 and 5 cover the kit corners, the only ones with kit tables to compare with."
              + (f" They leave out {spoken(f'{name} ({unjudged(name)})' for name in left_kit)}." if left_kit else "")]
    if not judged_kit:
        lines += ["", "No kit corner of this report was judged, so neither section has a figure."]
    else:
        lines += ["", "The median error of the written tables against the kit's at each grid entry that signoff "
                  "compared (models/reference.CORNER.csv of the run that judged the corner), as median absolute / "
                  "median signed error in percent of the kit's value. A negative signed error means the kit's "
                  "table is above the project's.", "",
                  "| Corner | " + " | ".join(kinds) + " |", "|---|" + "---:|" * len(kinds)]
        for name, found in by_corner.items():
            lines.append(f"| {name} | " + " | ".join(
                f"{found['kind'][kind][0]:.2f} / {found['kind'][kind][1]:+.2f}" if kind in found["kind"]
                else "not compared" for kind in kinds) + " |")
        lines += ["", "## 5. Kit median by cell", "",
                  "The same figures for each cell over its four table kinds.", "",
                  "| Cell | " + " | ".join(judged_kit) + " |", "|---|" + "---:|" * len(judged_kit)]
        for cell in cells:
            lines.append(f"| {cell} | " + " | ".join(
                f"{by_corner[name]['cell'][cell][0]:.2f} / {by_corner[name]['cell'][cell][1]:+.2f}"
                if cell in by_corner[name]["cell"] else "not compared" for name in judged_kit) + " |")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output


# ------------------------------------------------------------------ kits
def configuration_limits(name, root=CHECKOUT):
    """The [limits] of signoff/NAME.toml and of the files that it includes, whose paths are taken
    from root as signoff takes them from the project's."""
    limits, files, seen = {}, [os.path.join("signoff", f"{name}.toml")], set()
    while files:
        file = files.pop(0)
        if file in seen:
            continue
        seen.add(file)
        path = os.path.join(root, file)
        if not os.path.isfile(path):
            raise ReportError(f"signoff configuration missing: {file}")
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"signoff configuration {file} is unreadable: {error}") from None
        include = data.get("include", [])
        include = [include] if isinstance(include, str) else include
        if not isinstance(include, list) or not all(isinstance(other, str) for other in include):
            raise ReportError(f"{file}: include = {include!r} is not a file or a list of files")
        files += include
        for key, value in (data.get("limits") or {}).items():
            if key in limits and limits[key] != value:
                raise ReportError(f"{file}: limits.{key} is {value!r}, and {limits[key]!r} in another file")
            limits[key] = value
    return limits


def kit_bounds(signoff_reports, root=CHECKOUT):
    """{kit: {kind: bound in %}} for the kit medians of the signoff reports. Each bound is
    reference_KIND_pct of the limits of the configuration that made the report, signoff/NAME.toml
    for build/signoff/NAME/report.json. A median whose configuration has no bound, and two reports
    of one kit with two bounds, are errors."""
    bounds, source = {}, {}
    for path in signoff_reports:
        try:
            with open(path) as handle:
                figures = json.load(handle).get("figures") or {}
        except (OSError, ValueError, AttributeError) as error:
            raise ReportError(f"{path}: signoff report unreadable ({error})") from None
        if not isinstance(figures, dict):
            raise ReportError(f"{path}: figures is not a table")
        medians = [key for key in figures if key.startswith("kit_median_error_")]
        if not medians:
            continue
        name = os.path.basename(os.path.dirname(os.path.abspath(path)))
        limits = configuration_limits(name, root)
        for key in sorted(medians):
            match = re.fullmatch(r"kit_median_error_(\w+)_(" + "|".join(MEDIAN_KINDS) + r")_pct", key)
            if not match:
                raise ReportError(f"{path}: {key} names no corner and netlist kind")
            corner, kind = match.groups()
            try:
                kit = kitmod.kit_of(corner)
            except kitmod.KitError:
                raise ReportError(f"{path}: {key} is at corner {corner!r}, which no kit file under kits/ "
                                  "describes") from None
            bound = limits.get(f"reference_{kind}_pct")
            if not isinstance(bound, (int, float)) or isinstance(bound, bool) or bound <= 0:
                raise ReportError(f"{path} gives {key}, but signoff/{name}.toml and its includes set no "
                                  f"positive limits.reference_{kind}_pct")
            found = bounds.setdefault(kit, {})
            if kind in found and found[kind] != float(bound):
                raise ReportError(f"the {kind}-netlist bound of kit {kit} is {found[kind]:g} % in "
                                  f"{source[(kit, kind)]} and {float(bound):g} % in signoff/{name}.toml ({path})")
            found[kind], source[(kit, kind)] = float(bound), f"signoff/{name}.toml ({path})"
    return bounds


def kit_of_row(row, source):
    """Kit of a chain row's corner; a corner that no kit file describes is an error naming the chain."""
    try:
        return kitmod.kit_of(row["corner"])
    except kitmod.KitError:
        raise ReportError(f"{source}: chain {row.get('chain', '?')} is at corner {row['corner']!r}, which no "
                          "kit file under kits/ describes") from None


def by_kit(rows, source):
    """Rows by the kit of their corner, the kits in the order of kits/ (asap7 first)."""
    found = {}
    for row in rows:
        found.setdefault(kit_of_row(row, source), []).append(row)
    return {name: found[name] for name in kitmod.SPECS if name in found}


def kit_heading(spec, number):
    return f"## {number}. {spec.title} (kit {spec.name})"


def extrapolation_text(spec, joined, tail):
    """The temperature range of the kit's tables and the temperatures whose figures extrapolate the
    device models."""
    low, high = kit_range(spec)
    outside = sorted({corner.temp for corner in spec.corners.values() if not low <= corner.temp <= high})
    text = f"The shipped tables and the kit's corners cover {low:g} C to {high:g} C."
    if outside:
        text += f" Every figure at {joined.join(f'{temp:g} C' for temp in outside)} below extrapolates the device " \
                f"models{tail}"
    return text


def signoff_medians(signoff_reports):
    """Kit median figures of the signoff reports; one figure given twice with two values is an error."""
    medians, source = {}, {}
    for path in signoff_reports:
        for key, value in kit_medians(path)[0].items():
            if key in medians and medians[key] != value:
                raise ReportError(f"{key} is {medians[key]:g} in {source[key]} and {value:g} in {path}")
            medians[key], source[key] = value, path
    return medians


def carried_text(spec, corners, medians, bounds):
    """For a kit whose [process] table names a kit corner per process: the kit median that each corner
    carries from the kit corner of its process, and the corners whose kit corner lies beyond the bound
    (bounds: the kit's {kind: bound in %} from kit_bounds)."""
    groups = {}
    for name in corners:
        groups.setdefault(kit_corner_of(spec, name), []).append(name)
    parts, beyond, used = [], [], {}
    for kit_corner in sorted(groups, key=list(spec.corners).index):
        names = groups[kit_corner]
        found = corner_medians({"figures": medians or {}}, kit_corner)
        if not found:
            raise ReportError(f"no signoff report given holds the kit median of {kit_corner}, which "
                              f"{spoken(names)} carry as the kit corner of process "
                              f"{spec.corners[kit_corner].process}")
        unbound = [kind for kind in found if kind not in bounds]
        if unbound:
            raise ReportError(f"no signoff configuration given sets the {unbound[0]}-netlist bound of kit "
                              f"{spec.name}, which the kit median of {kit_corner} needs")
        used.update({kind: bounds[kind] for kind in found})
        parts.append(f"{median_text(found)} of {kit_corner} at {spoken(names)}")
        if any(value > bounds[kind] for kind, value in found.items()):
            beyond += names
    text = ("Each corner carries the kit median of the kit corner of its process, signoff's median of "
            "|own - kit| / kit against the " + spoken(f"{kind}-netlist bound of {bound:g} %"
                                                      for kind, bound in used.items())
            + f": {spoken(parts)}.")
    if beyond:
        text += (f" The figures at {spoken(beyond)} therefore come from libraries whose kit corner lies beyond "
                 "that bound.")
    return text


# ------------------------------------------------------------------ chains
def _pct(value):
    return "-" if value in (None, "") else f"{float(value):+.2f} %"


def paths(build_dir, output, command, commit=None, date=None, signoff_reports=None):
    """reports/paths.md from build/paths/chains.csv and the chains' stage tables, a section per kit.
    signoff_reports give the kit medians that a kit's corners carry (default: every signoff
    report.json of the build)."""
    chains_path = os.path.join(build_dir, "paths", "chains.csv")
    rows = correlate.read_chain_rows(chains_path)
    kits = by_kit(rows, chains_path)
    if not kits:
        raise ReportError(f"{chains_path}: no chain")
    commit = commit or head_commit()
    date = date or datetime.date.today().isoformat()
    lines = [
        f"<!-- {folder_name(output)}  generated by wiretrip report-paths from build/paths -->",
        "# wiretrip chain correlation",
        "",
        "## 1. Run",
        "",
        f"Command: `{command_text(command)}`, commit {commit}, date {date}. "
        "Each chain was timed in OpenSTA 3.1.0 tied and "
        "sensitised, its sensitised rising and falling paths were exported with write_path_spice and simulated "
        "once in ngspice with the characteriser's options line, maximum step and start from the DC operating point, and every stage "
        "was measured at the trip points that the resolver gives for its pins. The error is (STA - SPICE) / SPICE "
        "of the whole path from chain_in to chain_out. The gate (10 %) applies to the sensitised run of chains "
        "marked in range; overrunning chains and the tied runs are reported only. Each kit has a section of "
        "its own below.",
    ]
    medians, bounds = None, {}
    if any(kitmod.spec(name).process for name in kits):
        if signoff_reports is None:
            signoff_reports = sorted(glob.glob(os.path.join(build_dir, "signoff", "*", "report.json")))
        medians = signoff_medians(signoff_reports)
        bounds = kit_bounds(signoff_reports)
    read = {}
    for number, (name, kit_rows) in enumerate(kits.items(), start=2):
        lines += [""] + paths_section(build_dir, kitmod.spec(name), kit_rows, number, medians,
                                      bounds.get(name, {}), read)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output


def _models(corner):
    return "inside" if kitmod.corner(corner).kit_tables else "extrapolated"


def paths_section(build_dir, spec, rows, number, medians, bounds, read):
    """The section of one kit's chains: whole paths, worst figures and the gate, the lookup check and
    the trip-point chains."""
    corners = [name for name in spec.corners if any(row["corner"] == name for row in rows)]
    lines = [kit_heading(spec, number), "",
             f"The chains of this section are timed on the libraries of kits/{spec.name}.toml at "
             f"{spoken(corners)}. {extrapolation_text(spec, ' and at ', '; the models column marks them.')}"
             + (f" {carried_text(spec, corners, medians, bounds)}" if spec.process else ""),
             "", f"### {number}.1 Whole paths", "",
             "The table below gives the whole-path error of every chain, both runs and both edges, with the "
             "stages that the sensitised run reads outside their tables.", "",
             "| Chain | Corner | Models | Mark | Sensitised rise | Sensitised fall | Tied rise | Tied fall | "
             "Out of range (sensitised) |",
             "|---|---|---|---|---|---|---|---|---|"]
    by_chain = {}
    for row in rows:
        by_chain.setdefault((row["chain"], row["corner"]), []).append(row)
    for (name, corner), chain_rows in sorted(by_chain.items(), key=lambda item: (corners.index(item[0][1]),
                                                                                  item[0][0])):
        get = {(row["mode"], row["path_edge"]): row for row in chain_rows}
        if not any(row["simulated"] for row in chain_rows):
            note = "; ".join(sorted({row["note"] for row in chain_rows if row["note"]})) or "not simulated"
            lines.append(f"| {name} | {corner} | {_models(corner)} | {chain_rows[0]['range']} | {note} | | | | |")
            continue
        outside = "; ".join(sorted({f"{row['path_edge']}: {row['outside']}" for row in chain_rows
                                    if row["mode"] == "sensitised" and row["outside"]})) or "-"
        cells = [_pct(get.get((mode, edge), {}).get("error_pct")) for mode in ("sensitised", "tied")
                 for edge in ("rise", "fall")]
        lines.append(f"| {name} | {corner} | {_models(corner)} | {chain_rows[0]['range']} | " + " | ".join(cells)
                     + f" | {outside} |")

    # worst figures and the gate
    lines += ["", f"### {number}.2 Worst figures", "",
              "The worst in-range whole path of each corner is listed below.", "",
              "| Corner | Models | Worst in-range whole path (sensitised) | Chain |", "|---|---|---|---|"]
    for corner in corners:
        judged = [row for row in rows if row["corner"] == corner and row["judged"] and row["simulated"]]
        if not judged:
            lines.append(f"| {corner} | {_models(corner)} | none judged | - |")
            continue
        worst = max(judged, key=lambda row: abs(row["error_pct"]))
        lines.append(f"| {corner} | {_models(corner)} | {worst['error_pct']:+.2f} % ({worst['diff_ps']:+.2f} ps, "
                     f"{worst['path_edge']}) | {worst['chain']} |")
    lines += ["", gate_text(rows)]
    worst_stage = None
    for (name, corner), chain_rows in by_chain.items():
        if not any(row["simulated"] for row in chain_rows):
            continue
        # a simulated chain has its stage table; a missing one is an error of read_rows
        for stage in correlate.read_rows(os.path.join(build_dir, "paths", name, "stages.csv")):
            if stage["mode"] != "sensitised" or stage["in_range"] or stage["delay_error_pct"] is None:
                continue
            if worst_stage is None or abs(stage["delay_error_pct"]) > abs(worst_stage["delay_error_pct"]):
                worst_stage = stage
    if worst_stage:
        lines += ["", f"Largest out-of-range stage delay error (sensitised): {worst_stage['delay_error_pct']:+.2f} % "
                  f"({worst_stage['delay_diff_ps']:+.2f} ps) at {worst_stage['instance']} "
                  f"({worst_stage['cell']}, {worst_stage['out_of_range']}, {worst_stage['path_edge']} path) "
                  f"of chain {worst_stage['chain']} at {worst_stage['corner']}."]
    again = sorted({f"{row['chain']} {row['path_edge']} ({part})" for row in rows
                    if row["simulated"] and row["mode"] == "sensitised"
                    for part in row["note"].split("; ") if part.startswith("run again")})
    if again:
        lines += ["", "Paths run again, each with its reason: " + "; ".join(again) + "."]

    lines += ["", f"### {number}.3 Lookup check", ""] + lookup_lines(build_dir, rows, corners, read)

    trip_chains = sorted({row["chain"] for row in rows if row["mode"].endswith("_copy")})
    if trip_chains:
        lines += ["", f"### {number}.4 Trip-point chain"]
    for name in trip_chains:
        lines += ["", f"Chain {name}: one SPICE run compared with four timings.", "",
                  "| Run | Rise | Fall |", "|---|---|---|"]
        for mode in ("sensitised", "tied", "sensitised_copy", "tied_copy"):
            get = {row["path_edge"]: row for row in rows if row["chain"] == name and row["mode"] == mode}
            lines.append(f"| {mode} | {_pct(get.get('rise', {}).get('error_pct'))} | "
                         f"{_pct(get.get('fall', {}).get('error_pct'))} |")
        stages = correlate.read_rows(os.path.join(build_dir, "paths", name, "stages.csv"))
        lines += ["", "Cost of OpenSTA's trip points, per stage and over the path:", ""]
        lines += [f"- {line}" for line in correlate.trip_cost(stages)]
    return lines


def gate_text(rows, bound=correlate.PATH_BOUND_PCT):
    """The whole-path gate over one kit's chain rows, as a sentence."""
    marked = sorted({row["chain"] for row in rows if row["range"] == "in"})
    judged = [name for name in marked if {row["path_edge"] for row in rows if row["chain"] == name
                                          and row["judged"] and row["simulated"]} == {"rise", "fall"}]
    beyond = [row for row in rows if row["chain"] in judged and row["judged"] and row["simulated"]
              and abs(row["error_pct"]) > bound]
    text = (f"The whole-path gate ({bound:g} %) judged {len(judged)} of the {len(marked)} chains marked in range "
            "on both edges, and " + (f"{len(beyond)} of their paths lie beyond it: " + "; ".join(
                f"{row['chain']} {row['path_edge']} {row['error_pct']:+.2f} %" for row in beyond)
                if beyond else "none of their paths lies beyond it"))
    left = [name for name in marked if name not in judged]
    if left:
        text += f". {spoken(left)} {'is' if len(left) == 1 else 'are'} not judged, as the table above notes"
    return text + "."


def lookup_lines(build_dir, rows, corners, read):
    """wiretrip check dcalc's comparison over one kit's timed chains, per corner."""
    found = {corner: [] for corner in corners}
    for name in sorted({row["chain"] for row in rows if row["timed"]}):
        path = os.path.join(build_dir, "paths", name, "stages.csv")
        stages = [stage for stage in correlate.read_rows(path) if stage["mode"].startswith("sensitised")]
        tables = correlate.chain_tables(stages, os.path.dirname(path), build_dir, read)
        failures, worst = correlate.check_lookup(stages, tables)
        for stage in stages:
            if stage["corner"] not in found:
                raise ReportError(f"{path}: chain {name} has a stage at {stage['corner']}, not at its own corner")
        if stages:
            corner = stages[0]["corner"]
            found[corner].append((len(stages), len(failures), worst))
    lines = [f"`wiretrip check dcalc` looks up the written table of every sensitised stage's enabled arc at the "
             f"slew and load that report_dcalc indexed, and compares it with report_dcalc's delay and slew "
             f"against {correlate.LOOKUP_PCT:g} % or {correlate.LOOKUP_PS:g} ps. The table below gives per corner "
             "the stage rows compared, those beyond the bound and the largest difference.", "",
             "| Corner | Stage rows | Beyond | Largest difference | Where |", "|---|---:|---:|---|---|"]
    for corner in corners:
        entries = found[corner]
        if not entries:
            lines.append(f"| {corner} | 0 | - | - | - |")
            continue
        worst = max((entry[2] for entry in entries), key=lambda entry: abs(entry[3]))
        row, quantity, relative, difference = worst
        lines.append(f"| {corner} | {sum(entry[0] for entry in entries)} | {sum(entry[1] for entry in entries)} | "
                     f"{difference:+.6f} ps ({100 * relative:+.2g} %) | {row['chain']} {row['mode']} "
                     f"{row['instance']} {row['path_edge']} {quantity} |")
    return lines


# ------------------------------------------------------------------ audit
TERM_NAMES = {"lookup": "Lookup", "table": "Table", "handed_on": "Handed-on", "waveform": "Waveform",
              "receiver": "Receiver"}


def _spread(rows, key, path):
    values = [auditmod.number(row, key, path) for row in rows]
    return f"{decompose.median(values):+.2f} / {decompose.largest(values):+.2f}"


def split_section(stages, runs, stage_path, chain_path, corners, spec, heading):
    """The five terms of every split stage and path of one kit."""
    split = [row for row in stages if row["receiver_delay_ps"]]
    lines = ["", heading, ""]
    if not split:
        return lines + ["No stage was split: the audit ran without its direct runs."]
    try:
        kinds = decompose.classes([row for row in stages if row["mode"] in auditmod.JUDGED])
    except decompose.DecomposeError as error:
        raise ReportError(f"{stage_path}: {error}") from None
    for row in split:
        row["class"] = kinds[(row["chain"], row["mode"], row["path_edge"], int(row["stage"]))]
        row["flavour"] = kitmod.split_name(row["cell"])[1]
    terms = " | ".join(TERM_NAMES[term] for term in decompose.TERMS)
    lines += ["Every stage of the sensitised runs (and of the trip-point chain's copy run) was simulated alone "
              "three times with the characteriser's deck, run control and side ties, every output loaded with "
              "the load report_dcalc indexed: A with a ramp at the indexed slew, B with a ramp at the slew the "
              "chain's SPICE run measured at the input pin, and C with the chain's own input waveform replayed "
              "from its saved samples. The stage's error, report_dcalc less the chain's SPICE figure, splits into "
              "lookup (report_dcalc less the project's lookup of the written table), table (lookup less A), "
              "handed-on slew (A less B), waveform (B less C) and receiver (C less the chain, where the next "
              "stage's transistors replace its Liberty pin capacitance). Each term is a percent of the chain's "
              "SPICE figure, so the terms add up to the stage's error. A stage is marked shape where its "
              "waveform term alone exceeds 5 % or 2 ps, whichever is larger. The shape figure is the 30 % to "
              "70 % time of the input over the time between its slew thresholds, scaled so that a ramp gives 1.",
              "", "The table below gives, per class of stage, the median and the worst (largest in size) of the "
              "stage error and of each term, in percent of the chain's SPICE figure, as median / worst.", "",
              f"| Class | Quantity | Stages | Error | {terms} |", "|---|---|---:|---|---|---|---|---|---|"]
    for kind in decompose.CLASSES:
        rows = [row for row in split if row["class"] == kind]
        if not rows:
            continue
        for quantity in decompose.QUANTITIES:
            lines.append(f"| {kind} | {quantity} | {len(rows)} | {_spread(rows, f'{quantity}_error_pct', stage_path)} "
                         "| " + " | ".join(_spread(rows, f"{term}_{quantity}_pct", stage_path)
                                           for term in decompose.TERMS) + " |")
    for group, order in (("flavour", tuple(spec.flavours)), ("corner", corners)):
        lines += ["", f"The table below gives the delay terms by class and {group}, median / worst in percent.", "",
                  f"| Class | {group.capitalize()} | Stages | Error | {terms} |",
                  "|---|---|---:|---|---|---|---|---|---|"]
        for kind in decompose.CLASSES:
            for value in order:
                rows = [row for row in split if row["class"] == kind and row[group] == value]
                if not rows:
                    continue
                lines.append(f"| {kind} | {value} | {len(rows)} | {_spread(rows, 'delay_error_pct', stage_path)} | "
                             + " | ".join(_spread(rows, f"{term}_delay_pct", stage_path) for term in decompose.TERMS)
                             + " |")
    marked = [row for row in split if row["mark"]]
    lines += ["", f"{len(marked)} of {len(split)} split stages are marked shape. The table below names each, with "
              "its input's shape figure and its waveform term.", "",
              "| Chain | Corner | Run | Edge | Stage | Class | Shape | Waveform delay | Waveform slew | Stage error |",
              "|---|---|---|---|---|---|---:|---|---|---|"]
    for row in marked:
        lines.append(f"| {row['chain']} | {row['corner']} | {row['mode']} | {row['path_edge']} | {row['instance']} "
                     f"{row['cell']} | {row['class']} | {float(row['shape']):.3f} | "
                     f"{float(row['waveform_delay_ps']):+.2f} ps ({float(row['waveform_delay_pct']):+.2f} %) | "
                     f"{float(row['waveform_slew_ps']):+.2f} ps ({float(row['waveform_slew_pct']):+.2f} %) | "
                     f"{_pct(row['delay_error_pct'])} |")
    overrun = [row for row in runs if row["worst_term"] and row["outside"] not in ("", "0")]
    lines += ["", "The table below splits the whole path of every run and edge with a stage out of range: each "
              "delay term summed over the path's stages, in percent of the path's SPICE delay, beside the path's "
              "error. The rest is the path's error less the terms, which the wires and the path's own "
              "measurement from chain_in to chain_out hold.", "",
              f"| Chain | Corner | Run | Edge | Path error (ps) | {terms} | Rest (ps) | Largest | Shape |",
              "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|---|"]
    for row in overrun:
        lines.append(f"| {row['chain']} | {row['corner']} | {row['mode']} | {row['path_edge']} | "
                     f"{auditmod.number(row, 'diff_ps', chain_path):+.2f} | "
                     + " | ".join(f"{auditmod.number(row, f'{term}_path_pct', chain_path):+.2f} %"
                                  for term in decompose.TERMS)
                     + f" | {auditmod.number(row, 'rest_path_ps', chain_path):+.3f} | "
                     f"{TERM_NAMES[row['worst_term']]} | {row['shape'] or '-'} |")
    return lines


LIMIT_CLASSES = ("within", "beyond", "no limit")


def limit_classes(rows, path):
    """{row index: within, beyond or no limit} of audit stage rows; a garbled limit fails naming the file."""
    found = {}
    for index, row in enumerate(rows):
        where = f"{path}: {row['chain']} {row['mode']} {row['path_edge']} {row['instance']}"
        try:
            found[index] = auditmod.limit_class(row["limit"], where)
        except auditmod.AuditError as error:
            raise ReportError(str(error)) from None
    return found


def limit_section(stages, corners, stage_path, heading, split_section_name):
    """Stage rows of one kit within, beyond and without the written limits of their library, and
    every beyond stage of the sensitised runs with its table terms."""
    classes = limit_classes(stages, stage_path)
    lines = ["", heading, "",
             "Each stage row's indexed slew is compared with the max_transition of its input pin and its load "
             "with the max_capacitance of its output pin, as its library writes them. A stage past either limit "
             "is beyond, one whose pins carry a limit and that passes none is within (a value on its limit is "
             "within), and one whose pins carry none has no limit. OpenSTA's report_check_types of each "
             "chain's sensitised run is kept beside it in build/paths/CHAIN/check_types.txt. Limits are "
             "reported and never gated. The table below counts stage rows per corner and run.", "",
             "| Corner | Models | Runs | Within | Beyond | No limit | Stage rows |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for kind, modes in (("sensitised", auditmod.JUDGED), ("tied", tuple(auditmod.PAIRS))):
            here = [classes[index] for index, row in enumerate(stages)
                    if row["corner"] == corner and row["mode"] in modes]
            lines.append(f"| {corner} | {_models(corner)} | {kind} | "
                         + " | ".join(str(here.count(name)) for name in LIMIT_CLASSES) + f" | {len(here)} |")
    beyond = [row for index, row in enumerate(stages) if classes[index] == "beyond" and row["mode"] in auditmod.JUDGED]
    if not beyond:
        return lines + ["", "No stage of a sensitised run is beyond a written limit."]
    lines += ["", "The table below names every beyond stage of the sensitised runs with its table term (the "
              f"project's lookup of the written table less the direct run A, {split_section_name}) and its error "
              "against the chain's SPICE run, both in percent of the chain's SPICE figure. A stage without its "
              "split has no table term.", "",
              "| Chain | Corner | Run | Edge | Stage | Limit | Slew (ps) | Load (fF) | Table delay | Table slew | "
              "Delay error | Slew error |", "|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|"]
    for row in beyond:
        lines.append(f"| {row['chain']} | {row['corner']} | {row['mode']} | {row['path_edge']} | {row['instance']} "
                     f"{row['cell']} | {row['limit'][len('beyond '):]} | "
                     f"{auditmod.number(row, 'indexed_slew', stage_path):.2f} | "
                     f"{auditmod.number(row, 'load', stage_path):.3f} | {_pct(row['table_delay_pct'])} | "
                     f"{_pct(row['table_slew_pct'])} | {_pct(row['delay_error_pct'])} | "
                     f"{_pct(row['slew_error_pct'])} |")
    return lines


def audit(build_dir, output, command, commit=None, date=None):
    """reports/audit.md from build/audit/stages.csv and chains.csv, a section per kit."""
    stage_path = os.path.join(build_dir, "audit", "stages.csv")
    chain_path = os.path.join(build_dir, "audit", "chains.csv")
    try:
        stages = auditmod.read_csv(stage_path, auditmod.STAGE_COLUMNS)
        runs = auditmod.read_csv(chain_path, auditmod.CHAIN_COLUMNS)
    except auditmod.AuditError as error:
        raise ReportError(str(error)) from None
    if not stages:
        raise ReportError(f"{stage_path}: no stage row")
    stages_by_kit = by_kit(stages, stage_path)
    runs_by_kit = by_kit(runs, chain_path)
    commit = commit or head_commit()
    date = date or datetime.date.today().isoformat()

    lines = [
        f"<!-- {folder_name(output)}  generated by wiretrip report-audit from build/audit -->",
        "# wiretrip extrapolation audit",
        "",
        "## 1. Run",
        "",
        f"Command: `{command_text(command)}`, commit {commit}, date {date}. "
        "The audit read the stage tables of every timed "
        "chain in build/paths (tied, sensitised and, for the trip-point chain, both copy runs, on both edges). "
        "A stage is out of range when the slew that report_dcalc indexed or its load lies below the smallest "
        "or above the largest index value of its table. The earliest such stage of each run and edge was "
        "brought back inside its table with set_assigned_transition and the chain timed again in OpenSTA, and "
        "the SPICE re-run drove the assigned pin from an ideal ramp with the stages before it left out. Every "
        "extrapolated stage of the sensitised runs was also looked up on the written table and on the table at "
        "the kit's own index values only, and both were compared with a direct single-cell run at the stage's "
        "indexed slew and load. Errors are (STA - SPICE) / SPICE. Extrapolated stages are reported and never "
        "gated. Each kit has a section of its own below.",
    ]
    kits = [name for name in kitmod.SPECS if name in stages_by_kit or name in runs_by_kit]
    for number, name in enumerate(kits, start=2):
        lines += [""] + audit_section(kitmod.spec(name), stages_by_kit.get(name, []), runs_by_kit.get(name, []),
                                      stage_path, chain_path, number)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output


def audit_section(spec, stages, runs, stage_path, chain_path, number):
    """The audit figures of one kit's chains."""
    corners = [name for name in spec.corners if any(row["corner"] == name for row in stages)]

    def outside(row):
        return row["slew_side"] or row["load_side"]

    lines = [
        kit_heading(spec, number),
        "",
        f"The chains of this section are timed on the libraries of kits/{spec.name}.toml at {spoken(corners)}. "
        if corners else f"No chain of kits/{spec.name}.toml has a stage row in the audit. ",
    ]
    lines[-1] += extrapolation_text(spec, " and at ", "; the models column marks them.")
    lines += [
        "",
        f"### {number}.1 Out-of-range stages",
        "",
        "The table below counts stage rows (one per chain, run, edge and stage) outside their table, by axis "
        "and side. A stage outside on both axes counts on each.",
        "",
        "| Corner | Models | Runs | Slew above | Slew below | Load above | Load below | Stage rows |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for kind, modes in (("sensitised", auditmod.JUDGED), ("tied", tuple(auditmod.PAIRS))):
            rows = [row for row in stages if row["corner"] == corner and row["mode"] in modes]
            counts = [sum(1 for row in rows if row[f"{axis}_side"] == where)
                      for axis in ("slew", "load") for where in ("above", "below")]
            lines.append(f"| {corner} | {_models(corner)} | {kind} | " + " | ".join(str(count) for count in counts)
                         + f" | {len(rows)} |")

    lines += ["", f"### {number}.2 Earliest stages and their re-runs", "",
              "The table below names the earliest out-of-range stage of every run and edge, what the re-run "
              "assigned, and the labels of the later stages. The limit column marks a load-axis origin whose "
              "table slew was limited to the next table's slew index (design review DR-31). The re-run error is "
              "the path from the assigned pin to chain_out, STA against the SPICE re-run.", "",
              "| Chain | Corner | Run | Edge | Earliest | Out | Assigned (ps) | Limit | Inherited | Independent | "
              "New | False-arc slew | Re-run error |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    totals = {"inherited": 0, "independent": 0, "new": 0}
    for row in runs:
        if not row["earliest"]:
            continue
        cell = next((stage["cell"] for stage in stages if (stage["chain"], stage["mode"], stage["path_edge"],
                                                            stage["instance"]) == (row["chain"], row["mode"],
                                                                                   row["path_edge"], row["earliest"])),
                    None)
        if cell is None:
            raise ReportError(f"{chain_path}: chain {row['chain']} {row['mode']} {row['path_edge']} names earliest "
                              f"stage {row['earliest']}, which {stage_path} does not hold")
        for label in totals:
            totals[label] += len(row[label].split())
        assigned = "; ".join(f"{part.split()[0]} {float(part.split()[2]):.2f}" for part in row["assigned"].split("; ")
                             if part) or "-"
        lines.append(f"| {row['chain']} | {row['corner']} | {row['mode']} | {row['path_edge']} | {row['earliest']} "
                     f"{cell} | {row['axis']} {row['side']} ({row['value']}, index {row['limits']}) | {assigned} | "
                     f"{'yes' if row['limited'] == '1' else '-'} | {row['inherited'] or '-'} | "
                     f"{row['independent'] or '-'} | {row['new'] or '-'} | {row['false_arc'] or '-'} | "
                     f"{_pct(row['rerun_error_pct'])} |")
    lines += ["", f"Labels over all runs and edges of this kit: {totals['inherited']} inherited, "
              f"{totals['independent']} independent, {totals['new']} newly out of range in a re-run."]
    not_audited = [row for row in runs if row["mode"] == "-"]
    for row in not_audited:
        lines.append(f"Chain {row['chain']} at {row['corner']}: {row['note']}.")

    lines += ["", f"### {number}.3 Assigned slews", "",
              "Each assigned slew was checked twice: report_dcalc must index it at its pin, and the SPICE re-run's "
              "slew measured there must equal it, both within 0.5 % or 0.1 ps. The table below gives per corner "
              "the number of re-runs and the largest difference of each check.", "",
              "| Corner | Re-runs | Worst report_dcalc - assigned (ps) | Worst SPICE - assigned (ps) | "
              "Simulated |", "|---|---|---|---|---|"]
    problems = [row for row in runs if "assigned" in row["note"]]
    for corner in corners:
        rows = [row for row in runs if row["corner"] == corner and row["assigned"]]
        dcalc_gaps, spice_gaps = [], []
        for row in rows:
            values = [float(part.split()[2]) for part in row["assigned"].split("; ")]
            dcalc_gaps += [float(got) - want for got, want in zip(row["dcalc_assigned"].split("; "), values)]
            if row["spice_assigned"]:
                spice_gaps.append(float(row["spice_assigned"]) - values[-1])
        worst_dcalc = max(dcalc_gaps, key=abs) if dcalc_gaps else None
        worst_spice = max(spice_gaps, key=abs) if spice_gaps else None
        lines.append(f"| {corner} | {len(rows)} | {'-' if worst_dcalc is None else f'{worst_dcalc:+.6f}'} | "
                     f"{'-' if worst_spice is None else f'{worst_spice:+.6f}'} | {len(spice_gaps)} of {len(rows)} |")
    lines += ["", f"{sum(1 for row in runs if row['assigned'])} re-runs, {len(problems)} assigned slews missed."]

    lines += ["", f"### {number}.4 Stage errors before and after the re-run", "",
              "The table below gives every labelled stage of the sensitised runs with its delay and slew error "
              "against SPICE in the first run and in the re-run.", "",
              "| Chain | Corner | Edge | Stage | Label | Slew (ps) | Load (fF) | Delay before | Delay after | "
              "Slew before | Slew after |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in stages:
        if row["mode"] not in auditmod.JUDGED or not row["label"]:
            continue
        lines.append(f"| {row['chain']} | {row['corner']} | {row['path_edge']} | {row['instance']} {row['cell']} | "
                     f"{row['label']} | {float(row['indexed_slew']):.2f} | {float(row['load']):.3f} | "
                     f"{_pct(row['delay_error_pct'])} | {_pct(row['rerun_delay_error_pct'])} | "
                     f"{_pct(row['slew_error_pct'])} | {_pct(row['rerun_slew_error_pct'])} |")

    judged = [row for row in stages if row["mode"] in auditmod.JUDGED and outside(row)]
    lines += ["", f"### {number}.5 Extrapolation apart from the chain", "",
              "Every extrapolated stage of the sensitised runs was simulated alone at its indexed slew and load with "
              "the ramp, load and run control of `wiretrip point`. The written table and the table at the kit's "
              "index values only (the written table at those indices, with the same linear extrapolation) are "
              "compared with that direct run; the chain error (STA against the chain's SPICE run) stands beside "
              "them.", "",
              "| Chain | Corner | Edge | Stage | Out | Direct delay (ps) | Written | Kit index | Chain | "
              "Direct slew (ps) | Written | Kit index | Chain |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in judged:
        out = " and ".join(f"{axis} {row[f'{axis}_side']}" for axis in ("slew", "load") if row[f"{axis}_side"])
        lines.append(f"| {row['chain']} | {row['corner']} | {row['path_edge']} | {row['instance']} {row['cell']} | "
                     f"{out} | {row['direct_delay'] or '-'} | {_pct(row['written_delay_error_pct'])} | "
                     f"{_pct(row['kit_delay_error_pct'])} | {_pct(row['delay_error_pct'])} | "
                     f"{row['direct_slew'] or '-'} | {_pct(row['written_slew_error_pct'])} | "
                     f"{_pct(row['kit_slew_error_pct'])} | {_pct(row['slew_error_pct'])} |")
    lines += ["", "The table below gives per corner the worst and the median size of the error against the direct "
              "run, and the number of stages where each lookup lies closer to the direct run than the other by "
              "more than 0.01 % (the rest are equal, mostly stages outside on the load axis only, whose last "
              "load interval the kit grid and the written grid share).", "",
              "| Corner | Models | Stages | Quantity | Written worst | Written median | Kit index worst | "
              "Kit index median | Written closer | Kit index closer |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners + ["all"]:
        rows = [row for row in judged if corner == "all" or row["corner"] == corner]
        if not rows:
            continue
        for quantity in ("delay", "slew"):
            written = auditmod.worst(rows, f"written_{quantity}_error_pct", stage_path)
            kit = auditmod.worst(rows, f"kit_{quantity}_error_pct", stage_path)
            if written is None or kit is None:
                raise ReportError(f"{stage_path}: extrapolated stages at {corner} without direct runs")
            gaps = [abs(float(row[f"kit_{quantity}_error_pct"])) - abs(float(row[f"written_{quantity}_error_pct"]))
                    for row in rows]
            written_closer = sum(1 for gap in gaps if gap > 0.01)
            closer = sum(1 for gap in gaps if gap < -0.01)
            lines.append(f"| {corner} | {'-' if corner == 'all' else _models(corner)} | {len(rows)} | {quantity} | "
                         f"{written[1]:+.2f} % ({written[0]['chain']} {written[0]['instance']}) | "
                         f"{auditmod.median_size(rows, f'written_{quantity}_error_pct', stage_path):.2f} % | "
                         f"{kit[1]:+.2f} % ({kit[0]['chain']} {kit[0]['instance']}) | "
                         f"{auditmod.median_size(rows, f'kit_{quantity}_error_pct', stage_path):.2f} % | "
                         f"{written_closer} | {closer} |")

    lines += split_section(stages, runs, stage_path, chain_path, corners, spec,
                           f"### {number}.6 Where stage errors come from")

    lines += limit_section(stages, corners, stage_path, f"### {number}.7 Stages against the written limits",
                           f"section {number}.6")

    unsplit = auditmod.unsplit(stages)
    lines += ["", f"### {number}.8 Misses", ""]
    if problems:
        lines += [f"- {row['chain']} {row['mode']} {row['path_edge']}: {row['note']}" for row in problems]
    lines += [f"- {row['chain']} {row['mode']} {row['path_edge']} {row['instance']} {row['cell']}: not split, "
              f"a direct run failed (the audit printed it)" for row in unsplit]
    unsimulated = sorted({row["chain"] for row in runs if row["mode"] == "sensitised" and row["simulated"] == "0"})
    lines += [f"- {name}: timed but not simulated in build/paths, so neither re-run in SPICE nor split"
              for name in unsimulated]
    if not problems and not unsplit and not unsimulated:
        lines.append("No assigned slew missed and every simulated stage of the sensitised runs was split. "
                     "Extrapolated and labelled stages are listed above with their error and are not gated.")
    return lines
