"""Cutoff after trim at the run's conditions, and its drift from 27 C with the code held."""

import pbmeas as meas


def measure():
    freq, run = meas.read_wrdata(meas.run_file("tune_run.dat"), ["h"])
    freq_ref, ref = meas.read_wrdata(meas.run_file("tune_ref.dat"), ["h"])
    code = meas.param_values(meas.read_params(meas.run_file("tune.par")), "code", 1)[0]
    if code != int(code) or not 0 <= code <= 31:
        raise meas.MeasureError(f"code {code} is not a 5-bit code")

    fc = meas.cutoff(freq, run["h"])
    fc_ref = meas.cutoff(freq_ref, ref["h"])
    return {
        "fc_mhz": fc / 1e6,
        "drift_pct": 100 * (fc / fc_ref - 1),
        "gain_db": meas.at_frequency(freq, meas.db(run["h"]), 1e6),
        "peaking_db": meas.peaking_db(run["h"]),
        "code": code,
    }


meas.run(measure)
