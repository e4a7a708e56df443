import json
import multiprocessing
import os
from pathlib import Path

import pytest

from kisetta import ngspice, pool
from kisetta.ngspice import (
    Result,
    RunError,
    cache_key,
    check_log,
    included_files,
    ngspice_version,
    run_deck,
    run_many,
)

CASES = Path(__file__).parent / "cases" / "ngspice"


def deck(name):
    return (CASES / name).read_text()


def divider(value, extra=""):
    return (
        f"divider {value}\n"
        "v1 in 0 1\n"
        "r1 in out 1k\n"
        f"r2 out 0 {value}\n"
        f"{extra}"
        ".control\n"
        "op\n"
        "let vout = v(out)\n"
        'echo "vout = $&vout"\n'
        'echo "kisetta_done"\n'
        ".endc\n"
        ".end\n"
    )


@pytest.fixture
def cache(tmp_path):
    return tmp_path / "cache"


# version

def test_version_line():
    assert ngspice_version().startswith("ngspice-45")
    assert ngspice_version() is ngspice_version()


# figures

def test_figures_keep_repeats_and_strip_const(tmp_path, cache):
    result = run_deck(deck("figures.sp"), tmp_path / "run", cache_dir=cache)
    assert result.all("probe") == [0.0, 0.25, 0.5]
    assert result.get("probe") == 0.5
    assert result.get("tdel") == pytest.approx(6.93567e-10, rel=1e-5)
    assert result.get("boltz") == pytest.approx(1.380649e-23)
    assert [name for name, _ in result.figures] == ["probe"] * 3 + ["tdel", "boltz"]
    assert not result.from_cache
    assert (tmp_path / "run" / "deck.sp").read_text() == deck("figures.sp")
    assert "kisetta_done" in (tmp_path / "run" / "deck.log").read_text()


def test_meas_reports_are_not_figures():
    log = (
        "tdel                =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09\n"
        "vlate               =  9.476390e-01\n"
        "a_measurement_name_past_twenty=  9.476390e-01\n"
        "vlate = 9.47639E-01\n"
        "kisetta_done\n"
    )
    assert check_log(log) == [("vlate", 0.947639)]


def test_get_returns_last_in_both_orders():
    rising = Result([("x", 1.0), ("x", 2.0)], "", "k", False)
    falling = Result([("x", 2.0), ("x", 1.0)], "", "k", False)
    assert rising.get("x") == 2.0
    assert falling.get("x") == 1.0
    assert falling.all("x") == [2.0, 1.0]


def test_missing_figure_raises():
    result = Result([("x", 1.0)], "", "k", False)
    with pytest.raises(RunError, match="y"):
        result.get("y")
    with pytest.raises(RunError, match="y"):
        result.all("y")


def test_required_figure(tmp_path, cache):
    result = run_deck(divider("3k"), tmp_path, required=["vout"], cache_dir=cache)
    assert result.get("vout") == pytest.approx(0.75)
    with pytest.raises(RunError, match="required figures not printed: tsetup"):
        run_deck(divider("3k"), tmp_path, required=["vout", "tsetup"], cache_dir=cache)


@pytest.mark.parametrize("line", [
    "vout = 0.75.1",
    "vout = ",
    "vout = 1 2",
    "vout = nan",
    "vout = inf",
    "const.vout = 1e-9x",
])
def test_garbled_value_in_log(line):
    with pytest.raises(RunError, match="unparsable figure line"):
        check_log(f"{line}\nkisetta_done\n")


def test_garbled_value_from_ngspice(tmp_path, cache):
    with pytest.raises(RunError, match=r"unparsable figure line: vout = 0\.75\.1"):
        run_deck(deck("garbled.sp"), tmp_path, cache_dir=cache)
    assert not cache.exists()


# failures

def test_missing_done_line(tmp_path, cache):
    with pytest.raises(RunError, match="lacks kisetta_done"):
        run_deck(deck("no_done.sp"), tmp_path, cache_dir=cache)


def test_deck_error_line(tmp_path, cache):
    with pytest.raises(RunError, match="kisetta_error transient ended at 2n before its stop time"):
        run_deck(deck("deck_error.sp"), tmp_path, cache_dir=cache)


def test_unexpected_meas_failure(tmp_path, cache):
    with pytest.raises(RunError, match="ngspice reported: .*dq"):
        run_deck(deck("meas_fail.sp"), tmp_path, cache_dir=cache)
    assert not cache.exists()


def test_expected_meas_failure(tmp_path, cache):
    result = run_deck(deck("meas_fail.sp"), tmp_path, expected_failures=["dq"], cache_dir=cache)
    assert result.all("status") == [0.0]


def test_expected_name_matches_whole_word(tmp_path, cache):
    with pytest.raises(RunError, match="ngspice reported"):
        run_deck(deck("meas_fail.sp"), tmp_path, expected_failures=["d", "dq2"], cache_dir=cache)


@pytest.mark.parametrize("line", [
    "Error: measure  dq  trig(TRIG) : out of interval",
    " meas tran dq trig v(in) val=0.5 rise=3 targ v(out) val=0.5 rise=1 failed!",
    " .meas tran dq trig v(in) val=0.5 rise=3 targ v(out) val=0.5 rise=1 failed!",
    "Warning from checkvalid: vector dq is not available or has zero length.",
])
def test_meas_failure_texts(line):
    log = f"{line}\nkisetta_done\n"
    assert check_log(log, expected_failures=["dq"]) == []
    with pytest.raises(RunError, match="ngspice reported"):
        check_log(log, expected_failures=["dq2"])


@pytest.mark.parametrize("line", [
    "Error: Transient op failed, timestep too small",
    'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "out"',
    "tran simulation(s) aborted",
    "Warning: singular matrix:  check node out",
    "Warning: Dynamic gmin stepping failed",
    "Transient solution failed -",
    "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
    "Error: unknown subckt: x1 in 0 nosub",
    "Error: &dq: no such variable.",
    "Error: measure  dq  trig(TRIG) : out of interval",
])
def test_bad_lines(line):
    with pytest.raises(RunError, match="ngspice reported"):
        check_log(f"x = 1\n{line}\nkisetta_done\n", expected_failures=["other"])


def test_transient_failure(tmp_path, cache):
    with pytest.raises(RunError, match="exit status 1"):
        run_deck(deck("tran_fail.sp"), tmp_path, cache_dir=cache)


def test_unknown_dot_command_exit(tmp_path, cache):
    with pytest.raises(RunError, match="ngspice exit status 1, first report: Error on line 4"):
        run_deck(deck("bad_dot.sp"), tmp_path, cache_dir=cache)


def test_nonzero_exit_after_done(tmp_path, cache):
    with pytest.raises(RunError, match="ngspice exit status 3"):
        run_deck(deck("quit_code.sp"), tmp_path, cache_dir=cache)
    assert not cache.exists()


# includes

def test_included_files_follow_lib_sections():
    found = included_files(deck("top.sp"), CASES)
    names = [path.relative_to(CASES).as_posix() for path in found]
    assert names == [
        "load.inc",
        "models/corners/extra.inc",
        "models/models.lib",
        "models/corners/typ.inc",
        "models/corners/slow.inc",
    ]


def test_included_file_missing():
    with pytest.raises(RunError, match="included file missing: .include nothere.inc"):
        included_files(divider("3k", ".include nothere.inc\n"), CASES)


def test_missing_file_inside_include(tmp_path):
    (tmp_path / "outer.inc").write_text("* outer\n.inc inner.inc\n")
    with pytest.raises(RunError, match="outer.inc: included file missing: .inc inner.inc"):
        included_files(".include outer.inc\n", tmp_path)


def test_included_files_of_sky130():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    found = included_files(f"models\n.lib {library} tt\n", "/")
    assert found[0] == library
    assert library.parent / "corners/tt.spice" in found
    assert library.parent / "continuous/models_fet.spice" in found


def test_extra_files_are_copied(tmp_path, cache):
    load = tmp_path / "source" / "load.inc"
    load.parent.mkdir()
    load.write_text("r3 out 0 3k\n")
    text = divider("3k", ".include load.inc\n")
    first = run_deck(text, tmp_path / "a", files=[load], cache_dir=cache)
    second = run_deck(text, tmp_path / "b", files=[load], cache_dir=cache)
    assert first.get("vout") == pytest.approx(0.6)
    assert (tmp_path / "a" / "load.inc").read_text() == "r3 out 0 3k\n"
    assert second.from_cache and second.key == first.key


def test_extra_file_missing(tmp_path, cache):
    with pytest.raises(RunError, match="cannot copy"):
        run_deck(divider("3k"), tmp_path, files=[tmp_path / "absent.inc"], cache_dir=cache)


# cache

def test_cache_hit_does_not_run(tmp_path, cache, monkeypatch):
    first = run_deck(deck("figures.sp"), tmp_path / "a", cache_dir=cache)

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice ran on a cache hit")

    monkeypatch.setattr(ngspice.subprocess, "run", refuse)
    second = run_deck(deck("figures.sp"), tmp_path / "b", cache_dir=cache)
    assert second.from_cache
    assert second.figures == first.figures
    assert second.log == first.log
    assert not (tmp_path / "b" / "deck.log").exists()


def test_cache_off(tmp_path, cache):
    run_deck(divider("3k"), tmp_path, cache_dir=cache, use_cache=False)
    assert not cache.exists()


def test_cache_hit_checks_expected_failures_again(tmp_path, cache):
    run_deck(deck("meas_fail.sp"), tmp_path, expected_failures=["dq"], cache_dir=cache)
    with pytest.raises(RunError, match="ngspice reported"):
        run_deck(deck("meas_fail.sp"), tmp_path, cache_dir=cache)


def test_key_follows_include_content(tmp_path):
    part = tmp_path / "part.inc"
    part.write_text("r3 out 0 1k\n")
    text = divider("3k", ".include part.inc\n")
    before = cache_key(text, included_files(text, tmp_path))
    part.write_text("r3 out 0 2k\n")
    after = cache_key(text, included_files(text, tmp_path))
    assert before != after


def test_key_follows_deck_text(tmp_path):
    assert cache_key(divider("3k"), []) != cache_key(divider("4k"), [])


def test_key_follows_version(monkeypatch):
    before = cache_key(divider("3k"), [])
    monkeypatch.setattr(ngspice, "ngspice_version", lambda: "ngspice-46 : Circuit level simulation program")
    assert cache_key(divider("3k"), []) != before


def test_key_names_files_relative_to_folder(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "part.inc").write_text("r3 out 0 1k\n")
    first = cache_key("deck", [tmp_path / "a/part.inc"], tmp_path / "a")
    second = cache_key("deck", [tmp_path / "b/part.inc"], tmp_path / "b")
    absolute = cache_key("deck", [tmp_path / "b/part.inc"])
    assert first == second != absolute


def test_corrupt_cache_entry_reruns(tmp_path, cache):
    first = run_deck(divider("3k"), tmp_path, cache_dir=cache)
    entry = cache / f"{first.key}.json"
    for garbage in ("{not json", json.dumps({"figures": [["vout", 0.5]], "log": first.log}), "[]"):
        entry.write_text(garbage)
        again = run_deck(divider("3k"), tmp_path, cache_dir=cache)
        assert not again.from_cache
        assert again.get("vout") == pytest.approx(0.75)
        assert json.loads(entry.read_text())["figures"] == [["vout", 0.75]]


def test_cache_write_is_atomic(tmp_path, cache, monkeypatch):
    result = run_deck(divider("3k"), tmp_path, cache_dir=cache)
    assert sorted(path.name for path in cache.iterdir()) == [f"{result.key}.json"]

    def broken(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(ngspice.os, "replace", broken)
    with pytest.raises(OSError, match="disk full"):
        run_deck(divider("5k"), tmp_path, cache_dir=cache)
    assert sorted(path.name for path in cache.iterdir()) == [f"{result.key}.json"]


# pool

def numbered(index):
    return (
        f"job {index}\n"
        "v1 in 0 1\n"
        "r1 in out 1k\n"
        f"r2 out 0 {index + 1}k\n"
        ".control\n"
        "op\n"
        f"let job = {index}\n"
        'echo "job = $&job"\n'
        'echo "kisetta_done"\n'
        ".endc\n"
        ".end\n"
    )


def test_run_many_keeps_order(tmp_path, cache, capsys):
    jobs = [{"deck_text": numbered(i), "cache_dir": cache} for i in range(5)]
    results = run_many(jobs, workers=2, root=tmp_path)
    assert [result.get("job") for result in results] == [0, 1, 2, 3, 4]
    assert results[0].folder == tmp_path / f"p{os.getpid()}" / "w0"
    assert results[1].folder == tmp_path / f"p{os.getpid()}" / "w1"
    assert {result.folder for result in results} == {tmp_path / f"p{os.getpid()}" / "w0", tmp_path / f"p{os.getpid()}" / "w1"}
    assert "5/5" in capsys.readouterr().err


def test_run_many_one_worker(tmp_path, cache, capsys):
    jobs = [{"deck_text": numbered(i), "cache_dir": cache} for i in range(2)]
    results = run_many(jobs, workers=1, root=tmp_path, progress=False)
    assert [result.get("job") for result in results] == [0, 1]
    assert {result.folder for result in results} == {tmp_path / f"p{os.getpid()}" / "w0"}
    assert capsys.readouterr().err == ""


def test_run_many_failure_names_job(tmp_path, cache):
    jobs = [{"deck_text": numbered(i), "cache_dir": cache} for i in range(4)]
    jobs[2] = {"deck_text": deck("no_done.sp"), "cache_dir": cache}
    with pytest.raises(RunError, match=r"job 2 \(divider without done line\).*lacks kisetta_done"):
        run_many(jobs, workers=2, root=tmp_path, progress=False)
    assert multiprocessing.active_children() == []


def test_run_many_bad_keyword(tmp_path, cache):
    jobs = [{"deck_text": numbered(i), "cache_dir": cache} for i in range(3)]
    jobs[1]["corner"] = "tt"
    with pytest.raises(RunError, match=r"job 1 \(job 1\): TypeError: .*corner"):
        run_many(jobs, workers=2, root=tmp_path, progress=False)


def test_run_many_failure_inline(tmp_path, cache):
    jobs = [{"deck_text": deck("deck_error.sp"), "cache_dir": cache}]
    with pytest.raises(RunError, match=r"job 0 \(deck that stops itself\)"):
        run_many(jobs, workers=2, root=tmp_path, progress=False)


def test_run_many_rejects_folder(tmp_path):
    with pytest.raises(RunError, match="assigns folders"):
        run_many([{"deck_text": numbered(0), "folder": tmp_path}], root=tmp_path)


def test_run_many_empty(tmp_path):
    assert run_many([], root=tmp_path) == []


def test_worker_count(monkeypatch):
    monkeypatch.delenv("KISETTA_WORKERS", raising=False)
    # the cores this process may use, which taskset can limit below os.cpu_count()
    assert pool.worker_count() == len(os.sched_getaffinity(0))
    assert pool.worker_count(1) == 1
    monkeypatch.setenv("KISETTA_WORKERS", "3")
    assert pool.worker_count() == 3
    assert pool.worker_count(2) == 2
    for text in ("0", "-1", "two"):
        monkeypatch.setenv("KISETTA_WORKERS", text)
        with pytest.raises(RunError):
            pool.worker_count()
    with pytest.raises(RunError):
        pool.worker_count(0)


def test_run_many_uses_env_workers(tmp_path, cache, monkeypatch):
    monkeypatch.setenv("KISETTA_WORKERS", "2")
    jobs = [{"deck_text": numbered(i), "cache_dir": cache} for i in range(3)]
    results = run_many(jobs, root=tmp_path, progress=False)
    assert {result.folder for result in results} == {tmp_path / f"p{os.getpid()}" / "w0", tmp_path / f"p{os.getpid()}" / "w1"}
