import bisect
import copy
import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

from kisetta import kit
from kisetta.cli import main
from kisetta.liberty import merge_libraries, read_library, write_library
from kisetta.ngspice import RunError
from kisetta.path import (CELL, PATHS, SCAN_CELL, PathError, TimedPath, compare_path,
                          parse_sta_report, path_deck, path_netlist, route_deck, route_netlist,
                          spice_names, spice_path, spice_rows, sta_path, sta_route, timed_path,
                          timed_route)

CASES = Path(__file__).parent / "cases"
RESULTS = json.loads((CASES / "liberty" / "dfxtp_1_synthetic.json").read_text())
HEADER = json.loads((CASES / "liberty" / "header_tt.json").read_text())
REPORT = (CASES / "path" / "sta_report.txt").read_text()
SCAN_REPORT = (CASES / "path" / "sta_report_scan.txt").read_text()
SCAN_LIBRARY = CASES / "when" / "sdfxtp_1_when_ascending.lib"
NO_WHEN_LIBRARY = CASES / "when" / "sdfxtp_1_no_when_ascending.lib"
TOLERANCE = 2e-6


def rows(values):
    """rows from {(slew, edge): (arrival, transition)}"""
    return [{"clock_slew": slew, "edge": edge, "arrival": arrival, "transition": transition}
            for (slew, edge), (arrival, transition) in values.items()]


SPICE = {(0.05, "rise"): (0.30, 0.090), (0.05, "fall"): (0.32, 0.070),
         (0.5, "rise"): (0.36, 0.100), (0.5, "fall"): (0.38, 0.080)}


def scaled(changes):
    """OpenSTA rows equal to SPICE except the named figures, scaled by the given factor"""
    values = {}
    for key, (arrival, transition) in SPICE.items():
        arrival *= changes.get((*key, "arrival"), 1.0)
        transition *= changes.get((*key, "transition"), 1.0)
        values[key] = (arrival, transition)
    return rows(values)


def bilinear(index_1, index_2, table, x, y):
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("path_liberty")
    return write_library(copy.deepcopy(RESULTS), copy.deepcopy(HEADER), folder / "dfxtp_1.lib",
                         "pytest")


@pytest.fixture(scope="module")
def plain_netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("path_netlist") / f"{CELL}.spice"
    path.write_text(kit.read_subcircuit(CELL, "plain") + "\n")
    return path


@pytest.fixture(scope="module")
def scan_netlists(tmp_path_factory, plain_netlist):
    path = tmp_path_factory.mktemp("scan_netlist") / f"{SCAN_CELL}.spice"
    path.write_text(kit.read_subcircuit(SCAN_CELL, "plain") + "\n")
    return {CELL: plain_netlist, SCAN_CELL: path}


def _merged(library, scan, folder):
    return merge_libraries([library, scan], folder / "merged.lib", "pytest")


@pytest.fixture(scope="module")
def scan_library(tmp_path_factory, library):
    return _merged(library, SCAN_LIBRARY, tmp_path_factory.mktemp("scan_liberty"))


@pytest.fixture(scope="module")
def no_when_library(tmp_path_factory, library):
    return _merged(library, NO_WHEN_LIBRARY, tmp_path_factory.mktemp("no_when_liberty"))


# comparison

def test_equal_sides_pass():
    table, worst, passed = compare_path(rows(SPICE), rows(SPICE))
    assert passed
    assert len(table) == 8
    assert worst["error"] == 0
    assert [(row["clock_slew"], row["edge"], row["figure"]) for row in table[:4]] == [
        (0.05, "rise", "arrival"), (0.05, "rise", "transition"),
        (0.05, "fall", "arrival"), (0.05, "fall", "transition")]


@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_just_past_bound_fails(factor):
    table, worst, passed = compare_path(scaled({(0.5, "fall", "transition"): factor}),
                                        rows(SPICE))
    assert not passed
    assert (worst["clock_slew"], worst["edge"], worst["figure"]) == (0.5, "fall", "transition")
    assert worst["error"] == pytest.approx(abs(factor - 1))
    assert worst["spice"] == 0.080


@pytest.mark.parametrize("factor", [1.0999, 0.9001])
def test_just_inside_bound_passes(factor):
    _, worst, passed = compare_path(scaled({(0.05, "rise", "arrival"): factor}), rows(SPICE))
    assert passed
    assert (worst["clock_slew"], worst["edge"], worst["figure"]) == (0.05, "rise", "arrival")


def test_bound_is_an_argument():
    _, _, passed = compare_path(scaled({(0.05, "rise", "arrival"): 1.06}), rows(SPICE),
                                bound=0.05)
    assert not passed


@pytest.mark.parametrize("first, second", [(1.02, 1.05), (1.05, 1.02)])
def test_worst_is_the_largest_error(first, second):
    changes = {(0.05, "fall", "arrival"): first, (0.5, "rise", "transition"): second}
    _, worst, _ = compare_path(scaled(changes), rows(SPICE))
    expected = (0.05, "fall", "arrival") if first > second else (0.5, "rise", "transition")
    assert (worst["clock_slew"], worst["edge"], worst["figure"]) == expected
    assert worst["error"] == pytest.approx(0.05)


def test_worst_does_not_depend_on_row_order():
    changes = {(0.05, "fall", "arrival"): 0.97, (0.5, "rise", "transition"): 1.04}
    forward = compare_path(scaled(changes), rows(SPICE))[1]
    backward = compare_path(scaled(changes)[::-1], rows(SPICE)[::-1])[1]
    assert forward == backward
    assert (forward["clock_slew"], forward["figure"]) == (0.5, "transition")


@pytest.mark.parametrize("side", ["sta", "spice"])
@pytest.mark.parametrize("figure", ["arrival", "transition"])
def test_missing_figure_fails(side, figure):
    broken = rows(SPICE)
    del broken[2][figure]
    sides = {"sta": broken, "spice": rows(SPICE)} if side == "sta" else \
        {"sta": rows(SPICE), "spice": broken}
    with pytest.raises(PathError, match="missing"):
        compare_path(sides["sta"], sides["spice"])


@pytest.mark.parametrize("value", [0.0, -0.3])
def test_non_positive_spice_figure_fails(value):
    broken = rows(SPICE)
    broken[1]["arrival"] = value
    with pytest.raises(PathError, match="not positive"):
        compare_path(rows(SPICE), broken)


def test_point_only_on_one_side_fails():
    with pytest.raises(PathError, match="other points"):
        compare_path(rows(SPICE)[:3], rows(SPICE))
    extra = rows(SPICE) + [{"clock_slew": 1.0, "edge": "rise", "arrival": 0.4,
                            "transition": 0.1}]
    with pytest.raises(PathError, match="other points"):
        compare_path(rows(SPICE), extra)


@pytest.mark.parametrize("change", [
    {"arrival": "0.3"}, {"arrival": math.nan}, {"transition": math.inf}, {"arrival": True},
    {"edge": "up"}, {"clock_slew": "0.05"}, {"arrival": None},
])
def test_garbled_row_fails(change):
    broken = rows(SPICE)
    broken[0].update(change)
    with pytest.raises(PathError):
        compare_path(broken, rows(SPICE))
    with pytest.raises(PathError):
        compare_path(rows(SPICE), broken)


@pytest.mark.parametrize("broken", [[], "rows", {"clock_slew": 0.05}, [None], [{"edge": "rise"}],
                                    None])
def test_garbled_rows_fail(broken):
    with pytest.raises(PathError):
        compare_path(broken, rows(SPICE))


def test_repeated_point_fails():
    with pytest.raises(PathError, match="twice"):
        compare_path(rows(SPICE) + rows(SPICE)[:1], rows(SPICE))


@pytest.mark.parametrize("bound", [0, -0.1, math.nan])
def test_bad_bound_fails(bound):
    with pytest.raises(PathError, match="bound"):
        compare_path(rows(SPICE), rows(SPICE), bound=bound)


# OpenSTA report

def test_report_rows():
    parsed = parse_sta_report(REPORT, (0.05, 0.5))
    assert parsed[0] == {"clock_slew": 0.05, "edge": "rise", "arrival": 0.320371,
                         "transition": 0.093391}
    assert parsed[3] == {"clock_slew": 0.5, "edge": "fall", "arrival": 0.390415,
                         "transition": 0.084171}


@pytest.mark.parametrize("old, new, message", [
    ("kisetta path points: 2", "", "points"),
    ("kisetta path points: 2", "kisetta path points: 3", "points"),
    ("kisetta path 1 fall transition 0.084171\n", "", "no transition"),
    ("arrival 0.341919", "arrival 0.34.1919", "unparsed"),
    ("arrival 0.341919", "arrival inf", "not a number"),
    ("arrival 0.341919", "arrival", "unparsed"),
    ("kisetta path 0 rise arrival", "kisetta path 0 up arrival", "unparsed"),
    ("kisetta path 1 rise arrival", "kisetta path 0 rise arrival", "twice"),
    ("kisetta path 1 rise arrival", "kisetta path 2 rise arrival", "not asked for"),
])
def test_garbled_report_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(PathError, match=message):
        parse_sta_report(REPORT.replace(old, new), (0.05, 0.5))


def test_empty_report_fails():
    with pytest.raises(PathError):
        parse_sta_report("", (0.05, 0.5))


@pytest.mark.parametrize("where", [0, -1])
def test_stray_line_fails(where):
    lines = REPORT.splitlines()
    lines.insert(where if where == 0 else len(lines), "Startpoint: ff1 (rising edge-triggered)")
    with pytest.raises(PathError, match="unparsed OpenSTA line"):
        parse_sta_report("\n".join(lines), (0.05, 0.5))
    assert parse_sta_report("\n" + REPORT + "\n\n", (0.05, 0.5)) == \
        parse_sta_report(REPORT, (0.05, 0.5))


def test_scan_report_rows():
    parsed = parse_sta_report(SCAN_REPORT, (0.05, 0.5))
    assert parsed[0] == {"clock_slew": 0.05, "edge": "rise", "arrival": 0.324456,
                         "transition": 0.1009}
    assert parsed[3]["edge"] == "fall"


@pytest.mark.parametrize("old, new, message", [
    ("kisetta path 1 rise paths 1", "kisetta path 1 rise paths 0", "0 timed paths"),
    ("kisetta path 1 rise paths 1", "kisetta path 1 rise paths 2", "2 timed paths"),
    ("kisetta path 1 rise paths 1", "kisetta path 1 rise paths one", "path count"),
    ("kisetta path 1 rise paths 1\n", "", "no path count"),
    ("kisetta path 1 rise paths 1", "kisetta path 1 rise paths 1\nkisetta path 1 rise paths 1",
     "twice"),
    ("kisetta path 0 fall start ff1/Q", "kisetta path 0 fall start ff2/Q", "not at ff1"),
    ("kisetta path 0 fall start ff1/Q", "kisetta path 0 fall start D", "not at ff1"),
    ("kisetta path 0 fall start ff1/Q", "kisetta path 0 fall start ff11/Q", "not at ff1"),
    ("kisetta path 0 fall start ff1/Q\n", "", "0 startpoints"),
    ("kisetta path 0 fall start ff1/Q",
     "kisetta path 0 fall start ff1/Q\nkisetta path 0 fall start ff1/Q", "2 startpoints"),
    ("kisetta path 0 fall start ff1/Q", "kisetta path 0 fall start", "unparsed"),
    ("kisetta path 1 fall paths 1", "kisetta path 2 fall paths 1", "not asked for"),
])
@pytest.mark.parametrize("report", [REPORT, SCAN_REPORT], ids=["flop", "scan"])
def test_path_count_and_start_are_checked(report, old, new, message):
    assert old in report
    with pytest.raises(PathError, match=message):
        parse_sta_report(report.replace(old, new, 1), (0.05, 0.5))


def test_reports_are_the_generator_output(tmp_path):
    spec = importlib.util.spec_from_file_location("make_reports",
                                                  CASES / "path" / "make_reports.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    flop, scan = module.libraries(tmp_path)
    assert module.sta_report(flop, PATHS["flop"], module.SLEWS, module.WIRE_LOAD) == REPORT
    assert module.sta_report(scan, PATHS["scan"], module.SLEWS, module.WIRE_LOAD) == SCAN_REPORT


def test_netlist_chains_the_flops():
    text = path_netlist(CELL)
    assert f"{CELL} ff1 (.CLK(CLK), .D(D), .Q(n1));" in text
    assert f"{CELL} ff2 (.CLK(CLK), .D(n1), .Q(Q));" in text
    assert text.startswith("module kisetta_path (CLK, D, Q);")
    with pytest.raises(PathError):
        path_netlist("dfxtp 1")


def test_scan_netlist_holds_sce_and_d_at_ports():
    text = route_netlist(PATHS["scan"])
    assert text.startswith("module kisetta_path (CLK, D, ff2_SCE, ff2_D, Q);")
    assert "    input ff2_SCE;\n    input ff2_D;\n" in text
    assert f"{CELL} ff1 (.CLK(CLK), .D(D), .Q(n1));" in text
    assert f"{SCAN_CELL} ff2 (.CLK(CLK), .SCD(n1), .SCE(ff2_SCE), .D(ff2_D), .Q(Q));" in text


@pytest.mark.parametrize("route", [
    TimedPath("bad", CELL, SCAN_CELL, "CLK"),
    TimedPath("bad", CELL, SCAN_CELL, "SCD", held=(("Q", 1),)),
    TimedPath("bad", CELL, SCAN_CELL, "SCD", held=(("SCD", 1),)),
    TimedPath("bad", CELL, SCAN_CELL, "SCD", held=(("SCE", 2),)),
    TimedPath("bad", CELL, SCAN_CELL, "SCD", held=(("SCE", True),)),
    TimedPath("bad", CELL, "sdfxtp 1", "SCD"),
    TimedPath("bad", CELL, SCAN_CELL, "S-D"),
    "scan",
])
def test_bad_route_fails(route):
    with pytest.raises(PathError):
        route_netlist(route)


# OpenSTA on a written library

def _arc():
    return next(arc for arc in RESULTS["timing"] if arc["timing_type"] == "rising_edge")


@pytest.mark.parametrize("wire_load", [0.005, 0.1])
def test_sta_matches_the_tables(library, wire_load):
    # 0.07 ns is off the grid, 1.2 ns and a 0.1 pF wire lie in the last intervals
    slews = (0.07, 1.2)
    arc = _arc()
    capacitance = RESULTS["pins"]["D"]
    found = sta_path(library, CELL, slews, wire_load)
    assert [(row["clock_slew"], row["edge"]) for row in found] == [
        (0.07, "rise"), (0.07, "fall"), (1.2, "rise"), (1.2, "fall")]
    for row in found:
        load = wire_load + capacitance[f"{row['edge']}_capacitance"]
        other = wire_load + capacitance["fall_capacitance" if row["edge"] == "rise"
                                        else "rise_capacitance"]
        delay = arc[f"cell_{row['edge']}"]
        slew = arc[f"{row['edge']}_transition"]
        expected = bilinear(arc["index_1"], arc["index_2"], delay, row["clock_slew"], load)
        assert row["arrival"] == pytest.approx(expected, abs=TOLERANCE)
        assert row["transition"] == pytest.approx(
            bilinear(arc["index_1"], arc["index_2"], slew, row["clock_slew"], load),
            abs=TOLERANCE)
        # the pin capacitance of the other edge moves the arrival by far more than the tolerance
        wrong = bilinear(arc["index_1"], arc["index_2"], delay, row["clock_slew"], other)
        assert abs(wrong - expected) > 20 * TOLERANCE


def test_scan_path_loads_n1_with_the_scd_capacitance(scan_library):
    arc = _arc()
    pins = read_library(SCAN_LIBRARY)["pins"]
    found = sta_route(scan_library, PATHS["scan"], (0.07, 1.2), 0.005)
    assert len(found) == 4
    for row in found:
        sense = f"{row['edge']}_capacitance"
        delay = arc[f"cell_{row['edge']}"]
        expected = bilinear(arc["index_1"], arc["index_2"], delay, row["clock_slew"],
                            0.005 + pins["SCD"][sense])
        assert row["arrival"] == pytest.approx(expected, abs=TOLERANCE)
        # the D pin of either flop would give another arrival
        for other in (pins["D"][sense], RESULTS["pins"]["D"][sense]):
            wrong = bilinear(arc["index_1"], arc["index_2"], delay, row["clock_slew"],
                             0.005 + other)
            assert abs(wrong - expected) > 20 * TOLERANCE


def test_scan_path_with_sce_low_has_no_path(scan_library, no_when_library):
    # SCD's setup group holds when SCE is high, so OpenSTA drops it with SCE held
    # low and n1 ends at no check; the library without when keeps the check
    low = TimedPath("scan", CELL, SCAN_CELL, "SCD", held=(("SCE", 0), ("D", 0)),
                    template="scan_path.sp")
    with pytest.raises(PathError, match="0 timed paths"):
        sta_route(scan_library, low, (0.05,), 0.005)
    assert len(sta_route(no_when_library, low, (0.05,), 0.005)) == 2


def test_scan_path_without_the_scan_cell_fails(library):
    with pytest.raises(PathError, match="sdfxtp_1"):
        sta_route(library, PATHS["scan"], (0.05,), 0.005)


def test_sta_missing_library_fails(tmp_path):
    with pytest.raises(PathError, match="missing"):
        sta_path(tmp_path / "none.lib", CELL, (0.05,), 0.005)


def test_sta_garbled_library_fails(library, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library.read_text().replace("cell (", "cell ((", 1))
    with pytest.raises(PathError):
        sta_path(garbled, CELL, (0.05,), 0.005)


def test_sta_unknown_cell_fails(library):
    with pytest.raises(PathError, match="not found"):
        sta_path(library, "sky130_fd_sc_hd__dfxtp_9", (0.05,), 0.005)


def test_sta_without_opensta_fails(library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathError, match="not on PATH"):
        sta_path(library, CELL, (0.05,), 0.005)


@pytest.mark.parametrize("slews, load", [((), 0.005), ((0.05, -0.1), 0.005), ((0.05, 0.05), 0.005),
                                         ("0.05", 0.005), ((0.05,), -0.001),
                                         ((0.05,), math.nan)])
def test_sta_bad_arguments_fail(library, slews, load):
    with pytest.raises(PathError):
        sta_path(library, CELL, slews, load)


# ngspice deck

def _pwl(text, source):
    values = re.search(rf"alter @{source}\[pwl\] = \[ (.*) \]", text).group(1).split()
    return list(zip(map(float, values[0::2]), map(float, values[1::2])))


def _crossings(points, level):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and min(v0, v1) <= level <= max(v0, v1):
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), v1 > v0))
    return found


def test_deck_two_flops_and_wire(plain_netlist):
    text = path_deck(CELL, plain_netlist, "tt", (0.05, 0.5), 0.005)
    assert text.startswith("* kisetta")
    assert "xff1 clk d 0 0 vpwr vpwr n1 sky130_fd_sc_hd__dfxtp_1" in text
    assert "xff2 clk n1 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1" in text
    assert "cwire n1 0 5.000000e-15" in text
    assert f'.include "{plain_netlist.name}"' in text
    assert f'.lib "{kit.model_library()}" tt' in text
    assert "set num_threads=1" in text
    assert text.count("\ntran ") == 2
    assert text.count("meas tran") == 12
    assert text.rstrip().endswith('echo "kisetta_done"\n.endc\n.end')


@pytest.mark.parametrize("slew", [0.05, 0.5])
def test_deck_data_settles_well_ahead_of_the_edges(plain_netlist, slew):
    text = path_deck(CELL, plain_netlist, "tt", (slew,), 0.005)
    clock = _pwl(text, "vclk")
    data = _pwl(text, "vd")
    rises = [time for time, rising in _crossings(clock, 0.9) if rising]
    data_edges = _crossings(data, 0.9)
    assert [rising for _, rising in data_edges] == [True, False]
    assert len(rises) == 3
    # D rises before the second clock edge and falls before the third
    for (time, _), edge in zip(data_edges, rises[1:]):
        assert edge - time > 1e-9
    for (time, _), edge in zip(data_edges, rises[:2]):
        assert time - edge > 0.4e-9
    ramp = slew / 0.6 * 1e-9
    assert clock[2][0] - clock[1][0] == pytest.approx(ramp)
    edge_rise = float(re.search(r"p_rise50 - (\S+)", text).group(1))
    assert edge_rise == pytest.approx(rises[1])


def test_deck_unknown_port_fails(tmp_path):
    netlist = tmp_path / "odd.spice"
    netlist.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q SET_B\n.ends\n")
    with pytest.raises(PathError, match="SET_B"):
        path_deck(CELL, netlist, "tt", (0.05,), 0.005)


def test_deck_missing_inputs_fail(plain_netlist, tmp_path):
    with pytest.raises(PathError, match="missing"):
        path_deck(CELL, tmp_path / "none.spice", "tt", (0.05,), 0.005)
    with pytest.raises(PathError, match="not found"):
        path_deck("sky130_fd_sc_hd__dfxtp_9", plain_netlist, "tt", (0.05,), 0.005)
    with pytest.raises(PathError, match="nokit"):
        path_deck(CELL, plain_netlist, "nokit", (0.05,), 0.005)
    with pytest.raises(PathError):
        path_deck(CELL, plain_netlist, "tt", (0.05,), -0.005)


def test_flop_deck_is_unchanged():
    spec = importlib.util.spec_from_file_location("render_flop_path",
                                                  CASES / "path" / "render_flop_path.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.keys() == json.loads((CASES / "path" / "flop_path_key.json").read_text())


def test_scan_deck_holds_sce_high_and_d_low(scan_netlists):
    text = route_deck(PATHS["scan"], scan_netlists, "tt", (0.05, 0.5), 0.005)
    assert text.startswith(f"* kisetta {CELL} to {SCAN_CELL} SCD tt timed path")
    assert f'.include "{CELL}.spice"\n.include "{SCAN_CELL}.spice"\n' in text
    assert f"xff1 clk d 0 0 vpwr vpwr n1 {CELL}" in text
    assert f"xff2 clk held_d n1 held_sce 0 0 vpwr vpwr q {SCAN_CELL}" in text
    assert "vheld_sce held_sce 0 1.8\nvheld_d held_d 0 0\n" in text
    assert "cwire n1 0 5.000000e-15" in text
    assert text.count("\ntran ") == 2
    assert "v(n1)" in text and "v(q)" not in text
    # the stimulus is the flop path's
    flop = path_deck(CELL, scan_netlists[CELL], "tt", (0.05, 0.5), 0.005)
    assert text[text.index(".control"):] == flop[flop.index(".control"):]


def test_scan_deck_netlists_are_checked(scan_netlists, tmp_path):
    scan = PATHS["scan"]
    with pytest.raises(PathError, match="no netlist given for sky130_fd_sc_hd__sdfxtp_1"):
        route_deck(scan, {CELL: scan_netlists[CELL]}, "tt", (0.05,), 0.005)
    with pytest.raises(PathError, match="missing"):
        route_deck(scan, dict(scan_netlists, **{SCAN_CELL: tmp_path / "none.spice"}), "tt",
                   (0.05,), 0.005)
    with pytest.raises(PathError, match="off the scan path"):
        route_deck(scan, dict(scan_netlists, other=scan_netlists[CELL]), "tt", (0.05,), 0.005)
    with pytest.raises(PathError, match="not a mapping"):
        route_deck(scan, scan_netlists[CELL], "tt", (0.05,), 0.005)
    same_name = tmp_path / "other" / f"{CELL}.spice"
    same_name.parent.mkdir()
    same_name.write_text(scan_netlists[SCAN_CELL].read_text())
    with pytest.raises(PathError, match="share a file name"):
        route_deck(scan, {CELL: scan_netlists[CELL], SCAN_CELL: same_name}, "tt", (0.05,),
                   0.005)
    # the flop's subcircuit where the scan cell's belongs
    flop_only = tmp_path / "other" / "flop_only.spice"
    flop_only.write_text(scan_netlists[CELL].read_text())
    with pytest.raises(PathError, match="not found"):
        route_deck(scan, {CELL: scan_netlists[CELL], SCAN_CELL: flop_only}, "tt", (0.05,),
                   0.005)


def test_scan_deck_unknown_port_fails(scan_netlists, tmp_path):
    netlist = tmp_path / f"{SCAN_CELL}.spice"
    netlist.write_text(f".subckt {SCAN_CELL} CLK D SCD SCE SET_B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(PathError, match="SET_B"):
        route_deck(PATHS["scan"], {CELL: scan_netlists[CELL], SCAN_CELL: netlist}, "tt",
                   (0.05,), 0.005)


def test_spice_rows_in_ns():
    figures = [(name, (number + 1) * 1e-10) for number, name in
               enumerate(spice_names((0.05, 0.5)))]
    found = spice_rows(figures, (0.05, 0.5))
    assert found[0] == {"clock_slew": 0.05, "edge": "rise", "arrival": pytest.approx(0.1),
                        "transition": pytest.approx(0.2)}
    assert found[3]["edge"] == "fall"
    assert found[3]["transition"] == pytest.approx(0.8)
    with pytest.raises(PathError, match="did not print path1_transition_fall"):
        spice_rows(figures[:-1], (0.05, 0.5))
    with pytest.raises(PathError, match="twice"):
        spice_rows(figures + figures[:1], (0.05, 0.5))


def test_timed_path_runs_both_sides(library, plain_netlist, tmp_path, monkeypatch):
    # the run folder and cache go under tmp_path
    monkeypatch.chdir(tmp_path)
    table, worst, passed = timed_path(library, plain_netlist)
    assert len(table) == 8
    assert worst in table
    assert passed == (worst["error"] <= 0.10)
    for row in table:
        assert row["spice"] > 0
        if row["figure"] == "arrival":
            assert 0.1 < row["spice"] < 1.0
    assert (tmp_path / "build" / "runs" / "path" / "deck.log").is_file()


def test_scan_path_runs_both_sides(scan_library, scan_netlists, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    table, worst, passed = timed_route(scan_library, scan_netlists, PATHS["scan"],
                                       folder=tmp_path / "run")
    assert [(row["clock_slew"], row["edge"], row["figure"]) for row in table[:2]] == [
        (0.05, "rise", "arrival"), (0.05, "rise", "transition")]
    assert len(table) == 8
    assert worst in table
    assert passed == (worst["error"] <= 0.10)
    for row in table:
        assert row["spice"] > 0
        if row["figure"] == "arrival":
            assert 0.1 < row["spice"] < 1.0
    log = (tmp_path / "run" / "deck.log").read_text()
    assert "kisetta_done" in log


def test_path_command_choices_are_the_paths():
    from kisetta.cli import parser
    action = next(action for action in parser()._subparsers._group_actions[0]
                  .choices["path"]._actions if action.dest == "path")
    assert set(action.choices) == set(PATHS)


def test_scan_path_command_refuses_a_cell(capsys):
    assert main(["path", "--path", "scan", "--cell", CELL]) == 1
    assert "--cell names the cell of the flop path" in capsys.readouterr().err


def test_scan_path_command_without_results_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["path", "--path", "scan"]) == 1
    assert capsys.readouterr().err.strip()


def _build(tmp_path, library, chosen):
    """a build folder with the merged library and the comparison results named"""
    lib = tmp_path / "build" / "lib" / "tt"
    lib.mkdir(parents=True)
    (lib / "kisetta_sky130_fd_sc_hd__tt.lib").write_text(Path(library).read_text())
    for cell, view in chosen.items():
        results = tmp_path / "build" / "results" / "tt"
        results.mkdir(parents=True, exist_ok=True)
        (results / f"{cell}.compare.json").write_text(
            json.dumps({"cell": cell, "chosen_view": view}))


def test_scan_path_command_refuses_a_view_other_than_the_library_s(scan_library, tmp_path,
                                                                    monkeypatch, capsys):
    # the made-up sdfxtp_1 records the plain view
    monkeypatch.chdir(tmp_path)
    _build(tmp_path, scan_library, {CELL: "extracted", SCAN_CELL: "extracted"})
    assert main(["path", "--path", "scan"]) == 1
    assert (f"{SCAN_CELL} of build/lib/tt/kisetta_sky130_fd_sc_hd__tt.lib was written from "
            "the plain view, but its comparison results choose the extracted view") \
        in capsys.readouterr().err


def test_path_command_without_library_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["path"]) == 1
    assert "missing" in capsys.readouterr().err


def test_scan_path_command_refuses_a_library_without_the_scan_cell(library, tmp_path,
                                                                   monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    _build(tmp_path, library, {CELL: "extracted"})
    assert main(["path", "--path", "scan"]) == 1
    assert "sdfxtp_1" in capsys.readouterr().err


def test_spice_failure_is_an_error(plain_netlist, tmp_path):
    # a 10 pF wire keeps n1 from reaching 20% within the run, so the meas lines fail
    with pytest.raises(RunError, match="measure  p_rise50"):
        spice_path(CELL, plain_netlist, "tt", (0.05,), 10.0, folder=tmp_path / "run",
                   use_cache=False)
