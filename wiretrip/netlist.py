# ----------------------------------------------------------------------------
# netlist.py  kit netlist prepared for ngspice with OSDI BSIM-CMG
# ----------------------------------------------------------------------------

import os
import re

from . import kit as kitmod

_MOSFET = re.compile(r"^[Mm]\S*\s")
_WIDTH = re.compile(r"\s[Ww]=\S+")


class NetlistError(RuntimeError):
    pass


def prepare_text(text):
    """Rename every MOSFET to start with N and drop its W; nothing else changes."""
    lines = []
    for line in text.splitlines():
        if _MOSFET.match(line):
            line = "N" + _WIDTH.sub("", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(kit, flavour, build_dir="build"):
    path = os.path.join(build_dir, "netlist", f"{flavour}.sp")
    source = kit.netlist(flavour)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    if os.path.isfile(path) and os.path.getmtime(path) >= os.path.getmtime(source):
        return path
    text = prepare_text(kitmod.read_text(source))
    temporary = path + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)
    return path


def subckts(text):
    """Body text of every subcircuit, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match.group(1)] = match.group(0)
    return found


def cell_text(text, name):
    """A cell's own subcircuit and the PM_ subcircuits that it instantiates."""
    bodies = subckts(text)
    if name not in bodies:
        raise NetlistError(f"subcircuit {name} not in the prepared netlist")
    body = bodies[name]
    used = re.findall(r"^x\S*\s.*?(PM_\S+)\s*$", re.sub(r"\n\+", " ", body),
                      re.MULTILINE | re.IGNORECASE)
    parts = [body]
    for sub in sorted(set(used)):
        if sub not in bodies:
            raise NetlistError(f"{name} instantiates {sub}, which is not defined")
        parts.append(bodies[sub])
    return "\n".join(parts)


def ports(text, name):
    match = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NetlistError(f"subcircuit {name} not found")
    return match.group(1).split()
