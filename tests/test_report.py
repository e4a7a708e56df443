import pytest

from kisetta.common import FlowError
from kisetta.report import _clear_states, _offgrid, _pulse, _pulse_check, _release, _reset_pulse


def pulse_results():
    points = []
    for slew, widths in ((0.01, (162e-12, 124e-12, 197e-12, 235e-12)),
                         (1.5, (1409e-12, 1386e-12, 1455e-12, 1462e-12))):
        for (pulse, arc), width in zip((("high", "rise"), ("high", "fall"), ("low", "rise"),
                                        ("low", "fall")), widths):
            points.append({"pulse": pulse, "arc": arc, "clk_slew": slew, "width": width,
                           "reference": 272e-12, "deck": "0123456789abcdef"})
    return {"view": "extracted", "index": [0.01, 1.5], "points": points}


def compare_results():
    rows = {"high": [(0.01, 0.162, 0.1687, 0.01 / 0.6), (1.5, 1.409, 2.5, 2.5)],
            "low": [(0.01, 0.235, 0.2082, 0.01 / 0.6), (1.5, 1.462, 2.5, 2.5)]}
    pulses = {pulse: {"table": "rise_constraint" if pulse == "high" else "fall_constraint",
                      "points": [{"clk_slew": slew, "ours": ours, "kit": kit, "full_ramp": ramp,
                                  "signed_ps": (ours - kit) * 1e3} for slew, ours, kit, ramp in row]}
              for pulse, row in rows.items()}
    return {"views": {"extracted": {"pulse": {"pulses": pulses}}}}


def test_pulse_section():
    lines = []
    _pulse(compare_results(), pulse_results(), lines)
    text = "\n".join(lines)
    assert "| 0.01 | 162.00 | 124.00 | 197.00 | 235.00 | 272.00 |" in text
    assert "| high (rise_constraint) | 1.5 | 1.4090 | 2.5000 | 2.5000 | 56.4% | -1091.0 |" in text
    assert "| low (fall_constraint) | 0.01 | 0.2350 | 0.2082 | 0.0167 | 100.0% | +26.8 |" in text
    assert "decks 0123456789ab" in text


def test_pulse_section_without_results():
    lines = []
    _pulse(compare_results(), None, lines)
    assert "run `kisetta pulse`" in "\n".join(lines)
    lines = []
    _pulse({"views": {}}, pulse_results(), lines)
    assert "run `kisetta compare`" in "\n".join(lines)


def test_pulse_check_section():
    check = {"clk_slew": 0.01, "passed": False, "failures": ["CLK low pulse fails at it"],
             "rows": [{"pulse": "high", "arc": "rise", "run": "short", "width": 161e-12,
                       "passes": False, "delay": None},
                      {"pulse": "high", "arc": "rise", "run": "written", "width": 162e-12,
                       "passes": True, "delay": 299.24e-12}]}
    lines = []
    _pulse_check(check, lines)
    text = "\n".join(lines)
    assert "| high | rise | short | 161.00 | fails | no capture |" in text
    assert "| high | rise | written | 162.00 | passes | 299.24 |" in text
    assert "The check failed: CLK low pulse fails at it." in text
    lines = []
    _pulse_check(None, lines)
    assert "run `kisetta pulse-check`" in "\n".join(lines)


def offgrid(with_pulses=True):
    data = {"rows": [], "passed": True, "pairs": "every",
            "worst": {"error": 1e-12, "figure": "setup_rise", "clk_slew": 0.03,
                      "data_slew": 0.03}}
    if with_pulses:
        rows = [{"clk_slew": 1.25, "pulse": "high", "direct": 1193.23e-12,
                 "library": 1191.68e-12, "error": -1.55e-12}]
        data.update(pulse_rows=rows, pulse_worst=rows[0], pulse_passed=True)
    return data


def test_offgrid_pulse_rows():
    lines = []
    _offgrid(offgrid(), lines)
    text = "\n".join(lines)
    assert "| 1.25 | high | 1193.23 | 1191.68 | -1.55 |" in text
    assert "Worst off-grid pulse width error: 1.55 ps (high pulse at CLK 1.25 ns), within" in text
    lines = []
    _offgrid(offgrid(False), lines)
    assert "holds no pulse widths" in "\n".join(lines)


def test_offgrid_names_its_pairs():
    data = offgrid()
    data["rows"] = [{"clk_slew": clk, "data_slew": d, "pulse": "rise", "figure": "setup_rise",
                     "direct": 1e-10, "library": 1e-10, "error": 0.0}
                    for clk, d in ((0.03, 0.03), (0.03, 0.03), (1.25, 0.175))]
    for pairs, said in (("every", "every midpoint of the other axis at each interval"),
                        ("diagonal", "the rows that meet every midpoint beside an added slew "
                                     "were left out")):
        lines = []
        _offgrid({**data, "pairs": pairs}, lines)
        text = " ".join(lines)
        assert "The 2 pairs are the interval midpoints" in text
        assert said in text
    data.pop("pairs")
    with pytest.raises(FlowError, match="which pairs"):
        _offgrid(data, [])


# recovery and removal after the reset histories

HISTORIES = ("still", "pulse", "pulsing", "shortest")


def release_results(drop=None):
    """recovery and removal at 2 by 2 pairs after every history; the pulsing clock gives
    the written recovery except at CLK 1.5 ns, RESET_B 0.01 ns, where the shortest reset
    does, and the still clock gives every written removal, tied with the pulse at one pair"""
    points = []
    for clk in (0.01, 1.5):
        for reset in (0.01, 1.5):
            recovery = {"still": -210e-12, "pulse": -205e-12, "pulsing": -204e-12,
                        "shortest": -206e-12}
            if (clk, reset) == (1.5, 0.01):
                recovery["shortest"] = -200e-12
            removal = {"still": 551e-12, "pulse": 468e-12, "pulsing": 463e-12,
                       "shortest": 500e-12}
            if (clk, reset) == (0.01, 1.5):
                removal["pulse"] = 551e-12
            for kind, values in (("recovery", recovery), ("removal", removal)):
                for history, value in values.items():
                    point = {"kind": kind, "history": history, "clk_slew": clk,
                             "reset_slew": reset, "value": value, "deck": "fedcba9876543210"}
                    if history != drop:
                        points.append(point)
    return {"view": "extracted", "points": points}


def release_compare():
    arcs = {kind: {"median": 0.157, "missed": [], "histogram": "figures/x.png",
                   "points": [{"clk_slew": 0.01, "reset_slew": 0.01, "signed_ps": 85.2}]}
            for kind in ("recovery", "removal")}
    return {"views": {"extracted": {"release": {"arcs": arcs}}}}


@pytest.mark.parametrize("order", [1, -1])
def test_release_section_names_the_histories_and_the_written_one(order):
    results = release_results()
    results["points"] = results["points"][::order]
    lines = []
    _release(release_compare(), results, lines)
    text = "\n".join(lines)
    for history, clock in (("still", "held low"), ("pulse", "one fast pulse"),
                           ("pulsing", "four fast pulses"), ("shortest", "held low")):
        assert f"| {history} | {clock} |" in text
    assert "one written RESET_B min_pulse_width before the earlier of the release" in text
    assert "| Arc | pairs | still | pulse | pulsing | shortest |" in lines
    assert "| recovery | 4 | 0 | 0 | 3 | 1 |" in lines
    assert "| removal | 4 | 4 | 1 | 0 | 0 |" in lines
    # the written tables hold the largest value
    assert "| 1.5 | -0.2000 | -0.2040 |" in lines
    assert "| 0.01 | 0.5510 | 0.5510 |" in lines


def test_release_section_with_fewer_histories():
    lines = []
    _release(release_compare(), release_results(drop="pulsing"), lines)
    assert "| Arc | pairs | still | pulse | shortest |" in lines
    assert "| recovery | 4 | 0 | 3 | 1 |" in lines


def test_release_section_refuses_a_point_without_its_history():
    results = release_results()
    del results["points"][3]["history"]
    with pytest.raises(FlowError, match="a point without its reset history; run kisetta all"):
        _release(release_compare(), results, [])
    lines = []
    _release(release_compare(), None, lines)
    assert "run `kisetta all`" in "\n".join(lines)


# the RESET_B pulse at its side states

STATES = [[["CLK", 0], ["D", 0]], [["CLK", 0], ["D", 1]], [["CLK", 1], ["D", 0]],
          [["CLK", 1], ["D", 1]]]


def reset_pulse_results(order=1):
    """widths at two slews and four side states; CLK high and D low is the widest at
    0.01 ns and CLK low and D high at 1.5 ns, and CLK high and D high the slowest clear"""
    points = []
    for slew, widths in ((0.01, (340.1e-12, 344.0e-12, 345.2e-12, 342.0e-12)),
                         (1.5, (1850.0e-12, 1856.6e-12, 1801.0e-12, 1800.0e-12))):
        for state, width, reference in zip(STATES, widths, (275e-12, 276e-12, 284e-12,
                                                              285.5e-12)):
            points.append({"pin": "RESET_B", "pulse": "low", "arc": "fall", "clk_slew": slew,
                           "width": width, "reference": reference + (slew > 1) * 630e-12,
                           "state": state, "deck": f"{len(points) // 2:x}" * 16})
    return {"view": "extracted", "points": points[::order]}


def reset_compare():
    rows = [{"clk_slew": 0.01, "ours": 0.3452, "kit": 0.3214, "signed_ps": 23.8}]
    return {"views": {"extracted": {"reset_pulse": {"pulses": {"low": {"points": rows}}}}}}


@pytest.mark.parametrize("order", [1, -1])
def test_reset_pulse_section_gives_the_widest_side_state(order):
    lines = []
    _reset_pulse(reset_compare(), reset_pulse_results(order), lines)
    text = "\n".join(lines)
    assert "CLK stays high after the loading edge or low after the loading pulse" in text
    assert "| 0.01 | 345.20 | CLK high, D low | 16.67 | 100.0% | 285.50 |" in lines
    assert "| 1.5 | 1856.60 | CLK low, D high | 2500.00 | 74.3% | 915.50 |" in lines
    assert ("| RESET_B slew (ns) | CLK low, D low | CLK low, D high | CLK high, D low | "
            "CLK high, D high |") in lines
    assert "| 0.01 | 340.10 | 344.00 | 345.20 | 342.00 |" in lines
    assert "| 1.5 | 1850.00 | 1856.60 | 1801.00 | 1800.00 |" in lines
    assert ("Widths from the extracted view, decks 000000000000, 111111111111, 222222222222, "
            "333333333333:") in lines
    assert "| 0.01 | 0.3452 | 0.3214 | +23.8 |" in lines


def test_reset_pulse_section_marks_a_state_not_searched():
    results = reset_pulse_results()
    results["points"] = results["points"][:-1]
    lines = []
    _reset_pulse(reset_compare(), results, lines)
    assert "| 1.5 | 1850.00 | 1856.60 | 1801.00 | not searched |" in lines


# the clear arc at its side states

def clear_delays():
    """2 by 2 clear tables in ns at four side states: CLK high and D low is the slowest
    cell_fall at three entries and CLK high and D high at the fourth; the fall_transition
    of two states ties at one entry"""
    base = [[0.30, 0.40], [0.50, 0.60]]
    shift = {"CLK low, D low": 0.0, "CLK low, D high": 0.0005, "CLK high, D low": 0.010,
             "CLK high, D high": 0.0095}
    states = []
    for state, (name, delta) in zip(STATES, shift.items()):
        cell_fall = [[value + delta for value in row] for row in base]
        if name == "CLK high, D high":
            cell_fall[1][1] = 0.6123
        transition = [[0.05, 0.06], [0.07, 0.08 + (0.001 if state[0][1] else 0.0)]]
        states.append({"state": state, "cell_fall": cell_fall, "fall_transition": transition})
    return {"view": "extracted", "arc_states": {"clear": states}}


def test_clear_states_count_the_slowest_state():
    lines = []
    _clear_states(clear_delays(), lines)
    assert lines[0] == "### Side states of the clear arc"
    assert ("| Table | entries | CLK low, D low | CLK low, D high | CLK high, D low | "
            "CLK high, D high | largest spread (ps) |") in lines
    assert "| cell_fall | 4 | 0 | 0 | 3 | 1 | 12.30 |" in lines
    assert "| fall_transition | 4 | 3 | 3 | 4 | 4 | 1.00 |" in lines


def test_clear_states_missing():
    for delays in (None, {"view": "extracted"}, {"view": "extracted", "arc_states": {}}):
        lines = []
        _clear_states(delays, lines)
        assert "run `kisetta delays`" in "\n".join(lines)
