#!/usr/bin/env python3
# ==========================================================================
# flow_figures.py  slack and violations of the routed self-test
# ==========================================================================

import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace").splitlines()


def number(text, where, integer=False):
    try:
        value = int(text) if integer else float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def labelled_values(path, labels, integer=False):
    """The value after each label, which must stand once at a line's start."""
    found = {}
    for line in read_report(path):
        text = line.strip()
        for label in labels:
            if text != label and not text.startswith(label + " "):
                continue
            if label in found:
                raise ReportError(f"{path}: two '{label}' lines")
            words = text[len(label):].split()
            if len(words) != 1:
                raise ReportError(f"{path}: cannot read '{text}'")
            found[label] = number(words[0], path, integer)
    for label in labels:
        if label not in found:
            raise ReportError(f"{path}: no '{label}' line")
    return found


def count(path, labels):
    found = labelled_values(path, labels, integer=True)
    for label, value in found.items():
        if value < 0:
            raise ReportError(f"{path}: negative count for '{label}'")
    return sum(found.values())


# --------------------------------------------------------------------------
# Timing at one corner
# --------------------------------------------------------------------------
# report_worst_slack prints 'worst slack max 12.3456' (setup and recovery)
# and 'worst slack min 0.1234' (hold and removal) in ns for sky130.

SLACK = ("worst slack max", "worst slack min")
ELECTRICAL = ("max slew violations", "max capacitance violations")


def corner_slacks(path):
    """(setup, hold) worst slack in ns from one corner's timing log."""
    found = labelled_values(path, SLACK)
    return found["worst slack max"], found["worst slack min"]


def electrical_violations(path):
    return count(path, ELECTRICAL)


# --------------------------------------------------------------------------
# Detailed-route DRC report
# --------------------------------------------------------------------------
# Each violation is a 'violation type' line, then 'srcs', an optional
# 'comment' and 'bbox'. The report is empty when there is none.

COORDINATE = r"-?\d+(?:\.\d+)?"
POINT = rf"\(\s*{COORDINATE},\s*{COORDINATE}\s*\)"
VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"srcs:.*")
COMMENT = re.compile(r"comment: .*")
BOX = re.compile(rf"bbox = {POINT} - {POINT} on Layer \S+")


def drc_violations(path):
    violations = 0
    expected = "violation"
    for line in read_report(path):
        text = line.strip()
        if not text:
            continue
        if expected == "violation" and VIOLATION.fullmatch(text):
            expected = "sources"
        elif expected == "sources" and SOURCES.fullmatch(text):
            expected = "box"
        elif expected == "box" and COMMENT.fullmatch(text):
            expected = "box"
        elif expected == "box" and BOX.fullmatch(text):
            expected = "violation"
            violations += 1
        else:
            raise ReportError(f"{path}: cannot read '{text}'")
    if expected != "violation":
        raise ReportError(f"{path}: the last violation is cut short")
    return violations


# --------------------------------------------------------------------------
# Antenna and unrouted nets
# --------------------------------------------------------------------------

ROUTE = ("antenna violations", "unrouted nets")


def route_violations(path):
    return count(path, ROUTE)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def figures(timing_logs, drc_report, route_log):
    if not timing_logs:
        raise ReportError("no corner was timed")
    slacks = [corner_slacks(path) for path in timing_logs]
    electrical = sum(electrical_violations(path) for path in timing_logs)
    return {
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
        "violations": drc_violations(drc_report) + route_violations(route_log) + electrical,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", action="append", required=True,
                        help="timing log of one corner, once for each corner")
    parser.add_argument("--drc", required=True, help="detailed-route DRC report")
    parser.add_argument("--route", required=True, help="route check log")
    options = parser.parse_args(arguments)
    try:
        result = figures(options.timing, options.drc, options.route)
    except ReportError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
