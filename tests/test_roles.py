import shutil
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from kisetta import kit
from kisetta.kit import KitError
from kisetta.roles import FINGERS, ROLES, device_roles, fingers, role_sizes

CELL = "sky130_fd_sc_hd__dfrtp_4"
FIXTURES = Path(__file__).parent / "fixtures" / "kit"
VIEWS = ("plain", "extracted")


@pytest.fixture(scope="module")
def extracted_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    shutil.copy(FIXTURES / f"{CELL}.extracted.spice", folder / f"{CELL}.spice")
    return folder


@pytest.fixture(scope="module")
def netlists(extracted_dir):
    return {view: kit.read_subcircuit(CELL, view=view, extracted_dir=extracted_dir)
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
