"""Values of the behavioural model from block simulations of pb_gm and the trim banks."""

import math

import numpy as np

import pbmeas as meas
from pbmeas import MeasureError

# characterisation frequency and the model cell's fixed far pole
FIT_HZ = 10e6
POLE_HZ = 1e9

# codes that the bank is read at
TOP_CODE = 31

# The knee of the current curve is fitted where the cell's current stays below this share of its
# plateau, so the model's curvature matches the cell's at the filter's signal levels.
FIT_SHARE = 0.75

# largest departure of the fitted curve from the cell's below the fitting share, of the plateau
FIT_TOLERANCE = 0.01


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


def curve(vd, gain, plateau, cubic, quintic):
    """Differential current of the model cell at a DC input vd."""
    u = gain * np.asarray(vd, dtype=float) / plateau
    return plateau * np.tanh(u * (1 + u * u * (cubic + quintic * u * u)))


def current_curve(vd, current, flat_share=0.05):
    """Plateau and knee of the model cell's current curve, fitted to a DC sweep of the differential input.

    Both ends of the sweep must lie on the plateau, with a slope below flat_share of the slope at
    zero. Below the fitting share of the plateau, atanh(current / plateau) is fitted by least
    squares with odd terms in vd up to the fifth, each point weighted by the slope of the tanh there
    so that the fit weighs currents rather than arguments. The linear term gives the DC slope, and
    the others the cubic and quintic terms of the argument u (1 + cubic u^2 + quintic u^4), with
    u = G vd / plateau. Returns the plateau, both terms, the DC slope and the largest departure of
    the fitted curve from the cell's over the whole sweep, in % of the plateau.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vd) < 21 or len(current) != len(vd):
        raise MeasureError(f"DC sweep has {len(vd)} points and {len(current)} currents, 21 or more expected")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise MeasureError("DC sweep holds a value that is not a number")
    if np.any(np.diff(vd) <= 0):
        raise MeasureError("DC sweep is not increasing")
    if not vd[0] < 0 < vd[-1]:
        raise MeasureError(f"DC sweep {vd[0]:.3g} to {vd[-1]:.3g} V does not pass through zero")
    if not (current[0] < 0 < current[-1]):
        raise MeasureError("the DC current does not rise with the differential input")

    slope = float(np.interp(0.0, vd, np.gradient(current, vd)))
    if slope <= 0:
        raise MeasureError(f"slope at zero is {slope:.4g} S")
    edge = max(2, len(vd) // 20)
    for name, part in (("low", slice(0, edge)), ("high", slice(-edge, None))):
        end_slope = (current[part][-1] - current[part][0]) / (vd[part][-1] - vd[part][0])
        if abs(end_slope) > flat_share * slope:
            raise MeasureError(f"the sweep's {name} end is short of the plateau "
                               f"(slope {end_slope:.3g} S against {slope:.3g} S at zero)")
    plateau = float(np.max(np.abs(current)))

    inside = np.abs(current) <= FIT_SHARE * plateau
    if np.count_nonzero(inside) < 5:
        raise MeasureError("fewer than 5 points below the fitting share of the plateau")
    x = vd[inside]
    share = current[inside] / plateau
    weight = 1 - share ** 2
    terms = np.column_stack([x, x ** 3, x ** 5]) * weight[:, None]
    (linear, third, fifth), *_ = np.linalg.lstsq(terms, np.arctanh(share) * weight, rcond=None)
    if linear <= 0:
        raise MeasureError(f"the fit gives a DC slope of {linear * plateau:.4g} S")
    gain = float(linear * plateau)
    cubic, quintic = float(third / linear ** 3), float(fifth / linear ** 5)
    if cubic < 0 or quintic < 0:
        raise MeasureError(f"the fit gives cubic {cubic:.4g} and quintic {quintic:.4g}; a negative term "
                           f"folds the model's curve back")

    departure = np.abs(curve(vd, gain, plateau, cubic, quintic) - current) / plateau
    if departure[inside].max() > FIT_TOLERANCE:
        raise MeasureError(f"the fitted curve departs from the cell's by {100 * departure[inside].max():.3g}% "
                           f"of the plateau below the fitting share")
    return {"plateau": plateau, "cubic": cubic, "quintic": quintic, "g_dc": gain,
            "curve_err_pct": 100 * float(departure.max())}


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


# Elements that must be positive, the curve's terms that may be zero, and the one that may take
# either sign
POSITIVE = ["g", "plateau", "go", "co", "ci", "k", "c0_n1", "cu_n1", "ron_n1", "c0_n2", "cu_n2",
            "ron_n2", "idd"]
NON_NEGATIVE = ["cubic", "quintic"]


def check_values(values):
    missing = [name for name in POSITIVE + NON_NEGATIVE + ["tau", "fp"] if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    negative = [f"{name} = {values[name]:.4g}" for name in POSITIVE if values[name] <= 0]
    negative += [f"{name} = {values[name]:.4g}" for name in NON_NEGATIVE if values[name] < 0]
    if negative:
        raise MeasureError(f"characterisation gives a negative or zero element: {', '.join(negative)}")


def worst_error(errors):
    """The signed error of largest magnitude, and its index. Ties go to the first."""
    if len(errors) == 0:
        raise MeasureError("no errors to compare")
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index
