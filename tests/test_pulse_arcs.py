from pathlib import Path

import pytest

from kisetta.cells import cell_facts
from kisetta.deck import ConstraintDeck, DeckError, Job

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
