import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "antenna"

spec = importlib.util.spec_from_file_location("antenna", ROOT / "layout" / "antenna.py")
antenna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antenna)


def parse(case):
    return antenna.parse((CASES / case).read_text())


# reports that Magic finished

def test_clean_report_reads_zero():
    assert parse("clean.log") == []


def test_each_violation_with_its_plane_ratio_and_gate():
    assert parse("two_violations.log") == [
        ("metal2", 4570.76, 400, (9.925, -0.365, 10.075, 0.055)),
        ("metal1", 4576.17, 400, (-0.075, -0.365, 0.075, 0.055)),
    ]


def test_contact_violation_keeps_its_plane_apart():
    log = (CASES / "two_violations.log").read_text().replace("plane metal1", "plane metal1 contact")
    assert [v[0] for v in antenna.parse(log)] == ["metal2", "metal1 contact"]


def test_ratio_printed_equal_to_its_limit_is_a_violation():
    log = (CASES / "two_violations.log").read_text().replace("ratio 4576.17 >", "ratio 400 >")
    assert [v[1] for v in antenna.parse(log)] == [4570.76, 400]


# reports that must not pass

@pytest.mark.parametrize("case, message", [
    ("unfinished.log", "does not show a finished antenna check"),
    ("no_cell.log", "no cell pb_other in the GDS"),
    ("no_feedback.log", "0 lines of feedback count"),
    ("garbled_feedback.log", "unreadable feedback count '1O'"),
    ("feedback_mismatch.log", "0 feedback areas but reported 2 violations"),
    ("feedback_without_report.log", "3 feedback areas but reported 0 violations"),
    ("garbled_ratio.log", "unreadable ratio '4576.1.7'"),
    ("truncated.log", "unreadable violation report"),
    ("orphan_ratio.log", "ratio without a violation"),
    ("ratio_under_limit.log", "ratio 4576.17 under its limit 40000"),
    ("garbled_scale.log", "unreadable scale '0.0.05'"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(antenna.AntennaError, match=message):
        parse(case)


def test_empty_output_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.parse("")


# extraction

def test_mosfets_counted_apart_from_other_devices():
    assert antenna.mosfets((CASES / "mosfets_ext.txt").read_text()) == 2
    assert antenna.mosfets((CASES / "no_mosfet_ext.txt").read_text()) == 0


def test_missing_gds_fails_before_magic(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "antenna.py"), "--gds-dir", str(tmp_path),
                             "pb_missing"], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("pb_missing: antenna check failed, no ")
    assert not (ROOT / "build" / "antenna" / "pb_missing").exists()
