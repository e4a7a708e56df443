import dataclasses
import random

import pytest

from kisetta import deck as decks
from kisetta.cells import DFRTP_4, DFXTP_1, CellError
from kisetta.contour import SearchError
from kisetta.deck import DeckError, relaxed_skew, render, template
from kisetta.common import FlowError
from kisetta.ngspice import RunError, run_deck
from kisetta.release import (ReleaseDeck, ReleaseJob, release_jobs, release_point,
                             release_rules, release_tables)
from test_deck import control_lines, declarations, job_sections, search_starts, vector_uses

CELL = "sky130_fd_sc_hd__dfrtp_4"
NETLIST = f"/nonexistent/{CELL}.spice"
RULES = {"recovery": "capture", "removal": "block"}


def release_deck(**options):
    return ReleaseDeck(CELL, "tt", "plain", NETLIST, 1.8, 25, "tt", "/opt/pdk", "a_1108_47",
                       sides=(("D", 1),), **options)


def row_deck(clk=0.01, resets=(0.01, 0.5, 1.5)):
    deck = release_deck()
    ((_, jobs),) = release_jobs([(clk, reset) for reset in resets], RULES)
    for job in jobs:
        deck.add(job)
    return deck


# deck

def test_release_deck_text():
    text = row_deck().text()
    assert "%{" not in text
    assert text.startswith(f"* kisetta {CELL} tt plain release search")
    lines = text.splitlines()
    assert f"xdut clk d rb 0 0 vpwr vpwr q {CELL}" in lines
    # D is held high by a DC source, RESET_B and CLK are rewritten before every run
    assert "vd d 0 1.8" in lines
    assert "vrb rb 0 pwl(0 0 1n 0)" in lines
    assert "vclk clk 0 pwl(0 0 1n 0)" in lines
    assert ".nodeset v(xdut.a_1108_47)=0" in lines
    assert text.rstrip().endswith(".end")
    assert decks.ConstraintDeck.deck_template == "dff_constraint.sp"


def test_every_vector_declared_before_use():
    lines = control_lines(row_deck().text())
    uses, measured = vector_uses(lines)
    declared = declarations(lines)
    undeclared = sorted({name for _, name in uses if name not in declared
                         and name not in measured and name != "time"})
    assert undeclared == []
    early = sorted({name for index, name in uses if name in declared and index < declared[name]})
    assert early == []


def test_dropped_release_declaration_is_found():
    lines = [line for line in control_lines(row_deck().text())
             if line not in ("let e_lead = 0", "let e_dep = 0")]
    uses, _ = vector_uses(lines)
    declared = declarations(lines)
    assert {"e_lead", "e_dep"} <= {name for _, name in uses if name not in declared}


def test_jobs_along_a_row():
    pairs = [(clk, reset) for clk in (0.5, 0.01) for reset in (1.5, 0.01, 0.5)]
    groups = release_jobs(pairs, RULES)
    assert [clk for clk, _ in groups] == [0.01, 0.5]
    jobs = groups[1][1]
    assert [job.name for job in jobs] == ["rec10", "rem10", "rcs10", "rec11", "rem11", "rcs11",
                                          "rec12", "rem12", "rcs12"]
    assert [job.reset_slew for job in jobs[::3]] == [0.01, 0.5, 1.5]
    assert [job.kind for job in jobs[:3]] == ["recovery", "removal", "recovery"]
    assert [job.start for job in jobs[:3]] == ["pulse", "still", "still"]
    assert [job.arc for job in jobs[:3]] == ["rise", "block", "rise"]
    assert all(job.neighbour is None for job in jobs[:3])
    assert all(later.neighbour is earlier for earlier, later in zip(jobs, jobs[3:]))
    assert all(removal.twin is recovery for recovery, removal in zip(jobs[::3], jobs[1::3]))
    assert all(job.clk_slew == 0.5 for job in jobs)


def test_scattered_pairs_in_one_deck():
    ((clk, jobs),) = release_jobs([(0.5, 0.5), (0.01, 1.5)], RULES, chain=False)
    assert clk is None
    assert [job.name for job in jobs] == ["recx0", "remx0", "rcsx0", "recx1", "remx1", "rcsx1"]
    assert all(job.neighbour is None for job in jobs)
    assert (jobs[3].clk_slew, jobs[3].reset_slew) == (0.01, 1.5)


def test_search_brackets_along_the_row():
    starts = search_starts(row_deck().text())
    relaxed = "1.000000e-09"
    for name in ("rec00_skew", "rem00_skew"):
        assert starts[name][:4] == (relaxed, f"-{relaxed}", relaxed, f"-{relaxed}")
    # RESET_B ramps of 16.67 and 833.33 ps: a quarter of the step widens the 40 ps half-width
    assert starts["rem01_skew"][:4] == ("(r_rem00_skew) + 2.442e-10",
                                        "(r_rem00_skew) - 2.442e-10",
                                        "1.333333e-09", "-1.333333e-09")
    line = "(r_rec01_skew + (r_rec01_skew - r_rec00_skew) * 2.04082)"
    assert starts["rec02_skew"][:2] == (f"({line}) + 4.567e-10", f"({line}) - 4.567e-10")
    assert starts["rec02_skew"][2:4] == ("3.000000e-09", "-3.000000e-09")


def search_lines(text, search):
    lines = control_lines(text)
    start = lines.index(f"* search {search}")
    return lines[start:lines.index(f'echo "{search}_width = $&b_width"', start)]


@pytest.mark.parametrize("search, setup, hold", [("rec01_skew", "b_x", "0"),
                                                 ("rem01_skew", "0", "b_x")])
def test_recovery_sets_the_lead_and_removal_the_lag(search, setup, hold):
    lines = search_lines(row_deck().text(), search)
    assert lines.count(f"let e_ts = {setup}") == 1
    assert lines.count(f"let e_th = {hold}") == 1
    assert "let e_lead = e_ts - e_th" in lines


@pytest.mark.parametrize("search, judge", [("rec01_skew", "rise"), ("rem01_skew", "block")])
def test_each_rule_has_its_judge(search, judge):
    lines = search_lines(row_deck().text(), search)
    judged = [line.strip() for line in template(f"judge_{judge}.inc").template.splitlines()]
    first = lines.index(judged[0])
    assert lines[first:first + len(judged)] == judged
    other = "block" if judge == "rise" else "rise"
    assert template(f"judge_{other}.inc").template.splitlines()[0] not in lines


def test_removal_borrows_its_twins_reference():
    sections = job_sections(row_deck().text())
    assert sorted(sections) == ["rcs00", "rcs01", "rcs02", "rec00", "rec01", "rec02", "rem00",
                                "rem01", "rem02"]
    for column in range(3):
        removal = [line.strip() for line in sections[f"rem0{column}"]]
        assert f"let e_ref = r_rec0{column}_ref" in removal
        assert not any(line.startswith("* reference delay") for line in removal)
        recovery = [line.strip() for line in sections[f"rec0{column}"]]
        references = [line for line in recovery if line.startswith("* reference delay")]
        assert references == [f"* reference delay rec0{column}_ref with skews e_ts, e_th relaxed",
                              f"* reference delay rec0{column}_ref2 with skews e_ts, e_th "
                              f"relaxed"]
        relaxed = relaxed_skew(0.01, [0.01, 0.5, 1.5][column])
        at = recovery.index(references[1])
        assert recovery[at - 3:at] == [f"let e_ts = {2 * relaxed:.6e}", "let e_th = 0",
                                       "let e_settle = 3e-9"]


def test_every_job_counts_its_own_transients():
    sections = job_sections(row_deck().text())
    for name, lines in sections.items():
        resets = [i for i, line in enumerate(lines) if line == "let e_count = 0"]
        trans = [i for i, line in enumerate(lines) if line.strip().startswith("tran ")]
        count = lines.index(f'echo "{name}_count = $&e_count"')
        assert len(resets) == 1 and resets[0] < trans[0] and trans[-1] < count, name


def test_refused_jobs():
    deck = release_deck()
    recovery = deck.add(ReleaseJob("rec00", "recovery", "capture", 0.01, 0.01))
    with pytest.raises(DeckError, match="appears twice"):
        deck.add(ReleaseJob("rec00", "recovery", "capture", 0.01, 0.01))
    with pytest.raises(DeckError, match="unknown release arc 'hold'"):
        deck.add(ReleaseJob("h00", "hold", "capture", 0.01, 0.01))
    with pytest.raises(DeckError, match="rule 'latch'"):
        deck.add(ReleaseJob("rec01", "recovery", "latch", 0.01, 0.01))
    with pytest.raises(DeckError, match="needs its recovery twin"):
        deck.add(ReleaseJob("rem00", "removal", "block", 0.01, 0.01))
    stranger = ReleaseJob("rec99", "recovery", "capture", 0.01, 0.01)
    with pytest.raises(DeckError, match="needs its recovery twin"):
        deck.add(ReleaseJob("rem00", "removal", "block", 0.01, 0.01, twin=stranger))
    with pytest.raises(DeckError, match="different slews"):
        deck.add(ReleaseJob("rem00", "removal", "block", 0.01, 0.5, twin=recovery))
    deck.add(ReleaseJob("rem00", "removal", "block", 0.01, 0.01, twin=recovery))


def test_deck_without_jobs():
    with pytest.raises(DeckError, match="at least one job"):
        release_deck().text()


# stimulus

def stimulus_run(folder, clk_slew, reset_slew, leads, q_level=0.0):
    """50% crossings of the judged CLK edge and of RESET_B in each run, with resistors
    in place of the cell and Q held by a source"""
    deck = release_deck()
    deck.add(ReleaseJob("rec00", "recovery", "capture", clk_slew, reset_slew))
    text = deck.text()
    wiring = [line for line in template("dff_release.sp").template.splitlines()
              if line.split()[:1] in (["vclk"], ["vrb"])]
    assert len(wiring) == 2
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("* job rec00:"))
    constants = lines[start + 1:lines.index("let e_count = 0", start)]
    runs = []
    for number, (setup, hold) in enumerate(leads):
        runs += [f"let e_ts = {setup:.6e}", f"let e_th = {hold:.6e}",
                 render("release.inc", search=f"w{number}", tstep=decks.TSTEP, state_net="x"),
                 "meas tran w_clk when v(clk)=0.9 rise=2",
                 "meas tran w_rb when v(rb)=0.9 rise=1",
                 "meas tran w_low find v(rb) at=$&e_b1",
                 "let w_lead = w_clk - w_rb",
                 f'echo "lead{number} = $&w_lead"',
                 "let w_start = e_c0",
                 "if e_r0 lt w_start",
                 "  let w_start = e_r0",
                 "end",
                 "let w_start = w_start - e_t0",
                 f'echo "start{number} = $&w_start"',
                 f'echo "low{number} = $&w_low"', "destroy all"]
    control = "\n".join([f"let {name} = 0" for name in deck.vectors]
                        + ["let w_lead = 0", "let w_start = 0", "let vdd = 1.8",
                           f"let tmax = {decks.TMAX:.3e}", "let e_settle = 0.3e-9"]
                        + constants + runs)
    # the stored-value net is node x of a stub in place of the cell
    bench = "\n".join(["* release stimulus on resistors", *wiring, "rclk clk 0 1k",
                       "rrb rb 0 1k", ".subckt stub", f"vx x 0 {q_level:g}", "rx x 0 1k",
                       ".ends", "xdut stub", ".control",
                       "set noaskquit", "set num_threads=1", control, 'echo "kisetta_done"',
                       ".endc", ".end", ""])
    result = run_deck(bench, folder, use_cache=False)
    return [(result.get(f"lead{n}"), result.get(f"start{n}"), result.get(f"low{n}"))
            for n in range(len(leads))]


LEADS = [(1e-9, 0), (50e-12, 0), (-200e-12, 0), (0, 300e-12), (0, -40e-12), (0, 2e-9)]


@pytest.mark.parametrize("clk_slew, reset_slew", [(0.01, 0.01), (1.5, 0.5), (0.25, 1.5)])
def test_release_lead_between_the_50_percent_points(tmp_path, clk_slew, reset_slew):
    runs = stimulus_run(tmp_path, clk_slew, reset_slew, LEADS)
    for (setup, hold), (lead, start, low) in zip(LEADS, runs):
        assert lead == pytest.approx(setup - hold, abs=0.05e-12), (setup, hold)
        # both edges start 10 ps after the first clock pulse's gap, RESET_B low through it
        assert start == pytest.approx(1e-11, abs=1e-15), (setup, hold)
        assert low == 0.0


@pytest.mark.parametrize("level", [0.09 * 1.8, -0.09 * 1.8])
def test_q_just_inside_the_cleared_band(tmp_path, level):
    assert len(stimulus_run(tmp_path, 0.01, 0.01, LEADS[:1], q_level=level)) == 1


@pytest.mark.parametrize("level", [0.11 * 1.8, -0.11 * 1.8])
def test_q_outside_the_cleared_band_stops_the_deck(tmp_path, level):
    with pytest.raises(RunError, match="stored-value net holds .* before the first edge, not the cleared"):
        stimulus_run(tmp_path, 0.01, 0.01, LEADS[:1], q_level=level)


# figures

def recovery_and_removal(clk=0.01, reset=0.5):
    """the recovery after a clock pulse and the removal that borrows its reference"""
    ((_, jobs),) = release_jobs([(clk, reset)], RULES)
    return jobs[:2]


def search_figures(search, passing, failing, width=None, valid=1):
    width = abs(passing - failing) if width is None else width
    return {f"{search}_pass": passing, f"{search}_fail": failing, f"{search}_valid": valid,
            f"{search}_misses": 0, f"{search}_steps": 9, f"{search}_width": width}


def figures(recovery=-176e-12, removal=212e-12, reference=370.55e-12, doubled=370.56e-12):
    values = {"rec00_ref": reference, "rec00_ref2": doubled, "rec00_count": 14,
              "rem00_count": 24}
    values.update(search_figures("rec00_skew", recovery, recovery - 0.08e-12))
    values.update(search_figures("rem00_skew", removal, removal - 0.09e-12))
    return values


def test_points_from_the_figures():
    recovery, removal = recovery_and_removal()
    first = release_point(figures(), recovery)
    second = release_point(list(figures().items()), removal)
    assert (first.kind, first.value, first.transients) == ("recovery", -176e-12, 14)
    assert (second.kind, second.value, second.transients) == ("removal", 212e-12, 24)
    assert second.reference == first.reference == 370.55e-12
    assert second.reference_doubled == 370.56e-12
    assert (second.clk_slew, second.reset_slew) == (0.01, 0.5)
    assert second.search.failing == 212e-12 - 0.09e-12


def test_removal_reads_only_its_twins_reference():
    _, removal = recovery_and_removal()
    values = figures()
    values["rem00_ref"] = -1.0
    assert release_point(values, removal).reference == 370.55e-12
    del values["rec00_ref2"]
    with pytest.raises(SearchError, match="rec00_ref2 is missing"):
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


@pytest.mark.parametrize("name", ["rec00_skew_pass", "rem00_skew_width", "rem00_count",
                                  "rec00_ref"])
def test_missing_figure(name):
    values = figures()
    del values[name]
    job = next(job for job in recovery_and_removal() if name.startswith(job.name[:3]))
    with pytest.raises(SearchError, match=f"{name} is missing"):
        release_point(values, job)


def test_bracket_never_valid_or_too_wide():
    recovery, removal = recovery_and_removal()
    values = figures()
    values.update(search_figures("rec00_skew", -176e-12, -176.08e-12, valid=0))
    with pytest.raises(SearchError, match="never valid"):
        release_point(values, recovery)
    values.update(search_figures("rem00_skew", 212e-12, 211.89e-12))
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

def grid_points():
    points = []
    for kind, sign in (("recovery", -1), ("removal", 1)):
        for row, clk in enumerate([0.01, 0.5, 1.5]):
            for column, reset in enumerate([0.01, 0.5, 1.5]):
                value = sign * (100 + 10 * row + column) * 1e-12
                points.append({"kind": kind, "clk_slew": clk, "reset_slew": reset,
                               "value": value})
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
    points = grid_points()
    shuffled = points[::-1]
    random.Random(7).shuffle(shuffled)
    assert release_tables(shuffled) == release_tables(points)


def test_tables_refuse_a_missing_or_repeated_point():
    points = grid_points()
    with pytest.raises(SearchError, match="no removal point at CLK 0.5 ns, RESET_B 1.5 ns"):
        release_tables([p for p in points if (p["kind"], p["clk_slew"], p["reset_slew"])
                        != ("removal", 0.5, 1.5)])
    with pytest.raises(SearchError, match="appears twice"):
        release_tables(points + [dict(points[4])])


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


def test_scattered_pairs_in_decks_of_at_most_eight_pairs():
    pairs = [(0.01 * (n + 1), 0.02 * (n + 1)) for n in range(10)]
    groups = release_jobs(pairs, RULES, chain=False)
    assert [len(jobs) for _, jobs in groups] == [24, 6]
    names = [job.name for _, jobs in groups for job in jobs]
    assert names[24:] == ["recx8", "remx8", "rcsx8", "recx9", "remx9", "rcsx9"]
    assert all(job.twin is jobs[k - 1] for _, jobs in groups
               for k, job in enumerate(jobs) if job.kind == "removal")


def test_each_start_in_its_job_constants():
    sections = job_sections(row_deck().text())
    assert "let e_pulse = 1.000000000e+00" in [line.strip() for line in sections["rec00"]]
    assert "let e_pulse = 0.000000000e+00" in [line.strip() for line in sections["rem00"]]
    assert "let e_pulse = 0.000000000e+00" in [line.strip() for line in sections["rcs00"]]


def test_written_value_is_the_larger_start():
    from kisetta.release import largest, release_tables
    points = [{"kind": "recovery", "start": start, "clk_slew": 0.01, "reset_slew": 0.01,
               "value": value} for start, value in (("pulse", -176e-12), ("still", -207e-12))]
    points.append({"kind": "removal", "start": "still", "clk_slew": 0.01, "reset_slew": 0.01,
                   "value": 276e-12})
    assert largest(points)[("recovery", 0.01, 0.01)]["start"] == "pulse"
    tables = release_tables(points)
    assert tables["recovery"]["rise_constraint"] == [[pytest.approx(-0.176)]]
    points[0]["value"], points[1]["value"] = -207e-12, -176e-12
    assert release_tables(points)["recovery"]["rise_constraint"] == [[pytest.approx(-0.176)]]
    with pytest.raises(SearchError, match="after a still clock .* appears twice"):
        largest(points + points[1:2])
