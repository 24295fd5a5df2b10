#!/usr/bin/env python3
"""Runs and single-threaded time of each bench and fault in one sign-off run folder."""

import argparse
import pathlib
import sys

# files that every simulation folder of a sign-off run holds: a deck's, or a command bench's
RUN_MARKERS = (("run.log", "run.log.cmd"), ("command.log", "command.log.cmd"))


class ReadError(Exception):
    pass


def run_seconds(folder):
    """Time from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise ReadError(f"{folder} holds {len(times)} file(s), no run time")
    return max(times) - min(times)


def run_folders(spec):
    """Every simulation folder under a spec folder, as (bench, folder)."""
    found = []
    for markers in RUN_MARKERS:
        for marker in spec.rglob(markers[0]):
            folder = marker.parent
            if all((folder / name).is_file() for name in markers):
                found.append((folder.relative_to(spec).parts[0], folder))
    return found


def tally(run):
    """{group: [runs, seconds, longest]} for the rows (by bench) and the faults (by fault)."""
    run = pathlib.Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise ReadError(f"{spec} is missing")
    rows = {}
    for bench, folder in run_folders(spec):
        add(rows, bench, run_seconds(folder))
    if not rows:
        raise ReadError(f"no run folders under {spec}")

    # A fault that only builds and checks the layout has no simulation folder and counts 0 runs.
    faults = {}
    for fault in sorted(path for path in (run / "faults").glob("*") if path.is_dir()):
        faults[fault.name] = [0, 0.0, 0.0]
        fault_spec = fault / "run" / "spec"
        if fault_spec.is_dir():
            for _, folder in run_folders(fault_spec):
                add(faults, fault.name, run_seconds(folder))
    return rows, faults


def add(table, name, seconds):
    entry = table.setdefault(name, [0, 0.0, 0.0])
    entry[0] += 1
    entry[1] += seconds
    entry[2] = max(entry[2], seconds)


def markdown(title, table):
    lines = [f"| {title} | Runs | Single-threaded time (s) | Longest run (s) |", "|---|---|---|---|"]
    for name, (count, seconds, longest) in sorted(table.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {count} | {seconds:.0f} | {longest:.0f} |")
    total = sum(entry[1] for entry in table.values())
    lines.append(f"| total | {sum(entry[0] for entry in table.values())} | {total:.0f} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="+", help="sign-off run folders, such as build/signoff/lpf")
    args = parser.parse_args()
    try:
        for run in args.run:
            rows, faults = tally(run)
            print(f"{run}\n\n{markdown('Bench', rows)}\n")
            if faults:
                print(f"{markdown('Fault', faults)}\n")
    except (ReadError, OSError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
