import copy
import json
import math
import shutil
from pathlib import Path

import pytest

from kisetta import kit
from kisetta.compare import (CompareError, capacitance_ratios, choose_view, compare_cell,
                             constraint_errors, delay_errors, histogram, read_results)

CASES = Path(__file__).parent / "cases" / "compare"
CELL = "synthetic_dfxtp"
KIT = json.loads((CASES / "kit_synthetic.json").read_text())
PLAIN = CASES / "results" / "tt" / "plain"
EXTRACTED = CASES / "results" / "tt" / "extracted"


def kit_cell():
    return copy.deepcopy(KIT)


def plain_delays():
    return read_results(PLAIN / f"{CELL}.delays.json")


def extracted_delays():
    return read_results(EXTRACTED / f"{CELL}.delays.json")


def plain_points():
    return read_results(PLAIN / f"{CELL}.grid.json")["points"]


def kit_arc(cell, timing_type):
    (found,) = [arc for arc in cell["timing"] if arc["timing_type"] == timing_type]
    return found


def results_tree(tmp_path):
    root = tmp_path / "results"
    shutil.copytree(CASES / "results", root)
    return root


def one_row_kit(values_by_table, index_2):
    """kit cell with a single CLK slew row in every setup, hold and delay table"""
    cell = kit_cell()
    for arc in cell["timing"]:
        for name, table in arc["tables"].items():
            if "index_2" in table and (arc["timing_type"], name) in values_by_table:
                table["index_1"] = table["index_1"][:1]
                table["index_2"] = index_2
                table["values"] = [values_by_table[(arc["timing_type"], name)]]
    return cell


# delays

def test_delay_errors_synthetic():
    errors = delay_errors(plain_delays(), kit_cell())
    assert errors["medians"] == pytest.approx(
        {"cell_rise": 0.20, "cell_fall": 0.10, "rise_transition": 0.30, "fall_transition": 0.15})
    assert errors["pooled"] == pytest.approx(0.175)
    assert len(errors["errors"]) == 4 * 3 * 4
    worst = errors["worst"]
    assert (worst["table"], worst["row"], worst["column"]) == ("rise_transition", 1, 2)
    assert (worst["input_slew"], worst["load"]) == (0.2, 0.02)
    assert worst["error"] == pytest.approx(0.45)

    extracted = delay_errors(extracted_delays(), kit_cell())
    assert extracted["pooled"] == pytest.approx(0.09)
    assert extracted["medians"]["cell_fall"] == pytest.approx(0.06)
    assert (extracted["worst"]["table"], extracted["worst"]["row"],
            extracted["worst"]["column"]) == ("cell_fall", 2, 0)


@pytest.mark.parametrize("early, late, expected", [(0.9, 0.8, "cell_rise"), (0.8, 0.9, "fall_transition")])
def test_delay_worst_either_order(early, late, expected):
    delays = plain_delays()
    reference = kit_arc(KIT, "rising_edge")["tables"]
    delays["tables"]["cell_rise"][0][0] = reference["cell_rise"]["values"][0][0] * (1 + early)
    delays["tables"]["fall_transition"][2][3] = reference["fall_transition"]["values"][2][3] * (1 - late)
    worst = delay_errors(delays, kit_cell())["worst"]
    assert worst["table"] == expected
    assert worst["error"] == pytest.approx(max(early, late))


def test_delay_three_point_median():
    cell = one_row_kit({("rising_edge", name): [0.2, 0.4, 0.5]
                        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
                       [0.001, 0.01, 0.1])
    delays = {"tables": {"index_1": [0.01], "index_2": [0.001, 0.01, 0.1],
                         "cell_rise": [[0.21, 0.3, 0.6]], "cell_fall": [[0.2, 0.4, 0.5]],
                         "rise_transition": [[0.1, 0.4, 0.5]], "fall_transition": [[0.2, 0.44, 0.45]]}}
    errors = delay_errors(delays, cell)
    # cell_rise errors are 5%, 25% and 20%
    assert errors["medians"]["cell_rise"] == pytest.approx(0.20)
    assert errors["medians"]["cell_fall"] == 0.0
    assert errors["medians"]["rise_transition"] == 0.0
    assert errors["medians"]["fall_transition"] == pytest.approx(0.10)
    # six zeros, then 5%, so the pooled median is 2.5%
    assert errors["pooled"] == pytest.approx(0.025)


@pytest.mark.parametrize("key, position, scale", [
    ("index_1", 1, 1 + 2e-6), ("index_1", 2, 1 - 2e-6), ("index_2", 3, 1.01), ("index_2", 0, 0.5)])
def test_delay_grid_differs(key, position, scale):
    delays = plain_delays()
    delays["tables"][key][position] *= scale
    with pytest.raises(CompareError, match=key):
        delay_errors(delays, kit_cell())


def test_delay_grid_within_tolerance():
    delays = plain_delays()
    delays["tables"]["index_1"][1] *= 1 + 5e-7
    delays["tables"]["index_2"][3] *= 1 - 5e-7
    assert delay_errors(delays, kit_cell())["pooled"] == pytest.approx(0.175)


def test_delay_grid_size_differs():
    delays = plain_delays()
    delays["tables"]["index_2"] = delays["tables"]["index_2"][:3]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        delays["tables"][name] = [row[:3] for row in delays["tables"][name]]
    with pytest.raises(CompareError, match="index_2"):
        delay_errors(delays, kit_cell())


def test_delay_garbled_tables():
    short = plain_delays()
    short["tables"]["cell_fall"][1].pop()
    with pytest.raises(CompareError, match="row 1"):
        delay_errors(short, kit_cell())
    text = plain_delays()
    text["tables"]["rise_transition"][0][0] = "0.3"
    with pytest.raises(CompareError, match="finite"):
        delay_errors(text, kit_cell())
    missing = plain_delays()
    del missing["tables"]["fall_transition"]
    with pytest.raises(CompareError, match="fall_transition"):
        delay_errors(missing, kit_cell())
    with pytest.raises(CompareError, match="tables"):
        delay_errors({"cell": CELL}, kit_cell())


def test_delay_kit_without_arc():
    cell = kit_cell()
    cell["timing"] = [arc for arc in cell["timing"] if arc["timing_type"] != "rising_edge"]
    with pytest.raises(CompareError, match="rising_edge"):
        delay_errors(plain_delays(), cell)


def test_real_kit_index():
    reference = kit.read_kit_cell("sky130_fd_sc_hd__dfxtp_1", "tt")
    tables = kit_arc(reference, "rising_edge")["tables"]
    delays = {"tables": {"index_1": list(tables["cell_rise"]["index_1"]),
                         "index_2": list(tables["cell_rise"]["index_2"])}}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        delays["tables"][name] = [[value * 1.1 for value in row] for row in tables[name]["values"]]
    errors = delay_errors(delays, reference)
    assert len(errors["errors"]) == 196
    assert errors["pooled"] == pytest.approx(0.1)

    delays["tables"]["index_2"][6] *= 1.001
    with pytest.raises(CompareError, match="index_2"):
        delay_errors(delays, reference)


# a cell with a clear arc beside clock to output

SMALL_INDEX = ([0.01], [0.001, 0.01, 0.1])
SMALL_KIT = {"cell_rise": [0.2, 0.4, 0.5], "cell_fall": [0.3, 0.45, 0.6],
             "rise_transition": [0.05, 0.08, 0.3], "fall_transition": [0.04, 0.07, 0.25]}
SMALL_CLEAR = {"cell_fall": [0.1, 0.2, 0.4], "fall_transition": [0.03, 0.06, 0.2]}


def small_table(values):
    return {"index_1": SMALL_INDEX[0], "index_2": SMALL_INDEX[1], "values": [values]}


def clear_kit():
    """a one-row kit cell whose Q has a rising_edge and a clear group"""
    cell = kit_cell()
    rising = kit_arc(cell, "rising_edge")
    rising["tables"] = {name: small_table(values) for name, values in SMALL_KIT.items()}
    cell["timing"].append({"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
                           "timing_sense": "positive_unate",
                           "tables": {name: small_table(values)
                                      for name, values in SMALL_CLEAR.items()}})
    return cell


def clear_delays(rise=1.02, transition=1.06, clear=1.10):
    """results off the kit by 2% on the delays, 6% on the transitions and 10% on the clear arc"""
    tables = {"index_1": SMALL_INDEX[0], "index_2": SMALL_INDEX[1]}
    for name, values in SMALL_KIT.items():
        scale = rise if name.startswith("cell_") else transition
        tables[name] = [[value * scale for value in values]]
    arc = {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
           "timing_sense": "positive_unate", "index_1": SMALL_INDEX[0],
           "index_2": SMALL_INDEX[1]}
    for name, values in SMALL_CLEAR.items():
        arc[name] = [[value * clear for value in values]]
    return {"tables": tables, "arcs": {"clear": arc}}


def test_delay_errors_cover_the_clear_arc():
    errors = delay_errors(clear_delays(), clear_kit())
    assert errors["medians"] == pytest.approx({
        "cell_rise": 0.02, "cell_fall": 0.02, "rise_transition": 0.06, "fall_transition": 0.06,
        "clear_cell_fall": 0.10, "clear_fall_transition": 0.10})
    assert len(errors["errors"]) == 18
    # six 2%, six 6% and six 10%; the clock to output tables alone give 4%
    assert errors["pooled"] == pytest.approx(0.06)
    assert errors["worst"]["timing_type"] == "clear"


@pytest.mark.parametrize("clock, clear, expected", [(0.9, 0.8, "rising_edge"),
                                                    (0.8, 0.9, "clear")])
def test_delay_worst_across_arcs_either_order(clock, clear, expected):
    delays = clear_delays()
    delays["tables"]["rise_transition"][0][2] = SMALL_KIT["rise_transition"][2] * (1 + clock)
    delays["arcs"]["clear"]["cell_fall"][0][1] = SMALL_CLEAR["cell_fall"][1] * (1 - clear)
    worst = delay_errors(delays, clear_kit())["worst"]
    assert worst["timing_type"] == expected
    assert worst["error"] == pytest.approx(max(clock, clear))
    assert (worst["table"], worst["column"]) == (("rise_transition", 2) if expected == "rising_edge"
                                                 else ("cell_fall", 1))


def lacks_clear(delays):
    del delays["arcs"]


def other_related_pin(delays):
    delays["arcs"]["clear"]["related_pin"] = "CLK"


def no_related_pin(delays):
    del delays["arcs"]["clear"]["related_pin"]


def extra_table(delays):
    delays["arcs"]["clear"]["cell_rise"] = delays["arcs"]["clear"]["cell_fall"]


def missing_table(delays):
    del delays["arcs"]["clear"]["fall_transition"]


def short_clear_row(delays):
    delays["arcs"]["clear"]["cell_fall"][0].pop()


def text_clear_value(delays):
    delays["arcs"]["clear"]["fall_transition"][0][1] = "0.06"


def other_clear_index(delays):
    delays["arcs"]["clear"]["index_2"] = [0.001, 0.011, 0.1]


def arcs_as_list(delays):
    delays["arcs"] = [delays["arcs"]["clear"]]


@pytest.mark.parametrize("garble, match", [
    (lacks_clear, "lack the kit's clear arc"), (other_related_pin, "related to CLK"),
    (no_related_pin, "no related_pin"), (extra_table, "has no cell_rise"),
    (missing_table, "has no fall_transition"), (short_clear_row, "row 0"),
    (text_clear_value, "finite"), (other_clear_index, "clear_cell_fall index_2"),
    (arcs_as_list, "not a mapping"),
])
def test_delay_clear_arc_refused(garble, match):
    delays = clear_delays()
    garble(delays)
    with pytest.raises(CompareError, match=match):
        delay_errors(delays, clear_kit())


def test_delay_clear_arc_without_kit_arc():
    cell = clear_kit()
    cell["timing"] = [arc for arc in cell["timing"] if arc["timing_type"] != "clear"]
    with pytest.raises(CompareError, match="the kit has no clear arc"):
        delay_errors(clear_delays(), cell)
    duplicated = clear_kit()
    duplicated["timing"].append(copy.deepcopy(kit_arc(duplicated, "clear")))
    with pytest.raises(CompareError, match="two clear arcs"):
        delay_errors(clear_delays(), duplicated)


def test_real_kit_index_with_clear_arc():
    reference = kit.read_kit_cell("sky130_fd_sc_hd__dfrtp_4", "tt")
    rising = kit_arc(reference, "rising_edge")["tables"]
    clear = kit_arc(reference, "clear")
    delays = {"tables": {"index_1": list(rising["cell_rise"]["index_1"]),
                         "index_2": list(rising["cell_rise"]["index_2"])},
              "arcs": {"clear": {"related_pin": "RESET_B",
                                 "index_1": list(clear["tables"]["cell_fall"]["index_1"]),
                                 "index_2": list(clear["tables"]["cell_fall"]["index_2"])}}}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        delays["tables"][name] = [[value * 1.1 for value in row] for row in rising[name]["values"]]
    for name in ("cell_fall", "fall_transition"):
        delays["arcs"]["clear"][name] = [[value * 1.3 for value in row]
                                         for row in clear["tables"][name]["values"]]
    errors = delay_errors(delays, reference)
    assert len(errors["errors"]) == 294
    assert errors["medians"]["clear_fall_transition"] == pytest.approx(0.3)
    # 196 errors of 10% and 98 of 30%
    assert errors["pooled"] == pytest.approx(0.1)
    assert errors["worst"]["timing_type"] == "clear"


def test_view_choice_counts_the_clear_arc(tmp_path):
    """the extracted view meets 10% on clock to output alone but not with its clear arc"""
    root = results_tree(tmp_path)
    for view, scales in (("extracted", (1.05, 1.12, 1.2)), ("plain", (1.15, 1.2, 1.2))):
        path = root / "tt" / view / f"{CELL}.delays.json"
        data = json.loads(path.read_text())
        data.update(clear_delays(*scales))
        path.write_text(json.dumps(data))
    (root / "tt" / "plain" / f"{CELL}.grid.json").unlink()
    report = compare_cell(CELL, "tt", results_root=root, out=tmp_path / "report.json",
                          figures=tmp_path / "figures", kit_cell=clear_kit())
    extracted = report["views"]["extracted"]["delays"]
    # clock to output alone: six of 5% and six of 12%, median 8.5%
    assert extracted["medians"]["cell_rise"] == pytest.approx(0.05)
    assert extracted["medians"]["fall_transition"] == pytest.approx(0.12)
    assert extracted["medians"]["clear_cell_fall"] == pytest.approx(0.2)
    assert extracted["pooled"] == pytest.approx(0.12)
    assert extracted["meets"] is False
    assert report["views"]["plain"]["delays"]["pooled"] == pytest.approx(0.2)
    assert report["chosen_view"] == "plain"


# constraints

def test_pulse_to_table_mapping():
    errors = constraint_errors(plain_points(), kit_cell())
    assert {name: arc["median"] for name, arc in errors.items()} == pytest.approx(
        {"setup_rise": 0.06, "setup_fall": 0.20, "hold_rise": 0.10, "hold_fall": 0.30})
    assert {name: (arc["timing_type"], arc["table"], arc["pulse"]) for name, arc in errors.items()} == {
        "setup_rise": ("setup_rising", "rise_constraint", "rise"),
        "setup_fall": ("setup_rising", "fall_constraint", "fall"),
        "hold_rise": ("hold_rising", "rise_constraint", "fall"),
        "hold_fall": ("hold_rising", "fall_constraint", "rise"),
    }

    swapped = plain_points()
    for point in swapped:
        point["arc"] = {"rise": "fall", "fall": "rise"}[point["arc"]]
    medians = {name: arc["median"] for name, arc in constraint_errors(swapped, kit_cell()).items()}
    for name, median in {"setup_rise": 0.06, "setup_fall": 0.20, "hold_rise": 0.10, "hold_fall": 0.30}.items():
        assert not math.isclose(medians[name], median, rel_tol=0.05)


def test_constraint_points_and_knee():
    errors = constraint_errors(plain_points(), kit_cell())
    rows = errors["setup_rise"]["points"]
    assert [(row["clk_slew"], row["data_slew"]) for row in rows] == [
        (0.01, 0.01), (0.01, 0.5), (0.01, 1.5), (0.5, 0.01), (0.5, 0.5), (0.5, 1.5)]
    # CLK 0.5 ns, D 0.01 ns: kit -0.020 ns, ours 7% more negative
    assert rows[3]["kit"] == -0.020
    assert rows[3]["signed_ps"] == pytest.approx(-1.4)
    assert rows[3]["error"] == pytest.approx(0.07)
    assert all(row["knee_offset_ps"] == pytest.approx(15.0) for row in rows)
    assert all(row["knee_offset_ps"] == pytest.approx(25.0) for row in errors["hold_rise"]["points"])
    assert [arc["meets"] for arc in errors.values()] == [True, True, True, False]


def three_point_setup_kit(values):
    return one_row_kit({("setup_rising", "rise_constraint"): values,
                        ("setup_rising", "fall_constraint"): [0.1, 0.2, 0.3],
                        ("hold_rising", "rise_constraint"): [-0.1, -0.2, -0.3],
                        ("hold_rising", "fall_constraint"): [-0.15, -0.25, -0.35]},
                       [0.01, 0.5, 1.5])


def three_points(setups):
    points = []
    for data, setup in zip([0.01, 0.5, 1.5], setups):
        for arc in ("rise", "fall"):
            value = setup if arc == "rise" else 0.2e-9
            points.append({"arc": arc, "clk_slew": 0.01, "data_slew": data,
                           "setup_asymptote": value, "hold_asymptote": -0.2e-9,
                           "knee_setup": value + 1e-11, "knee_hold": -0.19e-9})
    return points


def test_constraint_three_point_median():
    # errors 20%, 30% on the 10 ps floor and 10%
    errors = constraint_errors(three_points([0.12e-9, 5e-12, -45e-12]), three_point_setup_kit([0.1, 0.002, -0.05]))
    assert errors["setup_rise"]["errors"] == pytest.approx([0.20, 0.30, 0.10])
    assert errors["setup_rise"]["median"] == pytest.approx(0.20)
    assert [row["signed_ps"] for row in errors["setup_rise"]["points"]] == pytest.approx([20.0, 3.0, 5.0])


def test_constraint_floor():
    errors = constraint_errors(three_points([5e-12, 5e-12, 15e-12]), three_point_setup_kit([0.002, -0.002, 0.012]))
    # 3 ps and 7 ps over the floor, then 3 ps over a 12 ps kit value
    assert errors["setup_rise"]["errors"] == pytest.approx([0.30, 0.70, 0.25])


@pytest.mark.parametrize("ours, meets", [(0.1250000125e-9, False), (0.1249999875e-9, True)])
def test_constraint_bound_is_a_flag(ours, meets):
    errors = constraint_errors(three_points([ours, ours, ours]), three_point_setup_kit([0.1, 0.1, 0.1]))
    assert errors["setup_rise"]["median"] == pytest.approx(0.25, rel=1e-6)
    assert errors["setup_rise"]["meets"] is meets


def test_constraint_missing_pair():
    points = [point for point in plain_points()
              if not (point["arc"] == "fall" and point["clk_slew"] == 0.5 and point["data_slew"] == 1.5)]
    with pytest.raises(CompareError, match="no fall pulse point at CLK 0.5 ns, D 1.5 ns"):
        constraint_errors(points, kit_cell())


def test_constraint_duplicate_pair():
    points = plain_points()
    points.append(copy.deepcopy(points[0]))
    with pytest.raises(CompareError, match="2 rise pulse points"):
        constraint_errors(points, kit_cell())


def test_constraint_garbled_points():
    empty = plain_points()
    empty[2]["setup_asymptote"] = None
    with pytest.raises(CompareError, match="setup_asymptote of constraint point 2"):
        constraint_errors(empty, kit_cell())
    wrong_arc = plain_points()
    wrong_arc[0]["arc"] = "both"
    with pytest.raises(CompareError, match="arc 'both'"):
        constraint_errors(wrong_arc, kit_cell())
    missing = plain_points()
    del missing[4]["knee_hold"]
    with pytest.raises(CompareError, match="knee_hold"):
        constraint_errors(missing, kit_cell())
    with pytest.raises(CompareError, match="not a list"):
        constraint_errors({"points": []}, kit_cell())


def test_real_kit_constraint_pairs():
    reference = kit.read_kit_cell("sky130_fd_sc_hd__dfxtp_1", "tt")
    setup = kit_arc(reference, "setup_rising")["tables"]
    hold = kit_arc(reference, "hold_rising")["tables"]
    points = []
    for i, clk in enumerate(setup["rise_constraint"]["index_1"]):
        for j, data in enumerate(setup["rise_constraint"]["index_2"]):
            for arc, setup_table, hold_table in (("rise", "rise_constraint", "fall_constraint"),
                                                 ("fall", "fall_constraint", "rise_constraint")):
                setup_value = setup[setup_table]["values"][i][j] * 1e-9
                hold_value = hold[hold_table]["values"][i][j] * 1e-9
                points.append({"arc": arc, "clk_slew": clk, "data_slew": data,
                               "setup_asymptote": setup_value, "hold_asymptote": hold_value,
                               "knee_setup": setup_value + 2e-11, "knee_hold": hold_value + 2e-11})
    errors = constraint_errors(points, reference)
    for arc in errors.values():
        assert len(arc["points"]) == 9
        assert arc["median"] == pytest.approx(0.0, abs=1e-9)


# capacitance

def test_capacitance_ratios():
    ratios = capacitance_ratios(plain_delays(), kit_cell())
    assert sorted(ratios) == ["CLK", "D"]
    assert ratios["CLK"] == pytest.approx({"rise": 1.2, "fall": 0.75})
    assert ratios["D"] == pytest.approx({"rise": 1.5, "fall": 1.2})


def test_capacitance_missing():
    cell = kit_cell()
    del cell["pins"]["D"]["fall_capacitance"]
    with pytest.raises(CompareError, match="fall_capacitance"):
        capacitance_ratios(plain_delays(), cell)
    delays = plain_delays()
    delays["capacitance"]["SCE"] = {"rise_capacitance": 0.001, "fall_capacitance": 0.001}
    with pytest.raises(CompareError, match="no pin SCE"):
        capacitance_ratios(delays, kit_cell())


# view choice

@pytest.mark.parametrize("medians, chosen", [
    ({"plain": 0.30, "extracted": 0.05}, "extracted"),
    ({"extracted": 0.05, "plain": 0.30}, "extracted"),
    ({"plain": 0.05, "extracted": 0.20}, "plain"),
    ({"extracted": 0.20, "plain": 0.05}, "plain"),
    ({"plain": 0.01, "extracted": 0.09}, "extracted"),
    ({"extracted": 0.1, "plain": 0.3}, "extracted"),
    ({"extracted": 0.1000001, "plain": 0.2}, "plain"),
    ({"extracted": 0.3, "plain": 0.25}, "plain"),
])
def test_choose_view(medians, chosen):
    assert choose_view(medians) == chosen


@pytest.mark.parametrize("medians", [
    {"extracted": 0.1000001, "plain": 0.2500001},
    {"plain": 0.2500001, "extracted": 0.1000001},
])
def test_choose_view_neither(medians):
    with pytest.raises(CompareError) as error:
        choose_view(medians)
    assert "extracted 10.00001%" in str(error.value)
    assert "plain 25.00001%" in str(error.value)


@pytest.mark.parametrize("medians", [{"plain": 0.05}, {"extracted": 0.05}, {}, {"plain": 0.05, "extracted": None},
                                     {"plain": float("nan"), "extracted": 0.05}])
def test_choose_view_missing(medians):
    with pytest.raises(CompareError):
        choose_view(medians)


# histogram

def test_histogram(tmp_path):
    path = histogram([0.05, 0.1, 0.2, 0.15, 0.4], tmp_path / "figures" / "errors.png", "synthetic errors")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 60_000


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")], [0.1, "0.2"]])
def test_histogram_bad_input(tmp_path, errors):
    with pytest.raises(CompareError):
        histogram(errors, tmp_path / "bad.png", "synthetic errors")
    assert not (tmp_path / "bad.png").exists()


# one cell

def test_compare_cell(tmp_path):
    root = results_tree(tmp_path)
    figures = tmp_path / "figures"
    report = compare_cell(CELL, "tt", results_root=root, figures=figures, kit_cell=kit_cell())
    assert json.loads((root / "tt" / f"{CELL}.compare.json").read_text()) == report
    assert report["chosen_view"] == "extracted"

    plain = report["views"]["plain"]
    assert plain["delays"]["pooled"] == pytest.approx(0.175)
    assert (plain["delays"]["bound"], plain["delays"]["meets"]) == (0.25, True)
    assert plain["constraints"]["characterised"] is True
    assert plain["constraints"]["pushout"] == 0.1
    assert {name: arc["median"] for name, arc in plain["constraints"]["arcs"].items()} == pytest.approx(
        {"setup_rise": 0.06, "setup_fall": 0.20, "hold_rise": 0.10, "hold_fall": 0.30})
    assert plain["constraints"]["arcs"]["hold_fall"]["meets"] is False
    assert plain["capacitance"]["ratios"]["D"]["rise"] == pytest.approx(1.5)
    assert plain["capacitance"]["signoff_factor"] == 1.35

    extracted = report["views"]["extracted"]
    assert extracted["delays"]["pooled"] == pytest.approx(0.09)
    assert (extracted["delays"]["bound"], extracted["delays"]["meets"]) == (0.1, True)
    assert extracted["constraints"]["characterised"] is False
    assert "arcs" not in extracted["constraints"]

    names = sorted(path.name for path in figures.iterdir())
    assert names == sorted([f"{CELL}_tt_plain_delays.png", f"{CELL}_tt_extracted_delays.png"]
                           + [f"{CELL}_tt_plain_constraints_{arc}.png"
                              for arc in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")])
    assert all(path.stat().st_size < 60_000 for path in figures.iterdir())
    assert plain["delays"]["histogram"] == str(figures / f"{CELL}_tt_plain_delays.png")


def test_compare_cell_kit_pairs_file(tmp_path):
    root = results_tree(tmp_path)
    folder = root / "tt" / "plain"
    (folder / f"{CELL}.grid.json").rename(folder / f"{CELL}.kit.json")
    compare_cell(CELL, "tt", results_root=root, out=tmp_path / "report.json",
                 figures=tmp_path / "figures", kit_cell=kit_cell())
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["views"]["plain"]["constraints"]["source"].endswith(f"{CELL}.kit.json")


@pytest.mark.parametrize("view", ["plain", "extracted"])
def test_compare_cell_missing_delays(tmp_path, view):
    root = results_tree(tmp_path)
    (root / "tt" / view / f"{CELL}.delays.json").unlink()
    with pytest.raises(CompareError, match=f"{view}/{CELL}.delays.json is missing"):
        compare_cell(CELL, "tt", results_root=root, figures=tmp_path / "figures", kit_cell=kit_cell())
    assert not (root / "tt" / f"{CELL}.compare.json").exists()


@pytest.mark.parametrize("name", [f"plain/{CELL}.delays.json", f"plain/{CELL}.grid.json",
                                  f"extracted/{CELL}.delays.json"])
def test_compare_cell_truncated(tmp_path, name):
    root = results_tree(tmp_path)
    path = root / "tt" / name
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(CompareError, match="not valid JSON"):
        compare_cell(CELL, "tt", results_root=root, figures=tmp_path / "figures", kit_cell=kit_cell())


def test_compare_cell_garbled(tmp_path):
    root = results_tree(tmp_path)
    path = root / "tt" / "plain" / f"{CELL}.grid.json"
    data = json.loads(path.read_text())
    data["points"][5]["data_slew"] = "fast"
    path.write_text(json.dumps(data))
    with pytest.raises(CompareError, match="data_slew of constraint point 5"):
        compare_cell(CELL, "tt", results_root=root, figures=tmp_path / "figures", kit_cell=kit_cell())

    path.write_text("[]\n")
    with pytest.raises(CompareError, match="JSON object"):
        compare_cell(CELL, "tt", results_root=root, figures=tmp_path / "figures", kit_cell=kit_cell())


def test_compare_cell_wrong_view(tmp_path):
    root = results_tree(tmp_path)
    path = root / "tt" / "extracted" / f"{CELL}.delays.json"
    data = json.loads(path.read_text())
    data["view"] = "plain"
    path.write_text(json.dumps(data))
    with pytest.raises(CompareError, match="view 'plain', expected 'extracted'"):
        compare_cell(CELL, "tt", results_root=root, figures=tmp_path / "figures", kit_cell=kit_cell())


def test_compare_cell_no_view_meets(tmp_path):
    root = results_tree(tmp_path)
    path = root / "tt" / "extracted" / f"{CELL}.delays.json"
    data = json.loads(path.read_text())
    data["tables"] = plain_delays()["tables"]
    path.write_text(json.dumps(data))
    cell = kit_cell()
    for table in kit_arc(cell, "rising_edge")["tables"].values():
        table["values"] = [[value * 0.5 for value in row] for row in table["values"]]
    with pytest.raises(CompareError, match="neither view meets"):
        compare_cell(CELL, "tt", results_root=root, figures=tmp_path / "figures", kit_cell=cell)
    assert not (root / "tt" / f"{CELL}.compare.json").exists()


def test_compare_cell_unknown_kit_cell(tmp_path):
    root = results_tree(tmp_path)
    with pytest.raises(CompareError, match="cannot read the kit tables"):
        compare_cell(CELL, "tt", results_root=root, figures=tmp_path / "figures")


# points that failed their own checks in a comparison-only run

def without(points, arc, data):
    return [p for p in points if not (p["arc"] == arc and p["data_slew"] == data)]


def miss(arc, data, clk=0.01):
    return {"arc": arc, "clk_slew": clk, "data_slew": data, "error": f"{arc} {data} moved"}


def test_one_miss_is_listed_and_left_out_of_the_median():
    points = without(three_points([0.12e-9, 5e-12, -45e-12]), "rise", 0.5)
    errors = constraint_errors(points, three_point_setup_kit([0.1, 0.002, -0.05]),
                               failed=[miss("rise", 0.5)])
    arc = errors["setup_rise"]
    assert arc["errors"] == pytest.approx([0.20, 0.10])
    assert arc["missed"] == [{"clk_slew": 0.01, "data_slew": 0.5, "error": "rise 0.5 moved"}]
    # a missed point leaves the bound undecided, never met
    assert arc["meets"] is None
    assert errors["setup_fall"]["missed"] == [] and errors["setup_fall"]["meets"] is not None


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_rise_and_fall_misses_in_both_orders(order):
    points = three_points([0.12e-9, 5e-12, -45e-12])
    points = without(without(points, "rise", 1.5), "fall", 0.01)
    failed = [miss("rise", 1.5), miss("fall", 0.01)]
    if order[0] == "fall":
        failed.reverse()
    errors = constraint_errors(points, three_point_setup_kit([0.1, 0.002, -0.05]), failed=failed)
    assert [m["data_slew"] for m in errors["setup_rise"]["missed"]] == [1.5]
    assert [m["data_slew"] for m in errors["hold_fall"]["missed"]] == [1.5]
    assert [m["data_slew"] for m in errors["setup_fall"]["missed"]] == [0.01]
    assert [m["data_slew"] for m in errors["hold_rise"]["missed"]] == [0.01]
    assert errors["setup_rise"]["errors"] == pytest.approx([0.20, 0.30])


def test_a_miss_that_is_also_measured_raises():
    points = three_points([0.12e-9, 5e-12, -45e-12])
    with pytest.raises(CompareError, match="both measured and missed"):
        constraint_errors(points, three_point_setup_kit([0.1, 0.002, -0.05]),
                          failed=[miss("rise", 0.5)])


def test_every_point_missed_raises():
    points = [p for p in three_points([0.12e-9, 5e-12, -45e-12]) if p["arc"] == "fall"]
    failed = [miss("rise", data) for data in (0.01, 0.5, 1.5)]
    with pytest.raises(CompareError, match="every kit slew pair was missed"):
        constraint_errors(points, three_point_setup_kit([0.1, 0.002, -0.05]), failed=failed)


# recovery and removal after several reset histories

from kisetta.compare import release_errors  # noqa: E402

RELEASE_INDEX = [0.01, 0.5]
RELEASE_KIT = {"recovery": [[-0.2, -0.1], [-0.3, -0.2]], "removal": [[0.3, 0.4], [0.4, 0.5]]}
HISTORIES = ("still", "pulse", "pulsing", "shortest")


def release_kit():
    return {"timing": [
        {"pin": "RESET_B", "related_pin": "CLK", "timing_type": f"{kind}_rising",
         "tables": {"rise_constraint": {"index_1": RELEASE_INDEX, "index_2": RELEASE_INDEX,
                                        "values": values}}}
        for kind, values in RELEASE_KIT.items()]}


def release_points(largest="shortest"):
    """every history at every kit pair, 20 ps above the kit after the largest history
    and 30 to 50 ps below it after the others"""
    points = []
    for kind, values in RELEASE_KIT.items():
        for i, clk in enumerate(RELEASE_INDEX):
            for j, reset in enumerate(RELEASE_INDEX):
                below = iter((30e-12, 40e-12, 50e-12))
                for history in HISTORIES:
                    shift = 20e-12 if history == largest else -next(below)
                    points.append({"kind": kind, "history": history, "clk_slew": clk,
                                   "reset_slew": reset, "value": values[i][j] * 1e-9 + shift})
    return points


@pytest.mark.parametrize("largest", HISTORIES)
@pytest.mark.parametrize("order", [1, -1])
def test_release_errors_take_the_largest_history(largest, order):
    errors = release_errors(release_points(largest)[::order], release_kit())
    for kind in ("recovery", "removal"):
        arc = errors[kind]
        assert [row["signed_ps"] for row in arc["points"]] == [pytest.approx(20.0)] * 4
        assert arc["missed"] == [] and arc["meets"] is not None
    # 20 ps over a kit recovery of -0.1 ns is 20%
    assert errors["recovery"]["points"][1]["error"] == pytest.approx(0.2)


def test_a_missed_history_makes_the_pair_missed():
    points = [point for point in release_points()
              if (point["kind"], point["history"], point["clk_slew"], point["reset_slew"])
              != ("removal", "pulsing", 0.5, 0.01)]
    failed = [{"kind": "removal", "history": "pulsing", "clk_slew": 0.5, "reset_slew": 0.01,
               "error": "rmc1_0: doubling the relaxed skew moved the reference delay"}]
    errors = release_errors(points, release_kit(), failed=failed)
    removal = errors["removal"]
    # the other three histories at that pair are measured, but the largest is not known
    assert removal["missed"] == [{"clk_slew": 0.5, "reset_slew": 0.01,
                                  "error": failed[0]["error"]}]
    assert [(row["clk_slew"], row["reset_slew"]) for row in removal["points"]] == [
        (0.01, 0.01), (0.01, 0.5), (0.5, 0.5)]
    assert removal["meets"] is None
    assert errors["recovery"]["missed"] == [] and errors["recovery"]["meets"] is not None


def test_release_pair_without_a_point_or_a_miss():
    points = [point for point in release_points()
              if (point["kind"], point["clk_slew"], point["reset_slew"])
              != ("recovery", 0.01, 0.5)]
    with pytest.raises(CompareError, match="no recovery point at CLK 0.01 ns, RESET_B 0.5 ns"):
        release_errors(points, release_kit())


def test_release_history_twice_or_missing():
    points = release_points()
    with pytest.raises(CompareError, match="after the pulsing reset appears twice"):
        release_errors(points + [dict(points[2])], release_kit())
    del points[5]["history"]
    with pytest.raises(KeyError, match="history"):
        release_errors(points, release_kit())


def test_release_every_pair_missed():
    points = [point for point in release_points() if point["kind"] == "removal"]
    failed = [{"kind": "recovery", "history": "still", "clk_slew": clk, "reset_slew": reset,
               "error": "moved"} for clk in RELEASE_INDEX for reset in RELEASE_INDEX]
    with pytest.raises(CompareError, match="recovery: every kit slew pair was missed"):
        release_errors(points, release_kit(), failed=failed)
