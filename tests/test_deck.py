import re

import pytest

from kisetta.deck import ConstraintDeck, DeckError, DeckTemplate, Job, relaxed_skew, render, template
from kisetta.tables import DelayDeck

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
    """pass and fail expressions of every search, by search name"""
    lines = text.splitlines()
    ends = {}
    for index, line in enumerate(lines):
        if line.startswith("* search "):
            name = line.split()[2]
            pass_line, fail_line = lines[index + 1], lines[index + 2]
            assert pass_line.startswith("let b_pass = ")
            assert fail_line.startswith("let b_fail = ")
            ends[name] = (pass_line[len("let b_pass = "):], fail_line[len("let b_fail = "):],
                          index)
    return ends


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
                 "r_r00_sa", "r_r00_knee", "r_r01_ha", "r_r00_sh100", "vdd", "pushout", "tmax"):
        assert name in declared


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
    ends = search_ends(text)
    assert ends["r00_sa"][:2] == ("b_seed", "-1.000000e-09")
    assert ends["r00_ha"][:2] == ("b_seed", "-1.000000e-09")
    assert "let b_seed = 1.000000e-09" in seed_lines(text, "r00_sa")
    # 100 ps plus half the 16.7 ps full ramp of a 0.01 ns D slew
    assert ends["r00_knee"][:2] == ("1.083e-10", "0")


def test_neighbour_brackets():
    deck, _, _ = two_job_deck()
    text = deck.text()
    ends = search_ends(text)
    # D ramps of 16.67 and 833.33 ps: a quarter of the 816.67 ps step widens
    # the 40 ps asymptote and 60 ps knee half-widths by 204.17 ps
    assert ends["r01_sa"][:2] == ("b_seed", "r_r00_sa - 2.442e-10")
    assert ends["r01_ha"][:2] == ("b_seed", "r_r00_ha - 2.442e-10")
    assert ends["r01_knee"][:2] == ("r_r00_knee + 2.642e-10", "r_r00_knee - 2.642e-10")
    assert seed_lines(text, "r01_sa") == ["let b_seed = r_r00_sa + 2.442e-10",
                                          "if b_seed gt 1.333333e-09",
                                          "  let b_seed = 1.333333e-09", "end"]
    assert seed_lines(text, "r01_ha")[0] == "let b_seed = r_r00_ha + 2.442e-10"

    # the neighbour's results are set before the brackets that read them
    lines = text.splitlines()
    for suffix in ("sa", "ha", "knee"):
        assigned = lines.index(f"let r_r00_{suffix} = b_pass")
        assert assigned < ends[f"r01_{suffix}"][2]


def test_third_job_extrapolates_from_the_two_before():
    deck, _, second = two_job_deck()
    third = deck.add(Job("r02", "rise", 0.01, 1.5, neighbour=second))
    ends = search_ends(deck.text())
    # D slews 0.01, 0.5, 1.5: the line through the two before, one step of 1.0/0.49 ahead
    # the 1666.67 ps ramp step adds 416.67 ps to each half-width
    line = "(r_r01_knee + (r_r01_knee - r_r00_knee) * 2.04082)"
    assert ends["r02_knee"][:2] == (f"{line} + 4.767e-10", f"{line} - 4.767e-10")
    line = "(r_r01_sa + (r_r01_sa - r_r00_sa) * 2.04082)"
    assert ends["r02_sa"][1] == f"{line} - 4.567e-10"
    assert third.neighbour is second


def test_knee_seed_overrides_neighbour():
    deck, _, second = two_job_deck()
    second.knee_seed = ("1.230e-10", "9.870e-11")
    ends = search_ends(deck.text())
    assert ends["r01_knee"][:2] == ("1.230e-10", "9.870e-11")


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


# templates

def test_template_missing_value():
    with pytest.raises(DeckError, match="bisect.inc needs 'evaluate'"):
        render("bisect.inc", search="s", result="r_s", pass_end="1", fail_end="0",
               setup_skew="b_x", hold_skew="0", resolution="5e-14", max_steps=18,
               max_shifts=2)


def test_template_missing_file():
    with pytest.raises(DeckError, match="nokit.inc is missing"):
        template("nokit.inc")


def test_template_keeps_nutmeg_values():
    text = DeckTemplate('echo "%{name} = $&x at 100%%"').substitute(name="s")
    assert text == 'echo "s = $&x at 100%"'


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
