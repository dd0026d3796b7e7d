# ----------------------------------------------------------------------------
# chains.py  chain definitions, their Verilog and SPEF, and the trip-point copy
# ----------------------------------------------------------------------------
#
# A chain is a line of 3 to 8 cells. Each stage passes the signal from its
# driven input to one output, with every other input tied to 0 or 1. Each
# stage's load is the lumped capacitance of its output net beside the next
# stage's pin; the last stage's load is set on the output port (set_load).
# Every net is written to SPEF with a 1 mOhm *RES from the driver to each load
# pin and port as well as its *CAP (design review DR-9).

import math
import os
import random
import re
import tomllib
from dataclasses import dataclass, field

from . import header as headermod
from . import kit as kitmod
from . import logic

MIN_STAGES = 3
MAX_STAGES = 8
WIRE_RES = 0.001            # ohm, driver to each load pin and port
INPUT_PORT = "chain_in"
OUTPUT_PORT = "chain_out"
COPY_LIBRARY = "tripcopy"


class ChainError(RuntimeError):
    pass


@dataclass
class Stage:
    cell: str
    input: str
    output: str
    ties: dict
    load: float
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    function: str = ""
    other_load: float = None     # fF on each other output's net; None: the path output's total load

    @property
    def other_outputs(self):
        return [pin for pin in self.outputs if pin != self.output]

    def sense(self):
        """positive_unate or negative_unate of the driven input under the ties."""
        function = logic.Function(self.function)
        low = function({**self.ties, self.input: 0})
        high = function({**self.ties, self.input: 1})
        return "positive_unate" if high > low else "negative_unate"


@dataclass
class Chain:
    name: str
    corner: str
    range: str                   # "in" or "overrun"
    ci: bool
    input_slew: float            # ps, set_input_transition on the input port
    stages: list
    trip_copy: int = 0           # 1-based stage moved onto the trip-point copy, 0 for none
    overrun_on: str = ""         # path edges that overrun: rise, fall or both ("" when not named)

    @property
    def overrun_edges(self):
        return {"rise": ("rise",), "fall": ("fall",), "both": ("rise", "fall")}.get(self.overrun_on, ())

    def instance(self, number):
        return f"u{number}"

    def net(self, number):
        """Output net of stage number (1-based)."""
        return OUTPUT_PORT if number == len(self.stages) else f"n{number}"

    def input_net(self, number):
        return INPUT_PORT if number == 1 else f"n{number - 1}"

    def other_net(self, number, pin):
        return f"u{number}_{pin}"

    @property
    def output_load(self):
        return self.stages[-1].load

    def cells(self):
        return sorted({stage.cell for stage in self.stages})


# ---------------------------------------------------------------- reading
_PINS = {}


def cell_pins(name, corner_name, kit=None):
    """Inputs and output functions of a kit cell, from its shipped Liberty."""
    base, flavour = kitmod.split_name(name)
    corner = kitmod.corner(corner_name)
    key = (name, corner.process)
    if key not in _PINS:
        kit = kit or kitmod.for_corner(corner_name)
        _, shipped = headermod.read_cell(kit.liberty(base, flavour, corner.process), name)
        _PINS[key] = (list(shipped.inputs), dict(shipped.functions))
    return _PINS[key]


def _number(value, what, chain):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChainError(f"chain {chain}: {what} is not a number: {value!r}")
    return float(value)


def _stage(raw, number, name, corner, kit):
    where = f"chain {name} stage {number}"
    if not isinstance(raw, dict):
        raise ChainError(f"{where}: not a table")
    unknown = set(raw) - {"cell", "input", "output", "ties", "load", "other_load"}
    if unknown:
        raise ChainError(f"{where}: unknown keys {sorted(unknown)}")
    cell = raw.get("cell")
    if cell not in kitmod.all_names():
        raise ChainError(f"{where}: unknown cell {cell!r}")
    if kitmod.kit_of(cell) != kitmod.kit_of(corner):
        raise ChainError(f"{where}: {cell} is a cell of kit {kitmod.kit_of(cell)}, and corner {corner} "
                         f"is of kit {kitmod.kit_of(corner)}")
    inputs, functions = cell_pins(cell, corner, kit)
    driven = raw.get("input")
    if driven not in inputs:
        raise ChainError(f"{where}: {cell} has no input {driven!r} (inputs {', '.join(inputs)})")
    outputs = sorted(functions)
    output = raw.get("output", outputs[0] if len(outputs) == 1 else None)
    if output not in functions:
        raise ChainError(f"{where}: {cell} needs an output from {', '.join(outputs)}, not {output!r}")
    ties = raw.get("ties", {})
    if not isinstance(ties, dict):
        raise ChainError(f"{where}: ties is not a table")
    expected = set(inputs) - {driven}
    if set(ties) != expected:
        raise ChainError(f"{where}: ties {sorted(ties)} must name the side inputs {sorted(expected)}")
    for pin, value in ties.items():
        if value not in (0, 1) or isinstance(value, bool):
            raise ChainError(f"{where}: tie {pin} = {value!r} is not 0 or 1")
    load = _number(raw.get("load"), f"stage {number} load", name)
    if load < 0:
        raise ChainError(f"{where}: negative load {load:g} fF")
    other_load = None
    if "other_load" in raw:
        if len(outputs) < 2:
            raise ChainError(f"{where}: {cell} has one output, so other_load has no net to load")
        other_load = _number(raw["other_load"], f"stage {number} other_load", name)
        if other_load < 0:
            raise ChainError(f"{where}: negative other_load {other_load:g} fF")
    stage = Stage(cell=cell, input=driven, output=output, ties=dict(ties), load=load, inputs=inputs,
                  outputs=outputs, function=functions[output], other_load=other_load)
    function = logic.Function(stage.function)
    if function({**ties, driven: 0}) == function({**ties, driven: 1}):
        raise ChainError(f"{where}: {cell} {driven} does not reach {output} with ties {ties}")
    return stage


def parse(data, kit=None, source="chains.toml"):
    chains = []
    raw_chains = data.get("chain")
    if not isinstance(raw_chains, list) or not raw_chains:
        raise ChainError(f"{source}: no [[chain]] entries")
    expanded = []
    for raw in raw_chains:
        name = raw.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z]\w*", name):
            raise ChainError(f"{source}: chain name {name!r} is not an identifier")
        unknown = set(raw) - {"name", "corner", "corners", "range", "overrun_on", "ci", "input_slew", "stages",
                              "trip_copy"}
        if unknown:
            raise ChainError(f"chain {name}: unknown keys {sorted(unknown)}")
        if "corners" not in raw:
            expanded.append((name, raw, raw.get("corner"), raw.get("range"), raw.get("overrun_on", "")))
            continue
        # one definition at several corners: NAME_CORNER, with a range mark per corner
        corners, marks, edges = raw["corners"], raw.get("range"), raw.get("overrun_on", {})
        if "corner" in raw or not isinstance(corners, list) or not corners:
            raise ChainError(f"chain {name}: corners must be a list, without corner")
        if not isinstance(marks, dict) or set(marks) != set(corners):
            raise ChainError(f"chain {name}: range must give a mark for each of its corners")
        if not isinstance(edges, dict) or not set(edges) <= set(corners):
            raise ChainError(f"chain {name}: overrun_on must be a table of its corners")
        for corner in corners:
            expanded.append((f"{name}_{corner}", raw, corner, marks[corner], edges.get(corner, "")))
    for name, raw, corner, mark, overrun_on in expanded:
        if any(chain.name == name for chain in chains):
            raise ChainError(f"chain {name}: defined twice")
        if corner not in kitmod.CORNERS:
            raise ChainError(f"chain {name}: unknown corner {corner!r}")
        if mark not in ("in", "overrun"):
            raise ChainError(f"chain {name}: range must be 'in' or 'overrun', not {mark!r}")
        if overrun_on not in ("", "rise", "fall", "both"):
            raise ChainError(f"chain {name}: overrun_on must be rise, fall or both, not {overrun_on!r}")
        if overrun_on and mark != "overrun":
            raise ChainError(f"chain {name}: overrun_on {overrun_on} on a chain marked {mark}")
        stages = raw.get("stages")
        if not isinstance(stages, list) or not MIN_STAGES <= len(stages) <= MAX_STAGES:
            count = len(stages) if isinstance(stages, list) else 0
            raise ChainError(f"chain {name}: {count} stages; a chain has {MIN_STAGES} to {MAX_STAGES}")
        input_slew = _number(raw.get("input_slew"), "input_slew", name)
        if input_slew <= 0:
            raise ChainError(f"chain {name}: input_slew must be positive")
        trip_copy = raw.get("trip_copy", 0)
        if trip_copy not in range(0, len(stages) + 1) or isinstance(trip_copy, bool):
            raise ChainError(f"chain {name}: trip_copy {trip_copy!r} names no stage")
        chains.append(Chain(name=name, corner=corner, range=mark, ci=bool(raw.get("ci", False)),
                            input_slew=input_slew,
                            stages=[_stage(stage, number, name, corner, kit)
                                    for number, stage in enumerate(stages, 1)],
                            trip_copy=trip_copy, overrun_on=overrun_on))
    return chains


def load(path, kit=None):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ChainError(f"{path}: unreadable ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ChainError(f"{path}: not TOML ({error})") from None
    return parse(data, kit, path)


def load_all(paths, kit=None):
    """The chains of several files, whose names must not repeat across them."""
    found = []
    for path in paths:
        for chain in load(path, kit):
            if any(other.name == chain.name for other in found):
                raise ChainError(f"{path}: chain {chain.name} is defined in an earlier file too")
            found.append(chain)
    return found


# ---------------------------------------------------------------- Verilog
def verilog(chain):
    lines = [f"// Generated by wiretrip (wiretrip/chains.py) for chain {chain.name} at {chain.corner}",
             f"module {chain.name} ({INPUT_PORT}, {OUTPUT_PORT});",
             f"  input {INPUT_PORT};", f"  output {OUTPUT_PORT};"]
    wires = [chain.net(number) for number in range(1, len(chain.stages))]
    wires += [chain.other_net(number, pin) for number, stage in enumerate(chain.stages, 1)
              for pin in stage.other_outputs]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    for number, stage in enumerate(chain.stages, 1):
        pins = [f".{stage.input}({chain.input_net(number)})"]
        pins += [f".{pin}(1'b{value})" for pin, value in sorted(stage.ties.items())]
        pins += [f".{stage.output}({chain.net(number)})"]
        pins += [f".{pin}({chain.other_net(number, pin)})" for pin in stage.other_outputs]
        lines.append(f"  {stage.cell} {chain.instance(number)} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- SPEF
def receiver_cap(chain, number, pins):
    """Pin capacitance in fF that stage number drives on its path output (0 for the port)."""
    if number == len(chain.stages):
        return 0.0
    following = chain.stages[number]
    return pins[following.cell][following.input]["capacitance"]


def other_output_cap(chain, number, pins):
    """Capacitor on an FAx1 stage's other output: the stage's other_load, or else the path output's
    total load."""
    stage = chain.stages[number - 1]
    if stage.other_load is not None:
        return stage.other_load
    return stage.load + receiver_cap(chain, number, pins)


def spef(chain, pins, c_only=False):
    """SPEF of every net of the chain; pins are the merged library's pin records (read_model, in fF).

    c_only leaves out the *RES sections (the case of design review DR-9)."""
    out = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{chain.name}"', '*DATE "generated"',
           '*VENDOR "wiretrip"', '*PROGRAM "wiretrip chains.py"', '*VERSION "1"',
           '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
           "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
           "*PORTS", f"{INPUT_PORT} I", f"{OUTPUT_PORT} O", ""]

    def net(name, driver, loads, cap):
        out.append(f"*D_NET {name} {cap:.6g}")
        out.append("*CONN")
        for node, kind, cell in [driver] + loads:
            if cell is None:
                out.append(f"*P {node} {kind}")
            else:
                out.append(f"*I {node} {kind} *D {cell}")
        out.append("*CAP")
        out.append(f"1 {driver[0]} {cap:.6g}")
        if loads and not c_only:
            out.append("*RES")
            for number, (node, _, _) in enumerate(loads, 1):
                out.append(f"{number} {driver[0]} {node} {WIRE_RES:g}")
        out.append("*END")
        out.append("")

    first = chain.stages[0]
    net(INPUT_PORT, (INPUT_PORT, "I", None), [(f"u1:{first.input}", "I", first.cell)], 0.0)
    for number, stage in enumerate(chain.stages, 1):
        driver = (f"u{number}:{stage.output}", "O", stage.cell)
        if number < len(chain.stages):
            following = chain.stages[number]
            net(chain.net(number), driver, [(f"u{number + 1}:{following.input}", "I", following.cell)],
                stage.load)
        else:
            # the port load is set with set_load; the net itself carries none
            net(OUTPUT_PORT, driver, [(OUTPUT_PORT, "O", None)], 0.0)
        for pin in stage.other_outputs:
            net(chain.other_net(number, pin), (f"u{number}:{pin}", "O", stage.cell), [],
                other_output_cap(chain, number, pins))
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- trip-point copy
_LIBRARY_SLEW = re.compile(r"^  slew_(lower|upper)_threshold_pct_(rise|fall) : ([^;\n]*);", re.MULTILINE)


def library_slew(merged_text):
    """{edge: (lower, upper)}, the library-level slew pair of a merged library's text, which its tables
    were measured at."""
    found = {}
    for bound, edge, value in _LIBRARY_SLEW.findall(merged_text):
        name = f"slew_{bound}_threshold_pct_{edge}"
        if (bound, edge) in found:
            raise ChainError(f"merged library sets {name} twice at library level")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise ChainError(f"merged library {name} is not a number: {value.strip()!r}")
        found[(bound, edge)] = number
    missing = [f"slew_{bound}_threshold_pct_{edge}" for edge in ("rise", "fall") for bound in ("lower", "upper")
               if (bound, edge) not in found]
    if missing:
        raise ChainError(f"merged library sets no {', '.join(missing)} at library level")
    return {edge: (found[("lower", edge)], found[("upper", edge)]) for edge in ("rise", "fall")}


def _pairs(pairs):
    if pairs["rise"] == pairs["fall"]:
        return "/".join(f"{value:g}" for value in pairs["rise"])
    return ", ".join(f"{edge} " + "/".join(f"{value:g}" for value in pairs[edge]) for edge in ("rise", "fall"))


def trip_copy(merged_text, cell, copy_slew, library_name=COPY_LIBRARY):
    """The merged library under library_name, with copy_slew (the kit's pair) at library level and the
    merged library's own pair on every pin of cell (datasheet section 12).

    OpenSTA converts a slew between two libraries by their library-level spans alone, so a copy_slew
    whose span equals the merged library's on either edge is refused: it would convert nothing."""
    text, count = re.subn(r"^library \(\w+\)", f"library ({library_name})", merged_text, count=1,
                          flags=re.MULTILINE)
    if count != 1:
        raise ChainError("merged library has no library group")
    own = library_slew(text)
    lower, upper = copy_slew
    if not 0 < lower < upper < 100:
        raise ChainError(f"trip-point copy's library-level slew pair {lower:g}/{upper:g} is not a valid pair")
    for edge, (own_lower, own_upper) in own.items():
        if (lower, upper) == (own_lower, own_upper):
            raise ChainError(f"trip-point copy's library-level slew pair {lower:g}/{upper:g} is the merged "
                             f"library's own on {edge}, so OpenSTA would convert no slew at the copied stage")
        if math.isclose(upper - lower, own_upper - own_lower, rel_tol=1e-9):
            raise ChainError(f"trip-point copy's library-level slew pair {lower:g}/{upper:g} spans as much as the "
                             f"merged library's {own_lower:g}/{own_upper:g} on {edge}, so OpenSTA would convert "
                             f"no slew at the copied stage")

    def library_level(found):
        bound, edge = found[1], found[2]
        return f"  slew_{bound}_threshold_pct_{edge} : {lower if bound == 'lower' else upper:g};"

    text = _LIBRARY_SLEW.sub(library_level, text)
    copied = {"rise": (lower, upper), "fall": (lower, upper)}

    match = re.search(r"^  cell \(" + re.escape(cell) + r"\) \{\n", text, re.MULTILINE)
    if not match:
        raise ChainError(f"merged library has no cell {cell}")
    end = text.index("\n  }\n", match.end())
    body = text[match.end():end]
    if re.search(r"^\s+slew_(lower|upper)_threshold_pct_", body, re.MULTILINE):
        raise ChainError(f"cell {cell} sets slew thresholds at pin level already")
    lines = "".join(f"      slew_lower_threshold_pct_{edge} : {own[edge][0]:g};\n"
                    f"      slew_upper_threshold_pct_{edge} : {own[edge][1]:g};\n" for edge in ("rise", "fall"))
    body, count = re.subn(r"^(    pin \(\w+\) \{\n)", lambda found: found.group(1) + lines, body,
                          flags=re.MULTILINE)
    if count == 0:
        raise ChainError(f"cell {cell} has no pin group")
    banner = (f"/* Generated by wiretrip (wiretrip/chains.py): a copy of the merged library as {library_name},\n"
              f"   slew thresholds {_pairs(copied)} at library level and {_pairs(own)}"
              f" on every pin of {cell}. */\n")
    return banner + text[:match.end()] + body + text[end:]


def write(chain, folder, pins):
    """build/paths/CHAIN/CHAIN.v and CHAIN.spef."""
    os.makedirs(folder, exist_ok=True)
    paths = {}
    for suffix, text in (("v", verilog(chain)), ("spef", spef(chain, pins))):
        paths[suffix] = os.path.join(folder, f"{chain.name}.{suffix}")
        with open(paths[suffix], "w") as handle:
            handle.write(text)
    return paths


# ---------------------------------------------------------------- propagation
@dataclass
class StageLookup:
    stage: int
    in_edge: str
    out_edge: str
    slew: float                 # ps, input slew the enabled arc's tables are read at
    load: float                 # fF, the net's capacitor plus the receiver's pin capacitance
    slew_index: tuple
    load_index: tuple
    out_slew: float


def enabled_arc(senses, stage):
    """The `when` of the arc that is true under the stage's ties in a library's timing senses (None
    for a pin pair with one arc)."""
    groups = [when for (cell, pin, related, when) in senses
              if cell == stage.cell and pin == stage.output and related == stage.input]
    if not groups:
        raise ChainError(f"{stage.cell} has no arc from {stage.input} to {stage.output}")
    conditional = [when for when in groups if when is not None]
    if not conditional:
        return None
    true = [when for when in conditional if logic.Function(when)(stage.ties)]
    if len(true) != 1:
        raise ChainError(f"{stage.cell} {stage.input} to {stage.output}: {len(true)} arcs whose when holds "
                         f"under {stage.ties} (the enabled arc was left out)")
    return true[0]


def propagate(chain, model):
    """{path edge: [StageLookup]} of every stage, through the enabled arcs of the merged library
    (read_model, in ps and fF).

    This is the sensitised run in OpenSTA: the chain's input transition reaches u1, each stage's
    table slew reaches the next stage, and a stage's load is its net's capacitor plus the next
    pin's rise or fall capacitance for the edge on the net (the port load for the last stage)."""
    tables, pins, senses = model
    found = {}
    for path_edge in ("rise", "fall"):
        slew, edge, rows = chain.input_slew, path_edge, []
        for number, stage in enumerate(chain.stages, 1):
            if stage.cell not in pins:
                raise ChainError(f"chain {chain.name}: cell {stage.cell} is not in the library")
            when = enabled_arc(senses, stage)
            out_edge = edge if stage.sense() == "positive_unate" else ("fall" if edge == "rise" else "rise")
            load = stage.load
            if number < len(chain.stages):
                following = chain.stages[number]
                pin = pins[following.cell][following.input]
                load += pin.get(f"{out_edge}_capacitance", pin["capacitance"])
            keys = [(stage.cell, stage.output, stage.input, when, kind)
                    for kind in (f"cell_{out_edge}", f"{out_edge}_transition")]
            missing = [key for key in keys if key not in tables]
            if missing:
                raise ChainError(f"chain {chain.name} u{number}: no table {missing[0]}")
            delay_table, slew_table = (tables[key] for key in keys)
            out_slew = slew_table.lookup(slew, load)
            rows.append(StageLookup(number, edge, out_edge, slew, load,
                                    (float(delay_table.index_1[0]), float(delay_table.index_1[-1])),
                                    (float(delay_table.index_2[0]), float(delay_table.index_2[-1])), out_slew))
            slew, edge = out_slew, out_edge
        found[path_edge] = rows
    return found


def placement(value, limits, margin):
    """inside or outside when value is more than margin (a fraction) away from both index edges, else edge."""
    low, high = limits
    if low * (1 + margin) <= value <= high * (1 - margin):
        return "inside"
    if value < low * (1 - margin) or value > high * (1 + margin):
        return "outside"
    return "edge"


def overrun_edges(lookups, margin):
    """rise, fall or both: the path edges on which a stage lies outside its table ("" for none)."""
    edges = [edge for edge in ("rise", "fall")
             if any("outside" in (placement(row.slew, row.slew_index, margin), placement(row.load, row.load_index, margin))
                    for row in lookups.get(edge, []))]
    return {("rise",): "rise", ("fall",): "fall", ("rise", "fall"): "both"}.get(tuple(edges), "")


def range_mark(lookups, margin):
    """in, overrun, or None when a stage lies within margin of an index edge on either edge of the path."""
    places = [placement(row.slew, row.slew_index, margin) for rows in lookups.values() for row in rows]
    places += [placement(row.load, row.load_index, margin) for rows in lookups.values() for row in rows]
    if "edge" in places:
        return None
    return "overrun" if "outside" in places else "in"


# ---------------------------------------------------------------- generator
GENERATED = os.path.join("chains", "generated.toml")
MARK_MARGIN = 0.02          # a generated stage keeps 2 % from every index edge, so OpenSTA cannot flip its mark
DRAWS = 500                 # draws per chain before the generator gives up
LOAD_RANGE = (0, 3)         # kit index positions that bound an in-range net's total load
HEAVY_RANGE = (0.7, 1.5)    # the heavy net, times the weak cell's largest load index


def side_states(function, driven, inputs):
    """Every tie of the other inputs under which the driven input toggles the output."""
    others = [pin for pin in inputs if pin != driven]
    states = []
    for vector in range(2 ** len(others)):
        ties = {pin: (vector >> bit) & 1 for bit, pin in enumerate(others)}
        if function({**ties, driven: 0}) != function({**ties, driven: 1}):
            states.append(ties)
    return states


def _log_uniform(rng, low, high):
    return math.exp(rng.uniform(math.log(low), math.log(high)))


def classes(spec):
    """Flavour classes of a kit's generated chains: each flavour, and mixed where there are two or more."""
    flavours = tuple(spec.flavours)
    return flavours + ("mixed",) if len(flavours) > 1 else flavours


def _draw(rng, name, corner, flavours, weak_at, model, kit, draw):
    """One chain of the given stage flavours, with a weak cell before a heavy net at stage weak_at
    (1-based, 0 for none); None when a cell or pin pair it needs is not in the library. draw: the kit's
    generator settings."""
    tables, pins, senses = model
    raw = []
    for number, flavour in enumerate(flavours, 1):
        if number == weak_at:
            bases = draw.weak
        elif rng.random() < 0.75:
            bases = draw.mission
        else:
            bases = draw.support
        base = rng.choice(bases)
        cell = kitmod.full_name(base, flavour)
        if cell not in pins:
            return None
        inputs, functions = cell_pins(cell, corner, kit)
        output = rng.choice(sorted(functions))
        driven = rng.choice(inputs)
        states = side_states(logic.Function(functions[output]), driven, inputs)
        raw.append({"cell": cell, "input": driven, "output": output, "ties": rng.choice(states)})
        if not any(key[:3] == (cell, output, driven) for key in tables):
            # a pin pair left out of the library (FAx1 to SN) cannot be timed
            return None
    bases = [kitmod.split_name(entry["cell"])[0] for entry in raw]
    if sum(1 for base in bases if base in draw.mission) * 2 <= len(bases):
        return None

    # loads: a total on the driving table's own load index, of which the net's capacitor is the
    # part beyond the receiver's pin, never less than the kit's least net
    for number, entry in enumerate(raw, 1):
        key = next(key for key in tables if key[:3] == (entry["cell"], entry["output"], entry["input"]))
        index = tables[key].index_2
        receiver = 0.0
        if number < len(raw):
            following = raw[number]
            receiver = pins[following["cell"]][following["input"]]["capacitance"]
        if number == weak_at:
            total = rng.uniform(*HEAVY_RANGE) * index[-1]
        else:
            low = max(index[LOAD_RANGE[0]] * (1 + 2 * MARK_MARGIN), receiver + draw.min_net)
            total = _log_uniform(rng, low, max(index[LOAD_RANGE[1]], 1.5 * low))
        entry["load"] = round(max(total - receiver, draw.min_net), 2)
    data = {"chain": [{"name": name, "corner": corner, "range": "in",
                       "input_slew": round(_log_uniform(rng, *draw.input_slew) * 2) / 2, "stages": raw}]}
    return parse(data, kit, source="the generator")[0]


def generate(models, seed, in_range=None, overrun=None, kit=None):
    """Chains for every corner of models ({corner: read_model()}), per flavour class in_range
    chains inside every table and overrun chains with a weak cell before a heavy net, each
    marked from propagate(); the counts default to the kit's. The draw depends on the seed and the
    libraries alone."""
    rng = random.Random(seed)
    found = []
    for corner in [name for name in kitmod.CORNERS if name in models]:
        model = models[corner]
        spec = kitmod.spec(kitmod.kit_of(corner))
        draw = spec.generator
        every = tuple(spec.flavours)
        inside = draw.in_range if in_range is None else in_range
        outside = draw.overrun if overrun is None else overrun
        for kind in classes(spec):
            flavours = every if kind == "mixed" else (kind,)
            if not any(kitmod.full_name(base, flavour) in model[1] for base in draw.weak for flavour in flavours):
                raise ChainError(f"{corner}: the merged library holds no {' or '.join(draw.weak)} in "
                                 f"{' or '.join(flavours)}, so no {kind} chain can be drawn")
            for number in range(1, inside + outside + 1):
                wanted = "in" if number <= inside else "overrun"
                name = f"gen_{corner}_{kind.lower()}_{number:02d}"
                for _ in range(DRAWS):
                    count = rng.randint(MIN_STAGES, MAX_STAGES)
                    if kind == "mixed":
                        flavours = [rng.choice(every) for _ in range(count)]
                        if len(set(flavours)) < 2:
                            continue
                    else:
                        flavours = [kind] * count
                    weak_at = rng.randint(1, count - 1) if wanted == "overrun" else 0
                    chain = _draw(rng, name, corner, flavours, weak_at, model, kit, draw)
                    if chain is None:
                        continue
                    lookups = propagate(chain, model)
                    chain.range = range_mark(lookups, MARK_MARGIN)
                    chain.overrun_on = overrun_edges(lookups, MARK_MARGIN) if chain.range == "overrun" else ""
                    if chain.range == wanted:
                        found.append(chain)
                        break
                else:
                    raise ChainError(f"chain {name}: no {wanted} chain in {DRAWS} draws")
    return found


def _toml_stage(stage, single_output):
    parts = [f'cell = "{stage.cell}"', f'input = "{stage.input}"']
    if not single_output:
        parts.append(f'output = "{stage.output}"')
    if stage.ties:
        parts.append("ties = { " + ", ".join(f"{pin} = {value}" for pin, value in sorted(stage.ties.items())) + " }")
    parts.append(f"load = {stage.load:g}")
    return "  { " + ", ".join(parts) + " },"


def generated_text(chain_list, command, file_name="generated.toml"):
    if not re.search(r"(?:^|\s)--kit\s+\S", command):
        raise ChainError(f"the generator's command names no --kit: {command}")
    lines = [f"# Generated by `{command}` (wiretrip/chains.py) from the merged library of each corner",
             "# ------------------------------------------------------------------------------",
             f"# {file_name}  random chains at every corner, for the summary report",
             "# ------------------------------------------------------------------------------",
             "# Per corner and flavour class (each flavour, and mixed where the kit has",
             f"# several): chains with every stage at least {100 * MARK_MARGIN:g} % inside its table, and chains",
             "# with a weak cell before a heavy net.",
             "# The range mark comes from the project's own NLDM propagation through the",
             "# merged library; make paths fails where OpenSTA's sensitised run disagrees."]
    for chain in chain_list:
        lines += ["", "[[chain]]", f'name = "{chain.name}"', f'corner = "{chain.corner}"',
                  f'range = "{chain.range}"']
        if chain.overrun_on:
            lines.append(f'overrun_on = "{chain.overrun_on}"')
        lines += [f"input_slew = {chain.input_slew:g}", "stages = ["]
        lines += [_toml_stage(stage, len(stage.outputs) == 1) for stage in chain.stages]
        lines.append("]")
    return "\n".join(lines) + "\n"
