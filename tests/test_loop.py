"""Loop bench helpers, the whole-circuit mask and the tuner's stability post."""

import importlib.util
import pathlib

import numpy as np
import pytest

import benchdata
from test_post import fails, figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_run", ROOT / "benches" / "loop" / "run.py")
loop_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_run)
MeasureError = loop_run.MeasureError

LOG = """Circuit: pleatbiquad loop bench: loop
busy_rise           =  6.334210e-07
code = 1.2000000000e+01
run_ns = 6.8750000000e+02
ibt_end_mv = 7.6262677223e+02
"""


def test_figures_known_log():
    found = loop_run.figures(LOG, ["code", "run_ns", "ibt_end_mv"], "loop.sp")
    assert found == {"code": 12.0, "run_ns": 687.5, "ibt_end_mv": pytest.approx(762.62677223)}
    assert loop_run.decode(found["code"]) == 12


def test_figures_missing_and_garbled():
    with pytest.raises(MeasureError, match="printed no code"):
        loop_run.figures(LOG.replace("code =", "kode ="), ["code", "run_ns"], "loop.sp")
    with pytest.raises(MeasureError, match="run_ns"):
        loop_run.figures(LOG.replace("6.8750000000e+02", "nan"), ["run_ns"], "loop.sp")
    with pytest.raises(MeasureError, match="printed no"):
        loop_run.figures("", ["code"], "loop.sp")


@pytest.mark.parametrize("code", [12.5, -1, 32, 31.0001])
def test_decode_rejects(code):
    with pytest.raises(MeasureError, match="5-bit"):
        loop_run.decode(code)


@pytest.mark.parametrize("code", [0, 1, 16, 31])
def test_decode_ends(code):
    assert loop_run.decode(float(code)) == code


def test_same_draws():
    loop_run.check_same_draws(762.626, 762.620)
    loop_run.check_same_draws(762.620, 762.626)
    for first, second in ((762.6, 763.1), (763.1, 762.6)):
        with pytest.raises(MeasureError, match="the decks differ"):
            loop_run.check_same_draws(first, second)


def test_mask_of_a_wide_filter():
    time = np.arange(0, 3e-6 + 1e-13, 0.5e-9)
    vin = sum(0.025 * np.sin(2 * np.pi * f * time) for f in (1e6, 10e6, 30e6))
    vout = sum(0.025 * abs(benchdata.biquad(f, 11e6)) * np.sin(2 * np.pi * f * time + np.angle(benchdata.biquad(f, 11e6)))
               for f in (1e6, 10e6, 30e6))
    result = loop_run.meas.tone_mask(time, vin, vout)
    departures = [abs(-10 * np.log10(1 + (f / 11) ** 4) + 10 * np.log10(1 + (f / 10) ** 4)) for f in (1, 10, 30)]
    assert result["mask_db"] == pytest.approx(max(departures), abs=0.01)
    assert result["g10_db"] == pytest.approx(-10 * np.log10(1 + (10 / 11) ** 4), abs=0.01)


# tunestab

GOOD = (200.0, 5e6, 200e6)


def write_tunestab(folder, *loops, names=("amp", "master_cm")):
    freq = np.logspace(3, 10, 281)
    benchdata.write_wrdata(folder / "tunestab.dat", "frequency", freq,
                           {name: loop(freq) for name, loop in zip(names, loops)})


@pytest.mark.parametrize("worst", [0, 1])
def test_tunestab_worst(tmp_path, worst):
    loops = [GOOD, GOOD]
    loops[worst] = (200.0, 5e6, 30e6)
    write_tunestab(tmp_path, *(lambda f, loop=loop: benchdata.two_pole(f, *loop) for loop in loops))
    values, _ = figures("tunestab", tmp_path)
    names = ["pm_amp_deg", "pm_master_deg"]
    assert values["pm_deg"] == values[names[worst]]
    assert values[names[worst]] < values[names[1 - worst]]


def test_tunestab_rejects(tmp_path):
    write_tunestab(tmp_path, lambda f: benchdata.two_pole(f, *GOOD))
    fails("tunestab", tmp_path, "no column master_cm")
    write_tunestab(tmp_path, lambda f: benchdata.two_pole(f, *GOOD), lambda f: 0.5 * np.ones_like(f) + 0j)
    fails("tunestab", tmp_path, "master_cm: .*below 1 at every frequency")
    (tmp_path / "tunestab.dat").write_text("frequency amp master_cm\n")
    fails("tunestab", tmp_path, "0 data rows")
