import shutil
from pathlib import Path

import pytest

from kisetta import common, deck, flow, pulse, release, seeds
from kisetta.cells import cell_facts
from kisetta.seeds import SeedError, SeedTable, Seeding

ROOT = Path(__file__).parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12


@pytest.fixture(scope="module")
def targets():
    return (common.resolve(CELL, "tt", "extracted"), common.resolve(CELL, "tt", "plain"))


@pytest.fixture(scope="module")
def table():
    return seeds.read(ROOT / "lib" / "tt" / f"{CELL}{seeds.SUFFIX}")


def bracket_lines(text, search):
    """the start bracket of one search of a rendered deck"""
    lines = text.splitlines()
    start = lines.index(f"* search {search}")
    return lines[start + 1], lines[start + 2]


# seeded decks

def test_grid_jobs_start_from_their_records(targets, table):
    chosen, _ = targets
    decks = flow.constraint_decks(chosen, seeding=Seeding(table))
    rows = {(d.arc, d.title): (d, group) for d, group, *_ in decks}
    rendered, group = rows[("rise", "D rise CLK 0.5 ns")]
    job = next(job for job in group if job.data_slew == 0.5)
    assert job.neighbour is None and job.full
    recorded = table.knees[("extracted", "D", (), "rise", 0.5, 0.5)]
    text = rendered.text()
    for search in ("sa", "ha", "knee"):
        passing, failing = bracket_lines(text, f"{job.name}_{search}")
        value = recorded[search]
        assert passing == f"let b_pass = ({value:.9e}) + 3.000e-13"
        assert failing == f"let b_fail = ({value:.9e}) - 3.000e-13"
    # a contour point carries its recorded value and a half-width widened by its slope
    passing, _ = bracket_lines(text, f"{job.name}_sh5")
    assert passing.startswith(f"let b_pass = ({recorded['sh5']:.9e}) + ")
    assert job.seeds["sh5"][1] > seeds.COMMITTED_HALF_WIDTH


def test_every_grid_job_is_seeded_and_none_chained(targets, table):
    chosen, _ = targets
    for _, group, *_ in flow.constraint_decks(chosen, seeding=Seeding(table)):
        for job in group:
            assert job.neighbour is None
            assert {"sa", "ha", "knee"} <= set(job.seeds)
            assert all(half == seeds.COMMITTED_HALF_WIDTH for name, (_, half) in job.seeds.items()
                       if name in ("sa", "ha", "knee"))


def test_unseeded_decks_are_as_they_were(targets, table):
    chosen, _ = targets
    plain = [d.text() for d, *_ in flow.constraint_decks(chosen)]
    seeded = [d.text() for d, *_ in flow.constraint_decks(chosen, seeding=Seeding(table))]
    assert all(a != b for a, b in zip(plain, seeded))
    assert plain == [d.text() for d, *_ in flow.constraint_decks(chosen)]


def test_off_grid_pairs_are_interpolated_with_the_wide_half_width(targets, table):
    chosen, _ = targets
    decks = flow.constraint_decks(chosen, pairs=[(0.375, 0.175)], full_pairs=[], chain=False,
                                  seeding=Seeding(table))
    (rendered, (job,), *_), _ = decks
    assert rendered.arc == "rise"
    expected = table.interpolated_knee_seeds("extracted", "D", (), "rise", 0.375, 0.175)
    assert job.seeds == expected
    assert all(half == seeds.INTERPOLATED_HALF_WIDTH for _, half in job.seeds.values())


def test_the_other_views_asymptotes_are_seeded(targets, table):
    _, other = targets
    decks = flow.constraint_decks(other, pairs=flow.KIT_PAIRS, full_pairs=[], knee=False,
                                  seeding=Seeding(table))
    jobs = [job for _, group, *_ in decks for job in group]
    assert len(jobs) == 18
    assert all(set(job.seeds) == {"sa", "ha"} for job in jobs)


def test_pulse_jobs_start_from_their_records(targets, table):
    chosen, _ = targets
    decks = flow.pulse_width_decks(chosen, common.pulse_index(CELL, "CLK"),
                                   seeding=Seeding(table))
    for rendered, group, state in decks:
        for job in group:
            value = table.pulses[("extracted", "CLK", job.pulse, job.arc, (), job.clk_slew)]
            assert job.seeds == {"pw": (value, seeds.COMMITTED_HALF_WIDTH)}
            passing, failing = bracket_lines(rendered.text(), f"{job.name}_pw")
            assert passing == f"let b_pass = ({value:.9e}) + 3.000e-13"


RESET_CELL = "sky130_fd_sc_hd__dfrtp_4"
HISTORIES = ("still", "pulse", "pulsing", "shortest")
RESET_STATES = [(("CLK", 0), ("D", 0)), (("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 0)),
                (("CLK", 1), ("D", 1))]


def release_table():
    """release records 100 ps apart for each kind and history, and RESET_B pulse widths
    that are 5 ps wider with CLK high"""
    table = SeedTable(cell=RESET_CELL, corner="tt", view="plain")
    searches = [(kind, history) for history in HISTORIES for kind in ("recovery", "removal")]
    for i, clk in enumerate((0.01, 1.5)):
        for j, reset in enumerate((0.01, 1.5)):
            for k, (kind, history) in enumerate(searches):
                table.releases[("plain", kind, history, clk, reset)] = (100 * k + 10 * i + j) * PS
    for state in RESET_STATES:
        wider = 5 * PS * dict(state)["CLK"]
        table.pulses[("plain", "RESET_B", "low", "fall", state, 0.01)] = 300 * PS + wider
        table.pulses[("plain", "RESET_B", "low", "fall", state, 1.5)] = 400 * PS + wider
    # another view's widths are not the written ones
    table.pulses[("extracted", "RESET_B", "low", "fall", RESET_STATES[0], 1.5)] = 900 * PS
    return table


def test_release_and_reset_pulse_jobs_are_seeded():
    target = common.resolve(RESET_CELL, "tt", "plain")
    seeding = Seeding(release_table())
    widths = flow.seeded_widths(target, seeding)
    decks = release.release_decks(target, pairs=[(0.01, 1.5), (0.75, 0.75)], chain=False,
                                  seeding=seeding, widths=widths)
    jobs = {(job.kind, job.history, job.clk_slew): job for _, group in decks for job in group}
    assert len(jobs) == 16
    assert jobs[("removal", "still", 0.01)].seeds == {"skew": (pytest.approx(101 * PS),
                                                               seeds.COMMITTED_HALF_WIDTH)}
    assert jobs[("recovery", "shortest", 0.01)].seeds == {
        "skew": (pytest.approx(601 * PS), seeds.COMMITTED_HALF_WIDTH)}
    middle = jobs[("recovery", "pulse", 0.75)].seeds["skew"]
    assert middle == (pytest.approx(205.5 * PS), seeds.INTERPOLATED_HALF_WIDTH)
    assert all(job.neighbour is None for job in jobs.values())
    # the shortest reset is one written width long, the larger over the side states
    assert jobs[("recovery", "shortest", 0.01)].mpw == pytest.approx(405 * PS, abs=1e-20)
    assert jobs[("removal", "shortest", 0.75)].mpw == pytest.approx(
        (305 + 100 * 0.74 / 1.49) * PS, abs=1e-16)
    reset_decks = pulse.reset_pulse_decks(target, [1.5], seeding=seeding)
    assert [state for _, _, state in reset_decks] == RESET_STATES
    for rendered, (job,), state in reset_decks:
        width = (400 + 5 * dict(state)["CLK"]) * PS
        assert job.seeds == {"pw": (pytest.approx(width), seeds.COMMITTED_HALF_WIDTH)}
        assert f"let b_pass = ({width:.9e}) + 3.000e-13" in rendered.text()


@pytest.mark.parametrize("order", [1, -1])
def test_reset_widths_of_a_seed_table_are_the_widest_state(order):
    table = release_table()
    table.pulses = dict(list(table.pulses.items())[::order])
    assert Seeding(table).reset_widths() == {0.01: pytest.approx(305 * PS),
                                             1.5: pytest.approx(405 * PS)}
    table.pulses = {key: value for key, value in table.pulses.items() if key[0] != "plain"}
    with pytest.raises(SeedError, match="holds no RESET_B low pulse width of the plain view"):
        Seeding(table).reset_widths()


def test_a_cell_without_reset_pulses_has_no_seeded_widths(targets, table):
    chosen, _ = targets
    assert flow.seeded_widths(chosen, Seeding(table)) is None


def test_a_missing_record_on_the_grid_stops_the_decks(targets, table):
    chosen, _ = targets
    holed = SeedTable(cell=table.cell, corner=table.corner, view=table.view,
                      knees=dict(table.knees))
    del holed.knees[("extracted", "D", (), "fall", 0.5, 0.25)]
    with pytest.raises(SeedError, match="no D fall point of the extracted view at CLK 0.5 ns"):
        flow.constraint_decks(chosen, seeding=Seeding(holed))


def test_a_contour_off_the_grid_is_refused(table):
    with pytest.raises(SeedError, match="contour is traced only at grid points"):
        Seeding(table).knee("extracted", "D", (), "rise", 0.3, 0.3, full=True)


def test_contour_half_widths_follow_the_slope():
    values = {"hs5": 100e-12, "hs10": 90e-12, "hs20": 85e-12, "sh5": 500e-12, "sh10": 400e-12}
    widths = seeds.contour_half_widths(values)
    # slopes to the neighbours: hs5 2, hs10 2 and 0.5, hs20 0.5; sh5 and sh10 20
    assert widths["hs5"] == pytest.approx(0.3e-12 + 0.1e-12 * 2)
    assert widths["hs10"] == pytest.approx(0.3e-12 + 0.1e-12 * 2)
    assert widths["hs20"] == pytest.approx(0.3e-12 + 0.1e-12 * 0.5)
    assert widths["sh5"] == pytest.approx(0.3e-12 + 0.1e-12 * 20)
    reversed_values = {"hs5": 85e-12, "hs10": 90e-12, "hs20": 100e-12}
    assert seeds.contour_half_widths(reversed_values)["hs20"] == pytest.approx(0.4e-12)


# staleness of the committed table

def test_the_committed_table_is_current(targets):
    seeding = flow.load_seeding(*targets)
    assert seeding.table.cell == CELL


@pytest.fixture
def decks_copy(tmp_path, monkeypatch):
    folder = tmp_path / "decks"
    shutil.copytree(deck.DECKS, folder)
    monkeypatch.setattr(deck, "DECKS", folder)
    return folder


def test_a_comment_or_title_change_keeps_the_table_current(targets, decks_copy):
    path = decks_copy / "bisect.inc"
    text = path.read_text()
    assert "* a start bracket that crosses a limit" in text
    path.write_text(text.replace("* a start bracket that crosses a limit",
                                 "* a start bracket past a limit"))
    title = decks_copy / "dff_constraint.sp"
    title.write_text(title.read_text().replace("constraint search", "knee search", 1))
    flow.load_seeding(*targets)


def test_a_changed_search_makes_the_table_stale(targets, decks_copy):
    path = decks_copy / "stimulus.inc"
    path.write_text(path.read_text().replace("let e_edge = e_tclk\n",
                                             "let e_edge = e_tclk - e_ch\n"))
    with pytest.raises(SeedError, match=r"is stale: 30 of the 34 decks .* run make lib"):
        flow.load_seeding(*targets)


def test_a_changed_setting_makes_the_table_stale(targets, monkeypatch):
    monkeypatch.setattr(deck, "MARGIN", 0.06e-12)
    with pytest.raises(SeedError, match="is stale"):
        flow.load_seeding(*targets)


def test_the_pdk_root_is_not_part_of_a_key():
    text = ('* title\n.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt\n'
            '* a comment\nvpwr vpwr 0 1.8\n')
    moved = text.replace("/opt/pdk", "/elsewhere/pdk").replace("* a comment", "* another")
    assert seeds.deck_key(text, "/opt/pdk") == seeds.deck_key(moved, "/elsewhere/pdk")
    assert seeds.deck_key(text, "/opt/pdk") != seeds.deck_key(text.replace("1.8", "1.7"),
                                                              "/opt/pdk")


def test_a_table_for_another_grid_is_refused(targets, monkeypatch):
    import dataclasses
    from kisetta import cells
    facts = cell_facts(CELL)
    added = cells.AddedSlews(data=facts.added_data + (0.375,), clock=facts.added_clock)
    monkeypatch.setitem(cells.CELLS, CELL, dataclasses.replace(facts, added=(added,)))
    with pytest.raises(SeedError, match="has the data axis"):
        flow.load_seeding(*targets)


# a round of added slews and the decks before it

SCAN = "sky130_fd_sc_hd__sdfxtp_1"


def first_round_keys():
    """deck key and label of every deck of sdfxtp_1's build before its second round of
    added slews, copied from its committed seed table"""
    lines = (ROOT / "tests" / "cases" / "decks" / "sdfxtp_1_first_round.decks").read_text()
    keys = {}
    for line in lines.splitlines():
        if line.startswith("deck "):
            _, key, label = line.split(" ", 2)
            keys[key] = label
    assert len(keys) == 200
    return keys


@pytest.fixture(scope="module")
def scan_targets():
    return (common.resolve(SCAN, "tt", "extracted"), common.resolve(SCAN, "tt", "plain"))


def test_the_decks_before_a_round_of_added_slews_keep_their_keys(scan_targets):
    earlier = first_round_keys()
    keys = flow.stage_keys(flow.build_stages(*scan_targets))
    assert set(earlier) <= set(keys)
    # the new decks are the second round's grid decks of each arc, state and edge: the
    # CLK 0.375 ns row, two decks of the new pin slew and one of the new CLK slew
    new = sorted(label for key, label in keys.items() if key not in earlier)
    assert len(new) == 12 * 4
    assert len([label for label in new if " CLK 0.375 ns " in label]) == 12
    assert all(label.startswith("grid extracted: ") for label in new)


def test_without_its_last_round_the_grid_renders_the_earlier_decks(scan_targets, monkeypatch):
    import dataclasses
    from kisetta import cells
    facts = cell_facts(SCAN)
    monkeypatch.setitem(cells.CELLS, SCAN, dataclasses.replace(facts, added=facts.added[:1]))
    assert flow.stage_keys(flow.build_stages(*scan_targets)) == first_round_keys()


def test_dfxtp_1_decks_before_its_added_slews_keep_their_keys(targets):
    lines = (ROOT / "tests" / "cases" / "decks" / "dfxtp_1_first_grid.decks").read_text()
    earlier = dict(line.split(" ", 2)[1:] for line in lines.splitlines()
                   if line.startswith("deck "))
    assert len(earlier) == 26
    keys = flow.stage_keys(flow.build_stages(*targets))
    assert set(earlier) <= set(keys)
    # a row of each new CLK slew over the first D slews, then the new D slew at the first
    # CLK slews and the new CLK slews at the new D slew, for each D edge
    new = sorted(label for key, label in keys.items() if key not in earlier)
    assert new == sorted(f"grid extracted: D {edge} {part}" for edge in ("fall", "rise")
                         for part in ("CLK 0.175 ns", "CLK 1.25 ns", "scattered pairs",
                                      "scattered pairs"))


# writing a table from results

def made_up_results(folder, targets):
    """result files of every stage whose deck keys are those of the current decks and whose
    searches end at made-up values"""
    from kisetta.ngspice import deck_cache_key
    chosen, other = targets
    for stage in flow.build_stages(chosen, other):
        points = []
        for number, (rendered, group, *rest) in enumerate(
                stage.render(stage.target, **stage.options)):
            key = deck_cache_key(rendered.text(), [stage.target.netlist])
            for job in group:
                ends = {name: [1e-12 * number - 0.05e-12, 1e-12 * number, 0, 2]
                        for name in job.searches}
                if stage.tag in ("grid", "kit"):
                    state = rest[1]
                    points.append({"name": rest[0].name, "state": [list(s) for s in state],
                                   "arc": job.arc, "clk_slew": job.clk_slew,
                                   "data_slew": job.data_slew, "brackets": ends, "deck": key})
                else:
                    points.append({"pin": job.pin, "pulse": job.pulse, "arc": job.arc,
                                   "state": [list(s) for s in rest[0]],
                                   "clk_slew": job.clk_slew, "width": 1e-12 * number,
                                   "deck": key})
        common.write_json(folder / "tt" / stage.target.view / f"{CELL}.{stage.tag}.json",
                          {"points": points})


@pytest.fixture(scope="module")
def made_up(targets, tmp_path_factory):
    folder = tmp_path_factory.mktemp("results")
    made_up_results(folder, targets)
    return folder


@pytest.fixture
def results(made_up, tmp_path, monkeypatch):
    shutil.copytree(made_up, tmp_path, dirs_exist_ok=True)
    monkeypatch.setattr(flow, "results_dir", lambda corner, view: tmp_path / corner / view)
    return tmp_path / "tt"


def test_a_table_is_written_from_results_of_the_current_decks(targets, results):
    table = flow.seed_table(*targets)
    # both D edges at 10 CLK by 9 D slews, and the other view's at the kit's 9 pairs
    assert len(table.knees) == 2 * 90 + 18
    assert len(table.pulses) == 44
    assert len(table.decks) == 34
    assert table.axes == flow.seed_axes(cell_facts(CELL))


def test_results_of_other_decks_are_refused(targets, results):
    path = results / "extracted" / f"{CELL}.grid.json"
    grid = common.read_json(path)
    grid["points"][0]["deck"] = "0" * 64
    common.write_json(path, grid)
    with pytest.raises(common.FlowError, match="were not made by the unseeded decks"):
        flow.seed_table(*targets)


def test_results_with_a_job_missing_are_refused(targets, results):
    path = results / "plain" / f"{CELL}.kit.json"
    kit_points = common.read_json(path)
    # a job whose searches never ended leaves no record
    kit_points["points"] = kit_points["points"][1:]
    common.write_json(path, kit_points)
    with pytest.raises(common.FlowError, match="hold 17 points with ended searches, the decks "
                                               "hold 18 jobs"):
        flow.seed_table(*targets)


def test_a_run_reads_the_table_that_it_names(tmp_path, capsys):
    # two commands in one process with two tables: each must read its own
    from kisetta import cli
    source = ROOT / "lib" / "tt" / f"{CELL}{seeds.SUFFIX}"
    garbled = tmp_path / "garbled.seeds"
    garbled.write_text(source.read_text().replace("\ncell sky130", "\ncells sky130", 1))
    target = common.resolve(CELL, "tt", "extracted")
    args = cli.parser().parse_args(["offgrid", "--seeds", str(source)])
    assert cli._seeding(args, target).table.source == str(source)
    args = cli.parser().parse_args(["offgrid", "--seeds", str(garbled)])
    with pytest.raises(SeedError, match="unknown record 'cells'"):
        cli._seeding(args, target)
