import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from kisetta.liberty import library_cells

ROOT = Path(__file__).resolve().parent.parent
STA_DIR = ROOT / "sta"
INSTANCE = "dut"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)
NUMBER = r"(-?\d+\.\d+)"
INTERNAL_FLOP = re.compile(r"\$_?(\w*dff\w*|\w*dlatch\w*|sr_\w*|ff_?)\Z", re.IGNORECASE)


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
    # the report subtracts the setup time from the required time and adds the hold time
    return -delay if check == "setup" else delay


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


def parse_constraint_report(report, count, pin):
    """Setup and hold per pair from the output of constraint_at.tcl."""
    sections = {}
    current = None
    for line in report.splitlines():
        marker = re.fullmatch(r"kisetta pair (\d+) (setup|hold) (rise|fall)", line.strip())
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
        for check in ("setup", "hold"):
            for edge in ("rise", "fall"):
                where = f"pair {index} {check} {edge}"
                if (index, check, edge) not in sections:
                    raise CheckError(f"{where}: no report")
                lines = sections[(index, check, edge)]
                _section_edge(lines, pin, edge, where)
                pair[f"{check}_{edge}"] = _section_value(lines, check, where)
        values.append(pair)
    return values


def sta_constraints(lib, cell, pin, related_pin, pairs):
    """Setup and hold (ns) that OpenSTA takes from lib for each (related slew, constrained slew) pair."""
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

    netlist = (f"module kisetta_top ({related_pin}, {pin});\n"
               f"    input {related_pin};\n"
               f"    input {pin};\n"
               f"    {cell} {INSTANCE} (.{related_pin}({related_pin}), .{pin}({pin}));\n"
               "endmodule\n")
    with tempfile.TemporaryDirectory(prefix="kisetta_sta_") as folder:
        netlist_path = Path(folder) / "kisetta_top.v"
        netlist_path.write_text(netlist)
        report = _sta("constraint_at.tcl", {
            "KISETTA_LIBERTY": str(lib),
            "KISETTA_NETLIST": str(netlist_path),
            "KISETTA_PIN": pin,
            "KISETTA_RELATED_PIN": related_pin,
            "KISETTA_INSTANCE": INSTANCE,
            "KISETTA_PAIRS": "\n".join(lines),
        })
    return parse_constraint_report(report, len(lines), pin)


def parse_pulse_report(report, count):
    """high and low pulse widths per slew from the output of pulse_at.tcl"""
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
        for pulse in ("high", "low"):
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


def sta_pulse_widths(lib, cell, pin, slews):
    """high and low min_pulse_width (ns) that OpenSTA takes from lib at each slew of pin"""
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
                                       "KISETTA_PIN": pin,
                                       "KISETTA_SLEWS": "\n".join(lines)})
    return parse_pulse_report(report, len(lines))


def _cell_counts(path):
    try:
        statistics = json.loads(Path(path).read_text())
        return statistics["design"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read Yosys statistics {path}: {error}") from error


def yosys_map(libs, design="sta/regs.v"):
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
