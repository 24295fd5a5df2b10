"""Phase margins of the two common-mode loops."""

import pbmeas as meas


def measure():
    freq, data = meas.read_wrdata(meas.run_file("cmloop.dat"), ["t1", "t2"])
    margins, unity = [], []
    for name in ("t1", "t2"):
        try:
            fu, margin, positive = meas.loop_margin(freq, data[name])
        except meas.MeasureError as error:
            raise meas.MeasureError(f"{name}: {error}") from None
        if positive:
            meas.note(f"{name} is positive feedback at the lowest frequency, its margin reads 0")
        margins.append(margin)
        unity.append(fu / 1e6)

    return {"pm_deg": min(margins), "pm1_deg": margins[0], "pm2_deg": margins[1],
            "fu1_mhz": unity[0], "fu2_mhz": unity[1]}


meas.run(measure)
