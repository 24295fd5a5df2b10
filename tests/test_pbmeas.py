import math
import pathlib

import numpy as np
import pytest

import benchdata
import pbmeas as meas

CASES = pathlib.Path(__file__).parent / "cases"
RC_CUTOFF = 1 / (2 * math.pi * 1e3 * 100e-12)


# wrdata reader

def test_wrdata_complex_from_ngspice():
    freq, data = meas.read_wrdata(CASES / "rc_ac.dat")
    assert list(data) == ["h"]
    assert np.iscomplexobj(data["h"])
    assert len(freq) == 41 and freq[0] == pytest.approx(1e4) and freq[-1] == pytest.approx(1e8)
    expected = 1 / (1 + 1j * freq / RC_CUTOFF)
    assert np.allclose(data["h"], expected, rtol=1e-6)


def test_wrdata_real_from_ngspice():
    time, data = meas.read_wrdata(CASES / "rc_tran.dat")
    assert list(data) == ["vin", "vout"]
    assert not np.iscomplexobj(data["vin"])
    assert time[0] == 0 and time[-1] == pytest.approx(4e-6)


def test_wrdata_selects_columns(tmp_path):
    path = tmp_path / "mixed.dat"
    benchdata.write_wrdata(path, "frequency", [1, 2, 3],
                           {"a": [1.0, 2.0, 3.0], "z": [1j, 2 + 0j, 3 - 1j], "b": [4.0, 5.0, 6.0]})
    scale, data = meas.read_wrdata(path, ["b", "z"])
    assert list(data) == ["b", "z"]
    assert np.array_equal(data["b"], [4, 5, 6])
    assert np.array_equal(data["z"], [1j, 2, 3 - 1j])


def test_wrdata_missing_column():
    with pytest.raises(meas.MeasureError, match="no column vocm"):
        meas.read_wrdata(CASES / "rc_tran.dat", ["vout", "vocm"])


@pytest.mark.parametrize("name, message", [
    ("absent.dat", "No such file"),
    ("empty.dat", "empty file"),
    ("header_only.dat", "0 data rows"),
    ("bad_width.dat", "line 3: 2 fields, 3 expected"),
    ("bad_number.dat", "line 3: '1.0000O000e-03' is not a number"),
    ("bad_nan.dat", "line 3: value nan"),
    ("duplicate_name.dat", "column vout appears twice"),
    ("backwards.dat", "time runs backwards"),
    ("binary.dat", "not a text file"),
    ("no_names.dat", "no vector names"),
    ("blank_lines.dat", "line 5: 2 fields"),
])
def test_wrdata_rejects(name, message):
    with pytest.raises(meas.MeasureError, match=message):
        meas.read_wrdata(CASES / name)


# name value reader

def test_params_repeated_names(tmp_path):
    path = tmp_path / "offset.dat"
    path.write_text("vos -2.5e-03\n\nibranch 2.1e-05\nibranch 1.9e-05\ncode 12\n")
    params = meas.read_params(path)
    assert params == {"vos": [-2.5e-3], "ibranch": [2.1e-5, 1.9e-5], "code": [12.0]}
    assert meas.param_values(params, "ibranch", 2) == [2.1e-5, 1.9e-5]
    with pytest.raises(meas.MeasureError, match="2 values of ibranch, 8 expected"):
        meas.param_values(params, "ibranch", 8)
    with pytest.raises(meas.MeasureError, match="0 values of vdd"):
        meas.param_values(params, "vdd", 1)


@pytest.mark.parametrize("name, message", [
    ("absent.dat", "No such file"),
    ("empty.dat", "empty file"),
    ("params_garbled.dat", "line 3: .* is not 'name value'"),
    ("params_bad_number.dat", "line 3: '2,0e-05' is not a number"),
    ("rc_ac.dat", "line 1"),
    ("binary.dat", "not a text file"),
])
def test_params_rejects(name, message):
    with pytest.raises(meas.MeasureError, match=message):
        meas.read_params(CASES / name)


# SPICE numbers

@pytest.mark.parametrize("text, value", [
    ("100n", 100e-9), ("100u", 100e-6), ("100ns", 100e-9), ("2.5m", 2.5e-3), ("3k", 3e3),
    ("1.5meg", 1.5e6), ("1.5MEG", 1.5e6), ("2g", 2e9), ("7p", 7e-12), ("5f", 5e-15),
    ("1e-6", 1e-6), ("42", 42.0), (".5u", 0.5e-6),
])
def test_spice_number(text, value):
    assert meas.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "meg", "100x", "1..2n", "100 n", "10mm", "n100"])
def test_spice_number_rejects(text):
    with pytest.raises(meas.MeasureError):
        meas.spice_number(text)


# Tones

TONES = [(1e6, 0.05, 0.3), (10e6, 0.02, -2.0), (30e6, 0.01, 2.9)]


def tone_sum(time, tones, offset=0.0):
    return offset + sum(a * np.cos(2 * np.pi * f * time + p) for f, a, p in tones)


@pytest.mark.parametrize("grid", ["uniform", "random"])
def test_tone_amplitude_and_phase(grid):
    if grid == "uniform":
        time = np.arange(0, 5e-6 + 1e-13, 0.1e-9)
    else:
        steps = np.random.default_rng(1).uniform(0.02e-9, 0.18e-9, 60000)
        time = np.concatenate(([0], np.cumsum(steps)))
        time = time[time <= 5e-6]
    values = tone_sum(time, TONES, offset=0.9)
    for freq, amplitude, phase in TONES:
        found = meas.tone(time, values, freq, 2e-6)
        assert abs(found) == pytest.approx(amplitude, rel=2e-4)
        assert np.angle(found) == pytest.approx(phase, abs=1e-3)


def test_tone_sine_sign():
    time = np.linspace(0, 2e-6, 4001)
    up = meas.tone(time, 0.1 * np.sin(2 * np.pi * 1e6 * time), 1e6, 2e-6)
    down = meas.tone(time, -0.1 * np.sin(2 * np.pi * 1e6 * time), 1e6, 2e-6)
    assert up == pytest.approx(-0.1j, abs=1e-5)
    assert down == pytest.approx(0.1j, abs=1e-5)


def test_tone_uses_only_last_window():
    time = np.linspace(0, 5e-6, 20001)
    amplitude = np.where(time < 3e-6, 1.0, 0.5)
    values = amplitude * np.cos(2 * np.pi * 2e6 * time)
    assert abs(meas.tone(time, values, 2e6, 2e-6)) == pytest.approx(0.5, rel=1e-4)
    assert abs(meas.tone(time, values, 2e6, 4e-6)) == pytest.approx(0.75, rel=1e-3)


def test_tone_whole_periods():
    # 2.3 us holds two whole periods of 1 MHz, so the 0.3 us surplus must not leak in
    time = np.linspace(0, 3e-6, 30001)
    values = np.cos(2 * np.pi * 1e6 * time) + 0.5
    assert meas.tone(time, values, 1e6, 2.3e-6) == pytest.approx(1.0, abs=1e-4)


def test_tone_rejects():
    time = np.linspace(0, 2e-6, 4001)
    values = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(meas.MeasureError, match="record starts"):
        meas.tone(time[time > 0.5e-6], values[time > 0.5e-6], 1e6, 2e-6)
    with pytest.raises(meas.MeasureError, match="no period"):
        meas.tone(time, values, 1e6, 0.5e-6)
    coarse = np.linspace(0, 2e-6, 201)
    with pytest.raises(meas.MeasureError, match="too coarse"):
        meas.tone(coarse, np.cos(2 * np.pi * 30e6 * coarse), 30e6, 2e-6)


def test_tone_on_ngspice_record():
    time, data = meas.read_wrdata(CASES / "rc_tran.dat")
    for freq, amplitude in ((1e6, 0.1), (3e6, 0.05)):
        source = meas.tone(time, data["vin"], freq, 2e-6)
        gain = meas.tone(time, data["vout"], freq, 2e-6) / source
        expected = 1 / (1 + 1j * freq / RC_CUTOFF)
        assert abs(source) == pytest.approx(amplitude, rel=5e-3)
        assert abs(gain) == pytest.approx(abs(expected), rel=5e-3)
        assert np.degrees(np.angle(gain / expected)) == pytest.approx(0, abs=0.2)


def test_window_mean():
    time = np.linspace(0, 5e-6, 5001)
    values = 0.9 + 0.2 * np.sin(2 * np.pi * 2e6 * time)
    assert meas.window_mean(time, values, 2e-6) == pytest.approx(0.9, abs=1e-6)
    ramp = 1e6 * time
    assert meas.window_mean(time, ramp, 2e-6) == pytest.approx(4.0, rel=1e-9)
    with pytest.raises(meas.MeasureError, match="record starts"):
        meas.window_mean(time, ramp, 6e-6)


def test_window_mean_weights_time():
    # dense samples at 1 V and sparse ones at 0 V must still average by time
    time = np.concatenate((np.linspace(0, 1e-6, 1001), np.linspace(1.01e-6, 2e-6, 100)))
    values = np.where(time <= 1e-6, 1.0, 0.0)
    assert meas.window_mean(time, values, 2e-6) == pytest.approx(0.5025, abs=1e-6)


# Sweeps

def test_butterworth_reference():
    assert meas.butterworth_db(10e6, 10e6) == pytest.approx(-3.0103, abs=1e-4)
    assert meas.butterworth_db(1e6, 10e6) == pytest.approx(-4.3e-4, abs=1e-5)
    assert meas.butterworth_db(1e9, 10e6) == pytest.approx(-80, abs=1e-6)


def test_cutoff_of_butterworth():
    freq = benchdata.log_sweep(1e4, 1e9, 50)
    for fc in (8.7e6, 10e6, 12.3e6):
        assert meas.cutoff(freq, benchdata.biquad(freq, fc)) == pytest.approx(fc, rel=1e-3)
    # the reference is the lowest frequency, not 0 dB
    assert meas.cutoff(freq, benchdata.biquad(freq, 10e6, gain=0.5)) == pytest.approx(10e6, rel=1e-3)


def test_cutoff_of_ngspice_rc():
    freq, data = meas.read_wrdata(CASES / "rc_ac.dat")
    assert meas.cutoff(freq, data["h"]) == pytest.approx(RC_CUTOFF, rel=1e-3)


def test_cutoff_interpolates_in_log_frequency():
    # a level that falls on a straight line in log frequency through the crossing
    freq = np.array([1e5, 1e6, 1e7, 1e8])
    response = 10 ** (np.array([0.0, 0.0, -10.0, -20.0]) / 20)
    assert meas.cutoff(freq, response) == pytest.approx(2e6, rel=1e-5)


@pytest.mark.parametrize("per_decade, tolerance", [(100, 2e-6), (40, 3e-5)])
def test_cutoff_between_sweep_points_is_curved(per_decade, tolerance):
    # The straight line between two points is about 1.3e-4 off at 100 a decade and 8e-4 at 40.
    freq = benchdata.log_sweep(1e4, 1e8, per_decade)
    for fc in (7.65e6, 9.93e6, 12.79e6):
        assert meas.cutoff(freq, benchdata.biquad(freq, fc)) == pytest.approx(fc, rel=tolerance)


def test_cutoff_rejects():
    freq = benchdata.log_sweep(1e4, 1e6, 20)
    with pytest.raises(meas.MeasureError, match="no -3 dB point"):
        meas.cutoff(freq, benchdata.biquad(freq, 10e6))
    with pytest.raises(meas.MeasureError, match="not positive and increasing"):
        meas.cutoff(freq[::-1], benchdata.biquad(freq[::-1], 1e5))
    with pytest.raises(meas.MeasureError, match="zero magnitude"):
        meas.cutoff(freq, np.zeros(len(freq)))


def test_at_frequency():
    freq = np.array([1e5, 1e7])
    assert meas.at_frequency(freq, np.array([0.0, 2.0]), 1e6) == pytest.approx(1.0)
    with pytest.raises(meas.MeasureError, match="outside the sweep"):
        meas.at_frequency(freq, np.array([0.0, 2.0]), 2e7)
    with pytest.raises(meas.MeasureError, match="outside the sweep"):
        meas.at_frequency(freq, np.array([0.0, 2.0]), 5e4)


def test_peaking():
    freq = benchdata.log_sweep(1e4, 1e9, 400)
    assert meas.peaking_db(benchdata.biquad(freq, 10e6)) == 0.0
    # Q = 1 peaks at Q / sqrt(1 - 1 / (4 Q^2))
    expected = 20 * math.log10(1 / math.sqrt(0.75))
    assert meas.peaking_db(benchdata.biquad(freq, 10e6, q=1.0)) == pytest.approx(expected, abs=1e-3)
    assert meas.peaking_db(benchdata.biquad(freq, 10e6, q=1.0, gain=0.3)) == pytest.approx(expected, abs=1e-3)


# Loops

@pytest.mark.parametrize("second", [30e6, 10e6, 3e6])
def test_loop_margin_two_poles(second):
    freq = benchdata.log_sweep(1e3, 1e10, 100)
    fu, margin, positive = meas.loop_margin(freq, benchdata.two_pole(freq, 1000, 1e4, second))
    expected_fu, expected_margin = benchdata.two_pole_margin(1000, 1e4, second)
    assert not positive
    assert fu == pytest.approx(expected_fu, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_loop_margin_sign():
    freq = benchdata.log_sweep(1e3, 1e10, 100)
    loop = benchdata.two_pole(freq, 1000, 1e4, 30e6)
    fu, margin, positive = meas.loop_margin(freq, -loop)
    assert positive and margin == 0.0
    assert fu == pytest.approx(meas.loop_margin(freq, loop)[0])


def test_loop_margin_past_180():
    freq = benchdata.log_sweep(1e3, 1e10, 100)
    loop = benchdata.two_pole(freq, 1000, 1e4, 3e6) * benchdata.one_pole(freq, 1.0, 3e6)
    fu, margin, positive = meas.loop_margin(freq, loop)
    at_fu = 1000 / ((1 + 1j * fu / 1e4) * (1 + 1j * fu / 3e6) ** 2)
    assert abs(at_fu) == pytest.approx(1.0, rel=2e-3)
    expected = 180 - math.degrees(math.atan(fu / 1e4) + 2 * math.atan(fu / 3e6))
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.2)


def test_loop_margin_rejects():
    freq = benchdata.log_sweep(1e3, 1e10, 100)
    with pytest.raises(meas.MeasureError, match="below 1 at every"):
        meas.loop_margin(freq, benchdata.two_pole(freq, 0.9, 1e4, 1e7))
    with pytest.raises(meas.MeasureError, match="does not fall through 1"):
        meas.loop_margin(freq, np.full(len(freq), 50.0 + 0j))


# Start-up

RAMP = 100e-9
STEP = 10e-9


def startup_record(stop=40e-6):
    time = RAMP + STEP * np.arange(-10, round(stop / STEP) + 1)
    time[0] = 0.0
    up = np.clip(time / RAMP, 0, 1)
    data = {"cm1": 0.9 * up, "cm2": 0.9 * up, "vcm": 0.9 * up, "idd": 1e-3 * up}
    for k in range(1, 5):
        data[f"b{k}"] = 0.7 * up
    return time, data


def test_settle_clean():
    time, data = startup_record()
    assert meas.settle_time(time, data, RAMP) == (0.0, None)


def test_settle_common_mode_decay():
    time, data = startup_record()
    after = np.maximum(time - RAMP, 0)
    data["cm2"] = data["cm2"] + 0.2 * np.exp(-after / 1e-6)
    settle, reason = meas.settle_time(time, data, RAMP)
    assert reason is None
    expected = 1e-6 * math.log(0.2 / 0.03)
    assert expected <= settle <= expected + STEP


def test_settle_supply_current_decay():
    time, data = startup_record()
    after = np.maximum(time - RAMP, 0)
    tau = 2e-6
    data["idd"] = 1e-3 * (1 + 0.5 * np.exp(-after / tau))
    later = math.exp(-20e-6 / tau)
    expected = -tau * math.log(0.02 / (0.5 * (1 - later) - 0.01 * later))
    settle, reason = meas.settle_time(time, data, RAMP)
    assert reason is None
    assert expected <= settle <= expected + STEP


def test_settle_late_glitch():
    time, data = startup_record()
    glitch = np.argmin(np.abs(time - (RAMP + 5e-6)))
    data["cm1"] = data["cm1"].copy()
    data["cm1"][glitch] += 0.05
    settle, reason = meas.settle_time(time, data, RAMP)
    assert settle == pytest.approx(5e-6 + STEP, abs=1e-12)


@pytest.mark.parametrize("spread, settled", [(1.04, True), (1.06, False)])
def test_settle_bias_spread(spread, settled):
    time, data = startup_record()
    data["b4"] = data["b4"] * spread
    settle, reason = meas.settle_time(time, data, RAMP)
    assert (settle == 0.0) if settled else (settle is None and "bias spread" in reason)


def failing_record(case):
    time, data = startup_record()
    if case == "dead cell":
        data["b3"] = np.zeros(len(time))
    elif case == "dead bias cell":
        for k in range(1, 5):
            data[f"b{k}"] = np.full(len(time), 0.02)
        data["idd"] = np.full(len(time), 5e-5)
    elif case == "common mode high":
        data["cm2"] = data["cm2"] + 0.05
    elif case == "common mode low":
        data["cm1"] = data["cm1"] - 0.05
    elif case == "creeping current":
        data["idd"] = data["idd"] * (1 + 2e3 * time)
    return time, data


@pytest.mark.parametrize("case, rule", [
    ("dead cell", "bias level"),
    ("dead bias cell", "bias level"),
    ("common mode high", "common mode"),
    ("common mode low", "common mode"),
    ("creeping current", "supply current"),
])
def test_settle_never(case, rule):
    time, data = failing_record(case)
    settle, reason = meas.settle_time(time, data, RAMP)
    assert settle is None
    assert rule in reason


def test_settle_short_record():
    time, data = startup_record(stop=19e-6)
    with pytest.raises(meas.MeasureError, match="before ramp end"):
        meas.settle_time(time, data, RAMP)


# Output format

@pytest.mark.parametrize("value, text", [
    (0.41234567, "0.412346"), (1000, "1000"), (12.0, "12"), (-3.2e-5, "-0.000032"),
    (350.1234567, "350.123"), (-45.0, "-45"),
])
def test_plain(value, text):
    assert meas.plain(value) == text


# HD3 from a transient

def tone_record(freq, peak, hd3_dbc, harmonic_phase=0.7, uneven=True, duration=4e-6):
    time = np.linspace(0, duration, 16001)
    if uneven:
        time[1:-1] += 0.3 * (time[1] - time[0]) * np.sin(np.arange(1, len(time) - 1))
    third = peak * 10 ** (hd3_dbc / 20)
    vout = 0.002 + peak * np.sin(2 * np.pi * freq * time) + third * np.sin(6 * np.pi * freq * time + harmonic_phase)
    return time, vout


@pytest.mark.parametrize("level", [-50.0, -30.0, -70.0])
def test_hd3_known_level(level):
    time, vout = tone_record(2e6, 0.15, level)
    hd3, vpp = meas.hd3(time, vout, 2e6, 2e-6)
    assert hd3 == pytest.approx(level, abs=0.1)
    assert vpp == pytest.approx(0.3, rel=1e-4)


def test_hd3_window_holds_whole_periods_only():
    time, vout = tone_record(1.5e6, 0.05, -45.0)
    hd3, vpp = meas.hd3(time, vout, 1.5e6, 2e-6)
    assert hd3 == pytest.approx(-45.0, abs=0.1)
    assert vpp == pytest.approx(0.1, rel=1e-4)


def test_hd3_without_a_tone_fails():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(meas.MeasureError, match="no 2 MHz tone in vout"):
        meas.hd3(time, np.full(len(time), 0.9), 2e6, 2e-6, "vout")


# cutoff against code

def test_largest_trim_step_at_either_end():
    cutoffs = [12.0 * 0.98 ** k for k in range(32)]
    first = list(cutoffs)
    first[0] = first[1] * 1.03
    last = list(cutoffs)
    last[31] = last[30] / 1.03
    assert meas.largest_step_pct(first) == pytest.approx(3.0)
    assert meas.largest_step_pct(last) == pytest.approx(3.0)
    assert meas.largest_step_pct(cutoffs) == pytest.approx(100 * (1 / 0.98 - 1))


def test_code_cutoffs_in_code_order(tmp_path):
    freq = benchdata.log_sweep(1e4, 1e8, 400)
    paths = []
    for code, cutoff in enumerate((12e6, 10e6, 8e6)):
        paths.append(tmp_path / f"code_{code}.dat")
        benchdata.write_wrdata(paths[-1], "frequency", freq, {"h": benchdata.biquad(freq, cutoff)})
    assert meas.code_cutoffs(paths) == pytest.approx([12e6, 10e6, 8e6], rel=1e-4)


def test_code_cutoffs_name_the_failing_code(tmp_path):
    freq = benchdata.log_sweep(1e4, 1e8, 40)
    paths = [tmp_path / "code_0.dat", tmp_path / "code_1.dat"]
    benchdata.write_wrdata(paths[0], "frequency", freq, {"h": benchdata.biquad(freq, 10e6)})
    benchdata.write_wrdata(paths[1], "frequency", freq, {"h": np.ones(len(freq))})
    with pytest.raises(meas.MeasureError, match="code 1: no -3 dB point"):
        meas.code_cutoffs(paths)


# ngspice runner

def write_deck(folder, body):
    deck = folder / "deck.sp"
    deck.write_text(f"runner test\nv1 a 0 1\nr1 a 0 1k\n.control\n{body}\n.endc\n.end\n")
    return deck


def test_ngspice_returns_the_log(tmp_path):
    text = meas.ngspice(tmp_path, write_deck(tmp_path, "op\nprint v(a)"))
    assert "v(a) = 1.000000e+00" in text
    assert (tmp_path / "deck.log").read_text() == text


def test_ngspice_fails_on_an_error_line(tmp_path):
    with pytest.raises(meas.MeasureError, match="deck.sp: Error"):
        meas.ngspice(tmp_path, write_deck(tmp_path, "op\nlet y = nosuch(1)"))


def test_ngspice_fails_on_the_callers_texts(tmp_path):
    deck = write_deck(tmp_path, "op\necho Message: from a code model")
    assert "Message: from a code model" in meas.ngspice(tmp_path, deck)
    with pytest.raises(meas.MeasureError, match="Message: from a code model"):
        meas.ngspice(tmp_path, deck, ("message:",))


def test_ngspice_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(meas.MeasureError, match="ngspice exits with"):
        meas.ngspice(tmp_path, tmp_path / "none.sp")
