#!/usr/bin/env python3
"""Logic bench of pb_tune_ctrl: the self-checking testbench and the reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ["rtl/pb_tune_ctrl.sv"]

# figure, testbench, log
BENCHES = [
    ("failures", "rtl/tb/pb_tune_tb.sv", "logic.log"),
    ("x_outputs", "rtl/tb/pb_tune_reset_tb.sv", "reset.log"),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def read_figure(text, name):
    """Value of the last figure line of a log, which must be `name = N` with N a whole number."""
    figures = [FIGURE_LINE.match(line) for line in text.splitlines()]
    figures = [match for match in figures if match]
    if not figures:
        raise BenchError(f"no figure line in the log, {name} expected")

    last = figures[-1]
    if last.group(1) != name:
        raise BenchError(f"last figure line is {last.group(0).strip()!r}, {name} expected")
    if not re.fullmatch(r"\d+", last.group(2)):
        raise BenchError(f"{name} is not a count: {last.group(2)!r}")
    value = int(last.group(2))

    # Every failure the testbench reports is on a FAIL line, so a count below them is garbled.
    reported = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if value < reported:
        raise BenchError(f"{name} = {value} below the {reported} FAIL lines of the log")
    return value


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found on PATH")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    values = {}
    try:
        for name, bench, log_name in BENCHES:
            binary = work / Path(bench).stem
            log = work / log_name
            run(["iverilog", "-g2012", "-o", str(binary), bench, *RTL], log)
            values[name] = read_figure(run(["vvp", "-n", str(binary)], log), name)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
