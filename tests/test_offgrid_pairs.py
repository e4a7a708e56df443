"""which off-grid pairs `kisetta offgrid` and `kisetta all` search, with and without
--diagonal; the searches themselves are replaced, so no ngspice runs"""
import pytest

from kisetta import cli, common, flow

CELL = "sky130_fd_sc_hd__dfxtp_1"


class Searched(Exception):
    pass


@pytest.fixture
def searched(monkeypatch):
    from kisetta import checks, liberty
    seen = {}

    def constraints(target, pairs=None, **options):
        seen["pairs"] = pairs
        raise Searched()

    monkeypatch.setattr(liberty, "read_library", lambda path, cell=None: {})
    monkeypatch.setattr(checks, "axes_against_cell", lambda *args: [])
    monkeypatch.setattr(flow, "chosen_view", lambda cell, corner: "extracted")
    monkeypatch.setattr(common, "resolve", lambda cell, corner, view: None)
    monkeypatch.setattr(flow, "constraints", constraints)
    return seen


@pytest.mark.parametrize("argv, count", [(["offgrid"], 51), (["offgrid", "--diagonal"], 20)])
def test_offgrid_searches_the_pairs_of_its_set(searched, argv, count):
    args = cli.parser().parse_args(argv + ["--cell", CELL, "--unseeded"])
    with pytest.raises(Searched):
        cli.command_offgrid(args)
    assert len(searched["pairs"]) == count
    assert searched["pairs"] == common.offgrid_pairs(CELL, every=count == 51)
    assert {(1.25, 0.175), (0.175, 0.03)} <= set(searched["pairs"])


def test_all_passes_diagonal_to_its_offgrid_check():
    assert cli.parser().parse_args(["all", "--diagonal"]).diagonal
    assert not cli.parser().parse_args(["all"]).diagonal


def test_the_makefile_sample_checks_the_diagonal_pairs_and_the_library_every_pair():
    from pathlib import Path
    text = (Path(__file__).parent.parent / "Makefile").read_text()
    recipes = {}
    target = None
    for line in text.splitlines():
        if line and not line.startswith(("\t", "#", " ")) and ":" in line:
            target = line.split(":")[0]
        elif line.startswith("\t") and target:
            recipes.setdefault(target, []).append(line.strip())
    assert any("all" in line and "--diagonal" in line for line in recipes["sample"])
    assert not any("--diagonal" in line for line in recipes["library"])
