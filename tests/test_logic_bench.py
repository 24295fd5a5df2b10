import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def read(name):
    return (CASES / name).read_text()


def test_passing_logs():
    assert logic_run.read_figure(read("pass.log"), "failures") == 0
    assert logic_run.read_figure(read("reset_pass.log"), "x_outputs") == 0


def test_counted_failures_and_unknown_outputs():
    assert logic_run.read_figure(read("failures.log"), "failures") == 2
    assert logic_run.read_figure(read("reset_unknown.log"), "x_outputs") == 2


@pytest.mark.parametrize("case, name", [
    ("truncated.log", "failures"),
    ("garbled.log", "failures"),
    ("undercount.log", "failures"),
    ("reset_out_of_order.log", "x_outputs"),
    ("pass.log", "x_outputs"),
])
def test_bad_logs_fail(case, name):
    with pytest.raises(logic_run.BenchError):
        logic_run.read_figure(read(case), name)


def test_empty_log_fails():
    with pytest.raises(logic_run.BenchError):
        logic_run.read_figure("", "failures")


def test_missing_tool_prints_no_figure(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "run.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "iverilog" in result.stderr
