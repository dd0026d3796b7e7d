# ----------------------------------------------------------------------------
# mapcheck.py  mapped netlist uses written cells and times cleanly
# ----------------------------------------------------------------------------

import collections
import os
import re
import subprocess
import sys

from . import liberty

HERE = os.path.dirname(os.path.abspath(__file__))
TCL = os.path.join(os.path.dirname(HERE), "sta", "time_mapped.tcl")


class MapError(RuntimeError):
    pass


def cells_used(netlist_text, library_cells):
    """Instance count per library cell; anything else in the netlist is an error."""
    body = re.sub(r"//.*", "", netlist_text)
    counts = collections.Counter()
    unknown = set()
    for match in re.finditer(r"^[ \t]*(\\?[A-Za-z_$]\S*)[ \t]+(\\?\S+)[ \t]*\(", body, re.MULTILINE):
        kind = match.group(1)
        if kind in ("module", "input", "output", "wire", "assign", "endmodule", "inout", "reg"):
            continue
        if kind in library_cells:
            counts[kind] += 1
        else:
            unknown.add(kind)
    if unknown:
        raise MapError("netlist holds cells outside the library: " + ", ".join(sorted(unknown)))
    if not counts:
        raise MapError("netlist holds no library cell")
    return counts


def time_netlist(netlist_path, liberty_path, top, log_path):
    env = dict(os.environ, WT_LIBERTY=liberty_path, WT_NETLIST=netlist_path, WT_TOP=top)
    try:
        run = subprocess.run(["sta", "-no_init", "-exit", TCL], capture_output=True, text=True,
                             env=env, timeout=300)
    except FileNotFoundError:
        raise MapError("sta not found") from None
    except subprocess.TimeoutExpired:
        raise MapError("sta timed out") from None
    text = run.stdout + run.stderr
    with open(log_path, "w") as handle:
        handle.write(text)
    problems = [line for line in text.splitlines() if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]
    if run.returncode != 0 or problems or "wiretrip: script ended" not in text:
        raise MapError(f"OpenSTA did not time {netlist_path} cleanly (exit {run.returncode}): "
                       + " | ".join(problems[:5]))
    if "data arrival time" not in text:
        raise MapError("OpenSTA reported no path")
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: python -m wiretrip.mapcheck NETLIST LIBERTY OUTDIR", file=sys.stderr)
        return 2
    netlist_path, liberty_path, folder = argv
    try:
        for path in (netlist_path, liberty_path):
            if not os.path.isfile(path):
                raise MapError(f"missing {path}")
        with open(netlist_path) as handle:
            text = handle.read()
        counts = cells_used(text, set(liberty.cells_in(liberty_path)))
        top = re.search(r"^\s*module\s+(\w+)", text, re.MULTILINE).group(1)
        time_netlist(netlist_path, liberty_path, top, os.path.join(folder, "sta.log"))
    except MapError as error:
        print(f"check-map: FAIL: {error}")
        return 1
    used = ", ".join(f"{name} x{count}" for name, count in sorted(counts.items()))
    with open(os.path.join(folder, "cells.txt"), "w") as handle:
        handle.write(used + "\n")
    print(f"check-map: PASS: {top} mapped onto {used}; OpenSTA timed it with no warning")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
