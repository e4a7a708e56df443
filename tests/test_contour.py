import math
from pathlib import Path

import pytest

from kisetta import deck
from kisetta.contour import SearchError, arc_point, knee_excess, largest_rise
from kisetta.deck import DeckTemplate, indent, render
from kisetta.ngspice import RunError, run_deck

CASES = Path(__file__).parent / "cases" / "search"
PS = 1e-12

BISECT_VECTORS = ["e_count", "e_ts", "e_th", "e_ok", "b_pass", "b_fail", "b_width", "b_dir",
                  "b_steps", "b_shifts", "b_phase", "b_k", "b_valid", "b_failseen", "b_x"]


# bisection in ngspice on a fixed threshold

def case(name):
    return DeckTemplate((CASES / name).read_text())


def search_block(search, pass_end, fail_end, threshold, relation):
    evaluate = case("threshold.inc").substitute(search=search, relation=relation,
                                                threshold=f"{threshold:.9e}")
    return render("bisect.inc", search=search, result=f"r_{search}",
                  pass_end=f"{pass_end:.9e}", fail_end=f"{fail_end:.9e}",
                  setup_skew="b_x", hold_skew="0", resolution=f"{deck.RESOLUTION:.3e}",
                  max_steps=deck.MAX_STEPS, max_shifts=deck.MAX_SHIFTS,
                  evaluate=indent(evaluate))


def run_search(folder, pass_end, fail_end, threshold, relation="ge"):
    block = search_block("s", pass_end, fail_end, threshold, relation)
    block += '\necho "result = $&r_s"'
    declarations = "\n".join(f"let {name} = 0" for name in BISECT_VECTORS + ["r_s"])
    text = case("bench.sp").substitute(declarations=declarations, searches=block)
    result = run_deck(text, folder, use_cache=False)
    figures = dict(result.figures)
    phases = [int(value) for value in result.all("probe_phase")]
    return figures, phases


def expected_steps(width):
    return min(18, math.ceil(math.log2(width / (0.05 * PS))))


def check_converged(figures, threshold, relation):
    passing, failing = figures["s_pass"], figures["s_fail"]
    assert figures["s_valid"] == 1
    assert figures["result"] == passing
    assert abs(passing - failing) <= 0.1 * PS
    assert abs(passing - threshold) <= 0.1 * PS
    if relation == "ge":
        assert failing < threshold <= passing
    else:
        assert passing <= threshold < failing


def test_search_constants():
    assert deck.RESOLUTION == 0.05 * PS
    assert deck.MAX_STEPS == 18
    assert deck.MAX_SHIFTS == 2


def test_bisect_converges(tmp_path):
    figures, phases = run_search(tmp_path, 200 * PS, 50 * PS, 123.45 * PS)
    check_converged(figures, 123.45 * PS, "ge")
    assert figures["s_shifts"] == 0
    assert phases == [0, 1] + [2] * expected_steps(150 * PS)
    assert phases.count(2) == 12


def test_bisect_steps_capped(tmp_path):
    # 20 ns needs 19 halvings to reach 0.05 ps, the cap still ends below 0.1 ps
    figures, phases = run_search(tmp_path, 10e-9, -10e-9, 123.45 * PS)
    check_converged(figures, 123.45 * PS, "ge")
    assert math.ceil(math.log2(20e-9 / (0.05 * PS))) == 19
    assert phases == [0, 1] + [2] * 18


def test_bisect_one_step_at_least(tmp_path):
    figures, phases = run_search(tmp_path, 100.04 * PS, 100 * PS, 100.02 * PS)
    check_converged(figures, 100.02 * PS, "ge")
    assert phases == [0, 1, 2]


def test_passing_end_fails_two_shifts(tmp_path):
    figures, phases = run_search(tmp_path, 150 * PS, 100 * PS, 249.9 * PS)
    check_converged(figures, 249.9 * PS, "ge")
    assert figures["s_shifts"] == 2
    assert phases == [0, 0, 0] + [2] * expected_steps(50 * PS)


def test_passing_end_fails_one_shift(tmp_path):
    figures, phases = run_search(tmp_path, 150 * PS, 100 * PS, 170.3 * PS)
    check_converged(figures, 170.3 * PS, "ge")
    assert figures["s_shifts"] == 1
    assert phases == [0, 0] + [2] * expected_steps(50 * PS)


def test_passing_end_fails_past_reach(tmp_path):
    with pytest.raises(RunError, match="kisetta_error s bracket never valid after 3 shifts"):
        run_search(tmp_path, 150 * PS, 100 * PS, 250.1 * PS)


def test_failing_end_passes_two_shifts(tmp_path):
    figures, phases = run_search(tmp_path, 350 * PS, 300 * PS, 200.1 * PS)
    check_converged(figures, 200.1 * PS, "ge")
    assert figures["s_shifts"] == 2
    assert phases == [0, 1, 1, 1] + [2] * expected_steps(50 * PS)


def test_failing_end_passes_past_reach(tmp_path):
    with pytest.raises(RunError, match="bracket never valid"):
        run_search(tmp_path, 350 * PS, 300 * PS, 199.9 * PS)


def test_reversed_converges(tmp_path):
    figures, phases = run_search(tmp_path, 100 * PS, 250 * PS, 123.45 * PS, relation="le")
    check_converged(figures, 123.45 * PS, "le")
    assert phases == [0, 1] + [2] * expected_steps(150 * PS)


def test_reversed_passing_end_fails_two_shifts(tmp_path):
    figures, phases = run_search(tmp_path, 300 * PS, 350 * PS, 200.1 * PS, relation="le")
    check_converged(figures, 200.1 * PS, "le")
    assert figures["s_shifts"] == 2
    assert phases == [0, 0, 0] + [2] * expected_steps(50 * PS)


def test_reversed_passing_end_fails_past_reach(tmp_path):
    with pytest.raises(RunError, match="bracket never valid"):
        run_search(tmp_path, 300 * PS, 350 * PS, 199.9 * PS, relation="le")


def test_reversed_failing_end_passes_two_shifts(tmp_path):
    figures, phases = run_search(tmp_path, 100 * PS, 150 * PS, 249.9 * PS, relation="le")
    check_converged(figures, 249.9 * PS, "le")
    assert figures["s_shifts"] == 2
    assert phases == [0, 1, 1, 1] + [2] * expected_steps(50 * PS)


def test_reversed_failing_end_passes_past_reach(tmp_path):
    with pytest.raises(RunError, match="bracket never valid"):
        run_search(tmp_path, 100 * PS, 150 * PS, 250.1 * PS, relation="le")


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


def put_search(figures, name, passing, width=0.04 * PS, valid=1, shifts=0):
    figures[f"{name}_pass"] = passing
    figures[f"{name}_fail"] = passing - width
    figures[f"{name}_valid"] = valid
    figures[f"{name}_shifts"] = shifts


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
    for suffix in ("pass", "fail", "valid", "shifts"):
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
        assert point(figures).searches[search].width == pytest.approx(width * PS)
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
    put_search(figures, "r00_knee", KNEE, valid=0, shifts=3)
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
                                  "r00_ha_fail", "r00_knee_valid", "r00_knee_shifts"])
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
