"""Third harmonic, and the common mode of the output and of node 1, with the 2 MHz tone."""

import pbmeas as meas

FUNDAMENTAL = 2e6
WINDOW = 2e-6


def measure():
    time, data = meas.read_wrdata(meas.run_file("hd3.dat"), ["vout", "vocm", "n1cm"])
    first = abs(meas.tone(time, data["vout"], FUNDAMENTAL, WINDOW))
    if first < 1e-6:
        raise meas.MeasureError("no 2 MHz tone in vout")
    third = abs(meas.tone(time, data["vout"], 3 * FUNDAMENTAL, WINDOW))
    return {
        "hd3_dbc": float(meas.db(third / first)),
        "out_cm_v": meas.window_mean(time, data["vocm"], WINDOW),
        "n1_cm_v": meas.window_mean(time, data["n1cm"], WINDOW),
        "out_vpp": 2 * first,
    }


meas.run(measure)
