from dataclasses import dataclass, field, fields, replace

from .contour import RELAXED_TOLERANCE, RelaxedMiss, SearchError, ended_searches, job_transients
from .deck import RELAX_FACTORS


@dataclass
class Outcome:
    """one job of a first-pass deck, as its last run left it"""
    entry: tuple
    job: object
    result: object
    point: object = None
    error: SearchError = None
    # every run of the job: relax factor, deck key, reference moved, transients, misses
    runs: list = field(default_factory=list)

    @property
    def first_deck(self):
        return self.runs[0]["deck"]

    @property
    def transients(self):
        counts = [run["transients"] for run in self.runs]
        return None if None in counts else sum(counts)

    def fields(self):
        """what the result record of a job that was run again adds: the first-pass deck it
        came from, its last relax factor and each of its runs"""
        if len(self.runs) == 1:
            return {}
        return {"first_deck": self.first_deck, "relax": self.job.relax,
                "relaxed_runs": [dict(run) for run in self.runs]}


def first_deck(record):
    """the key of the first-pass deck that a result record came from"""
    return record.get("first_deck", record.get("deck"))


def record_decks(record):
    """the keys of every deck that ran a record's job"""
    runs = record.get("relaxed_runs")
    if runs:
        return [run.get("deck") for run in runs]
    return [record.get("deck")]


def relaxed_copy(job):
    """the job at twice its relax factor, starting from its own limits or its seeds"""
    relax = 2 * job.relax
    if relax not in RELAX_FACTORS:
        raise SearchError(f"{job.name}: the relaxed skew cannot be doubled past "
                          f"{RELAX_FACTORS[-1]} times")
    return replace(job, relax=relax, neighbour=None, searches=[])


def relaxed_deck(entry, jobs):
    """a deck like the entry's that holds each job at twice its relax factor; a job that
    names another of the jobs (a removal's recovery twin) names that one's copy"""
    deck = entry[0]
    copies = [relaxed_copy(job) for job in jobs]
    copied = {id(job): copy for job, copy in zip(jobs, copies)}
    for copy in copies:
        for item in fields(copy):
            linked = getattr(copy, item.name)
            if item.name != "neighbour" and id(linked) in copied:
                setattr(copy, item.name, copied[id(linked)])
    fresh = deck.emptied(f"{deck.title}, at {copies[0].relax} times the relaxed skew")
    for copy in copies:
        fresh.add(copy)
    return fresh, copies


def _describe(entry, job):
    return (f"{job.name} ({entry[0].title}, CLK {job.clk_slew} ns, "
            f"{entry[0].pulsed} {job.data_slew} ns)")


def _moved(point, error):
    if isinstance(error, RelaxedMiss):
        return error.moved
    if point is not None and getattr(point, "reference_doubled", None) is not None:
        return abs(point.reference_doubled - point.reference)
    return None


def _collect(outcome, collect, strict):
    job, result = outcome.job, outcome.result
    try:
        outcome.point, outcome.error = collect(outcome.entry, result, job), None
    except RelaxedMiss as miss:
        outcome.point, outcome.error = None, miss
    except SearchError as error:
        if strict:
            raise
        outcome.point, outcome.error = None, error
    ended = ended_searches(result.figures, job.name, job.searches)
    outcome.runs.append({"relax": job.relax, "deck": result.key,
                         "moved": _moved(outcome.point, outcome.error),
                         "transients": job_transients(result.figures, job.name),
                         "misses": sum(int(end[2]) for end in ended.values())})


def given_up(outcome, describe=_describe):
    """the error of a point whose reference still moved at the last relax factor"""
    runs = outcome.runs
    relaxed = getattr(outcome.error, "relaxed", "skew")
    moved = ", ".join(f"{run['moved'] * 1e12:.3f}" for run in runs[:-1])
    factors = ", ".join(str(run["relax"]) for run in runs[:-1])
    return SearchError(f"{describe(outcome.entry, outcome.job)}: the reference delay moved by "
                       f"{moved} and {runs[-1]['moved'] * 1e12:.3f} ps as the relaxed "
                       f"{relaxed} was doubled from {factors} and {runs[-1]['relax']} times "
                       f"its first value, each at least {RELAXED_TOLERANCE * 1e12:.1f} ps, so "
                       f"the point is given up")


def search_relaxed(entries, collect, run, render=relaxed_deck, strict=True, describe=_describe):
    """run the first-pass decks, then every job whose reference delay moved by 0.1 ps or
    more when its relaxed skew doubled, again at twice its relax factor, at most twice
    (DR-29); one outcome per job of every entry, in order

    Each entry is a tuple that starts with its deck and its jobs. collect(entry, result, job)
    gives the job's point and raises RelaxedMiss where the reference moved; run(decks) gives
    one result per deck; render(entry, jobs) gives a deck like the entry's that holds copies
    of the jobs at twice their relax factor under the same names, and the copies. A strict
    run stops on the first other miss and on a point given up; otherwise an outcome keeps
    its error.
    """
    results = run([entry[0] for entry in entries])
    if len(results) != len(entries):
        raise SearchError(f"{len(entries)} decks were run, {len(results)} results came back")
    outcomes = []
    for entry, result in zip(entries, results):
        for job in entry[1]:
            outcome = Outcome(entry=entry, job=job, result=result)
            _collect(outcome, collect, strict)
            outcomes.append(outcome)

    for _ in RELAX_FACTORS[1:]:
        missed = [outcome for outcome in outcomes if isinstance(outcome.error, RelaxedMiss)]
        if not missed:
            break
        # the misses of one first-pass deck share a retry deck
        batches = {}
        for outcome in missed:
            batches.setdefault(id(outcome.entry), []).append(outcome)
        retries = []
        for batch in batches.values():
            deck, copies = render(batch[0].entry, [outcome.job for outcome in batch])
            named = {copy.name: copy for copy in copies}
            if sorted(named) != sorted(outcome.job.name for outcome in batch):
                raise SearchError(f"the retry deck {deck.title} does not hold the jobs "
                                  f"it was given")
            retries.append((deck, batch, named))
        results = run([deck for deck, *_ in retries])
        if len(results) != len(retries):
            raise SearchError(f"{len(retries)} retry decks were run, {len(results)} results "
                              f"came back")
        for (_, batch, named), result in zip(retries, results):
            for outcome in batch:
                outcome.job, outcome.result = named[outcome.job.name], result
                _collect(outcome, collect, strict)

    for outcome in outcomes:
        if isinstance(outcome.error, RelaxedMiss):
            outcome.error = given_up(outcome, describe)
            if strict:
                raise outcome.error
    return outcomes
