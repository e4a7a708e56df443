import json
import os
import subprocess
from pathlib import Path

from . import checks, kit
from .cells import CellError, cell_facts
from .contour import SearchError, arc_point
from .deck import INIT_GAP, INIT_HIGH, ConstraintDeck, Job
from .ngspice import run_many
from .pulse import PulseDeck, pulse_jobs, pulse_point, pulse_tables
from .tables import DelayDeck

BUILD = Path("build")
SIGNOFF_CONFIG = Path("signoff/kisetta_tt.toml")
CONSTRAINT_INDEX = checks.CONSTRAINT_INDEX
KIT_CONSTRAINT_INDEX = [0.01, 0.5, 1.5]
PULSE_INDEX = checks.PULSE_INDEX
SCATTERED_JOBS = 8
KIT_PAIRS = [(c, d) for c in KIT_CONSTRAINT_INDEX for d in KIT_CONSTRAINT_INDEX]
ARCS = ("rise", "fall")
VIEWS = ("plain", "extracted")



class FlowError(Exception):
    pass


def check_cell(cell):
    """the cell's facts, or an error naming the cells that the table holds"""
    try:
        return cell_facts(cell)
    except CellError as error:
        raise FlowError(str(error)) from None


def pulse_index(cell, pin):
    """the slews of a pulsed pin's min_pulse_width table"""
    return list(check_cell(cell).pulse_index.get(pin) or PULSE_INDEX)


def release_index(cell):
    """the CLK and RESET_B slews of the cell's recovery and removal grid"""
    return list(check_cell(cell).release_index or CONSTRAINT_INDEX)


def data_index(cell):
    """the D slews of the cell's constraint grid"""
    facts = check_cell(cell)
    return sorted(set(facts.data_index or CONSTRAINT_INDEX) | set(facts.added_data))


def check_no_sides(cell, what):
    """the runs made on dfxtp_1 alone drive no side inputs"""
    facts = check_cell(cell)
    held = [pin for arc in facts.constraints for pin, _ in arc.sides]
    if held:
        raise FlowError(f"{what} drives no side inputs, so it cannot run on {cell}, which "
                        f"needs {', '.join(sorted(set(held)))} held")
    return facts


def extracted_dir():
    return BUILD / "extracted"


def extract(cell, config=SIGNOFF_CONFIG):
    """the extracted view comes from signoff extract of the kit's layout"""
    target = extracted_dir() / f"{cell}.spice"
    if target.is_file():
        return target
    extracted_dir().mkdir(parents=True, exist_ok=True)
    command = ["signoff", "extract", str(config), cell, "--to", str(extracted_dir())]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise FlowError(f"signoff extract failed for {cell}: {done.stdout}{done.stderr}")
    return target


def netlist(cell, view):
    """write the cell's subcircuit for the decks to include"""
    if view == "extracted":
        extract(cell)
    text = kit.read_subcircuit(cell, view=view, extracted_dir=extracted_dir())
    folder = BUILD / "netlists" / view
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    if not path.is_file() or path.read_text() != text + "\n":
        path.write_text(text + "\n")
    return path


def results_dir(corner, view):
    path = BUILD / "results" / corner / view
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(temporary, path)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing; run the stage that writes it first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from None


def _ports(cell, view):
    return kit.ports(kit.read_subcircuit(cell, view=view, extracted_dir=extracted_dir()))


def state_net(cell, view):
    """the stored-value net as this view spells it (the plain view adds a '#')"""
    wanted = check_cell(cell).state_net
    text = kit.read_subcircuit(cell, view=view, extracted_dir=extracted_dir())
    names = {token for line in text.splitlines()[1:] for token in line.split()[1:5]}
    found = sorted(name for name in names if kit.net(name) == wanted)
    if len(found) != 1:
        raise FlowError(f"{cell} {view}: the stored-value net {wanted} is not in the netlist")
    return found[0]


def delay_tables(cell, corner_name, views=VIEWS, workers=None, progress=True):
    """delay tables of every delay arc and pin capacitances on the kit's 7 by 7 grid"""
    facts = check_cell(cell)
    corner = kit.corner(corner_name)
    header = kit.read_header(corner_name)
    template = header["lu_table_templates"]["del_1_7_7"]
    reference = kit.read_kit_cell(cell, corner_name)
    slews, loads = _delay_index(reference, facts.delays)
    decks, jobs = [], []
    for view in views:
        path = netlist(cell, view)
        deck = DelayDeck(cell, corner.name, view, path, corner.vdd, corner.temperature,
                         corner.section, kit.kit_root().parent, slews, loads,
                         ports=_ports(cell, view))
        decks.append((view, deck))
        jobs.append({"deck_text": deck.text(), "files": [path], "required": deck.required()})
    if len(template["index_1"]) != len(slews):
        raise FlowError("the delay template and the kit tables disagree on the grid size")
    results = run_many(jobs, workers=workers, progress=progress)
    written = {}
    for (view, deck), result in zip(decks, results):
        tables, capacitance = deck.tables(result.figures)
        data = {"cell": cell, "corner": corner_name, "view": view, "tables": tables,
                "capacitance": capacitance, "deck": result.key}
        # arcs other than clock to output, by timing type; dfxtp_1 has none
        arcs = deck.arcs(result.figures)
        if arcs:
            data["arcs"] = arcs
        out = results_dir(corner_name, view) / f"{cell}.delays.json"
        write_json(out, data)
        written[view] = out
    return written


def _delay_index(kit_cell, arcs=()):
    """the kit's grid of input slew and load, which every delay arc of the cell must share"""
    grid = None
    for group in kit_cell["timing"]:
        if group["timing_type"] == "rising_edge":
            table = group["tables"]["cell_rise"]
            grid = (table["index_1"], table["index_2"])
            break
    if grid is None:
        raise FlowError("the kit cell has no rising_edge table to take the grid from")
    for arc in arcs:
        found = [group for group in kit_cell["timing"]
                 if group["timing_type"] == arc.timing_type
                 and group.get("related_pin") == arc.related and group.get("pin") == arc.output]
        if len(found) != 1:
            raise FlowError(f"the kit cell has {len(found)} {arc.timing_type} groups from "
                            f"{arc.related} to {arc.output}, expected one")
        for name in arc.tables:
            table = found[0]["tables"].get(name)
            if table is None:
                raise FlowError(f"the kit's {arc.timing_type} group from {arc.related} has "
                                f"no {name}")
            if (table["index_1"], table["index_2"]) != grid:
                raise FlowError(f"the kit's {arc.timing_type} {name} from {arc.related} is "
                                f"not on the rising_edge grid")
    return grid


def constraint_jobs(cell, pairs, full_pairs, arcs=ARCS, chain=True, knee=True):
    """jobs grouped into decks

    On a grid each deck holds one arc and clock slew row, and every point seeds
    its brackets from the one before. Scattered pairs (chain false) start from wide
    brackets, in decks of at most SCATTERED_JOBS of one arc so that they spread
    over the workers.
    """
    groups = []
    if not chain:
        for arc in arcs:
            jobs = [Job(f"{arc[0]}x{n}", arc, clk, data, full=(clk, data) in full_pairs,
                        knee=knee)
                    for n, (clk, data) in enumerate(pairs)]
            for start in range(0, len(jobs), SCATTERED_JOBS):
                groups.append((arc, None, jobs[start:start + SCATTERED_JOBS]))
        return groups
    rows = {}
    for clk, data in pairs:
        rows.setdefault(clk, []).append(data)
    for arc in arcs:
        for row, clk in enumerate(sorted(rows)):
            jobs = []
            previous = None
            for column, data in enumerate(sorted(rows[clk])):
                name = f"{arc[0]}{row}{column}"
                job = Job(name, arc, clk, data, full=(clk, data) in full_pairs,
                          neighbour=previous, knee=knee)
                jobs.append(job)
                previous = job
            groups.append((arc, clk, jobs))
    return groups


def clock_index(cell):
    """the CLK slews of the cell's constraint grid"""
    return sorted(set(CONSTRAINT_INDEX) | set(check_cell(cell).added_clock))


def grid_groups(cell):
    """the slew pairs of the constraint grid as (pairs, chained) groups, each searched in
    decks of its own: the first grid row by row, each CLK row added later row by row, and
    the pin slews added later from wide brackets, so that adding slews leaves the decks
    that were run before, and their cache keys, as they were"""
    facts = check_cell(cell)
    extra = set(facts.added_data)
    base = [d for d in data_index(cell) if d not in extra]
    groups = [([(c, d) for c in CONSTRAINT_INDEX for d in base], True)]
    for clk in facts.added_clock:
        groups.append(([(clk, d) for d in base], True))
    if extra:
        groups.append(([(c, d) for c in CONSTRAINT_INDEX for d in sorted(extra)], False))
        if facts.added_clock:
            groups.append(([(c, d) for c in facts.added_clock for d in sorted(extra)], False))
    return groups


def pulse_states(cell, names=None):
    """every pulse arc of the cell, or the named ones, with each side state it is measured at"""
    facts = check_cell(cell)
    arcs = facts.pulse_arcs()
    if names is not None:
        known = [arc.name for arc in arcs]
        unknown = [name for name in names if name not in known]
        if unknown or not names:
            raise FlowError(f"{cell} has no pulse arc {', '.join(unknown) or '(none given)'}; "
                            f"its pulse arcs are {', '.join(known)}")
        arcs = [arc for arc in arcs if arc.name in names]
    try:
        return [(arc, state) for arc in arcs for state in arc.states()]
    except CellError as error:
        raise FlowError(str(error)) from None


def state_text(state):
    return ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in state)


def constraints(cell, corner_name, view, pairs=None, full_pairs=None, workers=None,
                progress=True, tag="grid", pushout=0.10, chain=True, knee=True, strict=True,
                arcs=None):
    """knees, asymptotes and contours of both pulses of every pulse arc at each slew pair,
    at every side state that the arc's condition allows"""
    corner = kit.corner(corner_name)
    if pairs is None:
        groups = grid_groups(cell)
    else:
        groups = [(pairs, chain)]
    if full_pairs is None:
        full_pairs = KIT_PAIRS
    path = netlist(cell, view)
    ports = _ports(cell, view)
    decks, jobs = [], []
    for pulse_arc, state in pulse_states(cell, arcs):
        # a deck of an arc with one state keeps the title that dfxtp_1's decks have
        several = pulse_arc.free or pulse_arc.name != pulse_arc.pin
        label = f" ({pulse_arc.name}, {state_text(state)})" if several else ""
        decked = [entry for group_pairs, chained in groups
                  for entry in constraint_jobs(cell, group_pairs, set(full_pairs),
                                               chain=chained, knee=knee)]
        for edge, clk, group in decked:
            title = (f"{pulse_arc.pin} {edge} CLK {clk} ns" if clk is not None
                     else f"{pulse_arc.pin} {edge} scattered pairs") + label
            deck = ConstraintDeck(cell, corner.name, view, path, corner.vdd,
                                  corner.temperature, corner.section, kit.kit_root().parent,
                                  edge, state_net(cell, view), pushout=pushout, ports=ports,
                                  title=title, sides=state, pin=pulse_arc.pin,
                                  captured=pulse_arc.captured(edge))
            for job in group:
                deck.add(job)
            decks.append((pulse_arc, state, group))
            jobs.append({"deck_text": deck.text(), "files": [path]})
    results = run_many(jobs, workers=workers, progress=progress)
    points, failed = [], []
    for (pulse_arc, state, group), result in zip(decks, results):
        for job in group:
            try:
                point = arc_point(result.figures, job.name, job.arc, job.clk_slew,
                                  job.data_slew, job.full, knee=job.knee)
            except SearchError as error:
                # a comparison-only run keeps the other points and lists the miss
                if strict:
                    raise
                failed.append({"name": pulse_arc.name, "state": [list(s) for s in state],
                               "arc": job.arc, "clk_slew": job.clk_slew,
                               "data_slew": job.data_slew, "error": str(error)})
                continue
            points.append({"name": pulse_arc.name, "pin": pulse_arc.pin,
                           "state": [list(s) for s in state],
                           **point_record(point, result.key)})
    data = {"cell": cell, "corner": corner_name, "view": view, "pushout": pushout,
            "points": points, "failed": failed}
    out = results_dir(corner_name, view) / f"{cell}.{tag}.json"
    write_json(out, data)
    return out


def pulse_widths(cell, corner_name, view, index=None, workers=None, progress=True,
                 pushout=0.10, tag="pulse", chain=True):
    """narrowest CLK high and low pulses for both D edges at each CLK slew"""
    facts = check_cell(cell)
    # the reset pin's pulses have their own decks (pulse.reset_pulse_widths)
    if facts.clock not in facts.pulses:
        raise FlowError(f"{cell}: the table of cell facts lists no {facts.clock} pulse")
    pulses = facts.pulses[facts.clock]
    # the D edges are the data, at every state that D's condition allows
    data_arc = facts.arc(facts.data)
    try:
        states = data_arc.states()
    except CellError as error:
        raise FlowError(str(error)) from None
    corner = kit.corner(corner_name)
    index = list(index or PULSE_INDEX)
    path = netlist(cell, view)
    ports = _ports(cell, view)
    groups, jobs = [], []
    for state in states:
        label = f", {state_text(state)}" if data_arc.free else ""
        for pulse, arc, group in pulse_jobs(index, pulses=pulses, chain=chain):
            deck = PulseDeck(cell, corner.name, view, path, corner.vdd, corner.temperature,
                             corner.section, kit.kit_root().parent, arc, state_net(cell, view),
                             pushout=pushout, ports=ports,
                             title=f"CLK {pulse} pulse, D {arc}{label}", pulse=pulse,
                             sides=state)
            for job in group:
                deck.add(job)
            groups.append((state, group))
            jobs.append({"deck_text": deck.text(), "files": [path]})
    results = run_many(jobs, workers=workers, progress=progress)
    points = []
    for (state, group), result in zip(groups, results):
        for job in group:
            point = pulse_point(result.figures, job)
            points.append({"pin": facts.clock, "state": [list(s) for s in state],
                           "pulse": point.pulse, "arc": point.arc,
                           "clk_slew": point.clk_slew, "data_slew": point.data_slew,
                           "reference": point.reference,
                           "reference_doubled": point.reference_doubled,
                           "width": point.width, "failing": point.search.failing,
                           "misses": point.search.misses, "steps": point.search.steps,
                           "transients": point.transients, "deck": result.key})
    data = {"cell": cell, "corner": corner_name, "view": view, "pushout": pushout,
            "index": index, "points": points}
    out = results_dir(corner_name, view) / f"{cell}.{tag}.json"
    write_json(out, data)
    return out


def point_record(point, key):
    return {"arc": point.arc, "clk_slew": point.clk_slew, "data_slew": point.data_slew,
            "reference": point.reference, "reference_doubled": point.reference_doubled,
            "setup_asymptote": point.setup_asymptote, "hold_asymptote": point.hold_asymptote,
            "knee_offset": point.knee_offset, "knee_setup": point.knee_setup,
            "knee_hold": point.knee_hold, "contour": point.contour,
            "largest_rise": point.largest_rise if point.contour else None,
            "largest_hold_rise": point.largest_hold_rise if point.contour else None,
            "knee_excess": point.knee_excess if point.contour else None,
            "transients": point.transients, "deck": key,
            "brackets": {name: [s.failing, s.passing, s.misses, s.steps]
                         for name, s in point.searches.items()}}


def largest_over_states(points, name=None):
    """one point per edge and slew pair of an arc, with the larger setup and hold values
    over the side states that its condition leaves free (DR-21)"""
    values = ("knee_setup", "knee_hold", "setup_asymptote", "hold_asymptote")
    chosen = {}
    for p in points:
        if name is not None and p.get("name") != name:
            continue
        key = (p.get("name"), p["arc"], p["clk_slew"], p["data_slew"])
        state = tuple(tuple(s) for s in p.get("state", ()))
        entry = chosen.setdefault(key, {"states": set(), "point": dict(p)})
        if state in entry["states"]:
            raise FlowError(f"slew pair {key[1:]} of arc {key[0]} appears twice at one "
                            f"side state")
        entry["states"].add(state)
        for field in values:
            ours, larger = p.get(field), entry["point"].get(field)
            # a value searched at one state and not at another has no larger
            if (ours is None) != (larger is None):
                raise FlowError(f"{field} of slew pair {key[1:]} of arc {key[0]} is missing "
                                f"at one side state")
            if ours is not None and ours > larger:
                entry["point"][field] = ours
    sets = {frozenset(entry["states"]) for entry in chosen.values()}
    if len(sets) > 1:
        raise FlowError(f"arc {name}: the slew pairs were searched at different side states")
    return [entry["point"] for entry in chosen.values()]


def constraint_tables(points, index=None, value="knee", name=None):
    """setup_rising and hold_rising tables in ns from a list of point records, for one
    pulse arc where the records hold several"""
    names = {p.get("name") for p in points}
    if name is None and len(names) > 1:
        raise FlowError(f"the points hold arcs {sorted(map(str, names))}; name one")
    points = largest_over_states(points, name)
    if not points:
        raise FlowError(f"no points of arc {name}")
    if index is None:
        index = sorted({p["clk_slew"] for p in points})
    data_index = sorted({p["data_slew"] for p in points})
    lookup = {(p["arc"], p["clk_slew"], p["data_slew"]): p for p in points}
    setup = {"rise_constraint": [], "fall_constraint": []}
    hold = {"rise_constraint": [], "fall_constraint": []}
    for clk in index:
        rows = {name: [] for name in ("sr", "sf", "hr", "hf")}
        for data in data_index:
            for arc in ARCS:
                if (arc, clk, data) not in lookup:
                    raise FlowError(f"no {arc} point at CLK {clk} ns, D {data} ns")
            rise = lookup[("rise", clk, data)]
            fall = lookup[("fall", clk, data)]
            if value == "knee":
                rise_setup, rise_hold = rise["knee_setup"], rise["knee_hold"]
                fall_setup, fall_hold = fall["knee_setup"], fall["knee_hold"]
            else:
                rise_setup, rise_hold = rise["setup_asymptote"], rise["hold_asymptote"]
                fall_setup, fall_hold = fall["setup_asymptote"], fall["hold_asymptote"]
            # a rising pulse sets up on its pin rising and is held by its pin falling
            rows["sr"].append(rise_setup * 1e9)
            rows["hf"].append(rise_hold * 1e9)
            rows["sf"].append(fall_setup * 1e9)
            rows["hr"].append(fall_hold * 1e9)
        setup["rise_constraint"].append(rows["sr"])
        setup["fall_constraint"].append(rows["sf"])
        hold["rise_constraint"].append(rows["hr"])
        hold["fall_constraint"].append(rows["hf"])
    return list(index), data_index, setup, hold


def lib_dir(corner_name):
    path = BUILD / "lib" / corner_name
    path.mkdir(parents=True, exist_ok=True)
    return path


def merged_path(corner_name):
    return lib_dir(corner_name) / f"kisetta_sky130_fd_sc_hd__{corner_name}.lib"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise FlowError(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def generator(command):
    return f"{command} at commit {commit()}"


def chosen_view(cell, corner_name):
    compare = read_json(BUILD / "results" / corner_name / f"{cell}.compare.json")
    view = compare.get("chosen_view")
    if view not in VIEWS:
        raise FlowError(f"{cell} {corner_name}: the comparison names no netlist view")
    return view


def _searched(cell, corner_name, view, tag, pushout, what):
    data = read_json(results_dir(corner_name, view) / f"{cell}.{tag}.json")
    if data["pushout"] != pushout:
        raise FlowError(f"{cell}: {what} were searched at pushout {data['pushout']}")
    if data.get("failed"):
        raise FlowError(f"{cell}: {len(data['failed'])} {what} of the {view} view failed "
                        f"their checks, so no library is written from them")
    return data


def cell_results(cell, corner_name, view, grid_tag="grid", pushout=0.10):
    """the measured tables of one cell in the Liberty writer's form"""
    from .release import release_tables

    facts = check_cell(cell)
    pins = {"clock": facts.clock, "data": facts.data, "output": facts.output}
    delays = read_json(results_dir(corner_name, view) / f"{cell}.delays.json")
    grid = _searched(cell, corner_name, view, grid_tag, pushout, "grid points")
    pulse = _searched(cell, corner_name, view, "pulse", pushout, "pulse widths")
    tables = delays["tables"]
    capacitance = delays["capacitance"]
    searched = {p.get("name") for p in grid["points"]}
    pulse_arcs = facts.pulse_arcs()
    if searched != {arc.name for arc in pulse_arcs}:
        raise FlowError(f"{cell}: the grid holds arcs {sorted(map(str, searched))}, the cell "
                        f"has {[arc.name for arc in pulse_arcs]}")
    timing = [
        {"pin": pins["output"], "related_pin": pins["clock"], "timing_type": "rising_edge",
         "timing_sense": "non_unate", "index_1": tables["index_1"],
         "index_2": tables["index_2"],
         **{name: tables[name] for name in ("cell_rise", "cell_fall", "rise_transition",
                                            "fall_transition")}},
    ]
    # delay arcs other than clock to output, as the delay deck wrote them
    other = [arc for arc in facts.delays if arc.timing_type != "rising_edge"]
    written = delays.get("arcs", {})
    for arc in other:
        if arc.timing_type not in written:
            raise FlowError(f"{cell}: the delay results hold no {arc.timing_type} arc")
        timing.append(written[arc.timing_type])
    for arc in facts.written_arcs():
        clk_index, data_index, setup, hold = constraint_tables(grid["points"], name=arc.name)
        conditions = {key: value for key, value in (("when", arc.when),
                                                     ("sdf_cond", arc.sdf_cond)) if value}
        timing += [
            {"pin": arc.pin, "related_pin": arc.related, "timing_type": "setup_rising",
             **conditions, "index_1": clk_index, "index_2": data_index, **setup},
            {"pin": arc.pin, "related_pin": arc.related, "timing_type": "hold_rising",
             **conditions, "index_1": clk_index, "index_2": data_index, **hold},
        ]
    release = [arc for arc in facts.constraints if arc.kind in ("recovery", "removal")]
    if release:
        points = _searched(cell, corner_name, view, "release", pushout,
                           "recovery and removal points")["points"]
        for kind, table in release_tables(points).items():
            arc = facts.arc(kind)
            (group,) = arc.groups
            timing.append({"pin": arc.pin, "related_pin": arc.related, "timing_type": group,
                           **table})
    timing.append(
        {"pin": pins["clock"], "related_pin": pins["clock"], "timing_type": "min_pulse_width",
         "related_output_pin": pins["output"], "index_1": pulse["index"],
         **pulse_tables(pulse["points"], pulse["index"])})
    for pin, pulses in facts.pulses.items():
        if pin == facts.clock:
            continue
        # the reset pin's low pulse clears Q, so its one output edge is a fall
        reset = _searched(cell, corner_name, view, "reset_pulse", pushout, f"{pin} pulse widths")
        timing.append({"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width",
                       "related_output_pin": pins["output"], "index_1": reset["index"],
                       **pulse_tables(reset["points"], reset["index"], pulses=pulses,
                                      arcs=("fall",))})
    inputs = {}
    for pin, direction in facts.pins:
        if direction != "input":
            continue
        if pin not in capacitance:
            raise FlowError(f"{cell}: the delay results hold no capacitance of {pin}")
        inputs[pin] = {"direction": "input", **({"clock": True} if pin == facts.clock else {}),
                       **capacitance[pin]}
    return {
        "cell": cell, "corner": corner_name, "configuration": "nominal", "view": view,
        "pushout_pct": pushout * 100, "area": kit.lef_area(cell),
        "pg_pins": {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell",
                    "VNB": "pwell"},
        "ff": {"state": ["IQ", "IQ_N"], **facts.ff},
        "pins": {
            **inputs,
            pins["output"]: {"direction": "output", "function": "IQ",
                             "max_capacitance": max(tables["index_2"]),
                             "max_transition": max(tables["index_1"])},
        },
        "timing": timing,
    }


def write_cell_library(cell, corner_name, view=None):
    from .liberty import write_library

    view = view or chosen_view(cell, corner_name)
    results = cell_results(cell, corner_name, view)
    header = kit.read_header(corner_name)
    path = lib_dir(corner_name) / f"{cell}.lib"
    write_library(results, header, path,
                  generator(f"kisetta lib --cell {cell} --corner {corner_name} (view {view})"))
    return path


COMMITTED = Path("lib")


def merge(corner_name, cells, committed=()):
    """merge the built libraries of cells with the committed libraries of the cells
    that this build does not write"""
    from .liberty import merge_libraries

    paths = [lib_dir(corner_name) / f"{cell}.lib" for cell in cells]
    paths += [COMMITTED / corner_name / f"{cell}.lib" for cell in committed]
    for path in paths:
        if not path.is_file():
            raise FlowError(f"{path} is missing; write the cell library first")
    command = f"kisetta merge --corner {corner_name}"
    if committed:
        command += " with the committed " + ", ".join(committed)
    return merge_libraries(paths, merged_path(corner_name), generator(command))


def convergence(cell, corner_name, view, steps=(10e-12, 5e-12, 2.5e-12),
                pairs=((0.01, 0.01), (1.5, 1.5)), gaps=(0.2e-9, 0.5e-9, 1e-9, 2e-9),
                highs=(0.3e-9, 0.5e-9, 1e-9, 2e-9), workers=None, progress=True):
    """the same full contour at several maximum timesteps, to fix the step, and
    the knee at several gaps after the first clock pulse, to fix the start"""
    check_no_sides(cell, "the convergence run")
    corner = kit.corner(corner_name)
    path = netlist(cell, view)
    ports = _ports(cell, view)
    jobs, names = [], []
    for pair in pairs:
        for step in steps:
            for arc in ARCS:
                deck = ConstraintDeck(cell, corner.name, view, path, corner.vdd,
                                      corner.temperature, corner.section,
                                      kit.kit_root().parent, arc, state_net(cell, view),
                                      ports=ports, tmax=step,
                                      title=f"D {arc} maximum step {step * 1e12:g} ps")
                deck.add(Job(f"{arc[0]}c", arc, pair[0], pair[1], full=True))
                jobs.append({"deck_text": deck.text(), "files": [path]})
                names.append(("step", step, arc, pair))
    starts = [(gap, INIT_HIGH) for gap in gaps]
    starts += [(INIT_GAP, high) for high in highs if high != INIT_HIGH]
    for gap, high in starts:
        for arc in ARCS:
            deck = ConstraintDeck(cell, corner.name, view, path, corner.vdd, corner.temperature,
                                  corner.section, kit.kit_root().parent, arc,
                                  state_net(cell, view), ports=ports, init_gap=gap,
                                  init_high=high,
                                  title=f"D {arc} first pulse {high * 1e9:g} ns high, "
                                        f"{gap * 1e9:g} ns before the data")
            deck.add(Job(f"{arc[0]}g", arc, pairs[0][0], pairs[0][1]))
            jobs.append({"deck_text": deck.text(), "files": [path]})
            names.append(("gap", (gap, high), arc, pairs[0]))
    results = run_many(jobs, workers=workers, progress=progress)
    runs, starts = [], []
    for (kind, value, arc, pair), result in zip(names, results):
        if kind == "step":
            point = arc_point(result.figures, f"{arc[0]}c", arc, pair[0], pair[1], True)
            runs.append({"tmax": value, **point_record(point, result.key)})
        else:
            point = arc_point(result.figures, f"{arc[0]}g", arc, pair[0], pair[1], False)
            starts.append({"gap": value[0], "high": value[1],
                           **point_record(point, result.key)})
    data = {"cell": cell, "corner": corner_name, "view": view, "pairs": [list(p) for p in pairs],
            "runs": runs, "starts": starts}
    out = results_dir(corner_name, view) / f"{cell}.convergence.json"
    write_json(out, data)
    return out
