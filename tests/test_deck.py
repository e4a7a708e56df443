import dataclasses
import re

import pytest

from kisetta import cells
from kisetta import deck as decks
from kisetta.cells import DelayArc
from kisetta.deck import ConstraintDeck, DeckError, DeckTemplate, Job, relaxed_skew, render, template
from kisetta.ngspice import run_deck
from kisetta.tables import DelayDeck, _edges, _pwl, slowest

CELL = "sky130_fd_sc_hd__dfxtp_1"
NETLIST = f"/nonexistent/{CELL}.spice"
SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
LOADS = [0.0005, 0.0016, 0.005, 0.0155, 0.048, 0.149, 0.46]

FUNCTIONS = {"abs", "ln", "ceil", "vecmin", "vecmax", "length"}
OPERATORS = {"gt", "lt", "ge", "le", "eq", "ne", "and", "or", "not"}
NUMBER = re.compile(r"(?<![A-Za-z_0-9])\d+\.?\d*(?:[eE][-+]?\d+)?")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LET = re.compile(r"^let\s+(\w+)\s*=\s*(.*)$")
CONSTANT = re.compile(r"^[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?$")


def constraint_deck(arc="rise", **options):
    return ConstraintDeck(CELL, "tt", "plain", NETLIST, 1.8, 25, "tt", "/opt/pdk", arc=arc,
                          state_net="a_891_413", **options)


def two_job_deck(arc="rise"):
    deck = constraint_deck(arc)
    letter = arc[0]
    first = deck.add(Job(f"{letter}00", arc, 0.01, 0.01, full=True))
    second = deck.add(Job(f"{letter}01", arc, 0.01, 0.5, neighbour=first))
    return deck, first, second


def control_lines(text):
    lines = text.splitlines()
    start = lines.index(".control")
    end = lines.index(".endc")
    return [line.strip() for line in lines[start + 1:end]]


def expression_names(expression):
    expression = re.sub(r"\bv\([^)]*\)", " ", expression)
    expression = NUMBER.sub(" ", expression)
    names = set()
    for match in IDENTIFIER.finditer(expression):
        name = match.group(0)
        called = expression[match.end():].lstrip().startswith("(")
        if name in OPERATORS or (called and name in FUNCTIONS):
            continue
        names.add(name)
    return names


def vector_uses(lines):
    """line index of every vector named in the control section, and the meas results"""
    uses = []
    measured = set()
    for index, line in enumerate(lines):
        if not line or line.startswith("*"):
            continue
        names = set(re.findall(r"\$&(\w+)", line))
        words = line.split()
        if words[0] == "let":
            target, expression = LET.match(line).groups()
            names |= {target} | expression_names(expression)
        elif words[0] in ("if", "while"):
            names |= expression_names(line[len(words[0]):])
        elif words[0] == "meas":
            measured.add(words[2])
        uses += [(index, name) for name in names]
    return uses, measured


def declarations(lines):
    """names given a constant by let before the first transient, with the line"""
    first_tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    declared = {}
    for index, line in enumerate(lines[:first_tran]):
        match = LET.match(line)
        if match and CONSTANT.match(match.group(2)) and match.group(1) not in declared:
            declared[match.group(1)] = index
    return declared


def search_ends(text):
    """pass and fail expressions of every search, by search name, with the line"""
    return {name: (good, bad, index) for name, (good, bad, _, _, index)
            in search_starts(text).items()}


def search_starts(text):
    """pass and fail ends and pass and fail limits of every search, with the line"""
    lines = text.splitlines()
    starts = {}
    for index, line in enumerate(lines):
        if line.startswith("* search "):
            name = line.split()[2]
            values = []
            for offset, vector in enumerate(("b_pass", "b_fail", "b_plim", "b_flim"), 1):
                assert lines[index + offset].startswith(f"let {vector} = ")
                values.append(lines[index + offset][len(f"let {vector} = "):])
            starts[name] = (*values, index)
    return starts



def seed_lines(text, search):
    lines = text.splitlines()
    index = lines.index(f"* search {search}")
    return lines[index - 4:index]


# constraint deck

def test_no_leftover_placeholders():
    deck, _, _ = two_job_deck()
    text = deck.text()
    assert "%{" not in text
    assert text.startswith(f"* kisetta {CELL} tt plain constraint search")
    assert ".lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" tt" in text
    assert f".include \"{CELL}.spice\"" in text
    assert f"xdut clk d 0 0 vpwr vpwr q {CELL}" in text
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("arc", ["rise", "fall"])
def test_every_vector_declared_before_use(arc):
    deck, _, _ = two_job_deck(arc)
    lines = control_lines(deck.text())
    uses, measured = vector_uses(lines)
    declared = declarations(lines)
    undeclared = sorted({name for _, name in uses if name not in declared
                         and name not in measured and name != "time"})
    assert undeclared == []
    early = sorted({name for index, name in uses if name in declared and index < declared[name]})
    assert early == []


def test_dropped_declaration_is_found():
    deck, _, _ = two_job_deck()
    lines = [line for line in control_lines(deck.text())
             if line not in ("let b_failseen = 0", "let r_r00_knee = 0")]
    uses, measured = vector_uses(lines)
    declared = declarations(lines)
    undeclared = {name for _, name in uses if name not in declared and name not in measured}
    assert {"b_failseen", "r_r00_knee"} <= undeclared
    assert "e_vj" in measured


def test_declarations_cover_the_bisection():
    deck, _, _ = two_job_deck()
    declared = declarations(control_lines(deck.text()))
    for name in ("b_pass", "b_fail", "b_x", "b_valid", "b_failseen", "e_ok", "e_count",
                 "r_r00_sa", "r_r00_knee", "r_r01_ha", "r_r00_sh100", "vdd", "pushout", "tmax",
                 "b_plim", "b_flim", "b_fpass", "b_ffail", "b_misses", "b_k", "b_nsec",
                 "b_last", "b_width", "b_w0", "b_mode", "b_r", "b_grow", "b_g", "b_gp",
                 "b_gf", "b_kpass", "b_kfail", "e_fig", "e_margin"):
        assert name in declared


def test_dropped_new_declarations_are_found():
    deck, _, _ = two_job_deck()
    dropped = ("let b_w0 = 0", "let b_fpass = 0", "let b_kfail = 0", "let e_fig = 0")
    lines = [line for line in control_lines(deck.text()) if line not in dropped]
    uses, _ = vector_uses(lines)
    declared = declarations(lines)
    assert {"b_w0", "b_fpass", "b_kfail", "e_fig"} <= {name for _, name in uses
                                                        if name not in declared}


@pytest.mark.parametrize("secant, mode", [(True, "1"), (False, "0")])
def test_secant_switch(secant, mode):
    deck = constraint_deck(secant=secant)
    deck.add(Job("r00", "rise", 0.01, 0.01, full=True))
    blocks = deck.text().split("\n* search ")[1:]
    assert len(blocks) == 13
    for block in blocks:
        # the first choice of mode in each search is the switch
        first = next(line.strip() for line in block.splitlines()
                     if line.strip().startswith("let b_mode = "))
        assert first == f"let b_mode = {mode}"


def test_search_constants_in_the_deck():
    deck, _, _ = two_job_deck()
    text = deck.text()
    searches = len(search_starts(text))
    assert text.count("if b_width le 1.000000001e-13\n") == searches
    assert text.count("if b_k ge 48\n") == searches
    assert text.count("if b_misses gt 16\n") == searches
    assert text.count("let b_x = b_fail + b_dir * 5.000e-14\n") == searches
    assert text.count("let b_x = b_r - b_dir * 4.500e-14\n") == searches
    assert text.count("if abs(b_fpass) lt 0.9\n") == searches
    assert text.count("if b_width le (2 * 1.000000001e-13)\n") == searches
    assert text.count("if abs(e_fig) gt 3\n") == searches
    for search in search_starts(text):
        assert f'echo "{search}_width = $&b_width"' in text


def job_sections(text):
    """the lines of every job, by job name"""
    sections = {}
    for section in text.split("\n* job ")[1:]:
        lines = section.splitlines()
        sections[lines[0].split(":")[0]] = lines[1:]
    return sections


@pytest.mark.parametrize("arc", ["rise", "fall"])
def test_every_job_counts_its_own_transients(arc):
    deck, _, _ = two_job_deck(arc)
    sections = job_sections(deck.text())
    assert sorted(sections) == sorted(job.name for job in deck.jobs)
    for name, lines in sections.items():
        resets = [i for i, line in enumerate(lines) if line == "let e_count = 0"]
        trans = [i for i, line in enumerate(lines) if line.strip().startswith("tran ")]
        count = lines.index(f'echo "{name}_count = $&e_count"')
        assert len(resets) == 1 and resets[0] < trans[0] and trans[-1] < count, name


def test_evaluate_sets_the_figure_before_the_judge():
    lines = [line.strip() for line in template("evaluate.inc").template.splitlines()]
    judge = lines.index("%{judge}")
    assert lines.index("let e_fig = 10") < lines.index("%{stimulus}") < judge
    assert lines.index("let e_ok = 0") < judge
    # 10 is outside the rails of bisect.inc, so a judge that sets no figure stops the search
    assert "if abs(e_fig) gt 3" in template("bisect.inc").template


@pytest.mark.parametrize("arc", ["rise", "fall"])
def test_every_judge_sets_the_figure(arc):
    deck, _, _ = two_job_deck(arc)
    lines = control_lines(deck.text())
    starts = [i for i, line in enumerate(lines) if line.startswith("* evaluate ")]
    for start in starts:
        end = lines.index("destroy all", start)
        block = lines[start:end]
        reset = block.index("let e_fig = 10")
        judge = next(i for i, line in enumerate(block) if line.startswith("let e_ok = ("))
        assert reset < judge < block.index("let e_fig = (e_vj - 0.5 * vdd) / (0.5 * vdd)"
                                           if arc == "rise" else
                                           "let e_fig = (0.5 * vdd - e_vj) / (0.5 * vdd)")


@pytest.mark.parametrize("arc, stored", [("rise", 0.0), ("fall", 1.8)])
def test_slave_starts_at_stored_value(arc, stored):
    deck, _, _ = two_job_deck(arc)
    text = deck.text()
    lines = text.splitlines()
    (nodeset,) = [line for line in lines if line.startswith(".nodeset")]
    assert nodeset == f".nodeset v(xdut.a_891_413)={stored:g}"
    starts = [line for line in control_lines(text) if line.startswith("let e_v0 = ")]
    assert starts == ["let e_v0 = 0"] + [f"let e_v0 = {stored:.9e}"] * 2


def test_one_thread_before_first_tran():
    deck, _, _ = two_job_deck()
    lines = control_lines(deck.text())
    first_tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert "set num_threads=1" in lines[:first_tran]


def test_unknown_arc():
    with pytest.raises(DeckError, match="unknown pulse arc 'both'"):
        constraint_deck("both")
    with pytest.raises(DeckError, match="cannot hold the D both job b00"):
        constraint_deck().add(Job("b00", "both", 0.01, 0.01))


def test_job_of_the_other_arc():
    deck = constraint_deck("fall")
    with pytest.raises(DeckError, match="D fall deck cannot hold the D rise job r00"):
        deck.add(Job("r00", "rise", 0.01, 0.01))
    assert deck.jobs == []


def test_duplicate_job_name():
    deck = constraint_deck()
    deck.add(Job("r00", "rise", 0.01, 0.01))
    with pytest.raises(DeckError, match="r00 appears twice"):
        deck.add(Job("r00", "rise", 0.01, 0.5))
    assert len(deck.jobs) == 1


def test_deck_without_jobs():
    with pytest.raises(DeckError, match="at least one job"):
        constraint_deck().text()


def test_first_job_brackets():
    deck, _, _ = two_job_deck()
    text = deck.text()
    starts = search_starts(text)
    # the unseeded asymptotes start on their limits, plus and minus the relaxed skew
    for search in ("r00_sa", "r00_ha"):
        assert starts[search][:4] == ("1.000000e-09", "-1.000000e-09", "1.000000e-09",
                                      "-1.000000e-09")
    # 100 ps plus half the 16.7 ps full ramp of a 0.01 ns D slew, from the empty window
    assert starts["r00_knee"][:4] == ("b_kfail + 1.083e-10", "b_kfail", "b_kpass", "b_kfail")


def test_neighbour_brackets():
    deck, _, _ = two_job_deck()
    text = deck.text()
    starts = search_starts(text)
    # D ramps of 16.67 and 833.33 ps: a quarter of the 816.67 ps step widens
    # the 40 ps asymptote and 60 ps knee half-widths by 204.17 ps
    assert starts["r01_sa"][:4] == ("(r_r00_sa) + 2.442e-10", "(r_r00_sa) - 2.442e-10",
                                    "1.333333e-09", "-1.333333e-09")
    assert starts["r01_ha"][:4] == ("(r_r00_ha) + 2.442e-10", "(r_r00_ha) - 2.442e-10",
                                    "1.333333e-09", "-1.333333e-09")
    assert starts["r01_knee"][:4] == ("(r_r00_knee) + 2.642e-10", "(r_r00_knee) - 2.642e-10",
                                      "b_kpass", "b_kfail")

    # the neighbour's results are set before the brackets that read them
    lines = text.splitlines()
    for suffix in ("sa", "ha", "knee"):
        assigned = lines.index(f"let r_r00_{suffix} = b_pass")
        assert assigned < starts[f"r01_{suffix}"][4]


def test_third_job_extrapolates_from_the_two_before():
    deck, _, second = two_job_deck()
    third = deck.add(Job("r02", "rise", 0.01, 1.5, neighbour=second))
    ends = search_ends(deck.text())
    # D slews 0.01, 0.5, 1.5: the line through the two before, one step of 1.0/0.49 ahead
    # the 1666.67 ps ramp step adds 416.67 ps to each half-width
    line = "(r_r01_knee + (r_r01_knee - r_r00_knee) * 2.04082)"
    assert ends["r02_knee"][:2] == (f"({line}) + 4.767e-10", f"({line}) - 4.767e-10")
    line = "(r_r01_sa + (r_r01_sa - r_r00_sa) * 2.04082)"
    assert ends["r02_sa"][:2] == (f"({line}) + 4.567e-10", f"({line}) - 4.567e-10")
    assert third.neighbour is second


def test_seeds_override_neighbour():
    deck, _, second = two_job_deck()
    second.seeds = {"sa": (1.5e-10, 2e-11), "ha": ("r_r00_ha", 3e-11),
                    "knee": (1.23e-10, 9.87e-11)}
    text = deck.text()
    starts = search_starts(text)
    # prediction plus and minus the half-width, inside the usual limits
    assert starts["r01_sa"][:4] == ("(1.500000000e-10) + 2.000e-11",
                                    "(1.500000000e-10) - 2.000e-11",
                                    "1.333333e-09", "-1.333333e-09")
    assert starts["r01_ha"][:4] == ("(r_r00_ha) + 3.000e-11", "(r_r00_ha) - 3.000e-11",
                                    "1.333333e-09", "-1.333333e-09")
    assert starts["r01_knee"][:4] == ("(1.230000000e-10) + 9.870e-11",
                                      "(1.230000000e-10) - 9.870e-11", "b_kpass", "b_kfail")


def test_seeds_of_a_first_job():
    deck = constraint_deck()
    deck.add(Job("r00", "rise", 0.01, 0.01, seeds={"ha": (-2e-11, 5e-12)}))
    starts = search_starts(deck.text())
    assert starts["r00_ha"][:4] == ("(-2.000000000e-11) + 5.000e-12",
                                    "(-2.000000000e-11) - 5.000e-12",
                                    "1.000000e-09", "-1.000000e-09")
    # the others keep their unseeded starts
    assert starts["r00_sa"][:2] == ("1.000000e-09", "-1.000000e-09")
    assert starts["r00_knee"][:2] == ("b_kfail + 1.083e-10", "b_kfail")


@pytest.mark.parametrize("suffix", ["sa", "ha", "knee"])
@pytest.mark.parametrize("half_width", [0.0, -1e-12, float("nan"), 1e-15, 0.049e-12])
def test_seed_narrower_than_the_final_bracket_is_refused(suffix, half_width):
    # MAX_MISSES doubles a start bracket of 0.1 ps out to the widest one, and no narrower
    deck = constraint_deck()
    deck.add(Job("r00", "rise", 0.01, 0.01, seeds={suffix: (1e-10, half_width)}))
    with pytest.raises(DeckError, match="seed half-width must be at least 5.0e-14 s"):
        deck.text()


@pytest.mark.parametrize("suffix", ["sa", "ha", "knee"])
def test_seed_as_wide_as_the_final_bracket(suffix):
    deck = constraint_deck()
    deck.add(Job("r00", "rise", 0.01, 0.01, seeds={suffix: (1e-10, 0.05e-12)}))
    starts = search_starts(deck.text())
    assert starts[f"r00_{suffix}"][:2] == ("(1.000000000e-10) + 5.000e-14",
                                           "(1.000000000e-10) - 5.000e-14")


def test_text_twice():
    deck, first, second = two_job_deck()
    text = deck.text()
    assert deck.text() == text
    tags = ["5", "10", "20", "50", "100"]
    assert first.searches == ["sa", "ha"] + [f"{kind}{tag}" for tag in tags
                                            for kind in ("hs", "sh")] + ["knee"]
    assert second.searches == ["sa", "ha", "knee"]


def knee_limit_lines(text, job):
    lines = text.splitlines()
    index = lines.index(f"* search {job}_knee")
    return lines[index - 8:index]


def test_knee_limits():
    deck, _, _ = two_job_deck()
    # passing wherever both skews reach the relaxed one, failing at the corner or at
    # the empty window
    assert knee_limit_lines(deck.text(), "r01") == [
        "let b_kpass = 1.333333e-09 - r_r01_sa",
        "if r_r01_ha lt r_r01_sa",
        "  let b_kpass = 1.333333e-09 - r_r01_ha",
        "end",
        "let b_kfail = 0",
        "if (r_r01_sa + r_r01_ha) lt 0",
        "  let b_kfail = -(r_r01_sa + r_r01_ha) / 2",
        "end"]


@pytest.mark.parametrize("sa, ha, kpass, kfail", [
    (120e-12, 40e-12, 0.96e-9, 0.0),
    (40e-12, 120e-12, 0.96e-9, 0.0),
    (-300e-12, 100e-12, 1.3e-9, 100e-12),
    (100e-12, -100e-12, 1.1e-9, 0.0),
    (-1e-9, -1e-9, 2e-9, 1e-9),
])
def test_knee_limits_in_ngspice(tmp_path, sa, ha, kpass, kfail):
    deck = constraint_deck()
    deck.add(Job("r00", "rise", 0.01, 0.01))
    limits_text = "\n".join(knee_limit_lines(deck.text(), "r00"))
    # at kpass both skews reach the relaxed one; kfail is the corner of the
    # asymptotes, or the empty data window where the corner has none
    text = f"""* knee limits
v1 a 0 1
r1 a 0 1k
.control
set noaskquit
set numdgt=15
let r_r00_sa = {sa:.9e}
let r_r00_ha = {ha:.9e}
let b_kpass = 0
let b_kfail = 0
{limits_text}
print b_kpass b_kfail
tran 1n 10n
echo "kisetta_done"
.endc
.end
"""
    result = run_deck(text, tmp_path, use_cache=False)
    assert result.get("b_kpass") == pytest.approx(kpass, rel=1e-9, abs=0)
    assert result.get("b_kfail") == pytest.approx(kfail, rel=1e-9, abs=1e-24)
    assert min(sa, ha) + kpass == pytest.approx(1e-9, rel=1e-9)
    assert sa + ha + 2 * kfail == pytest.approx(max(sa + ha, 0), rel=1e-9, abs=1e-24)


def test_contour_only_for_full_jobs():
    deck, first, second = two_job_deck()
    text = deck.text()
    ends = search_ends(text)
    tags = ["5", "10", "20", "50", "100"]
    assert first.searches == ["sa", "ha"] + [f"{kind}{tag}" for tag in tags
                                            for kind in ("hs", "sh")] + ["knee"]
    assert second.searches == ["sa", "ha", "knee"]
    for tag in tags:
        assert ends[f"r00_hs{tag}"][1] == "r_r00_ha - 5e-12"
        assert ends[f"r00_sh{tag}"][1] == "r_r00_sa - 5e-12"
    assert not any(name.startswith("r01_hs") or name.startswith("r01_sh") for name in ends)


@pytest.mark.parametrize("clk, data, skew", [(0.01, 0.01, 1e-9), (0.25, 0.01, 1e-9),
                                             (1.5, 0.01, 3.0e-9), (0.5, 1.5, 3.0e-9),
                                             (0.5, 0.01, 1.3333333e-9),
                                             (0.01, 0.5, 1.3333333e-9)])
def test_relaxed_skew(clk, data, skew):
    assert relaxed_skew(clk, data) == pytest.approx(skew, rel=1e-6)
    assert Job("r00", "rise", clk, data).relaxed == pytest.approx(skew, rel=1e-6)


# an empty data window is simulated too

OPENERS = ("if ", "while ", "repeat", "dowhile ", "foreach ")


def nesting(lines):
    """the open blocks at every line of a control section"""
    stack, depths = [], []
    for line in lines:
        if line == "end":
            stack.pop()
        depths.append(tuple(stack))
        if line.startswith(OPENERS):
            stack.append(line)
    return depths


@pytest.mark.parametrize("arc", ["rise", "fall"])
def test_every_evaluation_runs_a_transient(arc):
    deck, _, _ = two_job_deck(arc)
    lines = control_lines(deck.text())
    depths = nesting(lines)
    starts = [i for i, line in enumerate(lines) if line.startswith("* evaluate ")]
    # 13 searches and 4 windows above the knee in the first job, 3 and 4 in the second
    assert len(starts) == 24
    for start in starts:
        end = lines.index("destroy all", start)
        block = range(start, end)
        trans = [i for i in block if lines[i].startswith("tran ")]
        assert len(trans) == 1, lines[start]
        # no branch opened inside the evaluation holds the transient
        assert depths[trans[0]] == depths[start], lines[start]
        assert not any(lines[i] == "else" and depths[i] == depths[start] for i in block)


def test_evaluate_template_has_no_branch():
    text = template("evaluate.inc").template
    words = {line.split()[0] for line in text.splitlines() if line.strip()}
    assert not words & {"if", "else", "while", "end", "quit"}
    assert "%{stimulus}" in text


@pytest.mark.parametrize("arc", ["rise", "fall"])
def test_empty_window_puts_the_hold_ramp_on_the_setup_ramp(arc):
    deck, _, _ = two_job_deck(arc)
    lines = control_lines(deck.text())
    alters = [i for i, line in enumerate(lines) if line.startswith("alter @vd2[pwl]")]
    # every evaluation and the two reference runs of each job
    assert len(alters) == 24 + 4
    for alter in alters:
        start = max(i for i in range(alter) if lines[i] == "let e_t2e = e_tclk + e_th + e_dh")
        body = [line for line in lines[start + 1:alter] if not line.startswith("*")]
        assert body[:4] == ["if (e_ts + e_th) le 0", "let e_t2s = e_t1s",
                            "let e_t2e = e_t1e", "end"]
        assert not any(line.startswith(("let e_t1s", "let e_t1e", "let e_t2s", "let e_t2e"))
                       for line in body[4:])
        assert lines[alter] == "alter @vd2[pwl] = [ 0 0 $&e_t2s 0 $&e_t2e $&e_v2 ]"
        assert lines[alter - 1] == "alter @vd1[pwl] = [ 0 $&e_v0 $&e_t1s $&e_v0 $&e_t1e $&e_v1 ]"


def job_constants(text, job):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"* job {job}:"))
    constants = []
    for line in lines[index + 1:]:
        if line.startswith("let e_ts"):
            return constants
        constants.append(line)
    raise AssertionError(f"no constants for {job}")


def stimulus_run(folder, arc, data_slew, skews):
    """the largest distance of D from its start level in each run, with a resistor
    in place of the cell and Q held at the stored level by a source"""
    deck = constraint_deck(arc)
    deck.add(Job("r00", arc, 0.01, data_slew))
    text = deck.text()
    wiring = [line.replace("%{pin_net}", "d")
              for line in template("dff_constraint.sp").template.splitlines()
              if line.split()[:1] in (["vclk"], ["vd1"], ["vd2"])]
    assert len(wiring) == 3
    stored = 0.0 if arc == "rise" else 1.8
    runs = []
    for number, (setup, hold) in enumerate(skews):
        runs += [f"let e_ts = {setup:.6e}", f"let e_th = {hold:.6e}",
                 render("stimulus.inc", search=f"w{number}", tstep=decks.TSTEP, stored="e_v0"),
                 "let e_away = vecmax(abs(v(d) - e_v0))",
                 f'echo "away{number} = $&e_away"', "destroy all"]
    control = "\n".join([f"let {name} = 0" for name in deck.vectors]
                        + ["let vdd = 1.8", f"let tmax = {decks.TMAX:.3e}",
                           "let e_settle = 0.3e-9"]
                        + job_constants(text, "r00") + runs)
    bench = "\n".join(["* stimulus on resistors", *wiring, "rclk clk 0 1k", "rd d 0 1k",
                       f"vq q 0 {stored:g}", "rq q 0 1k", ".control", "set noaskquit",
                       "set num_threads=1", control, 'echo "kisetta_done"', ".endc", ".end",
                       ""])
    result = run_deck(bench, folder, use_cache=False)
    return [result.get(f"away{number}") for number in range(len(skews))]


EMPTY = [(100e-12, -150e-12), (-50e-12, -50e-12), (-300e-12, 250e-12), (50e-12, -50e-12),
         (1e-9, -1e-9)]


@pytest.mark.parametrize("arc", ["rise", "fall"])
@pytest.mark.parametrize("data_slew", [0.01, 0.5])
def test_empty_window_holds_d(tmp_path, arc, data_slew):
    just_open = [(50e-12, -49e-12), (-49e-12, 50e-12)]
    away = stimulus_run(tmp_path, arc, data_slew, EMPTY + just_open)
    for skews, distance in zip(EMPTY, away):
        assert distance <= 1e-6, skews
    # 1 ps of window leaves a runt of the slope times 1 ps
    runt = 1.8 * 1e-12 / (data_slew / 0.6 * 1e-9)
    assert away[len(EMPTY):] == [pytest.approx(runt, rel=0.01)] * 2
    assert min(away[len(EMPTY):]) > 1e-3


# templates

def test_template_missing_value():
    with pytest.raises(DeckError, match="bisect.inc needs 'evaluate'"):
        render("bisect.inc", search="s", result="r_s", pass_end="1", fail_end="0",
               pass_limit="1", fail_limit="0", setup_skew="b_x", hold_skew="0",
               resolution="1e-13", margin="5e-14", offset="4.5e-14", band=0.9, secant=1,
               max_steps=48, max_misses=16)


def test_template_missing_file():
    with pytest.raises(DeckError, match="nokit.inc is missing"):
        template("nokit.inc")


def test_template_keeps_nutmeg_values():
    text = DeckTemplate('echo "%{name} = $&x at 100%%"').substitute(name="s")
    assert text == 'echo "s = $&x at 100%"'


# stimulus edges

def test_edges_centre_each_ramp_on_its_time():
    points = _edges(1.8, 0.0, [2e-9], [4e-9], 1e-9)
    assert [level for _, level in points] == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert [time for time, _ in points] == pytest.approx([0.0, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9])


# a ramp from exactly zero would give the wave two points at time 0
@pytest.mark.parametrize("rises, falls, high_first", [([0.5e-9], [], False), ([0.4e-9], [], False),
                                                      ([], [0.5e-9], True)])
def test_edges_refuse_a_ramp_from_time_zero_or_before(rises, falls, high_first):
    with pytest.raises(DeckError, match=r"first edge of a stimulus starts at .* s, not after "
                                        r"0\.000e\+00 s"):
        _edges(1.8, 0.0, rises, falls, 1e-9, high_first=high_first)


def test_edges_take_a_ramp_just_after_time_zero():
    points = _edges(1.8, 0.0, [0.501e-9], [], 1e-9)
    assert [level for _, level in points] == [0.0, 0.0, 1.8]
    assert points[1][0] == pytest.approx(1e-12)


@pytest.mark.parametrize("high_first, level", [(False, 0.0), (True, 1.8)])
def test_edges_without_an_edge_hold_one_level(high_first, level):
    assert _edges(1.8, 0.0, [], [], 1e-9, high_first=high_first) == [(0.0, level)]


def test_one_point_wave_holds_its_level_in_ngspice(tmp_path):
    wave = _pwl(_edges(1.8, 0.0, [], [], 1e-9, high_first=True))
    bench = "\n".join([
        "* one-point wave", "va a 0 pwl(0 0 1n 0)", "ra a 0 1k", ".control", "set noaskquit",
        f"alter @va[pwl] = [ {wave} ]", "tran 10p 5n", "meas tran v_start find v(a) at=0",
        "meas tran v_end find v(a) at=5n", 'echo "v_start = $&v_start"',
        'echo "v_end = $&v_end"', 'echo "kisetta_done"', ".endc", ".end", ""])
    result = run_deck(bench, tmp_path, use_cache=False, required=["v_start", "v_end"])
    assert result.get("v_start") == result.get("v_end") == 1.8
    assert "warning" not in result.log.lower()


def test_output_rise_loads_d_low_with_a_constant_wave(monkeypatch):
    # a clear arc whose output rises, as a set pin's would, stores Q low first
    clock = cells.DFRTP_4.delays[0]
    changed_cell(monkeypatch, delays=(clock, DelayArc("Q", "RESET_B", "clear", "negative_unate",
                                                      ("cell_rise", "rise_transition"))))
    lines = run_sections(reset_deck().text(), "clr_")["clr_2_3"]
    assert pwl(lines, "vd") == [(0.0, 0.0)]
    # the related pin falls from high, as an active-low set pin would
    assert [level for _, level in pwl(lines, "vrb")] == [1.8, 1.8, 0.0]


# delay deck

def delay_deck():
    return DelayDeck(CELL, "tt", "plain", NETLIST, 1.8, 25, "tt", "/opt/pdk", SLEWS, LOADS)


def delay_figures(deck):
    figures = {}
    for i in range(7):
        for j in range(7):
            name = deck.delay_name(i, j)
            figures[f"{name}_cell_rise"] = (300 + 10 * i + j) * 1e-12
            figures[f"{name}_cell_fall"] = (400 + 10 * i + j) * 1e-12
            figures[f"{name}_rise_transition"] = (50 + 10 * i + j) * 1e-12
            figures[f"{name}_fall_transition"] = (40 + 10 * i + j) * 1e-12
    figures["cap_CLK_rise_capacitance"] = 1.75e-15
    figures["cap_CLK_fall_capacitance"] = 1.68e-15
    figures["cap_D_rise_capacitance"] = 1.93e-15
    figures["cap_D_fall_capacitance"] = 1.81e-15
    return figures


def test_delay_deck_text():
    text = delay_deck().text()
    assert "%{" not in text
    headers = [line for line in text.splitlines() if line.startswith("* dly_")]
    assert headers == [f"* dly_{i}_{j}: clock slew {slew:g} ns, load {load:g} pF"
                       for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)]
    assert text.count("\ntran ") == 49 + 2
    assert "* cap_CLK: CLK rises and falls through a 0.1 ns ramp" in text
    assert "* cap_D: D rises and falls through a 0.1 ns ramp" in text
    lines = control_lines(text)
    first_tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert "set num_threads=1" in lines[:first_tran]


def test_delay_deck_loads():
    text = delay_deck().text().splitlines()
    index = text.index("* dly_4_6: clock slew 0.282 ns, load 0.46 pF")
    assert text[index + 1] == "alter cq 4.600000e-13"


def test_delay_tables_units_and_orientation():
    deck = delay_deck()
    tables, capacitance = deck.tables(delay_figures(deck))
    assert tables["index_1"] == SLEWS
    assert tables["index_2"] == LOADS
    assert tables["cell_rise"][2][3] == pytest.approx(0.323)
    assert tables["cell_fall"][6][0] == pytest.approx(0.46)
    assert tables["rise_transition"][0][6] == pytest.approx(0.056)
    assert tables["fall_transition"][5][1] == pytest.approx(0.091)
    for i in range(7):
        assert tables["cell_rise"][i] == pytest.approx([0.3 + 0.01 * i + 0.001 * j
                                                        for j in range(7)])
    assert capacitance["CLK"] == pytest.approx({"rise_capacitance": 0.00175,
                                                "fall_capacitance": 0.00168})
    assert capacitance["D"] == pytest.approx({"rise_capacitance": 0.00193,
                                              "fall_capacitance": 0.00181})


def test_delay_tables_accept_figure_list():
    deck = delay_deck()
    tables, _ = deck.tables(list(delay_figures(deck).items()))
    assert tables["cell_rise"][0][0] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["dly_6_6_fall_transition", "dly_0_3_cell_rise",
                                  "cap_D_fall_capacitance"])
def test_delay_tables_missing_figure(name):
    deck = delay_deck()
    figures = delay_figures(deck)
    del figures[name]
    with pytest.raises(DeckError, match=f"first {name}"):
        deck.tables(figures)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_delay_tables_delay_not_positive(value):
    deck = delay_deck()
    figures = delay_figures(deck)
    figures["dly_3_5_cell_fall"] = value
    with pytest.raises(DeckError, match="cell_fall at slew 0.122 ns, load 0.149 pF"):
        deck.tables(figures)


# delay deck of a cell with a clear arc

RESET_CELL = "sky130_fd_sc_hd__dfrtp_4"


def reset_deck(slews=SLEWS, loads=LOADS):
    return DelayDeck(RESET_CELL, "tt", "plain", NETLIST, 1.8, 25, "tt", "/opt/pdk", slews, loads)


# the side states of the clear arc as the figure names spell them, CLK's level then D's
STATES = ["00", "01", "10", "11"]
# CLK high slows the clear, and D's level moves it by less
SLOWER = {"00": 0.0, "01": 0.5e-12, "10": 10e-12, "11": 9.5e-12}


def reset_figures(deck):
    figures = delay_figures(deck)
    for state in STATES:
        for i in range(7):
            for j in range(7):
                figures[f"clr{state}_{i}_{j}_cell_fall"] = ((600 + 10 * i + j) * 1e-12
                                                            + SLOWER[state])
                figures[f"clr{state}_{i}_{j}_fall_transition"] = (70 + 10 * i + j) * 1e-12
    figures["cap_RESET_B_rise_capacitance"] = 3.71e-15
    figures["cap_RESET_B_fall_capacitance"] = 3.62e-15
    return figures


def run_sections(text, prefix):
    """each run's lines, from its title line to its destroy line"""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith(f"* {prefix}"):
            current = sections.setdefault(line[2:].split(":")[0], [])
        if current is not None:
            current.append(line)
            if line == "destroy all":
                current = None
    return sections


def pwl(lines, source):
    (line,) = [line for line in lines if line.startswith(f"alter @{source}[pwl]")]
    values = [float(word) for word in line.split("[")[2].strip(" ]").split()]
    return list(zip(values[0::2], values[1::2]))


def test_reset_deck_runs_and_sources():
    deck = reset_deck()
    text = deck.text()
    assert "%{" not in text
    lines = text.splitlines()
    assert lines[lines.index("cq q 0 1f") + 1] == "vrb rb 0 pwl(0 0 1n 0)"
    assert text.count("\ntran ") == 3 + 49 + 4 * 49
    assert "* cap_RESET_B: RESET_B rises and falls through a 0.1 ns ramp" in text
    runs = {prefix: run_sections(text, prefix) for prefix in ("cap_", "dly_", "clr")}
    assert [len(found) for found in runs.values()] == [3, 49, 4 * 49]
    assert sorted({name.split("_")[0] for name in runs["clr"]}) == [f"clr{state}"
                                                                    for state in STATES]
    # every run drives all three inputs
    for found in runs.values():
        for lines in found.values():
            assert [line.split("[")[0] for line in lines if line.startswith("alter @")] == [
                "alter @vclk", "alter @vd", "alter @vrb"]


def test_reset_held_high_for_clock_arc():
    text = reset_deck().text()
    for name, lines in run_sections(text, "dly_").items():
        assert {level for _, level in pwl(lines, "vrb")} == {1.8}, name
    # CLK and D capacitance runs too; the RESET_B run starts low
    for name, lines in run_sections(text, "cap_").items():
        if name == "cap_RESET_B":
            assert pwl(lines, "vrb")[0] == (0.0, 0.0)
            assert {level for _, level in pwl(lines, "vclk") + pwl(lines, "vd")} == {0.0}
        else:
            assert {level for _, level in pwl(lines, "vrb")} == {1.8}, name


@pytest.mark.parametrize("state", STATES)
@pytest.mark.parametrize("i, j", [(0, 0), (3, 5), (6, 6), (6, 0)])
def test_clear_run_edges(i, j, state):
    deck = reset_deck()
    name = f"clr{state}_{i}_{j}"
    lines = run_sections(deck.text(), "clr")[name]
    assert lines[0] == f"* {name}: RESET_B fall slew {SLEWS[i]:g} ns, load {LOADS[j]:g} pF"
    reset = pwl(lines, "vrb")
    clock = pwl(lines, "vclk")
    data = pwl(lines, "vd")
    # RESET_B falls once through the full ramp of the table's slew
    assert [level for _, level in reset] == [1.8, 1.8, 0.0]
    start, end = reset[1][0], reset[2][0]
    assert end - start == pytest.approx(SLEWS[i] / 0.6 * 1e-9, rel=1e-6)
    edge = (start + end) / 2
    # D is high at a fast CLK pulse, or edge, that stores Q high; CLK then falls or stays
    # high and D falls or stays high, both before RESET_B moves
    rise = clock[1][0]
    assert data[:3] == [(0.0, 0.0), (data[1][0], 0.0), (data[2][0], 1.8)]
    assert data[2][0] < rise
    if state[0] == "0":
        assert [level for _, level in clock] == [0, 0, 1.8, 1.8, 0]
    else:
        assert [level for _, level in clock] == [0, 0, 1.8]
    if state[1] == "0":
        assert [level for _, level in data] == [0, 0, 1.8, 1.8, 0]
        assert data[3][0] > clock[2][0]
    else:
        assert [level for _, level in data] == [0, 0, 1.8]
    assert clock[-1][0] < start and data[-1][0] < start
    # delay from RESET_B's 50% point, Q high checked where RESET_B starts to fall
    (subtracted,) = [float(line.split(" - ")[-1]) for line in lines
                     if line.startswith("let d_value = d_out50 - ")]
    assert subtracted == pytest.approx(edge, rel=1e-8)
    assert f"meas tran d_start find v(q) at={start:.9e}" in lines
    assert "if abs(d_start - 1.8) gt (0.1 * vdd)" in lines
    assert f"meas tran d_out50 when v(q)=0.9 fall=1 td={start:.9e}" in lines
    assert f"meas tran d_first when v(q)=1.44 fall=1 td={start:.9e}" in lines
    assert f"meas tran d_second when v(q)=0.36 fall=1 td={start:.9e}" in lines
    assert f"alter cq {LOADS[j] * 1e-12:.6e}" in lines


def test_reset_tables_and_arcs():
    deck = reset_deck()
    figures = reset_figures(deck)
    tables, capacitance = deck.tables(figures)
    assert tables["cell_rise"][2][3] == pytest.approx(0.323)
    assert capacitance["RESET_B"] == pytest.approx({"rise_capacitance": 0.00371,
                                                    "fall_capacitance": 0.00362})
    assert set(capacitance) == {"CLK", "D", "RESET_B"}
    (clear,) = deck.arcs(figures).values()
    assert {key: clear[key] for key in ("pin", "related_pin", "timing_type", "timing_sense")} == {
        "pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
        "timing_sense": "positive_unate"}
    assert (clear["index_1"], clear["index_2"]) == (SLEWS, LOADS)
    assert set(clear) - {"pin", "related_pin", "timing_type", "timing_sense", "index_1",
                         "index_2"} == {"cell_fall", "fall_transition"}
    # the slowest state, CLK high and D low, is written
    assert clear["cell_fall"][4][1] == pytest.approx(0.651)
    assert clear["fall_transition"][1][4] == pytest.approx(0.084)
    assert deck.arcs(list(figures.items()))["clear"] == clear


def test_each_side_state_of_the_clear_arc_is_kept():
    deck = reset_deck()
    figures = reset_figures(deck)
    (states,) = deck.arc_states(figures).values()
    assert [entry["state"] for entry in states] == [[["CLK", int(state[0])],
                                                     ["D", int(state[1])]] for state in STATES]
    for entry, state in zip(states, STATES):
        assert set(entry) == {"state", "cell_fall", "fall_transition"}
        assert entry["cell_fall"][4][1] == pytest.approx(0.641 + SLOWER[state] * 1e9)


@pytest.mark.parametrize("slow", STATES)
def test_clear_arc_takes_the_slowest_state_at_each_entry(slow):
    # one state is slowest at one entry and another at the next, in every order
    deck = reset_deck()
    figures = reset_figures(deck)
    figures[f"clr{slow}_0_0_cell_fall"] = 700e-12
    other = STATES[(STATES.index(slow) + 1) % 4]
    figures[f"clr{other}_0_1_cell_fall"] = 701e-12
    figures[f"clr{slow}_6_6_fall_transition"] = 1e-9
    clear = deck.arcs(figures)["clear"]
    assert clear["cell_fall"][0][0] == pytest.approx(0.7)
    assert clear["cell_fall"][0][1] == pytest.approx(0.701)
    assert clear["fall_transition"][6][6] == pytest.approx(1.0)
    assert clear["cell_fall"][6][6] == pytest.approx(0.666 + 0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_unequal_tables(order):
    grids = [[[1.0, 5.0], [3.0, 0.5]], [[2.0, 4.0], [3.5, 0.25]], [[0.5, 6.0], [1.0, 0.75]]]
    assert slowest(grids[::order]) == [[2.0, 6.0], [3.5, 0.75]]
    assert slowest(grids[:1]) == grids[0]


@pytest.mark.parametrize("grids", [
    [[[1.0, 2.0]], [[1.0, 2.0, 3.0]]],
    [[[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0]]],
    [[[1.0], [2.0, 3.0]], [[1.0, 2.0], [3.0]]],
])
def test_slowest_of_tables_on_different_grids(grids):
    with pytest.raises(DeckError, match="different grids"):
        slowest(grids)
    with pytest.raises(DeckError, match="different grids"):
        slowest(grids[::-1])


def test_slowest_of_no_table():
    with pytest.raises(DeckError, match="no table to take the slowest of"):
        slowest([])


def test_clock_only_cell_has_no_other_arcs():
    deck = delay_deck()
    assert deck.arcs(delay_figures(deck)) == {}
    assert not any(name.startswith(("clr_", "cap_RESET_B")) for name in deck.required())


@pytest.mark.parametrize("name", ["clr11_6_6_fall_transition", "clr00_0_0_cell_fall",
                                  "clr10_3_2_cell_fall", "cap_RESET_B_rise_capacitance"])
def test_reset_missing_figure(name):
    deck = reset_deck()
    figures = reset_figures(deck)
    del figures[name]
    for read in (deck.tables, deck.arcs):
        with pytest.raises(DeckError, match=f"first {name}"):
            read(figures)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_clear_delay_not_positive(value):
    deck = reset_deck()
    figures = reset_figures(deck)
    figures["clr01_2_5_cell_fall"] = value
    for read in (deck.arcs, deck.arc_states):
        with pytest.raises(DeckError, match="cell_fall at slew 0.053 ns, load 0.149 pF"):
            read(figures)


def test_delay_deck_unknown_cell():
    with pytest.raises(DeckError, match="nokit_dff is not in the table"):
        DelayDeck("nokit_dff", "tt", "plain", NETLIST, 1.8, 25, "tt", "/opt/pdk", SLEWS, LOADS)


def changed_cell(monkeypatch, **changes):
    cell = dataclasses.replace(cells.DFRTP_4, **changes)
    monkeypatch.setattr("kisetta.tables.cell_facts", lambda name: cell)
    return cell


@pytest.mark.parametrize("tables, sense, match", [
    (("cell_fall", "rise_transition"), "positive_unate", "not one output edge"),
    (("cell_fall",), "positive_unate", "not one output edge"),
    (("cell_fall", "fall_transition"), "non_unate", "names no related edge"),
])
def test_clear_arc_refused(monkeypatch, tables, sense, match):
    clock = cells.DFRTP_4.delays[0]
    changed_cell(monkeypatch, delays=(clock, DelayArc("Q", "RESET_B", "clear", sense, tables)))
    with pytest.raises(DeckError, match=match):
        reset_deck()


def test_negative_unate_clear_moves_the_other_way(monkeypatch):
    clock = cells.DFRTP_4.delays[0]
    changed_cell(monkeypatch, delays=(clock, DelayArc("Q", "RESET_B", "clear", "negative_unate",
                                                      ("cell_fall", "fall_transition"))))
    lines = run_sections(reset_deck().text(), "clr_")["clr_1_1"]
    assert [level for _, level in pwl(lines, "vrb")] == [0.0, 0.0, 1.8]


@pytest.mark.parametrize("changes, match", [
    ({"delays": ()}, "expected one rising_edge arc from CLK, found 0"),
    ({"capacitance_pins": ("CLK", "Q")}, "capacitance pin Q is not an input"),
])
def test_reset_cell_refused(monkeypatch, changes, match):
    changed_cell(monkeypatch, **changes)
    with pytest.raises(DeckError, match=match):
        reset_deck()


def test_other_timing_type_refused(monkeypatch):
    clock = cells.DFRTP_4.delays[0]
    changed_cell(monkeypatch, delays=(clock, DelayArc("Q", "RESET_B", "preset", "negative_unate",
                                                      ("cell_rise", "rise_transition"))))
    with pytest.raises(DeckError, match="no delay run for timing type preset"):
        reset_deck()


@pytest.mark.parametrize("output, related", [("Q", "D"), ("Q", "CLK"), ("QN", "RESET_B"),
                                             ("Q", "SET_B")])
def test_clear_arc_without_testbench_refused(monkeypatch, output, related):
    clock = cells.DFRTP_4.delays[0]
    changed_cell(monkeypatch, delays=(clock, DelayArc(output, related, "clear", "positive_unate",
                                                      ("cell_fall", "fall_transition"))))
    with pytest.raises(DeckError, match=f"clear arc from {related} to {output} has no testbench"):
        reset_deck()


def test_input_without_level_refused(monkeypatch):
    clock = cells.DFRTP_4.delays[0]
    changed_cell(monkeypatch, delays=(DelayArc(clock.output, clock.related, clock.timing_type,
                                               clock.timing_sense, clock.tables),))
    with pytest.raises(DeckError, match="no level for input RESET_B"):
        reset_deck().text()


@pytest.mark.parametrize("i, j, state", [(0, 0, (("CLK", 0), ("D", 1))),
                                         (4, 2, (("CLK", 1), ("D", 0)))])
def test_clear_run_in_ngspice(tmp_path, i, j, state):
    """a matched line of 100 ps stands in for the cell, so the delay is 100 ps and the
    fall transition the input slew"""
    deck = reset_deck()
    arc = deck.other_arcs[0]
    bench = "\n".join([
        "* clear run on a delay line", "vrb rb 0 pwl(0 0 1n 0)", "vclk clk 0 pwl(0 0 1n 0)",
        "vd d 0 pwl(0 0 1n 0)", "rclk clk 0 1k", "rd d 0 1k",
        "tline rb 0 q 0 z0=50 td=100p", "rterm q 0 50", "cq q 0 1f", ".control",
        "set noaskquit", "set num_threads=1", "let vdd = 1.8", "let tmax = 5e-12",
        "let d_value = 0", "let d_tlast = 0", deck._edge_run(arc, state, i, j),
        'echo "kisetta_done"', ".endc", ".end", ""])
    name = f"clr{state[0][1]}{state[1][1]}_{i}_{j}"
    result = run_deck(bench, tmp_path, use_cache=False,
                      required=[f"{name}_cell_fall", f"{name}_fall_transition"])
    assert result.get(f"{name}_cell_fall") == pytest.approx(100e-12, abs=0.5e-12)
    assert result.get(f"{name}_fall_transition") == pytest.approx(SLEWS[i] * 1e-9, rel=0.01)


def test_clear_run_stops_when_q_is_not_stored(tmp_path):
    deck = reset_deck()
    bench = "\n".join([
        "* clear run with Q held low", "vrb rb 0 pwl(0 0 1n 0)", "vclk clk 0 pwl(0 0 1n 0)",
        "vd d 0 pwl(0 0 1n 0)", "rclk clk 0 1k", "rd d 0 1k", "rb rb 0 1k", "vq q 0 0",
        "cq q 0 1f", ".control", "set noaskquit", "set num_threads=1", "let vdd = 1.8",
        "let tmax = 5e-12", "let d_value = 0", "let d_tlast = 0",
        deck._edge_run(deck.other_arcs[0], (("CLK", 1), ("D", 1)), 0, 0), 'echo "kisetta_done"',
        ".endc", ".end", ""])
    with pytest.raises(Exception, match="Q holds 0 V before the RESET_B edge"):
        run_deck(bench, tmp_path, use_cache=False)
