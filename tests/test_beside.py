import json
import shutil
from pathlib import Path

import pytest

from kisetta import cli, common, flow, stacheck
from kisetta.cells import cell_facts
from kisetta.liberty import read_library
from kisetta.report import _beside
from kisetta.stacheck import (BESIDE_CELL, BESIDE_PAIR, CheckError, beside_decision, beside_kit,
                              kisetta_values, parse_beside_report)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "beside"
REPORT = (CASES / "kit_first.txt").read_text()
COMMITTED = ROOT / "lib" / "tt" / f"{BESIDE_CELL}.lib"
FACTS = cell_facts(BESIDE_CELL)
PINS = {"clock": FACTS.clock, "data": FACTS.data, "output": FACTS.output}
PS = 1e-3

# made-up tables in ns, every value of one library above the other's
HIGH = {"setup_rise": 0.30, "setup_fall": 0.42, "hold_rise": 0.11, "hold_fall": 0.05}
LOW = {"setup_rise": 0.10, "setup_fall": 0.21, "hold_rise": -0.12, "hold_fall": -0.23}


def runs(kit_first, kisetta_first, kit_first_warnings=(), kisetta_first_warnings=()):
    return {"kit_first": {"figures": dict(kit_first), "warnings": list(kit_first_warnings)},
            "kisetta_first": {"figures": dict(kisetta_first),
                              "warnings": list(kisetta_first_warnings)}}


def shifted(values, key, offset):
    moved = dict(values)
    moved[key] += offset
    return moved


# the report of one order

def test_report_parses():
    parsed = parse_beside_report(REPORT, BESIDE_CELL, BESIDE_PAIR)
    assert parsed["libraries"] == 2
    assert parsed["endpoint"] == "flop0/D"
    assert parsed["figures"] == {"setup_rise": 0.873912, "setup_fall": 1.089404,
                                 "hold_rise": 0.435914, "hold_fall": 0.294197}
    assert len(parsed["warnings"]) == 2
    assert all(line.startswith("Warning 1111:") for line in parsed["warnings"])


@pytest.mark.parametrize("marker", [
    "kisetta beside libraries: 2",
    "kisetta beside endpoint flop0/D D sky130_fd_sc_hd__dfxtp_1",
    "kisetta beside check hold fall",
    "kisetta beside check setup rise",
    "kisetta beside done",
])
def test_report_missing_marker_raises(marker):
    assert marker + "\n" in REPORT
    with pytest.raises(CheckError):
        parse_beside_report(REPORT.replace(marker + "\n", "", 1), BESIDE_CELL, BESIDE_PAIR)


@pytest.mark.parametrize("old, new", [
    ("-0.873912    9.126088   library setup time", "-0.87x912    9.126088   library setup time"),
    ("   1.500000    0.000000    0.000000 v flop0/D", "   1.5000O0    0.000000    0.000000 v flop0/D"),
    ("   0.500000   10.000000   10.000000   clock clk", "   0.5,0000   10.000000   10.000000   clock clk"),
    ("kisetta beside check hold rise\n", "kisetta beside check hold rise\nNo paths found.\n"),
    ("kisetta beside done\n", "kisetta beside done\nkisetta beside check hold rise\n"),
    ("kisetta beside check setup fall", "kisetta beside check setup rise"),
    ("kisetta beside libraries: 2\n", "kisetta beside libraries: 2\nread 2 files\n"),
    ("D sky130_fd_sc_hd__dfxtp_1\n", "D sky130_fd_sc_hd__dfxtp_2\n"),
    ("^ flop0/D (sky130_fd_sc_hd__dfxtp_1)", "v flop0/D (sky130_fd_sc_hd__dfxtp_1)"),
    ("Path Type: min", "Path Type: max"),
    ("Startpoint: d (input port", "Startpoint: flop3 (input port"),
])
def test_report_garbled_raises(old, new):
    assert old in REPORT
    with pytest.raises(CheckError):
        parse_beside_report(REPORT.replace(old, new, 1), BESIDE_CELL, BESIDE_PAIR)


@pytest.mark.parametrize("slews, what", [((0.5, 0.5), "D slew"), ((1.5, 1.5), "clock slew")])
def test_report_at_other_slews_raises(slews, what):
    with pytest.raises(CheckError, match=what):
        parse_beside_report(REPORT, BESIDE_CELL, slews)


# which library's tables OpenSTA used

@pytest.mark.parametrize("kisetta, kit", [(HIGH, LOW), (LOW, HIGH)])
def test_decision_passes_on_the_right_tables(kisetta, kit):
    rows, failures = beside_decision(runs(kisetta, kit), {"kisetta": kisetta, "kit": kit})
    assert failures == []
    assert [(row["order"], row["used"]) for row in rows] == \
        [("kit_first", "kisetta")] * 4 + [("kisetta_first", "kit")] * 4


@pytest.mark.parametrize("kisetta, kit", [(HIGH, LOW), (LOW, HIGH)])
def test_decision_fails_on_the_wrong_tables(kisetta, kit):
    tables = {"kisetta": kisetta, "kit": kit}
    _, failures = beside_decision(runs(kit, kit), tables)
    assert len(failures) == 4
    assert all("kit, then Kisetta" in failure for failure in failures)
    _, failures = beside_decision(runs(kisetta, dict(kit, hold_fall=kisetta["hold_fall"])), tables)
    assert failures == ["Kisetta, then kit: OpenSTA gave hold_fall "
                        f"{kisetta['hold_fall']:.6f} ns, which matches Kisetta's table, "
                        "not the kit's table"]


@pytest.mark.parametrize("order", ["kit_first", "kisetta_first"])
def test_decision_fails_on_warnings_in_either_order(order):
    tables = {"kisetta": HIGH, "kit": LOW}
    _, failures = beside_decision(runs(HIGH, LOW, **{f"{order}_warnings":
                                                     ["Warning 1111: width"]}), tables)
    assert len(failures) == 1
    assert "1111" in failures[0]


@pytest.mark.parametrize("offset, passes", [(0.49 * PS, True), (-0.49 * PS, True),
                                            (0.51 * PS, False), (-0.51 * PS, False)])
def test_decision_tolerance(offset, passes):
    tables = {"kisetta": HIGH, "kit": LOW}
    rows, failures = beside_decision(runs(shifted(HIGH, "setup_fall", offset),
                                          shifted(LOW, "hold_rise", offset)), tables)
    assert (failures == []) == passes
    if not passes:
        assert len(failures) == 2
        assert [row["used"] for row in rows if row["value"] in ("setup_fall", "hold_rise")
                and row["used"] == "neither"] == ["neither", "neither"]


@pytest.mark.parametrize("gap, passes", [(0.49 * PS, False), (0.51 * PS, True)])
def test_decision_needs_tables_apart(gap, passes):
    close = dict(LOW, hold_fall=HIGH["hold_fall"] - gap)
    tables = {"kisetta": HIGH, "kit": close}
    _, failures = beside_decision(runs(HIGH, close), tables)
    assert (failures == []) == passes
    if not passes:
        assert "closer than the 0.5 ps tolerance" in failures[0]


# a hold of 2 ps, where a shift of 0.5 ps is exact in floating point
EXACT = dict(HIGH, hold_fall=0.002)


@pytest.mark.parametrize("offset", [0.5 * PS, -0.5 * PS])
def test_decision_tolerance_is_inclusive(offset):
    figure = EXACT["hold_fall"] + offset
    assert abs(figure - EXACT["hold_fall"]) == stacheck.BESIDE_TOLERANCE
    rows, failures = beside_decision(runs(dict(EXACT, hold_fall=figure), LOW),
                                     {"kisetta": EXACT, "kit": LOW})
    assert failures == []
    assert [row["used"] for row in rows if row["value"] == "hold_fall"] == ["kisetta", "kit"]


def test_tables_exactly_the_tolerance_apart():
    # the tables pass as apart, but a figure on one of them then matches both
    close = dict(LOW, hold_fall=EXACT["hold_fall"] - 0.5 * PS)
    assert EXACT["hold_fall"] - close["hold_fall"] == stacheck.BESIDE_TOLERANCE
    _, failures = beside_decision(runs(EXACT, close), {"kisetta": EXACT, "kit": close})
    assert not any("closer than" in failure for failure in failures)
    assert failures == [f"{order}: OpenSTA gave hold_fall {figure:.6f} ns, which matches both "
                        f"tables, not {table}"
                        for order, figure, table in (
                            ("kit, then Kisetta", 0.002, "Kisetta's table"),
                            ("Kisetta, then kit", 0.0015, "the kit's table"))]


# library tables

def test_kisetta_values_at_grid_point_only():
    results = read_library(COMMITTED, BESIDE_CELL)
    values = kisetta_values(results, PINS, BESIDE_PAIR, "committed")
    setup = next(arc for arc in results["timing"] if arc["timing_type"] == "setup_rising")
    assert values["setup_rise"] == setup["rise_constraint"][4][7]
    with pytest.raises(CheckError, match="not a grid point"):
        kisetta_values(results, PINS, (0.3, 1.5), "committed")


def test_kit_values_need_both_groups():
    table = {"index_1": [0.01, 0.5], "index_2": [0.5, 1.5], "values": [[0.1, 0.2], [0.3, 0.4]]}
    setup = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "tables": {"rise_constraint": table, "fall_constraint": table}}
    assert stacheck._constraint_arc([setup], PINS, "setup_rising", "made-up cell") is setup
    with pytest.raises(CheckError, match="0 hold_rising groups"):
        stacheck.kit_values({"timing": [setup]}, PINS, BESIDE_PAIR, "made-up cell")
    one_index = {"index_1": [0.01, 0.5], "values": [[0.1, 0.2]]}
    hold = dict(setup, timing_type="hold_rising",
                tables={"rise_constraint": one_index, "fall_constraint": one_index})
    with pytest.raises(CheckError, match="no two-index rise_constraint"):
        stacheck.kit_values({"timing": [setup, hold]}, PINS, BESIDE_PAIR, "made-up cell")


# runs that cannot finish

def test_wrong_kit_fails():
    with pytest.raises(CheckError, match="nokit"):
        beside_kit(COMMITTED, kit_name="nokit")


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        beside_kit(tmp_path / "missing.lib")


@pytest.mark.parametrize("output, code, match", [
    ("Error: cannot read file x.lib.\n", 1, "exited with 1"),
    (REPORT + "Error: something\n", 0, "errors"),
    (REPORT.replace("kisetta beside done\n", ""), 0, "incomplete"),
])
def test_broken_runs_fail(tmp_path, monkeypatch, output, code, match):
    monkeypatch.setattr(stacheck, "map_netlist", lambda libs, folder, cell, **options: tmp_path / "regs.v")
    monkeypatch.setattr(stacheck, "_sta_output", lambda script, variables: (output, code))
    out = tmp_path / "beside.json"
    out.write_text("{}\n")
    with pytest.raises(CheckError, match=match):
        beside_kit(COMMITTED, out=out)
    assert not out.exists()


# real runs of Yosys and OpenSTA

def without_width(text):
    """the library text with every min_pulse_width timing group taken out"""
    while 'timing_type : "min_pulse_width";' in text:
        middle = text.index('timing_type : "min_pulse_width";')
        start = text.rindex("timing () {", 0, middle)
        start = text.rindex("\n", 0, start) + 1
        depth, end = 0, start
        while True:
            character = text[end]
            depth += {"{": 1, "}": -1}.get(character, 0)
            end += 1
            if character == "}" and depth == 0:
                break
        text = text[:start] + text[end + 1:]
    return text


def test_without_width_leaves_the_rest():
    text = without_width(COMMITTED.read_text())
    assert "min_pulse_width\"" not in text
    assert text.count("timing () {") == 3
    assert read_library_text(text)


def read_library_text(text):
    from liberty.parser import parse_liberty
    return parse_liberty(text)


def test_library_without_width_fails_on_warning_1111(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    merged = flow.merged_path("tt")
    merged.write_text(without_width(COMMITTED.read_text()))
    assert cli.main(["beside", "--corner", "tt"]) == 1
    printed = capsys.readouterr()
    assert "beside check failed" in printed.err
    assert "Warning 1111" in printed.out
    summary = json.loads((tmp_path / "results" / "tt" / f"{BESIDE_CELL}.beside.json").read_text())
    assert not summary["passed"]
    assert [(row["order"], row["used"]) for row in summary["rows"]] == \
        [("kit_first", "kisetta")] * 4 + [("kisetta_first", "kit")] * 4
    # both orders print the warning
    assert len(summary["failures"]) == 2
    assert all("Warning 1111" in failure and "width not found" in failure
               for failure in summary["failures"])


def clock_width_library(folder):
    text = without_width(COMMITTED.read_text())
    template = (CASES / "width_template.lib").read_text()
    group = (CASES / "clk_min_pulse_width.lib").read_text()
    text = text.replace('    lu_table_template ("vio_8_8_1")',
                        template + '    lu_table_template ("vio_8_8_1")', 1)
    clock = text.index('pin ("CLK")')
    end = text.index('            related_ground_pin : "VGND";\n', clock)
    end += len('            related_ground_pin : "VGND";\n')
    library = folder / "kisetta_sky130_fd_sc_hd__tt.lib"
    library.write_text(text[:end] + group + text[end:])
    return library


def test_library_with_clock_width_passes(tmp_path):
    summary = beside_kit(clock_width_library(tmp_path))
    assert summary["failures"] == []
    assert summary["passed"]
    assert all(not run["warnings"] for run in summary["orders"].values())


def test_committed_library_passes(tmp_path):
    library = tmp_path / "kisetta_sky130_fd_sc_hd__tt.lib"
    shutil.copy(COMMITTED, library)
    summary = beside_kit(library)
    assert summary["failures"] == []


# report section

def test_report_section():
    tables = {"kisetta": HIGH, "kit": LOW}
    rows, failures = beside_decision(runs(HIGH, LOW, kisetta_first_warnings=["Warning 1: x"]),
                                     tables)
    summary = {"clock_slew": 0.5, "data_slew": 1.5, "tolerance": 0.5e-3, "rows": rows,
               "failures": failures, "passed": not failures,
               "orders": {"kit_first": {"warnings": []},
                          "kisetta_first": {"warnings": ["Warning 1: x"]}}}
    lines = []
    _beside(summary, lines)
    text = "\n".join(lines)
    assert lines[0] == "## Use beside the kit's library"
    assert "| kit, then Kisetta | setup_rise | 0.300000 | 0.300000 | 0.100000 | Kisetta's |" in text
    assert "| Kisetta, then kit | hold_fall | -0.230000 | 0.050000 | -0.230000 | kit's |" in text
    assert "| kit, then Kisetta | 0 |" in text
    assert "| Kisetta, then kit | 1 |" in text
    assert "The check failed:" in text
    assert "- Kisetta, then kit: OpenSTA printed 1 warning lines: Warning 1: x" in text
    rows, failures = beside_decision(runs(HIGH, LOW), tables)
    summary.update(rows=rows, failures=failures, passed=not failures,
                   orders={"kit_first": {"warnings": []}, "kisetta_first": {"warnings": []}})
    lines = []
    _beside(summary, lines)
    assert "The check passed." in "\n".join(lines)
    lines = []
    _beside(None, lines)
    assert "kisetta beside" in "\n".join(lines)


def test_a_cell_without_a_design_is_refused():
    with pytest.raises(CheckError, match="no design of sky130_fd_sc_hd__nokit"):
        beside_kit(COMMITTED, "sky130_fd_sc_hd__nokit")


SCAN_WARNING = ("Warning 1111: cell sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__sdfxtp_1 CLK -> "
                "D timing group setup not found in cell "
                "kisetta_sky130_fd_sc_hd__tt/sky130_fd_sc_hd__sdfxtp_1.")
OWN_WARNING = SCAN_WARNING.replace("sdfxtp_1", "dfxtp_1")


def test_warnings_about_a_cell_with_when_are_set_aside():
    from kisetta.stacheck import set_aside
    kept, aside = set_aside([SCAN_WARNING, OWN_WARNING], "sky130_fd_sc_hd__dfxtp_1",
                            ["sky130_fd_sc_hd__sdfxtp_1"])
    assert kept == [OWN_WARNING] and aside == [SCAN_WARNING]


def test_warnings_about_the_cell_under_test_or_another_cell_are_kept():
    from kisetta.stacheck import set_aside
    # the cell under test, a cell not set aside, and a warning of another number
    other = SCAN_WARNING.replace("sdfxtp_1", "nokit_dff")
    number = SCAN_WARNING.replace("Warning 1111", "Warning 1110")
    kept, aside = set_aside([SCAN_WARNING, other, number], "sky130_fd_sc_hd__sdfxtp_1",
                            ["sky130_fd_sc_hd__sdfxtp_1"])
    assert kept == [SCAN_WARNING, other, number] and aside == []
    kept, aside = set_aside([other], "sky130_fd_sc_hd__dfxtp_1", ["sky130_fd_sc_hd__sdfxtp_1"])
    assert kept == [other]
