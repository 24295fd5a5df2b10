"""Phase margins of the common-mode loops: node 1, node 2, and node 2 without the ADC load."""

import pbmeas as meas

CASES = {"t1": "1", "t2": "2", "t2_unloaded": "2_unloaded"}


def measure():
    return meas.loop_margins(meas.run_file("cmloop.dat"), CASES)


meas.run(measure)
