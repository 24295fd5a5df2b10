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
    time = np.arange(0, 0.8e-6, 1e-9)
    benchdata.write_wrdata(tmp_path / "function.dat", "time", time,
                           {"vin": np.sin(2 * np.pi * 1e6 * time), "vout": np.sin(2 * np.pi * 1e6 * time)})
    fails("function", tmp_path, "record starts")


# hd3

def write_hd3(folder, amplitude, hd3_db, cm=0.9, node1_cm=0.9, columns=("vout", "vocm", "n1cm")):
    time = np.arange(0, 2e-6 + 1e-13, 0.5e-9)
    omega = 2 * np.pi * 2e6
    vout = amplitude * np.sin(omega * time) + amplitude * 10 ** (hd3_db / 20) * np.cos(3 * omega * time + 1.0)
    vocm = cm + 0.004 * np.cos(2 * omega * time)
    n1cm = node1_cm + 0.006 * np.sin(2 * omega * time + 0.3)
    data = {"vout": vout, "vocm": vocm, "n1cm": n1cm}
    benchdata.write_wrdata(folder / "hd3.dat", "time", time, {name: data[name] for name in columns})


@pytest.mark.parametrize("hd3_db", [-40.0, -52.5])
def test_hd3(tmp_path, hd3_db):
    write_hd3(tmp_path, 0.15, hd3_db, cm=0.91, node1_cm=0.883)
    values, _ = figures("hd3", tmp_path)
    assert list(values) == ["hd3_dbc", "out_cm_v", "n1_cm_v", "out_vpp"]
    assert values["hd3_dbc"] == pytest.approx(hd3_db, abs=0.02)
    assert values["out_cm_v"] == pytest.approx(0.91, abs=1e-5)
    assert values["n1_cm_v"] == pytest.approx(0.883, abs=1e-5)
    assert values["out_vpp"] == pytest.approx(0.3, rel=1e-3)


def test_hd3_node1_apart_from_output(tmp_path):
    write_hd3(tmp_path, 0.15, -45, cm=0.874, node1_cm=0.921)
    values, _ = figures("hd3", tmp_path)
    assert values["out_cm_v"] == pytest.approx(0.874, abs=1e-5)
    assert values["n1_cm_v"] == pytest.approx(0.921, abs=1e-5)


def test_hd3_node1_window(tmp_path):
    # node 1 settles from 0.7 V; only the last 1 us counts
    write_hd3(tmp_path, 0.15, -45)
    time = np.arange(0, 2e-6 + 1e-13, 0.5e-9)
    omega = 2 * np.pi * 2e6
    benchdata.write_wrdata(tmp_path / "hd3.dat", "time", time, {
        "vout": 0.15 * np.sin(omega * time), "vocm": np.full(len(time), 0.9),
        "n1cm": np.where(time < 1e-6, 0.7, 0.895)})
    values, _ = figures("hd3", tmp_path)
    assert values["n1_cm_v"] == pytest.approx(0.895, abs=1e-4)


def test_hd3_rejects(tmp_path):
    write_hd3(tmp_path, 0.0, -40)
    fails("hd3", tmp_path, "no 2 MHz tone in vout")
    fails("hd3", tmp_path / "x", "not a directory")
    write_hd3(tmp_path, 0.15, -40, columns=("vout", "vocm"))
    fails("hd3", tmp_path, "no column n1cm")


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

CMLOOP = ["t1", "t2", "t2_unloaded"]


def write_cmloop(folder, *loops, names=CMLOOP):
    freq = benchdata.log_sweep(1e3, 1e10, 100)
    benchdata.write_wrdata(folder / "cmloop.dat", "frequency", freq,
                           {name: loop(freq) for name, loop in zip(names, loops)})


GOOD = (300, 1e5, 60e6)
POOR = (300, 1e5, 20e6)
FAIR = (300, 1e5, 35e6)


@pytest.mark.parametrize("worst", [0, 1, 2])
def test_cmloop_worst(tmp_path, worst):
    loops = [GOOD, FAIR, GOOD]
    loops[worst] = POOR
    if worst == 1:
        loops[2] = FAIR
    write_cmloop(tmp_path, *(lambda f, loop=loop: benchdata.two_pole(f, *loop) for loop in loops))
    values, stderr = figures("cmloop", tmp_path)
    assert list(values) == ["pm_deg", "pm1_deg", "pm2_deg", "pm2_unloaded_deg",
                            "fu1_mhz", "fu2_mhz", "fu2_unloaded_mhz"]
    expected = [benchdata.two_pole_margin(*loop) for loop in loops]
    for (fu, pm), case in zip(expected, ["1", "2", "2_unloaded"]):
        assert values[f"pm{case}_deg"] == pytest.approx(pm, abs=0.1)
        assert values[f"fu{case}_mhz"] == pytest.approx(fu / 1e6, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(expected[worst][1], abs=0.1)
    assert min(pm for fu, pm in expected) == expected[worst][1]
    assert sorted(pm for fu, pm in expected)[1] - expected[worst][1] > 10
    assert stderr == ""


def test_cmloop_unloaded_is_faster(tmp_path):
    write_cmloop(tmp_path, lambda f: benchdata.two_pole(f, *GOOD), lambda f: benchdata.two_pole(f, *GOOD),
                 lambda f: benchdata.two_pole(f, 450, 1e5, 60e6))
    values, _ = figures("cmloop", tmp_path)
    fu, pm = benchdata.two_pole_margin(450, 1e5, 60e6)
    assert values["fu2_unloaded_mhz"] == pytest.approx(fu / 1e6, rel=2e-3)
    assert values["fu2_unloaded_mhz"] > 1.3 * values["fu2_mhz"]
    assert values["pm_deg"] == pytest.approx(pm, abs=0.1)


@pytest.mark.parametrize("flipped", CMLOOP)
def test_cmloop_sign(tmp_path, flipped):
    loops = [(lambda f: -benchdata.two_pole(f, *GOOD)) if name == flipped else
             (lambda f: benchdata.two_pole(f, *GOOD)) for name in CMLOOP]
    write_cmloop(tmp_path, *loops)
    values, stderr = figures("cmloop", tmp_path)
    margin = benchdata.two_pole_margin(*GOOD)[1]
    for name, case in zip(CMLOOP, ["1", "2", "2_unloaded"]):
        assert values[f"pm{case}_deg"] == (0.0 if name == flipped else pytest.approx(margin, abs=0.1))
    assert values["pm_deg"] == 0.0
    assert f"{flipped} is positive feedback" in stderr


def test_cmloop_rejects(tmp_path):
    write_cmloop(tmp_path, lambda f: benchdata.two_pole(f, *GOOD), lambda f: benchdata.two_pole(f, *GOOD),
                 lambda f: benchdata.two_pole(f, 0.5, 1e5, 60e6))
    fails("cmloop", tmp_path, "t2_unloaded: .*below 1 at every frequency")
    write_cmloop(tmp_path, lambda f: benchdata.two_pole(f, *GOOD), lambda f: benchdata.two_pole(f, *GOOD))
    fails("cmloop", tmp_path, "no column t2_unloaded")
    freq = benchdata.log_sweep(1e3, 1e7, 100)
    benchdata.write_wrdata(tmp_path / "cmloop.dat", "frequency", freq,
                           {name: benchdata.two_pole(freq, *GOOD) for name in CMLOOP})
    fails("cmloop", tmp_path, "t1: .*does not fall through 1")
    (tmp_path / "cmloop.dat").write_text("frequency t1 t2\n")
    fails("cmloop", tmp_path, "0 data rows")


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

IB = 19.5e-6
RATIO = 16.6


def offset_pairs(supplies, references=(IB,) * 4, ratio=RATIO, vos=-4.2e-3):
    pairs = [("vos", vos), ("ratio", ratio)]
    for supply, reference in zip(supplies, references):
        pairs += [("supply", supply), ("reference", reference)]
    return pairs


def branch(supply, reference=IB, ratio=RATIO):
    return (supply - ratio * reference) / 2


@pytest.mark.parametrize("smallest_at", [0, 3])
def test_offset(tmp_path, smallest_at):
    supplies = [542e-6, 545e-6, 548e-6, 551e-6]
    supplies[smallest_at] = 500e-6
    benchdata.write_params(tmp_path / "offset.dat", offset_pairs(supplies))
    values, _ = figures("offset", tmp_path)
    assert list(values) == ["vos_mv", "ifold_min_ua", "ifold1_ua", "ifold2_ua", "ifold3_ua", "ifold4_ua"]
    assert values["vos_mv"] == pytest.approx(-4.2)
    # (500 - 16.6 x 19.5) / 2 = 88.15 uA
    assert values["ifold_min_ua"] == pytest.approx(88.15, abs=1e-3)
    for cell, supply in enumerate(supplies, start=1):
        assert values[f"ifold{cell}_ua"] == pytest.approx(1e6 * branch(supply), abs=1e-3)


@pytest.mark.parametrize("starved_at", [1, 2])
def test_offset_reference_sets_branch(tmp_path, starved_at):
    # equal supplies, one cell with a larger reference: that cell has the least left for its branches
    references = [IB] * 4
    references[starved_at] = 21e-6
    benchdata.write_params(tmp_path / "offset.dat", offset_pairs([542e-6] * 4, references))
    values, _ = figures("offset", tmp_path)
    assert values["ifold_min_ua"] == pytest.approx(1e6 * branch(542e-6, 21e-6), abs=1e-3)
    assert values[f"ifold{starved_at + 1}_ua"] == values["ifold_min_ua"]
    assert values["ifold_min_ua"] < values[f"ifold{4 - starved_at}_ua"] - 12


def test_offset_uses_ratio(tmp_path):
    benchdata.write_params(tmp_path / "offset.dat", offset_pairs([542e-6] * 4, ratio=18))
    values, _ = figures("offset", tmp_path)
    assert values["ifold_min_ua"] == pytest.approx(95.5, abs=1e-3)


@pytest.mark.parametrize("pairs, message", [
    (offset_pairs([542e-6] * 3), "3 values of supply, 4 expected"),
    (offset_pairs([542e-6] * 4) + [("supply", 542e-6)], "5 values of supply, 4 expected"),
    (offset_pairs([542e-6] * 4)[1:], "0 values of vos"),
    ([pair for pair in offset_pairs([542e-6] * 4) if pair[0] != "ratio"], "0 values of ratio"),
    ([pair for pair in offset_pairs([542e-6] * 4) if pair != ("reference", IB)] + [("reference", IB)] * 3,
     "3 values of reference, 4 expected"),
    (offset_pairs([542e-6, -542e-6, 542e-6, 542e-6]), "cell 2: .* must both be positive"),
    (offset_pairs([542e-6] * 4, references=(IB, IB, IB, 0.0)), "cell 4: .* must both be positive"),
    (offset_pairs([542e-6] * 4, ratio=0), "ratio 0.0 is not positive"),
])
def test_offset_counts(tmp_path, pairs, message):
    benchdata.write_params(tmp_path / "offset.dat", pairs)
    fails("offset", tmp_path, message)


def test_offset_garbled(tmp_path):
    (tmp_path / "offset.dat").write_text("vos = 1e-3\n" + "supply 5e-4\n" * 4)
    fails("offset", tmp_path, "line 1: .* is not 'name value'")
    fails("offset", tmp_path / "x", "not a directory")
    (tmp_path / "offset.dat").unlink()
    fails("offset", tmp_path, "offset.dat: No such file")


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


# reach

def write_reach(folder, fc0, fc31):
    freq = benchdata.log_sweep(1e4, 1e8, 100)
    for code, fc in ((0, fc0), (31, fc31)):
        benchdata.write_wrdata(folder / f"reach_{code:02d}.dat", "frequency", freq,
                               {"h": benchdata.biquad(freq, fc)})


@pytest.mark.parametrize("fc0, fc31", [(10.6e6, 9.4e6), (9.4e6, 10.6e6)])
def test_reach(tmp_path, fc0, fc31):
    write_reach(tmp_path, fc0, fc31)
    values, _ = figures("reach", tmp_path)
    assert list(values) == ["fc0_mhz", "fc31_mhz"]
    assert values["fc0_mhz"] == pytest.approx(fc0 / 1e6, rel=2e-4)
    assert values["fc31_mhz"] == pytest.approx(fc31 / 1e6, rel=2e-4)


def test_reach_half_gain(tmp_path):
    freq = benchdata.log_sweep(1e4, 1e8, 100)
    write_reach(tmp_path, 12e6, 8e6)
    benchdata.write_wrdata(tmp_path / "reach_31.dat", "frequency", freq,
                           {"h": 0.5 * benchdata.biquad(freq, 8e6)})
    values, _ = figures("reach", tmp_path)
    assert values["fc31_mhz"] == pytest.approx(8, rel=2e-4)


def test_reach_rejects(tmp_path):
    write_reach(tmp_path, 12e6, 8e6)
    (tmp_path / "reach_31.dat").unlink()
    fails("reach", tmp_path, "reach_31.dat: No such file")
    freq = benchdata.log_sweep(1e4, 1e8, 100)
    benchdata.write_wrdata(tmp_path / "reach_31.dat", "frequency", freq, {"h": np.ones(len(freq)) + 0j})
    fails("reach", tmp_path, "code 31: no -3 dB point")
    (tmp_path / "reach_00.dat").write_text(" frequency h h\n1e4 1 0\n1e5 x 0\n")
    fails("reach", tmp_path, "reach_00.dat line 3")
