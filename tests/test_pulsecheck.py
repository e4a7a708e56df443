import pytest

from kisetta.pulsecheck import (PUSHOUT, SHORT, TAIL, WIDE, PulseCheckError, Run, capture,
                                crossing, deck_text, evaluate, judge, plan, read_waveform,
                                verdict, waveforms)

VDD = 1.8
CELL = "sky130_fd_sc_hd__dfxtp_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def midpoints(points, level):
    """every time where a corner list crosses the level, by straight lines"""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


# waveforms, against a hand calculation of their 50% points

def test_high_pulse_corners():
    clock, data, edge, last = waveforms("high", "rise", 200e-12, VDD)
    crossings = midpoints(clock, 0.9)
    # the loading pulse, then the judged pulse from its rising 50% point
    assert len(crossings) == 4
    assert crossings[2] == pytest.approx(edge, abs=1e-18)
    assert crossings[3] - crossings[2] == pytest.approx(200e-12, abs=1e-18)
    assert last == pytest.approx(edge + 200e-12 + 1e-11 / 1.2, abs=1e-18)
    (data_mid,) = midpoints(data, 0.9)
    assert edge - data_mid == pytest.approx(1e-9, abs=1e-18)
    assert data[0][1] == 0.0 and data[-1][1] == VDD


def test_low_pulse_corners():
    clock, data, edge, last = waveforms("low", "fall", 200e-12, VDD)
    crossings = midpoints(clock, 0.9)
    # the loading edge, then the judged pulse up to its rising 50% point
    assert len(crossings) == 3
    assert crossings[2] == pytest.approx(edge, abs=1e-18)
    assert crossings[2] - crossings[1] == pytest.approx(200e-12, abs=1e-18)
    (data_mid,) = midpoints(data, 0.9)
    assert crossings[1] - data_mid == pytest.approx(1e-9, abs=1e-18)
    assert data[0][1] == VDD and data[-1][1] == 0.0
    assert all(later[0] > earlier[0] for earlier, later in zip(clock, clock[1:]))


def test_width_just_past_the_ramp():
    waveforms("high", "rise", 1e-11 / 0.6 + 1e-15, VDD)
    with pytest.raises(PulseCheckError, match="not wider than"):
        waveforms("high", "rise", 1e-11 / 0.6, VDD)


def test_unknown_pulse():
    with pytest.raises(PulseCheckError, match="unknown clock pulse"):
        waveforms("wide", "rise", 200e-12, VDD)


def test_plan_runs_each_edge_at_three_widths():
    runs = plan({"high": 162e-12, "low": 235e-12}, VDD)
    assert [run.name for run in runs["rise"]] == [
        "high_rise_wide", "high_rise_written", "high_rise_short",
        "low_rise_wide", "low_rise_written", "low_rise_short"]
    widths = [run.width for run in runs["fall"]]
    assert widths == [WIDE, 162e-12, 162e-12 - SHORT, WIDE, 235e-12, 235e-12 - SHORT]


def test_deck_text():
    runs = plan({"high": 162e-12, "low": 235e-12}, VDD)
    text = deck_text(CELL, "tt", "extracted", "/nonexistent/cell.spice", VDD, 25, "tt",
                     "/opt/pdk", "rise", "a_891_413", runs["rise"], PORTS)
    assert "%{" not in text
    assert text.startswith(f"* kisetta {CELL} tt extracted pulse width direct runs, D rise")
    assert text.count("wrdata ") == 6 and text.count("tran 1p ") == 6
    assert ".nodeset v(xdut.a_891_413)=0" in text
    with pytest.raises(PulseCheckError, match="is for D fall"):
        deck_text(CELL, "tt", "extracted", "/nonexistent/cell.spice", VDD, 25, "tt",
                  "/opt/pdk", "rise", "a_891_413", runs["fall"], PORTS)


# waveform files

def write(path, rows, header="time v(clk) v(q)"):
    path.write_text("\n".join([f" {header} "] + [" ".join(f"{v:.8e}" for v in row)
                                                 for row in rows]) + "\n")
    return path


def test_read_waveform(tmp_path):
    path = write(tmp_path / "w.txt", [(0, 0, 0), (1e-9, 1.8, 0.5), (2e-9, 0, 1.8)])
    assert read_waveform(path, 2e-9) == ([0, 1e-9, 2e-9], [0, 1.8, 0], [0, 0.5, 1.8])


@pytest.mark.parametrize("rows, header, message", [
    ([(0, 0, 0), (1e-9, 1.8, 0.5)], "time v(q)", "does not start with"),
    ([(0, 0, 0), (1e-9, 1.8)], "time v(clk) v(q)", "is not three numbers"),
    ([(0, 0, 0), (0, 1.8, 0.5)], "time v(clk) v(q)", "time does not increase"),
    ([(0, 0, 0), (1e-9, 1.8, 0.5)], "time v(clk) v(q)", "stops before"),
])
def test_garbled_waveform(tmp_path, rows, header, message):
    path = write(tmp_path / "w.txt", rows, header)
    with pytest.raises(PulseCheckError, match=message):
        read_waveform(path, 2e-9)


def test_garbled_number(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(clk) v(q)\n 0 0 0\n 1e-9 1.8 nan-ish\n")
    with pytest.raises(PulseCheckError, match="is not three numbers"):
        read_waveform(path, 1e-9)


def test_missing_waveform(tmp_path):
    with pytest.raises(PulseCheckError, match="is missing"):
        read_waveform(tmp_path / "none.txt", 1e-9)


# the capture rule on made-up Q waveforms

def q_rise(delay, edge=1e-9, settle=20e-12, back=None):
    """Q from 0 to the rail through 50% at edge + delay, optionally falling back"""
    times = [0.0, edge, edge + delay - settle, edge + delay + settle, 5e-9]
    values = [0.0, 0.0, 0.0, VDD, VDD]
    if back is not None:
        times = times[:-1] + [back, back + 2 * settle, 5e-9]
        values = values[:-1] + [VDD, 0.0, 0.0]
    return times, values


def test_crossing_interpolates():
    times, q = q_rise(300e-12)
    assert crossing(times, q, 0.9, 1e-9, True) == pytest.approx(1.3e-9, abs=1e-18)
    assert crossing(times, q, 0.9, 1e-9, False) is None


@pytest.mark.parametrize("delay, passes", [(329.9e-12, True), (330.1e-12, False)])
def test_delay_just_past_the_pushout(delay, passes):
    times, q = q_rise(delay)
    assert PUSHOUT == 0.10
    result, measured = judge(times, q, 1e-9, VDD, VDD, 4e-9, 300e-12)
    assert result is passes
    assert measured == pytest.approx(delay, abs=1e-18)


def test_falling_back_fails():
    times, q = q_rise(300e-12, back=2e-9)
    assert judge(times, q, 1e-9, VDD, VDD, 4e-9, 300e-12)[0] is False
    # after the window end a fall is not judged
    assert judge(times, q, 1e-9, VDD, VDD, 1.9e-9, 300e-12)[0] is True


def test_never_capturing_fails():
    times = [0.0, 1e-9, 5e-9]
    q = [0.0, 0.0, 0.5]
    assert judge(times, q, 1e-9, VDD, VDD, 4e-9, 300e-12) == (False, None)


def test_falling_capture_mirrors_rising():
    times, q = q_rise(300e-12)
    falling = [VDD - value for value in q]
    assert judge(times, falling, 1e-9, 0.0, VDD, 4e-9, 300e-12)[0] is True
    assert judge(times, falling, 1e-9, 0.0, VDD, 4e-9, 250e-12)[0] is False
    assert capture(times, falling, 1e-9, VDD, VDD, 4e-9) == (None, False)


# the verdict, with each D edge setting the width in turn

def results(short_rise, short_fall, written_rise=True, written_fall=True):
    found = {}
    for pulse in ("high", "low"):
        found[(pulse, "rise", "written")] = {"passes": written_rise}
        found[(pulse, "fall", "written")] = {"passes": written_fall}
        found[(pulse, "rise", "short")] = {"passes": short_rise}
        found[(pulse, "fall", "short")] = {"passes": short_fall}
    return found


WRITTEN = {"high": 162e-12, "low": 235e-12}


@pytest.mark.parametrize("short_rise, short_fall", [(False, True), (True, False),
                                                    (False, False)])
def test_one_edge_failing_short_is_enough(short_rise, short_fall):
    assert verdict(results(short_rise, short_fall), WRITTEN) == []


def test_both_edges_passing_short_fail_the_check():
    failures = verdict(results(True, True), WRITTEN)
    assert failures == ["CLK high pulse still passes 1 ps short of its written 162.00 ps",
                        "CLK low pulse still passes 1 ps short of its written 235.00 ps"]


def test_short_runs_are_the_one_picosecond_that_the_messages_state():
    # the margin is fixed here by value, not read from the module
    from kisetta.pulsecheck import verdict_over_states
    runs = plan(dict(WRITTEN, reset=345e-12), VDD)
    short = {run.name: run for arc in runs.values() for run in arc if run.name.endswith("_short")}
    assert sorted(short) == ["high_fall_short", "high_rise_short", "low_fall_short",
                             "low_rise_short", "reset_fall_short"]
    for name, run in short.items():
        written = dict(WRITTEN, reset=345e-12)[run.pulse]
        assert written - run.width == pytest.approx(1e-12, abs=1e-18), name
    crossings = midpoints(short["high_rise_short"].clock, 0.9)
    assert crossings[3] - crossings[2] == pytest.approx(161e-12, abs=1e-18)
    crossings = midpoints(short["low_fall_short"].clock, 0.9)
    assert crossings[2] - crossings[1] == pytest.approx(234e-12, abs=1e-18)
    for failures in (verdict(results(True, True), WRITTEN),
                     verdict_over_states({(): results(True, True)}, WRITTEN)):
        assert [failure.split(" still passes ")[1] for failure in failures] == [
            "1 ps short of its written 162.00 ps", "1 ps short of its written 235.00 ps"]


@pytest.mark.parametrize("written_rise, written_fall", [(False, True), (True, False)])
def test_either_edge_failing_at_the_written_width(written_rise, written_fall):
    failures = verdict(results(False, True, written_rise, written_fall), WRITTEN)
    assert "CLK high pulse fails at its written 162.00 ps" in failures


# evaluation of waveform files

def one_run(tmp_path, names_and_q, pulse="high"):
    runs = {"rise": [], "fall": []}
    folder = tmp_path / "rise"
    folder.mkdir()
    for name, (times, q) in names_and_q:
        last = 1.2e-9
        times = [t for t in times if t < last + TAIL] + [last + TAIL]
        q = q[:len(times) - 1] + [q[len(times) - 2]]
        write(folder / f"{name}.txt", [(t, 0.0, v) for t, v in zip(times, q)])
        runs["rise"].append(Run(name, pulse, "rise", 200e-12, 1e-9, last, [], []))
    return runs, {"rise": folder, "fall": tmp_path / "fall"}


def test_evaluate_takes_the_reference_from_the_wide_run(tmp_path):
    runs, folders = one_run(tmp_path, [("high_rise_wide", q_rise(300e-12)),
                                       ("high_rise_written", q_rise(325e-12)),
                                       ("high_rise_short", q_rise(335e-12))])
    found = evaluate(runs, folders, VDD)
    assert found[("high", "rise", "wide")]["delay"] == pytest.approx(300e-12, abs=1e-18)
    assert found[("high", "rise", "written")]["passes"] is True
    assert found[("high", "rise", "short")]["passes"] is False


def test_wide_run_that_does_not_capture(tmp_path):
    times = [0.0, 5e-9]
    runs, folders = one_run(tmp_path, [("high_rise_wide", (times, [0.0, 0.0]))])
    with pytest.raises(PulseCheckError, match="does not capture D rise at the wide pulse"):
        evaluate(runs, folders, VDD)


def test_run_before_its_wide_run(tmp_path):
    runs, folders = one_run(tmp_path, [("high_rise_written", q_rise(300e-12))])
    with pytest.raises(PulseCheckError, match="comes before its wide run"):
        evaluate(runs, folders, VDD)


# the RESET_B low pulse of a cell with a clear

def test_reset_pulse_corners():
    from kisetta.pulsecheck import reset_waveforms
    clock, data, reset, edge, last = reset_waveforms(345e-12, VDD)
    falling, rising = midpoints(reset, 0.9)
    assert falling == pytest.approx(edge, abs=1e-18)
    assert rising - falling == pytest.approx(345e-12, abs=1e-18)
    # CLK loads D high and is low long before RESET_B falls, D stays high
    assert clock[-1] == (pytest.approx(clock[-1][0]), 0)
    assert clock[-1][0] < edge - 0.5e-9
    assert all(level == VDD for _, level in data)
    assert last == pytest.approx(rising + 1e-11 / 1.2, abs=1e-18)
    with pytest.raises(PulseCheckError, match="not wider than"):
        reset_waveforms(1e-11 / 0.6, VDD)


def test_plan_puts_the_reset_pulse_on_the_falling_output():
    runs = plan({"high": 194e-12, "low": 234e-12, "reset": 345e-12}, VDD)
    names = [run.name for run in runs["fall"]]
    assert names[-3:] == ["reset_fall_wide", "reset_fall_written", "reset_fall_short"]
    assert all(run.reset is not None for run in runs["fall"][-3:])
    assert not any(run.pulse == "reset" for run in runs["rise"])


def test_deck_drives_reset_in_every_run():
    ports = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    runs = plan({"high": 194e-12, "low": 234e-12, "reset": 345e-12}, VDD)
    text = deck_text("sky130_fd_sc_hd__dfrtp_4", "tt", "extracted", "/nonexistent/c.spice",
                     VDD, 25, "tt", "/opt/pdk", "fall", "a_1108_47", runs["fall"], ports,
                     sides=(("RESET_B", 1),))
    assert "vrb rb 0 pwl(0 1.8 1n 1.8)" in text
    assert "vrb rb 0 1.8" not in text
    assert text.count("alter @vrb[pwl]") == 9
    with pytest.raises(PulseCheckError, match="drives RESET_B"):
        deck_text(CELL, "tt", "extracted", "/nonexistent/c.spice", VDD, 25, "tt", "/opt/pdk",
                  "fall", "a_891_413", runs["fall"], PORTS)


def test_verdict_of_the_reset_pulse():
    found = results(False, True)
    found[("reset", "fall", "written")] = {"passes": True}
    found[("reset", "fall", "short")] = {"passes": True}
    written = dict(WRITTEN, reset=345e-12)
    assert verdict(found, written) == [
        "RESET_B low pulse still passes 1 ps short of its written 345.00 ps"]
    found[("reset", "fall", "short")] = {"passes": False}
    assert verdict(found, written) == []
