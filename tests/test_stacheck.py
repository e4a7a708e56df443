import bisect
import copy
import json
from pathlib import Path

import pytest

from kisetta.liberty import merge_libraries, write_library
from kisetta.stacheck import CheckError, parse_constraint_report, sta_constraints, sta_read, yosys_map

CASES = Path(__file__).parent / "cases" / "liberty"
RESULTS = json.loads((CASES / "dfxtp_1_synthetic.json").read_text())
HEADER = json.loads((CASES / "header_tt.json").read_text())
REPORT = (CASES / "constraint_report.txt").read_text()
CELL = "sky130_fd_sc_hd__dfxtp_1"
TOLERANCE = 2e-6


def tables():
    setup, hold = (next(arc for arc in RESULTS["timing"] if arc["timing_type"] == kind)
                   for kind in ("setup_rising", "hold_rising"))
    return setup["index_1"], setup["index_2"], {
        "setup_rise": setup["rise_constraint"], "setup_fall": setup["fall_constraint"],
        "hold_rise": hold["rise_constraint"], "hold_fall": hold["fall_constraint"],
    }


def bilinear(index_1, index_2, table, x, y):
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    return write_library(copy.deepcopy(RESULTS), copy.deepcopy(HEADER), folder / "dfxtp_1.lib", "pytest")


@pytest.fixture(scope="module")
def swapped_library(tmp_path_factory):
    cell_results = copy.deepcopy(RESULTS)
    for arc in cell_results["timing"]:
        if "rise_constraint" in arc:
            arc["rise_constraint"], arc["fall_constraint"] = arc["fall_constraint"], arc["rise_constraint"]
    folder = tmp_path_factory.mktemp("swapped")
    return write_library(cell_results, copy.deepcopy(HEADER), folder / "dfxtp_1.lib", "pytest")


# reading

def test_sta_reads_written_library(library):
    sta_read([library])


def test_sta_reads_merged_library(library, tmp_path):
    second = copy.deepcopy(RESULTS)
    second["cell"] = "sky130_fd_sc_hd__dfxtp_2"
    other = write_library(second, copy.deepcopy(HEADER), tmp_path / "dfxtp_2.lib", "pytest")
    merged = merge_libraries([library, other], tmp_path / "tt.lib", "pytest")
    sta_read([merged])
    with pytest.raises(CheckError, match="already exists"):
        sta_read([library, other])


def test_sta_reads_two_corners(library, tmp_path):
    cell_results = copy.deepcopy(RESULTS)
    cell_results["corner"] = "ss"
    other = write_library(cell_results, copy.deepcopy(HEADER), tmp_path / "ss.lib", "pytest")
    sta_read([library, other])


def test_sta_read_fails_on_garbled_library(library, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library.read_text().replace("cell (", "cell ((", 1))
    with pytest.raises(CheckError, match="garbled.lib"):
        sta_read([garbled])


def test_sta_read_fails_on_truncated_library(library, tmp_path):
    truncated = tmp_path / "truncated.lib"
    text = library.read_text()
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(CheckError):
        sta_read([library, truncated])


def test_sta_read_fails_on_warning(library, tmp_path):
    warned = tmp_path / "warned.lib"
    warned.write_text(library.read_text().replace('rise_constraint ("vio_7_7_1")', 'rise_constraint ("vio_9_9_1")'))
    with pytest.raises(CheckError, match="vio_9_9_1"):
        sta_read([warned])


def test_sta_read_fails_on_missing_file(library, tmp_path):
    with pytest.raises(CheckError, match="missing"):
        sta_read([library, tmp_path / "missing.lib"])
    with pytest.raises(CheckError):
        sta_read([])


# mapping

def test_yosys_maps_registers(library):
    yosys_map([library])


def test_yosys_fails_without_flip_flop_cell(tmp_path):
    cell_results = copy.deepcopy(RESULTS)
    del cell_results["ff"]
    plain = write_library(cell_results, copy.deepcopy(HEADER), tmp_path / "plain.lib", "pytest")
    with pytest.raises(CheckError, match="DFF"):
        yosys_map([plain])


def test_yosys_fails_on_missing_input(library, tmp_path):
    with pytest.raises(CheckError):
        yosys_map([tmp_path / "missing.lib"])
    with pytest.raises(CheckError):
        yosys_map([library], design=tmp_path / "missing.v")


def test_yosys_fails_on_design_without_flip_flops(library, tmp_path):
    design = tmp_path / "wire.v"
    design.write_text("module wire_only (input a, output y);\n    assign y = a;\nendmodule\n")
    with pytest.raises(CheckError, match="no flip-flops"):
        yosys_map([library], design=design)


# constraints

def test_constraints_at_grid_points(library):
    index_1, index_2, expected = tables()
    pairs = [(related, constrained) for related in index_1 for constrained in index_2]
    values = sta_constraints(library, CELL, "D", "CLK", pairs)
    assert len(values) == len(pairs)
    for (related, constrained), value in zip(pairs, values):
        i, j = index_1.index(related), index_2.index(constrained)
        for key, table in expected.items():
            assert value[key] == pytest.approx(table[i][j], abs=TOLERANCE), (key, related, constrained)


def test_constraints_off_grid_interpolate(library):
    index_1, index_2, expected = tables()
    pairs = [(0.03, 0.07), (0.3, 0.05), (0.1, 0.7), (1.2, 0.2), (0.4, 1.3), (1.35, 1.1)]
    values = sta_constraints(library, CELL, "D", "CLK", pairs)
    for (related, constrained), value in zip(pairs, values):
        for key, table in expected.items():
            wanted = bilinear(index_1, index_2, table, related, constrained)
            assert value[key] == pytest.approx(wanted, abs=TOLERANCE), (key, related, constrained)


def test_constraints_follow_the_constrained_edge(library, swapped_library):
    pairs = [(0.05, 0.1), (1.2, 0.4)]
    straight = sta_constraints(library, CELL, "D", "CLK", pairs)
    swapped = sta_constraints(swapped_library, CELL, "D", "CLK", pairs)
    for normal, crossed in zip(straight, swapped):
        for check in ("setup", "hold"):
            assert crossed[f"{check}_rise"] == pytest.approx(normal[f"{check}_fall"], abs=TOLERANCE)
            assert crossed[f"{check}_fall"] == pytest.approx(normal[f"{check}_rise"], abs=TOLERANCE)
            assert abs(crossed[f"{check}_rise"] - normal[f"{check}_rise"]) > 1e-3


def test_constraints_refuse_bad_pairs(library):
    for pairs in ([], [(0.05, 0.0)], [(-0.05, 0.1)], [(0.05, 0.1, 0.2)], [(0.05, float("nan"))]):
        with pytest.raises(CheckError):
            sta_constraints(library, CELL, "D", "CLK", pairs)


def test_constraints_fail_on_unknown_cell_and_missing_library(library, tmp_path):
    with pytest.raises(CheckError):
        sta_constraints(library, "sky130_fd_sc_hd__dfxtp_9", "D", "CLK", [(0.05, 0.1)])
    with pytest.raises(CheckError):
        sta_constraints(tmp_path / "missing.lib", CELL, "D", "CLK", [(0.05, 0.1)])


def test_report_parses():
    (value,) = parse_constraint_report(REPORT, 1, "D")
    assert value == {"setup_rise": 0.11701, "setup_fall": 0.17726, "hold_rise": -0.06409, "hold_fall": -0.0868}


@pytest.mark.parametrize("old, new", [
    ("library setup time", "library setup"),
    ("  -0.117010    9.882990   library setup time", "  -0.11701x    9.882990   library setup time"),
    ("library hold time", "library hold"),
    ("kisetta pair 0 hold fall", "kisetta pair 0 hold rise"),
    ("kisetta pairs done: 1", "kisetta pairs done: 2"),
    ("kisetta pairs done: 1", ""),
    ("0.000000 ^ dut/D", "0.000000 v dut/D"),
])
def test_report_garbled_raises(old, new):
    assert old in REPORT
    with pytest.raises(CheckError):
        parse_constraint_report(REPORT.replace(old, new, 1), 1, "D")


def test_report_with_fewer_pairs_raises():
    with pytest.raises(CheckError):
        parse_constraint_report(REPORT, 2, "D")


# recovery and removal, read from the kit's own library at test time

def kit_release_tables():
    from kisetta import kit
    cell = kit.read_kit_cell("sky130_fd_sc_hd__dfrtp_4", "tt")
    tables = {}
    for group in cell["timing"]:
        if group["timing_type"] in ("recovery_rising", "removal_rising"):
            table = group["tables"]["rise_constraint"]
            tables[group["timing_type"].split("_")[0]] = (table["index_1"], table["index_2"],
                                                          table["values"])
    return kit.liberty_path("tt"), tables


@pytest.mark.parametrize("pair", [(0.01, 0.01), (0.5, 1.5), (1.5, 0.5),
                                  (0.2, 0.05), (0.05, 1.2), (1.2, 1.2)])
def test_recovery_and_removal_interpolate(pair):
    from kisetta.stacheck import RECOVERY_REMOVAL
    library, tables = kit_release_tables()
    # every entry of both 3 by 3 tables differs
    for _, _, values in tables.values():
        flat = [value for row in values for value in row]
        assert len(set(flat)) == 9
    (read,) = sta_constraints(library, "sky130_fd_sc_hd__dfrtp_4", "RESET_B", "CLK", [pair],
                              checks=RECOVERY_REMOVAL)
    for check in ("recovery", "removal"):
        index_1, index_2, values = tables[check]
        assert read[f"{check}_rise"] == pytest.approx(
            bilinear(index_1, index_2, values, *pair), abs=TOLERANCE)


def test_side_input_held_by_case_analysis():
    from kisetta import kit
    library = kit.liberty_path("tt")
    (read,) = sta_constraints(library, "sky130_fd_sc_hd__dfrtp_4", "D", "CLK", [(0.5, 0.5)],
                              case=[("RESET_B", 1)])
    assert set(read) == {"setup_rise", "setup_fall", "hold_rise", "hold_fall"}
    with pytest.raises(CheckError, match="bad side input"):
        sta_constraints(library, "sky130_fd_sc_hd__dfrtp_4", "D", "CLK", [(0.5, 0.5)],
                        case=[("RESET_B", 2)])
    with pytest.raises(CheckError, match="bad side input"):
        sta_constraints(library, "sky130_fd_sc_hd__dfrtp_4", "D", "CLK", [(0.5, 0.5)],
                        case=[("D", 1)])
