"""Trim span and largest step over the 32 codes."""

import pbmeas as meas


def measure():
    fc = []
    for code in range(32):
        freq, data = meas.read_wrdata(meas.run_file(f"trim_{code:02d}.dat"), ["h"])
        try:
            fc.append(meas.cutoff(freq, data["h"]))
        except meas.MeasureError as error:
            raise meas.MeasureError(f"code {code}: {error}") from None

    steps = [fc[code] / fc[code + 1] - 1 for code in range(31)]
    return {
        "span_pct": 100 * (fc[0] - fc[31]) / (fc[0] + fc[31]),
        "step_pct": 100 * max(steps),
        "fc0_mhz": fc[0] / 1e6,
        "fc31_mhz": fc[31] / 1e6,
    }


meas.run(measure)
