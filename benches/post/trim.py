"""Trim span and largest step over the 32 codes."""

import pbmeas as meas


def measure():
    fc = meas.code_cutoffs([meas.run_file(f"trim_{code:02d}.dat") for code in range(32)])
    return {
        "span_pct": 100 * (fc[0] - fc[31]) / (fc[0] + fc[31]),
        "step_pct": meas.largest_step_pct(fc),
        "fc0_mhz": fc[0] / 1e6,
        "fc31_mhz": fc[31] / 1e6,
    }


meas.run(measure)
