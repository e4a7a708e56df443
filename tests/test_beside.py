import json
import re
from pathlib import Path

import pytest

from kisetta import cli, common, flow, kit, stacheck
from kisetta.cells import CELLS
from kisetta.liberty import beside_text, library_cells, read_library
from kisetta.report import _beside
from kisetta.stacheck import (BESIDE_DESIGN, BESIDE_PAIR, CheckError, beside_check,
                              beside_decision, beside_figures, design_instances,
                              parse_beside_report)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "beside"
REPORTS = {order: (CASES / f"{order}.txt").read_text() for order in stacheck.BESIDE_ORDERS}
COMMITTED = ROOT / "lib" / "tt"
PLAIN = "sky130_fd_sc_hd__dfxtp_1"
CLEAR = "sky130_fd_sc_hd__dfrtp_4"
PS = 1e-3


def figure(cell, pin, port, timing_type, check, edge, kisetta=0.0, kit_value=0.0):
    entry = {"cell": cell, "pin": pin, "port": port, "timing_type": timing_type,
             "check": check, "edge": edge, "kisetta": kisetta, "kit": kit_value}
    entry["key"] = f"{pin} {check} {edge}"
    return entry


def case_figures():
    """the figures of the report cases: dfrtp_4 and dfxtp_1 of the libraries at commit c1e14b5"""
    figures = []
    for cell, instance, data in ((CLEAR, "clear", "d_clear"), (PLAIN, "plain", "d_plain")):
        for timing_type, check in (("setup_rising", "setup"), ("hold_rising", "hold")):
            for edge in ("rise", "fall"):
                figures.append(figure(cell, f"{instance}/D", data, timing_type, check, edge))
        if cell == CLEAR:
            figures.append(figure(cell, "clear/RESET_B", "rst_n", "recovery_rising", "recovery",
                                  "rise"))
            figures.append(figure(cell, "clear/RESET_B", "rst_n", "removal_rising", "removal",
                                  "rise"))
            figures.append(figure(cell, "clear/RESET_B", "rst_n", "min_pulse_width", "pulse",
                                  "low"))
        for pulse in ("high", "low"):
            figures.append(figure(cell, f"{instance}/CLK", "clk", "min_pulse_width", "pulse",
                                  pulse))
    return figures


# the report of one order

def test_report_parses():
    parsed = parse_beside_report(REPORTS["kit_first"], case_figures(), BESIDE_PAIR)
    assert parsed["libraries"] == 2 and parsed["warnings"] == []
    figures = parsed["figures"]
    assert len(figures) == 15
    assert figures["plain/D setup rise"] == 0.873912
    assert figures["plain/D hold fall"] == 0.294197
    assert figures["clear/RESET_B recovery rise"] == 0.158726
    assert figures["clear/RESET_B removal rise"] == 0.815603
    assert figures["clear/RESET_B pulse low"] == 1.85658
    assert figures["plain/CLK pulse high"] == 0.521871
    assert figures["clear/CLK pulse low"] == 0.581622
    other = parse_beside_report(REPORTS["kisetta_first"], case_figures(), BESIDE_PAIR)
    assert other["figures"]["plain/CLK pulse high"] == 0.833333
    assert other["figures"]["clear/RESET_B recovery rise"] == 0.16354


@pytest.mark.parametrize("marker", [
    "kisetta beside libraries: 2",
    "kisetta beside check plain/D hold fall d_plain",
    "kisetta beside check clear/RESET_B removal rise rst_n",
    "kisetta beside pulse clear/RESET_B low rst_n",
    "kisetta beside done",
])
def test_report_missing_marker_raises(marker):
    report = REPORTS["kit_first"]
    assert marker + "\n" in report
    with pytest.raises(CheckError):
        parse_beside_report(report.replace(marker + "\n", "", 1), case_figures(), BESIDE_PAIR)


@pytest.mark.parametrize("old, new", [
    ("-0.873912    9.126088   library setup time", "-0.87x912    9.126088   library setup time"),
    ("   1.500000    0.000000    0.000000 ^ plain/D", "   1.5000O0    0.000000    0.000000 ^ plain/D"),
    ("   1.500000    0.000000    0.000000 ^ plain/D", "   0.500000    0.000000    0.000000 ^ plain/D"),
    ("   0.500000   10.000000   10.000000   clock clk", "   1.500000   10.000000   10.000000   clock clk"),
    ("kisetta beside check plain/D hold rise d_plain\n",
     "kisetta beside check plain/D hold rise d_plain\nNo paths found.\n"),
    ("kisetta beside done\n", "kisetta beside done\nkisetta beside check plain/D hold rise d_plain\n"),
    ("kisetta beside check plain/D setup fall d_plain", "kisetta beside check plain/D setup rise d_plain"),
    ("kisetta beside check plain/D setup fall d_plain", "kisetta beside check plain/D setup fall d_clear"),
    ("kisetta beside libraries: 2\n", "kisetta beside libraries: 2\nread 2 files\n"),
    ("^ plain/D (sky130_fd_sc_hd__dfxtp_1)", "v plain/D (sky130_fd_sc_hd__dfxtp_1)"),
    ("^ plain/D (sky130_fd_sc_hd__dfxtp_1)", "^ plain/D (sky130_fd_sc_hd__dfxtp_2)"),
    ("Path Type: min", "Path Type: max"),
    ("Startpoint: d_plain (input port", "Startpoint: d_clear (input port"),
    ("1.856580   required pulse width (low)", "1.856580   required pulse width (high)"),
    ("Pin: clear/RESET_B", "Pin: clear/RESET"),
    ("0.521871   required pulse width (high)", "0.52l871   required pulse width (high)"),
])
def test_report_garbled_raises(old, new):
    report = REPORTS["kit_first"]
    assert old in report
    with pytest.raises(CheckError):
        parse_beside_report(report.replace(old, new, 1), case_figures(), BESIDE_PAIR)


def test_report_with_a_section_not_asked_for_raises():
    figures = [entry for entry in case_figures() if entry["key"] != "plain/D hold fall"]
    with pytest.raises(CheckError, match="not asked for: plain/D hold fall"):
        parse_beside_report(REPORTS["kit_first"], figures, BESIDE_PAIR)


@pytest.mark.parametrize("slews, what", [((0.5, 0.5), "d_clear slew"), ((1.5, 1.5), "clock slew")])
def test_report_at_other_slews_raises(slews, what):
    with pytest.raises(CheckError, match=what):
        parse_beside_report(REPORTS["kit_first"], case_figures(), slews)


def test_report_warnings_are_collected():
    report = REPORTS["kit_first"].replace(
        "kisetta beside libraries: 2\n",
        "Warning 1111: cell x/y CLK -> D timing group setup not found in cell z/y.\n"
        "kisetta beside libraries: 2\n")
    parsed = parse_beside_report(report, case_figures(), BESIDE_PAIR)
    assert parsed["warnings"] == ["Warning 1111: cell x/y CLK -> D timing group setup not "
                                  "found in cell z/y."]


# which library's tables OpenSTA used

def tables(high_is_kisetta):
    figures = case_figures()[:3]
    for number, entry in enumerate(figures):
        high, low = 0.5 + number / 10, 0.1 + number / 10
        entry["kisetta"], entry["kit"] = (high, low) if high_is_kisetta else (low, high)
    return figures


def runs(figures, kit_first, kisetta_first, kit_first_warnings=(), kisetta_first_warnings=()):
    return {"kit_first": {"figures": {entry["key"]: entry[kit_first] for entry in figures},
                          "warnings": list(kit_first_warnings)},
            "kisetta_first": {"figures": {entry["key"]: entry[kisetta_first] for entry in figures},
                              "warnings": list(kisetta_first_warnings)}}


@pytest.mark.parametrize("high_is_kisetta", [True, False])
def test_decision_passes_on_the_right_tables(high_is_kisetta):
    figures = tables(high_is_kisetta)
    rows, failures = beside_decision(runs(figures, "kisetta", "kit"), figures)
    assert failures == []
    assert [(row["order"], row["used"]) for row in rows] == \
        [("kit_first", "kisetta")] * 3 + [("kisetta_first", "kit")] * 3


@pytest.mark.parametrize("high_is_kisetta", [True, False])
def test_decision_fails_on_the_wrong_tables(high_is_kisetta):
    figures = tables(high_is_kisetta)
    _, failures = beside_decision(runs(figures, "kit", "kit"), figures)
    assert len(failures) == 3 and all("kit, then Kisetta" in failure for failure in failures)
    _, failures = beside_decision(runs(figures, "kisetta", "kisetta"), figures)
    assert len(failures) == 3 and all("Kisetta, then kit" in failure for failure in failures)
    assert failures[0] == (f"Kisetta, then kit: OpenSTA gave clear/D setup rise "
                           f"{figures[0]['kisetta']:.6f} ns, which matches Kisetta's table, not "
                           "the kit's table")


@pytest.mark.parametrize("order", ["kit_first", "kisetta_first"])
def test_decision_fails_on_warnings_in_either_order(order):
    figures = tables(True)
    _, failures = beside_decision(runs(figures, "kisetta", "kit",
                                       **{f"{order}_warnings": ["Warning 1111: width"]}), figures)
    assert len(failures) == 1 and "1111" in failures[0]


@pytest.mark.parametrize("offset, passes", [(0.49 * PS, True), (-0.49 * PS, True),
                                            (0.51 * PS, False), (-0.51 * PS, False)])
def test_decision_tolerance(offset, passes):
    figures = tables(True)
    found = runs(figures, "kisetta", "kit")
    found["kit_first"]["figures"]["clear/D setup fall"] += offset
    found["kisetta_first"]["figures"]["clear/D hold rise"] += offset
    rows, failures = beside_decision(found, figures)
    assert (failures == []) == passes
    if not passes:
        assert len(failures) == 2
        assert [row["used"] for row in rows].count("neither") == 2


@pytest.mark.parametrize("gap, passes", [(0.49 * PS, False), (0.51 * PS, True)])
def test_decision_needs_tables_apart(gap, passes):
    figures = tables(True)
    figures[2]["kit"] = figures[2]["kisetta"] - gap
    _, failures = beside_decision(runs(figures, "kisetta", "kit"), figures)
    assert (failures == []) == passes
    if not passes:
        assert "closer than the 0.5 ps tolerance" in failures[0]


# figures of 2 ps and 1.5 ps, where a shift of 0.5 ps is exact in floating point

def exact_tables():
    figures = tables(True)
    figures[2]["kisetta"], figures[2]["kit"] = 0.002, 0.1
    return figures


@pytest.mark.parametrize("offset", [0.5 * PS, -0.5 * PS])
def test_decision_tolerance_is_inclusive(offset):
    figures = exact_tables()
    found = runs(figures, "kisetta", "kit")
    found["kit_first"]["figures"][figures[2]["key"]] += offset
    assert abs(found["kit_first"]["figures"][figures[2]["key"]] - 0.002) == \
        stacheck.BESIDE_TOLERANCE
    rows, failures = beside_decision(found, figures)
    assert failures == []
    assert [row["used"] for row in rows if row["figure"] == figures[2]["key"]] == \
        ["kisetta", "kit"]


def test_tables_exactly_the_tolerance_apart():
    # the tables pass as apart, but a figure on one of them then matches both
    figures = exact_tables()
    figures[2]["kit"] = 0.0015
    assert figures[2]["kisetta"] - figures[2]["kit"] == stacheck.BESIDE_TOLERANCE
    _, failures = beside_decision(runs(figures, "kisetta", "kit"), figures)
    assert not any("closer than" in failure for failure in failures)
    assert failures == [f"{order}: OpenSTA gave {figures[2]['key']} {figure:.6f} ns, which "
                        f"matches both tables, not {table}"
                        for order, figure, table in (
                            ("kit, then Kisetta", 0.002, "Kisetta's table"),
                            ("Kisetta, then kit", 0.0015, "the kit's table"))]


# the design and the figures of each cell

def test_design_uses_every_characterised_cell():
    instances = design_instances()
    assert set(CELLS) <= set(instances)
    for cell, instance in instances.items():
        if cell not in CELLS:
            continue
        pins = {name: {"direction": direction} for name, direction in CELLS[cell].pins}
        ports = stacheck._design_ports(BESIDE_DESIGN, instance, pins)
        # each input on a port of its own, so its slew is the one set
        assert set(ports) == {name for name, direction in CELLS[cell].pins
                              if direction == "input"}
        data = [port for pin, port in ports.items() if pin != CELLS[cell].clock]
        assert len(set(data)) == len(data) and "clk" not in data


def test_design_with_two_instances_of_a_cell_fails(tmp_path):
    design = tmp_path / "two.v"
    design.write_text(BESIDE_DESIGN.read_text().replace(
        "    sky130_fd_sc_hd__inv_1", f"    {PLAIN} again (.CLK(clk), .D(d_plain), .Q());\n"
                                     "    sky130_fd_sc_hd__inv_1"))
    with pytest.raises(CheckError, match="two instances"):
        design_instances(design)


def test_figures_of_each_cell(committed_beside):
    path, _ = committed_beside
    instances = design_instances()
    for cell, count in ((PLAIN, 6), (CLEAR, 9)):
        ours = read_library(path, cell)
        ports = stacheck._design_ports(BESIDE_DESIGN, instances[cell], ours["pins"])
        figures = beside_figures(ours, kit.read_kit_cell(cell, "tt"), instances[cell], ports)
        assert len(figures) == count
        pulse = [entry for entry in figures if entry["key"].endswith("CLK pulse high")][0]
        assert pulse["slew"] == BESIDE_PAIR[0]
        kit_pulse = next(group for group in kit.read_kit_cell(cell, "tt")["timing"]
                         if group["timing_type"] == "min_pulse_width" and group["pin"] == "CLK")
        assert pulse["kit"] == kit_pulse["tables"]["rise_constraint"]["values"][0][1]
    reset = [entry for entry in figures if entry["key"] == "clear/RESET_B pulse low"][0]
    assert reset["slew"] == BESIDE_PAIR[1]


def test_figures_off_the_grid_fail(committed_beside):
    path, _ = committed_beside
    ours = read_library(path, PLAIN)
    with pytest.raises(CheckError, match="not a grid point"):
        beside_figures(ours, kit.read_kit_cell(PLAIN, "tt"), "plain", {"CLK": "clk", "D": "d"},
                       (0.5, 0.3))


# real runs of OpenSTA

@pytest.fixture(scope="module")
def committed_beside(tmp_path_factory):
    paths = sorted(COMMITTED.glob("*.lib"))
    text, summary = beside_text(paths, kit.liberty_path("tt"), "pytest")
    path = tmp_path_factory.mktemp("beside") / "kisetta_sky130_fd_sc_hd__tt_beside.lib"
    path.write_text(text)
    return path, summary


@pytest.fixture(scope="module")
def two_cell_beside(tmp_path_factory):
    # the cells of the report cases, whose beside library at commit c1e14b5 held these two
    paths = [COMMITTED / f"{cell}.lib" for cell in (CLEAR, PLAIN)]
    text, summary = beside_text(paths, kit.liberty_path("tt"), "pytest")
    path = tmp_path_factory.mktemp("beside_two") / "kisetta_sky130_fd_sc_hd__tt_beside.lib"
    path.write_text(text)
    return path, summary


@pytest.fixture(scope="module")
def committed_check(committed_beside):
    path, _ = committed_beside
    return beside_check(path)


def test_committed_beside_library_passes_in_both_orders(committed_beside, committed_check):
    path, summary = committed_beside
    assert committed_check["failures"] == []
    assert committed_check["cells"] == library_cells(path) == summary["written"]
    assert all(not order["warnings"] for order in committed_check["orders"].values())
    for cell in committed_check["cells"]:
        rows = [row for row in committed_check["rows"] if row["cell"] == cell]
        checks = {row["figure"].split(" ", 1)[1] for row in rows}
        assert {"setup rise", "setup fall", "hold rise", "hold fall", "pulse high",
                "pulse low"} <= checks
        if cell == CLEAR:
            assert {"recovery rise", "removal rise"} <= checks
        assert {row["used"] for row in rows if row["order"] == "kit_first"} == {"kisetta"}
        assert {row["used"] for row in rows if row["order"] == "kisetta_first"} == {"kit"}


def test_full_library_draws_warning_1111_where_the_beside_library_draws_none(
        committed_beside, tmp_path):
    from kisetta.liberty import merged_text

    path, _ = committed_beside
    full = tmp_path / "full.lib"
    full.write_text(merged_text(sorted(COMMITTED.glob("*.lib")), "pytest"))
    warnings = {}
    for name, library in (("full", full), ("beside", path)):
        output, code = stacheck._sta_output("read_liberty.tcl", {
            "KISETTA_LIBERTY": f"{kit.liberty_path('tt')}\n{library}"})
        assert code == 0, output
        warnings[name] = [line for line in output.splitlines() if "Warning" in line]
    assert warnings["beside"] == []
    # every group of a cell written with when lacks its pair among the kit's
    with_when = {cell for cell in library_cells(full)
                 if any(group.get("when") for group in read_library(full, cell)["timing"])}
    assert with_when
    assert warnings["full"]
    assert all(line.startswith("Warning 1111") and
               any(f"/{cell} " in line for cell in with_when) for line in warnings["full"])


def without_width(text, cell):
    """the library text with the min_pulse_width groups of one cell taken out"""
    start = text.index(f'cell ("{cell}")')
    end = text.find('    cell ("', start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]
    while 'timing_type : "min_pulse_width";' in body:
        middle = body.index('timing_type : "min_pulse_width";')
        first = body.rindex("timing () {", 0, middle)
        first = body.rindex("\n", 0, first) + 1
        depth, last = 0, first
        while True:
            character = body[last]
            depth += {"{": 1, "}": -1}.get(character, 0)
            last += 1
            if character == "}" and depth == 0:
                break
        body = body[:first] + body[last + 1:]
    return text[:start] + body + text[end:]


@pytest.fixture()
def merged(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "COMMITTED", ROOT / "lib")
    flow.merge("tt", [], committed=flow.committed_cells("tt"))
    return flow.beside_path("tt")


def test_beside_command_fails_on_warning_1111(merged, tmp_path, capsys):
    merged.write_text(without_width(merged.read_text(), PLAIN))
    assert cli.main(["beside", "--corner", "tt"]) == 1
    printed = capsys.readouterr()
    assert "beside check failed" in printed.err
    assert "Warning 1111" in printed.out
    summary = json.loads((tmp_path / "results" / "tt" / "beside.json").read_text())
    assert not summary["passed"]
    # both orders print the warning, and every figure left is still placed
    warnings = [failure for failure in summary["failures"] if "Warning 1111" in failure]
    assert len(warnings) == 2 and all("width not found" in failure for failure in warnings)
    assert {row["used"] for row in summary["rows"] if row["order"] == "kit_first"} == {"kisetta"}


def test_beside_command_passes_and_names_left_out_cells(merged, capsys):
    assert cli.main(["beside", "--corner", "tt"]) == 0
    printed = capsys.readouterr().out
    assert "kit, then Kisetta: warning lines 0" in printed
    assert "Kisetta, then kit: warning lines 0" in printed
    left_out = json.loads(flow.beside_summary_path("tt").read_text())["left_out"]
    for cell in left_out:
        assert f"{cell} is not in {merged} and was not checked" in printed


def test_beside_command_without_the_library_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    assert cli.main(["beside", "--corner", "tt"]) == 1
    assert "run kisetta merge first" in capsys.readouterr().err


def test_beside_check_of_an_empty_library_fails(tmp_path, committed_beside):
    path, _ = committed_beside
    text = path.read_text()
    empty = tmp_path / "empty.lib"
    empty.write_text(text[:text.index('    cell ("')] + "}\n")
    with pytest.raises(CheckError, match="holds no cell"):
        beside_check(empty)


def test_beside_check_of_a_cell_outside_the_design_fails(tmp_path, committed_beside):
    path, _ = committed_beside
    design = tmp_path / "beside.v"
    design.write_text("\n".join(line for line in BESIDE_DESIGN.read_text().splitlines()
                                if PLAIN not in line) + "\n")
    with pytest.raises(CheckError, match=f"no instance of {PLAIN}"):
        beside_check(path, design=design)


def test_wrong_kit_fails(committed_beside):
    path, _ = committed_beside
    with pytest.raises(CheckError, match="nokit"):
        beside_check(path, kit_name="nokit")


@pytest.mark.parametrize("output, code, match", [
    ("Error: cannot read file x.lib.\n", 1, "exited with 1"),
    (REPORTS["kit_first"] + "Error: something\n", 0, "errors"),
    (REPORTS["kit_first"].replace("kisetta beside done\n", ""), 0, "incomplete"),
])
def test_broken_runs_fail(tmp_path, monkeypatch, two_cell_beside, output, code, match):
    path, _ = two_cell_beside
    monkeypatch.setattr(stacheck, "_sta_output", lambda script, variables: (output, code))
    out = tmp_path / "beside.json"
    out.write_text("{}\n")
    with pytest.raises(CheckError, match=match):
        beside_check(path, out=out)
    assert not out.exists()


# input slew limits

def max_slew_report(text):
    """pin: {limit, slew, status} of each clock section of a max_transition.tcl run"""
    sections = {}
    current = pin = None
    for line in text.splitlines():
        marker = re.fullmatch(r"kisetta max_transition (ideal|propagated|done)", line.strip())
        if marker:
            current = sections[marker.group(1)] = {}
            pin = None
            continue
        match = re.fullmatch(r"Pin (\S+) [\^v]", line.strip())
        if match:
            pin = match.group(1)
            current[pin] = {}
        elif pin is None:
            assert line.strip() in ("", "max slew"), line
        elif line.startswith("max slew"):
            current[pin]["limit"] = float(line.split()[-1])
        elif line.startswith("slew"):
            current[pin]["slew"] = float(line.split()[-1])
        elif line.startswith("Slack"):
            current[pin]["status"] = line.split("(")[1].rstrip(")")
    assert list(sections) == ["ideal", "propagated", "done"]
    return sections


def input_limits_removed(text):
    """the library text without max_transition on input pins"""
    lines, kept, direction = text.split("\n"), [], None
    for number, line in enumerate(lines):
        if line.strip().startswith('pin ("'):
            direction = lines[number + 1].strip()
        if line.strip().startswith("max_transition") and direction == 'direction : "input";':
            continue
        kept.append(line)
    return "\n".join(kept)


def max_transition_run(libraries):
    output, code = stacheck._sta_output("max_transition.tcl", {
        "KISETTA_LIBERTY": "\n".join(str(path) for path in libraries),
        "KISETTA_NETLIST": str(CASES / "input_slew.v"), "KISETTA_TOP": "input_slew",
        "KISETTA_SLEW": "2.0"})
    assert code == 0, output
    assert not re.search("warning|error", output, re.IGNORECASE), output
    return max_slew_report(output)


def test_input_slew_limit_in_the_beside_order(committed_beside, tmp_path):
    path, _ = committed_beside
    limit = kit.read_kit_cell(PLAIN, "tt")["pins"]["CLK"]["max_transition"]
    found = max_transition_run([kit.liberty_path("tt"), path, CASES / "default_limit.lib"])
    violated = {"limit": limit, "slew": 2.0, "status": "VIOLATED"}
    assert found["propagated"]["flop/CLK"] == found["propagated"]["flop/D"] == violated
    # the pins of an ideal clock are not checked, whatever their transition
    assert found["ideal"]["flop/D"] == violated and "flop/CLK" not in found["ideal"]
    # the made-up buffer's library gives only default_max_transition, which OpenSTA
    # applies to its output and not to its input, whose slew is 2.0 ns too
    for section in ("ideal", "propagated"):
        assert found[section]["buffer/Y"] == {"limit": 1.5, "slew": 2.0, "status": "VIOLATED"}
        assert "buffer/A" not in found[section]

    # a library read last without input limits removes the kit's (DR-34)
    bare = tmp_path / "bare.lib"
    bare.write_text(input_limits_removed(path.read_text()))
    assert bare.read_text().count("max_transition") < path.read_text().count("max_transition")
    found = max_transition_run([kit.liberty_path("tt"), bare, CASES / "default_limit.lib"])
    assert not {"flop/CLK", "flop/D"} & set(found["propagated"])
    assert found["propagated"]["buffer/Y"]["status"] == "VIOLATED"


# report section

def test_report_section():
    figures = tables(True)
    rows, failures = beside_decision(runs(figures, "kisetta", "kit",
                                          kisetta_first_warnings=["Warning 1: x"]), figures)
    summary = {"clock_slew": 0.5, "pin_slew": 1.5, "tolerance": 0.5e-3, "rows": rows,
               "design": "sta/beside.v", "cells": [CLEAR],
               "failures": failures, "passed": not failures,
               "orders": {"kit_first": {"warnings": []},
                          "kisetta_first": {"warnings": ["Warning 1: x"]}}}
    lines = []
    _beside(CLEAR, summary, {"left_out": {}}, lines)
    text = "\n".join(lines)
    assert lines[0] == "## Use beside the kit's library"
    assert "| kit, then Kisetta | clear/D setup rise | 0.500000 | 0.500000 | 0.100000 | Kisetta's |" in text
    assert "| Kisetta, then kit | clear/D hold rise | 0.300000 | 0.700000 | 0.300000 | kit's |" in text
    assert "| kit, then Kisetta | 0 |" in text and "| Kisetta, then kit | 1 |" in text
    assert "- Kisetta, then kit: OpenSTA printed 1 warning lines: Warning 1: x" in text
    lines = []
    _beside("sky130_fd_sc_hd__sdfxtp_1", summary,
            {"left_out": {"sky130_fd_sc_hd__sdfxtp_1": ["SCE setup_rising from CLK: reason"]}},
            lines)
    assert "- SCE setup_rising from CLK: reason" in "\n".join(lines)
    lines = []
    _beside(PLAIN, None, None, lines)
    assert "kisetta beside" in "\n".join(lines)


def test_check_lib_reads_and_maps_both_libraries(merged, capsys):
    assert cli.main(["check-lib", "--corner", "tt"]) == 0
    printed = capsys.readouterr().out
    for path in (flow.merged_path("tt"), merged):
        assert f"OpenSTA read {path} with no warning" in printed
        assert f"Yosys mapped sta/regs.v with {path}: 4 {PLAIN}" in printed


def test_check_lib_without_the_beside_library_fails(merged, capsys):
    merged.unlink()
    assert cli.main(["check-lib", "--corner", "tt"]) == 1
    assert f"{merged} is missing" in capsys.readouterr().err
