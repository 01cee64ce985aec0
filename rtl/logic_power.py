#!/usr/bin/env python3
# ============================================================================
# logic_power.py   routed lt_sar power from OpenSTA at a recorded activity
# ============================================================================
"""Print the power of the routed controller over a stimulus record.

The stimulus is a CSV file with the header time_ns,rst_n,sample,dec,valid.
Each row gives the input levels from its time on, rows are in time order, and
the record ends at the time of the last row. Lines that start with # are
comments.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["time_ns", "rst_n", "sample", "dec", "valid"]
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95"]
ROUTED = ROOT / "build/flow/work/results/sky130hd/lt_sar/base"

# Flop clock-to-Q in the functional models, in ns. The combinational models
# have no delay, so only flops order the events.
UNIT_DELAY_NS = 0.05

# Every pin of the netlist must get its activity from the dump, which
# therefore reaches one level into the cells.
MAX_UNANNOTATED = 0

# Icarus runs in picoseconds
TIME_STEP_NS = 1e-3


class PowerError(Exception):
    pass


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def read_stimulus(path):
    """Rows of (time in ps, levels) from the CSV, checked line by line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PowerError(f"cannot read stimulus {path}: {error.strerror}")

    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    numbered = [(number, line.rstrip("\r")) for number, line in enumerate(lines, 1)
                if not line.startswith("#")]
    if not numbered:
        raise PowerError(f"{path}: no header")

    number, header = numbered[0]
    if [field.strip() for field in header.split(",")] != HEADER:
        raise PowerError(f"{path}:{number}: header must be {','.join(HEADER)}")

    rows = []
    for number, line in numbered[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise PowerError(f"{path}:{number}: expected {len(HEADER)} fields: {line!r}")
        try:
            time_ns = float(fields[0])
        except ValueError:
            raise PowerError(f"{path}:{number}: bad time {fields[0]!r}")
        if not math.isfinite(time_ns) or time_ns < 0:
            raise PowerError(f"{path}:{number}: bad time {fields[0]!r}")
        if any(level not in ("0", "1") for level in fields[1:]):
            raise PowerError(f"{path}:{number}: levels must be 0 or 1: {line!r}")
        time_ps = round(time_ns / TIME_STEP_NS)
        if rows and time_ps <= rows[-1][0]:
            raise PowerError(f"{path}:{number}: time {time_ns} ns is not after the row before")
        rows.append((time_ps, "".join(fields[1:])))

    if len(rows) < 2:
        raise PowerError(f"{path}: at least two rows are needed")
    return rows


def write_testbench(rows, path, dump):
    """Icarus testbench that replays the rows into the netlist."""
    lines = [
        "`timescale 1ps / 1ps",
        "module power_tb;",
        "    logic       rst_n, sample, dec, valid;",
        "    wire        dec_b = ~dec;",
        "    wire        late, done, step;",
        "    wire  [9:0] dout, dac_n, dac_p;",
        "",
        "    lt_sar dut (.rst_n(rst_n), .sample(sample), .dec(dec), .dec_b(dec_b), .valid(valid),",
        "                .late(late), .done(done), .step(step), .dout(dout), .dac_n(dac_n),",
        "                .dac_p(dac_p));",
        "",
        "    initial begin",
        f"        {{rst_n, sample, dec, valid}} = 4'b{rows[0][1]};",
        f"        #{rows[0][0]};",
        f"        $dumpfile(\"{dump}\");",
        "        $dumpvars(2, power_tb.dut);",
    ]
    for (time_ps, _), (next_ps, levels) in zip(rows, rows[1:]):
        lines.append(f"        #{next_ps - time_ps} {{rst_n, sample, dec, valid}} = 4'b{levels};")
    lines += [
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ]
    Path(path).write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
def run(command, work, log_name):
    tool = shutil.which(command[0])
    if tool is None:
        raise PowerError(f"{command[0]} is not on PATH")
    log = Path(work) / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed ({result.returncode}), see {log}:\n{text[-2000:]}")
    return text


def simulate(rows, netlist, work):
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for file in cells:
        if not file.is_file():
            raise PowerError(f"missing cell models {file}")

    testbench = Path(work) / "power_tb.sv"
    dump = Path(work) / "power.vcd"
    write_testbench(rows, testbench, dump.name)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY=#{UNIT_DELAY_NS}",
         "-o", "power_tb.vvp", str(testbench), str(netlist)] + [str(file) for file in cells],
        work, "iverilog.log")
    log = run(["vvp", "-n", "power_tb.vvp"], work, "vvp.log")
    if not dump.is_file() or dump.stat().st_size == 0:
        raise PowerError(f"the simulation wrote no dump:\n{log[-2000:]}")
    return dump


# OpenSTA takes the activity of a clock net from its SDC period, not from the
# dump, so each period is set to the record's length over its rising edges.
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design lt_sar
read_spef {spef}
create_clock -name valid  -period {valid_period:.6f} [get_ports valid]
create_clock -name sample -period {sample_period:.6f} [get_ports sample]
set_clock_groups -asynchronous -group valid -group sample
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load [get_property [get_lib_pins */sky130_fd_sc_hd__buf_1/A] capacitance] [all_outputs]
read_vcd -scope power_tb/dut {dump}
report_activity_annotation
report_power -digits 6
"""

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def clock_periods(rows):
    """Mean period in ns of valid and sample over the record, as OpenSTA sees it."""
    span_ns = (rows[-1][0] - rows[0][0]) * TIME_STEP_NS
    periods = {}
    for name, index in (("valid", 3), ("sample", 1)):
        rises = sum(1 for (_, before), (_, after) in zip(rows, rows[1:])
                    if before[index] == "0" and after[index] == "1")
        if rises == 0:
            raise PowerError(f"the stimulus has no rising edge of {name}")
        periods[f"{name}_period"] = span_ns / rises
    return periods


def report_power(rows, netlist, spef, dump, corner, work):
    liberty = (Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
               / f"sky130_fd_sc_hd__{CORNERS[corner]}.lib")
    if not liberty.is_file():
        raise PowerError(f"missing Liberty {liberty}")
    script = Path(work) / "power.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=Path(netlist).resolve(),
                                        spef=Path(spef).resolve(), dump=dump.name,
                                        **clock_periods(rows)))
    text = run(["sta", "-no_splash", "-exit", script.name], work, "sta.log")
    for line in text.splitlines():
        if line.startswith("Error") or line.startswith("Warning"):
            raise PowerError(f"OpenSTA: {line}")

    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not unannotated or not annotated:
        raise PowerError("OpenSTA printed no activity annotation")
    if int(annotated.group(1)) == 0 or int(unannotated.group(1)) > MAX_UNANNOTATED:
        raise PowerError(f"the dump annotates {annotated.group(1)} pins and leaves "
                         f"{unannotated.group(1)} without activity")

    total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}", text, re.MULTILINE)
    if not total:
        raise PowerError("OpenSTA printed no total power")
    internal, switching, leakage, overall = (float(value) for value in total.groups())
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage)):
        raise PowerError(f"bad power figures in: {total.group(0)}")
    if overall <= 0 or abs(internal + switching + leakage - overall) > 1e-3 * overall:
        raise PowerError(f"the power groups do not add up: {total.group(0)}")
    return internal, switching, leakage, overall


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("stimulus", help="CSV of input events from a transistor-level run")
    parser.add_argument("--sc-corner", type=int, choices=range(len(CORNERS)), default=0,
                        help="Liberty corner: " + ", ".join(
                            f"{index} {name}" for index, name in enumerate(CORNERS)))
    parser.add_argument("--netlist", default=str(ROUTED / "6_final.v"))
    parser.add_argument("--spef", default=str(ROUTED / "6_final.spef"))
    parser.add_argument("--work", help="folder for the run (default: a new one under build/rtl)")
    parser.add_argument("--detail", action="store_true",
                        help="also print the internal, switching and leakage parts")
    args = parser.parse_args(argv)

    try:
        rows = read_stimulus(args.stimulus)
        netlist = Path(args.netlist)
        spef = Path(args.spef)
        for file in (netlist, spef):
            if not file.is_file():
                raise PowerError(f"missing {file} (make -f rtl/Makefile.inc rtl)")
        if args.work:
            work = Path(args.work)
            work.mkdir(parents=True, exist_ok=True)
        else:
            base = ROOT / "build/rtl"
            base.mkdir(parents=True, exist_ok=True)
            work = Path(tempfile.mkdtemp(prefix="power_", dir=base))

        dump = simulate(rows, netlist, work)
        internal, switching, leakage, total = report_power(rows, netlist, spef, dump, args.sc_corner, work)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    print(f"p_logic_mw = {total * 1e3:.6g}")
    if args.detail:
        print(f"p_internal_mw = {internal * 1e3:.6g}")
        print(f"p_switching_mw = {switching * 1e3:.6g}")
        print(f"p_leakage_mw = {leakage * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
