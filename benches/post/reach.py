"""Cutoff at codes 0 and 31, the two ends of the trim range."""

import pbmeas as meas


def measure():
    figures = {}
    for code in (0, 31):
        freq, data = meas.read_wrdata(meas.run_file(f"reach_{code:02d}.dat"), ["h"])
        try:
            figures[f"fc{code}_mhz"] = meas.cutoff(freq, data["h"]) / 1e6
        except meas.MeasureError as error:
            raise meas.MeasureError(f"code {code}: {error}") from None
    return figures


meas.run(measure)
