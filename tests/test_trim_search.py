import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
STEP = 0.02175
TARGET = 10e6
CODES = range(32)

# Same start-up settings as the sign-off runs for sky130, so the decks parse in the same mode.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# deck's own analysis after the search, which leaves the filter at the run's conditions
RUN_CONDITIONS = """.control
echo "runtemp = $runtemp"
echo "runvdd = $runvdd"
save outp outn sigp sign
ac dec 40 10k 100meg
let gain = db((v(outp)-v(outn))/(v(sigp)-v(sign)))
let level = gain[0] - 3.0103
meas ac fcrun when gain=level fall=1
save temp_probe vdd_probe
op
print v(temp_probe) v(vdd_probe)
.endc
"""


def drift(tempco, vddco, temp, vdd):
    return (1 + tempco * (temp - 27)) * (1 + vddco * (vdd - 1.8))


def cutoff(f0, code, scale=1.0):
    return scale * f0 / (1 + code * STEP)


def nearest_code(f0, scale=1.0):
    return min(CODES, key=lambda code: abs(cutoff(f0, code, scale) - TARGET))


def last_code_above(f0):
    return max((code for code in CODES if cutoff(f0, code) >= TARGET), default=None)


def run_deck(folder, case, temp=27, vdd=1.8, params=None, control=""):
    """Build a deck the way the sign-off runs do and simulate it. Returns the log."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    body = (CASES / case).read_text().split("\n", 1)[1]
    search = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), (ROOT / "benches" / "trim_search.inc").read_text())
    overrides = " ".join(f"{name}={value}" for name, value in {"vdd": vdd, **(params or {})}.items())
    deck = "\n".join([f"* {case} at {temp} C, {vdd} V", f".temp {temp}", f".param vdd={vdd}",
                      body, search, control, f".param {overrides}", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, log
    return log


def found_code(log):
    codes = re.findall(r"(?m)^code = (\d+)\s*$", log)
    assert len(codes) == 1, log
    return int(codes[0])


def trials(log):
    return [(int(code), float(value)) for code, value in
            re.findall(r"(?m)^trim search: code (\d+) cutoff (\S+) Hz", log)]


def printed(log, name):
    return float(re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+?),?\s", log)[1])


def clean(log):
    return not re.search(r"(?im)^\s*(error|warning)\b|failed!", log)


# known answers at 27 C and 1.8 V

@pytest.mark.parametrize("f0, last, expected", [
    (12.65e6, 12, 12),
    (14.52e6, 20, 21),
    (11.56e6, 7, 7),
    (16.69e6, 30, 31),
    (9.5e6, None, 0),
    (17.5e6, 31, 31),
], ids=["mid_range", "upper_neighbour", "lower_neighbour", "upper_neighbour_at_top",
        "below_range", "above_range"])
def test_known_code(tmp_path, f0, last, expected):
    assert last_code_above(f0) == last
    assert nearest_code(f0) == expected
    if last is not None and last < 31:
        # Keep every case 0.2 % of 10 MHz away from both decisions, well beyond the measure's error.
        above, below = cutoff(f0, last) - TARGET, TARGET - cutoff(f0, last + 1)
        assert min(above, below, abs(above - below)) > 0.002 * TARGET

    log = run_deck(tmp_path, "ideal_biquad.sp", params={"f0": f0})

    assert found_code(log) == expected
    assert clean(log), log
    for code, value in trials(log):
        assert value == pytest.approx(cutoff(f0, code), rel=1e-3)

    # the guess and its bracket, none measured twice
    codes = [code for code, value in trials(log)]
    assert len(codes) <= 4 and len(set(codes)) == len(codes)
    candidates = {0, 1} if last is None else {last, min(last + 1, 31)}
    assert candidates <= set(codes)


@pytest.mark.parametrize("step", [0.03, 0.015])
def test_guess_off_the_step_walks_to_the_bracket(tmp_path, step):
    # The guess assumes a 2.18% step, so a filter with another step starts codes away from its
    # bracket and must still end on the bisection's code.
    f0 = 12.65e6
    table = [f0 / (1 + code * step) for code in CODES]
    last = max(code for code in CODES if table[code] >= TARGET)
    expected = min((last, last + 1), key=lambda code: abs(table[code] - TARGET))

    log = run_deck(tmp_path, "ideal_biquad.sp", params={"f0": f0, "step": step})

    assert found_code(log) == expected
    codes = [code for code, value in trials(log)]
    assert {last, last + 1} <= set(codes)
    assert len(set(codes)) == len(codes)
    for code, value in trials(log):
        assert value == pytest.approx(table[code], rel=1e-3)


# run conditions

@pytest.mark.parametrize("temp, vdd", [(85, 1.89), (-40, 1.71)])
def test_search_at_typical_conditions(tmp_path, temp, vdd):
    f0, tempco, vddco = 12.65e6, -3e-3, 0.5
    scale = drift(tempco, vddco, temp, vdd)
    assert nearest_code(f0, scale) != nearest_code(f0)

    log = run_deck(tmp_path, "ideal_biquad.sp", temp, vdd,
                   {"f0": f0, "tempco": tempco, "vddco": vddco}, RUN_CONDITIONS)

    assert found_code(log) == 12
    assert clean(log), log
    for code, value in trials(log):
        assert value == pytest.approx(cutoff(f0, code), rel=1e-3)

    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    assert temperatures[0] == temp
    assert set(temperatures[1:-2]) == {27}
    assert temperatures[-2:] == [temp, temp]

    assert printed(log, "runtemp") == temp
    assert printed(log, "runvdd") == vdd
    assert printed(log, "v(temp_probe)") == pytest.approx(temp)
    assert printed(log, "v(vdd_probe)") == pytest.approx(vdd)
    assert printed(log, "fcrun") == pytest.approx(cutoff(f0, 12, scale), rel=1e-3)


# garbled filter

def test_flat_response_keeps_every_bit(tmp_path):
    log = run_deck(tmp_path, "flat_response.sp")

    # The search reads a response that never falls 3 dB as a cutoff above the sweep, guesses the
    # top code from it and returns 31 with no error of its own. Only the failed measures and the
    # 1e12 Hz cutoffs in the log set it apart from a filter that really needs code 31, so the
    # bench's own cutoff figure must catch it.
    assert found_code(log) == 31
    assert [code for code, value in trials(log)] == [13, 31]
    assert all(value == 1e12 for code, value in trials(log))
    assert len(re.findall(r"(?m)^\s*meas ac cutoff .* failed!", log)) == 2
