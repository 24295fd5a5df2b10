"""Common-mode departures after the first code loads from power-up."""

import numpy as np

import pbmeas as meas

COLUMNS = ["cm1", "cm2", "vcm"]
NODES = {"n1": "cm1", "out": "cm2"}


def departure(time, values, start, stop):
    """Largest |values| over [start, stop], with its sign, the record taken as linear between samples."""
    if start < time[0] or stop > time[-1]:
        raise meas.MeasureError(f"record covers {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us, "
                                f"the window needs {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    points = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return float(points[np.argmax(np.abs(points))])


def loads():
    params = meas.read_params(meas.run_file("codeload_loads.dat"))
    first, second, window = (meas.param_values(params, name, 1)[0]
                             for name in ("first_load", "second_load", "window"))
    if window <= 0 or first <= 0:
        raise meas.MeasureError(f"first load {first:.4g} s and window {window:.4g} s must be positive")
    if second < first + window:
        raise meas.MeasureError(f"second load at {second * 1e6:.4g} us falls in the first load's window "
                                f"({first * 1e6:.4g} us + {window * 1e6:.4g} us)")
    return first, second, window


def departures(name, events, window):
    """Departure in mV of each node after each (label, time) in events."""
    time, data = meas.read_wrdata(meas.run_file(name), COLUMNS)
    figures = {}
    for label, start in events:
        for node, column in NODES.items():
            try:
                value = departure(time, data[column] - data["vcm"], start, start + window)
            except meas.MeasureError as error:
                raise meas.MeasureError(f"{name}, {label} load: {error}") from None
            figures[f"{node}_{label}_mv"] = 1e3 * value
    return figures


def measure():
    first, second, window = loads()

    # pins high through power-up
    figures = departures("codeload.dat", [("code0", first), ("code31", second)], window)
    figures["worst_mv"] = max(abs(value) for value in figures.values())

    # pins low through power-up, code 31 at the second load
    low = departures("codeload_low.dat", [("code31", second)], window)
    figures.update({f"low_{name}": value for name, value in low.items()})
    return figures


meas.run(measure)
