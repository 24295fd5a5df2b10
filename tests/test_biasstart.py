import math

import numpy as np
import pytest

import benchdata
from test_post import figures as post_figures, fails as post_fails


IB = 19.5e-6
IDD = 180e-6
STEP = 5e-9
TAU = 1e-6
OUTPUTS = 5


def figures(folder, ramp="100n"):
    return post_figures("biasstart", folder, SIGNOFF_RAMP=ramp)


def fails(folder, message, **env):
    return post_fails("biasstart", folder, message, **env)


def write_operating_point(folder, currents=(IB,) * OUTPUTS, idd=IDD):
    pairs = [(f"i{k}", value) for k, value in enumerate(currents, start=1)] + [("idd", idd)]
    benchdata.write_params(folder / "biasstart_op.dat", pairs)


def write_record(folder, ramp=100e-9, stop=12e-6, change=None):
    """Supply ramp, then every current steady at once; change(after, data) edits the record.
    The operating point holds the steady currents."""
    time = np.concatenate((np.linspace(0, ramp, 11)[:-1], ramp + STEP * np.arange(round(stop / STEP) + 1)))
    up = np.clip(time / ramp, 0, 1)
    data = {f"i{k}": IB * up for k in range(1, OUTPUTS + 1)}
    data["idd"] = IDD * up
    if change:
        change(time - ramp, data)
    benchdata.write_wrdata(folder / "biasstart.dat", "time", time, data)
    write_operating_point(folder)


def never(folder, rule, ramp="100n"):
    values, stderr = figures(folder, ramp)
    assert values["settle_us"] == 1000.0
    assert rule in stderr and "settle_us = 1000" in stderr


# settling records with a known answer

@pytest.mark.parametrize("ramp, seconds", [("100n", 100e-9), ("100u", 100e-6)])
def test_steady(tmp_path, ramp, seconds):
    write_record(tmp_path, seconds)
    values, stderr = figures(tmp_path, ramp)
    assert values == {"settle_us": 0.0, "ib_ua": 19.5, "idd_ua": 180.0, "ib_op_ua": 19.5,
                      "settled_error_pct": 0.0, "settled_error1_pct": 0.0, "settled_error2_pct": 0.0,
                      "settled_error3_pct": 0.0, "settled_error4_pct": 0.0, "settled_error5_pct": 0.0}
    assert stderr == ""


def test_outputs_decay(tmp_path):
    def decay(after, data):
        for k in range(1, OUTPUTS + 1):
            data[f"i{k}"] = data[f"i{k}"] * (1 + 0.3 * np.exp(-np.maximum(after, 0) / TAU))

    write_record(tmp_path, change=decay)
    values, _ = figures(tmp_path)
    expected = 1e6 * TAU * math.log(0.3 / 0.05)
    assert expected <= values["settle_us"] <= expected + 1e6 * STEP


def test_supply_decay(tmp_path):
    def decay(after, data):
        data["idd"] = data["idd"] * (1 - 0.3 * np.exp(-np.maximum(after, 0) / TAU))

    write_record(tmp_path, change=decay)
    values, _ = figures(tmp_path)
    expected = 1e6 * TAU * math.log(0.3 / 0.02)
    assert expected <= values["settle_us"] <= expected + 1e6 * STEP


@pytest.mark.parametrize("late", [False, True])
def test_late_step(tmp_path, late):
    # the outputs fall from twice their value at 9.5 us, or at 10.5 us, less than 2 us before the end
    at = 10.5e-6 if late else 9.5e-6

    def step(after, data):
        data["i2"] = np.where((after > 0) & (after < at), 2 * IB, data["i2"])

    write_record(tmp_path, change=step)
    if late:
        never(tmp_path, "output")
    else:
        values, _ = figures(tmp_path)
        assert 9.5 <= values["settle_us"] <= 9.5 + 1e6 * STEP


# a cell that never starts

@pytest.mark.parametrize("level, starts", [(5.1e-6, True), (4.9e-6, False), (1e-10, False), (-IB, False)])
def test_output_level(tmp_path, level, starts):
    def dead(after, data):
        for k in range(1, OUTPUTS + 1):
            data[f"i{k}"] = np.full(len(after), level)
        data["idd"] = np.full(len(after), 5e-7)

    write_record(tmp_path, change=dead)
    if starts:
        assert figures(tmp_path)[0]["settle_us"] == 0.0
    else:
        never(tmp_path, "output level")


# one output apart from the others, high and low, first and last

@pytest.mark.parametrize("which", ["i1", "i5"])
@pytest.mark.parametrize("ratio, settled", [(1.062, True), (1.065, False), (0.939, True), (0.937, False)])
def test_output_spread(tmp_path, which, ratio, settled):
    def apart(after, data):
        data[which] = data[which] * ratio

    write_record(tmp_path, change=apart)
    if settled:
        values, _ = figures(tmp_path)
        assert values["settle_us"] == 0.0
        assert values["ib_ua"] == pytest.approx(19.5 * (4 + ratio) / 5, abs=1e-4)
    else:
        never(tmp_path, "output spread")


# currents that drift to the end

@pytest.mark.parametrize("rate, crossing", [(0.05 / 5.4e-6, 6e-6), (5e4, None), (-5e4, None)])
def test_output_drift(tmp_path, rate, crossing):
    # within 5% of the last sample from 12 us - 0.05 (1 + 12 us rate) / rate
    def creep(after, data):
        for k in range(1, OUTPUTS + 1):
            data[f"i{k}"] = data[f"i{k}"] * (1 + rate * np.maximum(after, 0))

    write_record(tmp_path, change=creep)
    if crossing is None:
        never(tmp_path, "output")
    else:
        values, _ = figures(tmp_path)
        assert values["settle_us"] == pytest.approx(1e6 * crossing, abs=1e6 * STEP)


@pytest.mark.parametrize("rate, crossing", [(5e3, 12e-6 - 0.02 / 5e3 - 0.24e-6), (2e4, None), (-2e4, None)])
def test_supply_drift(tmp_path, rate, crossing):
    def creep(after, data):
        data["idd"] = data["idd"] * (1 + rate * np.maximum(after, 0))

    write_record(tmp_path, change=creep)
    if crossing is None:
        never(tmp_path, "supply current")
    else:
        values, _ = figures(tmp_path)
        assert values["settle_us"] == pytest.approx(1e6 * crossing, abs=1e6 * STEP)


# settled currents against the operating point

def scale_outputs(ratios):
    def change(after, data):
        for k, ratio in enumerate(ratios, start=1):
            data[f"i{k}"] = data[f"i{k}"] * ratio
    return change


@pytest.mark.parametrize("ratio", [1.03, 0.97])
def test_settled_departure(tmp_path, ratio):
    write_record(tmp_path, change=scale_outputs([1, ratio, 1, 1, 1]))
    values, _ = figures(tmp_path)
    assert values["settle_us"] == 0.0
    assert values["settled_error2_pct"] == pytest.approx(100 * (ratio - 1), abs=1e-4)
    assert values["settled_error_pct"] == pytest.approx(3, abs=1e-4)
    for k in (1, 3, 4, 5):
        assert values[f"settled_error{k}_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("first, last", [(1.015, 0.975), (0.975, 1.015)])
def test_settled_worst(tmp_path, first, last):
    write_record(tmp_path, change=scale_outputs([first, 1, 1, 1, last]))
    values, _ = figures(tmp_path)
    assert values["settled_error_pct"] == pytest.approx(2.5, abs=1e-4)
    assert values["settled_error1_pct"] == pytest.approx(100 * (first - 1), abs=1e-4)
    assert values["settled_error5_pct"] == pytest.approx(100 * (last - 1), abs=1e-4)


def test_settled_against_own_output(tmp_path):
    # every output settles at IB, the operating point has them apart
    write_record(tmp_path)
    write_operating_point(tmp_path, (IB, 0.98 * IB, 1.05 * IB, IB, IB / 2))
    values, _ = figures(tmp_path)
    assert values["settled_error1_pct"] == pytest.approx(0, abs=1e-4)
    assert values["settled_error2_pct"] == pytest.approx(100 / 0.98 - 100, abs=1e-4)
    assert values["settled_error3_pct"] == pytest.approx(100 / 1.05 - 100, abs=1e-4)
    assert values["settled_error4_pct"] == pytest.approx(0, abs=1e-4)
    assert values["settled_error5_pct"] == pytest.approx(100, abs=1e-4)
    assert values["settled_error_pct"] == pytest.approx(100, abs=1e-4)
    assert values["ib_op_ua"] == pytest.approx(19.5 * 4.53 / 5, abs=1e-4)


def test_stays_off_after_ramp(tmp_path):
    # the operating point finds the cell on while the transient never starts it
    def dead(after, data):
        for k in range(1, OUTPUTS + 1):
            data[f"i{k}"] = np.full(len(after), 1e-10)
        data["idd"] = np.full(len(after), 5e-7)

    write_record(tmp_path, change=dead)
    values, stderr = figures(tmp_path)
    assert values["settle_us"] == 1000.0
    assert values["settled_error_pct"] == pytest.approx(100, abs=1e-3)
    assert values["settled_error3_pct"] == pytest.approx(-100, abs=1e-3)


@pytest.mark.parametrize("which", [1, 5])
@pytest.mark.parametrize("level, on", [(5.1e-6, True), (4.9e-6, False), (0.0, False), (-IB, False)])
def test_operating_point_off(tmp_path, which, level, on):
    write_record(tmp_path)
    currents = [IB] * OUTPUTS
    currents[which - 1] = level
    write_operating_point(tmp_path, currents)
    if on:
        assert figures(tmp_path)[0]["settle_us"] == 0.0
    else:
        fails(tmp_path, f"operating point has the cell off \\(i{which} = ", SIGNOFF_RAMP="100n")


def test_rejects_operating_point(tmp_path):
    path = tmp_path / "biasstart_op.dat"
    write_record(tmp_path)
    lines = path.read_text().splitlines(keepends=True)

    path.unlink()
    fails(tmp_path, "biasstart_op.dat: No such file", SIGNOFF_RAMP="100n")

    path.write_text("".join(lines[:2] + lines[3:]))
    fails(tmp_path, "0 values of i3, 1 expected", SIGNOFF_RAMP="100n")

    path.write_text("".join(lines[:4] + lines[5:]))
    fails(tmp_path, "0 values of i5, 1 expected", SIGNOFF_RAMP="100n")

    path.write_text("".join(lines + lines[1:2]))
    fails(tmp_path, "2 values of i2, 1 expected", SIGNOFF_RAMP="100n")

    path.write_text("".join(lines[:1]) + "i2 1.95e-05x\n" + "".join(lines[2:]))
    fails(tmp_path, "biasstart_op.dat line 2: '1.95e-05x' is not a number", SIGNOFF_RAMP="100n")

    path.write_text("".join(lines[:3]) + "i4 = 1.95e-05\n" + "".join(lines[4:]))
    fails(tmp_path, "biasstart_op.dat line 4: .* is not 'name value'", SIGNOFF_RAMP="100n")

    path.write_text("".join(lines[:3]) + "i4 nan\n" + "".join(lines[4:]))
    fails(tmp_path, "biasstart_op.dat line 4: value nan", SIGNOFF_RAMP="100n")

    path.write_text("")
    fails(tmp_path, "biasstart_op.dat: empty file", SIGNOFF_RAMP="100n")


# missing or garbled data

def test_rejects_inputs(tmp_path):
    write_record(tmp_path)
    fails(tmp_path, "SIGNOFF_RAMP is not set")
    fails(tmp_path, "'100x' is not a SPICE number", SIGNOFF_RAMP="100x")
    fails(tmp_path, "ramp -100n is not positive", SIGNOFF_RAMP="-100n")
    fails(tmp_path, "before ramp end", SIGNOFF_RAMP="11u")
    fails(None, "SIGNOFF_DIR is not set", SIGNOFF_RAMP="100n")
    fails(tmp_path / "nowhere", "not a directory", SIGNOFF_RAMP="100n")
    write_record(tmp_path, stop=1.5e-6)
    fails(tmp_path, "before ramp end", SIGNOFF_RAMP="100n")
    (tmp_path / "biasstart.dat").unlink()
    fails(tmp_path, "biasstart.dat: No such file", SIGNOFF_RAMP="100n")


def test_rejects_data(tmp_path):
    path = tmp_path / "biasstart.dat"
    write_record(tmp_path)
    lines = path.read_text().splitlines(keepends=True)

    path.write_text(lines[0].replace("idd", "ivdd") + "".join(lines[1:]))
    fails(tmp_path, "no column idd", SIGNOFF_RAMP="100n")

    path.write_text(lines[0].replace("i5", "i6") + "".join(lines[1:]))
    fails(tmp_path, "no column i5", SIGNOFF_RAMP="100n")

    garbled = lines[500].split()
    garbled[2] = "1.9e-05x"
    path.write_text("".join(lines[:500]) + " ".join(garbled) + "\n" + "".join(lines[501:]))
    fails(tmp_path, "line 501: '1.9e-05x' is not a number", SIGNOFF_RAMP="100n")

    path.write_text("".join(lines[:500]) + " ".join(lines[500].split()[:4]) + "\n")
    fails(tmp_path, "line 501: 4 fields, 7 expected", SIGNOFF_RAMP="100n")

    path.write_text("".join(lines[:500]).replace(lines[300].split()[3], "nan", 1))
    fails(tmp_path, "value nan", SIGNOFF_RAMP="100n")

    path.write_text("")
    fails(tmp_path, "empty file", SIGNOFF_RAMP="100n")
