import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

import benchdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)")


def run_post(bench, folder, **env):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment.update(env)
    return subprocess.run([sys.executable, f"benches/post/{bench}.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(bench, folder, **env):
    result = run_post(bench, folder, **env)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values, result.stderr


def fails(bench, folder, message, **env):
    result = run_post(bench, folder, **env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert re.search(message, result.stderr), result.stderr
    return result.stderr


# function

def butterworth_db(freq, cutoff):
    return -10 * math.log10(1 + (freq / cutoff) ** 4)


def write_function(folder, response, tones=(1e6, 10e6, 30e6)):
    time = np.arange(0, 5e-6 + 1e-13, 1e-9)
    vin = sum(0.05 * np.sin(2 * np.pi * f * time) for f in tones)
    vout = 0.003
    for f in tones:
        h = response(f)
        vout = vout + 0.05 * abs(h) * np.sin(2 * np.pi * f * time + np.angle(h))
    benchdata.write_wrdata(folder / "function.dat", "time", time, {"vin": vin, "vout": vout})


def test_function_on_target(tmp_path):
    write_function(tmp_path, lambda f: benchdata.biquad(f, 10e6))
    values, _ = figures("function", tmp_path)
    assert list(values) == ["mask_db", "g1_db", "g10_db", "g30_db"]
    assert values["mask_db"] == pytest.approx(0, abs=0.01)
    assert values["g10_db"] == pytest.approx(-3.0103, abs=0.01)
    assert values["g30_db"] == pytest.approx(-19.14, abs=0.01)


def test_function_half_gain(tmp_path):
    write_function(tmp_path, lambda f: benchdata.biquad(f, 10e6, gain=0.5))
    values, _ = figures("function", tmp_path)
    assert values["mask_db"] == pytest.approx(6.02, abs=0.01)
    assert values["g1_db"] == pytest.approx(-6.02, abs=0.01)


def test_function_wide_cutoff(tmp_path):
    write_function(tmp_path, lambda f: benchdata.biquad(f, 20e6))
    values, _ = figures("function", tmp_path)
    departure = -10 * math.log10(1 + 1.5**4) + 10 * math.log10(1 + 3**4)
    assert values["mask_db"] == pytest.approx(departure, abs=0.01)
    assert values["g30_db"] == pytest.approx(-10 * math.log10(1 + 1.5**4), abs=0.01)


def test_function_narrow_cutoff(tmp_path):
    write_function(tmp_path, lambda f: benchdata.biquad(f, 9e6))
    values, _ = figures("function", tmp_path)
    departures = [abs(-10 * math.log10(1 + (f / 9) ** 4) + 10 * math.log10(1 + (f / 10) ** 4))
                  for f in (1, 10, 30)]
    assert values["mask_db"] == pytest.approx(max(departures), abs=0.01)


def low_bump(f):
    return benchdata.biquad(f, 10e6) * (1 + 0.5 / (1 + 1j * f / 2e6))


@pytest.mark.parametrize("response, worst", [
    (low_bump, 0),
    (lambda f: benchdata.biquad(f, 10e6, q=1.0), 1),
    (lambda f: benchdata.biquad(f, 20e6), 2),
])
def test_function_worst_tone(tmp_path, response, worst):
    write_function(tmp_path, response)
    values, _ = figures("function", tmp_path)
    departures = []
    for mhz in (1, 10, 30):
        gain = 20 * math.log10(abs(response(mhz * 1e6)))
        assert values[f"g{mhz}_db"] == pytest.approx(gain, abs=0.01)
        departures.append(gain - butterworth_db(mhz * 1e6, 10e6))
    assert max(range(3), key=lambda k: abs(departures[k])) == worst
    assert values["mask_db"] == pytest.approx(abs(departures[worst]), abs=0.01)


def test_function_missing_tone(tmp_path):
    write_function(tmp_path, lambda f: benchdata.biquad(f, 10e6), tones=(1e6, 30e6))
    fails("function", tmp_path, "no 10 MHz tone in vin")


def test_function_missing_inputs(tmp_path):
    fails("function", None, "SIGNOFF_DIR is not set")
    fails("function", tmp_path / "nowhere", "not a directory")
    fails("function", tmp_path, "function.dat: No such file")
    time = np.arange(0, 5e-6, 1e-9)
    benchdata.write_wrdata(tmp_path / "function.dat", "time", time, {"vin": time})
    fails("function", tmp_path, "no column vout")


def test_function_short_record(tmp_path):
    time = np.arange(0, 1.5e-6, 1e-9)
    benchdata.write_wrdata(tmp_path / "function.dat", "time", time,
                           {"vin": np.sin(2 * np.pi * 1e6 * time), "vout": np.sin(2 * np.pi * 1e6 * time)})
    fails("function", tmp_path, "record starts")


# hd3

def write_hd3(folder, amplitude, hd3_db, cm=0.9):
    time = np.arange(0, 4e-6 + 1e-13, 0.5e-9)
    omega = 2 * np.pi * 2e6
    vout = amplitude * np.sin(omega * time) + amplitude * 10 ** (hd3_db / 20) * np.cos(3 * omega * time + 1.0)
    vocm = cm + 0.004 * np.cos(2 * omega * time)
    benchdata.write_wrdata(folder / "hd3.dat", "time", time, {"vout": vout, "vocm": vocm})


@pytest.mark.parametrize("hd3_db", [-40.0, -52.5])
def test_hd3(tmp_path, hd3_db):
    write_hd3(tmp_path, 0.15, hd3_db, cm=0.91)
    values, _ = figures("hd3", tmp_path)
    assert list(values) == ["hd3_dbc", "out_cm_v", "out_vpp"]
    assert values["hd3_dbc"] == pytest.approx(hd3_db, abs=0.02)
    assert values["out_cm_v"] == pytest.approx(0.91, abs=1e-5)
    assert values["out_vpp"] == pytest.approx(0.3, rel=1e-3)


def test_hd3_rejects(tmp_path):
    write_hd3(tmp_path, 0.0, -40)
    fails("hd3", tmp_path, "no 2 MHz tone in vout")
    fails("hd3", tmp_path / "x", "not a directory")


# tune

def write_tune(folder, run, ref, code="12", freq=None):
    freq = benchdata.log_sweep(1e4, 1e9, 100) if freq is None else freq
    benchdata.write_wrdata(folder / "tune_run.dat", "frequency", freq, {"h": run(freq)})
    benchdata.write_wrdata(folder / "tune_ref.dat", "frequency", freq, {"h": ref(freq)})
    if code is not None:
        (folder / "tune.par").write_text(f"code {code}\n")


def cutoff_q1(natural):
    # |H|^2 = 1 / ((1 - x^2)^2 + x^2) = 1/2 gives x^4 - x^2 - 1 = 0
    return natural * math.sqrt((1 + math.sqrt(5)) / 2)


def test_tune(tmp_path):
    gain = 10 ** (-0.2 / 20)
    write_tune(tmp_path, lambda f: benchdata.biquad(f, 10.2e6, gain=gain),
               lambda f: benchdata.biquad(f, 10e6))
    values, _ = figures("tune", tmp_path)
    assert list(values) == ["fc_mhz", "drift_pct", "gain_db", "peaking_db", "code"]
    assert values["fc_mhz"] == pytest.approx(10.2, rel=2e-4)
    assert values["drift_pct"] == pytest.approx(2.0, abs=0.03)
    assert values["gain_db"] == pytest.approx(-0.2 + butterworth_db(1e6, 10.2e6), abs=1e-3)
    assert values["peaking_db"] == pytest.approx(0, abs=1e-6)
    assert values["code"] == 12


def test_tune_drift_sign_and_peaking(tmp_path):
    write_tune(tmp_path, lambda f: benchdata.biquad(f, 10e6), lambda f: benchdata.biquad(f, 8e6, q=1.0),
               code="31")
    values, _ = figures("tune", tmp_path)
    assert values["peaking_db"] == pytest.approx(0, abs=1e-6)
    assert values["fc_mhz"] == pytest.approx(10, rel=2e-4)
    assert values["drift_pct"] == pytest.approx(100 * (10e6 / cutoff_q1(8e6) - 1), abs=0.03)
    assert values["drift_pct"] < -1
    assert values["code"] == 31

    write_tune(tmp_path, lambda f: benchdata.biquad(f, 8e6, q=1.0), lambda f: benchdata.biquad(f, 10e6))
    values, _ = figures("tune", tmp_path)
    assert values["peaking_db"] == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=1e-3)
    assert values["fc_mhz"] == pytest.approx(cutoff_q1(8e6) / 1e6, rel=2e-4)
    assert values["drift_pct"] == pytest.approx(100 * (cutoff_q1(8e6) / 10e6 - 1), abs=0.03)
    assert values["drift_pct"] > 1


@pytest.mark.parametrize("code, message", [
    (None, "tune.par: No such file"),
    ("12.5", "not a 5-bit code"),
    ("32", "not a 5-bit code"),
    ("12\ncode 13", "2 values of code"),
    ("twelve", "is not a number"),
])
def test_tune_bad_code(tmp_path, code, message):
    write_tune(tmp_path, lambda f: benchdata.biquad(f, 10e6), lambda f: benchdata.biquad(f, 10e6), code=code)
    fails("tune", tmp_path, message)


def test_tune_rejects(tmp_path):
    freq = benchdata.log_sweep(1e4, 5e6, 100)
    write_tune(tmp_path, lambda f: benchdata.biquad(f, 10e6), lambda f: benchdata.biquad(f, 10e6), freq=freq)
    fails("tune", tmp_path, "no -3 dB point")
    freq = benchdata.log_sweep(2e6, 1e9, 100)
    write_tune(tmp_path, lambda f: benchdata.biquad(f, 10e6), lambda f: benchdata.biquad(f, 10e6), freq=freq)
    fails("tune", tmp_path, "outside the sweep")
    (tmp_path / "tune_ref.dat").unlink()
    fails("tune", tmp_path, "tune_ref.dat: No such file")


# trim

def write_trim(folder, cutoffs):
    freq = benchdata.log_sweep(1e4, 1e9, 100)
    for code, fc in enumerate(cutoffs):
        benchdata.write_wrdata(folder / f"trim_{code:02d}.dat", "frequency", freq,
                               {"h": benchdata.biquad(freq, fc)})


def trim_cutoffs(big_step_at):
    steps = np.full(31, 1.01)
    steps[big_step_at] = 1.025
    return 13e6 / np.concatenate(([1.0], np.cumprod(steps)))


@pytest.mark.parametrize("big_step_at", [2, 28])
def test_trim(tmp_path, big_step_at):
    cutoffs = trim_cutoffs(big_step_at)
    write_trim(tmp_path, cutoffs)
    values, _ = figures("trim", tmp_path)
    assert list(values) == ["span_pct", "step_pct", "fc0_mhz", "fc31_mhz"]
    assert values["step_pct"] == pytest.approx(2.5, abs=0.02)
    span = 100 * (cutoffs[0] - cutoffs[31]) / (cutoffs[0] + cutoffs[31])
    assert values["span_pct"] == pytest.approx(span, abs=0.02)
    assert values["fc0_mhz"] == pytest.approx(13, rel=2e-4)
    assert values["fc31_mhz"] == pytest.approx(cutoffs[31] / 1e6, rel=2e-4)


def test_trim_reversed_codes(tmp_path):
    cutoffs = trim_cutoffs(5)[::-1]
    write_trim(tmp_path, cutoffs)
    values, _ = figures("trim", tmp_path)
    assert values["span_pct"] < 0
    assert values["step_pct"] == pytest.approx(100 * (1 / 1.01 - 1), abs=0.02)


def test_trim_rejects(tmp_path):
    write_trim(tmp_path, trim_cutoffs(3))
    (tmp_path / "trim_17.dat").unlink()
    fails("trim", tmp_path, "trim_17.dat: No such file")
    freq = benchdata.log_sweep(1e4, 1e9, 100)
    benchdata.write_wrdata(tmp_path / "trim_17.dat", "frequency", freq, {"h": np.ones(len(freq)) + 0j})
    fails("trim", tmp_path, "code 17: no -3 dB point")


# cmloop

def write_cmloop(folder, first, second):
    freq = benchdata.log_sweep(1e3, 1e10, 100)
    benchdata.write_wrdata(folder / "cmloop.dat", "frequency", freq, {"t1": first(freq), "t2": second(freq)})


@pytest.mark.parametrize("order", ["worse second", "worse first"])
def test_cmloop_worst(tmp_path, order):
    good = (300, 1e5, 60e6)
    poor = (300, 1e5, 20e6)
    loops = (good, poor) if order == "worse second" else (poor, good)
    write_cmloop(tmp_path, lambda f: benchdata.two_pole(f, *loops[0]),
                 lambda f: benchdata.two_pole(f, *loops[1]))
    values, stderr = figures("cmloop", tmp_path)
    assert list(values) == ["pm_deg", "pm1_deg", "pm2_deg", "fu1_mhz", "fu2_mhz"]
    (fu1, pm1), (fu2, pm2) = benchdata.two_pole_margin(*loops[0]), benchdata.two_pole_margin(*loops[1])
    assert values["pm1_deg"] == pytest.approx(pm1, abs=0.1)
    assert values["pm2_deg"] == pytest.approx(pm2, abs=0.1)
    assert values["fu1_mhz"] == pytest.approx(fu1 / 1e6, rel=2e-3)
    assert values["fu2_mhz"] == pytest.approx(fu2 / 1e6, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(min(pm1, pm2), abs=0.1)
    assert abs(pm1 - pm2) > 10
    assert stderr == ""


def test_cmloop_sign(tmp_path):
    write_cmloop(tmp_path, lambda f: -benchdata.two_pole(f, 300, 1e5, 60e6),
                 lambda f: benchdata.two_pole(f, 300, 1e5, 60e6))
    values, stderr = figures("cmloop", tmp_path)
    assert values["pm1_deg"] == 0.0
    assert values["pm2_deg"] == pytest.approx(benchdata.two_pole_margin(300, 1e5, 60e6)[1], abs=0.1)
    assert values["pm_deg"] == 0.0
    assert "t1 is positive feedback" in stderr


def test_cmloop_rejects(tmp_path):
    write_cmloop(tmp_path, lambda f: benchdata.two_pole(f, 300, 1e5, 60e6),
                 lambda f: benchdata.two_pole(f, 0.5, 1e5, 60e6))
    fails("cmloop", tmp_path, "t2: .*below 1 at every frequency")
    freq = benchdata.log_sweep(1e3, 1e10, 100)
    benchdata.write_wrdata(tmp_path / "cmloop.dat", "frequency", freq,
                           {"t1": benchdata.two_pole(freq, 300, 1e5, 6e7)})
    fails("cmloop", tmp_path, "no column t2")


# startup

def write_startup(folder, ramp, stop=40e-6, step=10e-9, change=None):
    time = np.concatenate((np.linspace(0, ramp, 11)[:-1], ramp + step * np.arange(round(stop / step) + 1)))
    up = np.clip(time / ramp, 0, 1)
    data = {"cm1": 0.9 * up, "cm2": 0.9 * up, "vcm": 0.9 * up}
    for k in range(1, 5):
        data[f"b{k}"] = 0.7 * up
    data["idd"] = 1.2e-3 * up
    if change:
        change(time - ramp, data)
    benchdata.write_wrdata(folder / "startup.dat", "time", time, data)


def decay(after, data):
    data["cm1"] = data["cm1"] - 0.1 * np.exp(-np.maximum(after, 0) / 2e-6)


@pytest.mark.parametrize("ramp, seconds", [("100n", 100e-9), ("100u", 100e-6), ("100ns", 100e-9)])
def test_startup_settles(tmp_path, ramp, seconds):
    write_startup(tmp_path, seconds, change=decay)
    values, stderr = figures("startup", tmp_path, SIGNOFF_RAMP=ramp)
    expected = 2 * math.log(0.1 / 0.03)
    assert list(values) == ["settle_us"]
    assert expected <= values["settle_us"] <= expected + 0.011
    assert stderr == ""


def dead_cell(after, data):
    data["b2"] = np.zeros(len(after))


def dead_bias_cell(after, data):
    for k in range(1, 5):
        data[f"b{k}"] = np.full(len(after), 0.03)
    data["idd"] = np.full(len(after), 4e-5)


def offset_common_mode(after, data):
    data["cm2"] = data["cm2"] + 0.05


def creeping_current(after, data):
    data["idd"] = data["idd"] * (1 + 2e3 * np.maximum(after, 0))


@pytest.mark.parametrize("change, rule", [
    (dead_cell, "bias level"),
    (dead_bias_cell, "bias level"),
    (offset_common_mode, "common mode"),
    (creeping_current, "supply current"),
])
def test_startup_never(tmp_path, change, rule):
    write_startup(tmp_path, 100e-9, change=change)
    values, stderr = figures("startup", tmp_path, SIGNOFF_RAMP="100n")
    assert values == {"settle_us": 1000.0}
    assert rule in stderr and "settle_us = 1000" in stderr


def test_startup_rejects(tmp_path):
    write_startup(tmp_path, 100e-9)
    fails("startup", tmp_path, "SIGNOFF_RAMP is not set")
    fails("startup", tmp_path, "'100x' is not a SPICE number", SIGNOFF_RAMP="100x")
    fails("startup", tmp_path, "ramp -100n is not positive", SIGNOFF_RAMP="-100n")
    fails("startup", tmp_path, "before ramp end", SIGNOFF_RAMP="30u")
    write_startup(tmp_path, 100e-9, stop=15e-6)
    fails("startup", tmp_path, "before ramp end", SIGNOFF_RAMP="100n")


# offset

@pytest.mark.parametrize("smallest_at", [0, 7])
def test_offset(tmp_path, smallest_at):
    branches = [21e-6, 20.5e-6, 22e-6, 19.8e-6, 20.1e-6, 23e-6, 21.5e-6, 20.9e-6]
    branches[smallest_at] = 12.5e-6
    benchdata.write_params(tmp_path / "offset.dat", [("vos", -4.2e-3)] + [("ibranch", i) for i in branches])
    values, _ = figures("offset", tmp_path)
    assert values == {"vos_mv": pytest.approx(-4.2), "ifold_min_ua": pytest.approx(12.5)}
    assert list(values) == ["vos_mv", "ifold_min_ua"]


@pytest.mark.parametrize("pairs, message", [
    ([("vos", 1e-3)] + [("ibranch", 2e-5)] * 7, "7 values of ibranch, 8 expected"),
    ([("vos", 1e-3)] + [("ibranch", 2e-5)] * 9, "9 values of ibranch, 8 expected"),
    ([("ibranch", 2e-5)] * 8, "0 values of vos"),
])
def test_offset_counts(tmp_path, pairs, message):
    benchdata.write_params(tmp_path / "offset.dat", pairs)
    fails("offset", tmp_path, message)


def test_offset_garbled(tmp_path):
    (tmp_path / "offset.dat").write_text("vos = 1e-3\n" + "ibranch 2e-5\n" * 8)
    fails("offset", tmp_path, "line 1: .* is not 'name value'")
    fails("offset", tmp_path / "x", "not a directory")


# gmcell

def write_gmcell(folder, g, start=1e3):
    freq = benchdata.log_sweep(start, 1e9, 100)
    benchdata.write_wrdata(folder / "gmcell.dat", "frequency", freq, {"g": g(freq)})


@pytest.mark.parametrize("pole", [150e6, 600e6])
def test_gmcell(tmp_path, pole):
    write_gmcell(tmp_path, lambda f: benchdata.one_pole(f, 350e-6, pole))
    values, _ = figures("gmcell", tmp_path)
    assert list(values) == ["g_us", "lag_deg"]
    assert values["g_us"] == pytest.approx(350 / math.hypot(1, 1e6 / pole), rel=1e-4)
    lag = math.degrees(math.atan(10e6 / pole) - math.atan(1e3 / pole))
    assert values["lag_deg"] == pytest.approx(lag, abs=2e-3)


def test_gmcell_lead_reads_negative(tmp_path):
    write_gmcell(tmp_path, lambda f: 350e-6 * (1 + 1j * f / 200e6))
    values, _ = figures("gmcell", tmp_path)
    assert values["lag_deg"] == pytest.approx(-math.degrees(math.atan(10e6 / 200e6)), abs=2e-3)


def test_gmcell_rejects(tmp_path):
    write_gmcell(tmp_path, lambda f: -benchdata.one_pole(f, 350e-6, 300e6))
    fails("gmcell", tmp_path, "inverting")
    write_gmcell(tmp_path, lambda f: benchdata.one_pole(f, 350e-6, 300e6), start=2e6)
    fails("gmcell", tmp_path, "outside the sweep")
    benchdata.write_wrdata(tmp_path / "gmcell.dat", "frequency", [1e3, 1e9], {"y": [1.0, 2.0]})
    fails("gmcell", tmp_path, "no column g")
