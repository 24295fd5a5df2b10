"""Output offset and the smallest folding-branch current."""

import pbmeas as meas


def measure():
    params = meas.read_params(meas.run_file("offset.dat"))
    vos = meas.param_values(params, "vos", 1)[0]
    branches = meas.param_values(params, "ibranch", 8)
    return {"vos_mv": 1000 * vos, "ifold_min_ua": 1e6 * min(branches)}


meas.run(measure)
