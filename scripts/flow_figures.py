#!/usr/bin/env python3
"""Flow figures from the ORFS reports"""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"corner (\S+) setup_slack_ns (-?\d+(?:\.\d+)?) hold_slack_ns (-?\d+(?:\.\d+)?)")
VIOLATION_LINE = re.compile(r"^violation type:", re.MULTILINE)
VIOLATION_METRIC = "detailedroute__route__drc_errors"
WORST_LINE = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_slack(report):
    # Parse every line; a line that does not parse is an error
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    slack = {}
    for line in report.read_text().splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{report}: unparsed line: {line!r}")
        corner, setup, hold = match.groups()
        if corner in slack:
            raise FlowError(f"{report}: corner {corner} appears twice")
        slack[corner] = (float(setup), float(hold))
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise FlowError(f"{report}: no slack for corner {', '.join(missing)}")
    extra = sorted(set(slack) - set(CORNERS))
    if extra:
        raise FlowError(f"{report}: unexpected corner {', '.join(extra)}")
    return slack


def check_worst(report, slack):
    # Compare the stock report's worst setup slack, to two digits, with the corners'
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    found = WORST_LINE.findall(report.read_text())
    if len(found) != 1:
        raise FlowError(f"{report}: {len(found)} 'worst slack max' lines, expected one")
    worst = min(setup for setup, _ in slack.values())
    if abs(float(found[0]) - worst) > 0.006:
        raise FlowError(f"{report} gives worst setup slack {found[0]} ns, the corners {worst:.4f} ns")


def read_violations(report, metrics):
    # Count the markers of the detailed router's report and compare with its metric
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    count = len(VIOLATION_LINE.findall(report.read_text()))
    try:
        value = json.loads(metrics.read_text())[VIOLATION_METRIC]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics}: no {VIOLATION_METRIC}: {error}") from error
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError(f"{metrics}: {VIOLATION_METRIC} is {value!r}, not a count")
    if value != count:
        raise FlowError(f"{report} lists {count} violations, {metrics} says {value}")
    return count


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow_figures.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    reports, logs = (Path(argument) for argument in arguments)
    try:
        slack = read_slack(reports / "6_corner_slack.rpt")
        check_worst(reports / "6_finish.rpt", slack)
        violations = read_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print each corner under its label
    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"flow: {corner} corner")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
