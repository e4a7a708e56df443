import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .deck import TMAX, TSTEP, DeckError, ramp, render
from .ngspice import run_deck
from .stacheck import CheckError, _sta
from .tables import DATA_RAMP_SLEW, _edges, _pwl

CELL = "sky130_fd_sc_hd__dfxtp_1"
SCAN_CELL = "sky130_fd_sc_hd__sdfxtp_1"
BOUND = 0.10
CLOCK_SLEWS = (0.05, 0.5)
WIRE_LOAD = 0.005
RUN_FOLDER = Path("build/runs/path")
EDGES = ("rise", "fall")
FIGURES = ("arrival", "transition")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

SUPPLY_NETS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
# ff1/Q drives n1, which is ff2/D on the flop path
LAUNCH = dict(SUPPLY_NETS, CLK="clk", D="d", Q="n1")
CAPTURE = dict(SUPPLY_NETS, CLK="clk", D="n1", Q="q")

STA_LINE = re.compile(r"kisetta path (\d+) (rise|fall) (arrival|transition) (\S+)")
STA_COUNT = re.compile(r"kisetta path (\d+) (rise|fall) paths (\S+)")
STA_START = re.compile(r"kisetta path (\d+) (rise|fall) start (\S+)")
STA_DONE = re.compile(r"kisetta path points: (\d+)")


class PathError(Exception):
    pass


@dataclass(frozen=True)
class TimedPath:
    """ff1/Q of the launch cell drives n1, which is pin of ff2, the capture cell; the
    held inputs of ff2 are ports fixed by case analysis in OpenSTA and DC sources in
    ngspice"""
    name: str
    launch: str
    capture: str
    pin: str
    held: tuple = ()
    template: str = "flop_path.sp"

    @property
    def cells(self):
        return list(dict.fromkeys((self.launch, self.capture)))

    @property
    def endpoint(self):
        return f"ff2/{self.pin}"


def flop_path(cell=CELL):
    return TimedPath("flop", cell, cell, "D")


# the scan mux of ff2 selects SCD, so n1 is captured through the scan input
PATHS = {"flop": flop_path(),
         "scan": TimedPath("scan", CELL, SCAN_CELL, "SCD", held=(("SCE", 1), ("D", 0)),
                           template="scan_path.sp")}


def _route(route):
    if not isinstance(route, TimedPath):
        raise PathError(f"not a timed path: {route!r}")
    for name in (route.launch, route.capture):
        _cell(name)
    pins = [route.pin] + [pin for pin, _ in route.held]
    for pin in pins:
        if not isinstance(pin, str) or not IDENTIFIER.match(pin):
            raise PathError(f"not a plain pin name: {pin!r}")
        if pin in ("CLK", "Q") or pin in SUPPLY_NETS:
            raise PathError(f"{route.name} path: ff2/{pin} is not a data input")
    if len(set(pins)) != len(pins):
        raise PathError(f"{route.name} path names a pin of ff2 twice: {pins}")
    for pin, level in route.held:
        if isinstance(level, bool) or level not in (0, 1):
            raise PathError(f"{route.name} path holds ff2/{pin} at {level!r}, not 0 or 1")
    return route


def _held_net(pin):
    return f"held_{pin.lower()}"


def _held_port(pin):
    return f"ff2_{pin}"


def capture_nets(route):
    nets = dict(SUPPLY_NETS, CLK="clk", Q="q")
    nets[route.pin] = "n1"
    for pin, _ in route.held:
        nets[pin] = _held_net(pin)
    return nets


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PathError(f"{where}: {value!r} is not a number")
    return float(value)


def _slews(clock_slews):
    if isinstance(clock_slews, (str, bytes)):
        raise PathError(f"clock slews {clock_slews!r} are not a list of numbers")
    try:
        slews = [_number(slew, "clock slew") for slew in clock_slews]
    except TypeError:
        raise PathError(f"clock slews {clock_slews!r} are not a list of numbers") from None
    if not slews:
        raise PathError("no clock slews given")
    for slew in slews:
        if slew <= 0:
            raise PathError(f"clock slew {slew} ns is not positive")
    if len(set(slews)) != len(slews):
        raise PathError(f"clock slews {slews} repeat a value")
    return slews


def _wire_load(wire_load_pf):
    load = _number(wire_load_pf, "wire load")
    if load < 0:
        raise PathError(f"wire load {load} pF is negative")
    return load


def _cell(cell):
    if not isinstance(cell, str) or not IDENTIFIER.match(cell):
        raise PathError(f"not a plain cell name: {cell!r}")
    return cell


# ngspice side

def _connections(ports, nets):
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise PathError(f"no testbench net for port {', '.join(unknown)}")
    return " ".join(nets[port] for port in ports)


def _run(index, slew, vdd):
    clock_ramp = ramp(slew)
    gap = 1.5e-9 + 2 * clock_ramp

    # The first edge sets ff1 to 0, then ff1/Q rises on the second and falls on the third.
    # D moves a quarter gap after an edge, far from both the setup and the hold window.
    clock = _edges(vdd, 0.0, [gap, 2 * gap, 3 * gap], [1.5 * gap, 2.5 * gap], clock_ramp)
    data = _edges(vdd, 0.0, [1.25 * gap], [2.25 * gap], ramp(DATA_RAMP_SLEW))
    stop = 3.5 * gap + clock_ramp
    return render("path_run.inc", name=f"path{index}", slew=f"{slew:g}", clock=_pwl(clock),
                  data=_pwl(data), tstep=TSTEP, stop=f"{stop:.9e}",
                  half=f"{0.5 * vdd:.6g}", low=f"{0.2 * vdd:.6g}", high=f"{0.8 * vdd:.6g}",
                  edge_rise=f"{2 * gap:.9e}", edge_fall=f"{3 * gap:.9e}",
                  from_rise=f"{2 * gap - clock_ramp / 2:.9e}",
                  from_fall=f"{3 * gap - clock_ramp / 2:.9e}")


def _netlists(route, netlists):
    """each cell's netlist file, checked, in the order of route.cells"""
    if not isinstance(netlists, dict):
        raise PathError(f"netlists {netlists!r} are not a mapping of cell to file")
    found = {}
    for cell in route.cells:
        if cell not in netlists:
            raise PathError(f"no netlist given for {cell}")
        netlist = Path(netlists[cell])
        if not netlist.is_file():
            raise PathError(f"netlist {netlist} is missing")
        found[cell] = netlist
    extra = sorted(set(netlists) - set(found))
    if extra:
        raise PathError(f"netlists given for cells off the {route.name} path: {extra}")
    names = [netlist.name for netlist in found.values()]
    if len(set(names)) != len(names):
        raise PathError(f"the netlists share a file name, so one would replace the other "
                        f"in the run folder: {names}")
    return found


def route_deck(route, netlists, corner, clock_slews, wire_load_pf):
    route = _route(route)
    slews = _slews(clock_slews)
    load = _wire_load(wire_load_pf)
    netlists = _netlists(route, netlists)
    try:
        ports = {cell: kit.ports(kit.find_subcircuit(netlist.read_text(), cell, netlist))
                 for cell, netlist in netlists.items()}
        condition = kit.corner(corner)
        models = kit.model_library()
    except kit.KitError as error:
        raise PathError(str(error)) from error

    held = [f"v{_held_net(pin)} {_held_net(pin)} 0 {level * condition.vdd:g}"
            for pin, level in route.held]
    runs = [_run(index, slew, condition.vdd) for index, slew in enumerate(slews)]
    try:
        return render(route.template, cell=route.launch, capture_cell=route.capture,
                      pin=route.pin, corner=condition.name, models=models,
                      section=condition.section, netlist=netlists[route.launch].name,
                      includes="\n".join(f'.include "{netlist.name}"'
                                         for netlist in netlists.values()),
                      temperature=f"{condition.temperature:g}", vdd=f"{condition.vdd:g}",
                      launch=_connections(ports[route.launch], LAUNCH),
                      capture=_connections(ports[route.capture], capture_nets(route)),
                      held="\n".join(held), wire_load=f"{load:g}",
                      wire_farad=f"{load * 1e-12:.6e}", tmax=f"{TMAX:.3e}",
                      runs="\n\n".join(runs))
    except DeckError as error:
        raise PathError(str(error)) from error


def path_deck(cell, netlist, corner, clock_slews, wire_load_pf):
    cell = _cell(cell)
    return route_deck(flop_path(cell), {cell: netlist}, corner, clock_slews, wire_load_pf)


def spice_names(clock_slews):
    return [f"path{index}_{figure}_{edge}" for index in range(len(_slews(clock_slews)))
            for edge in EDGES for figure in FIGURES]


def spice_rows(figures, clock_slews):
    """rows in ns from the figures the path deck printed"""
    slews = _slews(clock_slews)
    values = {}
    for name, value in figures:
        if name in values:
            raise PathError(f"the path deck printed {name} twice")
        values[name] = value
    rows = []
    for index, slew in enumerate(slews):
        for edge in EDGES:
            row = {"clock_slew": slew, "edge": edge}
            for figure in FIGURES:
                name = f"path{index}_{figure}_{edge}"
                if name not in values:
                    raise PathError(f"the path deck did not print {name}")
                row[figure] = _number(values[name], name) * 1e9
            rows.append(row)
    return rows


def spice_route(route, netlists, corner, clock_slews, wire_load_pf, folder=RUN_FOLDER,
                use_cache=True):
    text = route_deck(route, netlists, corner, clock_slews, wire_load_pf)
    files = list(_netlists(route, netlists).values())
    result = run_deck(text, folder, files=files, required=spice_names(clock_slews),
                      use_cache=use_cache)
    return spice_rows(result.figures, clock_slews)


def spice_path(cell, netlist, corner, clock_slews, wire_load_pf, folder=RUN_FOLDER,
               use_cache=True):
    cell = _cell(cell)
    return spice_route(flop_path(cell), {cell: netlist}, corner, clock_slews, wire_load_pf,
                       folder=folder, use_cache=use_cache)


# OpenSTA side

def route_netlist(route):
    route = _route(route)
    held = [_held_port(pin) for pin, _ in route.held]
    ports = ["CLK", "D", *held, "Q"]
    pins = [".CLK(CLK)", f".{route.pin}(n1)"]
    pins += [f".{pin}({_held_port(pin)})" for pin, _ in route.held]
    pins.append(".Q(Q)")
    return (f"module kisetta_path ({', '.join(ports)});\n"
            + "".join(f"    input {port};\n" for port in ports[:-1])
            + "    output Q;\n"
            "    wire n1;\n"
            f"    {route.launch} ff1 (.CLK(CLK), .D(D), .Q(n1));\n"
            f"    {route.capture} ff2 ({', '.join(pins)});\n"
            "endmodule\n")


def path_netlist(cell):
    return route_netlist(flop_path(_cell(cell)))


def _point(match, slews, line):
    index = int(match.group(1))
    if index >= len(slews):
        raise PathError(f"OpenSTA printed a point that was not asked for: {line!r}")
    return index, match.group(2)


def parse_sta_report(report, clock_slews):
    """rows in ns from the output of timed_path.tcl

    Every point and edge must have exactly one timed path, which starts at ff1.
    """
    slews = _slews(clock_slews)
    values = {}
    counts = {}
    starts = {}
    done = []
    for line in report.splitlines():
        line = line.strip()
        if not line:
            continue
        finished = STA_DONE.fullmatch(line)
        if finished:
            done.append(int(finished.group(1)))
            continue
        count = STA_COUNT.fullmatch(line)
        start = STA_START.fullmatch(line)
        if count:
            key = _point(count, slews, line)
            if key in counts:
                raise PathError(f"OpenSTA printed the path count of point {key[0]} {key[1]} twice")
            if not count.group(3).isdigit():
                raise PathError(f"unparsed OpenSTA path count: {line!r}")
            counts[key] = int(count.group(3))
            continue
        if start:
            starts.setdefault(_point(start, slews, line), []).append(start.group(3))
            continue
        match = STA_LINE.fullmatch(line)
        if not match:
            raise PathError(f"unparsed OpenSTA line: {line!r}")
        index, edge, figure, text = match.groups()
        key = (int(index), edge, figure)
        if key in values:
            raise PathError(f"OpenSTA printed point {index} {edge} {figure} twice")
        try:
            value = float(text)
        except ValueError:
            raise PathError(f"unparsed OpenSTA value: {line!r}") from None
        values[key] = _number(value, line)
    if done != [len(slews)]:
        raise PathError(f"OpenSTA report ends with {done} points, expected [{len(slews)}]")

    extra = set(values) - {(index, edge, figure) for index in range(len(slews))
                           for edge in EDGES for figure in FIGURES}
    if extra:
        raise PathError(f"OpenSTA printed points that were not asked for: {sorted(extra)}")

    rows = []
    for index, slew in enumerate(slews):
        for edge in EDGES:
            where = f"point {index} {edge}"
            if (index, edge) not in counts:
                raise PathError(f"OpenSTA printed no path count for {where}")
            if counts[(index, edge)] != 1:
                raise PathError(f"{counts[(index, edge)]} timed paths for {where}, not one")
            found = starts.get((index, edge), [])
            if len(found) != 1:
                raise PathError(f"OpenSTA printed {len(found)} startpoints for {where}")
            if not found[0].startswith("ff1/"):
                raise PathError(f"the path of {where} starts at {found[0]}, not at ff1")
            row = {"clock_slew": slew, "edge": edge}
            for figure in FIGURES:
                if (index, edge, figure) not in values:
                    raise PathError(f"OpenSTA printed no {figure} for {where}")
                row[figure] = values[(index, edge, figure)]
            rows.append(row)
    return rows


def sta_report(libraries, route, clock_slews, wire_load_pf):
    """the output of timed_path.tcl on the route's netlist"""
    route = _route(route)
    slews = _slews(clock_slews)
    load = _wire_load(wire_load_pf)
    if isinstance(libraries, (str, Path)):
        libraries = [libraries]
    paths = [Path(path).resolve() for path in libraries]
    if not paths:
        raise PathError("no Liberty files given")
    for path in paths:
        if not path.is_file():
            raise PathError(f"Liberty file {path} is missing")

    with tempfile.TemporaryDirectory(prefix="kisetta_path_") as folder:
        netlist = Path(folder) / "kisetta_path.v"
        netlist.write_text(route_netlist(route))
        try:
            return _sta("timed_path.tcl", {
                "KISETTA_LIBERTY": "\n".join(str(path) for path in paths),
                "KISETTA_NETLIST": str(netlist),
                "KISETTA_ENDPOINT": route.endpoint,
                "KISETTA_CASE": " ".join(f"{_held_port(pin)} {level}"
                                         for pin, level in route.held),
                "KISETTA_CLOCK_SLEWS": "\n".join(repr(slew) for slew in slews),
                "KISETTA_WIRE_LOAD": repr(load),
                "KISETTA_DATA_SLEW": repr(DATA_RAMP_SLEW),
            })
        except CheckError as error:
            raise PathError(str(error)) from error


def sta_route(libraries, route, clock_slews, wire_load_pf):
    return parse_sta_report(sta_report(libraries, route, clock_slews, wire_load_pf),
                            clock_slews)


def sta_path(libraries, cell, clock_slews, wire_load_pf):
    return sta_route(libraries, flop_path(_cell(cell)), clock_slews, wire_load_pf)


# comparison

def _points(rows, side, positive):
    if isinstance(rows, (str, bytes, dict)):
        raise PathError(f"{side} rows are not a list")
    try:
        rows = list(rows)
    except TypeError:
        raise PathError(f"{side} rows are not a list") from None
    if not rows:
        raise PathError(f"{side} gave no rows")
    points = {}
    for row in rows:
        if not isinstance(row, dict):
            raise PathError(f"{side} row {row!r} is not a mapping")
        if "clock_slew" not in row or "edge" not in row:
            raise PathError(f"{side} row {row!r} lacks its clock slew or edge")
        slew = _number(row["clock_slew"], f"{side} clock slew")
        edge = row["edge"]
        if edge not in EDGES:
            raise PathError(f"{side} row has edge {edge!r}, not rise or fall")
        key = (slew, edge)
        if key in points:
            raise PathError(f"{side} gives clock slew {slew} ns {edge} twice")
        values = {}
        for figure in FIGURES:
            where = f"{side} {figure} at clock slew {slew} ns {edge}"
            if row.get(figure) is None:
                raise PathError(f"{where} is missing")
            values[figure] = _number(row[figure], where)
            if positive and values[figure] <= 0:
                raise PathError(f"{where} is {values[figure]} ns, not positive")
        points[key] = values
    return points


def compare_path(sta_rows, spice_rows, bound=BOUND):
    """rows of |sta - spice| / |spice| per figure, the worst row, and whether it is within bound"""
    bound = _number(bound, "bound")
    if bound <= 0:
        raise PathError(f"bound {bound} is not positive")
    sta = _points(sta_rows, "OpenSTA", positive=False)
    spice = _points(spice_rows, "ngspice", positive=True)
    if set(sta) != set(spice):
        only_sta = sorted(set(sta) - set(spice))
        only_spice = sorted(set(spice) - set(sta))
        raise PathError(f"the two sides time other points: only OpenSTA {only_sta}, "
                        f"only ngspice {only_spice}")

    rows = []
    for slew, edge in sorted(spice, key=lambda key: (key[0], EDGES.index(key[1]))):
        for figure in FIGURES:
            timed = sta[(slew, edge)][figure]
            simulated = spice[(slew, edge)][figure]
            rows.append({"clock_slew": slew, "edge": edge, "figure": figure, "sta": timed,
                         "spice": simulated, "error": abs(timed - simulated) / abs(simulated)})
    worst = max(rows, key=lambda row: row["error"])
    return rows, worst, worst["error"] <= bound


def timed_route(library, netlists, route, corner_name="tt", clock_slews=CLOCK_SLEWS,
                wire_load_pf=WIRE_LOAD, folder=RUN_FOLDER):
    sta_rows = sta_route(library, route, clock_slews, wire_load_pf)
    spice = spice_route(route, netlists, corner_name, clock_slews, wire_load_pf, folder=folder)
    return compare_path(sta_rows, spice)


def timed_path(library, netlist, corner_name="tt", clock_slews=CLOCK_SLEWS,
               wire_load_pf=WIRE_LOAD, cell=CELL, folder=RUN_FOLDER):
    cell = _cell(cell)
    return timed_route(library, {cell: netlist}, flop_path(cell), corner_name, clock_slews,
                       wire_load_pf, folder=folder)
