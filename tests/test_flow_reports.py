# ----------------------------------------------------------------------
# test_flow_reports.py  Tests of the flow's report reading
# ----------------------------------------------------------------------
import importlib.util
import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def report(setup_rows, hold_rows, corner="slow"):
    lines = [f"corner {corner}"]
    for check, rows in (("setup", setup_rows), ("hold", hold_rows)):
        lines += [f"check {check}", "Group" + " " * 36 + "Slack", "-" * 46]
        lines += [f"{group:<34}{slack:>12}" for group, slack in rows]
        lines.append("")
    return "\n".join(lines)


def route(final, first=145):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": first,
                       "detailedroute__route__drc_errors": final})


# ----------------------------------------------------------------------
# Timing, known answers
# ----------------------------------------------------------------------

def test_routed_slow_corner():
    worst = flow_run.worst_slacks((CASES / "flow_timing_slow.rpt").read_text(), "slow")
    assert worst["setup"] == pytest.approx(58.5880, abs=1e-4)
    assert worst["hold"] == pytest.approx(0.3675, abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_group_in_either_order(reverse):
    setup = [("asynchronous", "3.2500"), ("clk", "41.0000")]
    hold = [("asynchronous", "0.0750"), ("clk", "0.5125")]
    if reverse:
        setup, hold = setup[::-1], hold[::-1]
    worst = flow_run.worst_slacks(report(setup, hold), "slow")
    assert worst == {"setup": pytest.approx(3.25), "hold": pytest.approx(0.075)}


@pytest.mark.parametrize("reverse", [False, True])
def test_negative_slack_is_worst(reverse):
    rows = [("clk", "-0.2500"), ("asynchronous", "0.2500")]
    if reverse:
        rows = rows[::-1]
    worst = flow_run.worst_slacks(report(rows, rows, corner="fast"), "fast")
    assert worst["setup"] == pytest.approx(-0.25)


# ----------------------------------------------------------------------
# Timing, failures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    report([("clk", "1.0")], []),
    report([("clk", "1.0")], [("clk", "0.1")]).split("check hold")[0],
    report([("clk", "1.0")], [("clk", "INF")]),
    report([("clk", "1e+30")], [("clk", "0.1")]),
    report([("clk", "nan")], [("clk", "0.1")]),
    report([("clk", "5.3.1")], [("clk", "0.1")]),
    report([("clk", "1.0 (MET)")], [("clk", "0.1")]),
    report([("clk", "1.0")], [("clk", "0.1")]).replace("corner slow\n", ""),
    report([("clk", "1.0")], [("clk", "0.1")]) + "check hold\nclk 0.2\n",
])
def test_unreadable_timing_fails(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slacks(text, "slow")


def test_no_timed_path_fails():
    text = report([], []).replace("-" * 46 + "\n", "-" * 46 + "\nNo paths found.\n")
    with pytest.raises(flow_run.FlowError, match="no setup path"):
        flow_run.worst_slacks(text, "slow")


def test_report_of_other_corner_fails():
    with pytest.raises(flow_run.FlowError, match="not for corner fast"):
        flow_run.worst_slacks((CASES / "flow_timing_slow.rpt").read_text(), "fast")


# ----------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------

def test_routed_violations():
    assert flow_run.route_violations((CASES / "flow_route.json").read_text()) == 0


def test_final_count_not_first_iteration():
    assert flow_run.route_violations(route(3, first=145)) == 3


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    route("0"),
    route(1.5),
    route(-1),
    route(None),
    route(True),
    "[0]",
])
def test_unreadable_route_metrics_fail(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="cannot read"):
        flow_run.read(tmp_path / "5_2_route.json")


# ----------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------

def test_failed_flow_prints_no_figure(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "orfs"),
               SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")],
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no ORFS Makefile" in result.stderr
