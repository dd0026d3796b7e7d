# ----------------------------------------------------------------------------
# cli.py  wiretrip command line
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import glob
import json
import multiprocessing
import os
import re
import resource
import sys
import time
import tomllib
import traceback

from . import audit
from . import characterize
from . import chains as chainsmod
from . import checks
from . import chgtol
from . import correlate
from . import extract
from . import kit as kitmod
from . import liberty
from . import limitcheck
from . import limits
from . import logic
from . import measure
from . import netlist
from . import otherload
from . import pathsim
from . import report
from . import settling
from . import spice
from . import stepstudy
from . import summary
from . import thresholds

# the hand-written chains, then every kit's generated chains
CHAIN_FILES = ["chains/chains.toml"] + [spec.generator.output for spec in kitmod.SPECS.values()]


def _pool(worker, tasks, jobs):
    """Results of worker over tasks, one fresh process per task."""
    # Workers start from a fresh interpreter, so that none carries the
    # parent's copies of the kit files into its memory figure.
    kitmod.clear_cache()
    with multiprocessing.get_context("spawn").Pool(processes=jobs, maxtasksperchild=1) as pool:
        yield from pool.imap_unordered(worker, tasks)


def _kit(corner):
    return kitmod.for_corner(corner)


def cmd_netlist(args):
    kit = kitmod.Kit(args.kit)
    names = kit.names()
    kit.confirm_names(names, "tt")
    print(f"kit names confirmed: {len(names)} cells of {kit.name} in netlists and shipped Liberty")
    if kit.spec.section("netlist", "source"):
        for flavour in args.flavours or list(kit.spec.flavours):
            print(netlist.prepare(kit, flavour, args.build))


def cmd_extract(args):
    """The project's own Magic extraction of every cell of a kit."""
    kit = kitmod.Kit(args.kit)
    views = kit.extraction()
    names = args.cells or kit.names()
    failed = extract.extract_cells({name: os.path.dirname(kit.prepared(name, args.build)) for name in names},
                                   views["mag_dir"], views["magicrc"], views["schematic"])
    if failed:
        print(f"extraction failed for {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def cmd_step_study(args):
    """Held-out errors of builds made at different maximum steps, against the finest."""
    builds = []
    for item in args.builds:
        if not os.path.isdir(item):
            print(f"wiretrip step-study: no build folder {item}", file=sys.stderr)
            return 1
        builds.append(item)
    cells = args.cells or kitmod.for_corner(args.corner).names()
    try:
        rows = stepstudy.study(builds, args.corner, cells)
        chosen = stepstudy.chosen_step(rows)
    except (stepstudy.StudyError, checks.CheckError, liberty.LibertyError) as error:
        print(f"wiretrip step-study: {error}", file=sys.stderr)
        return 1
    lines = ["made by: " + report.command_text(" ".join(["python3 -m wiretrip"] + sys.argv[1:])),
             f"step study at {args.corner}, {len(cells)} cells, held-out errors against the "
             f"{rows[0]['step_ps']:g} ps build (limit {stepstudy.MOVE_LIMIT_PS} ps)",
             f"{'step ps':>8s} {'largest move ps':>16s} {'CPU s':>8s} {'runs':>6s}  where"]
    for row in rows:
        (cell, pin, related, when, kind), slew, load = row["at"]
        lines.append(f"{row['step_ps']:8g} {row['move_ps']:+16.3f} {row['cpu_s']:8.1f} {row['runs']:6d}  "
                     f"{cell} {kind} {related}->{pin} {when or 'default'} at {slew:g}, {load:g}  "
                     f"{'within' if row['within'] else 'BEYOND'}  ({report.folder_name(row['build'])})")
    lines.append(f"largest step within the limit: {chosen:g} ps")
    lines.append("builds, from each one's build/char/runs.json:")
    for row in rows:
        try:
            runs = report.run_records(row["build"])
        except report.ReportError as error:
            print(f"wiretrip step-study: {error}", file=sys.stderr)
            return 1
        for run in runs:
            lines.append(f"  {row['step_ps']:g} ps: {report.command_text(summary._short(run['command']))} "
                         f"at {run['commit']}, "
                         f"{run['start']}, {run['wall_s']:.0f} s wall, {run['cpu_s']:.0f} CPU s, "
                         f"{run['jobs']} workers")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    return 0


def cmd_heldout_move(args):
    """Held-out errors of builds made with other run control, against a reference build."""
    for item in [args.reference] + args.builds:
        if not os.path.isdir(item):
            print(f"wiretrip heldout-move: no build folder {item}", file=sys.stderr)
            return 1
    cells = args.cells or kitmod.for_corner(args.corner).names()
    try:
        rows = stepstudy.compare(args.reference, args.builds, args.corner, cells)
        records = [report.run_records(row["build"]) for row in rows]
    except (stepstudy.StudyError, checks.CheckError, liberty.LibertyError, report.ReportError) as error:
        print(f"wiretrip heldout-move: {error}", file=sys.stderr)
        return 1
    lines = ["made by: " + report.command_text(" ".join(["python3 -m wiretrip"] + sys.argv[1:])),
             f"held-out errors at {args.corner}, {len(cells)} cells, against the first build "
             f"(limit {stepstudy.MOVE_LIMIT_PS} ps)",
             f"{'build':>6s} {'step ps':>8s} {'largest move ps':>16s} {'CPU s':>8s} {'runs':>6s}  where"]
    for number, row in enumerate(rows, 1):
        where = "reference"
        if row["at"]:
            (cell, pin, related, when, kind), slew, load = row["at"]
            where = (f"{cell} {kind} {related}->{pin} {when or 'default'} at {slew:g}, {load:g}  "
                     f"{'within' if row['within'] else 'BEYOND'}")
        lines.append(f"{number:6d} {row['step_ps']:8g} {row['move_ps']:+16.3f} {row['cpu_s']:8.1f} "
                     f"{row['runs']:6d}  {where}")
    lines.append("largest move of a table entry at an index point both builds hold (not a gate, because "
                 "held-out errors cannot see a shift that the table and its direct run share):")
    for number, row in enumerate(rows[1:], 2):
        (cell, pin, related, when, kind), slew, load = row["table_at"]
        lines.append(f"  {number}: {row['table_move_ps']:+.3f} ps ({100 * row['table_move_ps'] / row['table_value_ps']:+.3f} % "
                     f"of {row['table_value_ps']:.2f} ps), {cell} {kind} {related}->{pin} {when or 'default'} "
                     f"at {slew:g}, {load:g}")
    lines.append("builds, from each one's build/char/runs.json:")
    for number, runs in enumerate(records, 1):
        for run in runs:
            lines.append(f"  {number}: {report.command_text(summary._short(run['command']))} at {run['commit']}, "
                         f"{run['start']}, {run['wall_s']:.0f} s wall, {run['cpu_s']:.0f} CPU s, "
                         f"{run['jobs']} workers")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    return 0 if all(row["within"] for row in rows) else 1


def _process_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _char_one(task):
    name, corner, build, max_step = task
    try:
        path = characterize.characterize(name, corner, _kit(corner), build, max_step=max_step)
        with open(path) as handle:
            result = json.load(handle)
        summary = {key: result[key] for key in ("runs", "cpu_s", "wall_s", "peak_rss_mb",
                                                "cache_hits", "cache_misses")}
        return name, corner, None, {**summary, "process_cpu_s": _process_cpu()}
    except Exception as error:
        return name, corner, f"{error}\n{traceback.format_exc(limit=3)}", {"process_cpu_s": _process_cpu()}


def _run_record(start, commit, cpu, jobs, extra):
    """The command, commit, start, wall and CPU time and workers of a run that began at start."""
    return {"command": " ".join(["python3 -m wiretrip"] + sys.argv[1:]), "commit": commit,
            "start": datetime.datetime.fromtimestamp(start, datetime.timezone.utc).isoformat(timespec="seconds"),
            "wall_s": round(time.time() - start, 1), "cpu_s": round(cpu, 1), "jobs": jobs, **extra}


def _record_run(build, record):
    """Append one characterisation run to build/char/runs.json."""
    path = os.path.join(build, "char", "runs.json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    runs = []
    if os.path.isfile(path):
        with open(path) as handle:
            runs = json.load(handle)
    runs.append(record)
    with open(path, "w") as handle:
        json.dump(runs, handle, indent=1)


def _record_failure(build, corner, name, error):
    """Keep build/char/CORNER/failed.json in step: a failure is listed, a success removes it."""
    path = os.path.join(build, "char", corner, "failed.json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    failures = checks.failures(build, corner)
    if error:
        failures[name] = error.splitlines()[0]
    else:
        failures.pop(name, None)
    with open(path, "w") as handle:
        json.dump(failures, handle, indent=1)


def cmd_char(args):
    pairs = [(args.corner, name) for name in args.cells or []]
    for task in args.tasks or []:
        corner, _, name = task.partition(":")
        if not name:
            print(f"task {task!r} is not CORNER:CELL", file=sys.stderr)
            return 2
        pairs.append((corner, name))
    if not pairs:
        print("nothing to characterise", file=sys.stderr)
        return 2
    for corner, name in pairs:
        _kit(corner).confirm_names([name], kitmod.corner(corner).process)
    max_step = args.max_step * 1e-12 if args.max_step else None
    tasks = [(name, corner, os.path.abspath(args.build), max_step) for corner, name in pairs]
    failed = []
    start, commit = time.time(), report.head_commit()
    cpu = 0.0
    for name, corner, error, summary in _pool(_char_one, tasks, args.jobs):
        _record_failure(args.build, corner, name, error)
        cpu += summary["process_cpu_s"]
        if error:
            failed.append(f"{name} {corner}")
            print(f"FAILED {name} {corner}: {error}", file=sys.stderr)
        else:
            print(f"{name} {corner}: {summary['runs']} runs, {summary['cpu_s']:.1f} CPU s, "
                  f"{summary['cpu_s'] / max(summary['runs'], 1):.3f} s per run, "
                  f"peak {summary['peak_rss_mb']:.0f} MB, cache {summary['cache_hits']} hits")
    _record_run(args.build, _run_record(start, commit, cpu, args.jobs, {
        "tasks": [f"{corner}:{name}" for corner, name in pairs], "failed": sorted(failed)}))
    if failed:
        print(f"characterisation failed for {', '.join(sorted(failed))}", file=sys.stderr)
        return 1
    return 0


def _op_one(task):
    name, corner, build, vector = task
    try:
        run = characterize.Characterizer(name, corner, _kit(corner), build)
        table = run.truth_table()
        if len(vector) != len(table.inputs):
            raise ValueError(f"{name} has inputs {table.inputs}; vector {vector} does not fit")
        levels = dict(zip(table.inputs, (int(bit) for bit in vector)))
        load = max(run.loads)
        start, end = run.operating_point(levels, load)
        expected = {out: table.value(table.vector(levels), out) for out in table.outputs}
        rows = [(out, expected[out], start[out], end[out],
                 max(abs(volts - (run.vdd if expected[out] else 0.0)) for volts in (start[out], end[out])) / run.vdd)
                for out in table.outputs]
        return name, None, (load, rows)
    except Exception as error:
        return name, f"{error}", None


def cmd_op(args):
    """Outputs at the DC operating point of one input vector and a truth-table run's length after it,
    at the largest load."""
    tasks = [(name, args.corner, os.path.abspath(args.build), args.vector) for name in args.cells]
    status = 0
    for name, error, found in _pool(_op_one, tasks, args.jobs):
        if error:
            print(f"op {name} {args.corner}: FAIL: {error}")
            status = 1
            continue
        load, rows = found
        for out, expected, start, end, share in rows:
            verdict = "pass" if share <= characterize.SETTLE_BAND else "FAIL"
            status = status or (0 if verdict == "pass" else 1)
            print(f"op {name} {args.corner} inputs {args.vector} load {load:g}: {out} "
                  f"{start * 1000:.2f} mV at the operating point, {end * 1000:.2f} mV "
                  f"{characterize.TRUTH_STOP * 1e12:.0f} ps later (rail {expected}, {100 * share:.3f} % of "
                  f"the supply)  {verdict}")
    return status


def _settling_one(task):
    name, corner, build = task
    try:
        return name, corner, None, settling.measure(name, corner, build)
    except Exception as error:
        return name, corner, f"{error}", None


def cmd_settling(args):
    """Measured times per farad behind the kit's run control, at the largest load."""
    build = os.path.abspath(args.build)
    tasks = [(name, corner, build) for corner in args.corners for name in args.cells]
    found, status = {}, 0
    for name, corner, error, row in _pool(_settling_one, tasks, args.jobs):
        if error:
            print(f"settling {name} {corner}: FAIL: {error}", file=sys.stderr)
            status = 1
            continue
        found[(corner, name)] = row
    if status:
        return status
    rows = [found[(corner, name)] for corner in args.corners for name in args.cells]
    try:
        text = settling.table(rows)
    except settling.SettlingError as error:
        print(f"wiretrip settling: {error}", file=sys.stderr)
        return 1
    cpu = sum(row["cpu_s"] for row in rows)
    text = "\n".join([f"made by: {report.command_text(' '.join(['python3 -m wiretrip'] + sys.argv[1:]))}",
                      f"{sum(row['runs'] for row in rows)} runs, {cpu:.0f} CPU s", text]) + "\n"
    print(text, end="")
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    return 0


def _bench_one(task):
    name, corner, build = task
    try:
        run = characterize.Characterizer(name, corner, _kit(corner), build)
        run.truth_table()
        run.arcs = logic.arcs(run.table)
        arc = run.arcs[0]
        state = arc.states[0]
        runs_before, cpu_before = run.runs, run.cpu
        for edge in ("rise", "fall"):
            for load in run.kit_loads:
                for slew in run.kit_slews:
                    run.simulate_point(arc.input, state.key, edge, slew, load)
        peak = characterize.peak_memory_mb()
        return name, None, (f"{arc.input}->{arc.output} {state.key}", run.runs - runs_before,
                            run.cpu - cpu_before, peak)
    except Exception as error:
        return name, f"{error}", None


def cmd_bench(args):
    """One side state of each cell on the kit grid, both edges, no cache."""
    tasks = [(name, args.corner, os.path.abspath(args.build)) for name in args.cells]
    status = 0
    print(f"{'cell':24s} {'state':28s} {'runs':>5s} {'CPU s/run':>10s} {'peak MB':>8s}")
    for name, error, found in _pool(_bench_one, tasks, args.jobs):
        if error:
            print(f"bench {name}: FAIL: {error}")
            status = 1
            continue
        state, runs, cpu, peak = found
        print(f"{name:24s} {state:28s} {runs:5d} {cpu / runs:10.3f} {peak:8.0f}")
    return status


def cmd_point(args):
    """Delay and slew of one point, simulated afresh, as JSON."""
    run = characterize.Characterizer(args.cell, args.corner, _kit(args.corner), args.build)
    run.truth_table()
    max_step = args.max_step * 1e-12 if args.max_step else None
    numbers = run.simulate_point(args.pin, args.side, args.edge, args.slew, args.load, max_step)
    if args.run_control:
        print(json.dumps({key: numbers[key] for key in ("outputs", "post_s", "post_needed_s", "runs")}))
    else:
        print(json.dumps(numbers["outputs"]))
    return 0


def cmd_write(args):
    paths = checks.result_paths(args.build, args.corner)
    if not paths:
        print(f"no results for {args.corner}", file=sys.stderr)
        return 1
    limits_file = limits.limits_path(args.build, args.corner)
    try:
        found = limits.read_limits(limits_file, args.corner) if os.path.exists(limits_file) else {"cells": {}}
        results = [checks.load_result(path) for path in paths]
        unknown = sorted(set(found["cells"]) - {result["cell"] for result in results})
        if unknown:
            raise limits.LimitError(f"{limits_file} names {', '.join(unknown)}, which has no result at "
                                    f"{args.corner}")
        for result in results:
            print(liberty.write_cell(result, os.path.join(args.build, "lib", args.corner, f"{result['cell']}.lib"),
                                     limits.cell_limits(found, result), checks.left_out_pairs(args.build, result)))
    except (limits.LimitError, liberty.LibertyError, checks.CheckError) as error:
        print(f"wiretrip write: {error}", file=sys.stderr)
        return 1
    return 0


def _limit_text(pin, entry):
    unit = "ps" if entry["kind"] == "max_transition" else "fF"
    return (f"{pin} {entry['kind']} {entry['limit']:g} {unit} ({entry['multiple']:g} x {entry['last_index']:g} "
            f"{unit})")


def cmd_limits(args):
    """max_transition and max_capacitance of each cell from direct runs past its last indices."""
    if not args.cells:
        print("wiretrip limits: no cell named", file=sys.stderr)
        return 2
    try:
        kit = _kit(args.corner)
        kit.confirm_names(args.cells, kitmod.corner(args.corner).process)
    except kitmod.KitError as error:
        print(f"wiretrip limits: {error}", file=sys.stderr)
        return 1
    record_path = os.path.join(limits.folder(args.build), "run.json")
    try:
        with open(record_path) as handle:
            records = json.load(handle)
        if not isinstance(records, dict):
            raise ValueError("not a table of kits")
    except FileNotFoundError:
        records = {}
    except (OSError, ValueError) as error:
        print(f"wiretrip limits: cannot read {record_path} ({error})", file=sys.stderr)
        return 1
    build = os.path.abspath(args.build)
    tasks = [(name, args.corner, build) for name in args.cells]
    start, commit = time.time(), report.head_commit()
    cells, misses, failed = {}, [], []
    cpu = 0.0
    for name, corner, error, found in _pool(limits.cell_task, tasks, args.jobs):
        cpu += found["process_cpu_s"]
        if error:
            failed.append(name)
            print(f"FAILED {name} {corner}: {error}", file=sys.stderr)
            continue
        cells[name] = {"pins": found["pins"], "runs": found["runs"], "cpu_s": round(found["cpu_s"], 3)}
        misses += found["misses"]
        steps = "".join(f", corner try stepped {pin} from {before:g} to {after:g}"
                        for pin, before, after in found["steps"])
        print(f"{name} {corner}: " + ", ".join(_limit_text(pin, entry) for pin, entry in sorted(found["pins"].items()))
              + f"; {found['runs']} runs, {found['cpu_s']:.1f} CPU s, {found['points']} direct points, "
              f"cache {found['cache_hits']} hits" + steps)
    misses.sort(key=lambda row: (row["cell"], row["pin"], row["input"], row["output"], row["when"], row["edge"],
                                 row["quantity"], row["slew_ps"], row["load_ff"]))
    print(limits.write_limits(args.build, args.corner, kit.name, cells))
    print(limits.write_misses(args.build, args.corner, misses))

    record = _run_record(start, commit, cpu, args.jobs, {
        "kit": kit.name, "corner": args.corner, "cells": sorted(args.cells), "failed": sorted(failed),
        "runs": sum(entry["runs"] for entry in cells.values()),
        "simulated_cpu_s": round(sum(entry["cpu_s"] for entry in cells.values()), 1)})
    records.setdefault(kit.name, {})[args.corner] = record
    with open(record_path, "w") as handle:
        json.dump(records, handle, indent=1)
    print(f"limits {args.corner}: {record['runs']} runs, {record['simulated_cpu_s']:.1f} simulated CPU s, "
          f"{record['cpu_s']:.1f} worker CPU s, {record['wall_s']:.0f} s wall")
    if failed:
        print(f"limits failed for {', '.join(sorted(failed))}", file=sys.stderr)
        return 1
    return 0


def cmd_merge(args):
    """Merge the cells that pass the held-out gate; list the ones left out."""
    keep, left_out = [], []
    failures = checks.failures(args.build, args.corner)
    for name, reason in sorted(failures.items()):
        if not args.cells or name in args.cells:
            left_out.append({"cell": name, "no_table": reason})
            print(f"left out {name}: no table ({reason})")
    paths = [path for path in checks.result_paths(args.build, args.corner)
             if os.path.basename(path)[:-len(".json")] not in failures]
    if args.cells:
        wanted = [name for name in sorted(args.cells) if name not in failures]
        missing = [name for name in wanted
                   if os.path.join(args.build, "char", args.corner, f"{name}.json") not in paths]
        if missing:
            print(f"no results for {', '.join(missing)}", file=sys.stderr)
            return 1
        paths = [os.path.join(args.build, "char", args.corner, f"{name}.json") for name in wanted]
    for path in paths:
        result = checks.load_result(path)
        library = os.path.join(args.build, "lib", args.corner, f"{result['cell']}.lib")
        rows = checks.cell_heldout(path, library, args.build)
        for (related, pin), entry in sorted(checks.left_out_pairs(args.build, result).items()):
            name = otherload.pair_name(result["cell"], related, pin)
            worst_delay = entry["delay"]
            left_out.append({"pair": name, "cell": result["cell"], "related_pin": related, "pin": pin,
                             "corner": entry["corner"], "delay": worst_delay, "slew": entry["slew"]})
            print(f"left out {name}: its delay follows another output's load, worst {worst_delay['error_pct']:+.2f} % "
                  f"({worst_delay['error_ps']:+.2f} ps) at {entry['corner']} ({worst_delay['when'] or '-'}, "
                  f"{worst_delay['edge']}, slew {worst_delay['slew']:g}, load {worst_delay['load']:g}, other "
                  + ", ".join(f"{out} {value:g}" for out, value in sorted(worst_delay["other"].items())) + ")")
        missed = [row for row in rows if not row["pass"]]
        if missed:
            worst_row = max(missed, key=lambda row: row["ratio"])
            left_out.append({"cell": result["cell"], "tables_missed": len(missed),
                             "worst": {k: worst_row[k] for k in ("pin", "related_pin", "when", "kind",
                                                                 "slew", "load", "error_pct", "error_ps")}})
            print(f"left out {result['cell']}: {len(missed)} tables miss the held-out bound, worst "
                  f"{worst_row['error_pct']:+.2f} % ({worst_row['error_ps']:+.2f} ps) in "
                  f"{worst_row['kind']} {worst_row['related_pin']}->{worst_row['pin']} {worst_row['when']}")
        else:
            keep.append(library)
    if not keep:
        print("no cell passes; nothing merged", file=sys.stderr)
        return 1
    target = liberty.merged_path(args.build, args.corner)
    print(liberty.merge(keep, target))
    with open(os.path.join(args.build, "lib", args.corner, "left_out.json"), "w") as handle:
        json.dump(left_out, handle, indent=1)
    return 0


def cmd_check_heldout(args):
    status = 0
    for corner in args.corners:
        try:
            rows, failures = checks.check_heldout(args.build, corner, args.pending, args.cells)
        except (checks.CheckError, liberty.LibertyError, OSError) as error:
            print(f"check heldout {corner}: FAIL: {error}")
            status = 1
            continue
        folder = os.path.join(args.build, "check")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, f"heldout_{corner}.csv"), "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        by_cell = {}
        for row in rows:
            if row["cell"] not in by_cell or row["ratio"] > by_cell[row["cell"]]["ratio"]:
                by_cell[row["cell"]] = row
        for cell, row in sorted(by_cell.items()):
            print(f"{corner} {cell:24s} {len([r for r in rows if r['cell'] == cell]):3d} tables  worst "
                  f"{row['error_pct']:+7.2f} % {row['error_ps']:+7.2f} ps ({row['kind']} "
                  f"{row['related_pin']}->{row['pin']} {row['when'] or 'default'} at {row['slew']:g}, "
                  f"{row['load']:g})  {'pass' if row['pass'] else 'MISS'}")
        for failure in failures:
            print(f"check heldout {corner}: FAIL: {failure}")
        status = status or (1 if failures else 0)
    print("check heldout: " + ("FAIL" if status else "PASS"))
    return status


def cmd_check_limits(args):
    """Held-out points of the limits of every cell in build/limits/CORNER.json, simulated directly
    and judged against the merged library's extrapolation."""
    status = 0
    mapper = lambda worker, tasks: _pool(worker, tasks, args.jobs)
    for corner in args.corners:
        path = os.path.join(args.build, "limits", f"check_{corner}.csv")
        if os.path.isfile(path):
            os.remove(path)
        try:
            rows, failures, figures = limitcheck.run_corner(args.build, corner, mapper, args.cells)
            judged, worst = limitcheck.judge(rows) if rows else ([], None)
        except (limitcheck.LimitCheckError, kitmod.KitError, OSError) as error:
            print(f"check limits {corner}: FAIL: {error}")
            status = 1
            continue
        for failure in failures:
            print(f"check limits {corner}: FAIL: {failure}")
        if not judged:
            print(f"check limits {corner}: FAIL: no held-out point of the limits judged")
            status = 1
            continue
        limitcheck.write_rows(judged, path)

        points = {}
        for row in judged:
            points.setdefault((row["cell"], row["point"], row["input"], row["output"], row["slew"], row["load"]),
                              []).append(row)
        for (cell, point, pin, output, slew, load), group in points.items():
            row = max(group, key=lambda item: item["ratio"])
            print(f"{corner} {cell:24s} {point:15s} {pin}->{output} at {slew:8.2f} ps {load:8.3f} fF  "
                  f"{len(group):2d} values  worst {row['error_pct']:+7.2f} % {row['error_ps']:+7.2f} ps "
                  f"({row['quantity']} {row['edge']} {row['when'] or 'default'})  {'pass' if row['pass'] else 'MISS'}")
        missed = [row for row in judged if not row["pass"]]
        runs = sum(entry["runs"] for entry in figures.values())
        cpu = sum(entry["cpu_s"] for entry in figures.values())
        print(f"check limits {corner}: {len(points)} points of {len({row['cell'] for row in judged})} cells, "
              f"{len(judged)} values, {len(missed)} beyond {checks.HELDOUT_PCT:g} % or {checks.HELDOUT_PS:g} ps; "
              f"worst {worst['cell']} {worst['point']} {worst['input']}->{worst['output']} {worst['quantity']} "
              f"{worst['edge']} {worst['when'] or 'default'} {worst['error_pct']:+.2f} % ({worst['error_ps']:+.2f} ps); "
              f"{runs} runs, {cpu:.1f} CPU s; {path}")
        if missed or failures:
            status = 1
    print("check limits: " + ("FAIL" if status else "PASS"))
    return status


def cmd_check_pending(args):
    """No accuracy gate may stand on the pending list."""
    try:
        rows = checks.pending_rows(args.pending)
    except checks.CheckError as error:
        print(f"check pending: FAIL: {error}")
        return 1
    standing = checks.accuracy_rows(rows)
    for key, reason in standing:
        print(f"check pending: FAIL: accuracy gate on the pending list: {key} {reason}")
    print(f"check pending: {len(rows)} rows, " + ("FAIL" if standing else "PASS"))
    return 1 if standing else 0


def cmd_report(args):
    outside = None
    if args.outside_cells:
        if not (args.outside_build and args.outside_signoff):
            print("--outside-cells needs --outside-build and --outside-signoff", file=sys.stderr)
            return 2
        outside = {"build": args.outside_build, "cells": args.outside_cells, "corner": args.outside_corner,
                   "signoff": args.outside_signoff, "command": args.outside_command,
                   "signoff_command": args.outside_signoff_command}
    bench_before = tuple(args.bench_before.split("=", 1)) if args.bench_before else None
    report.characterisation(args.build, args.corners, args.output, args.command, args.signoff,
                            args.cells, args.bench, args.commit, bench_before, outside)
    print(args.output)
    return 0


def cmd_report_paths(args):
    try:
        report.paths(args.build, args.output, args.command, args.commit, signoff_reports=args.signoff)
    except (report.ReportError, correlate.TimingError, kitmod.KitError) as error:
        print(f"wiretrip report-paths: {error}", file=sys.stderr)
        return 1
    print(args.output)
    return 0


def cmd_report_audit(args):
    try:
        report.audit(args.build, args.output, args.command, args.commit)
    except (report.ReportError, audit.AuditError) as error:
        print(f"wiretrip report-audit: {error}", file=sys.stderr)
        return 1
    print(args.output)
    return 0


def cmd_record_signoff(args):
    """run.json beside a signoff report.json: the command, the commit and when the report was written."""
    if not os.path.isfile(args.report):
        print(f"wiretrip record-signoff: {args.report}: missing", file=sys.stderr)
        return 1
    finished = datetime.datetime.fromtimestamp(os.path.getmtime(args.report), datetime.timezone.utc)
    path = os.path.join(os.path.dirname(args.report), "run.json")
    with open(path, "w") as handle:
        json.dump({"command": args.command, "commit": report.head_commit(),
                   "finished": finished.isoformat(timespec="seconds")}, handle, indent=1)
    print(path)
    return 0


def cmd_summary(args):
    try:
        path = summary.write(args.build, args.output, args.command, args.signoff, args.pending, args.commit)
    except (summary.SummaryError, report.ReportError, checks.CheckError, kitmod.KitError) as error:
        print(f"wiretrip summary: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


def cmd_report_mission(args):
    report.mission(args.build, args.corners, args.output, args.command, args.signoff, args.logic_signoff,
                   args.commit)
    print(args.output)
    return 0


def cmd_report_library(args):
    try:
        report.kit_library(args.build, args.kit, args.corners, args.output, args.command, args.signoff,
                           args.config, args.commit, args.measure_signoff, args.measure_config)
    except (report.ReportError, checks.CheckError, kitmod.KitError, liberty.LibertyError) as error:
        print(f"wiretrip report-library: {error}", file=sys.stderr)
        return 1
    print(args.output)
    return 0


def _chains(args):
    found = chainsmod.load_all(args.chains)
    if args.ci:
        found = [chain for chain in found if chain.ci]
    if args.chain:
        unknown = set(args.chain) - {chain.name for chain in found}
        if unknown:
            raise chainsmod.ChainError(f"no chain named {', '.join(sorted(unknown))}")
        found = [chain for chain in found if chain.name in args.chain]
    return found


# one libngspice session, one run folder and the corners' models per paths worker
_PATH_WORKER = {}


def _path_worker_start(build, counter, kit_name):
    with counter.get_lock():
        counter.value += 1
        index = counter.value
    _PATH_WORKER.update({"build": build, "run": os.path.join(build, "run", "paths", f"{kit_name}_w{index}"),
                         "models": {}, "simulator": None})


def _path_model(corner):
    models = _PATH_WORKER["models"]
    if corner not in models:
        path = liberty.merged_path(_PATH_WORKER["build"], corner)
        models[corner] = liberty.read_model(path) if os.path.isfile(path) else None
    return {corner: models[corner]} if models[corner] is not None else {}


def _path_one(task):
    """Worker: time one chain in every mode, check its mark and boundaries, simulate its sensitised paths.

    Returns the chain's name, its chains.csv rows, the lines to print, its status and the CPU seconds."""
    chain, pending, netlists = task
    build = _PATH_WORKER["build"]
    # the chain's OpenSTA runs and decks run in processes of their own count as well
    cpu = _process_cpu() + _children_cpu()
    kit = _kit(chain.corner)
    models = _path_model(chain.corner)
    lines = []
    base = {"chain": chain.name, "corner": chain.corner, "range": chain.range, "timed": 0, "simulated": 0,
            "judged": 0}
    export = None if netlists is None else {
        "stubs": os.path.abspath(netlists["stubs"]), "model": kit.model(chain.corner), "power": kit.power,
        "ground": kit.ground}
    try:
        runs = correlate.time_chain(chain, build, models, export)
        violators = correlate.check_types_text(correlate.read_check_types(correlate.check_types_path(build, chain)))
    except correlate.NotTimed as miss:
        named = miss.cell is not None and checks.named(miss.cell, pending)
        lines.append(f"{chain.name:<24} {chain.corner:<14} not timed: {miss}"
                     + ("" if named else " (no pending row names it)"))
        row = {**base, "mode": "-", "path_edge": "-",
               "note": f"not timed: {miss}" + (f"; left out: {miss.cell}" if miss.cell else "")}
        return chain.name, [row], lines, 0 if named else 1, _process_cpu() + _children_cpu() - cpu
    except (correlate.TimingError, chainsmod.ChainError) as error:
        lines.append(f"{chain.name:<24} {chain.corner:<14} error: {error}")
        row = {**base, "mode": "-", "path_edge": "-", "note": f"error: {error}"}
        return chain.name, [row], lines, 1, _process_cpu() + _children_cpu() - cpu
    if violators:
        lines.append(f"{chain.name:<24} {chain.corner:<14} beyond a written limit (reported only): {violators}")
    status = 0
    note = ""
    verdict = correlate.range_verdict(chain, runs)
    if verdict:
        note = f"range mark wrong: {verdict}"
        status = 1
    if chain.trip_copy:
        folder = os.path.join(build, "paths", chain.name)
        ratios = correlate.expected_ratios(liberty.merged_path(build, chain.corner),
                                          os.path.join(folder, f"{chainsmod.COPY_LIBRARY}.lib"))
        for mode in ("tied_copy", "sensitised_copy"):
            for row, expected, got in correlate.check_boundary(runs[mode], chain.trip_copy, ratios):
                note += (f" boundary {mode} {row['instance']} {row['path_edge']}: indexed {got:.3f} ps, "
                         f"predicted {expected:.3f} ps;")
                status = 1
    chain_rows = None
    if netlists is not None:
        if _PATH_WORKER["simulator"] is None:
            _PATH_WORKER["simulator"] = pathsim.Simulator(_PATH_WORKER["run"], [kit])
        try:
            chain_rows = correlate.simulate_chain(chain, build, runs, _PATH_WORKER["simulator"], kit,
                                                  models[chain.corner], netlists)
        except (pathsim.PathError, correlate.TimingError, spice.SpiceError, measure.MeasureError,
                thresholds.ThresholdError) as error:
            lines.append(f"{chain.name:<24} {chain.corner:<14} simulation failed: {error}")
            note += f" simulation failed: {error}"
            status = 1
    if chain_rows is None:
        chain_rows = []
        for mode, rows in runs.items():
            for path_edge in ("rise", "fall"):
                edge_rows = [row for row in rows if row["path_edge"] == path_edge]
                chain_rows.append({**base, "mode": mode, "path_edge": path_edge, "timed": 1,
                                   "sta_path_ps": round(edge_rows[0]["sta_path"], 4),
                                   "outside": "; ".join(f"{row['instance']} {row['out_of_range']}"
                                                        for row in edge_rows if not row["in_range"])})
    for row in chain_rows:
        row["note"] = "; ".join(part for part in (row.get("note", ""), note.strip()) if part)
        spice_text = (f"SPICE {row['spice_path_ps']:8.2f} ps  error {row['error_pct']:+7.2f} %"
                      if row.get("simulated") else "not simulated")
        lines.append(f"{chain.name:<24} {chain.corner:<14} {chain.range:<8} {row['mode']:<16} {row['path_edge']:<5}"
                     f" STA {row['sta_path_ps']:8.2f} ps  {spice_text}  outside: {row['outside'] or '-'}")
    for text in sorted({row["note"] for row in chain_rows if row["note"]}):
        lines.append(f"{chain.name:<24} {text}")
    return chain.name, chain_rows, lines, status, _process_cpu() + _children_cpu() - cpu


def cmd_paths(args):
    """Time every chain tied and sensitised, export and simulate its sensitised paths, one chain per
    worker, and list the chains that cannot be timed."""
    try:
        found = _chains(args)
    except chainsmod.ChainError as error:
        print(f"wiretrip paths: {error}", file=sys.stderr)
        return 1
    build = os.path.abspath(args.build)
    pending = correlate.pending_names(args.pending)
    start, commit = time.time(), report.head_commit()
    context = multiprocessing.get_context("spawn")
    results, failed, cpu, status = {}, [], 0.0, 0
    # one pool per kit, because a worker's libngspice session loads its kit's models
    for kit_name in sorted({kitmod.kit_of(chain.corner) for chain in found}):
        here = [chain for chain in found if kitmod.kit_of(chain.corner) == kit_name]
        try:
            netlists = None if args.no_spice else pathsim.write_netlists(build, kitmod.Kit(kit_name))
        except (pathsim.PathError, kitmod.KitError, netlist.NetlistError) as error:
            print(f"wiretrip paths: {error}", file=sys.stderr)
            return 1
        counter = context.Value("i", 0)
        kitmod.clear_cache()
        with context.Pool(processes=args.jobs, initializer=_path_worker_start,
                          initargs=(build, counter, kit_name)) as pool:
            for name, chain_rows, lines, chain_status, chain_cpu in pool.imap_unordered(
                    _path_one, [(chain, pending, netlists) for chain in here]):
                for line in lines:
                    print(line, flush=True)
                results[name] = chain_rows
                status = max(status, chain_status)
                cpu += chain_cpu
                if chain_status:
                    failed.append(name)
    summary = [row for chain in found for row in results[chain.name]]
    path = os.path.join(args.build, "paths", "chains.csv")
    correlate.write_chain_rows(summary, path)
    _record(os.path.join(args.build, "paths", "run.json"), start, commit, cpu, args.jobs,
            {"chains": len(found), "failed": sorted(failed)})
    timed = len({row["chain"] for row in summary if row["timed"]})
    print(f"{timed} of {len(found)} chains timed in {time.time() - start:.0f} s with -j {args.jobs}; {path}")
    return status


def _chgtol_one(task):
    """Worker: one chain's sensitised paths with and without chgtol=1e-16, in a libngspice session of its own."""
    chain, build, netlists = task
    kit = _kit(chain.corner)
    try:
        simulator = pathsim.Simulator(os.path.join(build, "run", "chgtol", chain.name), [kit])
        model = liberty.read_model(liberty.merged_path(build, chain.corner))
        return chain.name, chgtol.compare(chain, build, simulator, kit, model, netlists,
                                          os.path.join(build, "chgtol", chain.name)), None
    except (chgtol.ChgtolError, pathsim.PathError, correlate.TimingError, correlate.NotTimed, spice.SpiceError,
            measure.MeasureError, liberty.LibertyError, thresholds.ThresholdError) as error:
        return chain.name, [], str(error)


def cmd_chgtol(args):
    """Simulate the chosen chains' sensitised paths again with and without chgtol=1e-16 and give the largest
    stage difference per chain and edge."""
    try:
        found = chainsmod.load_all(args.chains)
    except chainsmod.ChainError as error:
        print(f"wiretrip chgtol: {error}", file=sys.stderr)
        return 1
    chosen = [chain for chain in found if (args.ci and chain.ci) or chain.corner in (args.corner or [])]
    if not chosen:
        print("wiretrip chgtol: no chain chosen (give --ci or --corner)", file=sys.stderr)
        return 1
    build = os.path.abspath(args.build)
    try:
        chain_rows = correlate.read_chain_rows(os.path.join(build, "paths", "chains.csv"))
    except correlate.TimingError as error:
        print(f"wiretrip chgtol: {error}", file=sys.stderr)
        return 1
    missing = [(chain.name, chgtol.measurable(chain, build, chain_rows)) for chain in chosen]
    missing = [(name, reason) for name, reason in missing if reason]
    skipped = {name for name, _ in missing}
    measured = [chain for chain in chosen if chain.name not in skipped]
    netlists = {}
    for kit_name in sorted({kitmod.kit_of(chain.corner) for chain in measured}):
        netlists[kit_name] = pathsim.write_netlists(build, kitmod.Kit(kit_name))
    results, failed = {}, []
    tasks = [(chain, build, netlists[kitmod.kit_of(chain.corner)]) for chain in measured]
    for name, entries, error in _pool(_chgtol_one, tasks, args.jobs):
        if error:
            print(f"wiretrip chgtol: {name}: {error}", file=sys.stderr)
            failed.append((name, str(error)))
        results[name] = entries
    entries = [entry for chain in measured for entry in results[chain.name]]
    command = report.command_text(" ".join(["python3 -m wiretrip"] + sys.argv[1:]))
    text, beyond = chgtol.table(entries, missing + failed, command)
    print(text, end="")
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    return 1 if beyond or missing or failed else 0


def _record(path, start, commit, cpu, jobs, extra):
    """build/STEP/run.json: the record of the last run of a step."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        json.dump(_run_record(start, commit, cpu, jobs, extra), handle, indent=1)


def written_corners(spec, library_path, pending_path):
    """The kit's corners that its library configuration names, in the kit's order, and those it
    leaves out. A left-out corner must stand on the pending list as NAME:liberty:CORNER/present,
    NAME being the configuration's, and a written one must not."""
    if not os.path.isfile(library_path):
        raise checks.CheckError(f"library configuration missing: {library_path}")
    try:
        with open(library_path, "rb") as handle:
            entries = tomllib.load(handle).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise checks.CheckError(f"library configuration {library_path} is unreadable: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise checks.CheckError(f"{library_path}: no [[corner]] entry")
    named = []
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise checks.CheckError(f"{library_path}: corner entry {entry!r} has no name")
        if entry["name"] not in spec.corners:
            raise checks.CheckError(f"{library_path}: corner {entry['name']} is not a corner of kit {spec.name}")
        named.append(entry["name"])

    name = os.path.splitext(os.path.basename(library_path))[0]
    pending = set()
    for key, _ in checks.pending_rows(pending_path):
        match = re.fullmatch(re.escape(name) + r":liberty:([^/\s]+)/present", key)
        if match:
            pending.add(match.group(1))
    written = [corner for corner in spec.corners if corner in named]
    left_out = [corner for corner in spec.corners if corner not in named]
    for corner in left_out:
        if corner not in pending:
            raise checks.CheckError(f"corner {corner} of kit {spec.name} is left out of {library_path} with no "
                                    f"pending row {name}:liberty:{corner}/present")
    for corner in sorted(pending):
        if corner in named:
            raise checks.CheckError(f"pending row {name}:liberty:{corner}/present leaves out corner {corner}, "
                                    f"which {library_path} writes")
        if corner not in spec.corners:
            raise checks.CheckError(f"pending row {name}:liberty:{corner}/present names no corner of kit "
                                    f"{spec.name}")
    return written, left_out


def cmd_chains_generate(args):
    """The kit's generated chains from the merged libraries of the build, read back and their marks
    checked; a corner whose library is left out gets none."""
    spec = kitmod.Kit(args.kit).spec
    draw = spec.generator
    try:
        written, left_out = written_corners(spec, args.library_config or draw.library, args.pending)
    except checks.CheckError as error:
        print(f"wiretrip chains generate: {error}", file=sys.stderr)
        return 1
    args.corners = args.corners or written
    refused = [corner for corner in args.corners if corner not in written]
    if refused:
        print(f"wiretrip chains generate: {', '.join(refused)}: not a written corner of kit {args.kit} "
              f"(left out: {', '.join(sorted(left_out)) or 'none'})", file=sys.stderr)
        return 1
    args.output = args.output or draw.output
    models = {}
    for corner in args.corners:
        path = liberty.merged_path(args.build, corner)
        try:
            models[corner] = liberty.read_model(path)
        except liberty.LibertyError as error:
            print(f"wiretrip chains generate: {error}", file=sys.stderr)
            return 1
    command = f"python3 -m wiretrip chains generate --kit {args.kit} --seed {args.seed}"
    if args.corners != written:
        command += f" --corners {' '.join(args.corners)}"
    if args.in_range is None:
        args.in_range = draw.in_range
    if args.overrun is None:
        args.overrun = draw.overrun
    if (args.in_range, args.overrun) != (draw.in_range, draw.overrun):
        command += f" --in-range {args.in_range} --overrun {args.overrun}"
    try:
        found = chainsmod.generate(models, args.seed, args.in_range, args.overrun)
        with open(args.output, "w") as handle:
            handle.write(chainsmod.generated_text(found, report.command_text(command),
                                                  os.path.basename(args.output)))
        for chain in chainsmod.load(args.output):
            mark = chainsmod.range_mark(chainsmod.propagate(chain, models[chain.corner]), chainsmod.MARK_MARGIN)
            if mark != chain.range:
                raise chainsmod.ChainError(f"{args.output}: chain {chain.name} reads back as {mark}, "
                                           f"not {chain.range}")
    except chainsmod.ChainError as error:
        print(f"wiretrip chains generate: {error}", file=sys.stderr)
        return 1
    for corner in args.corners:
        here = [chain for chain in found if chain.corner == corner]
        print(f"{corner:<14} {len(here)} chains, {sum(1 for chain in here if chain.range == 'overrun')} overrunning, "
              f"{sum(len(chain.stages) for chain in here)} stages")
    print(args.output)
    return 0


def cmd_audit(args):
    """Range flags, false-arc marks, the earliest stage and the re-run of every timed run and edge."""
    try:
        found = chainsmod.load_all(args.chains)
    except chainsmod.ChainError as error:
        print(f"wiretrip audit: {error}", file=sys.stderr)
        return 1
    start, commit, cpu = time.time(), report.head_commit(), _process_cpu() + _children_cpu()
    rerunner = mapper = None
    try:
        kits = [kitmod.Kit(name) for name in sorted({kitmod.kit_of(chain.corner) for chain in found})]
    except kitmod.KitError as error:
        print(f"wiretrip audit: {error}", file=sys.stderr)
        return 1
    if not args.no_spice:
        simulator = pathsim.Simulator(os.path.join(args.build, "run", "audit"), kits)
        rerunner = audit.Rerunner(simulator, args.build)
        mapper = lambda worker, tasks: _pool(worker, tasks, args.jobs)
    try:
        stage_rows, chain_rows, problems = audit.run(args.build, found, mapper, rerunner,
                                                     set(args.chain) if args.chain else None)
    except (audit.AuditError, correlate.TimingError, liberty.LibertyError, pathsim.PathError,
            kitmod.KitError) as error:
        print(f"wiretrip audit: {error}", file=sys.stderr)
        return 1
    for entry in chain_rows:
        if not entry.get("earliest"):
            if entry["mode"] == "-":
                print(f"{entry['chain']:<24} {entry['note']}")
            continue
        spice = (f"  re-run from {entry['rerun_from']}: STA {entry['rerun_sta_ps']:.2f} ps, SPICE "
                 f"{entry['rerun_spice_ps']:.2f} ps ({entry['rerun_error_pct']:+.2f} %)"
                 if entry.get("rerun_spice_ps") not in (None, "") else "")
        print(f"{entry['chain']:<24} {entry['mode']:<16} {entry['path_edge']:<5} earliest {entry['earliest']} "
              f"({entry['axis']} {entry['side']} {entry['value']}, index {entry['limits']}); inherited "
              f"[{entry['inherited']}] independent [{entry['independent']}] new [{entry['new']}]"
              f"{'; false-arc slew at ' + entry['false_arc'] if entry['false_arc'] else ''}{spice}")
    judged = [row for row in stage_rows if row.get("direct_delay") not in (None, "")]
    for row in judged:
        chain_error = "-" if row["delay_error_pct"] in (None, "") else f"{row['delay_error_pct']:+.2f} %"
        print(f"extrapolated {row['chain']} {row['mode']} {row['path_edge']} {row['instance']} {row['cell']} "
              f"(slew {row['indexed_slew']:.2f} ps, load {row['load']:.3f} fF): delay against the direct run, "
              f"written table {row['written_delay_error_pct']:+.2f} %, kit index {row['kit_delay_error_pct']:+.2f} %;"
              f" against the chain's SPICE {chain_error}")
    split = [row for row in stage_rows if row.get("receiver_delay_ps") not in (None, "")]
    for row in split:
        if row["mark"]:
            print(f"shape {row['chain']} {row['mode']} {row['path_edge']} {row['instance']} {row['cell']}: waveform "
                  f"term delay {row['waveform_delay_ps']:+.2f} ps ({row['waveform_delay_pct']:+.2f} %), slew "
                  f"{row['waveform_slew_ps']:+.2f} ps ({row['waveform_slew_pct']:+.2f} %); input shape "
                  f"{row['shape']:.3f}")
    for row in stage_rows:
        if row["mode"] in audit.JUDGED and row["limit"].startswith("beyond "):
            print(f"limit {row['chain']} {row['mode']} {row['path_edge']} {row['instance']} {row['cell']} (slew "
                  f"{row['indexed_slew']:.2f} ps, load {row['load']:.3f} fF): {row['limit']}")
    for problem in problems:
        print(f"MISS {problem}")
    outside = sum(1 for row in stage_rows if row["slew_side"] or row["load_side"])
    beyond = sum(1 for row in stage_rows if row["limit"].startswith("beyond "))
    _record(os.path.join(args.build, "audit", "run.json"), start, commit, _process_cpu() + _children_cpu() - cpu,
            args.jobs,
            {"chains": len({row["chain"] for row in stage_rows}), "problems": problems})
    print(f"audit: {len({row['chain'] for row in stage_rows})} chains, {len(stage_rows)} stage rows, {outside} out "
          f"of range, {beyond} beyond a written limit, {len(judged)} judged against a direct run, {len(split)} split into terms, "
          f"{sum(1 for row in split if row['mark'])} marked shape, {len(problems)} problems; "
          f"{os.path.join(args.build, 'audit')}")
    return 1 if problems else 0


def cmd_check_paths(args):
    """The whole-path gate: every chain marked in range within 10 % of SPICE over the whole path."""
    try:
        rows = correlate.read_chain_rows(os.path.join(args.build, "paths", "chains.csv"))
        pending = correlate.pending_names(args.pending)
    except correlate.TimingError as error:
        print(f"wiretrip check paths: {error}", file=sys.stderr)
        return 1
    failures, worst, judged = correlate.path_gate(rows, pending)
    for name, why in failures:
        print(f"MISS {name}: {why}")
    reported = [row for row in rows if row["simulated"] and not row["judged"]]
    for row in reported:
        print(f"reported {row['chain']} {row['mode']} {row['path_edge']}: {row['error_pct']:+.2f} % "
              f"({row['diff_ps']:+.2f} ps){'; outside: ' + row['outside'] if row['outside'] else ''}")
    for name in sorted({row["chain"] for row in rows if row["mode"] == "sensitised_copy"}):
        stages = correlate.read_rows(os.path.join(args.build, "paths", name, "stages.csv"))
        for line in correlate.trip_cost(stages):
            print(f"trip-point cost {name} {line}")
    if worst is not None:
        print(f"whole-path gate: {len(judged)} chains judged, {len(failures)} misses; worst {worst['chain']} "
              f"{worst['path_edge']} {worst['error_pct']:+.2f} % ({worst['diff_ps']:+.2f} ps), bound "
              f"{correlate.PATH_BOUND_PCT:g} %")
    else:
        print(f"whole-path gate: no chain judged")
    return 1 if failures else 0


def cmd_check_dcalc(args):
    """Own NLDM lookup at every sensitised stage's indexed slew and load against report_dcalc."""
    files = sorted(glob.glob(os.path.join(args.build, "paths", "*", "stages.csv")))
    if not files:
        print("wiretrip check dcalc: no stage table under build/paths (run make paths)", file=sys.stderr)
        return 1
    read = {}
    judged = 0
    failures = []
    worst = None
    for path in files:
        try:
            rows = [row for row in correlate.read_rows(path) if row["mode"].startswith("sensitised")]
            tables = correlate.chain_tables(rows, os.path.dirname(path), args.build, read)
        except correlate.TimingError as error:
            print(f"wiretrip check dcalc: {error}", file=sys.stderr)
            return 1
        found, chain_worst = correlate.check_lookup(rows, tables)
        judged += len(rows)
        failures += found
        if chain_worst and (worst is None or abs(chain_worst[3]) > abs(worst[3])):
            worst = chain_worst
    if judged == 0:
        print("wiretrip check dcalc: no sensitised stage to judge", file=sys.stderr)
        return 1
    for row, quantity, relative, difference in failures:
        print(f"MISS {row['chain']} {row['mode']} {row['instance']} {row['path_edge']} {quantity}: "
              f"own lookup off report_dcalc by {difference:+.4f} ps ({100 * relative:+.3f} %), "
              f"slew {row['indexed_slew']:g} ps, load {row['load']:g} fF")
    row, quantity, relative, difference = worst
    print(f"lookup against report_dcalc: {judged} stage rows, {len(failures)} beyond "
          f"{correlate.LOOKUP_PCT} % or {correlate.LOOKUP_PS} ps; worst {row['chain']} {row['instance']} "
          f"{row['path_edge']} {quantity} {difference:+.6f} ps ({100 * relative:+.4f} %)")
    return 1 if failures else 0


def cmd_check_formats(args):
    read, failures = correlate.check_formats(args.build)
    for failure in failures:
        print(f"FAIL {failure}")
    libs = sum(1 for path in read if path.endswith(".lib"))
    spefs = sum(1 for path in read if path.endswith(".spef"))
    print(f"formats: OpenSTA read {libs} Liberty and {spefs} SPEF files with no warning; {len(failures)} failed")
    if not read and not failures:
        print("wiretrip check formats: no written Liberty or SPEF file found", file=sys.stderr)
        return 1
    if spefs == 0:
        print("wiretrip check formats: no SPEF file found (run make paths)", file=sys.stderr)
        return 1
    return 1 if failures else 0


def cmd_thresholds(args):
    try:
        libraries = thresholds.read_libraries(args.lib)
        rows = thresholds.arc_rows(libraries, args.cell)
    except thresholds.ThresholdError as error:
        print(f"wiretrip thresholds: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"wiretrip thresholds: no arc found in {', '.join(args.lib)}", file=sys.stderr)
        return 1
    print("link path: " + ", ".join(f"{lib.name} ({lib.path})" for lib in libraries))
    print(thresholds.format_rows(rows))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wiretrip")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("netlist", help="confirm kit names and prepare netlists")
    sub.add_argument("--kit", required=True)
    sub.add_argument("--flavours", nargs="+")
    sub.set_defaults(func=cmd_netlist)

    sub = commands.add_parser("extract", help="extract the kit's cells from its Magic views")
    sub.add_argument("--kit", required=True)
    sub.add_argument("--cells", nargs="+")
    sub.set_defaults(func=cmd_extract)

    sub = commands.add_parser("step-study", help="held-out errors of builds at different maximum steps")
    sub.add_argument("--corner", required=True)
    sub.add_argument("--cells", nargs="+")
    sub.add_argument("--output")
    sub.add_argument("builds", nargs="+", help="build folders, each characterised at one maximum step")
    sub.set_defaults(func=cmd_step_study)

    sub = commands.add_parser("heldout-move", help="held-out errors of builds against a reference build")
    sub.add_argument("--corner", required=True)
    sub.add_argument("--cells", nargs="+")
    sub.add_argument("--output")
    sub.add_argument("--reference", required=True, help="build folder of the reference")
    sub.add_argument("--builds", nargs="+", required=True, help="build folders compared with it")
    sub.set_defaults(func=cmd_heldout_move)
    sub = commands.add_parser("char", help="characterise cells")
    sub.add_argument("--corner")
    sub.add_argument("--cells", nargs="+")
    sub.add_argument("--tasks", nargs="+", help="CORNER:CELL pairs, in the order given")
    sub.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    sub.add_argument("--max-step", type=float, help="maximum time step in ps (default: the kit's)")
    sub.set_defaults(func=cmd_char)

    sub = commands.add_parser("op", help="outputs at the DC operating point of one input vector")
    sub.add_argument("--corner", required=True)
    sub.add_argument("--cells", nargs="+", required=True)
    sub.add_argument("--vector", required=True)
    sub.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    sub.set_defaults(func=cmd_op)

    sub = commands.add_parser("settling", help="measured settling behind the kit's run control")
    sub.add_argument("--corners", nargs="+", required=True)
    sub.add_argument("--cells", nargs="+", required=True)
    sub.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    sub.add_argument("--output")
    sub.set_defaults(func=cmd_settling)
    sub = commands.add_parser("bench", help="runs, CPU per run and worker memory per cell")
    sub.add_argument("--corner", default="tt_0p70v_25c")
    sub.add_argument("--cells", nargs="+", required=True)
    sub.add_argument("-j", "--jobs", type=int, default=1)
    sub.set_defaults(func=cmd_bench)

    sub = commands.add_parser("point", help="one point simulated afresh")
    sub.add_argument("--cell", required=True)
    sub.add_argument("--corner", required=True)
    sub.add_argument("--pin", required=True)
    sub.add_argument("--side", default="-")
    sub.add_argument("--edge", choices=("rise", "fall"), required=True)
    sub.add_argument("--slew", type=float, required=True)
    sub.add_argument("--load", type=float, required=True)
    sub.add_argument("--max-step", type=float, help="maximum time step in ps (default: the deck's own)")
    sub.add_argument("--run-control", action="store_true",
                     help="print the settling time before the edge and the time after the ramp as well")
    sub.set_defaults(func=cmd_point)

    sub = commands.add_parser("write", help="write one Liberty file per cell")
    sub.add_argument("--corner", required=True)
    sub.set_defaults(func=cmd_write)

    sub = commands.add_parser("limits", help="max_transition and max_capacitance from direct runs")
    sub.add_argument("--corner", required=True)
    sub.add_argument("--cells", nargs="+", required=True)
    sub.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    sub.set_defaults(func=cmd_limits)

    sub = commands.add_parser("merge", help="merge the passing cells of a corner")
    sub.add_argument("--corner", required=True)
    sub.add_argument("--cells", nargs="+", help="cells to merge (default: every result of the corner)")
    sub.set_defaults(func=cmd_merge)

    check = commands.add_parser("check", help="own accuracy checks")
    check_commands = check.add_subparsers(dest="check", required=True)
    sub = check_commands.add_parser("heldout", help="held-out points against the written tables")
    sub.add_argument("--corners", nargs="+", required=True)
    sub.add_argument("--cells", nargs="+", help="cells meant for the merged library (default: every result)")
    sub.add_argument("--pending", default="signoff/pending")
    sub.set_defaults(func=cmd_check_heldout)

    sub = check_commands.add_parser("limits", help="held-out points of the limits against the written tables")
    sub.add_argument("--corners", nargs="+", required=True)
    sub.add_argument("--cells", nargs="+", help="cells that build/limits/CORNER.json must name (default: any)")
    sub.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    sub.set_defaults(func=cmd_check_limits)

    sub = check_commands.add_parser("dcalc", help="own lookup against report_dcalc at every stage")
    sub.set_defaults(func=cmd_check_dcalc)

    sub = check_commands.add_parser("paths", help="whole-path gate: chains in range within 10 %% of SPICE")
    sub.add_argument("--pending", default="signoff/pending")
    sub.set_defaults(func=cmd_check_paths)

    sub = check_commands.add_parser("formats", help="OpenSTA reads every written Liberty and SPEF file")
    sub.set_defaults(func=cmd_check_formats)

    sub = check_commands.add_parser("pending", help="no accuracy gate on the pending list")
    sub.add_argument("--pending", default="signoff/pending")
    sub.set_defaults(func=cmd_check_pending)

    sub = commands.add_parser("report", help="characterisation report")
    sub.add_argument("--corners", nargs="+", required=True)
    sub.add_argument("--output", default="reports/characterisation.md")
    sub.add_argument("--command", default="make")
    sub.add_argument("--signoff", nargs="+", default=["build/signoff/wiretrip/report.json"])
    sub.add_argument("--cells", nargs="+")
    sub.add_argument("--bench", help="output of wiretrip bench to include")
    sub.add_argument("--bench-before", help="COMMIT=FILE, bench output of an earlier setting")
    sub.add_argument("--commit", help="commit of the run that made the build (default: HEAD)")
    sub.add_argument("--outside-build", help="build folder of the cells characterised outside CI")
    sub.add_argument("--outside-cells", nargs="+")
    sub.add_argument("--outside-corner", default="tt_0p70v_25c")
    sub.add_argument("--outside-signoff", help="signoff report.json that judged the outside build")
    sub.add_argument("--outside-command", default="make lib CORNERS=all")
    sub.add_argument("--outside-signoff-command", default="signoff run signoff/asap7_mission.toml")
    sub.set_defaults(func=cmd_report)

    sub = commands.add_parser("paths", help="time the chains in OpenSTA, tied and sensitised")
    sub.add_argument("--chains", nargs="+", default=CHAIN_FILES)
    sub.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    sub.add_argument("--ci", action="store_true", help="only the chains marked ci")
    sub.add_argument("--chain", action="append", help="only this chain (repeat)")
    sub.add_argument("--pending", default="signoff/pending")
    sub.add_argument("--no-spice", action="store_true", help="time only; export and simulate nothing")
    sub.set_defaults(func=cmd_paths)

    sub = commands.add_parser("chgtol", help="chain paths simulated with and without chgtol=1e-16")
    sub.add_argument("--chains", nargs="+", default=CHAIN_FILES)
    sub.add_argument("--ci", action="store_true", help="the chains marked ci")
    sub.add_argument("--corner", action="append", help="every chain at this corner (repeat)")
    sub.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    sub.add_argument("--output", help="also write the text to this file")
    sub.set_defaults(func=cmd_chgtol)

    chain_commands = commands.add_parser("chains", help="chain lists").add_subparsers(dest="chains_command",
                                                                                       required=True)
    sub = chain_commands.add_parser("generate", help="random chains at every corner, marked from the merged library")
    sub.add_argument("--seed", type=int, required=True)
    sub.add_argument("--kit", required=True)
    sub.add_argument("--corners", nargs="+", help="default: every corner of the kit whose library is written")
    sub.add_argument("--in-range", type=int, help="chains inside every table, per class (default: the kit's)")
    sub.add_argument("--overrun", type=int, help="overrunning chains, per class (default: the kit's)")
    sub.add_argument("--output", help="default: the kit's generated chain file")
    sub.add_argument("--pending", default="signoff/pending")
    sub.add_argument("--library-config", help="signoff configuration whose corners are written (default: the kit's)")
    sub.set_defaults(func=cmd_chains_generate)

    sub = commands.add_parser("audit", help="extrapolation audit of the timed chains in build/paths")
    sub.add_argument("--chains", nargs="+", default=CHAIN_FILES)
    sub.add_argument("--chain", action="append", help="only this chain (repeat)")
    sub.add_argument("--no-spice", action="store_true", help="re-time in OpenSTA only; simulate nothing")
    sub.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    sub.set_defaults(func=cmd_audit)

    sub = commands.add_parser("thresholds", help="trip points per arc: documented precedence and OpenSTA's")
    sub.add_argument("--lib", action="append", required=True, help="Liberty file, in link order (repeat)")
    sub.add_argument("--cell", action="append", help="cell to print (repeat; default: every cell)")
    sub.set_defaults(func=cmd_thresholds)

    sub = commands.add_parser("report-paths", help="chain correlation report")
    sub.add_argument("--output", default="reports/paths.md")
    sub.add_argument("--command", default="make paths")
    sub.add_argument("--commit", help="commit of the run that made the build (default: HEAD)")
    sub.add_argument("--signoff", nargs="+", help="signoff report.json files that give the kit medians "
                     "(default: every signoff report of the build)")
    sub.set_defaults(func=cmd_report_paths)

    sub = commands.add_parser("report-audit", help="extrapolation audit report")
    sub.add_argument("--output", default="reports/audit.md")
    sub.add_argument("--command", default="make audit")
    sub.add_argument("--commit", help="commit of the run that made the build (default: HEAD)")
    sub.set_defaults(func=cmd_report_audit)

    sub = commands.add_parser("record-signoff", help="record the command and commit of a signoff run")
    sub.add_argument("--report", required=True, help="the run's report.json")
    sub.add_argument("--command", required=True)
    sub.set_defaults(func=cmd_record_signoff)

    sub = commands.add_parser("summary", help="summary report: error histograms and the miss list")
    sub.add_argument("--output", default="reports")
    sub.add_argument("--command", default="make report")
    sub.add_argument("--signoff", nargs="+", required=True, help="signoff report.json files of the build")
    sub.add_argument("--pending", default="signoff/pending")
    sub.add_argument("--commit", help="commit of the run that made the build (default: HEAD)")
    sub.set_defaults(func=cmd_summary)

    sub = commands.add_parser("report-library", help="library report of one kit's corners")
    sub.add_argument("--kit", required=True)
    sub.add_argument("--corners", nargs="+", required=True)
    sub.add_argument("--output", required=True)
    sub.add_argument("--command", required=True)
    sub.add_argument("--signoff", required=True, help="report.json of the library's signoff run")
    sub.add_argument("--config", required=True, help="the signoff configuration that made it")
    sub.add_argument("--measure-signoff", help="report.json of the measuring run, which judges the kit corners "
                     "that the library's configuration leaves out")
    sub.add_argument("--measure-config", help="the configuration of that run, needed with --measure-signoff")
    sub.add_argument("--commit", help="commit of the run that made the build (default: HEAD)")
    sub.set_defaults(func=cmd_report_library)

    sub = commands.add_parser("report-mission", help="full-library report")
    sub.add_argument("--corners", nargs="+", required=True)
    sub.add_argument("--output", default="reports/mission-library.md")
    sub.add_argument("--command", default="make report-mission")
    sub.add_argument("--signoff", default="build/signoff/asap7_mission/report.json")
    sub.add_argument("--logic-signoff", help="report.json of the --only logic run")
    sub.add_argument("--commit", help="commit of the run that made the build (default: HEAD)")
    sub.set_defaults(func=cmd_report_mission)

    args = parser.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
