#!/usr/bin/env python3
"""Violations and slack of a finished stock-flow run, from the flow's own reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "sar_logic"
VARIANT = "base"

# Largest difference between the metric and the two-decimal text report (ns)
TEXT_ROUNDING_NS = 0.006


class FlowReportError(Exception):
    pass


def folders(work):
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return work / "logs" / tail, work / "reports" / tail


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowReportError(f"{path} is missing")
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise FlowReportError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowReportError(f"{source}: {key} is {value!r}, not a count")
    return int(value)


def text_setup_slack(path):
    """Worst setup slack printed in the finish report (ns, two decimals)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowReportError(f"{path} is missing")
    found = re.findall(r"^worst slack max (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowReportError(f"{path}: expected one 'worst slack max' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise FlowReportError(f"{path}: cannot read worst slack {found[0]!r}")


def drc_report_count(path):
    """Violations listed in the detailed router's DRC report."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowReportError(f"{path} is missing")
    return len(re.findall(r"^\s*violation type:", text, re.M))


def figures(work):
    logs, reports = folders(work)
    finish_path, route_path = logs / "6_report.json", logs / "5_2_route.json"
    finish, route = read_metrics(finish_path), read_metrics(route_path)

    # Flow errors
    errors = count(finish, "finish__flow__errors__count", finish_path.name)
    if errors:
        raise FlowReportError(f"the flow reports {errors} errors")

    # Routing, antennas and electrical rules
    drc = count(route, "detailedroute__route__drc_errors", route_path.name)
    listed = drc_report_count(reports / "5_route_drc.rpt")
    if listed != drc:
        raise FlowReportError(f"5_route_drc.rpt lists {listed} violations, the metrics {drc}")
    antenna = count(route, "detailedroute__antenna__violating__nets", route_path.name)
    electrical = sum(count(finish, f"finish__timing__drv__{kind}", finish_path.name)
                     for kind in ("max_slew", "max_cap", "max_fanout"))

    # Slack at the slow and fast corners
    setup = number(finish, "finish__timing__setup__ws", finish_path.name)
    hold = number(finish, "finish__timing__hold__ws", finish_path.name)
    printed = text_setup_slack(reports / "6_finish.rpt")
    if abs(printed - setup) > TEXT_ROUNDING_NS:
        raise FlowReportError(f"6_finish.rpt gives a setup slack of {printed} ns, the metrics {setup}")

    return {
        "drc_errors": drc,
        "antenna_nets": antenna,
        "electrical": electrical,
        "violations": drc + antenna + electrical,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow run")
    args = parser.parse_args()
    try:
        result = figures(args.work)
    except FlowReportError as error:
        sys.exit(f"flow_figures: error: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
