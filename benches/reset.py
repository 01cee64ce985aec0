#!/usr/bin/env python3
# ============================================================================
# reset.py   Icarus reset test of the RTL and the routed netlist
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches/reset_tb.sv"
ROUTED = ROOT / "build/flow/work/results/sky130hd/lt_sar/base/6_final.v"
MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
CASES = ["inputs_low", "inputs_high", "inputs_toggled"]
RESULT = re.compile(r"^reset_tb: case=(\w+) unknown=(\d+) bits=([01]{33})$", re.MULTILINE)


def fail(message):
    print(f"reset: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, work, log_name):
    if shutil.which(command[0]) is None:
        fail(f"{command[0]} is not on PATH")
    log = work / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        fail(f"{command[0]} failed ({result.returncode}):\n{text[-3000:]}")
    if re.search(r"error|warning", text, re.IGNORECASE):
        fail(f"{command[0]} reported:\n{text[-3000:]}")
    return text


def views():
    """Sources and defines of the RTL and of the routed netlist with the kit's models."""
    if not ROUTED.is_file():
        fail(f"missing routed netlist {ROUTED} (make all)")
    models = Path(os.environ.get("PDK_ROOT", "")) / MODELS
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for file in cells:
        if not file.is_file():
            fail(f"missing cell models {file}")
    return {
        "rtl": ([ROOT / "rtl/lt_sar.sv"], []),
        "routed": ([ROUTED, *cells], ["FUNCTIONAL", "UNIT_DELAY=#0.05"]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="reset_"))
    work.mkdir(parents=True, exist_ok=True)

    counts = {}
    for view, (sources, defines) in views().items():
        binary = f"reset_{view}.vvp"
        run(["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", binary,
             str(TESTBENCH), *map(str, sources)], work, f"iverilog_{view}.log")
        for case in CASES:
            text = run(["vvp", "-n", binary, f"+case={case}"], work, f"vvp_{view}_{case}.log")
            found = RESULT.findall(text)
            if len(found) != 1 or found[0][0] != case:
                fail(f"no result for {view} {case}:\n{text[-2000:]}")
            count = int(found[0][1])
            if count != found[0][2].count("1"):
                fail(f"garbled result for {view} {case}: {found[0]}")
            counts[f"unknown_{view}_{case}"] = count

    for name, count in counts.items():
        print(f"{name} = {count}")
    print(f"unknown_outputs = {sum(counts.values())}")


if __name__ == "__main__":
    main()
