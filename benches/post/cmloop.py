"""Phase margins of the common-mode loops: node 1, node 2, and node 2 without the ADC load."""

import pbmeas as meas

CASES = {"t1": "1", "t2": "2", "t2_unloaded": "2_unloaded"}


def measure():
    freq, data = meas.read_wrdata(meas.run_file("cmloop.dat"), list(CASES))
    margins, unity = {}, {}
    for column, case in CASES.items():
        try:
            fu, margin, positive = meas.loop_margin(freq, data[column])
        except meas.MeasureError as error:
            raise meas.MeasureError(f"{column}: {error}") from None
        if positive:
            meas.note(f"{column} is positive feedback at the lowest frequency, its margin reads 0")
        margins[f"pm{case}_deg"] = margin
        unity[f"fu{case}_mhz"] = fu / 1e6

    return {"pm_deg": min(margins.values()), **margins, **unity}


meas.run(measure)
