# ============================================================================
# figures.py: violations and slack from the flow's reports
# ============================================================================
import argparse
import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The flow's own worst slack has four decimals, the corner report three.
AGREEMENT_NS = 0.002


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, source):
    if key not in metrics:
        raise ReportError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: {key} is not a number ({value!r})")
    return value


def count(metrics, key, source):
    value = metric(metrics, key, source)
    if value != int(value) or value < 0:
        raise ReportError(f"{source}: {key} is not a count ({value!r})")
    return int(value)


# ---------------------------------------------------------------- routing

def route_violations(metrics, drc_report, source):
    """Routing DRC plus antenna violations after the last routing step."""
    drc = count(metrics, "detailedroute__route__drc_errors", source)
    antenna = count(metrics, "detailedroute__antenna__violating__nets", source)

    listed = sum(1 for line in drc_report.splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != drc:
        raise ReportError(f"{source}: {drc} routing violations, but the DRC report lists {listed}")
    return drc + antenna


# ---------------------------------------------------------------- slack

HEADER = re.compile(r"^corner (\S+) (\S+)$")
ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


def corner_slack(text, source):
    """Worst slack over the path groups, for each corner and check."""
    slack = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        header = HEADER.match(line)
        if header:
            key = (header.group(1), header.group(2))
            if key[1] not in CHECKS:
                raise ReportError(f"{source}:{number}: unknown check {key[1]!r}")
            if key in slack:
                raise ReportError(f"{source}:{number}: {key[0]} {key[1]} given twice")
            slack[key] = []
            continue
        row = ROW.match(line)
        if not row or key is None:
            raise ReportError(f"{source}:{number}: cannot read {line!r}")
        slack[key].append(float(row.group(2)))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slack.get((corner, check))
            if not values:
                raise ReportError(f"{source}: no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    return worst


def worst_slack(slack, metrics, source):
    """Worst over the corners, held against the flow's own figure."""
    worst = {}
    for check in CHECKS:
        worst[check] = min(slack[(corner, check)] for corner in CORNERS)
        flow = metric(metrics, f"finish__timing__{check}__ws", source)
        if abs(flow - worst[check]) > AGREEMENT_NS:
            raise ReportError(f"{source}: worst {check} slack {flow:.4f} ns, "
                              f"but the corners give {worst[check]:.3f} ns")
    return worst


# ---------------------------------------------------------------- main

def figures(reports, logs):
    reports = pathlib.Path(reports)
    logs = pathlib.Path(logs)

    route_source = logs / "5_2_route.json"
    violations = route_violations(read_metrics(route_source),
                                  read_text(reports / "5_route_drc.rpt"), route_source)

    slack_source = reports / "6_corner_slack.rpt"
    slack = corner_slack(read_text(slack_source), slack_source)

    final_source = logs / "6_report.json"
    final = read_metrics(final_source)
    worst = worst_slack(slack, final, final_source)

    return {
        "violations": violations,
        "slack": slack,
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "die_area_um2": metric(final, "finish__design__die__area", final_source),
        "core_area_um2": metric(final, "finish__design__core__area", final_source),
        "cells": count(final, "finish__design__instance__count__stdcell", final_source),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the controller's flow run")
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    options = parser.parse_args(arguments)

    try:
        result = figures(options.reports, options.logs)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"corner {corner}: setup slack {result['slack'][(corner, 'setup')]:.3f} ns, "
              f"hold slack {result['slack'][(corner, 'hold')]:.3f} ns")
    print(f"die area {result['die_area_um2']:.1f} um2, core area {result['core_area_um2']:.1f} um2, "
          f"{result['cells']} cells without fill")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
