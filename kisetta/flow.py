import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, seeds
from .cells import CellError
from .common import (BUILD, CONSTRAINT_INDEX, PULSE_INDEX, FlowError, Target, check_cell,
                     clock_index, data_index, lib_dir, pulse_index, read_json, release_index,
                     results_dir, write_results)
from .contour import SearchError, arc_point, ended_searches
from .deck import INIT_GAP, INIT_HIGH, ConstraintDeck, Job
from .ngspice import deck_cache_key, run_many
from .pulse import (RESET, PulseDeck, pulse_jobs, pulse_point, pulse_tables, reset_pulse_decks,
                    reset_pulse_widths)
from .relax import first_deck, search_relaxed
from .release import ResetWidths, release_constraints, release_decks, release_tables
from .tables import DelayDeck

KIT_CONSTRAINT_INDEX = [0.01, 0.5, 1.5]
SCATTERED_JOBS = 8
KIT_PAIRS = [(c, d) for c in KIT_CONSTRAINT_INDEX for d in KIT_CONSTRAINT_INDEX]
ARCS = ("rise", "fall")
VIEWS = ("plain", "extracted")


def check_no_sides(cell, what):
    """the runs made on dfxtp_1 alone drive no side inputs"""
    facts = check_cell(cell)
    held = [pin for arc in facts.constraints for pin, _ in arc.sides]
    if held:
        raise FlowError(f"{what} drives no side inputs, so it cannot run on {cell}, which "
                        f"needs {', '.join(sorted(set(held)))} held")
    return facts


def delay_decks(targets):
    """one deck of every delay arc and the pin capacitances for each target, on the kit's
    7 by 7 grid; the targets are views of one cell at one corner"""
    first = targets[0]
    if any((target.cell, target.corner) != (first.cell, first.corner) for target in targets):
        raise FlowError("the delay decks of one run must be views of one cell at one corner")
    header = kit.read_header(first.corner.name)
    template = header["lu_table_templates"]["del_1_7_7"]
    reference = kit.read_kit_cell(first.cell, first.corner.name)
    slews, loads = _delay_index(reference, first.facts.delays)
    decks = []
    for target in targets:
        options = target.deck_options()
        del options["state_net"]
        decks.append(DelayDeck(slews=slews, loads=loads, **options))
    if len(template["index_1"]) != len(slews):
        raise FlowError("the delay template and the kit tables disagree on the grid size")
    return decks


def delay_tables(targets, workers=None, progress=True):
    """delay tables of every delay arc and pin capacitances on the kit's 7 by 7 grid"""
    decks = delay_decks(targets)
    jobs = [{**target.job(deck), "required": deck.required()}
            for target, deck in zip(targets, decks)]
    results = run_many(jobs, workers=workers, progress=progress)
    written = {}
    for target, deck, result in zip(targets, decks, results):
        tables, capacitance = deck.tables(result.figures)
        data = {"tables": tables, "capacitance": capacitance, "deck": result.key}
        # arcs other than clock to output, by timing type; dfxtp_1 has none
        arcs = deck.arcs(result.figures)
        if arcs:
            data["arcs"] = arcs
            data["arc_states"] = deck.arc_states(result.figures)
        written[target.view] = write_results(target, "delays", data)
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


def grid_groups(cell):
    """the slew pairs of the constraint grid as (pairs, chained) groups, each searched in
    decks of its own: the first grid row by row, then each round of added slews, whose CLK
    slews are rows over the first pin slews and whose other new pairs start from wide
    brackets, so that a round leaves the decks run before it, and their cache keys, as
    they were"""
    facts = check_cell(cell)
    base = [d for d in data_index(cell) if d not in set(facts.added_data)]
    groups = [([(c, d) for c in CONSTRAINT_INDEX for d in base], True)]
    clocks, added_data = list(CONSTRAINT_INDEX), []
    first = list(facts.data_index or CONSTRAINT_INDEX)
    for added in facts.added:
        # a slew already on its axis would be searched twice
        repeated = sorted({c for c in added.clock if c in clocks or added.clock.count(c) > 1}
                          | {d for d in added.data if d in first + added_data
                             or added.data.count(d) > 1})
        if repeated:
            raise FlowError(f"{cell}: the added slews {repeated} ns are on the grid already")
        for clk in added.clock:
            groups.append(([(clk, d) for d in base], True))
        # the new pin slews at the CLK slews before the round
        if added.data:
            groups.append(([(c, d) for c in sorted(clocks) for d in sorted(added.data)],
                           False))
        added_data += added.data
        # the new CLK slews at every pin slew added so far
        if added.clock and added_data:
            groups.append(([(c, d) for c in added.clock for d in sorted(added_data)], False))
        clocks += added.clock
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


def constraint_decks(target, pairs=None, full_pairs=None, pushout=0.10, chain=True, knee=True,
                     arcs=None, seeding=None):
    """the decks of the constraint search, each with its jobs, pulse arc and side state;
    with seeding every search starts from its seed, and no job from the one before it"""
    if pairs is None:
        groups = grid_groups(target.cell)
    else:
        groups = [(pairs, chain)]
    if full_pairs is None:
        full_pairs = KIT_PAIRS
    decks = []
    for pulse_arc, state in pulse_states(target.cell, arcs):
        # a deck of an arc with one state keeps the title that dfxtp_1's decks have
        several = pulse_arc.free or pulse_arc.name != pulse_arc.pin
        label = f" ({pulse_arc.name}, {state_text(state)})" if several else ""
        decked = [entry for group_pairs, chained in groups
                  for entry in constraint_jobs(target.cell, group_pairs, set(full_pairs),
                                               chain=chained, knee=knee)]
        for edge, clk, group in decked:
            title = (f"{pulse_arc.pin} {edge} CLK {clk} ns" if clk is not None
                     else f"{pulse_arc.pin} {edge} scattered pairs") + label
            deck = ConstraintDeck(**target.deck_options(), arc=edge, pushout=pushout,
                                  title=title, sides=state, pin=pulse_arc.pin,
                                  captured=pulse_arc.captured(edge))
            for job in group:
                if seeding is not None:
                    job.neighbour = None
                    job.seeds = seeding.knee(target.view, pulse_arc.name, state, edge,
                                             job.clk_slew, job.data_slew, full=job.full,
                                             knee=job.knee)
                deck.add(job)
            decks.append((deck, group, pulse_arc, state))
    return decks


def constraints(target, pairs=None, full_pairs=None, workers=None, progress=True, tag="grid",
                pushout=0.10, chain=True, knee=True, strict=True, arcs=None, seeding=None):
    """knees, asymptotes and contours of both pulses of every pulse arc at each slew pair,
    at every side state that the arc's condition allows"""
    decks = constraint_decks(target, pairs, full_pairs, pushout=pushout, chain=chain, knee=knee,
                             arcs=arcs, seeding=seeding)

    def collect(entry, result, job):
        return arc_point(result.figures, job.name, job.arc, job.clk_slew, job.data_slew,
                         job.full, knee=job.knee, relax=job.relax)

    def describe(entry, job):
        _, _, pulse_arc, state = entry
        held = f", {state_text(state)}" if state else ""
        return (f"{job.name}, {pulse_arc.name} {job.arc} pulse at CLK {job.clk_slew} ns, "
                f"{pulse_arc.pin} {job.data_slew} ns{held}")

    # a comparison-only run (strict false) keeps the other points and lists the miss
    outcomes = search_relaxed(decks, collect, _runner(target, workers, progress),
                              strict=strict, describe=describe)
    points, failed = [], []
    for outcome in outcomes:
        _, _, pulse_arc, state = outcome.entry
        job, result = outcome.job, outcome.result
        if outcome.error is not None:
            # the searches that ended are kept, so that a seed table holds them
            failed.append({"name": pulse_arc.name, "state": [list(s) for s in state],
                           "arc": job.arc, "clk_slew": job.clk_slew,
                           "data_slew": job.data_slew, "error": str(outcome.error),
                           "brackets": ended_searches(result.figures, job.name, job.searches),
                           "transients": outcome.transients, "deck": result.key,
                           **outcome.fields()})
            continue
        points.append({"name": pulse_arc.name, "pin": pulse_arc.pin,
                       "state": [list(s) for s in state],
                       **point_record(outcome.point, result.key),
                       "transients": outcome.transients, **outcome.fields()})
    return write_results(target, tag, {"pushout": pushout, "points": points,
                                        "failed": failed})


def _runner(target, workers, progress):
    """runs a list of a target's decks in the pool, one result each"""
    def run(decks):
        return run_many([target.job(deck) for deck in decks], workers=workers,
                        progress=progress)
    return run


def pulse_width_decks(target, index, pushout=0.10, chain=True, seeding=None):
    """the decks of the CLK pulse width search, each with its jobs and D's side state"""
    facts = target.facts
    # the reset pin's pulses have their own decks (pulse.reset_pulse_decks)
    if facts.clock not in facts.pulses:
        raise FlowError(f"{target.cell}: the table of cell facts lists no {facts.clock} pulse")
    pulses = facts.pulses[facts.clock]
    # the D edges are the data, at every state that D's condition allows
    data_arc = facts.arc(facts.data)
    try:
        states = data_arc.states()
    except CellError as error:
        raise FlowError(str(error)) from None
    decks = []
    for state in states:
        label = f", {state_text(state)}" if data_arc.free else ""
        for pulse, arc, group in pulse_jobs(index, pulses=pulses, chain=chain):
            deck = PulseDeck(**target.deck_options(), arc=arc, pushout=pushout,
                             title=f"CLK {pulse} pulse, D {arc}{label}", pulse=pulse,
                             sides=state)
            for job in group:
                if seeding is not None:
                    job.neighbour = None
                    job.seeds = seeding.pulse(target.view, facts.clock, pulse, arc, state,
                                              job.clk_slew)
                deck.add(job)
            decks.append((deck, group, state))
    return decks


def pulse_widths(target, index=None, workers=None, progress=True, pushout=0.10, tag="pulse",
                 chain=True, seeding=None):
    """narrowest CLK high and low pulses for both D edges at each CLK slew"""
    index = list(index or PULSE_INDEX)
    decks = pulse_width_decks(target, index, pushout=pushout, chain=chain, seeding=seeding)

    def collect(entry, result, job):
        return pulse_point(result.figures, job)

    def describe(entry, job):
        state = entry[2]
        held = f", {state_text(state)}" if state else ""
        return (f"{job.name}, {target.facts.clock} {job.pulse} pulse, D {job.arc}, at "
                f"{target.facts.clock} {job.clk_slew} ns{held}")

    outcomes = search_relaxed(decks, collect, _runner(target, workers, progress),
                              describe=describe)
    points = []
    for outcome in outcomes:
        state, point, result = outcome.entry[2], outcome.point, outcome.result
        points.append({"pin": target.facts.clock, "state": [list(s) for s in state],
                       "pulse": point.pulse, "arc": point.arc,
                       "clk_slew": point.clk_slew, "data_slew": point.data_slew,
                       "reference": point.reference,
                       "reference_doubled": point.reference_doubled,
                       "width": point.width, "failing": point.search.failing,
                       "misses": point.search.misses, "steps": point.search.steps,
                       "transients": outcome.transients, "deck": result.key,
                       **outcome.fields()})
    return write_results(target, tag, {"pushout": pushout, "index": index, "points": points})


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


def merged_path(corner_name):
    return lib_dir(corner_name) / f"kisetta_sky130_fd_sc_hd__{corner_name}.lib"


def beside_path(corner_name):
    return lib_dir(corner_name) / f"kisetta_sky130_fd_sc_hd__{corner_name}_beside.lib"


def beside_summary_path(corner_name):
    from . import common

    return common.BUILD / "results" / corner_name / "beside_library.json"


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
    from .liberty import input_limits, write_library

    view = view or chosen_view(cell, corner_name)
    results = cell_results(cell, corner_name, view)
    try:
        results["pins"] = input_limits(results, kit.read_kit_cell(cell, corner_name))
    except ValueError as error:
        raise FlowError(str(error)) from error
    header = kit.read_header(corner_name)
    path = lib_dir(corner_name) / f"{cell}.lib"
    write_library(results, header, path,
                  generator(f"kisetta lib --cell {cell} --corner {corner_name} (view {view})"))
    return path


COMMITTED = Path("lib")


def committed_cells(corner_name):
    """every cell whose library lib/CORNER holds"""
    cells = sorted(path.stem for path in (COMMITTED / corner_name).glob("*.lib"))
    if not cells:
        raise FlowError(f"{COMMITTED / corner_name} holds no cell library")
    return cells


def merge(corner_name, cells, committed=(), kit_library=None):
    """the full and the beside library of the built libraries of cells and the
    committed libraries of the cells that this build does not write; the return value
    is the two paths and what the beside library holds"""
    from .common import write_json
    from .liberty import beside_text, merged_text

    paths = [lib_dir(corner_name) / f"{cell}.lib" for cell in cells]
    paths += [COMMITTED / corner_name / f"{cell}.lib" for cell in committed]
    full, beside = merged_path(corner_name), beside_path(corner_name)
    summary_path = beside_summary_path(corner_name)
    # a merge that cannot finish leaves neither library of an earlier one behind
    for path in (full, beside, summary_path):
        path.unlink(missing_ok=True)
    for path in paths:
        if not path.is_file():
            raise FlowError(f"{path} is missing; write the cell library first")
    command = f"kisetta merge --corner {corner_name}"
    if committed:
        command += " with the committed " + ", ".join(committed)
    try:
        kit_library = kit_library or kit.liberty_path(corner_name)
        full_text = merged_text(paths, generator(command))
        beside_library, summary = beside_text(paths, kit_library,
                                              generator(command + ", beside the kit's library"))
    except ValueError as error:
        raise FlowError(str(error)) from error
    full.write_text(full_text)
    beside.write_text(beside_library)
    summary = {"corner": corner_name, "library": str(beside), "kit_library": str(kit_library),
               "sources": [str(path) for path in paths], **summary}
    write_json(summary_path, summary)
    return full, beside, summary


def convergence_decks(target, steps, pairs, gaps, highs):
    """the decks of the convergence run, one job each, with what each varies"""
    check_no_sides(target.cell, "the convergence run")
    decks = []
    for pair in pairs:
        for step in steps:
            for arc in ARCS:
                deck = ConstraintDeck(**target.deck_options(), arc=arc, tmax=step,
                                      title=f"D {arc} maximum step {step * 1e12:g} ps")
                job = deck.add(Job(f"{arc[0]}c", arc, pair[0], pair[1], full=True))
                decks.append((deck, [job], ("step", step, arc, pair)))
    starts = [(gap, INIT_HIGH) for gap in gaps]
    starts += [(INIT_GAP, high) for high in highs if high != INIT_HIGH]
    for gap, high in starts:
        for arc in ARCS:
            deck = ConstraintDeck(**target.deck_options(), arc=arc, init_gap=gap, init_high=high,
                                  title=f"D {arc} first pulse {high * 1e9:g} ns high, "
                                        f"{gap * 1e9:g} ns before the data")
            job = deck.add(Job(f"{arc[0]}g", arc, pairs[0][0], pairs[0][1]))
            decks.append((deck, [job], ("gap", (gap, high), arc, pairs[0])))
    return decks


def convergence(target, steps=(10e-12, 5e-12, 2.5e-12), pairs=((0.01, 0.01), (1.5, 1.5)),
                gaps=(0.2e-9, 0.5e-9, 1e-9, 2e-9), highs=(0.3e-9, 0.5e-9, 1e-9, 2e-9),
                workers=None, progress=True):
    """the same full contour at several maximum timesteps, to fix the step, and
    the knee at several gaps after the first clock pulse, to fix the start"""
    decks = convergence_decks(target, steps, pairs, gaps, highs)
    results = run_many([target.job(deck) for deck, *_ in decks], workers=workers,
                       progress=progress)
    runs, starts = [], []
    for (_, _, (kind, value, arc, pair)), result in zip(decks, results):
        if kind == "step":
            point = arc_point(result.figures, f"{arc[0]}c", arc, pair[0], pair[1], True)
            runs.append({"tmax": value, **point_record(point, result.key)})
        else:
            point = arc_point(result.figures, f"{arc[0]}g", arc, pair[0], pair[1], False)
            starts.append({"gap": value[0], "high": value[1],
                           **point_record(point, result.key)})
    return write_results(target, "convergence", {"pairs": [list(p) for p in pairs],
                                                 "runs": runs, "starts": starts})


# the searches of a build, and their seed table

class BuildWidths:
    """the RESET_B pulse widths that a build writes, read from its chosen view's results
    when a release deck first needs them, because that stage runs before the release"""

    def __init__(self, chosen):
        self.chosen = chosen
        self.widths = None

    def __call__(self, slew):
        if self.widths is None:
            path = (results_dir(self.chosen.corner.name, self.chosen.view)
                    / f"{self.chosen.cell}.reset_pulse.json")
            self.widths = ResetWidths.from_points(read_json(path)["points"], str(path))
        return self.widths(slew)


def library_widths(results, source):
    """the written RESET_B low pulse widths of a library read by liberty.read_library"""
    groups = [group for group in results["timing"]
              if group["pin"] == "RESET_B" and group["timing_type"] == "min_pulse_width"]
    if len(groups) != 1 or "fall_constraint" not in groups[0]:
        raise FlowError(f"{source} has no single RESET_B min_pulse_width fall_constraint")
    (group,) = groups
    return ResetWidths({slew: width * 1e-9 for slew, width
                        in zip(group["index_1"], group["fall_constraint"][0])}, source)


@dataclass(frozen=True)
class Stage:
    """one search stage of a cell's build: its results tag, target, runner and renderer,
    the options that both take, and those that only the runner takes"""
    tag: str
    target: Target
    run: object
    render: object
    options: dict
    run_options: dict = field(default_factory=dict)

    def decks(self, seeding=None):
        return [entry[0] for entry in self.render(self.target, **self.options, seeding=seeding)]

    def search(self, workers=None, seeding=None):
        return self.run(self.target, **self.options, **self.run_options, tag=self.tag,
                        workers=workers, seeding=seeding)


def build_stages(chosen, other, widths=None):
    """the searches of one cell's build in the order they run: the chosen view's grid and
    pulse widths, the other view's asymptotes at the kit's pairs, and the reset arcs, the
    RESET_B pulse first because the shortest reset before a release is one written
    RESET_B pulse width long (widths, the build's own unless given)"""
    facts = chosen.facts
    cell = chosen.cell
    stages = [Stage("grid", chosen, constraints, constraint_decks, {}),
              Stage("pulse", chosen, pulse_widths, pulse_width_decks,
                    {"index": pulse_index(cell, facts.clock)}),
              # the other view is compared with the kit by its asymptotes alone
              Stage("kit", other, constraints, constraint_decks,
                    {"pairs": KIT_PAIRS, "full_pairs": [], "knee": False}, {"strict": False})]
    if RESET in facts.pulses:
        stages.append(Stage("reset_pulse", chosen, reset_pulse_widths, reset_pulse_decks,
                            {"index": pulse_index(cell, RESET)}))
    if any(arc.kind in ("recovery", "removal") for arc in facts.constraints):
        widths = widths or BuildWidths(chosen)
        stages += [Stage("release", chosen, release_constraints, release_decks,
                         {"widths": widths}),
                   Stage("release_kit", other, release_constraints, release_decks,
                         {"pairs": KIT_PAIRS, "widths": widths}, {"strict": False})]
    return stages


def seed_axes(facts):
    """the axes of a cell's grid that its seed table must share"""
    cell = facts.name
    axes = {"clock": clock_index(cell), "data": data_index(cell)}
    for pin in facts.pulses:
        axes[f"pulse:{pin}"] = pulse_index(cell, pin)
    if any(arc.kind in ("recovery", "removal") for arc in facts.constraints):
        axes["release"] = release_index(cell)
    return {name: tuple(values) for name, values in axes.items()}


def _label(stage, deck):
    return f"{stage.tag} {stage.target.view}: {deck.title}"


def stage_keys(stages):
    """deck key and label of every unseeded deck of the stages"""
    pdk_root = kit.kit_root().parent
    keys = {}
    for stage in stages:
        for deck in stage.decks():
            keys[seeds.deck_key(deck.text(), pdk_root)] = _label(stage, deck)
    return keys


def seed_table(chosen, other):
    """the seed table of a cell from the results of its unseeded build, refused where a
    result was not made by the unseeded decks that the current code renders"""
    stages = build_stages(chosen, other)
    table = seeds.SeedTable(cell=chosen.cell, corner=chosen.corner.name, view=chosen.view,
                            other=other.view, axes=seed_axes(chosen.facts))
    pdk_root = kit.kit_root().parent
    for stage in stages:
        data = read_json(results_dir(stage.target.corner.name, stage.target.view)
                         / f"{stage.target.cell}.{stage.tag}.json")
        rendered, expected = set(), 0
        for deck, group, *_ in stage.render(stage.target, **stage.options):
            text = deck.text()
            rendered.add(deck_cache_key(text, [stage.target.netlist]))
            table.decks[seeds.deck_key(text, pdk_root)] = _label(stage, deck)
            expected += len(group)
        records = data["points"] + data.get("failed", [])
        # a job run again at a wider relaxed skew names the first-pass deck it came from
        made = {first_deck(record) for record in records}
        if made != rendered:
            raise FlowError(f"{stage.tag} results of {stage.target.cell} ({stage.target.view} "
                            f"view) were not made by the unseeded decks that the current code "
                            f"renders; run kisetta all --unseeded first")
        view = stage.target.view
        if stage.tag in ("grid", "kit"):
            entries, store = seeds.knee_entries(records, view), table.knees
        elif stage.tag in ("pulse", "reset_pulse"):
            entries, store = seeds.pulse_entries(records, view), table.pulses
        else:
            entries, store = seeds.release_entries(records, view), table.releases
        if len(entries) != expected:
            raise FlowError(f"{stage.tag} results of {stage.target.cell} hold {len(entries)} "
                            f"points with ended searches, the decks hold {expected} jobs")
        store.update(entries)
    return table


def write_seeds(chosen, other, command):
    table = seed_table(chosen, other)
    path = seeds.seed_path(chosen.cell, chosen.corner.name, BUILD / "lib")
    return table.write(path, generator(command))


def load_seeding(chosen, other, path=None):
    """the committed seed table of a cell, refused unless it is current"""
    path = path or seeds.seed_path(chosen.cell, chosen.corner.name)
    table = seeds.read(path)
    seeding = seeds.Seeding(table)
    widths = seeded_widths(chosen, seeding)
    table.check(chosen.cell, chosen.corner.name, chosen.view, seed_axes(chosen.facts),
                stage_keys(build_stages(chosen, other, widths=widths)), other=other.view)
    return seeding


def seeded_widths(target, seeding):
    """the RESET_B pulse widths that a seeded run places the shortest reset with: the seed
    table's, which the unseeded build that wrote it used, or none for a cell without
    RESET_B pulses"""
    if RESET not in target.facts.pulses:
        return None
    return ResetWidths(seeding.reset_widths(), str(seeding.table.source))
