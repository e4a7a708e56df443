from kisetta.kit import KitError


def signature(device):
    return (device.kind, device.gate, frozenset((device.drain, device.source)))


def _dfxtp_1():
    clkn = "a_27_47"
    clkp = "a_193_47"
    db = "a_381_47"
    master = "a_466_413"
    master_out = "a_634_159"
    slave = "a_891_413"
    slave_out = "a_1059_315"
    master_feedback_p = "a_561_413"
    master_feedback_n = "a_592_47"
    slave_feedback_p = "a_975_413"
    slave_feedback_n = "a_1017_47"
    rows = [
        # clock inverter and buffer
        ("nfet", "CLK", clkn, "VGND", "clock inverter nfet"),
        ("pfet", "CLK", clkn, "VPWR", "clock inverter pfet"),
        ("nfet", clkn, clkp, "VGND", "clock buffer nfet"),
        ("pfet", clkn, clkp, "VPWR", "clock buffer pfet"),

        # master stage
        ("nfet", "D", db, "VGND", "master D-input nfet"),
        ("pfet", "D", db, "VPWR", "master D-input pfet"),
        ("nfet", clkn, db, master, "master transmission nfet"),
        ("pfet", clkp, db, master, "master transmission pfet"),
        ("nfet", master, master_out, "VGND", "master output inverter nfet"),
        ("pfet", master, master_out, "VPWR", "master output inverter pfet"),
        ("nfet", master_out, master_feedback_n, "VGND", "master feedback nfet"),
        ("nfet", clkp, master, master_feedback_n, "master feedback nfet (clock gated)"),
        ("pfet", master_out, master_feedback_p, "VPWR", "master feedback pfet"),
        ("pfet", clkn, master, master_feedback_p, "master feedback pfet (clock gated)"),

        # slave stage
        ("nfet", clkp, master_out, slave, "slave transmission nfet"),
        ("pfet", clkn, master_out, slave, "slave transmission pfet"),
        ("nfet", slave, slave_out, "VGND", "slave latch inverter nfet"),
        ("pfet", slave, slave_out, "VPWR", "slave latch inverter pfet"),
        ("nfet", slave_out, slave_feedback_n, "VGND", "slave feedback nfet"),
        ("nfet", clkn, slave, slave_feedback_n, "slave feedback nfet (clock gated)"),
        ("pfet", slave_out, slave_feedback_p, "VPWR", "slave feedback pfet"),
        ("pfet", clkp, slave, slave_feedback_p, "slave feedback pfet (clock gated)"),
        ("nfet", slave_out, "Q", "VGND", "slave output inverter nfet"),
        ("pfet", slave_out, "Q", "VPWR", "slave output inverter pfet"),
    ]
    return {(kind, gate, frozenset((one, other))): role for kind, gate, one, other, role in rows}


ROLES = {
    "sky130_fd_sc_hd__dfxtp_1": _dfxtp_1(),
}


def device_roles(cell, devices):
    if cell not in ROLES:
        raise KitError(f"cell {cell} has no device role table")
    table = ROLES[cell]
    roles = {}
    owners = {}
    for device in devices:
        key = signature(device)
        if key not in table:
            raise KitError(f"device {device.name} of {cell} ({device.kind}, gate {device.gate}, "
                           f"channel {sorted(key[2])}) has no role")
        role = table[key]
        if role in owners:
            raise KitError(f"devices {owners[role]} and {device.name} of {cell} both match role {role}")
        if device.name in roles:
            raise KitError(f"device name {device.name} appears twice in {cell}")
        owners[role] = device.name
        roles[device.name] = role

    unmatched = sorted(set(table.values()) - set(owners))
    if unmatched:
        raise KitError(f"{cell} has no device for {', '.join(unmatched)}")
    return roles
