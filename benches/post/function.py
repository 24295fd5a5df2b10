"""Tone gains of the filter at 1, 10 and 30 MHz against the 10 MHz Butterworth response."""

import pbmeas as meas


def measure():
    time, data = meas.read_wrdata(meas.run_file("function.dat"), ["vin", "vout"])
    return meas.tone_mask(time, data["vin"], data["vout"])


meas.run(measure)
