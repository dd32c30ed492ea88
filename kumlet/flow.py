"""Routed encoder from the OpenROAD flow: worst slack over its corners and routing violations."""

import os
import pathlib
import re
import resource
import subprocess
import sys

PROJECT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = PROJECT / "flow" / "encoder_flow.sh"
CORNERS = ("slow", "fast")
RESULT_PATH = pathlib.Path("sky130hd") / "encoder" / "base"
SLACK_HEADER = ["corner", "setup_slack_ns", "hold_slack_ns"]
# OpenSTA gives a huge slack where nothing is constrained
LARGEST_SLACK = 1000.0
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


class FlowError(Exception):
    pass


def corner_slacks(path):
    """Setup and hold slack of each corner, from the report that flow/corner_slack.tcl writes."""
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != SLACK_HEADER:
        raise FlowError(f"{path}: no slack table header")
    slacks = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise FlowError(f"{path}:{number}: expected a corner and two slacks")
        corner = fields[0]
        try:
            setup, hold = float(fields[1]), float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: slack is not a number") from None
        if corner in slacks:
            raise FlowError(f"{path}:{number}: corner {corner} given twice")
        for value in (setup, hold):
            if not abs(value) < LARGEST_SLACK:
                raise FlowError(f"{path}:{number}: slack {value} at {corner}, so nothing is constrained")
        slacks[corner] = (setup, hold)
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Smallest setup and smallest hold slack over the corners, each of which must be present."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowError(f"no slack at {', '.join(missing)}")
    return min(slacks[corner][0] for corner in corners), min(slacks[corner][1] for corner in corners)


def route_violations(log):
    """Violations that detailed routing left, from its last count in the route log."""
    found = None
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        match = VIOLATIONS.match(line.strip())
        if match:
            found = int(match.group(1))
    if found is None:
        raise FlowError(f"{log}: no count of violations")
    return found


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = pathlib.Path(folder).resolve() / "flow" if folder else PROJECT / "build" / "flow"

    # The flow's own output goes to a log, because the bench's output carries the figures
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "flow.log", "w") as log:
        done = subprocess.run([str(SCRIPT), str(work)], cwd=PROJECT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow failed with exit code {done.returncode}, see {work / 'flow.log'}")

    setup, hold = worst_slacks(corner_slacks(work / "reports" / RESULT_PATH / "6_corner_slack.rpt"))
    violations = route_violations(work / "logs" / RESULT_PATH / "5_2_route.log")
    figure("setup_slack_ns", setup)
    figure("hold_slack_ns", hold)
    figure("route_violations", violations)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"encoder_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
