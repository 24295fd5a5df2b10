"""Tone gains of the filter at 1, 10 and 30 MHz against the 10 MHz Butterworth response."""

import pbmeas as meas

TONES_MHZ = (1, 10, 30)
WINDOW = 1e-6


def measure():
    time, data = meas.read_wrdata(meas.run_file("function.dat"), ["vin", "vout"])
    figures = {}
    for mhz in TONES_MHZ:
        source = meas.tone(time, data["vin"], mhz * 1e6, WINDOW)
        if abs(source) < 1e-6:
            raise meas.MeasureError(f"no {mhz} MHz tone in vin")
        output = meas.tone(time, data["vout"], mhz * 1e6, WINDOW)
        figures[f"g{mhz}_db"] = float(meas.db(output / source))

    departures = [abs(figures[f"g{mhz}_db"] - meas.butterworth_db(mhz * 1e6, 10e6)) for mhz in TONES_MHZ]
    return {"mask_db": max(departures), **figures}


meas.run(measure)
