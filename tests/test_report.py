from kisetta.report import _offgrid, _pulse, _pulse_check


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
    data = {"rows": [], "passed": True,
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
