import copy
import json
import os
from pathlib import Path

import pytest

from kisetta import kit
from kisetta.cells import cell_facts
from kisetta.checks import CheckFailed, axes_against_cell, knee_against_library
from kisetta.common import FlowError
from kisetta.compare import pulse_arc_errors
from kisetta.contour import SearchError
from kisetta.deck import ConstraintDeck, DeckError, Job
from kisetta.flow import constraint_tables, largest_over_states
from kisetta.liberty import read_library, write_library
from kisetta.pulse import pulse_tables
from kisetta.report import _arc_label
from kisetta.stacheck import CheckError, arc_library, yosys_instances

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__sdfxtp_1"
SCAN = cell_facts(CELL)
PORTS = [pin for pin, _ in SCAN.pins]
NETS = {"D": "d", "SCD": "scd", "SCE": "sce"}
PS = 1e-12


# constraint decks

def scan_deck(name, edge, state=None, **options):
    arc = SCAN.arc(name)
    settings = {"ports": PORTS, "sides": arc.states()[0] if state is None else state,
                "pin": arc.pin, "captured": arc.captured(edge), **options}
    return ConstraintDeck(CELL, "tt", "plain", f"/nonexistent/{CELL}.spice", 1.8, 25, "tt",
                          "/opt/pdk", edge, SCAN.state_net, **settings)


def scan_lines(name, edge, state=None):
    deck = scan_deck(name, edge, state)
    deck.add(Job(f"{edge[0]}00", edge, 0.01, 0.5))
    return [line.strip() for line in deck.text().splitlines()]


# arc, pin edge: the captured Q edge, the vector Q holds before the pulse and the
# nodeset level, worked out from next_state = (D&!SCE) | (SCD&SCE)
SCAN_DECKS = {
    ("D", "rise"): ("rise", "e_v0", "0"),
    ("D", "fall"): ("fall", "e_v0", "1.8"),
    ("SCD", "rise"): ("rise", "e_v0", "0"),
    ("SCD", "fall"): ("fall", "e_v0", "1.8"),
    ("SCE_D", "rise"): ("fall", "e_v1", "1.8"),
    ("SCE_D", "fall"): ("rise", "e_v1", "0"),
    ("SCE_SCD", "rise"): ("rise", "e_v0", "0"),
    ("SCE_SCD", "fall"): ("fall", "e_v0", "1.8"),
}
STATES = [(name, edge, state) for name, edge in SCAN_DECKS for state in SCAN.arc(name).states()]


@pytest.mark.parametrize("name, edge, state", STATES)
def test_pulse_sources_sit_on_the_pin_and_the_sides_are_held(name, edge, state):
    lines = scan_lines(name, edge, state)
    net = NETS[SCAN.arc(name).pin]
    assert [line for line in lines if line.startswith("vd1 ")] == [f"vd1 {net} dm pwl(0 0 1n 0)"]
    assert "xdut clk d scd sce 0 0 vpwr vpwr q sky130_fd_sc_hd__sdfxtp_1" in lines
    held = [f"v{NETS[pin]} {NETS[pin]} 0 {1.8 * level:g}" for pin, level in state]
    assert all(line in lines for line in held)
    assert not any(line.startswith(f"v{net} {net} 0") for line in lines)


@pytest.mark.parametrize("name, edge", SCAN_DECKS)
def test_judge_reference_stored_level_and_nodeset_follow_the_captured_edge(name, edge):
    captured, stored, level = SCAN_DECKS[(name, edge)]
    other = "fall" if captured == "rise" else "rise"
    other_stored = "e_v1" if stored == "e_v0" else "e_v0"
    text = "\n".join(scan_lines(name, edge))
    judge = {"rise": "(v(q) ge 0.9 * vdd)", "fall": "(v(q) le 0.1 * vdd)"}
    assert judge[captured] in text and judge[other] not in text
    assert f"meas tran e_tq when v(q)=$&e_half {captured}=1 td=$&e_tclk" in text
    assert f"v(q)=$&e_half {other}=1" not in text
    assert f"if abs(e_q0 - {stored}) gt (0.1 * vdd)" in text
    assert f"if abs(e_q0 - {other_stored})" not in text
    assert f".nodeset v(xdut.a_1349_413)={level}" in text.splitlines()


def test_sce_d_rise_judges_a_q_fall_from_the_pulse_level():
    # SCE rising selects SCD low over D high, so Q stands high before the pulse
    lines = scan_lines("SCE_D", "rise")
    assert "let e_v0 = 0.000000000e+00" in lines
    assert "let e_v1 = 1.800000000e+00" in lines
    assert "if abs(e_q0 - e_v1) gt (0.1 * vdd)" in lines
    assert "let e_in = (time ge e_tclk) * (v(q) le 0.1 * vdd)" in lines
    assert "meas tran e_tq when v(q)=$&e_half fall=1 td=$&e_tclk" in lines
    assert "vd d 0 1.8" in lines and "vscd scd 0 0" in lines


def test_a_held_pin_is_refused():
    with pytest.raises(DeckError, match="pulsed pin SCE is also held"):
        scan_deck("SCE_D", "rise", state=(("D", 1), ("SCE", 0)))


def test_a_pin_without_a_bench_net_is_refused():
    with pytest.raises(DeckError, match="pulsed pin nokit is not a port"):
        scan_deck("D", "rise", pin="nokit")


def test_an_unknown_captured_edge_is_refused():
    with pytest.raises(DeckError, match="unknown captured Q edge 'high'"):
        scan_deck("D", "rise", captured="high")


def test_a_pin_that_is_not_a_port_is_refused():
    with pytest.raises(DeckError):
        ConstraintDeck("sky130_fd_sc_hd__dfxtp_1", "tt", "plain", "/nonexistent/dfxtp_1.spice",
                       1.8, 25, "tt", "/opt/pdk", "rise", "a_891_413", pin="SCE")


@pytest.mark.parametrize("pin", ["CLK", "Q"])
def test_the_clock_and_the_output_are_not_pulsed(pin):
    with pytest.raises(DeckError):
        scan_deck("D", "rise", pin=pin, sides=())


# larger of the side states

D_LOW = [["SCE", 0], ["SCD", 0]]
D_HIGH = [["SCE", 0], ["SCD", 1]]


def point(name, arc, clk, data, state, setup, hold, knee=15.0):
    """a point record of the constraint grid, values in ps"""
    return {"name": name, "pin": SCAN.arc(name).pin, "state": copy.deepcopy(state),
            "arc": arc, "clk_slew": clk, "data_slew": data,
            "setup_asymptote": setup * PS, "hold_asymptote": hold * PS,
            "knee_setup": (setup + knee) * PS, "knee_hold": (hold + knee) * PS,
            "reference": 300 * PS}


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_setup_and_hold_in_both_orders(reverse):
    points = [point("D", "rise", 0.01, 0.5, D_LOW, 120.0, -40.0, knee=15.0),
              point("D", "rise", 0.01, 0.5, D_HIGH, 110.0, -30.0, knee=20.0)]
    if reverse:
        points.reverse()
    (merged,) = largest_over_states(points, "D")
    # setup from SCD low, hold from SCD high
    assert merged["knee_setup"] == pytest.approx(135.0 * PS)
    assert merged["knee_hold"] == pytest.approx(-10.0 * PS)
    assert merged["setup_asymptote"] == pytest.approx(120.0 * PS)
    assert merged["hold_asymptote"] == pytest.approx(-30.0 * PS)


def test_a_state_searched_twice_is_refused():
    points = [point("D", "fall", 0.5, 0.5, D_HIGH, 120.0, -40.0),
              point("D", "fall", 0.5, 0.5, D_HIGH, 121.0, -40.0)]
    with pytest.raises(FlowError, match="appears twice at one side state"):
        largest_over_states(points, "D")


def test_unequal_numbers_of_states_are_refused():
    points = [point("D", "rise", 0.01, 0.5, D_LOW, 120.0, -40.0),
              point("D", "rise", 0.01, 0.5, D_HIGH, 110.0, -30.0),
              point("D", "rise", 1.5, 0.5, D_LOW, 150.0, -60.0)]
    with pytest.raises(FlowError, match="searched at different side states"):
        largest_over_states(points, "D")


def test_points_of_another_arc_are_left_out():
    points = [point("D", "rise", 0.01, 0.5, D_LOW, 120.0, -40.0),
              point("D", "rise", 0.01, 0.5, D_HIGH, 110.0, -30.0),
              point("SCD", "rise", 0.01, 0.5, [["SCE", 1], ["D", 0]], 500.0, 400.0),
              point("SCE_D", "rise", 0.01, 0.5, [["D", 1], ["SCD", 0]], 600.0, 450.0)]
    (merged,) = largest_over_states(points, "D")
    assert merged["name"] == "D"
    assert merged["knee_setup"] == pytest.approx(135.0 * PS)
    assert merged["knee_hold"] == pytest.approx(-15.0 * PS)


def test_pairs_searched_at_different_states_are_refused():
    points = [point("D", "rise", 0.01, 0.5, D_LOW, 120.0, -40.0),
              point("D", "rise", 1.5, 0.5, D_HIGH, 150.0, -60.0)]
    with pytest.raises(FlowError):
        largest_over_states(points, "D")


def test_a_knee_missing_at_one_state_is_refused():
    low = point("D", "rise", 0.01, 0.5, D_LOW, 120.0, -40.0)
    high = point("D", "rise", 0.01, 0.5, D_HIGH, 110.0, -30.0)
    high["knee_setup"] = None
    with pytest.raises(FlowError):
        largest_over_states([low, high], "D")


# constraint tables of one arc

GRID = [(0.01, 0.01), (0.01, 0.5), (1.5, 0.01), (1.5, 0.5)]


def grid_points():
    """D at both SCD levels and SCE_D, values in ps that differ by arc, edge and pair"""
    points = []
    for n, (clk, data) in enumerate(GRID):
        for arc, shift in (("rise", 0.0), ("fall", 50.0)):
            setup, hold = 100.0 + shift + 10 * n, -40.0 + shift + 10 * n
            points.append(point("D", arc, clk, data, D_LOW, setup + 3, hold - 2, knee=0.0))
            points.append(point("D", arc, clk, data, D_HIGH, setup - 4, hold + 5, knee=0.0))
            points.append(point("SCE_D", arc, clk, data, [["D", 1], ["SCD", 0]], setup + 300,
                                hold + 300, knee=0.0))
    return points


def test_tables_of_the_named_arc_from_mixed_points():
    clk_index, data_index, setup, hold = constraint_tables(grid_points(), name="D")
    assert (clk_index, data_index) == ([0.01, 1.5], [0.01, 0.5])
    assert setup["rise_constraint"] == [pytest.approx([0.103, 0.113]),
                                        pytest.approx([0.123, 0.133])]
    assert hold["fall_constraint"] == [pytest.approx([-0.035, -0.025]),
                                       pytest.approx([-0.015, -0.005])]
    assert setup["fall_constraint"][1][1] == pytest.approx(0.183)
    assert hold["rise_constraint"][0][0] == pytest.approx(0.015)
    _, _, setup, hold = constraint_tables(grid_points(), name="SCE_D")
    assert setup["rise_constraint"][0][0] == pytest.approx(0.400)
    assert hold["rise_constraint"][1][1] == pytest.approx(0.340)


def test_tables_without_a_name_are_refused_where_several_arcs_are_present():
    with pytest.raises(FlowError, match=r"the points hold arcs \['D', 'SCE_D'\]; name one"):
        constraint_tables(grid_points())


def test_tables_of_an_arc_without_points_are_refused():
    with pytest.raises(FlowError, match="no points of arc SCE_SCD"):
        constraint_tables(grid_points(), name="SCE_SCD")


# pulse widths over the states of D's arc

def widths(state, values):
    """one record per (pulse, Q edge, CLK slew) at one state, widths in ps"""
    return [{"pin": "CLK", "state": copy.deepcopy(state), "pulse": pulse, "arc": arc,
             "clk_slew": clk, "width": width * PS} for (pulse, arc, clk), width in values.items()]


LOW_WIDTHS = {("high", "rise", 0.01): 162.0, ("high", "fall", 0.01): 124.0,
              ("low", "rise", 0.01): 197.0, ("low", "fall", 0.01): 235.0}
HIGH_WIDTHS = {("high", "rise", 0.01): 158.0, ("high", "fall", 0.01): 171.0,
               ("low", "rise", 0.01): 199.0, ("low", "fall", 0.01): 230.0}


@pytest.mark.parametrize("reverse", [False, True])
def test_pulse_tables_take_the_larger_state_in_both_orders(reverse):
    points = widths(D_LOW, LOW_WIDTHS) + widths(D_HIGH, HIGH_WIDTHS)
    if reverse:
        points.reverse()
    tables = pulse_tables(points, [0.01])
    assert tables["rise_constraint"] == [[pytest.approx(0.171)]]
    assert tables["fall_constraint"] == [[pytest.approx(0.235)]]


def test_pulse_width_at_a_repeated_state_is_refused():
    points = widths(D_LOW, LOW_WIDTHS) + widths(D_LOW, {("high", "rise", 0.01): 170.0})
    with pytest.raises(SearchError, match="appears twice"):
        pulse_tables(points, [0.01])


def test_pulse_widths_at_unequal_numbers_of_states_are_refused():
    points = widths(D_LOW, LOW_WIDTHS) + widths(D_HIGH, {("high", "rise", 0.01): 170.0})
    with pytest.raises(SearchError, match="searched at different side states"):
        pulse_tables(points, [0.01])


def test_pulse_widths_at_different_states_are_refused():
    low = {key: value for key, value in LOW_WIDTHS.items() if key[1] == "rise"}
    high = {key: value for key, value in HIGH_WIDTHS.items() if key[1] == "fall"}
    with pytest.raises(SearchError):
        pulse_tables(widths(D_LOW, low) + widths(D_HIGH, high), [0.01])


# checks against a library whose groups carry when

CLK_INDEX = [0.01, 0.5, 1.5]
DATA_INDEX = [0.01, 0.5, 1.5]
DELAY_SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
DELAY_LOADS = [0.0005, 0.0016, 0.005, 0.0155, 0.048, 0.149, 0.46]
# setup rise_constraint base in ns of each arc; the other three tables add to it
BASES = {"D": 0.10, "SCD": 0.20, "SCE_D": 0.30, "SCE_SCD": 0.40}
OFFSETS = {("setup_rising", "rise_constraint"): 0.0, ("setup_rising", "fall_constraint"): 0.05,
           ("hold_rising", "rise_constraint"): -0.15, ("hold_rising", "fall_constraint"): -0.12}


def constraint_table(base):
    return [[round(base + 0.01 * i + 0.001 * j, 6) for j in range(3)] for i in range(3)]


def scan_groups(names=tuple(BASES)):
    groups = []
    for name in names:
        arc = SCAN.arc(name)
        for timing_type in ("setup_rising", "hold_rising"):
            group = {"pin": arc.pin, "related_pin": "CLK", "timing_type": timing_type,
                     "when": arc.when, "sdf_cond": arc.sdf_cond,
                     "index_1": list(CLK_INDEX), "index_2": list(DATA_INDEX)}
            for table in ("rise_constraint", "fall_constraint"):
                group[table] = constraint_table(BASES[name] + OFFSETS[(timing_type, table)])
            groups.append(group)
    return groups


def scan_library():
    """sdfxtp_1 in the Liberty writer's form, times in ns, made up"""
    delays = [[round(0.3 + 0.02 * i + 0.05 * j, 6) for j in range(7)] for i in range(7)]
    return {"timing": [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
         "timing_sense": "non_unate", "index_1": list(DELAY_SLEWS), "index_2": list(DELAY_LOADS),
         "cell_rise": delays, "cell_fall": [[value + 0.05 for value in row] for row in delays],
         "rise_transition": [[0.04 + 0.01 * j for j in range(7)] for _ in range(7)],
         "fall_transition": [[0.03 + 0.01 * j for j in range(7)] for _ in range(7)]},
        {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
         "index_1": list(CLK_INDEX), "rise_constraint": [[0.19, 0.51, 1.39]],
         "fall_constraint": [[0.23, 0.58, 1.46]]},
    ] + scan_groups()}


def scan_rerun(name, arc, clk, data, reference_edge=None):
    """a rerun point that agrees with scan_library's groups of the arc, in seconds; the
    reference is the CLK to Q delay of reference_edge, the pulse edge unless given"""
    i, j = CLK_INDEX.index(clk), DATA_INDEX.index(data)
    base = BASES[name]
    if arc == "rise":
        setup = constraint_table(base + OFFSETS[("setup_rising", "rise_constraint")])[i][j]
        hold = constraint_table(base + OFFSETS[("hold_rising", "fall_constraint")])[i][j]
    else:
        setup = constraint_table(base + OFFSETS[("setup_rising", "fall_constraint")])[i][j]
        hold = constraint_table(base + OFFSETS[("hold_rising", "rise_constraint")])[i][j]
    edge = reference_edge or arc
    reference = 0.3 + 0.02 * DELAY_SLEWS.index(clk) + (0.05 if edge == "fall" else 0.0)
    return {"name": name, "arc": arc, "clk_slew": clk, "data_slew": data,
            "knee_setup": setup * 1e-9, "knee_hold": hold * 1e-9, "reference": reference * 1e-9}


def scan_reruns(name, captures=None):
    return [scan_rerun(name, arc, clk, data, (captures or {}).get(arc))
            for arc in ("rise", "fall") for clk, data in ((0.01, 0.5), (1.5, 1.5))]


def test_knees_against_the_group_of_the_arcs_when():
    arc = SCAN.arc("SCE_SCD")
    assert knee_against_library(scan_reruns("SCE_SCD"), scan_library(),
                                reference=arc.reference, arc=arc) == []
    # the same knees read against the other SCE condition's groups differ by 100 ps, and
    # their reference delays against SCE_D's tables, which are those of the other Q edge
    other = SCAN.arc("SCE_D")
    failures = knee_against_library(scan_reruns("SCE_SCD"), scan_library(),
                                    reference=other.reference, arc=other)
    assert len(failures) == 12
    assert all(failure.startswith("SCE_D SCE ") for failure in failures)


def test_knees_of_d_against_its_when_group():
    arc = SCAN.arc("D")
    assert knee_against_library(scan_reruns("D"), scan_library(), reference=arc.reference,
                                arc=arc) == []


def test_a_missing_when_group_fails():
    library = scan_library()
    library["timing"] = [group for group in library["timing"]
                         if not (group["timing_type"] == "hold_rising"
                                 and group.get("when") == "!D&SCD")]
    arc = SCAN.arc("SCE_SCD")
    with pytest.raises(CheckFailed, match="0 hold_rising groups on SCE when !D&SCD"):
        knee_against_library(scan_reruns("SCE_SCD"), library, reference=arc.reference, arc=arc)


def test_sce_d_reference_is_compared_with_the_captured_edge():
    arc = SCAN.arc("SCE_D")
    points = scan_reruns("SCE_D", captures=arc.captures)
    assert knee_against_library(points, scan_library(), reference=arc.reference,
                                arc=arc) == []


def pulse_index(pin):
    return CLK_INDEX


def test_axes_against_a_library_with_when_groups():
    assert axes_against_cell(scan_library(), SCAN, CLK_INDEX, DATA_INDEX, CLK_INDEX,
                             pulse_index) == []
    library = scan_library()
    for group in library["timing"]:
        if group["timing_type"] == "setup_rising" and group.get("when") == "!D&SCD":
            group["index_2"] = [0.01, 0.75, 1.5]
    failures = axes_against_cell(library, SCAN, CLK_INDEX, DATA_INDEX, CLK_INDEX, pulse_index)
    assert failures == ["setup_rising on SCE when !D&SCD has axes [0.01, 0.5, 1.5] by "
                        "[0.01, 0.75, 1.5], not the cell's grid"]


def test_axes_against_a_library_without_a_when_group_fail():
    library = scan_library()
    for group in library["timing"]:
        if group.get("when") == "SCE":
            del group["when"]
    with pytest.raises(CheckFailed, match="0 setup_rising groups on SCD when SCE"):
        axes_against_cell(library, SCAN, CLK_INDEX, DATA_INDEX, CLK_INDEX, pulse_index)


# comparison with the kit per pulse arc

KIT_CLK = [0.01, 0.5]
KIT_DATA = [0.01, 0.5]
KIT_BASES = {"D": 0.10, "SCD": 0.20, "SCE": 0.30}
COMPARED = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


def kit_value(pin, timing_type, table, i, j):
    """ns, positive and above the 10 ps floor"""
    return round(KIT_BASES[pin] + (0.05 if table == "fall_constraint" else 0.0)
                 + (0.02 if timing_type == "hold_rising" else 0.0) + 0.01 * i + 0.001 * j, 6)


def made_up_kit():
    timing = []
    for pin in KIT_BASES:
        for timing_type in ("setup_rising", "hold_rising"):
            tables = {table: {"index_1": KIT_CLK, "index_2": KIT_DATA,
                              "values": [[kit_value(pin, timing_type, table, i, j)
                                          for j in range(2)] for i in range(2)]}
                      for table in ("rise_constraint", "fall_constraint")}
            timing.append({"pin": pin, "related_pin": "CLK", "timing_type": timing_type,
                           "tables": tables})
    return {"timing": timing}


def kit_points(names=tuple(BASES)):
    """asymptotes 10% above the kit's on the arc's pin at the first state and 20% below
    it at the second, so the larger state reads a 10% error"""
    points = []
    for name in names:
        arc = SCAN.arc(name)
        for state, scale in zip(arc.states(), (1.1, 0.8)):
            for i, clk in enumerate(KIT_CLK):
                for j, data in enumerate(KIT_DATA):
                    for edge in ("rise", "fall"):
                        setup_table = "rise_constraint" if edge == "rise" else "fall_constraint"
                        hold_table = "fall_constraint" if edge == "rise" else "rise_constraint"
                        setup = kit_value(arc.pin, "setup_rising", setup_table, i, j) * scale
                        hold = kit_value(arc.pin, "hold_rising", hold_table, i, j) * scale
                        points.append(point(name, edge, clk, data,
                                            [list(side) for side in state],
                                            setup * 1e3, hold * 1e3))
    return points


def test_errors_per_arc_against_the_kit_group_on_its_pin():
    errors = pulse_arc_errors(CELL, kit_points(), made_up_kit())
    assert set(errors) == {f"{name}:{kind}" for name in BASES for kind in COMPARED}
    for key, entry in errors.items():
        arc = SCAN.arc(key.split(":")[0])
        assert (entry["arc"], entry["pin"], entry["when"]) == (arc.name, arc.pin, arc.when)
        assert entry["errors"] == pytest.approx([0.10] * 4)
        assert entry["missed"] == [] and entry["meets"] is True
    assert errors["SCE_D:setup_rise"]["points"][0]["kit"] == pytest.approx(0.30)
    assert errors["SCD:hold_fall"]["points"][3]["kit"] == pytest.approx(0.281)


def test_errors_per_arc_in_either_order():
    points = kit_points()
    assert pulse_arc_errors(CELL, list(reversed(points)), made_up_kit()) == \
        pulse_arc_errors(CELL, points, made_up_kit())


def test_a_miss_at_one_state_drops_that_pair():
    points = kit_points()
    gone = next(p for p in points if p["name"] == "D" and p["state"] == D_HIGH
                and p["arc"] == "rise" and p["clk_slew"] == 0.5 and p["data_slew"] == 0.01)
    points.remove(gone)
    failed = [{"name": "D", "state": D_HIGH, "arc": "rise", "clk_slew": 0.5, "data_slew": 0.01,
               "error": "moved"}]
    errors = pulse_arc_errors(CELL, points, made_up_kit(), failed=failed)
    for kind in ("setup_rise", "hold_fall"):
        assert errors[f"D:{kind}"]["missed"] == [{"clk_slew": 0.5, "data_slew": 0.01,
                                                  "error": "moved"}]
        assert len(errors[f"D:{kind}"]["errors"]) == 3
        assert errors[f"D:{kind}"]["meets"] is None
    assert errors["D:setup_fall"]["missed"] == []
    assert errors["SCD:setup_rise"]["missed"] == []


def test_a_cell_outside_the_table_keeps_the_four_names():
    points = [p for p in kit_points(("D",)) if p["state"] == D_LOW]
    errors = pulse_arc_errors("nokit", points, made_up_kit())
    assert set(errors) == set(COMPARED)
    assert errors["setup_rise"]["points"][0]["kit"] == pytest.approx(0.10)


# one arc's library for OpenSTA

def scan_results():
    """sdfxtp_1 results for the Liberty writer, made up from the dfxtp_1 case"""
    results = json.loads((CASES / "liberty" / "dfxtp_1_synthetic.json").read_text())
    results["cell"] = CELL
    results["ff"]["next_state"] = "(D&!SCE) | (SCD&SCE)"
    results["pins"]["SCD"] = {"direction": "input", "rise_capacitance": 0.00172,
                              "fall_capacitance": 0.00168}
    results["pins"]["SCE"] = {"direction": "input", "rise_capacitance": 0.00341,
                              "fall_capacitance": 0.00322}
    results["timing"] = [group for group in results["timing"] if group["pin"] == "Q"]
    results["timing"] += scan_groups()
    return results


def labels(results, pin=None):
    return sorted((group["pin"], group["timing_type"], group.get("when", ""))
                  for group in results["timing"] if pin is None or group["pin"] == pin)


@pytest.fixture(scope="module")
def header():
    return kit.read_header("tt")


@pytest.fixture(scope="module")
def scan_lib(tmp_path_factory, header):
    folder = tmp_path_factory.mktemp("scan")
    return write_library(scan_results(), copy.deepcopy(header), folder / "sdfxtp_1.lib", "pytest")


@pytest.mark.parametrize("name", sorted(BASES))
def test_arc_library_keeps_the_arcs_groups_on_its_pin(name, scan_lib, header, tmp_path):
    arc = SCAN.arc(name)
    path = arc_library(scan_lib, CELL, arc, copy.deepcopy(header), tmp_path / "arc.lib")
    single = read_library(path, CELL)
    whole = read_library(scan_lib, CELL)
    assert labels(single, arc.pin) == [(arc.pin, "hold_rising", arc.when),
                                       (arc.pin, "setup_rising", arc.when)]
    others = [group for group in whole["timing"] if group["pin"] != arc.pin]
    assert [group for group in single["timing"] if group["pin"] != arc.pin] == others
    kept = [group for group in whole["timing"] if group.get("when") == arc.when]
    assert [group for group in single["timing"] if group["pin"] == arc.pin] == kept


def test_arc_library_fails_without_the_arcs_group(header, tmp_path):
    results = scan_results()
    results["timing"] = [group for group in results["timing"]
                         if not (group.get("when") == "D&!SCD"
                                 and group["timing_type"] == "setup_rising")]
    library = write_library(results, copy.deepcopy(header), tmp_path / "short.lib", "pytest")
    with pytest.raises(CheckError, match=r"has the groups \['hold_rising'\] of arc SCE_D \(when D&!SCD\)"):
        arc_library(library, CELL, SCAN.arc("SCE_D"), copy.deepcopy(header), tmp_path / "arc.lib")


def test_arc_library_fails_on_a_repeated_group_in_place_of_another(header, tmp_path):
    results = scan_results()
    setup = next(group for group in results["timing"]
                 if group.get("when") == "D&!SCD" and group["timing_type"] == "setup_rising")
    results["timing"] = [group for group in results["timing"]
                         if not (group.get("when") == "D&!SCD"
                                 and group["timing_type"] == "hold_rising")]
    results["timing"].append(copy.deepcopy(setup))
    library = write_library(results, copy.deepcopy(header), tmp_path / "twice.lib", "pytest")
    with pytest.raises(CheckError):
        arc_library(library, CELL, SCAN.arc("SCE_D"), copy.deepcopy(header), tmp_path / "arc.lib")


# the scan chain linked by Yosys

KIT_LIBRARY = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref"
               / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def test_yosys_links_the_scan_chain_with_the_kit_library():
    # parses the whole kit library twice (Python and Yosys), about 30 s
    assert yosys_instances([KIT_LIBRARY], "sta/scan_chain.v", "scan_chain") == {CELL: 2}


def test_yosys_fails_on_a_cell_that_no_library_defines(scan_lib):
    design = CASES / "yosys" / "nokit_chain.v"
    with pytest.raises(CheckError, match="nokit_dff"):
        yosys_instances([scan_lib], design, "nokit_chain")


def test_yosys_fails_on_missing_inputs(scan_lib, tmp_path):
    with pytest.raises(CheckError, match="missing file"):
        yosys_instances([scan_lib], tmp_path / "nokit.v", "scan_chain")
    with pytest.raises(CheckError, match="missing file"):
        yosys_instances([tmp_path / "nokit.lib"], "sta/scan_chain.v", "scan_chain")


# report labels

def test_arc_label_of_a_prefixed_name():
    arc = {"arc": "SCE_D", "pin": "SCE", "when": "D&!SCD"}
    assert _arc_label("SCE_D:setup_rise", arc) == \
        "SCE_D when D&!SCD: setup rise_constraint (SCE rise pulse)"
    assert _arc_label("SCE_D:hold_rise", arc) == \
        "SCE_D when D&!SCD: hold rise_constraint (SCE fall pulse)"
    assert _arc_label("SCD:setup_fall", {"arc": "SCD", "pin": "SCD", "when": None}) == \
        "SCD: setup fall_constraint (SCD fall pulse)"


def test_arc_label_of_a_plain_name():
    assert _arc_label("hold_fall", {"timing_type": "hold_rising"}) == \
        "hold fall_constraint (D rise pulse)"
    with pytest.raises(KeyError):
        _arc_label("nokit", {"timing_type": "hold_rising"})


def test_added_slews_run_apart_from_the_chained_grid():
    from kisetta import common, flow
    groups = flow.grid_groups("sky130_fd_sc_hd__sdfxtp_1")
    assert common.data_index("sky130_fd_sc_hd__sdfxtp_1") == [0.01, 0.05, 0.1, 0.175, 0.2125,
                                                              0.25, 0.375, 0.5, 0.75, 1.0,
                                                              1.25, 1.5]
    assert common.clock_index("sky130_fd_sc_hd__sdfxtp_1") == [0.01, 0.05, 0.1, 0.175, 0.25,
                                                               0.375, 0.5, 0.75, 1.0, 1.5]
    assert [chained for _, chained in groups] == [True, True, False, False, True, False, False]
    (base, _), (row, _), (added, _), (corner, _), (second_row, _), (second, _), (last, _) = groups
    assert {c for c, _ in base} == set(common.CONSTRAINT_INDEX)
    assert {d for _, d in base} == set(common.CONSTRAINT_INDEX)
    assert {c for c, _ in row} == {0.175} and {d for _, d in row} == set(common.CONSTRAINT_INDEX)
    assert {d for _, d in added} == {0.175, 0.375, 1.25}
    assert corner == [(0.175, 0.175), (0.175, 0.375), (0.175, 1.25)]
    # the second round: a CLK row over the first pin slews, its pin slew at every CLK
    # slew before it, and its CLK slew at every added pin slew
    assert second_row == [(0.375, d) for d in common.CONSTRAINT_INDEX]
    assert second == [(c, 0.2125) for c in (0.01, 0.05, 0.1, 0.175, 0.25, 0.5, 0.75, 1.0, 1.5)]
    assert last == [(0.375, 0.175), (0.375, 0.2125), (0.375, 0.375), (0.375, 1.25)]
    every = [pair for pairs, _ in groups for pair in pairs]
    assert len(every) == len(set(every)) == 10 * 12
    # a cell with nothing added keeps its whole grid in one chained group
    ((pairs, chained),) = flow.grid_groups("sky130_fd_sc_hd__dfrtp_4")
    assert chained and len(pairs) == 8 * 11


@pytest.mark.parametrize("data, clock", [((1.125,), ()), ((), (1.125,)),
                                         ((0.625, 1.125), (0.625,))])
def test_a_round_of_added_slews_appends_groups_and_changes_none(data, clock, monkeypatch):
    import dataclasses
    from kisetta import cells, common, flow
    from kisetta.cells import AddedSlews
    facts = cell_facts(CELL)
    before = flow.grid_groups(CELL)
    monkeypatch.setitem(cells.CELLS, CELL, dataclasses.replace(
        facts, added=facts.added + (AddedSlews(data=data, clock=clock),)))
    after = flow.grid_groups(CELL)
    assert after[:len(before)] == before
    every = [pair for pairs, _ in after for pair in pairs]
    assert len(every) == len(set(every))
    assert set(every) == {(c, d) for c in common.clock_index(CELL)
                          for d in common.data_index(CELL)}


@pytest.mark.parametrize("data, clock", [((0.2125,), ()), ((), (0.375,)), ((0.5,), ()),
                                         ((), (1.5,)), ((1.125, 1.125), ())])
def test_a_round_that_adds_a_slew_on_the_grid_is_refused(data, clock, monkeypatch):
    import dataclasses
    from kisetta import cells, flow
    from kisetta.cells import AddedSlews
    facts = cell_facts(CELL)
    monkeypatch.setitem(cells.CELLS, CELL, dataclasses.replace(
        facts, added=facts.added + (AddedSlews(data=data, clock=clock),)))
    with pytest.raises(FlowError, match=r"the added slews \[[0-9.]+\] ns are on the grid"):
        flow.grid_groups(CELL)


def test_clock_midpoints_next_to_an_added_clock_slew_meet_every_pin_midpoint():
    from kisetta import common
    from kisetta.checks import midpoints, off_grid_pairs
    clk = common.clock_index("sky130_fd_sc_hd__sdfxtp_1")
    data = common.data_index("sky130_fd_sc_hd__sdfxtp_1")
    pairs = set(off_grid_pairs(clk, data, base=common.CONSTRAINT_INDEX,
                               clock_base=common.CONSTRAINT_INDEX))
    for middle in (0.1375, 0.2125, 0.3125, 0.4375):
        assert {(middle, d) for d in midpoints(data)} <= pairs
    # the fastest pin midpoint meets a CLK midpoint away from the added slews only on
    # the diagonals
    assert (0.625, 0.03) not in pairs
    without = set(off_grid_pairs(clk, data, base=common.CONSTRAINT_INDEX))
    assert (0.1375, 0.03) in pairs - without
    assert (0.4375, 0.03) in pairs - without


def test_yosys_fails_on_an_unconnected_input():
    # hierarchy -check links it, so the connections are read back (review K-5)
    with pytest.raises(CheckError, match="instance second leaves SCD unconnected"):
        yosys_instances([KIT_LIBRARY], CASES / "yosys" / "open_scan_input.v", "open_scan_input")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_off_grid_row_of_each_arc_in_both_orders(reverse):
    from kisetta.checks import worst_by_name
    rows = [{"name": "D", "error": 1e-12}, {"name": "D", "error": -2.5e-12},
            {"name": "SCD", "error": 0.4e-12}, {"name": "SCD", "error": 0.3e-12}]
    worst = worst_by_name(rows[::-1] if reverse else rows)
    assert worst["D"]["error"] == -2.5e-12 and worst["SCD"]["error"] == 0.4e-12
