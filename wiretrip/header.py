# ----------------------------------------------------------------------------
# header.py  shipped Liberty header, index grids and reference tables
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

import numpy as np
from liberty.parser import parse_liberty

from . import kit as kitmod


class HeaderError(RuntimeError):
    pass


THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
)
UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
             "pulling_resistance_unit")


# ---------------------------------------------------------------- units
_EXPONENT = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0}
_TIME_UNIT = re.compile(r"(\d+(?:\.\d*)?)\s*([fpnum]?)s", re.IGNORECASE)
_CAP_UNIT = re.compile(r"([fpnum]?)f", re.IGNORECASE)


def unit_scales(time_unit, capacitive_load_unit, source):
    """Picoseconds per time unit and femtofarads per capacitance unit of a Liberty library, from
    its time_unit such as "1ns" and its capacitive_load_unit pair such as (1, pf)."""
    for key, value in (("time_unit", time_unit), ("capacitive_load_unit", capacitive_load_unit)):
        if value is None:
            raise HeaderError(f"{source}: header lacks its {key}")

    time = _TIME_UNIT.fullmatch(str(time_unit).strip('" '))
    if not time:
        raise HeaderError(f"{source}: unreadable time_unit {time_unit!r}")
    pair = isinstance(capacitive_load_unit, (list, tuple)) and len(capacitive_load_unit) == 2
    cap = _CAP_UNIT.fullmatch(str(capacitive_load_unit[1]).strip('" ')) if pair else None
    try:
        cap_value = float(capacitive_load_unit[0]) if cap else None
    except (TypeError, ValueError):
        cap = None
    if not cap:
        raise HeaderError(f"{source}: unreadable capacitive_load_unit {capacitive_load_unit!r}")

    picoseconds = round(float(time.group(1)) * 10.0 ** (_EXPONENT[time.group(2).lower()] + 12), 12)
    femtofarads = round(cap_value * 10.0 ** (_EXPONENT[cap.group(1).lower()] + 15), 12)
    if not 0 < picoseconds < math.inf or not 0 < femtofarads < math.inf:
        raise HeaderError(f"{source}: time_unit {time_unit!r} or capacitive_load_unit "
                          f"{capacitive_load_unit!r} is not positive")
    return picoseconds, femtofarads


@dataclass
class Header:
    """Library-level attributes that the measurement and the writer need."""
    source: str
    thresholds: dict
    slew_derate: float
    units: dict
    time_to_ps: float
    capacitance_to_ff: float
    nom_voltage: float
    nom_temperature: float
    raw_units: dict = field(default_factory=dict)

    @property
    def time_scale(self):
        """Seconds per time unit."""
        return self.time_to_ps / 1e12

    @property
    def cap_scale(self):
        """Farads per capacitance unit."""
        return self.capacitance_to_ff / 1e15

    def delay_pct(self, pin_kind, edge):
        return self.thresholds[f"{pin_kind}_threshold_pct_{edge}"]

    def slew_pcts(self, edge):
        return (self.thresholds[f"slew_lower_threshold_pct_{edge}"],
                self.thresholds[f"slew_upper_threshold_pct_{edge}"])

    def full_swing(self, slew, edge):
        """Ramp time from rail to rail whose threshold-to-threshold time is slew."""
        lower, upper = self.slew_pcts(edge)
        return ramp_full_swing(slew, self.slew_derate, lower, upper)


def ramp_full_swing(slew, slew_derate, lower, upper):
    """Rail-to-rail time of a straight ramp whose time from lower to upper percent,
    divided by slew_derate_from_library, is slew (same unit as slew)."""
    return slew * slew_derate / ((upper - lower) / 100.0)


def split_groups(text, names):
    """The header text and the text of each named cell group."""
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not first:
        raise HeaderError("no cell group found")
    header = text[:first.start()]
    cells = {}
    for name in names:
        match = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{", text, re.MULTILINE)
        if not match:
            raise HeaderError(f"cell {name} not found")
        depth = 0
        for position in range(match.end() - 1, len(text)):
            char = text[position]
            if char == "{":
                depth += 1
            elif char == "}":
                depth -= 1
                if depth == 0:
                    break
        else:
            raise HeaderError(f"cell {name} is not closed")
        cells[name] = text[match.start():position + 1]
    return header, cells


def parse(text, names=()):
    header, cells = split_groups(text, names)
    try:
        return parse_liberty(header + "\n".join(cells.values()) + "\n}\n")
    except Exception as error:
        raise HeaderError(f"liberty-parser failed: {error}") from error


def read_header(library, source="<text>"):
    values = {}
    for key in THRESHOLD_KEYS + ("slew_derate_from_library", "nom_voltage", "nom_temperature"):
        value = library.get(key)
        if value is None:
            raise HeaderError(f"{source}: header has no {key}")
        try:
            values[key] = float(value)
        except (TypeError, ValueError):
            raise HeaderError(f"{source}: {key} is not a number: {value!r}") from None
    for key in THRESHOLD_KEYS:
        if not 0.0 < values[key] < 100.0:
            raise HeaderError(f"{source}: {key} = {values[key]} lies outside 0 to 100")
    for edge in ("rise", "fall"):
        if values[f"slew_lower_threshold_pct_{edge}"] >= values[f"slew_upper_threshold_pct_{edge}"]:
            raise HeaderError(f"{source}: slew thresholds for {edge} are not lower below upper")
    if values["slew_derate_from_library"] <= 0:
        raise HeaderError(f"{source}: slew_derate_from_library must be positive")

    cap = library.get("capacitive_load_unit")
    time_to_ps, capacitance_to_ff = unit_scales(library.get("time_unit"), cap, source)
    raw_units = {}
    for key in UNIT_KEYS:
        value = library.get(key)
        if value is None:
            raise HeaderError(f"{source}: header has no {key}")
        raw_units[key] = str(value).strip('"')
    raw_units["capacitive_load_unit"] = (float(cap[0]), str(cap[1]).strip('"'))

    return Header(
        source=source,
        thresholds={key: values[key] for key in THRESHOLD_KEYS},
        slew_derate=values["slew_derate_from_library"],
        units={key: raw_units[key] for key in raw_units},
        time_to_ps=time_to_ps,
        capacitance_to_ff=capacitance_to_ff,
        nom_voltage=values["nom_voltage"],
        nom_temperature=values["nom_temperature"],
        raw_units=raw_units,
    )


def read_header_text(text, source="<text>"):
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    header = text[:first.start()] if first else text.rstrip().rstrip("}")
    try:
        library = parse_liberty(header + "\n}\n")
    except Exception as error:
        raise HeaderError(f"{source}: liberty-parser failed: {error}") from error
    return read_header(library, source)


# ---------------------------------------------------------------- shipped cell
def _array(group, key):
    value = group[key]
    if value is None:
        raise HeaderError(f"table {group.group_name} has no {key}")
    text = value[0] if isinstance(value, list) else value
    return np.array([float(item) for item in str(text).strip('"').split(",")])


@dataclass
class ShippedCell:
    name: str
    area: float
    functions: dict
    inputs: list
    slews: np.ndarray
    loads: np.ndarray
    tables: dict
    grids: dict = field(default_factory=dict)


def read_cell(path, name):
    """Header, grids, functions and reference tables of one shipped cell.

    Each output keeps the grid of its own tables; slews and loads are those of the
    first output by name."""
    library = parse(kitmod.read_text(path), [name])
    header = read_header(library, path)
    cell = library.get_group("cell", name)
    functions = {}
    inputs = []
    tables = {}
    grids = {}
    for pin in cell.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        direction = str(pin["direction"]).strip('"')
        if direction == "input":
            inputs.append(pin_name)
            continue
        if direction != "output":
            continue
        functions[pin_name] = str(pin["function"]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            when = timing["when"]
            when = str(when).strip('"') if when is not None else None
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for table in timing.get_groups(kind):
                    slews = _array(table, "index_1")
                    loads = _array(table, "index_2")
                    if kind == "cell_rise":
                        grids.setdefault(pin_name, set()).add((tuple(slews), tuple(loads)))
                    tables[(pin_name, related, when, kind)] = (slews, loads, table.get_array("values"))
    if not grids:
        raise HeaderError(f"{path}: cell {name} has no cell_rise table")
    for pin_name, found in sorted(grids.items()):
        if len(found) != 1:
            raise HeaderError(f"{path}: cell {name} has cell_rise tables on different grids at output {pin_name}")
    grids = {pin_name: tuple(np.array(axis) for axis in next(iter(found))) for pin_name, found in grids.items()}
    slews, loads = grids[sorted(grids)[0]]
    return header, ShippedCell(name=name, area=float(cell["area"]), functions=functions,
                               inputs=sorted(inputs), slews=slews, loads=loads, tables=tables, grids=grids)
