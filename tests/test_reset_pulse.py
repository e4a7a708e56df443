import dataclasses
import json
from types import SimpleNamespace

import pytest

from kisetta import deck as decks
from kisetta import common, kit, pulse
from kisetta.contour import SearchError
from kisetta.deck import INIT_GAP, INIT_HIGH, INIT_RAMP, DeckError, relaxed_skew, render, template
from kisetta.ngspice import run_deck
from kisetta.cells import DFRTP_4, DFXTP_1, CellError
from kisetta.pulse import (DATA_SLEW, RESET, PulseDeck, PulseJob, ResetPulseDeck, pulse_point,
                           pulse_record, reset_pulse_decks, reset_pulse_jobs, reset_pulse_widths,
                           reset_states)
from test_deck import control_lines, declarations, search_starts, vector_uses
from test_pulse import job_constants

CELL = "sky130_fd_sc_hd__dfrtp_4"
NETLIST = f"/nonexistent/{CELL}.spice"
PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
INDEX = [0.01, 0.05, 0.1, 0.125, 0.15, 0.175, 0.25, 0.5, 0.75, 1.0, 1.5]
STATES = [(("CLK", 0), ("D", 0)), (("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 0)),
          (("CLK", 1), ("D", 1))]


def reset_deck(**options):
    return ResetPulseDeck(CELL, "tt", "plain", NETLIST, 1.8, 25, "tt", "/opt/pdk", "a_1108_47",
                          ports=PORTS, **options)


def chained_deck(slews=(0.01, 0.5, 1.5), **options):
    deck = reset_deck(**options)
    for job in reset_pulse_jobs(slews):
        deck.add(job)
    return deck


# deck

def test_reset_deck_text():
    text = chained_deck().text()
    assert "%{" not in text
    assert text.startswith(f"* kisetta {CELL} tt plain reset pulse width search")
    assert f"xdut clk d rb 0 0 vpwr vpwr q {CELL}" in text
    lines = text.splitlines()
    # D and CLK move to the side state after the loading pulse, RESET_B is the sum of two
    # ramps
    assert "vd d 0 pwl(0 0 1n 0)" in lines
    assert not any(line.startswith("vd d 0 1.8") for line in lines)
    assert "vclk clk 0 pwl(0 0 1n 0)" in lines
    assert "vrb1 rb rm pwl(0 0 1n 0)" in lines
    assert "vrb2 rm 0 pwl(0 0 1n 0)" in lines
    assert not any(line.startswith("vrb rb 0") for line in lines)
    assert ".nodeset v(xdut.a_1108_47)=1.8" in lines
    assert text.rstrip().endswith(".end")


def test_judged_on_q_fall_from_the_reset_edge():
    lines = control_lines(chained_deck().text())
    assert "let e_in = (time ge e_tclk) * (v(q) le 0.1 * vdd)" in lines
    assert "meas tran e_tq when v(q)=$&e_half fall=1 td=$&e_tclk" in lines
    # the judged edge is RESET_B's falling 50% point, a fixed wait after the check of Q
    # that does not grow with the relaxed width
    assert "let e_tclk = e_t0 + e_wait" in lines
    assert "let e_edge = e_tclk" in lines
    assert "let e_v0 = 1.800000000e+00" in lines


def test_every_vector_declared_before_use():
    lines = control_lines(chained_deck().text())
    uses, measured = vector_uses(lines)
    declared = declarations(lines)
    undeclared = sorted({name for _, name in uses if name not in declared
                         and name not in measured and name != "time"})
    assert undeclared == []
    early = sorted({name for index, name in uses if name in declared and index < declared[name]})
    assert early == []


def test_dropped_reset_declaration_is_found():
    lines = [line for line in control_lines(chained_deck().text())
             if line not in ("let e_r0 = 0", "let e_r1 = 0")]
    uses, _ = vector_uses(lines)
    declared = declarations(lines)
    assert {"e_r0", "e_r1"} <= {name for _, name in uses if name not in declared}


def test_search_brackets_along_the_index():
    starts = search_starts(chained_deck().text())
    # the first slew starts on its limits, the relaxed width and width 0
    assert starts["rl0_pw"][:4] == ("1.000000e-09", "0", "1.000000e-09", "0")
    # RESET_B ramps of 16.67 and 833.33 ps: a quarter of the step widens the 40 ps half-width
    assert starts["rl1_pw"][:4] == ("(r_rl0_pw) + 2.442e-10", "(r_rl0_pw) - 2.442e-10",
                                    "1.333333e-09", "0")
    line = "(r_rl1_pw + (r_rl1_pw - r_rl0_pw) * 2.04082)"
    assert starts["rl2_pw"][:4] == (f"({line}) + 4.567e-10", f"({line}) - 4.567e-10",
                                    "3.000000e-09", "0")


def test_unchained_searches_start_on_their_limits():
    deck = reset_deck()
    for job in reset_pulse_jobs([0.01, 1.5], chain=False):
        deck.add(job)
    starts = search_starts(deck.text())
    assert starts["rl1_pw"][:4] == ("3.000000e-09", "0", "3.000000e-09", "0")


def test_width_is_the_searched_variable():
    lines = control_lines(chained_deck().text())
    for index, line in enumerate(lines):
        if line == "let e_ts = b_x":
            assert lines[index + 1] == "let e_th = 0"
    assert lines.count("let e_ts = b_x") == 3
    assert "let e_pw = e_ts" in lines


def test_doubled_reference_lengthens_the_width_and_the_phase_before():
    lines = control_lines(chained_deck((0.5,)).text())
    relaxed = relaxed_skew(0.5, DATA_SLEW)
    first = lines.index("* reference delay rl0_ref2 with skews e_ts, e_th relaxed")
    assert lines[first - 4:first] == [f"let e_rel = {2 * relaxed:.9e}",
                                      f"let e_ts = {2 * relaxed:.6e}",
                                      f"let e_th = {2 * relaxed:.6e}", "let e_settle = 3e-9"]
    assert lines[lines.index("* search rl0_pw") - 3] == f"let e_rel = {relaxed:.9e}"


def test_jobs_along_the_index():
    jobs = reset_pulse_jobs(list(reversed(INDEX)))
    assert [job.clk_slew for job in jobs] == INDEX
    assert [job.name for job in jobs] == [f"rl{n}" for n in range(len(INDEX))]
    assert jobs[0].neighbour is None
    assert all(job.neighbour is before for before, job in zip(jobs, jobs[1:]))
    assert all((job.pin, job.pulse, job.arc, job.data_slew) == (RESET, "low", "fall", DATA_SLEW)
               for job in jobs)
    assert all(job.neighbour is None for job in reset_pulse_jobs(INDEX, chain=False))


def test_clock_job_refused():
    with pytest.raises(DeckError, match="a RESET_B pulse deck cannot hold the CLK job lf0"):
        reset_deck().add(PulseJob("lf0", "fall", "low", 0.01))


def test_reset_job_refused_by_the_clock_deck():
    deck = PulseDeck("sky130_fd_sc_hd__dfxtp_1", "tt", "plain", NETLIST, 1.8, 25, "tt",
                     "/opt/pdk", "fall", "a_891_413", pulse="low")
    with pytest.raises(DeckError, match="a CLK pulse deck cannot hold the RESET_B job rl0"):
        deck.add(reset_pulse_jobs([0.01])[0])


def test_reset_job_of_the_other_edge_or_pulse():
    with pytest.raises(DeckError, match="must judge Q fall, not rise"):
        reset_deck().add(PulseJob("rl0", "rise", "low", 0.01, pin=RESET))
    with pytest.raises(DeckError, match="RESET_B low pulse deck cannot hold the high job"):
        reset_deck().add(PulseJob("rh0", "fall", "high", 0.01, pin=RESET))


def test_side_inputs_are_the_deck_own():
    with pytest.raises(DeckError, match=r"sets its own side inputs \(CLK and D\)"):
        reset_deck(sides=(("D", 0),))


@pytest.mark.parametrize("state", [(("CLK", 0),), (("CLK", 0), ("D", 2)),
                                   (("CLK", 0), ("D", 1), ("SCE", 0)), (("D", 1), ("SCD", 0)),
                                   ()])
def test_side_state_refused(state):
    with pytest.raises(DeckError, match="needs CLK and D levels of 0 or 1"):
        reset_deck(state=state)


@pytest.mark.parametrize("state", STATES)
def test_side_state_in_the_job_constants_and_heading(state):
    levels = dict(state)
    text = chained_deck((0.5,), state=state).text()
    constants = job_constants(text, "rl0")
    # CLK stays at its level after the loading pulse, D moves halfway through the gap
    # after it, with a fast ramp
    loaded = 0.1e-9 + 2 * INIT_RAMP + INIT_HIGH
    start = loaded + INIT_GAP / 2 - INIT_RAMP / 2
    assert f"let e_ck = {1.8 * levels['CLK']:.9e}" in constants
    assert f"let e_dv = {1.8 * levels['D']:.9e}" in constants
    assert f"let e_d0 = {start:.9e}" in constants
    assert f"let e_d1 = {start + INIT_RAMP:.9e}" in constants
    words = {0: "low", 1: "high"}
    assert (f"* job rl0: RESET_B low pulse, Q stored high, CLK {words[levels['CLK']]} and D "
            f"{words[levels['D']]}, RESET_B slew 0.5 ns, relaxed with a D slew of 0.01 ns"
            in text.splitlines())
    lines = control_lines(text)
    assert ("alter @vclk[pwl] = [ 0 0 $&e_a0 0 $&e_a1 $&vdd $&e_b0 $&vdd $&e_b1 $&e_ck ]"
            in lines)
    assert "alter @vd[pwl] = [ 0 $&vdd $&e_d0 $&vdd $&e_d1 $&e_dv ]" in lines


def test_side_states_of_the_clear_arc():
    assert reset_states(DFRTP_4) == STATES
    with pytest.raises(common.FlowError, match="has 0 clear arcs"):
        reset_states(DFXTP_1)
    clock, clear = DFRTP_4.delays
    for free, message in (((("CLK",)), "side states are not CLK and D"),
                          (("CLK", "D", "RESET_B"), "side states are not CLK and D")):
        changed = dataclasses.replace(DFRTP_4,
                                      delays=(clock, dataclasses.replace(clear, free=free)))
        with pytest.raises(common.FlowError, match=message):
            reset_states(changed)
    changed = dataclasses.replace(DFRTP_4, delays=(clock, clear, clear))
    with pytest.raises(common.FlowError, match="has 2 clear arcs"):
        reset_states(changed)


def test_free_inputs_that_are_also_held_are_refused():
    _, clear = DFRTP_4.delays
    with pytest.raises(CellError, match="a free input is also held or repeated"):
        dataclasses.replace(clear, sides=(("D", 1),)).states()
    with pytest.raises(CellError, match="a free input is also held or repeated"):
        dataclasses.replace(clear, free=("CLK", "CLK")).states()
    assert dataclasses.replace(clear, free=()).states() == [()]


def test_one_deck_for_each_side_state(monkeypatch, tmp_path):
    target = fake_target(monkeypatch, tmp_path)
    decks = reset_pulse_decks(target, [0.01, 1.5])
    assert [state for _, _, state in decks] == STATES
    words = {0: "low", 1: "high"}
    for deck, jobs, state in decks:
        levels = dict(state)
        assert deck.state == state
        assert deck.title == (f"RESET_B low pulse, Q stored high, CLK {words[levels['CLK']]}, "
                              f"D {words[levels['D']]}")
        assert [job.name for job in jobs] == ["rl0", "rl1"]
        text = deck.text()
        assert f"let e_ck = {1.8 * levels['CLK']:.9e}" in text.splitlines()
        assert f"let e_dv = {1.8 * levels['D']:.9e}" in text.splitlines()
    assert len({deck.text() for deck, _, _ in decks}) == 4


# the stimulus on resistors, against a hand calculation of the two ramps

def stimulus_run(folder, slew, widths, state=STATES[1]):
    """RESET_B's 50% points and trough, the least and greatest CLK after the loading pulse,
    D at its end and the least and greatest D from its move to the end of the run"""
    deck = reset_deck(state=state)
    deck.add(reset_pulse_jobs([slew])[0])
    text = deck.text()
    wiring = [line for line in template("dff_reset_pulse.sp").template.splitlines()
              if line.split()[:1] in (["vclk"], ["vd"], ["vrb1"], ["vrb2"])]
    assert len(wiring) == 4
    runs = []
    for number, width in enumerate(widths):
        runs += [f"let e_ts = {width:.6e}", "let e_th = 0",
                 render("pulse_reset_low.inc", search=f"w{number}", tstep=decks.TSTEP),
                 "let e_after = time gt e_t0",
                 "let e_bottom = vecmin(v(rb) + 10 * (1 - e_after))",
                 "let e_late = time gt e_b1",
                 "let e_clock = vecmax(v(clk) * e_late)",
                 "let e_clock0 = vecmin(v(clk) + 10 * (1 - e_late))",
                 "let e_moved = time ge e_d1",
                 "let e_data = vecmax(v(d) * e_moved)",
                 "let e_data0 = vecmin(v(d) + 10 * (1 - e_moved))",
                 "meas tran e_loaded find v(d) at=$&e_b1",
                 "let e_stop = time[length(time)-1]",
                 f'echo "bottom{number} = $&e_bottom"', f'echo "clock{number} = $&e_clock"',
                 f'echo "clocklow{number} = $&e_clock0"', f'echo "data{number} = $&e_data"',
                 f'echo "datalow{number} = $&e_data0"', f'echo "loaded{number} = $&e_loaded"',
                 f'echo "moved{number} = $&e_d1"', f'echo "fall{number} = $&e_r0"',
                 f'echo "edge{number} = $&e_edge"', f'echo "stop{number} = $&e_stop"']
        # at width 0 RESET_B never crosses its midpoint
        if width > 0:
            runs += [f"meas tran e_down{number} when v(rb)=0.9 fall=1",
                     f"meas tran e_up{number} when v(rb)=0.9 rise=1",
                     f'echo "down{number} = $&e_down{number}"',
                     f'echo "up{number} = $&e_up{number}"']
        runs.append("destroy all")
    control = "\n".join([f"let {name} = 0" for name in deck.vectors]
                        + [f"let e_up{n} = 0" for n in range(len(widths))]
                        + [f"let e_down{n} = 0" for n in range(len(widths))]
                        + ["let vdd = 1.8", f"let tmax = {decks.TMAX:.3e}",
                           "let e_settle = 0.3e-9"]
                        + job_constants(text, "rl0") + runs)
    # Q sits at the stored level, which the stimulus checks before the pulse
    bench = "\n".join(["* reset pulse stimulus on resistors", *wiring, "rclk clk 0 1k",
                       "rd d 0 1k", "rrb rb 0 1k", "rrm rm 0 1k", "vq q 0 1.8", "rq q 0 1k",
                       ".control", "set noaskquit", "set num_threads=1", control,
                       'echo "kisetta_done"', ".endc", ".end", ""])
    return run_deck(bench, folder, use_cache=False)


@pytest.mark.parametrize("state", STATES)
def test_reset_pulse_waveform(tmp_path, state):
    # RESET_B slew 0.5 ns: a full ramp of 833.3 ps; 1.0 ns is a whole pulse, 0.6 ns a runt
    # whose trough lies 0.6 / 0.8333 of the swing down, and at width 0 the ramps cancel
    widths = [1.0e-9, 0.6e-9, 0.0]
    result = stimulus_run(tmp_path, 0.5, widths, state)
    levels = {pin: 1.8 * level for pin, level in state}
    full = 0.5 / 0.6 * 1e-9
    # the loading pulse ends 0.1 ns + two fast ramps + its high time after zero, and the
    # falling 50% point comes the gap and a relaxed width of 1.3333 ns later
    start = 0.1e-9 + 2 * INIT_RAMP + INIT_HIGH + INIT_GAP
    edge = start + 0.5e-9 + full
    for number, width in enumerate(widths):
        # echo prints six digits, so each time is good to a few femtoseconds
        assert result.get(f"edge{number}") == pytest.approx(edge, abs=10e-15)
        assert result.get(f"stop{number}") == pytest.approx(edge + width + full / 2 + 0.3e-9,
                                                            abs=10e-15)
        # CLK stays at its level from the end of the loading pulse, and D, high while the
        # pulse loads Q, moves to its level before RESET_B starts to fall
        assert result.get(f"clock{number}") == pytest.approx(levels["CLK"], abs=1e-6)
        assert result.get(f"clocklow{number}") == pytest.approx(levels["CLK"], abs=1e-6)
        assert result.get(f"loaded{number}") == pytest.approx(1.8, abs=1e-6)
        assert result.get(f"data{number}") == pytest.approx(levels["D"], abs=1e-6)
        assert result.get(f"datalow{number}") == pytest.approx(levels["D"], abs=1e-6)
        assert result.get(f"moved{number}") < result.get(f"fall{number}")
    for number, width in enumerate(widths[:2]):
        assert result.get(f"down{number}") == pytest.approx(edge, abs=0.5e-12)
        assert result.get(f"up{number}") - result.get(f"down{number}") == pytest.approx(
            width, abs=0.5e-12)
    assert result.get("bottom0") == pytest.approx(0.0, abs=1e-6)
    assert result.get("bottom1") == pytest.approx(1.8 * (1 - 0.6 / (0.5 / 0.6)), abs=1e-3)
    assert result.get("bottom2") == pytest.approx(1.8, abs=1e-6)




# figures of a finished deck

def figures(name="rl0", reference=301.5e-12, doubled=301.5e-12, passing=243.07e-12,
            failing=242.99e-12, width=None, count=15):
    width = abs(passing - failing) if width is None else width
    return {f"{name}_ref": reference, f"{name}_ref2": doubled, f"{name}_pw_pass": passing,
            f"{name}_pw_fail": failing, f"{name}_pw_valid": 1.0, f"{name}_pw_misses": 0.0,
            f"{name}_pw_steps": 9.0, f"{name}_pw_width": width, f"{name}_count": count}


JOB = PulseJob("rl0", "fall", "low", 0.01, pin=RESET)
SLOW = PulseJob("rl1", "fall", "low", 1.5, pin=RESET)


def test_reset_point():
    point = pulse_point(figures(), JOB)
    assert point.width == pytest.approx(243.07e-12)
    assert point.reference == pytest.approx(301.5e-12)
    assert (point.pulse, point.arc, point.clk_slew, point.transients) == ("low", "fall", 0.01, 15)


@pytest.mark.parametrize("missing", ["rl0_ref", "rl0_ref2", "rl0_pw_pass", "rl0_pw_fail",
                                     "rl0_pw_valid", "rl0_pw_width", "rl0_count"])
def test_missing_figure(missing):
    found = figures()
    del found[missing]
    with pytest.raises(SearchError, match=f"{missing} is missing"):
        pulse_point(found, JOB)


def test_figures_of_another_job_refused():
    with pytest.raises(SearchError, match="rl0_ref is missing"):
        pulse_point(figures("lf0"), JOB)


def test_relaxed_width_just_past_its_tolerance():
    pulse_point(figures(doubled=301.5e-12 - 0.099e-12), JOB)
    with pytest.raises(SearchError, match="doubling the relaxed width"):
        pulse_point(figures(doubled=301.5e-12 - 0.101e-12), JOB)


def test_bracket_just_past_its_limit():
    pulse_point(figures(failing=243.07e-12 - 0.0999e-12), JOB)
    with pytest.raises(SearchError, match="wider than 0.1 ps"):
        pulse_point(figures(failing=243.07e-12 - 0.1011e-12), JOB)


def test_width_at_the_relaxed_width_of_its_own_slew():
    # the passing limit at RESET_B slew 1.5 ns is its 2.5 ns ramp plus 0.5 ns
    pulse_point(figures("rl1", passing=3.0e-9, failing=2.99995e-9), SLOW)
    with pytest.raises(SearchError, match="outside 0 to the relaxed width"):
        pulse_point(figures("rl1", passing=3.0001e-9, failing=3.00005e-9), SLOW)


@pytest.mark.parametrize("passing", [0.0, -1e-12, 1.0001e-9])
def test_width_outside_its_limits(passing):
    with pytest.raises(SearchError, match="outside 0 to the relaxed width"):
        pulse_point(figures(passing=passing, failing=passing - 0.05e-12), JOB)


def test_garbled_figures_refused():
    found = figures()
    found["rl0_pw_valid"] = 0.0
    with pytest.raises(SearchError, match="never valid"):
        pulse_point(found, JOB)
    with pytest.raises(SearchError, match="not positive"):
        pulse_point(figures(reference=-1e-12, doubled=-1e-12), JOB)


def test_record_names_the_pin():
    record = pulse_record(pulse_point(figures(), JOB), RESET, "k1")
    assert record == {"pin": "RESET_B", "pulse": "low", "arc": "fall", "clk_slew": 0.01,
                      "data_slew": 0.01, "reference": 301.5e-12, "reference_doubled": 301.5e-12,
                      "width": 243.07e-12, "failing": 242.99e-12, "misses": 0, "steps": 9,
                      "transients": 15, "deck": "k1"}


# the flow function, with the run replaced by printed figures

def fake_target(monkeypatch, tmp_path):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    monkeypatch.setattr(common, "netlist", lambda cell, view: tmp_path / f"{cell}.spice")
    monkeypatch.setattr(common, "state_net", lambda cell, view: "a_1108_47")
    monkeypatch.setattr(common, "ports", lambda cell, view: PORTS)
    monkeypatch.setattr(kit, "kit_root", lambda: tmp_path / "sky130A")
    return common.resolve(CELL, "tt", "plain")


def fake_flow(monkeypatch, tmp_path, printed):
    """the target, and the decks that the run was given; printed gives the figures of a
    deck from its text"""
    target = fake_target(monkeypatch, tmp_path)
    decks_run = []

    def run_many(jobs, workers=None, progress=True):
        jobs = list(jobs)
        decks_run.extend(job["deck_text"] for job in jobs)
        return [SimpleNamespace(figures=list(printed(job["deck_text"]).items()), key=f"k{n}")
                for n, job in enumerate(jobs)]

    monkeypatch.setattr(pulse, "run_many", run_many)
    return target, decks_run


def clock_high(text):
    return "CLK high" in text.splitlines()[0]


def test_results_written_in_the_form_of_the_clock_pulses(monkeypatch, tmp_path):
    # CLK high slows the clear by 10 ps and widens the pulse by 2 ps
    def printed(text):
        slower = 10e-12 if clock_high(text) else 0.0
        wider = 2e-12 if clock_high(text) else 0.0
        return {**figures("rl0", reference=301.5e-12 + slower, doubled=301.5e-12 + slower,
                          passing=243.07e-12 + wider, failing=242.99e-12 + wider),
                **figures("rl1", reference=402.0e-12, doubled=402.05e-12, passing=1.1e-9,
                          failing=1.09995e-9, count=12)}

    target, run = fake_flow(monkeypatch, tmp_path, printed)
    out = reset_pulse_widths(target, index=[1.5, 0.01], workers=2, progress=False)
    assert out == tmp_path / "results" / "tt" / "plain" / f"{CELL}.reset_pulse.json"
    data = json.loads(out.read_text())
    assert len(run) == 4 and all("reset pulse width search" in text for text in run)
    assert {key: data[key] for key in ("cell", "corner", "view", "pushout", "index")} == {
        "cell": CELL, "corner": "tt", "view": "plain", "pushout": 0.10, "index": [1.5, 0.01]}
    expected = []
    for n, state in enumerate(STATES):
        wider = 2e-12 if dict(state)["CLK"] else 0.0
        expected += [("RESET_B", "low", "fall", 0.01, pytest.approx(243.07e-12 + wider), 15,
                      [list(item) for item in state], f"k{n}"),
                     ("RESET_B", "low", "fall", 1.5, 1.1e-9, 12,
                      [list(item) for item in state], f"k{n}")]
    assert [(p["pin"], p["pulse"], p["arc"], p["clk_slew"], p["width"], p["transients"],
             p["state"], p["deck"]) for p in data["points"]] == expected
    assert [p["reference"] for p in data["points"] if p["clk_slew"] == 0.01] == [
        pytest.approx(value) for value in (301.5e-12, 301.5e-12, 311.5e-12, 311.5e-12)]


def test_flow_stops_on_a_bad_point(monkeypatch, tmp_path):
    # the doubled reference misses at one side state only
    def printed(text):
        doubled = 402.2e-12 if clock_high(text) else 402.05e-12
        return {**figures("rl0"), **figures("rl1", reference=402.0e-12, doubled=doubled,
                                            passing=1.1e-9, failing=1.09995e-9)}

    target, _ = fake_flow(monkeypatch, tmp_path, printed)
    with pytest.raises(SearchError, match="rl1, RESET_B low pulse at 1.5 ns, .*CLK high.*: "
                                          "the reference delay moved by 0.200, 0.200 and "
                                          "0.200 ps as the relaxed width was doubled"):
        reset_pulse_widths(target, index=[0.01, 1.5], progress=False)
    assert not (tmp_path / "results" / "tt" / "plain" / f"{CELL}.reset_pulse.json").exists()


def test_cell_without_a_reset_pulse():
    target = common.resolve("sky130_fd_sc_hd__dfxtp_1", "tt", "plain")
    with pytest.raises(common.FlowError, match="sky130_fd_sc_hd__dfxtp_1 has no RESET_B low pulse"):
        reset_pulse_widths(target)
    with pytest.raises(common.FlowError, match="not in the table of cell facts"):
        reset_pulse_widths(common.resolve("sky130_fd_sc_hd__dfrbp_1", "tt", "plain"))
