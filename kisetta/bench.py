import math
import resource
import statistics
from pathlib import Path

import numpy

from . import flow
from .checks import CheckFailed
from .common import BUILD, resolve, write_json
from .contour import SearchError, arc_point
from .deck import MAX_BRACKET, ConstraintDeck, Job
from .ngspice import RunError, ngspice_version, run_deck

METHODS = ("secant", "bisection")
AGREEMENT = 0.2e-12
TARGETS = {"unseeded": 32, "seeded": 16}
FIGURES = ("setup_asymptote", "hold_asymptote", "knee_setup", "knee_hold")
FIGURE_NAMES = {"setup_asymptote": "setup asymptote", "hold_asymptote": "hold asymptote",
                "knee_setup": "knee setup", "knee_hold": "knee hold"}
UNSEEDED_CASE = ("arc", "clk_slew", "data_slew")
SEEDED_CASE = ("draw",)
RUNS = BUILD / "runs" / "bench"
LOAD_RUNS = 5


class BenchError(Exception):
    pass


# summary arithmetic on lists of records

def figure(record, name):
    value = record.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{_label(record)}: figure {name} is missing")
    return value


def median(values):
    values = list(values)
    if not values:
        raise BenchError("a median needs at least one value")
    return statistics.median(values)


def largest(values):
    values = list(values)
    if not values:
        raise BenchError("a largest value needs at least one value")
    return max(values)


def cost_summary(records):
    """transients and simulation CPU of a list of one-knee decks, or None for no deck"""
    if not records:
        return None
    transients = [figure(record, "transients") for record in records]
    return {"knees": len(records),
            "median_transients": median(transients),
            "largest_transients": largest(transients),
            "median_cpu_per_transient": median(figure(r, "cpu_per_transient") for r in records),
            "median_cpu_per_knee": median(figure(r, "cpu") for r in records)}


def pair_costs(records, pairs):
    """median CPU-s per transient of the two arcs at each slew pair, for each method"""
    rows = []
    for clk, data in pairs:
        row = {"clk_slew": clk, "data_slew": data}
        for method in METHODS:
            values = [figure(record, "cpu_per_transient") for record in records
                      if record["method"] == method
                      and (record["clk_slew"], record["data_slew"]) == (clk, data)]
            row[method] = median(values) if values else None
        rows.append(row)
    return rows


def knee_figures(record):
    setup = figure(record, "setup_asymptote")
    hold = figure(record, "hold_asymptote")
    offset = figure(record, "knee_offset")
    return {"setup_asymptote": setup, "hold_asymptote": hold, "knee_setup": setup + offset,
            "knee_hold": hold + offset}


def _by_case(records, fields):
    table = {}
    for record in records:
        if any(name not in record for name in fields):
            raise BenchError(f"{_label(record)}: the case needs {', '.join(fields)}")
        key = tuple(record[name] for name in fields)
        if key in table:
            raise BenchError(f"case {key} appears twice")
        table[key] = record
    return table


def agreement(secant, bisection, fields, bound=AGREEMENT):
    """largest secant minus bisection difference of each figure over the shared cases"""
    first = _by_case(secant, fields)
    second = _by_case(bisection, fields)
    shared = sorted(first.keys() & second.keys())
    largest_found = {}
    for key in shared:
        ours, theirs = knee_figures(first[key]), knee_figures(second[key])
        for name in FIGURES:
            difference = ours[name] - theirs[name]
            kept = largest_found.get(name)
            if kept is None or abs(difference) > abs(kept["difference"]):
                largest_found[name] = {"figure": name, "case": list(key),
                                       "difference": difference}
    worst = None
    for name in FIGURES:
        if name in largest_found and (worst is None or abs(largest_found[name]["difference"])
                                      > abs(worst["difference"])):
            worst = largest_found[name]
    unpaired = sorted(first.keys() ^ second.keys())
    passed = all(abs(entry["difference"]) <= bound for entry in largest_found.values())
    return {"cases": len(shared), "bound": bound, "largest": largest_found, "worst": worst,
            "unpaired": [list(key) for key in unpaired], "passed": passed}


def verdict(value, target):
    return {"median": value, "target": target, "met": value is not None and value <= target}


def target_verdicts(summaries, targets=TARGETS):
    """median transients per knee of each method against the targets"""
    verdicts = {}
    for method, kinds in summaries.items():
        verdicts[method] = {}
        for kind, target in targets.items():
            summary = kinds.get(kind)
            value = summary["median_transients"] if summary else None
            verdicts[method][kind] = verdict(value, target)
    return verdicts


def _label(record):
    case = (f"D {record.get('arc', '?')} at CLK {record.get('clk_slew', '?')} ns, "
            f"D {record.get('data_slew', '?')} ns")
    if "draw" in record:
        return f"{record.get('method', '?')} seeded draw {record['draw']}, {case}"
    return f"{record.get('method', '?')} {case}"


# seeded draws

def bench_cases(arcs=flow.ARCS, pairs=flow.KIT_PAIRS):
    return [(arc, clk, data) for arc in arcs for clk, data in pairs]


def draw_seeds(seed, count, cases, sigma):
    """picks with replacement from the cases, each with errors for sa, ha and the knee offset

    Every draw takes its pick and then its three errors from one generator, so
    draw k is the same whatever the count.
    """
    generator = numpy.random.Generator(numpy.random.PCG64(seed))
    draws = []
    for number in range(count):
        pick = int(generator.integers(len(cases)))
        errors = [float(error) for error in generator.normal(0.0, sigma, 3)]
        arc, clk, data = cases[pick]
        draws.append({"draw": number, "case": pick, "arc": arc, "clk_slew": clk,
                      "data_slew": data, "errors": dict(zip(("sa", "ha", "knee"), errors))})
    return draws


def seeds_for(draw, unseeded, half_width):
    """sa, ha and knee seeds from the unseeded secant result plus the drawn errors"""
    errors = draw["errors"]
    return {"sa": (figure(unseeded, "setup_asymptote") + errors["sa"], half_width),
            "ha": (figure(unseeded, "hold_asymptote") + errors["ha"], half_width),
            "knee": (figure(unseeded, "knee_offset") + errors["knee"], half_width)}


# runs

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def knee_deck(target, arc, method, title):
    return ConstraintDeck(**target.deck_options(), arc=arc, title=title,
                          secant=method == "secant")


def measured_run(text, netlist, folder):
    """one ngspice run and the CPU seconds of its process"""
    before = child_cpu()
    result = run_deck(text, folder, files=[netlist], use_cache=False)
    return result, child_cpu() - before


def run_knee(target, method, arc, clk, data, load_cpu, folder, seeds=None):
    title = f"D {arc} bench, {method}{', seeded' if seeds else ''}"
    deck = knee_deck(target, arc, method, title)
    job = deck.add(Job(f"{arc[0]}b", arc, clk, data, seeds=seeds or {}))
    result, cpu = measured_run(deck.text(), target.netlist, folder)
    point = arc_point(result.figures, job.name, arc, clk, data, False)
    if point.transients <= 0:
        raise SearchError(f"{job.name}: the deck counted no transient")
    simulation = cpu - load_cpu
    return {"method": method, "arc": arc, "clk_slew": clk, "data_slew": data,
            "transients": point.transients, "deck_cpu": cpu, "cpu": simulation,
            "cpu_per_transient": simulation / point.transients,
            "setup_asymptote": point.setup_asymptote, "hold_asymptote": point.hold_asymptote,
            "knee_offset": point.knee_offset,
            "searches": {name: {"steps": search.steps, "misses": search.misses}
                         for name, search in point.searches.items()},
            "deck": result.key}


def _attempt(target, method, arc, clk, data, load_cpu, failed, seeds=None, extra=None):
    extra = extra or {}
    # one folder per deck keeps the log of a failed deck
    name = f"{method}_{arc}_{clk:g}_{data:g}"
    if "draw" in extra:
        name = f"{method}_draw{extra['draw']}"
    try:
        record = run_knee(target, method, arc, clk, data, load_cpu, RUNS / name, seeds=seeds)
    except (RunError, SearchError) as error:
        failed.append({"method": method, "arc": arc, "clk_slew": clk, "data_slew": data,
                       **extra, "error": str(error)})
        print(f"{_label(failed[-1])}: failed: {error}", flush=True)
        return None
    record.update(extra)
    print(f"{_label(record)}: {record['transients']} transients, "
          f"{record['cpu']:.1f} CPU-s", flush=True)
    return record


def run(cell, corner_name, view, seed=1, seeded=20, error_sigma=25.0, half_width=50.0):
    """unseeded and seeded knees of both methods, one deck at a time, and their cost"""
    flow.check_no_sides(cell, "kisetta bench")
    if seeded < 1:
        raise BenchError("--seeded needs at least one seeded knee")
    if error_sigma < 0:
        raise BenchError("--error-sigma cannot be negative")
    if not half_width >= MAX_BRACKET / 2 * 1e12:
        raise BenchError(f"--half-width must be at least {MAX_BRACKET / 2 * 1e12:g} ps")
    target = resolve(cell, corner_name, view)
    options = {"cell": cell, "corner": corner_name, "view": view, "seed": seed,
               "seeded": seeded, "error_sigma_ps": error_sigma, "half_width_ps": half_width}
    commit = flow.commit()

    # ngspice -v runs once inside the first run_deck, so it is run here, outside every measurement
    version = ngspice_version()

    # model load
    load_deck = knee_deck(target, "rise", "secant", "model load only")
    # the load alone varies by a few CPU-s from run to run, so its median is taken
    loads = []
    for number in range(LOAD_RUNS):
        load_result, cpu = measured_run(load_deck.load_text(), target.netlist, RUNS / "load")
        loads.append(cpu)
    load_cpu = median(loads)
    print(f"model load: {load_cpu:.2f} CPU-s (median of {', '.join(f'{c:.2f}' for c in loads)}), "
          f"subtracted from every deck", flush=True)

    # unseeded knees
    cases = bench_cases()
    failed = []
    unseeded = []
    for method in METHODS:
        for arc, clk, data in cases:
            record = _attempt(target, method, arc, clk, data, load_cpu, failed)
            if record is not None:
                unseeded.append(record)

    # seeded knees from the secant results
    draws = draw_seeds(seed, seeded, cases, error_sigma * 1e-12)
    secant_found = {(r["arc"], r["clk_slew"], r["data_slew"]): r
                    for r in unseeded if r["method"] == "secant"}
    seeded_records = []
    for method in METHODS:
        for draw in draws:
            arc, clk, data = draw["arc"], draw["clk_slew"], draw["data_slew"]
            extra = {"draw": draw["draw"], "errors": draw["errors"],
                     "half_width": half_width * 1e-12}
            base = secant_found.get((arc, clk, data))
            if base is None:
                failed.append({"method": method, "arc": arc, "clk_slew": clk,
                               "data_slew": data, **extra,
                               "error": "no unseeded secant knee to seed from"})
                continue
            seeds = seeds_for(draw, base, half_width * 1e-12)
            record = _attempt(target, method, arc, clk, data, load_cpu, failed, seeds=seeds,
                              extra=extra)
            if record is not None:
                seeded_records.append(record)

    # summary
    summaries = {method: {"unseeded": cost_summary([r for r in unseeded
                                                    if r["method"] == method]),
                          "seeded": cost_summary([r for r in seeded_records
                                                  if r["method"] == method])}
                 for method in METHODS}
    agreements = {
        "unseeded": agreement([r for r in unseeded if r["method"] == "secant"],
                              [r for r in unseeded if r["method"] == "bisection"],
                              UNSEEDED_CASE),
        "seeded": agreement([r for r in seeded_records if r["method"] == "secant"],
                            [r for r in seeded_records if r["method"] == "bisection"],
                            SEEDED_CASE)}
    data = {"cell": cell, "corner": corner_name, "view": view, "commit": commit,
            "ngspice": version, "options": options, "load_cpu": load_cpu, "load_runs": loads,
            "load_deck": load_result.key, "draws": draws, "unseeded": unseeded,
            "seeded": seeded_records, "failed": failed, "summary": summaries,
            "pairs": pair_costs(unseeded, flow.KIT_PAIRS), "agreement": agreements,
            "targets": target_verdicts(summaries)}
    data["passed"] = all(entry["passed"] for entry in agreements.values()) and not failed

    out = BUILD / "results" / corner_name / f"{cell}.bench.json"
    write_json(out, data)
    report = write_report(data)
    print()
    print("\n".join(_tables(data, aligned=True)))
    print()
    print(f"record: {out}")
    print(f"report: {report}")

    problems = []
    for kind, entry in agreements.items():
        if not entry["passed"]:
            worst = entry["worst"]
            problems.append(f"the {kind} knees differ by {abs(worst['difference']) * 1e12:.3f} ps "
                            f"in the {FIGURE_NAMES[worst['figure']]}, beyond "
                            f"{AGREEMENT * 1e12:.1f} ps")
    if failed:
        problems.append(f"{len(failed)} knee deck{'s' if len(failed) > 1 else ''} failed")
    if problems:
        raise CheckFailed("bench check failed: " + " and ".join(problems))
    return out


# tables

def _number(value, form):
    return "failed" if value is None else format(value, form)


def _grid(header, rows, aligned):
    if not aligned:
        lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        return lines + ["| " + " | ".join(row) + " |" for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in [header] + rows]


def _method_table(data, method, aligned):
    kinds = data["summary"][method]
    verdicts = data["targets"][method]
    rows = []
    for label, key, form in (("Knees", "knees", "d"),
                             ("Median transients per knee", "median_transients", "g"),
                             ("Largest transients per knee", "largest_transients", "g"),
                             ("Median CPU-s per transient", "median_cpu_per_transient", ".3f"),
                             ("Median CPU-s per knee", "median_cpu_per_knee", ".1f")):
        rows.append([label] + [_number(kinds[kind][key] if kinds[kind] else None, form)
                               for kind in ("unseeded", "seeded")])
    rows.append(["Target median transients per knee"]
                + [str(verdicts[kind]["target"]) for kind in ("unseeded", "seeded")])
    rows.append(["Target met"] + ["yes" if verdicts[kind]["met"] else "no"
                                  for kind in ("unseeded", "seeded")])
    return _grid(["Figure", "Unseeded", "Seeded"], rows, aligned)


def _verdict_sentence(data, method):
    parts = []
    for kind, entry in data["targets"][method].items():
        if entry["median"] is None:
            parts.append(f"no {kind} knee finished, so the target of {entry['target']} "
                         f"transients per {kind} knee is not met")
        else:
            parts.append(f"the median of {entry['median']:g} transients per {kind} knee "
                         f"{'meets' if entry['met'] else 'misses'} the target of "
                         f"{entry['target']}")
    return f"With the {method} method, " + " and ".join(parts) + "."


def _pair_table(data, aligned):
    rows = [[f"{row['clk_slew']:g}", f"{row['data_slew']:g}"]
            + [_number(row[method], ".3f") for method in METHODS] for row in data["pairs"]]
    return _grid(["CLK slew (ns)", "D slew (ns)"]
                 + [f"{method} CPU-s per transient" for method in METHODS], rows, aligned)


def _agreement_table(data, aligned):
    rows = []
    for kind, entry in data["agreement"].items():
        for name in FIGURES:
            found = entry["largest"].get(name)
            if found is None:
                rows.append([kind, FIGURE_NAMES[name], "failed", "", ""])
                continue
            if kind == "seeded":
                draw = data["draws"][found["case"][0]]
                where = (f"draw {draw['draw']}, {draw['arc']} pulse, CLK {draw['clk_slew']:g} ns, "
                         f"D {draw['data_slew']:g} ns")
            else:
                arc, clk, slew = found["case"]
                where = f"{arc} pulse, CLK {clk:g} ns, D {slew:g} ns"
            within = abs(found["difference"]) <= entry["bound"]
            rows.append([kind, FIGURE_NAMES[name], f"{found['difference'] * 1e12:+.3f}", where,
                         "yes" if within else "no"])
    return _grid(["Knees", "Figure", "Largest secant - bisection (ps)", "Case",
                  f"Within {AGREEMENT * 1e12:.1f} ps"], rows, aligned)


def _tables(data, aligned):
    def title(text):
        return [text if aligned else f"## {text}", ""]

    lines = []
    for method in METHODS:
        lines += title(f"Method {method}") + _method_table(data, method, aligned) + [""]
        lines += [_verdict_sentence(data, method), ""]
    lines += title("Cost per transient at each kit slew pair")
    lines += _pair_table(data, aligned) + [""]
    lines += title("Agreement of the two methods") + _agreement_table(data, aligned)
    if data["failed"]:
        lines += [""] + title("Failed decks")
        lines += [f"- {_label(entry)}: {entry['error']}" for entry in data["failed"]]
    return lines


def write_report(data, out=None):
    options = data["options"]
    command = (f"--cell {options['cell']} --corner {options['corner']} --view {options['view']} "
               f"--seed {options['seed']} --seeded {options['seeded']} "
               f"--error-sigma {options['error_sigma_ps']:g} "
               f"--half-width {options['half_width_ps']:g}")
    lines = [f"# Knee search cost at {data['corner']}", ""]
    lines.append(f"Generated by `kisetta bench` at commit {data['commit']} with `{command}`.")
    lines.append("")
    lines.append(f"Every deck ran alone in one ngspice process on one core, and the CPU seconds "
                 f"are those of that process less the {data['load_cpu']:.2f} CPU-s of a deck "
                 f"that only loads the models and the cell. An unseeded knee starts from the "
                 f"unseeded brackets. A seeded knee starts from the unseeded secant results "
                 f"plus normal errors of sigma {options['error_sigma_ps']:g} ps, with a "
                 f"half-width of {options['half_width_ps']:g} ps, at "
                 f"{options['seeded']} cases drawn with replacement from the "
                 f"{len(bench_cases())} unseeded ones. The cost per transient at a slew pair "
                 f"is the median of the two unseeded arcs. Both methods run the same "
                 f"brackets.")
    lines.append("")
    lines += _tables(data, aligned=False)
    out = Path(out or Path("reports") / f"bench_{data['corner']}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    return out
