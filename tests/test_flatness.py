"""Flatness bench: each code's cutoff from its reference and window sweeps, and fc(k) / V_o(k)."""

import importlib.util
import pathlib

import numpy as np
import pytest

import benchdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flatness", ROOT / "benches" / "loop" / "flatness.py")
flatness = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flatness)
MeasureError = flatness.MeasureError


def sweeps(folder, cutoff, low=0.94, high=1.02, gain=0.99):
    reference = folder / "reference.dat"
    window = folder / "window.dat"
    ref_freq = np.array([5e4, 7.5e4, 1e5])
    benchdata.write_wrdata(reference, "frequency", ref_freq, {"h": benchdata.biquad(ref_freq, cutoff, gain=gain)})
    freq = benchdata.log_sweep(cutoff * low, cutoff * high, 200)
    benchdata.write_wrdata(window, "frequency", freq, {"h": benchdata.biquad(freq, cutoff, gain=gain)})
    return reference, window


def test_code_cutoff_known(tmp_path):
    for cutoff in (7.6e6, 10e6, 16.5e6):
        assert flatness.code_cutoff(*sweeps(tmp_path, cutoff)) == pytest.approx(cutoff, rel=2e-5)


def test_code_cutoff_window_misses(tmp_path):
    with pytest.raises(MeasureError, match="misses"):
        flatness.code_cutoff(*sweeps(tmp_path, 10e6, low=1.01, high=1.08))
    with pytest.raises(MeasureError, match="misses"):
        flatness.code_cutoff(*sweeps(tmp_path, 10e6, low=0.90, high=0.98))


def test_code_cutoff_missing_and_garbled(tmp_path):
    reference, window = sweeps(tmp_path, 10e6)
    window.write_text(window.read_text().replace("e+06", "x+06", 1))
    with pytest.raises(MeasureError):
        flatness.code_cutoff(reference, window)
    with pytest.raises(MeasureError):
        flatness.code_cutoff(tmp_path / "none.dat", window)


def test_flatness_known_tilt():
    capacitance = 10 + 0.2 * np.arange(32)
    cutoffs = 1e8 / capacitance
    outputs = 3.0 / capacitance
    assert flatness.flatness(cutoffs, outputs)["flat_pct"] == pytest.approx(0, abs=1e-9)

    # fc(k) / V_o(k) rising by 1% from code 0 to 31: 0.5% each way about the mean
    tilt = 1 + 0.01 * np.arange(32) / 31
    found = flatness.flatness(cutoffs * tilt, outputs)
    assert found["flat_pct"] == pytest.approx(100 * (tilt.max() / tilt.mean() - 1), rel=1e-9)
    assert found["flat_pct"] == pytest.approx(0.5, rel=0.01)
    assert found["spread_pct"] == pytest.approx(1.0, rel=1e-9)
    doubled = flatness.flatness(cutoffs * (1 + 0.02 * np.arange(32) / 31), outputs)
    assert doubled["flat_pct"] == pytest.approx(2 * found["flat_pct"], rel=0.02)


def test_flatness_worst_in_both_orders():
    cutoffs = np.full(32, 1e7)
    outputs = np.full(32, 0.2)
    outputs[3] = 0.199
    outputs[20] = 0.2005
    forward = flatness.flatness(cutoffs, outputs)
    backward = flatness.flatness(cutoffs[::-1], outputs[::-1])
    assert forward == backward
    product = cutoffs / outputs
    assert forward["flat_pct"] == pytest.approx(100 * (product[3] / product.mean() - 1), rel=1e-9)


def test_flatness_bad_input():
    with pytest.raises(MeasureError, match="not positive"):
        flatness.flatness([1e7, 1e7], [0.2, -0.2])
    with pytest.raises(MeasureError, match="against"):
        flatness.flatness([1e7, 1e7, 1e7], [0.2, 0.2])


def test_nodeset_from_wrnodev(tmp_path):
    source = tmp_path / "x.ic"
    source.write_text("* Intermediate Transient Solution\n* Circuit: t\n.ic v(xdut.ib1) = 0.762621\n.ic v(vdd) = 1.8\n")
    target = flatness.write_nodeset(source, tmp_path / "x.nodeset")
    assert target.read_text() == ".nodeset v(xdut.ib1) = 0.762621\n.nodeset v(vdd) = 1.8\n"
    source.write_text(".ic v(vdd) 1.8\n")
    with pytest.raises(MeasureError, match="unread line"):
        flatness.write_nodeset(source, target)
    source.write_text("* nothing\n")
    with pytest.raises(MeasureError, match="no node voltages"):
        flatness.write_nodeset(source, target)
    with pytest.raises(MeasureError):
        flatness.write_nodeset(tmp_path / "none.ic", target)
