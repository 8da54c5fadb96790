#!/usr/bin/env python3
"""JARRO flow figures"""

import argparse
import math
import re
import sys

SLACK = re.compile(r"^worst (?:(register-to-register|input) )?slack (max|min) (\S+)\s*$")
NO_PATH = re.compile(r"^no (register-to-register|input) path\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
CHECK_NAMES = ("signal_nets", "antenna_nets", "unrouted_nets", "cells", "area_um2")

# A slack this large means that no path was timed
SLACK_LIMIT_NS = 1000.0


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


# Timing at one corner

def read_slacks(path):
    """Worst slacks in ns from one OpenSTA log: setup and hold over every path, and setup of
    register-to-register paths and of paths from the inputs."""
    kinds = {("", "max"): "setup", ("", "min"): "hold", ("register-to-register", "max"): "register",
             ("input", "max"): "input"}
    found = {}
    for line in read_lines(path):
        if line.startswith(("Warning", "Error")):
            raise ReportError(f"{path}: {line.strip()}")
        missing = NO_PATH.match(line)
        if missing:
            raise ReportError(f"{path}: no {missing.group(1)} path was timed")
        match = SLACK.match(line)
        if not match:
            continue
        group, delay, text = match.groups()
        kind = kinds.get((group or "", delay))
        if kind is None:
            raise ReportError(f"{path}: unexpected line '{line.strip()}'")
        if kind in found:
            raise ReportError(f"{path}: worst {kind} slack is reported twice")
        value = number(text, path)
        if abs(value) >= SLACK_LIMIT_NS:
            raise ReportError(f"{path}: worst {kind} slack {text} ns, so no path was timed")
        found[kind] = value
    for kind in kinds.values():
        if kind not in found:
            raise ReportError(f"{path}: no worst {kind} slack")

    # Check that neither kind of path beats the worst of all, allowing for the printed digits
    for kind in ("register", "input"):
        if found[kind] < found["setup"] - 0.0015:
            raise ReportError(f"{path}: worst {kind} setup slack {found[kind]} ns is below the worst "
                              f"of every path, {found['setup']} ns")
    return found


# Routing checks

def read_route_drc(log_path, report_path):
    """Violations left by detailed routing, which its log and its report must agree on."""
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, read_lines(log_path)) if match]
    if not counts:
        raise ReportError(f"{log_path}: no violation count from detailed routing")
    entries = sum(1 for line in read_lines(report_path) if DRC_ENTRY.match(line))
    if entries != counts[-1]:
        raise ReportError(f"{report_path}: {entries} violations listed, but the log counts {counts[-1]}")
    return counts[-1]


def read_checks(path):
    """Counts from the checks on the final layout."""
    found = {}
    for line in read_lines(path):
        match = FIGURE.match(line)
        if match and match.group(1) in CHECK_NAMES:
            name, text = match.groups()
            if name in found:
                raise ReportError(f"{path}: {name} is reported twice")
            found[name] = number(text, path)
    for name in CHECK_NAMES:
        if name not in found:
            raise ReportError(f"{path}: no {name}")
    for name in ("signal_nets", "antenna_nets", "unrouted_nets", "cells"):
        if found[name] < 0 or found[name] != int(found[name]):
            raise ReportError(f"{path}: {name} = {found[name]} is not a count")
        found[name] = int(found[name])
    if found["signal_nets"] == 0 or found["cells"] == 0:
        raise ReportError(f"{path}: the layout has no cells or no signal nets")
    return found


# Figures

def figures(corners, drc, checks):
    """Figures in print order; corners maps a name to its slacks from read_slacks."""
    lines = [("cells", checks["cells"]), ("area_um2", f"{checks['area_um2']:.1f}")]
    for name, slacks in corners.items():
        lines.append((f"setup_slack_{name}_ns", f"{slacks['setup']:.3f}"))
        lines.append((f"setup_slack_{name}_register_ns", f"{slacks['register']:.3f}"))
        lines.append((f"setup_slack_{name}_input_ns", f"{slacks['input']:.3f}"))
        lines.append((f"hold_slack_{name}_ns", f"{slacks['hold']:.3f}"))
    lines += [
        ("drc_violations", drc),
        ("antenna_violations", checks["antenna_nets"]),
        ("unrouted_nets", checks["unrouted_nets"]),
        ("setup_slack_ns", f"{min(slacks['setup'] for slacks in corners.values()):.3f}"),
        ("hold_slack_ns", f"{min(slacks['hold'] for slacks in corners.values()):.3f}"),
        ("violations", drc + checks["antenna_nets"] + checks["unrouted_nets"]),
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs=2, action="append", metavar=("CORNER", "LOG"), required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--checks", required=True)
    args = parser.parse_args(argv)
    try:
        names = [name for name, _ in args.timing]
        if len(set(names)) != len(names):
            raise ReportError("a corner is given twice")
        corners = {name: read_slacks(path) for name, path in args.timing}
        drc = read_route_drc(args.route_log, args.drc)
        checks = read_checks(args.checks)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures(corners, drc, checks):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
