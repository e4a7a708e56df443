import json
from types import SimpleNamespace

import pytest

from kisetta import deck as decks
from kisetta import common, kit, pulse
from kisetta.contour import SearchError
from kisetta.deck import INIT_GAP, INIT_HIGH, INIT_RAMP, DeckError, relaxed_skew, render, template
from kisetta.ngspice import run_deck
from kisetta.pulse import (DATA_SLEW, RESET, PulseDeck, PulseJob, ResetPulseDeck, pulse_point,
                           pulse_record, reset_pulse_jobs, reset_pulse_widths)
from test_deck import control_lines, declarations, search_starts, vector_uses
from test_pulse import job_constants

CELL = "sky130_fd_sc_hd__dfrtp_4"
NETLIST = f"/nonexistent/{CELL}.spice"
PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
INDEX = [0.01, 0.05, 0.1, 0.125, 0.15, 0.175, 0.25, 0.5, 0.75, 1.0, 1.5]


def reset_deck(**options):
    return ResetPulseDeck(CELL, "tt", "plain", NETLIST, 1.8, 25, "tt", "/opt/pdk", "a_1108_47",
                          ports=PORTS, **options)


def chained_deck(slews=(0.01, 0.5, 1.5)):
    deck = reset_deck()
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
    # D is held high by a DC source, RESET_B is the sum of two ramps
    assert "vd d 0 1.8" in lines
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
    # the judged edge is RESET_B's falling 50% point, a relaxed width after the check of Q
    assert "let e_tclk = e_t0 + e_rel" in lines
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
    with pytest.raises(DeckError, match="sets its own side inputs"):
        reset_deck(sides=(("D", 0),))


# the stimulus on resistors, against a hand calculation of the two ramps

def stimulus_run(folder, slew, widths):
    """RESET_B's 50% points and trough and CLK's levels after the loading pulse"""
    deck = reset_deck()
    deck.add(reset_pulse_jobs([slew])[0])
    text = deck.text()
    wiring = [line for line in template("dff_reset_pulse.sp").template.splitlines()
              if line.split()[:1] in (["vclk"], ["vrb1"], ["vrb2"])]
    assert len(wiring) == 3
    runs = []
    for number, width in enumerate(widths):
        runs += [f"let e_ts = {width:.6e}", "let e_th = 0",
                 render("pulse_reset_low.inc", search=f"w{number}", tstep=decks.TSTEP),
                 "let e_after = time gt e_t0",
                 "let e_bottom = vecmin(v(rb) + 10 * (1 - e_after))",
                 "let e_late = time gt e_b1",
                 "let e_clock = vecmax(abs(v(clk)) * e_late)",
                 "let e_stop = time[length(time)-1]",
                 f'echo "bottom{number} = $&e_bottom"', f'echo "clock{number} = $&e_clock"',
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
                       "rrb rb 0 1k", "rrm rm 0 1k", "vq q 0 1.8", "rq q 0 1k", ".control",
                       "set noaskquit", "set num_threads=1", control, 'echo "kisetta_done"',
                       ".endc", ".end", ""])
    return run_deck(bench, folder, use_cache=False)


def test_reset_pulse_waveform(tmp_path):
    # RESET_B slew 0.5 ns: a full ramp of 833.3 ps; 1.0 ns is a whole pulse, 0.6 ns a runt
    # whose trough lies 0.6 / 0.8333 of the swing down, and at width 0 the ramps cancel
    widths = [1.0e-9, 0.6e-9, 0.0]
    result = stimulus_run(tmp_path, 0.5, widths)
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
        # CLK stays low from the end of the loading pulse
        assert result.get(f"clock{number}") <= 1e-6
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

def fake_flow(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    monkeypatch.setattr(common, "netlist", lambda cell, view: tmp_path / f"{cell}.spice")
    monkeypatch.setattr(common, "state_net", lambda cell, view: "a_1108_47")
    monkeypatch.setattr(common, "ports", lambda cell, view: PORTS)
    monkeypatch.setattr(kit, "kit_root", lambda: tmp_path / "sky130A")
    decks_run = []

    def run_many(jobs, workers=None, progress=True):
        decks_run.extend(job["deck_text"] for job in jobs)
        return [SimpleNamespace(figures=list(printed.items()), key="k1")]

    monkeypatch.setattr(pulse, "run_many", run_many)
    return decks_run


def test_results_written_in_the_form_of_the_clock_pulses(monkeypatch, tmp_path):
    printed = {**figures("rl0"), **figures("rl1", reference=402.0e-12, doubled=402.05e-12,
                                           passing=1.1e-9, failing=1.09995e-9, count=12)}
    run = fake_flow(monkeypatch, tmp_path, printed)
    out = reset_pulse_widths(common.resolve(CELL, "tt", "plain"), index=[1.5, 0.01], workers=2,
                             progress=False)
    assert out == tmp_path / "results" / "tt" / "plain" / f"{CELL}.reset_pulse.json"
    data = json.loads(out.read_text())
    assert len(run) == 1 and "reset pulse width search" in run[0]
    assert {key: data[key] for key in ("cell", "corner", "view", "pushout", "index")} == {
        "cell": CELL, "corner": "tt", "view": "plain", "pushout": 0.10, "index": [1.5, 0.01]}
    assert [(p["pin"], p["pulse"], p["arc"], p["clk_slew"], p["width"], p["transients"])
            for p in data["points"]] == [("RESET_B", "low", "fall", 0.01, 243.07e-12, 15),
                                         ("RESET_B", "low", "fall", 1.5, 1.1e-9, 12)]


def test_flow_stops_on_a_bad_point(monkeypatch, tmp_path):
    printed = {**figures("rl0"), **figures("rl1", reference=402.0e-12, doubled=402.2e-12,
                                           passing=1.1e-9, failing=1.09995e-9)}
    fake_flow(monkeypatch, tmp_path, printed)
    with pytest.raises(SearchError, match="rl1: doubling the relaxed width"):
        reset_pulse_widths(common.resolve(CELL, "tt", "plain"), index=[0.01, 1.5],
                           progress=False)
    assert not (tmp_path / "results" / "tt" / "plain" / f"{CELL}.reset_pulse.json").exists()


def test_cell_without_a_reset_pulse():
    target = common.resolve("sky130_fd_sc_hd__dfxtp_1", "tt", "plain")
    with pytest.raises(common.FlowError, match="sky130_fd_sc_hd__dfxtp_1 has no RESET_B low pulse"):
        reset_pulse_widths(target)
    with pytest.raises(common.FlowError, match="not in the table of cell facts"):
        reset_pulse_widths(common.resolve("sky130_fd_sc_hd__dfrbp_1", "tt", "plain"))
