# ----------------------------------------------------------------------------
# kit.py  ASAP7 kit paths, cells, flavours and corners
# ----------------------------------------------------------------------------

import glob
import gzip
import os
import re
from dataclasses import dataclass


class KitError(RuntimeError):
    pass


# cells
# base name, shipped Liberty family
CELLS = {
    "AOI22xp5": "AO",
    "OAI21xp5": "OA",
    "MAJIxp5":  "SIMPLE",
    "FAx1":     "SIMPLE",
    "XOR2xp5":  "SIMPLE",
    "BUFx8":    "INVBUF",
    "INVx1":    "INVBUF",
    "NAND2xp5": "SIMPLE",
}

# flavour suffix, Liberty threshold name
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_tables: bool

    @property
    def model_tag(self):
        return self.process.upper()


# corners
CORNERS = {corner.name: corner for corner in (
    Corner("tt_0p70v_25c",  "tt", 0.70,  25, True),
    Corner("ff_0p77v_0c",   "ff", 0.77,   0, True),
    Corner("ss_0p63v_100c", "ss", 0.63, 100, True),
    Corner("tt_0p70v_125c", "tt", 0.70, 125, False),
    Corner("ff_0p77v_125c", "ff", 0.77, 125, False),
    Corner("ss_0p63v_125c", "ss", 0.63, 125, False),
    Corner("tt_0p70v_m55c", "tt", 0.70, -55, False),
    Corner("ff_0p77v_m55c", "ff", 0.77, -55, False),
    Corner("ss_0p63v_m55c", "ss", 0.63, -55, False),
)}


def full_name(base, flavour):
    if base not in CELLS:
        raise KitError(f"unknown cell {base}")
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour {flavour}")
    return f"{base}_ASAP7_75t_{flavour}"


def split_name(name):
    match = re.fullmatch(r"(\w+?)_ASAP7_75t_(R|L|SL)", name)
    if not match:
        raise KitError(f"not an ASAP7 7.5-track cell name: {name}")
    return match.group(1), match.group(2)


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name}")
    return CORNERS[name]


class Kit:
    """Where the kit and the flow platform keep what is read."""

    def __init__(self, name="asap7", pdk_root=None, flow_home=None):
        self.name = name
        self.pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
        self.flow_home = flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow")
        self.root = os.path.join(self.pdk_root, name)
        self.platform = os.path.join(self.flow_home, "platforms", name)
        if not os.path.isdir(self.root):
            raise KitError(f"kit {name} not found under {self.pdk_root}")
        if not os.path.isdir(self.platform):
            raise KitError(f"kit {name} has no flow platform under {self.flow_home}")

    def netlist(self, flavour):
        return self._file(self.root, "netlist", f"asap7sc7p5t_28_{flavour}.sp")

    def model(self, corner_name):
        return self._file(self.root, "models", "ngspice", f"7nm_{corner(corner_name).model_tag}.pm")

    def osdi(self):
        return self._file(self.root, "models", "osdi", "bsimcmg.osdi")

    def lef(self, flavour):
        return self._file(self.platform, "lef", f"asap7sc7p5t_28_{flavour}_1x_220121a.lef")

    def liberty(self, base, flavour, process):
        """Shipped Liberty of a cell's family; the oldest release where two exist."""
        family = CELLS[base]
        pattern = os.path.join(self.platform, "lib", "NLDM",
                               f"asap7sc7p5t_{family}_{FLAVOURS[flavour]}_{process.upper()}_nldm_*.lib*")
        found = sorted(glob.glob(pattern))
        if not found:
            raise KitError(f"kit {self.name}: no shipped Liberty matches {pattern}")
        return found[0]

    def _file(self, *parts):
        path = os.path.join(*parts)
        if not os.path.isfile(path):
            raise KitError(f"kit {self.name}: missing {path}")
        return path

    # name check
    def confirm_names(self, names, process="tt"):
        """Every full name must stand in the netlist and in the shipped Liberty."""
        missing = []
        subckts = {}
        liberty_names = {}
        for name in names:
            base, flavour = split_name(name)
            if flavour not in subckts:
                text = read_text(self.netlist(flavour))
                subckts[flavour] = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
            if name not in subckts[flavour]:
                missing.append(f"{name} (netlist {self.netlist(flavour)})")
            if base not in CELLS:
                missing.append(f"{name} (no shipped Liberty family)")
                continue
            path = self.liberty(base, flavour, process)
            if path not in liberty_names:
                liberty_names[path] = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", read_text(path), re.MULTILINE))
            if name not in liberty_names[path]:
                missing.append(f"{name} (Liberty {path})")
        if missing:
            raise KitError("kit names not found: " + ", ".join(missing))


def all_names(flavours=("R", "L", "SL")):
    return [full_name(base, flavour) for flavour in flavours for base in CELLS]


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
