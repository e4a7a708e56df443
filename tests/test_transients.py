import pytest

from kisetta import common
from kisetta.checks import CheckFailed
from kisetta.cli import main


def record(deck, transients, misses=0):
    return {"deck": deck, "transients": transients,
            "brackets": {"sa": [0.0, 1.0, misses, 2], "ha": [0.0, 1.0, 0, 2]}}


@pytest.fixture
def results(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "BUILD", tmp_path)
    folder = tmp_path / "results" / "tt" / "extracted"
    folder.mkdir(parents=True)
    return folder


def test_counts_of_every_search_file(results, capsys):
    common.write_json(results / "cell.grid.json",
                      {"points": [record("a", 18), record("a", 20, misses=2), record("b", 31)],
                       "failed": [record("b", 25)]})
    common.write_json(results / "cell.pulse.json",
                      {"points": [{"deck": "c", "transients": 7, "misses": 1}]})
    common.write_json(results / "cell.delays.json", {"tables": {}})
    assert main(["transients"]) == 0
    lines = capsys.readouterr().out.splitlines()
    grid = next(line for line in lines if "cell.grid.json" in line).split()
    assert grid[2:] == ["2", "4", "94", "22.5", "2"]
    pulse = next(line for line in lines if "cell.pulse.json" in line).split()
    assert pulse[2:] == ["1", "1", "7", "7", "1"]
    assert lines[-1].split() == ["all", "3", "5", "101", "3"]


@pytest.mark.parametrize("broken", [{"deck": "a"}, {"transients": 3}])
def test_a_record_without_its_count_or_deck_fails(results, capsys, broken):
    common.write_json(results / "cell.grid.json", {"points": [record("a", 18), broken]})
    assert main(["transients"]) == 1
    assert "has no deck or transient count" in capsys.readouterr().err


def test_no_results_fail(results, capsys):
    assert main(["transients"]) == 1
    assert "no search results" in capsys.readouterr().err


def test_an_empty_result_file_fails(results, capsys):
    common.write_json(results / "cell.grid.json", {"points": []})
    assert main(["transients"]) == 1


def test_a_retried_job_counts_every_deck_it_ran_in(results, capsys):
    # transients hold every run's count; the brackets are the last run's, so the misses
    # of the runs before it are added from its runs
    retried = {**record("c", 12 + 30 + 33, misses=1), "first_deck": "a", "relax": 4,
               "relaxed_runs": [{"relax": 1, "deck": "a", "transients": 12, "misses": 3},
                                {"relax": 2, "deck": "b", "transients": 30, "misses": 2},
                                {"relax": 4, "deck": "c", "transients": 33, "misses": 1}]}
    common.write_json(results / "cell.kit.json",
                      {"points": [record("a", 18), retried], "failed": []})
    assert main(["transients"]) == 0
    kit = next(line for line in capsys.readouterr().out.splitlines()
               if "cell.kit.json" in line).split()
    assert kit[2:] == ["3", "2", "93", "46.5", "6"]
