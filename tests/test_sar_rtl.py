# ============================================================================
# test_sar_rtl.py   controller RTL, routed netlist, d_cosim model and logic power
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "rtl"
RTL = ROOT / "rtl" / "lt_sar.sv"
TESTBENCH = CASES / "sar_tb.sv"
POWER = ROOT / "rtl" / "logic_power.py"
MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
ROUTED = ROOT / "build" / "flow" / "work" / "results" / "sky130hd" / "lt_sar" / "base"
ADC = ROOT / "spice" / "lt_adc.sp"

# Conversions in sar_tb.sv: 2052 full ones, ten cut, ten after them, three more
TB_CONVERSIONS = 2075
TB_RESULT = re.compile(r"^sar_tb: conversions=(\d+) checks=(\d+) failures=(\d+)$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, cwd=ROOT, check=True):
    tool(command[0])
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if check:
        assert result.returncode == 0, f"{' '.join(map(str, command))}:\n{result.stdout}\n{result.stderr}"
    return result


@pytest.fixture(scope="session")
def built():
    """The d_cosim model, routed block and timing file, made by the rtl rules."""
    run(["make", "-f", "rtl/Makefile.inc", "rtl"])
    return BUILD


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root) / MODELS
    assert (models / "sky130_fd_sc_hd.v").is_file(), f"no cell models under {models}"
    return [models / "primitives.v", models / "sky130_fd_sc_hd.v"]


# ----------------------------------------------------------------------------
# Self-checking testbench
# ----------------------------------------------------------------------------
def run_testbench(work, sources, defines=()):
    binary = Path(work) / "sar_tb.vvp"
    run(["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", str(binary),
         str(TESTBENCH), *map(str, sources)])
    result = run(["vvp", "-n", str(binary)], cwd=work)
    found = TB_RESULT.findall(result.stdout)
    assert len(found) == 1, f"no summary from sar_tb:\n{result.stdout[-2000:]}"
    conversions, checks, failures = map(int, found[0])
    return conversions, checks, failures, result.stdout


def test_rtl_meets_the_switching_table(tmp_path):
    conversions, checks, failures, log = run_testbench(tmp_path, [RTL])
    assert conversions == TB_CONVERSIONS
    assert checks > 40 * TB_CONVERSIONS
    assert failures == 0, log[-3000:]
    assert "FAIL" not in log


def test_netlist_meets_the_switching_table(tmp_path, built):
    sources = [ROUTED / "6_final.v", *pdk_models()]
    conversions, checks, failures, log = run_testbench(
        tmp_path, sources, ["GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#0.05"])
    assert conversions == TB_CONVERSIONS
    assert checks > 40 * TB_CONVERSIONS
    assert failures == 0, log[-3000:]


# Each slip is applied to a copy of the RTL and must make the testbench fail
SLIPS = {
    "cut word with the last trial bit at 0": (
        "{dac_p[9:2], dac_p[0], 1'b1}", "{dac_p[9:2], dac_p[0], 1'b0}"),
    "late never cleared": (
        "mark_done      <= mark_cut;", "mark_done      <= mark_done;"),
    "LSB stored inverted": (
        "word_done[0] <= load_lsb ? dec : hold_lsb;", "word_done[0] <= load_lsb ? ~dec : hold_lsb;"),
    "n side switched like the p side": (
        "low_n[i] <= pick[i] ? dec_b :", "low_n[i] <= pick[i] ? dec   :"),
    "done after the ninth decision": (
        "assign last  = select[0];", "assign last  = select[1];"),
    "no copy before the output multiplexer": (
        "assign first = select[9];", "assign first = 1'b0;"),
    "step never toggled": (
        "step    <= ~step;", "step    <= step;"),
}


@pytest.mark.parametrize("slip", SLIPS)
def test_testbench_catches_a_slip(tmp_path, slip):
    original, broken = SLIPS[slip]
    text = RTL.read_text()
    assert text.count(original) == 1
    copy = tmp_path / "lt_sar.sv"
    copy.write_text(f"// Deliberate test bug: {slip}.\n" + text.replace(original, broken))
    _, _, failures, _ = run_testbench(tmp_path, [copy])
    assert failures > 0


# ----------------------------------------------------------------------------
# d_cosim model
# ----------------------------------------------------------------------------
# The first conversion decides 1 0 1 1 0 0 1 0 1 1 (code 715) on edges 5 ns
# apart from 30 ns. The second is cut by SAMPLE at 150 ns after the three
# decisions 0 1 1, which leaves the trial word 0111000000 (448).
COSIM_DELAY_NS = 0.5
COSIM_EDGES = ([(30.0 + 5 * k, bit) for k, bit in enumerate([1, 0, 1, 1, 0, 0, 1, 0, 1, 1])]
               + [(130.0 + 5 * k, bit) for k, bit in enumerate([0, 1, 1])])
OUTPUTS = (["step", "late", "done"] + [f"o{i}" for i in range(9, -1, -1)]
           + [f"n{i}" for i in range(9, -1, -1)] + [f"p{i}" for i in range(9, -1, -1)])


def pwl(points):
    return " ".join(f"{time}n {level * 1.8}" for time, level in points)


def cosim_deck(library, data):
    valid = [(0.0, 0)]
    dec = [(0.0, 0)]
    for edge, bit in COSIM_EDGES:
        valid += [(edge - 0.05, 0), (edge + 0.05, 1), (edge + 0.95, 1), (edge + 1.05, 0)]
        dec += [(edge - 2.05, dec[-1][1]), (edge - 1.95, bit)]
    sample = [(0.0, 1), (25.0, 1), (25.1, 0), (100.0, 0), (100.1, 1), (125.0, 1), (125.1, 0),
              (150.0, 0), (150.1, 1)]
    digital = " ".join(f"d{name}" for name in OUTPUTS)
    analog = " ".join(OUTPUTS)
    return f"""lt_sar d_cosim bit order
vrst rst 0 pwl(0 0 1n 0 1.1n 1.8)
vsam sam 0 pwl({pwl(sample)})
vval val 0 pwl({pwl(valid)})
vdec dec 0 pwl({pwl(dec)})
vdcb decb 0 pwl({pwl([(time, 1 - level) for time, level in dec])})
ain [rst sam dec decb val] [drst dsam ddec ddecb dval] in_bridge
.model in_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
asar [drst dsam ddec ddecb dval] [{digital}] sar
.model sar d_cosim simulation="{library}" delay={COSIM_DELAY_NS}n
aout [{digital}] [{analog}] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.control
tran 0.01n 160n
linearize
wrdata {data} {' '.join(f'v({name})' for name in OUTPUTS)}
.endc
.end
"""


def cosim_state(table, time_ns):
    index = int(np.argmin(abs(table[:, 0] - time_ns * 1e-9)))
    levels = (table[index, 1::2] > 0.5).astype(int)
    word = lambda bits: int("".join(map(str, bits)), 2)
    return {"step": levels[0], "late": levels[1], "done": levels[2], "dout": word(levels[3:13]),
            "dac_n": word(levels[13:23]), "dac_p": word(levels[23:33])}


def test_cosim_vector_order_and_delay(tmp_path, built):
    deck = tmp_path / "cosim.cir"
    data = tmp_path / "cosim.txt"
    deck.write_text(cosim_deck(built / "lt_sar_cosim.so", data.name))
    result = run(["ngspice", "-b", deck.name], cwd=tmp_path)
    assert data.is_file(), result.stdout[-2000:]
    table = np.loadtxt(data)

    start = cosim_state(table, 29.0)
    assert start == {"late": 0, "done": 0, "step": 0, "dout": 0, "dac_n": 512, "dac_p": 512}

    # First decision is 1: p keeps C9 and sets C8, n moves C9 to C8
    before = cosim_state(table, 30.05 + COSIM_DELAY_NS - 0.1)
    after = cosim_state(table, 30.05 + COSIM_DELAY_NS + 0.1)
    assert before["dac_p"] == 512 and before["dac_n"] == 512 and before["step"] == 0
    assert after["dac_p"] == 0b1100000000 and after["dac_n"] == 0b0100000000 and after["step"] == 1

    final = cosim_state(table, 90.0)
    assert final == {"late": 0, "done": 1, "step": 0, "dout": 715,
                     "dac_p": 0b1011001011, "dac_n": 0b0100110110}

    held = cosim_state(table, 141.0)
    assert held["late"] == 0 and held["done"] == 0 and held["dout"] == 715

    cut = cosim_state(table, 152.0)
    assert cut == {"late": 1, "done": 0, "step": 0, "dout": 448, "dac_n": 512, "dac_p": 512}


# ----------------------------------------------------------------------------
# Timing file
# ----------------------------------------------------------------------------
TIMING_NAMES = ["sar_delay", "sar_dac_delay", "sar_trans", "sar_dac_trans", "dec_setup", "dec_hold"]
PARAM = re.compile(r"^\.param (\w+?)_(\d) += (\S+)$", re.MULTILINE)


def read_timing(path):
    figures = {}
    for name, corner, value in PARAM.findall(Path(path).read_text()):
        figures[(name, int(corner))] = float(value)
    return figures


def test_timing_has_every_figure_in_order(built):
    text = (built / "lt_sar_timing.sp").read_text()
    assert text.startswith("* lt_sar_timing.sp: generated by rtl/lt_sar_timing.tcl")
    figures = read_timing(built / "lt_sar_timing.sp")
    assert set(figures) == {(name, corner) for name in TIMING_NAMES for corner in range(4)}
    for (name, corner), value in figures.items():
        assert math.isfinite(value)
        if name != "dec_hold":
            assert 1e-11 < value < 2e-8, (name, corner, value)

    # Slow corners are slower than typical and the fast corner faster
    for name in ["sar_delay", "sar_dac_delay", "sar_trans", "sar_dac_trans", "dec_setup"]:
        assert figures[(name, 1)] > figures[(name, 0)] > figures[(name, 3)], name
        assert figures[(name, 2)] > figures[(name, 0)], name
    for corner in range(4):
        assert figures[("sar_delay", corner)] >= figures[("sar_dac_delay", corner)]
        assert figures[("sar_trans", corner)] >= figures[("sar_dac_trans", corner)]


END_ROW = re.compile(r"^(\S+) \(output\)\s+\S+\s+(\d+\.\d+)\s+\S+ \((?:MET|VIOLATED)\)$", re.MULTILINE)
PATH_REPORT = re.compile(r"^Startpoint: (\S+) .*?^Path Type: (\w+)$.*?^\s+(-?\d+\.\d+)\s+slack",
                         re.MULTILINE | re.DOTALL)
STA_PERIOD_NS = 10.0


@pytest.mark.parametrize("corner", range(4))
def test_timing_figures_match_the_reports(built, corner):
    figures = read_timing(built / "lt_sar_timing.sp")
    report = (built / f"sta_{corner}.rpt").read_text()

    # Worst of the per-endpoint table that OpenSTA prints itself
    delays = {port: float(delay) for port, delay in END_ROW.findall(report)}
    assert len(delays) == 33
    assert figures[("sar_delay", corner)] == pytest.approx(max(delays.values()) * 1e-9, abs=1e-13)
    dac = [delay for port, delay in delays.items() if port.startswith("dac_") or port == "step"]
    assert len(dac) == 21
    assert figures[("sar_dac_delay", corner)] == pytest.approx(max(dac) * 1e-9, abs=1e-13)

    # dec paths: setup needs the period less the slack, hold minus the slack
    slacks = {kind: float(slack) for start, kind, slack in PATH_REPORT.findall(report)
              if start in ("dec", "dec_b")}
    assert set(slacks) == {"max", "min"}
    assert figures[("dec_setup", corner)] == pytest.approx(
        (STA_PERIOD_NS - slacks["max"]) * 1e-9, abs=1e-13)
    assert figures[("dec_hold", corner)] == pytest.approx(-slacks["min"] * 1e-9, abs=1e-13)


def test_reports_time_the_routed_block(built):
    spef = ROUTED / "6_final.spef"
    for corner in range(4):
        report = built / f"sta_{corner}.rpt"
        assert report.read_text().startswith("lt_sar routed (6_final.v, 6_final.spef) at ")
        assert report.stat().st_mtime >= spef.stat().st_mtime
    assert (built / "lt_sar_timing.sp").stat().st_mtime >= spef.stat().st_mtime


COSIM_MODEL = re.compile(r"^\.model lt_sar_model d_cosim .*?\n\+ delay=\{(.*?)\}$", re.MULTILINE)


def test_cosim_delay_is_the_routed_clock_to_dac(built):
    """The d_cosim instance must take, at each sc_corner, exactly the routed
    valid-to-DAC figure of that corner, never a smaller one."""
    found = COSIM_MODEL.findall(ADC.read_text())
    assert len(found) == 1, "lt_adc.sp has no single d_cosim delay"
    expression = found[0]
    names = re.findall(r"sc_corner == (\d) \? (\w+)", expression)
    default = re.findall(r": (\w+)$", expression)
    chosen = {int(corner): name for corner, name in names}
    chosen[3] = default[0] if default else None
    assert chosen == {corner: f"sar_dac_delay_{corner}" for corner in range(4)}, expression

    figures = read_timing(built / "lt_sar_timing.sp")
    for corner in range(4):
        report = (built / f"sta_{corner}.rpt").read_text()
        delays = {port: float(delay) for port, delay in END_ROW.findall(report)}
        dac = max(delay for port, delay in delays.items() if port.startswith("dac_") or port == "step")
        assert figures[("sar_dac_delay", corner)] >= dac * 1e-9 - 1e-13


@pytest.mark.parametrize("damage", ["missing", "garbled", "doubled"])
def test_timing_collector_fails_on_a_bad_figure(tmp_path, built, damage):
    work = tmp_path / "build" / "rtl"
    work.mkdir(parents=True)
    for corner in range(4):
        shutil.copy(built / f"sta_{corner}.param", work)
    target = work / "sta_2.param"
    lines = target.read_text().splitlines()
    if damage == "missing":
        lines = [line for line in lines if not line.startswith(".param dec_setup_2")]
    elif damage == "garbled":
        lines = [line.replace("e-", "x-") if line.startswith(".param sar_delay_2 ") else line
                 for line in lines]
    else:
        lines += [line for line in lines if line.startswith(".param sar_trans_2")]
    target.write_text("\n".join(lines) + "\n")
    result = run(["tclsh", str(ROOT / "rtl" / "lt_sar_timing.tcl")], cwd=tmp_path, check=False)
    assert result.returncode != 0
    assert not (work / "lt_sar_timing.sp").exists()


# ----------------------------------------------------------------------------
# Logic power
# ----------------------------------------------------------------------------
STIMULUS_CODES = [0b1010101010, 0b0101010101, 1023, 0, 512]


def stimulus_rows(period_ns, scale, codes=STIMULUS_CODES):
    """Reset, then one conversion a period with its decisions 4 ns apart."""
    rows = [(0.0, "0100"), (10.0, "1100")]
    start = 20.0
    for index, code in enumerate(codes):
        begin = start + index * period_ns
        rows.append((begin, "1100"))
        edge = begin + 0.25 * period_ns + 3.0
        rows.append((begin + 0.25 * period_ns, "1000"))
        for k in range(10):
            bit = (code >> (9 - k)) & 1
            rows.append((edge - 1.0, f"10{bit}0"))
            rows.append((edge, f"10{bit}1"))
            rows.append((edge + 1.0, f"10{bit}0"))
            edge += 4.0
    rows.append((start + len(codes) * period_ns, "1100"))
    return [(time * scale, levels) for time, levels in rows]


def stimulus_text(name, rate, scale, codes=STIMULUS_CODES):
    lines = [f"# {name}: generated by tests/test_sar_rtl.py (stimulus_rows). Do not edit.",
             f"# lt_sar inputs for {len(codes)} conversions at {rate} MS/s.",
             "time_ns,rst_n,sample,dec,valid"]
    lines += [f"{time:.3f},{','.join(levels)}" for time, levels in stimulus_rows(100.0, scale, codes)]
    return "\n".join(lines) + "\n"


STIMULI = {"sar_stim_10m.csv": (10, 1.0), "sar_stim_20m.csv": (20, 0.5)}


def power(stimulus, work, *extra):
    result = run([sys.executable, str(POWER), str(stimulus), "--work", str(work), *extra],
                 check=False)
    figures = dict(re.findall(r"^(p_\w+_mw) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("name", STIMULI)
def test_stimulus_files_match_their_generator(name):
    rate, scale = STIMULI[name]
    assert (CASES / name).read_text() == stimulus_text(name, rate, scale)


def test_power_is_positive_on_the_stimulus(tmp_path, built):
    result, figures = power(CASES / "sar_stim_10m.csv", tmp_path, "--detail")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("p_logic_mw = ")
    assert 0 < figures["p_logic_mw"] < 5
    parts = figures["p_internal_mw"] + figures["p_switching_mw"] + figures["p_leakage_mw"]
    assert abs(parts - figures["p_logic_mw"]) < 1e-3 * figures["p_logic_mw"]


def test_doubled_rate_doubles_dynamic_power(tmp_path, built):
    dynamic = {}
    for name in STIMULI:
        result, figures = power(CASES / name, tmp_path / name, "--detail")
        assert result.returncode == 0, result.stderr
        dynamic[name] = figures["p_internal_mw"] + figures["p_switching_mw"]
    ratio = dynamic["sar_stim_20m.csv"] / dynamic["sar_stim_10m.csv"]
    assert 1.95 < ratio < 2.05, ratio


def test_longer_record_at_the_same_rate_keeps_power(tmp_path, built):
    longer = tmp_path / "longer.csv"
    longer.write_text(stimulus_text("longer.csv", 10, 1.0, STIMULUS_CODES * 3))
    _, short = power(CASES / "sar_stim_10m.csv", tmp_path / "short", "--detail")
    result, long = power(longer, tmp_path / "long", "--detail")
    assert result.returncode == 0, result.stderr
    # The reset interval weighs less in the longer record
    ratio = long["p_logic_mw"] / short["p_logic_mw"]
    assert 0.95 < ratio < 1.1, ratio


def test_fast_corner_costs_more_power(tmp_path, built):
    figures = {}
    for corner in ["0", "3"]:
        result, found = power(CASES / "sar_stim_10m.csv", tmp_path / corner, "--sc-corner", corner)
        assert result.returncode == 0, result.stderr
        figures[corner] = found["p_logic_mw"]
    # ff_n40C_1v95 runs at a higher supply, so the same activity costs more
    assert figures["3"] > figures["0"]


BAD_STIMULI = {
    "garbled level": "time_ns,rst_n,sample,dec,valid\n0,0,1,0,0\n10.0,1,1,x,0\n20.0,1,0,0,0\n",
    "short row": "time_ns,rst_n,sample,dec,valid\n0,0,1,0,0\n10.0,1,1,0\n20.0,1,0,0,0\n",
    "bad time": "time_ns,rst_n,sample,dec,valid\n0,0,1,0,0\nten,1,1,0,0\n20.0,1,0,0,0\n",
    "time out of order": "time_ns,rst_n,sample,dec,valid\n0,0,1,0,0\n20.0,1,1,0,0\n10.0,1,0,0,0\n",
    "wrong header": "time_ns,rst_n,dec,sample,valid\n0,0,1,0,0\n10.0,1,1,0,0\n",
    "one row": "time_ns,rst_n,sample,dec,valid\n0,0,1,0,0\n",
    "empty line": "time_ns,rst_n,sample,dec,valid\n0,0,1,0,0\n\n20.0,1,0,0,0\n",
}


@pytest.mark.parametrize("case", BAD_STIMULI)
def test_power_fails_on_a_bad_stimulus(tmp_path, built, case):
    stimulus = tmp_path / "stimulus.csv"
    stimulus.write_text(BAD_STIMULI[case])
    result, figures = power(stimulus, tmp_path / "work")
    assert result.returncode != 0
    assert not figures


def test_power_fails_on_a_missing_file(tmp_path, built):
    result, figures = power(tmp_path / "absent.csv", tmp_path / "work")
    assert result.returncode != 0
    assert not figures


def test_power_fails_on_a_missing_netlist(tmp_path):
    result, figures = power(CASES / "sar_stim_10m.csv", tmp_path / "work",
                            "--netlist", str(tmp_path / "absent.v"))
    assert result.returncode != 0
    assert not figures


def test_power_fails_on_a_missing_spef(tmp_path, built):
    result, figures = power(CASES / "sar_stim_10m.csv", tmp_path / "work",
                            "--spef", str(tmp_path / "absent.spef"))
    assert result.returncode != 0
    assert not figures
