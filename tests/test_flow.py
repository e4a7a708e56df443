import json
import random

import pytest

from kisetta.contour import ArcPoint, Search
from kisetta.deck import ConstraintDeck
from kisetta import common, flow, kit
from kisetta.cells import cell_facts
from kisetta.common import FlowError
from kisetta.flow import constraint_jobs, constraint_tables

CELL = "sky130_fd_sc_hd__dfxtp_1"
CLK_SLEWS = [0.01, 1.5]
DATA_SLEWS = [0.01, 0.5, 1.5]
PS = 1e-12


# point records on a 2 by 3 grid, every value different

def knee(kind, arc, i, j):
    """in ps: setup in the 100s, hold in the 200s, fall pulses 50 ps above rise"""
    base = {"setup": 100, "hold": 200}[kind] + (50 if arc == "fall" else 0)
    return base + 10 * i + j


def records(shuffle=True):
    points = []
    for arc in ("rise", "fall"):
        for i, clk in enumerate(CLK_SLEWS):
            for j, data in enumerate(DATA_SLEWS):
                setup, hold = knee("setup", arc, i, j) * PS, knee("hold", arc, i, j) * PS
                points.append({"arc": arc, "clk_slew": clk, "data_slew": data,
                               "knee_setup": setup, "knee_hold": hold,
                               "setup_asymptote": setup - 15.5 * PS,
                               "hold_asymptote": hold - 17.5 * PS,
                               "knee_offset": 15.5 * PS})
    if shuffle:
        random.Random(7).shuffle(points)
    return points


def expected(kind, arc, offset=0.0):
    return [[(knee(kind, arc, i, j) - offset) * 1e-3 for j in range(3)] for i in range(2)]


def test_table_orientation():
    clk_index, data_index, setup, hold = constraint_tables(records())
    assert clk_index == CLK_SLEWS
    assert data_index == DATA_SLEWS
    table = setup["rise_constraint"]
    assert len(table) == 2 and all(len(row) == 3 for row in table)
    # row = CLK slew, column = D slew
    assert table[0][2] == pytest.approx(0.102)
    assert table[1][0] == pytest.approx(0.110)
    assert table == [pytest.approx(row) for row in expected("setup", "rise")]


def test_pulse_mapping_and_units():
    _, _, setup, hold = constraint_tables(records())
    assert setup["rise_constraint"] == [pytest.approx(row) for row in expected("setup", "rise")]
    assert hold["fall_constraint"] == [pytest.approx(row) for row in expected("hold", "rise")]
    assert setup["fall_constraint"] == [pytest.approx(row) for row in expected("setup", "fall")]
    assert hold["rise_constraint"] == [pytest.approx(row) for row in expected("hold", "fall")]
    assert hold["rise_constraint"][1][1] == pytest.approx(0.261)


def test_asymptote_tables():
    _, _, setup, hold = constraint_tables(records(), value="asymptote")
    assert setup["rise_constraint"] == [pytest.approx(row)
                                        for row in expected("setup", "rise", 15.5)]
    assert hold["fall_constraint"] == [pytest.approx(row)
                                       for row in expected("hold", "rise", 17.5)]


def test_input_order_does_not_matter():
    assert constraint_tables(records(shuffle=False)) == constraint_tables(records())


@pytest.mark.parametrize("arc, clk, data", [("rise", 1.5, 0.5), ("fall", 0.01, 1.5)])
def test_missing_point(arc, clk, data):
    points = [p for p in records()
              if (p["arc"], p["clk_slew"], p["data_slew"]) != (arc, clk, data)]
    assert len(points) == 11
    with pytest.raises(FlowError, match=f"no {arc} point at CLK {clk} ns, D {data} ns"):
        constraint_tables(points)


def test_index_beyond_points():
    with pytest.raises(FlowError, match="no rise point at CLK 0.5 ns"):
        constraint_tables(records(), index=[0.01, 0.5, 1.5])


def test_duplicate_point():
    points = records()
    repeat = dict(next(p for p in points if p["arc"] == "fall" and p["clk_slew"] == 1.5))
    repeat["knee_setup"] += 1 * PS
    with pytest.raises(FlowError, match="appears twice"):
        constraint_tables(points + [repeat])


# constraint jobs

PAIRS = [(1.5, 0.5), (0.01, 1.5), (0.01, 0.01), (1.5, 0.01), (0.01, 0.5), (1.5, 1.5)]
FULL = {(0.01, 0.01), (1.5, 1.5)}


def test_rows_chained_by_data_slew():
    groups = constraint_jobs(CELL, PAIRS, FULL)
    assert [(arc, clk) for arc, clk, _ in groups] == [("rise", 0.01), ("rise", 1.5),
                                                      ("fall", 0.01), ("fall", 1.5)]
    for arc, clk, jobs in groups:
        assert [job.data_slew for job in jobs] == DATA_SLEWS
        assert all(job.clk_slew == clk and job.arc == arc for job in jobs)
        assert jobs[0].neighbour is None
        for before, job in zip(jobs, jobs[1:]):
            assert job.neighbour is before
    names = [job.name for _, _, jobs in groups for job in jobs]
    assert names == ["r00", "r01", "r02", "r10", "r11", "r12",
                     "f00", "f01", "f02", "f10", "f11", "f12"]


def test_full_flags_at_listed_pairs():
    groups = constraint_jobs(CELL, PAIRS, FULL)
    full = {(job.arc, job.clk_slew, job.data_slew) for _, _, jobs in groups
            for job in jobs if job.full}
    assert full == {(arc, clk, data) for arc in ("rise", "fall") for clk, data in FULL}


def test_one_deck_per_arc_without_chain():
    groups = constraint_jobs(CELL, PAIRS, FULL, chain=False)
    assert [(arc, clk) for arc, clk, _ in groups] == [("rise", None), ("fall", None)]
    for arc, _, jobs in groups:
        assert [(job.clk_slew, job.data_slew) for job in jobs] == PAIRS
        assert all(job.neighbour is None and job.seeds == {} for job in jobs)
        assert all(job.arc == arc for job in jobs)
        assert [job.full for job in jobs] == [pair in FULL for pair in PAIRS]
        assert len({job.name for job in jobs}) == len(PAIRS)


@pytest.mark.parametrize("chain", [True, False])
def test_groups_render(chain):
    for arc, _, jobs in constraint_jobs(CELL, PAIRS, FULL, chain=chain):
        deck = ConstraintDeck(CELL, "tt", "plain", f"/nonexistent/{CELL}.spice", 1.8, 25, "tt",
                              "/opt/pdk", arc=arc, state_net="a_891_413")
        for job in jobs:
            deck.add(job)
        text = deck.text()
        sections = text.split("\n* job ")[1:]
        assert [section.split(":")[0] for section in sections] == [job.name for job in jobs]
        for job, section in zip(jobs, sections):
            assert section.startswith(f"{job.name}: D {arc}")
            others = {f"r_{other.name}_" for other in jobs if other is not job}
            read = {other for other in others if other in section}
            if chain and job.neighbour is not None:
                # the point before, and the one before that for a straight-line seed
                before = {f"r_{job.neighbour.name}_"}
                if job.neighbour.neighbour is not None:
                    before.add(f"r_{job.neighbour.neighbour.name}_")
                assert read == before
            else:
                assert read == set()


def test_jobs_start_unseeded():
    for _, _, jobs in constraint_jobs(CELL, PAIRS, FULL):
        assert all(job.seeds == {} for job in jobs)
        # jobs do not share one seed dictionary
        assert len({id(job.seeds) for job in jobs}) == len(jobs)


def test_point_record_brackets():
    searches = {"sa": Search("r00_sa", 120 * PS, 119.93 * PS, True, 1, 14),
                "knee": Search("r00_knee", 20 * PS, 19.95 * PS, True, 0, 2)}
    point = ArcPoint(job="r00", arc="rise", clk_slew=0.01, data_slew=0.5, reference=300 * PS,
                     reference_doubled=300 * PS, setup_asymptote=120 * PS,
                     hold_asymptote=40 * PS, knee_offset=20 * PS, searches=searches,
                     transients=40)
    record = flow.point_record(point, "key")
    assert record["brackets"] == {"sa": [119.93 * PS, 120 * PS, 1, 14],
                                  "knee": [19.95 * PS, 20 * PS, 0, 2]}
    # each job counts its own transients, so a deck's total is the sum over its points
    assert (record["transients"], record["deck"]) == (40, "key")
    json.dumps(record)


def test_no_library_from_a_grid_with_failed_points(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    folder = tmp_path / "results" / "tt" / "extracted"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.delays.json").write_text(json.dumps({"tables": {}, "capacitance": {}}))
    grid = {"pushout": 0.10, "points": [],
            "failed": [{"arc": "rise", "clk_slew": 1.5, "data_slew": 0.01, "error": "moved"}]}
    (folder / f"{CELL}.grid.json").write_text(json.dumps(grid))
    with pytest.raises(FlowError, match="1 grid points of the extracted view failed"):
        flow.cell_results(CELL, "tt", "extracted")


# the grid of the delay arcs

def reset_kit():
    return kit.read_kit_cell("sky130_fd_sc_hd__dfrtp_4", "tt")


def kit_group(kit_cell, timing_type):
    (group,) = [group for group in kit_cell["timing"] if group["timing_type"] == timing_type]
    return group


def test_delay_index_of_every_arc():
    reference = reset_kit()
    rising = kit_group(reference, "rising_edge")["tables"]["cell_rise"]
    arcs = cell_facts("sky130_fd_sc_hd__dfrtp_4").delays
    assert flow._delay_index(reference, arcs) == (rising["index_1"], rising["index_2"])
    assert len(rising["index_1"]) == len(rising["index_2"]) == 7
    assert flow._delay_index(reference) == flow._delay_index(reference, arcs)


@pytest.mark.parametrize("table, axis", [("cell_fall", "index_2"), ("fall_transition", "index_1")])
def test_delay_index_clear_grid_differs(table, axis):
    reference = reset_kit()
    index = kit_group(reference, "clear")["tables"][table][axis]
    index[3] *= 1.01
    with pytest.raises(FlowError, match=f"clear {table} from RESET_B is not on the rising_edge"):
        flow._delay_index(reference, cell_facts("sky130_fd_sc_hd__dfrtp_4").delays)


def test_delay_index_missing_clear():
    arcs = cell_facts("sky130_fd_sc_hd__dfrtp_4").delays
    reference = reset_kit()
    del kit_group(reference, "clear")["tables"]["fall_transition"]
    with pytest.raises(FlowError, match="clear group from RESET_B has no fall_transition"):
        flow._delay_index(reference, arcs)
    reference = reset_kit()
    reference["timing"] = [group for group in reference["timing"]
                           if group["timing_type"] != "clear"]
    with pytest.raises(FlowError, match="0 clear groups from RESET_B to Q"):
        flow._delay_index(reference, arcs)
    reference = reset_kit()
    reference["timing"] = [group for group in reference["timing"]
                           if group["timing_type"] != "rising_edge"]
    with pytest.raises(FlowError, match="no rising_edge table"):
        flow._delay_index(reference, arcs)


def test_runs_of_dfxtp_1_alone_refuse_a_cell_with_side_inputs():
    assert flow.check_no_sides("sky130_fd_sc_hd__dfxtp_1", "x").name == "sky130_fd_sc_hd__dfxtp_1"
    with pytest.raises(FlowError, match="needs D, RESET_B held"):
        flow.check_no_sides("sky130_fd_sc_hd__dfrtp_4", "the convergence run")
    target = common.resolve("sky130_fd_sc_hd__dfrtp_4", "tt", "plain")
    with pytest.raises(FlowError, match="the convergence run drives no side inputs"):
        flow.convergence(target)


def test_scattered_pairs_in_decks_of_at_most_eight():
    pairs = [(0.01 * (n + 1), 0.02 * (n + 1)) for n in range(20)]
    groups = flow.constraint_jobs(CELL, pairs, set(), chain=False)
    assert [(arc, len(jobs)) for arc, _, jobs in groups] == [
        ("rise", 8), ("rise", 8), ("rise", 4), ("fall", 8), ("fall", 8), ("fall", 4)]
    names = [job.name for _, _, jobs in groups for job in jobs]
    assert len(set(names)) == 40 and names[8] == "rx8"


# the written RESET_B pulse widths that place the shortest reset

RESET_CELL = "sky130_fd_sc_hd__dfrtp_4"


def width_library():
    return {"timing": [
        {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
         "index_1": [0.01, 1.5], "rise_constraint": [[0.19, 1.39]],
         "fall_constraint": [[0.23, 1.46]]},
        {"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width",
         "index_1": [0.01, 0.5, 1.5], "fall_constraint": [[0.345207, 0.763789, 1.85658]]}]}


def test_widths_of_a_library():
    widths = flow.library_widths(width_library(), "the library")
    assert widths(0.01) == pytest.approx(345.207 * PS, abs=1e-20)
    assert widths(1.5) == pytest.approx(1856.58 * PS, abs=1e-20)
    assert widths(1.0) == pytest.approx((763.789 + 1856.58) / 2 * PS, abs=1e-16)
    assert widths.source == "the library"


@pytest.mark.parametrize("change", ["drop", "twice", "no fall"])
def test_widths_of_a_library_without_one_reset_group(change):
    library = width_library()
    group = library["timing"][1]
    if change == "drop":
        library["timing"] = library["timing"][:1]
    elif change == "twice":
        library["timing"].append(dict(group))
    else:
        group["rise_constraint"] = group.pop("fall_constraint")
    with pytest.raises(FlowError, match="the library has no single RESET_B min_pulse_width "
                                        "fall_constraint"):
        flow.library_widths(library, "the library")


def test_build_widths_are_read_when_first_needed(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    chosen = common.resolve(RESET_CELL, "tt", "extracted")
    widths = flow.BuildWidths(chosen)
    path = tmp_path / "results" / "tt" / "extracted" / f"{RESET_CELL}.reset_pulse.json"
    assert not path.exists()
    points = [{"clk_slew": slew, "width": width * PS, "state": state}
              for slew, width, state in ((0.01, 340.0, [["CLK", 0], ["D", 1]]),
                                         (0.01, 345.2, [["CLK", 1], ["D", 1]]),
                                         (1.5, 1856.6, [["CLK", 0], ["D", 1]]),
                                         (1.5, 1850.0, [["CLK", 1], ["D", 1]]))]
    common.write_json(path, {"points": points})
    assert widths(0.01) == pytest.approx(345.2 * PS, abs=1e-20)
    # read once: a later file is not seen
    common.write_json(path, {"points": []})
    assert widths(1.5) == pytest.approx(1856.6 * PS, abs=1e-20)
    with pytest.raises(FlowError, match="reset_pulse.json is missing"):
        flow.BuildWidths(common.resolve(RESET_CELL, "tt", "plain"))(0.5)


def test_the_reset_pulse_is_searched_before_the_release():
    chosen = common.resolve(RESET_CELL, "tt", "extracted")
    other = common.resolve(RESET_CELL, "tt", "plain")
    stages = flow.build_stages(chosen, other)
    assert [stage.tag for stage in stages] == ["grid", "pulse", "kit", "reset_pulse", "release",
                                               "release_kit"]
    release, release_kit = stages[4:]
    assert isinstance(release.options["widths"], flow.BuildWidths)
    assert release_kit.options["widths"] is release.options["widths"]
    assert release.options["widths"].chosen is chosen
    assert release_kit.run_options == {"strict": False}
    given = flow.library_widths(width_library(), "the library")
    assert flow.build_stages(chosen, other, widths=given)[4].options["widths"] is given
    assert [stage.tag for stage in flow.build_stages(
        common.resolve(CELL, "tt", "extracted"), common.resolve(CELL, "tt", "plain"))] == [
        "grid", "pulse", "kit"]
