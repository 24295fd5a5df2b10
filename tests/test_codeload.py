import pathlib
import shutil

import pytest

from test_post import figures as post_figures, fails as post_fails

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "codeload"


def run_folder(tmp_path, rule="rule.dat", low="low.dat", loads="loads.dat"):
    for case, name in ((rule, "codeload.dat"), (low, "codeload_low.dat"), (loads, "codeload_loads.dat")):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def figures(folder):
    return post_figures("codeload", folder)[0]


def fails(folder, message):
    return post_fails("codeload", folder, message)


# known departures against a moving vcm, with larger ones before and between the windows
def test_known_departures(tmp_path):
    values = figures(run_folder(tmp_path))
    assert list(values) == ["n1_code0_mv", "out_code0_mv", "n1_code31_mv", "out_code31_mv",
                            "worst_mv", "low_n1_code31_mv", "low_out_code31_mv"]
    expected = {"n1_code0_mv": -6, "out_code0_mv": 4, "n1_code31_mv": 3, "out_code31_mv": -2,
                "worst_mv": 6, "low_n1_code31_mv": -350, "low_out_code31_mv": -320}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-3), name


# worst in each place, each with its sign, the smaller peak of the other sign first
@pytest.mark.parametrize("case, worst, expected", [
    ("rule.dat", "n1_code0_mv", -6),
    ("rule_out_code0.dat", "out_code0_mv", 7),
    ("rule_n1_code31.dat", "n1_code31_mv", 8),
    ("rule_out_code31.dat", "out_code31_mv", -9),
])
def test_worst(tmp_path, case, worst, expected):
    values = figures(run_folder(tmp_path, rule=case))
    assert values[worst] == pytest.approx(expected, abs=1e-3)
    assert values["worst_mv"] == pytest.approx(abs(expected), abs=1e-3)
    others = [name for name in ("n1_code0_mv", "out_code0_mv", "n1_code31_mv", "out_code31_mv")
              if name != worst]
    assert all(abs(values[name]) < abs(expected) for name in others)


# a first load at 590 ns takes in the excursion there
def test_load_times_from_file(tmp_path):
    values = figures(run_folder(tmp_path, loads="loads_early.dat"))
    assert values["n1_code0_mv"] == pytest.approx(-20, abs=1e-3)
    assert values["out_code0_mv"] == pytest.approx(-15, abs=1e-3)
    assert values["worst_mv"] == pytest.approx(20, abs=1e-3)
    assert values["n1_code31_mv"] == pytest.approx(3, abs=1e-3)


@pytest.mark.parametrize("missing", ["rule", "low", "loads"])
def test_missing_file(tmp_path, missing):
    fails(run_folder(tmp_path, **{missing: None}), "No such file")


def test_garbled_record(tmp_path):
    fails(run_folder(tmp_path, rule="rule_garbled.dat"), "'0.8x' is not a number")


def test_loads_without_window(tmp_path):
    fails(run_folder(tmp_path, loads="loads_no_window.dat"), "0 values of window")


def test_overlapping_windows(tmp_path):
    fails(run_folder(tmp_path, loads="loads_overlap.dat"), "falls in the first load's window")


@pytest.mark.parametrize("rule, low, name", [
    ("rule_short.dat", "low.dat", "codeload.dat, code31"),
    ("rule.dat", "low_short.dat", "codeload_low.dat, code31"),
])
def test_record_ends_before_window(tmp_path, rule, low, name):
    fails(run_folder(tmp_path, rule=rule, low=low), f"{name} load: record covers 0 to 0.75 us")
