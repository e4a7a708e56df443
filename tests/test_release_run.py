import re
from pathlib import Path

import pytest

from kisetta import common, flow
from kisetta.contour import RelaxedMiss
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
    """one deck of every history at one pair, run once on the extracted view"""
    target = extracted()
    ((deck, jobs),) = release_decks(target, pairs=[PAIR], chain=False,
                                    widths=committed_widths())
    text = deck.text()
    (result,) = run_many([{"deck_text": with_guard_figures(text), "files": [target.netlist],
                           "use_cache": False}], workers=2, progress=False)
    return {"text": text, "jobs": jobs, "result": result,
            "runs": guarded_runs(result.log)}


def test_every_history_of_the_pair_is_in_the_deck(run):
    assert [(job.name, job.history) for job in run["jobs"]] == [
        (f"{kind}{letter}x0", history) for letter, history in zip("spcn", HISTORIES)
        for kind in ("rc", "rm")]
    assert all((job.clk_slew, job.reset_slew) == PAIR for job in run["jobs"])


def test_the_echoes_are_all_that_was_added(run):
    lines = with_guard_figures(run["text"]).splitlines()
    kept = [line for line in lines if not line.strip().startswith('echo "guard_')]
    assert "\n".join(kept) + "\n" == run["text"].rstrip("\n") + "\n"


def test_every_transient_echoed_its_guard_figures(run):
    counts = {}
    for search, figures in run["runs"]:
        assert set(figures) == {name[2:] for name in GUARD_FIGURES}, search
        job = search.split("_")[0]
        counts[job] = counts.get(job, 0) + 1
    for job in run["jobs"]:
        assert counts[job.name] == run["result"].get(f"{job.name}_count"), job.name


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


@pytest.mark.parametrize("history", ["still", "pulse", "pulsing"])
def test_points_of_each_history(run, history):
    figures = run["result"].figures
    for job in run["jobs"]:
        if job.history == history:
            point = release_point(figures, job)
            assert point.history == history


def test_shortest_reset_needs_a_doubled_relaxed_skew(run):
    # at CLK and RESET_B 0.5 ns doubling the relaxed skew moved the shortest reset's
    # reference delay by 0.147 ps (extracted view, commit 1380e86), so its first pass is
    # a relaxed-skew miss that release_constraints runs again at twice the skew
    figures = run["result"].figures
    for job in run["jobs"]:
        if job.history == "shortest":
            with pytest.raises(RelaxedMiss) as missed:
                release_point(figures, job)
            assert missed.value.moved >= 0.1e-12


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
