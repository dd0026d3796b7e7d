# ----------------------------------------------------------------------------
# extract.py  Magic extraction of kit cells, checked against schematic
# ----------------------------------------------------------------------------

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

HERE   = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "decks", "extract.tcl")

TIMEOUT = 300

# SPICE scale suffixes
SUFFIXES = {
    "meg": 1e6,
    "mil": 25.4e-6,
    "t":   1e12,
    "g":   1e9,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)

# Magic exits with 0 after many of its failures, so its output is searched for these.
_TROUBLE = re.compile(r"\berror\b|could not|couldn't|not found|creating new cell", re.IGNORECASE)


class ExtractError(RuntimeError):
    pass


@dataclass
class Device:
    name:   str
    nets:   list
    model:  str
    params: dict


@dataclass
class Capacitor:
    name:  str
    nodes: tuple
    value: float


@dataclass
class Subcircuit:
    name:       str
    ports:      list
    devices:    list
    capacitors: list


def parse_value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = _VALUE.fullmatch(text)
    if not match:
        raise ExtractError(f"unreadable value {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ---------------------------------------------------------------- netlist text
def _logical_lines(text):
    """Lines with continuations joined, each with its line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def _subcircuits(text):
    """Header tokens and body lines of every subcircuit, by name."""
    found = {}
    current = None
    for number, line in _logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ExtractError(f"line {number}: .subckt inside subcircuit {current}")
            if len(tokens) < 2:
                raise ExtractError(f"line {number}: .subckt with no name")
            current = tokens[1]
            found[current] = (tokens[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ExtractError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append((number, tokens))
    if current is not None:
        raise ExtractError(f"subcircuit {current} has no .ends")
    return found


def _device(number, tokens):
    """One X line: nets, model, then key=value parameters."""
    positional = [token for token in tokens if "=" not in token]
    assigned   = [token for token in tokens if "=" in token]
    if tokens[:len(positional)] != positional or len(positional) < 3:
        raise ExtractError(f"line {number}: unreadable device line: {' '.join(tokens)}")
    params = {}
    for token in assigned:
        key, _, value = token.partition("=")
        try:
            params[key.lower()] = parse_value(value)
        except ExtractError as error:
            raise ExtractError(f"line {number}: {token}: {error}") from None
    for key in ("w", "l"):
        if key not in params:
            raise ExtractError(f"line {number}: device {tokens[0]} has no {key}")
    return Device(positional[0], positional[1:-1], positional[-1], params)


def _capacitor(number, tokens):
    if len(tokens) != 4:
        raise ExtractError(f"line {number}: unreadable capacitor line: {' '.join(tokens)}")
    try:
        value = parse_value(tokens[3])
    except ExtractError as error:
        raise ExtractError(f"line {number}: capacitor {tokens[0]}: {error}") from None
    if value < 0:
        raise ExtractError(f"line {number}: capacitor {tokens[0]} is negative: {tokens[3]}")
    return Capacitor(tokens[0], (tokens[1], tokens[2]), value)


def parse_netlist(text, cell):
    """The extracted cell as a flat subcircuit: devices, and capacitors in farads.
    Any other subcircuit or any line other than a device or a capacitor is an error."""
    found = _subcircuits(text)
    if cell not in found:
        raise ExtractError(f"netlist holds no .subckt {cell}")
    others = sorted(set(found) - {cell})
    if others:
        raise ExtractError(f"netlist of {cell} is not flat, it also holds " + ", ".join(others))
    ports, body = found[cell]
    devices, capacitors = [], []
    for number, tokens in body:
        kind = tokens[0][0].upper()
        if kind == "X":
            devices.append(_device(number, tokens))
        elif kind == "C":
            capacitors.append(_capacitor(number, tokens))
        else:
            raise ExtractError(f"line {number}: unexpected line in {cell}: {' '.join(tokens)}")
    if not devices:
        raise ExtractError(f"netlist of {cell} holds no device")
    return Subcircuit(cell, ports, devices, capacitors)


def read_schematic(path, cell):
    """Ports in order and devices of one subcircuit of the kit's schematic netlist."""
    if not os.path.isfile(path):
        raise ExtractError(f"no such schematic netlist: {path}")
    with open(path) as handle:
        found = _subcircuits(handle.read())
    if cell not in found:
        raise ExtractError(f"{path} holds no .subckt {cell}")
    ports, body = found[cell]
    devices = []
    for number, tokens in body:
        if tokens[0][0].upper() != "X":
            raise ExtractError(f"{path} line {number}: unexpected line in {cell}: {' '.join(tokens)}")
        device = _device(number, tokens)
        if device.model in found:
            raise ExtractError(f"{path}: {cell} instances subcircuit {device.model}; "
                               "only flat schematics are compared")
        devices.append(device)
    return Subcircuit(cell, ports, devices, [])


# ---------------------------------------------------------------- comparison
def _sizes(devices):
    return collections.Counter((device.model, round(device.params["w"], 6), round(device.params["l"], 6))
                               for device in devices)


def compare(extracted, schematic):
    """Port order to write and notes; a port set, device count, model or size that differs is
    an error. Sizes are compared as plain numbers: the schematic's 650000u and Magic's 0.65 are
    both microns under the kit's .option scale=1.0u."""
    notes = []
    if set(extracted.ports) != set(schematic.ports) or len(extracted.ports) != len(schematic.ports):
        raise ExtractError(f"ports {' '.join(extracted.ports)} differ from the schematic's "
                           f"{' '.join(schematic.ports)}")
    if extracted.ports != schematic.ports:
        notes.append(f"ports reordered to the schematic's order (Magic wrote {' '.join(extracted.ports)})")
    if len(extracted.devices) != len(schematic.devices):
        raise ExtractError(f"{len(extracted.devices)} devices extracted, "
                           f"{len(schematic.devices)} in the schematic")
    models = collections.Counter(device.model for device in extracted.devices)
    wanted = collections.Counter(device.model for device in schematic.devices)
    if models != wanted:
        raise ExtractError(f"device models {dict(models)} differ from the schematic's {dict(wanted)}")
    sizes, wanted_sizes = _sizes(extracted.devices), _sizes(schematic.devices)
    if sizes != wanted_sizes:
        extra   = ", ".join(f"{model} w={w} l={l}" for model, w, l in sorted(sizes - wanted_sizes))
        missing = ", ".join(f"{model} w={w} l={l}" for model, w, l in sorted(wanted_sizes - sizes))
        raise ExtractError(f"device sizes differ from the schematic's: extracted only {extra or 'none'}; "
                           f"schematic only {missing or 'none'}")
    return schematic.ports, notes


def reorder_ports(text, cell, ports):
    """The netlist with the cell's .subckt line carrying the given ports; the body is unchanged."""
    pattern = re.compile(rf"^\.subckt[ \t]+{re.escape(cell)}[ \t].*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise ExtractError(f"no single .subckt line for {cell} to reorder")
    if re.search(rf"^\.subckt[ \t]+{re.escape(cell)}[ \t].*\n\+", text, re.MULTILINE | re.IGNORECASE):
        raise ExtractError(f".subckt line of {cell} is continued; ports not reordered")
    return pattern.sub(lambda match: f".subckt {cell} " + " ".join(ports), text)


# ---------------------------------------------------------------- magic
def pdk_root(magicrc):
    """PDK_ROOT for magic: the folder above VARIANT/libs.tech/magic/ of the rc file, else the
    environment's."""
    folder = os.path.dirname(os.path.abspath(magicrc))
    variant = os.path.dirname(os.path.dirname(folder))
    if os.path.basename(folder) == "magic" and os.path.basename(os.path.dirname(folder)) == "libs.tech":
        return os.path.dirname(variant)
    if os.environ.get("PDK_ROOT"):
        return os.environ["PDK_ROOT"]
    raise ExtractError(f"cannot tell PDK_ROOT from {magicrc}; set PDK_ROOT")


def run_magic(cell, mag_dir, magicrc, scratch):
    """Raw netlist text of one cell from Magic, run in the scratch folder."""
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError("magic not found on PATH")
    mag = os.path.abspath(os.path.join(mag_dir, cell + ".mag"))
    if not os.path.isfile(mag):
        raise ExtractError(f"no layout view {mag}")
    if not os.path.isfile(magicrc):
        raise ExtractError(f"no rc file {magicrc}")
    os.makedirs(scratch, exist_ok=True)
    out = os.path.abspath(os.path.join(scratch, cell + ".spice"))
    beside_kit = os.path.join(os.path.dirname(mag), cell + ".ext")
    existed = os.path.exists(beside_kit)
    for stale in (out, os.path.join(scratch, cell + ".ext")):
        if os.path.exists(stale):
            os.remove(stale)
    env = dict(os.environ, CELL=cell, MAG=mag, OUT=out, PDK_ROOT=pdk_root(magicrc))
    command = [magic, "-dnull", "-noconsole", "-rcfile", os.path.abspath(magicrc), SCRIPT]
    try:
        run = subprocess.run(command, cwd=scratch, env=env, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic timed out after {TIMEOUT} s") from None
    output = run.stdout + run.stderr
    with open(os.path.join(scratch, cell + ".log"), "w") as handle:
        handle.write(output)

    # checks on the run
    if not existed and os.path.exists(beside_kit):
        raise ExtractError(f"magic wrote {beside_kit} into the kit; delete it")
    if run.returncode != 0:
        raise ExtractError(f"magic exited with {run.returncode}: " + _last_lines(output))
    trouble = [line.strip() for line in output.splitlines() if _TROUBLE.search(line)]
    if trouble:
        raise ExtractError("magic reported: " + " | ".join(trouble[:5]))
    if not os.path.isfile(os.path.join(scratch, cell + ".ext")):
        raise ExtractError(f"magic wrote no {cell}.ext in {scratch}: " + _last_lines(output))
    if not os.path.isfile(out):
        raise ExtractError("magic wrote no netlist: " + _last_lines(output))
    with open(out) as handle:
        return handle.read()


def _last_lines(text, count=3):
    lines = text.strip().splitlines()[-count:]
    return " | ".join(line.strip() for line in lines) if lines else "(no output)"


# ---------------------------------------------------------------- per cell
def sort_capacitors(text, cell):
    """The netlist with its capacitor lines in one fixed order and numbered again.

    Magic writes the couplings in an order that changes from run to run, which
    would change the cell text that the cache keys on. Each capacitor keeps its
    two nodes, written in name order, and its value as written."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ExtractError(f"netlist holds no .subckt {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise ExtractError(f"subcircuit {cell} has no .ends")
    body = lines[start + 1:end]
    if any(line.startswith("+") for line in body):
        raise ExtractError(f"{cell}: continuation lines are not sorted")
    capacitors = [line.split() for line in body if line[:1].upper() == "C"]
    for tokens in capacitors:
        if len(tokens) != 4:
            raise ExtractError(f"unreadable capacitor line: {' '.join(tokens)}")
    capacitors.sort(key=lambda tokens: (sorted(tokens[1:3]), parse_value(tokens[3]), tokens[3]))
    renamed = [f"C{index} {' '.join(sorted(tokens[1:3]))} {tokens[3]}" for index, tokens in enumerate(capacitors)]
    others = [line for line in body if line[:1].upper() != "C"]
    return "\n".join(lines[:start + 1] + others + renamed + lines[end:]) + "\n"


def extract_cell(cell, out_dir, mag_dir, magicrc, schematic_path):
    """Extract, check and write out_dir/CELL.spice; the parsed subcircuit and its notes.
    A failed cell leaves no netlist behind, not even an older one."""
    final = os.path.join(out_dir, cell + ".spice")
    if os.path.exists(final):
        os.remove(final)
    schematic = read_schematic(schematic_path, cell)
    text = sort_capacitors(run_magic(cell, mag_dir, magicrc, os.path.join(out_dir, "ext")), cell)
    extracted = parse_netlist(text, cell)
    ports, notes = compare(extracted, schematic)
    if ports != extracted.ports:
        text = reorder_ports(text, cell, ports)
        extracted = parse_netlist(text, cell)
        if extracted.ports != ports:
            raise ExtractError(f"ports of {cell} not reordered")
    temporary = f"{final}.{os.getpid()}.tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, final)
    return extracted, notes


def summary(subcircuit):
    """One line: devices, capacitors, total, smallest and largest capacitor in fF.
    Magic writes a coupling under 1 aF as 0; those are counted apart and the smallest is
    the smallest one above 0."""
    values = [capacitor.value * 1e15 for capacitor in subcircuit.capacitors]
    written = [value for value in values if value > 0]
    line = (f"{subcircuit.name:26s}  devices {len(subcircuit.devices):3d}"
            f"  capacitors {len(values):4d} ({len(values) - len(written):2d} at 0)")
    if written:
        line += (f"  total {sum(written):9.5f} fF  smallest {min(written):8.5f} fF"
                 f"  largest {max(written):8.5f} fF")
    else:
        line += "  no capacitor above 0"
    return line


def extract_cells(out_dirs, mag_dir, magicrc, schematic_path):
    """Extract every cell into its folder ({cell: folder}), one summary line each; the cells that failed."""
    failed = []
    for cell, out_dir in out_dirs.items():
        os.makedirs(out_dir, exist_ok=True)
        try:
            extracted, notes = extract_cell(cell, out_dir, mag_dir, magicrc, schematic_path)
        except (ExtractError, OSError) as error:
            print(f"extract: FAIL: {cell}: {error}", file=sys.stderr)
            failed.append(cell)
            continue
        print(summary(extracted))
        for note in notes:
            print(f"  {cell}: {note}")
    return failed


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wiretrip.extract",
                                     description="extract cells from the kit's Magic views")
    parser.add_argument("--out", default=os.path.join("build", "extracted"))
    parser.add_argument("--mag-dir", required=True)
    parser.add_argument("--magicrc", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    failed = extract_cells({cell: args.out for cell in args.cells}, args.mag_dir, args.magicrc, args.schematic)
    if failed:
        print(f"extract: {len(failed)} of {len(args.cells)} cells failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
