"""Figures of the sequencer's flow run, and the flow script's failures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import seq_flow_figures as figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def work_tree(base, route="seq_flow_route.log", corners="seq_flow_corners.rpt", sdc="seq_flow_final.sdc"):
    """A flow work folder holding the given case files where the flow leaves its own."""
    places = {
        route: base / "logs" / figures.DESIGN / "5_2_route.log",
        corners: base / "reports" / figures.DESIGN / "6_finish_corners.rpt",
        sdc: base / "results" / figures.DESIGN / "6_final.sdc",
    }
    for name, place in places.items():
        if name is not None:
            place.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, place)
    return base


# Known answers

def test_route_violations_are_the_last_iteration():
    assert figures.route_violations(case("seq_flow_route.log")) == 3


def test_worst_setup_at_slow_and_hold_at_fast():
    assert figures.worst_slacks(case("seq_flow_corners.rpt")) == (0.112, 0.158)


def test_worst_setup_at_fast_and_hold_at_slow():
    # fast comes first in this report, and each worst is an asynchronous group
    assert figures.worst_slacks(case("seq_flow_corners_swapped.rpt")) == (-0.205, -0.033)


def test_derate_from_the_written_sdc():
    assert figures.derate_pct(case("seq_flow_final.sdc")) == 5.0


def test_smallest_of_split_derates():
    # the instance derate of 10% is no global figure, and the net's late 4% binds
    assert figures.derate_pct(case("seq_flow_split_derate.sdc")) == 4.0


def test_all_figures_of_a_work_folder(tmp_path):
    assert figures.flow_figures(work_tree(tmp_path)) == {
        "route_violations": 3,
        "setup_slack_ns": 0.112,
        "hold_slack_ns": 0.158,
        "derate_pct": 5.0,
    }


# Garbled and missing reports

def test_unfinished_route_fails():
    with pytest.raises(figures.FlowReportError):
        figures.route_violations(case("seq_flow_route_unfinished.log"))


def test_garbled_slack_fails():
    with pytest.raises(figures.FlowReportError):
        figures.worst_slacks(case("seq_flow_corners_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(figures.FlowReportError):
        figures.worst_slacks(case("seq_flow_corners_one_corner.rpt"))


def test_one_sided_derate_fails():
    with pytest.raises(figures.FlowReportError):
        figures.derate_pct(case("seq_flow_late_only.sdc"))


def test_empty_reports_fail():
    for reader in (figures.route_violations, figures.worst_slacks, figures.derate_pct):
        with pytest.raises(figures.FlowReportError):
            reader("")


@pytest.mark.parametrize("missing", ["route", "corners", "sdc"])
def test_missing_report_prints_no_figure(tmp_path, missing, capsys):
    work_tree(tmp_path, **{missing: None})
    assert figures.main(["seq_flow_figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_report_prints_no_figure(tmp_path, capsys):
    work_tree(tmp_path, corners="seq_flow_corners_garbled.rpt")
    assert figures.main(["seq_flow_figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# The script around the flow

def run_script(tmp_path, flow_home):
    return subprocess.run(["bash", str(ROOT / "benches" / "seq_flow.sh")], capture_output=True,
                          text=True, timeout=120, cwd=ROOT,
                          env=dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "work")))


def test_failed_flow_step_prints_no_figure(tmp_path):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\t@echo floorplan failed; false\n")
    run = run_script(tmp_path, flow_home)
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_missing_flow_prints_no_figure(tmp_path):
    run = run_script(tmp_path, tmp_path / "nowhere")
    assert run.returncode != 0
    assert " = " not in run.stdout
