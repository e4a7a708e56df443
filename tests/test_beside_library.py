import copy
import difflib
import json
import os
import subprocess
from pathlib import Path

import pytest

from kisetta import common, flow, kit
from kisetta.common import FlowError
from kisetta.liberty import (beside_cell, beside_text, condition_holds, input_limits,
                             library_cells, merged_text, read_library, write_library)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "beside"
KIT_CELLS = (CASES / "kit_cells.lib").read_text()
COMMITTED = ROOT / "lib" / "tt"
SCAN = "kisetta_scan"
PLAIN = "kisetta_plain"
INDEX = [0.1, 1.0]
LOADS = [0.001, 0.1]
PG_PINS = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

# made-up tables in ns of the two SCE conditions: each is the larger at two points of
# every table, so a merge that keeps one group or the other misses
SCE_D = {"setup_rising": ([[0.60, 0.20], [0.50, 0.10]], [[0.30, 0.80], [0.20, 0.90]]),
         "hold_rising": ([[-0.10, -0.40], [-0.20, -0.50]], [[-0.30, -0.05], [-0.35, -0.02]])}
SCE_SCD = {"setup_rising": ([[0.30, 0.40], [0.20, 0.70]], [[0.50, 0.60], [0.40, 0.10]]),
           "hold_rising": ([[-0.30, -0.20], [-0.10, -0.30]], [[-0.10, -0.30], [-0.05, -0.60]])}
LARGER = {"setup_rising": ([[0.60, 0.40], [0.50, 0.70]], [[0.50, 0.80], [0.40, 0.90]]),
          "hold_rising": ([[-0.10, -0.20], [-0.10, -0.30]], [[-0.10, -0.05], [-0.05, -0.02]])}
CONDITIONS = {"D&!SCD": ("D == 1'b1 && SCD == 1'b0", SCE_D),
              "!D&SCD": ("D == 1'b0 && SCD == 1'b1", SCE_SCD)}


# made-up kit and cell libraries

@pytest.fixture(scope="module")
def kit_header_text():
    return kit.header_text(kit.liberty_path("tt").read_text())


def kit_library(folder, header_text, cells=KIT_CELLS, name="kit.lib"):
    """a kit-like library: the kit's own header with the made-up cells of kit_cells.lib"""
    path = Path(folder) / name
    path.write_text(header_text + cells + "}\n")
    return path


@pytest.fixture(scope="module")
def made_up_kit(tmp_path_factory, kit_header_text):
    return kit_library(tmp_path_factory.mktemp("kit"), kit_header_text)


@pytest.fixture(scope="module")
def header(made_up_kit):
    return kit.read_header_file(made_up_kit)


@pytest.fixture(scope="module")
def kit_scan(made_up_kit):
    return kit.read_kit_cell_file(made_up_kit, SCAN)


def pins(*inputs, clock="CLK"):
    found = {name: {"direction": "input", "rise_capacitance": 0.0017, "fall_capacitance": 0.0018}
             for name in (clock,) + inputs}
    found[clock]["clock"] = True
    found["Q"] = {"direction": "output", "function": "IQ", "max_capacitance": 0.1,
                  "max_transition": 1.5}
    return found


def constraint(pin, timing_type, rise, fall, when=None, sdf_cond=None):
    group = {"pin": pin, "related_pin": "CLK", "timing_type": timing_type, "index_1": INDEX,
             "index_2": INDEX, "rise_constraint": rise, "fall_constraint": fall}
    if when:
        group.update(when=when, sdf_cond=sdf_cond)
    return group


def clock_to_q(sense="non_unate"):
    return {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
            "timing_sense": sense, "index_1": INDEX, "index_2": LOADS,
            "cell_rise": [[0.30, 0.40], [0.50, 0.60]], "cell_fall": [[0.31, 0.41], [0.51, 0.61]],
            "rise_transition": [[0.03, 0.43], [0.05, 0.63]],
            "fall_transition": [[0.04, 0.44], [0.06, 0.64]]}


def clock_pulse(tables=("rise_constraint", "fall_constraint"), when=None):
    group = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "related_output_pin": "Q", "index_1": INDEX}
    for number, table in enumerate(tables):
        group[table] = [[0.20 + number / 100, 0.60 + number / 100]]
    if when:
        group.update(when=when, sdf_cond=f"{when.strip('!')} == 1'b{0 if '!' in when else 1}")
    return group


def sce_groups(conditions):
    groups = []
    for when in conditions:
        sdf_cond, values = CONDITIONS[when]
        for timing_type, (rise, fall) in values.items():
            groups.append(constraint("SCE", timing_type, rise, fall, when, sdf_cond))
    return groups


def scan_results(conditions=("D&!SCD", "!D&SCD"), extra=(), pulse=True):
    timing = [clock_to_q()]
    if pulse:
        timing.append(clock_pulse())
    for timing_type, shift in (("setup_rising", 0.0), ("hold_rising", -1.0)):
        timing.append(constraint("D", timing_type, [[0.10 + shift, 0.11 + shift], [0.12 + shift, 0.13 + shift]],
                                 [[0.14 + shift, 0.15 + shift], [0.16 + shift, 0.17 + shift]],
                                 "!SCE", "SCE == 1'b0"))
        timing.append(constraint("SCD", timing_type, [[0.20 + shift, 0.21 + shift], [0.22 + shift, 0.23 + shift]],
                                 [[0.24 + shift, 0.25 + shift], [0.26 + shift, 0.27 + shift]],
                                 "SCE", "SCE == 1'b1"))
    timing += sce_groups(conditions)
    timing += list(extra)
    return {"cell": SCAN, "corner": "tt", "configuration": "nominal", "view": "extracted",
            "pushout_pct": 10.0, "area": 26.0, "pg_pins": dict(PG_PINS),
            "ff": {"state": ["IQ", "IQ_N"], "clocked_on": "CLK",
                   "next_state": "(D&!SCE) | (SCD&SCE)"},
            "pins": pins("D", "SCD", "SCE"), "timing": timing}


def plain_results():
    return {"cell": PLAIN, "corner": "tt", "configuration": "nominal", "view": "extracted",
            "pushout_pct": 10.0, "area": 20.0, "pg_pins": dict(PG_PINS),
            "ff": {"state": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"},
            "pins": pins("D"),
            "timing": [clock_to_q(), clock_pulse(),
                       constraint("D", "setup_rising", [[0.1, 0.2], [0.3, 0.4]],
                                  [[0.5, 0.6], [0.7, 0.8]]),
                       constraint("D", "hold_rising", [[-0.1, -0.2], [-0.3, -0.4]],
                                  [[-0.5, -0.6], [-0.7, -0.8]])]}


def groups_of(results, pin, timing_type):
    return [group for group in results["timing"]
            if group["pin"] == pin and group["timing_type"] == timing_type]


# which states a kit group covers

@pytest.mark.parametrize("text, levels, value", [
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 0, "SCD": 0}, True),
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 1, "SCD": 0}, False),
    ("D | SCD & SCE", {"D": 0, "SCD": 1, "SCE": 0}, False),
    ("D | SCD & SCE", {"D": 1, "SCD": 0, "SCE": 0}, True),
    ("D ^ SCD & SCE", {"D": 1, "SCD": 1, "SCE": 0}, True),
    ("!(D | SCD)", {"D": 0, "SCD": 0}, True),
    ("1", {}, True),
    ("!1 | 0", {}, False),
])
def test_condition_holds(text, levels, value):
    assert condition_holds(text, levels, "pytest") is value


@pytest.mark.parametrize("text", ["D&&SCD", "D SCD", "(D&SCD", "D&", "D&SCD)", "D+SCD", "2",
                                  "D&NOPIN"])
def test_condition_garbled_or_unknown_pin_raises(text):
    with pytest.raises(ValueError):
        condition_holds(text, {"D": 1, "SCD": 0}, "pytest")


@pytest.mark.parametrize("conditions", [("D&!SCD", "!D&SCD"), ("!D&SCD", "D&!SCD")])
def test_split_group_holds_the_larger_at_each_point(kit_scan, conditions):
    beside, reasons, dropped = beside_cell(scan_results(conditions), kit_scan)
    assert reasons == [] and dropped == []
    for timing_type, (rise, fall) in LARGER.items():
        (group,) = groups_of(beside, "SCE", timing_type)
        assert group["rise_constraint"] == rise and group["fall_constraint"] == fall
        assert "when" not in group and "sdf_cond" not in group
        # neither condition alone is the larger everywhere
        for _, values in CONDITIONS.values():
            assert (values[timing_type][0], values[timing_type][1]) != (rise, fall)


def test_groups_of_one_condition_are_carried_as_they_are(kit_scan):
    results = scan_results()
    beside, _, _ = beside_cell(results, kit_scan)
    for pin, when in (("D", "!SCE"), ("SCD", "SCE")):
        for timing_type in ("setup_rising", "hold_rising"):
            (written,) = groups_of(results, pin, timing_type)
            (group,) = groups_of(beside, pin, timing_type)
            assert written["when"] == when
            assert {key: value for key, value in group.items()} == \
                {key: value for key, value in written.items() if key not in ("when", "sdf_cond")}
    assert [(group["pin"], group["timing_type"]) for group in beside["timing"]] == [
        ("Q", "rising_edge"), ("CLK", "min_pulse_width"), ("D", "setup_rising"),
        ("SCD", "setup_rising"), ("D", "hold_rising"), ("SCD", "hold_rising"),
        ("SCE", "setup_rising"), ("SCE", "hold_rising")]


def test_input_pins_take_the_kit_s_max_transition(kit_scan):
    beside, _, _ = beside_cell(scan_results(), kit_scan)
    # the made-up kit's inputs carry 1.25 ns, so the value is read, not assumed
    assert {name: pin.get("max_transition") for name, pin in beside["pins"].items()} == \
        {"CLK": 1.25, "D": 1.25, "SCD": 1.25, "SCE": 1.25, "Q": 1.5}


def test_withheld_condition_leaves_the_cell_out(kit_scan):
    beside, reasons, dropped = beside_cell(scan_results(("!D&SCD",)), kit_scan)
    assert beside is None and dropped == []
    assert reasons == [
        "SCE setup_rising from CLK: the kit's group covers D&!SCD, where no written group's "
        "when holds",
        "SCE hold_rising from CLK: the kit's group covers D&!SCD, where no written group's "
        "when holds"]
    beside, reasons, _ = beside_cell(scan_results(("D&!SCD",)), kit_scan)
    assert beside is None and all("covers !D&SCD," in reason for reason in reasons)


def test_partly_covered_pin_leaves_the_cell_out(kit_scan):
    results = scan_results()
    for group in groups_of(results, "D", "setup_rising"):
        group["when"], group["sdf_cond"] = "!SCE&SCD", "SCE == 1'b0 && SCD == 1'b1"
    beside, reasons, _ = beside_cell(results, kit_scan)
    assert beside is None
    assert reasons == ["D setup_rising from CLK: the kit's group covers !SCD&!SCE, where no "
                       "written group's when holds"]


def test_lacking_kit_group_leaves_the_cell_out(kit_scan):
    beside, reasons, _ = beside_cell(scan_results(pulse=False), kit_scan)
    assert beside is None
    assert reasons == ["lacks the kit's group CLK min_pulse_width from CLK"]


def test_lacking_kit_table_leaves_the_cell_out(kit_scan):
    results = scan_results(pulse=False)
    results["timing"].append(clock_pulse(tables=("rise_constraint",)))
    beside, reasons, _ = beside_cell(results, kit_scan)
    assert beside is None
    assert reasons == ["CLK min_pulse_width from CLK: the written groups lack fall_constraint"]


def test_groups_on_a_pin_outside_next_state_are_not_merged(kit_scan):
    results = scan_results(pulse=False)
    results["timing"] += [clock_pulse(when="SCE"), clock_pulse(when="!SCE")]
    beside, reasons, _ = beside_cell(results, kit_scan)
    assert beside is None
    assert reasons == ["CLK min_pulse_width from CLK: CLK is not named by next_state "
                       "'(D&!SCE) | (SCD&SCE)', so the states that the kit's group covers "
                       "are not decided"]


def test_split_delay_group_leaves_the_cell_out(kit_scan):
    results = scan_results()
    results["timing"][0].update(when="SCE", sdf_cond="SCE == 1'b1")
    beside, reasons, _ = beside_cell(results, kit_scan)
    assert beside is None
    assert reasons == ["no written group matches the kit's Q rising_edge from CLK with its "
                       "when, and delay groups are not merged over conditions"]


def test_other_timing_sense_leaves_the_cell_out(kit_scan):
    results = scan_results()
    results["timing"][0] = clock_to_q("positive_unate")
    beside, reasons, _ = beside_cell(results, kit_scan)
    assert beside is None
    assert reasons == ["Q rising_edge from CLK: timing_sense ['positive_unate'] is not the "
                       "kit's non_unate"]


def test_split_groups_on_other_indices_raise(kit_scan):
    results = scan_results()
    group = groups_of(results, "SCE", "setup_rising")[1]
    group["index_2"] = [0.1, 1.5]
    with pytest.raises(ValueError, match="other indices"):
        beside_cell(results, kit_scan)


def test_other_next_state_raises(kit_scan):
    results = scan_results()
    results["ff"]["next_state"] = "(D&!SCE) | (SCD&!SCE)"
    with pytest.raises(ValueError, match="not the kit's"):
        beside_cell(results, kit_scan)


def test_other_pins_raise(kit_scan):
    results = scan_results()
    results["pins"]["SCE"]["direction"] = "output"
    with pytest.raises(ValueError, match="differ from the kit's"):
        beside_cell(results, kit_scan)


def test_input_limits(kit_scan):
    results = scan_results()
    assert input_limits(results, kit_scan)["D"]["max_transition"] == 1.25
    results["pins"]["D"]["max_transition"] = 1.25
    assert input_limits(results, kit_scan)["D"]["max_transition"] == 1.25
    results["pins"]["D"]["max_transition"] = 1.5
    with pytest.raises(ValueError, match="not the kit's 1.25"):
        input_limits(results, kit_scan)
    kit_cell = copy.deepcopy(kit_scan)
    del kit_cell["pins"]["SCD"]["max_transition"]
    with pytest.raises(ValueError, match="no max_transition on input SCD"):
        input_limits(scan_results(), kit_cell)


# libraries written from files

def cell_files(folder, header, scan=None, plain=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scan_path = write_library(scan or scan_results(), copy.deepcopy(header), folder / f"{SCAN}.lib",
                              "pytest")
    plain_path = write_library(plain or plain_results(), copy.deepcopy(header),
                               folder / f"{PLAIN}.lib", "pytest")
    return [scan_path, plain_path]


def test_beside_library_holds_the_kit_s_groups(tmp_path, made_up_kit, header):
    paths = cell_files(tmp_path, header)
    text, summary = beside_text(paths, made_up_kit, "pytest beside")
    assert summary == {"written": [SCAN, PLAIN], "left_out": {},
                       "dropped": {PLAIN: ["Q rising_edge from CLK: fall_transition, "
                                           "rise_transition",
                                           "CLK min_pulse_width from CLK",
                                           "D hold_rising from CLK"]}}
    path = tmp_path / "beside.lib"
    path.write_text(text)
    assert text.startswith("/* generated by pytest beside; do not edit */\n")
    scan = read_library(path, SCAN)
    assert sorted((group["pin"], group["timing_type"], group.get("when")) for group in scan["timing"]) == \
        sorted((group["pin"], group["timing_type"], group.get("when"))
               for group in kit.read_kit_cell_file(made_up_kit, SCAN)["timing"])
    plain = read_library(path, PLAIN)
    assert [(group["pin"], group["timing_type"], sorted(key for key in group if key.startswith("cell")
                                                         or key.endswith(("transition", "constraint"))))
            for group in plain["timing"]] == [("D", "setup_rising",
                                               ["fall_constraint", "rise_constraint"]),
                                              ("Q", "rising_edge", ["cell_fall", "cell_rise"])]
    # the full library keeps every group with its when
    full = tmp_path / "full.lib"
    full.write_text(merged_text(paths, "pytest"))
    assert len(groups_of(read_library(full, SCAN), "SCE", "setup_rising")) == 2
    assert len(groups_of(read_library(full, PLAIN), "D", "hold_rising")) == 1


def test_beside_library_leaves_out_a_cell_with_a_withheld_condition(tmp_path, made_up_kit,
                                                                     header):
    paths = cell_files(tmp_path, header, scan=scan_results(("!D&SCD",)))
    text, summary = beside_text(paths, made_up_kit, "pytest")
    assert summary["written"] == [PLAIN]
    assert list(summary["left_out"]) == [SCAN]
    path = tmp_path / "beside.lib"
    path.write_text(text)
    assert library_cells(path) == [PLAIN]


def test_beside_library_refuses_another_header(tmp_path, made_up_kit, header):
    other = copy.deepcopy(header)
    other["nom_temperature"] = 26.0
    paths = cell_files(tmp_path, other)
    with pytest.raises(ValueError, match="header differs"):
        beside_text(paths, made_up_kit, "pytest")


# make merge's writing of both libraries

@pytest.fixture()
def build(tmp_path, monkeypatch, header):
    """a build folder and a committed folder of the two made-up cells"""
    monkeypatch.setattr(common, "BUILD", tmp_path / "build")
    monkeypatch.setattr(flow, "COMMITTED", tmp_path / "lib")
    cell_files(tmp_path / "lib" / "tt", header)
    return tmp_path


def outputs():
    return [flow.merged_path("tt"), flow.beside_path("tt"), flow.beside_summary_path("tt")]


def test_merge_writes_both_libraries_from_committed_files(build, made_up_kit):
    full, beside, summary = flow.merge("tt", [], committed=flow.committed_cells("tt"),
                                       kit_library=made_up_kit)
    assert (full.name, beside.name) == ("kisetta_sky130_fd_sc_hd__tt.lib",
                                        "kisetta_sky130_fd_sc_hd__tt_beside.lib")
    assert library_cells(full) == [PLAIN, SCAN]
    assert library_cells(beside) == [PLAIN, SCAN]
    assert summary["written"] == [PLAIN, SCAN]
    assert json.loads(flow.beside_summary_path("tt").read_text())["written"] == [PLAIN, SCAN]


@pytest.mark.parametrize("garble, match", [
    (lambda text: text[:text.index('pin ("Q")', text.index(PLAIN))], "unbalanced braces"),
    (lambda text: text.replace('cell ("kisetta_scan")', 'cell ("kisetta_other")'),
     "kisetta_scan not found"),
    (lambda text: text.replace('timing_type : "setup_rising";\n                fall_constraint ("vio_3_3_1") {\n                    index_1 ("0.1, 1.0");\n                    index_2 ("0.1, 1.0");\n                    values ("0.31',
                               'timing_type : "setup_rising";\n                when : "D&&SCD";\n                fall_constraint ("vio_3_3_1") {\n                    index_1 ("0.1, 1.0");\n                    index_2 ("0.1, 1.0");\n                    values ("0.31', 1),
     "garbled"),
    (lambda text: text.replace('values ("0.21, 0.22", "0.23, 0.24");',
                               'values ("0.21, 0.2x", "0.23, 0.24");', 1), "non-number"),
    (lambda text: text.replace('            max_transition : 1.25;\n', '', 1),
     "no max_transition on input CLK"),
    (None, "missing"),
])
def test_garbled_kit_library_writes_nothing(build, kit_header_text, garble, match):
    for path in outputs():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("left from an earlier merge\n")
    if garble is None:
        kit_path = build / "nokit.lib"
    else:
        kit_path = build / "kit.lib"
        kit_path.write_text(garble(kit_header_text + KIT_CELLS + "}\n"))
    with pytest.raises(FlowError, match=match):
        flow.merge("tt", [], committed=flow.committed_cells("tt"), kit_library=kit_path)
    assert not any(path.exists() for path in outputs())


def test_merge_of_a_missing_library_writes_nothing(build, made_up_kit):
    with pytest.raises(FlowError, match="missing"):
        flow.merge("tt", [], committed=[SCAN, "kisetta_none"], kit_library=made_up_kit)
    assert not any(path.exists() for path in outputs())


def test_committed_cells_of_an_empty_folder_fail(build):
    with pytest.raises(FlowError, match="holds no cell library"):
        flow.committed_cells("ff")


# the committed libraries

def committed_paths():
    return sorted(COMMITTED.glob("sky130_fd_sc_hd__*.lib"))


@pytest.fixture(scope="module")
def committed_beside(tmp_path_factory):
    text, summary = beside_text(committed_paths(), kit.liberty_path("tt"), "pytest")
    path = tmp_path_factory.mktemp("beside") / "beside.lib"
    path.write_text(text)
    return path, summary


def test_committed_scan_cell_is_written_only_with_both_sce_conditions(committed_beside):
    path, summary = committed_beside
    assert {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4"} <= set(summary["written"])
    scan = "sky130_fd_sc_hd__sdfxtp_1"
    held = {group.get("when") for group in read_library(COMMITTED / f"{scan}.lib")["timing"]
            if group["pin"] == "SCE"}
    if {"D&!SCD", "!D&SCD"} <= held:
        assert scan in summary["written"] and scan in library_cells(path)
    else:
        missing = "D&!SCD" if "D&!SCD" not in held else "!D&SCD"
        assert scan not in library_cells(path)
        assert summary["left_out"][scan] == [
            f"SCE {check}_rising from CLK: the kit's group covers {missing}, where no written "
            "group's when holds" for check in ("setup", "hold")]


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4"])
def test_committed_cells_without_when_differ_only_by_input_limits(committed_beside, cell):
    from kisetta.liberty import _file_parts

    path, _ = committed_beside
    written = _file_parts(COMMITTED / f"{cell}.lib")[4][cell].split("\n")
    beside = _file_parts(path)[4][cell].split("\n")
    changes = [line[:2] + line[2:].strip() for line in difflib.ndiff(written, beside)
               if line[:2] in ("+ ", "- ")]
    limits = kit.read_kit_cell(cell, "tt")["pins"]
    inputs = [name for name, pin in limits.items() if pin["direction"] == "input"]
    # the committed file may carry the limits already, once it is rewritten
    assert changes in ([], [f"+ max_transition : {limits[name]['max_transition']:g};"
                            for name in sorted(inputs)])


@pytest.mark.parametrize("path", committed_paths(), ids=lambda path: path.stem)
def test_committed_inputs_carry_the_kit_s_max_transition(path):
    results = read_library(path)
    limits = kit.read_kit_cell(results["cell"], "tt")["pins"]
    assert {name: pin.get("max_transition") for name, pin in results["pins"].items()
            if pin["direction"] == "input"} == \
        {name: pin["max_transition"] for name, pin in limits.items() if pin["direction"] == "input"}


# make merge on a fresh clone

def test_make_merge_on_a_fresh_clone_runs_no_ngspice(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    # the working tree's files, so that changes not committed yet are what runs
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (clone / name).parent.mkdir(parents=True, exist_ok=True)
            (clone / name).write_bytes(source.read_bytes())
    assert not (clone / "build").exists()
    tools = tmp_path / "bin"
    tools.mkdir()
    marker = tmp_path / "ngspice_ran"
    (tools / "ngspice").write_text(f"#!/bin/sh\ntouch {marker}\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    done = subprocess.run(["make", "merge"], cwd=clone, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not marker.exists()
    for name in ("kisetta_sky130_fd_sc_hd__tt.lib", "kisetta_sky130_fd_sc_hd__tt_beside.lib"):
        assert (clone / "build" / "lib" / "tt" / name).is_file()
    assert sorted(path.name for path in (clone / "build").iterdir()) == ["lib", "results"]
    assert "beside library: build/lib/tt/kisetta_sky130_fd_sc_hd__tt_beside.lib" in done.stdout


def test_merge_command_prints_both_libraries(build, made_up_kit, monkeypatch, capsys):
    from kisetta import cli

    monkeypatch.setattr(kit, "liberty_path", lambda corner_name: made_up_kit)
    assert cli.main(["merge", "--all-committed", "--corner", "tt"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:4] == [
        f"full library: {flow.merged_path('tt')}",
        f"beside library: {flow.beside_path('tt')}, read after the kit's library",
        f"    {PLAIN}: written with the kit's timing groups",
        f"    {SCAN}: written with the kit's timing groups"]
    assert printed[4].startswith(f"    {PLAIN}: not carried, the kit's cell has no such group "
                                 "or table: ")


@pytest.mark.parametrize("extra", [["--cell", SCAN], ["--committed", SCAN]])
def test_merge_command_refuses_cells_with_all_committed(build, capsys, extra):
    from kisetta import cli

    assert cli.main(["merge", "--all-committed", "--corner", "tt"] + extra) == 1
    assert "give neither --cell nor --committed" in capsys.readouterr().err
