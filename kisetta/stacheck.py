import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from kisetta import common, kit
from kisetta.liberty import library_cells, read_library

ROOT = Path(__file__).resolve().parent.parent
STA_DIR = ROOT / "sta"
INSTANCE = "dut"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)
NUMBER = r"(-?\d+\.\d+)"
INTERNAL_FLOP = re.compile(r"\$_?(\w*dff\w*|\w*dlatch\w*|sr_\w*|ff_?)\Z", re.IGNORECASE)

# one instance of every characterised cell, each constrained pin on an input port
BESIDE_DESIGN = STA_DIR / "beside.v"
# CLK slew and the slew of every other input in ns, a grid point of both libraries. It
# lies off the diagonal, so a table read with its two indices swapped matches neither.
BESIDE_PAIR = (0.5, 1.5)
BESIDE_TOLERANCE = 0.5e-3
BESIDE_CHECKS = {"setup_rising": ("setup", "max"), "hold_rising": ("hold", "min"),
                 "recovery_rising": ("recovery", "max"), "removal_rising": ("removal", "min")}
BESIDE_EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}
BESIDE_PULSES = {"rise_constraint": "high", "fall_constraint": "low"}
# each order of reading, and the library whose tables OpenSTA must then use
BESIDE_ORDERS = {"kit_first": (("kit", "kisetta"), "kisetta"),
                 "kisetta_first": (("kisetta", "kit"), "kit")}
ORDER_NAMES = {"kit_first": "kit, then Kisetta", "kisetta_first": "Kisetta, then kit"}
MATCHED = {"kisetta": "Kisetta's table", "kit": "the kit's table", "both": "both tables",
           "neither": "neither table"}


class CheckError(Exception):
    pass


def _existing(paths):
    if isinstance(paths, (str, Path)):
        paths = [paths]
    paths = [Path(path).resolve() for path in paths]
    if not paths:
        raise CheckError("no files given")
    for path in paths:
        if not path.is_file():
            raise CheckError(f"missing file {path}")
    return paths


def _run(command, variables=None, cwd=None):
    if shutil.which(command[0]) is None:
        raise CheckError(f"{command[0]} is not on PATH")
    environment = dict(os.environ)
    environment.update(variables or {})
    process = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=cwd)
    output = process.stdout + process.stderr
    complaints = [line for line in output.splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise CheckError(f"{command[0]} complained:\n" + "\n".join(complaints))
    if process.returncode != 0:
        raise CheckError(f"{command[0]} exited with {process.returncode}:\n{output}")
    return output


def _sta(script, variables):
    return _run(["sta", "-no_init", "-no_splash", "-exit", str(STA_DIR / script)], variables)


def sta_read(paths):
    paths = _existing(paths)
    output = _sta("read_liberty.tcl", {"KISETTA_LIBERTY": "\n".join(str(path) for path in paths)})
    if f"kisetta libraries read: {len(paths)}" not in output.splitlines():
        raise CheckError(f"OpenSTA did not confirm reading {len(paths)} libraries:\n{output}")


def _section_value(lines, check, where):
    label = f"library {check} time"
    found = [line for line in lines if label in line]
    if len(found) != 1:
        raise CheckError(f"{where}: expected one '{label}' line, found {len(found)}")
    match = re.fullmatch(rf"\s*{NUMBER}\s+{NUMBER}\s+{label}\s*", found[0])
    if not match:
        raise CheckError(f"{where}: cannot parse {found[0]!r}")
    delay = float(match.group(1))
    # the report subtracts the setup and recovery times from the required time and
    # adds the hold and removal times
    return -delay if check in ("setup", "recovery") else delay


def _section_edge(lines, pin, edge, where):
    endpoint = f"{INSTANCE}/{pin} ("
    found = [line for line in lines if endpoint in line]
    if len(found) != 1:
        raise CheckError(f"{where}: expected one arrival line at {INSTANCE}/{pin}, found {len(found)}")
    match = re.match(rf"\s*{NUMBER}\s+{NUMBER}\s+([\^v])\s+{re.escape(endpoint)}", found[0])
    if not match:
        raise CheckError(f"{where}: cannot parse {found[0]!r}")
    if match.group(3) != {"rise": "^", "fall": "v"}[edge]:
        raise CheckError(f"{where}: the report is for the other edge: {found[0]!r}")


SETUP_HOLD = (("setup", "max", ("rise", "fall")), ("hold", "min", ("rise", "fall")))
RECOVERY_REMOVAL = (("recovery", "max", ("rise",)), ("removal", "min", ("rise",)))


def parse_constraint_report(report, count, pin, checks=SETUP_HOLD):
    """the checks per pair from the output of constraint_at.tcl"""
    sections = {}
    current = None
    for line in report.splitlines():
        marker = re.fullmatch(r"kisetta pair (\d+) (setup|hold|recovery|removal) (rise|fall)",
                              line.strip())
        if marker:
            key = (int(marker.group(1)), marker.group(2), marker.group(3))
            if key in sections:
                raise CheckError(f"report section {key} appears twice")
            current = sections[key] = []
        elif line.startswith("kisetta pairs done:"):
            if line.strip() != f"kisetta pairs done: {count}":
                raise CheckError(f"report ends with {line.strip()!r}, expected {count} pairs")
            current = None
            sections["done"] = True
        elif current is not None:
            current.append(line)
    if "done" not in sections:
        raise CheckError("report is incomplete")

    values = []
    for index in range(count):
        pair = {}
        for check, _path_delay, edges in checks:
            for edge in edges:
                where = f"pair {index} {check} {edge}"
                if (index, check, edge) not in sections:
                    raise CheckError(f"{where}: no report")
                lines = sections[(index, check, edge)]
                _section_edge(lines, pin, edge, where)
                pair[f"{check}_{edge}"] = _section_value(lines, check, where)
        values.append(pair)
    return values


def sta_constraints(lib, cell, pin, related_pin, pairs, checks=SETUP_HOLD, case=()):
    """the checks (ns) that OpenSTA takes from lib for each (related slew, constrained
    slew) pair, with the pins of case held at their levels"""
    (lib,) = _existing([lib])
    for name in (cell, pin, related_pin):
        if not isinstance(name, str) or not IDENTIFIER.match(name):
            raise CheckError(f"not a plain identifier: {name!r}")
    if pin == related_pin:
        raise CheckError("pin and related_pin must differ")
    lines = []
    for pair in pairs:
        if len(pair) != 2:
            raise CheckError(f"expected (related slew, constrained slew), got {pair!r}")
        for slew in pair:
            if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not math.isfinite(slew) or slew <= 0:
                raise CheckError(f"bad slew {slew!r}")
        lines.append(f"{pair[0]!r} {pair[1]!r}")
    if not lines:
        raise CheckError("no slew pairs given")
    case = list(case)
    for side, level in case:
        if not IDENTIFIER.match(side) or side in (pin, related_pin) or level not in (0, 1):
            raise CheckError(f"bad side input {side!r} at {level!r}")
    if not checks:
        raise CheckError("no checks given")

    ports = [related_pin, pin] + [side for side, _ in case]
    netlist = (f"module kisetta_top ({', '.join(ports)});\n"
               + "".join(f"    input {port};\n" for port in ports)
               + f"    {cell} {INSTANCE} ("
               + ", ".join(f".{port}({port})" for port in ports) + ");\n"
               "endmodule\n")
    variables = {"KISETTA_PIN": pin, "KISETTA_RELATED_PIN": related_pin,
                 "KISETTA_INSTANCE": INSTANCE, "KISETTA_PAIRS": "\n".join(lines),
                 "KISETTA_CHECKS": " ".join(f"{check} {path_delay} {{{' '.join(edges)}}}"
                                            for check, path_delay, edges in checks)}
    if case:
        variables["KISETTA_CASE"] = " ".join(f"{side} {level}" for side, level in case)
    with tempfile.TemporaryDirectory(prefix="kisetta_sta_") as folder:
        netlist_path = Path(folder) / "kisetta_top.v"
        netlist_path.write_text(netlist)
        report = _sta("constraint_at.tcl", {"KISETTA_LIBERTY": str(lib),
                                            "KISETTA_NETLIST": str(netlist_path), **variables})
    return parse_constraint_report(report, len(lines), pin, checks)


def arc_library(library, cell, arc, header, path):
    """a copy of the cell's library in which the arc's pin keeps only the arc's setup and
    hold groups, so that OpenSTA reads exactly those tables whatever it makes of when"""
    from kisetta.liberty import write_library

    results = read_library(library, cell)
    kept, own = [], []
    for group in results["timing"]:
        if group["pin"] == arc.pin and group["timing_type"] in arc.groups:
            if group.get("when") != arc.when:
                continue
            own.append(group["timing_type"])
        kept.append(group)
    if sorted(own) != sorted(arc.groups):
        raise CheckError(f"{library}: {cell} has the groups {sorted(own)} of arc {arc.name} "
                         f"(when {arc.when}), not {sorted(arc.groups)}")
    results["timing"] = kept
    write_library(results, header, path, f"kisetta offgrid: {cell} with the {arc.pin} groups "
                                          f"of arc {arc.name} alone, from {library}")
    return Path(path)


def parse_pulse_report(report, count, pulses=("high", "low")):
    """the pulse widths asked for, per slew, from the output of pulse_at.tcl"""
    sections = {}
    current = None
    done = False
    for line in report.splitlines():
        marker = re.fullmatch(r"kisetta pulse (\d+) (high|low)", line.strip())
        if marker:
            key = (int(marker.group(1)), marker.group(2))
            if key in sections:
                raise CheckError(f"report section {key} appears twice")
            current = sections[key] = []
        elif line.startswith("kisetta pulses done:"):
            if line.strip() != f"kisetta pulses done: {count}":
                raise CheckError(f"report ends with {line.strip()!r}, expected {count} slews")
            current = None
            done = True
        elif current is not None:
            current.append(line)
    if not done:
        raise CheckError("report is incomplete")
    values = []
    for index in range(count):
        widths = {}
        for pulse in pulses:
            where = f"slew {index} {pulse} pulse"
            if (index, pulse) not in sections:
                raise CheckError(f"{where}: no report")
            found = [line for line in sections[(index, pulse)] if "required pulse width" in line]
            if len(found) != 1:
                raise CheckError(f"{where}: expected one required pulse width line, found "
                                 f"{len(found)}")
            match = re.fullmatch(rf"\s*{NUMBER}\s+required pulse width \((high|low)\)\s*",
                                 found[0])
            if not match:
                raise CheckError(f"{where}: cannot parse {found[0]!r}")
            if match.group(2) != pulse:
                raise CheckError(f"{where}: the report is for the {match.group(2)} pulse")
            widths[pulse] = float(match.group(1))
        values.append(widths)
    return values


def sta_pulse_widths(lib, cell, pin, slews, pulses=("high", "low")):
    """the min_pulse_width (ns) of each pulse that OpenSTA takes from lib at each slew of pin"""
    if not pulses or any(pulse not in ("high", "low") for pulse in pulses):
        raise CheckError(f"bad pulses {pulses!r}")
    (lib,) = _existing([lib])
    for name in (cell, pin):
        if not isinstance(name, str) or not IDENTIFIER.match(name):
            raise CheckError(f"not a plain identifier: {name!r}")
    lines = []
    for slew in slews:
        if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not math.isfinite(slew) or slew <= 0:
            raise CheckError(f"bad slew {slew!r}")
        lines.append(repr(slew))
    if not lines:
        raise CheckError("no slews given")
    netlist = (f"module kisetta_top ({pin});\n"
               f"    input {pin};\n"
               f"    {cell} {INSTANCE} (.{pin}({pin}));\n"
               "endmodule\n")
    with tempfile.TemporaryDirectory(prefix="kisetta_sta_") as folder:
        netlist_path = Path(folder) / "kisetta_top.v"
        netlist_path.write_text(netlist)
        report = _sta("pulse_at.tcl", {"KISETTA_LIBERTY": str(lib),
                                       "KISETTA_NETLIST": str(netlist_path),
                                       "KISETTA_PIN": pin, "KISETTA_PULSES": " ".join(pulses),
                                       "KISETTA_SLEWS": "\n".join(lines)})
    return parse_pulse_report(report, len(lines), pulses)


def _cell_counts(path):
    try:
        statistics = json.loads(Path(path).read_text())
        return statistics["design"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read Yosys statistics {path}: {error}") from error


def _yosys_inputs(libs, design):
    """the existing libraries, the design's path and the cells that the libraries define"""
    libs = _existing(libs)
    design = Path(design)
    if not design.is_absolute() and not design.exists():
        design = ROOT / design
    (design,) = _existing([design])
    cells = set()
    for lib in libs:
        try:
            cells.update(library_cells(lib))
        except ValueError as error:
            raise CheckError(str(error)) from error
    return libs, design, cells


def yosys_map(libs, design="sta/regs.v"):
    libs, design, cells = _yosys_inputs(libs, design)

    with tempfile.TemporaryDirectory(prefix="kisetta_yosys_", dir="/tmp") as folder:
        before = Path(folder) / "before.json"
        after = Path(folder) / "after.json"
        liberty = " ".join(f'-liberty "{lib}"' for lib in libs)
        script = Path(folder) / "map.ys"
        script.write_text(
            f'read_verilog "{design}"\n'
            "synth -auto-top\n"
            f'tee -q -o "{before}" stat -json\n'
            f"dfflibmap {liberty}\n"
            "opt_clean\n"
            f'tee -q -o "{after}" stat -json {liberty}\n')
        _run(["yosys", "-q", "-s", str(script)], {"TMPDIR": "/tmp"}, cwd=folder)
        flops = sum(count for name, count in _cell_counts(before).items() if INTERNAL_FLOP.match(name))
        mapped = _cell_counts(after)

    if flops == 0:
        raise CheckError(f"{design} has no flip-flops to map")
    left = sorted(name for name in mapped if INTERNAL_FLOP.match(name))
    if left:
        raise CheckError(f"flip-flops left unmapped: {', '.join(left)}")
    from_library = sum(count for name, count in mapped.items() if name in cells)
    if from_library < flops:
        raise CheckError(f"{flops} flip-flops but only {from_library} library cells after mapping")
    return {name: count for name, count in mapped.items() if name in cells}


def yosys_instances(libs, design, top):
    """the library cells that Yosys links in a design that instantiates them, for cells
    such as the scan flip-flop that dfflibmap does not infer"""
    libs, design, cells = _yosys_inputs(libs, design)
    if not IDENTIFIER.match(top):
        raise CheckError(f"not a plain identifier: {top!r}")
    with tempfile.TemporaryDirectory(prefix="kisetta_yosys_", dir="/tmp") as folder:
        after = Path(folder) / "after.json"
        script = Path(folder) / "link.ys"
        netlist = Path(folder) / "design.json"
        script.write_text("".join(f'read_liberty -lib "{lib}"\n' for lib in libs)
                          + f'read_verilog "{design}"\n'
                          f"hierarchy -check -top {top}\n"
                          f'tee -q -o "{after}" stat -json\n'
                          f'write_json "{netlist}"\n')
        _run(["yosys", "-q", "-s", str(script)], {"TMPDIR": "/tmp"}, cwd=folder)
        linked = _cell_counts(after)
        try:
            modules = json.loads(netlist.read_text())["modules"]
        except (OSError, ValueError, KeyError) as error:
            raise CheckError(f"Yosys wrote no readable netlist of {design}: {error}") from None
    # hierarchy -check passes an instance that leaves an input open, so every input
    # pin of each library cell must be connected
    inputs = {name: {pin for pin, port in modules.get(name, {}).get("ports", {}).items()
                     if port.get("direction") == "input"}
              for name in linked}
    missing = sorted(name for name, pins in inputs.items() if not pins)
    if missing:
        raise CheckError(f"Yosys gave no input pins of {', '.join(missing)}")
    for instance, body in modules.get(top, {}).get("cells", {}).items():
        wanted = inputs.get(body.get("type"))
        if wanted is None:
            continue
        open_pins = sorted(pin for pin in wanted
                           if not any(bit not in ("x", "z")
                                      for bit in body.get("connections", {}).get(pin, [])))
        if open_pins:
            raise CheckError(f"{design}: instance {instance} leaves {', '.join(open_pins)} "
                             f"unconnected")
    others = sorted(name for name in linked if name not in cells)
    if others:
        raise CheckError(f"{design} holds cells that no library defines: {', '.join(others)}")
    if not linked:
        raise CheckError(f"{design} holds no library cell")
    return linked


# the beside library read with the kit's

def _sta_output(script, variables):
    """the output and exit code of an OpenSTA run, warnings or not"""
    if shutil.which("sta") is None:
        raise CheckError("sta is not on PATH")
    environment = dict(os.environ)
    environment.update(variables)
    command = ["sta", "-no_init", "-no_splash", "-exit", str(STA_DIR / script)]
    process = subprocess.run(command, capture_output=True, text=True, env=environment)
    return process.stdout + process.stderr, process.returncode


REPORT_LINE = re.compile(
    r"\s*(?:|Startpoint: .+|Endpoint: .+|Path Group: .+|Path Type: (?:max|min)"
    r"|Slew\s+Delay\s+Time\s+Description|-+"
    rf"|(?:{NUMBER}\s+){{1,3}}(?:[\^v]\s+)?\S.*)\s*")
PULSE_LINE = re.compile(
    r"\s*(?:|Pin: \S+|Check: sequential_clock_pulse_width|Delay\s+Time\s+Description|-+"
    rf"|(?:{NUMBER}\s+){{1,2}}\S.*)\s*")
INSTANCE_LINE = re.compile(r"\s*(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(")


def _single(lines, pattern, where, what):
    found = [line for line in lines if pattern in line]
    if len(found) != 1:
        raise CheckError(f"{where}: expected one {what} line, found {len(found)}")
    return found[0]


def _same_slew(found, wanted, where, what):
    if abs(float(found) - wanted) > 1e-6:
        raise CheckError(f"{where}: OpenSTA saw a {what} slew of {found} ns, not the {wanted:g} ns set")


def design_instances(design=BESIDE_DESIGN):
    """the instance of each kit cell in the beside design"""
    (design,) = _existing([design])
    instances = {}
    for line in design.read_text().splitlines():
        match = INSTANCE_LINE.match(line)
        if match:
            cell, instance = match.groups()
            if cell in instances:
                raise CheckError(f"{design} has two instances of {cell}")
            instances[cell] = instance
    return instances


def _check_section(lines, figure, cell, slews, where):
    """the library time of one check report, after its path is checked"""
    for line in lines:
        if not REPORT_LINE.fullmatch(line):
            raise CheckError(f"{where}: unparsed line {line!r}")
    start = _single(lines, "Startpoint:", where, "Startpoint")
    if not start.strip().startswith(f"Startpoint: {figure['port']} (input port"):
        raise CheckError(f"{where}: the path does not start at the input port {figure['port']}: "
                         f"{start.strip()!r}")
    pin = figure["pin"]
    instance = pin.rsplit("/", 1)[0]
    end = _single(lines, "Endpoint:", where, "Endpoint")
    if not end.strip().startswith(f"Endpoint: {instance} ("):
        raise CheckError(f"{where}: the path does not end at {instance}: {end.strip()!r}")
    kind = _single(lines, "Path Type:", where, "Path Type").split(":")[1].strip()
    if kind != BESIDE_CHECKS[figure["timing_type"]][1]:
        raise CheckError(f"{where}: the report is a {kind} path")

    arrival = _single(lines, f" {pin} (", where, f"arrival at {pin}")
    match = re.fullmatch(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([\^v])\s+"
                         rf"{re.escape(pin)} \((\S+)\)\s*", arrival)
    if not match:
        raise CheckError(f"{where}: cannot parse {arrival!r}")
    if match.group(4) != {"rise": "^", "fall": "v"}[figure["edge"]]:
        raise CheckError(f"{where}: the report is for the other edge: {arrival!r}")
    if match.group(5) != cell:
        raise CheckError(f"{where}: {pin} is a {match.group(5)}, not a {cell}")
    _same_slew(match.group(1), slews[1], where, figure["port"])

    clocks = [line for line in lines if "clock clk (" in line]
    if len(clocks) != 2:
        raise CheckError(f"{where}: expected two clock edge lines, found {len(clocks)}")
    for line in clocks:
        match = re.fullmatch(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+clock clk \(rise edge\)\s*", line)
        if not match:
            raise CheckError(f"{where}: cannot parse {line!r}")
        _same_slew(match.group(1), slews[0], where, "clock")
    return _section_value(lines, figure["check"], where)


def _pulse_section(lines, figure, where):
    """the required width of one pulse at one pin from a report of every pulse on a clock"""
    for line in lines:
        if not PULSE_LINE.fullmatch(line):
            raise CheckError(f"{where}: unparsed line {line!r}")
    blocks = []
    for line in lines:
        if line.startswith("Pin: "):
            blocks.append([line])
        elif blocks:
            blocks[-1].append(line)
        elif line.strip():
            raise CheckError(f"{where}: {line!r} comes before the first pin")
    widths = []
    for block in blocks:
        if block[0] != f"Pin: {figure['pin']}":
            continue
        found = [line for line in block if "required pulse width" in line]
        if len(found) != 1:
            raise CheckError(f"{where}: a report of {figure['pin']} has {len(found)} required "
                             f"pulse width lines")
        match = re.fullmatch(rf"\s*{NUMBER}\s+required pulse width \((high|low)\)\s*", found[0])
        if not match:
            raise CheckError(f"{where}: cannot parse {found[0]!r}")
        if match.group(2) == figure["edge"]:
            widths.append(float(match.group(1)))
    if len(widths) != 1:
        raise CheckError(f"{where}: {len(widths)} reports of the {figure['edge']} pulse at "
                         f"{figure['pin']}")
    return widths[0]


def parse_beside_report(report, figures, slews):
    """the figures (ns) and the warning or error lines of one beside_cells.tcl run

    figures is the list from beside_figures; each must have exactly one section."""
    sections = {}
    current = None
    libraries = None
    done = False
    complaints = []
    for line in report.splitlines():
        text = line.strip()
        if COMPLAINT.search(line):
            complaints.append(text)
        elif text.startswith("kisetta beside"):
            if done:
                raise CheckError(f"marker after the end of the report: {text!r}")
            current = None
            check = re.fullmatch(r"kisetta beside check (\S+) (setup|hold|recovery|removal) "
                                 r"(rise|fall) (\S+)", text)
            pulse = re.fullmatch(r"kisetta beside pulse (\S+) (high|low) (\S+)", text)
            libraries_read = re.fullmatch(r"kisetta beside libraries: (\d+)", text)
            if check or pulse:
                match = check or pulse
                key = (match.group(1), "pulse" if pulse else match.group(2),
                       match.group(2) if pulse else match.group(3))
                if key in sections:
                    raise CheckError(f"report section {' '.join(key)} appears twice")
                current = sections[key] = {"port": match.groups()[-1], "lines": []}
            elif libraries_read and libraries is None:
                libraries = int(libraries_read.group(1))
            elif text == "kisetta beside done":
                done = True
            else:
                raise CheckError(f"unexpected marker {text!r}")
        elif current is not None:
            current["lines"].append(line)
        elif text:
            raise CheckError(f"unparsed line {line!r}")
    if libraries is None:
        raise CheckError("the report does not say how many libraries were read")
    if not done:
        raise CheckError("the report is incomplete")
    values = {}
    for figure in figures:
        key = (figure["pin"], figure["check"], figure["edge"])
        where = " ".join(key)
        if key not in sections:
            raise CheckError(f"{where}: no report")
        section = sections.pop(key)
        if figure["check"] == "pulse":
            values[figure["key"]] = _pulse_section(section["lines"], figure, where)
        else:
            if section["port"] != figure["port"]:
                raise CheckError(f"{where}: the report names port {section['port']}, not "
                                 f"{figure['port']}")
            values[figure["key"]] = _check_section(section["lines"], figure, figure["cell"],
                                                   slews, where)
    if sections:
        raise CheckError(f"report sections not asked for: "
                         f"{', '.join(' '.join(key) for key in sections)}")
    return {"libraries": libraries, "figures": values, "warnings": complaints}


def _grid_value(index_1, index_2, values, pair, where):
    try:
        row = [round(x, 9) for x in index_1].index(round(pair[0], 9))
        column = [round(x, 9) for x in index_2].index(round(pair[1], 9))
    except ValueError:
        raise CheckError(f"{where}: CLK {pair[0]} ns, pin {pair[1]} ns is not a grid point") from None
    return values[row][column]


def _line_value(index, values, slew, where):
    try:
        column = [round(x, 9) for x in index].index(round(slew, 9))
    except ValueError:
        raise CheckError(f"{where}: {slew} ns is not a point of the pulse index") from None
    return values[0][column]


def _kit_group(kit_cell, group, where):
    identity = tuple(group.get(key) for key in ("pin", "related_pin", "timing_type", "when",
                                                 "sdf_cond"))
    found = [arc for arc in kit_cell["timing"]
             if tuple(arc.get(key) for key in ("pin", "related_pin", "timing_type", "when",
                                               "sdf_cond")) == identity]
    if len(found) != 1:
        raise CheckError(f"{where}: the kit's cell has {len(found)} groups like "
                         f"{group['pin']} {group['timing_type']} from {group['related_pin']}")
    return found[0]


def beside_figures(results, kit_cell, instance, ports, pair=BESIDE_PAIR):
    """every constraint figure of one cell of the beside library, with the value of
    Kisetta's table and of the kit's at the slews of the check (ns)

    ports maps each pin of the instance to the port that drives it. The constraint
    groups are read at (CLK slew, pin slew) and the pulse widths at the slew of the
    pulsed pin, the CLK slew for a clock pin and the pin slew for any other."""
    cell = results["cell"]
    figures = []
    for group in results["timing"]:
        timing_type = group["timing_type"]
        if timing_type not in BESIDE_CHECKS and timing_type != "min_pulse_width":
            continue
        where = f"{cell} {group['pin']} {timing_type}"
        kit_group = _kit_group(kit_cell, group, where)
        pin = f"{instance}/{group['pin']}"
        if group["pin"] not in ports:
            raise CheckError(f"{where}: no port drives {pin} in the beside design")
        for table, edge in BESIDE_EDGES.items():
            if table not in group:
                continue
            if table not in kit_group["tables"]:
                raise CheckError(f"{where}: the kit's group has no {table}")
            kit_table = kit_group["tables"][table]
            figure = {"cell": cell, "pin": pin, "port": ports[group["pin"]],
                      "timing_type": timing_type}
            if timing_type == "min_pulse_width":
                slew = pair[0] if results["pins"][group["pin"]].get("clock") else pair[1]
                figure.update(check="pulse", edge=BESIDE_PULSES[table], slew=slew,
                              kisetta=_line_value(group["index_1"], group[table], slew,
                                                  f"{where} {table}"),
                              kit=_line_value(kit_table["index_1"], kit_table["values"], slew,
                                              f"kit's {where} {table}"))
            else:
                if "index_2" not in kit_table:
                    raise CheckError(f"{where}: the kit's {table} has one index")
                figure.update(check=BESIDE_CHECKS[timing_type][0], edge=edge,
                              kisetta=_grid_value(group["index_1"], group["index_2"],
                                                  group[table], pair, f"{where} {table}"),
                              kit=_grid_value(kit_table["index_1"], kit_table["index_2"],
                                              kit_table["values"], pair,
                                              f"kit's {where} {table}"))
            figure["key"] = f"{pin} {figure['check']} {figure['edge']}"
            figures.append(figure)
    if not figures:
        raise CheckError(f"{cell} has no constraint group to check")
    return figures


def beside_decision(runs, figures, tolerance=BESIDE_TOLERANCE):
    """which library's tables OpenSTA used for each figure in each order

    runs maps each order of BESIDE_ORDERS to its parsed report, figures is the list
    from beside_figures, all in ns. Returns the rows and the list of failures; the
    check passes when that list is empty.
    """
    failures = []
    for figure in figures:
        gap = abs(figure["kisetta"] - figure["kit"])
        if gap < tolerance:
            failures.append(f"{figure['key']}: the two libraries' tables are {gap * 1e3:.3f} ps "
                            f"apart, closer than the {tolerance * 1e3:g} ps tolerance")
    rows = []
    for order, (_, expected) in BESIDE_ORDERS.items():
        if order not in runs:
            raise CheckError(f"no OpenSTA run for order {order}")
        for figure in figures:
            value = runs[order]["figures"][figure["key"]]
            matches = [name for name in ("kisetta", "kit")
                       if abs(value - figure[name]) <= tolerance]
            used = matches[0] if len(matches) == 1 else ("both" if matches else "neither")
            rows.append({"order": order, "cell": figure["cell"], "figure": figure["key"],
                         "opensta": value, "kisetta": figure["kisetta"], "kit": figure["kit"],
                         "used": used})
            if used != expected:
                failures.append(f"{ORDER_NAMES[order]}: OpenSTA gave {figure['key']} "
                                f"{value:.6f} ns, which matches {MATCHED[used]}, not "
                                f"{MATCHED[expected]}")
    # a timing group that the two cells do not share draws warning 1111 in either
    # order, and OpenSTA then keeps the earlier library's group, so both must be clean
    for order in BESIDE_ORDERS:
        warnings = runs[order]["warnings"]
        if warnings:
            failures.append(f"{ORDER_NAMES[order]}: OpenSTA printed {len(warnings)} warning "
                            "lines: " + " | ".join(warnings))
    return rows, failures


def beside_check(library, corner="tt", kit_name=kit.DEFAULT_KIT, pair=BESIDE_PAIR,
                 tolerance=BESIDE_TOLERANCE, design=BESIDE_DESIGN, out=None):
    """OpenSTA on the beside design with the beside library read after the kit's and
    before it, every constraint figure of every cell of the library"""
    if out is not None:
        # a run that cannot finish leaves no figures of an older one behind
        Path(out).unlink(missing_ok=True)
    (library,) = _existing([library])
    try:
        kit_library = kit.liberty_path(corner, kit_name)
        for path in (kit_library, library):
            unit = kit.read_header_file(path)["time_unit"]
            if unit != "1ns":
                raise CheckError(f"{path} has time_unit {unit}, not 1ns")
        cells = library_cells(library)
        if not cells:
            raise CheckError(f"{library} holds no cell to check")
        instances = design_instances(design)
        figures = []
        for cell in cells:
            if cell not in instances:
                raise CheckError(f"{design} has no instance of {cell}")
            ours = read_library(library, cell)
            ports = _design_ports(design, instances[cell], ours["pins"])
            figures += beside_figures(ours, kit.read_kit_cell_file(kit_library, cell),
                                      instances[cell], ports, pair)
    except (kit.KitError, ValueError) as error:
        raise CheckError(str(error)) from error
    paths = {"kit": kit_library, "kisetta": library}
    checks = [f"{figure['pin']} {figure['check']} {figure['edge']}" for figure in figures
              if figure["check"] != "pulse"]
    pulses = [f"{figure['pin']} {figure['edge']} {figure['slew']!r}" for figure in figures
              if figure["check"] == "pulse"]

    outputs = {}
    for order, (names, _) in BESIDE_ORDERS.items():
        outputs[order] = _sta_output("beside_cells.tcl", {
            "KISETTA_LIBERTY": "\n".join(str(paths[name]) for name in names),
            "KISETTA_NETLIST": str(design),
            "KISETTA_CLOCK_SLEW": repr(float(pair[0])),
            "KISETTA_PIN_SLEW": repr(float(pair[1])),
            "KISETTA_CHECKS": "\n".join(checks),
            "KISETTA_PULSES": "\n".join(pulses),
        })
    broken = [f"{order}: sta exited with {code}:\n{output}"
              for order, (output, code) in outputs.items() if code != 0]
    if broken:
        raise CheckError("\n".join(broken))

    runs = {}
    for order, (output, _) in outputs.items():
        try:
            runs[order] = parse_beside_report(output, figures, pair)
        except CheckError as error:
            raise CheckError(f"{order}: {error}") from None
        errors = [line for line in runs[order]["warnings"] if line.lower().startswith("error")]
        if errors:
            raise CheckError(f"{order}: OpenSTA reported errors:\n" + "\n".join(errors))
        if runs[order]["libraries"] != 2:
            raise CheckError(f"{order}: OpenSTA read {runs[order]['libraries']} libraries, not 2")
    rows, failures = beside_decision(runs, figures, tolerance)

    summary = {
        "corner": corner, "library": str(library), "kit_library": str(kit_library),
        "design": str(Path(design).relative_to(ROOT)) if Path(design).is_relative_to(ROOT)
        else str(design),
        "cells": cells, "clock_slew": pair[0], "pin_slew": pair[1], "tolerance": tolerance,
        "orders": {order: {"read": [str(paths[name]) for name in names], "expected": expected,
                           "figures": runs[order]["figures"], "warnings": runs[order]["warnings"]}
                   for order, (names, expected) in BESIDE_ORDERS.items()},
        "rows": rows, "failures": failures, "passed": not failures,
    }
    if out is not None:
        common.write_json(out, summary)
    return summary


def _design_ports(design, instance, pins):
    """the port that drives each input pin of an instance of the beside design"""
    text = Path(design).read_text()
    match = re.search(rf"\s{re.escape(instance)}\s*\(([^;]*)\);", text)
    if not match:
        raise CheckError(f"{design}: cannot read the connections of {instance}")
    connections = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", match.group(1)))
    inputs = re.findall(r"^\s*input\s+([^;]+);", text, re.M)
    ports = {name.strip() for line in inputs for name in line.split(",")}
    wanted = {pin for pin, facts in pins.items() if facts["direction"] == "input"}
    missing = sorted(pin for pin in wanted if connections.get(pin) not in ports)
    if missing:
        raise CheckError(f"{design}: {instance} has no input port on {', '.join(missing)}")
    return {pin: connections[pin] for pin in wanted}


WHEN_CELL = "sky130_fd_sc_hd__sdfxtp_1"
# CLK and data slew in ns, a grid point of the test libraries and of the written ones
WHEN_PAIR = (0.5, 1.5)
# the report prints six decimals
WHEN_TOLERANCE = 1e-6
WHEN_CHECKS = {"setup": ("setup_rising", "max"), "hold": ("hold_rising", "min")}
WHEN_SENSES = {"rise": "rise_constraint", "fall": "fall_constraint"}
# name, held inputs and their levels, inputs whose checks are reported
WHEN_CASES = (
    ("SCE=1", (("SCE", 1),), ("D", "SCD")),
    ("SCE=0", (("SCE", 0),), ("D", "SCD")),
    ("free", (), ("D", "SCD", "SCE")),
    ("D=1 SCD=0", (("D", 1), ("SCD", 0)), ("SCE",)),
    ("D=0 SCD=1", (("D", 0), ("SCD", 1)), ("SCE",)),
)
WHEN_MARKER = re.compile(r"kisetta when (\S+) (setup|hold) (rise|fall)")
WHEN_DONE = re.compile(r"kisetta when checks: (\d+)")
CONDITION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


def _when_section(lines, pin, check, edge, data_slew, where):
    """the check (ns) of one report_checks section, or None where OpenSTA found no path"""
    text = [line.strip() for line in lines if line.strip()]
    if text == ["No paths found."]:
        return None
    for line in lines:
        if not REPORT_LINE.fullmatch(line):
            raise CheckError(f"{where}: unparsed line {line!r}")
    start = _single(lines, "Startpoint:", where, "Startpoint")
    if not start.strip().startswith(f"Startpoint: {pin} (input port"):
        raise CheckError(f"{where}: the path does not start at the input port {pin}: "
                         f"{start.strip()!r}")
    end = _single(lines, "Endpoint:", where, "Endpoint")
    if not end.strip().startswith(f"Endpoint: {INSTANCE} ("):
        raise CheckError(f"{where}: the path does not end at {INSTANCE}: {end.strip()!r}")
    kind = _single(lines, "Path Type:", where, "Path Type").split(":")[1].strip()
    if kind != WHEN_CHECKS[check][1]:
        raise CheckError(f"{where}: the report is a {kind} path")
    endpoint = f"{INSTANCE}/{pin}"
    arrival = _single(lines, f" {endpoint} (", where, f"arrival at {endpoint}")
    match = re.fullmatch(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([\^v])\s+"
                         rf"{re.escape(endpoint)} \(\S+\)\s*", arrival)
    if not match:
        raise CheckError(f"{where}: cannot parse {arrival!r}")
    if match.group(4) != {"rise": "^", "fall": "v"}[edge]:
        raise CheckError(f"{where}: the report is for the other edge: {arrival!r}")
    _same_slew(match.group(1), data_slew, where, pin)
    return _section_value(lines, check, where)


def parse_when_report(report, pins, data_slew=WHEN_PAIR[1]):
    """{(pin, check, edge): ns or None} from the output of when_groups.tcl"""
    sections = {}
    current = None
    done = None
    for line in report.splitlines():
        text = line.strip()
        if text.startswith("kisetta when"):
            if done is not None:
                raise CheckError(f"marker after the end of the report: {text!r}")
            marker = WHEN_MARKER.fullmatch(text)
            finished = WHEN_DONE.fullmatch(text)
            if marker:
                key = marker.groups()
                if key in sections:
                    raise CheckError(f"report section {' '.join(key)} appears twice")
                current = sections[key] = []
            elif finished:
                done = int(finished.group(1))
                current = None
            else:
                raise CheckError(f"unparsed marker {text!r}")
        elif current is not None:
            current.append(line)
        elif text:
            raise CheckError(f"unparsed line {line!r}")
    expected = [(pin, check, edge) for pin in pins for check in WHEN_CHECKS
                for edge in WHEN_SENSES]
    if done is None:
        raise CheckError("the report is incomplete")
    if done != len(expected):
        raise CheckError(f"the report ends with {done} checks, expected {len(expected)}")
    extra = sorted(set(sections) - set(expected))
    if extra:
        raise CheckError(f"the report holds checks that were not asked for: {extra}")
    figures = {}
    for key in expected:
        where = " ".join(key)
        if key not in sections:
            raise CheckError(f"{where}: no report")
        figures[key] = _when_section(sections[key], *key, data_slew, where)
    return figures


def _table_at(arc, sense, pair, where):
    if sense not in arc or "index_2" not in arc:
        raise CheckError(f"{where}: no two-index {sense}")
    return _grid_value(arc["index_1"], arc["index_2"], arc[sense], pair, f"{where} {sense}")


def when_groups_of(results, pair=WHEN_PAIR):
    """the setup and hold groups of a cell as read by liberty.read_library, in file
    order, each with its label and its four values (ns) at the slew pair"""
    groups = []
    for arc in results["timing"]:
        checks = [check for check, (timing_type, _) in WHEN_CHECKS.items()
                  if arc["timing_type"] == timing_type]
        if not checks:
            continue
        (check,) = checks
        order = 1 + sum(1 for group in groups
                        if group["pin"] == arc["pin"] and group["check"] == check)
        label = f"{arc['pin']} {arc['timing_type']} #{order}"
        if "when" in arc:
            label += f' when "{arc["when"]}"'
        where = f"{results['cell']} {label}"
        groups.append({"label": label, "pin": arc["pin"], "check": check,
                       "when": arc.get("when"), "order": order,
                       "values": {edge: _table_at(arc, sense, pair, where)
                                  for edge, sense in WHEN_SENSES.items()}})
    return groups


def condition_value(text, levels):
    """1, 0 or None (not decided by the held levels) of a when expression"""
    tokens = []
    position = 0
    while text[position:].strip():
        match = CONDITION_TOKEN.match(text, position)
        if not match:
            raise CheckError(f"when {text!r} is garbled at {text[position:].strip()!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()

    # three-valued logic: None is a level that the case does not hold
    def operand(i):
        if i >= len(tokens):
            raise CheckError(f"when {text!r} ends without an operand")
        token = tokens[i]
        if token == "!":
            value, i = operand(i + 1)
            return (None if value is None else 1 - value), i
        if token == "(":
            value, i = either(i + 1)
            if i >= len(tokens) or tokens[i] != ")":
                raise CheckError(f"when {text!r} has an unclosed parenthesis")
            return value, i + 1
        if token in ("0", "1"):
            return int(token), i + 1
        if IDENTIFIER.match(token):
            return levels.get(token), i + 1
        raise CheckError(f"when {text!r} has {token!r} where an operand belongs")

    def both(i):
        value, i = operand(i)
        while i < len(tokens) and tokens[i] == "&":
            other, i = operand(i + 1)
            value = 0 if 0 in (value, other) else (None if None in (value, other) else 1)
        return value, i

    def differ(i):
        value, i = both(i)
        while i < len(tokens) and tokens[i] == "^":
            other, i = both(i + 1)
            value = None if None in (value, other) else value ^ other
        return value, i

    def either(i):
        value, i = differ(i)
        while i < len(tokens) and tokens[i] == "|":
            other, i = differ(i + 1)
            value = 1 if 1 in (value, other) else (None if None in (value, other) else 0)
        return value, i

    value, end = either(0)
    if end != len(tokens):
        raise CheckError(f"when {text!r} has {tokens[end]!r} after a whole expression")
    return value


def when_decision(figures, groups, case=(), tolerance=WHEN_TOLERANCE):
    """which group each reported check took its value from

    figures comes from parse_when_report, groups from when_groups_of. A check
    that OpenSTA did not report used no group. A figure must match the value of
    exactly one group's table, of any pin, check or edge, within the tolerance.
    """
    levels = dict(case)
    tables = [(group, edge, value) for group in groups for edge, value in group["values"].items()]
    for index, (group, edge, value) in enumerate(tables):
        for other, other_edge, other_value in tables[index + 1:]:
            if abs(value - other_value) <= 2 * tolerance:
                raise CheckError(f"{group['label']} {edge} and {other['label']} {other_edge} "
                                 f"are both {value} ns, so a figure cannot name one of them")
    rows = []
    for (pin, check, edge), figure in figures.items():
        candidates = [group for group in groups if group["pin"] == pin and group["check"] == check]
        row = {"pin": pin, "check": check, "edge": edge, "opensta": figure,
               "candidates": [group["label"] for group in candidates],
               "when_holds": {group["label"]: (None if group["when"] is None else
                                               condition_value(group["when"], levels))
                              for group in candidates},
               "used": "none", "table": None, "position": None, "largest": None}
        if figure is not None:
            matches = [(group, table_edge) for group, table_edge, value in tables
                       if abs(figure - value) <= tolerance]
            where = f"{pin} {check} {edge} {figure} ns"
            if not matches:
                raise CheckError(f"{where} matches no group of the library")
            if len(matches) > 1:
                raise CheckError(f"{where} matches {len(matches)} groups of the library")
            group, table_edge = matches[0]
            row.update(used=group["label"], table=f"{group['check']} {table_edge}")
            if group in candidates:
                row["position"] = candidates.index(group) + 1
                row["largest"] = all(group["values"][edge] >= other["values"][edge]
                                     for other in candidates)
        rows.append(row)
    return rows


def when_netlist(cell, inputs):
    return (f"module kisetta_top ({', '.join(inputs)});\n"
            + "".join(f"    input {port};\n" for port in inputs)
            + f"    {cell} {INSTANCE} (" + ", ".join(f".{port}({port})" for port in inputs)
            + ");\n"
            "endmodule\n")


def when_groups(library, cell=WHEN_CELL, cases=WHEN_CASES, pair=WHEN_PAIR,
                tolerance=WHEN_TOLERANCE):
    """the group whose value OpenSTA applies to each setup and hold check of the
    cell under each case analysis, or none"""
    (library,) = _existing([library])
    if not isinstance(cell, str) or not IDENTIFIER.match(cell):
        raise CheckError(f"not a plain identifier: {cell!r}")
    try:
        results = read_library(library, cell)
    except ValueError as error:
        raise CheckError(str(error)) from error
    clocks = [name for name, pin in results["pins"].items() if pin.get("clock")]
    if len(clocks) != 1:
        raise CheckError(f"{cell} of {library} has {len(clocks)} clock pins, not one")
    (clock,) = clocks
    inputs = [name for name, pin in results["pins"].items() if pin["direction"] == "input"]
    groups = when_groups_of(results, pair)
    if not groups:
        raise CheckError(f"{cell} of {library} has no setup or hold group")
    cases = list(cases)
    if not cases:
        raise CheckError("no cases given")

    runs = []
    with tempfile.TemporaryDirectory(prefix="kisetta_when_") as folder:
        netlist = Path(folder) / "kisetta_top.v"
        netlist.write_text(when_netlist(cell, inputs))
        for name, case, pins in cases:
            held = [pin for pin, _ in case]
            for pin, level in case:
                if pin not in inputs or pin == clock or level not in (0, 1):
                    raise CheckError(f"case {name}: bad held input {pin!r} at {level!r}")
            pins = list(pins)
            if not pins:
                raise CheckError(f"case {name}: no pins to report")
            for pin in pins:
                if pin not in inputs or pin == clock or pin in held:
                    raise CheckError(f"case {name}: {pin!r} is not a free data input of {cell}")
            report = _sta("when_groups.tcl", {
                "KISETTA_LIBERTY": str(library), "KISETTA_NETLIST": str(netlist),
                "KISETTA_INSTANCE": INSTANCE, "KISETTA_RELATED_PIN": clock,
                "KISETTA_CLOCK_SLEW": repr(float(pair[0])),
                "KISETTA_DATA_SLEW": repr(float(pair[1])),
                "KISETTA_CASE": " ".join(f"{pin} {level}" for pin, level in case),
                "KISETTA_PINS": " ".join(pins)})
            try:
                figures = parse_when_report(report, pins, float(pair[1]))
                rows = when_decision(figures, groups, case, tolerance)
            except CheckError as error:
                raise CheckError(f"case {name}: {error}") from None
            runs.append({"case": name, "held": [list(item) for item in case], "rows": rows})
    return {"library": str(library), "cell": cell, "clock_slew": pair[0],
            "data_slew": pair[1], "tolerance": tolerance,
            "groups": [{key: group[key] for key in ("label", "pin", "check", "when", "values")}
                       for group in groups],
            "runs": runs}
