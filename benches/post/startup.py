"""Settling time of the filter after the supply ramp."""


import pbmeas as meas

NEVER_US = 1000
COLUMNS = ["cm1", "cm2", "vcm", "b1", "b2", "b3", "b4", "idd"]


def measure():
    ramp_end = meas.ramp_end()

    time, data = meas.read_wrdata(meas.run_file("startup.dat"), COLUMNS)
    settle, reason = meas.settle_time(time, data, ramp_end)
    if settle is None:
        # The record is far shorter than 1000 us, so this reads as never settled
        meas.note(f"{reason}, settle_us = {NEVER_US}")
        return {"settle_us": NEVER_US}
    return {"settle_us": settle * 1e6}


meas.run(measure)
