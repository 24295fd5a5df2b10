"""Third harmonic, and the common mode of the output and of node 1, with the 2 MHz tone."""

import pbmeas as meas

FUNDAMENTAL = 2e6
WINDOW = 1e-6


def measure():
    time, data = meas.read_wrdata(meas.run_file("hd3.dat"), ["vout", "vocm", "n1cm"])
    hd3_dbc, out_vpp = meas.hd3(time, data["vout"], FUNDAMENTAL, WINDOW, "vout")
    return {
        "hd3_dbc": hd3_dbc,
        "out_cm_v": meas.window_mean(time, data["vocm"], WINDOW),
        "n1_cm_v": meas.window_mean(time, data["n1cm"], WINDOW),
        "out_vpp": out_vpp,
    }


meas.run(measure)
