import copy

import pytest

from kisetta.checks import OFF_GRID_PAIRS, CheckFailed, knee_against_library, off_grid_errors
from kisetta.common import CONSTRAINT_INDEX

PS = 1e-12
PAIRS = [(0.03, 0.07), (1.2, 1.3)]

# the four figures in the order off_grid_errors writes its rows for one pair
ROW_ORDER = [("rise", "setup", "setup_rise"), ("rise", "hold", "hold_fall"),
             ("fall", "setup", "setup_fall"), ("fall", "hold", "hold_rise")]


# off-grid knees against OpenSTA

def direct_knee(arc, kind, n):
    """in ps, every knee different"""
    return {"setup": 110.0, "hold": -40.0}[kind] + (35.0 if arc == "fall" else 0.0) + 7.0 * n


def direct_points(pairs=PAIRS):
    points = []
    for n, (clk, data) in enumerate(pairs):
        for arc in ("rise", "fall"):
            points.append({"arc": arc, "clk_slew": clk, "data_slew": data,
                           "knee_setup": direct_knee(arc, "setup", n) * PS,
                           "knee_hold": direct_knee(arc, "hold", n) * PS})
    return points


def opensta(errors=None, pairs=PAIRS):
    """OpenSTA figures in ns, off the direct knees by the given errors in ps"""
    errors = errors or {}
    written = []
    for n, _ in enumerate(pairs):
        figures = {}
        for arc, kind, name in ROW_ORDER:
            figures[name] = (direct_knee(arc, kind, n) + errors.get((n, name), 0.0)) * 1e-3
        written.append(figures)
    return written


def test_exact_library():
    rows, worst, passed = off_grid_errors(direct_points(), opensta(), PAIRS)
    assert passed
    assert len(rows) == 8
    assert [(row["pulse"], row["figure"]) for row in rows[:4]] == \
        [(arc, name) for arc, _, name in ROW_ORDER]
    assert all(abs(row["error"]) < 1e-18 for row in rows)
    assert rows[1]["direct"] == pytest.approx(-40 * PS)
    assert rows[1]["library"] == pytest.approx(-40 * PS)


def test_row_fields():
    rows, _, _ = off_grid_errors(direct_points(), opensta({(1, "setup_fall"): 1.25}), PAIRS)
    row = rows[6]
    assert (row["clk_slew"], row["data_slew"], row["pulse"], row["figure"]) == \
        (1.2, 1.3, "fall", "setup_fall")
    assert row["direct"] == pytest.approx(152 * PS)
    assert row["library"] == pytest.approx(153.25 * PS)
    assert row["error"] == pytest.approx(1.25 * PS)


@pytest.mark.parametrize("errors, figure, error", [
    ({(0, "setup_rise"): 2.5, (1, "hold_rise"): -1.0}, "setup_rise", 2.5),
    ({(0, "setup_rise"): 1.0, (1, "hold_rise"): -2.5}, "hold_rise", -2.5),
    ({(0, "setup_rise"): -2.5, (1, "hold_rise"): 1.0}, "setup_rise", -2.5),
    ({(0, "setup_rise"): -1.0, (1, "hold_rise"): 2.5}, "hold_rise", 2.5),
])
def test_worst_either_order(errors, figure, error):
    rows, worst, passed = off_grid_errors(direct_points(), opensta(errors), PAIRS)
    assert passed
    assert worst["figure"] == figure
    assert worst["error"] == pytest.approx(error * PS)
    assert worst is (rows[0] if figure == "setup_rise" else rows[-1])


@pytest.mark.parametrize("error, passed", [(2.999, True), (3.001, False), (-2.999, True),
                                           (-3.001, False)])
def test_bound(error, passed):
    _, worst, result = off_grid_errors(direct_points(), opensta({(1, "hold_fall"): error}),
                                       PAIRS)
    assert result is passed
    assert worst["figure"] == "hold_fall"


def test_bound_argument():
    _, _, passed = off_grid_errors(direct_points(), opensta({(0, "setup_fall"): 1.5}), PAIRS,
                                   bound=1.4 * PS)
    assert not passed


def test_hold_mapping_pinned():
    # a library with the two hold tables swapped: each D pulse's hold knee lands
    # in the other table, which a swapped mapping would read back as exact
    written = opensta()
    for n, figures in enumerate(written):
        figures["hold_fall"] = direct_knee("fall", "hold", n) * 1e-3
        figures["hold_rise"] = direct_knee("rise", "hold", n) * 1e-3
    rows, worst, passed = off_grid_errors(direct_points(), written, PAIRS)
    assert not passed
    assert abs(worst["error"]) == pytest.approx(35 * PS)
    assert {(row["pulse"], row["figure"]) for row in rows if abs(row["error"]) > PS} == \
        {("rise", "hold_fall"), ("fall", "hold_rise")}


def test_setup_mapping_pinned():
    written = opensta()
    for n, figures in enumerate(written):
        figures["setup_rise"] = direct_knee("fall", "setup", n) * 1e-3
        figures["setup_fall"] = direct_knee("rise", "setup", n) * 1e-3
    _, worst, passed = off_grid_errors(direct_points(), written, PAIRS)
    assert not passed
    assert worst["figure"] in ("setup_rise", "setup_fall")


def test_missing_pulse():
    points = [p for p in direct_points() if not (p["arc"] == "fall" and p["clk_slew"] == 1.2)]
    with pytest.raises(CheckFailed, match="no direct fall knee at CLK 1.2 ns, D 1.3 ns"):
        off_grid_errors(points, opensta(), PAIRS)


@pytest.mark.parametrize("name", ["setup_rise", "hold_fall", "setup_fall", "hold_rise"])
def test_missing_opensta_figure(name):
    written = opensta()
    del written[1][name]
    with pytest.raises(CheckFailed, match=f"OpenSTA gave no {name} at CLK 1.2 ns"):
        off_grid_errors(direct_points(), written, PAIRS)


@pytest.mark.parametrize("count", [1, 3])
def test_count_mismatch(count):
    written = (opensta() * 2)[:count]
    with pytest.raises(CheckFailed, match=f"OpenSTA gave {count} results for 2 pairs"):
        off_grid_errors(direct_points(), written, PAIRS)


def test_point_measured_twice():
    points = direct_points()
    with pytest.raises(CheckFailed, match="measured twice"):
        off_grid_errors(points + [dict(points[2])], opensta(), PAIRS)


def test_no_pairs():
    with pytest.raises(CheckFailed, match="no off-grid pair"):
        off_grid_errors(direct_points(), [], [])


def test_pairs_interpolate_off_the_grid():
    last = (CONSTRAINT_INDEX[-2], CONSTRAINT_INDEX[-1])
    for clk, data in OFF_GRID_PAIRS:
        assert clk not in CONSTRAINT_INDEX and data not in CONSTRAINT_INDEX
    assert any(last[0] < clk < last[1] for clk, _ in OFF_GRID_PAIRS)
    assert any(last[0] < data < last[1] for _, data in OFF_GRID_PAIRS)
    assert any(last[0] < clk < last[1] and last[0] < data < last[1]
               for clk, data in OFF_GRID_PAIRS)


# rerun knees against a library

CLK_INDEX = [0.01, 0.5, 1.5]
DATA_INDEX = [0.01, 0.5, 1.5]
DELAY_SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
DELAY_LOADS = [0.0005, 0.0016, 0.005, 0.0155, 0.048, 0.149, 0.46]


def constraint_table(base):
    return [[base + 0.01 * i + 0.001 * j for j in range(3)] for i in range(3)]


def library():
    """a cell in the Liberty writer's form, times in ns"""
    return {"timing": [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
         "index_1": DELAY_SLEWS, "index_2": DELAY_LOADS,
         "cell_rise": [[0.3 + 0.02 * i + 0.05 * j for j in range(7)] for i in range(7)],
         "cell_fall": [[0.35 + 0.02 * i + 0.05 * j for j in range(7)] for i in range(7)]},
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
         "index_1": CLK_INDEX, "index_2": DATA_INDEX,
         "rise_constraint": constraint_table(0.15), "fall_constraint": constraint_table(0.25)},
        {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising",
         "index_1": CLK_INDEX, "index_2": DATA_INDEX,
         "rise_constraint": constraint_table(-0.06), "fall_constraint": constraint_table(0.02)},
    ]}


def rerun(arc, clk, data):
    """a rerun point that agrees with library() exactly, in seconds"""
    i, j = CLK_INDEX.index(clk), DATA_INDEX.index(data)
    if arc == "rise":
        setup, hold = constraint_table(0.15)[i][j], constraint_table(0.02)[i][j]
        reference = 0.3 + 0.02 * DELAY_SLEWS.index(clk)
    else:
        setup, hold = constraint_table(0.25)[i][j], constraint_table(-0.06)[i][j]
        reference = 0.35 + 0.02 * DELAY_SLEWS.index(clk)
    return {"arc": arc, "clk_slew": clk, "data_slew": data, "knee_setup": setup * 1e-9,
            "knee_hold": hold * 1e-9, "reference": reference * 1e-9}


def reruns():
    return [rerun(arc, clk, data) for arc in ("rise", "fall")
            for clk, data in ((0.01, 0.5), (1.5, 1.5))]


def test_rerun_agrees():
    assert knee_against_library(reruns(), library()) == []


# tolerance is max(1 %, 0.5 ps) of the library value
@pytest.mark.parametrize("field, scale, ok", [
    ("knee_setup", 1.0099, True), ("knee_setup", 1.0101, False),
    ("knee_setup", 0.9901, True), ("knee_setup", 0.9899, False),
])
def test_rerun_fraction(field, scale, ok):
    points = [rerun("rise", 0.01, 0.5)]
    assert points[0]["knee_setup"] == pytest.approx(151 * PS)
    points[0][field] *= scale
    failures = knee_against_library(points, library())
    assert (failures == []) is ok
    if not ok:
        assert len(failures) == 1 and "D rise pulse setup at CLK 0.01 ns, D 0.5 ns" in failures[0]


@pytest.mark.parametrize("arc, shift, ok", [
    ("rise", 0.49, True), ("rise", 0.51, False), ("rise", -0.51, False),
    ("fall", 0.49, True), ("fall", -0.49, True), ("fall", -0.51, False),
])
def test_rerun_floor(arc, shift, ok):
    # hold knees of 42 ps and -38 ps, where 1 % is below the 0.5 ps floor
    point = rerun(arc, 1.5, 1.5)
    assert abs(point["knee_hold"]) < 50 * PS
    point["knee_hold"] += shift * PS
    failures = knee_against_library([point], library())
    assert (failures == []) is ok
    if not ok:
        assert failures[0].startswith(f"D {arc} pulse hold at CLK 1.5 ns, D 1.5 ns")


def test_rerun_hold_mapping():
    # a rise pulse is held by the falling D edge, so hold_rising rise_constraint
    # must not be what it is compared with
    cell = library()
    hold = cell["timing"][2]
    hold["rise_constraint"], hold["fall_constraint"] = hold["fall_constraint"], hold["rise_constraint"]
    failures = knee_against_library(reruns(), cell)
    assert len(failures) == 4
    assert all(" hold " in failure for failure in failures)


def test_rerun_setup_mapping():
    cell = library()
    setup = cell["timing"][1]
    setup["rise_constraint"], setup["fall_constraint"] = setup["fall_constraint"], setup["rise_constraint"]
    failures = knee_against_library(reruns(), cell)
    assert len(failures) == 4
    assert all(" setup " in failure for failure in failures)


@pytest.mark.parametrize("row, column, table", [(0, 1, "cell_rise"), (1, 0, "cell_rise"),
                                                (0, 0, "cell_fall")])
def test_reference_from_another_entry(row, column, table):
    point = rerun("rise", 0.01, 0.5)
    point["reference"] = library()["timing"][0][table][row][column] * 1e-9
    failures = knee_against_library([point], library())
    assert len(failures) == 1
    assert "reference delay" in failures[0] and "cell_rise" in failures[0]


@pytest.mark.parametrize("shift, ok", [(2.99, True), (3.01, False)])
def test_reference_tolerance(shift, ok):
    # the CLK 0.01 ns rise entry is 300 ps, so 1 % is 3 ps
    point = rerun("rise", 0.01, 0.5)
    point["reference"] += shift * PS
    assert (knee_against_library([point], library()) == []) is ok


@pytest.mark.parametrize("clk, data, message", [
    (0.01, 0.25, "CLK 0.01 ns, D 0.25 ns is not a grid point"),
    (0.25, 0.5, "CLK 0.25 ns, D 0.5 ns is not a grid point"),
])
def test_pair_off_the_grid(clk, data, message):
    point = rerun("rise", 0.01, 0.5)
    point["clk_slew"], point["data_slew"] = clk, data
    with pytest.raises(CheckFailed, match=message):
        knee_against_library([point], library())


@pytest.mark.parametrize("reference, ok", [(391.82, True), (380.0, False), (400.0, False)])
def test_reference_between_delay_slews(reference, ok):
    # CLK 0.5 ns is a constraint grid point that the delay grid lacks, so the
    # cell_rise entries 380 ps at 0.282 ns and 400 ps at 0.651 ns are read at
    # 0.590786 of the interval, 391.82 ps
    point = rerun("rise", 0.01, 0.5)
    setup = library()["timing"][1]
    point["clk_slew"] = 0.5
    row = setup["index_1"].index(0.5)
    column = setup["index_2"].index(0.5)
    point["knee_setup"] = setup["rise_constraint"][row][column] * 1e-9
    point["knee_hold"] = library()["timing"][2]["fall_constraint"][row][column] * 1e-9
    point["reference"] = reference * PS
    failures = knee_against_library([point], library())
    assert (failures == []) is ok
    if not ok:
        assert failures == [f"D rise pulse reference delay {reference:.2f} ps differs from "
                            f"cell_rise 391.82 ps at CLK 0.5 ns"]


def test_reference_table_from_the_arc():
    # a reference compared with another group's table must find that group
    point = rerun("rise", 0.01, 0.5)
    with pytest.raises(CheckFailed, match="0 clear groups from RESET_B"):
        knee_against_library([point], library(),
                             reference={"rise": ("clear", "RESET_B", "cell_fall")})


@pytest.mark.parametrize("timing_type, message", [
    ("setup_rising", "0 setup_rising groups on D"), ("hold_rising", "0 hold_rising groups on D"),
    ("rising_edge", "0 rising_edge groups from CLK")])
def test_library_group_missing(timing_type, message):
    cell = library()
    cell["timing"] = [group for group in cell["timing"] if group["timing_type"] != timing_type]
    with pytest.raises(CheckFailed, match=message):
        knee_against_library(reruns(), cell)


def test_delay_table_first_load():
    cell = copy.deepcopy(library())
    cell["timing"][0]["index_2"] = [0.001] + DELAY_LOADS[1:]
    with pytest.raises(CheckFailed, match="not 0.0005 pF"):
        knee_against_library(reruns(), cell)


# recovery and removal off the grid

from kisetta.checks import release_off_grid_errors, reset_pulse_off_grid_errors  # noqa: E402


def release_points(recovery=-200e-12, removal=450e-12, pair=(0.3, 0.2), history="still"):
    return [{"kind": "recovery", "history": history, "clk_slew": pair[0], "reset_slew": pair[1],
             "value": recovery},
            {"kind": "removal", "history": history, "clk_slew": pair[0], "reset_slew": pair[1],
             "value": removal}]


@pytest.mark.parametrize("shift, passed", [(2.99, True), (3.01, False), (-3.01, False)])
def test_release_bound_just_past(shift, passed):
    written = [{"recovery_rise": -0.2 + shift * 1e-3, "removal_rise": 0.45}]
    rows, worst, ok = release_off_grid_errors(release_points(), written, [(0.3, 0.2)])
    assert ok is passed
    assert worst["kind"] == "recovery"


def test_release_worst_in_both_orders():
    written = [{"recovery_rise": -0.199, "removal_rise": 0.452}]
    assert release_off_grid_errors(release_points(), written, [(0.3, 0.2)])[1]["kind"] == "removal"
    written = [{"recovery_rise": -0.198, "removal_rise": 0.451}]
    assert release_off_grid_errors(release_points(), written, [(0.3, 0.2)])[1]["kind"] == "recovery"


def test_release_missing_and_garbled():
    with pytest.raises(CheckFailed, match="no direct removal"):
        release_off_grid_errors(release_points()[:1], [{"recovery_rise": 0, "removal_rise": 0}],
                                [(0.3, 0.2)])
    with pytest.raises(CheckFailed, match="OpenSTA gave no removal_rise"):
        release_off_grid_errors(release_points(), [{"recovery_rise": -0.2}], [(0.3, 0.2)])
    with pytest.raises(CheckFailed, match="2 results for 1 pairs"):
        release_off_grid_errors(release_points(), [{}, {}], [(0.3, 0.2)])
    with pytest.raises(CheckFailed, match="after the still reset was measured twice"):
        release_off_grid_errors(release_points() * 2, [{}], [(0.3, 0.2)])
    points = release_points()
    del points[1]["history"]
    with pytest.raises(KeyError, match="history"):
        release_off_grid_errors(points, [{"recovery_rise": -0.2, "removal_rise": 0.45}],
                                [(0.3, 0.2)])


@pytest.mark.parametrize("order", [1, -1])
def test_release_direct_value_is_the_largest_history(order):
    # the shortest reset gives the written recovery and the still clock the written
    # removal; the others lie 3.5 ps and more below, past the bound
    points = (release_points(-200e-12, 450e-12, history="still")
              + release_points(-203.5e-12, 440e-12, history="pulse")
              + release_points(-210e-12, 446.5e-12, history="pulsing")
              + release_points(-196.5e-12, 420e-12, history="shortest"))[::order]
    written = [{"recovery_rise": -0.1965, "removal_rise": 0.45}]
    rows, worst, ok = release_off_grid_errors(points, written, [(0.3, 0.2)])
    assert ok
    assert [(row["kind"], row["direct"]) for row in rows] == [
        ("recovery", pytest.approx(-196.5e-12)), ("removal", pytest.approx(450e-12))]


@pytest.mark.parametrize("order", [1, -1])
def test_reset_pulse_off_grid_takes_the_widest_state(order):
    points = [{"clk_slew": 0.3, "width": 577.0e-12, "state": [["CLK", 0], ["D", 1]]},
              {"clk_slew": 0.3, "width": 580.0e-12, "state": [["CLK", 1], ["D", 1]]},
              {"clk_slew": 0.3, "width": 576.5e-12, "state": [["CLK", 1], ["D", 0]]}][::order]
    rows, worst, passed = reset_pulse_off_grid_errors(points, [{"low": 0.58}], [0.3])
    assert rows[0]["direct"] == pytest.approx(580.0e-12) and passed
    with pytest.raises(CheckFailed, match="measured twice at one side state"):
        reset_pulse_off_grid_errors(points + points[:1], [{"low": 0.58}], [0.3])


def test_reset_pulse_off_grid():
    points = [{"clk_slew": 0.3, "width": 580.0e-12}, {"clk_slew": 1.0, "width": 1312.0e-12}]
    written = [{"low": 0.58}, {"low": 1.31}]
    rows, worst, passed = reset_pulse_off_grid_errors(points, written, [0.3, 1.0])
    assert [row["error"] for row in rows] == [pytest.approx(0.0, abs=1e-18),
                                             pytest.approx(-2e-12)]
    assert worst["slew"] == 1.0 and passed
    points[0]["width"] = 576.9e-12
    assert reset_pulse_off_grid_errors(points, written, [0.3, 1.0])[2] is False
    with pytest.raises(CheckFailed, match="no direct RESET_B pulse width at 0.75 ns"):
        reset_pulse_off_grid_errors(points, [{"low": 1.0}], [0.75])
    with pytest.raises(CheckFailed, match="OpenSTA gave no RESET_B low pulse width"):
        reset_pulse_off_grid_errors(points, [{"high": 0.58}, {"low": 1.31}], [0.3, 1.0])
    with pytest.raises(CheckFailed, match="1 results for 2 slews"):
        reset_pulse_off_grid_errors(points, [{"low": 0.58}], [0.3, 1.0])


# the other arcs rerun against a library

from kisetta.checks import CLOCK_TO_Q, pulses_against_library, release_against_library  # noqa: E402

DELAY_GRID = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]


def other_library():
    index = [0.01, 0.5, 1.5]
    delays = [[0.3 + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)]
    return {"timing": [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
         "index_1": DELAY_GRID, "index_2": [0.0005] + [0.001 * k for k in range(1, 7)],
         "cell_rise": delays, "cell_fall": [[v + 0.05 for v in row] for row in delays]},
        {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
         "index_1": DELAY_GRID, "index_2": [0.0005] + [0.001 * k for k in range(1, 7)],
         "cell_fall": [[v + 0.1 for v in row] for row in delays]},
        {"pin": "RESET_B", "related_pin": "CLK", "timing_type": "recovery_rising",
         "index_1": index, "index_2": index,
         "rise_constraint": [[-0.2, -0.05, 0.36], [-0.3, -0.2, 0.16], [-0.4, -0.3, 0.02]]},
        {"pin": "RESET_B", "related_pin": "CLK", "timing_type": "removal_rising",
         "index_1": index, "index_2": index,
         "rise_constraint": [[0.21, 0.35, 0.57], [0.34, 0.47, 0.69], [0.43, 0.55, 0.76]]},
        {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
         "index_1": index, "rise_constraint": [[0.19, 0.51, 1.39]],
         "fall_constraint": [[0.23, 0.58, 1.46]]},
        {"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width",
         "index_1": index, "fall_constraint": [[0.345, 0.764, 1.857]]},
    ]}


RESET_REFERENCE = {"rise": ("rising_edge", "CLK", "cell_rise")}


def release_rerun(kind, value, reference=0.36e-9, clk=1.5, reset=0.5, history="still"):
    return {"kind": kind, "history": history, "clk_slew": clk, "reset_slew": reset,
            "value": value * 1e-9, "reference": reference}


@pytest.mark.parametrize("order", [1, -1])
def test_release_rerun_compares_the_largest_history(order):
    # the library's -0.3 ns is the larger of two histories; the other alone would fail
    points = [release_rerun("recovery", -0.3), release_rerun("recovery", -0.31,
                                                             history="pulse")][::order]
    assert release_against_library(points, other_library(), RESET_REFERENCE) == []
    points = [release_rerun("recovery", -0.31), release_rerun("recovery", -0.32,
                                                              history="pulse")][::order]
    assert len(release_against_library(points, other_library(), RESET_REFERENCE)) == 1
    with pytest.raises(CheckFailed, match="after the pulse reset was measured twice"):
        release_against_library(points + [release_rerun("recovery", -0.3, history="pulse")],
                                other_library(), RESET_REFERENCE)


@pytest.mark.parametrize("value, ok", [(-0.30299, True), (-0.30301, False),
                                       (-0.29701, True), (-0.29699, False)])
def test_release_rerun_tolerance(value, ok):
    # the recovery entry at CLK 1.5 ns, RESET_B 0.5 ns is -0.3 ns, so 1 % is 3 ps
    failures = release_against_library([release_rerun("recovery", value)], other_library(),
                                       RESET_REFERENCE)
    assert (failures == []) is ok


def test_release_rerun_reads_each_arc_and_the_delay_between_slews():
    # cell_rise at CLK 0.5 ns, between 340 and 350 ps, is 345.91 ps
    points = [release_rerun("removal", 0.47, clk=0.5, reset=0.5),
              release_rerun("recovery", -0.2, reference=345.91 * PS, clk=0.5, reset=0.5)]
    assert release_against_library(points, other_library(), RESET_REFERENCE) == []
    points[0]["value"] = -0.2e-9
    failures = release_against_library(points, other_library(), RESET_REFERENCE)
    assert len(failures) == 1 and failures[0].startswith("removal at CLK 0.5 ns")
    points[0]["value"] = 0.47e-9
    points[1]["reference"] = 0.36e-9
    assert release_against_library(points, other_library(), RESET_REFERENCE) == [
        "recovery at CLK 0.5 ns, RESET_B 0.5 ns reference delay 360.00 ps differs from "
        "cell_rise 345.91 ps at CLK 0.5 ns"]


def test_release_rerun_reference():
    points = [release_rerun("recovery", -0.3, reference=0.40e-9)]
    # the cell_rise entry at CLK 1.5 ns and the first load is 0.36 ns
    failures = release_against_library(points, other_library(), RESET_REFERENCE)
    assert failures == ["recovery at CLK 1.5 ns, RESET_B 0.5 ns reference delay 400.00 ps "
                        "differs from cell_rise 360.00 ps at CLK 1.5 ns"]


def pulse_rerun(pulse, arc, width, slew=1.5, reference=0.36e-9):
    return {"pulse": pulse, "arc": arc, "clk_slew": slew, "width": width * 1e-12,
            "reference": reference}


@pytest.mark.parametrize("rise, fall", [(1390.0, 1300.0), (1300.0, 1390.0)])
def test_pulse_rerun_takes_the_larger_edge(rise, fall):
    points = [pulse_rerun("high", "rise", rise), pulse_rerun("high", "fall", fall, reference=0.41e-9)]
    assert pulses_against_library(points, other_library(), "CLK", CLOCK_TO_Q) == []
    points[0]["width"] = points[1]["width"] = 1300e-12
    failures = pulses_against_library(points, other_library(), "CLK", CLOCK_TO_Q)
    assert failures == ["CLK high pulse at 1.5 ns: rerun 1300.00 ps, library 1390.00 ps"]


def test_reset_pulse_rerun_and_its_reference():
    # RESET_B 0.5 ns is not a clear slew: cell_fall reads 445.91 ps between 440 and 450 ps
    reference = {"fall": ("clear", "RESET_B", "cell_fall")}
    points = [pulse_rerun("low", "fall", 764.0, slew=0.5, reference=445.91 * PS)]
    assert pulses_against_library(points, other_library(), "RESET_B", reference) == []
    points[0]["reference"] = 0.7e-9
    assert pulses_against_library(points, other_library(), "RESET_B", reference) == [
        "RESET_B low pulse, Q fall reference delay 700.00 ps differs from cell_fall 445.91 ps "
        "at RESET_B 0.5 ns"]
    points = [pulse_rerun("low", "fall", 1857.0, slew=1.5, reference=0.46e-9)]
    assert pulses_against_library(points, other_library(), "RESET_B", reference) == []
    points[0]["reference"] = 0.5e-9
    assert len(pulses_against_library(points, other_library(), "RESET_B", reference)) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_reset_pulse_reference_is_the_slowest_state(order):
    # the clear cell_fall at RESET_B 1.5 ns and the first load is 460 ps, so 1% is 4.6 ps
    reference = {"fall": ("clear", "RESET_B", "cell_fall")}

    def points(slowest):
        delays = [0.441e-9, slowest, 0.452e-9, 0.430e-9]
        points = [{**pulse_rerun("low", "fall", 1857.0, slew=1.5, reference=delay),
                   "state": [["CLK", k // 2], ["D", k % 2]]} for k, delay in enumerate(delays)]
        return points[::order]

    assert pulses_against_library(points(0.4645e-9), other_library(), "RESET_B", reference,
                                  slowest=True) == []
    assert pulses_against_library(points(0.4647e-9), other_library(), "RESET_B", reference,
                                  slowest=True) == [
        "RESET_B low pulse, Q fall reference delay 464.70 ps differs from cell_fall 460.00 ps "
        "at RESET_B 1.5 ns"]
    # compared one by one, the faster states miss
    assert len(pulses_against_library(points(0.4645e-9), other_library(), "RESET_B", reference)) == 3


def test_pulse_rerun_refusals():
    with pytest.raises(CheckFailed, match="RESET_B slew 0.3 ns is not an index point"):
        pulses_against_library([pulse_rerun("low", "fall", 600.0, slew=0.3)], other_library(),
                               "RESET_B", {"fall": ("clear", "RESET_B", "cell_fall")})
    with pytest.raises(CheckFailed, match="has no rise_constraint"):
        pulses_against_library([pulse_rerun("high", "fall", 600.0)], other_library(),
                               "RESET_B", {"fall": ("clear", "RESET_B", "cell_fall")})
    library = other_library()
    library["timing"] = library["timing"][:-1]
    with pytest.raises(CheckFailed, match="0 min_pulse_width groups on RESET_B"):
        pulses_against_library([], library, "RESET_B", {})


# the reference delay read from the written table

from kisetta.checks import rebuilt_tolerance, reference_delay  # noqa: E402

CLEAR = {"fall": ("clear", "RESET_B", "cell_fall")}
CLEAR_COLUMN = [0.2, 0.23, 0.35, 0.71]


def clear_library(column=CLEAR_COLUMN):
    """a clear group whose entries all differ, with a RESET_B pulse group at 0.2 and
    1.25 ns"""
    table = [[value + 0.1 * j + 0.004 * i * j for j in range(3)]
             for i, value in enumerate(column)]
    return {"timing": [
        {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
         "index_1": [0.01, 0.1, 0.5, 1.5], "index_2": [0.0005, 0.005, 0.05],
         "cell_fall": table},
        {"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width",
         "index_1": [0.2, 1.25], "fall_constraint": [[0.6, 1.4]]},
    ]}


def read_clear(library, slew):
    return reference_delay(library, "clear", "RESET_B", "cell_fall", slew)


# 0.055 ns is half of the first interval, 0.2 ns a quarter of 0.1 to 0.5 ns and
# 1.25 ns three quarters of the last interval
@pytest.mark.parametrize("slew, delay", [(0.01, 200.0), (0.1, 230.0), (0.5, 350.0),
                                         (1.5, 710.0), (0.055, 215.0), (0.2, 260.0),
                                         (1.25, 620.0)])
def test_reference_delay_along_the_slew_axis(slew, delay):
    assert read_clear(clear_library(), slew) == pytest.approx(delay * PS, rel=1e-12)


@pytest.mark.parametrize("slew", [0.0099, 1.5001])
def test_reference_delay_outside_the_table_fails(slew):
    with pytest.raises(CheckFailed, match=rf"RESET_B slew {slew} ns is outside the clear "
                                          rf"cell_fall table \(0.01 to 1.5 ns\)"):
        read_clear(clear_library(), slew)


def garbled(change):
    library = clear_library()
    change(library["timing"][0], library)
    return library


@pytest.mark.parametrize("change, message", [
    (lambda group, library: group.pop("cell_fall"), "the clear group from RESET_B has no cell_fall"),
    (lambda group, library: library["timing"].pop(0), "the library has 0 clear groups from RESET_B"),
    (lambda group, library: library["timing"].append(dict(group)), "has 2 clear groups"),
    (lambda group, library: group["cell_fall"].pop(), "cell_fall table from RESET_B has 3 rows for 4"),
    (lambda group, library: group["cell_fall"].append([0.8, 0.9, 1.0]),
     "cell_fall table from RESET_B has 5 rows for 4"),
    (lambda group, library: group["index_1"].reverse(), "slews from RESET_B do not ascend"),
    (lambda group, library: group["index_2"].pop(0), "first load of the delay table is not 0.0005"),
])
def test_reference_delay_missing_or_garbled_table_fails(change, message):
    with pytest.raises(CheckFailed, match=message):
        read_clear(garbled(change), 0.2)


# read at 0.2 ns the table gives 260 ps (1 % is 2.6 ps), at 1.25 ns 620 ps (6.2 ps),
# and a table ten times faster gives 26 ps at 0.2 ns, where the 0.5 ps floor holds
@pytest.mark.parametrize("scale, slew, delay, margin", [(1.0, 0.2, 260.0, 2.6),
                                                        (1.0, 1.25, 620.0, 6.2),
                                                        (0.1, 0.2, 26.0, 0.5)])
@pytest.mark.parametrize("excess, ok", [(-0.01, True), (0.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_interpolated_reference_against_the_tolerance(scale, slew, delay, margin, excess, ok,
                                                      sign):
    library = clear_library([value * scale for value in CLEAR_COLUMN])
    width = {0.2: 600.0, 1.25: 1400.0}[slew]
    measured = delay + sign * (margin + excess)
    point = pulse_rerun("low", "fall", width, slew=slew, reference=measured * PS)
    failures = pulses_against_library([point], library, "RESET_B", CLEAR)
    assert (failures == []) is ok
    if not ok:
        assert failures == [f"RESET_B low pulse, Q fall reference delay {measured:.2f} ps "
                            f"differs from cell_fall {delay:.2f} ps at RESET_B {slew} ns"]


@pytest.mark.parametrize("sign", [1, -1])
def test_reference_exactly_at_the_tolerance_passes(sign):
    # 317 ps is an entry whose 1 % is represented exactly on both sides
    library = clear_library([0.2, 0.317, 0.35, 0.71])
    delay = 0.317 * 1e-9
    measured = delay + sign * rebuilt_tolerance(delay)
    assert abs(measured - delay) == rebuilt_tolerance(delay)
    library["timing"][1]["index_1"] = [0.1]
    library["timing"][1]["fall_constraint"] = [[0.6]]
    point = pulse_rerun("low", "fall", 600.0, slew=0.1, reference=measured)
    assert pulses_against_library([point], library, "RESET_B", CLEAR) == []


# the CLK pulses' reference delays against CLK to Q at the first load: at CLK 1.5 ns
# the entries 360 ps (cell_rise) and 410 ps (cell_fall), at 0.5 ns the readings
# 345.9085 and 395.9085 ps between DELAY_GRID's 0.282311 and 0.650743 ns
@pytest.mark.parametrize("arc, slew, delay", [("rise", 1.5, 360.0), ("fall", 1.5, 410.0),
                                              ("rise", 0.5, 345.9085), ("fall", 0.5, 395.9085)])
@pytest.mark.parametrize("fraction, ok", [(0.0099, True), (0.0101, False), (-0.0099, True),
                                          (-0.0101, False)])
def test_clock_pulse_reference_against_clock_to_q(arc, slew, delay, fraction, ok):
    width = {1.5: 1390.0, 0.5: 510.0}[slew]
    measured = delay * (1 + fraction)
    point = pulse_rerun("high", arc, width, slew=slew, reference=measured * PS)
    failures = pulses_against_library([point], other_library(), "CLK", CLOCK_TO_Q)
    assert (failures == []) is ok
    if not ok:
        assert failures == [f"CLK high pulse, Q {arc} reference delay {measured:.2f} ps differs "
                            f"from cell_{arc} {delay:.2f} ps at CLK {slew} ns"]


# off-grid pairs of a cell whose axes differ

from kisetta.checks import CONSTRAINT_INDEX, PULSE_INDEX, midpoints, off_grid_pairs  # noqa: E402


def test_off_grid_pairs_of_equal_axes_are_the_diagonals():
    pairs = off_grid_pairs(CONSTRAINT_INDEX, CONSTRAINT_INDEX)
    middle = midpoints(CONSTRAINT_INDEX)
    assert pairs == sorted({(m, m) for m in middle}
                           | {(m, n) for m, n in zip(middle, reversed(middle))})
    assert len(pairs) == 13


# cells add D slews only, so the CLK axis is the shorter one
@pytest.mark.parametrize("clk_index, data_index", [(CONSTRAINT_INDEX, PULSE_INDEX),
                                                   (CONSTRAINT_INDEX, CONSTRAINT_INDEX)])
def test_off_grid_pairs_meet_every_interval_of_both_axes(clk_index, data_index):
    pairs = off_grid_pairs(clk_index, data_index, base=CONSTRAINT_INDEX)
    assert {clk for clk, _ in pairs} == set(midpoints(clk_index))
    assert {data for _, data in pairs} == set(midpoints(data_index))
    assert not any(clk in clk_index or data in data_index for clk, data in pairs)
    # each midpoint of either axis meets two slews of the other, but for at most one
    # of each axis, where the diagonal and the anti-diagonal cross
    for axis, index in ((0, clk_index), (1, data_index)):
        single = [value for value in midpoints(index)
                  if len({pair[1 - axis] for pair in pairs if pair[axis] == value}) < 2]
        assert len(single) <= 1, (axis, single)


def test_intervals_next_to_added_slews_meet_every_clock_midpoint():
    pairs = off_grid_pairs(CONSTRAINT_INDEX, PULSE_INDEX, base=CONSTRAINT_INDEX)
    for data in (0.1125, 0.1375, 0.1625, 0.2125):
        assert {clk for clk, d in pairs if d == data} == set(midpoints(CONSTRAINT_INDEX))
    assert {clk for clk, d in pairs if d == 0.375} != set(midpoints(CONSTRAINT_INDEX))


# the library's axes against the cell's grids

def test_axes_against_cell():
    from kisetta.cells import cell_facts
    from kisetta.checks import axes_against_cell
    facts = cell_facts("sky130_fd_sc_hd__dfrtp_4")
    index = [0.01, 0.5, 1.5]
    library = other_library()
    library["timing"] += [
        {"pin": "D", "related_pin": "CLK", "timing_type": kind, "index_1": index,
         "index_2": index} for kind in ("setup_rising", "hold_rising")]
    assert axes_against_cell(library, facts, index, index, index, lambda pin: index) == []
    failures = axes_against_cell(library, facts, index, index, [0.01, 1.5], lambda pin: index)
    assert [failure.split()[0] for failure in failures] == ["recovery_rising", "removal_rising"]
    failures = axes_against_cell(library, facts, index, index, index,
                                 lambda pin: index if pin == "CLK" else [0.01, 1.5])
    assert failures == ["min_pulse_width on RESET_B has the index [0.01, 0.5, 1.5], not the "
                        "cell's"]


# the off-grid pairs of dfxtp_1, whose grid gained slews where its knee bends

def test_dfxtp_1_keeps_its_missed_pairs_in_both_sets():
    from kisetta import common
    cell = "sky130_fd_sc_hd__dfxtp_1"
    every, diagonal = common.offgrid_pairs(cell), common.offgrid_pairs(cell, every=False)
    assert {(1.25, 0.175), (0.175, 0.03)} <= set(diagonal) <= set(every)
    assert len(diagonal) == 20 and len(every) == 51


def test_dfxtp_1_intervals_next_to_its_bends_meet_every_midpoint():
    from kisetta import common
    cell = "sky130_fd_sc_hd__dfxtp_1"
    clk, data = common.clock_index(cell), common.data_index(cell)
    assert {0.175, 1.25} <= set(clk) and 0.175 in data
    every, diagonal = set(common.offgrid_pairs(cell)), set(common.offgrid_pairs(cell, False))
    for middle in (0.1375, 0.2125, 1.125, 1.375):
        assert {d for c, d in every if c == middle} >= set(midpoints(data))
        assert {d for c, d in diagonal if c == middle} < set(midpoints(data))
    for middle in (0.1375, 0.2125):
        assert {c for c, d in every if d == middle} >= set(midpoints(clk))
    # the wide set adds pairs beside the added slews only
    assert all(c in (0.1375, 0.2125, 1.125, 1.375) or d in (0.1375, 0.2125)
               for c, d in every - diagonal)


def test_the_other_cells_keep_no_pairs():
    from kisetta import common
    for cell in ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_1"):
        facts = common.check_cell(cell)
        assert facts.offgrid_pairs == ()
        assert common.offgrid_pairs(cell) == off_grid_pairs(
            common.clock_index(cell), common.data_index(cell), base=CONSTRAINT_INDEX,
            clock_base=CONSTRAINT_INDEX)


@pytest.mark.parametrize("kept, refused", [((1.5, 1.5), False), ((0.01, 0.01), False),
                                           ((1.5001, 0.175), True), ((1.25, 1.5001), True),
                                           ((0.0099, 0.03), True), ((1.25,), True),
                                           ((1.25, 0.175, 0.1), True)])
def test_a_kept_pair_outside_the_grid_is_refused(monkeypatch, kept, refused):
    import dataclasses
    from kisetta import cells, common
    cell = "sky130_fd_sc_hd__dfxtp_1"
    monkeypatch.setitem(cells.CELLS, cell, dataclasses.replace(
        cells.CELLS[cell], offgrid_pairs=(kept,)))
    if refused:
        with pytest.raises(common.FlowError, match="not a .CLK, D. pair within"):
            common.offgrid_pairs(cell)
    else:
        assert kept in common.offgrid_pairs(cell)
