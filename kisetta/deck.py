import copy
import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .cells import BENCH_NETS, side_sources

DECKS = Path(__file__).resolve().parent.parent / "decks"
MODELS = "libs.tech/combined/sky130.lib.spice"

MAX_BRACKET = 0.1e-12
MARGIN = 0.05e-12
PAST_ROOT = 0.045e-12
FIGURE_BAND = 0.9
MAX_SLEW = 1.5
CONTOUR_OFFSETS = (5e-12, 10e-12, 20e-12, 50e-12, 100e-12)
NEIGHBOUR_WIDTH = 40e-12
CONTOUR_MARGIN = 20e-12
KNEE_WIDTH = 60e-12
RAMP_SHARE = 0.25
ABOVE_KNEE = 200e-12
ABOVE_WINDOWS = 4
FIRST_KNEE_PASS = 100e-12
LOAD = 0.0005e-12
TMAX = 5e-12
TSTEP = "1p"
INIT_RAMP = 0.01 / 0.6 * 1e-9
INIT_HIGH = 0.5e-9
INIT_GAP = 0.5e-9



class DeckError(Exception):
    pass


class DeckTemplate(Template):
    # nutmeg uses $& for vector values, so placeholders are %{name}
    delimiter = "%"
    pattern = r"""
    %(?:
      (?P<escaped>%) |
      {(?P<braced>[a-z_][a-z0-9_]*)} |
      (?P<named>(?!)) |
      (?P<invalid>(?!))
    )
    """


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"deck template {path} is missing")
    return DeckTemplate(path.read_text())


def render(template_name, **values):
    try:
        return template(template_name).substitute(values)
    except KeyError as missing:
        raise DeckError(f"template {template_name} needs {missing}") from None


def indent(text, spaces=2):
    pad = " " * spaces
    return "\n".join(pad + line if line else line for line in text.splitlines())


def ramp(slew_ns):
    """full-swing ramp time in seconds for a 20-80% slew in ns"""
    return slew_ns / 0.6 * 1e-9


def relaxed_skew(clk_slew_ns, data_slew_ns):
    return max(1e-9, max(ramp(clk_slew_ns), ramp(data_slew_ns)) + 0.5e-9)


# a job's relaxed skew is this factor of the rule's; a point whose reference moves when
# it doubles is run again at the next factor (DR-29)
RELAX_FACTORS = (1, 2, 4)


def halvings(relax=1):
    """halvings from the widest bracket at a relax factor to the final one"""
    if relax not in RELAX_FACTORS:
        raise DeckError(f"relax factor {relax!r} is not one of {RELAX_FACTORS}")
    return math.ceil(math.log2(relax * WIDEST / MAX_BRACKET))


def max_steps(relax=1):
    # at worst two secant steps that shrink the bracket by the margin alone, then a midpoint
    return 3 * halvings(relax)


def max_misses(relax=1):
    # doubling a start bracket of 0.1 ps this often spans the widest one
    return halvings(relax)


# every bracket lies inside plus or minus the relaxed skew of its pair
WIDEST = 2 * relaxed_skew(MAX_SLEW, MAX_SLEW)
HALVINGS = halvings()
MAX_STEPS = max_steps()
MAX_MISSES = max_misses()


@dataclass
class Job:
    """one pulse arc at one slew pair"""
    name: str
    arc: str
    clk_slew: float
    data_slew: float
    full: bool = False
    neighbour: "Job | None" = None
    # predicted value and half-width of the sa, ha or knee search, from the caller
    seeds: dict = field(default_factory=dict)
    knee: bool = True
    searches: list = field(default_factory=list)
    relax: int = 1

    @property
    def relaxed(self):
        return self.relax * relaxed_skew(self.clk_slew, self.data_slew)


class ConstraintDeck:
    """renders one ngspice deck that searches several pulse arcs of one cell"""

    deck_template = "dff_constraint.sp"

    def __init__(self, cell, corner, view, netlist, vdd, temperature, section,
                 pdk_root, arc, state_net, pushout=0.10, load=LOAD, tmax=TMAX,
                 connections=None, ports=None, title="", init_gap=INIT_GAP,
                 init_high=INIT_HIGH, secant=True, sides=(), pin="D", captured=None):
        if arc not in ("rise", "fall"):
            raise DeckError(f"unknown pulse arc {arc!r}")
        self.arc = arc
        # the pulsed pin and the Q edge that its pulse captures
        self.pulsed = pin
        self.captured = captured or arc
        if self.captured not in ("rise", "fall"):
            raise DeckError(f"unknown captured Q edge {self.captured!r}")
        self.secant = secant
        self.state_net = state_net
        self.init_gap = init_gap
        self.init_high = init_high
        self.cell = cell
        self.corner = corner
        self.view = view
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.temperature = temperature
        self.section = section
        self.models = str(Path(pdk_root) / "sky130A" / MODELS)
        self.pushout = pushout
        self.load = load
        self.tmax = tmax
        self.ports = ports or ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
        self.connections = connections or BENCH_NETS
        self.title = title
        # side inputs held by DC sources while the arc is measured
        self.sides = tuple(sides)
        if pin not in self.connections or pin not in self.ports:
            raise DeckError(f"pulsed pin {pin} is not a port of {cell} with a testbench net")
        # the clock, the output and the supplies have sources or loads of their own
        if self.connections[pin] in ("clk", "q", "0", "vpwr"):
            raise DeckError(f"{pin} cannot be the pulsed pin")
        if pin in dict(self.sides):
            raise DeckError(f"pulsed pin {pin} is also held as a side input")
        self.jobs = []
        self.vectors = ["e_count"]

    def add(self, job):
        if job.arc != self.arc:
            raise DeckError(f"a {self.pulsed} {self.arc} deck cannot hold the {self.pulsed} "
                            f"{job.arc} job {job.name}")
        if any(j.name == job.name for j in self.jobs):
            raise DeckError(f"job {job.name} appears twice")
        self.jobs.append(job)
        return job

    def emptied(self, title):
        """a deck of the same cell, pin, side inputs and settings, with no job yet"""
        fresh = copy.copy(self)
        fresh.title = title
        fresh.jobs = []
        fresh.vectors = ["e_count"]
        return fresh

    def vector(self, name):
        if name not in self.vectors:
            self.vectors.append(name)
        return name

    def _stimulus(self, search):
        # Q starts at the pin's start level unless the pulse captures the other edge
        stored = "e_v0" if self.captured == self.arc else "e_v1"
        return render("stimulus.inc", search=search, tstep=TSTEP, stored=stored)

    def _judged(self, job):
        """the judge of a job's transients: the Q edge that this deck's pulse captures"""
        return self.captured

    def _evaluate(self, search, arc):
        judge = template(f"judge_{arc}.inc").template
        text = render("evaluate.inc", search=search,
                      stimulus=indent(self._stimulus(search)),
                      judge=indent(judge.rstrip("\n")))
        return text

    def _reference(self, job, suffix, skew):
        result = self.vector(f"r_{job.name}_{suffix}")
        lines = [f"let e_ts = {skew:.6e}", f"let e_th = {skew:.6e}", "let e_settle = 3e-9"]
        lines.append(render("reference.inc", search=f"{job.name}_{suffix}",
                            stimulus=self._stimulus(f"{job.name}_{suffix}"),
                            qedge=self.captured,
                            result=result))
        return "\n".join(lines)

    def _bisect(self, job, suffix, pass_end, fail_end, pass_limit, fail_limit, setup_skew,
                hold_skew):
        search = f"{job.name}_{suffix}"
        result = self.vector(f"r_{search}")
        job.searches.append(suffix)
        for vec in ("b_pass", "b_fail", "b_plim", "b_flim", "b_dir", "b_fpass", "b_ffail",
                    "b_phase", "b_failseen", "b_misses", "b_k", "b_nsec", "b_last",
                    "b_valid", "b_width", "b_w0", "b_mode", "b_r", "b_x", "b_grow", "b_g",
                    "b_gp", "b_gf"):
            self.vector(vec)
        return render("bisect.inc", search=search, result=result,
                      pass_end=pass_end, fail_end=fail_end, pass_limit=pass_limit,
                      fail_limit=fail_limit, setup_skew=setup_skew, hold_skew=hold_skew,
                      resolution=f"{MAX_BRACKET * (1 + 1e-9):.9e}",
                      margin=f"{MARGIN:.3e}", offset=f"{PAST_ROOT:.3e}", band=FIGURE_BAND,
                      secant=1 if self.secant else 0, max_steps=max_steps(job.relax),
                      max_misses=max_misses(job.relax),
                      evaluate=indent(self._evaluate(search, self._judged(job))))

    def _job_constants(self, job):
        clk = ramp(job.clk_slew)
        data = ramp(job.data_slew)
        # a first clock pulse with fast edges loads the stored value; it ends a
        # fixed gap before the first input edge, because a floating stack node
        # of the master keeps the level that pulse leaves, unlike the operating point
        a0 = 0.1e-9
        a1 = a0 + INIT_RAMP
        b0 = a1 + self.init_high
        b1 = b0 + INIT_RAMP
        if job.arc == "rise":
            v0, v1 = 0.0, self.vdd
        else:
            v0, v1 = self.vdd, 0.0
        values = {"e_ch": clk / 2, "e_dh": data / 2, "e_a0": a0, "e_a1": a1, "e_b0": b0,
                  "e_b1": b1, "e_t0": b1 + self.init_gap, "e_v0": v0, "e_v1": v1,
                  "e_v2": v0 - v1, "e_half": self.vdd / 2}
        return self._constants(values)

    def _constants(self, values):
        lines = []
        for name, value in values.items():
            self.vector(name)
            lines.append(f"let {name} = {value:.9e}")
        return "\n".join(lines)

    def _job(self, job):
        job.searches = []
        relaxed = job.relaxed
        relaxed_text = f"{relaxed:.6e}"
        parts = [f"* job {job.name}: {self.pulsed} {job.arc}, CLK slew {job.clk_slew} ns, "
                 f"{self.pulsed} slew {job.data_slew} ns", self._job_constants(job), "let e_count = 0"]
        for name in ("e_ts", "e_th", "e_settle", "e_ref", "e_tq", "e_tclk", "e_edge", "e_q0", "e_t1s",
                     "e_t1e", "e_t2s", "e_t2e", "e_c0", "e_c1", "e_last", "e_tend",
                     "e_tlast", "e_tj", "e_ok", "e_in", "e_tf", "e_tail", "e_fig",
                     "e_margin"):
            self.vector(name)

        # reference delay, and the same with the relaxed skew doubled
        parts.append(self._reference(job, "ref", relaxed))
        parts.append(self._reference(job, "ref2", 2 * relaxed))
        parts.append(f"let e_ref = r_{job.name}_ref")
        parts.append("let e_settle = 4 * e_ref")

        # asymptotes, each with the other skew relaxed
        near = job.neighbour
        ends = {}
        for suffix in ("sa", "ha"):
            if suffix in job.seeds:
                ends[suffix] = self._seeded(job.seeds[suffix])
            elif near is not None:
                # a wider step in data slew moves the point further
                step = RAMP_SHARE * abs(ramp(job.data_slew) - ramp(near.data_slew))
                ends[suffix] = self._seeded((self._predicted(job, suffix),
                                             NEIGHBOUR_WIDTH + step))
            else:
                ends[suffix] = (relaxed_text, f"-{relaxed_text}")
        parts.append(self._bisect(job, "sa", *ends["sa"], relaxed_text, f"-{relaxed_text}",
                                  "b_x", relaxed_text))
        parts.append(self._bisect(job, "ha", *ends["ha"], relaxed_text, f"-{relaxed_text}",
                                  relaxed_text, "b_x"))
        sa = f"r_{job.name}_sa"
        ha = f"r_{job.name}_ha"

        # contour points: hold searched at fixed setup offsets, then the reverse
        # after the first offset, each contour search passes near the point
        # before it; the bracket is kept at least CONTOUR_MARGIN wide because
        # the contour need not fall (slow clock edges make it rise)
        if job.full:
            previous = None
            for offset in CONTOUR_OFFSETS:
                tag = f"{offset * 1e12:.0f}"
                for suffix, fail, setup, hold in (
                        (f"hs{tag}", f"{ha} - 5e-12", f"{sa} + {offset:.3e}", "b_x"),
                        (f"sh{tag}", f"{sa} - 5e-12", "b_x", f"{ha} + {offset:.3e}")):
                    if suffix in job.seeds:
                        pass_end, fail_end = self._seeded(job.seeds[suffix])
                        parts.append(self._bisect(job, suffix, pass_end, fail_end, relaxed_text,
                                                  f"-{relaxed_text}", setup, hold))
                        continue
                    if previous is None:
                        self.vector("b_seed")
                        parts.append(f"let b_seed = {relaxed_text}")
                    else:
                        parts.append(self._seed_after(f"r_{job.name}_{suffix[:2]}{previous}",
                                                      fail))
                    parts.append(self._bisect(job, suffix, "b_seed", fail, relaxed_text,
                                              f"-{relaxed_text}", setup, hold))
                previous = tag

        if not job.knee:
            parts.append(f'echo "{job.name}_count = $&e_count"')
            return "\n".join(parts)

        # knee on the diagonal from the corner of the asymptotes; it passes
        # wherever both skews reach the relaxed one, and the failing end starts
        # where the data window is empty if the corner itself has none
        for name in ("b_kpass", "b_kfail"):
            self.vector(name)
        parts.append("\n".join([
            f"let b_kpass = {relaxed_text} - {sa}",
            f"if {ha} lt {sa}",
            f"  let b_kpass = {relaxed_text} - {ha}",
            "end",
            "let b_kfail = 0",
            f"if ({sa} + {ha}) lt 0",
            f"  let b_kfail = -({sa} + {ha}) / 2",
            "end"]))
        if "knee" in job.seeds:
            knee_pass, knee_fail = self._seeded(job.seeds["knee"])
        elif near is None:
            # the knee moves away from the corner as the data ramp slows,
            # because a narrow pulse of slow edges never reaches the rail
            knee_pass = f"b_kfail + {FIRST_KNEE_PASS + 0.5 * ramp(job.data_slew):.3e}"
            knee_fail = "b_kfail"
        else:
            width = KNEE_WIDTH + RAMP_SHARE * abs(ramp(job.data_slew) - ramp(near.data_slew))
            knee_pass, knee_fail = self._seeded((self._predicted(job, "knee"), width))
        parts.append(self._bisect(job, "knee", knee_pass, knee_fail, "b_kpass", "b_kfail",
                                  f"{sa} + b_x", f"{ha} + b_x"))

        # windows above the knee, away from the traced points, must pass too
        knee = f"r_{job.name}_knee"
        windows = [(f"{sa} + {knee} + {ABOVE_KNEE:.3e}", f"{ha} + {knee}"),
                   (f"{sa} + {knee}", f"{ha} + {knee} + {ABOVE_KNEE:.3e}"),
                   (relaxed_text, f"{ha} + {knee}"),
                   (f"{sa} + {knee}", relaxed_text)]
        for number, (setup, hold) in enumerate(windows, 1):
            search = f"{job.name}_above{number}"
            parts.append(render("probe.inc", search=search, setup_skew=setup,
                                hold_skew=hold, evaluate=self._evaluate(search, self._judged(job))))
        parts.append(f'echo "{job.name}_count = $&e_count"')
        return "\n".join(parts)

    def _predicted(self, job, suffix):
        """the result of the point before, or a straight line through the two before"""
        near = job.neighbour
        if near.neighbour is None or near.data_slew == near.neighbour.data_slew:
            return f"r_{near.name}_{suffix}"
        far = near.neighbour
        slope = (job.data_slew - near.data_slew) / (near.data_slew - far.data_slew)
        return (f"(r_{near.name}_{suffix} + (r_{near.name}_{suffix} - r_{far.name}_{suffix})"
                f" * {slope:.6g})")

    def _seed_after(self, previous, fail):
        self.vector("b_seed")
        return "\n".join([f"let b_seed = {previous} + {CONTOUR_MARGIN:.3e}",
                          f"if b_seed lt ({fail} + {CONTOUR_MARGIN:.3e})",
                          f"  let b_seed = {fail} + {CONTOUR_MARGIN:.3e}",
                          "end"])

    @staticmethod
    def _seeded(seed):
        """passing and failing ends of a prediction plus or minus a half-width"""
        prediction, half_width = seed
        # the miss count assumes a start bracket at least as wide as the final one
        if not half_width >= MAX_BRACKET / 2:
            raise DeckError(f"a seed half-width must be at least {MAX_BRACKET / 2:.1e} s, "
                            f"got {half_width}")
        if not isinstance(prediction, str):
            prediction = f"{prediction:.9e}"
        return f"({prediction}) + {half_width:.3e}", f"({prediction}) - {half_width:.3e}"

    def text(self):
        if not self.jobs:
            raise DeckError("a deck needs at least one job")
        return self._render("\n\n".join(self._job(job) for job in self.jobs))

    def load_text(self):
        """the same deck with no job, which loads the models and the cell and runs no transient"""
        # batch ngspice exits 1 when the control section runs no analysis, so this
        # deck prints the done line itself and quits before the end of the section
        return self._render('echo "kisetta_done"\nquit')

    def _render(self, jobs):
        declarations = "\n".join(f"let {name} = 0" for name in self.vectors)
        nets = [self.connections[port] for port in self.ports]
        return render(self.deck_template, cell=self.cell, corner=self.corner,
                      view=self.view, title=self.title, models=self.models,
                      section=self.section, netlist=self.netlist.name,
                      temperature=f"{self.temperature:g}", vdd=f"{self.vdd:g}",
                      connections=" ".join(nets),
                      fixture="\n".join([f"cq q 0 {self.load:.6e}"]
                                        + side_sources(self.sides, self.vdd)),
                      declarations=declarations, pushout=f"{self.pushout:g}",
                      q_start=f"{0.0 if self.captured == 'rise' else self.vdd:g}",
                      pin_net=self.connections[self.pulsed],
                      state_net=self.state_net,
                      tmax=f"{self.tmax:.3e}", jobs=jobs)
