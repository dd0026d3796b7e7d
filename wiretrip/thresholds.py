# ----------------------------------------------------------------------------
# thresholds.py  trip points per pin: the documented precedence and OpenSTA's
# ----------------------------------------------------------------------------
#
# The documented precedence is that of the PDVerse STA Mentor Guide on trip
# points, slew and the extrapolation chain (section Technical Explanation): the
# pin group, the library group of the cell's own library, the first library on
# the link path that defines the attribute, then 20/80 for slew and 50 for
# delay. An invalid slew pair falls back to 5/95 (PDVerse STA Mentor Guide,
# Question 39, section Technical Explanation); an invalid delay threshold falls
# back to 50. Each attribute is resolved on its own.
#
# The OpenSTA column is what OpenSTA 3.1.0 applies, as measured on the cases in
# tests/cases/thresholds/sta: library-level values of the cell's own library
# only, 20/80 and 50 where that library has none, pin-level values ignored, and
# a 0/100 pair used as it stands. Between two libraries it scales a slew by the
# ratio of their slew spans (opensta_slew_ratio).

import os
from dataclasses import dataclass, field

from liberty.parser import parse_liberty

from . import header as headermod
from . import kit as kitmod


class ThresholdError(RuntimeError):
    pass


EDGES = ("rise", "fall")
DELAY_KINDS = ("input", "output")
ATTRIBUTES = headermod.THRESHOLD_KEYS
DEFAULT_DELAY = 50.0
DEFAULT_SLEW = (20.0, 80.0)
FALLBACK_DELAY = 50.0
FALLBACK_SLEW = (5.0, 95.0)


def delay_key(kind, edge):
    return f"{kind}_threshold_pct_{edge}"


def slew_keys(edge):
    return f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"


def default(attribute):
    if attribute.startswith("slew_lower"):
        return DEFAULT_SLEW[0]
    if attribute.startswith("slew_upper"):
        return DEFAULT_SLEW[1]
    return DEFAULT_DELAY


@dataclass(frozen=True)
class Trip:
    """One resolved trip point in percent of the supply, with the source that won."""
    value: float
    source: str


@dataclass
class Cell:
    name: str
    library: str
    directions: dict
    pins: dict                      # pin -> {attribute: percent} set in the pin group
    arcs: list                      # (related pin, pin, input edge, output edge)


@dataclass
class Library:
    name: str
    path: str
    values: dict                    # attribute -> percent set in the library group
    cells: dict = field(default_factory=dict)
    slew_derate: float = 1.0        # slew_derate_from_library, 1 where the library sets none


# ---------------------------------------------------------------- reading
def _number(value, path, where, attribute):
    try:
        number = float(str(value).strip('"'))
    except (TypeError, ValueError):
        raise ThresholdError(f"{path}: {where} {attribute} is not a number: {value!r}") from None
    if number != number or number in (float("inf"), float("-inf")):
        raise ThresholdError(f"{path}: {where} {attribute} is not a finite number: {value!r}")
    return number


def _attributes(group, path, where):
    values = {}
    for attribute in ATTRIBUTES:
        value = group.get(attribute)
        if value is not None:
            values[attribute] = _number(value, path, where, attribute)
    return values


def _edges(sense):
    if sense == "positive_unate":
        return [("rise", "rise"), ("fall", "fall")]
    if sense == "negative_unate":
        return [("rise", "fall"), ("fall", "rise")]
    return [("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")]


def _cell(group, library, path):
    name = str(group.args[0]).strip('"')
    directions, pins, arcs = {}, {}, []
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        directions[pin_name] = str(pin.get("direction", "")).strip('"')
        pins[pin_name] = _attributes(pin, path, f"cell {name} pin {pin_name}")
        for timing in pin.get_groups("timing"):
            related = timing.get("related_pin")
            if related is None:
                raise ThresholdError(f"{path}: cell {name} pin {pin_name} has a timing group without related_pin")
            sense = str(timing.get("timing_sense", "non_unate")).strip('"')
            for related_pin in str(related).strip('"').split():
                for in_edge, out_edge in _edges(sense):
                    arc = (related_pin, pin_name, in_edge, out_edge)
                    if arc not in arcs:
                        arcs.append(arc)
    for related_pin, pin_name, _, _ in arcs:
        if related_pin not in pins:
            raise ThresholdError(f"{path}: cell {name} arc to {pin_name} names a pin {related_pin} it lacks")
    return Cell(name=name, library=library, directions=directions, pins=pins, arcs=sorted(arcs))


def read_library(path, cells=None):
    """Threshold attributes of one Liberty file: the library group and every pin.

    With cells given, only those cell groups are parsed (the kit's files hold
    hundreds of cells)."""
    if not os.path.isfile(path):
        raise ThresholdError(f"{path}: library file not found; no threshold attribute read")
    try:
        text = kitmod.read_text(path)
    except OSError as error:
        raise ThresholdError(f"{path}: library file unreadable ({error}); no threshold attribute read") from None
    try:
        group = headermod.parse(text, cells) if cells else parse_liberty(text)
    except headermod.HeaderError as error:
        raise ThresholdError(f"{path}: Liberty does not parse ({error}); no threshold attribute read") from None
    except Exception as error:
        raise ThresholdError(f"{path}: Liberty does not parse ({str(error).splitlines()[0]}); "
                             f"no threshold attribute read") from None
    if group.group_name != "library" or not group.args:
        raise ThresholdError(f"{path}: no library group; no threshold attribute read")
    name = str(group.args[0]).strip('"')
    library = Library(name=name, path=path, values=_attributes(group, path, "library"))
    derate = group.get("slew_derate_from_library")
    if derate is not None:
        library.slew_derate = _number(derate, path, "library", "slew_derate_from_library")
        if library.slew_derate <= 0:
            raise ThresholdError(f"{path}: library slew_derate_from_library must be positive")
    for cell_group in group.get_groups("cell"):
        cell = _cell(cell_group, name, path)
        library.cells[cell.name] = cell
    return library


def read_libraries(paths):
    if not paths:
        raise ThresholdError("no library given")
    return [read_library(path) for path in paths]


# ---------------------------------------------------------------- resolving
def find_cell(libraries, name):
    """The library and cell that linking binds name to: the first on the link path."""
    for library in libraries:
        if name in library.cells:
            return library, library.cells[name]
    raise ThresholdError(f"cell {name} is in none of {', '.join(lib.path for lib in libraries)}")


def _pin(cell, pin):
    if pin not in cell.pins:
        raise ThresholdError(f"cell {cell.name} has no pin {pin}")
    return cell.pins[pin]


def _winner(libraries, library, cell, pin, attribute):
    pin_values = _pin(cell, pin)
    if attribute in pin_values:
        return Trip(pin_values[attribute], "pin")
    if attribute in library.values:
        return Trip(library.values[attribute], "library")
    for other in libraries:
        if attribute in other.values:
            return Trip(other.values[attribute], f"link:{other.name}")
    return Trip(default(attribute), "default")


def valid_pct(value):
    return 0.0 < value < 100.0


def valid_pair(lower, upper):
    return valid_pct(lower) and valid_pct(upper) and lower < upper


def resolve_pin(libraries, cell_name, pin, library=None):
    """Every trip-point attribute of one pin, each resolved on its own.

    library, when given, is the library the instance is bound to (replace_cell); otherwise the
    cell belongs to the first library on the link path that holds it."""
    if library is None:
        library, cell = find_cell(libraries, cell_name)
    elif cell_name in library.cells:
        cell = library.cells[cell_name]
    else:
        raise ThresholdError(f"cell {cell_name} is not in {library.path}")
    trips = {attribute: _winner(libraries, library, cell, pin, attribute) for attribute in ATTRIBUTES}
    for kind in DELAY_KINDS:
        for edge in EDGES:
            key = delay_key(kind, edge)
            if not valid_pct(trips[key].value):
                trips[key] = Trip(FALLBACK_DELAY, "fallback")
    for edge in EDGES:
        lower, upper = slew_keys(edge)
        if not valid_pair(trips[lower].value, trips[upper].value):
            trips[lower] = Trip(FALLBACK_SLEW[0], "fallback")
            trips[upper] = Trip(FALLBACK_SLEW[1], "fallback")
    return trips


def resolve_cell(libraries, cell_name):
    _, cell = find_cell(libraries, cell_name)
    return {pin: resolve_pin(libraries, cell_name, pin) for pin in sorted(cell.pins)}


def opensta_pin(libraries, cell_name, pin):
    """What OpenSTA 3.1.0 applies at one pin: the own library's group values or its defaults."""
    library, cell = find_cell(libraries, cell_name)
    _pin(cell, pin)
    return {attribute: library.values.get(attribute, default(attribute)) for attribute in ATTRIBUTES}


def library_span(library, edge):
    """OpenSTA's slew span of a library for one edge, in percent."""
    lower, upper = slew_keys(edge)
    return library.values.get(upper, DEFAULT_SLEW[1]) - library.values.get(lower, DEFAULT_SLEW[0])


def opensta_slew_ratio(driver, load, edge):
    """Factor by which OpenSTA scales a slew handed from a driver library to a load library."""
    if driver is load:
        return 1.0
    span = library_span(driver, edge)
    if span == 0:
        raise ThresholdError(f"{driver.path}: slew span for {edge} is zero")
    return library_span(load, edge) / span


def resolved_slew_ratio(driver_trips, load_trips, edge):
    """Factor between a ramp's slew at the driver pin's resolved pair and at the load pin's."""
    lower, upper = slew_keys(edge)
    driver_span = driver_trips[upper].value - driver_trips[lower].value
    return (load_trips[upper].value - load_trips[lower].value) / driver_span


# ---------------------------------------------------------------- rows
def _source(trips, keys):
    sources = [trips[key].source for key in keys]
    return sources[0] if len(set(sources)) == 1 else "/".join(sources)


def arc_rows(libraries, cell_names=None):
    """One row per arc, in link order of the cells, with resolved and OpenSTA values."""
    names = []
    for library in libraries:
        for name in sorted(library.cells):
            if name not in names and (cell_names is None or name in cell_names):
                names.append(name)
    for name in cell_names or ():
        find_cell(libraries, name)
    rows = []
    for name in names:
        library, cell = find_cell(libraries, name)
        resolved = resolve_cell(libraries, name)
        applied = {pin: opensta_pin(libraries, name, pin) for pin in cell.pins}
        for related, pin, in_edge, out_edge in cell.arcs:
            keys = {"delay_in": (related, [delay_key("input", in_edge)]),
                    "delay_out": (pin, [delay_key("output", out_edge)]),
                    "slew_in": (related, list(slew_keys(in_edge))),
                    "slew_out": (pin, list(slew_keys(out_edge)))}
            row = {"cell": name, "library": library.name, "related_pin": related, "pin": pin,
                   "in_edge": in_edge, "out_edge": out_edge}
            for column, (at, attributes) in keys.items():
                row[column] = tuple(resolved[at][key].value for key in attributes)
                row[column + "_source"] = _source(resolved[at], attributes)
                row["sta_" + column] = tuple(applied[at][key] for key in attributes)
            row["differs"] = any(row[column] != row["sta_" + column] for column in keys)
            rows.append(row)
    return rows


def _pct(values):
    return "/".join(f"{value:g}" for value in values)


def format_rows(rows):
    head = (f"{'cell':<24} {'from':<4} {'to':<4} {'edges':<9} "
            f"{'delay in':<8} {'source':<14} {'delay out':<9} {'source':<14} "
            f"{'slew in':<9} {'source':<16} {'slew out':<9} {'source':<16} "
            f"{'OpenSTA delay':<13} {'slew in':<9} {'slew out':<9} differs")
    lines = [head]
    for row in rows:
        edges = f"{row['in_edge']}>{row['out_edge']}"
        lines.append(
            f"{row['cell']:<24} {row['related_pin']:<4} {row['pin']:<4} {edges:<9} "
            f"{_pct(row['delay_in']):<8} {row['delay_in_source']:<14} "
            f"{_pct(row['delay_out']):<9} {row['delay_out_source']:<14} "
            f"{_pct(row['slew_in']):<9} {row['slew_in_source']:<16} "
            f"{_pct(row['slew_out']):<9} {row['slew_out_source']:<16} "
            f"{_pct(row['sta_delay_in'] + row['sta_delay_out']):<13} "
            f"{_pct(row['sta_slew_in']):<9} {_pct(row['sta_slew_out']):<9} "
            f"{'*' if row['differs'] else '-'}")
    differ = sum(row["differs"] for row in rows)
    lines.append(f"{len(rows)} arcs; {differ} where OpenSTA 3.1.0 applies other trip points than the documented "
                 f"precedence (marked *)")
    return "\n".join(lines)
