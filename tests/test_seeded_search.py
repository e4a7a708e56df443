import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kisetta import seeds
from kisetta.checks import rebuilt_tolerance

ROOT = Path(__file__).parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"
PAIR = (0.01, 0.01)
FAULT = ROOT / "tests" / "faults" / "master_d_nfet_length_doubled.patch"
AGREEMENT = 0.2e-12
# two ends of each of three searches and two steps each, the two references and the
# four windows above the knee
SEEDED_KNEE = 20

# one knee of each pulse at PAIR in a copy of the project, seeded from the committed
# table or unseeded, printed as the result records
SEARCH = """
import json, sys
from kisetta import common, flow

if __name__ == "__main__":
    seeded = sys.argv[1] == "seeded"
    chosen = common.resolve("{cell}", "tt", "extracted")
    other = common.resolve("{cell}", "tt", "plain")
    seeding = flow.load_seeding(chosen, other) if seeded else None
    out = flow.constraints(chosen, pairs=[{pair}], full_pairs=[], chain=False, workers=2,
                           progress=False, tag=sys.argv[1], seeding=seeding)
    print(json.dumps(common.read_json(out)["points"]))
"""


def project_copy(folder, fault=None):
    for name in ("kisetta", "decks", "lib", "signoff"):
        shutil.copytree(ROOT / name, folder / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    if fault is not None:
        done = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    (folder / "search.py").write_text(SEARCH.format(cell=CELL, pair=PAIR))
    return folder


def searched(folder, mode):
    done = subprocess.run([sys.executable, "search.py", mode], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    points = json.loads(done.stdout.strip().splitlines()[-1])
    return {point["arc"]: point for point in points}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    clean = project_copy(tmp_path_factory.mktemp("clean"))
    faulted = project_copy(tmp_path_factory.mktemp("faulted"), FAULT)
    return {"clean": searched(clean, "seeded"), "seeded": searched(faulted, "seeded"),
            "unseeded": searched(faulted, "unseeded")}


def committed_seeds():
    return seeds.read(ROOT / "lib" / "tt" / f"{CELL}{seeds.SUFFIX}")


# on the clean cell the seeds of the right records close every search at once

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_clean_cell_finds_its_seeds(runs, edge):
    point = runs["clean"][edge]
    table = committed_seeds()
    expected = table.knee_seeds(table.view, "D", (), edge, *PAIR)
    for name, (failing, passing, misses, steps) in point["brackets"].items():
        assert misses == 0, (name, point["brackets"])
        assert steps <= 3, (name, point["brackets"])
        assert abs(passing - expected[name][0]) <= seeds.COMMITTED_HALF_WIDTH, name
    assert point["transients"] <= SEEDED_KNEE


# with the master's D-input nfet twice as long the seeds are wrong, and the search
# moves from them to the value that the unseeded search finds

def test_the_fault_moves_the_setup_past_the_rebuilt_tolerance(runs):
    point = runs["seeded"]["rise"]
    table = committed_seeds()
    recorded = table.knee_seeds(table.view, "D", (), "rise", *PAIR)
    written = recorded["sa"][0] + recorded["knee"][0]
    assert point["knee_setup"] - written > rebuilt_tolerance(written)
    assert point["brackets"]["sa"][2] >= 1


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("figure", ["setup_asymptote", "hold_asymptote", "knee_setup",
                                    "knee_hold"])
def test_the_seeded_search_ends_where_the_unseeded_one_does(runs, edge, figure):
    seeded, unseeded = runs["seeded"][edge], runs["unseeded"][edge]
    assert abs(seeded[figure] - unseeded[figure]) <= AGREEMENT
