import math
import os
import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

LIBRARY = "sky130_fd_sc_hd"
DEFAULT_KIT = "sky130A"


class KitError(Exception):
    pass


# kits and corners

def kit_root(kit=DEFAULT_KIT):
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    path = root / kit
    if not (path / "libs.ref" / LIBRARY).is_dir():
        raise KitError(f"kit {kit} not found under {root} (no libs.ref/{LIBRARY})")
    return path


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float
    liberty_file: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, f"{LIBRARY}__tt_025C_1v80.lib"),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"corner {name} is not characterised yet")
    return CORNERS[name]


def liberty_path(corner_name="tt", kit=DEFAULT_KIT):
    path = kit_root(kit) / "libs.ref" / LIBRARY / "lib" / corner(corner_name).liberty_file
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    return path


def model_library(kit=DEFAULT_KIT):
    path = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library {path} is missing")
    return path


# spice numbers

SPICE_SCALE = {
    "t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "mil": "25.4e-6",
    "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18",
}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?")


def spice_number(token):
    # Decimal keeps 650000u at exactly 0.65, so W and L compare equal across views.
    match = SPICE_NUMBER.fullmatch(token.strip().lower())
    if not match:
        raise KitError(f"not a SPICE number: {token!r}")
    value = Decimal(match.group(1))
    if match.group(2):
        value *= Decimal(SPICE_SCALE[match.group(2)])
    return float(value)


# subcircuits

def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise KitError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def find_subcircuit(text, cell, source):
    lines = join_continuations(text)
    starts = []
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            starts.append(i)
    if not starts:
        raise KitError(f"cell {cell} not found in {source}")
    if len(starts) > 1:
        raise KitError(f"cell {cell} is defined {len(starts)} times in {source}")

    start = starts[0]
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if not words:
            continue
        if words[0].lower() == ".ends":
            return "\n".join(lines[start:end + 1]) + "\n"
        if words[0].lower() == ".subckt":
            break
    raise KitError(f"cell {cell} in {source} has no .ends")


def read_subcircuit(cell, view="plain", kit=DEFAULT_KIT, extracted_dir="build/extracted"):
    if view == "plain":
        path = kit_root(kit) / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    elif view == "extracted":
        path = Path(extracted_dir) / f"{cell}.spice"
    else:
        raise KitError(f"unknown netlist view {view!r} for cell {cell} (plain or extracted)")
    if not path.is_file():
        raise KitError(f"netlist {path} for cell {cell} ({view} view) is missing")
    return find_subcircuit(path.read_text(), cell, path)


def _body(subckt):
    lines = [line for line in join_continuations(subckt) if line.strip()]
    if not lines or lines[0].split()[0].lower() != ".subckt":
        raise KitError("subcircuit text does not start with .subckt")
    if lines[-1].split()[0].lower() != ".ends":
        raise KitError("subcircuit text does not end with .ends")
    return lines[0], lines[1:-1]


def ports(subckt):
    header, _ = _body(subckt)
    words = header.split()
    if len(words) < 3:
        raise KitError(f"subcircuit line has no ports: {header!r}")
    names = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    return names


# devices

def net(name):
    return name.rstrip("#")


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    kind: str
    w_um: float
    l_um: float
    extras: dict = field(default_factory=dict)


def _model_kind(model):
    if not model.startswith("sky130_fd_pr__"):
        return None
    words = model.split("__", 1)[1].split("_")
    if "nfet" in words:
        return "nfet"
    if "pfet" in words:
        return "pfet"
    return None


def parse_device_line(line):
    words = line.split()
    if len(words) < 6 or words[0][0].upper() != "X":
        raise KitError(f"garbled device line: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    if any("=" in word for word in words[:6]):
        raise KitError(f"garbled device line: {line!r}")
    kind = _model_kind(model)
    if kind is None:
        raise KitError(f"instance {name} is not a transistor (model {model}): {line!r}")

    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value or "=" in value:
            raise KitError(f"garbled parameter {word!r} on device line: {line!r}")
        key = key.lower()
        if key in params:
            raise KitError(f"parameter {key} given twice on device line: {line!r}")
        params[key] = value
    for key in ("w", "l"):
        if key not in params:
            raise KitError(f"device {name} has no {key}: {line!r}")

    # The kit sets .option scale=1.0u, so 650000u in the kit netlist and 0.65 from
    # the extractor are both 0.65 um.
    w_um = spice_number(params.pop("w"))
    l_um = spice_number(params.pop("l"))
    if w_um <= 0 or l_um <= 0:
        raise KitError(f"device {name} has a non-positive size: {line!r}")
    return Device(name, net(drain), net(gate), net(source), net(bulk), model, kind,
                  w_um, l_um, params)


def parse_capacitor_line(line):
    words = line.split()
    if len(words) != 4:
        raise KitError(f"garbled capacitor line: {line!r}")
    return (words[0], net(words[1]), net(words[2]), spice_number(words[3]))


def _elements(subckt):
    _, body = _body(subckt)
    devices = []
    capacitors = []
    for line in body:
        text = line.strip()
        if text.startswith("*"):
            continue
        letter = text[0].upper()
        if letter == "X":
            devices.append(parse_device_line(text))
        elif letter == "C":
            capacitors.append(parse_capacitor_line(text))
        else:
            raise KitError(f"unexpected line in subcircuit: {text!r}")
    names = [element.name for element in devices] + [element[0] for element in capacitors]
    if len(set(names)) != len(names):
        raise KitError("subcircuit has two elements with the same name")
    return devices, capacitors


def parse_devices(subckt):
    return _elements(subckt)[0]


def parse_capacitors(subckt):
    return _elements(subckt)[1]


# liberty helpers

CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)


def _liberty(text, source):
    # liberty-parser raises several exception types on bad input.
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise KitError(f"liberty-parser cannot read {source}: {error}") from error
    if library.group_name != "library" or len(library.args) != 1:
        raise KitError(f"{source} does not hold one library group")
    return library


def header_text(text):
    # Parse only the part ahead of the first cell group, because liberty-parser
    # takes about 16 s on the whole 12 MB kit Liberty and well under 1 s on this.
    match = CELL_START.search(text)
    if match is None:
        return None
    return text[:match.start()]


def _name(value):
    return str(value.value if isinstance(value, EscapedString) else value)


def _scalar(group, key, source):
    values = group.get_attributes(key)
    if not values:
        raise KitError(f"{source} has no {key}")
    if len(values) > 1:
        raise KitError(f"{source} gives {key} {len(values)} times")
    return values[0]


def _text(group, key, source):
    value = _scalar(group, key, source)
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return str(value)
    if isinstance(value, str) and value not in (";", ""):
        return value
    raise KitError(f"{source} has a garbled {key}: {value!r}")


def _float(group, key, source):
    value = _scalar(group, key, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{source} has a non-numeric {key}: {value!r}")
    return float(value)


def _float_list(value, what):
    text = value.value if isinstance(value, EscapedString) else value
    if not isinstance(text, str):
        raise KitError(f"{what} is not a quoted number list: {value!r}")
    try:
        numbers = [float(item) for item in text.split(",")]
    except ValueError as error:
        raise KitError(f"{what} holds a non-number: {text!r}") from error
    if not all(math.isfinite(number) for number in numbers):
        raise KitError(f"{what} holds a non-finite number: {text!r}")
    return numbers


def _index(group, key, source):
    value = _scalar(group, key, source)
    if not isinstance(value, list) or len(value) != 1:
        raise KitError(f"{source} has a garbled {key}: {value!r}")
    return _float_list(value[0], f"{key} of {source}")


def _table(group, source):
    table = {}
    for key in ("index_1", "index_2"):
        if group.get_attributes(key):
            table[key] = _index(group, key, source)
    if "index_2" in table and "index_1" not in table:
        raise KitError(f"{source} has index_2 without index_1")

    rows = _scalar(group, "values", source)
    if not isinstance(rows, list) or not rows:
        raise KitError(f"{source} has garbled values: {rows!r}")
    values = [_float_list(row, f"values of {source}") for row in rows]

    if "index_2" in table:
        shape = (len(table["index_1"]), len(table["index_2"]))
    elif "index_1" in table:
        shape = (1, len(table["index_1"]))
    else:
        shape = (1, 1)
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        raise KitError(f"{source} values do not match its index ({shape[0]} by {shape[1]})")
    table["values"] = values
    return table


# header

THRESHOLDS = [
    f"{kind}_{edge}"
    for kind in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall")
]
UNITS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
         "pulling_resistance_unit"]


def header_facts(library, source):
    facts = {"library": _name(library.args[0])}
    missing = [key for key in UNITS + THRESHOLDS + [
        "capacitive_load_unit", "nom_voltage", "nom_temperature", "nom_process",
        "default_operating_conditions", "slew_derate_from_library", "delay_model"]
        if not library.get_attributes(key)]
    if missing:
        raise KitError(f"{source} lacks {', '.join(missing)}")

    for key in UNITS:
        facts[key] = _text(library, key, source)
    load = _scalar(library, "capacitive_load_unit", source)
    if (not isinstance(load, list) or len(load) != 2 or isinstance(load[0], bool)
            or not isinstance(load[0], (int, float))):
        raise KitError(f"{source} has a garbled capacitive_load_unit: {load!r}")
    facts["capacitive_load_unit"] = [float(load[0]), _name(load[1])]

    for key in ("nom_voltage", "nom_temperature", "nom_process"):
        facts[key] = _float(library, key, source)
    for key in THRESHOLDS:
        facts[key] = _float(library, key, source)
    facts["slew_derate_from_library"] = _float(library, "slew_derate_from_library", source)
    facts["delay_model"] = _text(library, "delay_model", source)

    # operating conditions
    default = _text(library, "default_operating_conditions", source)
    facts["default_operating_conditions"] = default
    groups = library.get_groups("operating_conditions", default)
    if len(groups) != 1:
        raise KitError(f"{source} has {len(groups)} operating_conditions groups named {default}")
    conditions = groups[0]
    where = f"operating_conditions {default} of {source}"
    facts["operating_conditions"] = {
        "name": default,
        "voltage": _float(conditions, "voltage", where),
        "process": _float(conditions, "process", where),
        "temperature": _float(conditions, "temperature", where),
        "tree_type": _text(conditions, "tree_type", where),
    }

    # driver waveform
    waveforms = library.get_groups("normalized_driver_waveform")
    if len(waveforms) != 1:
        raise KitError(f"{source} has {len(waveforms)} normalized_driver_waveform groups, expected one")
    waveform = waveforms[0]
    where = f"normalized_driver_waveform of {source}"
    table = _table(waveform, where)
    if "index_2" not in table:
        raise KitError(f"{where} has no index_2")
    facts["driver_waveform"] = {
        "template": _name(waveform.args[0]) if waveform.args else None,
        "driver_waveform_name": _text(waveform, "driver_waveform_name", where),
        **table,
    }

    # voltage map
    voltages = {}
    for entry in library.get_attributes("voltage_map"):
        if (not isinstance(entry, list) or len(entry) != 2 or isinstance(entry[1], bool)
                or not isinstance(entry[1], (int, float))):
            raise KitError(f"{source} has a garbled voltage_map: {entry!r}")
        name = _name(entry[0])
        if name in voltages:
            raise KitError(f"{source} maps {name} twice in voltage_map")
        voltages[name] = float(entry[1])
    if not voltages:
        raise KitError(f"{source} lacks voltage_map")
    facts["voltage_map"] = voltages

    # table templates
    templates = {}
    for group in library.get_groups("lu_table_template"):
        if len(group.args) != 1:
            raise KitError(f"{source} has an lu_table_template without one name")
        name = _name(group.args[0])
        where = f"lu_table_template {name} of {source}"
        template = {"variable_1": _text(group, "variable_1", where)}
        if group.get_attributes("variable_2"):
            template["variable_2"] = _text(group, "variable_2", where)
        template["index_1"] = _index(group, "index_1", where)
        if group.get_attributes("index_2"):
            template["index_2"] = _index(group, "index_2", where)
        if ("variable_2" in template) != ("index_2" in template):
            raise KitError(f"{where} has variable_2 and index_2 out of step")
        if name in templates:
            raise KitError(f"{source} defines lu_table_template {name} twice")
        templates[name] = template
    if not templates:
        raise KitError(f"{source} lacks lu_table_template groups")
    facts["lu_table_templates"] = templates

    facts["defines"] = [[str(d.attribute_name), str(d.group_name), str(d.attribute_type)]
                        for d in library.defines]
    return facts


def read_header_file(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file {path} is missing")
    text = path.read_text()
    header = header_text(text)
    library = _liberty(text if header is None else header + "\n}\n", path)
    return header_facts(library, path)


def read_header(corner_name="tt", kit=DEFAULT_KIT):
    return read_header_file(liberty_path(corner_name, kit))


# kit cell tables

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_constraint", "fall_constraint")


def _group_end(text, start, source):
    depth = 0
    i = start
    size = len(text)
    while i < size:
        char = text[i]
        if char == '"':
            close = text.find('"', i + 1)
            if close < 0:
                break
            i = close
        elif text.startswith("/*", i):
            close = text.find("*/", i + 2)
            if close < 0:
                break
            i = close + 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise KitError(f"unbalanced braces in {source}")


def cut_cell(text, cell, source):
    pattern = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)[ \t]*\{', re.M)
    matches = list(pattern.finditer(text))
    if not matches:
        raise KitError(f"cell {cell} not found in {source}")
    if len(matches) > 1:
        raise KitError(f"cell {cell} appears {len(matches)} times in {source}")
    start = matches[0].start()
    return text[start:_group_end(text, matches[0].end() - 1, source)]


def _boolean(group, key, source):
    value = _text(group, key, source)
    if value not in ("true", "false"):
        raise KitError(f"{source} has {key} {value!r}, expected true or false")
    return value == "true"


def cell_facts(group, source):
    for kind in ("bus", "bundle"):
        if group.get_groups(kind):
            raise KitError(f"{source} has {kind} groups, which are not read")
    facts = {"area": _float(group, "area", source), "pins": {}, "timing": []}
    states = group.get_groups("ff")
    if len(states) > 1:
        raise KitError(f"{source} has {len(states)} ff groups")
    if states:
        facts["ff"] = {key: _text(states[0], key, source)
                       for key in ("clocked_on", "next_state", "clear", "preset")
                       if states[0].get_attributes(key)}

    for pin in group.get_groups("pin"):
        if not pin.args:
            raise KitError(f"{source} has a pin group without a name")
        for name in (_name(arg) for arg in pin.args):
            where = f"pin {name} of {source}"
            entry = {"direction": _text(pin, "direction", where)}
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin.get_attributes(key):
                    entry[key] = _float(pin, key, where)
            if pin.get_attributes("clock"):
                entry["clock"] = _boolean(pin, "clock", where)
            if pin.get_attributes("max_transition"):
                entry["max_transition"] = _float(pin, "max_transition", where)
            if name in facts["pins"]:
                raise KitError(f"{source} has pin {name} twice")
            facts["pins"][name] = entry

            for timing in pin.get_groups("timing"):
                arc = {"pin": name,
                       "related_pin": _text(timing, "related_pin", where),
                       "timing_type": _text(timing, "timing_type", where)}
                where_arc = f"{arc['timing_type']} arc {arc['related_pin']} to {where}"
                for key in ("timing_sense", "related_output_pin", "when", "sdf_cond"):
                    if timing.get_attributes(key):
                        arc[key] = _text(timing, key, where_arc)
                tables = {}
                for kind in TABLES:
                    found = timing.get_groups(kind)
                    if len(found) > 1:
                        raise KitError(f"{where_arc} has {len(found)} {kind} tables")
                    if found:
                        tables[kind] = _table(found[0], f"{kind} of {where_arc}")
                arc["tables"] = tables
                facts["timing"].append(arc)
    if not facts["pins"]:
        raise KitError(f"{source} has no pins")
    return facts


def read_kit_cell_file(path, cell):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file {path} is missing")
    text = path.read_text()
    group_text = cut_cell(text, cell, path)
    library = _liberty(header_text(text) + group_text + "\n}\n", path)
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise KitError(f"cell {cell} of {path} did not parse as one cell group")
    return cell_facts(groups[0], f"cell {cell} of {path}")


def read_kit_cell(cell, corner_name="tt", kit=DEFAULT_KIT):
    return read_kit_cell_file(liberty_path(corner_name, kit), cell)


# area

def lef_area(cell, kit=DEFAULT_KIT):
    path = kit_root(kit) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise KitError(f"LEF {path} is missing")
    text = path.read_text()
    macro = re.search(r"^MACRO[ \t]+" + re.escape(cell) + r"[ \t]*$(.*?)^END[ \t]+"
                      + re.escape(cell) + r"[ \t]*$", text, re.M | re.S)
    if macro is None:
        raise KitError(f"cell {cell} not found in {path}")
    sizes = re.findall(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", macro.group(1), re.M)
    if len(sizes) != 1:
        raise KitError(f"cell {cell} in {path} has {len(sizes)} SIZE statements")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError as error:
        raise KitError(f"cell {cell} in {path} has a garbled SIZE {sizes[0]}") from error
    return width * height
