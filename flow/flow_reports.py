#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_reports.py: violations and worst slack from the flow's reports
# ----------------------------------------------------------------------------
"""Reads the detailed-routing log and DRC report of the ORFS run and the OpenSTA log of each
corner, and prints the figures violations, setup_slack_ns and hold_slack_ns. Any missing report,
section or value, or a line that cannot be read, is an error.

    python3 flow/flow_reports.py --route-log 5_2_route.log --drc-report 5_route_drc.rpt \\
        --sta slow:sta_slow.log fast:sta_fast.log
"""

import argparse
import math
import re
import sys
from pathlib import Path

DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
DRC_BOX = re.compile(r"^bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
SETUP_WARNING = re.compile(r"^Warning: There (is|are) \d+ ")
UNCONSTRAINED = 1e20


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_counts(text):
    """DRC violations after the last detailed-routing iteration, and nets that break the antenna
    rule in the last antenna check after it."""
    drc = None
    antenna = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("[INFO DRT-0199]"):
            found = DRC_COUNT.match(line)
            if not found:
                raise ReportError(f"unreadable violation count: {line!r}")
            drc = int(found.group(1))
            antenna = None
        elif line.startswith("[INFO ANT-0002]"):
            found = ANTENNA_NETS.match(line)
            if not found:
                raise ReportError(f"unreadable antenna count: {line!r}")
            antenna = int(found.group(1))
    if drc is None:
        raise ReportError("the routing log has no DRT-0199 violation count")
    if antenna is None:
        raise ReportError("the routing log has no antenna check after detailed routing")
    return drc, antenna


def drc_report_count(text):
    """Entries of the detailed router's DRC report, each a violation type, its sources and its box.
    An empty report has none."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line.startswith("srcs:") or DRC_BOX.match(line)):
            raise ReportError(f"unreadable DRC report line: {line!r}")
    return count


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def worst_slacks(text):
    """Worst setup and hold slack in ns from one OpenSTA log."""
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if SETUP_WARNING.match(line):
            raise ReportError(f"check_setup: {line}")
        if line.startswith("Error"):
            raise ReportError(f"OpenSTA: {line}")
        if line.startswith("worst slack"):
            found = WORST_SLACK.match(line)
            if not found:
                raise ReportError(f"unreadable slack line: {line!r}")
            kind, value = found.groups()
            try:
                slack = float(value)
            except ValueError:
                raise ReportError(f"unreadable slack value: {line!r}") from None
            if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED:
                raise ReportError(f"no constrained path: {line!r}")
            if kind in slacks:
                raise ReportError(f"two 'worst slack {kind}' lines")
            slacks[kind] = slack
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"no 'worst slack {kind}' line")
    return slacks["max"], slacks["min"]


def worst_over_corners(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise ReportError("no corner given")
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())
    return setup, hold


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def figures(route_log, drc_report, sta_logs):
    drc, antenna = route_counts(read(route_log))
    listed = drc_report_count(read(drc_report))
    if listed != drc:
        raise ReportError(f"the DRC report lists {listed} violations, the routing log counts {drc}")
    slacks = {corner: worst_slacks(read(path)) for corner, path in sta_logs}
    setup, hold = worst_over_corners(slacks)
    return drc, antenna, slacks, setup, hold


def corner_log(text):
    corner, separator, path = text.partition(":")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER:PATH")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--sta", nargs="+", type=corner_log, required=True, metavar="CORNER:PATH")
    args = parser.parse_args(argv)
    try:
        drc, antenna, slacks, setup, hold = figures(args.route_log, args.drc_report, args.sta)
    except ReportError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"routing: {drc} DRC violations, {antenna} antenna nets")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
