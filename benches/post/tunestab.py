"""Phase margins of the tuner's loops: the string amplifier and the master's common mode."""

import pbmeas as meas

CASES = {"amp": "_amp", "master_cm": "_master"}


def measure():
    return meas.loop_margins(meas.run_file("tunestab.dat"), CASES)


meas.run(measure)
