# ----------------------------------------------------------------------------
# report.py  characterisation report in markdown
# ----------------------------------------------------------------------------

import datetime
import glob
import json
import os
import subprocess

from . import checks


class ReportError(RuntimeError):
    pass


def _commit():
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


def characterisation(build_dir, corners, output, command, signoff_report, cells=None):
    medians, verdict = kit_medians(signoff_report)
    lines = ["# wiretrip characterisation report", "",
             f"Made by `{command}` at commit {_commit()} on "
             f"{datetime.date.today().isoformat()}. Every figure below comes from that run.", ""]
    for number, corner in enumerate(corners, start=1):
        rows, failures = checks.check_heldout(build_dir, corner, cells=cells)
        lines += [f"## {number}. {corner}", ""]
        key = f"kit_median_error_{corner}_plain_pct"
        if key in medians:
            lines.append(f"signoff's kit median error at {corner} is {medians[key]:.2f} % "
                         f"(bound 25 %); the signoff verdict was {verdict}.")
        else:
            lines.append(f"signoff reported no kit median for {corner}.")
        lines += ["", f"### {number}.1 Runs per cell", "",
                  "The runs, CPU time and worker memory of each cell are listed below.", "",
                  "| Cell | Points | Runs | CPU s | CPU s per run | Peak memory (MB) | Grid (slews x loads) |",
                  "|---|---:|---:|---:|---:|---:|---|"]
        results = {}
        for path in sorted(glob.glob(os.path.join(build_dir, "char", corner, "*.json"))):
            result = checks.load_result(path)
            results[result["cell"]] = result
            lines.append(f"| {result['cell']} | {result['points']} | {result['point_runs']} | "
                         f"{result['point_cpu_s']:.1f} | "
                         f"{result['point_cpu_s'] / max(result['point_runs'], 1):.3f} | "
                         f"{result['peak_rss_mb']:.0f} | "
                         f"{len(result['slews'])} x {len(result['loads'])} |")
        lines += ["", "A point is one edge at one grid, midpoint or held-out position; runs count re-runs "
                  "with a longer settling or stop time too. Runs and CPU time are those recorded when each "
                  "point was simulated, also where this build took the point from the cache. The truth-table "
                  "runs (a few per cell) are not counted. Peak memory is that of this build's worker.", "",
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
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output
