"""Comparator offset from a coarse and a fine staircase of strobed decisions, the decision delay at 1 mV overdrive and the kick on its inputs."""

import numpy as np

import pbmeas as meas

COLUMNS = ["v(strobe)", "v(dec)", "vin"]
INPUTS = ["vo", "vt"]

# overdrive of the delay strobes, nominal and the band accepted around it
OVERDRIVE = 1e-3
OVERDRIVE_BAND = (0.75e-3, 1.25e-3)

# fine staircase's step, the largest step accepted at the offset, and the slack on its span
FINE_STEP = 0.25e-3
FINE_STEP_MAX = 0.3e-3
SPAN_SLACK = 0.05e-3


def crossings(time, values, level, rising):
    """Times where values pass level upwards (rising) or downwards, linear between samples."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobes(time, strobe):
    """Each strobe as (10% rise, 50% rise, 50% fall) times, with the strobe's high level.

    The input is read at the last 10% crossing before each 50% rise, before the tail conducts.
    A 10% crossing with no 50% rise after it (a glitch while the supply ramps) is no strobe.
    """
    low, high = float(strobe.min()), float(strobe.max())
    if high - low < 1.0:
        raise meas.MeasureError(f"strobe swings {high - low:.3g} V, no strobe in the record")
    starts = crossings(time, strobe, low + 0.1 * (high - low), True)
    rise = crossings(time, strobe, low + 0.5 * (high - low), True)
    fall = crossings(time, strobe, low + 0.5 * (high - low), False)
    if len(rise) == 0:
        raise meas.MeasureError("no rising strobe")
    if len(fall) != len(rise) or np.any(fall <= rise) or np.any(rise[1:] <= fall[:-1]):
        raise meas.MeasureError(f"{len(rise)} rising and {len(fall)} falling strobe edges do not pair up")
    start = np.array([starts[starts <= edge].max(initial=-np.inf) for edge in rise])
    if np.any(start < np.concatenate(([time[0]], fall[:-1]))):
        raise meas.MeasureError("a strobe rises with no 10% crossing of its own")
    return start, rise, fall, high


def logic(value, high, what):
    if value < 0.2 * high:
        return 0
    if value > 0.8 * high:
        return 1
    raise meas.MeasureError(f"{what}: dec at {value:.3g} V is no logic level")


def decisions(name):
    """Input, decision and decision edge of every strobe in a record.

    A decision is dec at the end of the strobe, and it must still stand just before the next
    strobe (or at the end of the record), so the latch holds through strobe low.
    """
    time, data = meas.read_wrdata(meas.run_file(name), COLUMNS)
    dec, vin = data["v(dec)"], data["vin"]
    start, rise, fall, high = strobes(time, data["v(strobe)"])
    ends = np.append(start[1:], time[-1])
    if ends[-1] <= fall[-1]:
        raise meas.MeasureError(f"{name}: the record ends before the last strobe falls")

    inputs = np.interp(start, time, vin)
    made = np.interp(fall - 0.02 * (fall - rise), time, dec)
    held = np.interp(ends - 0.02 * (ends - fall), time, dec)
    before = np.interp(start, time, dec)
    result = []
    for number, (value, kept, previous) in enumerate(zip(made, held, before), start=1):
        decision = logic(value, high, f"{name}, strobe {number}")
        if logic(kept, high, f"{name}, strobe {number} held") != decision:
            raise meas.MeasureError(f"{name}, strobe {number}: the decision was lost before the next strobe")
        result.append((decision, logic(previous, high, f"{name}, before strobe {number}")))
    return time, dec, inputs, rise, high, result


def bracket(inputs, outcomes):
    """Last input decided 0 and first input decided 1, on a rising staircase."""
    if len(inputs) < 3 or np.any(np.diff(inputs) <= 0):
        raise meas.MeasureError("the staircase's inputs do not rise from strobe to strobe")
    outcomes = np.asarray(outcomes)
    if not outcomes.any():
        raise meas.MeasureError(f"every decision is 0 up to {1e3 * inputs[-1]:.3g} mV, "
                                f"the offset lies above the staircase")
    if outcomes.all():
        raise meas.MeasureError(f"every decision is 1 down to {1e3 * inputs[0]:.3g} mV, "
                                f"the offset lies below the staircase")
    first_one = int(np.argmax(outcomes))
    last_zero = len(outcomes) - 1 - int(np.argmax(outcomes[::-1] == 0))
    if outcomes[0] == 1 and outcomes[-1] == 0:
        raise meas.MeasureError("dec falls as V_o - V_t rises: the comparator's sign is swapped")
    if last_zero != first_one - 1:
        raise meas.MeasureError(f"decisions are not monotonic between {1e3 * inputs[min(first_one, last_zero)]:.3g} "
                                f"and {1e3 * inputs[max(first_one, last_zero)]:.3g} mV")
    return inputs[last_zero], inputs[first_one]


def offset(coarse, inputs, outcomes):
    """Midpoint of the fine staircase's step from 0 to 1. Its span must cover the coarse step."""
    low, high = coarse
    if inputs[0] > low + SPAN_SLACK or inputs[-1] < high - SPAN_SLACK:
        raise meas.MeasureError(f"the fine staircase spans {1e3 * inputs[0]:.4g} to {1e3 * inputs[-1]:.4g} mV, "
                                f"short of the coarse step from {1e3 * low:.4g} to {1e3 * high:.4g} mV")
    low, high = bracket(inputs, outcomes)
    if high - low > FINE_STEP_MAX:
        raise meas.MeasureError(f"the fine staircase steps {1e3 * (high - low):.3g} mV at the offset, "
                                f"{1e3 * FINE_STEP:g} mV expected")
    return (low + high) / 2


def staircase(name):
    """Input and decision of every strobe of a staircase record."""
    _, _, inputs, _, _, result = decisions(name)
    return inputs, [decision for decision, _ in result]


def delay(time, dec, inputs, rise, high, result, threshold):
    """Longest strobe-to-dec time (50% to 50%) over the strobes that change dec."""
    delays = {0: [], 1: []}
    for number, (value, edge, (decision, previous)) in enumerate(zip(inputs, rise, result), start=1):
        overdrive = value - threshold
        if not OVERDRIVE_BAND[0] <= abs(overdrive) <= OVERDRIVE_BAND[1]:
            raise meas.MeasureError(f"strobe {number}: overdrive {1e3 * overdrive:.3g} mV, "
                                    f"{1e3 * OVERDRIVE:g} mV each way expected")
        if decision != int(overdrive > 0):
            raise meas.MeasureError(f"strobe {number}: decided {decision} at {1e3 * overdrive:+.3g} mV of overdrive")
        if decision == previous:
            continue
        after = time >= edge
        edges = crossings(time[after], dec[after], 0.5 * high, rising=decision == 1)
        if len(edges) == 0:
            raise meas.MeasureError(f"strobe {number}: dec does not cross {0.5 * high:.3g} V")
        delays[decision].append(edges[0] - edge)
    if not delays[0] or not delays[1]:
        raise meas.MeasureError("the delay strobes need dec to rise and to fall at least once")
    return max(max(delays[0]), max(delays[1]))


def kick(name):
    """Largest departure of V_o and of V_t from their levels at a strobe's start, up to its fall."""
    time, data = meas.read_wrdata(meas.run_file(name), COLUMNS + INPUTS)
    start, _, fall, _ = strobes(time, data["v(strobe)"])
    largest = 0.0
    for begin, end in zip(start, fall):
        window = (time >= begin) & (time <= end)
        for column in INPUTS:
            level = np.interp(begin, time, data[column])
            largest = max(largest, float(np.abs(data[column][window] - level).max(initial=0.0)))
    return largest


def measure():
    coarse = bracket(*staircase("cmpcoarse.dat"))
    threshold = offset(coarse, *staircase("cmpstair.dat"))
    longest = delay(*decisions("cmpdelay.dat"), threshold)
    return {"offset_mv": 1e3 * threshold, "delay_ns": 1e9 * longest, "kick_uv": 1e6 * kick("cmpdelay.dat")}


if __name__ == "__main__":
    meas.run(measure)
