#!/usr/bin/env python3
# ============================================================================
# flow_figures.py   slack and router figures of the routed lt_sar
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLACK = "lt_sar_slack.txt"
ROUTE_LOG = "work/logs/sky130hd/lt_sar/base/5_2_route.log"
ROUTE_REPORT = "work/reports/sky130hd/lt_sar/base/5_route_drc.rpt"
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


def slacks(path):
    """Worst setup and hold slack of each corner, every line accounted for."""
    figures = {}
    for line in read(path).splitlines():
        found = SLACK_LINE.match(line)
        if not found:
            fail(f"{path}: unexpected line {line!r}")
        key = (found.group(1), found.group(2))
        if key in figures:
            fail(f"{path}: {key} given twice")
        figures[key] = float(found.group(3))
    expected = {(check, corner) for check in ("setup", "hold") for corner in CORNERS}
    if set(figures) != expected:
        fail(f"{path}: figures {sorted(figures)}, expected {sorted(expected)}")
    return figures


def route_violations(log, report):
    """Violations after the last iteration of the detailed router, which must
    agree with the entries of its report."""
    counts = VIOLATIONS.findall(read(log))
    if not counts:
        fail(f"{log}: no violation count from the detailed router")
    entries = len(re.findall(r"^\s*violation type:", read(report), re.MULTILINE))
    final = int(counts[-1])
    if entries != final:
        fail(f"the router's log gives {final} violations and its report {entries}")
    return final


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's slack and router figures.")
    parser.add_argument("--folder", default=str(ROOT / "build/flow"), help="the flow's build folder")
    folder = Path(parser.parse_args(argv).folder)

    figures = slacks(folder / SLACK)
    violations = route_violations(folder / ROUTE_LOG, folder / ROUTE_REPORT)

    for (check, corner), value in sorted(figures.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"setup_slack_ns = {min(figures['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(figures['hold', corner] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")

if __name__ == "__main__":
    main()
