#!/usr/bin/env python3
"""Sequencer through the OpenROAD flow on ihp-sg13g2, with its violations and worst slacks."""

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "seq")
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^figure (\S+) (\S+)$", re.M)


def make(folder, targets, log):
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={os.path.join(DESIGN, 'config.mk')}", "WORK_HOME=.", "NUM_CORES=2", *targets]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"make {' '.join(targets)} exited with {result.returncode}, see {log}")
    with open(log) as handle:
        return handle.read()


def figures(text, log):
    found = {}
    for name, value in FIGURE.findall(text):
        number = float(value)
        # OpenSTA reports a slack of 1e30 where no path is constrained.
        if not math.isfinite(number) or abs(number) >= 1e29:
            raise RuntimeError(f"{name} has no finite value in {log}")
        found[name] = number
    return found


def drc_count(report):
    if not os.path.isfile(report):
        raise RuntimeError(f"no detailed route DRC report {report}")
    with open(report) as handle:
        return sum(1 for line in handle if line.startswith("violation type:"))


def main():
    if "FLOW_HOME" not in os.environ:
        raise RuntimeError("FLOW_HOME is not set")
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(folder, exist_ok=True)

    # Stale results would let make skip steps.
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(folder, stage), ignore_errors=True)

    # Flow
    make(folder, ["finish"], os.path.join(folder, "flow.log"))

    # Final timing at both corners
    log = os.path.join(folder, "report.log")
    text = make(folder, ["run", f"RUN_SCRIPT={os.path.join(DESIGN, 'report.tcl')}"], log)
    found = figures(text, log)
    names = [f"{check}_slack_{corner}" for check in ("setup", "hold") for corner in CORNERS]
    names += ["slew_violations", "cap_violations", "fanout_violations", "antenna_violations"]
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} in {log}")

    # Violations: DRC markers of the final detailed route, antenna violations, and max slew, capacitance and
    # fanout violations over both corners.
    drc = drc_count(os.path.join(folder, "reports", "ihp-sg13g2", "seq", "base", "5_route_drc.rpt"))
    electrical = sum(int(found[name]) for name in names[4:])

    print(f"violations = {drc + electrical}")
    print(f"setup_slack_ns = {min(found[f'setup_slack_{corner}'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(found[f'hold_slack_{corner}'] for corner in CORNERS):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
