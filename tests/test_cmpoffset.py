import shutil

import numpy as np
import pytest

import benchdata
from test_post import figures, fails, ROOT

CASES = ROOT / "tests" / "cases" / "cmpoffset"

VDD = 1.8
PERIOD = 137.5e-9
START = 200e-9
LEAD = 100e-9
WIDTH = 12.5e-9
EDGE = 100e-12
COARSE = -6e-3 + 2e-3 * np.arange(7)
STEP = 0.25e-3


def write_record(path, levels, threshold, rise_delay=1.5e-9, fall_delay=1.2e-9, sign=1,
                 initial=0, lost=False, flipped=(), kicks=None):
    """Strobes, a stepped input and the dec of an ideal comparator, as ngspice's wrdata writes them."""
    strobe = [(0.0, 0.0)]
    vin = [(0.0, levels[0])]
    dec = [(0.0, initial * VDD)]
    state = initial
    for number, level in enumerate(levels):
        begin = START + number * PERIOD
        rise = begin + LEAD
        fall = rise + WIDTH
        if number:
            vin += [(begin, levels[number - 1]), (begin + 1e-12, level)]
        strobe += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
        decision = int(level > threshold) if sign > 0 else int(level <= threshold)
        if number in flipped:
            decision = 1 - decision
        if decision != state:
            edge = rise + (rise_delay if decision else fall_delay)
            dec += [(edge - EDGE / 2, state * VDD), (edge + EDGE / 2, decision * VDD)]
            state = decision
        if lost and decision:
            dec += [(fall + 5e-9, VDD), (fall + 5e-9 + EDGE, 0.0)]
            state = 0
    end = START + len(levels) * PERIOD
    strobe.append((end, 0.0))
    vin.append((end, levels[-1]))
    dec.append((end, state * VDD))

    signals = [np.array(points) for points in (strobe, vin, dec)]
    time = np.unique(np.concatenate([points[:, 0] for points in signals]))
    if kicks is not None:
        time = np.union1d(time, np.arange(0.0, end, 0.1e-9))
    strobe, vin, dec = (np.interp(time, points[:, 0], points[:, 1]) for points in signals)
    columns = {"v(strobe)": strobe, "v(dec)": dec, "vin": vin}
    if kicks is not None:
        columns.update(held_inputs(time, levels, kicks))
    benchdata.write_wrdata(path, "time", time, columns)


def held_inputs(time, levels, kicks):
    """V_o and V_t about 250 mV, each with a dip of the given size (V) 3 ns into every strobe.

    A dip before the strobe (-50 ns) stands for the master tracking, which is no kick.
    """
    vo = np.full_like(time, 0.25)
    vt = np.full_like(time, 0.25)
    for number in range(len(levels)):
        rise = START + number * PERIOD + LEAD
        vo[np.abs(time - rise + 50e-9) < 1e-9] += 1e-3
        for column, size in zip((vo, vt), kicks):
            column -= size * np.exp(-((time - rise - 3e-9) / 0.5e-9) ** 2)
    return {"vo": vo, "vt": vt}


def toggles(offset, count=5):
    return [offset + (1e-3 if number % 2 else -1e-3) for number in range(count)]


def coarse_decisions(threshold, flipped=()):
    decisions = (COARSE > threshold).astype(int)
    decisions[list(flipped)] ^= 1
    return decisions


def fine_levels(decisions, step=STEP):
    """The fine staircase the deck runs over the coarse step, one level beyond each end, clipped."""
    low = int(np.count_nonzero(decisions == 0))
    first = max(COARSE[0], COARSE[low - 1] - step)
    last = min(COARSE[-1], COARSE[low] + step)
    return first + step * np.arange(round((last - first) / step) + 1)


def write_run(folder, threshold, expected, kicks=(20e-6, 35e-6), coarse_flipped=(), **options):
    """Coarse and fine staircases and the delay strobes; the deck leaves the last two out when the
    coarse staircase has no step from 0 to 1."""
    write_record(folder / "cmpcoarse.dat", COARSE, threshold, flipped=coarse_flipped, **options)
    decisions = coarse_decisions(threshold, coarse_flipped)
    if decisions.all() or not decisions.any():
        return
    write_record(folder / "cmpstair.dat", fine_levels(decisions), threshold, **options)
    write_record(folder / "cmpdelay.dat", toggles(expected), threshold, kicks=kicks, **options)


def write_stairs(folder, threshold, fine=None, fine_flipped=()):
    write_record(folder / "cmpcoarse.dat", COARSE, threshold)
    if fine is None:
        fine = fine_levels(coarse_decisions(threshold))
    write_record(folder / "cmpstair.dat", fine, threshold, flipped=fine_flipped)


@pytest.mark.parametrize("threshold, expected", [(0.8e-3, 0.875e-3), (-1.3e-3, -1.375e-3), (0.1e-3, 0.125e-3)])
def test_threshold(tmp_path, threshold, expected):
    write_run(tmp_path, threshold, expected)
    values, _ = figures("cmpoffset", tmp_path)
    assert list(values) == ["offset_mv", "delay_ns", "kick_uv"]
    assert values["offset_mv"] == pytest.approx(1e3 * expected, abs=1e-4)
    assert values["delay_ns"] == pytest.approx(1.5, abs=0.01)
    assert values["kick_uv"] == pytest.approx(35, rel=0.02)


@pytest.mark.parametrize("kicks, expected", [((80e-6, 10e-6), 80), ((-5e-6, 60e-6), 60), ((0.0, 0.0), 0)])
def test_kick(tmp_path, kicks, expected):
    write_run(tmp_path, 0.8e-3, 0.875e-3, kicks=kicks)
    values, _ = figures("cmpoffset", tmp_path)
    assert values["kick_uv"] == pytest.approx(expected, rel=0.02, abs=0.1)


def test_longer_fall(tmp_path):
    write_run(tmp_path, 0.8e-3, 0.875e-3, rise_delay=0.7e-9, fall_delay=2.9e-9)
    values, _ = figures("cmpoffset", tmp_path)
    assert values["delay_ns"] == pytest.approx(2.9, abs=0.01)


def test_swapped_sign(tmp_path):
    write_run(tmp_path, 0.8e-3, 0.875e-3, sign=-1)
    fails("cmpoffset", tmp_path, "sign is swapped")


def test_offset_outside_staircase(tmp_path):
    write_run(tmp_path, 7e-3, 0.0)
    fails("cmpoffset", tmp_path, "above the staircase")
    write_run(tmp_path, -7e-3, 0.0)
    fails("cmpoffset", tmp_path, "below the staircase")


def test_decision_not_held(tmp_path):
    write_run(tmp_path, 0.8e-3, 0.875e-3, lost=True)
    fails("cmpoffset", tmp_path, "decision was lost")


def test_not_monotonic(tmp_path):
    write_record(tmp_path / "cmpcoarse.dat", COARSE, 0.8e-3, flipped=(1,))
    fails("cmpoffset", tmp_path, "not monotonic between -4 and 0 mV")
    write_stairs(tmp_path, 0.8e-3, fine_flipped=(2,))
    fails("cmpoffset", tmp_path, "not monotonic between 0.25 and 0.75 mV")


@pytest.mark.parametrize("threshold, flipped, expected", [(2.1e-3, (4,), 2.125e-3), (-0.1e-3, (3,), -0.125e-3)])
def test_coarse_end_decided_the_other_way(tmp_path, threshold, flipped, expected):
    write_run(tmp_path, threshold, expected, coarse_flipped=flipped)
    values, _ = figures("cmpoffset", tmp_path)
    assert values["offset_mv"] == pytest.approx(1e3 * expected, abs=1e-4)


@pytest.mark.parametrize("threshold, expected", [(-5.9e-3, -5.875e-3), (5.9e-3, 5.875e-3)])
def test_offset_near_staircase_ends(tmp_path, threshold, expected):
    write_run(tmp_path, threshold, expected)
    values, _ = figures("cmpoffset", tmp_path)
    assert values["offset_mv"] == pytest.approx(1e3 * expected, abs=1e-4)


def test_fine_short_of_coarse_step(tmp_path):
    write_stairs(tmp_path, 0.8e-3, fine=0.5e-3 + STEP * np.arange(9))
    fails("cmpoffset", tmp_path, "fine staircase spans 0.5 to 2.5 mV, short of the coarse step from 0 to 2 mV")
    write_stairs(tmp_path, 0.8e-3, fine=-0.25e-3 + STEP * np.arange(8))
    fails("cmpoffset", tmp_path, "spans -0.25 to 1.5 mV, short")


def test_fine_step_too_coarse(tmp_path):
    write_stairs(tmp_path, 0.8e-3, fine=fine_levels(coarse_decisions(0.8e-3), step=0.5e-3))
    fails("cmpoffset", tmp_path, "steps 0.5 mV at the offset")


def test_fine_sign_swapped(tmp_path):
    write_record(tmp_path / "cmpcoarse.dat", COARSE, 0.8e-3)
    write_record(tmp_path / "cmpstair.dat", fine_levels(coarse_decisions(0.8e-3)), 0.8e-3, sign=-1)
    fails("cmpoffset", tmp_path, "sign is swapped")


def test_wrong_delay_decision(tmp_path):
    write_stairs(tmp_path, 0.8e-3)
    write_record(tmp_path / "cmpdelay.dat", toggles(0.875e-3), 2.5e-3)
    fails("cmpoffset", tmp_path, "decided 0 at \\+1 mV")


def test_overdrive_off(tmp_path):
    write_stairs(tmp_path, 0.8e-3)
    write_record(tmp_path / "cmpdelay.dat", toggles(1.875e-3), 0.8e-3)
    fails("cmpoffset", tmp_path, "overdrive")


def test_missing_inputs(tmp_path):
    fails("cmpoffset", None, "SIGNOFF_DIR is not set")
    fails("cmpoffset", tmp_path, "cmpcoarse.dat: No such file")
    write_record(tmp_path / "cmpcoarse.dat", COARSE, 0.8e-3)
    fails("cmpoffset", tmp_path, "cmpstair.dat: No such file")
    write_stairs(tmp_path, 0.8e-3)
    fails("cmpoffset", tmp_path, "cmpdelay.dat: No such file")


def test_missing_column(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    benchdata.write_wrdata(tmp_path / "cmpcoarse.dat", "time", time, {"v(strobe)": time, "vin": time})
    fails("cmpoffset", tmp_path, "no column v\\(dec\\)")
    write_record(tmp_path / "cmpcoarse.dat", COARSE, 0.8e-3)
    benchdata.write_wrdata(tmp_path / "cmpstair.dat", "time", time, {"v(dec)": time, "vin": time})
    fails("cmpoffset", tmp_path, "no column v\\(strobe\\)")


def test_missing_kick_column(tmp_path):
    write_stairs(tmp_path, 0.8e-3)
    write_record(tmp_path / "cmpdelay.dat", toggles(0.875e-3), 0.8e-3)
    fails("cmpoffset", tmp_path, "no column vo")


def test_garbled(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "cmpcoarse.dat")
    fails("cmpoffset", tmp_path, "is not a number")
    write_record(tmp_path / "cmpcoarse.dat", COARSE, 0.8e-3)
    shutil.copy(CASES / "garbled.dat", tmp_path / "cmpstair.dat")
    fails("cmpoffset", tmp_path, "is not a number")


def test_no_strobe(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    benchdata.write_wrdata(tmp_path / "cmpcoarse.dat", "time", time,
                           {"v(strobe)": 0 * time, "v(dec)": 0 * time, "vin": time})
    fails("cmpoffset", tmp_path, "no strobe")
