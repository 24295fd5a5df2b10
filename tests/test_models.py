import cmath
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
MODULES = ["pb_gm_va", "pb_capbank_va"]
SOURCE_OHMS = 500
PRINTED = re.compile(r"(\w+) = (\S+?)(?:,(\S+))?")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    assert match, f"not a number: {text!r}"
    return float(match.group(1)) * SCALE[match.group(2)]


def deck_params(deck):
    params = {}
    for line in (CASES / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for pair in line.split()[1:]:
                name, value = pair.split("=")
                params[name.lower()] = spice_number(value)
    return params


@pytest.fixture(scope="session")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    for module in MODULES:
        done = subprocess.run([tool("openvaf"), str(ROOT / "models" / f"{module}.va"), "-o",
                               str(folder / f"{module}.osdi")], capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def simulate(deck, libraries, folder):
    for library in libraries.glob("*.osdi"):
        shutil.copy(library, folder)
    return subprocess.run([tool("ngspice"), "-b", str(CASES / deck)], cwd=folder,
                          capture_output=True, text=True)


def run_deck(deck, libraries, folder):
    done = simulate(deck, libraries, folder)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"\berror\b", output, re.IGNORECASE), output
    values = {}
    for line in done.stdout.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match:
            real = float(match.group(2))
            values[match.group(1)] = real if match.group(3) is None else complex(real, float(match.group(3)))
    return values


def relative(value, expected):
    return abs(value / expected - 1)


# transconductance cell

def test_transconductance_and_sign(libraries, tmp_path):
    p = deck_params("model_gm_gain.sp")
    values = run_deck("model_gm_gain.sp", libraries, tmp_path)

    for name in ["glead", "glag"]:
        assert values[name].real > 0
        assert relative(values[name].real, p["g"]) < 1e-3
    assert values["idd"] == 0


def test_phase_follows_signed_tau(libraries, tmp_path):
    p = deck_params("model_gm_gain.sp")
    values = run_deck("model_gm_gain.sp", libraries, tmp_path)

    omega = 2 * math.pi * 10e6
    expected = {name: math.degrees(math.atan(omega * p[name]) - math.atan(omega / (2 * math.pi * p["fp"])))
                for name in ["lead", "lag"]}
    assert expected["lead"] > 0 > expected["lag"]
    for name in ["lead", "lag"]:
        phase = math.degrees(cmath.phase(values["h" + name]))
        assert abs(phase - expected[name]) < 0.01, (name, phase, expected[name])


def test_input_capacitance(libraries, tmp_path):
    p = deck_params("model_gm_gain.sp")
    values = run_deck("model_gm_gain.sp", libraries, tmp_path)

    omega = 2 * math.pi * 10e6
    assert relative(-values["iinp"].imag / (omega * 0.5), p["ci"]) < 1e-3
    assert relative(values["iinn"].imag / (omega * 0.5), p["ci"]) < 1e-3


def test_output_conductance_common_mode_hold_and_capacitance(libraries, tmp_path):
    p = deck_params("model_gm_load.sp")
    values = run_deck("model_gm_load.sp", libraries, tmp_path)

    # go and k differ by 30x, so either one leaking into the other drive shows
    omega = 2 * math.pi * 10e6
    for name in ["ydp", "ydn"]:
        assert relative(values[name].real, p["go"]) < 1e-3, name
    for name in ["ycp", "ycn"]:
        assert relative(values[name].real, p["k"]) < 1e-3, name
    for name in ["ydp", "ydn", "ycp", "ycn"]:
        assert relative(values[name].imag / omega, p["co"]) < 1e-3, name


def model_current(p, vd):
    u = p["g"] * vd / p["plateau"]
    return p["plateau"] * math.tanh(u * (1 + u * u * (p["cubic"] + p["quintic"] * u * u)))


def test_current_curve_plateau_and_small_signal_slope(libraries, tmp_path):
    p = deck_params("model_gm_dc.sp")
    values = run_deck("model_gm_dc.sp", libraries, tmp_path)

    assert relative(values["ihigh"], p["plateau"]) < 1e-6
    assert relative(values["ilow"], -p["plateau"]) < 1e-6
    assert relative(values["slope"], p["g"]) < 1e-3
    assert values["icommon"] < 1e-12
    assert values["isupply"] == 0


def test_current_curve_follows_both_terms(libraries, tmp_path):
    p = deck_params("model_gm_dc.sp")
    values = run_deck("model_gm_dc.sp", libraries, tmp_path)

    # the two terms swapped move both points by more than 1%
    for name, vd in (("imid", 0.1), ("iknee", 0.15)):
        assert relative(values[name], model_current(p, vd)) < 1e-4, name
        swapped = dict(p, cubic=p["quintic"], quintic=p["cubic"])
        assert relative(model_current(swapped, vd), model_current(p, vd)) > 0.01, name


def test_broken_source_does_not_compile(tmp_path):
    source = (ROOT / "models" / "pb_gm_va.va").read_text()
    broken = tmp_path / "pb_gm_va.va"
    broken.write_text(source.replace("endmodule", ""))
    done = subprocess.run([tool("openvaf"), str(broken), "-o", str(tmp_path / "pb_gm_va.osdi")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "pb_gm_va.osdi").exists()


def test_missing_library_is_an_error(libraries, tmp_path):
    done = simulate("model_missing.sp", libraries, tmp_path)
    output = done.stdout + done.stderr
    assert done.returncode != 0, output
    assert "pb_gm_missing.osdi" in output
    assert "couldn't be loaded" in output


def test_make_target_names_every_library():
    done = subprocess.run(["make", "-B", "-n", "models"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for module in MODULES:
        assert f"openvaf models/{module}.va -o build/models/{module}.osdi" in done.stdout


# trim bank

def test_bank_capacitance_per_code(libraries, tmp_path):
    p = deck_params("model_bank.sp")
    values = run_deck("model_bank.sp", libraries, tmp_path)

    omega = 2 * math.pi * 1e6
    assert values["itrim"] == 0
    for code in [0, 1, 5, 31]:
        for side in "pn":
            capacitance = values[f"y{side}{code}"].imag / omega
            assert relative(capacitance, p["c0"] + code * p["cu"]) < 1e-3, (side, code)


def test_bank_switch_resistance(libraries, tmp_path):
    p = deck_params("model_bank.sp")
    values = run_deck("model_bank.sp", libraries, tmp_path)

    # take the fixed part off so the rest is ron/31 in series with 31 cu
    omega = 2 * math.pi * 100e6
    for side in "pn":
        switched = 1 / (1 / values[f"z{side}31"] - 1j * omega * p["c0"])
        assert relative(switched.real, p["ron"] / 31) < 1e-3, side
        assert relative(-1 / (omega * switched.imag), 31 * p["cu"]) < 1e-3, side


# model filter

def node_admittances(s, p, code):
    y1 = (s * (p["c0_n1"] + 2 * p["co"] + p["ci"]) + 2 * p["go"]
          + s * code * p["cu_n1"] / (1 + s * p["ron_n1"] * p["cu_n1"]))
    y2 = (s * (p["c0_n2"] + 2 * p["co"] + 2 * p["ci"]) + 2 * p["go"]
          + s * code * p["cu_n2"] / (1 + s * p["ron_n2"] * p["cu_n2"]))
    return y1, y2


def lpf_response(freq, p, code):
    """Differential gain from the source, per side: Y1 v1/2 = G (vin - vout), Y2 vout/2 = G (v1 - vout)."""
    s = 2j * math.pi * freq
    gm = p["g"] * (1 + s * p["tau"]) / (1 + s / (2 * math.pi * p["fp"]))
    y1, y2 = node_admittances(s, p, code)
    source = 1 / (1 + s * SOURCE_OHMS * p["ci"])
    return source * 2 * gm**2 / (y1 * y2 / 2 + gm * y1 + 2 * gm**2)


def predicted_cutoff(p, code):
    low, high = 1e6, 100e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(lpf_response(middle, p, code)) > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return low


def measured_cutoff(freq, gain):
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    assert len(below) and below[0] > 0
    index = below[0]
    assert np.all(gain[index:] < 1 / math.sqrt(2))
    level = 20 * np.log10(gain[index - 1:index + 1])
    logf = np.log(freq[index - 1:index + 1])
    target = -10 * math.log10(2)
    return math.exp(logf[0] + (target - level[0]) * (logf[1] - logf[0]) / (level[1] - level[0]))


def test_deck_values_make_a_10mhz_butterworth():
    for deck in ["model_lpf_ac.sp", "model_lpf_tran.sp"]:
        p = deck_params(deck)
        for code in [0, 13, 31]:
            c1, c2 = (y.imag for y in node_admittances(1j, {**p, "go": 0, "ron_n1": 0, "ron_n2": 0}, code))
            assert relative(c1, 2 * c2) < 1e-9
        c2 = node_admittances(1j, {**p, "go": 0, "ron_n1": 0, "ron_n2": 0}, 13)[1].imag
        assert relative(math.sqrt(2) * p["g"] / (2 * math.pi * c2), 10e6) < 1e-3


def test_filter_cutoff_and_passband(libraries, tmp_path):
    p = deck_params("model_lpf_ac.sp")
    values = run_deck("model_lpf_ac.sp", libraries, tmp_path)

    assert relative(values["isupply"], 2 * p["idd"]) < 1e-9
    assert abs(values["out0"]) < 1e-9
    for name in ["common0", "common31"]:
        assert abs(values[name] - 0.9) < 1e-6
    for name in ["pass0", "pass31"]:
        assert abs(20 * math.log10(values[name])) < 0.05

    data = np.loadtxt(tmp_path / "lpf_ac.dat", skiprows=1)
    for column, code in [(1, 0), (2, 31)]:
        cutoff = measured_cutoff(data[:, 0], data[:, column])
        assert relative(cutoff, predicted_cutoff(p, code)) < 5e-3, (code, cutoff)


def test_lagging_filter_transient_stays_bounded(libraries, tmp_path):
    p = deck_params("model_lpf_tran.sp")
    run_deck("model_lpf_tran.sp", libraries, tmp_path)

    data = np.loadtxt(tmp_path / "lpf_tran.dat", skiprows=1)
    time, vout, common = data[:, 0], data[:, 1], data[:, 2]
    assert time[-1] == pytest.approx(2e-6)
    assert np.all(np.isfinite(data))

    # the last of four periods against the small-signal gain of the same model
    expected = 2 * p["amplitude"] * abs(lpf_response(2e6, p, 13))
    late = vout[time >= 1.5e-6]
    assert relative((late.max() - late.min()) / 2, expected) < 0.02
    assert np.abs(vout).max() < 1.5 * expected
    assert np.abs(common - 0.9).max() < 1e-3
