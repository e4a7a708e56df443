import multiprocessing
import os
import signal
import sys
from multiprocessing.connection import wait
from pathlib import Path

from kisetta.ngspice import RunError, run_deck


def worker_count(workers=None):
    if workers is None:
        text = os.environ.get("KISETTA_WORKERS", "").strip()
        if not text:
            # the cores this process may run on, which taskset or a container can limit
            return len(os.sched_getaffinity(0)) or 1
        try:
            workers = int(text)
        except ValueError:
            raise RunError(f"KISETTA_WORKERS is not a whole number: {text!r}") from None
    if workers < 1:
        raise RunError(f"worker count must be at least 1, got {workers}")
    return workers


def _describe(error):
    if isinstance(error, RunError):
        return str(error)
    return f"{type(error).__name__}: {error}"


def _job_name(index, job):
    lines = str(job.get("deck_text", "")).splitlines()
    title = lines[0].strip() if lines else "no deck text"
    return f"job {index} ({title})"


def _serve(connection, folder):
    # SystemExit raised inside subprocess.run kills the running ngspice, so a
    # terminated worker leaves no simulation behind
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(1))
    while True:
        try:
            message = connection.recv()
        except EOFError:
            return
        if message is None:
            return
        index, job = message
        try:
            reply = (index, run_deck(folder=folder, **job), None)
        except Exception as error:
            reply = (index, None, _describe(error))
        connection.send(reply)


class _Progress:
    def __init__(self, planned, enabled):
        self.planned = planned
        self.done = 0
        self.enabled = enabled
        self.show()

    def show(self):
        if not self.enabled:
            return
        width = 30
        filled = width * self.done // self.planned
        bar = "#" * filled + "." * (width - filled)
        sys.stderr.write(f"\rngspice [{bar}] {self.done}/{self.planned}")
        sys.stderr.flush()

    def step(self):
        self.done += 1
        self.show()

    def close(self):
        if self.enabled:
            sys.stderr.write("\n")
            sys.stderr.flush()


def _run_inline(jobs, folder, progress):
    results = []
    try:
        for index, job in enumerate(jobs):
            try:
                results.append(run_deck(folder=folder, **job))
            except Exception as error:
                raise RunError(f"{_job_name(index, job)}: {_describe(error)}") from None
            progress.step()
    finally:
        progress.close()
    return results


def run_many(jobs, workers=None, root=Path("build/runs"), progress=True):
    jobs = list(jobs)
    for index, job in enumerate(jobs):
        if "folder" in job:
            raise RunError(f"{_job_name(index, job)}: the pool assigns folders itself")
    if not jobs:
        return []
    count = min(worker_count(workers), len(jobs))
    # one set of worker folders per calling process, so two runs never share one
    root = Path(root) / f"p{os.getpid()}"
    bar = _Progress(len(jobs), progress)
    if count == 1:
        return _run_inline(jobs, root / "w0", bar)

    context = multiprocessing.get_context("spawn")
    processes = []
    connections = []
    current = {}
    results = [None] * len(jobs)
    failure = None
    pending = iter(enumerate(jobs))

    def dispatch(k):
        for index, job in pending:
            connections[k].send((index, job))
            current[k] = index
            return
        current.pop(k, None)

    try:
        for k in range(count):
            parent, child = context.Pipe()
            process = context.Process(target=_serve, args=(child, root / f"w{k}"), daemon=True)
            process.start()
            child.close()
            processes.append(process)
            connections.append(parent)
        for k in range(count):
            dispatch(k)

        while current and failure is None:
            watched = [connections[k] for k in current] + [processes[k].sentinel for k in current]
            ready = wait(watched)
            for k in list(current):
                index = current[k]
                if connections[k] in ready or connections[k].poll():
                    try:
                        _, result, error = connections[k].recv()
                    except EOFError:
                        result, error = None, "worker process ended without a reply"
                elif processes[k].sentinel in ready:
                    result, error = None, f"worker process ended with exit code {processes[k].exitcode}"
                else:
                    continue
                if error is not None:
                    failure = f"{_job_name(index, jobs[index])}: {error}"
                    break
                results[index] = result
                bar.step()
                dispatch(k)
    finally:
        if failure is None and not current:
            for connection in connections:
                try:
                    connection.send(None)
                except OSError:
                    pass
        else:
            for process in processes:
                process.terminate()
        for process in processes:
            process.join()
        for connection in connections:
            connection.close()
        bar.close()

    if failure is not None:
        raise RunError(failure)
    return results
