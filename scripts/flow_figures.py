#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py : sequencer slack and routing figures from the flow
# ==============================================================================
"""Reads the sequencer's timing summary and detailed-route reports and prints
its sign-off figures."""

import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# A slack this large means that OpenSTA found no constrained path.
UNCONSTRAINED_NS = 1.0e3

ROUTE_METRIC = "detailedroute__route__drc_errors"


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing summary
# ------------------------------------------------------------------------------
TIMING_LINE = re.compile(r"^corner (\w+) (setup|hold) (\S+)$")
CELLS_LINE = re.compile(r"^cells (\d+)$")


def read_timing(path):
    """Slack by corner and check, and the cell count, from report.tcl's summary."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no timing summary at {path}")
    slack = {}
    cells = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            timing = TIMING_LINE.match(line)
            count = CELLS_LINE.match(line)
            if timing:
                corner, check, text = timing.groups()
                if corner not in CORNERS:
                    raise MeasurementError(f"{path}:{number}: unknown corner {corner}")
                if (corner, check) in slack:
                    raise MeasurementError(f"{path}:{number}: {corner} {check} given twice")
                try:
                    value = float(text)
                except ValueError:
                    raise MeasurementError(f"{path}:{number}: unreadable slack {text}") from None
                if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                    raise MeasurementError(f"{path}:{number}: {corner} {check} slack {text} "
                                           "is not from a constrained path")
                slack[(corner, check)] = value
            elif count:
                if cells is not None:
                    raise MeasurementError(f"{path}:{number}: cell count given twice")
                cells = int(count.group(1))
            else:
                raise MeasurementError(f"{path}:{number}: unparsed line '{line}'")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise MeasurementError(f"{path}: no slack for {', '.join(missing)}")
    if not cells:
        raise MeasurementError(f"{path}: no cell count")
    return slack, cells


def worst(slack, check):
    """Worst slack of one check over the corners, with the corner that sets it."""
    corner = min(CORNERS, key=lambda name: slack[(name, check)])
    return slack[(corner, check)], corner


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
# TritonRoute writes each violation as three lines: its type, its sources and
# its box. A clean route leaves the file empty.
DRC_PATTERNS = (re.compile(r"^\s*violation type: \S"),
                re.compile(r"^\s*srcs:"),
                re.compile(r"^\s*bbox = \(.*\) - \(.*\) on Layer \S"))


def count_violations(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"no detailed-route report at {path}")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    for index, line in enumerate(lines):
        if not DRC_PATTERNS[index % 3].match(line):
            raise MeasurementError(f"{path}: unparsed line '{line}'")
    if len(lines) % 3:
        raise MeasurementError(f"{path}: last violation is cut short")
    return len(lines) // 3


def route_metric(path):
    """The router's own violation count from the flow's metrics."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no detailed-route metrics at {path}")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasurementError(f"{path}: no {ROUTE_METRIC} count")
    return value


def route_violations(report, metrics):
    counted = count_violations(report)
    stated = route_metric(metrics)
    if counted != stated:
        raise MeasurementError(f"{report} lists {counted} violations, {metrics} states {stated}")
    return counted


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(timing, report, metrics):
    slack, cells = read_timing(timing)
    setup, setup_corner = worst(slack, "setup")
    hold, hold_corner = worst(slack, "hold")
    lines = [f"setup_slack_ns = {setup:.4f}",
             f"hold_slack_ns = {hold:.4f}",
             f"route_violations = {route_violations(report, metrics)}",
             f"cells = {cells}"]
    lines += [f"{check}_slack_{corner}_ns = {slack[(corner, check)]:.4f}"
              for check in CHECKS for corner in CORNERS]
    notes = [f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner"]
    return lines, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="summary written by flow/report.tcl")
    parser.add_argument("--drc", required=True, help="detailed-route violation report")
    parser.add_argument("--metrics", required=True, help="detailed-route metrics (JSON)")
    options = parser.parse_args(argv)
    try:
        lines, notes = figures(options.timing, options.drc, options.metrics)
    except MeasurementError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
