from kisetta.kit import KitError, spice_number


def signature(device):
    return (device.kind, device.gate, frozenset((device.drain, device.source)))


def _table(rows):
    return {(kind, gate, frozenset((one, other))): role for kind, gate, one, other, role in rows}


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
    return _table(rows)


def _dfrtp_4():
    clkn = "a_27_47"
    clkp = "a_193_47"
    db = "a_448_47"
    master = "a_543_47"
    master_out = "a_761_289"
    slave = "a_1108_47"
    slave_out = "a_1283_21"
    master_feedback_p = "a_651_413"
    master_feedback_n = "a_639_47"
    master_reset_n = "a_805_47"
    slave_feedback_p = "a_1270_413"
    slave_feedback_n = "a_1217_47"
    slave_reset_n = "a_1462_47"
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

        # master feedback, a clocked NAND of master_out and RESET_B
        ("nfet", clkp, master, master_feedback_n, "master feedback nfet (clock gated)"),
        ("nfet", master_out, master_feedback_n, master_reset_n, "master feedback nfet"),
        ("nfet", "RESET_B", master_reset_n, "VGND", "master reset nfet"),
        ("pfet", clkn, master, master_feedback_p, "master feedback pfet (clock gated)"),
        ("pfet", master_out, master_feedback_p, "VPWR", "master feedback pfet"),
        ("pfet", "RESET_B", master_feedback_p, "VPWR", "master reset pfet"),

        # slave stage, whose latch gate is a NAND of slave and RESET_B
        ("nfet", clkp, master_out, slave, "slave transmission nfet"),
        ("pfet", clkn, master_out, slave, "slave transmission pfet"),
        ("nfet", slave, slave_out, slave_reset_n, "slave latch NAND nfet"),
        ("nfet", "RESET_B", slave_reset_n, "VGND", "slave reset nfet"),
        ("pfet", slave, slave_out, "VPWR", "slave latch NAND pfet"),
        ("pfet", "RESET_B", slave_out, "VPWR", "slave reset pfet"),
        ("nfet", slave_out, slave_feedback_n, "VGND", "slave feedback nfet"),
        ("nfet", clkn, slave, slave_feedback_n, "slave feedback nfet (clock gated)"),
        ("pfet", slave_out, slave_feedback_p, "VPWR", "slave feedback pfet"),
        ("pfet", clkp, slave, slave_feedback_p, "slave feedback pfet (clock gated)"),

        # output stage
        ("nfet", slave_out, "Q", "VGND", "output inverter nfet"),
        ("pfet", slave_out, "Q", "VPWR", "output inverter pfet"),
    ]
    return _table(rows)


def _sdfxtp_1():
    clkn = "a_27_47"
    clkp = "a_193_47"
    sce_inverted = "a_299_47"
    mux_out = "a_556_369"
    mux_d_n = "a_483_47"
    mux_d_p = "a_467_369"
    mux_scd_n = "a_657_47"
    mux_scd_p = "a_640_369"
    master = "a_933_413"
    master_out = "a_1092_183"
    slave = "a_1349_413"
    slave_out = "a_1520_315"
    master_feedback_p = "a_1026_413"
    master_feedback_n = "a_1030_47"
    slave_feedback_p = "a_1433_413"
    slave_feedback_n = "a_1478_47"
    rows = [
        # clock inverter and buffer
        ("nfet", "CLK", clkn, "VGND", "clock inverter nfet"),
        ("pfet", "CLK", clkn, "VPWR", "clock inverter pfet"),
        ("nfet", clkn, clkp, "VGND", "clock buffer nfet"),
        ("pfet", clkn, clkp, "VPWR", "clock buffer pfet"),

        # SCE inverter
        ("nfet", "SCE", sce_inverted, "VGND", "SCE inverter nfet"),
        ("pfet", "SCE", sce_inverted, "VPWR", "SCE inverter pfet"),

        # The scan mux inverts, so its output takes the place of the D inverter
        # of dfxtp_1 ahead of the master transmission gate.

        # scan mux D leg, on while SCE is low
        ("nfet", sce_inverted, mux_d_n, "VGND", "scan mux inverted SCE nfet"),
        ("nfet", "D", mux_d_n, mux_out, "scan mux D-input nfet"),
        ("pfet", "SCE", mux_d_p, "VPWR", "scan mux SCE pfet"),
        ("pfet", "D", mux_d_p, mux_out, "scan mux D-input pfet"),

        # scan mux SCD leg, on while SCE is high
        ("nfet", "SCD", mux_scd_n, "VGND", "scan mux SCD-input nfet"),
        ("nfet", "SCE", mux_scd_n, mux_out, "scan mux SCE nfet"),
        ("pfet", "SCD", mux_scd_p, "VPWR", "scan mux SCD-input pfet"),
        ("pfet", sce_inverted, mux_scd_p, mux_out, "scan mux inverted SCE pfet"),

        # master stage
        ("nfet", clkn, mux_out, master, "master transmission nfet"),
        ("pfet", clkp, mux_out, master, "master transmission pfet"),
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

        # output stage, named as in dfxtp_1
        ("nfet", slave_out, "Q", "VGND", "slave output inverter nfet"),
        ("pfet", slave_out, "Q", "VPWR", "slave output inverter pfet"),
    ]
    return _table(rows)


ROLES = {
    "sky130_fd_sc_hd__dfxtp_1": _dfxtp_1(),
    "sky130_fd_sc_hd__dfrtp_4": _dfrtp_4(),
    "sky130_fd_sc_hd__sdfxtp_1": _sdfxtp_1(),
}

# Parallel fingers share kind, gate and channel nets, and their instance names
# differ between views, so a role with several fingers is matched as a group and
# its finger count is checked. Every other role has one finger.
FINGERS = {
    "sky130_fd_sc_hd__dfrtp_4": {"output inverter nfet": 4, "output inverter pfet": 4},
}


def fingers(device):
    # With ext2spice merge, Magic writes parallel fingers as one device with M=N
    # and the w of one finger.
    if "nf" in device.extras:
        raise KitError(f"device {device.name} has nf={device.extras['nf']}, which is not read")
    if "m" not in device.extras:
        return 1
    count = spice_number(device.extras["m"])
    if count < 1 or count != int(count):
        raise KitError(f"device {device.name} has m={device.extras['m']}, "
                       "not a whole number of fingers")
    return int(count)


def device_roles(cell, devices):
    if cell not in ROLES:
        raise KitError(f"cell {cell} has no device role table")
    table = ROLES[cell]
    expected = FINGERS.get(cell, {})
    roles = {}
    owners = {}
    counts = {}
    for device in devices:
        key = signature(device)
        if key not in table:
            raise KitError(f"device {device.name} of {cell} ({device.kind}, gate {device.gate}, "
                           f"channel {sorted(key[2])}) has no role")
        if device.name in roles:
            raise KitError(f"device name {device.name} appears twice in {cell}")
        role = table[key]
        owners.setdefault(role, []).append(device.name)
        counts[role] = counts.get(role, 0) + fingers(device)
        limit = expected.get(role, 1)
        if counts[role] > limit:
            raise KitError(f"devices {', '.join(owners[role])} of {cell} make {counts[role]} "
                           f"fingers of role {role}, which has {limit}")
        roles[device.name] = role

    unmatched = sorted(set(table.values()) - set(owners))
    if unmatched:
        raise KitError(f"{cell} has no device for {', '.join(unmatched)}")
    short = [f"{role} ({counts[role]} of {limit})" for role, limit in sorted(expected.items())
             if counts[role] < limit]
    if short:
        raise KitError(f"{cell} lacks fingers of {', '.join(short)}")
    return roles


def role_sizes(cell, devices):
    """kind and the W and L in um of every finger of each role"""
    roles = device_roles(cell, devices)
    sizes = {}
    for device in devices:
        kind, shapes = sizes.setdefault(roles[device.name], (device.kind, []))
        shapes.extend([(device.w_um, device.l_um)] * fingers(device))
    return {role: (kind, tuple(sorted(shapes))) for role, (kind, shapes) in sizes.items()}
