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
UNSEEDED_TARGET = 32
# median transients per seeded knee, by error sigma in ps
SEEDED_TARGETS = {1.0: 16}
# error sigma and half-width in ps
SEED_ROWS = ((25.0, 50.0), (1.0, 3.0))
# rows without a target kept to compare with an earlier run of the same errors and half-width
EARLIER_RUNS = {(25.0, 50.0): "d013b0b"}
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
    """met is None for a row without a target"""
    if target is None:
        return {"median": value, "target": None, "met": None}
    return {"median": value, "target": target, "met": value is not None and value <= target}


def target_verdicts(summaries, rows):
    """median transients per knee of each method and row against the row's target"""
    verdicts = {}
    for method, kinds in summaries.items():
        verdicts[method] = {}
        for row in rows:
            summary = kinds.get(row["row"])
            value = summary["median_transients"] if summary else None
            verdicts[method][row["row"]] = verdict(value, row["target"])
    return verdicts


def _label(record):
    case = (f"D {record.get('arc', '?')} at CLK {record.get('clk_slew', '?')} ns, "
            f"D {record.get('data_slew', '?')} ns")
    if "draw" in record:
        sigma = record.get("error_sigma")
        errors = f" {sigma * 1e12:g} ps" if isinstance(sigma, float) else ""
        return f"{record.get('method', '?')} seeded{errors} draw {record['draw']}, {case}"
    return f"{record.get('method', '?')} {case}"


# rows

def parse_seed_row(text):
    """SIGMA,HALF_WIDTH in ps"""
    try:
        sigma, half_width = (float(part) for part in text.split(","))
    except ValueError:
        raise BenchError(f"--seed-row {text!r} is not SIGMA,HALF_WIDTH in ps") from None
    if not (math.isfinite(sigma) and math.isfinite(half_width)):
        raise BenchError(f"--seed-row {text!r} is not SIGMA,HALF_WIDTH in ps")
    return sigma, half_width


def bench_rows(seed_rows=SEED_ROWS):
    """the unseeded row, then a row for each error sigma and half-width in ps"""
    rows = [{"row": "unseeded", "title": "Unseeded", "target": UNSEEDED_TARGET}]
    for sigma, half_width in seed_rows:
        rows.append({"row": f"seeded_{sigma:g}ps", "title": f"Seeded {sigma:g} ps",
                     "sigma_ps": sigma, "half_width_ps": half_width,
                     "target": SEEDED_TARGETS.get(sigma)})
    names = [row["row"] for row in rows]
    if len(set(names)) < len(names):
        raise BenchError("two seed rows have the same error sigma")
    return rows


def _knee_words(row):
    if "sigma_ps" not in row:
        return "unseeded knee"
    return f"knee seeded with {row['sigma_ps']:g} ps errors"


def in_row(records, method, row):
    return [record for record in records
            if record["method"] == method and record.get("row") == row]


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


def row_draws(seed, count, cases, rows):
    """the draws of every seeded row from one seed

    Each row restarts the generator, so every row picks the same cases and its
    errors are the same standard normal values times its own sigma.
    """
    return {row["row"]: draw_seeds(seed, count, cases, row["sigma_ps"] * 1e-12)
            for row in rows if "sigma_ps" in row}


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
        name = f"{method}_{extra['row']}_draw{extra['draw']}"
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


def run(cell, corner_name, view, seed=1, seeded=20, seed_rows=SEED_ROWS):
    """unseeded and seeded knees of both methods, one deck at a time, and their cost"""
    flow.check_no_sides(cell, "kisetta bench")
    if seeded < 1:
        raise BenchError("--seeded needs at least one seeded knee")
    if not seed_rows:
        raise BenchError("the bench needs at least one --seed-row")
    for sigma, half_width in seed_rows:
        if sigma < 0:
            raise BenchError("--seed-row cannot take a negative error sigma")
        if not half_width >= MAX_BRACKET / 2 * 1e12:
            raise BenchError(f"--seed-row needs a half-width of at least "
                             f"{MAX_BRACKET / 2 * 1e12:g} ps")
    rows = bench_rows(seed_rows)
    target = resolve(cell, corner_name, view)
    options = {"cell": cell, "corner": corner_name, "view": view, "seed": seed,
               "seeded": seeded, "seed_rows_ps": [list(pair) for pair in seed_rows]}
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
    knees = []
    for method in METHODS:
        for arc, clk, data in cases:
            record = _attempt(target, method, arc, clk, data, load_cpu, failed,
                              extra={"row": "unseeded"})
            if record is not None:
                knees.append(record)

    # seeded knees from the secant results
    draws = row_draws(seed, seeded, cases, rows)
    secant_found = {(r["arc"], r["clk_slew"], r["data_slew"]): r
                    for r in in_row(knees, "secant", "unseeded")}
    for row in rows[1:]:
        half_width = row["half_width_ps"] * 1e-12
        for method in METHODS:
            for draw in draws[row["row"]]:
                arc, clk, data = draw["arc"], draw["clk_slew"], draw["data_slew"]
                extra = {"row": row["row"], "draw": draw["draw"],
                         "error_sigma": row["sigma_ps"] * 1e-12, "errors": draw["errors"],
                         "half_width": half_width}
                base = secant_found.get((arc, clk, data))
                if base is None:
                    failed.append({"method": method, "arc": arc, "clk_slew": clk,
                                   "data_slew": data, **extra,
                                   "error": "no unseeded secant knee to seed from"})
                    continue
                seeds = seeds_for(draw, base, half_width)
                record = _attempt(target, method, arc, clk, data, load_cpu, failed,
                                  seeds=seeds, extra=extra)
                if record is not None:
                    knees.append(record)

    # summary
    summaries = {method: {row["row"]: cost_summary(in_row(knees, method, row["row"]))
                          for row in rows}
                 for method in METHODS}
    agreements = {row["row"]: agreement(in_row(knees, "secant", row["row"]),
                                        in_row(knees, "bisection", row["row"]),
                                        SEEDED_CASE if "sigma_ps" in row else UNSEEDED_CASE)
                  for row in rows}
    data = {"cell": cell, "corner": corner_name, "view": view, "commit": commit,
            "ngspice": version, "options": options, "load_cpu": load_cpu, "load_runs": loads,
            "load_deck": load_result.key, "rows": rows, "draws": draws, "knees": knees,
            "failed": failed, "summary": summaries,
            "pairs": pair_costs([r for r in knees if r["row"] == "unseeded"], flow.KIT_PAIRS),
            "agreement": agreements, "targets": target_verdicts(summaries, rows)}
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
    for row in rows:
        entry = agreements[row["row"]]
        if not entry["passed"]:
            worst = entry["worst"]
            problems.append(f"the {row['title'].lower()} knees differ by "
                            f"{abs(worst['difference']) * 1e12:.3f} ps in the "
                            f"{FIGURE_NAMES[worst['figure']]}, beyond "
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
    rows = data["rows"]
    kinds = data["summary"][method]
    verdicts = data["targets"][method]
    lines = []
    for label, key, form in (("Knees", "knees", "d"),
                             ("Median transients per knee", "median_transients", "g"),
                             ("Largest transients per knee", "largest_transients", "g"),
                             ("Median CPU-s per transient", "median_cpu_per_transient", ".3f"),
                             ("Median CPU-s per knee", "median_cpu_per_knee", ".1f")):
        lines.append([label] + [_number(kinds[row["row"]][key] if kinds[row["row"]] else None,
                                        form) for row in rows])
    targets = [verdicts[row["row"]]["target"] for row in rows]
    lines.append(["Target median transients per knee"]
                 + ["none" if value is None else str(value) for value in targets])
    met = [verdicts[row["row"]]["met"] for row in rows]
    lines.append(["Target met"] + ["" if value is None else "yes" if value else "no"
                                   for value in met])
    return _grid(["Figure"] + [row["title"] for row in rows], lines, aligned)


def _verdict_sentence(data, method):
    parts = []
    for row in data["rows"]:
        entry = data["targets"][method][row["row"]]
        knee = _knee_words(row)
        if entry["median"] is None:
            part = f"no {knee} finished"
            if entry["target"] is not None:
                part += f", so the target of {entry['target']} is not met"
        elif entry["target"] is None:
            part = f"the median of {entry['median']:g} transients per {knee} has no target"
        else:
            part = (f"the median of {entry['median']:g} transients per {knee} "
                    f"{'meets' if entry['met'] else 'misses'} the target of {entry['target']}")
        parts.append(part)
    if len(parts) > 1:
        parts = [", ".join(parts[:-1]), parts[-1]]
    return f"With the {method} method, " + " and ".join(parts) + "."


def _pair_table(data, aligned):
    rows = [[f"{row['clk_slew']:g}", f"{row['data_slew']:g}"]
            + [_number(row[method], ".3f") for method in METHODS] for row in data["pairs"]]
    return _grid(["CLK slew (ns)", "D slew (ns)"]
                 + [f"{method} CPU-s per transient" for method in METHODS], rows, aligned)


def _agreement_table(data, aligned):
    lines = []
    for row in data["rows"]:
        entry = data["agreement"][row["row"]]
        for name in FIGURES:
            found = entry["largest"].get(name)
            if found is None:
                lines.append([row["title"], FIGURE_NAMES[name], "failed", "", ""])
                continue
            if "sigma_ps" in row:
                draw = data["draws"][row["row"]][found["case"][0]]
                where = (f"draw {draw['draw']}, {draw['arc']} pulse, CLK {draw['clk_slew']:g} ns, "
                         f"D {draw['data_slew']:g} ns")
            else:
                arc, clk, slew = found["case"]
                where = f"{arc} pulse, CLK {clk:g} ns, D {slew:g} ns"
            within = abs(found["difference"]) <= entry["bound"]
            lines.append([row["title"], FIGURE_NAMES[name], f"{found['difference'] * 1e12:+.3f}",
                          where, "yes" if within else "no"])
    return _grid(["Knees", "Figure", "Largest secant - bisection (ps)", "Case",
                  f"Within {AGREEMENT * 1e12:.1f} ps"], lines, aligned)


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


def _seeding(data):
    options = data["options"]
    seeded = [row for row in data["rows"] if "sigma_ps" in row]
    rows = [f"errors of {row['sigma_ps']:g} ps sigma with a half-width of "
            f"{row['half_width_ps']:g} ps" for row in seeded]
    words = rows[0] if len(rows) == 1 else ", ".join(rows[:-1]) + " and " + rows[-1]
    lines = ["A seeded knee starts from the unseeded secant result plus normal errors in the "
             "two asymptotes and the knee offset, with a bracket of its row's half-width about "
             "each prediction.",
             f"The seeded {'row takes' if len(rows) == 1 else 'rows take'} {words}.",
             f"Every seeded row draws {options['seeded']} cases with replacement from the "
             f"{len(bench_cases())} unseeded ones, using PCG64 with seed {options['seed']}."]
    first = seeded[0]
    for row in seeded[1:]:
        lines.append(f"The generator restarts for each row, so the {row['title'].lower()} row "
                     f"has the same cases as the {first['title'].lower()} row and its errors "
                     f"are those of that row scaled by {row['sigma_ps']:g}/{first['sigma_ps']:g}.")
    for row in seeded:
        if row["target"] is None:
            earlier = EARLIER_RUNS.get((row["sigma_ps"], row["half_width_ps"]))
            line = f"The {row['title'].lower()} row has no target"
            if earlier:
                line += f" and is kept for comparison with the run of commit {earlier}"
            lines.append(line + ".")
    return " ".join(lines)


def write_report(data, out=None):
    options = data["options"]
    rows = " ".join(f"--seed-row {sigma:g},{half_width:g}"
                    for sigma, half_width in options["seed_rows_ps"])
    command = (f"--cell {options['cell']} --corner {options['corner']} --view {options['view']} "
               f"--seed {options['seed']} --seeded {options['seeded']} {rows}")
    lines = [f"# Knee search cost at {data['corner']}", ""]
    lines.append(f"Generated by `kisetta bench` at commit {data['commit']} with `{command}`.")
    lines.append("")
    lines.append(f"Every deck ran alone in one ngspice process on one core, and the CPU seconds "
                 f"are those of that process less the {data['load_cpu']:.2f} CPU-s of a deck "
                 f"that only loads the models and the cell. An unseeded knee starts from the "
                 f"unseeded brackets. {_seeding(data)} The cost per transient at a slew pair "
                 f"is the median of the two unseeded arcs. Both methods run the same "
                 f"brackets.")
    lines.append("")
    lines += _tables(data, aligned=False)
    out = Path(out or Path("reports") / f"bench_{data['corner']}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    return out
