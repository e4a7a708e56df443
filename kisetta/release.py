from dataclasses import dataclass, field

from .common import FlowError, release_index, write_results
from .contour import (Search, SearchError, _figure, _search, ended_searches, job_transients,
                      references)
from .deck import (INIT_RAMP, NEIGHBOUR_WIDTH, RAMP_SHARE, TSTEP, ConstraintDeck, DeckError,
                   ramp, relaxed_skew, render)
from .ngspice import run_many

KINDS = ("recovery", "removal")
# the clock during the reset before the judged edge: one pulse, or low throughout;
# the two histories move recovery and removal differently, so recovery is searched
# after both and removal after the still clock, which gave the larger removal at
# every pair probed (63 to 135 ps larger at five pairs of the extracted view)
STARTS = ("pulse", "still")
# D is held high and Q starts cleared, so a capture is a Q rise
JUDGES = {"capture": "rise", "block": "block"}
PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


@dataclass
class ReleaseJob:
    """one RESET_B release arc, recovery or removal, at one slew pair

    The recovery skew runs from RESET_B's 50% rising point to CLK's, the removal
    skew from CLK's to RESET_B's. A removal job borrows the reference delay of its
    recovery twin, which must come before it in the same deck.
    """
    name: str
    kind: str
    rule: str
    clk_slew: float
    reset_slew: float
    neighbour: "ReleaseJob | None" = None
    twin: "ReleaseJob | None" = None
    start: str = "pulse"
    # predicted skew and half-width of the search, from the caller
    seeds: dict = field(default_factory=dict)
    searches: list = field(default_factory=list)
    relax: int = 1

    @property
    def arc(self):
        return JUDGES[self.rule]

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
    start: str
    clk_slew: float
    reset_slew: float
    reference: float
    reference_doubled: float
    value: float
    search: Search
    transients: int


class ReleaseDeck(ConstraintDeck):
    """renders one ngspice deck that searches the RESET_B release of one cell"""

    deck_template = "dff_release.sp"

    def __init__(self, cell, corner, view, netlist, vdd, temperature, section, pdk_root,
                 state_net, **options):
        options.setdefault("ports", PORTS)
        options.setdefault("pin", "RESET_B")
        # Q starts cleared, as the stored value of a D rise deck
        super().__init__(cell, corner, view, netlist, vdd, temperature, section, pdk_root,
                         "rise", state_net, **options)

    def add(self, job):
        if job.kind not in KINDS:
            raise DeckError(f"unknown release arc {job.kind!r} of job {job.name}")
        if job.rule not in JUDGES:
            raise DeckError(f"job {job.name} has the rule {job.rule!r}, which has no judge")
        if job.start not in STARTS:
            raise DeckError(f"job {job.name} has the start {job.start!r}")
        if any(j.name == job.name for j in self.jobs):
            raise DeckError(f"job {job.name} appears twice")
        if job.kind == "removal":
            if not any(j is job.twin for j in self.jobs) or job.twin.kind != "recovery":
                raise DeckError(f"removal job {job.name} needs its recovery twin earlier in "
                                f"the deck")
            if (job.twin.clk_slew, job.twin.reset_slew) != (job.clk_slew, job.reset_slew):
                raise DeckError(f"removal job {job.name} and its twin {job.twin.name} are at "
                                f"different slews")
        self.jobs.append(job)
        return job

    def _judged(self, job):
        # a release job names its own judge by its rule
        return job.arc

    def _stimulus(self, search):
        return render("release.inc", search=search, tstep=TSTEP, state_net=self.state_net)

    def _reference(self, job, suffix, skew):
        result = self.vector(f"r_{job.name}_{suffix}")
        lines = [f"let e_ts = {skew:.6e}", "let e_th = 0", "let e_settle = 3e-9",
                 render("reference.inc", search=f"{job.name}_{suffix}",
                        stimulus=self._stimulus(f"{job.name}_{suffix}"), qedge="rise",
                        result=result)]
        return "\n".join(lines)

    def _job_constants(self, job):
        # the first clock pulse runs while RESET_B holds the flop cleared
        a0 = 0.1e-9
        a1 = a0 + INIT_RAMP
        b0 = a1 + self.init_high
        b1 = b0 + INIT_RAMP
        values = {"e_ch": ramp(job.clk_slew) / 2, "e_rh": ramp(job.reset_slew) / 2,
                  "e_a0": a0, "e_a1": a1, "e_b0": b0, "e_b1": b1, "e_t0": b1 + self.init_gap,
                  "e_rail": 0.0, "e_half": self.vdd / 2,
                  "e_pulse": 1.0 if job.start == "pulse" else 0.0}
        return self._constants(values)

    def _job(self, job):
        job.searches = []
        relaxed = f"{job.relaxed:.6e}"
        parts = [f"* job {job.name}: RESET_B {job.kind} after a {job.start} clock, CLK slew "
                 f"{job.clk_slew} ns, RESET_B slew {job.reset_slew} ns",
                 self._job_constants(job),
                 "let e_count = 0"]
        for name in ("e_ts", "e_th", "e_settle", "e_ref", "e_tq", "e_tclk", "e_edge", "e_q0",
                     "e_lead", "e_r0", "e_r1", "e_tq0", "e_c0", "e_c1", "e_last", "e_tend", "e_tlast",
                     "e_tj", "e_ok", "e_in", "e_tf", "e_tail", "e_fig", "e_margin", "e_dep"):
            self.vector(name)

        # reference delay of the capture, and the same with the relaxed skew doubled
        if job.kind == "recovery":
            parts.append(self._reference(job, "ref", job.relaxed))
            parts.append(self._reference(job, "ref2", 2 * job.relaxed))
            parts.append(f"let e_ref = r_{job.name}_ref")
        else:
            parts.append(f"let e_ref = r_{job.twin.name}_ref")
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


SCATTERED_PAIRS = 8


def release_jobs(pairs, rules, chain=True):
    """jobs grouped into decks: at each pair recovery after a clock pulse, removal
    after a still clock borrowing that recovery's reference delay (the release there
    lies a relaxed skew before the edge, where the start no longer shows), and
    recovery after a still clock

    On a grid each deck holds one CLK slew row, and each search starts from the
    one of its kind and start before it along the RESET_B slews. Scattered pairs
    (chain false) start from brackets at the limits, in decks of at most
    SCATTERED_PAIRS pairs so that they spread over the workers.
    """
    def pair_jobs(tag, clk, reset, before):
        pulse = ReleaseJob(f"rec{tag}", "recovery", rules["recovery"], clk, reset,
                           neighbour=before[0], start="pulse")
        removal = ReleaseJob(f"rem{tag}", "removal", rules["removal"], clk, reset,
                             neighbour=before[1], twin=pulse, start="still")
        still = ReleaseJob(f"rcs{tag}", "recovery", rules["recovery"], clk, reset,
                           neighbour=before[2], start="still")
        return [pulse, removal, still]

    groups = []
    if not chain:
        for start in range(0, len(pairs), SCATTERED_PAIRS):
            jobs = []
            for n, (clk, reset) in enumerate(pairs[start:start + SCATTERED_PAIRS], start):
                jobs += pair_jobs(f"x{n}", clk, reset, (None, None, None))
            groups.append((None, jobs))
        return groups
    rows = {}
    for clk, reset in pairs:
        rows.setdefault(clk, []).append(reset)
    for row, clk in enumerate(sorted(rows)):
        jobs, before = [], (None, None, None)
        for column, reset in enumerate(sorted(rows[clk])):
            made = pair_jobs(f"{row}{column}", clk, reset, before)
            jobs += made
            before = tuple(made)
        groups.append((clk, jobs))
    return groups


def largest(points):
    """the largest value of each (kind, CLK slew, RESET_B slew) over the starts"""
    found = {}
    for point in points:
        key = (point["kind"], point["clk_slew"], point["reset_slew"])
        starts = found.setdefault(key, {})
        start = point.get("start", "pulse")
        if start in starts:
            raise SearchError(f"{key[0]} after a {start} clock at CLK {key[1]} ns, RESET_B "
                              f"{key[2]} ns appears twice")
        starts[start] = point
    return {key: max(starts.values(), key=lambda point: point["value"])
            for key, starts in found.items()}


def release_point(figures, job):
    """collect one job's figures from a finished deck and check them"""
    if isinstance(figures, list):
        figures = dict(figures)
    owner = job.name if job.kind == "recovery" else job.twin.name
    reference, doubled = references(figures, owner)
    search = _search(figures, job.name, "skew")
    if not -job.relaxed < search.passing <= job.relaxed * (1 + 1e-6):
        raise SearchError(f"{job.name}: {job.kind} skew {search.passing} lies outside the "
                          f"relaxed skew {job.relaxed}")
    return ReleasePoint(job=job.name, kind=job.kind, start=job.start, clk_slew=job.clk_slew,
                        reset_slew=job.reset_slew, reference=reference,
                        reference_doubled=doubled, value=search.passing, search=search,
                        transients=int(_figure(figures, f"{job.name}_count")))


def release_tables(points):
    """recovery and removal rise_constraint in ns, rows of CLK slew by columns of
    RESET_B slew, each the largest over the starts searched"""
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


def release_decks(target, pairs=None, chain=True, seeding=None):
    """the decks of the recovery and removal search, each with its jobs; with seeding
    every search starts from its seed, and no job from the one before it"""
    rules, sides = release_rules(target.facts)
    if pairs is None:
        index = release_index(target.cell)
        pairs = [(c, r) for c in index for r in index]
    if not pairs:
        raise FlowError(f"{target.cell}: no slew pairs to search")
    decks = []
    for clk, group in release_jobs(pairs, rules, chain=chain):
        title = f"CLK {clk} ns" if clk is not None else "scattered pairs"
        deck = ReleaseDeck(**target.deck_options(), title=title, sides=sides)
        for job in group:
            if seeding is not None:
                job.neighbour = None
                job.seeds = seeding.release(target.view, job.kind, job.start, job.clk_slew,
                                            job.reset_slew)
            deck.add(job)
        decks.append((deck, group))
    return decks


def release_constraints(target, pairs=None, workers=None, progress=True, tag="release",
                        chain=True, strict=True, seeding=None):
    """recovery and removal of RESET_B at each slew pair; with strict false a point
    that fails its own checks is listed as a miss and the others are kept"""
    decks = release_decks(target, pairs, chain=chain, seeding=seeding)
    results = run_many([target.job(deck) for deck, _ in decks], workers=workers,
                       progress=progress)
    pushout = decks[-1][0].pushout
    points, failed = [], []
    for (_, group), result in zip(decks, results):
        for job in group:
            try:
                point = release_point(result.figures, job)
            except SearchError as error:
                if strict:
                    raise
                failed.append({"kind": job.kind, "start": job.start,
                               "clk_slew": job.clk_slew, "reset_slew": job.reset_slew,
                               "error": str(error),
                               "brackets": ended_searches(result.figures, job.name,
                                                          job.searches),
                               "transients": job_transients(result.figures, job.name),
                               "deck": result.key})
                continue
            points.append({"job": point.job, "kind": point.kind, "start": point.start,
                           "clk_slew": point.clk_slew,
                           "reset_slew": point.reset_slew, "value": point.value,
                           "reference": point.reference,
                           "reference_doubled": point.reference_doubled,
                           "brackets": {"skew": [point.search.failing, point.search.passing,
                                                 point.search.misses, point.search.steps]},
                           "transients": point.transients, "deck": result.key})
    return write_results(target, tag, {"pushout": pushout, "points": points,
                                       "failed": failed})
