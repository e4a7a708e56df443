from dataclasses import dataclass, field

from .common import FlowError, release_index, write_results
from .contour import Search, SearchError, _figure, _search, ended_searches, references
from .deck import (INIT_GAP, INIT_HIGH, INIT_RAMP, NEIGHBOUR_WIDTH, RAMP_SHARE, TSTEP,
                   ConstraintDeck, DeckError, ramp, relaxed_skew, render)
from .ngspice import run_many

KINDS = ("recovery", "removal")
# the reset histories after which recovery and removal are searched (DR-28, DR-31,
# DR-35); each starts in operation with Q stored high and RESET_B then falling
HISTORIES = ("still", "pulse", "pulsing", "shortest")
HISTORY_TAGS = {"still": "s", "pulse": "p", "pulsing": "c", "shortest": "n"}
TRAIN_PULSES = 4
# D is held high and Q is cleared by the reset, so a capture is a Q rise
JUDGES = {"capture": "rise", "block": "block"}
PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


@dataclass
class ReleaseJob:
    """one RESET_B release arc, recovery or removal, after one reset history at one
    slew pair

    The recovery skew runs from RESET_B's 50% rising point to CLK's, the removal
    skew from CLK's to RESET_B's. A job with a twin borrows the reference delay of the
    twin's reference job, which must come before it in the same deck: a removal job
    the recovery of its history, and the shortest reset's recovery the still one's. A
    job after the shortest reset needs the written RESET_B pulse width at its slew (mpw).
    """
    name: str
    kind: str
    rule: str
    clk_slew: float
    reset_slew: float
    neighbour: "ReleaseJob | None" = None
    twin: "ReleaseJob | None" = None
    history: str = "still"
    mpw: float = None
    # predicted skew and half-width of the search, from the caller
    seeds: dict = field(default_factory=dict)
    searches: list = field(default_factory=list)
    relax: int = 1

    @property
    def arc(self):
        return JUDGES[self.rule]

    @property
    def owner(self):
        """the job whose reference delay this job reads"""
        job = self
        while job.twin is not None:
            job = job.twin
        return job

    @property
    def data_slew(self):
        # the constrained pin's slew, under the name the chained brackets read
        return self.reset_slew

    @property
    def relaxed(self):
        return self.relax * relaxed_skew(self.clk_slew, self.reset_slew)


@dataclass
class ReleasePoint:
    job: str
    kind: str
    history: str
    clk_slew: float
    reset_slew: float
    reference: float
    reference_doubled: float
    value: float
    search: Search
    transients: int


def history_clock(history, assert_end):
    """the fast clock pulses that a history runs after RESET_B has fallen, as
    (rise start, fall end) pairs, and the time from which the judged edges may come"""
    period = 2 * INIT_RAMP + INIT_HIGH + INIT_GAP
    pulses = []
    if history == "pulse":
        pulses = [assert_end + INIT_GAP]
    elif history == "pulsing":
        pulses = [assert_end + INIT_GAP + n * period for n in range(TRAIN_PULSES)]
    elif history not in ("still", "shortest"):
        raise DeckError(f"unknown reset history {history!r}")
    edges = [(start, start + 2 * INIT_RAMP + INIT_HIGH) for start in pulses]
    # the still clock waits as long as the one pulse takes, so that the two histories
    # differ in that pulse alone
    t0 = assert_end + INIT_GAP + 2 * INIT_RAMP + INIT_HIGH + INIT_GAP
    if edges:
        t0 = edges[-1][1] + INIT_GAP
    return edges, t0


class ReleaseDeck(ConstraintDeck):
    """renders one ngspice deck that searches the RESET_B release of one cell"""

    deck_template = "dff_release.sp"

    def __init__(self, cell, corner, view, netlist, vdd, temperature, section, pdk_root,
                 state_net, **options):
        options.setdefault("ports", PORTS)
        options.setdefault("pin", "RESET_B")
        super().__init__(cell, corner, view, netlist, vdd, temperature, section, pdk_root,
                         "rise", state_net, **options)
        self._history = None

    def add(self, job):
        if job.kind not in KINDS:
            raise DeckError(f"unknown release arc {job.kind!r} of job {job.name}")
        if job.rule not in JUDGES:
            raise DeckError(f"job {job.name} has the rule {job.rule!r}, which has no judge")
        if job.history not in HISTORIES:
            raise DeckError(f"job {job.name} has the reset history {job.history!r}")
        if job.history == "shortest" and not (job.mpw or 0) > 0:
            raise DeckError(f"job {job.name} after the shortest reset needs the written "
                            f"RESET_B pulse width, not {job.mpw!r}")
        if any(j.name == job.name for j in self.jobs):
            raise DeckError(f"job {job.name} appears twice")
        if job.kind == "removal" and job.twin is None:
            raise DeckError(f"removal job {job.name} needs its recovery twin")
        if job.kind == "recovery" and (job.twin is None) != (job.history != "shortest"):
            raise DeckError(f"recovery job {job.name} after the {job.history} reset must "
                            f"{'borrow' if job.history == 'shortest' else 'measure'} its "
                            f"reference delay")
        if job.twin is not None:
            twin = job.twin
            if not any(j is twin for j in self.jobs) or twin.kind != "recovery":
                raise DeckError(f"job {job.name} needs its recovery twin earlier in the deck")
            history = "still" if job.kind == "recovery" else job.history
            if ((twin.clk_slew, twin.reset_slew, twin.history)
                    != (job.clk_slew, job.reset_slew, history)):
                raise DeckError(f"job {job.name} and its twin {twin.name} differ in slews or "
                                f"history")
        self.jobs.append(job)
        return job

    def _judged(self, job):
        # a release job names its own judge by its rule
        return job.arc

    def _clock_points(self, job):
        """the fixed points of the clock wave before the judged edge"""
        a0 = 0.1e-9
        a1 = a0 + INIT_RAMP
        b0 = a1 + self.init_high
        b1 = b0 + INIT_RAMP
        rh = ramp(job.reset_slew) / 2
        assertion = b1 + INIT_GAP + rh
        edges, t0 = history_clock(job.history, assertion + rh)
        if job.history == "shortest":
            # the earliest assertion still starts a gap after the loading pulse
            assertion = -1.0
            t0 = b1 + INIT_GAP + job.mpw + rh
        points = [(0.0, 0), (a0, 0), (a1, 1), (b0, 1), (b1, 0)]
        for rise, fall in edges:
            points += [(rise, 0), (rise + INIT_RAMP, 1), (fall - INIT_RAMP, 1), (fall, 0)]
        text = " ".join(f"{time:.9e} {'$&vdd' if level else '0'}" for time, level in points)
        return text, assertion, t0

    def _stimulus(self, search):
        return render("release.inc", search=search, tstep=TSTEP, state_net=self.state_net,
                      clock=self._history)

    def _reference(self, job, suffix, skew):
        result = self.vector(f"r_{job.name}_{suffix}")
        lines = [f"let e_ts = {skew:.6e}", "let e_th = 0", "let e_settle = 3e-9",
                 render("reference.inc", search=f"{job.name}_{suffix}",
                        stimulus=self._stimulus(f"{job.name}_{suffix}"), qedge="rise",
                        result=result)]
        return "\n".join(lines)

    def _job_constants(self, job, assertion, t0):
        values = {"e_ch": ramp(job.clk_slew) / 2, "e_rh": ramp(job.reset_slew) / 2,
                  "e_t0": t0, "e_assert": assertion,
                  "e_short": 1.0 if job.history == "shortest" else 0.0,
                  "e_mpw": job.mpw if job.history == "shortest" else 0.0,
                  "e_rail": 0.0, "e_half": self.vdd / 2}
        return self._constants(values)

    def _job(self, job):
        job.searches = []
        self._history, assertion, t0 = self._clock_points(job)
        relaxed = f"{job.relaxed:.6e}"
        parts = [f"* job {job.name}: RESET_B {job.kind} after the {job.history} reset, CLK "
                 f"slew {job.clk_slew} ns, RESET_B slew {job.reset_slew} ns",
                 self._job_constants(job, assertion, t0),
                 "let e_count = 0"]
        for name in ("e_ts", "e_th", "e_settle", "e_ref", "e_tq", "e_tclk", "e_edge", "e_q0",
                     "e_lead", "e_r0", "e_r1", "e_tq0", "e_c0", "e_c1", "e_fa", "e_f0", "e_f1",
                     "e_rbclk", "e_last", "e_tend", "e_tlast", "e_tj", "e_ok", "e_in", "e_tf",
                     "e_tail", "e_fig", "e_margin", "e_dep"):
            self.vector(name)

        # reference delay of the capture, and the same with the relaxed skew doubled
        if job.twin is None:
            parts.append(self._reference(job, "ref", job.relaxed))
            parts.append(self._reference(job, "ref2", 2 * job.relaxed))
        parts.append(f"let e_ref = r_{job.owner.name}_ref")
        parts.append("let e_settle = 4 * e_ref")

        if "skew" in job.seeds:
            pass_end, fail_end = self._seeded(job.seeds["skew"])
        elif job.neighbour is None:
            pass_end, fail_end = relaxed, f"-{relaxed}"
        else:
            step = RAMP_SHARE * abs(ramp(job.reset_slew) - ramp(job.neighbour.reset_slew))
            pass_end, fail_end = self._seeded((self._predicted(job, "skew"),
                                               NEIGHBOUR_WIDTH + step))
        skews = ("b_x", "0") if job.kind == "recovery" else ("0", "b_x")
        parts.append(self._bisect(job, "skew", pass_end, fail_end, relaxed, f"-{relaxed}",
                                  *skews))
        parts.append(f'echo "{job.name}_count = $&e_count"')
        return "\n".join(parts)


SCATTERED_PAIRS = 4
# the histories searched in one deck: the shortest reset borrows the still reset's
# reference delay, so the two share a deck
DECK_HISTORIES = (("still", "shortest"), ("pulse",), ("pulsing",))


def release_jobs(pairs, rules, widths, histories=HISTORIES, chain=True):
    """jobs grouped into decks by the histories that share one: at each pair, after each
    history, recovery and then the removal that borrows its reference delay

    On a grid each deck holds one CLK slew row, and each search starts from the one
    of its kind and history before it along the RESET_B slews. Scattered pairs (chain
    false) start from brackets at the limits, in decks of at most SCATTERED_PAIRS
    pairs so that they spread over the workers.
    """
    unknown = [history for history in histories if history not in HISTORIES]
    if unknown or not histories:
        raise FlowError(f"unknown reset histories {unknown or '(none given)'}")
    if "shortest" in histories and "still" not in histories:
        raise FlowError("the shortest reset borrows the still reset's reference delay, so "
                        "it needs the still reset in the same run")

    def pair_jobs(tag, clk, reset, before, group):
        jobs, measured = [], {}
        for history in group:
            letter = HISTORY_TAGS[history]
            mpw = widths(reset) if history == "shortest" else None
            recovery = ReleaseJob(f"rc{letter}{tag}", "recovery", rules["recovery"], clk, reset,
                                  neighbour=before.get(("recovery", history)), history=history,
                                  mpw=mpw, twin=measured.get("still") if history == "shortest"
                                  else None)
            removal = ReleaseJob(f"rm{letter}{tag}", "removal", rules["removal"], clk, reset,
                                 neighbour=before.get(("removal", history)), twin=recovery,
                                 history=history, mpw=mpw)
            measured[history] = recovery
            jobs += [recovery, removal]
        return jobs

    def keyed(jobs):
        return {(job.kind, job.history): job for job in jobs}

    groups = []
    for group in DECK_HISTORIES:
        group = [history for history in group if history in histories]
        if not group:
            continue
        if not chain:
            for start in range(0, len(pairs), SCATTERED_PAIRS):
                jobs = []
                for n, (clk, reset) in enumerate(pairs[start:start + SCATTERED_PAIRS], start):
                    jobs += pair_jobs(f"x{n}", clk, reset, {}, group)
                groups.append((None, tuple(group), jobs))
            continue
        rows = {}
        for clk, reset in pairs:
            rows.setdefault(clk, []).append(reset)
        for row, clk in enumerate(sorted(rows)):
            jobs, before = [], {}
            for column, reset in enumerate(sorted(rows[clk])):
                made = pair_jobs(f"{row}_{column}", clk, reset, before, group)
                jobs += made
                before = keyed(made)
            groups.append((clk, tuple(group), jobs))
    return groups


def largest(points):
    """the largest value of each (kind, CLK slew, RESET_B slew) over the histories"""
    found = {}
    for point in points:
        key = (point["kind"], point["clk_slew"], point["reset_slew"])
        histories = found.setdefault(key, {})
        history = point["history"]
        if history in histories:
            raise SearchError(f"{key[0]} after the {history} reset at CLK {key[1]} ns, "
                              f"RESET_B {key[2]} ns appears twice")
        histories[history] = point
    return {key: max(histories.values(), key=lambda point: point["value"])
            for key, histories in found.items()}


def release_point(figures, job):
    """collect one job's figures from a finished deck and check them"""
    if isinstance(figures, list):
        figures = dict(figures)
    reference, doubled = references(figures, job.owner.name)
    search = _search(figures, job.name, "skew")
    if not -job.relaxed < search.passing <= job.relaxed * (1 + 1e-6):
        raise SearchError(f"{job.name}: {job.kind} skew {search.passing} lies outside the "
                          f"relaxed skew {job.relaxed}")
    return ReleasePoint(job=job.name, kind=job.kind, history=job.history,
                        clk_slew=job.clk_slew, reset_slew=job.reset_slew, reference=reference,
                        reference_doubled=doubled, value=search.passing, search=search,
                        transients=int(_figure(figures, f"{job.name}_count")))


def release_tables(points):
    """recovery and removal rise_constraint in ns, rows of CLK slew by columns of
    RESET_B slew, each the largest over the histories searched"""
    lookup = largest(points)
    clk_index = sorted({point["clk_slew"] for point in points})
    reset_index = sorted({point["reset_slew"] for point in points})
    tables = {}
    for kind in KINDS:
        rows = []
        for clk in clk_index:
            row = []
            for reset in reset_index:
                if (kind, clk, reset) not in lookup:
                    raise SearchError(f"no {kind} point at CLK {clk} ns, RESET_B {reset} ns")
                row.append(lookup[(kind, clk, reset)]["value"] * 1e9)
            rows.append(row)
        tables[kind] = {"index_1": clk_index, "index_2": reset_index, "rise_constraint": rows}
    return tables


def release_rules(facts):
    """the rule of each release arc and the side inputs they share"""
    rules, sides = {}, set()
    for kind in KINDS:
        arc = facts.arc(kind)
        if (arc.pin, arc.related) != ("RESET_B", facts.clock):
            raise FlowError(f"{facts.name}: the {kind} arc runs from {arc.related} to "
                            f"{arc.pin}, the release decks drive RESET_B against "
                            f"{facts.clock}")
        if arc.rule not in JUDGES:
            raise FlowError(f"{facts.name}: the {kind} arc's rule {arc.rule!r} has no judge")
        rules[kind] = arc.rule
        sides.add(tuple(arc.sides))
    if len(sides) != 1:
        raise FlowError(f"{facts.name}: recovery and removal hold different side inputs")
    return rules, sides.pop()


class ResetWidths:
    """the written RESET_B low pulse width at any slew of its index range, read as
    OpenSTA reads a one-axis table, in seconds

    The widths are kept in ps to the seed table's four decimals, so that a deck
    rendered from a build's results and one rendered from the seed table written
    from them are the same text.
    """

    def __init__(self, widths, source):
        self.source = source
        self.points = sorted((float(slew), float(f"{width * 1e12:.4f}"))
                             for slew, width in widths.items())
        if len(self.points) < 2:
            raise FlowError(f"{source} holds {len(self.points)} RESET_B pulse widths, so "
                            f"the shortest reset cannot be placed")
        if any(not width > 0 for _, width in self.points):
            raise FlowError(f"{source} holds a RESET_B pulse width that is not positive")

    @classmethod
    def from_points(cls, points, source):
        """the larger width over the Q edges and side states at each slew"""
        widths = {}
        for point in points:
            slew = point["clk_slew"]
            widths[slew] = max(widths.get(slew, point["width"]), point["width"])
        return cls(widths, source)

    def __call__(self, slew):
        slews = [s for s, _ in self.points]
        if not slews[0] - 1e-9 <= slew <= slews[-1] + 1e-9:
            raise FlowError(f"RESET_B slew {slew} ns lies outside the pulse widths of "
                            f"{self.source} ({slews[0]} to {slews[-1]} ns)")
        for (s0, w0), (s1, w1) in zip(self.points, self.points[1:]):
            if slew <= s1 + 1e-9:
                width = w0 + (w1 - w0) * (slew - s0) / (s1 - s0)
                return float(f"{width:.4f}") * 1e-12
        raise FlowError(f"RESET_B slew {slew} ns is not placed in {self.source}")


def release_decks(target, pairs=None, chain=True, seeding=None, widths=None,
                  histories=HISTORIES):
    """the decks of the recovery and removal search, each with its jobs; with seeding
    every search starts from its seed, and no job from the one before it"""
    rules, sides = release_rules(target.facts)
    if widths is None:
        raise FlowError(f"{target.cell}: the release decks need the written RESET_B pulse "
                        f"widths for the shortest reset")
    if pairs is None:
        index = release_index(target.cell)
        pairs = [(c, r) for c in index for r in index]
    if not pairs:
        raise FlowError(f"{target.cell}: no slew pairs to search")
    decks = []
    for clk, group_histories, group in release_jobs(pairs, rules, widths, histories=histories,
                                                    chain=chain):
        title = (f"CLK {clk} ns" if clk is not None else "scattered pairs") + \
            f", {' and '.join(group_histories)} reset"
        deck = ReleaseDeck(**target.deck_options(), title=title, sides=sides)
        for job in group:
            if seeding is not None:
                job.neighbour = None
                job.seeds = seeding.release(target.view, job.kind, job.history, job.clk_slew,
                                            job.reset_slew)
            deck.add(job)
        decks.append((deck, group))
    return decks


def release_constraints(target, pairs=None, workers=None, progress=True, tag="release",
                        chain=True, strict=True, seeding=None, widths=None,
                        histories=HISTORIES):
    """recovery and removal of RESET_B at each slew pair after every history, each point
    whose reference delay moves with the relaxed skew run again at a doubled one (DR-29);
    with strict false a point that fails its own checks is listed as a miss and the
    others are kept"""
    from .relax import search_relaxed

    decks = release_decks(target, pairs, chain=chain, seeding=seeding, widths=widths,
                          histories=histories)

    def run(rendered):
        return run_many([target.job(deck) for deck in rendered], workers=workers,
                        progress=progress)

    def collect(entry, result, job):
        return release_point(result.figures, job)

    def describe(entry, job):
        return (f"{job.name}, {job.kind} after the {job.history} reset at CLK "
                f"{job.clk_slew} ns, RESET_B {job.reset_slew} ns")

    outcomes = search_relaxed(decks, collect, run, strict=strict, describe=describe)
    pushout = decks[-1][0].pushout
    points, failed = [], []
    for outcome in outcomes:
        job, result, point = outcome.job, outcome.result, outcome.point
        if outcome.error is not None:
            failed.append({"kind": job.kind, "history": job.history,
                           "clk_slew": job.clk_slew, "reset_slew": job.reset_slew,
                           "error": str(outcome.error),
                           "brackets": ended_searches(result.figures, job.name, job.searches),
                           "transients": outcome.transients, "deck": result.key,
                           **outcome.fields()})
            continue
        points.append({"job": point.job, "kind": point.kind, "history": point.history,
                       "clk_slew": point.clk_slew,
                       "reset_slew": point.reset_slew, "value": point.value,
                       "reference": point.reference,
                       "reference_doubled": point.reference_doubled,
                       "brackets": {"skew": [point.search.failing, point.search.passing,
                                             point.search.misses, point.search.steps]},
                       "transients": outcome.transients, "deck": result.key,
                       **({"mpw": job.mpw} if job.history == "shortest" else {}),
                       **outcome.fields()})
    return write_results(target, tag, {"pushout": pushout, "points": points,
                                       "failed": failed})
