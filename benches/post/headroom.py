"""Smallest saturation margin, Vds - Vdsat, over the devices that must be saturated."""

import pbmeas as meas

POLARITY = {"nmos": 1, "pmos": -1}
ROLES = ("saturated", "triode")
REPORT = "headroom_margins.txt"

# ngspice gives vds and vdsat in the device's own polarity, so both are positive for a PMOS in
# saturation. The drive (drain minus source of the copy's terminals) is checked against vds so a
# change of that convention fails here rather than flipping every PMOS margin.
SIGN_TOLERANCE = 0.05


def read_devices(path):
    label = path.rsplit("/", 1)[-1]
    devices = {}
    count = None
    for number, line in enumerate(meas._text(path), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"{label} line {number}"
        if fields[0] == "devices":
            if count is not None or len(fields) != 2 or not fields[1].isdigit():
                raise meas.MeasureError(f"{where}: '{line.strip()}' is not one 'devices N' line")
            count = int(fields[1])
            continue
        if len(fields) != 6:
            raise meas.MeasureError(f"{where}: {len(fields)} fields, 6 expected")
        name, polarity, role = fields[:3]
        if polarity not in POLARITY:
            raise meas.MeasureError(f"{where}: polarity {polarity}")
        if role not in ROLES:
            raise meas.MeasureError(f"{where}: role {role}")
        if name in devices:
            raise meas.MeasureError(f"{where}: {name} appears twice")
        vds, vdsat, drive = (meas._number(token, where) for token in fields[3:])
        devices[name] = {"polarity": polarity, "role": role, "vds": vds, "vdsat": vdsat, "drive": drive}
    if count is None:
        raise meas.MeasureError(f"{label}: no 'devices N' line")
    if not devices:
        raise meas.MeasureError(f"{label}: no devices")
    if len(devices) != count:
        raise meas.MeasureError(f"{label}: {len(devices)} devices, {count} expected")
    return devices


def margins(devices):
    """Vds - Vdsat of every device in volts, after checking the sign of vds against its terminals."""
    result = {}
    for name, device in devices.items():
        expected = POLARITY[device["polarity"]] * device["drive"]
        if abs(device["vds"] - expected) > SIGN_TOLERANCE + 0.1 * abs(expected):
            raise meas.MeasureError(f"{name}: vds {device['vds']:.4g} V against {expected:.4g} V "
                                    f"across its terminals as a {device['polarity']}")
        if device["vdsat"] < 0:
            raise meas.MeasureError(f"{name}: vdsat {device['vdsat']:.4g} V is negative")
        result[name] = device["vds"] - device["vdsat"]
    return result


def write_report(path, devices, margin):
    with open(path, "w") as handle:
        handle.write(f"{'device':<32} {'polarity':<8} {'role':<9} {'vds_v':>8} {'vdsat_v':>8} {'margin_mv':>9}\n")
        for name in sorted(margin, key=margin.get):
            device = devices[name]
            handle.write(f"{name:<32} {device['polarity']:<8} {device['role']:<9} {device['vds']:8.4f} "
                         f"{device['vdsat']:8.4f} {1000 * margin[name]:9.1f}\n")


def measure():
    devices = read_devices(meas.run_file("headroom.dat"))
    margin = margins(devices)
    saturated = [name for name in devices if devices[name]["role"] == "saturated"]
    if not saturated:
        raise meas.MeasureError("every device is marked triode")
    worst = min(saturated, key=margin.get)
    write_report(meas.run_file(REPORT), devices, margin)

    exempt = sorted(name for name in devices if devices[name]["role"] == "triode")
    meas.note(f"smallest margin {1000 * margin[worst]:.1f} mV at {worst}; "
              f"triode, not judged: {', '.join(exempt) if exempt else 'none'}")
    return {"margin_min_mv": 1000 * margin[worst], "devices": len(devices), "exempt": len(exempt)}


meas.run(measure)
