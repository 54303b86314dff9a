#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py  slack and routing figures of the beisar_cal flow
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys

SLACK = re.compile(r"^slack\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]


class Garbled(Exception):
    """A report can't be read as the flow wrote it."""


# ==============================================================================
# Reports
# ==============================================================================

def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise Garbled(f"not a number in: {line}") from None
    if not math.isfinite(value):
        raise Garbled(f"not a finite number in: {line}")
    return value


def read_slack(text, name):
    """(corner, period in ns, setup slack, hold slack) from one timing log."""
    found = []
    for line in text.splitlines():
        if line.startswith("slack"):
            match = SLACK.match(line)
            if not match:
                raise Garbled(f"{name}: unreadable slack line: {line}")
            corner, period, setup, hold = match.groups()
            found.append((corner, number(period, line), number(setup, line), number(hold, line)))
    if len(found) != 1:
        raise Garbled(f"{name}: {len(found)} slack lines, expected one")
    return found[0]


def read_route(text, name):
    """Violations left after detailed routing: shorts and spacing, then antennas."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise Garbled(f"{name}: not JSON ({error})") from None
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise Garbled(f"{name}: no count {key}")
        total += value
    return total


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sta", nargs="+", required=True, help="timing logs of report.tcl")
    parser.add_argument("--route", required=True, help="metrics of the detailed route step")
    args = parser.parse_args(argv)

    try:
        results = []
        for path in args.sta:
            with open(path) as handle:
                results.append(read_slack(handle.read(), path))
        with open(args.route) as handle:
            violations = read_route(handle.read(), args.route)
    except (OSError, Garbled) as error:
        print(f"error: {error}")
        return 1

    for corner, period, setup, hold in results:
        print(f"{corner:5s} period {period:7.1f} ns  setup slack {setup:9.3f} ns  hold slack {hold:7.3f} ns")
    print(f"setup_slack_ns = {min(result[2] for result in results):.4f}")
    print(f"hold_slack_ns = {min(result[3] for result in results):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
