"""Settling time of the bias cell's five outputs and its supply current after the supply ramp, and
the settled output currents against the operating point's."""

import numpy as np

import pbmeas as meas

NEVER_US = 1000
OUTPUTS = ["i1", "i2", "i3", "i4", "i5"]


def settle_time(time, data, ramp_end, hold=2e-6, floor=5e-6, spread=0.05, drift=0.05, idd_tolerance=0.02):
    """Time after ramp_end from which every sample to the end meets the settled rules.

    data holds the output currents i1..i5 (i5 from ibt) and the supply current idd, in A. Final
    values are the last samples. A state reached less than hold before the end is not taken as settled.
    Returns (seconds, None) once settled, or (None, reason) when the record never settles.
    """
    stop = time[-1] - hold
    if stop < ramp_end:
        raise meas.MeasureError(f"record ends at {time[-1] * 1e6:.4g} us, before ramp end + "
                                f"{hold * 1e6:.4g} us")
    checked = time >= ramp_end
    t = time[checked]
    if t[0] > stop:
        raise meas.MeasureError(f"no sample between ramp end and {hold * 1e6:.4g} us before the end")

    outputs = np.vstack([data[name][checked] for name in OUTPUTS])
    final = outputs[:, -1:]
    mean = outputs.mean(axis=0)
    idd = data["idd"][checked]

    rules = {
        "output level": outputs.min(axis=0) >= floor,
        "output spread": np.all(np.abs(outputs - mean) <= spread * mean, axis=0),
        "output drift": np.all(np.abs(outputs - final) <= drift * np.abs(final), axis=0),
        "supply current": np.abs(idd - idd[-1]) <= idd_tolerance * abs(idd[-1]),
    }
    settled = np.logical_and.reduce(list(rules.values()))
    if settled.all():
        return 0.0, None
    last = np.nonzero(~settled)[0][-1]
    broken = ", ".join(name for name, good in rules.items() if not good[last])
    if last == len(t) - 1 or t[last + 1] > stop:
        return None, f"not settled at {t[last] * 1e6:.4g} us ({broken})"
    return float(t[last + 1] - ramp_end), None


def operating_point(path, floor=5e-6):
    """Output currents of the operating point, in A, each at least floor.

    A failed operating point falls back to a transient one, which can leave the cell off.
    """
    params = meas.read_params(path)
    currents = {name: meas.param_values(params, name, 1)[0] for name in OUTPUTS}
    off = [f"{name} = {1e6 * value:.4g} uA" for name, value in currents.items() if value < floor]
    if off:
        raise meas.MeasureError(f"operating point has the cell off ({', '.join(off)}, "
                                f"floor {1e6 * floor:.4g} uA)")
    return currents


def settled_error(final, reference):
    """Departure of each settled output current from the operating point's, in %, and the
    largest magnitude of the five."""
    errors = {name: 100 * (final[name] / reference[name] - 1) for name in OUTPUTS}
    return max(abs(value) for value in errors.values()), errors


def measure():
    ramp_end = meas.ramp_end()

    reference = operating_point(meas.run_file("biasstart_op.dat"))
    time, data = meas.read_wrdata(meas.run_file("biasstart.dat"), OUTPUTS + ["idd"])
    settle, reason = settle_time(time, data, ramp_end)
    final = {name: float(data[name][-1]) for name in OUTPUTS}
    worst, errors = settled_error(final, reference)
    figures = {"ib_ua": 1e6 * float(np.mean(list(final.values()))),
               "idd_ua": 1e6 * float(data["idd"][-1]),
               "ib_op_ua": 1e6 * float(np.mean(list(reference.values()))),
               "settled_error_pct": worst,
               **{f"settled_error{name[1:]}_pct": value for name, value in errors.items()}}
    if settle is None:
        # The record is about 12 us long, so this reads as never settled
        meas.note(f"{reason}, settle_us = {NEVER_US}")
        return {"settle_us": NEVER_US, **figures}
    return {"settle_us": settle * 1e6, **figures}

meas.run(measure)
