"""Transconductance of one pb_gm at 1 MHz and its phase lag at 10 MHz."""

import pbmeas as meas


def measure():
    freq, data = meas.read_wrdata(meas.run_file("gmcell.dat"), ["g"])
    g = data["g"]
    phase = meas.phase_deg(g)

    # A cell that inverts would still show a small lag against its own low-frequency phase
    if not -90 < phase[0] < 90:
        raise meas.MeasureError(f"g is inverting at {freq[0]:.4g} Hz (phase {phase[0]:.1f} deg)")

    return {
        "g_us": 1e6 * meas.at_frequency(freq, abs(g), 1e6),
        "lag_deg": -(meas.at_frequency(freq, phase, 10e6) - phase[0]),
    }


meas.run(measure)
