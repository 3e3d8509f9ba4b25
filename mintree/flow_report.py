# ---------------------------------------------------------------------------
# flow_report.py    figures of the sequencer's routed design
# ---------------------------------------------------------------------------
"""Slack, route violations and supply current from OpenSTA and OpenROAD."""

import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ASYNC_SLACK = re.compile(
    r"^(recovery|removal)\s*\n\s*Group\s+Slack\s*\n-+\s*\nasynchronous\s+(\S+)\s*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$", re.MULTILINE)
DRC_ENTRY   = re.compile(r"^\s*violation type:", re.MULTILINE)
ANNOTATED   = re.compile(r"^vcd\s+(\d+)\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+[\d.]+%\s*$", re.MULTILINE)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}, so nothing was timed")
    return value


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def slack_pair(pattern, text, names, what):
    """The two slacks that pattern finds in one corner's report, each once."""
    found = {}
    for name, value in pattern.findall(text):
        if name in found:
            raise ReportError(f"{what} {name} slack given twice")
        found[name] = number(value, f"{what} {name} slack")
    for name in names:
        if name not in found:
            raise ReportError(f"no {what} {name} slack in the report")
    return found[names[0]], found[names[1]]


def worst_over_corners(parse, paths):
    """Worst of each slack over the corners' reports."""
    if not paths:
        raise ReportError("no corner was timed")
    slacks = [parse(read(path)) for path in paths]
    return min(s[0] for s in slacks), min(s[1] for s in slacks)


def worst_slacks(text):
    """Setup and hold slack in ns from one corner's report_worst_slack."""
    return slack_pair(WORST_SLACK, text, ("max", "min"), "worst")


def async_slacks(text):
    """Recovery and removal slack in ns from one corner's asynchronous group."""
    return slack_pair(ASYNC_SLACK, text, ("recovery", "removal"), "asynchronous")


def timing(paths):
    """Worst setup and worst hold slack over the corners' reports."""
    return worst_over_corners(worst_slacks, paths)


def async_timing(paths):
    """Worst recovery and worst removal slack over the corners' reports."""
    return worst_over_corners(async_slacks, paths)


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def route_violations(drc_report, route_log):
    """Violations left by the detailed router.

    The DRC report is empty on a clean route, so the router's last count in
    its log must be present as well, and the larger of the two is taken.
    """
    entries = len(DRC_ENTRY.findall(read(drc_report)))
    counts = ROUTE_COUNT.findall(read(route_log))
    if not counts:
        raise ReportError(f"{route_log} holds no violation count of the detailed router")
    return max(entries, int(counts[-1]))


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def total_power(text):
    """Total power in W from report_power, with the VCD's annotation checked."""
    annotated = ANNOTATED.findall(text)
    if not annotated or int(annotated[-1]) == 0:
        raise ReportError("no pin activity came from the VCD")
    missing = UNANNOTATED.findall(text)
    if missing and int(missing[-1]) > 0:
        raise ReportError(f"{missing[-1]} pins have no activity from the VCD")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} total rows in the power report, not one")
    columns = totals[0].split()
    value = number(columns[3], "total power")
    if value <= 0:
        raise ReportError(f"total power is {value}")
    return value


def supply_ua(path, supply_v):
    return total_power(read(path)) / supply_v * 1e6


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mintree.flow_report")
    parser.add_argument("--timing", nargs="+", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--power", required=True)
    parser.add_argument("--supply", type=float, required=True)
    options = parser.parse_args(argv)

    try:
        setup, hold = timing(options.timing)
        recovery, removal = async_timing(options.timing)
        violations = route_violations(options.drc, options.route_log)
        current = supply_ua(options.power, options.supply)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"recovery_slack_ns = {recovery:.4f}")
    print(f"removal_slack_ns = {removal:.4f}")
    print(f"route_violations = {violations}")
    print(f"sequencer_ua = {current:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
