from pathlib import Path

from .cells import CellError, cell_facts
from .deck import BENCH_NETS, MODELS, TMAX, TSTEP, DeckError, ramp, render

CAPACITANCE_SLEW = 0.1
CAPACITANCE_LOAD = 0.0005
DATA_RAMP_SLEW = 0.01
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# figure prefix of each asynchronous arc that the deck runs
ARC_PREFIXES = {"clear": "clr"}


def _pwl(points):
    return " ".join(f"{time:.9e} {value:.6g}" for time, value in points)


def _edges(vdd, start, rising_times, falling_times, ramp_time, high_first=False):
    """a piecewise-linear wave with full-swing ramps centred on the given times; with
    no edges, one point that ngspice holds as a constant level"""
    events = [(t, 1) for t in rising_times] + [(t, 0) for t in falling_times]
    events.sort()
    level = vdd if high_first else 0.0
    points = [(0.0, level)]
    for time, rising in events:
        target = vdd if rising else 0.0
        points.append((time - ramp_time / 2, level))
        points.append((time + ramp_time / 2, target))
        level = target

    # a ramp from time zero puts two points of the wave at 0 s, where ngspice only
    # warns of non-increasing PWL times and the log check lets that through
    if len(points) > 1 and points[1][0] <= start:
        raise DeckError(f"the first edge of a stimulus starts at {points[1][0]:.3e} s, not "
                        f"after {start:.3e} s")
    return points


def _edge_tables(arc):
    """output edge, related edge, delay table and transition table of a one-edge arc"""
    tables = set(arc.tables)
    if tables == {"cell_fall", "fall_transition"}:
        output = "fall"
    elif tables == {"cell_rise", "rise_transition"}:
        output = "rise"
    else:
        raise DeckError(f"{arc.timing_type} arc from {arc.related}: tables "
                        f"{', '.join(arc.tables)} are not one output edge")
    other = "rise" if output == "fall" else "fall"
    if arc.timing_sense == "positive_unate":
        related = output
    elif arc.timing_sense == "negative_unate":
        related = other
    else:
        raise DeckError(f"{arc.timing_type} arc from {arc.related}: timing sense "
                        f"{arc.timing_sense} names no related edge")
    return output, related, f"cell_{output}", f"{output}_transition"


class DelayDeck:
    """one deck with the delay arcs of a flip-flop and the capacitance of its input pins"""

    def __init__(self, cell, corner, view, netlist, vdd, temperature, section, pdk_root,
                 slews, loads, tmax=TMAX, ports=None, connections=None):
        try:
            self.facts = cell_facts(cell)
        except CellError as error:
            raise DeckError(str(error)) from None
        self.cell = cell
        self.corner = corner
        self.view = view
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.temperature = temperature
        self.section = section
        self.models = str(Path(pdk_root) / "sky130A" / MODELS)
        self.slews = list(slews)
        self.loads = list(loads)
        self.tmax = tmax
        self.ports = ports or [pin for pin, _ in self.facts.pins]
        self.connections = connections or BENCH_NETS
        self.inputs = [pin for pin, direction in self.facts.pins if direction == "input"]
        for pin in self.inputs:
            if pin not in self.connections:
                raise DeckError(f"{cell}: input {pin} has no testbench net")
        self.clock_arc, self.other_arcs = self._split_arcs()
        self.capacitance_pins = list(self.facts.capacitance_pins)
        for pin in self.capacitance_pins:
            if pin not in self.inputs:
                raise DeckError(f"{cell}: capacitance pin {pin} is not an input")

    def _split_arcs(self):
        facts = self.facts
        clock_arcs = [arc for arc in facts.delays
                      if arc.timing_type == "rising_edge" and arc.related == facts.clock]
        if len(clock_arcs) != 1:
            raise DeckError(f"{self.cell}: expected one rising_edge arc from {facts.clock}, "
                            f"found {len(clock_arcs)}")
        clock_arc = clock_arcs[0]
        if tuple(sorted(clock_arc.tables)) != tuple(sorted(DELAY_TABLES)):
            raise DeckError(f"{self.cell}: the {facts.clock} to {clock_arc.output} arc needs "
                            f"all of {', '.join(DELAY_TABLES)}")
        others = []
        for arc in facts.delays:
            if arc is clock_arc:
                continue
            if arc.timing_type not in ARC_PREFIXES:
                raise DeckError(f"{self.cell}: no delay run for timing type {arc.timing_type}")
            # the clock and data pins store the value before the related edge
            if (arc.output != facts.output or arc.related not in self.inputs
                    or arc.related in (facts.clock, facts.data)):
                raise DeckError(f"{self.cell}: {arc.timing_type} arc from {arc.related} to "
                                f"{arc.output} has no testbench")
            _edge_tables(arc)
            if any(other.timing_type == arc.timing_type for other in others):
                raise DeckError(f"{self.cell}: two {arc.timing_type} arcs")
            others.append(arc)
        return clock_arc, others

    def delay_name(self, i, j):
        return f"dly_{i}_{j}"

    def arc_name(self, arc, state, i, j):
        levels = "".join(str(level) for _, level in state)
        return f"{ARC_PREFIXES[arc.timing_type]}{levels}_{i}_{j}"

    def _levels(self, sides, moving, stop):
        """constant waves of the inputs that neither move nor load the stored value"""
        levels = dict(sides)
        waves = {}
        for pin in self.inputs:
            if pin in moving:
                continue
            if pin not in levels:
                raise DeckError(f"{self.cell}: no level for input {pin}")
            level = levels[pin] * self.vdd
            waves[pin] = [(0.0, level), (stop, level)]
        return waves

    def _sources(self, waves):
        lines = []
        for pin in self.inputs:
            if pin not in waves:
                raise DeckError(f"{self.cell}: no wave for input {pin}")
            lines.append(f"alter @v{self.connections[pin]}[pwl] = [ {_pwl(waves[pin])} ]")
        return "\n".join(lines)

    def _delay_run(self, i, j):
        slew = self.slews[i]
        load = self.loads[j]
        clock_ramp = ramp(slew)
        data_ramp = ramp(DATA_RAMP_SLEW)
        gap = 1.5e-9 + 2 * clock_ramp + 20e-9 * load
        rises = [gap, 2 * gap, 3 * gap]
        falls = [1.5 * gap, 2.5 * gap]
        stop = 3.5 * gap + clock_ramp
        waves = {self.facts.clock: _edges(self.vdd, 0.0, rises, falls, clock_ramp),
                 self.facts.data: _edges(self.vdd, 0.0, [1.75 * gap], [2.75 * gap], data_ramp)}
        waves.update(self._levels(self.clock_arc.sides, waves, stop))
        return render("delay_run.inc", name=self.delay_name(i, j), slew=f"{slew:g}",
                      load=f"{load:g}", load_farad=f"{load * 1e-12:.6e}",
                      sources=self._sources(waves), tstep=TSTEP, stop=f"{stop:.9e}",
                      half=f"{0.5 * self.vdd:.6g}", low=f"{0.2 * self.vdd:.6g}",
                      high=f"{0.8 * self.vdd:.6g}", edge_rise=f"{2 * gap:.9e}",
                      edge_fall=f"{3 * gap:.9e}")

    def _edge_run(self, arc, state, i, j):
        """one edge of an asynchronous input after a clock pulse has stored the other
        value, with the free inputs then at the levels of one side state"""
        slew = self.slews[i]
        load = self.loads[j]
        related_ramp = ramp(slew)
        fast = ramp(DATA_RAMP_SLEW)
        gap = 1.5e-9 + 2 * related_ramp + 20e-9 * load
        edge = 2 * gap
        stop = 2.5 * gap + related_ramp
        output_edge, related_edge = _edge_tables(arc)[:2]
        stored = 1 if output_edge == "fall" else 0
        levels = dict(state)

        # D takes the stored value and a fast CLK pulse loads it with the related pin
        # inactive; CLK may then stay high, and D moves to its level after the
        # loading edge
        facts = self.facts
        data_level = levels.get(facts.data, stored)
        data_rises = ([0.5 * gap] if stored else []) + ([1.75 * gap] if data_level > stored
                                                          else [])
        data_falls = [1.75 * gap] if data_level < stored else []
        clock_falls = [] if levels.get(facts.clock, 0) else [1.5 * gap]
        waves = {facts.clock: _edges(self.vdd, 0.0, [gap], clock_falls, fast),
                 facts.data: _edges(self.vdd, 0.0, data_rises, data_falls, fast)}
        if related_edge == "rise":
            waves[arc.related] = _edges(self.vdd, 0.0, [edge], [], related_ramp)
        else:
            waves[arc.related] = _edges(self.vdd, 0.0, [], [edge], related_ramp,
                                        high_first=True)
        waves.update(self._levels(arc.sides, waves, stop))
        high, low = f"{0.8 * self.vdd:.6g}", f"{0.2 * self.vdd:.6g}"
        delay, transition = _edge_tables(arc)[2:]
        return render("edge_run.inc", name=self.arc_name(arc, state, i, j),
                      related=arc.related, related_edge=related_edge, output=arc.output,
                      output_edge=output_edge, slew=f"{slew:g}", load=f"{load:g}",
                      load_farad=f"{load * 1e-12:.6e}", sources=self._sources(waves),
                      tstep=TSTEP, stop=f"{stop:.9e}", edge=f"{edge:.9e}",
                      start=f"{edge - related_ramp / 2:.9e}",
                      stored=f"{stored * self.vdd:.6g}", half=f"{0.5 * self.vdd:.6g}",
                      first=high if output_edge == "fall" else low,
                      second=low if output_edge == "fall" else high,
                      delay_table=delay, transition_table=transition)

    def _capacitance_run(self, pin):
        edge_ramp = ramp(CAPACITANCE_SLEW)
        rise, fall, settle = 1e-9, 3e-9, 1.5e-9
        stop = fall + settle
        quiet = [(0.0, 0.0), (fall + settle + 1e-9, 0.0)]
        waves = {self.facts.clock: quiet, self.facts.data: quiet}
        waves[pin] = _edges(self.vdd, 0.0, [rise], [fall], edge_ramp)
        # other inputs sit where the clock arc holds them
        waves.update(self._levels(self.clock_arc.sides, waves, fall + settle + 1e-9))
        return render("capacitance_run.inc", name=f"cap_{pin}", pin=pin,
                      slew=f"{CAPACITANCE_SLEW:g}",
                      load_farad=f"{CAPACITANCE_LOAD * 1e-12:.6e}",
                      sources=self._sources(waves), tstep=TSTEP,
                      stop=f"{stop:.9e}",
                      source=f"v{self.connections[pin]}", rise_from=f"{rise - edge_ramp / 2:.9e}",
                      rise_to=f"{rise + settle:.9e}", fall_from=f"{fall - edge_ramp / 2:.9e}",
                      fall_to=f"{fall + settle:.9e}")

    def _fixture(self):
        # inputs other than CLK and D get their PWL sources here, so dfxtp_1's
        # deck text stays as it was
        lines = ["cq q 0 1f"]
        for pin in self.inputs:
            if pin not in (self.facts.clock, self.facts.data):
                net = self.connections[pin]
                lines.append(f"v{net} {net} 0 pwl(0 0 1n 0)")
        return "\n".join(lines)

    def text(self):
        runs = [self._capacitance_run(pin) for pin in self.capacitance_pins]
        for i in range(len(self.slews)):
            for j in range(len(self.loads)):
                runs.append(self._delay_run(i, j))
        for arc in self.other_arcs:
            for state in arc.states():
                for i in range(len(self.slews)):
                    for j in range(len(self.loads)):
                        runs.append(self._edge_run(arc, state, i, j))
        nets = [self.connections[port] for port in self.ports]
        return render("dff_delay.sp", cell=self.cell, corner=self.corner, view=self.view,
                      models=self.models, section=self.section, netlist=self.netlist.name,
                      temperature=f"{self.temperature:g}", vdd=f"{self.vdd:g}",
                      connections=" ".join(nets), fixture=self._fixture(),
                      tmax=f"{self.tmax:.3e}", runs="\n\n".join(runs))

    def required(self):
        names = []
        for pin in self.capacitance_pins:
            names += [f"cap_{pin}_rise_capacitance", f"cap_{pin}_fall_capacitance"]
        for i in range(len(self.slews)):
            for j in range(len(self.loads)):
                for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    names.append(f"{self.delay_name(i, j)}_{table}")
        for arc in self.other_arcs:
            for state in arc.states():
                for i in range(len(self.slews)):
                    for j in range(len(self.loads)):
                        for table in _edge_tables(arc)[2:]:
                            names.append(f"{self.arc_name(arc, state, i, j)}_{table}")
        return names

    def _grid(self, figures, name, table):
        rows = []
        for i in range(len(self.slews)):
            row = []
            for j in range(len(self.loads)):
                value = figures[f"{name(i, j)}_{table}"]
                if not value > 0:
                    raise DeckError(f"{table} at slew {self.slews[i]} ns, load "
                                    f"{self.loads[j]} pF is {value}")
                row.append(value * 1e9)
            rows.append(row)
        return rows

    def _checked(self, figures):
        if isinstance(figures, list):
            figures = dict(figures)
        missing = [name for name in self.required() if name not in figures]
        if missing:
            raise DeckError(f"delay deck output lacks {len(missing)} figures, first {missing[0]}")
        return figures

    def tables(self, figures):
        """clock to output tables in ns, capacitances in pF"""
        figures = self._checked(figures)
        result = {"index_1": self.slews, "index_2": self.loads}
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            result[table] = self._grid(figures, self.delay_name, table)
        capacitance = {}
        for pin in self.capacitance_pins:
            capacitance[pin] = {
                "rise_capacitance": figures[f"cap_{pin}_rise_capacitance"] * 1e12,
                "fall_capacitance": figures[f"cap_{pin}_fall_capacitance"] * 1e12}
        return result, capacitance

    def arc_states(self, figures):
        """the tables of each other delay arc at each of its side states, by timing type"""
        figures = self._checked(figures)
        result = {}
        for arc in self.other_arcs:
            states = []
            for state in arc.states():
                tables = {table: self._grid(figures, lambda i, j, arc=arc, state=state:
                                            self.arc_name(arc, state, i, j), table)
                          for table in _edge_tables(arc)[2:]}
                states.append({"state": [list(item) for item in state], **tables})
            result[arc.timing_type] = states
        return result

    def arcs(self, figures):
        """the other delay arcs by timing type, each as a timing group of the writer, in ns;
        each table is the slowest over the arc's side states"""
        states = self.arc_states(figures)
        result = {}
        for arc in self.other_arcs:
            record = {"pin": arc.output, "related_pin": arc.related,
                      "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                      "index_1": self.slews, "index_2": self.loads}
            for table in _edge_tables(arc)[2:]:
                record[table] = slowest([entry[table] for entry in states[arc.timing_type]])
            result[arc.timing_type] = record
        return result


def slowest(grids):
    """the largest entry of each cell over several tables of one grid"""
    if not grids:
        raise DeckError("no table to take the slowest of")
    shape = [len(row) for row in grids[0]]
    if any([len(row) for row in grid] != shape for grid in grids):
        raise DeckError("the tables to take the slowest of are on different grids")
    return [[max(grid[i][j] for grid in grids) for j in range(width)]
            for i, width in enumerate(shape)]
