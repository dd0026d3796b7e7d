# ----------------------------------------------------------------------------
# report.py  characterisation report in markdown
# ----------------------------------------------------------------------------

import datetime
import json
import os
import subprocess

from . import checks
from . import kit as kitmod


class ReportError(RuntimeError):
    pass


def head_commit():
    try:
        run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True).stdout.strip()
    except FileNotFoundError:
        return "unknown"
    commit = run.stdout.strip() or "unknown"
    return commit + (" with uncommitted changes" if dirty else "")


def kit_medians(signoff_report):
    if not os.path.isfile(signoff_report):
        raise ReportError(f"signoff report missing: {signoff_report}")
    with open(signoff_report) as handle:
        report = json.load(handle)
    figures = report.get("figures") or {}
    return {key: value for key, value in figures.items() if key.startswith("kit_median_error_")}, \
        report.get("verdict")


def cell_medians(signoff_reports, corner):
    """Median kit error per cell from signoff's reference table, where one was written."""
    import csv
    import statistics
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


def characterisation(build_dir, corners, output, command, signoff_reports, cells=None, bench=None, commit=None):
    medians, verdicts = {}, []
    for path in signoff_reports:
        found, verdict = kit_medians(path)
        medians.update(found)
        verdicts.append(f"{verdict} ({os.path.basename(os.path.dirname(path))})")
    verdict = ", ".join(verdicts)
    lines = ["# wiretrip characterisation report", "",
             f"Made by `{command}` at commit {commit or head_commit()} on "
             f"{datetime.date.today().isoformat()}. Every figure below comes from that run.", ""]
    for number, corner in enumerate(corners, start=1):
        rows, failures = checks.check_heldout(build_dir, corner, cells=cells)
        lines += [f"## {number}. {corner}", ""]
        key = f"kit_median_error_{corner}_plain_pct"
        if not kitmod.corner(corner).kit_tables:
            lines.append(f"The shipped tables cover 0 C to 100 C only. Every figure at {corner} "
                         f"({kitmod.corner(corner).temp:g} C) extrapolates the device models, and no kit "
                         f"table exists to compare with; the signoff verdict was {verdict}.")
        elif key in medians:
            lines.append(f"signoff's kit median error at {corner} is {medians[key]:.2f} % "
                         f"(bound 25 %); the signoff verdict was {verdict}.")
        else:
            lines.append(f"signoff reported no kit median for {corner}.")
        mapped = os.path.join(build_dir, "map", corner, "cells.txt")
        if os.path.isfile(mapped):
            with open(mapped) as handle:
                lines.append(f"make check-map mapped tests/cases/map/adder.v onto {handle.read().strip()} "
                             "from this library, and OpenSTA timed it with no warning.")
        lines += ["", f"### {number}.1 Runs per cell", "",
                  "The runs, CPU time and worker memory of each cell are listed below.", "",
                  "| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) "
                  "| Kit median (%) |",
                  "|---|---:|---:|---:|---:|---:|---|---:|"]
        results = {}
        per_cell = cell_medians(signoff_reports, corner)
        paths = checks.result_paths(build_dir, corner)
        if cells:
            paths = [os.path.join(build_dir, "char", corner, f"{name}.json") for name in sorted(cells)]
        for path in paths:
            result = checks.load_result(path)
            results[result["cell"]] = result
            lines.append(f"| {result['cell']} | {result['points']} | {result['point_runs']} | "
                         f"{result['point_cpu_s']:.1f} | "
                         f"{result['point_cpu_s'] / max(result['point_runs'], 1):.3f} | "
                         f"{result['peak_rss_mb']:.0f} | "
                         f"{len(result['slews'])} x {len(result['loads'])} | "
                         + (f"{per_cell[result['cell']]:.2f} |" if result["cell"] in per_cell else "none |"))
        lines += ["", "A point is one edge at one grid, midpoint or held-out position; runs count re-runs "
                  "with a longer settling or stop time too. Runs and CPU time are those recorded when each "
                  "point was simulated, also where this build took the point from the cache. The truth-table "
                  "runs (a few per cell) are not counted. Peak memory is that of this build's worker, which may have "
                  "been served from the cache; the bench section gives the simulating worker's peak. The kit "
                  "median per cell is the median of |own - kit| / kit over signoff's reference table "
                  "(models/reference.CORNER.csv of the signoff run).", "",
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
    if bench:
        with open(bench) as handle:
            table = [line.split() for line in handle if line.strip()]
        lines += [f"## {len(corners) + 1}. Budget", "",
                  "`make bench` characterised one side state of each R cell on the 7x7 kit grid, both "
                  "edges, with no cache; its output is below.", "",
                  "| Cell | Side state | Runs | CPU s per run | Worker peak memory (MB) |",
                  "|---|---|---:|---:|---:|"]
        for row in table[1:]:
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output


def mission(build_dir, corners, output, command, signoff_report=None, runs=None, commit=None):
    """Per-corner summary of the full library; corners not built are listed as such."""
    medians, verdict = ({}, "not run")
    if signoff_report and os.path.isfile(signoff_report):
        medians, verdict = kit_medians(signoff_report)
    lines = ["# wiretrip mission library", "",
             f"Made by `{command}` at commit {commit or head_commit()} on {datetime.date.today().isoformat()}. "
             "The shipped ASAP7 tables cover 0 C to 100 C only, so every -55 C and 125 C figure below "
             "extrapolates the device models and has no kit table to compare with.", "",
             f"signoff/asap7_mission.toml verdict: {verdict}.", "",
             "## 1. Corners", "",
             "Each corner's merged library, the cells left out with their measured error, the worst "
             "held-out error over all its tables and the kit median are listed below.", "",
             "| Corner | Cells written | Left out | Worst held-out error | Kit median | Run |",
             "|---|---:|---|---|---|---|"]
    for corner in corners:
        merged = os.path.join(build_dir, "lib", f"wiretrip_{corner}.lib")
        run = (runs or {}).get(corner, "")
        if not os.path.isfile(merged):
            lines.append(f"| {corner} | 0 | not run yet | none | none | {run} |")
            continue
        written = liberty_cells(merged)
        left_out_path = os.path.join(build_dir, "lib", corner, "left_out.json")
        left = []
        if os.path.isfile(left_out_path):
            with open(left_out_path) as handle:
                left = [f"{item['cell']} ({item['worst']['error_pct']:+.2f} %, {item['worst']['error_ps']:+.2f} ps)"
                        for item in json.load(handle)]
        failed_path = os.path.join(build_dir, "char", corner, "failed.json")
        if os.path.isfile(failed_path):
            with open(failed_path) as handle:
                left += [f"{name} (no table: {reason})" for name, reason in sorted(json.load(handle).items())]
        rows, _ = checks.check_heldout(build_dir, corner, cells=written)
        worst_row = max(rows, key=lambda row: row["ratio"])
        key = f"kit_median_error_{corner}_plain_pct"
        median = f"{medians[key]:.2f} %" if key in medians else (
            "no kit tables" if not kitmod.corner(corner).kit_tables else "signoff not run")
        lines.append(f"| {corner} | {len(written)} | {'; '.join(left) or 'none'} | "
                     f"{worst_row['error_pct']:+.2f} % ({worst_row['error_ps']:+.2f} ps, {worst_row['cell']} "
                     f"{worst_row['kind']}) | {median} | {run} |")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output


def liberty_cells(path):
    from . import liberty
    return liberty.cells_in(path)
