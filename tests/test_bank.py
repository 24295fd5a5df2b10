import numpy as np
import pytest

import benchdata
from test_post import figures as post_figures, fails as post_fails

CODES = np.arange(32)


def figures(folder):
    return post_figures("bank", folder)[0]


def fails(folder, message):
    return post_fails("bank", folder, message)


def write_banks(folder, cap1, cap2, sign=1):
    """One file per code, each bank's admittance j w C over 1 to 100 MHz."""
    freq = benchdata.log_sweep(1e6, 1e8, 10)
    omega = 2j * np.pi * freq
    for code in CODES:
        benchdata.write_wrdata(folder / f"bank_{code}.dat", "frequency", freq,
                               {"y1": sign * omega * cap1[code], "y2": sign * omega * cap2[code]})


def line(c0, step):
    return c0 + step * CODES


def test_straight_lines(tmp_path):
    write_banks(tmp_path, line(13e-12, 280e-15), line(5e-12, 140e-15))
    values = figures(tmp_path)
    assert list(values) == ["inl1_step", "c0_1_pf", "step1_ff", "inl2_step", "c0_2_pf", "step2_ff"]
    assert values["inl1_step"] == pytest.approx(0, abs=1e-4)
    assert values["inl2_step"] == pytest.approx(0, abs=1e-4)
    assert values["c0_1_pf"] == pytest.approx(13, rel=1e-4)
    assert values["step1_ff"] == pytest.approx(280, rel=1e-4)
    assert values["c0_2_pf"] == pytest.approx(5, rel=1e-4)
    assert values["step2_ff"] == pytest.approx(140, rel=1e-4)


def test_bow(tmp_path):
    # a parabola through codes 0 and 31 that peaks at 0.2 step at codes 15 and 16
    step = 140e-15
    bow = 0.2 * step * CODES * (31 - CODES) / (15 * 16)
    write_banks(tmp_path, line(13e-12, 2 * step), line(5e-12, step) + bow)
    values = figures(tmp_path)
    assert values["inl1_step"] == pytest.approx(0, abs=1e-4)
    assert values["inl2_step"] == pytest.approx(0.2, abs=1e-4)
    assert values["step2_ff"] == pytest.approx(140, rel=1e-4)


def test_doubled_msb(tmp_path):
    # bit 4 at 32 steps: the end-point line rises by 47/31 of a step per code, and codes 15 and 16
    # lie 240/31 steps off it
    step = 140e-15
    msb = 16 * step * (CODES >= 16)
    write_banks(tmp_path, line(13e-12, 2 * step) + 2 * msb, line(5e-12, step))
    values = figures(tmp_path)
    assert values["inl1_step"] == pytest.approx(240 / 47, rel=1e-4)
    assert values["step1_ff"] == pytest.approx(2 * 140 * 47 / 31, rel=1e-4)
    assert values["inl2_step"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("early, late", [(0.2, -0.15), (0.15, -0.2)])
def test_worst_in_either_place(tmp_path, early, late):
    step = 140e-15
    cap = line(5e-12, step)
    cap[5] += early * step
    cap[26] += late * step
    write_banks(tmp_path, cap * 2.6, cap)
    values = figures(tmp_path)
    assert values["inl1_step"] == pytest.approx(0.2, abs=1e-4)
    assert values["inl2_step"] == pytest.approx(0.2, abs=1e-4)


def test_negative_admittance(tmp_path):
    write_banks(tmp_path, line(13e-12, 280e-15), line(5e-12, 140e-15), sign=-1)
    fails(tmp_path, "not positive")


def test_falling_capacitance(tmp_path):
    write_banks(tmp_path, line(13e-12, 280e-15)[::-1].copy(), line(5e-12, 140e-15))
    fails(tmp_path, "falls from code 0 to code 31")


def test_missing_and_garbled(tmp_path):
    fails(None, "SIGNOFF_DIR is not set")
    fails(tmp_path / "nowhere", "not a directory")
    write_banks(tmp_path, line(13e-12, 280e-15), line(5e-12, 140e-15))
    (tmp_path / "bank_17.dat").unlink()
    fails(tmp_path, "bank_17.dat: No such file")

    write_banks(tmp_path, line(13e-12, 280e-15), line(5e-12, 140e-15))
    path = tmp_path / "bank_3.dat"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, "bank_3.dat line 5: .* is not a number")


def test_missing_column(tmp_path):
    freq = benchdata.log_sweep(1e6, 1e8, 10)
    for code in CODES:
        benchdata.write_wrdata(tmp_path / f"bank_{code}.dat", "frequency", freq,
                               {"y1": 2j * np.pi * freq * 1e-12})
    fails(tmp_path, "no column y2")


def test_sweep_without_10_mhz(tmp_path):
    freq = benchdata.log_sweep(1e6, 5e6, 10)
    for code in CODES:
        benchdata.write_wrdata(tmp_path / f"bank_{code}.dat", "frequency", freq,
                               {"y1": 2j * np.pi * freq * 1e-12, "y2": 2j * np.pi * freq * 1e-12})
    fails(tmp_path, "outside the sweep")
