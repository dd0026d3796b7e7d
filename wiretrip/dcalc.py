# ----------------------------------------------------------------------------
# dcalc.py  read OpenSTA's report_dcalc output, one record per arc and edge
# ----------------------------------------------------------------------------
#
# Every line of the report must be one that OpenSTA 3.1.0 writes for an NLDM
# arc; any other line is an error, so a changed format cannot pass unread.

import re
from dataclasses import dataclass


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
_RESULT = re.compile(rf"(Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = ({NUMBER})$")
_IGNORED = [
    re.compile(rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}$"),
    re.compile(rf"\|(\s+{NUMBER})+$"),                       # index_2 row of the printed table
    re.compile(r"v\s+-+$"),
    re.compile(rf"{NUMBER} \|(\s+{NUMBER})+$"),               # printed table row
    re.compile(r"\.+$"),
    re.compile(rf"Pi model C2={NUMBER} Rpi={NUMBER} C1={NUMBER}, Ceff={NUMBER}$"),   # with parasitics
]


@dataclass
class Arc:
    """One arc and edge pair of report_dcalc: the lookups behind its delay and slew."""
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


def parse(text, source="<report_dcalc>"):
    """Every arc record of one report_dcalc output."""
    arcs = []
    head = {}
    current = None
    axis = {}
    sets = -1

    def fail(number, line, why):
        raise DcalcError(f"{source} line {number}: {why}: {line!r}")

    def close(number):
        if current is None:
            return
        missing = [key for key in ("delay", "slew") if key not in current]
        if missing:
            raise DcalcError(f"{source} line {number}: arc {current['from_pin']} -> {current['to_pin']} "
                             f"has no {' and no '.join(missing)}")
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
            axis = {"slew": float(match.group(1))}
            continue
        match = _LOAD_AXIS.match(line)
        if match:
            if "slew" not in axis:
                fail(number, line, "load axis without a slew axis")
            axis["load"] = float(match.group(1))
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
                current[kind] = value
                current[f"{kind}_slew"] = axis["slew"]
                current[f"{kind}_load"] = axis["load"]
                axis = {}
            continue
        if any(pattern.match(line) for pattern in _IGNORED):
            continue
        fail(number, line, "line not understood")
    close(len(text.splitlines()))
    if not arcs:
        raise DcalcError(f"{source}: no arc found")
    return arcs


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DcalcError(f"{path}: report_dcalc output unreadable ({error})") from None
    return parse(text, path)


def find(arcs, from_edge, to_edge=None):
    """The one arc of a stage whose input edge (and output edge, when given) match."""
    found = [arc for arc in arcs if arc.from_edge == from_edge and (to_edge is None or arc.to_edge == to_edge)]
    if len(found) != 1:
        raise DcalcError(f"{len(found)} arcs with input edge {from_edge}"
                         f"{'' if to_edge is None else ' and output edge ' + to_edge}, expected one")
    return found[0]
