import copy
from pathlib import Path

import pytest

from kisetta.cells import cell_facts
from kisetta.contour import SearchError
from kisetta.deck import ConstraintDeck, DeckError, Job
from kisetta.flow import FlowError, constraint_tables, largest_over_states
from kisetta.pulse import pulse_tables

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
    with pytest.raises(DeckError, match="pulsed pin nokit has no testbench net"):
        scan_deck("D", "rise", pin="nokit")


def test_an_unknown_captured_edge_is_refused():
    with pytest.raises(DeckError, match="unknown captured Q edge 'high'"):
        scan_deck("D", "rise", captured="high")


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="ConstraintDeck checks the pulsed pin against BENCH_NETS, not "
                          "against its ports, so a dfxtp_1 deck pulses the sce net that no "
                          "port of the cell connects")
def test_a_pin_that_is_not_a_port_is_refused():
    with pytest.raises(DeckError):
        ConstraintDeck("sky130_fd_sc_hd__dfxtp_1", "tt", "plain", "/nonexistent/dfxtp_1.spice",
                       1.8, 25, "tt", "/opt/pdk", "rise", "a_891_413", pin="SCE")


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="ConstraintDeck pulses any pin with a bench net, so vd1 is placed on "
                          "the clock net beside vclk or drives Q itself")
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
    with pytest.raises(FlowError, match=r"unequal numbers of side states \[1, 2\]"):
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


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="largest_over_states compares only the number of states per pair, "
                          "so pairs each searched at a different single state pass")
def test_pairs_searched_at_different_states_are_refused():
    points = [point("D", "rise", 0.01, 0.5, D_LOW, 120.0, -40.0),
              point("D", "rise", 1.5, 0.5, D_HIGH, 150.0, -60.0)]
    with pytest.raises(FlowError):
        largest_over_states(points, "D")


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="largest_over_states passes over a value missing at one state and "
                          "writes the other state's value as the larger")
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
    with pytest.raises(SearchError, match="unequal numbers of side states"):
        pulse_tables(points, [0.01])


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="pulse_tables compares only the number of states per width, so "
                          "widths each searched at a different single state pass")
def test_pulse_widths_at_different_states_are_refused():
    low = {key: value for key, value in LOW_WIDTHS.items() if key[1] == "rise"}
    high = {key: value for key, value in HIGH_WIDTHS.items() if key[1] == "fall"}
    with pytest.raises(SearchError):
        pulse_tables(widths(D_LOW, low) + widths(D_HIGH, high), [0.01])
