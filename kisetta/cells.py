import itertools
from dataclasses import dataclass, field

from .roles import ROLES


class CellError(Exception):
    pass


@dataclass(frozen=True)
class ConstraintArc:
    """one constrained arc: a data pulse (setup and hold) or a single release edge"""
    name: str
    kind: str
    pin: str
    related: str
    rule: str
    # Liberty groups that the arc's values fill
    groups: tuple
    when: str = None
    sdf_cond: str = None
    # levels of the other inputs while the arc is measured
    sides: tuple = ()
    # inputs that the condition leaves free; the arc is measured with each low and
    # high and the larger constraint is written (DR-21)
    free: tuple = ()
    # the Q edge captured by each edge of the pulsed pin, where it is not the same
    # edge (the stored value is then the pin's pulse level, not its start level)
    captures: dict = None
    # the delay group, its table and the index axis that the reference delay is
    # compared with, by the edge that starts the pin's pulse (DR-20); the table is
    # that of the Q edge the pulse captures
    reference: dict = field(default_factory=dict)

    def states(self):
        """every side state that the condition allows, the held levels first"""
        held = {pin for pin, _ in self.sides}
        if held & set(self.free) or len(set(self.free)) != len(self.free):
            raise CellError(f"arc {self.name}: a free input is also held or repeated")
        return [tuple(self.sides) + tuple(zip(self.free, levels))
                for levels in itertools.product((0, 1), repeat=len(self.free))]

    def captured(self, edge):
        """the Q edge that a pulse of the pin starting with this edge captures"""
        if edge not in ("rise", "fall"):
            raise CellError(f"arc {self.name}: unknown pulse edge {edge!r}")
        return (self.captures or {}).get(edge, edge)


@dataclass(frozen=True)
class DelayArc:
    output: str
    related: str
    timing_type: str
    timing_sense: str
    tables: tuple
    sides: tuple = ()
    # inputs that the arc leaves free; the arc is measured with each low and high and
    # the slowest is written
    free: tuple = ()

    def states(self):
        """every side state of the free inputs, as (pin, level) pairs"""
        held = {pin for pin, _ in self.sides}
        if held & set(self.free) or len(set(self.free)) != len(self.free):
            raise CellError(f"{self.timing_type} arc from {self.related}: a free input is "
                            f"also held or repeated")
        return [tuple(zip(self.free, levels))
                for levels in itertools.product((0, 1), repeat=len(self.free))]


@dataclass(frozen=True)
class AddedSlews:
    """one round of slews added to a constraint grid: pin slews, searched from wide
    brackets, and CLK slews, each a chained row of its own over the first pin slews"""
    data: tuple = ()
    clock: tuple = ()


@dataclass(frozen=True)
class Cell:
    name: str
    # pin name and direction, in the order of the kit's subcircuit
    pins: tuple
    storage: str
    clock: str
    related_edge: str
    data: str
    output: str
    # the net that holds the stored value, named as the plain view names it
    state_net: str
    start: str
    ff: dict
    constraints: tuple
    delays: tuple
    pulses: dict
    capacitance_pins: tuple
    # D slews of the constraint grid where they differ from the constraint index
    data_index: tuple = None
    # slews of a pulsed pin's table where they differ from the pulse index
    pulse_index: dict = field(default_factory=dict)
    # CLK and RESET_B slews of the recovery and removal tables, on both axes
    release_index: tuple = None
    # slews added to a pulsed pin's table after its first run, each searched in decks of
    # its own so that the chained decks keep their keys and values
    added_pulse: dict = field(default_factory=dict)
    # rounds of slews added to the constraint grid after its first run, in the order
    # they were added; each round is searched in decks of its own, so that the decks of
    # the grid before it keep their keys
    added: tuple = ()
    # pulse arcs that are searched and compared with the kit but left out of the written
    # library, because their off-grid error misses the bound (signoff/pending names each)
    withheld: tuple = ()
    # (CLK, D) slew pairs that the off-grid check runs beside the midpoint pairs, each a
    # pair where a direct knee once missed the written value by more than the bound; a
    # pair whose two slews were both added to the grid since lies on it and is checked there
    offgrid_pairs: tuple = ()

    @property
    def added_data(self):
        return tuple(slew for added in self.added for slew in added.data)

    @property
    def added_clock(self):
        return tuple(slew for added in self.added for slew in added.clock)

    @property
    def directions(self):
        return dict(self.pins)

    @property
    def roles(self):
        if self.name not in ROLES:
            raise CellError(f"{self.name} has no device role table")
        return ROLES[self.name]

    def arc(self, name):
        for arc in self.constraints:
            if arc.name == name:
                return arc
        raise CellError(f"{self.name} has no constrained arc {name}")

    def pulse_arcs(self):
        return [arc for arc in self.constraints if arc.kind == "pulse"]

    def written_arcs(self):
        """the pulse arcs that the library holds"""
        unknown = set(self.withheld) - {arc.name for arc in self.pulse_arcs()}
        if unknown:
            raise CellError(f"{self.name} withholds unknown arcs {sorted(unknown)}")
        return [arc for arc in self.pulse_arcs() if arc.name not in self.withheld]


# testbench nets of every pin; supplies tie to the rails
BENCH_NETS = {"CLK": "clk", "D": "d", "Q": "q", "VGND": "0", "VNB": "0", "VPB": "vpwr",
              "VPWR": "vpwr", "RESET_B": "rb", "SCD": "scd", "SCE": "sce"}

CLOCK_TO_Q = {"rise": ("rising_edge", "CLK", "cell_rise"),
              "fall": ("rising_edge", "CLK", "cell_fall")}

DFXTP_1 = Cell(
    name="sky130_fd_sc_hd__dfxtp_1",
    pins=(("CLK", "input"), ("D", "input"), ("VGND", "ground"), ("VNB", "pwell"),
          ("VPB", "nwell"), ("VPWR", "power"), ("Q", "output")),
    storage="flip-flop", clock="CLK", related_edge="rising", data="D", output="Q",
    state_net="a_891_413",
    start="a first CLK pulse of fast edges loads the value opposite to the one captured",
    ff={"clocked_on": "CLK", "next_state": "D"},
    constraints=(
        ConstraintArc("D", "pulse", "D", "CLK", "capture", ("setup_rising", "hold_rising"),
                      reference=CLOCK_TO_Q),
    ),
    delays=(DelayArc("Q", "CLK", "rising_edge", "non_unate",
                     ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),),
    pulses={"CLK": ("high", "low")},
    capacitance_pins=("CLK", "D"),
    # on the constraint index the knee bends between CLK 1.0 and 1.5 ns and between D 0.1
    # and 0.25 ns, where the off-grid check missed by up to 5.58 ps at CLK 1.25 ns, D
    # 0.175 ns, and between CLK 0.1 and 0.25 ns, where it missed by up to 3.22 ps at CLK
    # 0.175 ns, D 0.03 ns
    added=(AddedSlews(data=(0.175,), clock=(0.175, 1.25)),),
    offgrid_pairs=((1.25, 0.175), (0.175, 0.03)),
)

DFRTP_4 = Cell(
    name="sky130_fd_sc_hd__dfrtp_4",
    pins=(("CLK", "input"), ("D", "input"), ("RESET_B", "input"), ("VGND", "ground"),
          ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "power"), ("Q", "output")),
    storage="flip-flop", clock="CLK", related_edge="rising", data="D", output="Q",
    # Q is the slave latch net gated by RESET_B, so the latch net holds Q while
    # RESET_B is high
    state_net="a_1108_47",
    start="a first CLK pulse of fast edges loads the value opposite to the one captured, "
          "with RESET_B high; the release arcs start from RESET_B low, which clears Q",
    ff={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
    constraints=(
        # measured with RESET_B high, written without when as the kit writes it, so
        # that the groups pair with the kit's beside its library (review Q-1, B-1)
        ConstraintArc("D", "pulse", "D", "CLK", "capture", ("setup_rising", "hold_rising"),
                      sides=(("RESET_B", 1),), reference=CLOCK_TO_Q),
        ConstraintArc("recovery", "recovery", "RESET_B", "CLK", "capture",
                      ("recovery_rising",), sides=(("D", 1),),
                      reference={"rise": ("rising_edge", "CLK", "cell_rise")}),
        ConstraintArc("removal", "removal", "RESET_B", "CLK", "block", ("removal_rising",),
                      sides=(("D", 1),),
                      reference={"rise": ("rising_edge", "CLK", "cell_rise")}),
    ),
    delays=(DelayArc("Q", "CLK", "rising_edge", "non_unate",
                     ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                     sides=(("RESET_B", 1),)),
            # the clear is measured with CLK and D each low and high after Q was stored
            # high, because CLK high slows it by about 10 ps (review Q-3)
            DelayArc("Q", "RESET_B", "clear", "positive_unate", ("cell_fall", "fall_transition"),
                     free=("CLK", "D"))),
    pulses={"CLK": ("high", "low"), "RESET_B": ("low",)},
    capacitance_pins=("CLK", "D", "RESET_B"),
    # the hold of the D rise pulse dips between D slews of 0.1 and 0.25 ns, where
    # the plain index missed the off-grid bound (3.49 ps at CLK 0.625, D 0.175 ns)
    data_index=(0.01, 0.05, 0.1, 0.125, 0.15, 0.175, 0.25, 0.5, 0.75, 1.0, 1.5),
    # the RESET_B pulse bends between 0.25 and 0.75 ns: 0.375, 0.625 and 1.25 ns were
    # added after a 5.86 ps miss at 0.625 ns, and 0.5625 ns after a 4.82 ps miss
    # there, where the slope steps from 0.94 to 1.09 ps per ps
    pulse_index={"RESET_B": (0.01, 0.05, 0.1, 0.125, 0.15, 0.175, 0.25, 0.375, 0.5, 0.5625,
                             0.625, 0.75, 1.0, 1.25, 1.5)},
    # the widest RESET_B pulse over the side states turns from CLK high to CLK low near
    # 1.0 ns, where the off-grid check missed by 3.05 ps at 0.875 ns
    added_pulse={"RESET_B": (0.875,)},
    # recovery and removal bend on both axes between 0.1 and 0.5 ns, where the
    # constraint index missed the off-grid bound by up to 7.27 ps
    release_index=(0.01, 0.05, 0.1, 0.175, 0.25, 0.375, 0.5, 0.75, 1.0, 1.25, 1.5),
)

SDFXTP_1 = Cell(
    name="sky130_fd_sc_hd__sdfxtp_1",
    pins=(("CLK", "input"), ("D", "input"), ("SCD", "input"), ("SCE", "input"),
          ("VGND", "ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "power"),
          ("Q", "output")),
    storage="flip-flop", clock="CLK", related_edge="rising", data="D", output="Q",
    # the slave latch net that drives the output inverter pair, at Q's level
    state_net="a_1349_413",
    # the scan-leg stack nodes a_657_47 and a_640_369 float while their leg is off and
    # start at the operating point; SCE_D's setup is 9.16 ps larger from there than after
    # SCE high with SCD low (review K-2), so the start is the slow history
    start="a first CLK pulse of fast edges loads the value opposite to the one captured, "
          "with the pulsed pin at its start level and the other inputs held",
    ff={"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"},
    constraints=(
        ConstraintArc("D", "pulse", "D", "CLK", "capture", ("setup_rising", "hold_rising"),
                      when="!SCE", sdf_cond="SCE == 1'b0", sides=(("SCE", 0),),
                      free=("SCD",), reference=CLOCK_TO_Q),
        ConstraintArc("SCD", "pulse", "SCD", "CLK", "capture",
                      ("setup_rising", "hold_rising"), when="SCE", sdf_cond="SCE == 1'b1",
                      sides=(("SCE", 1),), free=("D",), reference=CLOCK_TO_Q),
        # SCE rising selects SCD low over D high, so Q captures a fall (review R-2)
        ConstraintArc("SCE_D", "pulse", "SCE", "CLK", "capture",
                      ("setup_rising", "hold_rising"), when="D&!SCD",
                      sdf_cond="D == 1'b1 && SCD == 1'b0", sides=(("D", 1), ("SCD", 0)),
                      captures={"rise": "fall", "fall": "rise"},
                      reference={"rise": CLOCK_TO_Q["fall"], "fall": CLOCK_TO_Q["rise"]}),
        ConstraintArc("SCE_SCD", "pulse", "SCE", "CLK", "capture",
                      ("setup_rising", "hold_rising"), when="!D&SCD",
                      sdf_cond="D == 1'b0 && SCD == 1'b1", sides=(("D", 0), ("SCD", 1)),
                      reference=CLOCK_TO_Q),
    ),
    delays=(DelayArc("Q", "CLK", "rising_edge", "non_unate",
                     ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                     sides=(("SCD", 0), ("SCE", 0))),),
    pulses={"CLK": ("high", "low")},
    capacitance_pins=("CLK", "D", "SCD", "SCE"),
    added=(
        # on the constraint index the off-grid check missed by up to 6.74 ps at pin slew
        # 0.175 ns, 4.50 ps at 0.375 ns and 3.16 ps at 1.25 ns. At pin slew 0.01 ns the
        # setup missed the written value by up to 3.23 ps at CLK 0.175 ns, between the CLK
        # slews 0.1 and 0.25 ns (review K-1).
        AddedSlews(data=(0.175, 0.375, 1.25), clock=(0.175,)),
        # SCE when D&!SCD then missed by up to 4.22 ps (setup rise at CLK 0.375 ns, SCE
        # 0.2125 ns), 3.18 to 3.47 ps at SCE 0.2125 ns over CLK 0.03 to 1.25 ns and 3.37 ps
        # at CLK 0.375 ns, SCE 0.1375 ns
        AddedSlews(data=(0.2125,), clock=(0.375,)),
    ),
)

CELLS = {cell.name: cell for cell in (DFXTP_1, DFRTP_4, SDFXTP_1)}


def cell_facts(name):
    if name not in CELLS:
        raise CellError(f"cell {name} is not in the table of cell facts "
                        f"(built: {', '.join(CELLS)})")
    return CELLS[name]


def side_sources(sides, vdd):
    """DC sources that hold the side inputs, one line each"""
    lines = []
    for pin, level in sides:
        if pin not in BENCH_NETS:
            raise CellError(f"side input {pin} has no testbench net")
        lines.append(f"v{BENCH_NETS[pin]} {BENCH_NETS[pin]} 0 {level * vdd:g}")
    return lines
