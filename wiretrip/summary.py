# ----------------------------------------------------------------------------
# summary.py  error histograms by flavour and corner, and the miss list
# ----------------------------------------------------------------------------

import csv
import datetime
import json
import math
import os

import numpy as np

from . import audit as auditmod
from . import chains as chainsmod
from . import checks
from . import correlate
from . import decompose
from . import kit as kitmod
from . import report

LABELS = ("earliest", "inherited", "independent")
AXES = ("slew above", "slew below", "load above", "load below")
MAX_BINS = 10
CENTRAL_COUNT = 100
STEPS = tuple(mantissa * 10.0 ** exponent for exponent in range(-2, 7) for mantissa in (1, 2, 2.5, 5))


class SummaryError(RuntimeError):
    pass


# ---------------------------------------------------------------- figures
def bin_edges(values, bins=MAX_BINS):
    """Edges on a step of the 1, 2, 2.5, 5 series, the smallest that covers the values in at most
    bins bins, starting on a multiple of the step."""
    if not values:
        raise SummaryError("no values to bin")
    low, high = min(values), max(values)
    for step in STEPS:
        start = math.floor(low / step) * step
        count = max(1, math.floor((high - start) / step) + 1)
        if count <= bins:
            return [round(start + step * k, 10) for k in range(count + 1)]
    raise SummaryError(f"values span {low:g} to {high:g}, beyond the widest step")


def counts(values, edges):
    """Values per bin; a value on an inner edge falls in the bin above it, and the last bin
    holds its upper edge."""
    if any(value < edges[0] or value > edges[-1] for value in values):
        raise SummaryError(f"a value lies outside the edges {edges[0]:g} to {edges[-1]:g}")
    found = [0] * (len(edges) - 1)
    for value in values:
        index = int(np.searchsorted(edges, value, side="right")) - 1
        found[min(index, len(found) - 1)] += 1
    return found


def central(values):
    """The values that the bins cover: all of them, or from the 1st to the 99th percentile where there
    are at least CENTRAL_COUNT, so that a few near-zero references do not stretch every bin."""
    if len(values) < CENTRAL_COUNT:
        return list(values)
    low, high = np.percentile(values, [1, 99])
    return [value for value in values if low <= value <= high]


def median(values):
    try:
        return decompose.median(values)
    except decompose.DecomposeError as error:
        raise SummaryError(str(error)) from None


def worst(values):
    """The value of the largest size; of two of equal size, the positive one."""
    try:
        return decompose.largest(values)
    except decompose.DecomposeError as error:
        raise SummaryError(str(error)) from None


# ---------------------------------------------------------------- reading
def read_table(path, columns):
    """Rows of a CSV file that holds every column named and at least one row."""
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise SummaryError(f"{path}: column {', '.join(missing)} missing")
        rows = [dict(row, _line=number) for number, row in enumerate(reader, 2)]
    if not rows:
        raise SummaryError(f"{path}: no rows")
    return rows


def figure(row, key, path):
    """A number of a row read by read_table; blank or other text is an error naming the file."""
    text = row.get(key)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SummaryError(f"{path} line {row.get('_line', '?')}: {key} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SummaryError(f"{path} line {row.get('_line', '?')}: {key} is not finite: {text!r}")
    return value


def read_json(path, keys):
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: missing")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except ValueError as error:
        raise SummaryError(f"{path}: not JSON ({error})") from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise SummaryError(f"{path}: {', '.join(missing)} missing")
    return data


def flavour(cell):
    return kitmod.split_name(cell)[1]


def chain_class(cells):
    found = {flavour(cell) for cell in cells}
    return found.pop() if len(found) == 1 else "mixed"


# ---------------------------------------------------------------- populations
RUN_KEYS = ("command", "commit", "start", "wall_s", "cpu_s", "jobs")


def runs(build, signoff_reports):
    """The runs that made the build's figures, numbered as the summary cites them."""
    found = []
    try:
        records = report.run_records(build)
    except report.ReportError as error:
        raise SummaryError(str(error)) from None
    for record in records:
        found.append({"step": "characterisation", **record})
    for step in ("paths", "audit"):
        found.append({"step": step, **read_json(os.path.join(build, step, "run.json"), RUN_KEYS)})
    for path in signoff_reports:
        record = read_json(os.path.join(os.path.dirname(path), "run.json"), ("command", "commit", "finished"))
        found.append({"step": "signoff", "start": f"finished {record['finished']}", "wall_s": None, "cpu_s": None,
                      "jobs": None, "command": record["command"], "commit": record["commit"], "path": path})
    for number, run in enumerate(found, 1):
        run["number"] = number
    return found


def stage_rows(build, chain_rows):
    """Sensitised stage rows on the merged library of every simulated chain, with the chain's class."""
    chains_path = os.path.join(build, "paths", "chains.csv")
    simulated = sorted({row["chain"] for row in chain_rows if row["simulated"] == "1"})
    rows = []
    for name in simulated:
        path = os.path.join(build, "paths", name, "stages.csv")
        found = read_table(path, correlate.STAGE_COLUMNS)
        sensitised = [row for row in found if row["mode"] == "sensitised"]
        if not sensitised:
            raise SummaryError(f"{path}: no sensitised row, though {chains_path} has {name} simulated")
        kind = chain_class([row["cell"] for row in sensitised])
        for row in sensitised:
            for key in ("delay_error_pct", "slew_error_pct", "delay_diff_ps", "slew_diff_ps"):
                row[key] = figure(row, key, path)
            row["in_range"] = int(figure(row, "in_range", path))
            rows.append({**row, "class": kind, "flavour": flavour(row["cell"]), "_path": path})
    return rows


def path_rows(build):
    path = os.path.join(build, "paths", "chains.csv")
    rows = read_table(path, correlate.CHAIN_COLUMNS)
    for row in rows:
        if row["simulated"] == "1":
            for key in ("sta_path_ps", "spice_path_ps", "error_pct", "diff_ps"):
                row[key] = figure(row, key, path)
    return rows, path


def outside_rows(build, simulated):
    """Out-of-range stages of the sensitised runs from the audit, each with its label and axes; the
    errors of a chain that chains.csv does not have simulated are None."""
    path = os.path.join(build, "audit", "stages.csv")
    rows = []
    for row in read_table(path, auditmod.STAGE_COLUMNS):
        if row["mode"] not in auditmod.JUDGED or not (row["slew_side"] or row["load_side"]):
            continue
        if row["label"] not in LABELS:
            raise SummaryError(f"{path} line {row['_line']}: out-of-range stage with label {row['label']!r}")
        for key in ("indexed_slew", "load"):
            row[key] = figure(row, key, path)
        for key in ("delay_error_pct", "slew_error_pct"):
            row[key] = figure(row, key, path) if row["chain"] in simulated else None
        row["axes"] = [f"{axis} {row[f'{axis}_side']}" for axis in ("slew", "load") if row[f"{axis}_side"]]
        rows.append(row)
    return rows, path


def split_rows(build):
    """Split stages of the audit with their class and their delay terms as numbers."""
    path = os.path.join(build, "audit", "stages.csv")
    rows = read_table(path, auditmod.STAGE_COLUMNS)
    try:
        kinds = decompose.classes([row for row in rows if row["mode"] in auditmod.JUDGED])
    except decompose.DecomposeError as error:
        raise SummaryError(f"{path}: {error}") from None
    split = []
    for row in rows:
        if row["mode"] not in auditmod.JUDGED or not row["receiver_delay_ps"]:
            continue
        for term in decompose.TERMS:
            row[f"{term}_delay_pct"] = figure(row, f"{term}_delay_pct", path)
        row["class"] = kinds[(row["chain"], row["mode"], row["path_edge"], int(row["stage"]))]
        split.append(row)
    return split, path


def limit_rows(build):
    """Stages of the sensitised runs from the audit with their limit (within, beyond or no limit) and,
    where split, their table terms as numbers."""
    path = os.path.join(build, "audit", "stages.csv")
    rows = []
    for row in read_table(path, auditmod.STAGE_COLUMNS):
        if row["mode"] not in auditmod.JUDGED:
            continue
        try:
            row["limit_class"] = auditmod.limit_class(row["limit"], f"{path} line {row['_line']}")
        except auditmod.AuditError as error:
            raise SummaryError(str(error)) from None
        for quantity in decompose.QUANTITIES:
            key = f"table_{quantity}_pct"
            row[key] = figure(row, key, path) if row[key] != "" else None
        rows.append(row)
    return rows, path


def arcs_items(signoff_reports):
    """Table against ngspice for every delay and slew item of signoff's arcs check, by flavour.

    ngspice_ps is one figure, or the fastest and the slowest side state that a default arc allows;
    a table inside that span is given 0, as signoff judges it, and one outside is compared with the
    nearer end."""
    values = []
    for path in signoff_reports:
        data = read_json(path, ("verdict", "checks"))
        items = data["checks"].get("arcs", {}).get("items")
        if not items:
            raise SummaryError(f"{path}: no arcs items")
        for item in items:
            if "table_ps" not in item and "ngspice_ps" not in item:
                continue
            name = item.get("name", "?")
            spice = item.get("ngspice_ps")
            try:
                table = float(item["table_ps"])
                span = [float(value) for value in spice] if isinstance(spice, list) else [float(spice)]
                spice = min(max(table, min(span)), max(span))
            except (KeyError, TypeError, ValueError):
                raise SummaryError(f"{path}: arcs item {name} has table_ps {item.get('table_ps')!r} and "
                                   f"ngspice_ps {item.get('ngspice_ps')!r}") from None
            if spice == 0 or not (math.isfinite(table) and math.isfinite(spice)):
                raise SummaryError(f"{path}: arcs item {name} has table_ps {table!r} and ngspice_ps {spice!r}")
            cell = name.split("/")[0]
            try:
                kit = kitmod.kit_of(cell)
            except kitmod.KitError:
                raise SummaryError(f"{path}: arcs item {name} names no cell of a kit file") from None
            values.append({"name": name, "path": path, "kit": kit, "flavour": flavour(cell),
                           "error": 100.0 * (table - spice) / abs(spice)})
    if not values:
        raise SummaryError(f"{', '.join(signoff_reports)}: no arcs item with table_ps and ngspice_ps")
    return values


def kit_rows(signoff_reports, spec):
    """Own against the kit's tables at the kit's reference corners (models/reference.CORNER.csv)."""
    values = []
    for path in signoff_reports:
        for corner in spec.corners:
            table = os.path.join(os.path.dirname(path), "models", f"reference.{corner}.csv")
            if not spec.corners[corner].kit_tables or not os.path.isfile(table):
                continue
            for row in read_table(table, ("cell", "own_ps", "kit_ps")):
                own, kit = figure(row, "own_ps", table), figure(row, "kit_ps", table)
                if kit == 0:
                    continue
                values.append({"corner": corner, "flavour": flavour(row["cell"]),
                               "error": 100.0 * (own - kit) / abs(kit)})
    return values


# ---------------------------------------------------------------- histograms
class Histogram:
    """One figure: a panel per group on shared bin edges, and the table of the same numbers."""

    def __init__(self, name, title, unit, groups, noun="stages"):
        self.name = name
        self.noun = noun
        self.title = title
        self.unit = unit
        self.groups = [(label, values) for label, values in groups]
        every = [value for _, values in self.groups for value in values]
        if not every:
            raise SummaryError(f"histogram {name}: no values in any group")
        self.edges = bin_edges(central(every))
        self.rows = []
        for label, values in self.groups:
            if values:
                low, high = self.edges[0], self.edges[-1]
                inside = [value for value in values if low <= value <= high]
                found = [sum(1 for value in values if value < low)] + counts(inside, self.edges) + \
                    [sum(1 for value in values if value > high)]
                self.rows.append((label, len(values), median(values), worst(values), found))
            else:
                self.rows.append((label, 0, None, None, None))

    def plot(self, folder):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        shown = [row for row in self.rows if row[1]]
        columns = min(3, len(shown))
        lines = math.ceil(len(shown) / columns)
        fig, axes = plt.subplots(lines, columns, figsize=(3.3 * columns, 2.6 * lines), squeeze=False,
                                 sharex=True)
        widths = np.diff(self.edges)
        for axis, (label, count, middle, far, found) in zip(axes.flat, shown):
            axis.bar(self.edges[:-1], found[1:-1], width=widths, align="edge", color="#7a9cc6",
                     edgecolor="black", linewidth=0.5)
            title = f"{label}\n{count}, median {middle:+.2f}, worst {far:+.2f}"
            if found[0] or found[-1]:
                title += f"\n{found[0]} below, {found[-1]} above the bins"
            axis.set_title(title, fontsize=8)
            axis.tick_params(labelsize=7)
        for axis in list(axes.flat)[len(shown):]:
            axis.axis("off")
        for axis in axes[-1]:
            axis.set_xlabel(self.unit, fontsize=8)
        fig.suptitle(self.title, fontsize=9)
        fig.tight_layout()
        path = os.path.join(folder, f"{self.name}.png")
        fig.savefig(path, dpi=80, metadata={"Software": None})
        plt.close(fig)
        return path

    def table(self, group_name):
        bins = ([f"below {self.edges[0]:g}"] + [f"{self.edges[k]:g} to {self.edges[k + 1]:g}"
                                               for k in range(len(self.edges) - 1)] + [f"above {self.edges[-1]:g}"])
        lines = [f"| {group_name} | Count | Median | Worst | " + " | ".join(bins) + " |",
                 "|---|---:|---:|---:|" + "---:|" * len(bins)]
        for label, count, middle, far, found in self.rows:
            if not count:
                lines.append(f"| {label} | 0 | - | - | " + " | ".join("-" for _ in bins) + " |")
                continue
            lines.append(f"| {label} | {count} | {middle:+.2f} | {far:+.2f} | "
                         + " | ".join(str(number) for number in found) + " |")
        return lines


def grouped(rows, key, order, value):
    return [(label, [value(row) for row in rows if row[key] == label]) for label in order
            if any(row[key] == label for row in rows)]


# ---------------------------------------------------------------- report
def _short(command):
    """A characterisation command with its task list cut, which names every cell-corner."""
    if " --tasks " in command:
        head, _, tail = command.partition(" --tasks ")
        jobs = tail[tail.rindex(" -j "):] if " -j " in tail else ""
        return f"{head} --tasks (the cell-corners){jobs}"
    return command


def _error(value):
    return "not simulated" if value is None else f"{value:+.2f}"


def _count(value, form):
    return "-" if value is None else form.format(value)


def by_kit(rows, source):
    try:
        return report.by_kit(rows, source)
    except report.ReportError as error:
        raise SummaryError(str(error)) from None


def signoff_figures(signoff_reports):
    """Kit medians and verdicts of the signoff reports; a median given twice with two values is an error."""
    medians, source, verdicts = {}, {}, {}
    for path in signoff_reports:
        data = read_json(path, ("verdict", "checks"))
        for key, value in (data.get("figures") or {}).items():
            if not key.startswith("kit_median_error_"):
                continue
            if key in medians and medians[key] != value:
                raise SummaryError(f"{key} is {medians[key]:g} in {source[key]} and {value:g} in {path}")
            medians[key], source[key] = value, path
        verdicts[path] = f"{data['verdict']} ({os.path.basename(os.path.dirname(path))})"
    return medians, verdicts


def write(build, output, command, signoff_reports, pending_path="signoff/pending", commit=None, date=None):
    """output/summary.md and output/figures/*.png from a build, a section per kit; returns the summary's path."""
    commit = commit or report.head_commit()
    date = date or datetime.date.today().isoformat()
    made = runs(build, signoff_reports)

    chain_rows, chains_path = path_rows(build)
    kits = by_kit(chain_rows, chains_path)
    stages = stage_rows(build, chain_rows)
    outside, outside_path = outside_rows(build, {row["chain"] for row in chain_rows if row["simulated"] == "1"})
    audit_kits = set(by_kit(read_table(outside_path, auditmod.STAGE_COLUMNS), outside_path))
    audit_chains = os.path.join(build, "audit", "chains.csv")
    audit_kits |= set(by_kit(read_table(audit_chains, auditmod.CHAIN_COLUMNS), audit_chains))
    stray = sorted(audit_kits - set(kits))
    if stray:
        raise SummaryError(f"{os.path.dirname(outside_path)} holds chains of kit {', '.join(stray)}, which "
                           f"{chains_path} does not")
    split, split_path = split_rows(build)
    limited, limited_path = limit_rows(build)
    arcs = arcs_items(signoff_reports)
    medians, verdicts = signoff_figures(signoff_reports)
    try:
        bounds = report.kit_bounds(signoff_reports)
    except report.ReportError as error:
        raise SummaryError(str(error)) from None

    # signoff runs of each kit
    report_kits = {path: {item["kit"] for item in arcs if item["path"] == path} for path in signoff_reports}
    for path in signoff_reports:
        data = read_json(path, ("verdict", "checks"))
        for key in (data.get("figures") or {}):
            corner = next((name for name in kitmod.CORNERS if key.startswith(f"kit_median_error_{name}_")), None)
            if corner:
                report_kits[path].add(kitmod.kit_of(corner))

    def cite(*steps, kit=None):
        numbers = [run["number"] for run in made if run["step"] in steps
                   and (run["step"] != "signoff" or kit is None or kit in report_kits[run["path"]])]
        return "run " + ", ".join(str(number) for number in numbers) if len(numbers) == 1 else \
            "runs " + ", ".join(str(number) for number in numbers)

    figures = os.path.join(output, "figures")
    os.makedirs(figures, exist_ok=True)
    lines = [
        f"<!-- {report.folder_name(os.path.join(output, 'summary.md'))}  generated by wiretrip report from "
        f"{report.folder_name(build)} -->",
        "# wiretrip summary",
        "",
        "## 1. Runs",
        "",
        f"This summary was made by `{report.command_text(command)}` at commit {commit} on {date}. Every figure "
        "below comes from one of the runs listed here, which made the build it was read from, and each section "
        "names its runs. Each kit has a section of its own.",
        "",
        "| Run | Step | Command | Commit | Start (UTC) | Workers | Wall (s) | CPU (s) |",
        "|---:|---|---|---|---|---:|---:|---:|",
    ]
    for run in made:
        lines.append(f"| {run['number']} | {run['step']} | `{report.command_text(_short(run['command']))}` | "
                     f"{run['commit']} | {run['start']} | {_count(run['jobs'], '{:d}')} | "
                     f"{_count(run['wall_s'], '{:.0f}')} | {_count(run['cpu_s'], '{:.0f}')} |")
    lines.append("")

    number = 1
    for number, (name, rows) in enumerate(kits.items(), start=2):
        spec = kitmod.spec(name)
        kit_corners = set(spec.corners)
        context = {
            "build": build, "output": output, "figures": figures, "number": number, "chain_rows": rows,
            "chains_path": chains_path, "stages": [row for row in stages if row["corner"] in kit_corners],
            "outside": [row for row in outside if row["corner"] in kit_corners], "outside_path": outside_path,
            "split": [row for row in split if row["corner"] in kit_corners], "split_path": split_path,
            "limited": [row for row in limited if row["corner"] in kit_corners], "limited_path": limited_path,
            "arcs": [item for item in arcs if item["kit"] == name], "medians": medians,
            "bounds": bounds.get(name, {}),
            "signoff": [path for path in signoff_reports if name in report_kits[path]], "verdicts": verdicts,
            "cite": lambda *steps, kit=name: cite(*steps, kit=kit)}
        lines += kit_section(spec, context)

    number += 1
    lines += [f"## {number}. Pending list", "",
              "Every row of signoff/pending, which lists each cell, arc and corner left out with its measured "
              "error and each part not built, is given below.", ""]
    try:
        rows = checks.pending_rows(pending_path)
    except checks.CheckError as error:
        raise SummaryError(str(error)) from None
    lines += [f"- `{key}` {reason}" for key, reason in rows] or ["- signoff/pending holds no row."]
    path = os.path.join(output, "summary.md")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def kit_section(spec, context):
    """The figures of one kit: kit reference, stages, whole paths, out-of-range stages, terms, written
    limits, tables and misses."""
    number, cite, output, figures = context["number"], context["cite"], context["output"], context["figures"]
    chain_rows, stages = context["chain_rows"], context["stages"]
    name, title = spec.name, spec.title
    corners = [corner for corner in spec.corners if any(row["corner"] == corner for row in chain_rows)]
    flavours = tuple(spec.flavours)
    classes = chainsmod.classes(spec)
    if not context["signoff"]:
        raise SummaryError(f"no signoff report given holds an arcs item or a kit median of kit {name}, whose "
                           f"chains {context['chains_path']} lists")

    def figure_name(base):
        return f"{name}_{base}"

    def titled(text):
        return f"{text} ({title})"

    try:
        carried = report.carried_text(spec, corners, context["medians"], context["bounds"]) if spec.process else ""
    except report.ReportError as error:
        raise SummaryError(str(error)) from None
    lines = [report.kit_heading(spec, number), "",
             f"The chains of this section are timed on the libraries of kits/{name}.toml at {report.spoken(corners)}, "
             + (f"and its flavour classes are {report.spoken(classes)}. " if len(classes) > 1
                else f"and its one flavour class is {classes[0]}. ")
             + report.extrapolation_text(spec, " or ", " and has no kit table to compare with.")
             + (f" {carried}" if carried else ""), ""]

    # kit median
    kinds = {}
    rows = []
    for corner, found in spec.corners.items():
        if not found.kit_tables:
            continue
        for kind in report.MEDIAN_KINDS:
            key = f"kit_median_error_{corner}_{kind}_pct"
            if key in context["medians"]:
                kinds[kind] = context["bounds"][kind]
                rows.append((corner, kind, context["medians"][key]))
    if not rows:
        raise SummaryError(f"{', '.join(context['signoff'])}: no kit median of a reference corner of kit {name}")
    bounds = report.spoken(f"{kind}-netlist bound of {bound:g} %" for kind, bound in kinds.items())
    lines += [f"### {number}.1 Kit reference", "",
              f"signoff's kit median error (median of |own - kit| / kit over its reference table) per reference "
              f"corner is given below, against the {bounds} ({cite('signoff')}; verdict "
              f"{', '.join(context['verdicts'][path] for path in context['signoff'])}).", "",
              "| Corner | Kit median error (%) |", "|---|---:|"]
    lines += [f"| {corner}{f' ({kind})' if len(kinds) > 1 else ''} | {value:.2f} |" for corner, kind, value in rows]
    lines.append("")

    # in-range stages
    inside = [row for row in stages if row["in_range"]]
    if not inside:
        raise SummaryError(f"{context['chains_path']}: no in-range stage in a simulated chain of kit {name}")
    lines += [f"### {number}.2 In-range stages", "",
              f"Every stage of a simulated chain's sensitised run on the merged library that read its tables "
              f"inside their index ({cite('paths')}), on both path edges, including the in-range stages that "
              "follow an out-of-range one. The error is (STA - SPICE) / SPICE of the stage's delay and output "
              "slew at the resolved trip points. Bins hold their lower edge, and in every histogram of 100 values or "
              "more the bins span the 1st to the 99th percentile, with the rest counted below and above them.", ""]
    histograms = []
    for quantity in ("delay", "slew"):
        for key, order, group in (("flavour", flavours, "flavour"), ("corner", corners, "corner")):
            histograms.append((Histogram(figure_name(f"stage_{quantity}_{key}"),
                                         titled(f"In-range stage {quantity} error by {group}"), "error (%)",
                                         grouped(inside, key, order, lambda row, q=quantity: row[f"{q}_error_pct"])),
                               group.capitalize()))
    lines += _histogram_lines(histograms, figures, output)
    lines += ["The table below gives the stages per corner and flavour with the median and worst error.", "",
              "| Corner | Flavour | Stages | Delay median (%) | Delay worst (%) | Slew median (%) | "
              "Slew worst (%) |", "|---|---|---:|---:|---:|---:|---:|"]
    for corner in corners:
        for kind in flavours:
            here = [row for row in inside if row["corner"] == corner and row["flavour"] == kind]
            if not here:
                continue
            delays = [row["delay_error_pct"] for row in here]
            slews = [row["slew_error_pct"] for row in here]
            lines.append(f"| {corner} | {kind} | {len(here)} | {median(delays):+.2f} | {worst(delays):+.2f} | "
                         f"{median(slews):+.2f} | {worst(slews):+.2f} |")
    lines.append("")

    # whole paths
    sensitised = [row for row in chain_rows if row["mode"] == "sensitised" and row["simulated"] == "1"]
    chain_classes = {row["chain"]: row["class"] for row in stages}
    for row in sensitised:
        row["class"] = chain_classes[row["chain"]]
    grouping = ("A chain of one flavour gives that flavour's figure and the others are mixed." if len(flavours) > 1
                else f"The kit has the one flavour {flavours[0]}, so every chain falls in its class.")
    lines += [f"### {number}.3 Whole paths", "",
              f"The whole-path error is (STA - SPICE) / SPICE of the arrival at chain_out, sensitised run, both "
              f"edges ({cite('paths')}). {grouping} Chains marked in range are judged at "
              f"{correlate.PATH_BOUND_PCT:g} %; overrunning chains are reported only.", ""]
    histograms = []
    for mark, words in (("in", "in-range chains"), ("overrun", "overrunning chains")):
        rows = [row for row in sensitised if row["range"] == mark]
        if not rows:
            continue
        for key, order, group in (("class", classes, "flavour class"), ("corner", corners, "corner")):
            histograms.append((Histogram(figure_name(f"path_{mark}_{key}"), titled(f"Whole-path error of {words} by "
                                                                                   f"{group}"), "error (%)",
                                         grouped(rows, key, order, lambda row: row["error_pct"]), "paths"),
                               group.capitalize()))
    lines += _histogram_lines(histograms, figures, output)
    lines += ["The worst whole path of each flavour class and corner is listed below.", "",
              "| Corner | Class | Mark | Paths | Worst error (%) | Difference (ps) | Chain | Edge |",
              "|---|---|---|---:|---:|---:|---|---|"]
    for corner in corners:
        for kind in classes:
            for mark in ("in", "overrun"):
                here = [row for row in sensitised if row["corner"] == corner and row["class"] == kind
                        and row["range"] == mark]
                if not here:
                    continue
                far = max(here, key=lambda row: (abs(row["error_pct"]), row["error_pct"]))
                lines.append(f"| {corner} | {kind} | {mark} | {len(here)} | {far['error_pct']:+.2f} | "
                             f"{far['diff_ps']:+.2f} | {far['chain']} | {far['path_edge']} |")
    lines.append("")

    # out-of-range stages
    measured = [row for row in context["outside"] if row["delay_error_pct"] is not None]
    lines += [f"### {number}.4 Out-of-range stages", "",
              f"Stages of the sensitised runs (and the trip-point chain's copy run) whose indexed slew or load "
              f"lies outside their table, with the audit's label ({cite('paths', 'audit')}). These are reported "
              "and never gated. A stage outside on both axes counts under each.", ""]
    if measured:
        histograms = []
        for quantity in ("delay", "slew"):
            value = (lambda row, q=quantity: row[f"{q}_error_pct"])
            histograms.append((Histogram(figure_name(f"outside_{quantity}_label"),
                                         titled(f"Out-of-range stage {quantity} error by label"), "error (%)",
                                         grouped(measured, "label", LABELS, value)), "Label"))
            by_axis = [(axis, [value(row) for row in measured if axis in row["axes"]]) for axis in AXES]
            histograms.append((Histogram(figure_name(f"outside_{quantity}_axis"),
                                         titled(f"Out-of-range stage {quantity} error by axis"), "error (%)",
                                         [group for group in by_axis if group[1]]), "Axis"))
        lines += _histogram_lines(histograms, figures, output)
    else:
        lines += ["No simulated stage of a sensitised run lies outside its table.", ""]

    # terms
    split = context["split"]
    lines += [f"### {number}.5 Where stage errors come from", "",
              f"The audit split the delay error of every simulated stage of the sensitised runs into five terms "
              f"({cite('audit')}): lookup (report_dcalc against the project's lookup), table (the lookup against "
              "a ramp at the indexed slew), handed-on slew (that ramp against a ramp at the slew measured in the "
              "chain), waveform (that ramp against the chain's own input waveform replayed) and receiver (the "
              "replay against the chain). Each is a percent of the chain's SPICE delay, so the five add up to the "
              "stage's error. The stages are grouped by class: in range with none out of range before them, in "
              "range after one that is, and the audit's labels of out-of-range stages.", ""]
    if split:
        histograms = []
        for term in decompose.TERMS:
            histograms.append((Histogram(figure_name(f"term_{term}"),
                                         titled(f"{report.TERM_NAMES[term]} term of the stage delay by class"),
                                         "term (% of SPICE)", grouped(split, "class", decompose.CLASSES,
                                                                      lambda row, t=term: row[f"{t}_delay_pct"])),
                               "Class"))
        lines += _histogram_lines(histograms, figures, output)
        marked = sum(1 for row in split if row["mark"])
        lines += [f"{marked} of {len(split)} split stages are marked shape (waveform term beyond 5 % or 2 ps); "
                  f"reports/audit.md names them.", ""]
    else:
        lines += [f"{os.path.relpath(context['split_path'], context['build'])} of the build holds no split stage "
                  "of this kit.", ""]

    # written limits
    limited = context["limited"]
    lines += [f"### {number}.6 Written limits", "",
              f"Every stage of the sensitised runs is within, beyond or without the written limits of its library "
              f"({cite('audit')}): its indexed slew against its input pin's max_transition and its load against its "
              "output pin's max_capacitance, a stage past either being beyond. The table terms of the beyond "
              "stages (the lookup of the written table less a direct run at the same slew and load, in % of the "
              "chain's SPICE figure) are given as median / worst over the stages that were split. Limits are "
              "reported and never gated.", "",
              "| Corner | Within | Beyond | No limit | Beyond table delay (%) | Beyond table slew (%) |",
              "|---|---:|---:|---:|---|---|"]
    for corner in corners:
        here = [row for row in limited if row["corner"] == corner]
        if not here:
            continue
        found = [sum(1 for row in here if row["limit_class"] == name) for name in report.LIMIT_CLASSES]
        terms = []
        for quantity in decompose.QUANTITIES:
            values = [row[f"table_{quantity}_pct"] for row in here
                      if row["limit_class"] == "beyond" and row[f"table_{quantity}_pct"] is not None]
            terms.append(f"{median(values):+.2f} / {worst(values):+.2f}" if values else "-")
        lines.append(f"| {corner} | " + " | ".join(str(count) for count in found) + " | " + " | ".join(terms) + " |")
    lines += ["", "reports/audit.md names every beyond stage with its limit.", ""]

    # tables
    arcs = context["arcs"]
    if not arcs:
        raise SummaryError(f"{', '.join(context['signoff'])}: no arcs item of kit {name} with table_ps and "
                           "ngspice_ps")
    kit = kit_rows(context["signoff"], spec)
    lines += [f"### {number}.7 Tables against ngspice and the kit", "",
              f"signoff's arcs check simulates each table at one grid point and one point between grid points; "
              f"the error below is (table - ngspice) / ngspice of its items (table_ps and ngspice_ps of "
              f"report.json, {cite('signoff')}). Where ngspice_ps spans the side states of a default arc, a "
              "table inside the span counts as 0 and one outside is compared with the nearer end. The kit "
              "comparison is (own - kit) / kit over signoff's reference table (models/reference.CORNER.csv) at "
              "the reference corners.", ""]
    histograms = [(Histogram(figure_name("arcs_flavour"), titled("Table against ngspice (signoff arcs) by flavour"),
                             "error (%)", grouped(arcs, "flavour", flavours, lambda row: row["error"]), "items"),
                   "Flavour")]
    if kit:
        histograms.append((Histogram(figure_name("kit_flavour"), titled("Own table against the kit's by flavour"),
                                     "error (%)", grouped(kit, "flavour", flavours, lambda row: row["error"]),
                                     "table entries"), "Flavour"))
    lines += _histogram_lines(histograms, figures, output)

    # misses
    lines += [f"### {number}.8 Misses", ""] + misses(context["build"], spec, chain_rows, context["outside"],
                                                     context["outside_path"], f"{number}.8", cite)
    return lines + [""]


def _histogram_lines(histograms, figures, output):
    lines = []
    for histogram, group_name in histograms:
        picture = histogram.plot(figures)
        lines += [f"![{histogram.title}]({os.path.relpath(picture, output)})", "",
                  f"{histogram.title}: {histogram.noun} per bin, with the median and worst error in %.", ""]
        lines += histogram.table(group_name) + [""]
    return lines


def misses(build, spec, chain_rows, outside, outside_path, section, cite):
    """The miss list of one kit: cells that failed or were left out, chains past the bound, out-of-range
    stages, failed and retried runs."""
    lines = [f"#### {section}.1 Left out of a library", "",
             "The cells of the build's run record that failed or were left out of a library of this kit are "
             f"listed below ({cite('characterisation')}); the pending list at the end gives every row of "
             "signoff/pending.", ""]
    left = []
    for corner in spec.corners:
        try:
            failed = checks.failures(build, corner)
        except checks.CheckError as error:
            raise SummaryError(str(error)) from None
        left += [f"{cell} at {corner}: characterisation failed ({report.command_text(why)})"
                 for cell, why in sorted(failed.items())]
        left += [f"{entry} at {corner}: left out of the merged library" for entry in report.left_out(build, corner)]
    lines += [f"- {entry}" for entry in left] or ["No cell of the build failed or was left out."]
    lines += ["", f"#### {section}.2 Chains beyond the whole-path bound", ""]
    beyond = [row for row in chain_rows if row["mode"] == "sensitised" and row["simulated"] == "1"
              and row["judged"] == "1" and abs(row["error_pct"]) > correlate.PATH_BOUND_PCT]
    lines += [f"- {row['chain']} ({row['corner']}) {row['path_edge']}: {row['error_pct']:+.2f} % "
              f"({row['diff_ps']:+.2f} ps)" for row in beyond] or [
        f"No chain marked in range is beyond {correlate.PATH_BOUND_PCT:g} % ({cite('paths')})."]
    not_simulated = {}
    for row in chain_rows:
        if row["simulated"] != "1" and row["mode"] in ("sensitised", "-"):
            not_simulated.setdefault((row["chain"], row["corner"], row["range"]), row["note"] or "no note")
    lines += [f"- {name} ({corner}, marked {mark}): not simulated, so not judged; {note}"
              for (name, corner, mark), note in not_simulated.items()]

    lines += ["", f"#### {section}.3 Out-of-range stages", "",
              f"Every out-of-range stage of the sensitised runs ({os.path.relpath(outside_path, build)} of the "
              f"build, {cite('audit')}) is listed below "
              "with its label and its error against the chain's SPICE run.", ""]
    if outside:
        lines += ["| Chain | Corner | Run | Edge | Stage | Out | Label | Slew (ps) | Load (fF) | Delay error (%) | "
                  "Slew error (%) |", "|---|---|---|---|---|---|---|---:|---:|---:|---:|"]
        for row in outside:
            lines.append(f"| {row['chain']} | {row['corner']} | {row['mode']} | {row['path_edge']} | "
                         f"{row['instance']} {row['cell']} | {' and '.join(row['axes'])} | {row['label']} | "
                         f"{row['indexed_slew']:.2f} | {row['load']:.3f} | {_error(row['delay_error_pct'])} | "
                         f"{_error(row['slew_error_pct'])} |")
    else:
        lines.append("None.")

    lines += ["", f"#### {section}.4 Runs that failed or were run again", ""]
    again = []
    for corner in spec.corners:
        for path in checks.result_paths(build, corner):
            result = checks.load_result(path)
            extra = result["point_runs"] - result["points"]
            if extra > 0:
                again.append(f"{result['cell']} at {corner}: {extra} extra runs over {result['points']} points "
                             f"(a longer settling or stop time, {cite('characterisation')})")
    for row in chain_rows:
        for part in row["note"].split("; "):
            if part.startswith("run again"):
                again.append(f"chain {row['chain']} {row['mode']} {row['path_edge']}: {part} ({cite('paths')})")
            elif "simulation failed" in part:
                again.append(f"chain {row['chain']}: {part.strip()} ({cite('paths')})")
    split_path = os.path.join(build, "audit", "stages.csv")
    audited = [row for row in read_table(split_path, auditmod.STAGE_COLUMNS) if row["corner"] in spec.corners]
    for row in auditmod.unsplit(audited):
        again.append(f"audit split of {row['chain']} {row['mode']} {row['path_edge']} {row['instance']}: a direct "
                     f"run failed, so its terms are blank ({cite('audit')})")
    audit_path = os.path.join(build, "audit", "chains.csv")
    for row in read_table(audit_path, auditmod.CHAIN_COLUMNS):
        if row["corner"] not in spec.corners:
            continue
        for part in row["note"].split("; "):
            if part.startswith("re-run run again"):
                again.append(f"audit re-run of {row['chain']} {row['mode']} {row['path_edge']}: "
                             f"{part[len('re-run '):]} ({cite('audit')})")
    lines += [f"- {entry}" for entry in dict.fromkeys(again)] or ["No run failed and none was run again."]
    return lines

