# ============================================================================
# blocks.py   block simulations that set the model's parameters
# ============================================================================
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from .codes import COMMON, LSB, VREF
from .dac import WEIGHTS
from .errors import MeasurementError
from .events import crossings, value_at
from .lag import line_at
from .model import DECISIONS, Parameters, dac_state
from .records import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CPU_SECONDS = {}                 # deck name to the CPU time of its ngspice run
FAULT = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unknown subckt|could not find|no such vector|failed!", re.I | re.M)

# ---------------------------------------------------------------------------
# Sampler events
# ---------------------------------------------------------------------------
# A held pair at -0.25 and +0.25 V near the knee of the sampled error, then
# ramps of 50 mV/ns through -0.5, +0.5, -1.5 and +1.5 V, all rising. The
# converter is symmetric, so the error E is odd and the lag L even in the
# input, and what mismatch adds is an offset. The held pair gives E at the
# knee from the difference of its errors and the offset from their sum; each
# ramp pair gives E(v) from its difference and L(v) from its sum less twice
# the offset.
PERIOD   = 11.0e-9
TRACK    = 4.0e-9                # the bootstrap closes the switches and the plates come back from the rails
START    = 1e-9
READ     = 5.5e-9                # s after the reference instant, and 2.5 ns or more after the drivers take the plates
SETTLED  = 2.5e-9                # s, about 20 driver time constants at ss
SLOPE    = 50e6                  # V/s
RAMP_RUN = (1.5e-9, 1.0e-9)      # s that a ramp runs before and after the reference instant
KNEE     = 0.25                  # V
PAIRS    = [0.5, 1.5]            # V
EVENTS   = [(-KNEE, 0.0), (KNEE, 0.0)] + [(sign * level, SLOPE) for level in PAIRS for sign in (-1, 1)]
STEP_AT  = READ + 1.2e-9         # s after the nominal instant of the last event, C9 of p moves after its read
STEP_RUN = 4.0e-9                # s that the last event is held longer to watch it settle
AC_HZ    = 1e6
PLATES   = [f"{side}{bit}" for side in "pn" for bit in range(9, -1, -1)]

# comparator search: a bracket of +-50 mV halved six times, 0.8 mV
SEARCH_SPAN  = 0.05
SEARCH_STEPS = 6


def code_of(level):
    return int(np.clip(np.floor(level / LSB) + 512, 0, 1023))


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points)


def header():
    try:
        return (f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
                f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
                f'.include "{ROOT / "benches/pins.sp"}"\n')
    except KeyError as missing:
        raise MeasurementError(f"{missing.args[0]} is not set: run the bench through signoff") from None


def simulate(folder, name, text):
    """Run one deck in folder; any ngspice error or failed measure fails the bench."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    found = FAULT.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasurementError(f"{path.name} failed: {reason}; see {log}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return output


def printed(output, name):
    """The value that a deck printed as 'name = value'; missing or garbled fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+?)(?:,\s*(\S+))?\s*$", output, re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"{name}: printed {len(found)} times, expected once")
    try:
        real = float(found[0][0])
        imag = float(found[0][1]) if found[0][1] else 0.0
    except ValueError:
        raise MeasurementError(f"{name}: not a number ({found[0][0]!r})") from None
    value = complex(real, imag) if found[0][1] else real
    if not np.isfinite(abs(value)):
        raise MeasurementError(f"{name}: not finite")
    return value


# ---------------------------------------------------------------------------
# Sampler, array and drivers
# ---------------------------------------------------------------------------
def sampler_deck(common=COMMON):
    """AC weights and attenuation, then six sampling events about the input common mode."""
    stop = START + len(EVENTS) * PERIOD + STEP_RUN
    input_points = [(0.0, EVENTS[0][0])]
    sample_points = [(0.0, 0), (0.2e-9, 0), (0.4e-9, "{vdd}")]
    bit_points = {plate: [] for plate in PLATES}
    for index, (level, slope) in enumerate(EVENTS):
        begin = START + index * PERIOD
        edge = begin + TRACK
        instant = edge + 0.3e-9
        end = begin + PERIOD + (STEP_RUN if index == len(EVENTS) - 1 else 0.0)
        before, after = RAMP_RUN if slope else (0.0, 0.0)
        if index:
            input_points.append((begin + 0.2e-9, level - slope * before))
        if slope:
            input_points += [(instant - before, level - slope * before), (instant + after, level + slope * after)]
        input_points.append((end, level + slope * after))
        sample_points += [(edge, "{vdd}"), (edge + 0.2e-9, 0), (end - 0.5e-9, 0), (end - 0.3e-9, "{vdd}")]

        # the DAC state of the tenth decision near the level, so the held residue is small
        high_p, high_n = dac_state(code_of(level), DECISIONS)
        for side, high in (("p", high_p), ("n", high_n)):
            for position, bit in enumerate(range(9, -1, -1)):
                state = "{vdd}" if high[position] else 0
                points = bit_points[f"{side}{bit}"]
                if not points:
                    points.append((0.0, state))
                else:
                    points += [(begin + 0.2e-9, points[-1][1]), (begin + 0.5e-9, state)]

    # a DAC step on the largest plate, with the edge of the controller's output buffer
    points = bit_points["p9"]
    step = START + (len(EVENTS) - 1) * PERIOD + TRACK + 0.3e-9 + STEP_AT
    other = 0 if points[-1][1] else "{vdd}"
    points += [(step - 0.05e-9, points[-1][1]), (step + 0.05e-9, other)]

    lines = [
        "* model sampler: array weights, attenuation and sampled transfer",
        header(),
        "xpvdd  vdd   lt_pin_supply volts={vdd}",
        "xpvss  vss   lt_pin_supply volts=0",
        "xpvref vref  lt_pin_supply volts={vref}",
        "",
        f"vdif  dif 0 pwl({pwl(input_points)})",
        f"vcmi  cmi 0 {common:g}",
        "esp   srcp cmi dif 0  0.5",
        "esn   srcn cmi dif 0 -0.5",
        "xpinp srcp vinp lt_pin_analog",
        "xpinn srcn vinn lt_pin_analog",
        f"vsmp  smp_src 0 pwl({pwl(sample_points)})",
        "xpsmp smp_src sample vdd vss lt_pin_logic",
        "",
    ]
    # The bits change while the drivers are disabled, so their edges need no
    # kit buffer; leaving out twenty buffers saves a tenth of the deck's CPU.
    for plate, points in bit_points.items():
        lines.append(f"vb{plate} b{plate} 0 pwl({pwl(points)})")
    bottoms = {side: " ".join(f"bot{side}{bit}" for bit in range(9, -1, -1)) for side in "pn"}
    lines += [
        "",
        f"xs vdd vss vinp vinn sample topp topn {bottoms['p']} {bottoms['n']} vcm drv_en drv_en_b sample_d lt_sampler",
        "xcp topp " + " ".join(f"cbp{bit}" for bit in range(9, -1, -1)) + " lt_cdac",
        "xcn topn " + " ".join(f"cbn{bit}" for bit in range(9, -1, -1)) + " lt_cdac",
    ]
    # each array group meets its plate net through a meter, which also carries
    # the AC drive, so the plate's junctions and wiring stay out of its weight
    lines += [f"vm{plate} cb{plate} bot{plate} dc 0 ac 1" for plate in PLATES]
    lines += [
        "xdp vdd vss vref drv_en drv_en_b " + " ".join(f"bp{bit}" for bit in range(9, -1, -1)) + f" {bottoms['p']} lt_driver",
        "xdn vdd vss vref drv_en drv_en_b " + " ".join(f"bn{bit}" for bit in range(9, -1, -1)) + f" {bottoms['n']} lt_driver",
        "",
        "vclkc clkc_src 0 0",
        "xpclk clkc_src clkc vdd vss lt_pin_logic",
        "xcmp  vdd vss topn topp clkc outp outn lt_comparator",
        "xld1  outp lt_pin_load",
        "xld2  outn lt_pin_load",
    ]
    waves = ["v(vinp)", "v(vinn)", "v(topp)", "v(topn)", "v(xs.top_on)", "v(drv_en)", "v(sample_d)",
             "v(smp_src)", "v(vref)"] + [f"v(bot{plate})" for plate in PLATES]
    meters = [f"i(vm{plate})" for plate in PLATES]
    lines += [
        f".save {' '.join(waves)} {' '.join(meters)}",
        # the run starts in conversion, with the bootstrap capacitors charged
        # and the top plates floating where the last conversion left them
        ".ic v(topp)={vdd/2} v(topn)={vdd/2}",
        ".option klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt = 12",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "print v(topp) v(topn)",
        *[f"print {meter}" for meter in meters],
        f"tran 10p {stop * 1e9:.3f}n 0 0.5n",
        f"wrdata sampler.dat {' '.join(waves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", waves


def sampler_figures(output, record, vdd):
    """Weights, attenuation, transfer, lag, droop and settling from the sampler deck."""
    omega = 2 * np.pi * AC_HZ
    figures = {}
    top = {side: printed(output, f"v(top{side})") for side in "pn"}
    for side in "pn":
        if not isinstance(top[side], complex):
            raise MeasurementError(f"v(top{side}): no AC value")
        a = top[side].real
        if not 0.3 < a < 1:
            raise MeasurementError(f"attenuation {a:.4f} on the {side} side outside 0.3 .. 1")
        currents = np.array([printed(output, f"i(vm{side}{bit})") for bit in range(9, -1, -1)])
        # the group sees 1 V on its plate against a on its top
        figures[f"weights_{side}"] = np.abs(currents.imag) / (omega * (1 - a))
        figures[f"attenuation_{side}"] = a
    attenuation = 0.5 * (figures["attenuation_p"] + figures["attenuation_n"])
    weights_p, weights_n = figures["weights_p"], figures["weights_n"]

    time = record["time"]
    instants = crossings(time, record["v(xs.top_on)"], vdd / 2, "falling")
    if len(instants) != len(EVENTS):
        raise MeasurementError(f"{len(instants)} sampling events in the sampler record, {len(EVENTS)} expected")
    reads = instants + READ
    if (value_at(time, record["v(drv_en)"], reads - SETTLED) < 0.9 * vdd).any():
        raise MeasurementError(f"drivers not enabled {SETTLED * 1e9:.1f} ns before the held top plates are read")
    rises = crossings(time, record["v(smp_src)"], vdd / 2, "rising")
    following = rises[np.searchsorted(rises, instants).clip(max=len(rises) - 1)]
    if (following < reads + 0.2e-9).any():
        raise MeasurementError("SAMPLE rises within 0.2 ns of a held read")
    # the pin level and slope before the switches kick the pins
    vd = record["v(vinp)"] - record["v(vinn)"]
    levels, slopes = line_at(time, vd, instants)
    held = value_at(time, record["v(topp)"] - record["v(topn)"], reads)
    vref = value_at(time, record["v(vref)"], reads)

    # sampled input: the DAC threshold less the held residue
    effective = np.empty(len(EVENTS))
    for index, (level, _) in enumerate(EVENTS):
        high_p, high_n = dac_state(code_of(level), DECISIONS)
        share = weights_p[high_p].sum() / weights_p.sum() - weights_n[high_n].sum() / weights_n.sum()
        effective[index] = vref[index] * share - held[index] / attenuation
    error = effective - levels

    # offset and knee from the held pair, e(+-v) = +-E(v) + e0
    offset = 0.5 * (error[1] + error[0])
    transfer_levels = [0.5 * (levels[1] - levels[0])]
    transfer_errors = [0.5 * (error[1] - error[0])]

    # error table and lag from the ramp pairs, each holding
    # e = +-E(level) - L(level) slope + e0 at its two signs
    lag_levels, lags = [], []
    for first in range(2, len(EVENTS), 2):
        minus, plus = first, first + 1
        matrix = np.array([[-1.0, -slopes[minus]], [1.0, -slopes[plus]]])
        odd, lag = np.linalg.solve(matrix, [error[minus] - offset, error[plus] - offset])
        level = 0.5 * (levels[plus] - levels[minus])
        transfer_levels.append(level)
        transfer_errors.append(odd)
        lag_levels.append(level)
        lags.append(lag)
    transfer_levels, transfer_errors = np.array(transfer_levels), np.array(transfer_errors)
    lag_levels, lags = np.array(lag_levels), np.array(lags)
    if (np.diff(transfer_levels) <= 0).any() or (transfer_levels <= 0).any():
        raise MeasurementError(f"sampler levels {transfer_levels} not rising and positive")
    l2 = (lags[1] - lags[0]) / (lag_levels[1] ** 2 - lag_levels[0] ** 2)
    l0 = lags[0] - l2 * lag_levels[0] ** 2

    # reference and plate settling after the drivers take the code
    enables = crossings(time, record["v(drv_en)"], vdd / 2, "rising")
    sample_d = crossings(time, record["v(sample_d)"], vdd / 2, "falling")
    sample_rises = crossings(time, record["v(smp_src)"], vdd / 2, "rising")
    if len(enables) != len(EVENTS) or len(sample_d) != len(EVENTS) or len(sample_rises) < len(EVENTS):
        raise MeasurementError("drv_en, sample_d or SAMPLE edges missing from the sampler record")
    step = START + (len(EVENTS) - 1) * PERIOD + TRACK + 0.3e-9 + STEP_AT
    # the plate heads for the rail that its driver now connects, ground or the
    # reference as the chip sees it, so a slow plate still gives a figure
    before = float(value_at(time, record["v(botp9)"], step - 0.1e-9))
    rising = not dac_state(code_of(EVENTS[-1][0]), DECISIONS)[0][0]
    after = float(value_at(time, record["v(vref)"], step + STEP_RUN - 0.2e-9)) if rising else 0.0
    if abs(after - before) < 0.8 * VREF:
        raise MeasurementError(f"the C9 plate sat at {before:.3f} V before its step to {after:.3f} V")
    figures.update(step_time=step, step_before=before, step_after=after)
    figures.update(weights_p=weights_p, weights_n=weights_n, attenuation=attenuation,
                   transfer_levels=transfer_levels, transfer_errors=transfer_errors, lag=np.array([l0, l2]),
                   levels=levels, errors=error, lags=lags, vref_quiet=vref, sampled_offset=offset,
                   instant_to_sample_d=float(np.mean(sample_d - instants)),
                   enable_after_instant=float(np.mean(enables - instants)))
    return figures, dict(time=time, record=record, enables=enables, instants=instants, reads=reads)


def step_residue(trace, figures, since):
    """Fraction of the C9 step that its plate has left since seconds after the control edge."""
    value = value_at(trace["time"], trace["record"]["v(botp9)"], figures["step_time"] + since)
    return float(abs(value - figures["step_after"]) / abs(figures["step_after"] - figures["step_before"]))


def reference_droop(trace, since):
    """Largest VREF error at the first decision against VREF once the reset step has settled.

    The first decision is read since after the instant, and no later than
    0.3 ns before the held read.
    """
    time, record, instants, reads = trace["time"], trace["record"], trace["instants"], trace["reads"]
    quiet = value_at(time, record["v(vref)"], reads)
    busy = value_at(time, record["v(vref)"], np.minimum(instants + since, reads - 0.3e-9))
    return float(np.max(np.abs(quiet - busy)) / VREF)


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------
def comparator_deck():
    """Offset search with decision times, then one .noise point."""
    # A 20 ps largest step left SNDR and DNL at ss_cold as they were and moved
    # the decision times by under 10 ps, at 40 % of the deck's CPU.
    return f"""* model comparator: offset, decision time and noise estimate
{header()}
xvdd   vdd    lt_pin_supply volts={{vdd}}
xvss   vss    lt_pin_supply volts=0
vclk   clksrc 0      pwl(0 0 0.3n 0 0.4n {{vdd}})
xclk   clksrc clkc   vdd    vss    lt_pin_logic

* top plates: 1 kohm and 1.4 pF at VDD/2
vinp   srcp   0      dc {{vdd/2}}
vinn   srcn   0      dc {{vdd/2}}
rinp   srcp   inp    1k
rinn   srcn   inn    1k
cinp   inp    vss    1.4p
cinn   inn    vss    1.4p
xcmp   vdd vss inp inn clkc outp outn lt_comparator
xval   vdd vss outp outn dec decb valid lt_valid
xvb    valid  vss    vss    vdd    vdd    validbuf sky130_fd_sc_hd__buf_2
xdb    dec    vss    vss    vdd    vdd    decbuf   sky130_fd_sc_hd__buf_2
xdbb   decb   vss    vss    vdd    vdd    decbbuf  sky130_fd_sc_hd__buf_2
xlv    validbuf lt_pin_load
xld    decbuf   lt_pin_load
xldb   decbbuf  lt_pin_load

* noise copy: clkc high, outputs held at vdd, their current difference as a voltage
vcm    cm     0      dc {{vdd/2}}
vdiff  inpa   cm     dc 0 ac 1
xcmpa  vdd vss inpa cm vdd outpa outna lt_comparator
vholdp vdd    outpa  dc 0
vholdn vdd    outna  dc 0
bdiff  idiff  0      v = 1k*(i(vholdp) - i(vholdn))

.save v(outp) v(outn) v(clkc) v(valid) v(idiff)
.control
set numdgt = 12
let half = @v.xvdd.vsrc[dc]/2
let common = @vinp[dc]
set common = "$&common"
set low = -{SEARCH_SPAN}
set high = {SEARCH_SPAN}
let index = 0
repeat {SEARCH_STEPS + 2}
  if index eq 0
    set trial = "$low"
  else
    if index eq 1
      set trial = "$high"
    else
      let middle = ($low + $high)/2
      set trial = "$&middle"
    end
  end
  let plus = $common + $trial/2
  let minus = $common - $trial/2
  alter vinp dc = plus
  alter vinn dc = minus
  tran 5p 2.5n 0 20p
  let decision = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  meas tran t_clk when v(clkc)=$&half rise=1
  * valid may not rise near the offset, and a failed measure would keep an
  * old value, so its first crossing is taken from the vector itself; a
  * decision that never came reads about 1 us
  let t_valid = vecmin(time + 1e-6*(v(valid) lt $&half))
  let t_decide = t_valid - t_clk
  echo "step $&index input $trial decision $&decision decide $&t_decide"
  if index gt 1
    if decision gt 0
      set high = "$trial"
    else
      set low = "$trial"
    end
  end
  destroy
  let index = index + 1
end
let offset_v = ($low + $high)/2
print offset_v

* integration time of a decision near the offset, for the noise bandwidth
let plus = $common + offset_v/2 + 0.5e-3
let minus = $common - offset_v/2 - 0.5e-3
alter vinp dc = plus
alter vinn dc = minus
tran 5p 2.5n 0 20p
let droop = @v.xvdd.vsrc[dc] - 0.45
let outmin = (v(outp) lt v(outn))*v(outp) + (v(outp) ge v(outn))*v(outn)
meas tran t_start when v(clkc)=$&half rise=1
meas tran t_end when outmin=$&droop fall=1
let t_int = t_end - t_start
print t_int
let f_max = 1/(2*t_int)
set f_max = "$&f_max"
destroy
save all
noise v(idiff) vdiff dec 20 1k $f_max
setplot noise2
let noise_v = inoise_total
print noise_v
.endc
.end
"""


def comparator_figures(output):
    steps = re.findall(r"^step (\d+) input (\S+) decision (\S+) decide (\S+)", output, re.M)
    if len(steps) != SEARCH_STEPS + 2:
        raise MeasurementError(f"comparator search printed {len(steps)} steps, {SEARCH_STEPS + 2} expected")
    try:
        inputs = np.array([float(step[1]) for step in steps])
        signs = np.array([float(step[2]) for step in steps])
        times = np.array([float(step[3]) for step in steps])
    except ValueError:
        raise MeasurementError("comparator search printed a garbled step") from None
    if not (signs[0] < 0 < signs[1]):
        raise MeasurementError("comparator offset outside the search bracket")
    offset = printed(output, "offset_v")
    noise = printed(output, "noise_v")
    t_int = printed(output, "t_int")
    if not 0 < noise < 10e-3 or not 10e-12 < t_int < 2e-9:
        raise MeasurementError(f"comparator noise {noise} V or integration time {t_int} s implausible")

    # clkc to valid against the overdrive at every step: t = t0 + tau ln(1 mV / |x|)
    overdrive = np.abs(inputs - offset)
    usable = (overdrive > 0.2e-3) & (times < 1e-7)
    if usable.sum() < 3:
        raise MeasurementError("fewer than three comparator decisions to fit the decision time")
    fit = np.polyfit(np.log(1e-3 / overdrive[usable]), times[usable], 1)
    return dict(offset=offset, comparator_noise=noise, integration_time=t_int,
                decide_slope=max(float(fit[0]), 0.0), decide_offset=float(fit[1]),
                search_inputs=inputs, search_times=times)


# ---------------------------------------------------------------------------
# Delay cell and controller clock chain
# ---------------------------------------------------------------------------
def timing_deck():
    """First clkc after sample_d, the wait after a step, valid to controller clock."""
    return f"""* model timing: delay-cell wait and controller clock chain
{header()}
xvdd   vdd    lt_pin_supply volts={{vdd}}
xvss   vss    lt_pin_supply volts=0
xvref  vref   lt_pin_supply volts={{vref}}
xvddl  vddl   lt_pin_supply volts={{vdd}}

vsd    sdsrc  0      pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0)
vva    vasrc  0      pwl(0 0 6.0n 0 6.1n {{vdd}} 6.6n {{vdd}} 6.7n 0)
vst    stsrc  0      pwl(0 0 7.4n 0 7.5n {{vdd}})
vdn    dnsrc  0      dc 0
xsd    sdsrc  sample_d vddl vss lt_pin_logic
xva    vasrc  valid    vddl vss lt_pin_logic
xst    stsrc  step     vddl vss lt_pin_logic
xdn    dnsrc  done     vddl vss lt_pin_logic

xdut   vdd vss vref valid sample_d done step clkc lt_delay
xcmp   vdd vss vcm vcm clkc outp outn lt_comparator
vcm    vcm    0      dc {{vdd/2}}
xlo1   outp lt_pin_load
xlo2   outn lt_pin_load

* controller clock chain, as the top level draws it
xck1   valid  vss vss vdd vdd ck1 sky130_fd_sc_hd__buf_2
xck2   ck1    vss vss vdd vdd ck2 sky130_fd_sc_hd__dlygate4sd3_1
xck3   ck2    vss vss vdd vdd ck3 sky130_fd_sc_hd__dlygate4sd1_1
xck4   ck3    vss vss vdd vdd vck sky130_fd_sc_hd__clkbuf_8
xlck   vck    lt_pin_load

.save v(sample_d) v(valid) v(step) v(clkc) v(vck)
.control
set numdgt = 12
let half = @v.xvdd.vsrc[dc]/2
tran 5p 11n 0 0.1n
meas tran t_first trig v(sample_d) val=$&half fall=1 targ v(clkc) val=$&half rise=1
meas tran t_wait trig v(step) val=$&half rise=1 targ v(clkc) val=$&half rise=2
meas tran t_chain trig v(valid) val=$&half rise=1 targ v(vck) val=$&half rise=1
print t_first t_wait t_chain
.endc
.end
"""


def timing_figures(output):
    figures = {name: printed(output, name) for name in ("t_first", "t_wait", "t_chain")}
    for name, value in figures.items():
        if not 0 < value < 20e-9:
            raise MeasurementError(f"{name} = {value} s outside 0 .. 20 ns")
    return figures


def controller_delays(sc_corner):
    """Clock-to-DAC and clock-to-word delays of the synthesised controller."""
    path = ROOT / "build/rtl/lt_sar_timing.sp"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing, run make rtl")
    text = path.read_text()
    values = {}
    for name in ("sar_dac_delay", "sar_delay"):
        found = re.search(rf"^\.param\s+{name}_{sc_corner}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise MeasurementError(f"{path}: no {name}_{sc_corner}")
        values[name] = float(found.group(1))
    return values


# ---------------------------------------------------------------------------
# All blocks
# ---------------------------------------------------------------------------
def measure_blocks(folder, vdd, temperature, sc_corner, period=100e-9, track=25e-9, common=COMMON):
    """Run the three block decks in folder and return the parameters and figures."""
    folder = Path(folder)
    text, waves = sampler_deck(common)
    sampler_output = simulate(folder, "model_sampler", text)
    record = read_wrdata(folder / "sampler.dat", waves)
    sampler, trace = sampler_figures(sampler_output, record, vdd)
    comparator = comparator_figures(simulate(folder, "model_comparator", comparator_deck()))
    timing = timing_figures(simulate(folder, "model_timing", timing_deck()))
    controller = controller_delays(sc_corner)

    # the first decision follows the reset step, each later one a DAC step
    first_since = sampler["instant_to_sample_d"] + timing["t_first"]
    settle_step = step_residue(trace, sampler, timing["t_wait"])
    droop = reference_droop(trace, first_since)

    parameters = Parameters(
        weights_p=sampler["weights_p"], weights_n=sampler["weights_n"],
        attenuation=sampler["attenuation"], temperature=temperature,
        transfer_levels=sampler["transfer_levels"], transfer_errors=sampler["transfer_errors"],
        lag=sampler["lag"],
        offset=comparator["offset"], comparator_noise=comparator["comparator_noise"],
        reference_droop=droop, settle_residue=settle_step,
        decide_offset=comparator["decide_offset"], decide_slope=comparator["decide_slope"],
        start_delay=sampler["instant_to_sample_d"] + timing["t_first"],
        loop_delay=timing["t_chain"] + controller["sar_dac_delay"] + timing["t_wait"],
        last_delay=timing["t_chain"] + controller["sar_delay"],
        window=period - track - 0.3e-9)
    return parameters, dict(sampler=sampler, comparator=comparator, timing=timing, controller=controller)
