import math
from dataclasses import dataclass, field

from .deck import ABOVE_WINDOWS, CONTOUR_OFFSETS, MAX_BRACKET, relaxed_skew

RELAXED_TOLERANCE = 0.1e-12
MAX_RISE = 1e-12


class SearchError(Exception):
    pass


class RelaxedMiss(SearchError):
    """doubling the relaxed skew or width moved the reference delay by moved seconds"""

    def __init__(self, message, moved, relaxed="skew"):
        super().__init__(message)
        self.moved = moved
        self.relaxed = relaxed


@dataclass
class Search:
    name: str
    passing: float
    failing: float
    valid: bool
    misses: int
    steps: int

    @property
    def width(self):
        return abs(self.passing - self.failing)


@dataclass
class ArcPoint:
    """one pulse arc at one slew pair, in seconds"""
    job: str
    arc: str
    clk_slew: float
    data_slew: float
    reference: float
    reference_doubled: float
    setup_asymptote: float
    hold_asymptote: float
    knee_offset: float
    contour: list = field(default_factory=list)
    # points where the setup was searched at a fixed hold, and the reverse
    setup_searched: list = field(default_factory=list)
    hold_searched: list = field(default_factory=list)
    searches: dict = field(default_factory=dict)
    transients: int = 0

    @property
    def knee_setup(self):
        if self.knee_offset is None:
            return None
        return self.setup_asymptote + self.knee_offset

    @property
    def knee_hold(self):
        if self.knee_offset is None:
            return None
        return self.hold_asymptote + self.knee_offset

    @property
    def largest_rise(self):
        return largest_rise(self.setup_searched)

    @property
    def largest_hold_rise(self):
        return largest_hold_rise(self.hold_searched)

    @property
    def knee_excess(self):
        if self.knee_offset is None:
            return None
        return knee_excess(self.contour, self.knee_setup, self.knee_hold)


def largest_rise(points):
    """largest growth of the needed setup as the hold grows, over traced points"""
    ordered = sorted(points, key=lambda point: point[1])
    rise = 0.0
    lowest = None
    for setup, _hold in ordered:
        if lowest is not None:
            rise = max(rise, setup - lowest)
        lowest = setup if lowest is None else min(lowest, setup)
    return rise


def largest_hold_rise(points):
    """largest growth of the needed hold as the setup grows"""
    return largest_rise([(hold, setup) for setup, hold in points])


def knee_excess(points, knee_setup, knee_hold):
    """how far a traced point reaches into the quadrant the knee promises

    Every contour point is a least passing pair, so a point with at least the
    knee setup that needs more than the knee hold, or the reverse, is a window
    above the knee that fails.
    """
    excess = 0.0
    for setup, hold in points:
        if setup >= knee_setup:
            excess = max(excess, hold - knee_hold)
        if hold >= knee_hold:
            excess = max(excess, setup - knee_setup)
    return excess


def _figure(figures, name):
    if name not in figures:
        raise SearchError(f"figure {name} is missing from the deck output")
    return figures[name]


def _sixth_digit(value):
    if value == 0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(value))) - 5)


def _search(figures, job, suffix):
    name = f"{job}_{suffix}"
    search = Search(name=name,
                    passing=_figure(figures, f"{name}_pass"),
                    failing=_figure(figures, f"{name}_fail"),
                    valid=_figure(figures, f"{name}_valid") == 1,
                    misses=int(_figure(figures, f"{name}_misses")),
                    steps=int(_figure(figures, f"{name}_steps")))
    if not search.valid:
        raise SearchError(f"{name}: the bracket was never valid")
    # echo prints six digits, so the printed ends may each be half a unit of their
    # sixth digit off; the width computed in the deck is checked as it is
    width = _figure(figures, f"{name}_width")
    rounding = 0.5 * (_sixth_digit(search.passing) + _sixth_digit(search.failing))
    if max(width, search.width - rounding) > MAX_BRACKET * (1 + 1e-6):
        raise SearchError(f"{name}: final bracket {max(width, search.width) * 1e12:.4f} ps is "
                          f"wider than {MAX_BRACKET * 1e12:.1f} ps")
    return search


def ended_searches(figures, job, suffixes):
    """failing and passing ends, misses and steps of each search of a job that ended,
    whatever later check the job failed"""
    if isinstance(figures, list):
        figures = dict(figures)
    ended = {}
    for suffix in suffixes:
        try:
            search = _search(figures, job, suffix)
        except SearchError:
            continue
        ended[suffix] = [search.failing, search.passing, search.misses, search.steps]
    return ended


def job_transients(figures, job):
    """the transients a job ran, or None where the deck printed no count for it"""
    if isinstance(figures, list):
        figures = dict(figures)
    count = figures.get(f"{job}_count")
    return None if count is None else int(count)


def references(figures, job, relaxed="skew"):
    """the reference delay and the one with the relaxed skew or width doubled"""
    reference = _figure(figures, f"{job}_ref")
    doubled = _figure(figures, f"{job}_ref2")
    if not reference > 0:
        raise SearchError(f"{job}: reference delay {reference} is not positive")
    for value, where in ((reference, "relaxed"), (doubled, "doubled relaxed")):
        if not math.isfinite(value):
            raise SearchError(f"{job}: reference delay {value} at the {where} {relaxed} is "
                              f"not a number")
    moved = abs(doubled - reference)
    if moved >= RELAXED_TOLERANCE:
        raise RelaxedMiss(f"{job}: doubling the relaxed {relaxed} moved the reference delay by "
                          f"{moved * 1e12:.3f} ps", moved, relaxed)
    return reference, doubled


def arc_point(figures, job, arc, clk_slew, data_slew, full, knee=True, relax=1):
    """collect one job's figures from a finished deck and check them"""
    if isinstance(figures, list):
        figures = dict(figures)
    reference, doubled = references(figures, job)
    searches = {}
    for suffix in ("sa", "ha") + (("knee",) if knee else ()):
        searches[suffix] = _search(figures, job, suffix)
    point = ArcPoint(job=job, arc=arc, clk_slew=clk_slew, data_slew=data_slew,
                     reference=reference, reference_doubled=doubled,
                     setup_asymptote=searches["sa"].passing,
                     hold_asymptote=searches["ha"].passing,
                     knee_offset=searches["knee"].passing if knee else None,
                     searches=searches,
                     transients=int(_figure(figures, f"{job}_count")))
    if knee:
        for number in range(1, ABOVE_WINDOWS + 1):
            if _figure(figures, f"{job}_above{number}") != 1:
                raise SearchError(f"{job}: window {number} above the knee fails")
    if full:
        for offset in CONTOUR_OFFSETS:
            tag = f"{offset * 1e12:.0f}"
            held = _search(figures, job, f"hs{tag}")
            setup = _search(figures, job, f"sh{tag}")
            searches[f"hs{tag}"] = held
            searches[f"sh{tag}"] = setup
            point.hold_searched.append((point.setup_asymptote + offset, held.passing))
            point.setup_searched.append((setup.passing, point.hold_asymptote + offset))
        # the asymptotes are traced points too, each at the other skew relaxed
        relaxed = relax * relaxed_skew(clk_slew, data_slew)
        point.setup_searched.append((point.setup_asymptote, relaxed))
        point.hold_searched.append((relaxed, point.hold_asymptote))
        point.contour = sorted(point.setup_searched + point.hold_searched)
        excess = point.knee_excess
        if excess is not None and excess > MAX_RISE:
            raise SearchError(f"{job}: a traced point needs {excess * 1e12:.3f} ps more than "
                              f"the knee in one skew while it has more in the other, "
                              f"beyond {MAX_RISE * 1e12:.0f} ps")
    return point
