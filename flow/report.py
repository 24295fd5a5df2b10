#!/usr/bin/env python3
"""Figures of the routed pb_tune_ctrl from the flow's reports and the two OpenSTA corners."""

import json
import math
import re
import sys
from pathlib import Path

DESIGN = "sky130hd/pb_tune_ctrl/base"
CORNERS = ("slow", "fast")

# metrics that count design-rule violations, by the flow step that reports them
VIOLATION_METRICS = {
    "5_2_route": [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins",
    ],
    "6_report": [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
    ],
}
AREA_METRIC = ("6_report", "finish__design__instance__area__stdcell")


class ReportError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def metric(metrics, name, source):
    if name not in metrics:
        raise ReportError(f"{name} missing from {source}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{name} in {source} is not a number: {value!r}")
    return value


def route_drc_count(text):
    """Violations listed in the detailed router's report, which is empty when routing is clean."""
    return len(re.findall(r"^violation type:", text, re.MULTILINE))


def worst_slacks(text, source):
    """Worst setup and hold slack (ns) of one corner from report_worst_slack."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{len(found)} 'worst slack {kind}' lines in {source}, 1 expected")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"worst slack {kind} in {source} is not a number: {found[0]!r}")
        if not math.isfinite(value):
            raise ReportError(f"worst slack {kind} in {source} is {found[0]}, so no path was timed")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def figures(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN

    for name in ("6_final.gds", "6_final.odb"):
        if not (results / name).is_file():
            raise ReportError(f"{results / name} is missing")

    metrics = {step: read_metrics(logs / f"{step}.json") for step in VIOLATION_METRICS}
    violations = 0
    for step, names in VIOLATION_METRICS.items():
        for name in names:
            violations += metric(metrics[step], name, f"{step}.json")

    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise ReportError(f"{drc_report} is missing")
    listed = route_drc_count(drc_report.read_text())
    counted = metric(metrics["5_2_route"], "detailedroute__route__drc_errors", "5_2_route.json")
    if listed != counted:
        raise ReportError(f"{drc_report} lists {listed} violations, the route metrics {counted}")

    setup, hold = [], []
    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        if not log.is_file():
            raise ReportError(f"{log} is missing")
        worst_setup, worst_hold = worst_slacks(log.read_text(), log.name)
        setup.append(worst_setup)
        hold.append(worst_hold)

    step, name = AREA_METRIC
    area = metric(metrics[step], name, f"{step}.json")

    return {
        "violations": int(violations),
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "area_um2": area,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(Path(argv[1]))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"area_um2 = {values['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
