#!/usr/bin/env python3
"""Routing violations and worst slack over slow and fast, from a zamreg_cal run of flow/run.sh."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
PLACE = Path("ihp-sg13g2/zamreg_cal/base")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def one_match(pattern, text, what, path):
    """The one line that matches; none or several is a report that can't be trusted."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} lines of {what}, expected one")
    return found[0]


def drc_errors(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path}: no count of detailedroute__route__drc_errors")
    return value


def route_check(path):
    """Antenna-violating nets and unrouted nets, from check_antennas and design_is_routed -verbose."""
    text = read_text(path)
    antennas = int(one_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text,
                             "antenna net violations", path))
    routed = one_match(r"^design_is_routed ([01])\s*$", text, "design_is_routed", path)
    unrouted = len(re.findall(r"^\[WARNING ODB-0232\] Net .* is not routed\.\s*$", text, flags=re.MULTILINE))
    if (routed == "1") != (unrouted == 0):
        raise ReportError(f"{path}: design_is_routed {routed} with {unrouted} nets listed as unrouted")
    return antennas, unrouted


def corner_slack(path, corner):
    """Worst setup and hold slack (ns) of one corner's session."""
    text = read_text(path)
    named = one_match(r"^corner (\S+)\s*$", text, "corner", path)
    if named != corner:
        raise ReportError(f"{path}: holds corner {named}, expected {corner}")
    unchecked = re.findall(r"^Warning: There (?:is|are) .*$", text, flags=re.MULTILINE)
    if unchecked:
        raise ReportError(f"{path}: check_setup: {unchecked[0]}")
    slack = {}
    for kind, min_max in (("setup", "max"), ("hold", "min")):
        value = float(one_match(rf"^worst slack {min_max} ({NUMBER})\s*$", text, f"worst slack {min_max}", path))
        if not math.isfinite(value):
            raise ReportError(f"{path}: worst slack {min_max} is {value}")
        slack[kind] = value
    return slack


def worst(by_corner, kind):
    """The least slack of one kind over the corners, and the corner that has it."""
    corner = min(by_corner, key=lambda name: by_corner[name][kind])
    return by_corner[corner][kind], corner


def figures(work):
    """The three figures and their parts, from WORK/orfs: the router's own metrics, the final route check
    (check_antennas, design_is_routed) and one timing session for each corner."""
    work = Path(work)
    logs, reports = work / "logs" / PLACE, work / "reports" / PLACE
    drc = drc_errors(logs / "5_2_route.json")
    antennas, unrouted = route_check(reports / "6_route_check.rpt")
    by_corner = {corner: corner_slack(reports / f"6_sta_{corner}.rpt", corner) for corner in CORNERS}
    setup, setup_corner = worst(by_corner, "setup")
    hold, hold_corner = worst(by_corner, "hold")
    return {
        "violations": drc + antennas + unrouted,
        "drc": drc, "antennas": antennas, "unrouted": unrouted,
        "setup_slack_ns": setup, "setup_corner": setup_corner,
        "hold_slack_ns": hold, "hold_corner": hold_corner,
        "by_corner": by_corner,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK/orfs", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    # the parts and corners go to stderr, so that only the three figures reach signoff
    slacks = ", ".join(f"{corner} setup {values['setup']:.4f} hold {values['hold']:.4f}"
                       for corner, values in result["by_corner"].items())
    print(f"flow_report: {result['drc']} routing DRC, {result['antennas']} antenna nets, "
          f"{result['unrouted']} unrouted nets; {slacks}; worst setup at {result['setup_corner']}, "
          f"worst hold at {result['hold_corner']}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
