#!/usr/bin/env python3
"""zt_trim through the ORFS flow, then its worst slack at the slow and fast corners and its route violations."""

import json
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run  # noqa: E402

CORNERS = ("slow", "fast")

# key of ORFS's detailed-route metrics that holds the violations left after the last iteration
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA gives an infinite slack when no path is timed
LARGEST_SLACK_NS = 1000.0


def read_figure(text, name):
    """The one value printed as 'name = number' in text; raise if it is missing, repeated or not finite."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise ValueError(f"{name} = {found[0]}: no path was timed")
    return value


def route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    with open(path) as handle:
        metrics = json.load(handle)
    if ROUTE_KEY not in metrics:
        raise ValueError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{path}: {ROUTE_KEY} = {count!r} is not a count")
    return count


def main():
    work = os.path.join(spice_run.work_folder(), "flow")
    script = os.path.join(spice_run.ROOT, "flow", "run.sh")
    result = subprocess.run([script], env=dict(os.environ, FLOW_WORK=work))
    if result.returncode:
        raise RuntimeError(f"{script} failed with exit status {result.returncode}")

    figures = {}
    for corner in CORNERS:
        with open(os.path.join(work, "timing", corner + ".log")) as handle:
            log = handle.read()
        figures[f"setup_slack_{corner}_ns"] = read_figure(log, "setup_slack_ns")
        figures[f"hold_slack_{corner}_ns"] = read_figure(log, "hold_slack_ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {route_violations(os.path.join(work, 'route.json'))}")


if __name__ == "__main__":
    main()
