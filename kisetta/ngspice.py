import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path


class RunError(Exception):
    pass


DONE_LINE = "kisetta_done"
ERROR_PREFIX = "kisetta_error"

_NAME = r"[A-Za-z_][A-Za-z0-9_.:]*"
_FLOAT = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_FIGURE = re.compile(rf"^\s*(?:const\.)?({_NAME})\s*=(.*)$")
_MEAS_REPORT = re.compile(rf"^({_NAME})( *)=  \S+(?:\s+targ=\s*\S+\s+trig=\s*\S+|\s+from=\s*\S+\s+to=\s*\S+)?\s*$")

_BAD = re.compile(
    r"error|timestep too small|singular matrix|no convergence|aborted|doanalyses"
    r"|failed|warning from checkvalid|ignored",
    re.IGNORECASE,
)
_MEAS_FAILURES = [
    re.compile(r"^error: measure\s+(\S+)\s", re.IGNORECASE),
    re.compile(r"^\.?meas\w*\s+\w+\s+(\S+)\s.*\bfailed!?$", re.IGNORECASE),
    re.compile(r"^warning from checkvalid: vector (\S+) is not available", re.IGNORECASE),
]

_DIRECTIVE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)

_version = None


def ngspice_version():
    global _version
    if _version is None:
        try:
            done = subprocess.run(
                ["ngspice", "-v"], capture_output=True, text=True, errors="replace",
                stdin=subprocess.DEVNULL,
            )
        except OSError as exc:
            raise RunError(f"cannot start ngspice: {exc}") from exc
        lines = [line.strip(" *\t") for line in done.stdout.splitlines()]
        found = [line for line in lines if line.startswith("ngspice-")]
        if done.returncode != 0 or not found:
            raise RunError(f"ngspice -v gave no version line (exit {done.returncode})")
        _version = found[0]
    return _version


@dataclass
class Result:
    figures: list
    log: str
    key: str
    from_cache: bool
    folder: Path = None

    def all(self, name):
        values = [value for figure, value in self.figures if figure == name]
        if not values:
            raise RunError(f"figure {name} not printed by the deck in {self.folder}")
        return values

    def get(self, name):
        return self.all(name)[-1]


# include walk

def _split_arguments(text):
    text = text.strip()
    arguments = []
    while text:
        if text[0] in "\"'":
            end = text.find(text[0], 1)
            if end < 0:
                raise RunError(f"unterminated quote in {text!r}")
            arguments.append(text[1:end])
            text = text[end + 1:].lstrip()
        else:
            token, _, text = text.partition(" ")
            arguments.append(token)
            text = text.lstrip()
    return arguments


def _directives(text):
    for line in text.splitlines():
        match = _DIRECTIVE.match(line)
        if not match:
            continue
        arguments = _split_arguments(match.group(2).replace("\t", " "))
        kind = match.group(1).lower()
        # a one-word .lib opens a section, only .lib FILE SECTION names a file
        if kind == "lib" and len(arguments) < 2:
            continue
        if arguments:
            yield line.strip(), arguments[0]


def included_files(deck_text, deck_dir):
    found = []
    seen = set()

    def walk(text, folder, source):
        for line, name in _directives(text):
            path = Path(os.path.expanduser(name))
            if not path.is_absolute():
                path = Path(folder) / path
            path = Path(os.path.abspath(path))
            if path in seen:
                continue
            if not path.is_file():
                raise RunError(f"{source}: included file missing: {line}")
            seen.add(path)
            found.append(path)
            walk(path.read_text(errors="replace"), path.parent, path)

    walk(deck_text, deck_dir, "deck")
    return found


# cache key

def _key_name(path, folder):
    path = Path(os.path.abspath(path))
    if folder is not None:
        try:
            return path.relative_to(os.path.abspath(folder)).as_posix()
        except ValueError:
            pass
    return path.as_posix()


def cache_key(deck_text, files, folder=None):
    # files inside folder are hashed under their relative name, so one deck
    # has the same key in every worker folder
    entries = {}
    for path in files:
        entries[_key_name(path, folder)] = Path(path)

    digest = hashlib.sha256()
    for part in (deck_text, ngspice_version()):
        data = part.encode()
        digest.update(len(data).to_bytes(8, "little"))
        digest.update(data)
    for name in sorted(entries):
        try:
            content = entries[name].read_bytes()
        except OSError as exc:
            raise RunError(f"cannot read {entries[name]}: {exc}") from exc
        for data in (name.encode(), content):
            digest.update(len(data).to_bytes(8, "little"))
            digest.update(data)
    return digest.hexdigest()


# log check

def _meas_failure(line):
    for pattern in _MEAS_FAILURES:
        match = pattern.match(line)
        if match:
            return match.group(1)
    return None


def _is_meas_report(line):
    # ngspice reports every meas as "%-20s=  %e" on stdout; decks echo their
    # own figures, so these reports are skipped to avoid counting a value twice
    match = _MEAS_REPORT.match(line)
    if not match:
        return False
    return len(match.group(1)) + len(match.group(2)) == max(20, len(match.group(1)))


def _figure(line):
    match = _FIGURE.match(line)
    if not match or _is_meas_report(line):
        return None
    name, text = match.group(1), match.group(2).strip()
    if not _FLOAT.fullmatch(text):
        raise RunError(f"unparsable figure line: {line.strip()}")
    value = float(text)
    if not math.isfinite(value):
        raise RunError(f"unparsable figure line: {line.strip()}")
    return name, value


def check_log(log, expected_failures=(), required=()):
    expected = set(expected_failures)
    figures = []
    done = False
    for raw in log.splitlines():
        line = raw.strip()
        if line.startswith(ERROR_PREFIX):
            raise RunError(f"deck stopped: {line}")
        if line == DONE_LINE:
            done = True
            continue
        figure = _figure(raw)
        if figure is not None:
            figures.append(figure)
            continue
        if _BAD.search(line):
            measurement = _meas_failure(line)
            if measurement is None or measurement not in expected:
                raise RunError(f"ngspice reported: {line}")
    if not done:
        raise RunError(f"log lacks {DONE_LINE}, the deck quit early or crashed")
    names = {name for name, _ in figures}
    missing = [name for name in required if name not in names]
    if missing:
        raise RunError(f"required figures not printed: {', '.join(missing)}")
    return figures


# cache entries

def _read_cache(path, expected_failures, required):
    try:
        entry = json.loads(path.read_text())
        log = entry["log"]
        stored = [(str(name), float(value)) for name, value in entry["figures"]]
        if not isinstance(log, str):
            return None
        figures = check_log(log, expected_failures, required)
    except (OSError, ValueError, KeyError, TypeError, RunError):
        return None
    if figures != stored:
        return None
    return figures, log


def _write_cache(path, figures, log):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps({"figures": [[name, value] for name, value in figures], "log": log})
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.stem + ".", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# runner

def _copy_files(files, folder):
    copied = []
    for source in files:
        source = Path(source)
        target = folder / source.name
        if target in copied:
            raise RunError(f"two extra files share the name {source.name}")
        try:
            if not (target.exists() and target.samefile(source)):
                shutil.copyfile(source, target)
        except OSError as exc:
            raise RunError(f"cannot copy {source} into {folder}: {exc}") from exc
        copied.append(target)
    return copied


def deck_cache_key(deck_text, files=()):
    """the cache key that run_deck gives this deck, without running it"""
    with tempfile.TemporaryDirectory(prefix="kisetta_key_") as name:
        folder = Path(name)
        copied = _copy_files(files, folder)
        return cache_key(deck_text, included_files(deck_text, folder) + copied, folder)


def run_deck(deck_text, folder, files=(), expected_failures=(), required=(),
             cache_dir=Path("build/cache"), use_cache=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copied = _copy_files(files, folder)
    inputs = included_files(deck_text, folder) + copied
    key = cache_key(deck_text, inputs, folder)
    entry = Path(cache_dir) / f"{key}.json"

    if use_cache:
        cached = _read_cache(entry, expected_failures, required)
        if cached is not None:
            return Result(cached[0], cached[1], key, True, folder)

    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = folder / "deck.log"
    try:
        with open(log_path, "wb") as log_file:
            done = subprocess.run(
                ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                stdin=subprocess.DEVNULL, stdout=log_file, stderr=subprocess.STDOUT,
            )
    except OSError as exc:
        raise RunError(f"cannot start ngspice in {folder}: {exc}") from exc
    log = log_path.read_text(errors="replace")

    try:
        if done.returncode != 0:
            bad = [line.strip() for line in log.splitlines() if _BAD.search(line)]
            detail = f", first report: {bad[0]}" if bad else ""
            raise RunError(f"ngspice exit status {done.returncode}{detail}")
        figures = check_log(log, expected_failures, required)
    except RunError as exc:
        raise RunError(f"{log_path}: {exc}") from None

    if use_cache:
        _write_cache(entry, figures, log)
    return Result(figures, log, key, False, folder)


def run_many(jobs, workers=None, root=Path("build/runs"), progress=True):
    from kisetta.pool import run_many as run_pool

    return run_pool(jobs, workers=workers, root=root, progress=progress)
