from pathlib import Path

from .deck import BENCH_NETS, MODELS, TMAX, TSTEP, DeckError, ramp, render

CAPACITANCE_SLEW = 0.1
CAPACITANCE_LOAD = 0.0005
DATA_RAMP_SLEW = 0.01


def _pwl(points):
    return " ".join(f"{time:.9e} {value:.6g}" for time, value in points)


def _edges(vdd, start, rising_times, falling_times, ramp_time, high_first=False):
    """a piecewise-linear wave with full-swing ramps centred on the given times"""
    events = [(t, 1) for t in rising_times] + [(t, 0) for t in falling_times]
    events.sort()
    level = vdd if high_first else 0.0
    points = [(0.0, level)]
    for time, rising in events:
        target = vdd if rising else 0.0
        points.append((time - ramp_time / 2, level))
        points.append((time + ramp_time / 2, target))
        level = target
    if points[1][0] <= start:
        raise DeckError("the first edge of a stimulus starts before time zero")
    return points


class DelayDeck:
    """one deck with the CLK to Q tables and the input pin capacitances of a flip-flop"""

    def __init__(self, cell, corner, view, netlist, vdd, temperature, section, pdk_root,
                 slews, loads, tmax=TMAX, ports=None, connections=None):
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
        self.ports = ports or ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
        self.connections = connections or BENCH_NETS

    def delay_name(self, i, j):
        return f"dly_{i}_{j}"

    def _delay_run(self, i, j):
        slew = self.slews[i]
        load = self.loads[j]
        clock_ramp = ramp(slew)
        data_ramp = ramp(DATA_RAMP_SLEW)
        gap = 1.5e-9 + 2 * clock_ramp + 20e-9 * load
        rises = [gap, 2 * gap, 3 * gap]
        falls = [1.5 * gap, 2.5 * gap]
        clock = _edges(self.vdd, 0.0, rises, falls, clock_ramp)
        data = _edges(self.vdd, 0.0, [1.75 * gap], [2.75 * gap], data_ramp)
        stop = 3.5 * gap + clock_ramp
        return render("delay_run.inc", name=self.delay_name(i, j), slew=f"{slew:g}",
                      load=f"{load:g}", load_farad=f"{load * 1e-12:.6e}",
                      sources=self._sources(clock, data), tstep=TSTEP, stop=f"{stop:.9e}",
                      half=f"{0.5 * self.vdd:.6g}", low=f"{0.2 * self.vdd:.6g}",
                      high=f"{0.8 * self.vdd:.6g}", edge_rise=f"{2 * gap:.9e}",
                      edge_fall=f"{3 * gap:.9e}")

    def _sources(self, clock, data):
        return "\n".join([f"alter @vclk[pwl] = [ {_pwl(clock)} ]",
                          f"alter @vd[pwl] = [ {_pwl(data)} ]"])

    def _capacitance_run(self, pin):
        edge_ramp = ramp(CAPACITANCE_SLEW)
        rise, fall, settle = 1e-9, 3e-9, 1.5e-9
        quiet = [(0.0, 0.0), (fall + settle + 1e-9, 0.0)]
        moving = _edges(self.vdd, 0.0, [rise], [fall], edge_ramp)
        clock, data = (moving, quiet) if pin == "CLK" else (quiet, moving)
        source = "vclk" if pin == "CLK" else "vd"
        return render("capacitance_run.inc", name=f"cap_{pin}", pin=pin,
                      slew=f"{CAPACITANCE_SLEW:g}",
                      load_farad=f"{CAPACITANCE_LOAD * 1e-12:.6e}",
                      sources=self._sources(clock, data), tstep=TSTEP,
                      stop=f"{fall + settle:.9e}",
                      source=source, rise_from=f"{rise - edge_ramp / 2:.9e}",
                      rise_to=f"{rise + settle:.9e}", fall_from=f"{fall - edge_ramp / 2:.9e}",
                      fall_to=f"{fall + settle:.9e}")

    def text(self):
        runs = [self._capacitance_run("CLK"), self._capacitance_run("D")]
        for i in range(len(self.slews)):
            for j in range(len(self.loads)):
                runs.append(self._delay_run(i, j))
        nets = [self.connections[port] for port in self.ports]
        return render("dff_delay.sp", cell=self.cell, corner=self.corner, view=self.view,
                      models=self.models, section=self.section, netlist=self.netlist.name,
                      temperature=f"{self.temperature:g}", vdd=f"{self.vdd:g}",
                      connections=" ".join(nets), fixture="cq q 0 1f", tmax=f"{self.tmax:.3e}",
                      runs="\n\n".join(runs))

    def required(self):
        names = []
        for pin in ("CLK", "D"):
            names += [f"cap_{pin}_rise_capacitance", f"cap_{pin}_fall_capacitance"]
        for i in range(len(self.slews)):
            for j in range(len(self.loads)):
                for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    names.append(f"{self.delay_name(i, j)}_{table}")
        return names

    def tables(self, figures):
        """delay and transition tables in ns, capacitances in pF"""
        if isinstance(figures, list):
            figures = dict(figures)
        missing = [name for name in self.required() if name not in figures]
        if missing:
            raise DeckError(f"delay deck output lacks {len(missing)} figures, first {missing[0]}")
        result = {"index_1": self.slews, "index_2": self.loads}
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rows = []
            for i in range(len(self.slews)):
                row = []
                for j in range(len(self.loads)):
                    value = figures[f"{self.delay_name(i, j)}_{table}"]
                    if not value > 0:
                        raise DeckError(f"{table} at slew {self.slews[i]} ns, load "
                                        f"{self.loads[j]} pF is {value}")
                    row.append(value * 1e9)
                rows.append(row)
            result[table] = rows
        capacitance = {}
        for pin in ("CLK", "D"):
            capacitance[pin] = {
                "rise_capacitance": figures[f"cap_{pin}_rise_capacitance"] * 1e12,
                "fall_capacitance": figures[f"cap_{pin}_fall_capacitance"] * 1e12}
        return result, capacitance
