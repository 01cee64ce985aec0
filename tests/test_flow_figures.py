# ============================================================================
# test_flow_figures.py   slack and router figures of the flow bench
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow_figures.py"
LOG = "work/logs/sky130hd/lt_sar/base/5_2_route.log"
REPORT = "work/reports/sky130hd/lt_sar/base/5_route_drc.rpt"

# The worst of each check must come from either corner
SLACKS = {
    "slow worst": "setup_slack_slow_ns = -0.1200\nhold_slack_slow_ns = 0.3000\n"
                  "setup_slack_fast_ns = 0.4000\nhold_slack_fast_ns = 0.0500\n",
    "fast worst": "setup_slack_slow_ns = 0.2500\nhold_slack_slow_ns = 0.0400\n"
                  "setup_slack_fast_ns = 0.1000\nhold_slack_fast_ns = 0.6000\n",
}
WORST = {"slow worst": (-0.12, 0.05), "fast worst": (0.1, 0.04)}

ROUTE_LOG = ("[INFO DRT-0199]   Number of violations = 13.\n"
             "[INFO DRT-0199]   Number of violations = 2.\n")
ROUTE_REPORT = ("violation type: Short\n  srcs: net1 net2\n"
                "violation type: Metal Spacing\n  srcs: net3\n")


def folder(tmp_path, slacks=SLACKS["slow worst"], log=ROUTE_LOG, report=ROUTE_REPORT):
    (tmp_path / LOG).parent.mkdir(parents=True)
    (tmp_path / REPORT).parent.mkdir(parents=True)
    if slacks is not None:
        (tmp_path / "lt_sar_slack.txt").write_text(slacks)
    if log is not None:
        (tmp_path / LOG).write_text(log)
    if report is not None:
        (tmp_path / REPORT).write_text(report)
    return tmp_path


def figures(path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(path)],
                            capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("case", SLACKS)
def test_worst_over_both_corners(tmp_path, case):
    status, found = figures(folder(tmp_path, SLACKS[case]))
    assert status == 0
    assert found["setup_slack_ns"] == pytest.approx(WORST[case][0])
    assert found["hold_slack_ns"] == pytest.approx(WORST[case][1])
    assert found["route_violations"] == 2


@pytest.mark.parametrize("damage", ["no slack file", "garbled slack", "corner missing",
                                    "no route log", "no count in the log", "report disagrees",
                                    "no route report"])
def test_bad_input_fails(tmp_path, damage):
    slacks, log, report = SLACKS["slow worst"], ROUTE_LOG, ROUTE_REPORT
    if damage == "no slack file":
        slacks = None
    elif damage == "garbled slack":
        slacks = slacks.replace("0.3000", "0.3x00")
    elif damage == "corner missing":
        slacks = "".join(line + "\n" for line in slacks.splitlines() if "fast" not in line)
    elif damage == "no route log":
        log = None
    elif damage == "no count in the log":
        log = "[INFO DRT-0267] cpu time = 00:00:15\n"
    elif damage == "report disagrees":
        report = ROUTE_REPORT + "violation type: Short\n"
    else:
        report = None
    status, found = figures(folder(tmp_path, slacks, log, report))
    assert status != 0
    assert not found
