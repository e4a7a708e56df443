import shutil
from collections import Counter
from itertools import product
from dataclasses import replace
from pathlib import Path

import pytest

from kisetta import kit
from kisetta.kit import KitError
from kisetta.roles import FINGERS, ROLES, device_roles, fingers, role_sizes

CELL = "sky130_fd_sc_hd__dfrtp_4"
SCAN = "sky130_fd_sc_hd__sdfxtp_1"
FIXTURES = Path(__file__).parent / "fixtures" / "kit"
VIEWS = ("plain", "extracted")


@pytest.fixture(scope="module")
def extracted_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    for cell in (CELL, SCAN):
        shutil.copy(FIXTURES / f"{cell}.extracted.spice", folder / f"{cell}.spice")
    return folder


@pytest.fixture(scope="module")
def netlists(extracted_dir):
    return {view: kit.read_subcircuit(CELL, view=view, extracted_dir=extracted_dir)
            for view in VIEWS}


@pytest.fixture(scope="module")
def scan_netlists(extracted_dir):
    return {view: kit.read_subcircuit(SCAN, view=view, extracted_dir=extracted_dir)
            for view in VIEWS}


def _devices(netlists, view):
    return kit.parse_devices(netlists[view])


def _named(devices, name):
    found = [device for device in devices if device.name == name]
    assert len(found) == 1
    return found[0]


def _without(devices, *names):
    return [device for device in devices if device.name not in names]


def _edit(text, drop=(), append=None):
    append = append or {}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in drop:
            continue
        if words and words[0] in append:
            line += " " + append[words[0]]
        lines.append(line)
    return "\n".join(lines) + "\n"


# role table

def test_role_table():
    roles = list(ROLES[CELL].values())
    assert len(roles) == len(set(roles)) == 28
    assert set(FINGERS[CELL]) <= set(roles)
    assert len(roles) - len(FINGERS[CELL]) + sum(FINGERS[CELL].values()) == 34
    reset = {role for (kind, gate, channel), role in ROLES[CELL].items() if gate == "RESET_B"}
    assert reset == {"master reset nfet", "master reset pfet", "slave reset nfet", "slave reset pfet"}


def test_fingers_name_roles_of_their_cell():
    for cell, counts in FINGERS.items():
        assert set(counts) <= set(ROLES[cell].values())
        assert all(count > 1 for count in counts.values())


# both views

@pytest.mark.parametrize("view", VIEWS)
def test_every_device_matched_once(netlists, view):
    devices = _devices(netlists, view)
    assert len(devices) == 34
    roles = device_roles(CELL, devices)
    assert sorted(roles) == sorted(device.name for device in devices)
    counts = Counter(roles.values())
    assert set(counts) == set(ROLES[CELL].values())
    assert {role: count for role, count in counts.items() if count > 1} == FINGERS[CELL]


def test_roles_match_across_views(netlists):
    plain, extracted = (role_sizes(CELL, _devices(netlists, view)) for view in VIEWS)
    assert set(plain) == set(extracted) == set(ROLES[CELL].values())
    assert plain == extracted
    assert plain["output inverter pfet"] == ("pfet", ((1.0, 0.15),) * 4)
    assert plain["output inverter nfet"] == ("nfet", ((0.65, 0.15),) * 4)
    assert plain["master output inverter pfet"] == ("pfet", ((0.84, 0.15),))
    assert plain["master transmission nfet"] == ("nfet", ((0.36, 0.15),))
    assert plain["slave reset pfet"] == ("pfet", ((0.42, 0.15),))


def test_models_match_across_views(netlists):
    models = []
    for view in VIEWS:
        devices = _devices(netlists, view)
        roles = device_roles(CELL, devices)
        by_role = {}
        for device in devices:
            by_role.setdefault(roles[device.name], []).append(device.model)
        models.append({role: sorted(names) for role, names in by_role.items()})
    assert models[0] == models[1]
    assert models[0]["slave feedback nfet (clock gated)"] == ["sky130_fd_pr__special_nfet_01v8"]


def test_device_names_differ_between_views(netlists):
    names = []
    for view in VIEWS:
        roles = device_roles(CELL, _devices(netlists, view))
        names.append({role: sorted(name for name in roles if roles[name] == role)
                      for role in set(roles.values())})
    plain, extracted = names
    assert plain["master reset nfet"] == ["X16"]
    assert extracted["master reset nfet"] == ["X5"]
    assert plain["output inverter pfet"] == ["X13", "X17", "X18", "X5"]
    assert extracted["output inverter pfet"] == ["X10", "X21", "X6", "X9"]


def test_output_fingers_differ_only_in_extracted_diffusion(netlists):
    # nothing but the instance name tells the fingers apart in the plain view, and
    # only ad, as, pd and ps in the extracted view, so no finger is paired across views
    for view in VIEWS:
        devices = _devices(netlists, view)
        roles = device_roles(CELL, devices)
        for role in FINGERS[CELL]:
            group = [device for device in devices if roles[device.name] == role]
            assert len({(device.model, device.w_um, device.l_um, device.bulk)
                        for device in group}) == 1
            extras = {tuple(sorted(device.extras.items())) for device in group}
            if view == "plain":
                assert extras == {()}
            else:
                assert len(extras) > 1
                assert all(set(device.extras) == {"ad", "as", "pd", "ps"} for device in group)


def test_merged_fingers(netlists):
    # ext2spice merge writes each group of four fingers as one device with M=4
    merged = _edit(netlists["extracted"], drop=("X9", "X10", "X21", "X25", "X26", "X33"),
                   append={"X6": "M=4", "X12": "M=4"})
    devices = kit.parse_devices(merged)
    assert len(devices) == 28
    roles = device_roles(CELL, devices)
    assert sorted(name for name, role in roles.items() if role.startswith("output")) == ["X12", "X6"]
    assert role_sizes(CELL, devices) == role_sizes(CELL, _devices(netlists, "plain"))


# refusals

def test_role_for_unknown_signature(netlists):
    devices = _devices(netlists, "plain")
    _named(devices, "X16").gate = "CLK"
    with pytest.raises(KitError, match="X16"):
        device_roles(CELL, devices)


def test_role_claimed_twice(netlists):
    devices = _devices(netlists, "plain")
    twin = replace(_named(devices, "X16"), name="X34")
    with pytest.raises(KitError, match="master reset nfet"):
        device_roles(CELL, devices + [twin])


def test_role_without_device(netlists):
    devices = _without(_devices(netlists, "extracted"), "X5")
    with pytest.raises(KitError, match="no device for master reset nfet"):
        device_roles(CELL, devices)


@pytest.mark.parametrize("first", [True, False])
def test_extra_output_finger(netlists, first):
    devices = _devices(netlists, "plain")
    extra = replace(_named(devices, "X5"), name="X34")
    devices = [extra] + devices if first else devices + [extra]
    with pytest.raises(KitError, match="5 fingers of role output inverter pfet, which has 4"):
        device_roles(CELL, devices)


def test_missing_output_finger(netlists):
    devices = _without(_devices(netlists, "extracted"), "X25")
    with pytest.raises(KitError, match=r"lacks fingers of output inverter nfet \(3 of 4\)"):
        device_roles(CELL, devices)


@pytest.mark.parametrize("first", [True, False])
def test_merged_device_with_too_many_fingers(netlists, first):
    devices = _devices(netlists, "plain")
    merged = _named(devices, "X5")
    merged.extras["m"] = "2"
    rest = [device for device in devices if device is not merged]
    devices = [merged] + rest if first else rest + [merged]
    with pytest.raises(KitError, match="5 fingers of role output inverter pfet"):
        device_roles(CELL, devices)


def test_multiplier_on_a_single_finger_role(netlists):
    devices = _devices(netlists, "plain")
    _named(devices, "X16").extras["m"] = "2"
    with pytest.raises(KitError, match="2 fingers of role master reset nfet, which has 1"):
        device_roles(CELL, devices)


@pytest.mark.parametrize("extras, message", [
    ({"m": "0"}, "m=0"), ({"m": "1.5"}, "m=1.5"), ({"m": "-4"}, "m=-4"),
    ({"m": "four"}, "four"), ({"nf": "2"}, "nf=2"),
])
def test_garbled_finger_count(netlists, extras, message):
    devices = _devices(netlists, "plain")
    _named(devices, "X5").extras.update(extras)
    with pytest.raises(KitError, match=message):
        fingers(_named(devices, "X5"))
    with pytest.raises(KitError, match=message):
        device_roles(CELL, devices)


def test_device_name_twice_on_a_finger_role(netlists):
    devices = _devices(netlists, "plain")
    twin = replace(_named(devices, "X5"))
    devices = _without(devices, "X13") + [twin]
    with pytest.raises(KitError, match="X5 appears twice"):
        device_roles(CELL, devices)


def test_extracted_netlist_missing(tmp_path):
    with pytest.raises(KitError, match="missing"):
        kit.read_subcircuit(CELL, view="extracted", extracted_dir=tmp_path)


def test_extracted_netlist_garbled(netlists, tmp_path):
    text = netlists["extracted"]
    (tmp_path / f"{CELL}.spice").write_text(text.replace(f".ends {CELL}", ""))
    with pytest.raises(KitError, match="no .ends"):
        kit.read_subcircuit(CELL, view="extracted", extracted_dir=tmp_path)
    with pytest.raises(KitError, match="has no w"):
        kit.parse_devices(text.replace(" w=1 l=0.15", " l=0.15", 1))


def test_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.read_subcircuit(CELL, kit="nokit")


# sdfxtp_1

SCAN_ONLY = {
    "SCE inverter nfet", "SCE inverter pfet",
    "scan mux D-input nfet", "scan mux D-input pfet",
    "scan mux SCD-input nfet", "scan mux SCD-input pfet",
    "scan mux SCE nfet", "scan mux SCE pfet",
    "scan mux inverted SCE nfet", "scan mux inverted SCE pfet",
}


def _levels(devices, inputs):
    """switch-level value of every net that the devices tie to a rail"""
    levels = {**inputs, "VPWR": 1, "VGND": 0}
    for _ in range(len(devices) + 1):
        links = {}
        for device in devices:
            on = 1 if device.kind == "nfet" else 0
            if levels.get(device.gate) == on:
                links.setdefault(device.drain, set()).add(device.source)
                links.setdefault(device.source, set()).add(device.drain)
        settled = {**inputs, "VPWR": 1, "VGND": 0}
        for rail in ("VPWR", "VGND"):
            reached = {rail}
            stack = [rail]
            while stack:
                for other in links.get(stack.pop(), ()):
                    if other not in reached:
                        reached.add(other)
                        stack.append(other)
            for net in reached - {rail}:
                assert settled.get(net, levels[rail]) == levels[rail], f"{net} tied to both rails"
                settled[net] = levels[rail]
        if settled == levels:
            return levels
        levels = settled
    raise AssertionError(f"nets did not settle for {inputs}")


def test_scan_role_table():
    roles = list(ROLES[SCAN].values())
    assert len(roles) == len(set(roles)) == 32
    assert SCAN not in FINGERS
    core = set(ROLES["sky130_fd_sc_hd__dfxtp_1"].values()) - {"master D-input nfet",
                                                             "master D-input pfet"}
    assert set(roles) - core == SCAN_ONLY
    assert core <= set(roles)
    select = {role for (kind, gate, channel), role in ROLES[SCAN].items()
              if gate in ("SCE", "a_299_47")}
    assert select == {role for role in SCAN_ONLY if "SCE" in role}


def test_scan_mux_legs():
    gates = {role: gate for (kind, gate, channel), role in ROLES[SCAN].items()}
    channels = {role: channel for (kind, gate, channel), role in ROLES[SCAN].items()}
    legs = [
        ("a_483_47", "scan mux inverted SCE nfet", "a_299_47", "scan mux D-input nfet", "D"),
        ("a_467_369", "scan mux SCE pfet", "SCE", "scan mux D-input pfet", "D"),
        ("a_657_47", "scan mux SCE nfet", "SCE", "scan mux SCD-input nfet", "SCD"),
        ("a_640_369", "scan mux inverted SCE pfet", "a_299_47", "scan mux SCD-input pfet", "SCD"),
    ]
    for middle, select, select_gate, data, data_gate in legs:
        assert channels[select] & channels[data] == {middle}
        assert (gates[select], gates[data]) == (select_gate, data_gate)
    assert channels["SCE inverter nfet"] == {"a_299_47", "VGND"}
    assert channels["SCE inverter pfet"] == {"a_299_47", "VPWR"}


def test_scan_mux_feeds_master_transmission_gate():
    channels = {role: channel for (kind, gate, channel), role in ROLES[SCAN].items()}
    outputs = [channels[role] for role in ("scan mux D-input nfet", "scan mux D-input pfet",
                                           "scan mux SCE nfet", "scan mux inverted SCE pfet",
                                           "master transmission nfet", "master transmission pfet")]
    assert set.intersection(*map(set, outputs)) == {"a_556_369"}


@pytest.mark.parametrize("view", VIEWS)
def test_scan_every_device_matched_once(scan_netlists, view):
    devices = _devices(scan_netlists, view)
    assert len(devices) == 32
    roles = device_roles(SCAN, devices)
    assert sorted(roles) == sorted(device.name for device in devices)
    assert sorted(roles.values()) == sorted(ROLES[SCAN].values())


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("sce", [0, 1])
def test_scan_mux_selects_by_sce(scan_netlists, view, sce):
    devices = _devices(scan_netlists, view)
    roles = device_roles(SCAN, devices)
    mux = [device for device in devices if roles[device.name] in SCAN_ONLY]
    for d, scd in product((0, 1), repeat=2):
        levels = _levels(mux, {"SCE": sce, "D": d, "SCD": scd})
        assert levels["a_299_47"] == 1 - sce
        assert levels["a_556_369"] == 1 - (scd if sce else d), (d, scd)


def test_scan_roles_match_across_views(scan_netlists):
    plain, extracted = (role_sizes(SCAN, _devices(scan_netlists, view)) for view in VIEWS)
    assert set(plain) == set(extracted) == set(ROLES[SCAN].values())
    assert plain == extracted
    assert plain["scan mux D-input pfet"] == ("pfet", ((0.64, 0.15),))
    assert plain["scan mux SCE nfet"] == ("nfet", ((0.42, 0.15),))
    assert plain["master transmission nfet"] == ("nfet", ((0.36, 0.15),))
    assert plain["master output inverter pfet"] == ("pfet", ((0.75, 0.15),))
    assert plain["slave output inverter pfet"] == ("pfet", ((1.0, 0.15),))


def test_scan_models_match_across_views(scan_netlists):
    models = []
    for view in VIEWS:
        devices = _devices(scan_netlists, view)
        roles = device_roles(SCAN, devices)
        models.append({roles[device.name]: device.model for device in devices})
    assert models[0] == models[1]
    special = {role for role, model in models[0].items()
               if model == "sky130_fd_pr__special_nfet_01v8"}
    assert special == {"master transmission nfet", "master feedback nfet (clock gated)",
                       "slave transmission nfet", "slave feedback nfet (clock gated)"}


def test_scan_device_names_differ_between_views(scan_netlists):
    names = []
    for view in VIEWS:
        roles = device_roles(SCAN, _devices(scan_netlists, view))
        names.append({role: name for name, role in roles.items()})
    plain, extracted = names
    assert plain["scan mux D-input nfet"] == "X12"
    assert extracted["scan mux D-input nfet"] == "X31"
    assert plain["scan mux SCE nfet"] == "X15"
    assert extracted["scan mux SCE nfet"] == "X11"


def test_scan_channel_order_ignored(scan_netlists):
    devices = _devices(scan_netlists, "plain")
    swapped = [replace(device, drain=device.source, source=device.drain) for device in devices]
    assert device_roles(SCAN, swapped) == device_roles(SCAN, devices)


# sdfxtp_1 refusals

@pytest.mark.parametrize("name, gate", [
    ("X12", "SCD"),         # D-leg input on SCD
    ("X15", "a_299_47"),    # SCD-leg select on the inverted SCE
    ("X23", "SCE"),         # SCD-leg select pfet on SCE
    ("X30", "a_193_47"),    # master transmission nfet on the other clock phase
])
def test_scan_role_for_unknown_signature(scan_netlists, name, gate):
    devices = _devices(scan_netlists, "plain")
    _named(devices, name).gate = gate
    with pytest.raises(KitError, match=f"device {name} of {SCAN}.* has no role"):
        device_roles(SCAN, devices)


@pytest.mark.parametrize("first", [True, False])
def test_scan_role_claimed_twice(scan_netlists, first):
    devices = _devices(scan_netlists, "extracted")
    twin = replace(_named(devices, "X11"), name="X32")
    devices = [twin] + devices if first else devices + [twin]
    with pytest.raises(KitError, match="2 fingers of role scan mux SCE nfet, which has 1"):
        device_roles(SCAN, devices)


@pytest.mark.parametrize("view, name, role", [
    ("plain", "X15", "scan mux SCE nfet"),
    ("extracted", "X11", "scan mux SCE nfet"),
    ("extracted", "X6", "SCE inverter pfet"),
])
def test_scan_role_without_device(scan_netlists, view, name, role):
    devices = _without(_devices(scan_netlists, view), name)
    with pytest.raises(KitError, match=f"no device for {role}$"):
        device_roles(SCAN, devices)


def test_scan_multiplier_on_a_single_finger_role(scan_netlists):
    devices = _devices(scan_netlists, "plain")
    _named(devices, "X12").extras["m"] = "2"
    with pytest.raises(KitError, match="2 fingers of role scan mux D-input nfet, which has 1"):
        device_roles(SCAN, devices)


def test_scan_extracted_netlist_missing(tmp_path):
    with pytest.raises(KitError, match="missing"):
        kit.read_subcircuit(SCAN, view="extracted", extracted_dir=tmp_path)


def test_scan_extracted_file_of_another_cell(tmp_path):
    shutil.copy(FIXTURES / f"{CELL}.extracted.spice", tmp_path / f"{SCAN}.spice")
    with pytest.raises(KitError, match=f"cell {SCAN} not found"):
        kit.read_subcircuit(SCAN, view="extracted", extracted_dir=tmp_path)


def test_scan_extracted_netlist_garbled(scan_netlists, tmp_path):
    text = scan_netlists["extracted"]
    (tmp_path / f"{SCAN}.spice").write_text(text.replace(f".ends {SCAN}", ""))
    with pytest.raises(KitError, match="no .ends"):
        kit.read_subcircuit(SCAN, view="extracted", extracted_dir=tmp_path)
    with pytest.raises(KitError, match="has no w"):
        kit.parse_devices(text.replace(" w=0.64 l=0.15", " l=0.15", 1))


def test_scan_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.read_subcircuit(SCAN, kit="nokit")
