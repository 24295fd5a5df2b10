"""Measurements shared by the post scripts of the pleatbiquad testbenches."""

import math
import os
import re
import subprocess
import sys

import numpy as np

HALF_POWER_DB = 3.0103


class MeasureError(Exception):
    pass


# Run folder and output

def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a directory")
    return os.path.join(folder, name)


def plain(value):
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def note(text):
    print(f"{os.path.basename(sys.argv[0])}: {text}", file=sys.stderr)


def run(measure):
    """Print the figures that measure() returns, or one line on stderr and exit 1."""
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        note(str(error))
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {plain(value)}")


def ngspice(folder, deck, also=()):
    """Runs a deck in batch mode in its folder and returns its log, which is kept beside it.

    Fails on a non-zero exit, on a line that begins with error or fatal, and on a line holding any
    of the lower-case texts in also.
    """
    log = folder / f"{deck.stem}.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MeasureError("ngspice not found on PATH") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice exits with {done.returncode} on {deck.name}, see {log.name}")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or any(part in lowered for part in also):
            raise MeasureError(f"{deck.name}: {line.strip()}")
    return text


# Readers

def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value {token}")
    return value


def _text(path):
    label = os.path.basename(path)
    try:
        with open(path) as handle:
            return handle.readlines()
    except OSError as error:
        raise MeasureError(f"{label}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{label}: not a text file") from None


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of columns. A vector whose name appears in two
    adjacent columns is complex (real, imaginary). With names given, every one
    must be present and only those are returned.
    """
    label = os.path.basename(path)
    lines = [(number, line.split()) for number, line in enumerate(_text(path), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{label}: empty file")

    header = lines[0][1]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{label}: no vector names in the first line")
    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name in columns or name == header[0]:
            raise MeasureError(f"{label}: column {name} appears twice")
        columns[name] = (index, width)
        index += width
    if not columns:
        raise MeasureError(f"{label}: no vectors after the scale {header[0]}")

    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{label}: too short, {len(rows)} data rows")
    table = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"{label} line {number}: {len(fields)} fields, {len(header)} expected")
        table[row] = [_number(token, f"{label} line {number}") for token in fields]

    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{label}: {header[0]} runs backwards")

    wanted = list(columns) if names is None else list(names)
    data = {}
    for name in wanted:
        if name not in columns:
            raise MeasureError(f"{label}: no column {name} (has {', '.join(columns)})")
        start, width = columns[name]
        if width == 2:
            data[name] = table[:, start] + 1j * table[:, start + 1]
        else:
            data[name] = table[:, start]
    return scale, data


def read_params(path):
    """Read 'name value' lines into a dict of value lists (names may repeat)."""
    label = os.path.basename(path)
    lines = _text(path)
    params = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{label} line {number}: '{line.strip()}' is not 'name value'")
        params.setdefault(fields[0], []).append(_number(fields[1], f"{label} line {number}"))
    if not params:
        raise MeasureError(f"{label}: empty file")
    return params


def param_values(params, name, count):
    values = params.get(name, [])
    if len(values) != count:
        raise MeasureError(f"{len(values)} values of {name}, {count} expected")
    return values


def spice_number(text):
    """Parse a SPICE number with a scale suffix, such as 100n or 1.5meg."""
    factors = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?s?",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * factors.get(match.group(2), 1.0)


# Transient records

def _window(time, values, start):
    """Cut the record to [start, end], with a sample placed exactly at start."""
    if start < time[0]:
        raise MeasureError(f"record starts at {time[0]:.4g} s, the window needs {start:.4g} s")
    keep = time > start
    t = np.concatenate(([start], time[keep]))
    x = np.concatenate(([np.interp(start, time, values)], values[keep]))
    if len(t) < 2:
        raise MeasureError("no samples in the window")
    return t, x


def tone(time, values, freq, window, samples_per_period=20):
    """Complex amplitude c of the tone at freq, so the tone is Re(c exp(j 2 pi freq t)).

    The window is the last whole number of periods that fits in the last
    'window' seconds. The record is taken as piecewise linear between samples and
    integrated exactly, so a non-uniform time step needs no resampling.
    """
    periods = math.floor(window * freq * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"a {window:.4g} s window holds no period of {freq:.4g} Hz")
    span = periods / freq
    t, x = _window(time, values, time[-1] - span)

    step = np.diff(t)
    if step.max() > 1 / (freq * samples_per_period):
        raise MeasureError(f"time step {step.max():.3g} s is too coarse for {freq:.4g} Hz "
                           f"(at most {1 / (freq * samples_per_period):.3g} s)")

    omega = 2 * np.pi * freq
    theta = omega * step / 2
    mid = (t[1:] + t[:-1]) / 2
    mean = (x[1:] + x[:-1]) / 2
    rise = np.diff(x)

    # (sin - theta cos) / theta^2 cancels badly for small theta, so we take its series there
    small = theta < 1e-2
    safe = np.where(small, 1.0, theta)
    slope = np.where(small, theta / 3 - theta**3 / 30,
                     (np.sin(safe) - safe * np.cos(safe)) / safe**2)

    segments = np.exp(-1j * omega * mid) * step * (mean * np.sinc(theta / np.pi) - 0.5j * rise * slope)
    return 2 * segments.sum() / span


def hd3(time, values, freq, window, name="the record"):
    """HD3 in dBc of the tone at freq and the tone's peak-to-peak amplitude.

    Both tones are taken over the same span, the whole periods of freq in the last 'window'
    seconds, so the fundamental cannot leak into the third harmonic.
    """
    periods = math.floor(window * freq * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"a {window:.4g} s window holds no period of {freq:.4g} Hz")
    span = periods / freq
    first = abs(tone(time, values, freq, span))
    if first < 1e-6:
        raise MeasureError(f"no {freq / 1e6:g} MHz tone in {name}")
    third = abs(tone(time, values, 3 * freq, span))
    return float(db(third / first)), 2 * first


def tone_mask(time, vin, vout, tones_mhz=(1, 10, 30), window=1e-6, cutoff_hz=10e6):
    """Gain of each tone in dB and the largest departure from the Butterworth response (mask_db)."""
    figures = {}
    for mhz in tones_mhz:
        source = tone(time, vin, mhz * 1e6, window)
        if abs(source) < 1e-6:
            raise MeasureError(f"no {mhz} MHz tone in vin")
        output = tone(time, vout, mhz * 1e6, window)
        figures[f"g{mhz}_db"] = float(db(output / source))

    departures = [abs(figures[f"g{mhz}_db"] - butterworth_db(mhz * 1e6, cutoff_hz)) for mhz in tones_mhz]
    return {"mask_db": float(max(departures)), **figures}


def window_mean(time, values, window):
    """Time average over the last 'window' seconds."""
    t, x = _window(time, values, time[-1] - window)
    return float(np.sum(np.diff(t) * (x[1:] + x[:-1]) / 2) / (t[-1] - t[0]))


# Frequency sweeps

def _check_sweep(freq):
    if len(freq) < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency sweep is not positive and increasing")


def db(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError("zero magnitude, no dB value")
    return 20 * np.log10(magnitude)


def butterworth_db(freq, cutoff_hz):
    """Second-order Butterworth lowpass, 0 dB passband."""
    return -10 * np.log10(1 + (np.asarray(freq) / cutoff_hz) ** 4)


def phase_deg(values):
    """Phase in degrees, unwrapped from the first point, which lies in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(values)))


def at_frequency(freq, values, point):
    """Linear interpolation against log frequency. Fails outside the sweep."""
    _check_sweep(freq)
    if not freq[0] <= point <= freq[-1]:
        raise MeasureError(f"{point:.4g} Hz is outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(np.log10(point), np.log10(freq), values))


def _crossing(freq, level, index):
    """Log frequency where level (a dB curve) passes 0 between index and index+1."""
    logf = np.log10(freq)
    fraction = level[index] / (level[index] - level[index + 1])
    return logf[index] + fraction * (logf[index + 1] - logf[index])


def _quadratic_crossing(freq, level, index):
    """Like _crossing, from the parabola through three neighbouring points in log frequency.

    Its error falls as the cube of the point spacing, so 100 points a decade place a Butterworth
    cutoff within 1e-6, where the straight line between two points is 1e-4 off.
    """
    first = index if index + 2 < len(level) else index - 1
    if first < 0:
        return _crossing(freq, level, index)
    x = np.log10(freq[first:first + 3])
    a, b, c = np.polyfit(x - x[1], level[first:first + 3], 2)
    # np.roots drops a zero leading coefficient, so a straight line gives its one root
    roots = np.roots([a, b, c]) + x[1]
    low, high = math.log10(freq[index]), math.log10(freq[index + 1])
    inside = [root.real for root in roots if abs(root.imag) < 1e-12 and low <= root.real <= high]
    if len(inside) != 1:
        return _crossing(freq, level, index)
    return inside[0]


def cutoff(freq, response):
    """First frequency where |response| falls 3.0103 dB below its value at the lowest frequency."""
    _check_sweep(freq)
    level = db(response) - db(response[:1])[0] + HALF_POWER_DB
    below = np.nonzero(level <= 0)[0]
    if len(below) == 0:
        raise MeasureError(f"no -3 dB point below {freq[-1]:.4g} Hz")
    return 10 ** _quadratic_crossing(freq, level, below[0] - 1)


def code_cutoffs(paths, column="h"):
    """Cutoff of each trim code's response, with the files given in code order."""
    table = []
    for code, path in enumerate(paths):
        freq, data = read_wrdata(path, [column])
        try:
            table.append(cutoff(freq, data[column]))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    return np.array(table)


def largest_step_pct(cutoffs):
    """Largest fc(k) / fc(k+1) - 1 over neighbouring codes, in %."""
    cutoffs = np.asarray(cutoffs, dtype=float)
    return float(100 * (cutoffs[:-1] / cutoffs[1:] - 1).max())


def peaking_db(response):
    level = db(response)
    return max(0.0, float(level.max() - level[0]))


def loop_margin(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain T.

    Returns (fu, pm_deg, positive) where positive flags a loop whose phase at
    the lowest frequency lies outside (-90, 90), reported with pm = 0.
    """
    _check_sweep(freq)
    level = db(loop)
    above = level >= 0
    if not above.any():
        raise MeasureError("|T| is below 1 at every frequency")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError(f"|T| does not fall through 1 below {freq[-1]:.4g} Hz")

    index = falls[0]
    log_fu = _crossing(freq, level, index)
    fu = 10 ** log_fu
    phase = phase_deg(loop)
    positive = not -90 < phase[0] < 90
    if positive:
        return fu, 0.0, True
    logf = np.log10(freq)
    phase_fu = np.interp(log_fu, logf[index:index + 2], phase[index:index + 2])
    return fu, 180 + float(phase_fu), False


def loop_margins(path, cases):
    """Phase margin and unity-gain frequency of each loop in a wrdata file, and the worst margin.

    cases maps each column to the name its figures take (pm<name>_deg, fu<name>_mhz).
    """
    freq, data = read_wrdata(path, list(cases))
    margins, unity = {}, {}
    for column, case in cases.items():
        try:
            fu, margin, positive = loop_margin(freq, data[column])
        except MeasureError as error:
            raise MeasureError(f"{column}: {error}") from None
        if positive:
            note(f"{column} is positive feedback at the lowest frequency, its margin reads 0")
        margins[f"pm{case}_deg"] = margin
        unity[f"fu{case}_mhz"] = fu / 1e6

    return {"pm_deg": min(margins.values()), **margins, **unity}


# Start-up

def ramp_end():
    """End of the run's supply ramp in seconds, from signoff's SIGNOFF_RAMP."""
    ramp = os.environ.get("SIGNOFF_RAMP")
    if not ramp:
        raise MeasureError("SIGNOFF_RAMP is not set")
    value = spice_number(ramp)
    if value <= 0:
        raise MeasureError(f"ramp {ramp} is not positive")
    return value


def settle_time(time, data, ramp_end, hold=20e-6, cm_tolerance=0.03, bias_floor=0.25,
                bias_spread=0.05, idd_tolerance=0.02):
    """Time after ramp_end from which every sample up to (end - hold) meets the settled rules.

    data holds cm1, cm2, vcm, b1..b4 and idd. Returns (seconds, None) once
    settled, or (None, reason) when the record never settles.
    """
    stop = time[-1] - hold
    if stop < ramp_end:
        raise MeasureError(f"record ends at {time[-1] * 1e6:.4g} us, before ramp end + "
                           f"{hold * 1e6:.4g} us")
    checked = (time >= ramp_end) & (time <= stop)
    if not checked.any():
        raise MeasureError(f"no sample between ramp end and {hold * 1e6:.4g} us before the end")
    t = time[checked]
    part = {name: values[checked] for name, values in data.items()}

    vcm = part["vcm"]
    common_mode = (np.abs(part["cm1"] - vcm) <= cm_tolerance) & (np.abs(part["cm2"] - vcm) <= cm_tolerance)

    bias = np.vstack([part[f"b{k}"] for k in range(1, 5)])
    bias_alive = bias.min(axis=0) >= bias_floor
    bias_match = np.ptp(bias, axis=0) <= bias_spread * bias.mean(axis=0)

    later = np.interp(t + hold, time, data["idd"])
    current = np.abs(part["idd"] - later) <= idd_tolerance * later

    rules = {"common mode": common_mode, "bias level": bias_alive,
             "bias spread": bias_match, "supply current": current}
    settled = np.logical_and.reduce(list(rules.values()))
    if settled.all():
        return 0.0, None
    last = np.nonzero(~settled)[0][-1]
    if last == len(t) - 1:
        broken = ", ".join(name for name, good in rules.items() if not good[last])
        return None, f"not settled at {t[last] * 1e6:.4g} us ({broken})"
    return float(t[last + 1] - ramp_end), None
