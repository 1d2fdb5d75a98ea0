# ============================================================================
# test_flow_metrics.py  --  slack and routing readers of the logic flow
# ============================================================================

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
SCRIPT = os.path.join(ROOT, "scripts", "flow_metrics.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow_metrics  # noqa: E402


def slack_report(slow_hold, fast_hold, slow_setup=297.5, fast_setup=299.0):
    sections = ["time unit ns"]
    for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)):
        for check, clk_slack in (("setup", setup), ("hold", hold)):
            sections.append(f"\ncorner {corner} {check}\n"
                            "Group                                    Slack\n"
                            "----------------------------------------------\n"
                            f"asynchronous                          {clk_slack + 0.5:.4f}\n"
                            f"clk                                   {clk_slack:.4f}\n")
    return "\n".join(sections)


def run_script(tmp_path, slack_text, route_text):
    slack = tmp_path / "corner_slack.rpt"
    route = tmp_path / "route.json"
    if slack_text is not None:
        slack.write_text(slack_text)
    if route_text is not None:
        route.write_text(route_text)
    return subprocess.run([sys.executable, SCRIPT, "--slack", str(slack), "--route", str(route)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_report_of_a_routed_block(tmp_path):
    slack_text = open(os.path.join(CASES, "corner_slack.rpt")).read()
    route_text = open(os.path.join(CASES, "route.json")).read()
    result = run_script(tmp_path, slack_text, route_text)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 0",
                                          "setup_slack_ns = 297.5710",
                                          "hold_slack_ns = 0.1134"]


def test_route_violations_add_drc_and_antenna():
    metrics = json.load(open(os.path.join(CASES, "route.json")))
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert flow_metrics.read_route(metrics) == 5


# ----------------------------------------------------------------------------
# Worst of the two corners
# ----------------------------------------------------------------------------
def test_hold_worst_at_either_corner():
    assert flow_metrics.read_slack(slack_report(0.05, 0.20))["hold"] == pytest.approx(0.05)
    assert flow_metrics.read_slack(slack_report(0.20, 0.05))["hold"] == pytest.approx(0.05)


def test_setup_worst_at_either_corner():
    report = slack_report(0.1, 0.1, slow_setup=-1.25, fast_setup=3.0)
    assert flow_metrics.read_slack(report)["setup"] == pytest.approx(-1.25)
    report = slack_report(0.1, 0.1, slow_setup=3.0, fast_setup=-1.25)
    assert flow_metrics.read_slack(report)["setup"] == pytest.approx(-1.25)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------
def test_missing_slack_report_fails(tmp_path):
    route_text = open(os.path.join(CASES, "route.json")).read()
    result = run_script(tmp_path, None, route_text)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_corner_fails():
    report = slack_report(0.1, 0.1).split("\ncorner fast setup")[0]
    with pytest.raises(ValueError):
        flow_metrics.read_slack(report)


def test_garbled_slack_fails():
    report = slack_report(0.1, 0.1).replace("0.1000", "0.1x00", 1)
    with pytest.raises(ValueError):
        flow_metrics.read_slack(report)


def test_other_time_unit_fails():
    with pytest.raises(ValueError):
        flow_metrics.read_slack(slack_report(0.1, 0.1).replace("time unit ns", "time unit ps"))


def test_route_metric_missing_fails(tmp_path):
    slack_text = open(os.path.join(CASES, "corner_slack.rpt")).read()
    metrics = json.load(open(os.path.join(CASES, "route.json")))
    del metrics["detailedroute__route__drc_errors"]
    result = run_script(tmp_path, slack_text, json.dumps(metrics))
    assert result.returncode != 0


def test_truncated_route_json_fails(tmp_path):
    slack_text = open(os.path.join(CASES, "corner_slack.rpt")).read()
    result = run_script(tmp_path, slack_text, '{"detailedroute__route__drc_errors": 0,')
    assert result.returncode != 0
