#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py   Slack and routing figures from the flow's reports
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys

HEADER = re.compile(r"^(max|min)_delay/(setup|hold) group (\S+)$")
RULE = re.compile(r"^-{10,}$")
ROW = re.compile(r"^(\S+) \([^()]*\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
OUTPUTS = re.compile(r"^outputs: (.*)$")
DRC_METRIC = "detailedroute__route__drc_errors"


class FigureError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {what} {path}: {error.strerror}")


# Slack

def endpoint_slacks(text, path, clock):
    """Slack of every endpoint under each check of one clock, from report_checks -format end.

    Rows under other groups are read as well, so a garbled one still fails, but
    they are not counted.
    """
    slacks = {"setup": {}, "hold": {}}
    groups = {"setup": 0, "hold": 0}
    check = None
    counted = False
    in_rows = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        header = HEADER.match(line)
        if header:
            check = header.group(2)
            counted = header.group(3) == clock
            groups[check] += counted
            in_rows = False
        elif check and not in_rows and RULE.match(line):
            in_rows = True
        elif in_rows and not line:
            check = None
            in_rows = False
        elif in_rows:
            row = ROW.match(line)
            if not row:
                raise FigureError(f"{path}, line {number}: cannot read endpoint row {line!r}")
            if not counted:
                continue
            endpoint, slack = row.group(1), float(row.group(4))
            if endpoint in slacks[check]:
                slack = min(slack, slacks[check][endpoint])
            slacks[check][endpoint] = slack
    for check, count in groups.items():
        if not count:
            raise FigureError(f"{path} has no {check} group for clock {clock}")
    return slacks


def worst_slacks(path, clock):
    text = read_text(path, "timing log")
    outputs = [OUTPUTS.match(line.strip()) for line in text.splitlines()]
    outputs = [match.group(1).split() for match in outputs if match]
    if len(outputs) != 1 or not outputs[0]:
        raise FigureError(f"{path} has no single 'outputs:' line")

    slacks = endpoint_slacks(text, path, clock)
    worst = {}
    for check in ("setup", "hold"):
        missing = [name for name in outputs[0] if name not in slacks[check]]
        if missing:
            raise FigureError(f"{path} has no {check} slack for {' '.join(missing)}")
        worst[check] = min(slacks[check].values())
    return worst


# Routing

def route_violations(metrics_path, report_path):
    try:
        metrics = json.loads(read_text(metrics_path, "route metrics"))
    except json.JSONDecodeError as error:
        raise FigureError(f"cannot parse route metrics {metrics_path}: {error}")
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"{metrics_path} has no count {DRC_METRIC}")

    # The marker report must agree, so a stale or cut metrics file cannot pass.
    markers = sum(1 for line in read_text(report_path, "route report").splitlines()
                  if line.startswith("violation type:"))
    if markers != count:
        raise FigureError(f"{metrics_path} counts {count} violations "
                          f"but {report_path} lists {markers}")
    return count


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="flow_figures.py")
    arguments.add_argument("--slow", required=True, help="timing log, slow Liberty alone")
    arguments.add_argument("--fast", required=True, help="timing log, fast Liberty alone")
    arguments.add_argument("--route-metrics", required=True, help="5_2_route.json")
    arguments.add_argument("--route-report", required=True, help="5_route_drc.rpt")
    arguments.add_argument("--clock", required=True, help="clock whose path groups are read")
    options = arguments.parse_args(argv)

    try:
        slow = worst_slacks(options.slow, options.clock)
        fast = worst_slacks(options.fast, options.clock)
        violations = route_violations(options.route_metrics, options.route_report)
    except FigureError as error:
        print(f"flow_figures.py: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slow_ns = {slow['setup']:.4f}")
    print(f"setup_fast_ns = {fast['setup']:.4f}")
    print(f"hold_slow_ns = {slow['hold']:.4f}")
    print(f"hold_fast_ns = {fast['hold']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
