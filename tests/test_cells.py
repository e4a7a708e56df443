import hashlib
import importlib.util
import json
from pathlib import Path

import pytest

from kisetta import cells
from kisetta.cells import CELLS, CellError, cell_facts, side_sources

CASES = Path(__file__).parent / "cases" / "decks"


def legacy_module(name="render_dfxtp_1"):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_dfxtp_1_decks_unchanged():
    # the keys that the decks had before the table of cell facts
    recorded = json.loads((CASES / "dfxtp_1_keys.json").read_text())
    module = legacy_module()
    assert module.keys(module.legacy_decks()) == recorded


def test_a_changed_deck_changes_its_key():
    module = legacy_module()
    decks = module.legacy_decks()
    decks["delay"] = decks["delay"].replace("cq q 0 1f", "cq q 0 2f")
    recorded = json.loads((CASES / "dfxtp_1_keys.json").read_text())
    assert module.keys(decks)["delay"] != recorded["delay"]


def test_stage_decks_render_alone(monkeypatch, tmp_path):
    # the render parts of the stages give the recorded decks with no run and no file
    from kisetta import common, flow, kit

    def refused(*args, **options):
        raise AssertionError("a render part started ngspice")

    monkeypatch.setattr(flow, "run_many", refused)
    monkeypatch.setattr(common, "BUILD", tmp_path)
    monkeypatch.setattr(kit, "kit_root", lambda: Path("/opt/pdk/sky130A"))
    module = legacy_module()
    target = common.Target(cell_facts(module.CELL), kit.corner("tt"), "extracted",
                           Path(module.NETLIST), tuple(module.PORTS), "a_891_413")
    rendered = {}
    for deck, *_ in flow.constraint_decks(target, [(0.01, 0.01), (0.01, 0.05)],
                                          [(0.01, 0.01)]):
        rendered[f"constraint_{deck.arc}"] = deck.text()
    for deck, *_ in flow.pulse_width_decks(target, [0.01, 0.05]):
        if deck.arc == "rise":
            rendered[f"pulse_{deck.pulse}"] = deck.text()
    recorded = json.loads((CASES / "dfxtp_1_keys.json").read_text())
    assert len(rendered) == 4
    assert module.keys(rendered) == {name: recorded[name] for name in rendered}
    assert not any(tmp_path.iterdir())


def test_dfrtp_4_reset_decks_unchanged():
    recorded = json.loads((CASES / "dfrtp_4_keys.json").read_text())
    module = legacy_module("render_dfrtp_4")
    assert module.keys(module.decks()) == recorded


@pytest.mark.parametrize("line, changed", [
    # the Q 50% level of the reference delays and the judges
    ("let e_half = 9.000000000e-01", "let e_half = 8.100000000e-01"),
    ("let e_rail = 0.000000000e+00", "let e_rail = 1.000000000e-02"),
])
def test_a_changed_constant_changes_the_dfrtp_4_keys(line, changed):
    module = legacy_module("render_dfrtp_4")
    decks = module.decks()
    recorded = json.loads((CASES / "dfrtp_4_keys.json").read_text())
    for name, text in decks.items():
        if line in text.splitlines():
            decks[name] = text.replace(line, changed)
            assert module.keys(decks)[name] != recorded[name]
    assert any(line in text.splitlines() for text in module.decks().values())


def test_dfrtp_4_stage_decks_render_alone(monkeypatch, tmp_path):
    from kisetta import common, flow, kit, pulse, release
    from kisetta.release import ResetWidths

    def refused(*args, **options):
        raise AssertionError("a render part started ngspice")

    for module in (flow, pulse, release):
        monkeypatch.setattr(module, "run_many", refused)
    monkeypatch.setattr(common, "BUILD", tmp_path)
    monkeypatch.setattr(kit, "kit_root", lambda: Path("/opt/pdk/sky130A"))
    script = legacy_module("render_dfrtp_4")
    target = common.Target(cell_facts(script.CELL), kit.corner("tt"), "extracted",
                           Path(script.NETLIST), tuple(script.PORTS), script.STATE_NET)
    widths = ResetWidths(script.WIDTHS, "the render script")
    made = release.release_decks(target, pairs=[(0.01, 0.05), (0.01, 0.01)], widths=widths)
    rendered = {}
    for deck, jobs in made:
        histories = tuple(dict.fromkeys(job.history for job in jobs))
        rendered[script.release_name(histories)] = deck.text()
    assert len(rendered) == len(made) == 3
    for deck, _, state in pulse.reset_pulse_decks(target, [0.05, 0.01]):
        if state == script.STATE:
            rendered["reset_pulse"] = deck.text()
    recorded = json.loads((CASES / "dfrtp_4_keys.json").read_text())
    assert script.keys(rendered) == recorded
    assert not any(tmp_path.iterdir())


def test_unknown_cell():
    with pytest.raises(CellError, match="nokit_dff is not in the table"):
        cell_facts("nokit_dff")


def test_side_sources():
    assert side_sources((("RESET_B", 1),), 1.8) == ["vrb rb 0 1.8"]
    assert side_sources((("D", 0),), 1.8) == ["vd d 0 0"]
    assert side_sources((("SCE", 0), ("SCD", 1)), 1.8) == ["vsce sce 0 0", "vscd scd 0 1.8"]
    with pytest.raises(CellError, match="GATE has no testbench net"):
        side_sources((("GATE", 0),), 1.8)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_pin_has_a_testbench_net(name):
    cell = cell_facts(name)
    assert all(pin in cells.BENCH_NETS for pin, _ in cell.pins)
    directions = cell.directions
    assert directions[cell.clock] == "input" and directions[cell.output] == "output"
    for arc in cell.constraints:
        assert arc.pin in directions and arc.related in directions
        assert all(pin in directions for pin, _ in arc.sides)
    for pin in cell.pulses:
        assert directions[pin] == "input"


def test_arcs_by_name():
    cell = cell_facts("sky130_fd_sc_hd__dfrtp_4")
    assert cell.arc("removal").rule == "block"
    assert [arc.name for arc in cell.pulse_arcs()] == ["D"]
    with pytest.raises(CellError, match="no constrained arc SCE"):
        cell.arc("SCE")


def test_signoff_configuration_lists_the_cells_of_the_table():
    import tomllib
    root = Path(__file__).parent.parent
    configuration = tomllib.loads((root / "signoff" / "kisetta_tt.toml").read_text())
    assert configuration["library"]["cells"] == list(CELLS)
    rebuilt = [entry["committed"] for entry in configuration["rebuilt"]]
    assert rebuilt == ["lib/tt/sky130_fd_sc_hd__dfxtp_1.lib"]
    for cell in CELLS:
        assert (root / "lib" / "tt" / f"{cell}.lib").is_file()


def _next_state(expression, levels):
    """evaluate an ff next_state string of &, | and ! on 0 and 1 levels"""
    text = expression.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return int(eval(text, {"__builtins__": {}}, dict(levels)))


@pytest.mark.parametrize("name", sorted(CELLS))
def test_captured_edges_follow_the_next_state(name):
    # the pin at its start level stores the opposite of what its pulse captures
    cell = cell_facts(name)
    for arc in cell.pulse_arcs():
        for state in arc.states():
            for edge in ("rise", "fall"):
                start, pulse = (0, 1) if edge == "rise" else (1, 0)
                before = _next_state(cell.ff["next_state"], {**dict(state), arc.pin: start})
                during = _next_state(cell.ff["next_state"], {**dict(state), arc.pin: pulse})
                assert before != during
                assert arc.captured(edge) == ("rise" if during else "fall")
                if arc.reference:
                    assert arc.reference[edge][2] == f"cell_{arc.captured(edge)}"


def test_states_of_a_free_input():
    cell = cell_facts("sky130_fd_sc_hd__sdfxtp_1")
    assert cell.arc("D").states() == [(("SCE", 0), ("SCD", 0)), (("SCE", 0), ("SCD", 1))]
    assert cell.arc("SCD").states() == [(("SCE", 1), ("D", 0)), (("SCE", 1), ("D", 1))]
    assert cell.arc("SCE_D").states() == [(("D", 1), ("SCD", 0))]
    assert cell.arc("SCE_D").captured("rise") == "fall"
    assert cell.arc("SCE_SCD").captured("rise") == "rise"
    with pytest.raises(CellError, match="unknown pulse edge"):
        cell.arc("D").captured("high")


def test_free_input_that_is_also_held_is_refused():
    arc = cells.ConstraintArc("D", "pulse", "D", "CLK", "capture", (), sides=(("SCE", 0),),
                              free=("SCE",))
    with pytest.raises(CellError, match="free input is also held"):
        arc.states()
    arc = cells.ConstraintArc("D", "pulse", "D", "CLK", "capture", (), free=("SCD", "SCD"))
    with pytest.raises(CellError, match="repeated"):
        arc.states()


def test_when_names_the_held_levels():
    # every held side input appears in the arc's when, with the right sense
    for cell in CELLS.values():
        for arc in cell.pulse_arcs():
            if arc.when is None:
                continue
            terms = set(arc.when.split("&"))
            for pin, level in arc.sides:
                assert (pin if level else f"!{pin}") in terms
            assert all(term.lstrip("!") not in arc.free for term in terms)


def test_withheld_arcs_are_left_out_of_the_written_ones():
    import dataclasses
    cell = cell_facts("sky130_fd_sc_hd__sdfxtp_1")
    assert [arc.name for arc in cell.written_arcs()] == ["D", "SCD", "SCE_D", "SCE_SCD"]
    withheld = dataclasses.replace(cell, withheld=("SCE_D",))
    assert [arc.name for arc in withheld.written_arcs()] == ["D", "SCD", "SCE_SCD"]
    assert [arc.name for arc in cell_facts("sky130_fd_sc_hd__dfxtp_1").written_arcs()] == ["D"]
    wrong = dataclasses.replace(cell, withheld=("SCE_nokit",))
    with pytest.raises(CellError, match="withholds unknown arcs"):
        wrong.written_arcs()
