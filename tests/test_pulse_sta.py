import copy
import json
from pathlib import Path

import numpy
import pytest

from kisetta import stacheck
from kisetta.checks import (OFF_GRID_PULSE_SLEWS, PULSE_INDEX, CheckFailed,
                            pulse_off_grid_errors)
from kisetta.liberty import write_library
from kisetta.stacheck import CheckError, parse_pulse_report, sta_pulse_widths

CASES = Path(__file__).parent / "cases" / "liberty"
RESULTS = json.loads((CASES / "dfxtp_1_synthetic.json").read_text())
HEADER = json.loads((CASES / "header_tt.json").read_text())
REPORT = (CASES / "pulse_report.txt").read_text()
CELL = "sky130_fd_sc_hd__dfxtp_1"
INDEX = [0.01, 0.1, 0.5, 1.5]
# every entry differs, and high and low differ at every slew
HIGH = [0.16, 0.18, 0.52, 1.41]
LOW = [0.235, 0.256, 0.578, 1.462]


def pulse_results(high=HIGH, low=LOW):
    results = copy.deepcopy(RESULTS)
    results["timing"].append({"pin": "CLK", "related_pin": "CLK", "related_output_pin": "Q",
                              "timing_type": "min_pulse_width", "index_1": INDEX,
                              "rise_constraint": [list(high)], "fall_constraint": [list(low)]})
    return results


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulse")
    return write_library(pulse_results(), copy.deepcopy(HEADER), folder / "pulse.lib", "pytest")


# OpenSTA's reading

def test_grid_points(library):
    widths = sta_pulse_widths(library, CELL, "CLK", INDEX)
    assert [w["high"] for w in widths] == pytest.approx(HIGH, abs=2e-6)
    assert [w["low"] for w in widths] == pytest.approx(LOW, abs=2e-6)


@pytest.mark.parametrize("slew", [0.03, 0.3, 1.2])
def test_off_grid_is_linear(library, slew):
    # the first, a middle and the last interval
    (widths,) = sta_pulse_widths(library, CELL, "CLK", [slew])
    assert widths["high"] == pytest.approx(numpy.interp(slew, INDEX, HIGH), abs=2e-6)
    assert widths["low"] == pytest.approx(numpy.interp(slew, INDEX, LOW), abs=2e-6)


def test_high_pulse_is_the_rise_constraint(tmp_path):
    swapped = write_library(pulse_results(LOW, HIGH), copy.deepcopy(HEADER),
                            tmp_path / "swapped.lib", "pytest")
    (widths,) = sta_pulse_widths(swapped, CELL, "CLK", [0.01])
    assert (widths["high"], widths["low"]) == pytest.approx((LOW[0], HIGH[0]), abs=2e-6)


def test_report_case_matches_a_fresh_run(library):
    # tests/cases/liberty/pulse_report.txt is this run's output
    netlist = library.parent / "kisetta_top.v"
    netlist.write_text("module kisetta_top (CLK);\n    input CLK;\n"
                       f"    {CELL} dut (.CLK(CLK));\nendmodule\n")
    report = stacheck._sta("pulse_at.tcl", {"KISETTA_LIBERTY": str(library),
                                            "KISETTA_NETLIST": str(netlist),
                                            "KISETTA_PIN": "CLK", "KISETTA_SLEWS": "0.01\n0.3"})
    assert report == REPORT


def test_missing_library(tmp_path):
    with pytest.raises(CheckError, match="missing file"):
        sta_pulse_widths(tmp_path / "none.lib", CELL, "CLK", [0.01])


def test_library_without_the_group(tmp_path):
    plain = write_library(copy.deepcopy(RESULTS), copy.deepcopy(HEADER), tmp_path / "plain.lib",
                          "pytest")
    with pytest.raises(CheckError, match="expected one required pulse width line, found 0"):
        sta_pulse_widths(plain, CELL, "CLK", [0.01])


@pytest.mark.parametrize("slews", [[], [0.0], [-0.1], [float("nan")], [True]])
def test_bad_slews(library, slews):
    with pytest.raises(CheckError):
        sta_pulse_widths(library, CELL, "CLK", slews)


# the report parser

def test_report_parses():
    assert parse_pulse_report(REPORT, 2) == [{"high": 0.16, "low": 0.235},
                                             {"high": 0.35, "low": 0.417}]


@pytest.mark.parametrize("old, new, message", [
    # without its marker the low section runs on into the high one
    ("kisetta pulse 1 low\n", "", "slew 1 high pulse: expected one required pulse width "
                                    "line, found 2"),
    ("0.350000   required pulse width (high)", "0.35x   required pulse width (high)",
     "cannot parse"),
    ("0.350000   required pulse width (high)", "0.350000   required pulse width (low)",
     "the report is for the low pulse"),
    ("               4.000000   actual pulse width\n",
     "               4.000000   actual pulse width\n               0.1   required pulse "
     "width (high)\n", "found 2"),
    ("kisetta pulses done: 2", "kisetta pulses done: 3", "expected 2 slews"),
    ("kisetta pulses done: 2\n", "", "report is incomplete"),
    ("kisetta pulse 0 high\n", "kisetta pulse 0 high\nkisetta pulse 0 high\n", "appears twice"),
])
def test_garbled_report(old, new, message):
    assert old in REPORT
    with pytest.raises(CheckError, match=message):
        parse_pulse_report(REPORT.replace(old, new, 1), 2)


# direct widths against the library

def direct(widths):
    return [{"pulse": pulse, "arc": arc, "clk_slew": slew, "width": width}
            for (pulse, arc, slew), width in widths.items()]


def test_off_grid_slews_are_the_midpoints():
    assert OFF_GRID_PULSE_SLEWS == [0.03, 0.075, 0.1125, 0.1375, 0.1625, 0.2125, 0.375,
                                    0.625, 0.875, 1.25]
    assert not set(OFF_GRID_PULSE_SLEWS) & set(PULSE_INDEX)


@pytest.mark.parametrize("rise, fall", [(200e-12, 190e-12), (190e-12, 200e-12)])
def test_larger_edge_in_both_orders(rise, fall):
    points = direct({("high", "rise", 0.3): rise, ("high", "fall", 0.3): fall,
                     ("low", "rise", 0.3): 250e-12, ("low", "fall", 0.3): 240e-12})
    rows, worst, passed = pulse_off_grid_errors(points, [{"high": 0.2025, "low": 0.249}], [0.3])
    assert rows[0]["direct"] == 200e-12
    assert rows[0]["error"] == pytest.approx(2.5e-12)
    assert rows[1]["error"] == pytest.approx(-1e-12)
    assert worst is rows[0] and passed


@pytest.mark.parametrize("library_ns, passed", [(0.2029999, True), (0.2030001, False),
                                                 (0.1970001, True), (0.1969999, False)])
def test_bound_just_past(library_ns, passed):
    points = direct({("high", "rise", 0.3): 200e-12, ("high", "fall", 0.3): 100e-12,
                     ("low", "rise", 0.3): 250e-12, ("low", "fall", 0.3): 240e-12})
    assert pulse_off_grid_errors(points, [{"high": library_ns, "low": 0.25}], [0.3])[2] is passed


def test_worst_of_high_and_low_in_both_orders():
    points = direct({("high", "rise", 0.3): 200e-12, ("high", "fall", 0.3): 100e-12,
                     ("low", "rise", 0.3): 250e-12, ("low", "fall", 0.3): 240e-12})
    _, worst, _ = pulse_off_grid_errors(points, [{"high": 0.202, "low": 0.251}], [0.3])
    assert worst["pulse"] == "high"
    _, worst, _ = pulse_off_grid_errors(points, [{"high": 0.201, "low": 0.252}], [0.3])
    assert worst["pulse"] == "low"


def test_missing_direct_width():
    points = direct({("high", "rise", 0.3): 200e-12, ("low", "rise", 0.3): 250e-12,
                     ("low", "fall", 0.3): 240e-12})
    with pytest.raises(CheckFailed, match="no direct CLK high pulse width for D fall"):
        pulse_off_grid_errors(points, [{"high": 0.2, "low": 0.25}], [0.3])


def test_missing_opensta_width():
    points = direct({(p, a, 0.3): 200e-12 for p in ("high", "low") for a in ("rise", "fall")})
    with pytest.raises(CheckFailed, match="OpenSTA gave no low pulse width"):
        pulse_off_grid_errors(points, [{"high": 0.2}], [0.3])


def test_count_mismatch_and_duplicates():
    points = direct({(p, a, 0.3): 200e-12 for p in ("high", "low") for a in ("rise", "fall")})
    with pytest.raises(CheckFailed, match="2 results for 1 slews"):
        pulse_off_grid_errors(points, [{"high": 0.2, "low": 0.2}] * 2, [0.3])
    with pytest.raises(CheckFailed, match="measured twice"):
        pulse_off_grid_errors(points + points[:1], [{"high": 0.2, "low": 0.2}], [0.3])
    with pytest.raises(CheckFailed, match="no off-grid pulse width"):
        pulse_off_grid_errors([], [], [])
