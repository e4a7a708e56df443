from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .cells import side_sources
from .deck import BENCH_NETS, INIT_RAMP, LOAD, MODELS, TMAX, DeckError, ramp, render

# one slew, where the full ramp (16.7 ps) is a tenth of the narrowest width, so a
# waveform of plain corners is the pulse that the search decks build from two ramps
CLK_SLEW = 0.01
DATA_SLEW = 0.01
WIDE = 1e-9
SHORT = 1e-12
LEAD = 1e-9
# longer than four CLK to Q delays of the slowest cell built (dfrtp_4, 466 ps)
TAIL = 2.5e-9
PUSHOUT = 0.10
BAND = 0.1


class PulseCheckError(Exception):
    pass


@dataclass
class Run:
    name: str
    pulse: str
    arc: str
    width: float
    edge: float
    last: float
    clock: list
    data: list
    # RESET_B's corners, where the cell has the pin
    reset: list = None


def waveforms(pulse, arc, width, vdd):
    """corner lists of CLK and D, the judged CLK edge and the last input edge"""
    clock_ramp = ramp(CLK_SLEW)
    data_ramp = ramp(DATA_SLEW)
    start = 0.1e-9
    loaded = start + INIT_RAMP
    v0, v1 = (0.0, vdd) if arc == "rise" else (vdd, 0.0)
    # D moves a whole nanosecond ahead of the pulse, long after the loading edge
    data_mid = loaded + 0.5e-9 + INIT_RAMP + 0.5e-9 + data_ramp / 2
    data = [(0, v0), (data_mid - data_ramp / 2, v0), (data_mid + data_ramp / 2, v1)]
    first = data_mid + LEAD
    second = first + width
    half = clock_ramp / 2
    if pulse == "high":
        # a short first pulse loads the opposite value, then the judged pulse
        down = loaded + 0.5e-9
        clock = [(0, 0), (start, 0), (loaded, vdd), (down, vdd), (down + INIT_RAMP, 0),
                 (first - half, 0), (first + half, vdd), (second - half, vdd),
                 (second + half, 0)]
        edge = first
    elif pulse == "low":
        # the loading edge leaves CLK high until the judged pulse
        clock = [(0, 0), (start, 0), (loaded, vdd), (first - half, vdd), (first + half, 0),
                 (second - half, 0), (second + half, vdd)]
        edge = second
    else:
        raise PulseCheckError(f"unknown clock pulse {pulse!r}")
    if not width > clock_ramp:
        raise PulseCheckError(f"a width of {width * 1e12:.2f} ps is not wider than the "
                              f"{clock_ramp * 1e12:.2f} ps ramp")
    return clock, data, edge, second + half


def reset_waveforms(width, vdd):
    """corner lists of CLK, D and RESET_B for a RESET_B low pulse that clears a stored
    high, the judged RESET_B edge (falling) and the last input edge"""
    reset_ramp = ramp(CLK_SLEW)
    start = 0.1e-9
    loaded = start + INIT_RAMP
    down = loaded + 0.5e-9
    # a short CLK pulse loads D high, then CLK stays low, so no edge can capture
    clock = [(0, 0), (start, 0), (loaded, vdd), (down, vdd), (down + INIT_RAMP, 0)]
    data = [(0, vdd), (1e-9, vdd)]
    first = down + INIT_RAMP + 0.5e-9 + LEAD
    second = first + width
    half = reset_ramp / 2
    if not width > reset_ramp:
        raise PulseCheckError(f"a width of {width * 1e12:.2f} ps is not wider than the "
                              f"{reset_ramp * 1e12:.2f} ps ramp")
    reset = [(0, vdd), (first - half, vdd), (first + half, 0), (second - half, 0),
             (second + half, vdd)]
    return clock, data, reset, first, second + half


def _pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def deck_text(cell, corner, view, netlist, vdd, temperature, section, pdk_root, arc,
              state_net, runs, ports, tmax=TMAX, sides=()):
    # RESET_B is a source of corners of its own in every run of a cell that has it
    held = [(pin, level) for pin, level in sides if pin != "RESET_B"]
    fixture = [f"cq q 0 {LOAD:.6e}"] + side_sources(held, vdd)
    if "RESET_B" in ports:
        fixture.append(f"vrb rb 0 pwl(0 {vdd:g} 1n {vdd:g})")
    lines = []
    for run in runs:
        if run.arc != arc:
            raise PulseCheckError(f"run {run.name} is for D {run.arc}, the deck for D {arc}")
        if run.reset is not None and "RESET_B" not in ports:
            raise PulseCheckError(f"run {run.name} drives RESET_B, which {cell} lacks")
        pin = "RESET_B" if run.pulse == "reset" else "CLK"
        kind = "low" if run.pulse == "reset" else run.pulse
        lines += [f"* {run.name}: {pin} {kind} pulse of {run.width * 1e12:.3f} ps",
                  f"alter @vclk[pwl] = [ {_pwl(run.clock)} ]",
                  f"alter @vd[pwl] = [ {_pwl(run.data)} ]"]
        if "RESET_B" in ports:
            reset = run.reset or [(0, vdd), (1e-9, vdd)]
            lines.append(f"alter @vrb[pwl] = [ {_pwl(reset)} ]")
        lines += [f"tran 1p {run.last + TAIL:.6e} 0 {tmax:.3e}",
                  f"wrdata {run.name}.txt v(clk) v(q)",
                  "destroy all"]
    try:
        return render("pulse_direct.sp", cell=cell, corner=corner, view=view, arc=arc,
                      models=str(Path(pdk_root) / "sky130A" / MODELS), section=section,
                      netlist=Path(netlist).name, temperature=f"{temperature:g}",
                      vdd=f"{vdd:g}", connections=" ".join(BENCH_NETS[port] for port in ports),
                      fixture="\n".join(fixture),
                      state_net=state_net,
                      q_start=f"{0.0 if arc == 'rise' else vdd:g}", runs="\n".join(lines))
    except DeckError as error:
        raise PulseCheckError(str(error)) from None


def read_waveform(path, end):
    """time, CLK and Q columns of one wrdata file, which must reach end"""
    path = Path(path)
    if not path.is_file():
        raise PulseCheckError(f"waveform {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(clk)", "v(q)"]:
        raise PulseCheckError(f"{path} does not start with the columns time v(clk) v(q)")
    times, clock, q = [], [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3:
            raise PulseCheckError(f"{path} line {number} is not three numbers: {line!r}")
        if times and not values[0] > times[-1]:
            raise PulseCheckError(f"{path} line {number}: time does not increase")
        times.append(values[0])
        clock.append(values[1])
        q.append(values[2])
    if not times or times[-1] < end * (1 - 1e-6):
        raise PulseCheckError(f"{path} stops before {end:.4e} s")
    return times, clock, q


def crossing(times, values, level, after, rising):
    """first time after the given time where the values cross the level in one sense"""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        crossed = (low < level <= high) if rising else (low > level >= high)
        if crossed:
            share = (level - low) / (high - low)
            return max(after, times[k - 1] + share * (times[k] - times[k - 1]))
    return None


def capture(times, q, edge, new, vdd, end):
    """Q's 50% time after the edge, and whether Q stays within the band of its new
    rail from its first entry into it up to end"""
    rising = new > vdd / 2
    half = crossing(times, q, vdd / 2, edge, rising)
    target = new - BAND * vdd if rising else new + BAND * vdd
    entry = crossing(times, q, target, edge, rising)
    if half is None or entry is None:
        return half, False
    stays = all((value >= target if rising else value <= target)
                for time, value in zip(times, q) if entry < time <= end)
    return half, stays


def judge(times, q, edge, new, vdd, end, reference):
    """the capture rule: the delay within (1 + pushout) references, Q held to end"""
    half, stays = capture(times, q, edge, new, vdd, end)
    if half is None:
        return False, None
    delay = half - edge
    return delay <= (1 + PUSHOUT) * reference and stays, delay


def plan(written, vdd):
    """runs of each D edge: a wide pulse, the written width and 1 ps less, per pulse;
    a RESET_B pulse (written as reset) clears a stored high, so it runs with Q falling"""
    runs = {"rise": [], "fall": []}
    for pulse, width in written.items():
        if pulse == "reset":
            for tag, value in (("wide", WIDE), ("written", width), ("short", width - SHORT)):
                clock, data, reset, edge, last = reset_waveforms(value, vdd)
                runs["fall"].append(Run(f"reset_fall_{tag}", "reset", "fall", value, edge,
                                        last, clock, data, reset))
            continue
        for arc in ("rise", "fall"):
            for tag, value in (("wide", WIDE), ("written", width), ("short", width - SHORT)):
                clock, data, edge, last = waveforms(pulse, arc, value, vdd)
                runs[arc].append(Run(f"{pulse}_{arc}_{tag}", pulse, arc, value, edge, last,
                                     clock, data))
    return runs


def verdict(results, written):
    """each pulse must pass at its written width for both D edges and fail 1 ps
    short of it for at least one"""
    failures = []
    for pulse, width in written.items():
        arcs = ("fall",) if pulse == "reset" else ("rise", "fall")
        name = "RESET_B low" if pulse == "reset" else f"CLK {pulse}"
        at = [results[(pulse, arc, "written")]["passes"] for arc in arcs]
        short = [results[(pulse, arc, "short")]["passes"] for arc in arcs]
        if not all(at):
            failures.append(f"{name} pulse fails at its written {width * 1e12:.2f} ps")
        if all(short):
            failures.append(f"{name} pulse still passes 1 ps short of its written "
                            f"{width * 1e12:.2f} ps")
    return failures


def verdict_over_states(results, written):
    """verdict of results keyed by side state: each pulse must pass at its written width
    for both D edges at every state and fail 1 ps short for at least one edge and state"""
    if not results:
        raise PulseCheckError("no side state was run")
    failures = []
    for pulse, width in written.items():
        arcs = ("fall",) if pulse == "reset" else ("rise", "fall")
        name = "RESET_B low" if pulse == "reset" else f"CLK {pulse}"
        for state, found in results.items():
            if not all(found[(pulse, arc, "written")]["passes"] for arc in arcs):
                where = f" with {state}" if state else ""
                failures.append(f"{name} pulse fails at its written {width * 1e12:.2f} ps"
                                f"{where}")
        if all(found[(pulse, arc, "short")]["passes"] for found in results.values()
               for arc in arcs):
            failures.append(f"{name} pulse still passes 1 ps short of its written "
                            f"{width * 1e12:.2f} ps")
    return failures


def evaluate(runs, folders, vdd):
    results = {}
    for arc, arc_runs in runs.items():
        new = vdd if arc == "rise" else 0.0
        references = {}
        for run in arc_runs:
            end = run.last + 4 * references.get(run.pulse, 0.0)
            times, _clock, q = read_waveform(Path(folders[arc]) / f"{run.name}.txt",
                                             run.last + TAIL)
            tag = run.name.rsplit("_", 1)[1]
            if tag == "wide":
                half, stays = capture(times, q, run.edge, new, vdd, run.last + TAIL)
                if half is None or not stays:
                    raise PulseCheckError(f"{run.name}: Q does not capture D {arc} at the "
                                          f"wide pulse")
                references[run.pulse] = half - run.edge
                if run.last + 4 * references[run.pulse] > run.last + TAIL:
                    raise PulseCheckError(f"{run.name}: the run ends before four reference "
                                          f"delays after the last edge")
                results[(run.pulse, arc, tag)] = {"passes": True, "delay": half - run.edge,
                                                  "width": run.width}
                continue
            if run.pulse not in references:
                raise PulseCheckError(f"{run.name} comes before its wide run")
            passes, delay = judge(times, q, run.edge, new, vdd, end, references[run.pulse])
            results[(run.pulse, arc, tag)] = {"passes": passes, "delay": delay,
                                              "width": run.width,
                                              "reference": references[run.pulse]}
    return results


def direct_check(cell, corner, view, netlist, vdd, temperature, section, pdk_root, state_net,
                 ports, written, folder, sides=()):
    """run both D edges in their own decks and judge each waveform here"""
    from .ngspice import run_deck

    runs = plan(written, vdd)
    folders = {arc: Path(folder) / arc for arc in runs}
    texts = {arc: deck_text(cell, corner, view, netlist, vdd, temperature, section, pdk_root,
                            arc, state_net, arc_runs, ports, sides=sides)
             for arc, arc_runs in runs.items()}
    for arc_folder in folders.values():
        for old in arc_folder.glob("*.txt"):
            old.unlink()
    # the waveforms are read from the run folder, so the cache is not used
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = [pool.submit(run_deck, texts[arc], folders[arc], files=[netlist],
                            use_cache=False) for arc in runs]
        for future in done:
            future.result()
    results = evaluate(runs, folders, vdd)
    return results, verdict(results, written)
