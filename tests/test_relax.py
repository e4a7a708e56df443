import functools
import importlib.util
import json
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from kisetta import common, flow, seeds
from kisetta.cells import CELLS
from kisetta.contour import RELAXED_TOLERANCE, RelaxedMiss, SearchError, arc_point, references
from kisetta.deck import ConstraintDeck, DeckError, Job, halvings
from kisetta.relax import (Outcome, first_deck, record_decks, relaxed_copy, relaxed_deck,
                           search_relaxed)
from kisetta.ngspice import Result as NgspiceResult, deck_cache_key
from kisetta.pulse import PulseJob
from kisetta.release import ReleaseDeck, ReleaseJob

PS = 1e-12
CELL = "sky130_fd_sc_hd__dfxtp_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
REFERENCE = 262.0 * PS


def deck(title="D rise CLK 1.5 ns"):
    return ConstraintDeck(CELL, "tt", "plain", "x.spice", 1.8, 25, "tt", "/opt/pdk", "rise",
                          "a_891_413", ports=PORTS, title=title)


def entries(*rows):
    """first-pass entries, each a deck of jobs r2N at CLK 1.5 ns"""
    made = []
    for row, names in enumerate(rows):
        held = deck(f"D rise CLK 1.5 ns row {row}")
        jobs = [held.add(Job(name, "rise", 1.5, 0.01 * (n + 1))) for n, name in enumerate(names)]
        made.append((held, jobs))
    return made


class Result:
    def __init__(self, figures, key):
        self.figures = figures
        self.key = key


class Runs:
    """runs decks on made-up figures: the reference at twice the relaxed skew moves by
    moved[name][n] at the n-th relax factor (1, 2, 4)"""

    def __init__(self, moved, broken=()):
        self.moved = moved
        self.broken = set(broken)
        self.calls = []

    def __call__(self, decks):
        self.calls.append(decks)
        results = []
        for number, held in enumerate(decks):
            figures = []
            for job in held.jobs:
                job.searches = ["sa", "ha"]
                step = {1: 0, 2: 1, 4: 2}[job.relax]
                figures += [(f"{job.name}_ref", REFERENCE),
                            (f"{job.name}_ref2", REFERENCE + self.moved[job.name][step]),
                            (f"{job.name}_count", 10 + job.relax)]
                for suffix, value in (("sa", 80 * PS), ("ha", -40 * PS)):
                    if job.name in self.broken and suffix == "ha":
                        continue
                    name = f"{job.name}_{suffix}"
                    figures += [(f"{name}_pass", value), (f"{name}_fail", value - 0.05 * PS),
                                (f"{name}_valid", 1), (f"{name}_misses", job.relax),
                                (f"{name}_steps", 4), (f"{name}_width", 0.05 * PS)]
            results.append(Result(figures, f"{len(self.calls)}.{number}"))
        return results


def collect(entry, result, job):
    return arc_point(result.figures, job.name, job.arc, job.clk_slew, job.data_slew, False,
                     knee=False, relax=job.relax)


INSIDE = RELAXED_TOLERANCE - 0.0001 * PS
PAST = RELAXED_TOLERANCE + 0.0001 * PS


# the check itself

def test_the_limit_is_exclusive():
    # 0.1 and 0.2 ps are the one pair whose difference is exactly the limit in floating point
    assert abs(0.2 * PS - 0.1 * PS) == RELAXED_TOLERANCE
    figures = {"j_ref": 0.1 * PS, "j_ref2": 0.2 * PS}
    with pytest.raises(RelaxedMiss, match="moved the reference delay by 0.100 ps") as miss:
        references(figures, "j")
    assert miss.value.moved == RELAXED_TOLERANCE
    assert miss.value.relaxed == "skew"


@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_and_just_past_in_both_directions(sign):
    inside = {"j_ref": REFERENCE, "j_ref2": REFERENCE + sign * INSIDE}
    assert references(inside, "j") == (REFERENCE, REFERENCE + sign * INSIDE)
    past = {"j_ref": REFERENCE, "j_ref2": REFERENCE + sign * PAST}
    with pytest.raises(RelaxedMiss) as miss:
        references(past, "j", "width")
    assert miss.value.moved == pytest.approx(PAST)
    assert "relaxed width" in str(miss.value)


@pytest.mark.parametrize("reference, doubled", [
    (REFERENCE, float("nan")), (REFERENCE, float("inf")), (float("inf"), REFERENCE)])
def test_a_reference_that_is_not_a_number_fails_without_a_retry(reference, doubled):
    with pytest.raises(SearchError, match="is not a number") as error:
        references({"j_ref": reference, "j_ref2": doubled}, "j")
    assert not isinstance(error.value, RelaxedMiss)


def test_a_missing_doubled_reference_fails():
    with pytest.raises(SearchError, match="j_ref2 is missing"):
        references({"j_ref": REFERENCE}, "j")


# the retries

def test_just_inside_the_limit_runs_once():
    runs = Runs({"r20": [INSIDE]})
    (outcome,) = search_relaxed(entries(["r20"]), collect, runs)
    assert outcome.error is None and outcome.job.relax == 1
    assert len(runs.calls) == 1
    assert outcome.fields() == {}
    assert outcome.transients == 11


def test_just_past_the_limit_doubles_once_and_passes():
    first = entries(["r20", "r21"])
    runs = Runs({"r20": [PAST, 0.05 * PS], "r21": [INSIDE]})
    outcomes = search_relaxed(first, collect, runs)
    assert [outcome.error for outcome in outcomes] == [None, None]
    retried, kept = outcomes
    assert retried.job.relax == 2 and kept.job.relax == 1
    # the retry deck holds the missed job alone, in a deck of its own
    assert len(runs.calls) == 2
    (retry,) = runs.calls[1]
    assert [job.name for job in retry.jobs] == ["r20"]
    assert retry.title == "D rise CLK 1.5 ns row 0, at 2 times the relaxed skew"
    assert retried.point.reference_doubled - retried.point.reference == pytest.approx(0.05 * PS)
    assert retried.fields() == {
        "first_deck": "1.0", "relax": 2,
        "relaxed_runs": [
            {"relax": 1, "deck": "1.0", "moved": pytest.approx(PAST), "transients": 11,
             "misses": 2},
            {"relax": 2, "deck": "2.0", "moved": pytest.approx(0.05 * PS), "transients": 12,
             "misses": 4}]}
    assert retried.transients == 23
    assert retried.result.key == "2.0"


def test_two_doublings_then_passes():
    runs = Runs({"r20": [0.102 * PS, 0.104 * PS, 0.03 * PS]})
    (outcome,) = search_relaxed(entries(["r20"]), collect, runs)
    assert outcome.error is None
    assert outcome.job.relax == 4
    assert [run["relax"] for run in outcome.runs] == [1, 2, 4]
    assert [run["deck"] for run in outcome.runs] == ["1.0", "2.0", "3.0"]
    assert outcome.transients == 11 + 12 + 14


def test_still_missing_after_both_doublings_stops_a_strict_run_with_its_figure():
    runs = Runs({"r20": [0.102 * PS, 0.104 * PS, 0.105 * PS]})
    with pytest.raises(SearchError) as error:
        search_relaxed(entries(["r20"]), collect, runs)
    message = str(error.value)
    assert not isinstance(error.value, RelaxedMiss)
    assert message.startswith("r20 (D rise CLK 1.5 ns row 0, CLK 1.5 ns, D 0.01 ns): ")
    assert ("moved by 0.102, 0.104 and 0.105 ps as the relaxed skew was doubled from 1, 2 "
            "and 4 times its first value, each at least 0.1 ps, so the point is given up"
            in message)
    assert len(runs.calls) == 3


def test_still_missing_after_both_doublings_is_listed_in_a_run_that_is_not_strict():
    runs = Runs({"r20": [0.102 * PS, 0.104 * PS, 0.105 * PS], "r21": [0.01 * PS]})
    missed, kept = search_relaxed(entries(["r20", "r21"]), collect, runs, strict=False,
                                  describe=lambda entry, job: f"{job.name} rise")
    assert kept.error is None
    assert str(missed.error).startswith("r20 rise: the reference delay moved by 0.102, "
                                        "0.104 and 0.105 ps")
    assert missed.point is None and missed.job.relax == 4
    assert missed.fields()["relax"] == 4
    assert [run["deck"] for run in missed.fields()["relaxed_runs"]] == ["1.0", "2.0", "3.0"]


def test_a_deck_is_never_tried_past_four_times():
    job = Job("r20", "rise", 1.5, 0.01, relax=4)
    with pytest.raises(SearchError, match="cannot be doubled past 4 times"):
        relaxed_copy(job)
    with pytest.raises(DeckError, match="relax factor 8"):
        halvings(8)


def test_misses_of_two_decks_share_one_run_and_one_deck_each():
    first = entries(["r20", "r21", "r22"], ["f20"])
    runs = Runs({"r20": [PAST, 0.0], "r21": [INSIDE], "r22": [PAST, 0.0], "f20": [PAST, 0.0]})
    outcomes = search_relaxed(first, collect, runs)
    assert [outcome.job.relax for outcome in outcomes] == [2, 1, 2, 2]
    assert len(runs.calls) == 2
    assert [[job.name for job in held.jobs] for held in runs.calls[1]] == [["r20", "r22"],
                                                                         ["f20"]]
    # outcomes stay in the order of the first-pass jobs
    assert [outcome.job.name for outcome in outcomes] == ["r20", "r21", "r22", "f20"]


def test_another_miss_stops_a_strict_run_at_once():
    runs = Runs({"r20": [PAST, 0.0], "r21": [0.0]}, broken=["r21"])
    with pytest.raises(SearchError, match="r21_ha_pass is missing"):
        search_relaxed(entries(["r20", "r21"]), collect, runs)
    assert len(runs.calls) == 1


def test_another_miss_on_a_retry_is_listed_with_the_retry_deck():
    runs = Runs({"r20": [PAST, 0.0]}, broken=[])
    first = entries(["r20"])

    def run(decks):
        # the retry deck loses its hold asymptote
        if runs.calls:
            runs.broken.add("r20")
        return runs(decks)

    (outcome,) = search_relaxed(first, collect, run, strict=False)
    assert "r20_ha_pass is missing" in str(outcome.error)
    assert outcome.result.key == "2.0" and outcome.first_deck == "1.0"


def test_retries_keep_the_seeds_and_drop_the_neighbour():
    held = deck()
    near = held.add(Job("r20", "rise", 1.5, 0.01, seeds={"sa": (80 * PS, 0.3 * PS)}))
    job = held.add(Job("r21", "rise", 1.5, 0.5, neighbour=near, full=True,
                       seeds={"sa": (81 * PS, 0.3 * PS), "ha": (-40 * PS, 0.3 * PS)}))
    retry, copies = relaxed_deck((held, [near, job]), [near, job])
    assert [copy.relax for copy in copies] == [2, 2]
    assert copies[1].neighbour is None
    assert copies[1].seeds == job.seeds and copies[1].full
    assert retry.jobs == copies and held.jobs == [near, job]
    # the first-pass jobs stay as they were
    assert job.relax == 1 and job.neighbour is near


def test_a_removal_copy_names_its_recoverys_copy():
    held = ReleaseDeck(CELL, "tt", "plain", "x.spice", 1.8, 25, "tt", "/opt/pdk",
                       "a_1108_47", title="CLK 1.5 ns", sides=(("D", 1),))
    twin = held.add(ReleaseJob("rec20", "recovery", "capture", 1.5, 0.01))
    removal = held.add(ReleaseJob("rem20", "removal", "block", 1.5, 0.01, twin=twin,
                                  history="still"))
    retry, (recovery, copy) = relaxed_deck((held, [twin, removal]), [twin, removal])
    assert copy.twin is recovery and recovery.relax == copy.relax == 2
    assert removal.twin is twin


def test_shortest_copies_name_the_still_recoverys_copy():
    held = ReleaseDeck(CELL, "tt", "plain", "x.spice", 1.8, 25, "tt", "/opt/pdk",
                       "a_1108_47", title="CLK 1.5 ns, still and shortest reset",
                       sides=(("D", 1),))
    still = held.add(ReleaseJob("rcs20", "recovery", "capture", 1.5, 0.01))
    removal = held.add(ReleaseJob("rms20", "removal", "block", 1.5, 0.01, twin=still))
    shortest = held.add(ReleaseJob("rcn20", "recovery", "capture", 1.5, 0.01, twin=still,
                                   history="shortest", mpw=345.2 * PS))
    borrowed = held.add(ReleaseJob("rmn20", "removal", "block", 1.5, 0.01, twin=shortest,
                                   history="shortest", mpw=345.2 * PS))
    jobs = [still, removal, shortest, borrowed]
    retry, copies = relaxed_deck((held, jobs), jobs)
    assert retry.jobs == copies and [copy.relax for copy in copies] == [2] * 4
    assert copies[0].twin is None
    assert copies[1].twin is copies[0] and copies[2].twin is copies[0]
    assert copies[3].twin is copies[2]
    assert all(copy.owner is copies[0] for copy in copies)
    text = retry.text()
    assert text.count("let e_ref = r_rcs20_ref") == 4
    assert retry.title == "CLK 1.5 ns, still and shortest reset, at 2 times the relaxed skew"
    # the first-pass jobs keep their own links
    assert shortest.twin is still and borrowed.twin is shortest and still.relax == 1


def test_a_render_that_loses_a_job_is_refused():
    runs = Runs({"r20": [PAST, 0.0], "r21": [PAST, 0.0]})

    def render(entry, jobs):
        made, copies = relaxed_deck(entry, jobs[:1])
        return made, copies

    with pytest.raises(SearchError, match="does not hold the jobs it was given"):
        search_relaxed(entries(["r20", "r21"]), collect, runs, render=render)


def test_a_run_that_returns_too_few_results_is_refused():
    with pytest.raises(SearchError, match="2 decks were run, 1 results came back"):
        search_relaxed(entries(["r20"], ["r21"]), collect,
                       lambda decks: Runs({"r20": [0.0]})(decks[:1]))


# records

def test_records_name_their_first_pass_deck_and_every_run():
    plain = {"deck": "a", "transients": 5}
    retried = {"deck": "c", "first_deck": "a", "transients": 9,
               "relaxed_runs": [{"deck": "a"}, {"deck": "b"}, {"deck": "c"}]}
    assert first_deck(plain) == "a" and record_decks(plain) == ["a"]
    assert first_deck(retried) == "a" and record_decks(retried) == ["a", "b", "c"]


def test_an_outcome_with_a_run_of_unknown_count_has_no_total():
    outcome = Outcome(entry=None, job=None, result=None,
                      runs=[{"transients": 3}, {"transients": None}])
    assert outcome.transients is None


# the stages of a build, on made-up figures

FLOW_CELL = "sky130_fd_sc_hd__dfxtp_1"


def made_up_figures(text, moved):
    """figures of every job and search of a rendered deck; moved[name] lists how far the
    reference moves at relax 1, 2 and 4, and is 0 for a job not listed"""
    title = text.splitlines()[0]
    found = re.search(r"at (\d) times the relaxed skew", title)
    relax = int(found.group(1)) if found else 1
    figures = []
    for name in re.findall(r'^echo "(\w+)_count = ', text, re.M):
        step = {1: 0, 2: 1, 4: 2}[relax]
        figures += [(f"{name}_ref", REFERENCE),
                    (f"{name}_ref2", REFERENCE + moved.get(name, [0.0] * 3)[step]),
                    (f"{name}_count", 20 + relax)]
        values = {"sa": 80 * PS, "ha": -40 * PS, "knee": 10 * PS, "pw": 150 * PS}
        for suffix in re.findall(rf"^\* search {name}_(\w+)$", text, re.M):
            # a contour point at its asymptote keeps the knee's quadrant clear
            value = values.get(suffix, values["ha"] if suffix.startswith("hs") else
                               values["sa"])
            figures += [(f"{name}_{suffix}_pass", value),
                        (f"{name}_{suffix}_fail", value - 0.05 * PS),
                        (f"{name}_{suffix}_valid", 1), (f"{name}_{suffix}_misses", 1),
                        (f"{name}_{suffix}_steps", 3), (f"{name}_{suffix}_width", 0.05 * PS)]
        figures += [(f"{name}_above{number}", 1) for number in range(1, 5)]
    return figures


class MadeUp:
    """stands in for the pool: every deck run is kept, and figures are made up"""

    def __init__(self, moved):
        self.moved = moved
        self.texts = []

    def __call__(self, jobs, workers=None, progress=True):
        results = []
        for job in jobs:
            text = job["deck_text"]
            self.texts.append(text)
            results.append(NgspiceResult(made_up_figures(text, self.moved), "",
                                         deck_cache_key(text, job["files"]), False))
        return results


@pytest.fixture(scope="module")
def targets():
    return (common.resolve(FLOW_CELL, "tt", "extracted"),
            common.resolve(FLOW_CELL, "tt", "plain"))


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    return tmp_path / "results" / "tt"


def run_stages(targets, moved, monkeypatch, seeding=None, tags=None):
    made_up = MadeUp(moved)
    monkeypatch.setattr(flow, "run_many", made_up)
    for stage in flow.build_stages(*targets):
        if tags is None or stage.tag in tags:
            stage.search(seeding=seeding)
    return made_up


def test_the_kit_stage_keeps_a_retried_point_and_lists_one_given_up(targets, build,
                                                                     monkeypatch):
    moved = {"r20": [PAST, 0.05 * PS], "r21": [0.102 * PS, 0.104 * PS, 0.105 * PS]}
    run = run_stages(targets, moved, monkeypatch, tags=["kit"])
    data = common.read_json(build / "plain" / f"{FLOW_CELL}.kit.json")
    assert len(data["points"]) == 17
    retried = next(p for p in data["points"] if p.get("relax"))
    assert (retried["arc"], retried["clk_slew"], retried["data_slew"]) == ("rise", 1.5, 0.01)
    assert retried["relax"] == 2
    assert retried["first_deck"] == retried["relaxed_runs"][0]["deck"] != retried["deck"]
    assert retried["transients"] == 21 + 22
    (missed,) = data["failed"]
    assert (missed["arc"], missed["clk_slew"], missed["data_slew"]) == ("rise", 1.5, 0.5)
    assert missed["error"].startswith("r21, D rise pulse at CLK 1.5 ns, D 0.5 ns: the reference "
                                      "delay moved by 0.102, 0.104 and 0.105 ps")
    assert missed["relax"] == 4 and set(missed["brackets"]) == {"sa", "ha"}
    assert [r["relax"] for r in missed["relaxed_runs"]] == [1, 2, 4]
    # six first-pass decks, one retry deck at twice and one at four times
    titles = [text.splitlines()[0] for text in run.texts]
    assert len(titles) == 8
    assert titles[6].endswith("D rise CLK 1.5 ns, at 2 times the relaxed skew")
    assert titles[7].endswith("D rise CLK 1.5 ns, at 4 times the relaxed skew")


def test_a_strict_grid_stops_with_the_figure_of_a_point_given_up(targets, build, monkeypatch):
    moved = {"f01": [0.102 * PS, 0.104 * PS, 0.105 * PS]}
    with pytest.raises(SearchError, match=r"f01, D fall pulse at CLK 0.01 ns, D 0.05 ns: the "
                                          r"reference delay moved by 0.102, 0.104 and 0.105 ps"):
        run_stages(targets, moved, monkeypatch, tags=["grid"])
    assert not (build / "extracted" / f"{FLOW_CELL}.grid.json").exists()


def test_a_pulse_width_is_retried(targets, build, monkeypatch):
    run = run_stages(targets, {"hr3": [PAST, PAST, 0.0]}, monkeypatch, tags=["pulse"])
    data = common.read_json(build / "extracted" / f"{FLOW_CELL}.pulse.json")
    retried = [p for p in data["points"] if p.get("relax")]
    assert [(p["pulse"], p["arc"], p["relax"]) for p in retried] == [("high", "rise", 4)]
    assert retried[0]["transients"] == 21 + 22 + 24
    assert "CLK high pulse, D rise, at 2 times the relaxed skew" in run.texts[-2]
    with pytest.raises(SearchError, match=r"hr3, CLK high pulse, D rise, at CLK .* the "
                                          r"reference delay moved by 0.102, 0.102 and 0.102"):
        run_stages(targets, {"hr3": [0.102 * PS] * 3}, monkeypatch, tags=["pulse"])


@pytest.fixture(scope="module")
def retried_build(targets, tmp_path_factory):
    """every stage of an unseeded build with points retried in the grid, the pulse widths
    and the kit stage"""
    folder = tmp_path_factory.mktemp("build")
    moved = {"r20": [PAST, 0.0], "f22": [PAST, PAST, 0.0], "lf1": [PAST, 0.0]}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(common, "BUILD", folder)
        run_stages(targets, moved, patch)
    return folder


@pytest.fixture
def retried(retried_build, tmp_path, monkeypatch):
    shutil.copytree(retried_build, tmp_path, dirs_exist_ok=True)
    monkeypatch.setattr(common, "BUILD", tmp_path)
    return tmp_path / "results" / "tt"


def test_a_seed_table_is_written_from_a_build_with_retried_points(targets, retried):
    for view, tag, count in (("extracted", "grid", 2), ("extracted", "pulse", 1),
                             ("plain", "kit", 2)):
        data = common.read_json(retried / view / f"{FLOW_CELL}.{tag}.json")
        assert len([p for p in data["points"] if p.get("relax")]) == count, tag
    table = flow.seed_table(*targets)
    assert len(table.knees) == 2 * 90 + 18 and len(table.pulses) == 44
    assert len(table.decks) == 34
    assert sorted(table.decks) == sorted(flow.stage_keys(flow.build_stages(*targets)))


def test_a_retried_record_must_name_a_first_pass_deck(targets, retried):
    path = retried / "plain" / f"{FLOW_CELL}.kit.json"
    data = common.read_json(path)
    retried = next(p for p in data["points"] if p.get("relax"))
    retried["first_deck"] = retried["deck"]
    common.write_json(path, data)
    with pytest.raises(common.FlowError, match="were not made by the unseeded decks"):
        flow.seed_table(*targets)
    del retried["first_deck"], retried["relaxed_runs"]
    common.write_json(path, data)
    with pytest.raises(common.FlowError, match="were not made by the unseeded decks"):
        flow.seed_table(*targets)


def test_a_seeded_job_is_retried_with_the_same_seeds(targets, build, monkeypatch):
    seeding = flow.load_seeding(*targets)
    run = run_stages(targets, {"r20": [PAST, 0.0]}, monkeypatch, seeding=seeding,
                     tags=["kit"])
    first = next(text for text in run.texts if text.splitlines()[0].endswith("D rise CLK 1.5 ns"))
    retry = run.texts[-1]
    assert retry.splitlines()[0].endswith("D rise CLK 1.5 ns, at 2 times the relaxed skew")
    for search in ("r20_sa", "r20_ha"):
        seeded, again = search_lines(first, search), search_lines(retry, search)
        # the same start bracket, inside limits twice as far out
        assert again[:2] == seeded[:2] and "+ 3.000e-13" in seeded[0]
        assert seeded[2:] == ["let b_plim = 3.000000e-09", "let b_flim = -3.000000e-09"]
        assert again[2:] == ["let b_plim = 6.000000e-09", "let b_flim = -6.000000e-09"]


def search_lines(text, search):
    lines = text.splitlines()
    start = lines.index(f"* search {search}")
    return lines[start + 1:start + 5]


# the deck text at the first relaxed skew

def legacy_module():
    path = Path(__file__).parent / "cases" / "decks" / "render_dfxtp_1.py"
    spec = importlib.util.spec_from_file_location("render_dfxtp_1", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_jobs_at_the_first_relaxed_skew_render_exactly_as_before(monkeypatch):
    module = legacy_module()
    monkeypatch.setattr(module, "Job", functools.partial(Job, relax=1))
    monkeypatch.setattr(module, "PulseJob", functools.partial(PulseJob, relax=1))
    recorded = json.loads((Path(__file__).parent / "cases" / "decks"
                           / "dfxtp_1_keys.json").read_text())
    assert module.keys(module.legacy_decks()) == recorded


def test_a_retry_deck_at_the_first_relaxed_skew_differs_only_in_its_title():
    held = deck()
    job = held.add(Job("r20", "rise", 1.5, 0.01, full=True))
    text = held.text()
    again = held.emptied("another title")
    again.add(replace(job, searches=[]))
    assert again.text().splitlines()[1:] == text.splitlines()[1:]
    assert again.text().splitlines()[0] != text.splitlines()[0]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_the_committed_seed_tables_keep_their_deck_keys(cell):
    view = seeds.read(Path(__file__).parent.parent / "lib" / "tt" / f"{cell}{seeds.SUFFIX}").view
    other = "plain" if view == "extracted" else "extracted"
    flow.load_seeding(common.resolve(cell, "tt", view), common.resolve(cell, "tt", other))
