import copy
import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kisetta import deck as decks
from kisetta.contour import SearchError
from kisetta.deck import DeckError, Job, relaxed_skew, render, template
from kisetta.liberty import read_library, write_library
from kisetta.ngspice import run_deck
from kisetta.pulse import DATA_SLEW, PulseDeck, PulseJob, pulse_jobs, pulse_point, pulse_tables
from test_deck import control_lines, declarations, search_starts, vector_uses

CELL = "sky130_fd_sc_hd__dfxtp_1"
NETLIST = f"/nonexistent/{CELL}.spice"
INDEX = [0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 1.0, 1.5]
CASES = Path(__file__).parent / "cases" / "liberty"


def pulse_deck(pulse="high", arc="rise", **options):
    return PulseDeck(CELL, "tt", "plain", NETLIST, 1.8, 25, "tt", "/opt/pdk", arc,
                     "a_891_413", pulse=pulse, **options)


def chained_deck(pulse="high", arc="rise", slews=(0.01, 0.5, 1.5)):
    deck = pulse_deck(pulse, arc)
    previous = None
    for column, clk in enumerate(slews):
        previous = deck.add(PulseJob(f"{pulse[0]}{arc[0]}{column}", arc, pulse, clk,
                                     neighbour=previous))
    return deck


# deck

@pytest.mark.parametrize("pulse", ["high", "low"])
def test_pulse_deck_text(pulse):
    text = chained_deck(pulse).text()
    assert "%{" not in text
    assert text.startswith(f"* kisetta {CELL} tt plain pulse width search")
    assert f"xdut clk d 0 0 vpwr vpwr q {CELL}" in text
    lines = text.splitlines()
    assert "vclk1 clk cm pwl(0 0 1n 0)" in lines
    assert "vclk2 cm 0 pwl(0 0 1n 0)" in lines
    assert text.rstrip().endswith(".end")
    # the constraint deck keeps its own template
    assert decks.ConstraintDeck.deck_template == "dff_constraint.sp"


@pytest.mark.parametrize("pulse", ["high", "low"])
@pytest.mark.parametrize("arc", ["rise", "fall"])
def test_every_vector_declared_before_use(pulse, arc):
    lines = control_lines(chained_deck(pulse, arc).text())
    uses, measured = vector_uses(lines)
    declared = declarations(lines)
    undeclared = sorted({name for _, name in uses if name not in declared
                         and name not in measured and name != "time"})
    assert undeclared == []
    early = sorted({name for index, name in uses if name in declared and index < declared[name]})
    assert early == []


def test_dropped_pulse_declaration_is_found():
    lines = [line for line in control_lines(chained_deck().text())
             if line not in ("let e_pw = 0", "let e_f1 = 0")]
    uses, _ = vector_uses(lines)
    declared = declarations(lines)
    assert {"e_pw", "e_f1"} <= {name for _, name in uses if name not in declared}


def test_search_brackets_along_the_index():
    starts = search_starts(chained_deck().text())
    # the first slew starts on its limits, the relaxed width and width 0
    assert starts["hr0_pw"][:4] == ("1.000000e-09", "0", "1.000000e-09", "0")
    # CLK ramps of 16.67 and 833.33 ps: a quarter of the step widens the 40 ps half-width
    assert starts["hr1_pw"][:4] == ("(r_hr0_pw) + 2.442e-10", "(r_hr0_pw) - 2.442e-10",
                                    "1.333333e-09", "0")
    line = "(r_hr1_pw + (r_hr1_pw - r_hr0_pw) * 2.04082)"
    assert starts["hr2_pw"][:4] == (f"({line}) + 4.567e-10", f"({line}) - 4.567e-10",
                                    "3.000000e-09", "0")


def test_width_is_the_searched_variable():
    text = chained_deck().text()
    lines = control_lines(text)
    for index, line in enumerate(lines):
        if line == "let e_ts = b_x":
            assert lines[index + 1] == "let e_th = 0"
    assert lines.count("let e_ts = b_x") == 3
    assert "let e_pw = e_ts" in lines


@pytest.mark.parametrize("pulse, second", [("high", "-1.800000000e+00"),
                                           ("low", "1.800000000e+00")])
def test_second_ramp_returns_the_swing(pulse, second):
    lines = control_lines(chained_deck(pulse).text())
    assert f"let e_cv2 = {second}" in lines


def test_unknown_pulse():
    with pytest.raises(DeckError, match="unknown clock pulse 'wide'"):
        pulse_deck("wide")


def test_job_of_the_other_pulse():
    deck = pulse_deck("high")
    with pytest.raises(DeckError, match="CLK high pulse deck cannot hold the low job"):
        deck.add(PulseJob("lr0", "rise", "low", 0.01))


def test_job_of_the_other_edge():
    deck = pulse_deck("high", "rise")
    with pytest.raises(DeckError, match="cannot hold the D fall job"):
        deck.add(PulseJob("hf0", "fall", "high", 0.01))


def test_jobs_grouped_by_pulse_and_edge():
    groups = pulse_jobs(INDEX)
    assert [(pulse, arc) for pulse, arc, _ in groups] == [
        ("high", "rise"), ("high", "fall"), ("low", "rise"), ("low", "fall")]
    for pulse, arc, jobs in groups:
        assert [job.clk_slew for job in jobs] == INDEX
        assert jobs[0].neighbour is None
        assert all(job.neighbour is before for before, job in zip(jobs, jobs[1:]))
        assert all(job.data_slew == DATA_SLEW for job in jobs)
    names = [job.name for _, _, jobs in groups for job in jobs]
    assert len(set(names)) == 32


# the stimulus on resistors, against a hand calculation of the two ramps

def stimulus_run(folder, pulse, clk_slew, widths):
    """the clock's 50% points and its peak or trough after the data edge in each run"""
    deck = pulse_deck(pulse)
    deck.add(PulseJob(f"{pulse[0]}r0", "rise", pulse, clk_slew))
    text = deck.text()
    wiring = [line for line in template("dff_pulse.sp").template.splitlines()
              if line.split()[:1] in (["vclk1"], ["vclk2"], ["vd"])]
    assert len(wiring) == 3
    runs = []
    for number, width in enumerate(widths):
        runs += [f"let e_ts = {width:.6e}", "let e_th = 0",
                 render(f"pulse_{pulse}.inc", search=f"w{number}", tstep=decks.TSTEP),
                 "let e_after = time gt e_t1",
                 "let e_top = vecmax(v(clk) * e_after)",
                 "let e_bottom = vecmin(v(clk) + 10 * (1 - e_after))",
                 f'echo "top{number} = $&e_top"', f'echo "bottom{number} = $&e_bottom"',
                 f'echo "edge{number} = $&e_edge"', f'echo "start{number} = $&e_t0"']
        # at width 0 the clock never crosses its midpoint after the first pulse
        if width > 0:
            if pulse == "high":
                runs += [f"meas tran e_up{number} when v(clk)=0.9 rise=2",
                         f"meas tran e_down{number} when v(clk)=0.9 fall=2"]
            else:
                runs += [f"meas tran e_down{number} when v(clk)=0.9 fall=1",
                         f"meas tran e_up{number} when v(clk)=0.9 rise=2"]
            runs += [f'echo "up{number} = $&e_up{number}"',
                     f'echo "down{number} = $&e_down{number}"']
        runs.append("destroy all")
    control = "\n".join([f"let {name} = 0" for name in deck.vectors]
                        + [f"let e_up{n} = 0" for n in range(len(widths))]
                        + [f"let e_down{n} = 0" for n in range(len(widths))]
                        + ["let vdd = 1.8", f"let tmax = {decks.TMAX:.3e}",
                           "let e_settle = 0.3e-9"]
                        + job_constants(text, f"{pulse[0]}r0") + runs)
    bench = "\n".join(["* pulse stimulus on resistors", *wiring, "rclk clk 0 1k",
                       "rcm cm 0 1k", "rd d 0 1k", "vq q 0 0", "rq q 0 1k", ".control",
                       "set noaskquit", "set num_threads=1", control, 'echo "kisetta_done"',
                       ".endc", ".end", ""])
    return run_deck(bench, folder, use_cache=False)


def job_constants(text, job):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"* job {job}:"))
    constants = []
    for line in lines[index + 1:]:
        if line.startswith("let e_count"):
            return constants
        constants.append(line)
    raise AssertionError(f"no constants for {job}")


def test_high_pulse_waveform(tmp_path):
    # CLK slew 0.5 ns: a full ramp of 833.3 ps; 1.0 ns is a whole pulse, 0.6 ns a runt
    # whose peak is 0.6 / 0.8333 of the swing, and at width 0 the ramps cancel
    result = stimulus_run(tmp_path, "high", 0.5, [1.0e-9, 0.6e-9, 0.0])
    relaxed = relaxed_skew(0.5, DATA_SLEW)
    for number, width in enumerate([1.0e-9, 0.6e-9]):
        edge = result.get(f"edge{number}")
        # the judged edge is the rising 50% point, a relaxed skew after D's 50% point
        # echo prints six digits, so the sum is good to a few femtoseconds
        assert edge == pytest.approx(result.get(f"start{number}") + 1e-11 / 1.2 + relaxed,
                                     abs=10e-15)
        assert result.get(f"up{number}") == pytest.approx(edge, abs=0.5e-12)
        assert result.get(f"down{number}") - result.get(f"up{number}") == pytest.approx(
            width, abs=0.5e-12)
    assert result.get("top0") == pytest.approx(1.8, abs=1e-6)
    assert result.get("top1") == pytest.approx(1.8 * 0.6 / (0.5 / 0.6), abs=1e-3)
    assert abs(result.get("top2")) <= 1e-6


def test_low_pulse_waveform(tmp_path):
    result = stimulus_run(tmp_path, "low", 0.5, [1.0e-9, 0.6e-9, 0.0])
    relaxed = relaxed_skew(0.5, DATA_SLEW)
    for number, width in enumerate([1.0e-9, 0.6e-9]):
        edge = result.get(f"edge{number}")
        # the judged edge is the rising 50% point that ends the pulse
        assert result.get(f"down{number}") == pytest.approx(
            result.get(f"start{number}") + 1e-11 / 1.2 + relaxed, abs=0.5e-12)
        assert result.get(f"up{number}") == pytest.approx(edge, abs=0.5e-12)
        assert edge - result.get(f"down{number}") == pytest.approx(width, abs=0.5e-12)
    assert result.get("bottom0") == pytest.approx(0.0, abs=1e-6)
    assert result.get("bottom1") == pytest.approx(1.8 * (1 - 0.6 / (0.5 / 0.6)), abs=1e-3)
    assert result.get("bottom2") == pytest.approx(1.8, abs=1e-6)


# figures of a finished deck

def figures(name="hr0", reference=272.17e-12, doubled=272.17e-12, passing=162.02e-12,
            failing=161.93e-12, width=None, count=14):
    width = abs(passing - failing) if width is None else width
    return {f"{name}_ref": reference, f"{name}_ref2": doubled, f"{name}_pw_pass": passing,
            f"{name}_pw_fail": failing, f"{name}_pw_valid": 1.0, f"{name}_pw_misses": 0.0,
            f"{name}_pw_steps": 10.0, f"{name}_pw_width": width, f"{name}_count": count}


JOB = PulseJob("hr0", "rise", "high", 0.01)


def test_pulse_point():
    point = pulse_point(figures(), JOB)
    assert point.width == pytest.approx(162.02e-12)
    assert point.reference == pytest.approx(272.17e-12)
    assert (point.pulse, point.arc, point.clk_slew, point.transients) == ("high", "rise", 0.01, 14)


def test_pulse_point_from_a_list():
    assert pulse_point(list(figures().items()), JOB).width == pytest.approx(162.02e-12)


@pytest.mark.parametrize("missing", ["hr0_ref", "hr0_ref2", "hr0_pw_pass", "hr0_pw_width",
                                     "hr0_count"])
def test_missing_figure(missing):
    found = figures()
    del found[missing]
    with pytest.raises(SearchError, match=f"{missing} is missing"):
        pulse_point(found, JOB)


def test_relaxed_width_just_past_its_tolerance():
    pulse_point(figures(doubled=272.17e-12 + 0.099e-12), JOB)
    with pytest.raises(SearchError, match="doubling the relaxed width"):
        pulse_point(figures(doubled=272.17e-12 + 0.101e-12), JOB)


def test_bracket_just_past_its_limit():
    pulse_point(figures(failing=162.02e-12 - 0.0999e-12), JOB)
    with pytest.raises(SearchError, match="wider than 0.1 ps"):
        pulse_point(figures(failing=162.02e-12 - 0.1011e-12), JOB)


@pytest.mark.parametrize("passing", [0.0, -1e-12, 1.0001e-9])
def test_width_outside_its_limits(passing):
    with pytest.raises(SearchError, match="outside 0 to the relaxed width"):
        pulse_point(figures(passing=passing, failing=passing - 0.05e-12), JOB)


def test_reference_not_positive():
    with pytest.raises(SearchError, match="not positive"):
        pulse_point(figures(reference=0.0, doubled=0.0), JOB)


def test_invalid_bracket():
    found = figures()
    found["hr0_pw_valid"] = 0.0
    with pytest.raises(SearchError, match="never valid"):
        pulse_point(found, JOB)


# tables

def points(widths):
    """one record per (pulse, D edge, CLK slew) from a mapping of widths in ps"""
    return [{"pulse": pulse, "arc": arc, "clk_slew": clk, "width": width * 1e-12}
            for (pulse, arc, clk), width in widths.items()]


def test_larger_width_of_the_two_edges_in_both_orders():
    widths = {("high", "rise", 0.01): 162.0, ("high", "fall", 0.01): 124.0,
              ("low", "rise", 0.01): 197.0, ("low", "fall", 0.01): 235.0,
              ("high", "rise", 1.5): 1409.0, ("high", "fall", 1.5): 1411.0,
              ("low", "rise", 1.5): 1455.0, ("low", "fall", 1.5): 1454.0}
    tables = pulse_tables(points(widths), [0.01, 1.5])
    # the high pulse is the rise_constraint and the low pulse the fall_constraint
    assert tables["rise_constraint"] == [[pytest.approx(0.162), pytest.approx(1.411)]]
    assert tables["fall_constraint"] == [[pytest.approx(0.235), pytest.approx(1.455)]]
    assert pulse_tables(list(reversed(points(widths))), [0.01, 1.5]) == tables


def test_missing_width():
    widths = {("high", "rise", 0.01): 162.0, ("high", "fall", 0.01): 124.0,
              ("low", "rise", 0.01): 197.0}
    with pytest.raises(SearchError, match="no low pulse width for Q fall at slew 0.01 ns"):
        pulse_tables(points(widths), [0.01])


def test_reset_pulse_table_has_the_low_pulse_of_the_falling_output_only():
    widths = {("low", "fall", 0.01): 345.0, ("low", "fall", 1.5): 1857.0}
    tables = pulse_tables(points(widths), [0.01, 1.5], pulses=("low",), arcs=("fall",))
    assert tables == {"fall_constraint": [[pytest.approx(0.345), pytest.approx(1.857)]]}
    with pytest.raises(SearchError, match="no low pulse width for Q rise"):
        pulse_tables(points(widths), [0.01, 1.5], pulses=("low",))


def test_duplicate_width():
    records = points({("high", "rise", 0.01): 162.0}) * 2
    with pytest.raises(SearchError, match="appears twice"):
        pulse_tables(records, [0.01])


# Liberty

def pulse_results():
    results = json.loads((CASES / "dfxtp_1_synthetic.json").read_text())
    results["timing"].append({
        "pin": "CLK", "related_pin": "CLK", "related_output_pin": "Q",
        "timing_type": "min_pulse_width", "index_1": [0.01, 0.5, 1.5],
        "rise_constraint": [[0.162, 0.522, 1.409]],
        "fall_constraint": [[0.235, 0.578, 1.462]]})
    return results


def header():
    return json.loads((CASES / "header_tt.json").read_text())


def test_pulse_width_group_written_and_read(tmp_path):
    results = pulse_results()
    path = write_library(copy.deepcopy(results), header(), tmp_path / "pulse.lib", "pytest")
    text = path.read_text()
    library = parse_liberty(text)
    template = library.get_group("lu_table_template", "constraint_3_0_1")
    assert template["variable_1"] == "related_pin_transition"
    assert "variable_2" not in text.split('lu_table_template ("constraint_3_0_1")')[1].split("}")[0]
    clock = library.get_group("cell", CELL).get_group("pin", "CLK")
    (group,) = clock.get_groups("timing")
    assert group["timing_type"].value == "min_pulse_width"
    assert group["related_pin"].value == "CLK"
    assert group["related_output_pin"].value == "Q"
    assert group["violation_delay_degrade_pct"] == 10.0
    rise = group.get_group("rise_constraint")
    assert [float(v) for v in rise.get_array("values")[0]] == [0.162, 0.522, 1.409]
    assert not rise.get_attributes("index_2")
    read = read_library(path)
    (back,) = [arc for arc in read["timing"] if arc["timing_type"] == "min_pulse_width"]
    assert back == results["timing"][-1]


def test_pulse_width_with_two_indices_is_refused(tmp_path):
    results = pulse_results()
    results["timing"][-1]["index_2"] = [0.01]
    with pytest.raises(ValueError, match="a pulse width table has one index"):
        write_library(results, header(), tmp_path / "pulse.lib", "pytest")


def test_pulse_width_of_another_pin_is_refused(tmp_path):
    results = pulse_results()
    results["timing"][-1]["related_pin"] = "D"
    with pytest.raises(ValueError, match="related to its own pin"):
        write_library(results, header(), tmp_path / "pulse.lib", "pytest")


def test_pulse_width_table_of_the_wrong_length_is_refused(tmp_path):
    results = pulse_results()
    results["timing"][-1]["rise_constraint"] = [[0.162, 0.522]]
    with pytest.raises(ValueError, match="expected 3 columns"):
        write_library(results, header(), tmp_path / "pulse.lib", "pytest")


def test_unknown_output_pin_is_refused(tmp_path):
    results = pulse_results()
    results["timing"][-1]["related_output_pin"] = "QN"
    with pytest.raises(ValueError, match="related_output_pin 'QN' is not a pin"):
        write_library(results, header(), tmp_path / "pulse.lib", "pytest")


@pytest.mark.parametrize("garble, message", [
    ('index_1("0.01, 0.5, 1.5");\n', 'index_1("0.01, 0.5, 1.5");\n index_2("0.01");\n'),
    ('values("0.162, 0.522, 1.409");', 'values("0.162, 0.522");'),
])
def test_reader_refuses_a_garbled_pulse_table(tmp_path, garble, message):
    path = write_library(pulse_results(), header(), tmp_path / "pulse.lib", "pytest")
    text = path.read_text()
    start = text.index('rise_constraint ("constraint_3_0_1")')
    head, tail = text[:start], text[start:]
    old = garble.split("\n")[0]
    new = message.split("\n")[0] if "index_2" not in message else (
        'index_1("0.01, 0.5, 1.5");\n                    index_2("0.01");')
    assert old in tail
    path.write_text(head + tail.replace(old, new, 1))
    with pytest.raises(ValueError, match="second index|do not match its index"):
        read_library(path)


# comparison with the kit

def kit_cell(high=(0.1687, 0.8333, 2.5), low=(0.2082, 0.8333, 2.5)):
    tables = {name: {"index_1": [0.01, 0.5, 1.5], "values": [list(values)]}
              for name, values in (("rise_constraint", high), ("fall_constraint", low))}
    return {"timing": [{"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
                        "tables": tables}]}


def kit_points(swap=False):
    widths = {("high", 0.01): (162e-12, 124e-12), ("low", 0.01): (197e-12, 235e-12),
              ("high", 0.5): (522e-12, 514e-12), ("low", 0.5): (571e-12, 578e-12),
              ("high", 1.5): (1409e-12, 1386e-12), ("low", 1.5): (1455e-12, 1462e-12)}
    found = []
    for (pulse, slew), (rise, fall) in widths.items():
        if swap:
            rise, fall = fall, rise
        found += [{"pulse": pulse, "arc": "rise", "clk_slew": slew, "width": rise},
                  {"pulse": pulse, "arc": "fall", "clk_slew": slew, "width": fall}]
    return found


@pytest.mark.parametrize("swap", [False, True])
def test_kit_comparison_takes_the_larger_edge(swap):
    from kisetta.compare import pulse_errors
    result = pulse_errors(kit_points(swap), kit_cell())
    high = result["high"]["points"]
    assert result["high"]["table"] == "rise_constraint"
    assert [row["ours"] for row in high] == pytest.approx([0.162, 0.522, 1.409])
    assert high[0]["signed_ps"] == pytest.approx(-6.7)
    # the error is taken against the larger of the kit's value and 10 ps
    assert high[0]["error"] == pytest.approx(6.7 / 168.7)
    assert high[2]["full_ramp"] == pytest.approx(2.5)
    low = result["low"]["points"]
    assert [row["ours"] for row in low] == pytest.approx([0.235, 0.578, 1.462])


def test_kit_comparison_refuses_gaps():
    from kisetta.compare import CompareError, pulse_errors
    points = [p for p in kit_points() if not (p["pulse"] == "low" and p["clk_slew"] == 1.5
                                              and p["arc"] == "fall")]
    with pytest.raises(CompareError, match="no CLK low pulse width for Q fall"):
        pulse_errors(points, kit_cell())
    with pytest.raises(CompareError, match="appears twice"):
        pulse_errors(kit_points() + kit_points()[:1], kit_cell())
    with pytest.raises(CompareError, match="0 min_pulse_width arcs"):
        pulse_errors(kit_points(), {"timing": []})


def test_kit_comparison_of_the_reset_pulse():
    from kisetta.compare import pulse_errors
    kit = {"timing": [{"pin": "RESET_B", "related_pin": "RESET_B",
                       "timing_type": "min_pulse_width",
                       "tables": {"fall_constraint": {"index_1": [0.01, 0.5, 1.5],
                                                      "values": [[0.3214, 0.8333, 2.5]]}}}]}
    points = [{"pulse": "low", "arc": "fall", "clk_slew": slew, "width": width}
              for slew, width in ((0.01, 345.21e-12), (0.5, 763.79e-12), (1.5, 1856.57e-12))]
    result = pulse_errors(points, kit, pin="RESET_B", arcs=("fall",))
    assert list(result) == ["low"]
    assert [row["ours"] for row in result["low"]["points"]] == pytest.approx(
        [0.34521, 0.76379, 1.85657])
    assert result["low"]["points"][0]["d_rise"] is None
