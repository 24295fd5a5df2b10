import numpy as np
import pytest

import benchdata
from test_post import figures as post_figures, fails as post_fails

CODES = np.arange(32)
STEP = 140e-15


def figures(folder):
    return post_figures("bank", folder)[0]


def fails(folder, message):
    return post_fails("bank", folder, message)


def write_side(folder, side, cap1, cap2, sign=1):
    """One file per code for one driven side, each bank's admittance j w C over 1 to 100 MHz."""
    freq = benchdata.log_sweep(1e6, 1e8, 10)
    omega = 2j * np.pi * freq
    for code in CODES:
        benchdata.write_wrdata(folder / f"bank_{code}_{side}.dat", "frequency", freq,
                               {"y1": sign * omega * cap1[code], "y2": sign * omega * cap2[code]})


def write_banks(folder, cap1, cap2, cap1n=None, cap2n=None, sign=1):
    """Both sides; the n side repeats the p side unless given."""
    write_side(folder, "p", cap1, cap2, sign)
    write_side(folder, "n", cap1 if cap1n is None else cap1n, cap2 if cap2n is None else cap2n, sign)


def line(c0, step):
    return c0 + step * CODES


def bow(peak):
    """A parabola through codes 0 and 31 that peaks at peak steps at codes 15 and 16."""
    return peak * STEP * CODES * (31 - CODES) / (15 * 16)


def test_straight_lines(tmp_path):
    write_banks(tmp_path, line(13e-12, 2 * STEP), line(5e-12, STEP),
                line(12e-12, 2.1 * STEP), line(4.5e-12, 0.9 * STEP))
    values = figures(tmp_path)
    assert list(values) == ["inl1_step", "inl1p_step", "c0_1p_pf", "step1p_ff",
                            "inl1n_step", "c0_1n_pf", "step1n_ff",
                            "inl2_step", "inl2p_step", "c0_2p_pf", "step2p_ff",
                            "inl2n_step", "c0_2n_pf", "step2n_ff"]
    for name in ("inl1_step", "inl1p_step", "inl1n_step", "inl2_step", "inl2p_step", "inl2n_step"):
        assert values[name] == pytest.approx(0, abs=1e-4)
    assert values["c0_1p_pf"] == pytest.approx(13, rel=1e-4)
    assert values["step1p_ff"] == pytest.approx(280, rel=1e-4)
    assert values["c0_1n_pf"] == pytest.approx(12, rel=1e-4)
    assert values["step1n_ff"] == pytest.approx(294, rel=1e-4)
    assert values["c0_2p_pf"] == pytest.approx(5, rel=1e-4)
    assert values["step2p_ff"] == pytest.approx(140, rel=1e-4)
    assert values["c0_2n_pf"] == pytest.approx(4.5, rel=1e-4)
    assert values["step2n_ff"] == pytest.approx(126, rel=1e-4)


def test_bow(tmp_path):
    write_banks(tmp_path, line(13e-12, 2 * STEP), line(5e-12, STEP) + bow(0.2))
    values = figures(tmp_path)
    assert values["inl1_step"] == pytest.approx(0, abs=1e-4)
    assert values["inl2_step"] == pytest.approx(0.2, abs=1e-4)
    assert values["inl2p_step"] == pytest.approx(0.2, abs=1e-4)
    assert values["inl2n_step"] == pytest.approx(0.2, abs=1e-4)
    assert values["step2p_ff"] == pytest.approx(140, rel=1e-4)


@pytest.mark.parametrize("bank", [1, 2])
def test_only_n_half_bent(tmp_path, bank):
    # a fault drawn in the n half alone, which the p side cannot see
    cap1, cap2 = line(13e-12, 2 * STEP), line(5e-12, STEP)
    bent1 = cap1 + 2 * bow(0.3) if bank == 1 else cap1
    bent2 = cap2 + bow(0.3) if bank == 2 else cap2
    write_banks(tmp_path, cap1, cap2, bent1, bent2)
    values = figures(tmp_path)
    other = 3 - bank
    assert values[f"inl{bank}_step"] == pytest.approx(0.3, abs=1e-4)
    assert values[f"inl{bank}n_step"] == pytest.approx(0.3, abs=1e-4)
    assert values[f"inl{bank}p_step"] == pytest.approx(0, abs=1e-4)
    assert values[f"inl{other}_step"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("p_peak, n_peak", [(0.2, 0.12), (0.12, 0.2), (-0.2, 0.12), (0.12, -0.2)])
def test_worse_half(tmp_path, p_peak, n_peak):
    cap1, cap2 = line(13e-12, 2 * STEP), line(5e-12, STEP)
    write_banks(tmp_path, cap1 + 2 * bow(p_peak), cap2 + bow(n_peak), cap1 + 2 * bow(n_peak), cap2 + bow(p_peak))
    values = figures(tmp_path)
    for bank in (1, 2):
        assert values[f"inl{bank}_step"] == pytest.approx(0.2, abs=1e-4)
    assert values["inl1p_step"] == pytest.approx(abs(p_peak), abs=1e-4)
    assert values["inl1n_step"] == pytest.approx(abs(n_peak), abs=1e-4)
    assert values["inl2p_step"] == pytest.approx(abs(n_peak), abs=1e-4)
    assert values["inl2n_step"] == pytest.approx(abs(p_peak), abs=1e-4)


def test_doubled_msb(tmp_path):
    # bit 4 at 32 steps: the end-point line rises by 47/31 of a step per code, and codes 15 and 16
    # lie 240/31 steps off it
    msb = 16 * STEP * (CODES >= 16)
    write_banks(tmp_path, line(13e-12, 2 * STEP) + 2 * msb, line(5e-12, STEP))
    values = figures(tmp_path)
    assert values["inl1_step"] == pytest.approx(240 / 47, rel=1e-4)
    assert values["step1p_ff"] == pytest.approx(2 * 140 * 47 / 31, rel=1e-4)
    assert values["inl2_step"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("early, late", [(0.2, -0.15), (0.15, -0.2)])
def test_worst_in_either_place(tmp_path, early, late):
    cap = line(5e-12, STEP)
    cap[5] += early * STEP
    cap[26] += late * STEP
    write_banks(tmp_path, cap * 2.6, cap)
    values = figures(tmp_path)
    assert values["inl1_step"] == pytest.approx(0.2, abs=1e-4)
    assert values["inl2_step"] == pytest.approx(0.2, abs=1e-4)


def test_negative_admittance(tmp_path):
    write_banks(tmp_path, line(13e-12, 280e-15), line(5e-12, STEP), sign=-1)
    fails(tmp_path, "bank 1, p side: .* not positive")


def test_negative_admittance_n_side(tmp_path):
    write_banks(tmp_path, line(13e-12, 280e-15), line(5e-12, STEP))
    write_side(tmp_path, "n", line(13e-12, 280e-15), line(5e-12, STEP), sign=-1)
    fails(tmp_path, "bank 1, n side: .* not positive")


def test_falling_capacitance(tmp_path):
    cap2 = line(5e-12, STEP)
    write_banks(tmp_path, line(13e-12, 280e-15), cap2, cap2n=cap2[::-1].copy())
    fails(tmp_path, "bank 2, n side: capacitance falls from code 0 to code 31")


@pytest.mark.parametrize("side", ["p", "n"])
def test_missing_and_garbled(tmp_path, side):
    fails(None, "SIGNOFF_DIR is not set")
    fails(tmp_path / "nowhere", "not a directory")
    write_banks(tmp_path, line(13e-12, 280e-15), line(5e-12, STEP))
    (tmp_path / f"bank_17_{side}.dat").unlink()
    fails(tmp_path, f"bank_17_{side}.dat: No such file")

    write_banks(tmp_path, line(13e-12, 280e-15), line(5e-12, STEP))
    path = tmp_path / f"bank_3_{side}.dat"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, f"bank_3_{side}.dat line 5: .* is not a number")


def test_missing_column(tmp_path):
    freq = benchdata.log_sweep(1e6, 1e8, 10)
    write_banks(tmp_path, line(13e-12, 280e-15), line(5e-12, STEP))
    for code in CODES:
        benchdata.write_wrdata(tmp_path / f"bank_{code}_n.dat", "frequency", freq,
                               {"y1": 2j * np.pi * freq * 1e-12})
    fails(tmp_path, "no column y2")


def test_sweep_without_10_mhz(tmp_path):
    freq = benchdata.log_sweep(1e6, 5e6, 10)
    for side in ("p", "n"):
        for code in CODES:
            benchdata.write_wrdata(tmp_path / f"bank_{code}_{side}.dat", "frequency", freq,
                                   {"y1": 2j * np.pi * freq * 1e-12, "y2": 2j * np.pi * freq * 1e-12})
    fails(tmp_path, "outside the sweep")
