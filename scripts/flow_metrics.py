#!/usr/bin/env python3
# ============================================================================
# flow_metrics.py  --  routing and slack figures of the logic flow
# ============================================================================

import argparse
import json
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEYS = ("detailedroute__route__drc_errors",
              "detailedroute__antenna__violating__nets")

HEADER = re.compile(r"corner (\S+) (\S+)")
ROW = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")


class ReportError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Slack report
# ----------------------------------------------------------------------------
def read_slack(text):
    lines = [line.strip() for line in text.splitlines()]
    if "time unit ns" not in lines:
        raise ReportError("slack report does not give its time unit as ns")

    # one table of path groups under each corner and check
    tables = {}
    current = None
    for line in lines:
        header = HEADER.fullmatch(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in tables:
                raise ReportError(f"{current[1]} at {current[0]} reported twice")
            tables[current] = []
        elif current is None or not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        else:
            row = ROW.fullmatch(line)
            if not row:
                raise ReportError(f"unreadable slack line: {line!r}")
            tables[current].append(float(row.group(2)))

    worst = {}
    for check in CHECKS:
        slacks = []
        for corner in CORNERS:
            values = tables.get((corner, check))
            if not values:
                raise ReportError(f"no {check} slack at the {corner} corner")
            slacks.extend(values)
        worst[check] = min(slacks)
    return worst


# ----------------------------------------------------------------------------
# Routing metrics
# ----------------------------------------------------------------------------
def read_route(metrics):
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"routing metric {key} missing or not a count")
        total += value
    return total


def main():
    parser = argparse.ArgumentParser(description="Print the routing and slack figures of the logic flow")
    parser.add_argument("--slack", required=True, help="corner slack report of the final stage")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route")
    args = parser.parse_args()

    try:
        with open(args.slack) as report:
            worst = read_slack(report.read())
        with open(args.route) as metrics:
            violations = read_route(json.load(metrics))
    except (OSError, ValueError) as error:
        sys.exit(f"flow_metrics: {error}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    main()
