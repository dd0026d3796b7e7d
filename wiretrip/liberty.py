# ----------------------------------------------------------------------------
# liberty.py  Liberty writer, corner merge and table reader
# ----------------------------------------------------------------------------

import hashlib
import json
import os
import re

from liberty.parser import parse_liberty

from . import header as headermod
from . import nldm


class LibertyError(RuntimeError):
    pass


KINDS = (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
         ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall"))


def _numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def template_name(slews, loads):
    digest = hashlib.sha256(json.dumps([slews, loads]).encode()).hexdigest()[:8]
    return f"delay_template_{len(slews)}x{len(loads)}_{digest}"


def library_name(corner):
    return f"wiretrip_{corner}"


def _condition_name(vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "P")
    degrees = f"{abs(temp):g}C" if temp >= 0 else f"M{abs(temp):g}C"
    return f"PVT_{volts}V_{degrees}"


def header_text(result):
    thresholds = result["header"]["thresholds"]
    units = result["header"]["units"]
    cap_value, cap_name = units["capacitive_load_unit"]
    condition = _condition_name(result["vdd"], result["temp"])
    lines = [
        f"library ({library_name(result['corner'])}) {{",
        "  delay_model : table_lookup;",
        f"  time_unit : \"{units['time_unit']}\";",
        f"  voltage_unit : \"{units['voltage_unit']}\";",
        f"  current_unit : \"{units['current_unit']}\";",
        f"  pulling_resistance_unit : \"{units['pulling_resistance_unit']}\";",
        f"  leakage_power_unit : \"{units['leakage_power_unit']}\";",
        f"  capacitive_load_unit ({cap_value:g},{cap_name});",
        f"  voltage_map (VDD, {result['vdd']:g});",
        "  voltage_map (VSS, 0);",
    ]
    for key in sorted(thresholds):
        lines.append(f"  {key} : {thresholds[key]:g};")
    lines += [
        f"  slew_derate_from_library : {result['header']['slew_derate']:g};",
        "  nom_process : 1;",
        f"  nom_temperature : {result['temp']:g};",
        f"  nom_voltage : {result['vdd']:g};",
        f"  operating_conditions ({condition}) {{",
        "    process : 1;",
        f"    temperature : {result['temp']:g};",
        f"    voltage : {result['vdd']:g};",
        "  }",
        f"  default_operating_conditions : {condition};",
    ]
    return "\n".join(lines) + "\n"


def template_text(slews, loads):
    return (f"  lu_table_template ({template_name(slews, loads)}) {{\n"
            "    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n"
            f"    index_1 (\"{_numbers(slews)}\");\n"
            f"    index_2 (\"{_numbers(loads)}\");\n"
            "  }\n")


def _table(kind, template, slews, loads, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f"{pad}    \"{_numbers(row)}\"" for row in values)
    return (f"{pad}{kind} ({template}) {{\n"
            f"{pad}  index_1 (\"{_numbers(slews)}\");\n"
            f"{pad}  index_2 (\"{_numbers(loads)}\");\n"
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );\n"
            f"{pad}}}\n")


def _timing(arc, when, sense, tables, template, slews, loads):
    lines = ["      timing () {\n",
             f"        related_pin : \"{arc['input']}\";\n",
             f"        timing_sense : {sense};\n",
             "        timing_type : combinational;\n"]
    if when:
        lines.append(f"        when : \"{when}\";\n")
    for kind, key in KINDS:
        lines.append(_table(kind, template, slews, loads, tables[key], 8))
    lines.append("      }\n")
    return "".join(lines)


def cell_text(result):
    slews, loads = result["slews"], result["loads"]
    template = template_name(slews, loads)
    pins = []
    for pin in result["inputs"]:
        cap = result["pin_caps"][pin]
        pins.append((pin, (
            f"    pin ({pin}) {{\n"
            "      direction : input;\n"
            f"      capacitance : {(cap['rise'] + cap['fall']) / 2:.6g};\n"
            f"      rise_capacitance : {cap['rise']:.6g};\n"
            f"      fall_capacitance : {cap['fall']:.6g};\n"
            "      related_power_pin : VDD;\n"
            "      related_ground_pin : VSS;\n"
            "    }\n")))
    for output in result["outputs"]:
        timings = []
        for arc in sorted((a for a in result["arcs"] if a["output"] == output), key=lambda a: a["input"]):
            groups = [(None, _timing(arc, None, arc["sense"], arc["default"], template, slews, loads))]
            if len(result["inputs"]) > 1:
                for state in arc["states"]:
                    groups.append((state["when"], _timing(arc, state["when"], state["sense"],
                                                          state["tables"], template, slews, loads)))
            groups.sort(key=lambda item: (item[0] is not None, item[0] or ""))
            timings += [text for _, text in groups]
        pins.append((output, (
            f"    pin ({output}) {{\n"
            "      direction : output;\n"
            f"      function : \"{result['functions'][output]}\";\n"
            "      related_power_pin : VDD;\n"
            "      related_ground_pin : VSS;\n"
            + "".join(timings) +
            "    }\n")))
    pins.sort(key=lambda item: item[0])
    return (f"  cell ({result['cell']}) {{\n"
            f"    area : {result['area']:g};\n"
            "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }\n"
            "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }\n"
            + "".join(text for _, text in pins) +
            "  }\n")


def write_cell(result, path):
    text = (header_text(result) + template_text(result["slews"], result["loads"])
            + cell_text(result) + "}\n")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def merge(paths, path):
    """One library of a corner from its cell files, cells in name order."""
    if not paths:
        raise LibertyError("nothing to merge")
    header = None
    templates = {}
    cells = {}
    for source in sorted(paths):
        with open(source) as handle:
            text = handle.read()
        first_template = text.index("  lu_table_template (")
        first_cell = re.search(r"^  cell \(", text, re.MULTILINE).start()
        this_header = text[:first_template]
        if header is None:
            header = this_header
        elif this_header != header:
            raise LibertyError(f"{source} has another header than the first file")
        for match in re.finditer(r"^  lu_table_template \((\S+)\) \{.*?^  \}\n", text[first_template:first_cell],
                                 re.MULTILINE | re.DOTALL):
            templates[match.group(1)] = match.group(0)
        body = text[first_cell:text.rstrip().rindex("}")]
        name = re.match(r"  cell \((\S+)\)", body).group(1)
        if name in cells:
            raise LibertyError(f"cell {name} appears twice")
        cells[name] = body
    text = (header + "".join(templates[name] for name in sorted(templates))
            + "".join(cells[name] for name in sorted(cells)) + "}\n")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ------------------------------------------------------------------ reading
def read_tables(path):
    """Every timing table of a written library, keyed by cell, pin, related pin, when and kind."""
    with open(path) as handle:
        text = handle.read()
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: {error}") from error
    tables = {}
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                when = timing["when"]
                when = str(when).strip('"') if when is not None else None
                for kind, _ in KINDS:
                    group = timing.get_groups(kind)
                    if len(group) != 1:
                        raise LibertyError(f"{path}: {cell_name} {pin_name} from {related} "
                                           f"when {when} has {len(group)} {kind} groups")
                    slews = headermod._array(group[0], "index_1")
                    loads = headermod._array(group[0], "index_2")
                    tables[(cell_name, pin_name, related, when, kind)] = nldm.Table(
                        slews, loads, group[0].get_array("values"))
    return tables


def cells_in(path):
    with open(path) as handle:
        return re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", handle.read(), re.MULTILINE)
