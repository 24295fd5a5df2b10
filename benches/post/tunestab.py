"""Phase margins of the tuner's loops: the string amplifier and the master's common mode."""

import pbmeas as meas

CASES = {"amp": "amp", "master_cm": "master"}


def measure():
    freq, data = meas.read_wrdata(meas.run_file("tunestab.dat"), list(CASES))
    margins, unity = {}, {}
    for column, case in CASES.items():
        try:
            fu, margin, positive = meas.loop_margin(freq, data[column])
        except meas.MeasureError as error:
            raise meas.MeasureError(f"{column}: {error}") from None
        if positive:
            meas.note(f"{column} is positive feedback at the lowest frequency, its margin reads 0")
        margins[f"pm_{case}_deg"] = margin
        unity[f"fu_{case}_mhz"] = fu / 1e6

    return {"pm_deg": min(margins.values()), **margins, **unity}


meas.run(measure)
