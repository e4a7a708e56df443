import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

LIBRARY_PREFIX = "kisetta_sky130_fd_sc_hd__"
INDENT = "    "

HEADER_KEYS = (
    "name", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit", "nom_voltage", "nom_temperature",
    "nom_process", "operating_conditions", "default_operating_conditions",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "delay_model", "driver_waveform", "voltage_map",
    "templates", "defines",
)
UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
NOMINAL_KEYS = ("nom_process", "nom_temperature", "nom_voltage")
THRESHOLD_KEYS = (
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)
CONDITION_KEYS = ("name", "voltage", "process", "temperature", "tree_type")
# the kit stage spells these keys its own way
HEADER_ALIASES = {"library": "name", "lu_table_templates": "templates"}

RESULT_KEYS = {"cell", "corner", "configuration", "view", "area", "pg_pins", "pins", "timing"}
OPTIONAL_RESULT_KEYS = {"pushout_pct", "ff", "latch"}
PIN_KEYS = {"direction", "clock", "rise_capacitance", "fall_capacitance", "function",
            "max_capacitance", "max_transition"}
PG_TYPES = {"primary_power", "primary_ground", "backup_power", "backup_ground", "nwell", "pwell"}
STATE_ATTRIBUTES = {
    "ff": ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
    "latch": ("enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
}
STATE_REQUIRED = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}

DELAY_TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
CONSTRAINT_TABLES = ("fall_constraint", "rise_constraint")
DELAY_TYPES = {"combinational", "combinational_rise", "combinational_fall", "rising_edge",
               "falling_edge", "preset", "clear", "three_state_enable", "three_state_disable"}
PAIRED_TYPES = {f"{check}_{edge}" for check in ("setup", "hold") for edge in ("rising", "falling")}
# one-axis constraint tables on the pin's own slew
PULSE_TYPES = {"min_pulse_width"}
CONSTRAINT_TYPES = PAIRED_TYPES | PULSE_TYPES | {
    f"{check}_{edge}" for check in ("recovery", "removal") for edge in ("rising", "falling")}
TIMING_KEYS = {"pin", "related_pin", "related_output_pin", "timing_type", "timing_sense",
               "when", "sdf_cond", "index_1", "index_2"}
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}

# provenance that Liberty has no attribute for, carried as user-defined cell attributes
CELL_DEFINES = (("kisetta_configuration", "cell", "string"), ("kisetta_view", "cell", "string"))
PUSHOUT_DEFINE = ("violation_delay_degrade_pct", "timing", "string")

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
# when takes Liberty's boolean operators, sdf_cond the SDF (Verilog) ones; implicit
# AND by a space is refused in both, so a missing operator reads as garbled
CONDITION_TOKEN = re.compile(
    r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>1?'[bB][01]|[01](?![A-Za-z0-9_']))"
    r"|(?P<operator>===|!==|==|!=|&&|\|\||[!~&|^()]))")
CONDITION_SYNTAX = {
    "when": {"unary": {"!"}, "binary": {"&", "|", "^"}, "constants": {"0", "1"}},
    "sdf_cond": {"unary": {"!", "~"},
                 "binary": {"&", "|", "^", "&&", "||", "==", "!=", "===", "!=="},
                 "constants": None},
}
GROUP_START = re.compile(r'\s*(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{\s*\Z')


def _fail(where, message):
    raise ValueError(f"{where}: {message}")


def _require(mapping, keys, where):
    if not isinstance(mapping, dict):
        _fail(where, "expected a mapping")
    missing = [key for key in keys if key not in mapping]
    if missing:
        _fail(where, f"missing {', '.join(missing)}")


def _reject_unknown(mapping, allowed, where):
    unknown = sorted(set(mapping) - set(allowed))
    if unknown:
        _fail(where, f"unknown key {', '.join(unknown)}")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(where, f"not a number: {value!r}")
    if not math.isfinite(value):
        _fail(where, f"non-finite value {value!r}")
    return float(value)


def _text(value, where):
    if not isinstance(value, str) or not value or '"' in value or "\n" in value:
        _fail(where, f"not a plain string: {value!r}")
    return value


def _name(value, where):
    if not isinstance(value, str) or not IDENTIFIER.match(value):
        _fail(where, f"not an identifier: {value!r}")
    return value


def _format(value):
    text = "%.10g" % value
    return "0" if text == "-0" else text


def _quoted(value):
    return f'"{value}"'


def _index(values, where):
    if not isinstance(values, list) or not values:
        _fail(where, "index must be a non-empty list")
    numbers = [_number(value, where) for value in values]
    for low, high in zip(numbers, numbers[1:]):
        if not high > low:
            _fail(where, f"index not increasing at {low!r}, {high!r}")
    return numbers


def _table(rows, rows_expected, columns_expected, where):
    if not isinstance(rows, list) or len(rows) != rows_expected:
        _fail(where, f"expected {rows_expected} rows to match index_1")
    table = []
    for row in rows:
        if not isinstance(row, list) or len(row) != columns_expected:
            _fail(where, f"expected {columns_expected} columns to match index_2")
        table.append([_number(value, where) for value in row])
    return table


def _attribute(name, value):
    return f"{name} : {value};"


def _index_line(name, values):
    return f'{name}("{", ".join(_format(value) for value in values)}");'


def _table_group(kind, template, index_1, index_2, table):
    lines = [f'{kind} ("{template}") {{']
    lines.append(INDENT + _index_line("index_1", index_1))
    if index_2 is not None:
        lines.append(INDENT + _index_line("index_2", index_2))
    rows = ['"' + ", ".join(_format(value) for value in row) + '"' for row in table]
    lines.append(INDENT + "values(" + (", \\\n" + 2 * INDENT).join(rows) + ");")
    lines.append("}")
    return "\n".join(lines)


def _indented(block, depth):
    return "\n".join(depth * INDENT + line if line else line for line in block.split("\n"))


def _template_block(name, variables, sizes):
    lines = [f'lu_table_template ("{name}") {{']
    for number, variable in enumerate(variables, start=1):
        lines.append(INDENT + _attribute(f"variable_{number}", variable))
    for number, size in enumerate(sizes, start=1):
        lines.append(INDENT + _index_line(f"index_{number}", range(1, size + 1)))
    lines.append("}")
    return "\n".join(lines)


def _header_template_block(name, template):
    where = f"header template {name}"
    _reject_unknown(template, ("variable_1", "variable_2", "index_1", "index_2"), where)
    _require(template, ("variable_1", "index_1"), where)
    lines = [f'lu_table_template ("{name}") {{']
    for key in ("variable_1", "variable_2"):
        if key in template:
            lines.append(INDENT + _attribute(key, _name(template[key], where)))
    for key in ("index_1", "index_2"):
        if key in template:
            lines.append(INDENT + _index_line(key, _index(template[key], where)))
    lines.append("}")
    return "\n".join(lines)


def _header_blocks(header):
    if not isinstance(header, dict):
        _fail("header", "expected a mapping")
    header = dict(header)
    for alias, key in HEADER_ALIASES.items():
        if alias in header:
            if key in header:
                _fail("header", f"both {alias} and {key} given")
            header[key] = header.pop(alias)
    _require(header, HEADER_KEYS, "header")
    _reject_unknown(header, HEADER_KEYS, "header")
    if header["time_unit"] != "1ns":
        _fail("header", f"time_unit {header['time_unit']!r} is not 1ns, the unit of the results")
    load_unit = header["capacitive_load_unit"]
    if (not isinstance(load_unit, list) or len(load_unit) != 2
            or _number(load_unit[0], "header capacitive_load_unit") != 1.0
            or not isinstance(load_unit[1], str) or load_unit[1].lower() != "pf"):
        _fail("header", f"capacitive_load_unit {load_unit!r} is not 1 pF, the unit of the results")

    defines = []
    for entry in list(header["defines"]) + [list(PUSHOUT_DEFINE)] + [list(item) for item in CELL_DEFINES]:
        if not isinstance(entry, list) or len(entry) != 3:
            _fail("header defines", f"expected [attribute, group, type], got {entry!r}")
        entry = tuple(_name(item, "header defines") for item in entry)
        if entry not in defines:
            defines.append(entry)
    head = [f"define({','.join(entry)});" for entry in defines]

    head.append('technology("cmos");')
    head.append(_attribute("delay_model", _quoted(_text(header["delay_model"], "header delay_model"))))
    for key in UNIT_KEYS:
        head.append(_attribute(key, _quoted(_text(header[key], f"header {key}"))))
    head.append(f'capacitive_load_unit({_format(load_unit[0])}, "{load_unit[1]}");')
    for key in NOMINAL_KEYS:
        head.append(_attribute(key, _format(_number(header[key], f"header {key}"))))

    conditions = header["operating_conditions"]
    _require(conditions, CONDITION_KEYS, "header operating_conditions")
    _reject_unknown(conditions, CONDITION_KEYS, "header operating_conditions")
    condition_name = _text(conditions["name"], "header operating_conditions")
    if header["default_operating_conditions"] != condition_name:
        _fail("header", "default_operating_conditions does not name the operating_conditions group")
    group = [f'operating_conditions ("{condition_name}") {{']
    for key in ("process", "temperature", "voltage"):
        group.append(INDENT + _attribute(key, _format(_number(conditions[key], f"operating_conditions {key}"))))
    group.append(INDENT + _attribute("tree_type", _quoted(_text(conditions["tree_type"], "operating_conditions"))))
    group.append("}")
    head.append("\n".join(group))
    head.append(_attribute("default_operating_conditions", _quoted(condition_name)))

    for key in THRESHOLD_KEYS:
        head.append(_attribute(key, _format(_number(header[key], f"header {key}"))))
    head.append(_attribute("slew_derate_from_library",
                           _format(_number(header["slew_derate_from_library"], "header slew_derate_from_library"))))

    voltage_map = header["voltage_map"]
    if not isinstance(voltage_map, dict) or not voltage_map:
        _fail("header", "voltage_map must be a non-empty mapping")
    for name in sorted(voltage_map):
        value = _number(voltage_map[name], f"voltage_map {name}")
        head.append(f'voltage_map("{_name(name, "header voltage_map")}", {_format(value)});')

    waveform = header["driver_waveform"]
    waveform_keys = ("index_1", "index_2", "values", "driver_waveform_name")
    _require(waveform, waveform_keys, "header driver_waveform")
    _reject_unknown(waveform, waveform_keys + ("template",), "header driver_waveform")
    templates = header["templates"]
    if not isinstance(templates, dict):
        _fail("header", "templates must be a mapping")
    if waveform.get("template") is not None:
        waveform_template = _name(waveform["template"], "header driver_waveform template")
        if waveform_template not in templates:
            _fail("header templates", f"no template {waveform_template} for the driver waveform")
    else:
        waveform_templates = sorted(name for name, template in templates.items()
                                    if isinstance(template, dict) and template.get("variable_2") == "normalized_voltage")
        if not waveform_templates:
            _fail("header templates", "no template with variable_2 normalized_voltage for the driver waveform")
        waveform_template = waveform_templates[0]
    index_1 = _index(waveform["index_1"], "driver_waveform index_1")
    index_2 = _index(waveform["index_2"], "driver_waveform index_2")
    table = _table(waveform["values"], len(index_1), len(index_2), "driver_waveform values")
    waveform_name = _text(waveform["driver_waveform_name"], "driver_waveform_name")
    group = _table_group("normalized_driver_waveform", waveform_template, index_1, index_2, table).split("\n")
    group.insert(3, INDENT + _attribute("driver_waveform_name", _quoted(waveform_name)))
    tail = ["\n".join(group)]

    header_templates = {waveform_template: _header_template_block(waveform_template, templates[waveform_template])}
    return head, header_templates, tail, waveform_name


def _state_block(kind, state):
    where = f"{kind} group"
    _require(state, ("state",) + STATE_REQUIRED[kind], where)
    _reject_unknown(state, ("state",) + STATE_ATTRIBUTES[kind], where)
    names = state["state"]
    if not isinstance(names, list) or len(names) != 2:
        _fail(where, "state must name two variables")
    names = [_name(name, where) for name in names]
    lines = [f'{kind} ("{names[0]}","{names[1]}") {{']
    for key in STATE_ATTRIBUTES[kind]:
        if key in state:
            lines.append(INDENT + _attribute(key, _quoted(_text(state[key], where))))
    lines.append("}")
    return "\n".join(lines)


def _condition(value, key, pins, where):
    """a when or sdf_cond expression over the cell's pins, refused if garbled"""
    text = _text(value, f"{where} {key}")
    syntax = CONDITION_SYNTAX[key]
    tokens = []
    position = 0
    while text[position:].strip():
        match = CONDITION_TOKEN.match(text, position)
        if not match:
            _fail(where, f"{key} {text!r} is garbled at {text[position:].strip()!r}")
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()

    def operand(i):
        if i >= len(tokens):
            _fail(where, f"{key} {text!r} ends without an operand")
        kind, token = tokens[i]
        if kind == "operator" and token in syntax["unary"]:
            return operand(i + 1)
        if token == "(":
            i = expression(i + 1)
            if i >= len(tokens) or tokens[i][1] != ")":
                _fail(where, f"{key} {text!r} has an unclosed parenthesis")
            return i + 1
        if kind == "name":
            if token not in pins:
                _fail(where, f"{key} {text!r} names {token}, not a pin of the cell")
            return i + 1
        if kind == "constant" and (syntax["constants"] is None or token in syntax["constants"]):
            return i + 1
        _fail(where, f"{key} {text!r} has {token!r} where an operand belongs")

    def expression(i):
        i = operand(i)
        while i < len(tokens) and tokens[i][0] == "operator" and tokens[i][1] in syntax["binary"]:
            i = operand(i + 1)
        return i

    end = expression(0)
    if end != len(tokens):
        _fail(where, f"{key} {text!r} has {tokens[end][1]!r} after a whole expression")
    return text


def _timing_block(arc, pins, pushout, templates):
    if not isinstance(arc, dict):
        _fail("timing", "expected a mapping")
    timing_type = arc.get("timing_type")
    where = f"timing {arc.get('pin')} from {arc.get('related_pin')} {timing_type}"
    _require(arc, ("pin", "related_pin", "timing_type", "index_1"), where)
    if timing_type in PULSE_TYPES:
        if "index_2" in arc:
            _fail(where, "a pulse width table has one index")
        if arc["related_pin"] != arc["pin"]:
            _fail(where, "a pulse width is related to its own pin")
    else:
        _require(arc, ("index_2",), where)
    if timing_type in CONSTRAINT_TYPES:
        kinds = CONSTRAINT_TABLES
    elif timing_type in DELAY_TYPES:
        kinds = DELAY_TABLES
    else:
        _fail(where, f"unsupported timing_type {timing_type!r}")
    _reject_unknown(arc, TIMING_KEYS | set(kinds), where)
    for key in ("pin", "related_pin", "related_output_pin"):
        if key in arc and arc[key] not in pins:
            _fail(where, f"{key} {arc[key]!r} is not a pin of the cell")
    present = [kind for kind in kinds if kind in arc]
    if not present:
        _fail(where, f"no table among {', '.join(kinds)}")
    if timing_type in PAIRED_TYPES and len(present) != 2:
        _fail(where, "setup and hold groups need both rise_constraint and fall_constraint")

    index_1 = _index(arc["index_1"], f"{where} index_1")
    if timing_type in PULSE_TYPES:
        index_2 = None
        template = f"constraint_{len(index_1)}_0_1"
        templates[template] = _template_block(template, ("related_pin_transition",),
                                              (len(index_1),))
    elif kinds is CONSTRAINT_TABLES:
        index_2 = _index(arc["index_2"], f"{where} index_2")
        template = f"vio_{len(index_1)}_{len(index_2)}_1"
        variables = ("related_pin_transition", "constrained_pin_transition")
    else:
        index_2 = _index(arc["index_2"], f"{where} index_2")
        template = f"del_1_{len(index_1)}_{len(index_2)}"
        variables = ("input_net_transition", "total_output_net_capacitance")
    if index_2 is not None:
        templates[template] = _template_block(template, variables,
                                              (len(index_1), len(index_2)))

    lines = ["timing () {", INDENT + _attribute("related_pin", _quoted(arc["related_pin"]))]
    if "related_output_pin" in arc:
        lines.append(INDENT + _attribute("related_output_pin",
                                         _quoted(arc["related_output_pin"])))
    lines.append(INDENT + _attribute("timing_type", _quoted(timing_type)))
    if "timing_sense" in arc:
        if arc["timing_sense"] not in TIMING_SENSES:
            _fail(where, f"unknown timing_sense {arc['timing_sense']!r}")
        lines.append(INDENT + _attribute("timing_sense", _quoted(arc["timing_sense"])))
    if "sdf_cond" in arc and "when" not in arc:
        _fail(where, "sdf_cond without when")
    for key in ("when", "sdf_cond"):
        if key in arc:
            lines.append(INDENT + _attribute(key, _quoted(_condition(arc[key], key, pins, where))))
    if kinds is CONSTRAINT_TABLES:
        if pushout is None:
            _fail(where, "constraint tables need pushout_pct")
        lines.append(INDENT + _attribute("violation_delay_degrade_pct", _format(pushout)))
    for kind in present:
        if index_2 is None:
            table = _table(arc[kind], 1, len(index_1), f"{where} {kind}")
        else:
            table = _table(arc[kind], len(index_1), len(index_2), f"{where} {kind}")
        lines.append(_indented(_table_group(kind, template, index_1, index_2, table), 1))
    lines.append("}")
    return "\n".join(lines)


def _pin_block(name, pin, power, ground, arcs):
    where = f"pin {name}"
    _require(pin, ("direction",), where)
    _reject_unknown(pin, PIN_KEYS, where)
    direction = pin["direction"]
    if direction not in ("input", "output", "inout"):
        _fail(where, f"unknown direction {direction!r}")
    if direction == "input":
        _require(pin, ("rise_capacitance", "fall_capacitance"), where)
    if direction == "output":
        _require(pin, ("function",), where)
    if "clock" in pin and not isinstance(pin["clock"], bool):
        _fail(where, "clock must be true or false")

    lines = [f'pin ("{name}") {{', INDENT + _attribute("direction", _quoted(direction))]
    if pin.get("clock"):
        lines.append(INDENT + _attribute("clock", "true"))
    if "rise_capacitance" in pin or "fall_capacitance" in pin:
        _require(pin, ("rise_capacitance", "fall_capacitance"), where)
        rise = _number(pin["rise_capacitance"], f"{where} rise_capacitance")
        fall = _number(pin["fall_capacitance"], f"{where} fall_capacitance")
        mean_capacitance = (rise + fall) / 2
        lines.append(INDENT + _attribute("capacitance", _format(mean_capacitance)))
        lines.append(INDENT + _attribute("rise_capacitance", _format(rise)))
        lines.append(INDENT + _attribute("fall_capacitance", _format(fall)))
    if "function" in pin:
        lines.append(INDENT + _attribute("function", _quoted(_text(pin["function"], f"{where} function"))))
    for key in ("max_capacitance", "max_transition"):
        if key in pin:
            lines.append(INDENT + _attribute(key, _format(_number(pin[key], f"{where} {key}"))))
    lines.append(INDENT + _attribute("related_power_pin", _quoted(power)))
    lines.append(INDENT + _attribute("related_ground_pin", _quoted(ground)))
    for arc in arcs:
        lines.append(_indented(arc, 1))
    lines.append("}")
    return "\n".join(lines)


def _cell_block(results, header, waveform_name):
    """Return the cell group text and the lu_table_template blocks its tables use."""
    _require(results, sorted(RESULT_KEYS), "results")
    _reject_unknown(results, RESULT_KEYS | OPTIONAL_RESULT_KEYS, "results")
    cell = _name(results["cell"], "results cell")
    where = f"cell {cell}"
    area = _number(results["area"], f"{where} area")
    pushout = None
    if "pushout_pct" in results:
        pushout = _number(results["pushout_pct"], f"{where} pushout_pct")

    pg_pins = results["pg_pins"]
    if not isinstance(pg_pins, dict) or not pg_pins:
        _fail(where, "pg_pins must be a non-empty mapping")
    for name, pg_type in pg_pins.items():
        _name(name, f"{where} pg_pin")
        if pg_type not in PG_TYPES:
            _fail(where, f"pg_pin {name} has unknown pg_type {pg_type!r}")
        if name not in header["voltage_map"]:
            _fail(where, f"pg_pin {name} has no voltage_map entry")
    by_type = {}
    for name, pg_type in pg_pins.items():
        by_type.setdefault(pg_type, []).append(name)
    for pg_type in ("primary_power", "primary_ground"):
        if len(by_type.get(pg_type, [])) != 1:
            _fail(where, f"expected exactly one {pg_type} pg_pin")
    power, ground = by_type["primary_power"][0], by_type["primary_ground"][0]
    bias = {power: by_type.get("nwell", [None])[0], ground: by_type.get("pwell", [None])[0]}

    pins = results["pins"]
    if not isinstance(pins, dict) or not pins:
        _fail(where, "pins must be a non-empty mapping")
    for name in pins:
        _name(name, f"{where} pin")
        if name in pg_pins:
            _fail(where, f"{name} is both a pin and a pg_pin")
    timing = results["timing"]
    if not isinstance(timing, list):
        _fail(where, "timing must be a list")
    templates = {}
    arcs = {name: [] for name in pins}
    for arc in timing:
        block = _timing_block(arc, pins, pushout, templates)
        arcs[arc["pin"]].append(block)

    lines = [f'cell ("{cell}") {{', INDENT + _attribute("area", _format(area)),
             INDENT + _attribute("kisetta_configuration", _quoted(_text(results["configuration"], where))),
             INDENT + _attribute("kisetta_view", _quoted(_text(results["view"], where))),
             INDENT + _attribute("driver_waveform_fall", _quoted(waveform_name)),
             INDENT + _attribute("driver_waveform_rise", _quoted(waveform_name))]
    states = [kind for kind in ("ff", "latch") if kind in results]
    if len(states) > 1:
        _fail(where, "a cell has either an ff or a latch group")
    for kind in states:
        lines.append(_indented(_state_block(kind, results[kind]), 1))
    for name in sorted(pg_pins):
        group = [f'pg_pin ("{name}") {{', INDENT + _attribute("pg_type", _quoted(pg_pins[name]))]
        if bias.get(name):
            group.append(INDENT + _attribute("related_bias_pin", _quoted(bias[name])))
        if pg_pins[name] in ("nwell", "pwell"):
            group.append(INDENT + _attribute("physical_connection", _quoted("device_layer")))
        group.append(INDENT + _attribute("voltage_name", _quoted(name)))
        group.append("}")
        lines.append(_indented("\n".join(group), 1))
    for name in sorted(pins):
        lines.append(_indented(_pin_block(name, pins[name], power, ground, arcs[name]), 1))
    lines.append("}")
    return "\n".join(lines), templates


def _assemble(generator, library, head, templates, tail, cells):
    generator = _text(generator, "generator")
    if "*/" in generator:
        _fail("generator", "must not contain */")
    body = head + [templates[name] for name in sorted(templates)] + tail + cells
    lines = [f"/* generated by {generator}; do not edit */", f'library ("{library}") {{']
    lines += [_indented(block, 1) for block in body]
    lines.append("}")
    return "\n".join(lines) + "\n"


def _corner(results):
    corner = results.get("corner") if isinstance(results, dict) else None
    if not isinstance(corner, str) or not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        _fail("results", f"bad corner {corner!r}")
    return corner


def write_library(cell_results, header, path, generator):
    corner = _corner(cell_results)
    head, templates, tail, waveform_name = _header_blocks(header)
    cell, cell_templates = _cell_block(cell_results, header, waveform_name)
    templates.update(cell_templates)
    text = _assemble(generator, LIBRARY_PREFIX + corner, head, templates, tail, [cell])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _statements(text, path):
    """Split a written library into its library name and top-level statements."""
    lines = text.split("\n")
    if not lines or not lines[0].startswith("/* generated by "):
        _fail(path, "not a library written by kisetta")
    match = re.fullmatch(r'library \("([^"]+)"\) \{', lines[1] if len(lines) > 1 else "")
    if not match:
        _fail(path, "no library group on the second line")
    statements = []
    current = []
    depth = 1
    for number, line in enumerate(lines[2:], start=3):
        stripped = line.strip()
        if depth == 1 and not current and stripped == "}":
            if any(rest.strip() for rest in lines[number:]):
                _fail(path, f"text after the library group at line {number + 1}")
            return match.group(1), statements
        current.append(line)
        depth += line.count("{") - line.count("}")
        if depth < 1:
            _fail(path, f"unbalanced braces at line {number}")
        if depth == 1 and (stripped.endswith(";") or stripped == "}"):
            statements.append("\n".join(line[len(INDENT):] for line in current))
            current = []
    _fail(path, "library group is not closed")


def _classify(statements, path):
    head, templates, tail, cells = [], {}, [], {}
    for statement in statements:
        match = GROUP_START.match(statement.split("\n", 1)[0])
        kind, name = match.groups() if match else (None, None)
        if kind == "lu_table_template":
            templates[name] = statement
        elif kind == "cell":
            if name in cells:
                _fail(path, f"cell {name} appears twice")
            cells[name] = statement
        elif cells:
            _fail(path, "header statement after a cell group")
        elif templates:
            tail.append(statement)
        else:
            head.append(statement)
    return head, templates, tail, cells


def _same(block_a, block_b):
    return block_a.split() == block_b.split()


def merge_libraries(paths, out_path, generator):
    text = merged_text(paths, generator)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def _parse(text, path):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise ValueError(f"{path}: cannot parse Liberty: {error}") from error


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return value


def _attr(group, key, where, default=None, required=True):
    try:
        value = group.get_attribute(key)
    except AssertionError as error:
        raise ValueError(f"{where}: {key} appears more than once") from error
    if value is None:
        if required:
            _fail(where, f"no {key}")
        return default
    return _plain(value)


def _values(group, key, where):
    try:
        array = group.get_array(key)
    except Exception as error:
        raise ValueError(f"{where}: bad {key}: {error}") from error
    return [[float(value) for value in row] for row in array]


def library_cells(path):
    library = _parse(Path(path).read_text(), path)
    return [str(_plain(cell.args[0])) for cell in library.get_groups("cell")]


def _read_timing(group, pin, where):
    timing_type = _attr(group, "timing_type", where)
    arc = {"pin": pin, "related_pin": _attr(group, "related_pin", where), "timing_type": timing_type}
    for key in ("related_output_pin", "timing_sense", "when", "sdf_cond"):
        value = _attr(group, key, where, required=False)
        if value is not None:
            arc[key] = value
    kinds = CONSTRAINT_TABLES if timing_type in CONSTRAINT_TYPES else DELAY_TABLES
    where = f"{where} {timing_type}"
    indices = None
    for kind in kinds:
        tables = group.get_groups(kind)
        if not tables:
            continue
        if len(tables) > 1:
            _fail(where, f"{kind} appears twice")
        table = tables[0]
        index_1 = _values(table, "index_1", where)
        if timing_type in PULSE_TYPES:
            if table.get_attributes("index_2"):
                _fail(where, f"{kind} of a pulse width has a second index")
            index_2 = [None]
        else:
            index_2 = _values(table, "index_2", where)
        if len(index_1) != 1 or len(index_2) != 1:
            _fail(where, f"{kind} index is not one list")
        if indices is None:
            indices = (index_1[0], index_2[0])
        elif indices != (index_1[0], index_2[0]):
            _fail(where, f"{kind} has other indices than the rest of its group")
        arc[kind] = _values(table, "values", where)
        rows = len(index_1[0]) if index_2[0] is not None else 1
        columns = len(index_2[0]) if index_2[0] is not None else len(index_1[0])
        if len(arc[kind]) != rows or any(len(row) != columns for row in arc[kind]):
            _fail(where, f"{kind} values do not match its index")
    if indices is None:
        _fail(where, "no table")
    arc["index_1"] = indices[0]
    if indices[1] is not None:
        arc["index_2"] = indices[1]
    pushout = _attr(group, "violation_delay_degrade_pct", where, required=False)
    return arc, None if pushout is None else float(pushout)


def read_library(path, cell=None):
    """Parse a written library back into the results dict of one cell (the only one, or the named one)."""
    path = Path(path)
    library = _parse(path.read_text(), path)
    name = str(_plain(library.args[0]))
    if not name.startswith(LIBRARY_PREFIX):
        _fail(path, f"library {name} is not named {LIBRARY_PREFIX}<corner>")
    groups = library.get_groups("cell")
    if cell is None:
        if len(groups) != 1:
            _fail(path, f"{len(groups)} cells in the library, name the one to read")
        group = groups[0]
    else:
        matching = [group for group in groups if _plain(group.args[0]) == cell]
        if len(matching) != 1:
            _fail(path, f"cell {cell} appears {len(matching)} times")
        group = matching[0]

    cell_name = str(_plain(group.args[0]))
    where = f"{path} cell {cell_name}"
    results = {"cell": cell_name, "corner": name[len(LIBRARY_PREFIX):]}
    results["configuration"] = _attr(group, "kisetta_configuration", where)
    results["view"] = _attr(group, "kisetta_view", where)
    results["area"] = float(_attr(group, "area", where))
    results["pg_pins"] = {str(_plain(pg.args[0])): _attr(pg, "pg_type", where) for pg in group.get_groups("pg_pin")}
    for kind in ("ff", "latch"):
        for state in group.get_groups(kind):
            entry = {"state": [str(_plain(arg)) for arg in state.args]}
            for key in STATE_ATTRIBUTES[kind]:
                value = _attr(state, key, where, required=False)
                if value is not None:
                    entry[key] = value
            results[kind] = entry

    pins = {}
    timing = []
    pushouts = set()
    for pin_group in group.get_groups("pin"):
        pin_name = str(_plain(pin_group.args[0]))
        pin_where = f"{where} pin {pin_name}"
        pin = {"direction": _attr(pin_group, "direction", pin_where)}
        if str(_attr(pin_group, "clock", pin_where, "false", required=False)) == "true":
            pin["clock"] = True
        for key in ("rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition"):
            value = _attr(pin_group, key, pin_where, required=False)
            if value is not None:
                pin[key] = float(value)
        function = _attr(pin_group, "function", pin_where, required=False)
        if function is not None:
            pin["function"] = function
        pins[pin_name] = pin
        for timing_group in pin_group.get_groups("timing"):
            arc, pushout = _read_timing(timing_group, pin_name, pin_where)
            if pushout is not None:
                pushouts.add(pushout)
            timing.append(arc)
    for arc in timing:
        arc_where = f"{where} pin {arc['pin']} {arc['timing_type']}"
        if "sdf_cond" in arc and "when" not in arc:
            _fail(arc_where, "sdf_cond without when")
        for key in ("when", "sdf_cond"):
            if key in arc:
                _condition(arc[key], key, pins, arc_where)
    if len(pushouts) > 1:
        _fail(where, f"constraint groups disagree on violation_delay_degrade_pct: {sorted(pushouts)}")
    if pushouts:
        results["pushout_pct"] = pushouts.pop()
    results["pins"] = pins
    results["timing"] = timing
    return results


# the beside library

TRUTH_OPERATORS = {"!", "&", "|", "^", "(", ")"}


def _truth_tokens(text, where):
    tokens = []
    position = 0
    while text[position:].strip():
        match = CONDITION_TOKEN.match(text, position)
        token = match.group(match.lastgroup) if match else None
        if (token is None or match.lastgroup == "operator" and token not in TRUTH_OPERATORS
                or match.lastgroup == "constant" and token not in ("0", "1")):
            _fail(where, f"{text!r} is garbled at {text[position:].strip()!r}")
        tokens.append((match.lastgroup, token))
        position = match.end()
    return tokens


def condition_names(text, where):
    """the pin names of a when or next_state expression"""
    return {token for kind, token in _truth_tokens(text, where) if kind == "name"}


def condition_holds(text, levels, where):
    """whether a when or next_state expression is true at the levels (0 or 1) of its pins"""
    tokens = _truth_tokens(text, where)

    def operand(i):
        if i >= len(tokens):
            _fail(where, f"{text!r} ends without an operand")
        kind, token = tokens[i]
        if token == "!":
            value, i = operand(i + 1)
            return not value, i
        if token == "(":
            value, i = either(i + 1)
            if i >= len(tokens) or tokens[i][1] != ")":
                _fail(where, f"{text!r} has an unclosed parenthesis")
            return value, i + 1
        if kind == "constant":
            return token == "1", i + 1
        if kind == "name":
            if token not in levels:
                _fail(where, f"{text!r} names {token}, which has no level")
            return bool(levels[token]), i + 1
        _fail(where, f"{text!r} has {token!r} where an operand belongs")

    def both(i):
        value, i = operand(i)
        while i < len(tokens) and tokens[i][1] == "&":
            other, i = operand(i + 1)
            value = value and other
        return value, i

    def differ(i):
        value, i = both(i)
        while i < len(tokens) and tokens[i][1] == "^":
            other, i = both(i + 1)
            value = value != other
        return value, i

    def either(i):
        value, i = differ(i)
        while i < len(tokens) and tokens[i][1] == "|":
            other, i = differ(i + 1)
            value = value or other
        return value, i

    value, end = either(0)
    if end != len(tokens):
        _fail(where, f"{text!r} has {tokens[end][1]!r} after a whole expression")
    return value


def _states(names):
    names = sorted(names)
    for levels in range(2 ** len(names)):
        yield {name: (levels >> bit) & 1 for bit, name in enumerate(reversed(names))}


def _minterm(levels):
    return "&".join(name if level else f"!{name}" for name, level in sorted(levels.items()))


def _label(group):
    label = f"{group['pin']} {group['timing_type']} from {group['related_pin']}"
    if group.get("when"):
        label += f" when {group['when']}"
    return label


def _spaceless(text):
    return "".join(text.split()) if text else None


def _covered_states(kit_group, candidates, next_state, where):
    """the candidate groups whose when holds in a state that the kit group covers, or
    the reason that the group cannot be carried"""
    pin = kit_group["pin"]
    if next_state is None:
        return None, "the cell has no next_state to decide which states the kit's group covers"
    kit_when = kit_group.get("when") or "1"
    conditions = [group.get("when") or "1" for _, group in candidates]
    state_names = condition_names(next_state, where)
    if pin not in state_names:
        return None, (f"{pin} is not named by next_state {next_state!r}, so the states that "
                      f"the kit's group covers are not decided")
    names = state_names | condition_names(kit_when, where)
    for condition in conditions:
        names |= condition_names(condition, where)
    if pin in condition_names(kit_when, where) or any(
            pin in condition_names(condition, where) for condition in conditions):
        return None, f"a when names {pin}, the constrained pin itself"
    names.discard(pin)

    covered = []
    for levels in _states(names):
        if not condition_holds(kit_when, levels, where):
            continue
        low = condition_holds(next_state, {**levels, pin: 0}, where)
        high = condition_holds(next_state, {**levels, pin: 1}, where)
        if low != high:
            covered.append(levels)
    if not covered:
        return None, f"the kit's group covers no state in which {pin} sets the next state"
    missing = [levels for levels in covered
               if not any(condition_holds(condition, levels, where) for condition in conditions)]
    if missing:
        return None, (f"the kit's group covers {' | '.join(_minterm(levels) for levels in missing)}, "
                      f"where no written group's when holds")
    chosen = [(position, group) for (position, group), condition in zip(candidates, conditions)
              if any(condition_holds(condition, levels, where) for levels in covered)]
    return chosen, None


def _largest(chosen, kinds, where):
    """index and tables of the chosen groups, each table the largest value point by point"""
    first = chosen[0][1]
    for _, group in chosen[1:]:
        if group["index_1"] != first["index_1"] or group.get("index_2") != first.get("index_2"):
            _fail(where, f"{_label(group)} and {_label(first)} have other indices, so they "
                         f"cannot be merged point by point")
    tables = {"index_1": list(first["index_1"])}
    if "index_2" in first:
        tables["index_2"] = list(first["index_2"])
    for kind in kinds:
        rows = [group[kind] for _, group in chosen]
        tables[kind] = [[max(values) for values in zip(*row)] for row in zip(*rows)]
    return tables


def input_limits(results, kit_cell):
    """the cell's pins with the max_transition of the kit's pin on every input

    OpenSTA 3.1 applies default_max_transition to outputs only and takes an input pin's
    limit from the library read last, so a library read after the kit's without these
    would remove the kit's own input limits."""
    where = f"cell {results['cell']}"
    pins = {}
    for name, pin in results["pins"].items():
        pins[name] = dict(pin)
        if pin.get("direction") != "input":
            continue
        limit = kit_cell["pins"].get(name, {}).get("max_transition")
        if limit is None:
            _fail(where, f"the kit's cell has no max_transition on input {name}")
        if "max_transition" in pin and pin["max_transition"] != limit:
            _fail(where, f"pin {name} has max_transition {pin['max_transition']:g}, not the "
                         f"kit's {limit:g}")
        pins[name]["max_transition"] = limit
    return pins


def beside_cell(results, kit_cell):
    """The cell as the beside library holds it, or the reasons it is left out.

    Returns (results or None, reasons, dropped), where dropped names the written groups
    and tables that the beside cell does not carry. Each timing group of the kit's cell
    is matched by pin, related pin and timing type. A written group with the kit's when
    and sdf_cond (both absent included) is carried as it is. Otherwise a constraint
    group of the kit covers every state in which its when holds (every state where it
    has none) and the pin changes the next state, that is where next_state differs
    between the pin low and high. For sdfxtp_1, whose next_state is
    (D&!SCE) | (SCD&SCE), the kit's when-less groups cover !SCE on D, SCE on SCD, and
    D&!SCD and !D&SCD on SCE. The group is carried only when the written groups' when
    conditions hold in every covered state, and each of its tables then holds, point by
    point, the largest value of the written groups whose when holds in a covered state.
    Delay groups, and groups on a pin that next_state does not name, are carried only
    on an exact match. Every beside group has the kit's when, sdf_cond and set of
    tables, and every input pin the kit's max_transition.
    """
    cell = results["cell"]
    where = f"cell {cell}"
    ours = {name: pin["direction"] for name, pin in results["pins"].items()}
    theirs = {name: pin["direction"] for name, pin in kit_cell["pins"].items()}
    if ours != theirs:
        _fail(where, f"pins {ours} differ from the kit's {theirs}")
    next_state = results.get("ff", {}).get("next_state")
    kit_state = kit_cell.get("ff", {}).get("next_state")
    if (next_state is None) != (kit_state is None):
        _fail(where, "only one of the written and the kit's cell has a next_state")
    if next_state is not None:
        names = condition_names(next_state, where) | condition_names(kit_state, where)
        if any(condition_holds(next_state, levels, where) != condition_holds(kit_state, levels, where)
               for levels in _states(names)):
            _fail(where, f"next_state {next_state!r} is not the kit's {kit_state!r}")

    pins = input_limits(results, kit_cell)
    reasons, dropped, placed, used = [], [], [], set()
    seen = set()
    for kit_group in kit_cell["timing"]:
        key = (kit_group["pin"], kit_group["related_pin"], kit_group["timing_type"])
        identity = key + (_spaceless(kit_group.get("when")), _spaceless(kit_group.get("sdf_cond")))
        label = _label(kit_group)
        if identity in seen:
            _fail(where, f"the kit's cell has the group {label} twice")
        seen.add(identity)
        kinds = sorted(kit_group["tables"])
        candidates = [(position, group) for position, group in enumerate(results["timing"])
                      if (group["pin"], group["related_pin"], group["timing_type"]) == key]
        exact = [(position, group) for position, group in candidates
                 if (_spaceless(group.get("when")), _spaceless(group.get("sdf_cond")))
                 == identity[3:]]
        if len(exact) > 1:
            _fail(where, f"the group {label} is written {len(exact)} times")
        if exact:
            chosen = exact
        elif not candidates:
            reasons.append(f"lacks the kit's group {label}")
            continue
        elif key[2] not in CONSTRAINT_TYPES:
            reasons.append(f"no written group matches the kit's {label} with its when, and "
                           f"delay groups are not merged over conditions")
            continue
        else:
            chosen, reason = _covered_states(kit_group, candidates, next_state, where)
            if reason:
                reasons.append(f"{label}: {reason}")
                continue
        lacking = sorted({kind for _, group in chosen for kind in kinds if kind not in group})
        if lacking:
            reasons.append(f"{label}: the written groups lack {', '.join(lacking)}")
            continue
        attributes = {}
        for name in ("related_output_pin", "timing_sense"):
            values = {group.get(name) for _, group in chosen}
            if values != {kit_group.get(name)}:
                reasons.append(f"{label}: {name} {sorted(map(str, values))} is not the kit's "
                               f"{kit_group.get(name)}")
            elif kit_group.get(name) is not None:
                attributes[name] = kit_group[name]
        if any(reason.startswith(f"{label}: ") for reason in reasons):
            continue
        group = {"pin": key[0], "related_pin": key[1], "timing_type": key[2], **attributes}
        for name in ("when", "sdf_cond"):
            if kit_group.get(name):
                group[name] = kit_group[name]
        group.update(_largest(chosen, kinds, f"{where} {label}"))
        for _, written in chosen:
            extra = [kind for kind in CONSTRAINT_TABLES + DELAY_TABLES
                     if kind in written and kind not in kinds]
            if extra:
                dropped.append(f"{_label(written)}: {', '.join(extra)}")
        used.update(position for position, _ in chosen)
        placed.append((min(position for position, _ in chosen), group))
    if reasons:
        return None, reasons, []
    dropped += [_label(group) for position, group in enumerate(results["timing"])
                if position not in used]
    beside = dict(results, pins=pins, timing=[group for _, group in sorted(placed, key=lambda item: item[0])])
    return beside, [], dropped


def _file_parts(path):
    text = Path(path).read_text()
    _parse(text, path)
    name, statements = _statements(text, path)
    return (name,) + _classify(statements, path)


def merged_text(paths, generator):
    """the full library of the cells in the libraries at paths, every group as written"""
    paths = [Path(path) for path in paths]
    if not paths:
        _fail("merge", "no libraries given")
    library = None
    head = tail = None
    templates = {}
    cells = {}
    for path in paths:
        name, file_head, file_templates, file_tail, file_cells = _file_parts(path)
        if library is None:
            library, head, tail = name, file_head, file_tail
        elif name != library:
            _fail(path, f"library {name} does not match {library}")
        elif not (_same("\n".join(file_head), "\n".join(head)) and _same("\n".join(file_tail), "\n".join(tail))):
            _fail(path, f"header differs from {paths[0]}")
        for template, block in file_templates.items():
            if template in templates and not _same(templates[template], block):
                _fail(path, f"template {template} differs from an earlier library")
            templates[template] = block
        for cell, block in file_cells.items():
            if cell in cells:
                _fail(path, f"cell {cell} already merged from an earlier library")
            cells[cell] = block
    return _assemble(generator, library, head, templates, tail, list(cells.values()))


def beside_text(paths, kit_library, generator):
    """The beside library of the cells in the libraries at paths, and what it holds.

    The header is rendered from the kit's Liberty at kit_library and must equal the
    header of every file at paths. Returns the text and a summary with the cells
    written, the cells left out with their reasons and the groups not carried.
    """
    from . import kit

    paths = [Path(path) for path in paths]
    if not paths:
        _fail("beside", "no libraries given")
    try:
        header = kit.read_header_file(kit_library)
    except kit.KitError as error:
        raise ValueError(str(error)) from error
    head, templates, tail, waveform_name = _header_blocks(header)
    library = None
    summary = {"written": [], "left_out": {}, "dropped": {}}
    cells = []
    for path in paths:
        name, file_head, _, file_tail, file_cells = _file_parts(path)
        if library is None:
            library = name
        elif name != library:
            _fail(path, f"library {name} does not match {library}")
        if not (_same("\n".join(file_head), "\n".join(head))
                and _same("\n".join(file_tail), "\n".join(tail))):
            _fail(path, f"header differs from the one rendered from {kit_library}")
        for cell in file_cells:
            if cell in summary["written"] or cell in summary["left_out"]:
                _fail(path, f"cell {cell} already read from an earlier library")
            try:
                kit_cell = kit.read_kit_cell_file(kit_library, cell)
            except kit.KitError as error:
                raise ValueError(str(error)) from error
            beside, reasons, dropped = beside_cell(read_library(path, cell), kit_cell)
            if dropped:
                summary["dropped"][cell] = dropped
            if beside is None:
                summary["left_out"][cell] = reasons
                continue
            block, cell_templates = _cell_block(beside, header, waveform_name)
            templates.update(cell_templates)
            cells.append(block)
            summary["written"].append(cell)
    return _assemble(generator, library, head, templates, tail, cells), summary
