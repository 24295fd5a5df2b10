import os
import sys
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cputime  # noqa: E402


def make_run(folder, start, seconds, log="run.log"):
    folder.mkdir(parents=True)
    for offset, name in ((0, "run.sp"), (1, log + ".cmd"), (seconds, log)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (start + offset, start + offset))


def test_runs_and_time_per_bench_and_fault(tmp_path):
    make_run(tmp_path / "spec" / "hd3" / "tt", 1000, 120)
    make_run(tmp_path / "spec" / "hd3" / "ss_cold", 5000, 300)
    make_run(tmp_path / "spec" / "tune" / "tt_temp_85", 2000, 20)
    make_run(tmp_path / "spec" / "model" / "ss_cold", 3000, 150, log="command.log")
    make_run(tmp_path / "faults" / "no_startup" / "run" / "spec" / "startup" / "tt_ramp_100n", 100, 45)
    (tmp_path / "faults" / "layout_only").mkdir(parents=True)

    rows, faults = cputime.tally(tmp_path)
    assert rows == {"hd3": [2, 420.0, 300.0], "tune": [1, 20.0, 20.0], "model": [1, 150.0, 150.0]}
    assert faults == {"no_startup": [1, 45.0, 45.0], "layout_only": [0, 0.0, 0.0]}


def test_longest_run_in_either_order(tmp_path):
    make_run(tmp_path / "a" / "spec" / "trim" / "tt", 0, 300)
    make_run(tmp_path / "a" / "spec" / "trim" / "ff_hot", 0, 100)
    make_run(tmp_path / "b" / "spec" / "trim" / "tt", 0, 100)
    make_run(tmp_path / "b" / "spec" / "trim" / "ff_hot", 0, 300)
    assert cputime.tally(tmp_path / "a")[0]["trim"][2] == 300.0
    assert cputime.tally(tmp_path / "b")[0]["trim"][2] == 300.0


def test_table_sorted_with_total(tmp_path):
    text = cputime.markdown("Bench", {"tune": [18, 400.0, 30.0], "hd3": [3, 500.0, 200.0]})
    lines = text.splitlines()
    assert lines[2].startswith("| hd3 | 3 | 500 |")
    assert lines[3].startswith("| tune | 18 | 400 |")
    assert lines[4] == "| total | 21 | 900 | |"


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(cputime.ReadError, match="missing"):
        cputime.tally(tmp_path)


def test_folder_without_both_markers_is_no_run(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x\n")
    with pytest.raises(cputime.ReadError, match="no run folders"):
        cputime.tally(tmp_path)
    (folder / "run.log.cmd").write_text("x\n")
    os.utime(folder / "run.log.cmd", (50, 50))
    os.utime(folder / "run.log", (50, 50))
    assert cputime.tally(tmp_path)[0] == {"noise": [1, 0.0, 0.0]}
