"""Values of the behavioural model from block simulations of pb_gm and pb_capbank."""

import math
import re

import numpy as np

import pbmeas as meas
from pbmeas import MeasureError

# characterisation frequency and the model cell's fixed far pole
FIT_HZ = 10e6
POLE_HZ = 1e9

# codes that the bank is read at
TOP_CODE = 31

# The tanh is fitted where the cell's current stays below this share of its plateau, so the
# model's curvature matches the cell's at the filter's signal levels.
FIT_SHARE = 0.75


def at_frequency_complex(freq, values, point):
    return complex(meas.at_frequency(freq, np.real(values), point),
                   meas.at_frequency(freq, np.imag(values), point))


def tau_for_lag(lag_deg, fit_hz=FIT_HZ, pole_hz=POLE_HZ):
    """Signed tau that gives (1 + s tau) / (1 + s / wp) the cell's lag at fit_hz."""
    omega = 2 * math.pi * fit_hz
    return math.tan(math.atan(fit_hz / pole_hz) - math.radians(lag_deg)) / omega


def transconductance(freq, g, fit_hz=FIT_HZ, pole_hz=POLE_HZ):
    """G, tau and the lag at fit_hz from the short-circuit transconductance g(f).

    The lag is taken against the phase at the lowest frequency, so the sweep must start well
    below the band. G is the low-frequency gain of the model whose response meets |g| at fit_hz.
    """
    phase = meas.phase_deg(g)
    if not -90 < phase[0] < 90:
        raise MeasureError(f"g is inverting at {freq[0]:.4g} Hz (phase {phase[0]:.1f} deg)")
    lag = -(meas.at_frequency(freq, phase, fit_hz) - phase[0])
    tau = tau_for_lag(lag, fit_hz, pole_hz)
    omega = 2 * math.pi * fit_hz
    magnitude = meas.at_frequency(freq, np.abs(g), fit_hz)
    gain = magnitude * math.hypot(1, fit_hz / pole_hz) / math.hypot(1, omega * tau)
    return {"g": gain, "tau": tau, "lag_deg": lag}


def capacitance(freq, admittance, fit_hz=FIT_HZ):
    return at_frequency_complex(freq, admittance, fit_hz).imag / (2 * math.pi * fit_hz)


def output_admittance(freq, yout, fit_hz=FIT_HZ):
    """Per-side conductance and capacitance from a purely differential drive."""
    value = at_frequency_complex(freq, yout, fit_hz)
    return {"go": value.real, "co": value.imag / (2 * math.pi * fit_hz)}


def common_mode_conductance(freq, ycm, highest_hz=10e3):
    """K from the common-mode admittance at the lowest frequency of the sweep."""
    if freq[0] > highest_hz:
        raise MeasureError(f"common-mode sweep starts at {freq[0]:.4g} Hz, above {highest_hz:.4g} Hz")
    return float(np.real(ycm[0]))


def _golden_minimum(function, low, high, steps=100):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def current_limit(vd, current, flat_share=0.05):
    """Tanh limit I_max fitted to a DC sweep of the differential input.

    The slope at zero is taken from the sweep itself. Both ends must lie on the plateau, with a
    slope below flat_share of the slope at zero. Returns the fitted limit and the plateau.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vd) < 21 or np.any(np.diff(vd) <= 0):
        raise MeasureError("DC sweep is not increasing or has fewer than 21 points")
    if not vd[0] < 0 < vd[-1]:
        raise MeasureError(f"DC sweep {vd[0]:.3g} to {vd[-1]:.3g} V does not pass through zero")
    if not (current[0] < 0 < current[-1]):
        raise MeasureError("the DC current does not rise with the differential input")

    slope = np.gradient(current, vd)
    gain = float(np.interp(0.0, vd, slope))
    if gain <= 0:
        raise MeasureError(f"slope at zero is {gain:.4g} S")
    edge = max(2, len(vd) // 20)
    for name, part in (("low", slice(0, edge)), ("high", slice(-edge, None))):
        end_slope = (current[part][-1] - current[part][0]) / (vd[part][-1] - vd[part][0])
        if abs(end_slope) > flat_share * gain:
            raise MeasureError(f"the sweep's {name} end is short of the plateau "
                               f"(slope {end_slope:.3g} S against {gain:.3g} S at zero)")
    plateau = float(np.max(np.abs(current)))

    inside = np.abs(current) <= FIT_SHARE * plateau
    if np.count_nonzero(inside) < 5:
        raise MeasureError("fewer than 5 points below the fitting share of the plateau")
    x, y = vd[inside], current[inside]

    def error(log_limit):
        limit = math.exp(log_limit)
        return float(np.sum((y - limit * np.tanh(gain * x / limit)) ** 2))

    limit = math.exp(_golden_minimum(error, math.log(0.3 * plateau), math.log(30 * plateau)))
    if not 0.31 * plateau < limit < 29 * plateau:
        raise MeasureError(f"tanh limit {limit:.4g} A sits at the edge of its search")
    return {"imax": limit, "plateau": plateau, "g_dc": gain}


def bank(freq, y_low, y_top, top_code=TOP_CODE, fit_hz=FIT_HZ):
    """C_0, C_u and the unit switch's on resistance from one side's admittance at codes 0 and top_code."""
    low = at_frequency_complex(freq, y_low, fit_hz)
    step = at_frequency_complex(freq, y_top, fit_hz) - low
    if step == 0:
        raise MeasureError("codes 0 and 31 give the same admittance")
    impedance = 1 / step
    omega = 2 * math.pi * fit_hz
    return {
        "c0": low.imag / omega,
        "cu": -1 / (top_code * omega * impedance.imag),
        "ron": top_code * impedance.real,
    }


# Elements that must be positive, and the one that may take either sign
POSITIVE = ["g", "imax", "go", "co", "ci", "k", "c0_n1", "cu_n1", "ron_n1", "c0_n2", "cu_n2",
            "ron_n2", "idd"]


def check_values(values):
    missing = [name for name in POSITIVE + ["tau", "fp"] if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    negative = [f"{name} = {values[name]:.4g}" for name in POSITIVE if values[name] <= 0]
    if negative:
        raise MeasureError(f"characterisation gives a non-positive element: {', '.join(negative)}")


def bank_sizes(netlist, instance):
    """Parameter text of one pb_capbank instance in pb_lpf_open, such as 'cw=11.69 cl=11.69 ...'."""
    pattern = re.compile(rf"^{instance}\s+(?:\S+\s+){{8}}pb_capbank((?:\s+\w+=\S+)+)\s*$",
                         re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} pb_capbank lines named {instance}, one expected")
    return found[0].strip()


def worst_error(errors):
    """The signed error of largest magnitude, and its index. Ties go to the first."""
    if len(errors) == 0:
        raise MeasureError("no errors to compare")
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index
