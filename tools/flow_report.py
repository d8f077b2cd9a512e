#!/usr/bin/env python3
"""Routing violations and worst slacks of the sequencer from the OpenROAD flow's reports."""

import argparse
import re
import sys
from pathlib import Path

DIVIDER = re.compile(r"^=+$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
VIOLATION_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
CORNER = re.compile(r"^Corner: (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no such report: {path}")
    return path.read_text(errors="replace")


def route_violations(log_text, drc_text):
    # Antenna repair can route again, so the count is the last one before the last completion.
    lines = [line.strip() for line in log_text.splitlines()]
    if ROUTE_DONE not in lines:
        raise ReportError("the route log does not say that detailed routing completed")
    last_done = len(lines) - 1 - lines[::-1].index(ROUTE_DONE)
    counts = [int(match.group(1)) for match in map(VIOLATIONS.search, lines[:last_done]) if match]
    if not counts:
        raise ReportError("the route log has no violation count before the end of detailed routing")

    # The DRC report lists each remaining violation, and is empty when none is left.
    listed = len(VIOLATION_ENTRY.findall(drc_text))
    if listed != counts[-1]:
        raise ReportError(f"the route log counts {counts[-1]} violations but the DRC report lists {listed}")
    if drc_text.strip() and listed == 0:
        raise ReportError("the DRC report has text but no violation entry")
    return counts[-1]


def sections(text):
    """Titled sections, each a title line between two divider lines."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if (DIVIDER.match(lines[index]) and index + 2 < len(lines) and DIVIDER.match(lines[index + 2])):
            title = lines[index + 1].strip()
            start = index + 3
            end = start
            while end < len(lines) and not (DIVIDER.match(lines[end]) and end + 2 < len(lines)
                                            and DIVIDER.match(lines[end + 2])):
                end += 1
            if title in found:
                raise ReportError(f"the timing report has two sections '{title}'")
            found[title] = lines[start:end]
            index = end
        else:
            index += 1
    return found


def worst_slack(text, title, corner):
    found = sections(text)
    if title not in found:
        raise ReportError(f"the timing report has no section '{title}'")
    body = found[title]

    # one path for each group, each opened by its startpoint
    paths = []
    for line in body:
        if line.startswith("Startpoint:"):
            paths.append([])
        if paths:
            paths[-1].append(line)
    if not paths:
        raise ReportError(f"section '{title}' has no path")

    slacks = []
    for path in paths:
        corners = [match.group(1) for match in map(CORNER.match, path) if match]
        values = [float(match.group(1)) for match in map(SLACK.match, path) if match]
        if corners != [corner]:
            raise ReportError(f"a path in section '{title}' is not at corner {corner}: {corners}")
        if len(values) != 1:
            raise ReportError(f"a path in section '{title}' has {len(values)} slack lines")
        slacks.append(values[0])
    return min(slacks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="detailed routing log (5_2_route.log)")
    parser.add_argument("--drc-report", required=True, help="detailed routing DRC report (5_route_drc.rpt)")
    parser.add_argument("--timing-report", required=True, help="worst paths by corner (6_corners.rpt)")
    parser.add_argument("--setup-corner", default="slow")
    parser.add_argument("--hold-corner", default="fast")
    arguments = parser.parse_args()

    try:
        violations = route_violations(read(arguments.route_log), read(arguments.drc_report))
        timing = read(arguments.timing_report)
        setup = worst_slack(timing, f"setup {arguments.setup_corner}", arguments.setup_corner)
        hold = worst_slack(timing, f"hold {arguments.hold_corner}", arguments.hold_corner)
    except ReportError as error:
        sys.exit(f"flow_report: {error}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")


if __name__ == "__main__":
    main()
