#!/usr/bin/env python3
"""Magic's antenna check on drawn cells, with the kit's ratios from Magic's technology file."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMEOUT_S = 600

# The cell is flattened before extraction, so the check sees one .ext file and every device
# in the top cell. Extraction writes its .ext files into Magic's working folder (extract do
# local), which is the cell's own folder under build/antenna. Without the debug setting,
# antennacheck reports violations only as feedback areas, so both are printed and compared.
TCL = """crashbackups stop
drc off
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts "antenna: no cell {cell} in the GDS"
    quit -noprompt
}}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no all
extract all
feedback clear
antennacheck debug
antennacheck
puts "antenna feedback [feedback count]"
puts "antenna scale [cif scale out]"
quit -noprompt
"""

VIOLATION = re.compile(r"Antenna violation detected at plane (\w+)( contact)?")
RATIO = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)")
GATE = re.compile(r"Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)")
FEEDBACK = re.compile(r"antenna feedback (\S*)")
SCALE = re.compile(r"antenna scale (\S*)")
MOSFET = re.compile(r"^device (fet|mosfet|msubckt|asymmetric) ", re.M)


class AntennaError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise AntennaError(f"unreadable {what} {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise AntennaError(f"{what} {text!r} is not a positive number")
    return value


def one_line(pattern, lines, what):
    found = [m for m in map(pattern.fullmatch, lines) if m]
    if len(found) != 1:
        raise AntennaError(f"{len(found)} lines of {what} in Magic's output, expected one")
    return found[0].group(1)


def parse(log):
    """Violations in Magic's log: (plane, ratio, limit, gate rectangle in um) each."""
    lines = [line.strip() for line in log.splitlines()]
    for line in lines:
        if line.startswith("antenna: "):
            raise AntennaError(line.removeprefix("antenna: "))
    if "Running antenna checks." not in lines or "antennacheck finished." not in lines:
        raise AntennaError("Magic's output does not show a finished antenna check")

    feedback = one_line(FEEDBACK, lines, "feedback count")
    if not feedback.isdigit():
        raise AntennaError(f"unreadable feedback count {feedback!r}")
    scale = number(one_line(SCALE, lines, "scale"), "scale")

    violations = []
    for index, line in enumerate(lines):
        if line.startswith("Effective antenna ratio") and not VIOLATION.fullmatch(lines[index - 1]):
            raise AntennaError(f"ratio without a violation: {line!r}")
        if "antenna violation" not in line.lower():
            continue
        block = lines[index:index + 3] + ["", "", ""]
        plane, ratio, gate = VIOLATION.fullmatch(block[0]), RATIO.fullmatch(block[1]), GATE.fullmatch(block[2])
        if not (plane and ratio and gate):
            raise AntennaError(f"unreadable violation report: {' / '.join(block[:3])!r}")
        value, limit = number(ratio.group(1), "ratio"), number(ratio.group(2), "limit")
        # %g prints six digits, so a ratio just over its limit can print equal to it
        if value < limit:
            raise AntennaError(f"violation with ratio {value} under its limit {limit}")
        rect = tuple(round(int(c) * scale, 3) for c in gate.groups())
        violations.append((plane.group(1) + (plane.group(2) or ""), value, limit, rect))

    # Every violation marks its gate and antenna areas as feedback, and nothing else leaves
    # feedback after the clear, so exactly one of the two being zero means a report we misread.
    if (int(feedback) > 0) != (len(violations) > 0):
        raise AntennaError(f"Magic left {feedback} feedback areas but reported {len(violations)} violations")
    return violations


def mosfets(ext):
    return len(MOSFET.findall(ext))


def check(cell, gds, work):
    """Runs Magic on one cell and returns its violations; AntennaError if the check cannot stand."""
    if not os.path.isfile(gds):
        raise AntennaError(f"no {os.path.relpath(gds, ROOT)}")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    with open(os.path.join(work, "antenna.tcl"), "w") as f:
        f.write(TCL.format(gds=os.path.abspath(gds), cell=cell))

    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    log_path = os.path.join(work, "magic.log")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "antenna.tcl"], cwd=work,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"Magic did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise AntennaError(f"Magic did not start: {error}") from None

    # stdout first, then stderr, where Magic writes each violation's lines together
    log = result.stdout + result.stderr
    with open(log_path, "w") as f:
        f.write(log)
    where = os.path.relpath(log_path, ROOT)
    if result.returncode != 0:
        raise AntennaError(f"Magic exited with {result.returncode}, see {where}")
    try:
        violations = parse(log)
    except AntennaError as error:
        raise AntennaError(f"{error}, see {where}") from None

    # A check over no transistor passes trivially, which would hide a wrong top cell.
    ext = os.path.join(work, f"{cell}_flat.ext")
    if not os.path.isfile(ext):
        raise AntennaError(f"Magic wrote no {os.path.relpath(ext, ROOT)}")
    with open(ext) as f:
        if mosfets(f.read()) == 0:
            raise AntennaError(f"no MOSFET in {os.path.relpath(ext, ROOT)}")
    return violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds-dir", default=os.path.join(ROOT, "build", "layout"),
                        help="folder of CELL.gds (default build/layout)")
    args = parser.parse_args()

    failed = False
    for cell in args.cells:
        gds = os.path.join(args.gds_dir, f"{cell}.gds")
        try:
            violations = check(cell, gds, os.path.join(ROOT, "build", "antenna", cell))
        except AntennaError as error:
            print(f"{cell}: antenna check failed, {error}")
            failed = True
            continue
        print(f"{cell}: {len(violations)} antenna violation{'' if len(violations) == 1 else 's'}")
        for plane, ratio, limit, (x1, y1, x2, y2) in violations:
            print(f"  {plane}: ratio {ratio:g} against {limit:g}, gate at ({x1}, {y1}) to ({x2}, {y2}) um")
        failed = failed or bool(violations)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
