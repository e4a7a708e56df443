import pytest

from kisetta.deck import template
from kisetta.ngspice import RunError, run_deck

VDD = 1.8
TCLK = 2e-9
REF = 300e-12
TEND = 5e-9


def judge_deck(arc, q_points, rail=0.0, node="q"):
    """the pass rule of the constraint decks applied to a Q wave drawn by a source"""
    judge = template(f"judge_{arc}.inc").template
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in q_points)
    return f"""* judge rule on a drawn output
vq {node} 0 pwl({pwl})
rq {node} 0 1k
.control
set noaskquit
set num_threads=1
let vdd = {VDD}
let pushout = 0.1
let e_tclk = {TCLK}
let e_edge = {TCLK}
let e_ref = {REF}
let e_ok = 0
let e_in = 0
let e_tf = 0
let e_tail = 0
let e_tj = 0
let e_fig = 0
let e_margin = 0
let e_dep = 0
let e_rail = {rail}
tran 1p {TEND} 0 5p
let e_tj = e_edge + (1 + pushout) * e_ref
meas tran e_vj find v(q) at=$&e_tj
{judge}
echo "ok = $&e_ok"
echo "fig = $&e_fig"
echo "kisetta_done"
.endc
.end
"""


def rising(delay, ramp=20e-12, after=()):
    """Q crossing 50% at TCLK + delay, then the listed (time, level) points"""
    cross = TCLK + delay
    points = [(0, 0), (cross - ramp / 2, 0), (cross + ramp / 2, VDD)]
    points += list(after)
    return points


def falling(delay, ramp=20e-12, after=()):
    cross = TCLK + delay
    points = [(0, VDD), (cross - ramp / 2, VDD), (cross + ramp / 2, 0)]
    points += list(after)
    return points


def judgement(tmp_path, arc, points):
    """pass or fail, and the figure, whose sign agrees with it"""
    result = run_deck(judge_deck(arc, points), tmp_path / "run", use_cache=False,
                      required=["ok", "fig"])
    ok, figure = result.get("ok"), result.get("fig")
    assert (figure >= 0) == (ok == 1), (ok, figure)
    return ok, figure


def judged(tmp_path, arc, points):
    return judgement(tmp_path, arc, points)[0]


@pytest.mark.parametrize("arc,shape", [("rise", rising), ("fall", falling)])
def test_pushout_just_inside_passes(tmp_path, arc, shape):
    assert judged(tmp_path, arc, shape(1.09 * REF)) == 1


@pytest.mark.parametrize("arc,shape", [("rise", rising), ("fall", falling)])
def test_pushout_just_past_fails(tmp_path, arc, shape):
    assert judged(tmp_path, arc, shape(1.11 * REF)) == 0


def test_output_that_falls_back_before_the_window_end_fails(tmp_path):
    # captured in time, then lost 1.5 ns later, as a hold failure seen late
    back = [(TCLK + 1.8e-9, VDD), (TCLK + 1.85e-9, 0.0)]
    assert judged(tmp_path, "rise", rising(REF, after=back)) == 0


def test_output_that_dips_out_of_its_rail_band_fails(tmp_path):
    # a dip to 85% of VDD after settling is outside the 10% band
    dip = [(TCLK + 1e-9, VDD), (TCLK + 1.05e-9, 0.85 * VDD), (TCLK + 1.1e-9, VDD)]
    assert judged(tmp_path, "rise", rising(REF, after=dip)) == 0


def test_output_that_dips_inside_its_rail_band_passes(tmp_path):
    dip = [(TCLK + 1e-9, VDD), (TCLK + 1.05e-9, 0.95 * VDD), (TCLK + 1.1e-9, VDD)]
    assert judged(tmp_path, "rise", rising(REF, after=dip)) == 1


def test_falling_output_that_rises_back_fails(tmp_path):
    back = [(TCLK + 1.8e-9, 0.0), (TCLK + 1.85e-9, VDD)]
    assert judged(tmp_path, "fall", falling(REF, after=back)) == 0


def test_output_that_never_moves_fails(tmp_path):
    # a level margin of -1 is kept, though the highest level misses 90% by more
    assert judgement(tmp_path / "rise", "rise", [(0, 0), (TEND, 0)]) == (0, -1.0)
    assert judgement(tmp_path / "fall", "fall", [(0, VDD), (TEND, VDD)]) == (0, -1.0)


# figures in half swings of 0.9 V, with Q read at the pushout time of 2.33 ns. A ramp
# of 100 ps that crosses 50% at 2.3 ns is at 80% of its swing then, and one that
# crosses at 2.36 ns is at 20%.

SLOW = 100e-12


def on_time(arc, after=()):
    shape = rising if arc == "rise" else falling
    return shape(REF, ramp=SLOW, after=after)


def away(arc, share):
    """the level a share of the swing away from the start level"""
    return share * VDD if arc == "rise" else (1 - share) * VDD


@pytest.mark.parametrize("arc", ["rise", "fall"])
def test_passing_figure_is_the_level_margin(tmp_path, arc):
    # 1.44 V against 0.9 V for a rise, 0.36 V against 0.9 V for a fall
    ok, figure = judgement(tmp_path, arc, on_time(arc))
    assert ok == 1
    assert figure == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("arc", ["rise", "fall"])
def test_late_output_keeps_its_negative_level_margin(tmp_path, arc):
    # 0.36 V against 0.9 V for a rise, 1.44 V for a fall
    shape = rising if arc == "rise" else falling
    ok, figure = judgement(tmp_path, arc, shape(1.2 * REF, ramp=SLOW))
    assert ok == 0
    assert figure == pytest.approx(-0.6, abs=1e-6)


@pytest.mark.parametrize("arc", ["rise", "fall"])
@pytest.mark.parametrize("share, back, margin", [
    # lost 1.5 ns later to 65% of the swing, 1.17 V against 1.62 V for a rise
    (0.65, False, -0.5),
    # a dip to 85%, 1.53 V against 1.62 V for a rise, before Q returns to the rail
    (0.85, True, -0.1)])
def test_late_loss_takes_the_tail_margin(tmp_path, arc, share, back, margin):
    # the level margin is 0.6 and the highest level margin 0.2
    loss = [(TCLK + 1.8e-9, away(arc, 1.0)), (TCLK + 1.85e-9, away(arc, share))]
    if back:
        loss.append((TCLK + 1.9e-9, away(arc, 1.0)))
    ok, figure = judgement(tmp_path, arc, on_time(arc, after=loss))
    assert ok == 0
    assert figure == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("arc", ["rise", "fall"])
def test_output_short_of_the_rail_band_takes_the_highest_level_margin(tmp_path, arc):
    # Q moves 80% of the swing by 2.31 ns and stays there. The level margin at 2.33 ns
    # is 0.6, the highest level is 1.44 V against 1.62 V for a rise, and the tail is
    # never reached.
    points = [(0, away(arc, 0.0)), (TCLK + 0.25e-9, away(arc, 0.0)),
              (TCLK + 0.31e-9, away(arc, 0.8))]
    ok, figure = judgement(tmp_path, arc, points)
    assert ok == 0
    assert figure == pytest.approx(-0.2, abs=1e-6)


def test_overlapping_data_edges_form_a_runt(tmp_path):
    """two ramps 1 ns apart with 2.5 ns full swing peak at 1.8 V * 1/2.5"""
    deck = """* runt of two summed ramps
vd1 d dm pwl(0 0 1n 0 3.5n 1.8)
vd2 dm 0 pwl(0 0 2n 0 4.5n -1.8)
rd d 0 1k
.control
set noaskquit
tran 1p 6n 0 5p
let peak = vecmax(v(d))
let final = v(d)[length(time)-1]
echo "peak = $&peak"
echo "final = $&final"
echo "kisetta_done"
.endc
.end
"""
    result = run_deck(deck, tmp_path / "run", use_cache=False, required=["peak", "final"])
    assert result.get("peak") == pytest.approx(1.8 * 1.0 / 2.5, abs=1e-3)
    assert result.get("final") == pytest.approx(0.0, abs=1e-6)


# block rule: Q stays within 10% of VDD of its old rail from the related edge at 2 ns to
# the end of the run at 5 ns; the figure is the margin of the largest departure in half
# swings of 0.9 V

def bumps(*peaks, rail=0.0):
    """Q at its rail with 50 ps bumps to the listed (time, level) peaks"""
    points = [(0, rail)]
    for at, level in peaks:
        points += [(at - 25e-12, rail), (at, level), (at + 25e-12, rail)]
    return points + [(TEND, rail)]


def blocked(tmp_path, points, rail=0.0):
    result = run_deck(judge_deck("block", points, rail=rail), tmp_path / "run",
                      use_cache=False, required=["ok", "fig"])
    ok, figure = result.get("ok"), result.get("fig")
    assert (figure >= 0) == (ok == 1), (ok, figure)
    return ok, figure


def test_block_output_at_its_rail_passes(tmp_path):
    ok, figure = blocked(tmp_path, bumps())
    assert ok == 1
    assert figure == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("share, ok, margin", [(0.09, 1, 0.02), (0.11, 0, -0.02)])
def test_block_bump_either_side_of_the_band(tmp_path, share, ok, margin):
    assert blocked(tmp_path, bumps((TCLK + 1e-9, share * VDD))) == (
        ok, pytest.approx(margin, abs=1e-6))


@pytest.mark.parametrize("share, ok", [(-0.09, 1), (-0.11, 0)])
def test_block_undershoot_is_a_departure_too(tmp_path, share, ok):
    assert blocked(tmp_path, bumps((TCLK + 1e-9, share * VDD)))[0] == ok


def test_block_ignores_q_before_the_related_edge(tmp_path):
    assert blocked(tmp_path, bumps((TCLK - 0.1e-9, 0.5 * VDD))) == (
        1, pytest.approx(0.2, abs=1e-6))


def test_block_bump_just_after_the_related_edge_fails(tmp_path):
    assert blocked(tmp_path, bumps((TCLK + 30e-12, 0.5 * VDD)))[0] == 0


def test_block_output_leaving_at_the_window_end_fails(tmp_path):
    points = [(0, 0), (TEND - 20e-12, 0), (TEND, 0.2 * VDD)]
    assert blocked(tmp_path, points) == (0, pytest.approx(-0.2, abs=1e-6))


def test_block_captured_output_fails(tmp_path):
    # Q rises to VDD, so the margin is 0.18 V less 1.8 V
    assert blocked(tmp_path, rising(REF)) == (0, pytest.approx(-1.8, abs=1e-6))


@pytest.mark.parametrize("peaks", [((TCLK + 0.5e-9, 0.05 * VDD), (TCLK + 1.5e-9, 0.15 * VDD)),
                                   ((TCLK + 0.5e-9, 0.15 * VDD), (TCLK + 1.5e-9, 0.05 * VDD))])
def test_block_takes_the_largest_departure_in_either_order(tmp_path, peaks):
    assert blocked(tmp_path, bumps(*peaks)) == (0, pytest.approx(-0.1, abs=1e-6))


@pytest.mark.parametrize("share, ok, margin", [(0.95, 1, 0.1), (0.85, 0, -0.1)])
def test_block_from_the_high_rail(tmp_path, share, ok, margin):
    points = bumps((TCLK + 1e-9, share * VDD), rail=VDD)
    assert blocked(tmp_path, points, rail=VDD) == (ok, pytest.approx(margin, abs=1e-6))


@pytest.mark.parametrize("dropped", ["let e_tclk = ", "let e_rail = "])
def test_block_without_its_inputs_fails(tmp_path, dropped):
    text = "\n".join(line for line in judge_deck("block", bumps()).splitlines()
                     if not line.startswith(dropped))
    with pytest.raises(RunError):
        run_deck(text, tmp_path / "run", use_cache=False, required=["ok", "fig"])


def test_block_without_the_output_fails(tmp_path):
    with pytest.raises(RunError):
        run_deck(judge_deck("block", bumps(), node="qx"), tmp_path / "run", use_cache=False,
                 required=["ok", "fig"])
