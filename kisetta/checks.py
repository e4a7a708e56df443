from .cells import CLOCK_TO_Q

OFF_GRID_BOUND = 3e-12
REBUILT_FRACTION = 0.01
REBUILT_FLOOR = 0.5e-12

def midpoints(index):
    return [round((low + high) / 2, 6) for low, high in zip(index, index[1:])]


def off_grid_pairs(clk_index, data_index, base=None, clock_base=None):
    """the midpoint of every interval of both axes, paired on the diagonal and on the
    anti-diagonal, so each interval of each axis is met at a fast and at a slow slew
    of the other axis and no pair lies on the grid; an interval next to a D slew that
    the cell adds to the base index is met at every CLK midpoint, and an interval next
    to an added CLK slew at every D midpoint"""
    clk, data = midpoints(clk_index), midpoints(data_index)
    steps = max(len(clk), len(data))
    pairs = set()
    for k in range(steps):
        i = round(k * (len(clk) - 1) / (steps - 1))
        j = round(k * (len(data) - 1) / (steps - 1))
        pairs.add((clk[i], data[j]))
        pairs.add((clk[i], data[len(data) - 1 - j]))
    added = set(data_index) - set(base or data_index)
    for low, high, middle in zip(data_index, data_index[1:], data):
        if low in added or high in added:
            pairs.update((value, middle) for value in clk)
    added = set(clk_index) - set(clock_base or clk_index)
    for low, high, middle in zip(clk_index, clk_index[1:], clk):
        if low in added or high in added:
            pairs.update((middle, value) for value in data)
    return sorted(pairs)


CONSTRAINT_INDEX = [0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 1.0, 1.5]
MIDPOINTS = midpoints(CONSTRAINT_INDEX)
OFF_GRID_PAIRS = off_grid_pairs(CONSTRAINT_INDEX, CONSTRAINT_INDEX)

# the pulse width bends where the narrowest pulse becomes as wide as its full
# ramp, so points are added between 0.1 and 0.25 ns; the off-grid check takes
# the midpoint of every interval
PULSE_INDEX = [0.01, 0.05, 0.1, 0.125, 0.15, 0.175, 0.25, 0.5, 0.75, 1.0, 1.5]
OFF_GRID_PULSE_SLEWS = [round((low + high) / 2, 6) for low, high in zip(PULSE_INDEX, PULSE_INDEX[1:])]

# which OpenSTA figure each pulse's knee is written to
WRITTEN = {("rise", "setup"): "setup_rise", ("rise", "hold"): "hold_fall",
           ("fall", "setup"): "setup_fall", ("fall", "hold"): "hold_rise"}




def _largest_release(points):
    """the written value of each (kind, CLK slew, RESET_B slew): the largest over the
    reset histories searched, each history once"""
    measured, seen = {}, set()
    for point in points:
        key = (point["kind"], point["clk_slew"], point["reset_slew"])
        history = point["history"]
        if key + (history,) in seen:
            raise CheckFailed(f"release point {key} after the {history} reset was measured "
                              f"twice")
        seen.add(key + (history,))
        measured[key] = max(point["value"], measured.get(key, point["value"]))
    return measured


class CheckFailed(Exception):
    pass


def _by_pair(points):
    table = {}
    for point in points:
        key = (point["arc"], point["clk_slew"], point["data_slew"])
        if key in table:
            raise CheckFailed(f"slew pair {key} was measured twice")
        table[key] = point
    return table


def off_grid_errors(points, written, pairs, bound=OFF_GRID_BOUND):
    """direct knees against the values OpenSTA reads from the written library

    points are point records (seconds), written is one dict per pair of the
    OpenSTA figures in ns, in the order of pairs. Returns the rows and the worst.
    """
    if len(written) != len(pairs):
        raise CheckFailed(f"OpenSTA gave {len(written)} results for {len(pairs)} pairs")
    measured = _by_pair(points)
    rows = []
    for (clk, data), figures in zip(pairs, written):
        for arc in ("rise", "fall"):
            key = (arc, clk, data)
            if key not in measured:
                raise CheckFailed(f"no direct {arc} knee at CLK {clk} ns, D {data} ns")
            point = measured[key]
            for kind in ("setup", "hold"):
                name = WRITTEN[(arc, kind)]
                if name not in figures:
                    raise CheckFailed(f"OpenSTA gave no {name} at CLK {clk} ns, D {data} ns")
                direct = point[f"knee_{kind}"]
                library = figures[name] * 1e-9
                rows.append({"clk_slew": clk, "data_slew": data, "pulse": arc,
                             "figure": name, "direct": direct, "library": library,
                             "error": library - direct})
    if not rows:
        raise CheckFailed("no off-grid pair was checked")
    worst = max(rows, key=lambda row: abs(row["error"]))
    passed = abs(worst["error"]) <= bound
    return rows, worst, passed


def worst_by_name(rows):
    """the row of the largest absolute error of each arc name"""
    worst = {}
    for row in rows:
        if row["name"] not in worst or abs(row["error"]) > abs(worst[row["name"]]["error"]):
            worst[row["name"]] = row
    return worst


def pulse_off_grid_errors(points, written, slews, bound=OFF_GRID_BOUND):
    """direct pulse widths, the larger of the two D edges, against the widths
    OpenSTA reads from the written library at the same CLK slews"""
    if len(written) != len(slews):
        raise CheckFailed(f"OpenSTA gave {len(written)} results for {len(slews)} slews")
    measured, seen = {}, set()
    for point in points:
        key = (point["pulse"], point["arc"], point["clk_slew"])
        state = tuple(tuple(pair) for pair in point.get("state", ()))
        if key + (state,) in seen:
            raise CheckFailed(f"pulse width {key} was measured twice")
        seen.add(key + (state,))
        measured[key] = max(point["width"], measured.get(key, point["width"]))
    rows = []
    for slew, figures in zip(slews, written):
        for pulse in ("high", "low"):
            widths = []
            for arc in ("rise", "fall"):
                if (pulse, arc, slew) not in measured:
                    raise CheckFailed(f"no direct CLK {pulse} pulse width for D {arc} at CLK "
                                      f"{slew} ns")
                widths.append(measured[(pulse, arc, slew)])
            if pulse not in figures:
                raise CheckFailed(f"OpenSTA gave no {pulse} pulse width at CLK {slew} ns")
            direct = max(widths)
            library = figures[pulse] * 1e-9
            rows.append({"clk_slew": slew, "pulse": pulse, "direct": direct,
                         "library": library, "error": library - direct})
    if not rows:
        raise CheckFailed("no off-grid pulse width was checked")
    worst = max(rows, key=lambda row: abs(row["error"]))
    return rows, worst, abs(worst["error"]) <= bound


def release_off_grid_errors(points, written, pairs, bound=OFF_GRID_BOUND):
    """direct recovery and removal against the values OpenSTA reads from the written
    library at the same (CLK slew, RESET_B slew) pairs"""
    if len(written) != len(pairs):
        raise CheckFailed(f"OpenSTA gave {len(written)} results for {len(pairs)} pairs")
    measured = _largest_release(points)
    rows = []
    for (clk, reset), figures in zip(pairs, written):
        for kind in ("recovery", "removal"):
            if (kind, clk, reset) not in measured:
                raise CheckFailed(f"no direct {kind} at CLK {clk} ns, RESET_B {reset} ns")
            name = f"{kind}_rise"
            if name not in figures:
                raise CheckFailed(f"OpenSTA gave no {name} at CLK {clk} ns, RESET_B {reset} ns")
            direct = measured[(kind, clk, reset)]
            library = figures[name] * 1e-9
            rows.append({"clk_slew": clk, "reset_slew": reset, "kind": kind, "direct": direct,
                         "library": library, "error": library - direct})
    if not rows:
        raise CheckFailed("no off-grid release pair was checked")
    worst = max(rows, key=lambda row: abs(row["error"]))
    return rows, worst, abs(worst["error"]) <= bound


def reset_pulse_off_grid_errors(points, written, slews, bound=OFF_GRID_BOUND):
    """direct RESET_B low pulse widths against the widths OpenSTA reads from the
    written library at the same slews"""
    if len(written) != len(slews):
        raise CheckFailed(f"OpenSTA gave {len(written)} results for {len(slews)} slews")
    measured, seen = {}, set()
    for point in points:
        key = (point["clk_slew"], tuple(tuple(item) for item in point.get("state", ())))
        if key in seen:
            raise CheckFailed(f"RESET_B pulse at {point['clk_slew']} ns was measured twice at "
                              f"one side state")
        seen.add(key)
        measured[key[0]] = max(point["width"], measured.get(key[0], point["width"]))
    rows = []
    for slew, figures in zip(slews, written):
        if slew not in measured:
            raise CheckFailed(f"no direct RESET_B pulse width at {slew} ns")
        if "low" not in figures:
            raise CheckFailed(f"OpenSTA gave no RESET_B low pulse width at {slew} ns")
        library = figures["low"] * 1e-9
        rows.append({"slew": slew, "direct": measured[slew], "library": library,
                     "error": library - measured[slew]})
    if not rows:
        raise CheckFailed("no off-grid RESET_B pulse width was checked")
    worst = max(rows, key=lambda row: abs(row["error"]))
    return rows, worst, abs(worst["error"]) <= bound


def rebuilt_tolerance(value):
    return max(REBUILT_FRACTION * abs(value), REBUILT_FLOOR)


def knee_against_library(points, cell_results, reference=None, arc=None):
    """rerun knees against the committed library and the arc's reference delay table

    reference maps each D pulse to the delay group's timing_type, related pin and
    table that its reference delay is compared with (the CLK to Q tables unless
    given). Returns a list of failure messages; an empty list means the knees agree.
    """
    reference = reference or CLOCK_TO_Q
    failures = []
    pin = arc.pin if arc is not None else "D"
    when = arc.when if arc is not None else None
    label = f"{arc.name} " if arc is not None and arc.name != pin else ""
    constraint = {kind: _group(cell_results, pin, kind, when)
                  for kind in ("setup_rising", "hold_rising")}
    for point in points:
        clk, data = point["clk_slew"], point["data_slew"]
        for kind, table in (("setup", "setup_rising"), ("hold", "hold_rising")):
            group = constraint[table]
            name = WRITTEN[(point["arc"], kind)]
            sense = "rise_constraint" if name.endswith("rise") else "fall_constraint"
            value = _at(group, sense, clk, data) * 1e-9
            measured = point[f"knee_{kind}"]
            if abs(measured - value) > rebuilt_tolerance(value):
                failures.append(f"{label}{pin} {point['arc']} pulse {kind} at CLK {clk} ns, "
                                f"{pin} {data} ns: rerun {measured * 1e12:.2f} ps, library "
                                f"{value * 1e12:.2f} ps")
        timing_type, related, sense = reference[point["arc"]]
        delay = reference_delay(cell_results, timing_type, related, sense, clk)
        if abs(point["reference"] - delay) > rebuilt_tolerance(delay):
            failures.append(f"{label}{pin} {point['arc']} pulse reference delay {point['reference'] * 1e12:.2f} ps "
                            f"differs from {sense} {delay * 1e12:.2f} ps at CLK {clk} ns")
    return failures


def _group(cell_results, pin, timing_type, when=None):
    groups = [group for group in cell_results["timing"]
              if group["pin"] == pin and group["timing_type"] == timing_type
              and group.get("when") == when]
    if len(groups) != 1:
        condition = f" when {when}" if when else " without when"
        raise CheckFailed(f"the library has {len(groups)} {timing_type} groups on {pin}"
                          f"{condition}")
    return groups[0]


def _compare(failures, what, measured, value):
    if abs(measured - value) > rebuilt_tolerance(value):
        failures.append(f"{what}: rerun {measured * 1e12:.2f} ps, library {value * 1e12:.2f} ps")


def _compare_reference(failures, cell_results, reference, what, measured, slew):
    timing_type, related, sense = reference
    delay = reference_delay(cell_results, timing_type, related, sense, slew)
    if abs(measured - delay) > rebuilt_tolerance(delay):
        failures.append(f"{what} reference delay {measured * 1e12:.2f} ps differs from "
                        f"{sense} {delay * 1e12:.2f} ps at {related} {slew} ns")


def release_against_library(points, cell_results, reference):
    """rerun recovery and removal against the library's rise_constraint tables, and the
    recovery reference against its delay table"""
    failures = []
    for (kind, clk, reset), measured in sorted(_largest_release(points).items()):
        group = _group(cell_results, "RESET_B", f"{kind}_rising")
        value = _at(group, "rise_constraint", clk, reset) * 1e-9
        _compare(failures, f"{kind} at CLK {clk} ns, RESET_B {reset} ns", measured, value)
    for point in points:
        clk, reset = point["clk_slew"], point["reset_slew"]
        what = f"{point['kind']} at CLK {clk} ns, RESET_B {reset} ns"
        if point["kind"] == "recovery":
            _compare_reference(failures, cell_results, reference["rise"], what,
                               point["reference"], clk)
    return failures


def pulses_against_library(points, cell_results, pin, reference, slowest=False):
    """rerun pulse widths of pin against its min_pulse_width tables: each written width is
    the larger over the output edges and side states searched; with slowest, the
    reference delay compared at each pulse, edge and slew is the largest over the side
    states, as a delay table written as the slowest of its states holds it"""
    group = _group(cell_results, pin, "min_pulse_width")
    index = [round(x, 9) for x in group["index_1"]]
    widths = {}
    for point in points:
        key = (point["pulse"], point["clk_slew"])
        widths[key] = max(widths.get(key, point["width"]), point["width"])
    failures = []
    for (pulse, slew), measured in sorted(widths.items()):
        sense = {"high": "rise_constraint", "low": "fall_constraint"}[pulse]
        if sense not in group:
            raise CheckFailed(f"the {pin} min_pulse_width group has no {sense}")
        if round(slew, 9) not in index:
            raise CheckFailed(f"{pin} slew {slew} ns is not an index point of the "
                              f"min_pulse_width table")
        value = group[sense][0][index.index(round(slew, 9))] * 1e-9
        _compare(failures, f"{pin} {pulse} pulse at {slew} ns", measured, value)
    compared = points
    if slowest:
        chosen = {}
        for point in points:
            key = (point["pulse"], point["arc"], point["clk_slew"])
            if key not in chosen or point["reference"] > chosen[key]["reference"]:
                chosen[key] = point
        compared = [chosen[key] for key in sorted(chosen)]
    for point in compared:
        _compare_reference(failures, cell_results, reference[point["arc"]],
                           f"{pin} {point['pulse']} pulse, Q {point['arc']}", point["reference"],
                           point["clk_slew"])
    return failures


def axes_against_cell(cell_results, facts, constraint_index, data_index, release_index,
                      pulse_index):
    """failures where a library's constraint and pulse axes are not the cell's grids"""
    failures = []
    wanted = []
    for arc in facts.written_arcs():
        wanted += [("setup_rising", arc.pin, arc.when, constraint_index, data_index),
                   ("hold_rising", arc.pin, arc.when, constraint_index, data_index)]
    if any(arc.kind in ("recovery", "removal") for arc in facts.constraints):
        wanted += [("recovery_rising", "RESET_B", None, release_index, release_index),
                   ("removal_rising", "RESET_B", None, release_index, release_index)]
    for timing_type, pin, when, index_1, index_2 in wanted:
        group = _group(cell_results, pin, timing_type, when)
        if group["index_1"] != list(index_1) or group["index_2"] != list(index_2):
            condition = f" when {when}" if when else ""
            failures.append(f"{timing_type} on {pin}{condition} has axes {group['index_1']} "
                            f"by {group['index_2']}, not the cell's grid")
    for pin in facts.pulses:
        group = _group(cell_results, pin, "min_pulse_width")
        if group["index_1"] != list(pulse_index(pin)):
            failures.append(f"min_pulse_width on {pin} has the index {group['index_1']}, not "
                            f"the cell's")
    return failures


def _at(group, sense, clk, data):
    try:
        row = [round(x, 9) for x in group["index_1"]].index(round(clk, 9))
        column = [round(x, 9) for x in group["index_2"]].index(round(data, 9))
    except ValueError:
        raise CheckFailed(f"CLK {clk} ns, D {data} ns is not a grid point of the library") from None
    return group[sense][row][column]


def reference_delay(cell_results, timing_type, related, sense, slew):
    """the delay table read at the related slew and the first load (0.0005 pF), in
    seconds; between index points it is a straight line along the slew axis, as
    OpenSTA reads the table there"""
    groups = [group for group in cell_results["timing"]
              if group["timing_type"] == timing_type and group["related_pin"] == related]
    if len(groups) != 1:
        raise CheckFailed(f"the library has {len(groups)} {timing_type} groups from {related}")
    (group,) = groups
    if sense not in group:
        raise CheckFailed(f"the {timing_type} group from {related} has no {sense} table")
    if round(group["index_2"][0], 9) != 0.0005:
        raise CheckFailed("the first load of the delay table is not 0.0005 pF")
    slews = [round(x, 9) for x in group["index_1"]]
    column = [row[0] for row in group[sense]]
    if len(column) != len(slews):
        raise CheckFailed(f"the {timing_type} {sense} table from {related} has {len(column)} "
                          f"rows for {len(slews)} slews")
    if any(b <= a for a, b in zip(slews, slews[1:])):
        raise CheckFailed(f"the {timing_type} slews from {related} do not ascend: "
                          f"{group['index_1']}")

    # OpenSTA extrapolates past the ends of the axis, which reads no entry of the
    # table, so a slew there stops the check
    slew = round(slew, 9)
    if not slews[0] <= slew <= slews[-1]:
        raise CheckFailed(f"{related} slew {slew} ns is outside the {timing_type} {sense} "
                          f"table ({slews[0]} to {slews[-1]} ns)")
    if slew in slews:
        return column[slews.index(slew)] * 1e-9
    high = next(k for k, x in enumerate(slews) if x > slew)
    fraction = (slew - slews[high - 1]) / (slews[high] - slews[high - 1])
    return (column[high - 1] + fraction * (column[high] - column[high - 1])) * 1e-9
