import argparse
import tempfile
import json
import sys
from pathlib import Path

from . import bench, common, flow, kit, seeds
from .checks import (OFF_GRID_BOUND, worst_by_name, OFF_GRID_PULSE_SLEWS, CheckFailed,
                     midpoints, off_grid_pairs,
                     knee_against_library, off_grid_errors, pulse_off_grid_errors,
                     release_off_grid_errors, reset_pulse_off_grid_errors)
from .compare import CompareError
from .contour import SearchError
from .deck import DeckError
from .ngspice import RunError
from .relax import record_decks
from .pulse import reset_pulse_widths
from .release import release_constraints
from .stacheck import CheckError

DEFAULT_CELL = "sky130_fd_sc_hd__dfxtp_1"


def _pair(text):
    try:
        clk, data = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"slew pair {text!r} is not CLK,D in ns") from None
    return clk, data


def _cells(args):
    return args.cell or [DEFAULT_CELL]


def _other_view(view):
    return [v for v in flow.VIEWS if v != view][0]


_SEEDINGS = {}


def _seeding(args, target):
    """the committed seeds of a target's cell, checked once a run, or None with --unseeded"""
    if args.unseeded:
        return None
    if getattr(args, "seeds", None) and len(_cells(args)) > 1:
        raise common.FlowError("--seeds names the table of one cell; give one --cell with it")
    path = getattr(args, "seeds", None) or seeds.seed_path(target.cell, target.corner.name)
    key = (target.cell, target.corner.name, target.view, str(path))
    if key not in _SEEDINGS:
        other = common.resolve(target.cell, target.corner.name, _other_view(target.view))
        seeding = flow.load_seeding(target, other, path)
        print(f"{target.cell}: searches start from {seeding.table.source} "
              f"({seeding.table.generator})")
        _SEEDINGS[key] = seeding
    return _SEEDINGS[key]


def command_extract(args):
    for cell in _cells(args):
        common.check_cell(cell)
        print(common.extract(cell))


def command_delays(args):
    for cell in _cells(args):
        targets = [common.resolve(cell, args.corner, view) for view in args.view or flow.VIEWS]
        for view, path in flow.delay_tables(targets, workers=args.workers).items():
            print(f"{view}: {path}")


def command_constraints(args):
    for cell in _cells(args):
        view = args.view or flow.chosen_view(cell, args.corner)
        if args.pairs == "kit":
            pairs = flow.KIT_PAIRS
            full = []
            tag = "kit"
        else:
            pairs = None
            full = None
            tag = "grid"
        print(flow.constraints(common.resolve(cell, args.corner, view), pairs=pairs,
                               full_pairs=full, workers=args.workers, tag=tag))


def command_pulse(args):
    for cell in _cells(args):
        view = args.view or flow.chosen_view(cell, args.corner)
        print(flow.pulse_widths(common.resolve(cell, args.corner, view), workers=args.workers))


def command_compare(args):
    from .compare import compare_cell

    for cell in _cells(args):
        summary = compare_cell(cell, args.corner)
        print(json.dumps({"cell": cell, "chosen_view": summary["chosen_view"]}))


def command_lib(args):
    for cell in _cells(args):
        print(flow.write_cell_library(cell, args.corner))


def command_seeds(args):
    for cell in _cells(args):
        view = flow.chosen_view(cell, args.corner)
        chosen = common.resolve(cell, args.corner, view)
        other = common.resolve(cell, args.corner, _other_view(view))
        print(flow.write_seeds(chosen, other,
                               f"kisetta seeds --cell {cell} --corner {args.corner}"))


def command_merge(args):
    if getattr(args, "all_committed", False):
        if args.cell or args.committed:
            raise common.FlowError("--all-committed merges every committed library; give "
                                   "neither --cell nor --committed with it")
        cells, committed = [], flow.committed_cells(args.corner)
    else:
        cells, committed = _cells(args), args.committed or ()
    full, beside, summary = flow.merge(args.corner, cells, committed=committed)
    print(f"full library: {full}")
    print(f"beside library: {beside}, read after the kit's library")
    for cell in summary["written"]:
        print(f"    {cell}: written with the kit's timing groups")
    for cell, reasons in summary["left_out"].items():
        print(f"    {cell}: left out of the beside library")
        for reason in reasons:
            print(f"        {reason}")
    for cell, groups in summary["dropped"].items():
        print(f"    {cell}: not carried, the kit's cell has no such group or table: "
              + "; ".join(groups))


def command_check_lib(args):
    full = flow.merged_path(args.corner)
    beside = flow.beside_path(args.corner)
    for path in (full, beside):
        if not path.is_file():
            raise common.FlowError(f"{path} is missing; run kisetta merge first")
    for path in (full, beside):
        _check_library(path)


def _check_library(path):
    from .liberty import library_cells
    from .stacheck import sta_read, yosys_instances, yosys_map

    sta_read([path])
    print(f"OpenSTA read {path} with no warning")
    cells = library_cells(path)
    # every cell of the library must serve one of the small designs
    used = {}
    for design in ("sta/regs.v", "sta/regs_reset.v"):
        if design == "sta/regs_reset.v" and not any(
                "clear" in common.check_cell(cell).ff for cell in cells):
            print(f"{design} not mapped: no cell of {path} has an asynchronous clear")
            continue
        mapped = yosys_map([path], design=design)
        print(f"Yosys mapped {design} with {path}: "
              + ", ".join(f"{count} {name}" for name, count in sorted(mapped.items())))
        for name, count in mapped.items():
            used[name] = used.get(name, 0) + count
    # dfflibmap infers no scan multiplexer, so the scan chain instantiates its cells
    if "sky130_fd_sc_hd__sdfxtp_1" in cells:
        linked = yosys_instances([path], "sta/scan_chain.v", "scan_chain")
        print("Yosys linked sta/scan_chain.v with " + str(path) + ": "
              + ", ".join(f"{count} {name}" for name, count in sorted(linked.items())))
        for name, count in linked.items():
            used[name] = used.get(name, 0) + count
    unused = sorted(set(cells) - set(used))
    if unused:
        raise CheckFailed(f"no small design uses {', '.join(unused)} from {path}")


def command_beside(args):
    from .stacheck import BESIDE_ORDERS, ORDER_NAMES, beside_check

    library = flow.beside_path(args.corner)
    if not library.is_file():
        raise common.FlowError(f"{library} is missing; run kisetta merge first")
    merged = common.read_json(flow.beside_summary_path(args.corner))
    summary = beside_check(library, args.corner,
                           out=common.BUILD / "results" / args.corner / "beside.json")
    for row in summary["rows"]:
        print(f"{ORDER_NAMES[row['order']]:18s} {row['cell'].replace('sky130_fd_sc_hd__', ''):9s} "
              f"{row['figure']:28s} OpenSTA {row['opensta']:+.6f} ns  "
              f"Kisetta {row['kisetta']:+.6f} ns  kit {row['kit']:+.6f} ns  used {row['used']}")
    for order in BESIDE_ORDERS:
        warnings = summary["orders"][order]["warnings"]
        print(f"{ORDER_NAMES[order]}: warning lines {len(warnings)}")
        for line in warnings:
            print(f"    {line}")
    for cell, reasons in merged.get("left_out", {}).items():
        print(f"{cell} is not in {library} and was not checked: {'; '.join(reasons)}")
    if not summary["passed"]:
        for failure in summary["failures"]:
            print(failure)
        raise CheckFailed(f"beside check failed with {library} read beside the kit's "
                          "library (failures above)")
    print(f"OpenSTA timed {', '.join(summary['cells'])} from {library} when it was read after "
          "the kit's library, and from the kit's library when it was read first, with no "
          "warning in either order")


def command_offgrid(args):
    for cell in _cells(args):
        _offgrid(cell, args)


def _offgrid(cell, args):
    """direct searches at slews that no grid holds, against the written library"""
    from .liberty import read_library
    from .stacheck import RECOVERY_REMOVAL, arc_library, sta_constraints, sta_pulse_widths

    facts = common.check_cell(cell)
    view = flow.chosen_view(cell, args.corner)
    library = flow.merged_path(args.corner)
    summary = {"cell": cell, "corner": args.corner, "view": view, "library": str(library),
               "bound": OFF_GRID_BOUND}
    failed = []

    # the pairs follow the axes that the written library holds
    from .checks import axes_against_cell
    mismatches = axes_against_cell(read_library(library, cell), facts, common.clock_index(cell),
                                   common.data_index(cell), common.release_index(cell),
                                   lambda pin: common.pulse_index(cell, pin))
    if mismatches:
        raise CheckFailed(f"{library}, {cell}: " + "; ".join(mismatches))

    # knees of both pulses of every pulse arc at each side state, the larger state
    # against the arc's own groups read through OpenSTA with the held pins at their levels
    every = not getattr(args, "diagonal", False)
    pairs = common.offgrid_pairs(cell, every=every)
    summary["pairs"] = "every" if every else "diagonal"
    print(f"{cell}: knees at {len(pairs)} off-grid pairs, "
          + ("with every midpoint of the other axis beside each added slew" if every
             else "the diagonal midpoints and the kept pairs only"))
    written_arcs = facts.written_arcs()
    for name in facts.withheld:
        print(f"{name} is left out of the library, so it is not read back here "
              f"(signoff/pending)")
    target = common.resolve(cell, args.corner, view)
    seeding = _seeding(args, target)
    out = flow.constraints(target, pairs=pairs, full_pairs=[], workers=args.workers,
                           tag="offgrid", chain=False, arcs=[arc.name for arc in written_arcs],
                           seeding=seeding)
    points = common.read_json(out)["points"]
    rows = []
    header = kit.read_header(args.corner)
    with tempfile.TemporaryDirectory(prefix="kisetta_offgrid_") as folder:
        for arc in written_arcs:
            single = arc_library(library, cell, arc, header, Path(folder) / f"{arc.name}.lib")
            written = sta_constraints(single, cell, arc.pin, arc.related, pairs,
                                      case=arc.sides)
            arc_rows, _, _ = off_grid_errors(flow.largest_over_states(points, arc.name),
                                             written, pairs)
            rows += [{"name": arc.name, "pin": arc.pin, "when": arc.when, **row}
                     for row in arc_rows]
    worst = max(rows, key=lambda row: abs(row["error"]))
    passed = abs(worst["error"]) <= OFF_GRID_BOUND
    worst_by_arc = worst_by_name(rows)
    summary.update({"rows": rows, "worst": worst, "passed": passed,
                    "worst_by_arc": worst_by_arc})
    for row in rows:
        print(f"{row['name']:8s} CLK {row['clk_slew']:5.2f} {row['pin']} "
              f"{row['data_slew']:5.2f} {row['pulse']:4s} {row['figure']:10s} direct "
              f"{row['direct'] * 1e12:9.2f} ps  library {row['library'] * 1e12:9.2f} ps  "
              f"error {row['error'] * 1e12:+7.2f} ps")
    for name, row in worst_by_arc.items():
        print(f"worst off-grid error of {name} {abs(row['error']) * 1e12:.2f} ps "
              f"({row['figure']} at CLK {row['clk_slew']} ns, {row['pin']} {row['data_slew']} ns)")
    print(f"worst off-grid error {abs(worst['error']) * 1e12:.2f} ps "
          f"({worst['name']} {worst['figure']} at CLK {worst['clk_slew']} ns, "
          f"{worst['pin']} {worst['data_slew']} ns), bound {OFF_GRID_BOUND * 1e12:.0f} ps")
    if not passed:
        failed.append("the knees")

    # pulse widths, each search from its own limits
    out = flow.pulse_widths(target, index=OFF_GRID_PULSE_SLEWS, workers=args.workers,
                            tag="pulseoffgrid", chain=False, seeding=seeding)
    pulse_points = common.read_json(out)["points"]
    written = sta_pulse_widths(library, cell, facts.clock, OFF_GRID_PULSE_SLEWS)
    pulse_rows, pulse_worst, pulse_passed = pulse_off_grid_errors(pulse_points, written,
                                                                  OFF_GRID_PULSE_SLEWS)
    summary.update({"pulse_rows": pulse_rows, "pulse_worst": pulse_worst,
                    "pulse_passed": pulse_passed})
    for row in pulse_rows:
        print(f"CLK {row['clk_slew']:6.4f} {row['pulse']:4s} pulse direct "
              f"{row['direct'] * 1e12:9.2f} ps  library {row['library'] * 1e12:9.2f} ps  "
              f"error {row['error'] * 1e12:+7.2f} ps")
    print(f"worst off-grid pulse width error {abs(pulse_worst['error']) * 1e12:.2f} ps "
          f"({pulse_worst['pulse']} at CLK {pulse_worst['clk_slew']} ns), "
          f"bound {OFF_GRID_BOUND * 1e12:.0f} ps")
    if not pulse_passed:
        failed.append("the pulse widths")

    if any(arc.kind in ("recovery", "removal") for arc in facts.constraints):
        index = common.release_index(cell)
        release_pairs = off_grid_pairs(index, index, base=common.CONSTRAINT_INDEX)
        widths = (flow.seeded_widths(target, seeding) if seeding is not None
                  else flow.library_widths(read_library(library, cell), str(library)))
        out = release_constraints(target, pairs=release_pairs, workers=args.workers,
                                  tag="releaseoffgrid", chain=False, seeding=seeding,
                                  widths=widths)
        release_points = common.read_json(out)["points"]
        written = sta_constraints(library, cell, "RESET_B", facts.clock, release_pairs,
                                  checks=RECOVERY_REMOVAL)
        release_rows, release_worst, release_passed = release_off_grid_errors(
            release_points, written, release_pairs)
        summary.update({"release_rows": release_rows, "release_worst": release_worst,
                        "release_passed": release_passed})
        for row in release_rows:
            print(f"CLK {row['clk_slew']:5.2f} RESET_B {row['reset_slew']:5.2f} "
                  f"{row['kind']:8s} direct {row['direct'] * 1e12:9.2f} ps  library "
                  f"{row['library'] * 1e12:9.2f} ps  error {row['error'] * 1e12:+7.2f} ps")
        print(f"worst off-grid recovery or removal error "
              f"{abs(release_worst['error']) * 1e12:.2f} ps ({release_worst['kind']} at CLK "
              f"{release_worst['clk_slew']} ns, RESET_B {release_worst['reset_slew']} ns), "
              f"bound {OFF_GRID_BOUND * 1e12:.0f} ps")
        if not release_passed:
            failed.append("recovery and removal")

    if "RESET_B" in facts.pulses:
        reset_slews = midpoints(common.pulse_index(cell, "RESET_B"))
        out = reset_pulse_widths(target, index=reset_slews, workers=args.workers,
                                 tag="resetoffgrid", chain=False, seeding=seeding)
        reset_points = common.read_json(out)["points"]
        written = sta_pulse_widths(library, cell, "RESET_B", reset_slews, pulses=("low",))
        reset_rows, reset_worst, reset_passed = reset_pulse_off_grid_errors(
            reset_points, written, reset_slews)
        summary.update({"reset_pulse_rows": reset_rows, "reset_pulse_worst": reset_worst,
                        "reset_pulse_passed": reset_passed})
        for row in reset_rows:
            print(f"RESET_B {row['slew']:6.4f} low pulse direct {row['direct'] * 1e12:9.2f} ps  "
                  f"library {row['library'] * 1e12:9.2f} ps  error {row['error'] * 1e12:+7.2f} ps")
        print(f"worst off-grid RESET_B pulse width error {abs(reset_worst['error']) * 1e12:.2f} "
              f"ps (at {reset_worst['slew']} ns), bound {OFF_GRID_BOUND * 1e12:.0f} ps")
        if not reset_passed:
            failed.append("the RESET_B pulse widths")

    common.write_json(common.BUILD / "results" / args.corner / f"{cell}.offgrid.json", summary)
    if failed:
        raise CheckFailed(f"off-grid check failed for {cell}: the written library misses the "
                          f"direct search of {', '.join(failed)} by more than the bound")


def command_pulse_check(args):
    for cell in _cells(args):
        _pulse_check(cell, args)


def _pulse_check(cell, args):
    from .liberty import read_library
    from .pulsecheck import CLK_SLEW, PulseCheckError, direct_check, verdict_over_states

    library = flow.merged_path(args.corner)
    if not library.is_file():
        raise CheckFailed(f"the library {library} is missing")
    results = read_library(library, cell)
    facts = common.check_cell(cell)
    groups = [group for group in results["timing"] if group["timing_type"] == "min_pulse_width"
              and group["pin"] == facts.clock]
    if len(groups) != 1:
        raise CheckFailed(f"{library} has {len(groups)} min_pulse_width groups on "
                          f"{facts.clock} of {cell}")
    (group,) = groups
    index = [round(value, 9) for value in group["index_1"]]
    if CLK_SLEW not in index:
        raise CheckFailed(f"CLK slew {CLK_SLEW} ns is not an index point of {library}")
    column = index.index(CLK_SLEW)
    written = {"high": group["rise_constraint"][0][column] * 1e-9,
               "low": group["fall_constraint"][0][column] * 1e-9}
    if "RESET_B" in facts.pulses:
        resets = [group for group in results["timing"]
                  if group["timing_type"] == "min_pulse_width" and group["pin"] == "RESET_B"]
        if len(resets) != 1 or "fall_constraint" not in resets[0]:
            raise CheckFailed(f"{library} has no single RESET_B low pulse width for {cell}")
        index = [round(value, 9) for value in resets[0]["index_1"]]
        if CLK_SLEW not in index:
            raise CheckFailed(f"RESET_B slew {CLK_SLEW} ns is not an index point of {library}")
        written["reset"] = resets[0]["fall_constraint"][0][index.index(CLK_SLEW)] * 1e-9
    view = results["view"]
    target = common.resolve(cell, args.corner, view)
    # every state that D's condition allows, as the widths were searched
    states = facts.arc(facts.data).states()
    found = {}
    try:
        for number, state in enumerate(states):
            folder = common.BUILD / "runs" / "pulse_check" / cell
            if len(states) > 1:
                folder = folder / f"state{number}"
            found[flow.state_text(state)], _ = direct_check(
                **target.deck_options(), written=written, folder=folder, sides=state)
        failures = verdict_over_states(found, written)
    except PulseCheckError as error:
        raise CheckFailed(f"pulse width check failed: {error}") from None
    rows = [{"pulse": pulse, "arc": arc, "run": tag, **({"state": state} if state else {}),
             **value}
            for state, runs in found.items() for (pulse, arc, tag), value in sorted(runs.items())]
    common.write_json(common.BUILD / "results" / args.corner / f"{cell}.pulsecheck.json",
                      {"cell": cell, "corner": args.corner, "view": view,
                       "library": str(library), "clk_slew": CLK_SLEW, "written": written,
                       "rows": rows, "failures": failures, "passed": not failures})
    for row in rows:
        delay = "no capture" if row["delay"] is None else f"delay {row['delay'] * 1e12:.2f} ps"
        pulse = "RESET_B low" if row["pulse"] == "reset" else f"CLK {row['pulse']}"
        state = f" ({row['state']})" if row.get("state") else ""
        print(f"{pulse:11s} pulse, D {row['arc']:4s} {row['run']:7s} "
              f"{row['width'] * 1e12:9.2f} ps: {'passes' if row['passes'] else 'fails'}, "
              f"{delay}{state}")
    if failures:
        for failure in failures:
            print(failure)
        raise CheckFailed("pulse width check failed: the written widths disagree with the "
                          "direct runs")
    print(f"the written pulse widths at CLK {CLK_SLEW} ns pass and fail 1 ps short")


def _other_arcs_against_library(target, args, results):
    """recovery, removal and pulse widths rerun at the slews of the given pairs, after
    the library's axes are compared with the cell's grids"""
    from .checks import (CLOCK_TO_Q, axes_against_cell, pulses_against_library,
                         release_against_library)

    cell, facts = target.cell, target.facts
    failures = axes_against_cell(results, facts, common.clock_index(cell),
                                 common.data_index(cell), common.release_index(cell),
                                 lambda pin: common.pulse_index(cell, pin))
    seeding = _seeding(args, target)
    slews = sorted({clk for clk, _ in args.pair})
    out = flow.pulse_widths(target, index=slews, workers=1, tag="pulse_knees", chain=False,
                            progress=False, seeding=seeding)
    pulse_points = common.read_json(out)["points"]
    failures += pulses_against_library(pulse_points, results, facts.clock, CLOCK_TO_Q)
    for point in pulse_points:
        print(f"{facts.clock} {point['pulse']} pulse, D {point['arc']} at {point['clk_slew']} ns: "
              f"{point['width'] * 1e12:.2f} ps")
    if any(arc.kind in ("recovery", "removal") for arc in facts.constraints):
        widths = (flow.seeded_widths(target, seeding) if seeding is not None
                  else flow.library_widths(results, "the library under test"))
        out = release_constraints(target, pairs=args.pair, workers=args.workers or 1,
                                  tag="release_knees", chain=False, progress=False,
                                  seeding=seeding, widths=widths)
        release_points = common.read_json(out)["points"]
        failures += release_against_library(release_points, results,
                                            facts.arc("recovery").reference)
        for point in release_points:
            print(f"{point['kind']} after the {point['history']} reset at CLK "
                  f"{point['clk_slew']} ns, RESET_B {point['reset_slew']} ns: "
                  f"{point['value'] * 1e12:.2f} ps")
    if "RESET_B" in facts.pulses:
        slews = sorted({reset for _, reset in args.pair})
        out = reset_pulse_widths(target, index=slews, workers=args.workers or 1,
                                 tag="reset_knees", chain=False, progress=False,
                                 seeding=seeding)
        reset_points = common.read_json(out)["points"]
        # the clear table is the slowest over the side states, so the slowest reference
        # delay is compared with it
        failures += pulses_against_library(reset_points, results, "RESET_B",
                                           {"fall": ("clear", "RESET_B", "cell_fall")},
                                           slowest=True)
        for point in reset_points:
            print(f"RESET_B low pulse at {point['clk_slew']} ns, "
                  f"{flow.state_text(point['state'])}: {point['width'] * 1e12:.2f} ps, "
                  f"reference {point['reference'] * 1e12:.2f} ps")
    return failures


def command_knees(args):
    from .liberty import read_library

    cell = _cells(args)[0]
    library = Path(args.against)
    if not library.is_file():
        raise CheckFailed(f"the library {library} is missing")
    results = read_library(library, cell)
    target = common.resolve(cell, args.corner, results["view"])
    facts = target.facts
    written_arcs = facts.written_arcs()
    out = flow.constraints(target, pairs=args.pair, full_pairs=[], workers=args.workers or 1,
                           tag="knees", chain=False, progress=False,
                           arcs=[arc.name for arc in written_arcs],
                           seeding=_seeding(args, target))
    points = common.read_json(out)["points"]
    notes = [f"{name} is left out of the library and not rerun (signoff/pending)"
             for name in facts.withheld]
    failures = []
    # each pulse arc against its own groups, with the larger side state where its
    # condition leaves two (DR-21)
    for arc in written_arcs:
        for point in points:
            if point["name"] == arc.name:
                print(f"{arc.name} {arc.pin} {point['arc']} at CLK {point['clk_slew']} ns, "
                      f"{arc.pin} {point['data_slew']} ns, "
                      f"{flow.state_text(point['state']) or 'no side input'}: "
                      f"setup {point['knee_setup'] * 1e12:.2f} ps, "
                      f"hold {point['knee_hold'] * 1e12:.2f} ps, "
                      f"reference {point['reference'] * 1e12:.2f} ps")
        largest = flow.largest_over_states(points, arc.name)
        failures += knee_against_library(largest, results, reference=arc.reference, arc=arc)
    if args.all_arcs:
        failures += _other_arcs_against_library(target, args, results)
    for note in notes:
        print(note)
    if failures:
        for failure in failures:
            print(failure)
        raise CheckFailed(f"knee check failed: {len(failures)} figures differ from {library}")
    print(f"knees agree with {library}")


def command_path(args):
    from .path import BOUND, PathError, timed_path

    if args.path != "flop":
        return command_route(args)
    cell = _cells(args)[0]
    flow.check_no_sides(cell, "the timed path")
    view = flow.chosen_view(cell, args.corner)
    library = flow.merged_path(args.corner)
    try:
        rows, worst, passed = timed_path(library, common.netlist(cell, view), args.corner,
                                         cell=cell)
    except PathError as error:
        raise CheckFailed(f"timed-path check failed: {error}") from None
    common.write_json(common.BUILD / "results" / args.corner / f"{cell}.path.json",
                      {"cell": cell, "corner": args.corner, "view": view,
                       "library": str(library), "bound": BOUND, "rows": rows,
                       "worst": worst, "passed": passed})
    _print_path(rows, worst, BOUND)
    if not passed:
        raise CheckFailed("timed-path check failed: OpenSTA and ngspice differ by more "
                          "than the bound")


def _route_views(route, library, corner):
    """each cell's netlist view as its library records it; where this build has the
    cell's comparison results, they must name the same view"""
    from .liberty import read_library

    if not library.is_file():
        raise common.FlowError(f"{library} is missing; run kisetta merge first")
    views = {}
    for cell in route.cells:
        try:
            view = read_library(library, cell)["view"]
        except ValueError as error:
            raise CheckFailed(f"timed-path check failed: {error}") from None
        if view not in flow.VIEWS:
            raise CheckFailed(f"{cell} of {library} was written from an unknown view {view!r}")
        if (common.BUILD / "results" / corner / f"{cell}.compare.json").is_file():
            chosen = flow.chosen_view(cell, corner)
            if chosen != view:
                raise CheckFailed(f"{cell} of {library} was written from the {view} view, "
                                  f"but its comparison results choose the {chosen} view")
        views[cell] = view
    return views


def _print_path(rows, worst, bound):
    for row in rows:
        print(f"clock {row['clock_slew']} ns, data {row['edge']:4s} {row['figure']:10s} "
              f"OpenSTA {row['sta']:.4f} ns  ngspice {row['spice']:.4f} ns  "
              f"error {row['error'] * 100:.2f}%")
    print(f"worst timed-path error {worst['error'] * 100:.2f}%, bound {bound * 100:.0f}%")


def command_route(args):
    """a named path of path.PATHS other than the flop path"""
    from .path import BOUND, PATHS, RUN_FOLDER, PathError, timed_route

    if args.cell:
        raise CheckFailed(f"the {args.path} path has its own cells; --cell names the cell of "
                          "the flop path")
    route = PATHS[args.path]
    flow.check_no_sides(route.launch, "the timed path")
    # every input of ff2 but CLK and the path's pin must be held
    facts = common.check_cell(route.capture)
    inputs = [pin for pin, direction in facts.pins if direction == "input"]
    free = sorted(set(inputs) - {facts.clock, route.pin} - {pin for pin, _ in route.held})
    if free:
        raise CheckFailed(f"the {args.path} path leaves {', '.join(free)} of {route.capture} "
                          "free")
    library = flow.merged_path(args.corner)
    views = _route_views(route, library, args.corner)
    netlists = {cell: common.netlist(cell, view) for cell, view in views.items()}
    try:
        rows, worst, passed = timed_route(library, netlists, route, args.corner,
                                          folder=RUN_FOLDER.with_name(f"path_{args.path}"))
    except PathError as error:
        raise CheckFailed(f"timed-path check failed: {error}") from None
    out = common.BUILD / "results" / args.corner / f"{route.capture}.{args.path}_path.json"
    common.write_json(out, {"path": args.path, "launch": route.launch,
                            "capture": route.capture, "endpoint": route.endpoint,
                            "held": [list(item) for item in route.held],
                            "corner": args.corner, "views": views, "library": str(library),
                            "bound": BOUND, "rows": rows, "worst": worst, "passed": passed})
    _print_path(rows, worst, BOUND)
    if not passed:
        raise CheckFailed(f"{args.path} timed-path check failed: OpenSTA and ngspice differ "
                          "by more than the bound")


def _when_row(row):
    where = f"{row['pin']} {row['check']} {row['edge']}"
    if row["opensta"] is None:
        return f"{where}: none, OpenSTA reported no check"
    text = f"{where}: {row['opensta']:.6f} ns from {row['used']}"
    if row["table"] != f"{row['check']} {row['edge']}":
        text += f", its {row['table']} table"
    if row["position"] is None:
        return text + ", a group of another pin or check"
    text += f", group {row['position']} of {len(row['candidates'])}"
    if len(row["candidates"]) > 1:
        text += ", the largest" if row["largest"] else ", not the largest"
    holds = row["when_holds"][row["used"]]
    if holds is not None:
        text += ", its when holds" if holds else ", its when is false"
    return text


def command_when_groups(args):
    from .stacheck import WHEN_CELL, when_groups

    summaries = []
    for library in args.liberty:
        summary = when_groups(library, cell=args.cell or WHEN_CELL)
        summaries.append(summary)
        print(f"{summary['library']}, {summary['cell']} at CLK {summary['clock_slew']} ns, "
              f"data {summary['data_slew']} ns")
        for run in summary["runs"]:
            for row in run["rows"]:
                print(f"  {run['case']}: {_when_row(row)}")
    if args.out:
        common.write_json(args.out, summaries)


def command_transients(args):
    """decks, jobs and transients of every search result of a corner, as CI's plan counts
    them"""
    import statistics

    results = common.BUILD / "results" / args.corner
    files = sorted(results.glob("*/*.json"))
    rows = []
    for path in files:
        data = common.read_json(path)
        if "points" not in data:
            continue
        records = data["points"] + data.get("failed", [])
        counts = [record.get("transients") for record in records]
        if not records or any(count is None or "deck" not in record
                              for count, record in zip(counts, records)):
            raise CheckFailed(f"{path}: a record has no deck or transient count")
        # an end that missed, over every search of the file; a job run again at a wider
        # relaxed skew counts the transients, misses and decks of every run
        misses = 0
        decks = set()
        for record in records:
            ends = list((record.get("brackets") or {}).values())
            if "misses" in record:
                ends.append([None, None, record["misses"]])
            misses += sum(int(end[2]) for end in ends)
            misses += sum(int(run["misses"]) for run in record.get("relaxed_runs", [])[:-1])
            decks.update(record_decks(record))
        rows.append((path.parent.name, path.name, len(decks), len(records), sum(counts),
                     statistics.median(counts), misses))
    if not rows:
        raise CheckFailed(f"no search results under {results}")
    print(f"{'view':9s} {'results':52s} {'decks':>5s} {'jobs':>5s} {'transients':>10s} "
          f"{'median':>6s} {'misses':>6s}")
    for view, name, decks, jobs, total, middle, misses in rows:
        print(f"{view:9s} {name:52s} {decks:5d} {jobs:5d} {total:10d} {middle:6g} {misses:6d}")
    print(f"{'':9s} {'all':52s} {sum(r[2] for r in rows):5d} {sum(r[3] for r in rows):5d} "
          f"{sum(r[4] for r in rows):10d} {'':6s} {sum(r[6] for r in rows):6d}")


def command_report(args):
    from .report import write_report

    for cell in _cells(args):
        print(write_report(cell, args.corner))


def command_convergence(args):
    for cell in _cells(args):
        view = args.view or flow.chosen_view(cell, args.corner)
        print(flow.convergence(common.resolve(cell, args.corner, view), workers=args.workers))


def command_bench(args):
    rows = [bench.parse_seed_row(text) for text in args.seed_row or ()] or bench.SEED_ROWS
    bench.run(args.cell, args.corner, args.view, seed=args.seed, seeded=args.seeded,
              seed_rows=rows)


def command_all(args):
    """the cells at one corner, from the kit to checked libraries"""
    cells = _cells(args)
    targets = {}
    for cell in cells:
        targets[cell] = {view: common.resolve(cell, args.corner, view) for view in flow.VIEWS}
        flow.delay_tables(list(targets[cell].values()), workers=args.workers)
    command_compare(args)
    for cell in cells:
        view = flow.chosen_view(cell, args.corner)
        chosen, other = targets[cell][view], targets[cell][_other_view(view)]
        seeding = _seeding(args, chosen)
        widths = flow.seeded_widths(chosen, seeding) if seeding is not None else None
        for stage in flow.build_stages(chosen, other, widths=widths):
            stage.search(workers=args.workers, seeding=seeding)
    command_compare(args)
    command_lib(args)
    if args.unseeded:
        command_seeds(args)
    command_merge(args)
    command_check_lib(args)
    command_pulse_check(args)
    command_beside(args)
    if not args.unseeded:
        command_offgrid(args)
        return
    # an unseeded build checks its library from the seed table it has just written, whose
    # grid values put each off-grid search's first bracket near the written value
    for cell in _cells(args):
        fresh = argparse.Namespace(**{**vars(args), "cell": [cell], "unseeded": False,
                                      "seeds": seeds.seed_path(cell, args.corner,
                                                               common.BUILD / "lib")})
        command_offgrid(fresh)


def parser():
    top = argparse.ArgumentParser(prog="kisetta", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    def seeded(sub):
        sub.add_argument("--unseeded", action="store_true",
                         help="start every search from its unseeded bracket, without a seed "
                              "table")
        sub.add_argument("--seeds", type=Path, default=None,
                         help="seed table (default: lib/CORNER/CELL.seeds)")

    def add(name, function, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("--cell", action="append", help="cell name (default: dfxtp_1)")
        sub.add_argument("--corner", default="tt")
        sub.add_argument("--workers", type=int, default=None)
        sub.set_defaults(function=function)
        return sub

    add("extract", command_extract, "write the extracted view with signoff extract")
    sub = add("delays", command_delays, "CLK to Q tables and pin capacitances")
    sub.add_argument("--view", action="append", choices=flow.VIEWS)
    sub = add("constraints", command_constraints, "setup-hold contours and knees")
    sub.add_argument("--view", choices=flow.VIEWS)
    sub.add_argument("--pairs", choices=("grid", "kit"), default="grid")
    sub = add("pulse", command_pulse, "narrowest CLK high and low pulses")
    sub.add_argument("--view", choices=flow.VIEWS)
    add("compare", command_compare, "errors against the kit tables and the view choice")
    add("lib", command_lib, "write the Liberty file of each cell")
    sub = add("merge", command_merge, "write the full and the beside library of a corner")
    sub.add_argument("--committed", action="append",
                     help="a cell whose committed library in lib/ is merged as it is")
    sub.add_argument("--all-committed", action="store_true",
                     help="merge every committed library in lib/CORNER and no built one")
    add("check-lib", command_check_lib, "OpenSTA reads and Yosys maps the full and the beside "
                                        "library")
    sub = commands.add_parser("beside", help="OpenSTA times every cell of the beside library "
                                             "read after the kit's library and before it")
    sub.add_argument("--corner", default="tt")
    sub.set_defaults(function=command_beside)
    def diagonal(sub):
        sub.add_argument("--diagonal", action="store_true",
                         help="check the knees at the midpoint pairs on the diagonal and the "
                              "anti-diagonal and at the pairs that the cell keeps, without the "
                              "rows that meet every midpoint beside an added slew")

    sub = add("offgrid", command_offgrid, "direct bisection at off-grid slew pairs")
    seeded(sub)
    diagonal(sub)
    add("seeds", command_seeds, "write the seed table of each cell from its unseeded build")
    sub = add("knees", command_knees, "rerun both knees at one slew pair against a library")
    sub.add_argument("--pair", type=_pair, action="append", required=True)
    sub.add_argument("--against", required=True)
    seeded(sub)
    sub.add_argument("--all-arcs", action="store_true",
                     help="also recovery, removal and the pulse widths, at the pairs' slews")
    add("pulse-check", command_pulse_check,
        "direct runs at the written pulse widths and 1 ps short of them")
    sub = add("path", command_path, "a flop-to-flop path in OpenSTA against ngspice")
    sub.add_argument("--path", choices=("flop", "scan"), default="flop",
                     help="flop: dfxtp_1 (or --cell) into D of the same cell; scan: dfxtp_1 "
                          "into SCD of sdfxtp_1 with SCE high and D low")
    add("report", command_report, "write the short report of each cell")
    add("transients", command_transients, "decks, jobs and transients of the search results")
    sub = add("convergence", command_convergence, "one contour at several maximum steps")
    sub.add_argument("--view", choices=flow.VIEWS)
    sub = add("all", command_all, "the default sample, from the kit to a checked library")
    seeded(sub)
    diagonal(sub)
    sub.add_argument("--committed", action="append",
                     help="a cell whose committed library in lib/ is merged as it is")

    sub = commands.add_parser("when-groups",
                              help="which setup and hold group OpenSTA applies under case "
                                   "analysis")
    sub.add_argument("--liberty", action="append", required=True)
    sub.add_argument("--cell", help="cell name (default: sdfxtp_1)")
    sub.add_argument("--out", help="JSON file for the rows")
    sub.set_defaults(function=command_when_groups)

    # one worker only, so bench takes no --workers
    sub = commands.add_parser("bench", help="cost of the knee search, secant against bisection")
    sub.add_argument("--cell", default=DEFAULT_CELL)
    sub.add_argument("--corner", default="tt")
    sub.add_argument("--view", choices=flow.VIEWS, default="extracted")
    sub.add_argument("--seed", type=int, default=1, help="seed of the seeded draws")
    sub.add_argument("--seeded", type=int, default=20, help="number of seeded knees")
    # append onto a default list would keep the defaults, so the defaults are filled in later
    sub.add_argument("--seed-row", action="append", metavar="SIGMA,HALF_WIDTH",
                     help="a seeded row: error sigma and bracket half-width in ps; repeatable, "
                          "25,50 and 1,3 unless given")
    sub.set_defaults(function=command_bench)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.function(args)
    except (common.FlowError, kit.KitError, RunError, SearchError, DeckError, CheckFailed,
            CheckError, CompareError, bench.BenchError, seeds.SeedError) as error:
        print(f"kisetta {args.command}: {error}", file=sys.stderr)
        return 1
    return 0
