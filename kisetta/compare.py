import json
import math
import statistics
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import kit
from .common import FlowError, write_json
from .flow import largest_over_states

VIEWS = ("plain", "extracted")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_BOUNDS = {"extracted": 0.10, "plain": 0.25}
VIEW_PREFERENCE = ("extracted", "plain")
CONSTRAINT_BOUND = 0.25
CONSTRAINT_FLOOR_NS = 0.010
CAPACITANCE_FACTOR = 1.35
INDEX_TOLERANCE = 1e-6

# Liberty table filled by each pulse: a rising D pulse sets up on its rising
# edge and is held by its falling return edge, and a falling pulse the reverse.
CONSTRAINT_ARCS = {
    "setup_rise": {"timing_type": "setup_rising", "table": "rise_constraint",
                   "pulse": "rise", "side": "setup"},
    "setup_fall": {"timing_type": "setup_rising", "table": "fall_constraint",
                   "pulse": "fall", "side": "setup"},
    "hold_rise": {"timing_type": "hold_rising", "table": "rise_constraint",
                  "pulse": "fall", "side": "hold"},
    "hold_fall": {"timing_type": "hold_rising", "table": "fall_constraint",
                  "pulse": "rise", "side": "hold"},
}
POINT_NUMBERS = ("clk_slew", "data_slew", "setup_asymptote", "hold_asymptote")
# the other netlist view is searched for its asymptotes only, without a knee
KNEE_NUMBERS = ("knee_setup", "knee_hold")


class CompareError(Exception):
    pass


# checks

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _mapping(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise CompareError(f"{where} has no {key}")
    return data[key]


def _index(values, where):
    if not isinstance(values, list) or not values:
        raise CompareError(f"{where} is not a list of numbers: {values!r}")
    return [_number(value, f"{where}[{i}]") for i, value in enumerate(values)]


def _grid(rows, shape, where):
    if not isinstance(rows, list) or len(rows) != shape[0]:
        raise CompareError(f"{where} does not have {shape[0]} rows")
    grid = []
    for i, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != shape[1]:
            raise CompareError(f"{where} row {i} does not have {shape[1]} values")
        grid.append([_number(value, f"{where}[{i}][{j}]") for j, value in enumerate(row)])
    return grid


def _same_index(ours, theirs, where):
    if len(ours) != len(theirs) or not all(
            math.isclose(a, b, rel_tol=INDEX_TOLERANCE, abs_tol=0.0)
            for a, b in zip(ours, theirs)):
        raise CompareError(f"{where} is {ours}, the kit's is {theirs}")


def _median(values, where):
    if not values:
        raise CompareError(f"no values to take the median of for {where}")
    return statistics.median(values)


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing; run the stage that writes it first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise CompareError(f"{path} does not hold a JSON object")
    return data


def _check_identity(data, expected, path):
    for key, value in expected.items():
        found = data.get(key)
        if found != value:
            raise CompareError(f"{path} is for {key} {found!r}, expected {value!r}")


# kit tables

def _kit_arcs(kit_cell, timing_type, pin):
    timing = _mapping(kit_cell, "timing", "kit cell")
    if not isinstance(timing, list):
        raise CompareError("kit cell timing is not a list")
    found = [arc for arc in timing
             if isinstance(arc, dict) and arc.get("timing_type") == timing_type
             and arc.get("pin") == pin]
    if len(found) != 1:
        raise CompareError(f"kit cell has {len(found)} {timing_type} arcs on pin {pin}, expected one")
    return found[0]


def _kit_table(arc, name, where):
    tables = _mapping(arc, "tables", where)
    table = _mapping(tables, name, where)
    index_1 = _index(_mapping(table, "index_1", f"{name} of {where}"), f"kit {name} index_1")
    index_2 = _index(_mapping(table, "index_2", f"{name} of {where}"), f"kit {name} index_2")
    values = _grid(_mapping(table, "values", f"{name} of {where}"),
                   (len(index_1), len(index_2)), f"kit {name} of {where}")
    return index_1, index_2, values


# delays

def _kit_delay_arcs(kit_cell, output):
    """the kit's delay groups on the output pin by timing type"""
    timing = _mapping(kit_cell, "timing", "kit cell")
    if not isinstance(timing, list):
        raise CompareError("kit cell timing is not a list")
    found = {}
    for arc in timing:
        if not isinstance(arc, dict) or arc.get("pin") != output:
            continue
        tables = arc.get("tables")
        if not isinstance(tables, dict) or not set(tables) & set(DELAY_TABLES):
            continue
        timing_type = arc.get("timing_type")
        if timing_type in found:
            raise CompareError(f"kit cell has two {timing_type} arcs on pin {output}")
        found[timing_type] = arc
    return found


def _table_errors(ours, kit_values, index_1, index_2, label, place):
    """relative errors of one table, and the worst of them with its place"""
    errors = []
    worst = None
    for i, row in enumerate(ours):
        for j, value in enumerate(row):
            reference = kit_values[i][j]
            if reference == 0:
                raise CompareError(f"kit {label} is zero at row {i} column {j}, so the "
                                   f"relative error is undefined")
            error = abs(value - reference) / abs(reference)
            errors.append(error)
            if worst is None or error > worst["error"]:
                worst = {**place, "row": i, "column": j, "input_slew": index_1[i],
                         "load": index_2[j], "ours": value, "kit": reference, "error": error}
    return errors, worst


def delay_errors(delays, kit_cell, output="Q"):
    """relative errors of every delay table of the cell against the kit's same table

    The clock to output tables sit under "tables" and their medians keep the
    table names; each other arc sits under "arcs" by timing type, and its
    medians are named timing type, underscore, table.
    """
    tables = _mapping(delays, "tables", "delay results")
    others = delays.get("arcs", {}) if isinstance(delays, dict) else {}
    if not isinstance(others, dict):
        raise CompareError("delay results arcs are not a mapping of timing type to arc")
    arc = _kit_arcs(kit_cell, "rising_edge", output)
    kit_others = {timing_type: group for timing_type, group in
                  _kit_delay_arcs(kit_cell, output).items() if timing_type != "rising_edge"}
    missing = sorted(set(kit_others) - set(others))
    if missing:
        raise CompareError(f"delay results lack the kit's {', '.join(missing)} arc on {output}")
    unmatched = sorted(set(others) - set(kit_others))
    if unmatched:
        raise CompareError(f"the kit has no {', '.join(unmatched)} arc on {output} to compare "
                           f"with")

    # clock to output, then the other arcs in timing type order
    work = [("rising_edge", None, tables, arc, DELAY_TABLES)]
    for timing_type in sorted(others):
        ours = others[timing_type]
        group = kit_others[timing_type]
        where = f"{timing_type} arc of {output}"
        related = _mapping(ours, "related_pin", f"delay results {where}")
        if related != group.get("related_pin"):
            raise CompareError(f"{where} is related to {related}, the kit's to "
                               f"{group.get('related_pin')}")
        names = sorted(_mapping(group, "tables", f"kit {where}"))
        extra = sorted(set(ours) & (set(DELAY_TABLES) - set(names)))
        if extra:
            raise CompareError(f"the kit's {where} has no {', '.join(extra)}")
        work.append((timing_type, f"{timing_type}_", ours, group, names))

    medians = {}
    errors = []
    worst = None
    for timing_type, prefix, ours, group, names in work:
        where = f"{timing_type} arc of {output}"
        label = "delay tables" if prefix is None else f"delay results {where}"
        index_1 = _index(_mapping(ours, "index_1", label), f"{label} index_1")
        index_2 = _index(_mapping(ours, "index_2", label), f"{label} index_2")
        for name in names:
            kit_1, kit_2, kit_values = _kit_table(group, name, where)
            key = name if prefix is None else prefix + name
            _same_index(index_1, kit_1, f"{key} index_1 (input slew)")
            _same_index(index_2, kit_2, f"{key} index_2 (load)")
            values = _grid(_mapping(ours, name, label), (len(index_1), len(index_2)),
                           f"delay table {key}")
            table_errors, table_worst = _table_errors(
                values, kit_values, index_1, index_2, f"{key} of {where}",
                {"timing_type": timing_type, "table": name})
            if worst is None or table_worst["error"] > worst["error"]:
                worst = table_worst
            medians[key] = _median(table_errors, key)
            errors.extend(table_errors)
    return {"medians": medians, "pooled": _median(errors, "the pooled delay tables"),
            "worst": worst, "errors": errors}


def capacitance_ratios(delays, kit_cell):
    """ours over the kit's rise and fall capacitance of each input pin"""
    ours = _mapping(delays, "capacitance", "delay results")
    if not isinstance(ours, dict) or not ours:
        raise CompareError("delay results hold no pin capacitances")
    pins = _mapping(kit_cell, "pins", "kit cell")
    ratios = {}
    for pin in sorted(ours):
        kit_pin = pins.get(pin) if isinstance(pins, dict) else None
        if not isinstance(kit_pin, dict):
            raise CompareError(f"kit cell has no pin {pin}")
        ratios[pin] = {}
        for edge in ("rise", "fall"):
            key = f"{edge}_capacitance"
            value = _number(_mapping(ours[pin], key, f"capacitance of {pin}"), f"{key} of {pin}")
            reference = _number(_mapping(kit_pin, key, f"kit pin {pin}"), f"kit {key} of {pin}")
            if reference <= 0:
                raise CompareError(f"kit {key} of {pin} is {reference}, not positive")
            ratios[pin][edge] = value / reference
    return ratios


# constraints

def _point_lookup(points):
    if not isinstance(points, list):
        raise CompareError("constraint points are not a list")
    checked = []
    for n, point in enumerate(points):
        where = f"constraint point {n}"
        if not isinstance(point, dict):
            raise CompareError(f"{where} is not an object")
        arc = _mapping(point, "arc", where)
        if arc not in ("rise", "fall"):
            raise CompareError(f"{where} has arc {arc!r}, expected rise or fall")
        record = {"arc": arc}
        for key in POINT_NUMBERS:
            record[key] = _number(_mapping(point, key, where), f"{key} of {where}")
        for key in KNEE_NUMBERS:
            value = _mapping(point, key, where)
            record[key] = None if value is None else _number(value, f"{key} of {where}")
        checked.append(record)
    return checked


def _find_point(points, pulse, clk_slew, data_slew):
    found = [point for point in points if point["arc"] == pulse
             and math.isclose(point["clk_slew"], clk_slew, rel_tol=INDEX_TOLERANCE)
             and math.isclose(point["data_slew"], data_slew, rel_tol=INDEX_TOLERANCE)]
    if not found:
        raise CompareError(f"no {pulse} pulse point at CLK {clk_slew} ns, D {data_slew} ns")
    if len(found) > 1:
        raise CompareError(f"{len(found)} {pulse} pulse points at CLK {clk_slew} ns, "
                           f"D {data_slew} ns")
    return found[0]


def constraint_errors(points, kit_cell, data="D", failed=()):
    """asymptote errors of the four setup and hold arcs at the kit's slew pairs

    failed lists the points whose own checks stopped them, as {arc, clk_slew,
    data_slew, error}; they are carried as misses instead of errors.
    """
    checked = _point_lookup(points)
    misses = {}
    for miss in failed:
        key = (miss["arc"], round(float(miss["clk_slew"]), 9), round(float(miss["data_slew"]), 9))
        misses[key] = str(miss["error"])
    result = {}
    for name, mapping in CONSTRAINT_ARCS.items():
        arc = _kit_arcs(kit_cell, mapping["timing_type"], data)
        where = f"{mapping['timing_type']} arc of {data}"
        clk_index, data_index, kit_values = _kit_table(arc, mapping["table"], where)
        side = mapping["side"]
        rows = []
        missed = []
        for i, clk_slew in enumerate(clk_index):
            for j, data_slew in enumerate(data_index):
                key = (mapping["pulse"], round(clk_slew, 9), round(data_slew, 9))
                if key in misses:
                    if any(point["arc"] == key[0] and round(point["clk_slew"], 9) == key[1]
                           and round(point["data_slew"], 9) == key[2] for point in checked):
                        raise CompareError(f"{mapping['pulse']} pulse at CLK {clk_slew} ns, "
                                           f"D {data_slew} ns is both measured and missed")
                    missed.append({"clk_slew": clk_slew, "data_slew": data_slew,
                                   "error": misses[key]})
                    continue
                point = _find_point(checked, mapping["pulse"], clk_slew, data_slew)
                ours_ns = point[f"{side}_asymptote"] * 1e9
                reference = kit_values[i][j]
                rows.append({
                    "clk_slew": clk_slew, "data_slew": data_slew,
                    "ours": ours_ns, "kit": reference,
                    "error": abs(ours_ns - reference) / max(abs(reference), CONSTRAINT_FLOOR_NS),
                    "signed_ps": (ours_ns - reference) * 1e3,
                    "knee_offset_ps": (None if point[f"knee_{side}"] is None else
                                       (point[f"knee_{side}"] - point[f"{side}_asymptote"]) * 1e12),
                })
        errors = [row["error"] for row in rows]
        if not errors:
            raise CompareError(f"{name}: every kit slew pair was missed")
        median = _median(errors, name)
        result[name] = {"timing_type": mapping["timing_type"], "table": mapping["table"],
                        "pulse": mapping["pulse"], "points": rows, "errors": errors,
                        "median": median, "bound": CONSTRAINT_BOUND,
                        # with points missed the bound is undecided, never met
                        "meets": None if missed else median <= CONSTRAINT_BOUND,
                        "missed": missed}
    return result


def pulse_arc_errors(cell, points, kit_cell, data="D", failed=()):
    """constraint_errors of every pulse arc of the cell, each at the larger of its side
    states, against the kit's groups on the arc's pin; the kit writes no when, so one kit
    group may be compared with several of our conditions. A cell with one pulse arc keeps
    the four arc names alone, others prefix them with the arc's name."""
    from .cells import CellError, cell_facts

    try:
        arcs = cell_facts(cell).pulse_arcs()
    except CellError:
        # a cell outside the table of cell facts (the tests' made-up cells) has one D arc
        arcs = None
    if arcs is None or len(arcs) == 1:
        names = {p.get("name") for p in points if isinstance(p, dict)}
        if len(names) > 1:
            raise CompareError(f"the constraint points hold arcs {sorted(map(str, names))}")
        try:
            merged = largest_over_states(points) if names - {None} else points
        except FlowError as error:
            raise CompareError(str(error)) from None
        pin = arcs[0].pin if arcs else data
        return constraint_errors(merged, kit_cell, pin, failed=failed)
    result = {}
    for arc in arcs:
        missed = [miss for miss in failed if miss.get("name") == arc.name]
        gone = {(m["arc"], m["clk_slew"], m["data_slew"]) for m in missed}
        own = [p for p in points if p.get("name") == arc.name
               and (p["arc"], p["clk_slew"], p["data_slew"]) not in gone]
        unique = {(m["arc"], m["clk_slew"], m["data_slew"]): m for m in missed}
        try:
            merged = largest_over_states(own, arc.name)
        except FlowError as error:
            raise CompareError(str(error)) from None
        for name, errors in constraint_errors(merged, kit_cell, arc.pin,
                                              failed=list(unique.values())).items():
            result[f"{arc.name}:{name}"] = {**errors, "arc": arc.name, "pin": arc.pin,
                                            "when": arc.when}
    return result


# recovery and removal

def release_errors(points, kit_cell, pin="RESET_B", failed=()):
    """recovery and removal against the kit's recovery_rising and removal_rising
    rise_constraint at its own slew pairs, with the constraint error of the other arcs"""
    lookup, seen = {}, set()
    for point in points:
        key = (point["kind"], round(_number(point["clk_slew"], "release CLK slew"), 9),
               round(_number(point["reset_slew"], "release slew"), 9))
        history = point["history"]
        if key + (history,) in seen:
            raise CompareError(f"release point {key} after the {history} reset appears twice")
        seen.add(key + (history,))
        # the written value is the largest over the histories searched
        value = _number(point["value"], f"release value {key}")
        lookup[key] = max(value, lookup.get(key, value))
    misses = {(miss["kind"], round(float(miss["clk_slew"]), 9),
               round(float(miss["reset_slew"]), 9)): str(miss["error"]) for miss in failed}
    result = {}
    for kind in ("recovery", "removal"):
        arc = _kit_arcs(kit_cell, f"{kind}_rising", pin)
        where = f"{kind}_rising arc of {pin}"
        clk_index, reset_index, kit_values = _kit_table(arc, "rise_constraint", where)
        rows, missed = [], []
        for i, clk in enumerate(clk_index):
            for j, reset in enumerate(reset_index):
                key = (kind, round(clk, 9), round(reset, 9))
                # a pair with one history missed has no largest value
                if key in misses:
                    missed.append({"clk_slew": clk, "reset_slew": reset, "error": misses[key]})
                    continue
                if key not in lookup:
                    raise CompareError(f"no {kind} point at CLK {clk} ns, {pin} {reset} ns")
                ours = lookup[key] * 1e9
                reference = kit_values[i][j]
                rows.append({"clk_slew": clk, "reset_slew": reset, "ours": ours,
                             "kit": reference,
                             "error": abs(ours - reference) / max(abs(reference),
                                                                 CONSTRAINT_FLOOR_NS),
                             "signed_ps": (ours - reference) * 1e3})
        if not rows:
            raise CompareError(f"{kind}: every kit slew pair was missed")
        median = _median([row["error"] for row in rows], kind)
        result[kind] = {"timing_type": f"{kind}_rising", "table": "rise_constraint",
                        "points": rows, "errors": [row["error"] for row in rows],
                        "median": median, "bound": CONSTRAINT_BOUND,
                        "meets": None if missed else median <= CONSTRAINT_BOUND,
                        "missed": missed}
    return result


# pulse widths

PULSE_TABLES = {"high": "rise_constraint", "low": "fall_constraint"}


def pulse_errors(points, kit_cell, pin="CLK", arcs=("rise", "fall")):
    """written pulse widths (the larger over the output edges) against the kit's
    min_pulse_width of pin at its own index points, beside the full ramp of each slew;
    only the pulses that the kit's group has are compared"""
    arc = _kit_arcs(kit_cell, "min_pulse_width", pin)
    where = f"min_pulse_width arc of {pin}"
    tables = _mapping(arc, "tables", where)
    # the larger width over the side states searched, each state once
    lookup, seen = {}, set()
    for point in points:
        key = (point["pulse"], point["arc"], round(_number(point["clk_slew"], "pulse slew"), 9))
        state = tuple(tuple(pair) for pair in point.get("state", ()))
        if key + (state,) in seen:
            raise CompareError(f"pulse width {key} appears twice")
        seen.add(key + (state,))
        width = _number(point["width"], f"pulse width {key}")
        lookup[key] = max(width, lookup.get(key, width))
    result = {}
    for pulse, name in PULSE_TABLES.items():
        if name not in tables:
            continue
        table = _mapping(tables, name, f"{name} of {where}")
        index = _index(_mapping(table, "index_1", f"{name} of {where}"), f"kit {name} index_1")
        (values,) = _grid(_mapping(table, "values", f"{name} of {where}"), (1, len(index)),
                          f"kit {name} of {where}")
        rows = []
        for slew, reference in zip(index, values):
            widths = {}
            for edge in arcs:
                key = (pulse, edge, round(slew, 9))
                if key not in lookup:
                    raise CompareError(f"no {pin} {pulse} pulse width for Q {edge} at the kit's "
                                       f"{pin} slew {slew} ns")
                widths[edge] = lookup[key] * 1e9
            ours = max(widths.values())
            rows.append({"clk_slew": slew, "ours": ours, "d_rise": widths.get("rise"),
                         "d_fall": widths.get("fall"), "kit": reference,
                         "full_ramp": slew / 0.6,
                         "error": abs(ours - reference) / max(abs(reference), CONSTRAINT_FLOOR_NS),
                         "signed_ps": (ours - reference) * 1e3})
        result[pulse] = {"table": name, "points": rows,
                         "median": _median([row["error"] for row in rows], f"{pulse} pulse")}
    return result


# view choice

def choose_view(delay_medians):
    """the netlist view the library is written from, by pooled delay median"""
    if not isinstance(delay_medians, dict):
        raise CompareError("delay medians are not a mapping of view to median")
    medians = {}
    for view in VIEW_PREFERENCE:
        if view not in delay_medians:
            raise CompareError(f"no pooled delay median for the {view} view")
        medians[view] = _number(delay_medians[view], f"pooled delay median of the {view} view")
    for view in VIEW_PREFERENCE:
        if medians[view] <= DELAY_BOUNDS[view]:
            return view
    summary = ", ".join(f"{view} {100 * medians[view]:.5f}% (bound {100 * DELAY_BOUNDS[view]:g}%)"
                        for view in VIEW_PREFERENCE)
    raise CompareError(f"neither view meets its delay bound: {summary}")


# figures

def histogram(errors, path, title):
    """error distribution in percent with the median marked"""
    if not isinstance(errors, list) or not errors:
        raise CompareError(f"no errors to plot for {title}")
    percent = [100 * _number(value, f"error {i} of {title}") for i, value in enumerate(errors)]
    median = statistics.median(percent)

    figure = Figure(figsize=(5, 3), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.hist(percent, bins=max(5, min(40, len(percent) // 4)), color="0.6", edgecolor="0.3")
    axes.axvline(median, color="tab:red", linewidth=1.5, label=f"median {median:.2f}%")
    axes.set_xlabel("error (%)")
    axes.set_ylabel("points")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    return path


# one cell

def _constraint_file(folder, cell):
    for tag in ("grid", "kit"):
        path = folder / f"{cell}.{tag}.json"
        if path.exists():
            return path
    return None


def compare_cell(cell, corner, results_root="build/results", out=None,
                 figures="reports/figures", kit_cell=None, output="Q", data="D"):
    """compare both views of one cell against the kit, write CELL.compare.json and return its content"""
    root = Path(results_root)
    figures = Path(figures)
    out = root / corner / f"{cell}.compare.json" if out is None else Path(out)
    if kit_cell is None:
        try:
            kit_cell = kit.read_kit_cell(cell, corner)
        except kit.KitError as error:
            raise CompareError(f"cannot read the kit tables of {cell}: {error}") from error

    # errors of every view
    found = {}
    for view in VIEWS:
        folder = root / corner / view
        identity = {"cell": cell, "corner": corner, "view": view}
        delay_path = folder / f"{cell}.delays.json"
        delays = read_results(delay_path)
        _check_identity(delays, identity, delay_path)
        entry = {"delay_path": delay_path, "delays": delay_errors(delays, kit_cell, output),
                 "capacitance": capacitance_ratios(delays, kit_cell)}
        constraint_path = _constraint_file(folder, cell)
        if constraint_path is not None:
            results = read_results(constraint_path)
            _check_identity(results, identity, constraint_path)
            entry["constraint_path"] = constraint_path
            entry["pushout"] = _number(_mapping(results, "pushout", str(constraint_path)),
                                       f"pushout of {constraint_path}")
            entry["constraints"] = pulse_arc_errors(
                cell, _mapping(results, "points", str(constraint_path)), kit_cell, data,
                failed=results.get("failed", []))
        for tag in ("release", "release_kit"):
            release_path = folder / f"{cell}.{tag}.json"
            if release_path.exists():
                results = read_results(release_path)
                _check_identity(results, identity, release_path)
                entry["release_path"] = release_path
                entry["release"] = release_errors(
                    _mapping(results, "points", str(release_path)), kit_cell,
                    failed=results.get("failed", []))
                break
        pulse_path = folder / f"{cell}.pulse.json"
        if pulse_path.exists():
            results = read_results(pulse_path)
            _check_identity(results, identity, pulse_path)
            entry["pulse_path"] = pulse_path
            entry["pulse"] = pulse_errors(_mapping(results, "points", str(pulse_path)),
                                          kit_cell)
        reset_path = folder / f"{cell}.reset_pulse.json"
        if reset_path.exists():
            results = read_results(reset_path)
            _check_identity(results, identity, reset_path)
            entry["reset_pulse_path"] = reset_path
            entry["reset_pulse"] = pulse_errors(_mapping(results, "points", str(reset_path)),
                                                kit_cell, pin="RESET_B", arcs=("fall",))
        found[view] = entry

    chosen = choose_view({view: entry["delays"]["pooled"] for view, entry in found.items()})

    # report and figures
    report = {"cell": cell, "corner": corner, "chosen_view": chosen, "views": {}}
    for view, entry in found.items():
        stem = f"{cell}_{corner}_{view}"
        delays = entry["delays"]
        delay_figure = histogram(delays["errors"], figures / f"{stem}_delays.png",
                                 f"{cell} {corner} {view}: delay error")
        section = {
            "delays": {"source": str(entry["delay_path"]), "medians": delays["medians"],
                       "pooled": delays["pooled"], "bound": DELAY_BOUNDS[view],
                       "meets": delays["pooled"] <= DELAY_BOUNDS[view],
                       "worst": delays["worst"], "histogram": str(delay_figure)},
            "capacitance": {"ratios": entry["capacitance"], "signoff_factor": CAPACITANCE_FACTOR},
        }
        if "constraints" in entry:
            arcs = {}
            for name, arc in entry["constraints"].items():
                picture = histogram(arc["errors"],
                                    figures / f"{stem}_constraints_{name.replace(':', '_')}.png",
                                    f"{cell} {corner} {view}: {name} asymptote error")
                arcs[name] = {key: arc[key] for key in
                              ("timing_type", "table", "pulse", "points", "median", "bound",
                               "meets", "missed", "arc", "pin", "when") if key in arc}
                arcs[name]["histogram"] = str(picture)
            section["constraints"] = {"characterised": True,
                                      "source": str(entry["constraint_path"]),
                                      "pushout": entry["pushout"], "arcs": arcs}
        else:
            section["constraints"] = {
                "characterised": False,
                "note": f"no {cell}.grid.json or {cell}.kit.json under {root / corner / view}"}
        if "release" in entry:
            arcs = {}
            for kind, arc in entry["release"].items():
                picture = histogram(arc["errors"], figures / f"{stem}_constraints_{kind}.png",
                                    f"{cell} {corner} {view}: {kind} error")
                arcs[kind] = {key: arc[key] for key in
                              ("timing_type", "table", "points", "median", "bound", "meets",
                               "missed")}
                arcs[kind]["histogram"] = str(picture)
            section["release"] = {"source": str(entry["release_path"]), "arcs": arcs}
        if "pulse" in entry:
            section["pulse"] = {"source": str(entry["pulse_path"]), "pulses": entry["pulse"]}
        if "reset_pulse" in entry:
            section["reset_pulse"] = {"source": str(entry["reset_pulse_path"]),
                                      "pulses": entry["reset_pulse"]}
        report["views"][view] = section

    write_json(out, report)
    return report
