import dataclasses
import json
import random
from types import SimpleNamespace

import pytest

from kisetta import common, kit, release
from kisetta import deck as decks
from kisetta.cells import DFRTP_4, DFXTP_1, CellError
from kisetta.common import FlowError
from kisetta.contour import RelaxedMiss, SearchError
from kisetta.deck import (INIT_GAP, INIT_HIGH, INIT_RAMP, DeckError, ramp, relaxed_skew, render,
                          template)
from kisetta.ngspice import RunError, run_deck
from kisetta.release import (HISTORIES, ReleaseDeck, ReleaseJob, ResetWidths, history_clock,
                             largest, release_constraints, release_decks, release_jobs,
                             release_point, release_rules, release_tables)
from test_deck import control_lines, declarations, job_sections, search_starts, vector_uses
from test_pulse import job_constants

CELL = "sky130_fd_sc_hd__dfrtp_4"
NETLIST = f"/nonexistent/{CELL}.spice"
PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
RULES = {"recovery": "capture", "removal": "block"}
WIDTHS = ResetWidths({0.01: 345.2e-12, 0.5: 763.8e-12, 1.5: 1856.6e-12}, "the test widths")
LETTERS = {"still": "s", "pulse": "p", "pulsing": "c", "shortest": "n"}
# clock pulses that each history runs while RESET_B is low
PULSES = {"still": 0, "pulse": 1, "pulsing": 4, "shortest": 0}
# the loading clock pulse ends here, and a fast pulse lasts this long
LOADED = 0.1e-9 + 2 * INIT_RAMP + INIT_HIGH
FAST_PULSE = 2 * INIT_RAMP + INIT_HIGH


def release_deck(**options):
    return ReleaseDeck(CELL, "tt", "plain", NETLIST, 1.8, 25, "tt", "/opt/pdk", "a_1108_47",
                       sides=(("D", 1),), **options)


def row_decks(clk=0.01, resets=(0.01, 0.5, 1.5)):
    """the decks of one CLK row, one for each group of histories that share a deck"""
    decks = []
    for _, _, jobs in release_jobs([(clk, reset) for reset in resets], RULES, WIDTHS):
        deck = release_deck()
        for job in jobs:
            deck.add(job)
        decks.append(deck)
    return decks


def row_texts(clk=0.01, resets=(0.01, 0.5, 1.5)):
    return [deck.text() for deck in row_decks(clk, resets)]


def row_sections(clk=0.01, resets=(0.01, 0.5, 1.5)):
    """the lines of every job of a CLK row, by job name"""
    sections = {}
    for text in row_texts(clk, resets):
        sections.update(job_sections(text))
    return sections


def text_of(texts, name):
    """the text of the deck that holds a job"""
    (text,) = [text for text in texts if f"\n* job {name}:" in text]
    return text


def constants(text, job):
    values = {}
    for line in job_constants(text, job):
        name, _, value = line[len("let "):].partition(" = ")
        values[name] = float(value)
    return values


# deck

def test_release_deck_text():
    text = row_texts()[0]
    assert "%{" not in text
    assert text.startswith(f"* kisetta {CELL} tt plain release search")
    lines = text.splitlines()
    assert f"xdut clk d rb 0 0 vpwr vpwr q {CELL}" in lines
    # D is held high by a DC source; CLK and the two ramps of RESET_B are rewritten
    # before every run
    assert "vd d 0 1.8" in lines
    assert "vclk clk 0 pwl(0 0 1n 0)" in lines
    assert "vrb1 rb rm pwl(0 0 1n 0)" in lines
    assert "vrb2 rm 0 pwl(0 0 1n 0)" in lines
    assert not any(line.startswith("vrb rb 0") for line in lines)
    # the slave latch starts high, the level that the loading pulse stores again
    assert ".nodeset v(xdut.a_1108_47)=1.8" in lines
    assert text.rstrip().endswith(".end")
    assert decks.ConstraintDeck.deck_template == "dff_constraint.sp"


@pytest.mark.parametrize("group", range(3))
def test_every_vector_declared_before_use(group):
    lines = control_lines(row_texts()[group])
    uses, measured = vector_uses(lines)
    declared = declarations(lines)
    undeclared = sorted({name for _, name in uses if name not in declared
                         and name not in measured and name != "time"})
    assert undeclared == []
    early = sorted({name for index, name in uses if name in declared and index < declared[name]})
    assert early == []


def test_dropped_release_declaration_is_found():
    dropped = ("let e_lead = 0", "let e_dep = 0", "let e_fa = 0", "let e_rbclk = 0")
    lines = [line for line in control_lines(row_texts()[0]) if line not in dropped]
    uses, _ = vector_uses(lines)
    declared = declarations(lines)
    assert {"e_lead", "e_dep", "e_fa", "e_rbclk"} <= {name for _, name in uses
                                                      if name not in declared}


def test_jobs_along_a_row():
    pairs = [(clk, reset) for clk in (0.5, 0.01) for reset in (1.5, 0.01, 0.5)]
    groups = release_jobs(pairs, RULES, WIDTHS)
    # one deck of each CLK row for each group of histories that share a reference delay
    assert [(clk, histories) for clk, histories, _ in groups] == [
        (0.01, ("still", "shortest")), (0.5, ("still", "shortest")), (0.01, ("pulse",)),
        (0.5, ("pulse",)), (0.01, ("pulsing",)), (0.5, ("pulsing",))]
    assert HISTORIES == ("still", "pulse", "pulsing", "shortest")
    assert all(job.history in histories for _, histories, jobs in groups for job in jobs)
    assert all(job.clk_slew == clk for clk, _, jobs in groups for job in jobs)
    found = sorted((job.kind, job.history, job.clk_slew, job.reset_slew)
                   for _, _, jobs in groups for job in jobs)
    assert found == sorted((kind, history, clk, reset) for kind in ("recovery", "removal")
                           for history in HISTORIES for clk, reset in pairs)
    names = [job.name for _, _, jobs in groups for job in jobs]
    assert len(set(names)) == len(names) == 48

    jobs = groups[1][2]
    assert [job.name for job in jobs] == [f"{kind}{letter}1_{column}" for column in range(3)
                                          for letter in "sn" for kind in ("rc", "rm")]
    assert [job.reset_slew for job in jobs[::4]] == [0.01, 0.5, 1.5]
    assert [job.history for job in jobs[:4]] == ["still", "still", "shortest", "shortest"]
    assert [job.kind for job in jobs[:4]] == ["recovery", "removal"] * 2
    assert [job.arc for job in jobs[:4]] == ["rise", "block"] * 2
    assert all(job.neighbour is None for job in jobs[:4])
    assert all(later.neighbour is earlier for earlier, later in zip(jobs, jobs[4:]))
    # each removal borrows its recovery's reference, and the shortest recovery the
    # still recovery's
    assert all(removal.twin is recovery for recovery, removal in zip(jobs[::2], jobs[1::2]))
    assert all(jobs[k].twin is None and jobs[k + 2].twin is jobs[k] for k in range(0, 12, 4))
    # only the shortest reset carries a pulse width, the written one at its RESET_B slew
    assert [job.mpw for job in jobs if job.history != "shortest"] == [None] * 6
    assert [job.mpw for job in jobs if job.history == "shortest"] == [
        pytest.approx(width, abs=1e-20) for width in (345.2e-12, 345.2e-12, 763.8e-12,
                                                      763.8e-12, 1856.6e-12, 1856.6e-12)]

    jobs = groups[3][2]
    assert [job.name for job in jobs] == [f"{kind}p1_{column}" for column in range(3)
                                          for kind in ("rc", "rm")]
    assert all(job.neighbour is None for job in jobs[:2])
    assert all(later.neighbour is earlier for earlier, later in zip(jobs, jobs[2:]))
    assert [job.twin for job in jobs[::2]] == [None] * 3
    assert all(removal.twin is recovery for recovery, removal in zip(jobs[::2], jobs[1::2]))
    assert [job.mpw for job in jobs] == [None] * 6


def test_jobs_after_some_histories():
    ((clk, histories, jobs),) = release_jobs([(0.01, 0.5)], RULES, WIDTHS,
                                             histories=("pulsing",))
    assert (clk, histories) == (0.01, ("pulsing",))
    assert [job.name for job in jobs] == ["rcc0_0", "rmc0_0"]
    # no width is read where no shortest reset is searched
    groups = release_jobs([(0.01, 0.5)], RULES, lambda slew: 1 / 0,
                          histories=("pulse", "still"))
    assert [histories for _, histories, _ in groups] == [("still",), ("pulse",)]
    assert [job.name for _, _, jobs in groups for job in jobs] == ["rcs0_0", "rms0_0",
                                                                   "rcp0_0", "rmp0_0"]
    assert [job.mpw for _, _, jobs in groups for job in jobs] == [None] * 4


@pytest.mark.parametrize("histories", [("shortest", "still"), ("still", "shortest"),
                                       ("shortest", "pulsing", "still")])
def test_the_still_reset_comes_first_in_its_deck(histories):
    (_, shared, jobs), *others = release_jobs([(0.01, 0.5)], RULES, WIDTHS,
                                              histories=histories)
    assert shared == ("still", "shortest")
    assert [job.name for job in jobs] == ["rcs0_0", "rms0_0", "rcn0_0", "rmn0_0"]
    assert jobs[2].twin is jobs[0] and jobs[3].twin is jobs[2]
    assert [shared for _, shared, _ in others] == [("pulsing",)] * ("pulsing" in histories)


@pytest.mark.parametrize("histories, message", [
    (("still", "held"), r"unknown reset histories \['held'\]"),
    (("Still",), r"unknown reset histories \['Still'\]"),
    ((), r"unknown reset histories \(none given\)"),
    (("shortest",), "needs the still reset in the same run"),
    (("shortest", "pulse", "pulsing"), "needs the still reset in the same run"),
])
@pytest.mark.parametrize("chain", [True, False])
def test_histories_that_cannot_be_searched(histories, message, chain):
    with pytest.raises(FlowError, match=message):
        release_jobs([(0.01, 0.5)], RULES, WIDTHS, histories=histories, chain=chain)


def test_scattered_pairs_in_one_deck_per_group():
    groups = release_jobs([(0.5, 0.5), (0.01, 1.5)], RULES, WIDTHS, chain=False)
    assert [(clk, histories) for clk, histories, _ in groups] == [
        (None, ("still", "shortest")), (None, ("pulse",)), (None, ("pulsing",))]
    jobs = groups[0][2]
    assert [job.name for job in jobs] == ["rcsx0", "rmsx0", "rcnx0", "rmnx0", "rcsx1",
                                          "rmsx1", "rcnx1", "rmnx1"]
    assert [job.name for job in groups[1][2]] == ["rcpx0", "rmpx0", "rcpx1", "rmpx1"]
    assert [job.name for job in groups[2][2]] == ["rccx0", "rmcx0", "rccx1", "rmcx1"]
    assert all(job.neighbour is None for _, _, jobs in groups for job in jobs)
    assert (jobs[4].clk_slew, jobs[4].reset_slew) == (0.01, 1.5)
    assert jobs[7].mpw == pytest.approx(1856.6e-12, abs=1e-20)
    assert jobs[2].twin is jobs[0] and jobs[6].twin is jobs[4]


def test_scattered_pairs_in_decks_of_at_most_four_pairs():
    pairs = [(0.01 * (n + 1), 0.02 * (n + 1)) for n in range(10)]
    groups = release_jobs(pairs, RULES, WIDTHS, chain=False)
    assert [(histories, len(jobs)) for _, histories, jobs in groups] == [
        (("still", "shortest"), 16), (("still", "shortest"), 16), (("still", "shortest"), 8),
        (("pulse",), 8), (("pulse",), 8), (("pulse",), 4),
        (("pulsing",), 8), (("pulsing",), 8), (("pulsing",), 4)]
    # every group spreads the same chunks of pairs over its decks
    assert [[job.name[3:] for job in jobs if job.kind == "recovery"][::len(histories)]
            for _, histories, jobs in groups] == 3 * [[f"x{n}" for n in range(start, end)]
                                                      for start, end in ((0, 4), (4, 8),
                                                                         (8, 10))]
    names = [job.name for _, _, jobs in groups for job in jobs]
    assert names[32:36] == ["rcsx8", "rmsx8", "rcnx8", "rmnx8"]
    assert names[40:42] == ["rcpx0", "rmpx0"] and names[-2:] == ["rccx9", "rmcx9"]
    assert all(job.twin is jobs[k - 1] for _, _, jobs in groups
               for k, job in enumerate(jobs) if job.kind == "removal")
    for _, _, jobs in groups:
        for k, job in enumerate(jobs):
            if (job.kind, job.history) == ("recovery", "shortest"):
                assert job.twin is jobs[k - 2] and job.twin.history == "still"
            elif job.kind == "recovery":
                assert job.twin is None


def test_search_brackets_along_the_row():
    starts = {}
    for text in row_texts():
        starts.update(search_starts(text))
    relaxed = "1.000000e-09"
    for letter in LETTERS.values():
        for kind in ("rc", "rm"):
            assert starts[f"{kind}{letter}0_0_skew"][:4] == (relaxed, f"-{relaxed}", relaxed,
                                                             f"-{relaxed}")
        # RESET_B ramps of 16.67 and 833.33 ps: a quarter of the step widens the 40 ps
        # half-width
        assert starts[f"rm{letter}0_1_skew"][:4] == (f"(r_rm{letter}0_0_skew) + 2.442e-10",
                                                     f"(r_rm{letter}0_0_skew) - 2.442e-10",
                                                     "1.333333e-09", "-1.333333e-09")
        line = (f"(r_rc{letter}0_1_skew + (r_rc{letter}0_1_skew - r_rc{letter}0_0_skew) "
                f"* 2.04082)")
        assert starts[f"rc{letter}0_2_skew"][:2] == (f"({line}) + 4.567e-10",
                                                     f"({line}) - 4.567e-10")
        assert starts[f"rc{letter}0_2_skew"][2:4] == ("3.000000e-09", "-3.000000e-09")


def search_lines(texts, search):
    lines = control_lines(text_of(texts, search.rsplit("_", 1)[0]))
    start = lines.index(f"* search {search}")
    return lines[start:lines.index(f'echo "{search}_width = $&b_width"', start)]


@pytest.mark.parametrize("search, setup, hold", [("rcs0_1_skew", "b_x", "0"),
                                                 ("rms0_1_skew", "0", "b_x"),
                                                 ("rcn0_1_skew", "b_x", "0"),
                                                 ("rmn0_1_skew", "0", "b_x")])
def test_recovery_sets_the_lead_and_removal_the_lag(search, setup, hold):
    lines = search_lines(row_texts(), search)
    assert lines.count(f"let e_ts = {setup}") == 1
    assert lines.count(f"let e_th = {hold}") == 1
    assert "let e_lead = e_ts - e_th" in lines


@pytest.mark.parametrize("search, judge", [("rcs0_1_skew", "rise"), ("rms0_1_skew", "block"),
                                           ("rcc0_1_skew", "rise"), ("rmc0_1_skew", "block")])
def test_each_rule_has_its_judge(search, judge):
    lines = search_lines(row_texts(), search)
    judged = [line.strip() for line in template(f"judge_{judge}.inc").template.splitlines()]
    first = lines.index(judged[0])
    assert lines[first:first + len(judged)] == judged
    other = "block" if judge == "rise" else "rise"
    assert template(f"judge_{other}.inc").template.splitlines()[0] not in lines


def test_removal_borrows_its_twins_reference():
    sections = row_sections()
    assert sorted(sections) == sorted(f"{kind}{letter}0_{column}" for kind in ("rc", "rm")
                                      for letter in "spcn" for column in range(3))
    for letter in "spc":
        for column in range(3):
            removal = [line.strip() for line in sections[f"rm{letter}0_{column}"]]
            assert f"let e_ref = r_rc{letter}0_{column}_ref" in removal
            assert not any(line.startswith("* reference delay") for line in removal)
            recovery = [line.strip() for line in sections[f"rc{letter}0_{column}"]]
            assert f"let e_ref = r_rc{letter}0_{column}_ref" in recovery
            references = [line for line in recovery if line.startswith("* reference delay")]
            assert references == [
                f"* reference delay rc{letter}0_{column}_ref with skews e_ts, e_th relaxed",
                f"* reference delay rc{letter}0_{column}_ref2 with skews e_ts, e_th relaxed"]
            relaxed = relaxed_skew(0.01, [0.01, 0.5, 1.5][column])
            at = recovery.index(references[1])
            assert recovery[at - 3:at] == [f"let e_ts = {2 * relaxed:.6e}", "let e_th = 0",
                                           "let e_settle = 3e-9"]


def test_shortest_reset_borrows_the_still_reference():
    texts = row_texts()
    sections = row_sections()
    for column in range(3):
        for kind in ("rc", "rm"):
            name = f"{kind}n0_{column}"
            lines = [line.strip() for line in sections[name]]
            assert [line for line in lines if line.startswith("let e_ref = ")] == [
                f"let e_ref = r_rcs0_{column}_ref"], name
            assert not any(line.startswith("* reference delay") for line in lines), name
            # the still recovery measures it earlier in the same deck
            text = text_of(texts, name)
            assert text.index(f"* reference delay rcs0_{column}_ref2 ") < text.index(
                f"* job {name}:")
    # no reference vector of the shortest reset is declared or read
    assert not any(f"rcn0_{column}_ref" in text for text in texts for column in range(3))


def test_owner_follows_the_twins():
    still = ReleaseJob("rcs0_0", "recovery", "capture", 0.01, 0.01)
    removal = ReleaseJob("rms0_0", "removal", "block", 0.01, 0.01, twin=still)
    shortest = ReleaseJob("rcn0_0", "recovery", "capture", 0.01, 0.01, twin=still,
                          history="shortest", mpw=345.2e-12)
    borrowed = ReleaseJob("rmn0_0", "removal", "block", 0.01, 0.01, twin=shortest,
                          history="shortest", mpw=345.2e-12)
    assert still.owner is still
    assert removal.owner is still and shortest.owner is still
    # two links away
    assert borrowed.owner is still and borrowed.twin is shortest
    deck = release_deck()
    for job in (still, removal, shortest, borrowed):
        deck.add(job)
    assert [job.owner.name for job in deck.jobs] == ["rcs0_0"] * 4


def test_every_job_counts_its_own_transients():
    sections = row_sections()
    assert len(sections) == 24
    for name, lines in sections.items():
        resets = [i for i, line in enumerate(lines) if line == "let e_count = 0"]
        trans = [i for i, line in enumerate(lines) if line.strip().startswith("tran ")]
        count = lines.index(f'echo "{name}_count = $&e_count"')
        assert len(resets) == 1 and resets[0] < trans[0] and trans[-1] < count, name


def test_every_transient_is_guarded():
    # after each transient of every job the deck reads the stored value as RESET_B starts
    # to fall, the assertion against the clock edge and RESET_B at the clock edge, and
    # after every history but the shortest the cleared value before the first edge
    guards = ["let e_tq0 = e_f0",
              "meas tran e_q0 find v(xdut.a_1108_47) at=$&e_tq0",
              "if abs(e_q0 - vdd) gt (0.1 * vdd)",
              "if e_fa ge e_tclk",
              "meas tran e_rbclk find v(rb) at=$&e_tclk",
              "if (e_lead lt 0) * (e_rbclk gt (0.5 * vdd))",
              "if e_short lt 0.5",
              "meas tran e_q0 find v(xdut.a_1108_47) at=$&e_tq0",
              "if abs(e_q0 - e_rail) gt (0.1 * vdd)"]
    sections = row_sections()
    assert len(sections) == 24
    for name, lines in sections.items():
        lines = [line.strip() for line in lines]
        trans = [i for i, line in enumerate(lines) if line.startswith("tran ")]
        for start, end in zip(trans, trans[1:] + [len(lines)]):
            found = [line for line in lines[start:end] if line in guards]
            assert found == guards, (name, start)


def test_refused_jobs():
    deck = release_deck()
    recovery = deck.add(ReleaseJob("rcs0_0", "recovery", "capture", 0.01, 0.01))
    with pytest.raises(DeckError, match="appears twice"):
        deck.add(ReleaseJob("rcs0_0", "recovery", "capture", 0.01, 0.01))
    with pytest.raises(DeckError, match="unknown release arc 'hold'"):
        deck.add(ReleaseJob("h00", "hold", "capture", 0.01, 0.01))
    with pytest.raises(DeckError, match="rule 'latch'"):
        deck.add(ReleaseJob("rcs0_1", "recovery", "latch", 0.01, 0.01))
    with pytest.raises(DeckError, match="reset history 'held'"):
        deck.add(ReleaseJob("rch0_0", "recovery", "capture", 0.01, 0.01, history="held"))
    with pytest.raises(DeckError, match="needs its recovery twin"):
        deck.add(ReleaseJob("rms0_0", "removal", "block", 0.01, 0.01))
    stranger = ReleaseJob("rcs9_9", "recovery", "capture", 0.01, 0.01)
    with pytest.raises(DeckError, match="needs its recovery twin"):
        deck.add(ReleaseJob("rms0_0", "removal", "block", 0.01, 0.01, twin=stranger))
    for clk, reset, history in ((0.01, 0.5, "still"), (0.5, 0.01, "still"),
                                (0.01, 0.01, "pulse")):
        with pytest.raises(DeckError, match="differ in slews or history"):
            deck.add(ReleaseJob("rms0_0", "removal", "block", clk, reset, twin=recovery,
                                history=history))
    deck.add(ReleaseJob("rms0_0", "removal", "block", 0.01, 0.01, twin=recovery))


MPW = 345.2e-12


def still_deck():
    """a deck of the still recovery and removal and a pulse recovery at CLK and RESET_B
    0.01 ns, and still recoveries at RESET_B 0.5 ns and at CLK 0.5 ns"""
    deck = release_deck()
    still = deck.add(ReleaseJob("rcs0_0", "recovery", "capture", 0.01, 0.01))
    deck.add(ReleaseJob("rms0_0", "removal", "block", 0.01, 0.01, twin=still))
    deck.add(ReleaseJob("rcp0_0", "recovery", "capture", 0.01, 0.01, history="pulse"))
    deck.add(ReleaseJob("rcs0_1", "recovery", "capture", 0.01, 0.5))
    deck.add(ReleaseJob("rcs1_0", "recovery", "capture", 0.5, 0.01))
    return deck, {job.name: job for job in deck.jobs}


def shortest(name="rcn0_0", kind="recovery", twin=None, clk=0.01, reset=0.01):
    rule = "capture" if kind == "recovery" else "block"
    return ReleaseJob(name, kind, rule, clk, reset, twin=twin, history="shortest", mpw=MPW)


def test_shortest_jobs_with_their_twins_are_added():
    deck, jobs = still_deck()
    recovery = deck.add(shortest(twin=jobs["rcs0_0"]))
    deck.add(shortest("rmn0_0", "removal", twin=recovery))
    assert [job.name for job in deck.jobs][-2:] == ["rcn0_0", "rmn0_0"]
    assert "let e_ref = r_rcs0_0_ref" in job_sections(deck.text())["rmn0_0"]


def test_shortest_recovery_without_a_twin_is_refused():
    deck, _ = still_deck()
    with pytest.raises(DeckError, match="recovery job rcn0_0 after the shortest reset must "
                                        "borrow its reference delay"):
        deck.add(shortest())


@pytest.mark.parametrize("history", ["still", "pulse", "pulsing"])
def test_other_recovery_with_a_twin_is_refused(history):
    deck, jobs = still_deck()
    with pytest.raises(DeckError, match=f"recovery job rc90_0 after the {history} reset must "
                                        f"measure its reference delay"):
        deck.add(ReleaseJob("rc90_0", "recovery", "capture", 0.01, 0.01, history=history,
                            twin=jobs["rcs0_0"]))


@pytest.mark.parametrize("twin", ["absent", "copy", "self", "removal"])
def test_shortest_recovery_needs_its_twin_earlier_in_the_deck(twin):
    deck, jobs = still_deck()
    job = shortest()
    # a still recovery at the same pair that the deck does not hold, an equal copy of
    # the one it holds, the job itself, and the still removal
    job.twin = {"absent": ReleaseJob("rcs9_9", "recovery", "capture", 0.01, 0.01),
                "copy": dataclasses.replace(jobs["rcs0_0"]), "self": job,
                "removal": jobs["rms0_0"]}[twin]
    with pytest.raises(DeckError, match="job rcn0_0 needs its recovery twin earlier in the "
                                        "deck"):
        deck.add(job)


@pytest.mark.parametrize("twin", ["rcs0_1", "rcs1_0", "rcp0_0", "rcn0_1"])
def test_shortest_recovery_twin_at_other_slews_or_history_is_refused(twin):
    # the RESET_B slew, the CLK slew, the pulse history, and a shortest recovery
    deck, jobs = still_deck()
    jobs["rcn0_1"] = deck.add(shortest("rcn0_1", twin=jobs["rcs0_0"]))
    with pytest.raises(DeckError, match=f"job rcn0_0 and its twin {twin} differ in slews or "
                                        f"history"):
        deck.add(shortest(twin=jobs[twin]))


def test_shortest_removal_twin_is_the_shortest_recovery():
    deck, jobs = still_deck()
    with pytest.raises(DeckError, match="job rmn0_0 and its twin rcs0_0 differ in slews or "
                                        "history"):
        deck.add(shortest("rmn0_0", "removal", twin=jobs["rcs0_0"]))
    recovery = deck.add(shortest(twin=jobs["rcs0_0"]))
    with pytest.raises(DeckError, match="job rmn0_1 and its twin rcn0_0 differ in slews or "
                                        "history"):
        deck.add(shortest("rmn0_1", "removal", twin=recovery, reset=0.5))
    with pytest.raises(DeckError, match="removal job rmn0_0 needs its recovery twin"):
        deck.add(shortest("rmn0_0", "removal"))


@pytest.mark.parametrize("mpw", [None, 0.0, -1e-12, float("nan")])
def test_shortest_reset_without_a_width_is_refused(mpw):
    with pytest.raises(DeckError, match="needs the written RESET_B pulse width"):
        release_deck().add(ReleaseJob("rcn0_0", "recovery", "capture", 0.01, 0.01,
                                      history="shortest", mpw=mpw))


def test_deck_without_jobs():
    with pytest.raises(DeckError, match="at least one job"):
        release_deck().text()


# the reset histories

def test_history_clock():
    end = 2e-9
    edges, still = history_clock("still", end)
    assert edges == []
    # the still clock waits as long as the one pulse takes
    assert still == pytest.approx(end + INIT_GAP + FAST_PULSE + INIT_GAP)
    edges, start = history_clock("pulse", end)
    assert edges == [(pytest.approx(end + INIT_GAP), pytest.approx(end + INIT_GAP + FAST_PULSE))]
    assert start == still
    edges, start = history_clock("pulsing", end)
    period = FAST_PULSE + INIT_GAP
    assert edges == [(pytest.approx(end + INIT_GAP + n * period),
                      pytest.approx(end + INIT_GAP + n * period + FAST_PULSE))
                     for n in range(4)]
    assert start == pytest.approx(edges[-1][1] + INIT_GAP)
    assert history_clock("shortest", end)[0] == []
    with pytest.raises(DeckError, match="unknown reset history 'held'"):
        history_clock("held", end)


def clock_points(lines):
    """the fixed points of the CLK wave before the judged edge, from a job's alter lines"""
    (line,) = {line.strip() for line in lines if line.strip().startswith("alter @vclk[pwl]")}
    words = line.split("[", 2)[2].split("$&e_c0")[0].split()
    return [(float(time), level) for time, level in zip(words[0::2], words[1::2])]


def test_each_history_in_its_job_constants():
    texts = row_texts(resets=(0.5,))
    sections = row_sections(resets=(0.5,))
    rh = ramp(0.5) / 2
    # RESET_B falls a gap after the loading pulse and stays low through the history
    assertion = LOADED + INIT_GAP + rh
    for history, letter in LETTERS.items():
        for kind in ("rc", "rm"):
            name = f"{kind}{letter}0_0"
            values = constants(text_of(texts, name), name)
            assert values["e_ch"] == pytest.approx(ramp(0.01) / 2)
            assert values["e_rh"] == pytest.approx(rh)
            assert (values["e_rail"], values["e_half"]) == (0.0, 0.9)
            points = clock_points(sections[name])
            rises = [time for (time, level), (_, after) in zip(points, points[1:])
                     if (level, after) == ("0", "$&vdd")]
            assert len(rises) == 1 + PULSES[history], name
            if history == "shortest":
                assert (values["e_short"], values["e_assert"]) == (1.0, -1.0)
                assert values["e_mpw"] == pytest.approx(763.8e-12, abs=1e-20)
                # the first judged edge may come as early as one width past the
                # assertion, which then falls a gap after the loading pulse
                assert values["e_t0"] == pytest.approx(LOADED + INIT_GAP + 763.8e-12 + rh)
                continue
            assert (values["e_short"], values["e_mpw"]) == (0.0, 0.0)
            assert values["e_assert"] == pytest.approx(assertion)
            # every pulse of the history runs after RESET_B has fallen, and the first
            # judged edge comes a gap after the last
            assert all(rise >= assertion + rh + INIT_GAP - 1e-15 for rise in rises[1:])
            if PULSES[history]:
                assert values["e_t0"] == pytest.approx(points[-1][0] + INIT_GAP)
    still = constants(texts[0], "rcs0_0")["e_t0"]
    assert still == pytest.approx(assertion + rh + 2 * INIT_GAP + FAST_PULSE)
    assert constants(texts[1], "rcp0_0")["e_t0"] == still


# stimulus

def stimulus_run(folder, job, leads, gain=1.0, offset=0.0, changes=None):
    """for each pair of skews, e_t0 and the 50% crossings of the judged CLK edge and of
    RESET_B's fall and rise after it, RESET_B at the 50% point of each clock pulse of the
    history, and the start of the judged edges after e_t0, with resistors in place of the
    cell; the stored-value net follows RESET_B, times gain plus offset"""
    deck = release_deck()
    # the jobs whose reference it borrows come first
    earlier, twin = [], job.twin
    while twin is not None:
        earlier.insert(0, twin)
        twin = twin.twin
    for added in earlier + [job]:
        deck.add(added)
    text = deck.text()
    clock = deck._clock_points(job)[0]
    pulses = PULSES[job.history]
    wiring = [line for line in template("dff_release.sp").template.splitlines()
              if line.split()[:1] in (["vclk"], ["vrb1"], ["vrb2"])]
    assert len(wiring) == 3
    values = {**constants(text, job.name), **(changes or {})}
    runs = []
    for number, (setup, hold) in enumerate(leads):
        runs += [f"let e_ts = {setup:.6e}", f"let e_th = {hold:.6e}",
                 render("release.inc", search=f"w{number}", tstep=decks.TSTEP, state_net="x",
                        clock=clock),
                 f"meas tran w_clk when v(clk)=0.9 rise={pulses + 2}",
                 "meas tran w_fall when v(rb)=0.9 fall=1",
                 "meas tran w_rise when v(rb)=0.9 rise=1",
                 "let w_start = e_c0",
                 "if e_r0 lt w_start",
                 "  let w_start = e_r0",
                 "end",
                 "let w_start = w_start - e_t0",
                 # times from e_t0, because echo prints six digits
                 "let w_clk = w_clk - e_t0", "let w_fall = w_fall - e_t0",
                 "let w_rise = w_rise - e_t0",
                 f'echo "clk{number} = $&w_clk"', f'echo "fall{number} = $&w_fall"',
                 f'echo "rise{number} = $&w_rise"', f'echo "start{number} = $&w_start"',
                 f'echo "origin{number} = $&e_t0"']
        for k in range(pulses):
            runs += [f"meas tran w_p{k} when v(clk)=0.9 rise={k + 2}",
                     f"meas tran w_low{k} find v(rb) at=$&w_p{k}",
                     f'echo "low{number}_{k} = $&w_low{k}"']
        runs.append("destroy all")
    control = "\n".join([f"let {name} = 0" for name in deck.vectors]
                        + ["let w_start = 0", "let vdd = 1.8", f"let tmax = {decks.TMAX:.3e}",
                           "let e_settle = 0.3e-9"]
                        + [f"let {name} = {value:.9e}" for name, value in values.items()]
                        + runs)
    # the stored-value net is node x of a stub in place of the cell
    bench = "\n".join(["* release stimulus on resistors", *wiring, "rclk clk 0 1k",
                       "rrb rb 0 1k", ".subckt stub r", f"ex x y r 0 {gain:g}",
                       f"vy y 0 {offset:g}", "rx x 0 1k", ".ends", "xdut rb stub",
                       ".control", "set noaskquit", "set num_threads=1", control,
                       'echo "kisetta_done"', ".endc", ".end", ""])
    result = run_deck(bench, folder, use_cache=False)
    return [{name: result.get(f"{name}{n}") for name in ("clk", "fall", "rise", "start",
                                                           "origin")}
            | {"low": [result.get(f"low{n}_{k}") for k in range(pulses)]}
            for n in range(len(leads))]


def pair_jobs(clk, reset, history):
    """the jobs of one history at one pair, after those of the still reset where the
    history borrows its reference delay"""
    histories = ("still", history) if history == "shortest" else (history,)
    ((_, _, jobs),) = release_jobs([(clk, reset)], RULES, WIDTHS, histories=histories)
    return jobs


def single_job(history, clk_slew, reset_slew, kind="recovery"):
    (job,) = [job for job in pair_jobs(clk_slew, reset_slew, history)
              if (job.kind, job.history) == (kind, history)]
    return job


LEADS = [(1e-9, 0), (50e-12, 0), (-200e-12, 0), (0, 300e-12), (0, -40e-12), (0, 2e-9)]


@pytest.mark.parametrize("history", HISTORIES)
@pytest.mark.parametrize("clk_slew, reset_slew", [(0.01, 0.01), (1.5, 0.5), (0.25, 1.5)])
def test_release_lead_between_the_50_percent_points(tmp_path, history, clk_slew, reset_slew):
    job = single_job(history, clk_slew, reset_slew)
    runs = stimulus_run(tmp_path, job, LEADS)
    for (setup, hold), run in zip(LEADS, runs):
        assert run["rise"] - run["clk"] == pytest.approx(hold - setup, abs=0.05e-12)
        # both edges start 10 ps after e_t0
        assert run["start"] == pytest.approx(1e-11, abs=1e-15), (setup, hold)
        # RESET_B is low at every clock pulse of the history
        assert run["low"] == [pytest.approx(0.0, abs=1e-9)] * PULSES[history]
        if history == "shortest":
            # asserted one written width before the earlier of the release and the clock
            assert run["fall"] == pytest.approx(min(run["clk"], run["rise"]) - job.mpw,
                                                abs=0.05e-12), (setup, hold)
        else:
            assert run["fall"] + run["origin"] == pytest.approx(
                LOADED + INIT_GAP + ramp(reset_slew) / 2, abs=0.05e-12)


@pytest.mark.parametrize("gain", [1.09, 0.91])
def test_stored_value_just_inside_its_band(tmp_path, gain):
    assert len(stimulus_run(tmp_path, single_job("still", 0.01, 0.01), LEADS[:1],
                            gain=gain)) == 1


@pytest.mark.parametrize("gain", [1.11, 0.89])
def test_stored_value_outside_its_band_stops_the_deck(tmp_path, gain):
    with pytest.raises(RunError, match="stored-value net holds .* when RESET_B starts to fall, "
                                       "not the stored 1.8 V"):
        stimulus_run(tmp_path, single_job("pulse", 0.01, 0.01), LEADS[:1], gain=gain)


@pytest.mark.parametrize("level", [0.09 * 1.8, -0.09 * 1.8])
def test_q_just_inside_the_cleared_band(tmp_path, level):
    assert len(stimulus_run(tmp_path, single_job("still", 0.01, 0.01), LEADS[:1],
                            gain=1 - level / 1.8, offset=level)) == 1


@pytest.mark.parametrize("level", [0.11 * 1.8, -0.11 * 1.8])
def test_q_outside_the_cleared_band_stops_the_deck(tmp_path, level):
    with pytest.raises(RunError, match="stored-value net holds .* before the first edge, not "
                                       "the cleared"):
        stimulus_run(tmp_path, single_job("pulsing", 0.01, 0.01), LEADS[:1],
                     gain=1 - level / 1.8, offset=level)


def test_shortest_reset_is_not_held_to_the_cleared_band(tmp_path):
    level = 0.11 * 1.8
    assert len(stimulus_run(tmp_path, single_job("shortest", 0.01, 0.01), LEADS[:1],
                            gain=1 - level / 1.8, offset=level)) == 1


# at a RESET_B slew of 0.6 ns (ramps of 1 ns) and a release 100 ps after the clock, RESET_B
# stands at 1 - (width + 100 ps) / 1 ns of the swing at the clock edge
@pytest.mark.parametrize("width", [410e-12, 500e-12])
def test_reset_just_below_half_swing_at_the_clock_edge(tmp_path, width):
    job = single_job("shortest", 0.01, 0.6)
    assert len(stimulus_run(tmp_path, job, [(0, 100e-12)], changes={"e_mpw": width})) == 1


@pytest.mark.parametrize("width", [390e-12, 100e-12])
def test_reset_above_half_swing_at_the_clock_edge_stops_the_deck(tmp_path, width):
    job = single_job("shortest", 0.01, 0.6)
    with pytest.raises(RunError, match="RESET_B is at .* V at the clock edge, before its "
                                       "release"):
        stimulus_run(tmp_path, job, [(0, 100e-12)], changes={"e_mpw": width})


def test_reset_above_half_swing_is_allowed_after_the_release(tmp_path):
    # a release 100 ps before the clock edge leaves RESET_B at 60% of the swing there
    job = single_job("shortest", 0.01, 0.6)
    assert len(stimulus_run(tmp_path, job, [(100e-12, 0)], changes={"e_mpw": 600e-12})) == 1


def test_assertion_at_the_clock_edge_stops_the_deck(tmp_path):
    # a release 1 ns after the clock edge: asserted 5 ps before the edge, RESET_B is just
    # below half swing there; asserted at the edge, the deck stops
    job = single_job("shortest", 0.01, 0.6)
    assert len(stimulus_run(tmp_path, job, [(0, 1e-9)], changes={"e_mpw": 5e-12})) == 1
    with pytest.raises(RunError, match="RESET_B is asserted at .*, after the clock edge at"):
        stimulus_run(tmp_path, job, [(0, 1e-9)], changes={"e_mpw": 0.0})


def test_assertion_after_the_clock_edge_stops_the_deck(tmp_path):
    job = single_job("still", 0.01, 0.6)
    deck = release_deck()
    deck.add(job)
    start = constants(deck.text(), job.name)["e_t0"]
    # the clock edge comes 18.3 ps after e_t0 and the release 1 ns after it, so an
    # assertion 250 ps after e_t0 starts to fall while RESET_B is still high
    with pytest.raises(RunError, match="RESET_B is asserted at .*, after the clock edge at"):
        stimulus_run(tmp_path, job, [(0, 1e-9)], changes={"e_assert": start + 0.25e-9})


# figures

REC, REM = "rcs0_0", "rms0_0"


def recovery_and_removal(clk=0.01, reset=0.5, history="still"):
    """the recovery and the removal that borrows its reference, after one history"""
    return [job for job in pair_jobs(clk, reset, history) if job.history == history]


def search_figures(search, passing, failing, width=None, valid=1):
    width = abs(passing - failing) if width is None else width
    return {f"{search}_pass": passing, f"{search}_fail": failing, f"{search}_valid": valid,
            f"{search}_misses": 0, f"{search}_steps": 9, f"{search}_width": width}


def figures(recovery=-176e-12, removal=212e-12, reference=370.55e-12, doubled=370.56e-12,
            rec=REC, rem=REM):
    values = {f"{rec}_ref": reference, f"{rec}_ref2": doubled, f"{rec}_count": 14,
              f"{rem}_count": 24}
    values.update(search_figures(f"{rec}_skew", recovery, recovery - 0.08e-12))
    values.update(search_figures(f"{rem}_skew", removal, removal - 0.09e-12))
    return values


def test_points_from_the_figures():
    recovery, removal = recovery_and_removal()
    first = release_point(figures(), recovery)
    second = release_point(list(figures().items()), removal)
    assert (first.kind, first.value, first.transients) == ("recovery", -176e-12, 14)
    assert (second.kind, second.value, second.transients) == ("removal", 212e-12, 24)
    assert first.history == second.history == "still"
    assert second.reference == first.reference == 370.55e-12
    assert second.reference_doubled == 370.56e-12
    assert (second.clk_slew, second.reset_slew) == (0.01, 0.5)
    assert second.search.failing == 212e-12 - 0.09e-12


def shortest_figures(reference=370.55e-12, doubled=370.56e-12):
    """figures of a deck of the still and the shortest reset at CLK 0.01 ns, RESET_B
    0.5 ns, where only the still recovery measures the reference delay"""
    values = figures(reference=reference, doubled=doubled)
    values.update({"rcn0_0_count": 12, "rmn0_0_count": 22})
    values.update(search_figures("rcn0_0_skew", -150e-12, -150.08e-12))
    values.update(search_figures("rmn0_0_skew", 230e-12, 230e-12 - 0.09e-12))
    return values


def test_points_carry_their_history():
    still, _, recovery, removal = pair_jobs(0.01, 0.5, "shortest")
    values = shortest_figures()
    first = release_point(values, recovery)
    second = release_point(values, removal)
    assert (first.history, first.value, first.transients) == ("shortest", -150e-12, 12)
    assert (second.history, second.value, second.transients) == ("shortest", 230e-12, 22)
    assert (first.job, second.job) == ("rcn0_0", "rmn0_0")
    # a still job does not read the shortest reset's figures
    with pytest.raises(SearchError, match=f"{REC}_ref is missing"):
        release_point(figures(rec="rcn0_0", rem="rmn0_0"), still)


def test_shortest_jobs_read_the_still_reference():
    jobs = pair_jobs(0.01, 0.5, "shortest")
    assert [job.name for job in jobs] == ["rcs0_0", "rms0_0", "rcn0_0", "rmn0_0"]
    values = shortest_figures()
    # figures under the shortest jobs' own names, far apart, are not read
    values.update({"rcn0_0_ref": 300e-12, "rcn0_0_ref2": 310e-12, "rmn0_0_ref": -1.0,
                   "rmn0_0_ref2": float("nan")})
    for job in jobs:
        point = release_point(values, job)
        assert (point.reference, point.reference_doubled) == (370.55e-12, 370.56e-12), job.name
    del values[f"{REC}_ref2"]
    for job in jobs:
        with pytest.raises(SearchError, match=f"{REC}_ref2 is missing"):
            release_point(values, job)


@pytest.mark.parametrize("moved, ok", [(0.099e-12, True), (0.101e-12, False)])
def test_a_moved_still_reference_fails_the_shortest_jobs(moved, ok):
    values = shortest_figures(reference=370e-12, doubled=370e-12 + moved)
    for job in pair_jobs(0.01, 0.5, "shortest"):
        if ok:
            assert release_point(values, job).reference_doubled == 370e-12 + moved
        else:
            with pytest.raises(RelaxedMiss, match=f"{REC}: doubling the relaxed skew moved "
                                                  f"the reference delay by 0.101 ps"):
                release_point(values, job)


def test_removal_reads_only_its_twins_reference():
    _, removal = recovery_and_removal()
    values = figures()
    values[f"{REM}_ref"] = -1.0
    assert release_point(values, removal).reference == 370.55e-12
    del values[f"{REC}_ref2"]
    with pytest.raises(SearchError, match=f"{REC}_ref2 is missing"):
        release_point(values, removal)


@pytest.mark.parametrize("moved, ok", [(0.099e-12, True), (0.101e-12, False)])
def test_doubled_reference_either_side_of_its_bound(moved, ok):
    for job in recovery_and_removal():
        values = figures(reference=370e-12, doubled=370e-12 + moved)
        if ok:
            release_point(values, job)
        else:
            with pytest.raises(SearchError, match="doubling the relaxed skew"):
                release_point(values, job)


@pytest.mark.parametrize("name", [f"{REC}_skew_pass", f"{REM}_skew_width", f"{REM}_count",
                                  f"{REC}_ref"])
def test_missing_figure(name):
    values = figures()
    del values[name]
    recovery, removal = recovery_and_removal()
    job = recovery if name.startswith(REC) else removal
    with pytest.raises(SearchError, match=f"{name} is missing"):
        release_point(values, job)


def test_bracket_never_valid_or_too_wide():
    recovery, removal = recovery_and_removal()
    values = figures()
    values.update(search_figures(f"{REC}_skew", -176e-12, -176.08e-12, valid=0))
    with pytest.raises(SearchError, match="never valid"):
        release_point(values, recovery)
    values.update(search_figures(f"{REM}_skew", 212e-12, 211.89e-12))
    with pytest.raises(SearchError, match="wider than 0.1 ps"):
        release_point(values, removal)


@pytest.mark.parametrize("value, ok", [(1.3333e-9, True), (1.3334e-9, False),
                                       (-1.3333e-9, True), (-1.33334e-9, False)])
def test_value_inside_the_relaxed_skew(value, ok):
    # relaxed skew at RESET_B 0.5 ns is 1.333333 ns
    for job in recovery_and_removal():
        values = figures()
        values.update(search_figures(f"{job.name}_skew", value, value - 0.05e-12))
        if ok:
            assert release_point(values, job).value == value
        else:
            with pytest.raises(SearchError, match="outside the relaxed skew"):
                release_point(values, job)


# tables

def grid_points(history="still"):
    points = []
    for kind, sign in (("recovery", -1), ("removal", 1)):
        for row, clk in enumerate([0.01, 0.5, 1.5]):
            for column, reset in enumerate([0.01, 0.5, 1.5]):
                value = sign * (100 + 10 * row + column) * 1e-12
                points.append({"kind": kind, "history": history, "clk_slew": clk,
                               "reset_slew": reset, "value": value})
    return points


def test_tables_rows_of_clk_by_columns_of_reset():
    tables = release_tables(grid_points())
    assert sorted(tables) == ["recovery", "removal"]
    removal = tables["removal"]
    assert removal["index_1"] == removal["index_2"] == [0.01, 0.5, 1.5]
    assert removal["rise_constraint"] == [[pytest.approx(v) for v in row] for row in
                                          [[0.1, 0.101, 0.102], [0.11, 0.111, 0.112],
                                           [0.12, 0.121, 0.122]]]
    assert tables["recovery"]["rise_constraint"][2][0] == pytest.approx(-0.12)


def test_tables_do_not_depend_on_the_point_order():
    points = grid_points() + grid_points("pulsing")
    shuffled = points[::-1]
    random.Random(7).shuffle(shuffled)
    assert release_tables(shuffled) == release_tables(points)


def test_tables_refuse_a_missing_or_repeated_point():
    points = grid_points()
    with pytest.raises(SearchError, match="no removal point at CLK 0.5 ns, RESET_B 1.5 ns"):
        release_tables([p for p in points if (p["kind"], p["clk_slew"], p["reset_slew"])
                        != ("removal", 0.5, 1.5)])
    with pytest.raises(SearchError, match="removal after the still reset at CLK 0.01 ns, "
                                          "RESET_B 0.01 ns appears twice"):
        release_tables(points + [dict(points[9])])


def test_a_point_without_its_history_is_refused():
    points = grid_points()
    del points[3]["history"]
    with pytest.raises(KeyError, match="history"):
        largest(points)


@pytest.mark.parametrize("written", HISTORIES)
@pytest.mark.parametrize("order", [1, -1])
def test_written_value_is_the_largest_over_the_histories(written, order):
    recovery = {"still": -207e-12, "pulse": -190e-12, "pulsing": -188.6e-12,
                "shortest": -195e-12, written: -176e-12}
    removal = {"still": 550.8e-12, "pulse": 467.7e-12, "pulsing": 462.5e-12,
               "shortest": 500e-12, written: 560e-12}
    points = [{"kind": kind, "history": history, "clk_slew": 0.01, "reset_slew": 0.01,
               "value": value} for kind, values in (("recovery", recovery),
                                                    ("removal", removal))
              for history, value in values.items()][::order]
    found = largest(points)
    assert found[("recovery", 0.01, 0.01)]["history"] == written
    assert found[("removal", 0.01, 0.01)]["history"] == written
    tables = release_tables(points)
    assert tables["recovery"]["rise_constraint"] == [[pytest.approx(-0.176)]]
    assert tables["removal"]["rise_constraint"] == [[pytest.approx(0.56)]]


# the written RESET_B pulse widths that place the shortest reset

def test_reset_widths_on_the_points_and_between_them():
    widths = ResetWidths({1.5: 1856.6e-12, 0.01: 345.2e-12, 0.5: 763.8e-12}, "the table")
    assert widths(0.01) == pytest.approx(345.2e-12, abs=1e-20)
    assert widths(0.5) == pytest.approx(763.8e-12, abs=1e-20)
    assert widths(1.5) == pytest.approx(1856.6e-12, abs=1e-20)
    # a straight line between the points around the slew, in the first and last interval
    assert widths(0.255) == pytest.approx((345.2 + (763.8 - 345.2) * 0.245 / 0.49) * 1e-12,
                                          abs=1e-16)
    assert widths(1.0) == pytest.approx((763.8 + 1856.6) / 2 * 1e-12, abs=1e-20)
    # read with the axis in any order
    assert ResetWidths({0.5: 763.8e-12, 0.01: 345.2e-12}, "two")(0.255) == widths(0.255)


def test_reset_widths_keep_four_decimals_of_ps():
    widths = ResetWidths({0.01: 345.20004e-12, 1.5: 1856.60006e-12}, "the table")
    assert widths.points == [(0.01, 345.2), (1.5, 1856.6001)]
    assert widths(0.01) == pytest.approx(345.2e-12, abs=1e-20)
    # 345.2 + 1511.4001 * 0.49 / 1.49 ps is 842.23762 ps, kept as 842.2376 ps
    assert widths(0.5) == pytest.approx(842.2376e-12, abs=1e-20)


@pytest.mark.parametrize("slew, ok", [(1.5 + 0.9e-9, True), (1.5 + 1.1e-9, False),
                                      (0.01 - 0.9e-9, True), (0.01 - 1.1e-9, False),
                                      (2.0, False), (0.0, False)])
def test_reset_widths_outside_their_range(slew, ok):
    widths = ResetWidths({0.01: 345.2e-12, 1.5: 1856.6e-12}, "the table")
    if ok:
        assert 345.2e-12 - 1e-20 <= widths(slew) <= 1856.6e-12 + 1e-20
    else:
        with pytest.raises(FlowError, match=f"RESET_B slew {slew} ns lies outside the pulse "
                                            r"widths of the table \(0.01 to 1.5 ns\)"):
            widths(slew)


@pytest.mark.parametrize("given, message", [
    ({}, "holds 0 RESET_B pulse widths"),
    ({0.5: 763.8e-12}, "holds 1 RESET_B pulse widths"),
    ({0.01: 0.0, 1.5: 1856.6e-12}, "not positive"),
    ({0.01: 345.2e-12, 1.5: -1e-12}, "not positive"),
    # below the kept decimals a width is zero
    ({0.01: 0.00004e-12, 1.5: 1856.6e-12}, "not positive"),
    ({0.01: float("nan"), 1.5: 1856.6e-12}, "not positive"),
])
def test_reset_widths_refused(given, message):
    with pytest.raises(FlowError, match=message):
        ResetWidths(given, "the table")


@pytest.mark.parametrize("order", [1, -1])
def test_reset_widths_from_points_take_the_larger(order):
    points = [{"clk_slew": 0.01, "width": 340.1e-12, "state": [["CLK", 0], ["D", 1]]},
              {"clk_slew": 0.01, "width": 345.2e-12, "state": [["CLK", 1], ["D", 1]]},
              {"clk_slew": 1.5, "width": 1856.6e-12, "state": [["CLK", 0], ["D", 1]]},
              {"clk_slew": 1.5, "width": 1801.0e-12, "state": [["CLK", 1], ["D", 1]]}][::order]
    widths = ResetWidths.from_points(points, "results")
    assert widths(0.01) == pytest.approx(345.2e-12, abs=1e-20)
    assert widths(1.5) == pytest.approx(1856.6e-12, abs=1e-20)


# cell facts

def test_rules_from_the_cell_table():
    assert release_rules(DFRTP_4) == (RULES, (("D", 1),))
    with pytest.raises(CellError, match="no constrained arc recovery"):
        release_rules(DFXTP_1)


def changed_arc(name, **changes):
    arcs = tuple(dataclasses.replace(arc, **changes) if arc.name == name else arc
                 for arc in DFRTP_4.constraints)
    return dataclasses.replace(DFRTP_4, constraints=arcs)


@pytest.mark.parametrize("name, changes, message", [
    ("removal", {"sides": (("D", 0),)}, "different side inputs"),
    ("removal", {"rule": "latch"}, "rule 'latch' has no judge"),
    ("recovery", {"pin": "D"}, "runs from CLK to D"),
])
def test_release_arcs_that_the_decks_cannot_run(name, changes, message):
    with pytest.raises(FlowError, match=message):
        release_rules(changed_arc(name, **changes))


# the stage, with the run replaced by printed figures

PAIRS = [(0.01, 0.01), (0.01, 0.5), (0.5, 0.01), (0.5, 0.5)]


def printed_figures(text, changed=None):
    """figures of every job of a deck as a finished run prints them, with some changed;
    the reference delays only of the jobs that run them"""
    values = {}
    for line in text.splitlines():
        if not line.startswith("* job "):
            continue
        name = line.split()[2].rstrip(":")
        if f"* reference delay {name}_ref " in text:
            values.update({f"{name}_ref": 370.55e-12, f"{name}_ref2": 370.56e-12})
        if name.startswith("rc"):
            values[f"{name}_count"] = 14
            values.update(search_figures(f"{name}_skew", -176e-12, -176.08e-12))
        else:
            values[f"{name}_count"] = 24
            values.update(search_figures(f"{name}_skew", 212e-12, 212e-12 - 0.09e-12))
    values.update({name: value for name, value in (changed or {}).items() if name in values})
    return values


def fake_stage(monkeypatch, tmp_path, changed=None):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    monkeypatch.setattr(common, "netlist", lambda cell, view: tmp_path / f"{cell}.spice")
    monkeypatch.setattr(common, "state_net", lambda cell, view: "a_1108_47")
    monkeypatch.setattr(common, "ports", lambda cell, view: PORTS)
    monkeypatch.setattr(kit, "kit_root", lambda: tmp_path / "sky130A")
    decks_run = []

    def run_many(jobs, workers=None, progress=True):
        jobs = list(jobs)
        decks_run.extend(job["deck_text"] for job in jobs)
        return [SimpleNamespace(figures=list(printed_figures(job["deck_text"], changed).items()),
                                key=f"k{n}") for n, job in enumerate(jobs)]

    monkeypatch.setattr(release, "run_many", run_many)
    return common.resolve(CELL, "tt", "plain"), decks_run


def test_stage_writes_every_history(monkeypatch, tmp_path):
    target, _ = fake_stage(monkeypatch, tmp_path)
    out = release_constraints(target, pairs=PAIRS, progress=False, widths=WIDTHS)
    assert out == tmp_path / "results" / "tt" / "plain" / f"{CELL}.release.json"
    data = json.loads(out.read_text())
    assert data["failed"] == []
    assert len(data["points"]) == 32
    assert {(p["kind"], p["history"]) for p in data["points"]} == {
        (kind, history) for kind in ("recovery", "removal") for history in HISTORIES}
    shortest = [p for p in data["points"] if p["history"] == "shortest"]
    assert sorted({p["mpw"] for p in shortest}) == [pytest.approx(345.2e-12, abs=1e-20),
                                                    pytest.approx(763.8e-12, abs=1e-20)]
    assert not any("mpw" in p for p in data["points"] if p["history"] != "shortest")


def test_stage_groups_decks_by_clock_row_and_chains_them(monkeypatch, tmp_path):
    target, decks_run = fake_stage(monkeypatch, tmp_path)
    release_constraints(target, pairs=PAIRS, progress=False, widths=WIDTHS)
    assert [text.splitlines()[0] for text in decks_run] == [
        f"* kisetta {CELL} tt plain release search CLK {clk} ns, {histories} reset"
        for histories in ("still and shortest", "pulse", "pulsing") for clk in (0.01, 0.5)]
    starts = {}
    for text in decks_run[1::2]:
        starts.update(search_starts(text))
    for letter in LETTERS.values():
        assert starts[f"rc{letter}1_1_skew"][0] == f"(r_rc{letter}1_0_skew) + 2.442e-10"
    # the shortest reset reads the reference of the still recovery in its own deck
    assert "let e_ref = r_rcs1_1_ref" in job_sections(decks_run[1])["rmn1_1"]


@pytest.mark.parametrize("chain, histories, titles", [
    (False, HISTORIES, ["scattered pairs, still and shortest reset",
                        "scattered pairs, pulse reset", "scattered pairs, pulsing reset"]),
    (True, ("pulsing", "still"), ["CLK 0.01 ns, still reset", "CLK 0.5 ns, still reset",
                                  "CLK 0.01 ns, pulsing reset", "CLK 0.5 ns, pulsing reset"]),
    (True, ("pulse",), ["CLK 0.01 ns, pulse reset", "CLK 0.5 ns, pulse reset"]),
])
def test_deck_titles_name_their_histories(monkeypatch, tmp_path, chain, histories, titles):
    target, _ = fake_stage(monkeypatch, tmp_path)
    made = release_decks(target, pairs=PAIRS, chain=chain, widths=WIDTHS,
                         histories=histories)
    assert [deck.title for deck, _ in made] == titles
    assert all(deck.jobs == jobs for deck, jobs in made)


def test_stage_stops_on_a_failing_job(monkeypatch, tmp_path):
    target, _ = fake_stage(monkeypatch, tmp_path, {"rmp1_1_skew_width": 0.2e-12})
    with pytest.raises(SearchError, match="rmp1_1_skew: final bracket 0.2000 ps"):
        release_constraints(target, pairs=PAIRS, progress=False, widths=WIDTHS)
    assert not (tmp_path / "results" / "tt" / "plain" / f"{CELL}.release.json").exists()


def test_stage_lists_the_failing_jobs_when_not_strict(monkeypatch, tmp_path):
    # a removal past its relaxed skew of 1.333 ns, and a still recovery reference that
    # moved, which its removal and both shortest jobs borrow
    changed = {"rmp1_1_skew_pass": 1.4e-9, "rmp1_1_skew_fail": 1.4e-9 - 0.09e-12,
               "rcs0_0_ref2": 370.7e-12}
    target, decks_run = fake_stage(monkeypatch, tmp_path, changed)
    out = release_constraints(target, pairs=PAIRS, progress=False, widths=WIDTHS,
                              strict=False)
    data = json.loads(out.read_text())
    assert len(data["points"]) == 27
    failed = {(miss["kind"], miss["history"], miss["clk_slew"], miss["reset_slew"]): miss
              for miss in data["failed"]}
    moved = [(kind, history, 0.01, 0.01) for kind in ("recovery", "removal")
             for history in ("shortest", "still")]
    assert sorted(failed) == sorted(moved + [("removal", "pulse", 0.5, 0.5)])
    removal = failed[("removal", "pulse", 0.5, 0.5)]
    assert "lies outside the relaxed skew" in removal["error"]
    # the search ended, so its ends are kept, though the point failed a later check
    assert removal["brackets"] == {"skew": [pytest.approx(1.4e-9 - 0.09e-12), 1.4e-9, 0, 9]}
    assert (removal["transients"], removal["deck"]) == (24, "k3")
    # the fake prints the moved reference in the retry decks too, so both doublings miss
    for key in moved:
        assert "the reference delay moved by" in failed[key]["error"]
        assert "so the point is given up" in failed[key]["error"]
        assert [run["relax"] for run in failed[key]["relaxed_runs"]] == [1, 2, 4]
        assert failed[key]["first_deck"] == "k0"
    # the four jobs of the pair share each retry deck, the shortest ones after the still
    # recovery whose reference they read
    retries = decks_run[6:]
    assert [text.splitlines()[0] for text in retries] == [
        f"* kisetta {CELL} tt plain release search CLK 0.01 ns, still and shortest reset, "
        f"at {relax} times the relaxed skew" for relax in (2, 4)]
    for text in retries:
        sections = job_sections(text)
        assert list(sections) == ["rcs0_0", "rms0_0", "rcn0_0", "rmn0_0"]
        assert all("let e_ref = r_rcs0_0_ref" in lines for lines in sections.values())


def test_stage_needs_the_written_widths(monkeypatch, tmp_path):
    target, decks_run = fake_stage(monkeypatch, tmp_path)
    with pytest.raises(FlowError, match="need the written RESET_B pulse widths"):
        release_constraints(target, pairs=PAIRS, progress=False)
    with pytest.raises(FlowError, match="no slew pairs to search"):
        release_decks(target, pairs=[], widths=WIDTHS)
    assert decks_run == []
