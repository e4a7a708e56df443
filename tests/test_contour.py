import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from kisetta import deck
from kisetta.contour import SearchError, arc_point, knee_excess, largest_rise
from kisetta.deck import ConstraintDeck, DeckTemplate, Job, indent, render
from kisetta.ngspice import RunError, run_deck

CASES = Path(__file__).parent / "cases" / "search"
PS = 1e-12
RESOLUTION = deck.MAX_BRACKET * (1 + 1e-9)
HALF = deck.WIDEST / 2


def deck_vectors():
    """the search vectors a real deck declares"""
    real = ConstraintDeck("cell", "tt", "plain", "/nonexistent/cell.spice", 1.8, 25, "tt",
                          "/opt/pdk", arc="rise", state_net="s")
    real.add(Job("r00", "rise", 0.01, 0.01))
    real.text()
    return [name for name in real.vectors if name.startswith("b_")]


BISECT_VECTORS = ["e_count", "e_ts", "e_th", "e_ok", "e_fig"] + deck_vectors()


# figures of b_x, as nutmeg text and as the same function in python

@dataclass
class Figure:
    text: str
    value: object


def linear(scale):
    return f"{{u}} / {scale:.9e}", lambda u: u / scale


def tanh(scale):
    return f"tanh({{u}} / {scale:.9e})", lambda u: math.tanh(u / scale)


def flat(level):
    return f"{level:.9e}", lambda u: level


def figure(root, sign, passing, failing=None):
    """passing(u) where u = sign * (b_x - root) >= 0, else failing(u)"""
    failing = failing or passing
    root = float(f"{root:.9e}")
    u = f"(({sign}) * (b_x - {root:.9e}))"
    text = (f"({u} ge 0) * ({passing[0].format(u=u)})"
            f" + ({u} lt 0) * ({failing[0].format(u=u)})")

    def value(x):
        distance = sign * (x - root)
        return passing[1](distance) if distance >= 0 else failing[1](distance)

    return Figure(text, value)


# bisection in ngspice on a fixed threshold

def case(name):
    return DeckTemplate((CASES / name).read_text())


@dataclass
class Run:
    figures: dict
    probes: list

    @property
    def phases(self):
        return [phase for phase, _, _ in self.probes]

    @property
    def points(self):
        """the points of the steps"""
        return [x for phase, x, _ in self.probes if phase == 2]


def relation_of(sign):
    return "ge" if sign > 0 else "le"


def judged_evaluate(search, threshold, sign, figure_text):
    """evaluate.inc itself, with a transient on the resistor for the stimulus and the
    threshold for the judge"""
    judge = case("judge.inc").substitute(search=search, relation=relation_of(sign),
                                         threshold=f"{threshold:.9e}", figure=figure_text)
    return render("evaluate.inc", search=search, judge=judge,
                  stimulus="let e_edge = 0\nlet e_ref = 1e-9\nlet pushout = 0.1\n"
                           "tran 1n 10n")


JUDGED_VECTORS = BISECT_VECTORS + ["e_edge", "e_ref", "pushout", "e_tj"]


def search_block(search, pass_end, fail_end, threshold, sign, figure_text, limits, secant,
                 max_steps, max_misses, judged=False):
    if judged:
        evaluate = judged_evaluate(search, threshold, sign, figure_text)
    else:
        evaluate = case("threshold.inc").substitute(search=search, relation=relation_of(sign),
                                                    threshold=f"{threshold:.9e}",
                                                    figure=figure_text)
    return render("bisect.inc", search=search, result=f"r_{search}",
                  pass_end=f"{pass_end:.9e}", fail_end=f"{fail_end:.9e}",
                  pass_limit=f"{limits[0]:.9e}", fail_limit=f"{limits[1]:.9e}",
                  setup_skew="b_x", hold_skew="0", resolution=f"{RESOLUTION:.9e}",
                  margin=f"{deck.MARGIN:.3e}", offset=f"{deck.PAST_ROOT:.3e}",
                  band=deck.FIGURE_BAND, secant=secant, max_steps=max_steps,
                  max_misses=max_misses, evaluate=indent(evaluate))


def default_limits(sign):
    return sign * HALF, -sign * HALF


def run_search(folder, pass_end, fail_end, threshold, sign=1, fig=None, limits=None,
               secant=1, max_steps=deck.MAX_STEPS, max_misses=deck.MAX_MISSES,
               figure_text=None, vectors=BISECT_VECTORS, search="s", judged=False):
    # sign 1: passing at and above the threshold, -1: at and below it
    if fig is None:
        fig = figure(threshold, sign, tanh(50 * PS))
    if figure_text is None:
        figure_text = f"let e_fig = {fig.text}"
    block = search_block(search, pass_end, fail_end, threshold, sign, figure_text,
                         limits or default_limits(sign), secant, max_steps, max_misses,
                         judged)
    block += f'\necho "result = $&r_{search}"'
    declarations = "\n".join(f"let {name} = 0" for name in vectors + [f"r_{search}"])
    text = case("bench.sp").substitute(declarations=declarations, searches=block)
    result = run_deck(text, folder, use_cache=False)
    probes = list(zip([int(p) for p in result.all("probe_phase")], result.all("probe_x"),
                      [p == 1 for p in result.all("probe_ok")]))
    return Run(dict(result.figures), probes)


def exactly(values):
    """probe points are printed to 16 digits"""
    return pytest.approx(values, rel=1e-12, abs=1e-24)


def starts(run, count):
    """the first points evaluated"""
    return [x for _, x, _ in run.probes[:count]]


def final_ends(run):
    """every evaluation moves an end, so the last passing and failing points are the ends"""
    passing = [x for _, x, ok in run.probes if ok][-1]
    failing = [x for _, x, ok in run.probes if not ok][-1]
    return passing, failing


def check_converged(run, threshold, sign=1):
    figures = run.figures
    passing, failing = final_ends(run)
    assert figures["s_valid"] == 1
    # the deck echoes its ends to 6 digits
    assert figures["s_pass"] == pytest.approx(passing, rel=5e-6, abs=0)
    assert figures["s_fail"] == pytest.approx(failing, rel=5e-6, abs=0)
    assert figures["result"] == figures["s_pass"]
    assert abs(passing - failing) <= RESOLUTION
    if sign > 0:
        assert failing < threshold <= passing
    else:
        assert passing <= threshold < failing
    assert figures["s_steps"] == run.phases.count(2)


def start_bracket(pass_end, fail_end, limits):
    """the start bracket moved back inside the limits with its width kept, then
    clamped to the limits"""
    pass_limit, fail_limit = limits
    way = 1 if pass_limit >= fail_limit else -1
    width = abs(pass_end - fail_end)
    good, bad = pass_end, fail_end
    if (bad - fail_limit) * way < 0:
        bad, good = fail_limit, fail_limit + way * width
    if (good - pass_limit) * way > 0:
        good, bad = pass_limit, pass_limit - way * width
    if (bad - fail_limit) * way < 0:
        bad = fail_limit
    return good, bad


def rule_points(run, pass_end, fail_end, fig, sign=1, limits=None, secant=1):
    """the point the step rule gives at each step from the probes before it, with the
    point printed and whether the rule gave a secant step or a midpoint"""
    pass_limit, fail_limit = limits or default_limits(sign)
    way = 1 if pass_limit >= fail_limit else -1
    good, bad = start_bracket(pass_end, fail_end, (pass_limit, fail_limit))
    good_fig = bad_fig = 0.0
    last, pair, start = 0, 0, None
    seen_failing = False
    points = []
    for phase, x, ok in run.probes:
        value = fig.value(x)
        if phase == 0:
            assert x == pytest.approx(good, rel=1e-12, abs=1e-24)
            if ok:
                good_fig = value
                # the step phase starts here when the failing end is known already
                if seen_failing:
                    start = abs(good - bad)
            else:
                seen_failing = True
                grow = 2 * abs(good - bad)
                bad, bad_fig = good, value
                good = good + way * grow
                if (good - pass_limit) * way > 0:
                    good = pass_limit
        elif phase == 1:
            assert x == pytest.approx(bad, rel=1e-12, abs=1e-24)
            if ok:
                grow = 2 * abs(good - bad)
                good, good_fig = bad, value
                bad = bad - way * grow
                if (bad - fail_limit) * way < 0:
                    bad = fail_limit
            else:
                bad_fig = value
                start = abs(good - bad)
        else:
            width = abs(good - bad)
            use_secant = secant == 1
            if pair == 2:
                # two steps that together failed to halve the bracket
                if width > start / 2:
                    use_secant = False
                pair, start = 0, width
            if width <= 2 * RESOLUTION:
                use_secant = False
            if use_secant and good_fig > 0 > bad_fig:
                g_good, g_bad = good_fig, bad_fig
                if abs(good_fig) < deck.FIGURE_BAND and abs(bad_fig) < deck.FIGURE_BAND:
                    g_good, g_bad = math.atanh(good_fig), math.atanh(bad_fig)
                root = bad + (good - bad) * g_bad / (g_bad - g_good)
                # past the root toward the farther end; where the two are equally far
                # the rounding decides, and either side is the rule
                guesses = []
                farther = abs(root - bad) - abs(good - root)
                if farther > -1e-9 * width:
                    guesses.append(root - way * deck.PAST_ROOT)
                if farther < 1e-9 * width:
                    guesses.append(root + way * deck.PAST_ROOT)
                for number, guess in enumerate(guesses):
                    if (guess - bad) * way < deck.MARGIN:
                        guess = bad + way * deck.MARGIN
                    if (good - guess) * way < deck.MARGIN:
                        guess = good - way * deck.MARGIN
                    guesses[number] = guess
                point = min(guesses, key=lambda guess: abs(guess - x))
                pair += 1
                points.append((point, x, "secant"))
            else:
                pair, start = 0, width / 2
                points.append(((good + bad) / 2, x, "midpoint"))
            # illinois: an end kept twice has its figure halved
            if ok:
                good, good_fig = x, value
                if last == 1:
                    bad_fig /= 2
                last = 1
            else:
                bad, bad_fig = x, value
                if last == -1:
                    good_fig /= 2
                last = -1
    return points


def check_replay(run, pass_end, fail_end, threshold, sign=1, limits=None):
    """the steps of a search run with the default figure follow the rule"""
    fig = figure(threshold, sign, tanh(50 * PS))
    return check_rule(rule_points(run, pass_end, fail_end, fig, sign, limits=limits))


def check_rule(points):
    for number, (expected, printed, kind) in enumerate(points, 1):
        tolerance = max(1e-21, 1e-12 * abs(expected))
        assert abs(printed - expected) <= tolerance, (number, kind, expected, printed)
    return [kind for _, _, kind in points]


def test_search_constants():
    assert deck.MAX_BRACKET == 0.1 * PS
    assert deck.MARGIN == 0.05 * PS
    assert deck.PAST_ROOT == 0.045 * PS
    assert deck.FIGURE_BAND == 0.9
    assert deck.WIDEST == pytest.approx(6e-9)
    assert deck.HALVINGS == 16
    assert deck.MAX_STEPS == 48
    assert deck.MAX_MISSES == 16


def test_harness_declares_the_new_vectors():
    for name in ("b_plim", "b_flim", "b_fpass", "b_ffail", "b_misses", "b_nsec", "b_last",
                 "b_w0", "b_mode", "b_r", "b_grow", "b_g", "b_gp", "b_gf"):
        assert name in BISECT_VECTORS


def test_python_figure_matches_nutmeg(tmp_path):
    # the replay of the rule reads the figure in python, so the two must agree
    fig = figure(20 * PS, -1, tanh(7 * PS), linear(9 * PS))
    points = [3 * PS, 11 * PS, 19.5 * PS, 20.5 * PS, 26 * PS, 33 * PS]
    lines = [f"let b_x = {x:.9e}\nlet e_fig = {fig.text}\necho \"fig = $&e_fig\""
             for x in points]
    declarations = "\n".join(f"let {name} = 0" for name in BISECT_VECTORS)
    # ngspice in batch mode fails a deck that runs no analysis
    searches = "\n".join(["tran 1n 10n"] + lines)
    text = case("bench.sp").substitute(declarations=declarations, searches=searches)
    printed = run_deck(text, tmp_path, use_cache=False).all("fig")
    assert printed == pytest.approx([fig.value(x) for x in points], rel=1e-5, abs=1e-9)


# plain bisection

def test_bisect_converges(tmp_path):
    run = run_search(tmp_path, 200 * PS, 50 * PS, 123.45 * PS, secant=0)
    check_converged(run, 123.45 * PS)
    assert run.figures["s_misses"] == 0
    # 150 ps halved 11 times is 0.073 ps
    assert run.phases == [0, 1] + [2] * 11
    assert math.ceil(math.log2(150 * PS / deck.MAX_BRACKET)) == 11


def test_reversed_converges(tmp_path):
    run = run_search(tmp_path, 100 * PS, 250 * PS, 123.45 * PS, sign=-1, secant=0)
    check_converged(run, 123.45 * PS, -1)
    assert run.phases == [0, 1] + [2] * 11


@pytest.mark.parametrize("sign", [1, -1])
def test_midpoints_without_secant(tmp_path, sign):
    # a figure that would make a good secant step, unused
    fig = figure(sign * 123.45 * PS, sign, linear(100 * PS))
    run = run_search(tmp_path, sign * 200 * PS, sign * 50 * PS, sign * 123.45 * PS, sign,
                     fig=fig, secant=0)
    check_converged(run, sign * 123.45 * PS, sign)
    points = rule_points(run, sign * 200 * PS, sign * 50 * PS, fig, sign, secant=0)
    assert check_rule(points) == ["midpoint"] * 11


def test_narrow_start_takes_no_step(tmp_path):
    run = run_search(tmp_path, 100.04 * PS, 100 * PS, 100.02 * PS)
    check_converged(run, 100.02 * PS)
    assert run.phases == [0, 1]
    assert run.figures["s_steps"] == 0


def test_widest_bracket_plain_bisection(tmp_path):
    run = run_search(tmp_path, HALF, -HALF, 123.45 * PS, secant=0)
    check_converged(run, 123.45 * PS)
    assert run.phases == [0, 1] + [2] * deck.HALVINGS


# a miss doubles the bracket toward the limit

@pytest.mark.parametrize("sign", [1, -1])
def test_passing_end_fails_once(tmp_path, sign):
    run = run_search(tmp_path, sign * 150 * PS, sign * 100 * PS, sign * 170.3 * PS, sign)
    check_converged(run, sign * 170.3 * PS, sign)
    check_replay(run, sign * 150 * PS, sign * 100 * PS, sign * 170.3 * PS, sign)
    assert run.figures["s_misses"] == 1
    assert run.phases[:3] == [0, 0, 2]
    # the failing end moves to 150 ps and the bracket grows from 50 to 100 ps
    assert starts(run, 2) == exactly([sign * 150 * PS, sign * 250 * PS])


@pytest.mark.parametrize("sign", [1, -1])
def test_passing_end_fails_twice(tmp_path, sign):
    run = run_search(tmp_path, sign * 150 * PS, sign * 100 * PS, sign * 300 * PS, sign)
    check_converged(run, sign * 300 * PS, sign)
    check_replay(run, sign * 150 * PS, sign * 100 * PS, sign * 300 * PS, sign)
    assert run.figures["s_misses"] == 2
    assert run.phases[:4] == [0, 0, 0, 2]
    assert starts(run, 3) == exactly([sign * 150 * PS, sign * 250 * PS, sign * 450 * PS])


@pytest.mark.parametrize("sign", [1, -1])
def test_failing_end_passes_once(tmp_path, sign):
    run = run_search(tmp_path, sign * 350 * PS, sign * 300 * PS, sign * 200.1 * PS, sign)
    check_converged(run, sign * 200.1 * PS, sign)
    check_replay(run, sign * 350 * PS, sign * 300 * PS, sign * 200.1 * PS, sign)
    assert run.figures["s_misses"] == 1
    assert run.phases[:4] == [0, 1, 1, 2]
    assert starts(run, 3) == exactly([sign * 350 * PS, sign * 300 * PS, sign * 200 * PS])


@pytest.mark.parametrize("sign", [1, -1])
def test_failing_end_passes_twice(tmp_path, sign):
    run = run_search(tmp_path, sign * 350 * PS, sign * 300 * PS, sign * 150 * PS, sign)
    check_converged(run, sign * 150 * PS, sign)
    check_replay(run, sign * 350 * PS, sign * 300 * PS, sign * 150 * PS, sign)
    assert run.figures["s_misses"] == 2
    assert run.phases[:5] == [0, 1, 1, 1, 2]
    # 300 ps passes: the bracket is 200 to 300 ps; 200 ps passes: 0 to 200 ps
    assert starts(run, 4) == exactly([sign * 350 * PS, sign * 300 * PS, sign * 200 * PS, 0])


@pytest.mark.parametrize("sign", [1, -1])
def test_doubling_stops_at_the_passing_limit(tmp_path, sign):
    limits = (sign * 200 * PS, -sign * HALF)
    run = run_search(tmp_path, sign * 150 * PS, sign * 100 * PS, sign * 190 * PS, sign,
                     limits=limits)
    check_converged(run, sign * 190 * PS, sign)
    check_replay(run, sign * 150 * PS, sign * 100 * PS, sign * 190 * PS, sign, limits=limits)
    assert run.figures["s_misses"] == 1
    assert starts(run, 2) == exactly([sign * 150 * PS, sign * 200 * PS])


@pytest.mark.parametrize("sign", [1, -1])
def test_doubling_stops_at_the_failing_limit(tmp_path, sign):
    limits = (sign * HALF, sign * 250 * PS)
    run = run_search(tmp_path, sign * 350 * PS, sign * 300 * PS, sign * 260 * PS, sign,
                     limits=limits)
    check_converged(run, sign * 260 * PS, sign)
    check_replay(run, sign * 350 * PS, sign * 300 * PS, sign * 260 * PS, sign, limits=limits)
    assert run.figures["s_misses"] == 1
    assert starts(run, 3) == exactly([sign * 350 * PS, sign * 300 * PS, sign * 250 * PS])


@pytest.mark.parametrize("sign", [1, -1])
def test_passing_limit_fails(tmp_path, sign):
    limits = (sign * 150 * PS, -sign * HALF)
    with pytest.raises(RunError, match="bracket never valid: the passing limit fails after "
                                       "0 misses"):
        run_search(tmp_path, sign * 150 * PS, sign * 100 * PS, sign * 170 * PS, sign,
                   limits=limits)


@pytest.mark.parametrize("sign", [1, -1])
def test_passing_limit_fails_after_a_doubling(tmp_path, sign):
    limits = (sign * 200 * PS, -sign * HALF)
    with pytest.raises(RunError, match="the passing limit fails after 1 misses"):
        run_search(tmp_path, sign * 150 * PS, sign * 100 * PS, sign * 210 * PS, sign,
                   limits=limits)


@pytest.mark.parametrize("sign", [1, -1])
def test_failing_limit_passes(tmp_path, sign):
    limits = (sign * HALF, sign * 300 * PS)
    with pytest.raises(RunError, match="bracket never valid: the failing limit passes after "
                                       "0 misses"):
        run_search(tmp_path, sign * 350 * PS, sign * 300 * PS, sign * 200 * PS, sign,
                   limits=limits)


@pytest.mark.parametrize("sign", [1, -1])
def test_failing_limit_passes_after_a_doubling(tmp_path, sign):
    limits = (sign * HALF, sign * 250 * PS)
    with pytest.raises(RunError, match="the failing limit passes after 1 misses"):
        run_search(tmp_path, sign * 350 * PS, sign * 300 * PS, sign * 240 * PS, sign,
                   limits=limits)


@pytest.mark.parametrize("sign", [1, -1])
def test_start_clamped_into_the_limits(tmp_path, sign):
    # wider than the limits: moved onto the failing limit, then clamped to both
    limits = (sign * 400 * PS, sign * 20 * PS)
    run = run_search(tmp_path, sign * 900 * PS, sign * 5 * PS, sign * 123.45 * PS, sign,
                     limits=limits)
    check_converged(run, sign * 123.45 * PS, sign)
    assert starts(run, 2) == exactly([sign * 400 * PS, sign * 20 * PS])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("start, moved, threshold", [
    # wholly past the failing limit, either way round
    ((15, 5), (30, 20), 25),
    ((10, 15), (25, 20), 22),
    # across the failing limit
    ((100, 10), (110, 20), 50),
    # wholly past the passing limit, and across it
    ((500, 450), (400, 350), 370),
    ((410, 300), (400, 290), 350),
    # wider than the room between the limits, though only past the passing one
    ((900, 30), (400, 20), 123.45),
    # on both limits, and just inside them
    ((400, 20), (400, 20), 123.45),
    ((399.9, 20.1), (399.9, 20.1), 123.45),
])
def test_start_moved_inside_the_limits(tmp_path, sign, start, moved, threshold):
    limits = (sign * 400 * PS, sign * 20 * PS)
    pass_end, fail_end = sign * start[0] * PS, sign * start[1] * PS
    expected = [sign * moved[0] * PS, sign * moved[1] * PS]
    assert start_bracket(pass_end, fail_end, limits) == pytest.approx(expected, rel=1e-12)
    fig = figure(sign * threshold * PS, sign, tanh(50 * PS))
    run = run_search(tmp_path, pass_end, fail_end, sign * threshold * PS, sign, fig=fig,
                     limits=limits)
    check_converged(run, sign * threshold * PS, sign)
    assert run.figures["s_misses"] == 0
    assert starts(run, 2) == exactly(expected)
    check_rule(rule_points(run, pass_end, fail_end, fig, sign, limits=limits))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("start, limits", [
    # limits that leave no room
    ((25, 15), (20, 20)),
    # a start of no width inside the limits, which kisetta.deck never writes
    ((100, 100), (400, 20))])
def test_start_empty(tmp_path, sign, start, limits):
    with pytest.raises(RunError, match="bracket starts empty"):
        run_search(tmp_path, sign * start[0] * PS, sign * start[1] * PS, sign * 50 * PS, sign,
                   limits=(sign * limits[0] * PS, sign * limits[1] * PS))


def test_misses_reach_the_widest_bracket(tmp_path):
    # a start bracket of 0.1 ps doubles out to the far limit within the misses allowed
    run = run_search(tmp_path, 0.05 * PS, -0.05 * PS, 2.99e-9)
    check_converged(run, 2.99e-9)
    assert run.figures["s_misses"] <= deck.MAX_MISSES
    assert run.phases.count(0) == run.figures["s_misses"] + 1


def test_misses_reach_the_widest_bracket_at_four_times_the_relaxed_skew(tmp_path):
    run = run_search(tmp_path, 0.05 * PS, -0.05 * PS, 4 * 2.99e-9,
                     limits=(4 * HALF, -4 * HALF), max_steps=deck.max_steps(4),
                     max_misses=deck.max_misses(4))
    check_converged(run, 4 * 2.99e-9)
    assert run.figures["s_misses"] <= deck.max_misses(4)
    assert run.figures["s_steps"] <= deck.max_steps(4)


def test_narrower_start_runs_out_of_misses(tmp_path):
    # kisetta.deck refuses a seed this narrow, the deck alone does not
    with pytest.raises(RunError, match=f"never valid after {deck.MAX_MISSES + 1} misses"):
        run_search(tmp_path, 1e-15, -1e-15, 2.99e-9)


def test_misses_cap(tmp_path):
    # two misses: one over the cap stops the deck, at the cap the search ends
    with pytest.raises(RunError, match="bracket never valid after 2 misses"):
        run_search(tmp_path / "one", 150 * PS, 100 * PS, 300 * PS, max_misses=1)
    run = run_search(tmp_path / "two", 150 * PS, 100 * PS, 300 * PS, max_misses=2)
    check_converged(run, 300 * PS)
    assert run.figures["s_misses"] == 2


# the step rule

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("shape", ["linear", "tanh"])
def test_accurate_guess_closes_in_one_more_step(tmp_path, sign, shape):
    # linear: one end figure outside the band, so the secant is on the figure itself;
    # tanh: both inside the band, so the inverse hyperbolic tangent makes it linear
    threshold = sign * 123.45 * PS
    side = linear(0.8e-9) if shape == "linear" else tanh(1e-9)
    fig = figure(threshold, sign, side)
    run = run_search(tmp_path, sign * 1e-9, -sign * 1e-9, threshold, sign, fig=fig)
    check_converged(run, threshold, sign)
    assert run.figures["s_steps"] == 2
    assert run.phases == [0, 1, 2, 2]
    # each guess lies just past the root, on the side of the farther end
    assert run.points == exactly([threshold - sign * deck.PAST_ROOT,
                                  threshold + sign * deck.PAST_ROOT])
    check_rule(rule_points(run, sign * 1e-9, -sign * 1e-9, fig, sign))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("end, inside, first", [("pass", 0.002, 0.05), ("fail", 0.002, 0.05),
                                                ("pass", 0.01, 0.055), ("fail", 0.01, 0.055)])
def test_guess_kept_inside_the_margin(tmp_path, sign, end, inside, first):
    # the figure's root lies just inside one end, away from the threshold of 5 ps;
    # the guess goes 0.045 ps past the root toward the farther end, and no closer
    # than 0.05 ps to either end
    good, bad = sign * 9 * PS, sign * 1 * PS
    near = good if end == "pass" else bad
    root = near - sign * inside * PS if end == "pass" else near + sign * inside * PS
    fig = figure(root, sign, linear(8 * PS))
    run = run_search(tmp_path, good, bad, sign * 5 * PS, sign, fig=fig)
    check_converged(run, sign * 5 * PS, sign)
    step = first * PS if end == "fail" else -first * PS
    assert run.points[0] == exactly(near + sign * step)
    check_rule(rule_points(run, good, bad, fig, sign))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("flat_side", ["fail", "pass"])
def test_figure_flat_on_one_side(tmp_path, sign, flat_side):
    threshold = sign * 123.45 * PS
    if flat_side == "fail":
        fig = figure(threshold, sign, linear(80 * PS), flat(-1.0))
    else:
        fig = figure(threshold, sign, flat(1.0), linear(180 * PS))
    run = run_search(tmp_path, sign * 200 * PS, -sign * 200 * PS, threshold, sign, fig=fig)
    check_converged(run, threshold, sign)
    assert run.figures["s_steps"] < deck.MAX_STEPS
    check_rule(rule_points(run, sign * 200 * PS, -sign * 200 * PS, fig, sign))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("threshold", [123.45 * PS, 2.9e-9, -2.99e-9])
def test_step_figure_on_the_widest_bracket(tmp_path, sign, threshold):
    threshold *= sign
    fig = figure(threshold, sign, flat(1.0), flat(-1.0))
    run = run_search(tmp_path, sign * HALF, -sign * HALF, threshold, sign, fig=fig)
    check_converged(run, threshold, sign)
    assert run.figures["s_steps"] < deck.MAX_STEPS
    check_rule(rule_points(run, sign * HALF, -sign * HALF, fig, sign))


def worst_case_steps(width):
    """steps the rule needs when every secant step gains the margin alone"""
    steps = 0
    while width > RESOLUTION:
        start = width
        for _ in range(2):
            if width > RESOLUTION:
                width -= deck.MARGIN
                steps += 1
        if width > RESOLUTION and width > start / 2:
            width /= 2
            steps += 1
    return steps


def test_step_cap_covers_the_worst_case():
    needed = worst_case_steps(deck.WIDEST)
    assert needed <= deck.MAX_STEPS
    # and no looser than one halving
    assert needed >= deck.MAX_STEPS - 3
    # every bracket lies inside plus or minus the relaxed skew of the slowest pair
    assert deck.WIDEST == 2 * deck.relaxed_skew(deck.MAX_SLEW, deck.MAX_SLEW)
    for slews in [(0.01, 0.01), (1.5, 0.01), (0.01, 1.5), (0.5, 1.5)]:
        assert 2 * deck.relaxed_skew(*slews) <= deck.WIDEST


@pytest.mark.parametrize("relax, steps, misses", [(1, 48, 16), (2, 51, 17), (4, 54, 18)])
def test_caps_cover_the_widest_bracket_at_each_relax_factor(relax, steps, misses):
    # a retried point's brackets lie inside plus or minus its wider relaxed skew
    assert deck.max_steps(relax) == steps and deck.max_misses(relax) == misses
    needed = worst_case_steps(relax * deck.WIDEST)
    assert deck.max_steps(relax) - 3 <= needed <= deck.max_steps(relax)
    # a start bracket of 0.1 ps doubled this often spans the widest bracket, and no
    # fewer doublings do
    assert deck.MAX_BRACKET * 2 ** misses >= relax * deck.WIDEST
    assert deck.MAX_BRACKET * 2 ** (misses - 1) < relax * deck.WIDEST
    assert 2 * Job("j", "rise", deck.MAX_SLEW, deck.MAX_SLEW, relax=relax).relaxed == \
        pytest.approx(relax * deck.WIDEST)


def test_caps_are_rendered_at_the_jobs_relax_factor():
    for relax, steps, misses in [(1, 48, 16), (4, 54, 18)]:
        held = ConstraintDeck("sky130_fd_sc_hd__dfxtp_1", "tt", "plain", "x.spice", 1.8, 25,
                              "tt", "/opt/pdk", "rise", "a_891_413", title="caps")
        held.add(Job("r00", "rise", 1.5, 1.5, relax=relax))
        text = held.text()
        assert f"if b_k ge {steps}\n" in text and f"step cap {steps} reached" in text
        assert f"if b_misses gt {misses}\n" in text
        assert f"let b_plim = {3e-9 * relax:.6e}" in text


@pytest.mark.parametrize("sign", [1, -1])
def test_midpoint_after_two_steps_that_fail_to_halve(tmp_path, sign):
    # the passing side's figure is nearly zero, so each secant step lands 0.05 ps
    # inside the passing end
    good, bad, threshold = sign * 40 * PS, 0.0, sign * 5 * PS
    fig = figure(threshold, sign, flat(1e-4), flat(-1.0))
    run = run_search(tmp_path, good, bad, threshold, sign, fig=fig)
    check_converged(run, threshold, sign)
    points = run.points
    assert points[:2] == exactly([good - sign * 0.05 * PS, good - sign * 0.1 * PS])
    assert points[2] == exactly((good - sign * 0.1 * PS) / 2)
    kinds = check_rule(rule_points(run, good, bad, fig, sign))
    assert kinds[:3] == ["secant", "secant", "midpoint"]


@pytest.mark.parametrize("sign", [1, -1])
def test_no_midpoint_after_two_steps_that_halve(tmp_path, sign):
    threshold = sign * 123.45 * PS
    fig = figure(threshold, sign, tanh(50 * PS))
    run = run_search(tmp_path, sign * 200 * PS, -sign * 200 * PS, threshold, sign, fig=fig)
    check_converged(run, threshold, sign)
    kinds = check_rule(rule_points(run, sign * 200 * PS, -sign * 200 * PS, fig, sign))
    assert kinds == ["secant"] * 5 + ["midpoint"]
    # steps 1 and 2 leave 219 ps of 400, steps 3 and 4 leave 19 ps, and step 5 leaves
    # a bracket within 0.2 ps that closes at its midpoint
    widths = []
    for count in (4, 6, 7):
        ends = Run(run.figures, run.probes[:count])
        widths.append(abs(final_ends(ends)[0] - final_ends(ends)[1]))
    assert widths[0] <= 200 * PS and widths[1] <= widths[0] / 2
    assert RESOLUTION < widths[2] <= 2 * RESOLUTION


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("width, kind", [(0.2, "midpoint"), (0.2001, "secant")])
def test_bracket_within_twice_the_resolution_closes_at_its_midpoint(tmp_path, sign, width,
                                                                    kind):
    # the root lies 0.03 ps inside the failing end, so a secant step lands 0.075 ps in
    bad = sign * 100 * PS
    good = bad + sign * width * PS
    threshold = bad + sign * 0.03 * PS
    fig = figure(threshold, sign, linear(1e-9))
    run = run_search(tmp_path, good, bad, threshold, sign, fig=fig)
    check_converged(run, threshold, sign)
    assert run.figures["s_steps"] == 1
    assert check_rule(rule_points(run, good, bad, fig, sign)) == [kind]
    if kind == "midpoint":
        assert run.points == exactly([(good + bad) / 2])
    else:
        assert run.points == [pytest.approx(threshold + sign * deck.PAST_ROOT, rel=0,
                                            abs=1e-4 * PS)]


def test_secant_needs_figures_of_opposite_sign(tmp_path):
    # a figure negative on both sides leaves the secant without a root, so each step
    # is a midpoint
    fig = figure(123.45 * PS, 1, flat(-0.5), flat(-1.0))
    run = run_search(tmp_path, 200 * PS, 50 * PS, 123.45 * PS, fig=fig)
    check_converged(run, 123.45 * PS)
    kinds = check_rule(rule_points(run, 200 * PS, 50 * PS, fig))
    assert kinds == ["midpoint"] * 11


# the figure is checked at every evaluation

@pytest.mark.parametrize("text, message", [
    ("let e_fig = 3.001", "figure 3.001 at .* is outside the rails"),
    ("let e_fig = -3.001", "figure -3.001 at .* is outside the rails"),
    ("let e_fig = ln(0)", "figure -INF at .* is outside the rails"),
    ("let e_fig = ln(0) - ln(0)", "is not a number"),
    ("let e_fig = e_never", "e_never is not available"),
])
def test_bad_figure_stops_the_deck(tmp_path, text, message):
    with pytest.raises(RunError, match=message):
        run_search(tmp_path, 200 * PS, 50 * PS, 123.45 * PS, figure_text=text)


def test_figure_never_defined_stops_the_deck(tmp_path):
    vectors = [name for name in BISECT_VECTORS if name != "e_fig"]
    with pytest.raises(RunError, match="e_fig is not available"):
        run_search(tmp_path, 200 * PS, 50 * PS, 123.45 * PS, figure_text="", vectors=vectors)


def test_search_through_evaluate(tmp_path):
    fig = figure(123.45 * PS, 1, tanh(50 * PS))
    run = run_search(tmp_path, 200 * PS, -200 * PS, 123.45 * PS, fig=fig,
                     vectors=JUDGED_VECTORS, judged=True)
    check_converged(run, 123.45 * PS)
    check_rule(rule_points(run, 200 * PS, -200 * PS, fig))
    assert run.figures["s_width"] <= RESOLUTION


@pytest.mark.parametrize("figure_text, at", [
    ("", "2E-10"),
    # a figure at the passing end only
    ("if b_phase eq 0\n  let e_fig = 0.5\nend", "5E-11")])
def test_judge_without_a_figure_stops_the_search(tmp_path, figure_text, at):
    # evaluate.inc sets the figure out of range before the judge; the declared 0, or
    # the figure left by the point before, would let the search run on
    with pytest.raises(RunError, match=f"figure 10 at {at} is outside the rails"):
        run_search(tmp_path, 200 * PS, 50 * PS, 123.45 * PS, figure_text=figure_text,
                   vectors=JUDGED_VECTORS, judged=True)


def test_figure_of_three_is_accepted(tmp_path):
    fig = figure(123.45 * PS, 1, flat(3.0), flat(-3.0))
    run = run_search(tmp_path, 200 * PS, 50 * PS, 123.45 * PS, fig=fig)
    check_converged(run, 123.45 * PS)
    check_rule(rule_points(run, 200 * PS, 50 * PS, fig))


# caps, just past each limit

@pytest.mark.parametrize("cap, accepted", [(10, False), (11, True), (12, True)])
def test_step_cap_of_plain_bisection(tmp_path, cap, accepted):
    # 150 ps needs 11 halvings
    if accepted:
        run = run_search(tmp_path, 200 * PS, 50 * PS, 123.45 * PS, secant=0, max_steps=cap)
        check_converged(run, 123.45 * PS)
        assert run.figures["s_steps"] == 11
    else:
        with pytest.raises(RunError, match="step cap 10 reached with the bracket"):
            run_search(tmp_path, 200 * PS, 50 * PS, 123.45 * PS, secant=0, max_steps=cap)


def test_step_cap_of_secant_steps(tmp_path):
    fig = figure(123.45 * PS, 1, linear(80 * PS), flat(-1.0))
    needed = run_search(tmp_path / "free", 200 * PS, -200 * PS, 123.45 * PS,
                        fig=fig).figures["s_steps"]
    assert needed > 2
    with pytest.raises(RunError, match=f"step cap {needed - 1:.0f} reached"):
        run_search(tmp_path / "short", 200 * PS, -200 * PS, 123.45 * PS, fig=fig,
                   max_steps=int(needed) - 1)
    for cap in (needed, needed + 1):
        run = run_search(tmp_path / f"cap{cap:.0f}", 200 * PS, -200 * PS, 123.45 * PS,
                         fig=fig, max_steps=int(cap))
        check_converged(run, 123.45 * PS)
        assert run.figures["s_steps"] == needed


# the pair after a miss

def test_midpoint_after_a_clamped_miss(tmp_path):
    # 150 ps fails, the bracket doubles to 250 ps clamped at the 160 ps limit; the
    # start bracket was 50 ps wide, the one searched is 10 ps
    fig = figure(155 * PS, 1, flat(1e-4), flat(-1.0))
    limits = (160 * PS, -HALF)
    run = run_search(tmp_path, 150 * PS, 100 * PS, 155 * PS, fig=fig, limits=limits)
    check_converged(run, 155 * PS)
    assert run.phases[:3] == [0, 0, 2]
    assert run.points[:2] == exactly([159.95 * PS, 159.9 * PS])
    assert run.points[2] == exactly((150 + 159.9) / 2 * PS)
    kinds = check_rule(rule_points(run, 150 * PS, 100 * PS, fig, limits=limits))
    assert kinds[:3] == ["secant", "secant", "midpoint"]


# printed ends

@pytest.mark.parametrize("low", [99.9046 * PS, 999.9056 * PS])
def test_final_bracket_across_a_decade_is_accepted(tmp_path, low):
    # four midpoints from 1.6 ps end on low and low + 0.1 ps
    run = run_search(tmp_path, low + 1.6 * PS, low, low + 0.05 * PS, secant=0,
                     search="r00_sa")
    figures = job_figures()
    figures.update({name: value for name, value in run.figures.items()
                    if name.startswith("r00_sa_")})
    assert figures["r00_sa_steps"] == 4
    passing, failing = final_ends(run)
    assert abs(passing - failing) <= RESOLUTION
    # the echoed ends read wider than 0.1 ps, the width computed in the deck does not
    assert abs(figures["r00_sa_pass"] - figures["r00_sa_fail"]) > RESOLUTION
    assert figures["r00_sa_width"] == pytest.approx(abs(passing - failing), rel=5e-6)
    assert point(figures).setup_asymptote == figures["r00_sa_pass"]


def put_printed(figures, name, passing, failing, width):
    put_search(figures, name, passing)
    figures[f"{name}_fail"] = failing
    figures[f"{name}_width"] = width


@pytest.mark.parametrize("failing, passing, width, accepted", [
    # ends of 99.94962 and 100.04952 ps, echoed 0.1004 ps apart
    (99.9496, 100.050, 0.0999, True),
    # ends of 999.9452 and 1000.0451 ps, echoed 0.105 ps apart
    (999.945, 1000.05, 0.0999, True),
    # echoed within the limit, but 0.1002 ps wide in the deck
    (99.9499, 100.050, 0.1002, False),
    (999.950, 1000.05, 0.1002, False),
])
def test_bracket_across_a_decade(failing, passing, width, accepted):
    figures = job_figures()
    put_printed(figures, "r00_sa", passing * PS, failing * PS, width * PS)
    if accepted:
        assert point(figures).setup_asymptote == passing * PS
    else:
        with pytest.raises(SearchError, match="r00_sa: final bracket 0.1002 ps is wider"):
            point(figures)


@pytest.mark.parametrize("apart, accepted", [(0.1005, True), (0.1006, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_echoed_ends_allowed_half_a_unit_of_their_sixth_digit(sign, apart, accepted):
    # at 100 ps the sixth digit is 0.001 ps, below it 0.0001 ps, so 0.00055 ps in all
    figures = job_figures()
    put_printed(figures, "r00_ha", sign * 100 * PS, sign * (100 - apart) * PS, 0.05 * PS)
    if accepted:
        assert point(figures).hold_asymptote == sign * 100 * PS
    else:
        with pytest.raises(SearchError, match=f"final bracket {apart:.4f} ps is wider"):
            point(figures)


@pytest.mark.parametrize("sign", [1, -1])
def test_echoed_ends_far_apart_near_a_nanosecond_are_refused(sign):
    # 999.0 and 998.8901 ps are exact to their sixth digit, 0.1099 ps apart
    figures = job_figures()
    put_printed(figures, "r00_ha", sign * 999.0 * PS, sign * 998.8901 * PS, 0.05 * PS)
    with pytest.raises(SearchError, match="final bracket 0.1099 ps is wider"):
        point(figures)


# largest rise

def test_falling_contour_has_no_rise():
    assert largest_rise([(5 * PS, 1 * PS), (4 * PS, 2 * PS), (3 * PS, 3 * PS)]) == 0
    assert largest_rise([(3 * PS, 3 * PS), (5 * PS, 1 * PS), (4 * PS, 2 * PS)]) == 0


def test_largest_rise_either_order():
    larger_first = [(3.0, 1.0), (3.7, 2.0), (2.0, 3.0), (2.3, 4.0)]
    larger_last = [(3.0, 1.0), (3.3, 2.0), (2.0, 3.0), (2.7, 4.0)]
    assert largest_rise(larger_first) == pytest.approx(0.7)
    assert largest_rise(larger_last) == pytest.approx(0.7)
    assert largest_rise(list(reversed(larger_first))) == pytest.approx(0.7)
    assert largest_rise(list(reversed(larger_last))) == pytest.approx(0.7)


def test_rise_measured_from_lowest_setup():
    assert largest_rise([(3.0, 1.0), (2.0, 2.0), (2.5, 3.0), (2.9, 4.0)]) == pytest.approx(0.9)


# figures of one finished job

SA, HA, KNEE = 120 * PS, 40 * PS, 19.5 * PS
OFFSETS = [5, 10, 20, 50, 100]
FALLING = [20, 10, 5, 2, 1]


def put_search(figures, name, passing, width=0.04 * PS, valid=1, misses=0, steps=5):
    figures[f"{name}_pass"] = passing
    figures[f"{name}_fail"] = passing - width
    figures[f"{name}_valid"] = valid
    figures[f"{name}_misses"] = misses
    figures[f"{name}_steps"] = steps
    figures[f"{name}_width"] = width


def job_figures(job="r00", full=False, reference=300 * PS, doubled=300.03 * PS):
    figures = {f"{job}_ref": reference, f"{job}_ref2": doubled, f"{job}_count": 57}
    put_search(figures, f"{job}_sa", SA)
    put_search(figures, f"{job}_ha", HA)
    put_search(figures, f"{job}_knee", KNEE)
    for number in range(1, 5):
        figures[f"{job}_above{number}"] = 1
    if full:
        for offset, fall in zip(OFFSETS, FALLING):
            put_search(figures, f"{job}_hs{offset}", HA + fall * PS)
            put_search(figures, f"{job}_sh{offset}", SA + fall * PS)
    return figures


def point(figures, arc="rise", full=False):
    return arc_point(figures, "r00", arc, 0.01, 0.5, full)


@pytest.mark.parametrize("number", [1, 2, 3, 4])
def test_failing_window_above_the_knee_is_an_error(number):
    figures = job_figures()
    figures[f"r00_above{number}"] = 0
    with pytest.raises(SearchError, match=f"window {number} above the knee"):
        point(figures)


def test_missing_window_above_the_knee_is_an_error():
    figures = job_figures()
    del figures["r00_above3"]
    with pytest.raises(SearchError, match="r00_above3"):
        point(figures)


def test_asymptotes_without_a_knee():
    figures = job_figures()
    for suffix in ("pass", "fail", "valid", "misses", "steps"):
        del figures[f"r00_knee_{suffix}"]
    for number in range(1, 5):
        del figures[f"r00_above{number}"]
    result = arc_point(figures, "r00", "rise", 0.01, 0.5, False, knee=False)
    assert result.setup_asymptote == SA and result.hold_asymptote == HA
    assert result.knee_setup is None and result.knee_hold is None


def test_arc_point_fields():
    found = point(job_figures())
    assert found.setup_asymptote == SA
    assert found.hold_asymptote == HA
    assert found.knee_setup == pytest.approx(SA + KNEE)
    assert found.knee_hold == pytest.approx(HA + KNEE)
    assert found.transients == 57
    assert found.contour == []
    assert sorted(found.searches) == ["ha", "knee", "sa"]
    assert (found.searches["sa"].misses, found.searches["sa"].steps) == (0, 5)


def test_arc_point_accepts_figure_list():
    found = point(list(job_figures().items()))
    assert found.knee_setup == pytest.approx(SA + KNEE)


def test_full_contour():
    found = point(job_figures(full=True), full=True)
    relaxed = 1.3333333e-9
    assert len(found.contour) == 12
    assert (SA + 5 * PS, HA + 20 * PS) in found.contour
    assert (SA + 2 * PS, HA + 50 * PS) in found.contour
    assert (SA, pytest.approx(relaxed)) in found.contour
    assert (pytest.approx(relaxed), HA) in found.contour
    assert found.largest_rise == 0
    assert found.knee_excess == 0


def test_full_contour_at_four_times_the_relaxed_skew():
    # the traced asymptote points sit at the relaxed skew that the job ran at
    found = arc_point(job_figures(full=True), "r00", "rise", 0.01, 0.5, True, relax=4)
    assert (SA, pytest.approx(4 * 1.3333333e-9)) in found.contour
    assert (pytest.approx(4 * 1.3333333e-9), HA) in found.contour


@pytest.mark.parametrize("excess, accepted", [(0.9, True), (1.1, False)])
@pytest.mark.parametrize("search, value", [("r00_hs20", HA + KNEE), ("r00_sh20", SA + KNEE)])
def test_point_beyond_knee(search, value, excess, accepted):
    # the knee offset is 19.5 ps, so hs20 has just more setup than the knee and
    # sh20 just more hold, and neither may need more of the other skew
    figures = job_figures(full=True)
    put_search(figures, search, value + excess * PS)
    if accepted:
        assert point(figures, full=True).knee_excess == pytest.approx(excess * PS)
    else:
        with pytest.raises(SearchError, match="1.100 ps more than the knee"):
            point(figures, full=True)


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_knee_excess_either_order(first, second):
    points = [(10.1, 10.0 + first), (9.0, 11.0), (10.0 + second, 10.1), (11.0, 9.0)]
    assert knee_excess(points, 10.0, 10.0) == pytest.approx(max(first, second))
    assert knee_excess(list(reversed(points)), 10.0, 10.0) == pytest.approx(max(first, second))


def test_knee_excess_inside_quadrant():
    assert knee_excess([(9.0, 11.0), (11.0, 9.0), (10.0, 9.5)], 10.0, 10.0) == 0


@pytest.mark.parametrize("width, accepted", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("search", ["sa", "ha", "knee"])
def test_bracket_width_limit(search, width, accepted):
    figures = job_figures()
    put_search(figures, f"r00_{search}", 100 * PS, width=width * PS)
    if accepted:
        assert point(figures).searches[search].width == pytest.approx(width * PS, rel=1e-9,
                                                                      abs=0)
    else:
        with pytest.raises(SearchError, match="wider than 0.1 ps"):
            point(figures)


def test_contour_bracket_width_limit():
    figures = job_figures(full=True)
    put_search(figures, "r00_hs20", HA + 5 * PS, width=0.1001 * PS)
    with pytest.raises(SearchError, match="r00_hs20"):
        point(figures, full=True)


def test_invalid_bracket():
    figures = job_figures()
    put_search(figures, "r00_knee", KNEE, valid=0, misses=3)
    with pytest.raises(SearchError, match="never valid"):
        point(figures)


@pytest.mark.parametrize("moved, accepted", [(0.0999, True), (0.1001, False), (-0.0999, True),
                                             (-0.1001, False)])
def test_reference_moved_by_doubled_skew(moved, accepted):
    figures = job_figures(doubled=(300 + moved) * PS)
    if accepted:
        assert point(figures).reference_doubled == pytest.approx((300 + moved) * PS)
    else:
        with pytest.raises(SearchError, match="moved the reference delay"):
            point(figures)


def test_reference_not_positive():
    with pytest.raises(SearchError, match="not positive"):
        point(job_figures(reference=0.0, doubled=0.0))


@pytest.mark.parametrize("name", ["r00_ref", "r00_ref2", "r00_count", "r00_sa_pass",
                                  "r00_ha_fail", "r00_knee_valid", "r00_knee_misses",
                                  "r00_sa_steps", "r00_knee_width"])
def test_missing_figure(name):
    figures = job_figures()
    del figures[name]
    with pytest.raises(SearchError, match=f"figure {name} is missing"):
        point(figures)


def test_missing_contour_figure():
    figures = job_figures(full=True)
    del figures["r00_sh100_pass"]
    with pytest.raises(SearchError, match="r00_sh100_pass"):
        point(figures, full=True)
    assert point(figures, full=False).contour == []
