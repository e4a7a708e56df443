from dataclasses import dataclass, field

from .common import FlowError, pulse_index, write_results
from .contour import SearchError, _figure, _search, references
from .deck import (INIT_RAMP, NEIGHBOUR_WIDTH, RAMP_SHARE, ConstraintDeck, DeckError, ramp,
                   relaxed_skew, render)
from .ngspice import run_many

PULSES = ("high", "low")
# D's edge is a clean step of the first index slew, a relaxed skew from the clock
DATA_SLEW = 0.01
CLOCK = "CLK"
RESET = "RESET_B"


@dataclass
class PulseJob:
    """one pulse of the clock or the reset pin at one slew of that pin (clk_slew),
    judged on one Q edge (arc)"""
    name: str
    arc: str
    pulse: str
    clk_slew: float
    data_slew: float = DATA_SLEW
    neighbour: "PulseJob | None" = None
    # predicted width and half-width of the pw search, from the caller
    seeds: dict = field(default_factory=dict)
    searches: list = field(default_factory=list)
    pin: str = CLOCK
    relax: int = 1

    @property
    def relaxed(self):
        return self.relax * relaxed_skew(self.clk_slew, self.data_slew)


@dataclass
class PulsePoint:
    job: str
    arc: str
    pulse: str
    clk_slew: float
    data_slew: float
    reference: float
    reference_doubled: float
    width: float
    search: object
    transients: int


class PulseDeck(ConstraintDeck):
    """renders one ngspice deck that searches the narrowest CLK pulse of one kind"""

    deck_template = "dff_pulse.sp"
    pin = CLOCK
    job_vectors = ("e_ts", "e_th", "e_settle", "e_ref", "e_tq", "e_tclk", "e_edge", "e_q0",
                   "e_pw", "e_c0", "e_c1", "e_f0", "e_f1", "e_last", "e_tend", "e_tlast",
                   "e_tj", "e_ok", "e_in", "e_tf", "e_tail", "e_fig", "e_margin")

    def __init__(self, *args, pulse, **options):
        super().__init__(*args, **options)
        if pulse not in PULSES:
            raise DeckError(f"unknown clock pulse {pulse!r}")
        self.pulse = pulse

    def add(self, job):
        if job.pin != self.pin:
            raise DeckError(f"a {self.pin} pulse deck cannot hold the {job.pin} job {job.name}")
        if job.pulse != self.pulse:
            raise DeckError(f"a {self.pin} {self.pulse} pulse deck cannot hold the {job.pulse} "
                            f"job {job.name}")
        return super().add(job)

    def _heading(self, job):
        return (f"* job {job.name}: CLK {self.pulse} pulse, D {job.arc}, CLK slew "
                f"{job.clk_slew} ns, D slew {job.data_slew} ns")

    def _stimulus(self, search):
        return render(f"pulse_{self.pulse}.inc", search=search, tstep="1p")

    def _job_constants(self, job):
        a0 = 0.1e-9
        a1 = a0 + INIT_RAMP
        b0 = a1 + self.init_high
        b1 = b0 + INIT_RAMP
        t0 = b1 + self.init_gap
        if job.arc == "rise":
            v0, v1 = 0.0, self.vdd
        else:
            v0, v1 = self.vdd, 0.0
        # the second clock ramp takes the first one's swing back
        second = -self.vdd if self.pulse == "high" else self.vdd
        values = {"e_ch": ramp(job.clk_slew) / 2, "e_dh": ramp(job.data_slew) / 2,
                  "e_a0": a0, "e_a1": a1, "e_b0": b0, "e_b1": b1, "e_t0": t0,
                  "e_t1": t0 + ramp(job.data_slew), "e_rel": job.relaxed, "e_v0": v0,
                  "e_v1": v1, "e_cv2": second, "e_half": self.vdd / 2}
        return self._constants(values)

    def _job(self, job):
        job.searches = []
        relaxed = f"{job.relaxed:.6e}"
        parts = [self._heading(job), self._job_constants(job), "let e_count = 0"]
        for name in self.job_vectors:
            self.vector(name)

        # reference delay at the relaxed width, and again with the width, D's lead and
        # the clock phase before the pulse all longer by a relaxed skew
        parts.append(self._reference(job, "ref", job.relaxed))
        parts.append(f"let e_rel = {2 * job.relaxed:.9e}")
        parts.append(self._reference(job, "ref2", 2 * job.relaxed))
        parts.append(f"let e_rel = {job.relaxed:.9e}")
        parts.append(f"let e_ref = r_{job.name}_ref")
        parts.append("let e_settle = 4 * e_ref")

        # unseeded, the bracket ends at width 0, where the two ramps cancel and no clock
        # edge reaches the cell
        if "pw" in job.seeds:
            pass_end, fail_end = self._seeded(job.seeds["pw"])
        elif job.neighbour is None:
            pass_end, fail_end = relaxed, "0"
        else:
            near = job.neighbour
            step = RAMP_SHARE * abs(ramp(job.clk_slew) - ramp(near.clk_slew))
            pass_end, fail_end = self._seeded((self._predicted_width(job),
                                               NEIGHBOUR_WIDTH + step))
        parts.append(self._bisect(job, "pw", pass_end, fail_end, relaxed, "0", "b_x", "0"))
        parts.append(f'echo "{job.name}_count = $&e_count"')
        return "\n".join(parts)

    @staticmethod
    def _predicted_width(job):
        """the width of the point before, or a straight line through the two before"""
        near = job.neighbour
        if near.neighbour is None or near.clk_slew == near.neighbour.clk_slew:
            return f"r_{near.name}_pw"
        far = near.neighbour
        slope = (job.clk_slew - near.clk_slew) / (near.clk_slew - far.clk_slew)
        return f"(r_{near.name}_pw + (r_{near.name}_pw - r_{far.name}_pw) * {slope:.6g})"


class ResetPulseDeck(PulseDeck):
    """renders one ngspice deck that searches the narrowest RESET_B low pulse that
    clears a stored high Q, with CLK and D at the levels of one side state"""

    deck_template = "dff_reset_pulse.sp"
    pin = RESET
    job_vectors = PulseDeck.job_vectors + ("e_r0", "e_r1")

    def __init__(self, cell, corner, view, netlist, vdd, temperature, section, pdk_root,
                 state_net, state=(("CLK", 0), ("D", 1)), **options):
        # the loading clock pulse stores the high Q that the reset clears, and CLK and D
        # then move to the levels of the side state
        if "sides" in options:
            raise DeckError("a reset pulse deck sets its own side inputs (CLK and D)")
        levels = dict(state)
        if sorted(levels) != ["CLK", "D"] or set(levels.values()) - {0, 1}:
            raise DeckError(f"a reset pulse deck needs CLK and D levels of 0 or 1, not "
                            f"{state!r}")
        super().__init__(cell, corner, view, netlist, vdd, temperature, section, pdk_root,
                         "fall", state_net, pulse="low", pin=RESET, **options)
        self.state = tuple(state)
        self.levels = levels

    def add(self, job):
        if job.arc != "fall":
            raise DeckError(f"a {RESET} pulse clears Q, so the job {job.name} must judge "
                            f"Q fall, not {job.arc}")
        return super().add(job)

    def _heading(self, job):
        return (f"* job {job.name}: {RESET} low pulse, Q stored high, CLK "
                f"{'high' if self.levels['CLK'] else 'low'} and D "
                f"{'high' if self.levels['D'] else 'low'}, {RESET} slew {job.clk_slew} ns, "
                f"relaxed with a D slew of {job.data_slew} ns")

    def _stimulus(self, search):
        return render("pulse_reset_low.inc", search=search, tstep="1p")

    def _job_constants(self, job):
        a0 = 0.1e-9
        a1 = a0 + INIT_RAMP
        b0 = a1 + self.init_high
        b1 = b0 + INIT_RAMP
        t0 = b1 + self.init_gap
        d0 = b1 + self.init_gap / 2 - INIT_RAMP / 2
        values = {"e_rh": ramp(job.clk_slew) / 2, "e_a0": a0, "e_a1": a1, "e_b0": b0,
                  "e_b1": b1, "e_t0": t0, "e_rel": job.relaxed,
                  "e_wait": relaxed_skew(job.clk_slew, job.data_slew), "e_v0": self.vdd,
                  "e_half": self.vdd / 2, "e_ck": self.levels["CLK"] * self.vdd,
                  "e_d0": d0, "e_d1": d0 + INIT_RAMP, "e_dv": self.levels["D"] * self.vdd}
        return self._constants(values)


def pulse_jobs(index, arcs=("rise", "fall"), pulses=PULSES, chain=True):
    """one deck for each pulse and D edge, chained along the CLK slews unless
    each search is to start from its own limits"""
    groups = []
    for pulse in pulses:
        for arc in arcs:
            jobs, previous = [], None
            for column, clk in enumerate(sorted(index)):
                job = PulseJob(f"{pulse[0]}{arc[0]}{column}", arc, pulse, clk,
                               neighbour=previous if chain else None)
                jobs.append(job)
                previous = job
            groups.append((pulse, arc, jobs))
    return groups


def reset_pulse_jobs(index, chain=True, prefix="rl"):
    """one job per RESET_B slew, all in one deck, chained along the slews unless each
    search is to start from its own limits"""
    jobs, previous = [], None
    for column, slew in enumerate(sorted(index)):
        job = PulseJob(f"{prefix}{column}", "fall", "low", slew, pin=RESET,
                       neighbour=previous if chain else None)
        jobs.append(job)
        previous = job
    return jobs


def pulse_point(figures, job):
    """collect one job's figures from a finished deck and check them"""
    if isinstance(figures, list):
        figures = dict(figures)
    reference, doubled = references(figures, job.name, "width")
    search = _search(figures, job.name, "pw")
    if not 0 < search.passing <= job.relaxed * (1 + 1e-6):
        raise SearchError(f"{job.name}: pulse width {search.passing} lies outside "
                          f"0 to the relaxed width")
    return PulsePoint(job=job.name, arc=job.arc, pulse=job.pulse, clk_slew=job.clk_slew,
                      data_slew=job.data_slew, reference=reference,
                      reference_doubled=doubled, width=search.passing, search=search,
                      transients=int(_figure(figures, f"{job.name}_count")))


def pulse_tables(points, index, pulses=PULSES, arcs=("rise", "fall")):
    """min_pulse_width rise_constraint (high) and fall_constraint (low) in ns, each the
    larger width over the output edges and side states searched"""
    lookup = {}
    states = {}
    for point in points:
        state = tuple(tuple(s) for s in point.get("state", ()))
        key = (point["pulse"], point["arc"], point["clk_slew"])
        seen = states.setdefault(key, set())
        if state in seen:
            raise SearchError(f"pulse width {key} appears twice")
        seen.add(state)
        if key not in lookup or point["width"] > lookup[key]["width"]:
            lookup[key] = point
    if len({frozenset(seen) for seen in states.values()}) > 1:
        raise SearchError("the pulse widths were searched at different side states")
    tables = {}
    for pulse, table in (("high", "rise_constraint"), ("low", "fall_constraint")):
        if pulse not in pulses:
            continue
        row = []
        for clk in index:
            widths = []
            for arc in arcs:
                if (pulse, arc, clk) not in lookup:
                    raise SearchError(f"no {pulse} pulse width for Q {arc} at slew {clk} ns")
                widths.append(lookup[(pulse, arc, clk)]["width"])
            row.append(max(widths) * 1e9)
        tables[table] = [row]
    return tables


def pulse_record(point, pin, key):
    """one point of a pulse width result file"""
    return {"pin": pin, "pulse": point.pulse, "arc": point.arc, "clk_slew": point.clk_slew,
            "data_slew": point.data_slew, "reference": point.reference,
            "reference_doubled": point.reference_doubled, "width": point.width,
            "failing": point.search.failing, "misses": point.search.misses,
            "steps": point.search.steps, "transients": point.transients, "deck": key}


def reset_states(facts):
    """the side states of the RESET_B pulse: those of the clear arc that it ends in"""
    clear = [arc for arc in facts.delays if arc.timing_type == "clear"]
    if len(clear) != 1:
        raise FlowError(f"{facts.name} has {len(clear)} clear arcs, so the side states of "
                        f"its {RESET} pulse are not known")
    states = clear[0].states()
    if any(sorted(dict(state)) != ["CLK", "D"] for state in states):
        raise FlowError(f"{facts.name}: the clear arc's side states are not CLK and D")
    return states


def reset_pulse_decks(target, index, pushout=0.10, chain=True, seeding=None):
    """the decks of the RESET_B pulse width search, one for each side state, with its
    jobs and state; slews added to the cell's table after its first run are searched
    from their own limits in decks of their own"""
    if "low" not in target.facts.pulses.get(RESET, ()):
        raise FlowError(f"{target.cell} has no {RESET} low pulse in its cell facts")
    added = set(target.facts.added_pulse.get(RESET, ()))
    groups = [([slew for slew in index if slew not in added], chain, "")]
    if added & set(index):
        groups.append(([slew for slew in index if slew in added], False, ", added slews"))
    decks = []
    for state in reset_states(target.facts):
        levels = ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in state)
        for slews, chained, label in groups:
            if not slews:
                continue
            deck = ResetPulseDeck(**target.deck_options(), pushout=pushout, state=state,
                                  title=f"{RESET} low pulse, Q stored high, {levels}{label}")
            jobs = reset_pulse_jobs(slews, chain=chained, prefix="rla" if label else "rl")
            for job in jobs:
                if seeding is not None:
                    job.neighbour = None
                    job.seeds = seeding.pulse(target.view, RESET, job.pulse, job.arc, state,
                                              job.clk_slew)
                deck.add(job)
            decks.append((deck, jobs, state))
    return decks


def reset_pulse_widths(target, index=None, workers=None, progress=True, pushout=0.10,
                       tag="reset_pulse", chain=True, seeding=None):
    """narrowest RESET_B low pulse at each RESET_B slew and side state, written in the
    form of the CLK pulse widths; clk_slew holds the RESET_B slew and arc the cleared Q
    edge"""
    from .relax import search_relaxed

    index = list(index or pulse_index(target.cell, RESET))
    decks = reset_pulse_decks(target, index, pushout=pushout, chain=chain, seeding=seeding)

    def run(rendered):
        return run_many([target.job(deck) for deck in rendered], workers=workers,
                        progress=progress)

    def collect(entry, result, job):
        return pulse_point(result.figures, job)

    def describe(entry, job):
        return f"{job.name}, {RESET} low pulse at {job.clk_slew} ns, {entry[0].title}"

    points = []
    for outcome in search_relaxed(decks, collect, run, describe=describe):
        record = pulse_record(outcome.point, RESET, outcome.result.key)
        points.append({**record, "transients": outcome.transients,
                       "state": [list(item) for item in outcome.entry[2]],
                       **outcome.fields()})
    return write_results(target, tag, {"pushout": pushout, "index": index, "points": points})
