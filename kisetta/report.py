import json
from pathlib import Path

from . import common, flow

SAMPLE = "sky130_fd_sc_hd__dfxtp_1"
SCAN_CELL = "sky130_fd_sc_hd__sdfxtp_1"
# an off-grid table longer than this lists only the errors of at least LISTED_ERROR
LONG_TABLE = 200
LISTED_ERROR = 2e-12
ARC_NAMES = {"setup_rise": "setup rise_constraint (D rise pulse)",
             "setup_fall": "setup fall_constraint (D fall pulse)",
             "hold_rise": "hold rise_constraint (D fall pulse)",
             "hold_fall": "hold fall_constraint (D rise pulse)"}


def _load(path):
    path = Path(path)
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def _ps(seconds):
    return f"{seconds * 1e12:.2f}"


def _pct(fraction):
    return f"{fraction * 100:.1f}%"


def _short(key):
    return key[:12]


def _views(compare, lines):
    lines += ["## Netlist views", ""]
    names = list(next(iter(compare["views"].values()))["delays"]["medians"])
    described = ("the four CLK to Q tables (196 points)" if len(names) == 4 else
                 f"the {len(names)} delay and slew tables ({49 * len(names)} points): the "
                 "four CLK to Q tables and the tables named clear_ of the RESET_B to Q arc")
    lines.append("Both views were characterised on the kit's 7 by 7 grid of input slew and "
                 "load. The median is the pooled median of |ours - kit| / |kit| over "
                 f"{described}.")
    lines.append("")
    lines.append(f"| View | {' | '.join(names)} | pooled | bound | meets |")
    lines.append("|---|" + "---|" * (len(names) + 3))
    for view, section in compare["views"].items():
        delays = section["delays"]
        medians = delays["medians"]
        lines.append(f"| {view} | {' | '.join(_pct(medians[name]) for name in names)} | "
                     f"{_pct(delays['pooled'])} | {_pct(delays['bound'])} | "
                     f"{'yes' if delays['meets'] else 'no'} |")
    lines.append("")
    lines.append(f"The library is written from the **{compare['chosen_view']}** view: the "
                 "extracted view is taken when it meets its 10% bound, else the plain view "
                 "when it meets 25%.")
    lines.append("")
    lines.append("| View | pin | rise capacitance ratio | fall capacitance ratio |")
    lines.append("|---|---|---|---|")
    for view, section in compare["views"].items():
        for pin, ratio in section["capacitance"]["ratios"].items():
            lines.append(f"| {view} | {pin} | {ratio['rise']:.3f} | {ratio['fall']:.3f} |")
    lines.append("")
    for view, section in compare["views"].items():
        picture = Path(section["delays"]["histogram"]).name
        lines.append(f"![{view} delay errors](figures/{picture})")
    lines.append("")


def _arc_label(name, arc):
    """the report's name of one compared table: the four names alone for a cell with one
    pulse arc, and with the arc's pin and condition where the cell has several"""
    if ":" not in name:
        return ARC_NAMES[name]
    base = name.split(":", 1)[1]
    condition = f" when {arc['when']}" if arc.get("when") else ""
    return (f"{arc['arc']}{condition}: " +
            ARC_NAMES[base].replace("(D ", f"({arc['pin']} "))


def _constraints(compare, lines):
    lines += ["## Constraints against the kit", ""]
    lines.append("The kit's constraint tables are independent values, so the comparison uses "
                 "our asymptotes (each skew bisected with the other relaxed) at the kit's 9 slew "
                 "pairs. The error is |ours - kit| / max(|kit|, 10 ps), reported against 25% and "
                 "not gated. The knee, which is what the library holds, lies above the "
                 "asymptote by the offset shown. All constraints were searched with a 0.0005 pF "
                 "load on Q.")
    lines.append("")
    for view, section in compare["views"].items():
        constraints = section["constraints"]
        if not constraints["characterised"]:
            lines.append(f"The {view} view has no constraint results: {constraints['note']}.")
            lines.append("")
            continue
        lines.append(f"### {view} view ({Path(constraints['source']).name})")
        lines.append("")
        lines.append("| Arc | kit group | median error | meets 25% | worst error (ps) | "
                     "knee offset range (ps) |")
        lines.append("|---|---|---|---|---|---|")
        for name, arc in constraints["arcs"].items():
            worst = max(arc["points"], key=lambda p: abs(p["signed_ps"]))
            offsets = [p["knee_offset_ps"] for p in arc["points"]
                       if p["knee_offset_ps"] is not None]
            spread = (f"{min(offsets):.1f} to {max(offsets):.1f}" if offsets
                      else "no knee searched")
            meets = {True: "yes", False: "no", None: "undecided"}[arc["meets"]]
            kit_group = (f"{arc.get('pin', 'D')} {arc['timing_type']} {arc['table']}, "
                         f"no when")
            lines.append(f"| {_arc_label(name, arc)} | {kit_group} | {_pct(arc['median'])} | "
                         f"{meets} | {worst['signed_ps']:+.1f} at "
                         f"CLK {worst['clk_slew']}, {arc.get('pin', 'D')} "
                         f"{worst['data_slew']} | {spread} |")
        lines.append("")
        for name, arc in constraints["arcs"].items():
            for miss in arc.get("missed", []):
                lines.append(f"- {_arc_label(name, arc)} at CLK {miss['clk_slew']} ns, D "
                             f"{miss['data_slew']} ns is left out: {miss['error']}.")
        lines.append("")
        for name, arc in constraints["arcs"].items():
            lines.append(f"![{view} {name}](figures/{Path(arc['histogram']).name})")
        lines.append("")


def _contours(grid, lines):
    lines += ["## Contours", ""]
    pairs = {(point["clk_slew"], point["data_slew"]) for point in grid["points"]}
    full = {(point["clk_slew"], point["data_slew"]) for point in grid["points"]
            if point["contour"]}
    lines.append(f"Full contours were traced at the kit's {len(full)} slew pairs and knees alone "
                 f"at the other {len(pairs - full)}. The largest rise is the most that the needed "
                 "setup grows as the hold grows along a traced contour; up to 1 ps is accepted.")
    lines.append("")
    lines.append("| Arc | side state | pulse | CLK slew (ns) | pin slew (ns) | setup asymptote "
                 "(ps) | hold asymptote (ps) | knee setup (ps) | knee hold (ps) | largest rise "
                 "(ps) |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|")
    decks = set()
    for point in grid["points"]:
        decks.add(point["deck"])
        if point.get("largest_rise") is None:
            continue
        state = flow.state_text(point.get("state", ())) or "none"
        lines.append(f"| {point.get('name', 'D')} | {state} | {point['arc']} | "
                     f"{point['clk_slew']} | {point['data_slew']} | "
                     f"{_ps(point['setup_asymptote'])} | {_ps(point['hold_asymptote'])} | "
                     f"{_ps(point['knee_setup'])} | {_ps(point['knee_hold'])} | "
                     f"{_ps(point['largest_rise'])} |")
    lines.append("")
    transients = sum(point["transients"] for point in grid["points"])
    lines.append(f"The grid took {transients} transients in {len(decks)} decks.")
    lines.append("")


def _offgrid(offgrid, lines):
    lines += ["## Off-grid check", ""]
    if offgrid is None:
        lines.append("No off-grid result was found; run `kisetta offgrid`.")
        lines.append("")
        return
    lines.append("Knees were bisected directly at slew pairs off the grid and compared with "
                 "the values OpenSTA reads from the written library at the same slews. The "
                 "bound is 3 ps.")
    lines.append("")
    pairs = sorted({(row["clk_slew"], row["data_slew"]) for row in offgrid["rows"]})
    kept = ("the pairs that the cell keeps, which may lie on the grid where slews were "
            "added after they missed")
    if offgrid.get("pairs") == "diagonal":
        lines.append(f"The {len(pairs)} pairs are the interval midpoints of both axes on the "
                     f"diagonal and the anti-diagonal and {kept}; the rows that meet every "
                     "midpoint beside an added slew were left out.")
    elif offgrid.get("pairs") == "every":
        lines.append(f"The {len(pairs)} pairs are the interval midpoints of both axes on the "
                     "diagonal and the anti-diagonal, every midpoint of the other axis at each "
                     f"interval next to an added slew, and {kept}.")
    else:
        raise common.FlowError("the off-grid result does not say which pairs it checked; run "
                               "`kisetta offgrid` again")
    lines.append("")
    if any(row.get("when") for row in offgrid["rows"]):
        lines.append("Each arc was read from a copy of the library in which its pin keeps only "
                     "that arc's setup and hold groups, with the pins that its `when` names held "
                     "by set_case_analysis, so the figure is the arc's own table whatever OpenSTA "
                     "makes of `when`. Where the condition leaves an input free, the direct value "
                     "is the larger over its two levels.")
        lines.append("")
    shown = offgrid["rows"]
    if len(shown) > LONG_TABLE:
        # a short report lists the larger errors; the results file holds every row
        shown = [row for row in shown if abs(row["error"]) >= LISTED_ERROR]
        lines.append(f"{len(offgrid['rows'])} figures were compared. Those with an error of "
                     f"{LISTED_ERROR * 1e12:g} ps or more are listed; "
                     f"build/results/{offgrid['corner']}/{offgrid['cell']}.offgrid.json holds "
                     "every row.")
        lines.append("")
    lines.append("| Arc | CLK slew (ns) | pin slew (ns) | pulse | figure | direct (ps) | "
                 "library (ps) | error (ps) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for row in shown:
        lines.append(f"| {row.get('name', 'D')} | {row['clk_slew']} | {row['data_slew']} | "
                     f"{row.get('pin', 'D')} {row['pulse']} | {row['figure']} | "
                     f"{_ps(row['direct'])} | {_ps(row['library'])} | {row['error'] * 1e12:+.2f} |")
    lines.append("")
    by_arc = offgrid.get("worst_by_arc") or {"D": offgrid["worst"]}
    lines.append("| Arc | worst error (ps) | figure | CLK slew (ns) | pin slew (ns) |")
    lines.append("|---|---|---|---|---|")
    for name, row in by_arc.items():
        lines.append(f"| {name} | {abs(row['error']) * 1e12:.2f} | {row['figure']} | "
                     f"{row['clk_slew']} | {row['data_slew']} |")
    worst = offgrid["worst"]
    lines.append("")
    lines.append(f"Worst off-grid error: {abs(worst['error']) * 1e12:.2f} ps "
                 f"({worst.get('name', 'D')} {worst['figure']} at CLK {worst['clk_slew']} ns, "
                 f"{worst.get('pin', 'D')} {worst['data_slew']} ns), "
                 f"{'within' if offgrid['passed'] else 'outside'} the 3 ps bound.")
    lines.append("")
    if "pulse_rows" not in offgrid:
        lines.append("The off-grid result holds no pulse widths; run `kisetta offgrid` again.")
        lines.append("")
        return
    lines.append("Pulse widths were searched directly at the midpoint of every interval of "
                 "their index, each from its own limits, and the larger of the two D edges was "
                 "compared with the min_pulse_width that OpenSTA reads from the written library "
                 "at the same CLK slew.")
    lines.append("")
    lines.append("| CLK slew (ns) | pulse | direct (ps) | library (ps) | error (ps) |")
    lines.append("|---|---|---|---|---|")
    for row in offgrid["pulse_rows"]:
        lines.append(f"| {row['clk_slew']} | {row['pulse']} | {_ps(row['direct'])} | "
                     f"{_ps(row['library'])} | {row['error'] * 1e12:+.2f} |")
    worst = offgrid["pulse_worst"]
    lines.append("")
    lines.append(f"Worst off-grid pulse width error: {abs(worst['error']) * 1e12:.2f} ps "
                 f"({worst['pulse']} pulse at CLK {worst['clk_slew']} ns), "
                 f"{'within' if offgrid['pulse_passed'] else 'outside'} the 3 ps bound.")
    lines.append("")
    if "release_rows" in offgrid:
        lines.append("Recovery and removal were searched directly at the same slew pairs as "
                     "the knees, with RESET_B's slew in place of D's, after every reset "
                     "history, and the largest was compared with the value OpenSTA reads from "
                     "the written library.")
        lines.append("")
        lines.append("| CLK slew (ns) | RESET_B slew (ns) | arc | direct (ps) | library (ps) | "
                     "error (ps) |")
        lines.append("|---|---|---|---|---|---|")
        for row in offgrid["release_rows"]:
            lines.append(f"| {row['clk_slew']} | {row['reset_slew']} | {row['kind']} | "
                         f"{_ps(row['direct'])} | {_ps(row['library'])} | "
                         f"{row['error'] * 1e12:+.2f} |")
        worst = offgrid["release_worst"]
        lines.append("")
        lines.append(f"Worst off-grid recovery or removal error: {abs(worst['error']) * 1e12:.2f} "
                     f"ps ({worst['kind']} at CLK {worst['clk_slew']} ns, RESET_B "
                     f"{worst['reset_slew']} ns), "
                     f"{'within' if offgrid['release_passed'] else 'outside'} the 3 ps bound.")
        lines.append("")
    if "reset_pulse_rows" in offgrid:
        lines.append("RESET_B low pulse widths were searched directly at the same slews as the "
                     "CLK pulses, at every side state, and the widest was compared with the "
                     "written table read between its points by a straight line, because "
                     "OpenSTA checks pulse widths on clock pins only.")
        lines.append("")
        lines.append("| RESET_B slew (ns) | direct (ps) | library (ps) | error (ps) |")
        lines.append("|---|---|---|---|")
        for row in offgrid["reset_pulse_rows"]:
            lines.append(f"| {row['slew']} | {_ps(row['direct'])} | {_ps(row['library'])} | "
                         f"{row['error'] * 1e12:+.2f} |")
        worst = offgrid["reset_pulse_worst"]
        lines.append("")
        lines.append(f"Worst off-grid RESET_B pulse width error: {abs(worst['error']) * 1e12:.2f} "
                     f"ps (at {worst['slew']} ns), "
                     f"{'within' if offgrid['reset_pulse_passed'] else 'outside'} the 3 ps bound.")
        lines.append("")


def _convergence(convergence, lines):
    lines += ["## Maximum timestep and start", ""]
    if convergence is None:
        lines.append("No convergence run was found; run `kisetta convergence`.")
        lines.append("")
        return
    lines.append(f"Full contours were traced at several maximum timesteps in the "
                 f"{convergence['view']} view. The step is the largest one where halving it "
                 "moves each knee by less than 0.3 ps.")
    lines.append("")
    lines.append("| D pulse | CLK, D slew (ns) | maximum step (ps) | setup asymptote (ps) | "
                 "hold asymptote (ps) | knee setup (ps) | knee hold (ps) | largest rise (ps) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for run in convergence["runs"]:
        lines.append(f"| {run['arc']} | {run['clk_slew']}, {run['data_slew']} | "
                     f"{run['tmax'] * 1e12:g} | {_ps(run['setup_asymptote'])} | "
                     f"{_ps(run['hold_asymptote'])} | {_ps(run['knee_setup'])} | "
                     f"{_ps(run['knee_hold'])} | {_ps(run['largest_rise'])} |")
    lines.append("")
    lines.append("A first clock pulse with fast edges loads the stored value before the data "
                 "pulse. Its end lies a fixed gap before the first input edge, because a "
                 "floating stack node of the master keeps the level that pulse leaves. The "
                 "level also depends on how long the pulse stays high, so the written setup "
                 "belongs to a first pulse of the high time used here (0.5 ns); the table "
                 "shows how far other high times and gaps move it.")
    lines.append("")
    lines.append("| D pulse | high time (ns) | gap (ns) | reference (ps) | setup asymptote (ps) "
                 "| hold asymptote (ps) | knee setup (ps) | knee hold (ps) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for run in convergence["starts"]:
        lines.append(f"| {run['arc']} | {run['high'] * 1e9:g} | {run['gap'] * 1e9:g} | "
                     f"{_ps(run['reference'])} | "
                     f"{_ps(run['setup_asymptote'])} | {_ps(run['hold_asymptote'])} | "
                     f"{_ps(run['knee_setup'])} | {_ps(run['knee_hold'])} |")
    lines.append("")


def _pulse(compare, pulse, lines):
    lines += ["## Pulse width", ""]
    if pulse is None:
        lines.append("No pulse width results were found; run `kisetta pulse`.")
        lines.append("")
        return
    lines.append("The pulse width is the narrowest CLK pulse, at its 50% points, at which the "
                 "cell still works under the capture rule. The pulse is the sum of two ramps "
                 "of the CLK slew, so a pulse narrower than its full ramp is a runt that "
                 "never reaches the rail, not a pulse with moved edges. A high pulse is judged "
                 "at the rising edge that starts it, and Q must hold its captured level across "
                 "the falling edge to the window end. A low pulse is judged at the rising edge "
                 "that ends it, with D changed a relaxed skew before the falling edge that "
                 "starts it. D's edge has a 0.01 ns slew and comes a relaxed skew ahead. Each "
                 "width is bisected in the deck to a bracket of 0.1 ps, for D rise and D fall, "
                 "and the library holds the larger as min_pulse_width rise_constraint (high) "
                 "and fall_constraint (low).")
    lines.append("")
    decks = sorted({_short(point["deck"]) for point in pulse["points"]})
    lines.append(f"Widths in ps from the {pulse['view']} view, decks {', '.join(decks)}:")
    lines.append("")
    lines.append("| CLK slew (ns) | high, D rise | high, D fall | low, D rise | low, D fall | "
                 "reference delay, D rise |")
    lines.append("|---|---|---|---|---|---|")
    # the larger width over the side states searched
    lookup = {}
    for point in pulse["points"]:
        key = (point["pulse"], point["arc"], point["clk_slew"])
        if key not in lookup or point["width"] > lookup[key]["width"]:
            lookup[key] = point
    states = {flow.state_text(point.get("state", ())) for point in pulse["points"]}
    if len(states) > 1:
        lines.append(f"Each width is the larger over the side states {'; '.join(sorted(states))}.")
        lines.append("")
    for slew in pulse["index"]:
        cells = [_ps(lookup[(kind, edge, slew)]["width"]) for kind in ("high", "low")
                 for edge in ("rise", "fall")]
        reference = _ps(lookup[("high", "rise", slew)]["reference"])
        lines.append(f"| {slew} | {' | '.join(cells)} | {reference} |")
    lines.append("")
    section = compare["views"].get(pulse["view"], {}).get("pulse")
    if section is None:
        lines.append("The comparison holds no pulse widths; run `kisetta compare`.")
        lines.append("")
        return
    lines.append("Against the kit's min_pulse_width at its own CLK slews (not gated). The "
                 "kit's values at 0.5 and 1.5 ns equal the full ramp (slew / 0.6), the "
                 "narrowest pulse of two ramps that reaches the rail. A written width below "
                 "its full ramp is a runt whose peak share of the swing is the width over "
                 "the full ramp, and the cell still captures at it within the pushout.")
    lines.append("")
    lines.append("| Pulse | CLK slew (ns) | written (ns) | kit (ns) | full ramp (ns) | "
                 "peak share | difference (ps) |")
    lines.append("|---|---|---|---|---|---|---|")
    for kind, entry in section["pulses"].items():
        for row in entry["points"]:
            share = min(1.0, row["ours"] / row["full_ramp"])
            lines.append(f"| {kind} ({entry['table']}) | {row['clk_slew']} | {row['ours']:.4f} | "
                         f"{row['kit']:.4f} | {row['full_ramp']:.4f} | {_pct(share)} | "
                         f"{row['signed_ps']:+.1f} |")
    lines.append("")


def _release(compare, release, lines):
    lines += ["## Recovery and removal", ""]
    if release is None:
        lines.append("No recovery and removal results were found; run `kisetta all`.")
        lines.append("")
        return
    lines.append("Recovery is the least time from RESET_B's 50% rising point to CLK's 50% "
                 "rising point at which the flip-flop still captures D high under the capture "
                 "rule. Removal is the least time from CLK's 50% rising point to RESET_B's "
                 "that keeps Q within 10% of 0 V from the clock edge to the window end (the "
                 "block rule), with the reference delay of its recovery twin; after the shortest "
                 "reset both read the still reset's recovery reference at the same pair. Both "
                 "are single "
                 "searches of RESET_B's release edge, with D held high, to a bracket of 0.1 ps, "
                 "and are written as recovery_rising and removal_rising rise_constraint. "
                 "Removal is therefore the earliest release at which Q stays cleared through "
                 "the window; the block rule reads Q only, and the master latch can still be "
                 "resolving at that point.")
    lines.append("")
    lines.append("Every search starts in operation. A fast CLK pulse with D and RESET_B high "
                 "stores Q high, and RESET_B then falls through a ramp of its own slew, so the "
                 "cell enters the reset as it does in use. One of four reset histories follows "
                 "before the judged edges, and each arc is searched after every history:")
    lines.append("")
    lines.append("| History | CLK while RESET_B is low | RESET_B falls |")
    lines.append("|---|---|---|")
    lines.append("| still | held low | from 0.5 ns after the loading pulse |")
    lines.append("| pulse | one fast pulse | from 0.5 ns after the loading pulse |")
    lines.append("| pulsing | four fast pulses | from 0.5 ns after the loading pulse |")
    lines.append("| shortest | held low | with its 50% point one written RESET_B "
                 "min_pulse_width before the earlier of the release and the CLK edge |")
    lines.append("")
    lines.append("The written value at each slew pair is the largest over the histories. A deck "
                 "stops where the stored-value net is not within 10% of VDD as RESET_B starts "
                 "to fall, where RESET_B falls at or after the clock edge, or where RESET_B is "
                 "above half swing at the clock edge before its release. After every history "
                 "but the shortest, the stored-value net must also be within 10% of 0 V before "
                 "the first judged edge.")
    lines.append("")
    decks = sorted({_short(point["deck"]) for point in release["points"]})
    index = sorted({point["reset_slew"] for point in release["points"]})
    from .release import largest

    if any("history" not in point for point in release["points"]):
        raise common.FlowError(f"the {release['view']} recovery and removal results hold a "
                               "point without its reset history; run kisetta all")
    lookup = largest(release["points"])
    _written_histories(release["points"], lines)
    for kind in ("recovery", "removal"):
        lines.append(f"{kind.capitalize()} in ns from the {release['view']} view, rows of CLK "
                     f"slew by columns of RESET_B slew (ns), decks {', '.join(decks)}:")
        lines.append("")
        lines.append("| CLK \\ RESET_B | " + " | ".join(f"{slew:g}" for slew in index) + " |")
        lines.append("|---|" + "---|" * len(index))
        for clk in sorted({point["clk_slew"] for point in release["points"]}):
            lines.append(f"| {clk:g} | " + " | ".join(
                f"{lookup[(kind, clk, slew)]['value'] * 1e9:.4f}" for slew in index) + " |")
        lines.append("")
    lines.append("Against the kit's recovery_rising and removal_rising at its 9 slew pairs "
                 "(not gated). The error is |ours - kit| / max(|kit|, 10 ps).")
    lines.append("")
    lines.append("| View | arc | median error | worst (ps) | missed pairs |")
    lines.append("|---|---|---|---|---|")
    for view, section in compare["views"].items():
        if "release" not in section:
            continue
        for kind, arc in section["release"]["arcs"].items():
            worst = max(arc["points"], key=lambda point: abs(point["signed_ps"]))
            lines.append(f"| {view} | {kind} | {_pct(arc['median'])} | "
                         f"{worst['signed_ps']:+.1f} at CLK {worst['clk_slew']}, RESET_B "
                         f"{worst['reset_slew']} | {len(arc['missed'])} |")
    lines.append("")
    for view, section in compare["views"].items():
        for kind, arc in section.get("release", {}).get("arcs", {}).items():
            for miss in arc["missed"]:
                lines.append(f"- {view} view, {kind} at CLK {miss['clk_slew']} ns, RESET_B "
                             f"{miss['reset_slew']} ns is left out: {miss['error']}.")
            lines.append(f"![{view} {kind}](figures/{Path(arc['histogram']).name})")
    lines.append("")


def _written_histories(points, lines):
    """the number of slew pairs at which each history gives the written value"""
    from .release import HISTORIES, KINDS

    values = {}
    for point in points:
        key = (point["kind"], point["clk_slew"], point["reset_slew"])
        values.setdefault(key, {})[point["history"]] = point["value"]
    histories = [history for history in HISTORIES
                 if any(history in found for found in values.values())]
    lines.append("Slew pairs at which each history gives the written value (a pair where "
                 "two histories give the same value counts for both):")
    lines.append("")
    lines.append("| Arc | pairs | " + " | ".join(histories) + " |")
    lines.append("|---|---|" + "---|" * len(histories))
    for kind in KINDS:
        found = [entry for key, entry in values.items() if key[0] == kind]
        counts = {history: 0 for history in histories}
        for entry in found:
            top = max(entry.values())
            for history, value in entry.items():
                if value == top:
                    counts[history] += 1
        lines.append(f"| {kind} | {len(found)} | " +
                     " | ".join(str(counts[history]) for history in histories) + " |")
    lines.append("")


def _state_key(point):
    return tuple(tuple(item) for item in point.get("state", ()))


def _clear_states(delays, lines):
    """how often each side state of the clear arc gives the written entry"""
    lines += ["### Side states of the clear arc", ""]
    states = (delays or {}).get("arc_states", {}).get("clear")
    if not states:
        lines.append("The delay results hold no side states of the clear arc; run "
                     "`kisetta delays`.")
        lines.append("")
        return
    names = [flow.state_text(entry["state"]) or "none" for entry in states]
    tables = [name for name in ("cell_fall", "fall_transition") if name in states[0]]
    lines.append(f"RESET_B to Q is measured in the {delays['view']} view after Q was stored "
                 "high, with CLK and D each held low and high, and each entry of the written "
                 "clear tables is the slowest of the side states. The table counts the entries "
                 "at which each state is the slowest (a tie counts for each) and gives the "
                 "largest difference between the slowest and the fastest state at one entry.")
    lines.append("")
    lines.append("| Table | entries | " + " | ".join(names) + " | largest spread (ps) |")
    lines.append("|---|---|" + "---|" * (len(names) + 1))
    for table in tables:
        grids = [entry[table] for entry in states]
        counts = [0] * len(grids)
        spread, entries = 0.0, 0
        for i, row in enumerate(grids[0]):
            for j in range(len(row)):
                column = [grid[i][j] for grid in grids]
                entries += 1
                spread = max(spread, max(column) - min(column))
                for k, value in enumerate(column):
                    if value == max(column):
                        counts[k] += 1
        lines.append(f"| {table} | {entries} | " + " | ".join(str(c) for c in counts) +
                     f" | {spread * 1e3:.2f} |")
    lines.append("")


def _reset_pulse(compare, reset_pulse, lines):
    lines += ["## RESET_B pulse width", ""]
    if reset_pulse is None:
        lines.append("No RESET_B pulse width results were found; run `kisetta all`.")
        lines.append("")
        return
    lines.append("The RESET_B pulse width is the narrowest RESET_B low pulse, at its 50% "
                 "points and built from two ramps, that clears Q under the capture rule: Q, "
                 "stored high, must cross 50% within 1.1 times the RESET_B to Q reference "
                 "delay after RESET_B's falling edge and stay within 10% of 0 V to the window "
                 "end across the rising edge. A fast CLK pulse with D high stores Q, and CLK "
                 "and D then move to one side state of the clear arc: CLK stays high after the "
                 "loading edge or low after the loading pulse, and D stays high or falls, so "
                 "no clock edge captures D. The width is searched at every side state and the "
                 "widest is written as min_pulse_width fall_constraint on RESET_B. The rerun "
                 "compares the slowest reference delay over the side states with the clear "
                 "cell_fall table, which holds the slowest state.")
    lines.append("")
    decks = sorted({_short(point["deck"]) for point in reset_pulse["points"]})
    lines.append(f"Widths from the {reset_pulse['view']} view, "
                 f"deck{'s' if len(decks) > 1 else ''} {', '.join(decks)}:")
    lines.append("")
    by_slew = {}
    for point in reset_pulse["points"]:
        by_slew.setdefault(point["clk_slew"], []).append(point)
    lines.append("| RESET_B slew (ns) | width (ps) | side state | full ramp (ps) | peak share | "
                 "slowest RESET_B to Q reference (ps) |")
    lines.append("|---|---|---|---|---|---|")
    for slew in sorted(by_slew):
        found = by_slew[slew]
        widest = max(found, key=lambda point: point["width"])
        full = slew / 0.6 * 1e-9
        reference = max(point["reference"] for point in found)
        lines.append(f"| {slew:g} | {_ps(widest['width'])} | "
                     f"{flow.state_text(widest.get('state', ())) or 'none'} | {_ps(full)} | "
                     f"{_pct(min(1.0, widest['width'] / full))} | {_ps(reference)} |")
    lines.append("")
    states = sorted({_state_key(point) for point in reset_pulse["points"]})
    if len(states) > 1:
        lines.append("Widths in ps at each side state:")
        lines.append("")
        lines.append("| RESET_B slew (ns) | " +
                     " | ".join(flow.state_text(state) for state in states) + " |")
        lines.append("|---|" + "---|" * len(states))
        for slew in sorted(by_slew):
            widths = {_state_key(point): point["width"] for point in by_slew[slew]}
            lines.append(f"| {slew:g} | " + " | ".join(
                _ps(widths[state]) if state in widths else "not searched" for state in states)
                + " |")
        lines.append("")
    section = compare["views"].get(reset_pulse["view"], {}).get("reset_pulse")
    if section is None:
        lines.append("The comparison holds no RESET_B pulse widths; run `kisetta compare`.")
        lines.append("")
        return
    lines.append("| RESET_B slew (ns) | written (ns) | kit (ns) | difference (ps) |")
    lines.append("|---|---|---|---|")
    for row in section["pulses"]["low"]["points"]:
        lines.append(f"| {row['clk_slew']} | {row['ours']:.4f} | {row['kit']:.4f} | "
                     f"{row['signed_ps']:+.1f} |")
    lines.append("")


def _pulse_check(check, lines):
    lines += ["### Direct runs at the written widths", ""]
    if check is None:
        lines.append("No direct pulse width runs were found; run `kisetta pulse-check`.")
        lines.append("")
        return
    lines.append(f"`kisetta pulse-check` read the written widths at CLK {check['clk_slew']} ns "
                 "back from the merged library and simulated each pulse again in decks of "
                 "their own, with CLK driven by one source of plain corners "
                 "instead of two ramps, and judged the saved Q waveforms in Python. Each "
                 "pulse must pass at its written width for both D edges and fail 1 ps short "
                 "of it for at least one. The reference delay is that of a 1 ns pulse.")
    lines.append("")
    lines.append("| Pulse | D edge | run | width (ps) | result | CLK to Q (ps) |")
    lines.append("|---|---|---|---|---|---|")
    for row in check["rows"]:
        delay = "no capture" if row["delay"] is None else _ps(row["delay"])
        lines.append(f"| {row['pulse']} | {row['arc']} | {row['run']} | {_ps(row['width'])} | "
                     f"{'passes' if row['passes'] else 'fails'} | {delay} |")
    lines.append("")
    verdict = "passed" if check["passed"] else "failed: " + "; ".join(check["failures"])
    lines.append(f"The check {verdict}.")
    lines.append("")


def _path(path, lines):
    lines += ["## Timed path", ""]
    if path is None:
        lines.append("No timed-path result was found; run `kisetta path`.")
        lines.append("")
        return
    lines.append("A dfxtp_1 to dfxtp_1 path through a 0.005 pF wire was timed by OpenSTA from "
                 "the written library and simulated in ngspice. The bound is 10%.")
    lines.append("")
    _path_rows(path, lines)


def _path_rows(path, lines):
    lines.append("| clock slew (ns) | data edge | figure | OpenSTA (ns) | ngspice (ns) | error |")
    lines.append("|---|---|---|---|---|---|")
    for row in path["rows"]:
        lines.append(f"| {row['clock_slew']} | {row['edge']} | {row['figure']} | {row['sta']:.4f} | "
                     f"{row['spice']:.4f} | {_pct(row['error'])} |")
    lines.append("")


def _scan_path(path, lines):
    lines += ["## Timed path into the scan pin", ""]
    if path is None:
        lines.append("No result of the scan path was found; run `kisetta path --path scan`.")
        lines.append("")
        return
    held = ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in path["held"])
    lines.append(f"A {path['launch'].replace('sky130_fd_sc_hd__', '')} to "
                 f"{path['capture'].replace('sky130_fd_sc_hd__', '')} path ending at "
                 f"{path['endpoint']}, with {held} (set_case_analysis in OpenSTA, DC sources "
                 f"in ngspice), was timed by OpenSTA from {path['library']} and simulated in "
                 f"ngspice. The bound is {_pct(path['bound'])}.")
    lines.append("")
    _path_rows(path, lines)
    lines.append(f"Worst error {_pct(path['worst']['error'])}: the check "
                 f"{'passed' if path['passed'] else 'failed'}.")
    lines.append("")


def _when_groups(found, lines):
    lines += ["## Which conditional groups OpenSTA applies", ""]
    if not found:
        lines.append("No result of the conditional-group test was found; run "
                     "`kisetta when-groups`.")
        lines.append("")
        return
    for summary in found:
        lines.append(f"sta/when_groups.tcl timed {summary['cell'].replace('sky130_fd_sc_hd__', '')} "
                     f"from {summary['library']} at CLK {summary['clock_slew']} ns and pin slew "
                     f"{summary['data_slew']} ns, with the inputs of each case held by "
                     "set_case_analysis. A figure names the group whose table it matches; "
                     "\"none\" means that OpenSTA reported no check.")
        lines.append("")
        lines.append("| case | pin | check | edge | OpenSTA (ns) | group applied |")
        lines.append("|---|---|---|---|---|---|")
        for run in summary["runs"]:
            for row in run["rows"]:
                value = "" if row["opensta"] is None else f"{row['opensta']:.6f}"
                lines.append(f"| {run['case']} | {row['pin']} | {row['check']} | {row['edge']} | "
                             f"{value} | {row['used']} |")
        lines.append("")
    lines.append("OpenSTA applies a group with `when` only where the held inputs make it true, "
                 "drops a check whose only group is false, and takes the larger of several "
                 "groups where the case leaves them undecided (doc/when_groups.rst). The "
                 "library is written with its conditions as they are.")
    lines.append("")


def _beside(cell, beside, library, lines):
    """the section on use beside the kit's library, from the results of kisetta beside
    (beside) and of kisetta merge (library)"""
    lines += ["## Use beside the kit's library", ""]
    left_out = (library or {}).get("left_out", {})
    if cell in left_out:
        lines.append("The cell is left out of the beside library, so the kit's groups time it "
                     "when both libraries are read:")
        lines.append("")
        lines += [f"- {reason}" for reason in left_out[cell]]
        lines.append("")
        return
    if beside is None or cell not in beside.get("cells", []):
        lines.append("No result of the check beside the kit's library was found for this cell; "
                     "run `kisetta merge` and `kisetta beside`.")
        lines.append("")
        return
    from .stacheck import BESIDE_ORDERS, ORDER_NAMES

    used = {"kisetta": "Kisetta's", "kit": "kit's", "both": "both", "neither": "neither"}
    lines.append(f"OpenSTA read the kit's library and the beside library in both orders and "
                 f"timed {beside['design']}, which holds one instance of each characterised "
                 f"cell, with CLK at {beside['clock_slew']} ns and every other input at "
                 f"{beside['pin_slew']} ns, a grid point of both libraries. Each pulse width is "
                 "read at the slew of its own pin. A figure is taken from the table that it "
                 f"matches within {beside['tolerance'] * 1e3:g} ps. Read after the kit's "
                 "library, Kisetta's tables must give every figure, and read before it, the "
                 "kit's tables must. Neither order may print a warning, because a timing group "
                 "that only one of the two cells has draws warning 1111 in both orders.")
    lines.append("")
    lines.append("| Order read | figure | OpenSTA (ns) | Kisetta's table (ns) | kit's table (ns) | "
                 "used |")
    lines.append("|---|---|---|---|---|---|")
    for row in beside["rows"]:
        if row["cell"] != cell:
            continue
        lines.append(f"| {ORDER_NAMES[row['order']]} | {row['figure']} | {row['opensta']:.6f} | "
                     f"{row['kisetta']:.6f} | {row['kit']:.6f} | {used[row['used']]} |")
    lines.append("")
    lines.append("| Order read | warning lines |")
    lines.append("|---|---|")
    for order in BESIDE_ORDERS:
        lines.append(f"| {ORDER_NAMES[order]} | {len(beside['orders'][order]['warnings'])} |")
    lines.append("")
    if beside["passed"]:
        lines.append("The check passed.")
    else:
        lines.append("The check failed:")
        lines.append("")
        lines += [f"- {failure}" for failure in beside["failures"]]
    lines.append("")


def write_report(cell, corner, out=None):
    results = common.BUILD / "results" / corner
    compare = _load(results / f"{cell}.compare.json")
    if compare is None:
        raise common.FlowError(f"{results / (cell + '.compare.json')} is missing; run kisetta compare")
    view = compare["chosen_view"]
    grid = _load(results / view / f"{cell}.grid.json")
    if grid is None:
        raise common.FlowError(f"the {view} grid results of {cell} are missing")
    offgrid = _load(results / f"{cell}.offgrid.json")
    convergence = _load(results / view / f"{cell}.convergence.json")
    path = _load(results / f"{cell}.path.json")
    pulse = _load(results / view / f"{cell}.pulse.json")
    pulse_check = _load(results / f"{cell}.pulsecheck.json")
    beside = _load(results / "beside.json")
    beside_library = _load(results / "beside_library.json")
    release = _load(results / view / f"{cell}.release.json")
    reset_pulse = _load(results / view / f"{cell}.reset_pulse.json")
    scan_path = _load(results / f"{cell}.scan_path.json")
    # the conditional-group test writes a list, one entry a library
    when_groups = _load(results / f"{cell}.when_groups.json")
    facts = common.check_cell(cell)
    arcs = {arc.kind for arc in facts.constraints}

    short = cell.replace("sky130_fd_sc_hd__", "")
    lines = [f"# {short} at {corner}", ""]
    lines.append(f"Generated by `kisetta report` at commit {flow.commit()} from the results in "
                 f"build/results/{corner}; each figure below comes from that build. "
                 f"Constraint decks: {', '.join(sorted({_short(p['deck']) for p in grid['points']}))}.")
    lines.append("")
    lines.append(f"Setup and hold are the knee of the setup-hold contour under a "
                 f"{grid['pushout'] * 100:g}% CLK to Q pushout: the knee pair is bisected on the "
                 "diagonal from the corner of the two asymptotes, and every data window with at "
                 "least the knee setup and at least the knee hold passes where the contour "
                 "falls.")
    pulse_arcs = facts.pulse_arcs()
    if len(pulse_arcs) > 1:
        lines.append("")
        lines.append("Each pulse arc is measured with the side inputs at the levels that its "
                     "`when` names. An input that the condition leaves free is measured low and "
                     "high, and the larger setup and the larger hold are written.")
        lines.append("")
        lines.append("| Arc | pin | when | sdf_cond | side states measured | Q edge of a rising "
                     "pulse | in the library |")
        lines.append("|---|---|---|---|---|---|---|")
        for arc in pulse_arcs:
            states = "; ".join(flow.state_text(state) for state in arc.states())
            written = ("no, its off-grid error misses the bound (signoff/pending)"
                       if arc.name in facts.withheld else "yes")
            lines.append(f"| {arc.name} | {arc.pin} | {arc.when} | {arc.sdf_cond} | {states} | "
                         f"{arc.captured('rise')} | {written} |")
    elif pulse_arcs[0].sides:
        data_arc = pulse_arcs[0]
        held = flow.state_text(data_arc.sides)
        written = (f"with when and sdf_cond \"{data_arc.when}\"" if data_arc.when else
                   "without when, as the kit writes them, so that they pair with the kit's "
                   "groups when both libraries are read")
        lines.append("")
        lines.append(f"They are measured with {held} and written {written}.")
    lines.append("")
    _views(compare, lines)
    if any(arc.free for arc in facts.delays):
        _clear_states(_load(results / view / f"{cell}.delays.json"), lines)
    _constraints(compare, lines)
    _contours(grid, lines)
    if "recovery" in arcs:
        _release(compare, release, lines)
    _pulse(compare, pulse, lines)
    _pulse_check(pulse_check, lines)
    if "RESET_B" in facts.pulses:
        _reset_pulse(compare, reset_pulse, lines)
    _offgrid(offgrid, lines)
    if cell == SAMPLE:
        _convergence(convergence, lines)
        _path(path, lines)
    else:
        lines += ["## Runs made on dfxtp_1 only", ""]
        lines.append("The convergence run that fixes the maximum step and the timed "
                     "flop-to-flop path of dfxtp_1 were run on dfxtp_1 and not on this cell; "
                     "reports/dfxtp_1_tt.md holds them.")
        lines.append("")
    if scan_path is not None or cell == SCAN_CELL:
        _scan_path(scan_path, lines)
    if when_groups is not None or cell == SCAN_CELL:
        _when_groups(when_groups, lines)
    _beside(cell, beside, beside_library, lines)
    out = Path(out or Path("reports") / f"{short}_{corner}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    return out
