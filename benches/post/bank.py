"""Each bank's capacitance per code and side at 10 MHz, and its largest departure from a straight line."""

import numpy as np

import pbmeas as meas

FREQ = 10e6
CODES = 32
BANKS = (1, 2)
SIDES = ("p", "n")


def capacitances(side, columns):
    """One side's capacitance of each bank at every code, from the imaginary part of its admittance."""
    values = {column: [] for column in columns}
    for code in range(CODES):
        freq, data = meas.read_wrdata(meas.run_file(f"bank_{code}_{side}.dat"), columns)
        for column in columns:
            values[column].append(meas.at_frequency(freq, data[column].imag / (2 * np.pi * freq), FREQ))
    return {column: np.array(cap) for column, cap in values.items()}


def linearity(cap):
    """Largest departure from the line through codes 0 and 31, in steps, with C0 and the step."""
    cap = np.asarray(cap, dtype=float)
    if np.any(cap <= 0):
        raise meas.MeasureError(f"capacitance {cap.min():.4g} F is not positive")
    step = (cap[-1] - cap[0]) / (len(cap) - 1)
    if step <= 0:
        raise meas.MeasureError(f"capacitance falls from code 0 to code {len(cap) - 1}")
    line = cap[0] + step * np.arange(len(cap))
    return float(np.max(np.abs(cap - line)) / step), float(cap[0]), float(step)


def measure():
    columns = [f"y{bank}" for bank in BANKS]
    caps = {side: capacitances(side, columns) for side in SIDES}
    figures = {}
    for bank in BANKS:
        halves = {}
        for side in SIDES:
            try:
                inl, c0, step = linearity(caps[side][f"y{bank}"])
            except meas.MeasureError as error:
                raise meas.MeasureError(f"bank {bank}, {side} side: {error}") from None
            halves[f"inl{bank}{side}_step"] = inl
            halves[f"c0_{bank}{side}_pf"] = c0 * 1e12
            halves[f"step{bank}{side}_ff"] = step * 1e15

        # the row reads the worse half
        figures[f"inl{bank}_step"] = max(halves[f"inl{bank}{side}_step"] for side in SIDES)
        figures.update(halves)
    return figures


if __name__ == "__main__":
    meas.run(measure)
