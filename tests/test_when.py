import copy
import importlib.util
import json
from pathlib import Path

import pytest

from kisetta.cli import main
from kisetta.liberty import read_library, write_library
from kisetta.stacheck import (WHEN_CELL, WHEN_TOLERANCE, CheckError, condition_value,
                              parse_when_report, when_decision, when_groups, when_groups_of)

CASES = Path(__file__).parent / "cases" / "when"
REPORT = (CASES / "report_sce_1.txt").read_text()
LIBRARIES = {name: CASES / f"sdfxtp_1_{name}.lib"
             for name in ("when_ascending", "when_descending", "no_when_ascending",
                          "no_when_descending")}
SPEC = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_cases)


def groups(name="when_ascending"):
    return when_groups_of(read_library(LIBRARIES[name], WHEN_CELL))


def used(summary, case, pin, check, edge):
    run = next(run for run in summary["runs"] if run["case"] == case)
    return next(row for row in run["rows"]
                if (row["pin"], row["check"], row["edge"]) == (pin, check, edge))


@pytest.fixture(scope="module")
def summaries():
    return {name: when_groups(path) for name, path in LIBRARIES.items()}


# the generated libraries

def test_libraries_are_the_generator_output(tmp_path):
    for path in make_cases.write_libraries(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


def test_report_is_the_generator_output(tmp_path):
    assert make_cases.report(tmp_path) == REPORT


@pytest.mark.parametrize("name", LIBRARIES)
def test_every_group_has_its_own_value(name):
    found = groups(name)
    assert len(found) == 8
    values = [value for group in found for value in group["values"].values()]
    assert len(set(values)) == 16
    assert min(abs(a - b) for i, a in enumerate(values) for b in values[i + 1:]) >= 1e-3 - 1e-9


def test_only_the_when_libraries_carry_when():
    assert all(group["when"] for group in groups("when_descending"))
    assert not any(group["when"] for group in groups("no_when_ascending"))


# what OpenSTA 3.1 does; a change here is a change of OpenSTA, not of the libraries

@pytest.mark.parametrize("name", ["when_ascending", "when_descending"])
@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_case_analysis_drops_the_group_whose_when_is_false(summaries, name, check, edge):
    summary = summaries[name]
    assert used(summary, "SCE=1", "D", check, edge)["used"] == "none"
    assert used(summary, "SCE=1", "SCD", check, edge)["used"] == \
        f'SCD {check}_rising #1 when "SCE"'
    assert used(summary, "SCE=0", "D", check, edge)["used"] == \
        f'D {check}_rising #1 when "!SCE"'
    assert used(summary, "SCE=0", "SCD", check, edge)["used"] == "none"
    for case in ("SCE=1", "SCE=0"):
        for pin in ("D", "SCD"):
            row = used(summary, case, pin, check, edge)
            if row["used"] != "none":
                assert row["table"] == f"{check} {edge}"
                assert row["when_holds"][row["used"]] == 1


@pytest.mark.parametrize("name, larger", [("when_ascending", 2), ("when_descending", 1)])
def test_undecided_when_takes_the_larger_group_in_either_order(summaries, name, larger):
    for check in ("setup", "hold"):
        for edge in ("rise", "fall"):
            row = used(summaries[name], "free", "SCE", check, edge)
            assert row["position"] == larger
            assert row["largest"]


@pytest.mark.parametrize("name", ["when_ascending", "when_descending"])
def test_held_condition_pins_pick_the_group_whose_when_holds(summaries, name):
    for case, holding in (("D=1 SCD=0", 'when "D&!SCD"'), ("D=0 SCD=1", 'when "!D&SCD"')):
        for check in ("setup", "hold"):
            for edge in ("rise", "fall"):
                row = used(summaries[name], case, "SCE", check, edge)
                assert row["used"].endswith(holding)


@pytest.mark.parametrize("name", ["no_when_ascending", "no_when_descending"])
def test_without_when_both_pins_keep_their_checks(summaries, name):
    for case in ("SCE=1", "SCE=0"):
        for pin in ("D", "SCD"):
            for check in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    assert used(summaries[name], case, pin, check, edge)["used"] == \
                        f"{pin} {check}_rising #1"


@pytest.mark.parametrize("name", ["no_when_ascending", "no_when_descending"])
def test_without_when_the_first_group_wins_in_either_order(summaries, name):
    for case in ("free", "D=1 SCD=0", "D=0 SCD=1"):
        for check in ("setup", "hold"):
            row = used(summaries[name], case, "SCE", check, "rise")
            assert row["position"] == 1
            assert row["largest"] == (name == "no_when_descending")


# the report

def test_report_parses():
    figures = parse_when_report(REPORT, ["D", "SCD"])
    assert len(figures) == 8
    assert figures[("D", "setup", "rise")] is None
    assert figures[("D", "hold", "fall")] is None
    assert figures[("SCD", "setup", "rise")] == pytest.approx(0.211, abs=1e-9)
    assert figures[("SCD", "setup", "fall")] == pytest.approx(0.212, abs=1e-9)
    assert figures[("SCD", "hold", "rise")] == pytest.approx(0.221, abs=1e-9)
    assert figures[("SCD", "hold", "fall")] == pytest.approx(0.222, abs=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("kisetta when checks: 8", "", "incomplete"),
    ("kisetta when checks: 8", "kisetta when checks: 9", "ends with 9"),
    ("kisetta when checks: 8", "kisetta when checks: 8\nkisetta when D setup rise",
     "after the end"),
    ("kisetta when D hold fall\nNo paths found.\n", "", "D hold fall: no report"),
    ("kisetta when D hold fall", "kisetta when D hold rise", "appears twice"),
    ("kisetta when D hold fall", "kisetta when SCE hold fall", "not asked for"),
    ("kisetta when D hold fall", "kisetta when D hold up", "unparsed marker"),
    ("No paths found.\nkisetta when D hold fall", "No path found.\nkisetta when D hold fall",
     "unparsed line"),
    ("No paths found.\nkisetta when D hold fall",
     "No paths found.\nNo paths found.\nkisetta when D hold fall", "unparsed line"),
    ("-0.211000    9.789001   library setup time", "-0.2.11000    9.789001   library setup time",
     "unparsed line"),
    ("-0.211000    9.789001   library setup time", "", "expected one 'library setup time'"),
    ("0.221000    0.221000   library hold time", "0.221000    0.221000   library hold  time",
     "expected one 'library hold time'"),
    ("Startpoint: SCD (input port", "Startpoint: D (input port", "does not start at"),
    ("Path Type: max", "Path Type: min", "min path"),
    ("1.500000    0.000000    0.000000 ^ dut/SCD", "1.500000    0.000000    0.000000 v dut/SCD",
     "other edge"),
    ("1.500000    0.000000    0.000000 ^ dut/SCD", "0.500000    0.000000    0.000000 ^ dut/SCD",
     "slew of 0.500000"),
])
def test_garbled_report_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(CheckError, match=message):
        parse_when_report(REPORT.replace(old, new, 1), ["D", "SCD"])


def test_text_before_the_first_section_fails():
    with pytest.raises(CheckError, match="unparsed line"):
        parse_when_report("Warning: something\n" + REPORT, ["D", "SCD"])


def test_empty_report_fails():
    with pytest.raises(CheckError, match="incomplete"):
        parse_when_report("", ["D", "SCD"])


def test_report_of_other_pins_fails():
    with pytest.raises(CheckError):
        parse_when_report(REPORT, ["D", "SCD", "SCE"])


# naming the group

def figures(**values):
    return {tuple(key.split("_")): value for key, value in values.items()}


def test_exact_values_name_their_groups():
    rows = when_decision(figures(SCD_setup_rise=0.211, D_hold_fall=None), groups(), [("SCE", 1)])
    assert rows[0]["used"] == 'SCD setup_rising #1 when "SCE"'
    assert rows[0]["table"] == "setup rise"
    assert rows[0]["when_holds"] == {'SCD setup_rising #1 when "SCE"': 1}
    assert rows[1]["used"] == "none"
    assert rows[1]["when_holds"] == {'D hold_rising #1 when "!SCE"': 0}


@pytest.mark.parametrize("offset", [0.9 * WHEN_TOLERANCE, -0.9 * WHEN_TOLERANCE])
def test_just_inside_the_tolerance_names_the_group(offset):
    rows = when_decision(figures(SCD_setup_rise=0.211 + offset), groups())
    assert rows[0]["used"] == 'SCD setup_rising #1 when "SCE"'


@pytest.mark.parametrize("offset", [1.1 * WHEN_TOLERANCE, -1.1 * WHEN_TOLERANCE])
def test_just_past_the_tolerance_names_no_group(offset):
    with pytest.raises(CheckError, match="matches no group"):
        when_decision(figures(SCD_setup_rise=0.211 + offset), groups())


def test_a_value_of_another_table_is_named_with_its_table():
    rows = when_decision(figures(D_setup_rise=0.222), groups())
    assert rows[0]["used"] == 'SCD hold_rising #1 when "SCE"'
    assert rows[0]["table"] == "hold fall"
    assert rows[0]["position"] is None


@pytest.mark.parametrize("name, first, second", [("when_ascending", 0.311, 0.411),
                                                 ("when_descending", 0.411, 0.311)])
def test_largest_in_both_orders(name, first, second):
    rows = when_decision(figures(SCE_setup_rise=first), groups(name))
    assert rows[0]["position"] == 1
    assert rows[0]["largest"] == (first > second)
    rows = when_decision(figures(SCE_setup_rise=second), groups(name))
    assert rows[0]["position"] == 2
    assert rows[0]["largest"] == (second > first)


def test_groups_closer_than_the_tolerance_fail():
    close = groups()
    close[1]["values"]["rise"] = close[0]["values"]["rise"] + WHEN_TOLERANCE
    with pytest.raises(CheckError, match="cannot name"):
        when_decision(figures(D_setup_rise=None), close)


@pytest.mark.parametrize("text, levels, value", [
    ("!SCE", {"SCE": 1}, 0), ("!SCE", {"SCE": 0}, 1), ("SCE", {}, None),
    ("D&!SCD", {"D": 1, "SCD": 0}, 1), ("D&!SCD", {"D": 0}, 0), ("D&!SCD", {"D": 1}, None),
    ("!D&SCD", {"D": 0, "SCD": 1}, 1), ("D | SCD", {"SCD": 1}, 1), ("D|SCD", {"D": 0}, None),
    ("D^SCD", {"D": 1, "SCD": 1}, 0), ("!(D&SCD)", {"D": 1, "SCD": 1}, 0), ("1&0", {}, 0),
])
def test_condition_value(text, levels, value):
    assert condition_value(text, levels) == value


@pytest.mark.parametrize("text", ["D&", "D SCD", "(D", "D)", "D+SCD", "&D", ""])
def test_garbled_condition_fails(text):
    with pytest.raises(CheckError):
        condition_value(text, {"D": 1, "SCD": 1})


# inputs that must fail

def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        when_groups(tmp_path / "none.lib")


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARIES["when_ascending"].read_text().replace("cell (", "cell ((", 1))
    with pytest.raises(CheckError):
        when_groups(garbled)


def test_cell_missing_from_library_fails():
    with pytest.raises(CheckError, match="appears 0 times"):
        when_groups(LIBRARIES["when_ascending"], cell="sky130_fd_sc_hd__sdfxtp_2")


def test_library_with_shared_values_fails(tmp_path):
    results = make_cases.results((1, 2, 3, 3), when=True)
    header = json.loads((CASES.parent / "liberty" / "header_tt.json").read_text())
    path = write_library(results, copy.deepcopy(header), tmp_path / "shared.lib", "pytest")
    with pytest.raises(CheckError, match="cannot name"):
        when_groups(path)


@pytest.mark.parametrize("case", [
    ("clock held", (("CLK", 1),), ("D",)),
    ("held and reported", (("SCE", 1),), ("SCE",)),
    ("unknown pin", (("SE", 1),), ("D",)),
    ("bad level", (("SCE", 2),), ("D",)),
    ("nothing reported", (("SCE", 1),), ()),
])
def test_bad_case_fails(case):
    with pytest.raises(CheckError, match="case"):
        when_groups(LIBRARIES["when_ascending"], cases=[case])


def test_no_cases_fail():
    with pytest.raises(CheckError, match="no cases"):
        when_groups(LIBRARIES["when_ascending"], cases=[])


def test_without_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        when_groups(LIBRARIES["when_ascending"])


# command line

def test_command_prints_and_writes_rows(tmp_path, capsys):
    out = tmp_path / "when.json"
    assert main(["when-groups", "--liberty", str(LIBRARIES["when_ascending"]),
                 "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "SCE=1: D setup rise: none, OpenSTA reported no check" in printed
    assert ('SCE=1: SCD setup rise: 0.211000 ns from SCD setup_rising #1 when "SCE", '
            "group 1 of 1, its when holds") in printed
    written = json.loads(out.read_text())
    assert [run["case"] for run in written[0]["runs"]] == ["SCE=1", "SCE=0", "free", "D=1 SCD=0",
                                                           "D=0 SCD=1"]


def test_command_fails_on_missing_library(tmp_path, capsys):
    assert main(["when-groups", "--liberty", str(tmp_path / "none.lib")]) == 1
    assert "missing" in capsys.readouterr().err
