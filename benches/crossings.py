#!/usr/bin/env python3
"""Runs each block's shortest bench, the trim and reach benches, and the tuner's loop and headroom benches at the crossings of the specification's ranges, and writes doc/crossings.md and doc/crossings_tuner.md."""

import argparse
import concurrent.futures
import csv
import datetime
import os
import pathlib
import re
import signal
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import replica  # noqa: E402
CONFIG = "benches/crossings.toml"
LPF_CONFIG = "signoff/lpf.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"

CROSSINGS = {
    "ss_cold": "slow and cold: ss, 1.71 V, -40 C, resistors and capacitors high",
    "ff_lowv_hot": "fast and hot at low supply: ff, 1.71 V, 85 C, resistors and capacitors low",
    "ss_rc_low": "slow transistors with low passives: ss, 1.71 V, -40 C, resistors and capacitors low",
    "ff_rc_high": "fast transistors with high passives: ff, 1.89 V, 85 C, resistors and capacitors high",
}

BENCHES = {
    "gmcell": [],
    "cmloop": [],
    "startup": ["--at", "ramp=100n"],
    "function": [],
    "hd3": [],
    "tune": [],
    "trim": [],
    "reach": [],
    "headroom": [],
}

# longest first, so the pool ends on short runs
RUN_ORDER = ["trim", "hd3", "function", "tune", "reach", "startup", "headroom", "cmloop", "gmcell"]

FILTER_INTRO = ("Here each block's shortest bench, and the trim and reach benches for the banks, runs once, outside "
                "CI, at slow and cold and at the crossings that the specification's ranges also allow.")
TUNER_INTRO = ("Here the tuner's loop bench (at -40, 27 and 85 C, with no mismatch samples) and the master's "
               "headroom bench (over the trials of a run) run once, outside CI, at slow and cold and at the "
               "crossings that the specification's ranges also allow.")

# each set: its configuration, benches with their extra arguments, their run order, the document, the
# sign-off configuration whose layout keys say what is extracted, and the document's opening
SETS = {
    "filter": {"config": CONFIG, "benches": BENCHES, "order": RUN_ORDER, "doc": DOC,
               "drawn": LPF_CONFIG, "title": "# Crossings", "intro": FILTER_INTRO,
               "runs": ", startup at the 100 ns ramp only"},
    "tuner": {"config": "benches/crossings_tuner.toml", "benches": {"loop": ["--samples", "0"], "tunehead": []},
              "order": ["loop", "tunehead"],
              "doc": "doc/crossings_tuner.md", "drawn": "signoff/tune.toml", "title": "# Crossings of the tuner",
              "intro": TUNER_INTRO, "runs": ""},
}

PRINTED = re.compile(r"(\w+) (\S+(?: \S+=\S+)*): (\w+=\S+(?:, \w+=\S+)*)")


class ReadError(Exception):
    pass


# configuration

def load_config(path, root=ROOT):
    """The configuration with its includes, as a list of TOML tables, outermost first."""
    tables = []
    seen = set()
    while path:
        if path in seen:
            raise ReadError(f"{path} includes itself")
        seen.add(path)
        with open(root / path, "rb") as handle:
            table = tomllib.load(handle)
        tables.append(table)
        path = table.get("include")
    return tables


def row_names(tables):
    """Row name and its 'about' text, by the bench that prints its figure."""
    rows = {}
    for table in tables:
        for spec in table.get("spec", []):
            bench = spec["figure"].split(".")[0]
            rows.setdefault(bench, {})[spec["name"]] = spec.get("about", spec["name"])
    return rows


def without_samples(rows, tables, chosen):
    """The rows less those of mismatch samples, for each bench that runs with --samples 0."""
    sampled = {spec["name"] for table in tables for spec in table.get("spec", []) if spec.get("samples")}
    kept = {}
    for bench, names in rows.items():
        arguments = chosen["benches"].get(bench, [])
        none = any(first == "--samples" and second == "0" for first, second in zip(arguments, arguments[1:]))
        kept[bench] = {name: about for name, about in names.items() if not (none and name in sampled)}
    return kept


def drawn_leaves(path=LPF_CONFIG, root=ROOT):
    """The cells that the configuration simulates from their extracted layouts, sorted."""
    return sorted(replica.drawn_cells(root, path))


# one run

def run_bench(crossing, bench, timeout_minutes, chosen=SETS["filter"]):
    out = pathlib.Path(OUT) / crossing / bench
    log = pathlib.Path(OUT) / crossing / f"{bench}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", chosen["config"], bench, "--corner", crossing, "-j", "1", "--out", str(out)]
    command += chosen["benches"][bench]

    # own session, so a time-out also ends the ngspice runs under signoff
    with open(ROOT / log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout_minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            status = None
    return {"crossing": crossing, "bench": bench, "status": status, "out": ROOT / out,
            "log": ROOT / log, "command": " ".join(command), "timeout": timeout_minutes}


def read_table(path):
    """Rows of spec/table.md by their 'about' text."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ReadError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise ReadError(f"{path}: no column {', '.join(missing)}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise ReadError(f"{path}: {len(cells)} cells in a row of {len(header)} columns")
        rows[cells[header.index("Row")]] = dict(zip(header, cells))
    return rows


def read_values(path):
    """Values of spec/values.csv by row name, each a list of (where, value, unit)."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ReadError(f"{path}: header is not row,where,value,unit")
        values = {}
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ReadError(f"{path}: value {record['value']!r} of row {record['row']} is not a number")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def log_reason(log, bench):
    """The lines of a signoff log that say why the bench gave no value."""
    try:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
    except OSError as error:
        return f"no log ({error.strerror})"
    reasons = [line for line in lines if line.startswith(f"{bench} ") and not PRINTED.fullmatch(line)]
    if not reasons:
        reasons = [line for line in lines if "not measured" in line or "error" in line.lower()]
    if not reasons:
        reasons = lines[-1:]
    return " ".join(reasons) or "empty log"


def printed_figures(log, bench):
    """Every figure that the bench printed, by where it ran."""
    figures = []
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError:
        return figures
    for line in lines:
        match = PRINTED.fullmatch(line.strip())
        if match and match.group(1) == bench:
            figures.append((match.group(2), match.group(3).replace("=", " = ")))
    return figures


def judge_run(run, rows):
    """Adds the run's rows, or the reason it failed to run, as signoff left them."""
    run["rows"] = []
    run["figures"] = printed_figures(run["log"], run["bench"])
    if run["status"] is None:
        run["failure"] = f"timed out after {run['timeout']} minutes"
        return run

    try:
        table = read_table(run["out"] / "spec" / "table.md")
        values = read_values(run["out"] / "spec" / "values.csv")
    except (OSError, ReadError, csv.Error) as error:
        reason = log_reason(run["log"], run["bench"])
        run["failure"] = f"exit status {run['status']}, results unreadable ({error}). {reason}"
        return run

    problems = []
    expected = rows.get(run["bench"], {})
    if not expected:
        problems.append("no row reads this bench")
    for name, about in expected.items():
        entry = table.get(about)
        if entry is None:
            problems.append(f"row {name} is not in table.md")
            continue
        status = entry["Status"]
        if not (status.startswith("met") or status.startswith("missed")):
            problems.append(f"row {name} {status}")
        elif name not in values:
            problems.append(f"row {name} has no value in values.csv")
        run["rows"].append({"name": name, "limit": entry["Limit"], "unit": entry["Unit"],
                            "worst": entry["Worst"], "status": status, "values": values.get(name, [])})

    missed = any(row["status"].startswith("missed") for row in run["rows"])
    if run["status"] not in (0, 1):
        problems.append(f"exit status {run['status']}")
    elif run["status"] == 1 and not missed and not problems:
        problems.append("exit status 1 with every row met")
    if problems:
        run["failure"] = "; ".join(problems) + ". " + log_reason(run["log"], run["bench"])
    return run


# report

def where_text(where, crossing):
    text = where[len(crossing):].strip() if where.startswith(crossing) else where
    return text or "at the crossing"


def figure_text(row, crossing):
    return ", ".join(f"{value:.4g} ({where_text(where, crossing)})" for where, value, _ in row["values"])


def netlist_text(drawn, config=LPF_CONFIG):
    if not drawn:
        return f"Every block is simulated from its schematic ({config} gives no cell a layout key)."
    names = ", ".join(drawn[:-1]) + " and " + drawn[-1] if len(drawn) > 1 else drawn[0]
    return (f"{names} {'are' if len(drawn) > 1 else 'is'} extracted from the layout ({config} gives "
            f"{'each' if len(drawn) > 1 else 'it'} a layout key), and every other block is simulated from "
            "its schematic.")


def write_doc(runs, command, drawn, revision, path, chosen=SETS["filter"]):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        chosen["title"],
        "",
        "This file is generated by benches/crossings.py with `make crossings`, so edit the script, not this file.",
        "",
        "The sign-off corners pair slow transistors with cold, low supply and high passives, and fast ones "
        f"with hot, high supply and low passives. {chosen['intro']} Every figure "
        "is written down, misses and failed runs too.",
        "",
        f"Run: `{command}`, {date}, revision {revision}. {netlist_text(drawn, chosen['drawn'])} Each bench ran on its own "
        f"with `signoff sim` at one core{chosen['runs']}. A row's result is signoff's own "
        "verdict on its worst figure.",
    ]
    missed = [f"{row['name']} at {run['crossing']}" + (" (stretch)" if "stretch" in row["status"] else "")
              for run in runs for row in run["rows"] if row["status"].startswith("missed")]
    failed = [f"{run['bench']} at {run['crossing']}" for run in runs if "failure" in run]
    lines += ["", f"Rows missed: {', '.join(missed) or 'none'}. Benches that failed to run: "
                  f"{', '.join(failed) or 'none'}."]

    lines += ["", "| Crossing | Conditions |", "|---|---|"]
    crossings = [name for name in CROSSINGS if any(run["crossing"] == name for run in runs)]
    lines += [f"| {name} | {CROSSINGS[name]} |" for name in crossings]

    for crossing in crossings:
        mine = [run for run in runs if run["crossing"] == crossing]
        lines += ["", f"## {crossing}", "", "| Bench | Row | Limit | Figures | Result |", "|---|---|---|---|---|"]
        for run in mine:
            for row in run["rows"]:
                limit = f"{row['limit']} {row['unit']}".strip()
                figures = figure_text(row, crossing) or "none"
                lines.append(f"| {run['bench']} | {row['name']} | {limit} | {figures} | {row['status']} |")

        printed = [(run["bench"], where, text) for run in mine for where, text in run["figures"]]
        if printed:
            lines += ["", "All printed figures:", "", "| Bench | Where | Figures |", "|---|---|---|"]
            lines += [f"| {bench} | {where_text(where, crossing)} | {text} |" for bench, where, text in printed]

        failed = [run for run in mine if "failure" in run]
        lines += [""]
        if failed:
            lines += ["Benches that failed to run:", ""]
            lines += [f"- {run['bench']}: {run['failure']} (log {os.path.relpath(run['log'], ROOT)})"
                      for run in failed]
        else:
            lines += ["No bench failed to run."]

    (ROOT / path).write_text("\n".join(lines) + "\n")


def revision_text():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit} with uncommitted changes" if dirty else commit


def run_set(chosen, arguments, command, revision):
    tables = load_config(chosen["config"])
    rows = without_samples(row_names(tables), tables, chosen)
    benches = [bench for bench in chosen["order"] if not arguments.bench or bench in arguments.bench]
    jobs = [(crossing, bench) for bench in benches for crossing in arguments.crossing or CROSSINGS]

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_bench, crossing, bench, arguments.timeout, chosen) for crossing, bench in jobs]
        runs = []
        for future, (crossing, bench) in zip(futures, jobs):
            try:
                runs.append(judge_run(future.result(), rows))
            except Exception as error:
                runs.append({"crossing": crossing, "bench": bench, "rows": [], "figures": [],
                             "log": ROOT / OUT / crossing / f"{bench}.log",
                             "failure": f"could not run ({type(error).__name__}: {error})"})

    order = list(chosen["benches"])
    runs.sort(key=lambda run: order.index(run["bench"]))
    write_doc(runs, command, drawn_leaves(chosen["drawn"]), revision, chosen["doc"], chosen)

    failed = [run for run in runs if "failure" in run]
    missed = [run for run in runs if any(row["status"].startswith("missed") for row in run["rows"])]
    print(f"{chosen['doc']}: {len(runs)} runs, {len(missed)} with a missed row, {len(failed)} failed to run")
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4, help="runs at once, at most 4")
    parser.add_argument("--timeout", type=float, default=120, help="minutes for one signoff sim call")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="only these")
    parser.add_argument("--set", action="append", choices=list(SETS), help="only these (default: all)")
    parser.add_argument("--bench", action="append",
                        choices=[bench for chosen in SETS.values() for bench in chosen["benches"]],
                        help="only these, within the sets run")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 4:
        parser.error("--jobs must be 1 to 4")

    # the tree as the runs find it, before anything is committed while they run
    revision = revision_text()
    command = "make crossings" if os.environ.get("MAKELEVEL") else " ".join(["python3"] + sys.argv)
    failed = []
    for name in arguments.set or list(SETS):
        failed += run_set(SETS[name], arguments, command, revision)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
