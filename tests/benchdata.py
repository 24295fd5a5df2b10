"""Writers for synthetic run folders in the ngspice wrdata and 'name value' formats."""

import math

import numpy as np


def write_wrdata(path, scale_name, scale, columns):
    names = [scale_name]
    blocks = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks += [values.real, values.imag]
        else:
            names.append(name)
            blocks.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in np.column_stack(blocks):
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def write_params(path, pairs):
    with open(path, "w") as handle:
        for name, value in pairs:
            handle.write(f"{name} {value:.6e}\n")


def one_pole(freq, gain, pole):
    return gain / (1 + 1j * np.asarray(freq) / pole)


def two_pole(freq, gain, first, second):
    return one_pole(freq, gain, first) * one_pole(freq, 1.0, second)


def two_pole_margin(gain, first, second):
    """Unity-gain frequency and phase margin of two_pole, from |T|^2 = 1 solved in f^2."""
    a, b = first**2, second**2
    linear = 1 / a + 1 / b
    fu = math.sqrt((-linear + math.sqrt(linear**2 - 4 * (1 - gain**2) / (a * b))) * a * b / 2)
    return fu, 180 - math.degrees(math.atan(fu / first) + math.atan(fu / second))


def biquad(freq, cutoff, q=1 / np.sqrt(2), gain=1.0):
    x = 1j * np.asarray(freq) / cutoff
    return gain / (1 + x / q + x**2)


def log_sweep(start=1e4, stop=1e9, per_decade=50):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)
