import math
import pathlib
import sys

import numpy as np
import pytest

import modelfit
from benchdata import write_params, write_wrdata
from pbmeas import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import run as model_bench  # noqa: E402

FREQ = np.logspace(3, 8, 101)
OMEGA = 2 * np.pi * FREQ
POLE = 2 * np.pi * modelfit.POLE_HZ


def model_g(gain, tau):
    return gain * (1 + 1j * OMEGA * tau) / (1 + 1j * OMEGA / POLE)


def cell_curve(plateau, gain, cubic, quintic, span=1.0, points=201):
    vd = np.linspace(-span, span, points)
    return vd, modelfit.curve(vd, gain, plateau, cubic, quintic)


# transconductance and phase

@pytest.mark.parametrize("tau", [150e-12, -60e-12])
def test_transconductance_recovers_gain_and_signed_tau(tau):
    found = modelfit.transconductance(FREQ, model_g(365e-6, tau))
    assert found["g"] == pytest.approx(365e-6, rel=1e-6)
    assert found["tau"] == pytest.approx(tau, rel=1e-4)


def test_lag_of_a_pure_delay():
    # 0.1 degree of lag at 10 MHz from a delay, read against the phase at 1 kHz
    delay = 0.1 / 360 / 10e6
    found = modelfit.transconductance(FREQ, 400e-6 * np.exp(-1j * OMEGA * delay))
    assert found["lag_deg"] == pytest.approx(0.1, abs=1e-4)
    assert found["tau"] == pytest.approx(modelfit.tau_for_lag(0.1), rel=1e-6)
    assert found["tau"] < modelfit.tau_for_lag(0.0)


def test_tau_for_lag_gives_the_lag_back():
    for lag in (-0.15, 0.0, 0.2):
        tau = modelfit.tau_for_lag(lag)
        omega = 2 * math.pi * modelfit.FIT_HZ
        model_lag = math.degrees(math.atan(omega / POLE) - math.atan(omega * tau))
        assert model_lag == pytest.approx(lag, abs=1e-9)


def test_inverting_transconductance_fails():
    with pytest.raises(MeasureError, match="inverting"):
        modelfit.transconductance(FREQ, -model_g(365e-6, 150e-12))


def test_fit_point_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        modelfit.transconductance(FREQ[:50], model_g(365e-6, 0)[:50])


# admittances

def test_output_admittance_of_a_parallel_rc():
    found = modelfit.output_admittance(FREQ, 3.6e-6 + 1j * OMEGA * 112e-15)
    assert found["go"] == pytest.approx(3.6e-6, rel=1e-6)
    assert found["co"] == pytest.approx(112e-15, rel=1e-6)


def test_capacitance_of_a_capacitor():
    assert modelfit.capacitance(FREQ, 1j * OMEGA * 93.5e-15) == pytest.approx(93.5e-15, rel=1e-6)


def test_common_mode_conductance():
    assert modelfit.common_mode_conductance(FREQ, 760e-6 - 1j * OMEGA * 2e-12) == pytest.approx(760e-6)


def test_common_mode_sweep_starting_high_fails():
    with pytest.raises(MeasureError, match="above"):
        modelfit.common_mode_conductance(FREQ[60:], np.full(41, 760e-6))


# DC current curve

@pytest.mark.parametrize("plateau, cubic, quintic", [(144e-6, 0.25, 0.1), (288e-6, 0.25, 0.1),
                                                     (144e-6, 0.5, 0.1), (144e-6, 0.25, 0.2)])
def test_current_curve_recovers_plateau_and_both_terms(plateau, cubic, quintic):
    vd, current = cell_curve(plateau, 365e-6, cubic, quintic, span=2.0, points=401)
    found = modelfit.current_curve(vd, current)
    assert found["plateau"] == pytest.approx(plateau, rel=1e-6)
    assert found["cubic"] == pytest.approx(cubic, rel=0.01)
    assert found["quintic"] == pytest.approx(quintic, rel=0.03)
    assert found["g_dc"] == pytest.approx(365e-6, rel=1e-3)
    assert found["curve_err_pct"] < 0.05


def test_current_curve_of_a_plain_tanh_has_no_terms():
    vd, current = cell_curve(144e-6, 365e-6, 0, 0, span=2.0, points=401)
    found = modelfit.current_curve(vd, current)
    assert found["cubic"] == pytest.approx(0, abs=2e-3)
    assert found["quintic"] == pytest.approx(0, abs=2e-3)


def test_current_curve_keeps_the_curvature_of_a_clipped_cubic():
    # A cubic clipped at 144 uA. Below the fitting share the model follows the cubic to 0.2% of the
    # plateau, which a cubic term half or twice as large would miss by 2 to 4%. The clip shows as
    # the departure over the whole sweep.
    vd = np.linspace(-1, 1, 201)
    current = np.clip(365e-6 * vd - 2e-4 * vd ** 3, -144e-6, 144e-6)
    found = modelfit.current_curve(vd, current)
    inside = np.abs(current) <= modelfit.FIT_SHARE * 144e-6
    model = modelfit.curve(vd, found["g_dc"], found["plateau"], found["cubic"], found["quintic"])
    assert np.abs(model - current)[inside].max() < 2e-3 * 144e-6
    assert found["plateau"] == pytest.approx(144e-6)
    assert 1 < found["curve_err_pct"] < 20


def test_current_curve_softer_than_tanh_fails():
    # u / sqrt(1 + u^2) needs a negative cubic term, which would fold the model's curve back
    vd = np.linspace(-10, 10, 2001)
    u = 365e-6 * vd / 144e-6
    with pytest.raises(MeasureError, match="negative term"):
        modelfit.current_curve(vd, 144e-6 * u / np.sqrt(1 + u ** 2))


def test_current_curve_with_a_ripple_fails():
    vd, current = cell_curve(144e-6, 365e-6, 0.25, 0.1)
    ripple = np.where(np.arange(len(vd)) % 2 == 1, 0.02 * 144e-6, 0)
    current = current + np.where(np.abs(vd) < 0.3, ripple, 0)
    with pytest.raises(MeasureError, match="departs"):
        modelfit.current_curve(vd, current)


def test_current_curve_short_of_the_plateau_fails():
    vd, current = cell_curve(300e-6, 365e-6, 0, 0)
    with pytest.raises(MeasureError, match="short of the plateau"):
        modelfit.current_curve(vd, current)


def test_current_curve_of_an_inverted_curve_fails():
    vd, current = cell_curve(144e-6, 365e-6, 0.25, 0.1)
    with pytest.raises(MeasureError, match="does not rise"):
        modelfit.current_curve(vd, -current)


def test_current_curve_of_a_backwards_sweep_fails():
    vd, current = cell_curve(144e-6, 365e-6, 0.25, 0.1)
    with pytest.raises(MeasureError, match="not increasing"):
        modelfit.current_curve(vd[::-1], current[::-1])


def test_current_curve_of_a_short_or_garbled_sweep_fails():
    vd, current = cell_curve(144e-6, 365e-6, 0.25, 0.1)
    with pytest.raises(MeasureError, match="20 points"):
        modelfit.current_curve(vd[90:110], current[90:110])
    current[150] = float("nan")
    with pytest.raises(MeasureError, match="not a number"):
        modelfit.current_curve(vd, current)


# trim bank

def bank_admittance(fixed, unit, ron, code):
    return 1j * OMEGA * fixed + code * 1j * OMEGA * unit / (1 + 1j * OMEGA * ron * unit)


def test_bank_from_codes_0_and_31():
    low = bank_admittance(12.47e-12, 277e-15, 195.0, 0)
    top = bank_admittance(12.47e-12, 277e-15, 195.0, 31)
    found = modelfit.bank(FREQ, low, top)
    assert found["c0"] == pytest.approx(12.47e-12, rel=1e-6)
    assert found["cu"] == pytest.approx(277e-15, rel=1e-6)
    assert found["ron"] == pytest.approx(195.0, rel=1e-6)


def test_bank_with_codes_swapped_gives_negative_unit():
    low = bank_admittance(12.47e-12, 277e-15, 195.0, 0)
    top = bank_admittance(12.47e-12, 277e-15, 195.0, 31)
    assert modelfit.bank(FREQ, top, low)["cu"] < 0


# checks and the worst error

VALUES = {"g": 365e-6, "tau": 150e-12, "fp": 1e9, "plateau": 144e-6, "cubic": 0.25, "quintic": 0.1,
          "go": 3.6e-6, "co": 112e-15,
          "ci": 93e-15, "k": 760e-6, "c0_n1": 12.5e-12, "cu_n1": 277e-15, "ron_n1": 195.0,
          "c0_n2": 4.3e-12, "cu_n2": 140e-15, "ron_n2": 400.0, "idd": 2.7e-3}


def test_check_values_passes_a_negative_tau():
    modelfit.check_values(dict(VALUES, tau=-50e-12))


@pytest.mark.parametrize("name", ["plateau", "cubic", "quintic", "go", "co", "ci", "k", "cu_n2", "ron_n1"])
def test_check_values_fails_a_negative_element(name):
    with pytest.raises(MeasureError, match=name):
        modelfit.check_values(dict(VALUES, **{name: -VALUES[name]}))


def test_check_values_passes_a_plain_tanh_but_no_zero_plateau():
    modelfit.check_values(dict(VALUES, cubic=0.0, quintic=0.0))
    with pytest.raises(MeasureError, match="plateau"):
        modelfit.check_values(dict(VALUES, plateau=0.0))


def test_check_values_fails_a_missing_or_nan_value():
    values = dict(VALUES)
    del values["k"]
    with pytest.raises(MeasureError, match="no value for k"):
        modelfit.check_values(values)
    with pytest.raises(MeasureError, match="nan"):
        modelfit.check_values(dict(VALUES, go=float("nan")))


@pytest.mark.parametrize("errors, expected", [([0.5, -1.2, 1.0], (-1.2, 1)),
                                              ([1.0, -1.2, 0.5], (-1.2, 1)),
                                              ([-0.3, 2.5, 0.1], (2.5, 1)),
                                              ([0.1, 2.5, -0.3], (2.5, 1)),
                                              ([0.5, -0.7, 0.1], (-0.7, 1)),
                                              ([-0.5, 0.7, 0.1], (0.7, 1)),
                                              ([0.9, -0.2], (0.9, 0)),
                                              ([-0.2, -0.9], (-0.9, 1))])
def test_worst_error_in_both_orders(errors, expected):
    assert modelfit.worst_error(np.array(errors)) == expected


# the bench's characterisation on a synthetic run folder

def synthetic_run(folder, values):
    write_wrdata(folder / "gm_g.dat", "frequency", FREQ,
                 {"g": model_g(values["g"], values["tau"]), "yin": 1j * OMEGA * values["ci"]})
    write_wrdata(folder / "gm_out.dat", "frequency", FREQ,
                 {"yout": values["go"] + 1j * OMEGA * values["co"]})
    write_wrdata(folder / "gm_cm.dat", "frequency", FREQ,
                 {"ycm": values["k"] + 1j * OMEGA * 50e-15})
    vd, current = cell_curve(values["plateau"], values["g"], values["cubic"], values["quintic"])
    write_wrdata(folder / "gm_dc.dat", "v-sweep", vd, {"id": current})
    write_params(folder / "gm_op.txt", [("ibias", 0.5e-3), ("icell", 0.55e-3)])
    for code in (0, 31):
        write_wrdata(folder / f"bank_{code}.dat", "frequency", FREQ, {
            "y1": bank_admittance(values["c0_n1"], values["cu_n1"], values["ron_n1"], code),
            "y2": bank_admittance(values["c0_n2"], values["cu_n2"], values["ron_n2"], code)})


def test_characterise_a_synthetic_run(tmp_path):
    synthetic_run(tmp_path, VALUES)
    found = model_bench.characterise(tmp_path)
    for name in ("g", "tau", "go", "co", "ci", "k", "c0_n1", "cu_n1", "ron_n1", "c0_n2", "cu_n2",
                 "ron_n2"):
        assert found[name] == pytest.approx(VALUES[name], rel=1e-4), name
    assert found["plateau"] == pytest.approx(VALUES["plateau"], rel=1e-6)
    assert found["cubic"] == pytest.approx(VALUES["cubic"], rel=0.01)
    assert found["quintic"] == pytest.approx(VALUES["quintic"], rel=0.03)
    assert found["idd"] == pytest.approx(0.5e-3 + 4 * 0.55e-3)


def test_written_params_carry_the_curve(tmp_path):
    synthetic_run(tmp_path, VALUES)
    model_bench.write_params(tmp_path, model_bench.characterise(tmp_path))
    params = {}
    for line in (tmp_path / "model_params.spice").read_text().splitlines():
        if line.startswith(".param"):
            name, value = line.split()[1].split("=")
            params[name] = float(value)
    assert set(params) == set(modelfit.POSITIVE + modelfit.NON_NEGATIVE + ["tau", "fp"])
    assert params["plateau"] == pytest.approx(VALUES["plateau"], rel=1e-6)
    assert params["cubic"] == pytest.approx(VALUES["cubic"], rel=0.01)
    assert params["quintic"] == pytest.approx(VALUES["quintic"], rel=0.03)


def test_characterise_with_a_missing_file_fails(tmp_path):
    synthetic_run(tmp_path, VALUES)
    (tmp_path / "gm_cm.dat").unlink()
    with pytest.raises(MeasureError, match="gm_cm.dat"):
        model_bench.characterise(tmp_path)


def test_characterise_with_a_garbled_file_fails(tmp_path):
    synthetic_run(tmp_path, VALUES)
    (tmp_path / "bank_31.dat").write_text("frequency y1 y1 y2 y2\n1e6 oops 1 2 3\n2e6 1 2 3 4\n")
    with pytest.raises(MeasureError, match="bank_31.dat"):
        model_bench.characterise(tmp_path)


def test_characterise_with_a_missing_or_garbled_dc_sweep_fails(tmp_path):
    synthetic_run(tmp_path, VALUES)
    (tmp_path / "gm_dc.dat").write_text("v-sweep id\n-1 -1.4e-4\n0 oops\n1 1.4e-4\n")
    with pytest.raises(MeasureError, match="gm_dc.dat"):
        model_bench.characterise(tmp_path)
    (tmp_path / "gm_dc.dat").unlink()
    with pytest.raises(MeasureError, match="gm_dc.dat"):
        model_bench.characterise(tmp_path)


def test_characterise_with_a_negative_output_conductance_fails(tmp_path):
    synthetic_run(tmp_path, dict(VALUES, go=-2e-6))
    with pytest.raises(MeasureError, match="go"):
        model_bench.characterise(tmp_path)


def test_bench_without_its_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model_bench.measure()
