#!/usr/bin/env python3
# ============================================================================
# sarbench.py   builds and runs the controller bench in Verilator
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/sarbench.sv", ROOT / "rtl/lt_sar.sv"]
SUMMARY = re.compile(r"^sarbench: conversions=(\d+) checks=(\d+) failures=(\d+)$", re.MULTILINE)

# Conversions in sarbench.sv: 2048 on the ramp, 20 around the cuts, 6 around
# the resets
CONVERSIONS = 2074


def run(command, work, log_name):
    if shutil.which(command[0]) is None:
        raise SystemExit(f"sarbench: {command[0]} is not on PATH")
    log = work / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise SystemExit(f"sarbench: {command[0]} failed ({result.returncode}):\n{text[-3000:]}")
    return text


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="sarbench_"))
    work.mkdir(parents=True, exist_ok=True)
    objects = work / "sarbench_obj"
    shutil.rmtree(objects, ignore_errors=True)

    # Lint warnings stop the build; unused bench parameters and signals are
    # the only ones let through.
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wall",
         "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL", "-Wno-UNUSEDPARAM",
         "--top-module", "sarbench", "-Mdir", str(objects), "-o", "sarbench",
         *map(str, SOURCES)], work, "verilator.log")
    text = run([str(objects / "sarbench")], work, "sarbench.log")

    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise SystemExit(f"sarbench: no summary in the run:\n{text[-3000:]}")
    conversions, checks, failures = map(int, found[0])
    if conversions != CONVERSIONS:
        raise SystemExit(f"sarbench: {conversions} conversions, {CONVERSIONS} expected")

    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"conversions = {conversions}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
