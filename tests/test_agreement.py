import pytest

from kisetta.common import resolve
from kisetta.contour import arc_point
from kisetta.deck import ConstraintDeck, Job
from kisetta.ngspice import run_deck

CELL = "sky130_fd_sc_hd__dfxtp_1"
PAIR = (0.01, 0.01)
BOUND = 0.2e-12


def searched(tmp_path, secant):
    target = resolve(CELL, "tt", "plain")
    deck = ConstraintDeck(**target.deck_options(), arc="rise", title="agreement", secant=secant)
    deck.add(Job("r0", "rise", *PAIR))
    folder = tmp_path / ("secant" if secant else "bisection")
    result = run_deck(deck.text(), folder, files=[target.netlist], use_cache=False)
    return arc_point(result.figures, "r0", "rise", *PAIR, False)


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agreement")
    return searched(folder, True), searched(folder, False)


# the secant steps and the plain bisection end on the same boundary

@pytest.mark.parametrize("figure", ["setup_asymptote", "hold_asymptote", "knee_setup",
                                    "knee_hold"])
def test_secant_agrees_with_bisection(both, figure):
    secant, bisection = both
    assert abs(getattr(secant, figure) - getattr(bisection, figure)) <= BOUND


def test_secant_takes_fewer_steps(both):
    secant, bisection = both
    steps = {name: (secant.searches[name].steps, bisection.searches[name].steps)
             for name in ("sa", "ha", "knee")}
    assert sum(s for s, _ in steps.values()) < sum(b for _, b in steps.values()), steps
    assert secant.transients < bisection.transients
