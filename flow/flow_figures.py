#!/usr/bin/env python3
import json
import math
import os
import sys

# the detailed router's counts in its metrics file
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# OpenSTA's report_worst_slack lines
SLACK_PREFIX = {"setup": "worst slack max", "hold": "worst slack min"}


class FigureError(Exception):
    """A figure that the reports do not give."""


def unique_pairs(pairs):
    metrics = {}
    for key, value in pairs:
        if key in metrics and metrics[key] != value:
            raise FigureError(f"two values for {key}")
        metrics[key] = value
    return metrics


def route_violations(path):
    name = os.path.basename(path)
    try:
        with open(path) as handle:
            metrics = json.load(handle, object_pairs_hook=unique_pairs)
    except FileNotFoundError:
        raise FigureError(f"no router metrics {name}") from None
    except (OSError, ValueError) as error:
        raise FigureError(f"{name} is not readable JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{name} holds no metrics")

    total = 0
    for key in ROUTE_COUNTS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"{name} has no count {key}")
        total += value
    return total


def corner_slacks(path):
    """(setup, hold) in ns from one corner's OpenSTA report."""
    name = os.path.basename(path)
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except FileNotFoundError:
        raise FigureError(f"no timing report {name}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{name} is not readable ({error})") from None

    slacks = {}
    for kind, prefix in SLACK_PREFIX.items():
        found = [line[len(prefix):].split() for line in lines if line.startswith(prefix + " ")]
        if len(found) != 1 or len(found[0]) != 1:
            raise FigureError(f"{name} has {len(found)} lines '{prefix}', not one with one value")
        try:
            value = float(found[0][0])
        except ValueError:
            raise FigureError(f"{name}: {kind} slack '{found[0][0]}' is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{name}: {kind} slack is not finite, so no path was timed")
        slacks[kind] = value
    return slacks["setup"], slacks["hold"]


def worst_slacks(corners):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FigureError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def main(argv):
    if len(argv) < 3 or not all("=" in word for word in argv[2:]):
        print("Error: usage: flow_figures.py ROUTE_JSON CORNER=STA_REPORT [CORNER=STA_REPORT ...]")
        return 2
    try:
        violations = route_violations(argv[1])
        corners = {}
        for word in argv[2:]:
            corner, path = word.split("=", 1)
            if not corner or corner in corners:
                raise FigureError(f"corner '{corner}' is empty or given twice")
            corners[corner] = corner_slacks(path)
        setup, hold = worst_slacks(corners)
    except FigureError as error:
        print(f"Error: {error}")
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
