# ----------------------------------------------------------------------------
# kit.py  kit descriptions read from kits/
# ----------------------------------------------------------------------------

import glob
import gzip
import os
import re
import string
import tomllib
from dataclasses import dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
KITS_DIR = os.path.join(os.path.dirname(HERE), "kits")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_tables: bool
    kit: str = ""

    @property
    def model_tag(self):
        return self.process.upper()


@dataclass(frozen=True)
class Cell:
    name: str
    base: str
    flavour: str
    family: str
    kit: str


# ---------------------------------------------------------------- descriptions
_REQUIRED = {
    "": ("name", "description", "root", "max_step", "cells", "corners"),
    "netlist": ("prepared",),
    "models": ("file",),
    "views": ("liberty", "lef"),
    "ports": ("power", "ground", "body"),
    "flavours": (),
    "run": ("post_floor", "offset", "rate_floor", "margin", "extra_cap"),
    "chains": ("generated", "library", "mission", "support", "weak", "input_slew", "min_net", "in_range",
               "overrun"),
    "trip_copy": ("library_slew",),
}

# run control: what each key of [run] holds, and its range
_RUN_UNITS = {
    "post_floor":   ("a time in seconds", 0.0, 1e-6),
    "offset":       ("a time in seconds", 0.0, 1e-6),
    "rate_floor":   ("a time per farad in ohms", 0.0, 1e9),
    "margin":       ("a factor of at least 1", 1.0, 100.0),
    "extra_cap":    ("a capacitance in farads", 0.0, 1e-9),
}


@dataclass(frozen=True)
class Generator:
    """The chain generator's draw for a kit: bases by role, the input transition (ps), the least net
    capacitor (fF) and the chains per corner and flavour class."""
    output: str
    library: str
    mission: tuple
    support: tuple
    weak: tuple
    input_slew: tuple
    min_net: float
    in_range: int
    overrun: int


def _generator(path, table, bases):
    def names(key):
        value = table[key]
        if (not isinstance(value, list) or not value or not all(isinstance(name, str) for name in value)
                or not set(value) <= bases):
            raise KitError(f"{path}: [chains] {key} = {value!r} is not a list of the kit's base cells")
        return tuple(value)

    def count(key):
        value = table[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise KitError(f"{path}: [chains] {key} = {value!r} is not a count")
        return value

    slew, net, output = table["input_slew"], table["min_net"], table["generated"]
    if (not isinstance(slew, list) or len(slew) != 2 or not all(_positive(value) for value in slew)
            or slew[0] >= slew[1]):
        raise KitError(f"{path}: [chains] input_slew = {slew!r} is not a rising pair of times in ps")
    if not _positive(net):
        raise KitError(f"{path}: [chains] min_net = {net!r} is not a capacitance in fF")
    if not isinstance(output, str) or not output.endswith(".toml"):
        raise KitError(f"{path}: [chains] generated = {output!r} is not a .toml file")
    library = table["library"]
    if not isinstance(library, str) or not library.endswith(".toml"):
        raise KitError(f"{path}: [chains] library = {library!r} is not a .toml file")
    return Generator(output, library, names("mission"), names("support"), names("weak"),
                     (float(slew[0]), float(slew[1])), float(net), count("in_range"), count("overrun"))


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


class Spec:
    """One kit description, as read from its file."""

    def __init__(self, path):
        self.path = path
        if not os.path.isfile(path):
            raise KitError(f"kit description missing: {path}")
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise KitError(f"kit description {path} is unreadable: {error}") from None
        for table, keys in _REQUIRED.items():
            group = data if not table else data.get(table)
            if not isinstance(group, dict):
                raise KitError(f"{path}: no [{table}] table")
            for key in keys:
                if key not in group:
                    raise KitError(f"{path}: {'[' + table + '] ' if table else ''}{key} is missing")
        self.data = data
        self.name = data["name"]
        if os.path.basename(path) != f"{self.name}.toml":
            raise KitError(f"{path}: names kit {self.name!r}, not its file name")
        self.description = data["description"]
        self.title = data.get("title", self.name)
        if not isinstance(self.title, str) or not self.title:
            raise KitError(f"{path}: title = {self.title!r} is not a name")
        try:
            self.max_step = float(data["max_step"])
        except (TypeError, ValueError):
            raise KitError(f"{path}: max_step is not a number: {data['max_step']!r}") from None
        if not 0 < self.max_step < 1e-9:
            raise KitError(f"{path}: max_step {self.max_step:g} s lies outside 0 to 1 ns")
        self.flavours = {str(key): str(value) for key, value in data["flavours"].items()}
        self.run_control = {}
        for key in _REQUIRED["run"]:
            value = data["run"][key]
            meaning, low, high = _RUN_UNITS[key]
            number = isinstance(value, (int, float)) and not isinstance(value, bool)
            if not number or not (low <= value < high if key == "margin" else low < value < high):
                raise KitError(f"{path}: [run] {key} = {value!r} is not {meaning}")
            self.run_control[key] = float(value)
        ends = data["run"].get("calibration")
        if (not isinstance(ends, list) or not ends or len(set(map(str, ends))) != len(ends)
                or not set(map(str, ends)) <= {"largest", "smallest"} or ends[0] != "largest"):
            raise KitError(f"{path}: [run] calibration = {ends!r} is not [\"largest\"] or "
                           f"[\"largest\", \"smallest\"]")
        self.run_control["calibration"] = tuple(ends)
        self.copy_slew = _slew_pair(data["trip_copy"]["library_slew"], f"{path}: [trip_copy] library_slew")
        self.ports = data["ports"]
        self.process = data.get("process", {})
        unknown = set(data["models"]) - {"file", "section", "osdi", "one_deck_per_session"}
        if unknown:
            raise KitError(f"{path}: [models] has unknown keys {sorted(unknown)}")
        alone = data["models"].get("one_deck_per_session", False)
        if not isinstance(alone, bool):
            raise KitError(f"{path}: [models] one_deck_per_session = {alone!r} is not true or false")
        self.one_deck_per_session = alone

        self.cells = {}
        for entry in data["cells"]:
            try:
                cell = Cell(entry["name"], entry["base"], entry["flavour"], entry.get("family", ""), self.name)
            except (KeyError, TypeError):
                raise KitError(f"{path}: cell entry {entry!r} lacks name, base or flavour") from None
            if cell.flavour not in self.flavours:
                raise KitError(f"{path}: cell {cell.name} has flavour {cell.flavour}, which is not listed")
            if cell.name in self.cells:
                raise KitError(f"{path}: cell {cell.name} is listed twice")
            self.cells[cell.name] = cell

        self.corners = {}
        for entry in data["corners"]:
            try:
                corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                bool(entry["kit_tables"]), self.name)
            except (KeyError, TypeError, ValueError):
                raise KitError(f"{path}: corner entry {entry!r} lacks name, process, vdd, temp or "
                               "kit_tables") from None
            if corner.name in self.corners:
                raise KitError(f"{path}: corner {corner.name} is listed twice")
            self.corners[corner.name] = corner
        self.generator = _generator(path, data["chains"], {cell.base for cell in self.cells.values()})

    def section(self, table, key):
        return self.data.get(table, {}).get(key)


def _slew_pair(value, where):
    """Lower and upper slew threshold in percent, each inside 0 to 100 and the lower below the upper."""
    numbers = (isinstance(value, list) and len(value) == 2
               and all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value))
    if not numbers or not 0 < value[0] < value[1] < 100:
        raise KitError(f"{where} = {value!r} is not a slew pair [lower, upper] in percent, "
                       f"with 0 < lower < upper < 100")
    return float(value[0]), float(value[1])


def _load_all():
    specs = {}
    for path in sorted(glob.glob(os.path.join(KITS_DIR, "*.toml"))):
        spec = Spec(path)
        specs[spec.name] = spec
    seen = {}
    for spec in specs.values():
        for name in list(spec.cells) + list(spec.corners):
            if name in seen:
                raise KitError(f"{name} stands in both kits {seen[name]} and {spec.name}")
            seen[name] = spec.name
    return specs


SPECS = _load_all()

# every kit's cells, flavours and corners, in file order
CORNERS = {name: corner for spec in SPECS.values() for name, corner in spec.corners.items()}
FLAVOURS = {name: threshold for spec in SPECS.values() for name, threshold in spec.flavours.items()}
CELLS = {cell.base: cell.family for spec in SPECS.values() for cell in spec.cells.values()}
_CELLS = {name: cell for spec in SPECS.values() for name, cell in spec.cells.items()}


def spec(name):
    if name not in SPECS:
        raise KitError(f"kit {name} has no description {os.path.join(KITS_DIR, name + '.toml')}")
    return SPECS[name]


def full_name(base, flavour):
    for cell in _CELLS.values():
        if cell.base == base and cell.flavour == flavour:
            return cell.name
    if base not in CELLS:
        raise KitError(f"unknown cell {base}")
    raise KitError(f"unknown flavour {flavour} of {base}")


def split_name(name):
    if name not in _CELLS:
        raise KitError(f"not a cell of any kit description: {name}")
    return _CELLS[name].base, _CELLS[name].flavour


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name}")
    return CORNERS[name]


def all_names(flavours=None, kit=None):
    """Full names of the listed flavours (every flavour if None) of one kit or of all."""
    return [cell.name for cell in _CELLS.values()
            if (flavours is None or cell.flavour in flavours) and (kit is None or cell.kit == kit)]


def kit_of(name):
    """Kit name of a cell or corner."""
    if name in _CELLS:
        return _CELLS[name].kit
    return corner(name).kit


def for_corner(name):
    return Kit(corner(name).kit)


# ------------------------------------------------------------------ the files
class Kit:
    """Where one kit keeps what is read, from its description."""

    def __init__(self, name, pdk_root=None, flow_home=None, description=None):
        self.spec = Spec(description) if description else spec(name)
        self.name = self.spec.name
        self.pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
        self.flow_home = flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow")
        self.root = self._expand(self.spec.data["root"])
        if not os.path.isdir(self.root):
            raise KitError(f"kit {self.name} not found: {self.root}")
        self.platform = None
        if "platform" in self.spec.data:
            self.platform = self._expand(self.spec.data["platform"])
            if not os.path.isdir(self.platform):
                raise KitError(f"kit {self.name} has no flow platform: {self.platform}")
        self.max_step = self.spec.max_step
        self.one_deck_per_session = self.spec.one_deck_per_session
        self.run_control = dict(self.spec.run_control)
        self.description = self.spec.description
        self.power = self.spec.ports["power"]
        self.ground = self.spec.ports["ground"]
        self.body = dict(self.spec.ports["body"])

    def _expand(self, text):
        return string.Template(text).safe_substitute(PDK_ROOT=self.pdk_root, FLOW_HOME=self.flow_home)

    def _fill(self, template, **values):
        values.setdefault("root", self.root)
        values.setdefault("platform", self.platform or "")
        process = values.get("process")
        if process:
            values.setdefault("PROCESS", process.upper())
            values.update({key: value for key, value in self.spec.process.get(process, {}).items()
                           if key not in values})
        try:
            return self._expand(template).format(**values)
        except KeyError as error:
            raise KitError(f"kit {self.name}: {template} needs {error}") from None

    def _file(self, path):
        if not os.path.isfile(path):
            raise KitError(f"kit {self.name}: missing {path}")
        return path

    def cell(self, name):
        if name not in self.spec.cells:
            raise KitError(f"kit {self.name} has no cell {name}")
        return self.spec.cells[name]

    def corner(self, name):
        if name not in self.spec.corners:
            raise KitError(f"kit {self.name} has no corner {name}")
        return self.spec.corners[name]

    def names(self, flavours=None):
        return [cell.name for cell in self.spec.cells.values() if flavours is None or cell.flavour in flavours]

    # netlists
    def netlist(self, flavour):
        """The kit's own netlist of a flavour, which the project prepares."""
        source = self.spec.section("netlist", "source")
        if not source:
            raise KitError(f"kit {self.name} has no netlist source to prepare")
        return self._file(self._fill(source, flavour=flavour))

    def prepared(self, name, build_dir="build"):
        """The netlist that a deck of this cell includes, inside the build."""
        cell = self.cell(name)
        relative = self._fill(self.spec.section("netlist", "prepared"), cell=name, flavour=cell.flavour)
        return os.path.abspath(os.path.join(build_dir, relative))

    def extraction(self):
        """Schematic, Magic views and rc file of a kit whose netlists are extracted."""
        keys = ("schematic", "mag_dir", "magicrc")
        values = {key: self.spec.section("netlist", key) for key in keys}
        if not all(values.values()):
            raise KitError(f"kit {self.name} describes no extraction")
        return {key: self._fill(value) for key, value in values.items()}

    # models
    def model(self, corner_name):
        corner = self.corner(corner_name)
        return self._file(self._fill(self.spec.data["models"]["file"], process=corner.process))

    def model_line(self, corner_name):
        """The deck line that loads the device models of a corner."""
        section = self.spec.section("models", "section")
        if section:
            return f'.lib "{self.model(corner_name)}" {self._fill(section, process=self.corner(corner_name).process)}'
        return f'.include "{self.model(corner_name)}"'

    def osdi(self):
        """Compiled Verilog-A model that each session loads, or None."""
        path = self.spec.section("models", "osdi")
        return self._file(self._fill(path)) if path else None

    # views
    def lef(self, flavour):
        return self._file(self._fill(self.spec.data["views"]["lef"], flavour=flavour))

    def liberty(self, base, flavour, process):
        """Shipped Liberty of a cell at a process; the oldest release where two exist."""
        family = CELLS.get(base, "")
        pattern = self._fill(self.spec.data["views"]["liberty"], family=family, flavour=flavour,
                             threshold=self.spec.flavours.get(flavour, ""), process=process.lower())
        found = sorted(glob.glob(pattern))
        if not found:
            raise KitError(f"kit {self.name}: no shipped Liberty matches {pattern}")
        return found[0]

    # ports
    def supply_ports(self):
        return {self.power, self.ground, *self.body}

    def node(self, port):
        """The deck node of a cell port: body ports sit on the rail they are tied to."""
        return self.body.get(port, port)

    # name check
    def confirm_names(self, names, process="tt"):
        """Every full name must stand in the kit description, its netlist and the shipped Liberty."""
        missing = []
        subckts = {}
        liberty_names = {}
        for name in names:
            if name not in self.spec.cells:
                missing.append(f"{name} (kit description {self.spec.path})")
                continue
            cell = self.spec.cells[name]
            if self.spec.section("netlist", "source"):
                if cell.flavour not in subckts:
                    subckts[cell.flavour] = _subckt_names(read_text(self.netlist(cell.flavour)))
                if name not in subckts[cell.flavour]:
                    missing.append(f"{name} (netlist {self.netlist(cell.flavour)})")
            else:
                schematic = self.extraction()["schematic"]
                if schematic not in subckts:
                    subckts[schematic] = _subckt_names(read_text(self._file(schematic)))
                if name not in subckts[schematic]:
                    missing.append(f"{name} (schematic {schematic})")
            path = self.liberty(cell.base, cell.flavour, process)
            if path not in liberty_names:
                liberty_names[path] = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", read_text(path), re.MULTILINE))
            if name not in liberty_names[path]:
                missing.append(f"{name} (Liberty {path})")
        if missing:
            raise KitError("kit names not found: " + ", ".join(missing))


def _subckt_names(text):
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


_text_cache = {}


def read_text(path):
    if path not in _text_cache:
        opener = gzip.open if path.endswith(".gz") else open
        with opener(path, "rt") as handle:
            _text_cache[path] = handle.read()
    return _text_cache[path]


def clear_cache():
    """Drop the text of files read so far; a worker forked later starts small."""
    _text_cache.clear()
