# Flow figures tests

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flow_figures.py"
SLACK = ("corner slow setup_slack_ns 812.3456 hold_slack_ns 0.1234\n"
         "corner fast setup_slack_ns 815.0000 hold_slack_ns -0.0500\n")
MARKER = ("violation type: Short\n"
          "\tsrcs: net1 net2\n"
          "\tbbox = ( 1.0, 2.0 ) - ( 3.0, 4.0 ) on Layer Metal2\n")


def run(tmp_path, slack=SLACK, drc="", metric=0, metrics=None, finish="worst slack max 812.35\n"):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if slack is not None:
        (reports / "6_corner_slack.rpt").write_text(slack)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if finish is not None:
        (reports / "6_finish.rpt").write_text("finish report_worst_slack\n" + finish)
    if metrics is None:
        metrics = json.dumps({"detailedroute__route__drc_errors": metric})
    (logs / "5_2_route.json").write_text(metrics)
    return subprocess.run([sys.executable, str(SCRIPT), str(reports), str(logs)],
                          capture_output=True, text=True)


# Print both corners under their labels
def test_prints_each_corner(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "flow: slow corner", "setup_slack_ns = 812.3456", "hold_slack_ns = 0.1234",
        "flow: fast corner", "setup_slack_ns = 815.0000", "hold_slack_ns = -0.0500",
        "route_violations = 0"]


# Count the router's markers when report and metric agree
def test_counts_violations(tmp_path):
    result = run(tmp_path, drc=MARKER * 3, metric=3)
    assert result.returncode == 0, result.stderr
    assert "route_violations = 3" in result.stdout.splitlines()


# Fail on a missing slack report
def test_missing_slack_report(tmp_path):
    result = run(tmp_path, slack=None)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert "=" not in result.stdout


# Fail on a missing route report
def test_missing_route_report(tmp_path):
    result = run(tmp_path, drc=None)
    assert result.returncode == 1
    assert "missing" in result.stderr


# Fail on a line that does not parse
def test_unparsed_line(tmp_path):
    result = run(tmp_path, slack=SLACK + "corner slow setup_slack_ns INF hold_slack_ns 1.0\n")
    assert result.returncode == 1
    assert "unparsed" in result.stderr


# Fail when a corner is missing
def test_missing_corner(tmp_path):
    result = run(tmp_path, slack=SLACK.splitlines()[0] + "\n")
    assert result.returncode == 1
    assert "fast" in result.stderr


# Fail when report and metric disagree
def test_disagreeing_counts(tmp_path):
    result = run(tmp_path, drc=MARKER, metric=0)
    assert result.returncode == 1
    assert "says 0" in result.stderr


# Fail when the metric is missing
def test_missing_metric(tmp_path):
    result = run(tmp_path, metrics="{}")
    assert result.returncode == 1
    assert "detailedroute__route__drc_errors" in result.stderr


# Fail when the stock report's worst slack differs from the corners'
def test_worst_slack_differs(tmp_path):
    result = run(tmp_path, finish="worst slack max 800.00\n")
    assert result.returncode == 1
    assert "worst setup slack" in result.stderr


# Fail when the stock report has no worst slack
def test_missing_worst_slack(tmp_path):
    result = run(tmp_path, finish="")
    assert result.returncode == 1
    assert "worst slack max" in result.stderr
