import json
import shutil
from pathlib import Path

import pytest

from kisetta import kit
from kisetta.kit import KitError
from kisetta.roles import ROLES, device_roles

CELL = "sky130_fd_sc_hd__dfxtp_1"
CASES = Path(__file__).parent / "cases" / "kit"
FIXTURES = Path(__file__).parent / "fixtures" / "kit"


@pytest.fixture(scope="module")
def extracted_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    shutil.copy(FIXTURES / f"{CELL}.extracted.spice", folder / f"{CELL}.spice")
    return folder


@pytest.fixture(scope="module")
def plain():
    return kit.read_subcircuit(CELL)


@pytest.fixture(scope="module")
def extracted(extracted_dir):
    return kit.read_subcircuit(CELL, view="extracted", extracted_dir=extracted_dir)


@pytest.fixture(scope="module")
def header():
    return kit.read_header("tt")


@pytest.fixture(scope="module")
def kit_cell():
    return kit.read_kit_cell(CELL, "tt")


# kits and corners

def test_kit_root_default(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit.kit_root() == Path("/opt/pdk/sky130A")


def test_kit_root_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_root("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.read_subcircuit(CELL, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.read_header("tt", kit="nokit")


def test_kit_root_follows_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path)):
        kit.kit_root("sky130A")


def test_corner_tt():
    tt = kit.corner("tt")
    assert (tt.name, tt.section, tt.vdd, tt.temperature) == ("tt", "tt", 1.80, 25.0)
    assert tt.liberty_file == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.liberty_path("tt").is_file()
    assert kit.model_library().name == "sky130.lib.spice"


@pytest.mark.parametrize("name", ["ss", "ff", "TT", ""])
def test_corner_not_built(name):
    with pytest.raises(KitError, match=f"corner {name} is not characterised yet"):
        kit.corner(name)


# spice numbers

@pytest.mark.parametrize("token, value", [
    ("650000u", 0.65), ("1e+06u", 1.0), ("0.65", 0.65), ("150000U", 0.15),
    ("1.946e-17", 1.946e-17), ("2meg", 2e6), ("3k", 3000.0), ("-.5", -0.5),
])
def test_spice_number(token, value):
    assert kit.spice_number(token) == value


@pytest.mark.parametrize("token", ["", "u", "0.65x", "1.2.3", "abc", "1e", "w=1"])
def test_spice_number_garbled(token):
    with pytest.raises(KitError):
        kit.spice_number(token)


# subcircuits

def test_plain_subcircuit(plain):
    lines = plain.splitlines()
    assert lines[0].startswith(f".subckt {CELL} ")
    assert lines[-1].startswith(".ends")
    assert sum(line.startswith("X") for line in lines) == 24
    assert kit.ports(plain) == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_extracted_subcircuit(extracted):
    assert extracted.splitlines()[-1] == f".ends {CELL}"
    assert kit.ports(extracted) == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_continuation_lines_joined():
    text = kit.read_subcircuit("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16")
    assert not any(line.startswith("+") for line in text.splitlines())
    assert kit.ports(text) == ["A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_unknown_cell_plain():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        kit.read_subcircuit("sky130_fd_sc_hd__nocell_1")


def test_unknown_cell_extracted(extracted_dir):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1.spice"):
        kit.read_subcircuit("sky130_fd_sc_hd__nocell_1", view="extracted",
                            extracted_dir=extracted_dir)


def test_extracted_file_for_another_cell(tmp_path):
    shutil.copy(FIXTURES / f"{CELL}.extracted.spice", tmp_path / "sky130_fd_sc_hd__dfxtp_2.spice")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__dfxtp_2 not found"):
        kit.read_subcircuit("sky130_fd_sc_hd__dfxtp_2", view="extracted", extracted_dir=tmp_path)


def test_unknown_view():
    with pytest.raises(KitError, match="layout"):
        kit.read_subcircuit(CELL, view="layout")


def test_subcircuit_defined_twice_or_unterminated():
    block = ".subckt cell A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert kit.find_subcircuit(block, "cell", "case") == block
    with pytest.raises(KitError, match="2 times"):
        kit.find_subcircuit(block + block, "cell", "case")
    with pytest.raises(KitError, match="no .ends"):
        kit.find_subcircuit(block.replace(".ends\n", ""), "cell", "case")


def test_ports_need_subckt_line():
    with pytest.raises(KitError):
        kit.ports("X0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(KitError):
        kit.ports(".subckt cell\n.ends\n")


# devices

def test_devices_plain_units_and_nets(plain):
    devices = kit.parse_devices(plain)
    assert [device.name for device in devices] == [f"X{i}" for i in range(24)]
    first = devices[0]
    assert (first.drain, first.gate, first.source, first.bulk) == (
        "a_891_413", "a_193_47", "a_975_413", "VPB")
    assert (first.model, first.kind, first.w_um, first.l_um) == (
        "sky130_fd_pr__pfet_01v8_hvt", "pfet", 0.42, 0.15)
    assert first.extras == {}
    assert devices[1].w_um == 0.65
    assert devices[9].w_um == 1.0
    assert not any("#" in name for device in devices
                   for name in (device.drain, device.gate, device.source, device.bulk))


def test_devices_extracted_units_and_extras(extracted):
    devices = kit.parse_devices(extracted)
    assert len(devices) == 24
    first = devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.kind) == (
        "X0", "Q", "a_1059_315", "VGND", "nfet")
    assert (first.w_um, first.l_um) == (0.65, 0.15)
    assert first.extras == {"ad": "0.169", "pd": "1.82", "as": "0.08775", "ps": "0.92"}
    assert devices[1].model == "sky130_fd_pr__special_nfet_01v8"
    assert devices[1].kind == "nfet"


def test_capacitors(plain, extracted):
    capacitors = kit.parse_capacitors(extracted)
    assert len(capacitors) == 80
    assert capacitors[0] == ("Cw0", "CLK", "VGND", 1.946e-17)
    assert kit.parse_capacitors(plain) == []


def _deck(line):
    return f".subckt cell A B\n{line}\n.ends\n"


@pytest.mark.parametrize("line", [
    "X0 A B A sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "X0 A B A B sky130_fd_pr__nfet_01v8 l=0.15",
    "X0 A B A B sky130_fd_pr__nfet_01v8 w=1",
    "X0 A B A B sky130_fd_pr__nfet_01v8 w=abc l=0.15",
    "X0 A B A B sky130_fd_pr__nfet_01v8 w= l=0.15",
    "X0 A B A B sky130_fd_pr__nfet_01v8 w=1 w=1 l=0.15",
    "X0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15 junk",
    "X0 A B A B sky130_fd_pr__nfet_01v8 w=0 l=0.15",
    "X0 A B A B sky130_fd_pr__res_generic_po w=1 l=0.15",
    "X0 A B A B sky130_fd_sc_hd__inv_1",
    "X0 A B A w=1 sky130_fd_pr__nfet_01v8 l=0.15",
    "R0 A B 1k",
    ".param w=1",
])
def test_garbled_device_line(line):
    with pytest.raises(KitError):
        kit.parse_devices(_deck(line))


@pytest.mark.parametrize("line", ["Cw0 A B", "Cw0 A B 1f 2f", "Cw0 A B one"])
def test_garbled_capacitor_line(line):
    with pytest.raises(KitError):
        kit.parse_capacitors(_deck(line))


def test_duplicate_element_name():
    line = "X0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    with pytest.raises(KitError, match="same name"):
        kit.parse_devices(_deck(line + "\n" + line))


# roles

def test_role_table_is_complete():
    roles = list(ROLES[CELL].values())
    assert len(roles) == 24
    assert len(set(roles)) == 24


def test_roles_match_across_views(plain, extracted):
    views = []
    for text in (plain, extracted):
        devices = kit.parse_devices(text)
        roles = device_roles(CELL, devices)
        assert len(set(roles.values())) == 24
        views.append({roles[device.name]: device for device in devices})
    by_plain, by_extracted = views
    assert set(by_plain) == set(by_extracted) == set(ROLES[CELL].values())
    for role, device in by_plain.items():
        other = by_extracted[role]
        assert (device.kind, device.w_um, device.l_um) == (other.kind, other.w_um, other.l_um)
    assert by_plain["master D-input nfet"].name == "X21"
    assert by_extracted["master D-input nfet"].name == "X22"
    assert by_plain["slave output inverter nfet"].gate == "a_1059_315"


def test_role_for_unknown_signature(plain):
    devices = kit.parse_devices(plain)
    devices[21].gate = "CLK"
    with pytest.raises(KitError, match="X21"):
        device_roles(CELL, devices)


def test_role_claimed_twice(plain):
    devices = kit.parse_devices(plain)
    twin = kit.parse_devices(plain)[21]
    twin.name = "X24"
    with pytest.raises(KitError, match="master D-input nfet"):
        device_roles(CELL, devices + [twin])


def test_role_without_device(plain):
    devices = kit.parse_devices(plain)
    with pytest.raises(KitError, match="master D-input nfet"):
        device_roles(CELL, devices[:21] + devices[22:])


def test_cell_without_role_table(plain):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__dfxtp_2"):
        device_roles("sky130_fd_sc_hd__dfxtp_2", kit.parse_devices(plain))


# liberty header

def test_header_facts(header):
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["time_unit"] == "1ns"
    assert header["voltage_unit"] == "1V"
    assert header["current_unit"] == "1mA"
    assert header["leakage_power_unit"] == "1nW"
    assert header["pulling_resistance_unit"] == "1kohm"
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert (header["nom_voltage"], header["nom_temperature"], header["nom_process"]) == (1.8, 25.0, 1.0)
    assert header["default_operating_conditions"] == "tt_025C_1v80"
    assert header["operating_conditions"] == {
        "name": "tt_025C_1v80", "voltage": 1.8, "process": 1.0, "temperature": 25.0,
        "tree_type": "balanced_tree"}
    assert header["delay_model"] == "table_lookup"
    assert header["voltage_map"]["VPWR"] == 1.8
    assert header["voltage_map"]["VGND"] == 0.0
    assert json.loads(json.dumps(header)) == header


def test_header_thresholds(header):
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50.0
        assert header[f"output_threshold_pct_{edge}"] == 50.0
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header["slew_derate_from_library"] == 1.0


def test_header_driver_waveform(header):
    waveform = header["driver_waveform"]
    assert waveform["driver_waveform_name"] == "ramp"
    assert waveform["index_2"] == [0.0, 0.5, 1.0]
    assert len(waveform["index_1"]) == 8
    assert len(waveform["values"]) == 8
    assert all(len(row) == 3 for row in waveform["values"])
    assert waveform["values"][-1] == [0.0, 1.25, 2.5]


def test_header_templates_and_defines(header):
    templates = header["lu_table_templates"]
    assert templates["vio_3_3_1"] == {
        "variable_1": "related_pin_transition", "variable_2": "constrained_pin_transition",
        "index_1": [1.0, 2.0, 3.0], "index_2": [1.0, 2.0, 3.0]}
    assert templates["del_1_7_7"]["variable_2"] == "total_output_net_capacitance"
    assert templates["del_1_7_7"]["index_1"] == [float(i) for i in range(1, 8)]
    assert templates["del_1_7_7"]["index_2"] == [float(i) for i in range(1, 8)]
    assert "index_2" not in templates["constraint_3_0_1"]
    assert ["sim_opt", "timing", "string"] in header["defines"]
    assert ["def_sim_opt", "library", "string"] in header["defines"]


def test_header_garbled():
    with pytest.raises(KitError, match="cannot read"):
        kit.read_header_file(CASES / "header_garbled.lib")


def test_header_truncated_lacks_slew_thresholds():
    with pytest.raises(KitError) as caught:
        kit.read_header_file(CASES / "header_truncated.lib")
    message = str(caught.value)
    for key in ("slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise"):
        assert key in message
    assert "time_unit" not in message


def test_header_without_time_unit():
    with pytest.raises(KitError, match="lacks time_unit"):
        kit.read_header_file(CASES / "header_no_time_unit.lib")


def test_header_bad_number():
    with pytest.raises(KitError, match="nom_voltage"):
        kit.read_header_file(CASES / "header_bad_number.lib")


def test_header_missing_file(tmp_path):
    with pytest.raises(KitError, match="missing"):
        kit.read_header_file(tmp_path / "none.lib")


# kit cell tables

def test_kit_cell_pins(kit_cell):
    assert kit_cell["area"] == pytest.approx(20.0192)
    pins = kit_cell["pins"]
    assert set(pins) == {"CLK", "D", "Q"}
    assert pins["CLK"]["clock"] is True
    assert pins["D"]["clock"] is False
    assert pins["D"]["direction"] == "input"
    assert set(pins["D"]) == {"direction", "capacitance", "rise_capacitance",
                              "fall_capacitance", "clock", "max_transition"}
    assert pins["CLK"]["max_transition"] == pins["D"]["max_transition"] == 1.5
    assert pins["Q"] == {"direction": "output", "max_transition": pytest.approx(1.497951)}
    assert kit_cell["ff"] == {"clocked_on": "CLK", "next_state": "D"}
    assert json.loads(json.dumps(kit_cell)) == kit_cell


def test_kit_cell_timing(kit_cell):
    arcs = {(arc["pin"], arc["timing_type"]): arc for arc in kit_cell["timing"]}
    assert set(arcs) == {("CLK", "min_pulse_width"), ("D", "setup_rising"),
                         ("D", "hold_rising"), ("Q", "rising_edge")}

    setup = arcs[("D", "setup_rising")]
    assert setup["related_pin"] == "CLK"
    assert "timing_sense" not in setup
    assert set(setup["tables"]) == {"rise_constraint", "fall_constraint"}
    table = setup["tables"]["rise_constraint"]
    assert table["index_1"] == table["index_2"] == [0.01, 0.5, 1.5]
    assert len(table["values"]) == 3 and all(len(row) == 3 for row in table["values"])

    assert "when" not in setup and "sdf_cond" not in setup
    assert arcs[("CLK", "min_pulse_width")]["related_output_pin"] == "Q"
    pulse = arcs[("CLK", "min_pulse_width")]["tables"]["rise_constraint"]
    assert "index_2" not in pulse
    assert len(pulse["values"]) == 1 and len(pulse["values"][0]) == 3

    clock_to_q = arcs[("Q", "rising_edge")]
    assert clock_to_q["timing_sense"] == "non_unate"
    assert set(clock_to_q["tables"]) == {"cell_rise", "cell_fall", "rise_transition",
                                         "fall_transition"}
    assert len(clock_to_q["tables"]["cell_rise"]["values"]) == 7


def test_kit_cell_unknown():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        kit.read_kit_cell("sky130_fd_sc_hd__nocell_1")


def test_kit_cell_short_table():
    with pytest.raises(KitError, match="3 by 3"):
        kit.read_kit_cell_file(CASES / "cell_short_table.lib", CELL)


def test_cut_cell_unbalanced():
    text = 'library (x) {\n  cell ("a") {\n    area : 1;\n'
    with pytest.raises(KitError, match="unbalanced"):
        kit.cut_cell(text, "a", "case")
    text += '    pin ("b") { direction : "in}put"; }\n  }\n}\n'
    assert kit.cut_cell(text, "a", "case").endswith('"in}put"; }\n  }')


# area

def test_lef_area(kit_cell):
    area = kit.lef_area(CELL)
    assert area == pytest.approx(20.0192, abs=1e-4)
    assert abs(area - kit_cell["area"]) < 1e-4


def test_lef_area_unknown_cell():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        kit.lef_area("sky130_fd_sc_hd__nocell_1")
