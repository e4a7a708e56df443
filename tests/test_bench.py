import json
from types import SimpleNamespace

import pytest

from kisetta import bench
from kisetta.bench import (AGREEMENT, SEED_ROWS, SEEDED_TARGETS, UNSEEDED_TARGET, BenchError,
                           agreement, bench_cases, bench_rows, cost_summary, draw_seeds, in_row,
                           largest, median, pair_costs, parse_seed_row, row_draws, seeds_for,
                           target_verdicts, run, verdict, write_report)
from kisetta.checks import CheckFailed
from kisetta.cli import main, parser
from kisetta.deck import ConstraintDeck, Job

CELL = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12
UNSEEDED_CASE = ("arc", "clk_slew", "data_slew")


def deck(arc, **options):
    return ConstraintDeck(CELL, "tt", "extracted", f"/nonexistent/{CELL}.spice", 1.8, 25, "tt",
                          "/opt/pdk", arc, "a_891_413", title="bench", **options)


def rendered_decks():
    single = deck("rise")
    single.add(Job("rb", "rise", 0.5, 1.5))
    bisection = deck("fall", secant=False)
    bisection.add(Job("fb", "fall", 1.5, 0.01))
    seeded = deck("fall")
    seeded.add(Job("fs", "fall", 0.01, 0.5, seeds={"sa": (1.2e-10, 5e-11),
                                                   "ha": (-3.1e-11, 5e-11),
                                                   "knee": (2.5e-11, 5e-11)}))
    chain = deck("rise", pushout=0.2)
    first = chain.add(Job("r00", "rise", 0.01, 0.01, full=True))
    second = chain.add(Job("r01", "rise", 0.01, 0.5, neighbour=first))
    chain.add(Job("r02", "rise", 0.01, 1.5, neighbour=second, knee=False))
    return {"single": single, "bisection": bisection, "seeded": seeded, "chain": chain}


def record(method, arc, clk, data, transients, cpu, setup, hold, offset, **extra):
    """a made-up knee record, figures in ps"""
    return {"method": method, "arc": arc, "clk_slew": clk, "data_slew": data,
            "transients": transients, "cpu": cpu, "cpu_per_transient": cpu / transients,
            "setup_asymptote": setup * PS, "hold_asymptote": hold * PS,
            "knee_offset": offset * PS, **extra}


def matched(shifts):
    """secant and bisection records at three cases; shifts move the bisection figures"""
    secant, bisection = [], []
    cases = [("rise", 0.01, 0.5), ("fall", 0.5, 1.5), ("rise", 1.5, 0.01)]
    for n, (arc, clk, data) in enumerate(cases):
        setup, hold, offset = 100.0 + 7 * n, -30.0 + 3 * n, 20.0 + 11 * n
        secant.append(record("secant", arc, clk, data, 20 + n, 10.0 + n, setup, hold, offset))
        ds, dh, dk = shifts.get(n, (0.0, 0.0, 0.0))
        bisection.append(record("bisection", arc, clk, data, 40 + n, 30.0 + n, setup - ds,
                                hold - dh, offset - dk))
    return secant, bisection


# medians and largest values

def test_median_odd_count():
    assert median([31.0, 17.0, 25.0]) == 25.0


def test_median_even_count():
    assert median([31.0, 17.0, 25.0, 12.0]) == pytest.approx(21.0)


def test_median_of_nothing():
    with pytest.raises(BenchError):
        median([])


def test_largest_either_order():
    values = [14, 9, 41, 22]
    assert largest(values) == 41
    assert largest(list(reversed(values))) == 41


def test_cost_summary():
    records = [record("secant", "rise", 0.01, 0.01, 27, 13.5, 1, 2, 3),
               record("secant", "fall", 0.01, 0.5, 35, 21.0, 4, 5, 6),
               record("secant", "rise", 1.5, 1.5, 30, 24.0, 7, 8, 9),
               record("secant", "fall", 0.5, 1.5, 24, 9.6, 10, 11, 12)]
    for order in (records, list(reversed(records))):
        summary = cost_summary(order)
        assert summary["knees"] == 4
        assert summary["median_transients"] == pytest.approx(28.5)
        assert summary["largest_transients"] == 35
        # per transient 0.5, 0.6, 0.8, 0.4
        assert summary["median_cpu_per_transient"] == pytest.approx(0.55)
        assert summary["median_cpu_per_knee"] == pytest.approx(17.25)


def test_cost_summary_of_no_deck():
    assert cost_summary([]) is None


def test_pair_costs():
    records = [record("secant", "rise", 0.01, 0.5, 20, 8.0, 1, 2, 3),
               record("secant", "fall", 0.01, 0.5, 25, 15.0, 4, 5, 6),
               record("bisection", "rise", 0.01, 0.5, 40, 28.0, 7, 8, 9),
               record("bisection", "fall", 0.01, 0.5, 50, 45.0, 10, 11, 12),
               record("secant", "rise", 1.5, 1.5, 30, 21.0, 13, 14, 15)]
    rows = pair_costs(records, [(0.01, 0.5), (1.5, 1.5)])
    assert rows[0] == {"clk_slew": 0.01, "data_slew": 0.5, "secant": pytest.approx(0.5),
                       "bisection": pytest.approx(0.8)}
    assert rows[1]["secant"] == pytest.approx(0.7)
    assert rows[1]["bisection"] is None


# agreement of the two methods

def test_agreement_worst_either_order():
    # knee hold moves by dh + dk, the largest of all at case 1
    secant, bisection = matched({0: (0.05, -0.02, 0.03), 1: (-0.04, 0.06, 0.08),
                                 2: (0.11, 0.01, -0.06)})
    for first, second in ((secant, bisection), (secant[::-1], bisection[::-1]),
                          (secant, bisection[::-1])):
        result = agreement(first, second, UNSEEDED_CASE)
        assert result["cases"] == 3
        assert result["worst"]["figure"] == "knee_hold"
        assert result["worst"]["case"] == ["fall", 0.5, 1.5]
        assert result["worst"]["difference"] == pytest.approx(0.14 * PS)
        assert result["largest"]["setup_asymptote"]["difference"] == pytest.approx(0.11 * PS)
        assert result["largest"]["setup_asymptote"]["case"] == ["rise", 1.5, 0.01]
        assert result["largest"]["knee_setup"]["difference"] == pytest.approx(0.08 * PS)
        assert result["passed"]


def test_agreement_just_past_the_bound_fails():
    secant, bisection = matched({1: (0.0, 0.0, 0.201)})
    result = agreement(secant, bisection, UNSEEDED_CASE)
    assert result["worst"]["difference"] == pytest.approx(0.201 * PS)
    assert not result["passed"]


def test_agreement_just_inside_the_bound_passes():
    secant, bisection = matched({1: (0.0, 0.0, -0.199)})
    result = agreement(secant, bisection, UNSEEDED_CASE)
    assert result["worst"]["difference"] == pytest.approx(-0.199 * PS)
    assert result["passed"]
    assert AGREEMENT == pytest.approx(0.2 * PS)


def test_agreement_by_draw():
    secant, bisection = matched({0: (0.0, 0.25, 0.0)})
    for n, (ours, theirs) in enumerate(zip(secant, bisection)):
        ours["draw"] = theirs["draw"] = n
    # seeded draws may repeat a case, so they are paired by draw
    result = agreement(secant, bisection, ("draw",))
    assert result["worst"]["case"] == [0]
    assert not result["passed"]


def test_agreement_lists_unpaired_cases():
    secant, bisection = matched({})
    result = agreement(secant, bisection[1:], UNSEEDED_CASE)
    assert result["cases"] == 2
    assert result["unpaired"] == [["rise", 0.01, 0.5]]


def test_agreement_case_twice():
    secant, bisection = matched({})
    with pytest.raises(BenchError, match="twice"):
        agreement(secant + secant[:1], bisection, UNSEEDED_CASE)


# missing figures

@pytest.mark.parametrize("name", ["transients", "cpu", "cpu_per_transient"])
def test_missing_cost_figure(name):
    records = [record("secant", "rise", 0.01, 0.01, 27, 13.5, 1, 2, 3),
               record("secant", "fall", 0.01, 0.5, 35, 21.0, 4, 5, 6)]
    del records[1][name]
    with pytest.raises(BenchError, match=name):
        cost_summary(records)


@pytest.mark.parametrize("name", ["setup_asymptote", "hold_asymptote", "knee_offset"])
def test_missing_knee_figure(name):
    secant, bisection = matched({})
    bisection[2][name] = None
    with pytest.raises(BenchError, match=name):
        agreement(secant, bisection, UNSEEDED_CASE)


def test_not_a_number():
    records = [record("secant", "rise", 0.01, 0.01, 27, 13.5, 1, 2, 3)]
    records[0]["cpu"] = float("nan")
    with pytest.raises(BenchError, match="cpu"):
        cost_summary(records)


# targets

def test_targets():
    assert UNSEEDED_TARGET == 32
    assert SEEDED_TARGETS == {1.0: 16}
    assert SEED_ROWS == ((25.0, 50.0), (1.0, 3.0))
    rows = bench_rows()
    assert [row["row"] for row in rows] == ["unseeded", "seeded_25ps", "seeded_1ps"]
    assert [row["title"] for row in rows] == ["Unseeded", "Seeded 25 ps", "Seeded 1 ps"]
    assert [row["target"] for row in rows] == [32, None, 16]
    assert (rows[2]["sigma_ps"], rows[2]["half_width_ps"]) == (1.0, 3.0)


def test_rows_of_one_sigma_refused():
    with pytest.raises(BenchError, match="same error sigma"):
        bench_rows([(1.0, 3.0), (1.0, 10.0)])


@pytest.mark.parametrize("value, target, met", [(32, 32, True), (32.5, 32, False),
                                                (16, 16, True), (16.5, 16, False),
                                                (None, 16, False), (33, None, None),
                                                (None, None, None)])
def test_verdict(value, target, met):
    assert verdict(value, target) == {"median": value, "target": target, "met": met}


def test_target_verdicts():
    summaries = {"secant": {"unseeded": {"median_transients": 32},
                            "seeded_25ps": {"median_transients": 33},
                            "seeded_1ps": {"median_transients": 16.5}},
                 "bisection": {"unseeded": {"median_transients": 32.5},
                               "seeded_25ps": None,
                               "seeded_1ps": {"median_transients": 16}}}
    verdicts = target_verdicts(summaries, bench_rows())
    assert verdicts["secant"]["unseeded"]["met"]
    assert verdicts["secant"]["seeded_25ps"] == {"median": 33, "target": None, "met": None}
    assert not verdicts["secant"]["seeded_1ps"]["met"]
    assert not verdicts["bisection"]["unseeded"]["met"]
    assert verdicts["bisection"]["seeded_25ps"]["met"] is None
    assert verdicts["bisection"]["seeded_1ps"]["met"]


def test_row_medians_either_order():
    # unequal counts per row, so each median is taken over its own row only
    knees = [record("secant", "rise", 0.01, 0.01, 40, 12.0, 1, 2, 3, row="unseeded"),
             record("secant", "fall", 0.01, 0.5, 29, 12.0, 1, 2, 3, row="unseeded"),
             record("secant", "rise", 0.5, 0.5, 33, 12.0, 1, 2, 3, row="unseeded"),
             record("secant", "rise", 0.5, 0.5, 15, 9.0, 1, 2, 3, row="seeded_1ps", draw=0),
             record("secant", "fall", 1.5, 0.5, 18, 9.0, 1, 2, 3, row="seeded_1ps", draw=1),
             record("bisection", "rise", 0.5, 0.5, 14, 9.0, 1, 2, 3, row="seeded_1ps", draw=0),
             record("secant", "rise", 0.5, 0.5, 30, 9.0, 1, 2, 3, row="seeded_25ps", draw=0)]
    rows = bench_rows()
    for order in (knees, knees[::-1]):
        summaries = {method: {row["row"]: cost_summary(in_row(order, method, row["row"]))
                              for row in rows} for method in ("secant", "bisection")}
        assert summaries["secant"]["unseeded"]["median_transients"] == 33
        assert summaries["secant"]["unseeded"]["largest_transients"] == 40
        assert summaries["secant"]["seeded_1ps"]["median_transients"] == pytest.approx(16.5)
        assert summaries["secant"]["seeded_1ps"]["largest_transients"] == 18
        assert summaries["secant"]["seeded_25ps"]["median_transients"] == 30
        assert summaries["bisection"]["seeded_1ps"]["median_transients"] == 14
        assert summaries["bisection"]["unseeded"] is None
        verdicts = target_verdicts(summaries, rows)
        assert not verdicts["secant"]["unseeded"]["met"]
        assert not verdicts["secant"]["seeded_1ps"]["met"]
        assert verdicts["bisection"]["seeded_1ps"]["met"]
        assert not verdicts["bisection"]["unseeded"]["met"]


# seeded draws

def test_cases():
    cases = bench_cases()
    assert len(cases) == 18
    assert len(set(cases)) == 18
    assert cases[0] == ("rise", 0.01, 0.01)
    assert cases[-1] == ("fall", 1.5, 1.5)


def test_draw_reproducible():
    cases = bench_cases()
    assert draw_seeds(1, 20, cases, 25 * PS) == draw_seeds(1, 20, cases, 25 * PS)


def test_draw_changes_with_seed():
    cases = bench_cases()
    first = draw_seeds(1, 20, cases, 25 * PS)
    second = draw_seeds(2, 20, cases, 25 * PS)
    assert [d["case"] for d in first] != [d["case"] for d in second]
    assert [d["errors"] for d in first] != [d["errors"] for d in second]


def test_draw_independent_of_count():
    cases = bench_cases()
    many = draw_seeds(1, 20, cases, 25 * PS)
    for count in (1, 7, 19):
        assert draw_seeds(1, count, cases, 25 * PS) == many[:count]


def test_draw_fields():
    cases = bench_cases()
    draws = draw_seeds(3, 200, cases, 25 * PS)
    assert [d["draw"] for d in draws] == list(range(200))
    for draw in draws:
        assert cases[draw["case"]] == (draw["arc"], draw["clk_slew"], draw["data_slew"])
        assert set(draw["errors"]) == {"sa", "ha", "knee"}
    errors = [e for d in draws for e in d["errors"].values()]
    assert 15 * PS < (sum(e * e for e in errors) / len(errors)) ** 0.5 < 35 * PS


def test_rows_drawn_from_one_seed():
    cases = bench_cases()
    draws = row_draws(1, 20, cases, bench_rows())
    assert set(draws) == {"seeded_25ps", "seeded_1ps"}
    wide, narrow = draws["seeded_25ps"], draws["seeded_1ps"]
    assert wide == draw_seeds(1, 20, cases, 25 * PS)
    assert [d["case"] for d in narrow] == [d["case"] for d in wide]
    for ours, theirs in zip(narrow, wide):
        for name in ("sa", "ha", "knee"):
            assert ours["errors"][name] == pytest.approx(theirs["errors"][name] / 25,
                                                         rel=1e-12, abs=0)
            assert ours["errors"][name] != 0.0


def test_seeds_for():
    base = record("secant", "fall", 0.5, 1.5, 30, 15.0, 120.0, -31.0, 25.0)
    draw = {"errors": {"sa": 3 * PS, "ha": -7 * PS, "knee": 11 * PS}}
    seeds = seeds_for(draw, base, 50 * PS)
    assert seeds["sa"] == (pytest.approx(123 * PS), 50 * PS)
    assert seeds["ha"] == (pytest.approx(-38 * PS), 50 * PS)
    assert seeds["knee"] == (pytest.approx(36 * PS), 50 * PS)


# deck text

def test_load_text_leaves_the_job_decks_alone():
    for name, built in rendered_decks().items():
        before = built.text()
        built.load_text()
        assert built.text() == before, name


def test_load_text():
    built = deck("fall")
    text = built.load_text()
    assert '.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt' in text.splitlines()
    assert f'.include "{CELL}.spice"' in text.splitlines()
    assert "tran" not in text.lower()
    # the load deck quits after its own done line, because batch ngspice fails a run with no analysis
    lines = text.splitlines()
    assert lines.index("quit") == lines.index('echo "kisetta_done"') + 1
    assert text.startswith(f"* kisetta {CELL} tt extracted constraint search")


def test_load_text_ignores_jobs():
    built = deck("rise")
    built.add(Job("rb", "rise", 0.5, 1.5))
    assert "tran" not in built.load_text().lower()


# command line

def test_bench_options():
    args = parser().parse_args(["bench"])
    assert (args.cell, args.corner, args.view) == (CELL, "tt", "extracted")
    assert (args.seed, args.seeded, args.seed_row) == (1, 20, None)
    assert not hasattr(args, "workers")
    args = parser().parse_args(["bench", "--seed-row", "2,5", "--seed-row", "0.5,1.5"])
    assert [parse_seed_row(text) for text in args.seed_row] == [(2.0, 5.0), (0.5, 1.5)]


@pytest.mark.parametrize("text", ["25", "25,50,3", "25;50", "a,3", "1,", ",3", "nan,3",
                                  "1,inf", ""])
def test_garbled_seed_row_refused(text, capsys):
    with pytest.raises(BenchError, match="SIGMA,HALF_WIDTH"):
        parse_seed_row(text)
    assert main(["bench", "--seed-row", "1,3", "--seed-row", text]) == 1
    assert "is not SIGMA,HALF_WIDTH in ps" in capsys.readouterr().err


def test_bench_rejects_no_seeded_knee(capsys):
    assert main(["bench", "--seeded", "0"]) == 1
    assert "at least one seeded knee" in capsys.readouterr().err


# report

def report_data(secant, bisection, seeded_transients, rows=None):
    """report data of three made-up unseeded cases and two draws in each seeded row"""
    rows = rows or bench_rows()
    draws = row_draws(1, 2, bench_cases(), rows)
    knees = [dict(r, row="unseeded") for r in secant + bisection]
    for row in rows[1:]:
        for draw in draws[row["row"]]:
            for method in ("secant", "bisection"):
                transients = seeded_transients[row["row"]][method][draw["draw"]]
                if transients is not None:
                    knees.append(record(method, draw["arc"], draw["clk_slew"], draw["data_slew"],
                                        transients, 12.0, 1, 2, 3, draw=draw["draw"],
                                        row=row["row"]))
    summaries = {method: {row["row"]: cost_summary(in_row(knees, method, row["row"]))
                          for row in rows}
                 for method in ("secant", "bisection")}
    agreements = {row["row"]: agreement(in_row(knees, "secant", row["row"]),
                                        in_row(knees, "bisection", row["row"]),
                                        ("draw",) if "sigma_ps" in row else UNSEEDED_CASE)
                  for row in rows}
    return {"corner": "tt", "commit": "0123456789ab", "load_cpu": 8.5, "rows": rows,
            "draws": draws,
            "options": {"cell": CELL, "corner": "tt", "view": "extracted", "seed": 1,
                        "seeded": 2, "seed_rows_ps": [[row["sigma_ps"], row["half_width_ps"]]
                                                      for row in rows[1:]]},
            "summary": summaries, "targets": target_verdicts(summaries, rows),
            "pairs": pair_costs(secant + bisection, [(0.01, 0.5), (0.5, 1.5)]),
            "agreement": agreements, "failed": []}


def test_report(tmp_path):
    secant, bisection = matched({1: (0.0, 0.0, 0.3)})
    seeded = {"seeded_25ps": {"secant": [30, 36], "bisection": [40, 44]},
              "seeded_1ps": {"secant": [14, 15], "bisection": [21, 21]}}
    lines = write_report(report_data(secant, bisection, seeded),
                         tmp_path / "bench_tt.md").read_text().splitlines()
    assert lines[0] == "# Knee search cost at tt"
    assert lines[2].startswith("Generated by `kisetta bench` at commit 0123456789ab with "
                               f"`--cell {CELL} --corner tt --view extracted --seed 1 "
                               "--seeded 2 --seed-row 25,50 --seed-row 1,3`")
    assert ("the seeded 1 ps row has the same cases as the seeded 25 ps row and its errors are "
            "those of that row scaled by 1/25.") in lines[4]
    assert ("The seeded 25 ps row has no target and is kept for comparison with the run of "
            "commit d013b0b.") in lines[4]
    assert "| Figure | Unseeded | Seeded 25 ps | Seeded 1 ps |" in lines
    assert "| Median transients per knee | 21 | 33 | 14.5 |" in lines
    assert "| Target median transients per knee | 32 | none | 16 |" in lines
    assert "| Target met | yes |  | yes |" in lines
    assert "| Target met | no |  | no |" in lines
    assert ("With the secant method, the median of 21 transients per unseeded knee meets the "
            "target of 32, the median of 33 transients per knee seeded with 25 ps errors has no "
            "target and the median of 14.5 transients per knee seeded with 1 ps errors meets the "
            "target of 16.") in lines
    assert any(line.startswith("| Unseeded | knee setup | +0.300 |") and line.endswith("| no |")
               for line in lines)
    assert any(line.startswith("| Seeded 1 ps | hold asymptote | +0.000 | draw 0, ")
               for line in lines)


def test_report_of_a_row_with_no_knee(tmp_path):
    secant, bisection = matched({})
    seeded = {"seeded_25ps": {"secant": [30, 36], "bisection": [40, 44]},
              "seeded_1ps": {"secant": [None, None], "bisection": [16, 17]}}
    data = report_data(secant, bisection, seeded)
    assert data["targets"]["secant"]["seeded_1ps"] == {"median": None, "target": 16,
                                                      "met": False}
    lines = write_report(data, tmp_path / "bench_tt.md").read_text().splitlines()
    secant_table = lines[lines.index("## Method secant"):lines.index("## Method bisection")]
    assert "| Knees | 3 | 2 | failed |" in secant_table
    assert "| Median transients per knee | 21 | 33 | failed |" in secant_table
    assert "| Target met | yes |  | no |" in secant_table
    assert any(line.endswith("no knee seeded with 1 ps errors finished, so the target of 16 "
                             "is not met.") for line in secant_table)
    assert "| Seeded 1 ps | knee hold | failed |  |  |" in lines


@pytest.mark.parametrize("half_width", [0.049, 0.0, -1.0])
def test_half_width_below_the_seed_floor_is_refused(half_width):
    with pytest.raises(BenchError, match="half-width"):
        run(CELL, "tt", "extracted", seed_rows=[(1.0, 3.0), (25.0, half_width)])


def test_negative_error_sigma_is_refused():
    with pytest.raises(BenchError, match="negative error sigma"):
        run(CELL, "tt", "extracted", seed_rows=[(-1.0, 3.0)])


def made_up_decks(monkeypatch, tmp_path):
    """run() on made-up decks: 40 transients unseeded, 14 seeded, and the bisection hold
    asymptote 0.25 ps off at a 3 ps half-width only"""
    folders = []

    def run_knee(target, method, arc, clk, data, load_cpu, folder, seeds=None):
        folders.append(folder.name)
        shift = 0.25 * PS if method == "bisection" and seeds and seeds["ha"][1] == 3 * PS else 0
        return {"method": method, "arc": arc, "clk_slew": clk, "data_slew": data,
                "transients": 14 if seeds else 40, "deck_cpu": 20.0, "cpu": 10.0,
                "cpu_per_transient": 10.0 / (14 if seeds else 40),
                "setup_asymptote": 100 * PS, "hold_asymptote": -30 * PS + shift,
                "knee_offset": 20 * PS, "searches": {}, "deck": "made up"}

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(bench, "BUILD", tmp_path / "build")
    monkeypatch.setattr(bench, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(bench, "resolve", lambda *args: SimpleNamespace(netlist=None))
    monkeypatch.setattr(bench.flow, "commit", lambda: "0123456789ab")
    monkeypatch.setattr(bench, "ngspice_version", lambda: "made up")
    monkeypatch.setattr(bench, "measured_run",
                        lambda *args: (SimpleNamespace(key="load"), 9.0))
    monkeypatch.setattr(bench, "knee_deck", lambda *args: SimpleNamespace(load_text=str))
    monkeypatch.setattr(bench, "run_knee", run_knee)
    return folders


def test_run_agreement_by_row(monkeypatch, tmp_path, capsys):
    folders = made_up_decks(monkeypatch, tmp_path)
    with pytest.raises(CheckFailed, match="the seeded 1 ps knees differ by 0.250 ps in the "
                                          "hold asymptote, beyond 0.2 ps$"):
        run(CELL, "tt", "extracted", seeded=3)
    assert len(folders) == len(set(folders)) == 36 + 2 * 2 * 3
    data = json.loads((tmp_path / "build" / "results" / "tt" / f"{CELL}.bench.json").read_text())
    assert [row["row"] for row in data["rows"]] == ["unseeded", "seeded_25ps", "seeded_1ps"]
    assert [knee["row"] for knee in data["knees"]].count("seeded_1ps") == 6
    assert {knee["half_width"] for knee in data["knees"] if knee["row"] == "seeded_1ps"} \
        == {3 * PS}
    assert data["agreement"]["unseeded"]["passed"]
    assert data["agreement"]["seeded_25ps"]["passed"]
    assert not data["agreement"]["seeded_1ps"]["passed"]
    assert data["targets"]["secant"]["seeded_1ps"]["met"]
    assert not data["targets"]["secant"]["unseeded"]["met"]
    assert not data["passed"]
    printed = capsys.readouterr().out
    assert "Figure                             Unseeded  Seeded 25 ps  Seeded 1 ps" in printed
    report = (tmp_path / "reports" / "bench_tt.md").read_text().splitlines()
    assert report[2].endswith("--seed-row 25,50 --seed-row 1,3`.")
