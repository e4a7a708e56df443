import re
from pathlib import Path

import pytest

from kisetta import common, flow
from kisetta.liberty import read_library
from kisetta.ngspice import RunError, run_deck, run_many
from kisetta.release import HISTORIES, ReleaseDeck, release_decks, release_point

ROOT = Path(__file__).parent.parent
CELL = "sky130_fd_sc_hd__dfrtp_4"
PAIR = (0.5, 0.5)
# the guard figures are echoed once RESET_B at the clock edge has been read, before
# the deck judges them
GUARD_LINE = "meas tran e_rbclk find v(rb) at=$&e_tclk"
GUARD_FIGURES = ("e_lead", "e_fa", "e_f0", "e_tclk", "e_rbclk", "e_q0", "e_mpw")
ECHO = re.compile(r"^guard_(\w+) = (\S+)$")


def extracted():
    return common.resolve(CELL, "tt", "extracted")


def committed_widths():
    library = ROOT / "lib" / "tt" / f"{CELL}.lib"
    return flow.library_widths(read_library(library, CELL), str(library))


def with_guard_figures(text):
    """the deck with the guard figures echoed at every transient"""
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if line.strip() == GUARD_LINE:
            pad = line[:len(line) - len(line.lstrip())]
            lines += [f'{pad}echo "guard_{name[2:]} = $&{name}"' for name in GUARD_FIGURES]
    return "\n".join(lines) + "\n"


def guarded_runs(log):
    """the guard figures of every transient, in order, with the search or reference
    that the transient belongs to"""
    runs, current = [], {}
    for line in log.splitlines():
        line = line.strip()
        match = ECHO.match(line)
        if match:
            current[match.group(1)] = float(match.group(2))
            continue
        if not current:
            continue
        words = line.split()
        if words[:1] == ["status"]:
            runs.append((words[1], current))
        elif re.match(r"^\w+_ref2? = ", line):
            runs.append((words[0], current))
        else:
            continue
        current = {}
    return runs


@pytest.fixture(scope="module")
def run():
    """the decks of every history at one pair, each run once on the extracted view"""
    target = extracted()
    made = release_decks(target, pairs=[PAIR], chain=False, widths=committed_widths())
    texts = [deck.text() for deck, _ in made]
    results = run_many([{"deck_text": with_guard_figures(text), "files": [target.netlist],
                         "use_cache": False} for text in texts], workers=2, progress=False)
    assert len(results) == len(made)
    return {"titles": [deck.title for deck, _ in made], "texts": texts,
            "groups": [jobs for _, jobs in made],
            "jobs": [job for _, jobs in made for job in jobs],
            "result": {job.name: result for (_, jobs), result in zip(made, results)
                       for job in jobs},
            "runs": [run for result in results for run in guarded_runs(result.log)]}


def test_every_history_of_the_pair_is_in_a_deck(run):
    assert run["titles"] == ["scattered pairs, still and shortest reset",
                             "scattered pairs, pulse reset", "scattered pairs, pulsing reset"]
    assert [[(job.name, job.history) for job in jobs] for jobs in run["groups"]] == [
        [(f"{kind}{letter}x0", history) for letter, history in letters
         for kind in ("rc", "rm")]
        for letters in ((("s", "still"), ("n", "shortest")), (("p", "pulse"),),
                        (("c", "pulsing"),))]
    assert sorted(job.history for job in run["jobs"]) == sorted(2 * HISTORIES)
    assert all((job.clk_slew, job.reset_slew) == PAIR for job in run["jobs"])


def test_the_echoes_are_all_that_was_added(run):
    for text in run["texts"]:
        lines = with_guard_figures(text).splitlines()
        kept = [line for line in lines if not line.strip().startswith('echo "guard_')]
        assert "\n".join(kept) + "\n" == text.rstrip("\n") + "\n"


def test_every_transient_echoed_its_guard_figures(run):
    counts = {}
    for search, figures in run["runs"]:
        assert set(figures) == {name[2:] for name in GUARD_FIGURES}, search
        job = search.split("_")[0]
        counts[job] = counts.get(job, 0) + 1
    for job in run["jobs"]:
        assert counts[job.name] == run["result"][job.name].get(f"{job.name}_count"), job.name


def test_stored_value_is_high_when_reset_falls(run):
    low = min(figures["q0"] for _, figures in run["runs"])
    assert low >= 0.9 * 1.8, low


def test_reset_spans_the_clock_edge_at_every_bracket_end(run):
    ends = {}
    for search, figures in run["runs"]:
        assert figures["fa"] < figures["tclk"], (search, figures)
        if figures["lead"] < 0:
            assert figures["rbclk"] <= 0.9, (search, figures)
        if search.endswith("_skew"):
            ends.setdefault(search, []).append(figures)
    # both ends of every search are simulated first; each removal search starts with
    # one end where the release comes after the clock edge
    assert sorted(ends) == sorted(f"{job.name}_skew" for job in run["jobs"])
    for search, evaluations in ends.items():
        assert len(evaluations) >= 2, search
        if search.startswith("rm"):
            assert min(figures["lead"] for figures in evaluations[:2]) < 0, search


def test_shortest_reset_is_one_width_before_the_earlier_edge(run):
    width = committed_widths()(PAIR[1])
    shortest = [(search, figures) for search, figures in run["runs"]
                if search.startswith(("rcn", "rmn"))]
    assert len(shortest) > 10
    for search, figures in shortest:
        assert figures["mpw"] == pytest.approx(width, abs=1e-16)
        earlier = min(figures["tclk"], figures["tclk"] - figures["lead"])
        # echo prints six digits, so each time is good to a few femtoseconds
        assert figures["fa"] == pytest.approx(earlier - width, abs=0.05e-12), search
    assert {figures["lead"] > 0 for _, figures in shortest} == {True, False}


@pytest.mark.parametrize("history", HISTORIES)
def test_points_of_each_history(run, history):
    for job in run["jobs"]:
        if job.history == history:
            point = release_point(run["result"][job.name].figures, job)
            assert point.history == history


def test_shortest_reset_reads_the_still_reference(run):
    # at CLK and RESET_B 0.5 ns doubling the relaxed skew moved the shortest reset's own
    # reference delay by 0.147 ps (extracted view, commit 1380e86); it now runs no
    # reference of its own and its points carry the still recovery's, which moved by
    # 0.033 ps (498.599 to 498.632 ps at commit cb04370)
    figures = run["result"]["rcsx0"].figures
    still = release_point(figures, run["jobs"][0])
    assert run["jobs"][0].name == "rcsx0"
    for job in run["jobs"]:
        if job.history == "shortest":
            assert job.owner is run["jobs"][0]
            for suffix in ("ref", "ref2"):
                with pytest.raises(RunError, match="not printed"):
                    run["result"][job.name].get(f"{job.name}_{suffix}")
            point = release_point(run["result"][job.name].figures, job)
            assert (point.reference, point.reference_doubled) == (
                still.reference, still.reference_doubled)


# the guards stop a deck

def one_job_deck(target, **options):
    """a deck of the still history's recovery job at PAIR alone"""
    ((_, jobs),) = release_decks(target, pairs=[PAIR], chain=False, widths=committed_widths(),
                                 histories=("still",))
    deck = ReleaseDeck(**target.deck_options(), title="guard", **options)
    deck.add(jobs[0])
    return deck


def test_a_low_stored_value_stops_the_deck(tmp_path):
    target = extracted()
    # with D held low the loading clock pulse stores Q low
    deck = one_job_deck(target, sides=(("D", 0),))
    with pytest.raises(RunError, match="kisetta_error rcsx0_ref the stored-value net holds "
                                       ".* V when RESET_B starts to fall, not the stored 1.8 V"):
        run_deck(deck.text(), tmp_path, files=[target.netlist], use_cache=False)


def test_an_assertion_after_the_clock_edge_stops_the_deck(tmp_path):
    target = extracted()
    deck = one_job_deck(target, sides=(("D", 1),))
    text = deck.text()
    # the reference run's clock edge is at 5.26 ns
    (line,) = [line for line in text.splitlines()
               if line.startswith("let e_assert = ") and line != "let e_assert = 0"]
    late = text.replace(line, "let e_assert = 5.300000000e-09")
    with pytest.raises(RunError, match=r"(?i)kisetta_error rcsx0_ref RESET_B is asserted at "
                                       r"5\.3e-09, after the clock edge at 5\.26e-09"):
        run_deck(late, tmp_path, files=[target.netlist], use_cache=False)
