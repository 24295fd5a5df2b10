import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
DESIGN = "sky130hd/pb_tune_ctrl/base"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)


def make_work(tmp_path, route="5_2_route.json", report="6_report.json", drc="5_route_drc.rpt",
              slow="sta_slow.log", fast="sta_fast.log", gds=True):
    """A flow's work folder from the cases; None leaves a file out."""
    logs = tmp_path / "logs" / DESIGN
    reports = tmp_path / "reports" / DESIGN
    results = tmp_path / "results" / DESIGN
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    for case, target in ((route, logs / "5_2_route.json"), (report, logs / "6_report.json"),
                         (drc, reports / "5_route_drc.rpt"), (slow, tmp_path / "sta_slow.log"),
                         (fast, tmp_path / "sta_fast.log")):
        if case is not None:
            shutil.copy(CASES / case, target)
    (results / "6_final.odb").write_bytes(b"odb")
    if gds:
        (results / "6_final.gds").write_bytes(b"gds")
    return tmp_path


def test_clean_run_takes_each_worst_from_its_own_corner(tmp_path):
    values = flow_report.figures(make_work(tmp_path))
    assert values == {"violations": 0, "setup_slack_ns": 5.0406, "hold_slack_ns": 0.0965,
                      "area_um2": 2325.98}


def test_corners_swapped_give_the_same_worst(tmp_path):
    values = flow_report.figures(make_work(tmp_path, slow="sta_fast.log", fast="sta_slow.log"))
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (5.0406, 0.0965)


def test_negative_hold_slack_is_kept(tmp_path):
    values = flow_report.figures(make_work(tmp_path, fast="sta_hold_miss.log"))
    assert values["hold_slack_ns"] == -0.031


def test_routing_antenna_and_electrical_violations_add_up(tmp_path):
    work = make_work(tmp_path, route="5_2_route_violations.json", report="6_report_slew.json",
                     drc="5_route_drc_violations.rpt")
    assert flow_report.figures(work)["violations"] == 2 + 1 + 1 + 3


@pytest.mark.parametrize("changes", [
    {"route": None},
    {"report": None},
    {"drc": None},
    {"slow": None},
    {"fast": None},
    {"gds": False},
    {"route": "5_2_route_garbled.json"},
    {"route": "sta_slow.log"},
    {"fast": "sta_no_hold.log"},
    {"slow": "sta_unconstrained.log"},
    {"drc": "5_route_drc_violations.rpt"},
])
def test_missing_or_garbled_reports_fail(tmp_path, changes):
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(make_work(tmp_path, **changes))


def test_command_prints_figures_only_when_all_are_read(tmp_path, capsys):
    assert flow_report.main(["report.py", str(make_work(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "setup_slack_ns = 5.0406", "hold_slack_ns = 0.0965", "area_um2 = 2326.0"]


def test_command_fails_quietly_on_a_missing_report(tmp_path, capsys):
    assert flow_report.main(["report.py", str(make_work(tmp_path, fast=None))]) == 1
    assert "=" not in capsys.readouterr().out
