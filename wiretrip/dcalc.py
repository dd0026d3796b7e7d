# ----------------------------------------------------------------------------
# dcalc.py  read OpenSTA's report_dcalc output, one record per arc and edge
# ----------------------------------------------------------------------------
#
# Every line of the report must be one that OpenSTA 3.1.0 writes for an NLDM
# arc; any other line is an error, so a changed format cannot pass unread.
#
# OpenSTA prints the lookups, Delay and Slew in the units of the cell's own
# library, whatever set_cmd_units says, and Driver waveform slew in the command
# units. The reader scales the former by the library header's units into ps and
# fF, and fails an arc whose Driver waveform slew is not its Slew in ps, so a run
# whose command time unit is not ps cannot pass.

import gzip
import re
from dataclasses import dataclass

from liberty.parser import parse_liberty

from . import header as headermod


class DcalcError(RuntimeError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EDGE = {"^": "rise", "v": "fall"}

_HEADER = {
    "library": re.compile(r"Library: (\S+)$"),
    "cell": re.compile(r"Cell: (\S+)$"),
    "sense": re.compile(r"Arc sense: (\S+)$"),
    "type": re.compile(r"Arc type: (\S+)$"),
}
_ARC = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])$")
_SLEW_AXIS = re.compile(rf"------- input_net_transition = ({NUMBER})$")
_LOAD_AXIS = re.compile(rf"\|\s+total_output_net_capacitance = ({NUMBER})$")
_RESULT = re.compile(rf"(Table value|PVT scale factor|Delay|Slew) = ({NUMBER})$")
_DRIVER = re.compile(rf"Driver waveform slew = ({NUMBER})$")
DRIVER_RELATIVE = 1e-5      # of the slew, between the printed Slew and the driver waveform
_IGNORED = [
    re.compile(rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}$"),
    re.compile(rf"\|(\s+{NUMBER})+$"),                       # index_2 row of the printed table
    re.compile(r"v\s+-+$"),
    re.compile(rf"{NUMBER} \|(\s+{NUMBER})+$"),               # printed table row
    re.compile(r"\.+$"),
    re.compile(rf"Pi model C2={NUMBER} Rpi={NUMBER} C1={NUMBER}, Ceff={NUMBER}$"),   # with parasitics
]


# ---------------------------------------------------------------- library units
@dataclass(frozen=True)
class Units:
    """A library's picoseconds per time unit and femtofarads per capacitance unit."""
    time_to_ps: float
    capacitance_to_ff: float


def read_units(path):
    """Library name and Units of one Liberty file, from the header before its first cell."""
    lines = []
    cell = False
    try:
        opener = gzip.open if path.endswith(".gz") else open
        with opener(path, "rt") as handle:
            for line in handle:
                if re.match(r"\s*cell\s*\(", line):
                    cell = True
                    break
                lines.append(line)
    except OSError as error:
        raise DcalcError(f"{path}: library unreadable ({error})") from None
    header = "".join(lines) if cell else "".join(lines).rstrip().rstrip("}")
    try:
        library = parse_liberty(header + "\n}\n")
    except Exception as error:
        raise DcalcError(f"{path}: library header not parsed ({error})") from None
    name = str(library.args[0]).strip('"') if library.args else ""
    if not name:
        raise DcalcError(f"{path}: header lacks its name")
    return name, header_units(library, path)


def header_units(library, source):
    """Units of a parsed Liberty library group, from its time_unit and capacitive_load_unit."""
    try:
        return Units(*headermod.unit_scales(library.get("time_unit"), library.get("capacitive_load_unit"), source))
    except headermod.HeaderError as error:
        raise DcalcError(str(error)) from None


def library_units(paths):
    """{library name: Units} of the Liberty files that one OpenSTA run read."""
    units = {}
    for path in paths:
        name, found = read_units(path)
        if units.setdefault(name, found) != found:
            raise DcalcError(f"{path}: library {name} is read twice with different units")
    if not units:
        raise DcalcError("no library given for the units of report_dcalc")
    return units


# ---------------------------------------------------------------- report
@dataclass
class Arc:
    """One arc and edge pair of report_dcalc: the lookups behind its delay and slew, in ps and fF."""
    library: str
    cell: str
    sense: str
    from_pin: str
    from_edge: str
    to_pin: str
    to_edge: str
    delay_slew: float        # input_net_transition of the delay lookup
    delay_load: float        # total_output_net_capacitance of the delay lookup
    delay: float
    slew_slew: float
    slew_load: float
    slew: float
    arc_set: int             # 0-based place of the arc's timing group in the report


def _half_step(number):
    """Half the last printed decimal of a number as OpenSTA wrote it."""
    mantissa = number.lower().split("e")[0]
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    return 0.5 * 10.0 ** -decimals


def parse(text, units, source="<report_dcalc>"):
    """Every arc record of one report_dcalc output, in ps and fF.

    units: library_units() of the libraries of the run; a library the report names
    without an entry there is an error."""
    if not units:
        raise DcalcError(f"{source}: no library units given, so the report's figures have no unit")
    arcs = []
    head = {}
    current = None
    axis = {}
    sets = -1
    scale = None
    printed_slew = None

    def fail(number, line, why):
        raise DcalcError(f"{source} line {number}: {why}: {line!r}")

    def close(number):
        if current is None:
            return
        missing = [name for key, name in (("delay", "delay"), ("slew", "slew"), ("driver", "driver waveform slew"))
                   if key not in current]
        if missing:
            raise DcalcError(f"{source} line {number}: arc {current['from_pin']} -> {current['to_pin']} "
                             f"has no {' and no '.join(missing)}")
        current.pop("driver")
        arcs.append(Arc(**current))

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        matched = False
        for key, pattern in _HEADER.items():
            match = pattern.match(line)
            if match:
                close(number)
                current = None
                if key == "library":
                    head = {}
                    sets += 1
                    if match.group(1) not in units:
                        fail(number, line, f"library {match.group(1)} has no known units")
                    scale = units[match.group(1)]
                head[key] = match.group(1)
                matched = True
                break
        if matched:
            continue
        match = _ARC.match(line)
        if match:
            close(number)
            missing = [key for key in ("library", "cell", "sense") if key not in head]
            if missing:
                fail(number, line, f"arc without {', '.join(missing)}")
            current = {"library": head["library"], "cell": head["cell"], "sense": head["sense"], "arc_set": sets,
                       "from_pin": match.group(1), "from_edge": EDGE[match.group(2)],
                       "to_pin": match.group(3), "to_edge": EDGE[match.group(4)]}
            axis = {}
            continue
        match = _SLEW_AXIS.match(line)
        if match:
            if current is None:
                fail(number, line, "lookup outside an arc")
            axis = {"slew": float(match.group(1)) * scale.time_to_ps}
            continue
        match = _LOAD_AXIS.match(line)
        if match:
            if "slew" not in axis:
                fail(number, line, "load axis without a slew axis")
            axis["load"] = float(match.group(1)) * scale.capacitance_to_ff
            continue
        match = _RESULT.match(line)
        if match:
            if current is None:
                fail(number, line, "result outside an arc")
            name, value = match.group(1), float(match.group(2))
            if name in ("Delay", "Slew"):
                kind = name.lower()
                if kind in current:
                    fail(number, line, f"second {kind} in one arc")
                if "load" not in axis:
                    fail(number, line, f"{kind} without its input_net_transition and load")
                current[kind] = value * scale.time_to_ps
                current[f"{kind}_slew"] = axis["slew"]
                current[f"{kind}_load"] = axis["load"]
                axis = {}
                if kind == "slew":
                    printed_slew = match.group(2)
            continue
        match = _DRIVER.match(line)
        if match:
            if current is None or "slew" not in current:
                fail(number, line, "Driver waveform slew of an arc that has no slew")
            if "driver" in current:
                fail(number, line, "second driver waveform slew in one arc")
            driver = float(match.group(1))
            # OpenSTA works the driver waveform out apart from the printed Slew, and the two were
            # measured 1.1e-6 apart (sky130 xor2_1 at 1.5 ns: 0.462588 ns against 462.587494 ps),
            # so 1e-5 of the slew is allowed beside the printing steps; a unit is a factor of 1000
            bound = (_half_step(printed_slew) * scale.time_to_ps + _half_step(match.group(1))
                     + DRIVER_RELATIVE * abs(driver))
            if abs(driver - current["slew"]) > bound:
                fail(number, line, f"Driver waveform slew, printed in the command units, is not the arc's "
                                   f"Slew of {current['slew']:.6f} ps: the run's command units are not ps "
                                   f"(set_cmd_units -time ps missing?)")
            current["driver"] = driver
            continue
        if any(pattern.match(line) for pattern in _IGNORED):
            continue
        fail(number, line, "line not understood")
    close(len(text.splitlines()))
    if not arcs:
        raise DcalcError(f"{source}: no arc found")
    return arcs


def read(path, units):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DcalcError(f"{path}: report_dcalc output unreadable ({error})") from None
    return parse(text, units, path)


def find(arcs, from_edge, to_edge=None):
    """The one arc of a stage whose input edge (and output edge, when given) match."""
    found = [arc for arc in arcs if arc.from_edge == from_edge and (to_edge is None or arc.to_edge == to_edge)]
    if len(found) != 1:
        raise DcalcError(f"{len(found)} arcs with input edge {from_edge}"
                         f"{'' if to_edge is None else ' and output edge ' + to_edge}, expected one")
    return found[0]
