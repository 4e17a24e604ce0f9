#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_figures.py    routing violations and worst slacks from flow reports
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_DETAIL = re.compile(r"^\s*(violation type:|srcs:|bbox\s*=|comment:)")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def count_violations(text):
    """Number of violations in a detailed router DRC report.

    The router writes an empty report when the route is clean.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    for line in lines:
        if not DRC_DETAIL.match(line):
            raise ReportError(f"unexpected line in DRC report: {line.strip()!r}")
    count = len(VIOLATION.findall(text))
    if lines and count == 0:
        raise ReportError("DRC report holds no violation entry")
    return count


def worst_slack(text):
    """Smaller of the worst setup and worst hold slack, in ns."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise ReportError(f"worst {kind} slack given twice")
        try:
            number = float(value)
        except ValueError as error:
            raise ReportError(f"worst {kind} slack is not a number: {value!r}") from error
        # OpenSTA gives an infinite slack when no path is constrained
        if not math.isfinite(number) or abs(number) >= 1e29:
            raise ReportError(f"worst {kind} slack has no timed path: {value!r}")
        found[kind] = number
    missing = {"max", "min"} - found.keys()
    if missing:
        raise ReportError("timing report lacks worst " + " and ".join(sorted(missing)) + " slack")
    return min(found.values())


def figures(drc_text, slow_text, fast_text):
    return {
        "violations": count_violations(drc_text),
        "slack_slow_ns": worst_slack(slow_text),
        "slack_fast_ns": worst_slack(fast_text),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the flow figures of the decimator.")
    parser.add_argument("--drc", required=True, help="detailed router DRC report")
    parser.add_argument("--slow", required=True, help="OpenSTA report at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA report at the fast corner")
    args = parser.parse_args(argv)

    try:
        values = figures(read_report(args.drc), read_report(args.slow), read_report(args.fast))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {values['violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
