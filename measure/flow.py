"""Routing and timing figures of the sequencer's flow run."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from measure.cli import report
from measure.waves import MeasurementError

ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
CORNER = re.compile(r"^sta: corner (\S+) on (\S+)$", re.M)
UNIT = re.compile(r"^\s*time 1ns\s*$", re.M)
SLACK = re.compile(r"^(setup|hold): (\S+) ns$", re.M)


def route_violations(path):
    """Detailed-route DRC errors plus nets that break the antenna rule."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no route metrics")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: unreadable metrics ({error})") from None
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasurementError(f"{path}: no count {key}")
        total += value
    return total


def corner_slacks(path):
    """Worst setup and hold slack, in ns, of one corner's timing log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no timing log")
    text = path.read_text()
    corners = CORNER.findall(text)
    if len(corners) != 1:
        raise MeasurementError(f"{path}: no single corner line")
    if not UNIT.search(text):
        raise MeasurementError(f"{path}: time unit is not 1 ns")
    found = {}
    for check, value in SLACK.findall(text):
        if check in found:
            raise MeasurementError(f"{path}: {check} slack printed twice")
        try:
            found[check] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable {check} slack {value!r}") from None
        if not math.isfinite(found[check]) or abs(found[check]) > 1e6:
            raise MeasurementError(f"{path}: {check} slack {value} is no path's")
    for check in ("setup", "hold"):
        if check not in found:
            raise MeasurementError(f"{path}: no {check} slack")
    return corners[0][0], found["setup"], found["hold"]


def figures(metrics, timing_logs):
    if not timing_logs:
        raise MeasurementError("no timing corner given")
    results = {"route_violations": route_violations(metrics)}
    setup, hold = [], []
    for log in timing_logs:
        corner, corner_setup, corner_hold = corner_slacks(log)
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
        setup.append(corner_setup)
        hold.append(corner_hold)
    results["setup_slack_ns"] = min(setup)
    results["hold_slack_ns"] = min(hold)
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--metrics", required=True, help="metrics of the detailed-route step")
    parser.add_argument("timing", nargs="+", help="timing log of each corner")
    options = parser.parse_args(arguments)
    return report(lambda: figures(options.metrics, options.timing), "flow figures")


if __name__ == "__main__":
    sys.exit(main())
