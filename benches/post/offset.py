"""Output offset and the smallest folding-branch current, from each cell's supply current."""

import pbmeas as meas

CELLS = 4


def branches(supply, reference, ratio):
    """Per-side folding branch of each cell: (I(vdd) - ratio ib) / 2."""
    values = []
    for cell, (current, ib) in enumerate(zip(supply, reference), start=1):
        if current <= 0 or ib <= 0:
            raise meas.MeasureError(f"cell {cell}: supply {current:.4g} A and reference {ib:.4g} A "
                                    f"must both be positive")
        values.append((current - ratio * ib) / 2)
    return values


def measure():
    params = meas.read_params(meas.run_file("offset.dat"))
    vos = meas.param_values(params, "vos", 1)[0]
    ratio = meas.param_values(params, "ratio", 1)[0]
    if ratio <= 0:
        raise meas.MeasureError(f"ratio {ratio} is not positive")
    supply = meas.param_values(params, "supply", CELLS)
    reference = meas.param_values(params, "reference", CELLS)
    per_cell = branches(supply, reference, ratio)
    figures = {"vos_mv": 1000 * vos, "ifold_min_ua": 1e6 * min(per_cell)}
    for cell, value in enumerate(per_cell, start=1):
        figures[f"ifold{cell}_ua"] = 1e6 * value
    return figures


meas.run(measure)
