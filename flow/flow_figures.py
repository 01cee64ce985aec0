#!/usr/bin/env python3
# ============================================================================
# flow_figures.py   slack and router figures of the routed lt_sar
# ============================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build/flow"
SLACK = FLOW / "lt_sar_slack.txt"
ROUTE_LOG = FLOW / "work/logs/sky130hd/lt_sar/base/5_2_route.log"
ROUTE_REPORT = FLOW / "work/reports/sky130hd/lt_sar/base/5_route_drc.rpt"
CORNERS = ["slow", "fast"]

SLACK_LINE = re.compile(r"^(setup|hold)_slack_(\w+)_ns = (-?\d+\.\d+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def slacks():
    """Worst setup and hold slack of each corner, every line accounted for."""
    figures = {}
    for line in read(SLACK).splitlines():
        found = SLACK_LINE.match(line)
        if not found:
            fail(f"{SLACK}: unexpected line {line!r}")
        key = (found.group(1), found.group(2))
        if key in figures:
            fail(f"{SLACK}: {key} given twice")
        figures[key] = float(found.group(3))
    expected = {(check, corner) for check in ("setup", "hold") for corner in CORNERS}
    if set(figures) != expected:
        fail(f"{SLACK}: figures {sorted(figures)}, expected {sorted(expected)}")
    return figures


def route_violations():
    """Violations after the last iteration of the detailed router, which must
    agree with the entries of its report."""
    counts = VIOLATIONS.findall(read(ROUTE_LOG))
    if not counts:
        fail(f"{ROUTE_LOG}: no violation count from the detailed router")
    entries = len(re.findall(r"^\s*violation type:", read(ROUTE_REPORT), re.MULTILINE))
    final = int(counts[-1])
    if entries != final:
        fail(f"the router's log gives {final} violations and its report {entries}")
    return final


def main():
    figures = slacks()
    for (check, corner), value in sorted(figures.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"setup_slack_ns = {min(figures['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(figures['hold', corner] for corner in CORNERS):.4f}")
    print(f"route_violations = {route_violations()}")


if __name__ == "__main__":
    main()
