# ============================================================================
# model.py   behavioural SAR converter
# ============================================================================
from dataclasses import dataclass, field, fields, replace

import numpy as np

from .codes import BITS, CODE_MAX, LSB, VREF
from .dac import WEIGHTS
from .errors import MeasurementError

BOLTZMANN = 1.380649e-23
UNITS     = int(WEIGHTS.sum())              # units a side, 512
DECISIONS = BITS


# ---------------------------------------------------------------------------
# Switching
# ---------------------------------------------------------------------------
def dac_state(code, decision):
    """Capacitors at VREF on each side during a decision (1 .. 10), C9 first.

    Both sides start with C9 high. After decision k (1 to 8) the side that
    lost keeps its trial, the other clears it, and both set the next. After
    decision 9 the losing side sets C0, and C1 stays on both.
    """
    high_p = np.zeros(BITS, dtype=bool)
    high_n = np.zeros(BITS, dtype=bool)
    high_p[0] = high_n[0] = True
    for done in range(1, decision):
        bit = (code >> (BITS - done)) & 1
        if done <= 8:
            (high_n if bit else high_p)[done - 1] = False
            high_p[done] = high_n[done] = True
        else:
            (high_p if bit else high_n)[9] = True
    return high_p, high_n


def trial_code(decided, count):
    """Controller word of a conversion cut after count decisions.

    The decided bits stand, the bit under trial reads 1 and the rest 0, as
    the SAR register holds them (rtl/lt_sar.sv, guess).
    """
    if count >= DECISIONS:
        return decided
    keep = decided >> (BITS - count) << (BITS - count)
    return keep | (1 << (BITS - 1 - count))


def threshold(weights_p, weights_n, high_p, high_n):
    """Decision threshold in LSB: each side's charge balance over its own array.

    high_x are (..., 10) boolean arrays of the capacitors at VREF, C9 first.
    """
    return UNITS * (high_p @ weights_p / weights_p.sum() - high_n @ weights_n / weights_n.sum())


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
@dataclass
class Parameters:
    """Block figures at one corner and seed, in SI units unless named."""
    weights_p: np.ndarray                 # F, C9 .. C0, p side
    weights_n: np.ndarray                 # F, C9 .. C0, n side
    attenuation: float                    # a = C_array / (C_array + C_par)
    temperature: float                    # C
    transfer_levels: np.ndarray           # V, rising positive inputs of the sampled-error table
    transfer_errors: np.ndarray           # V, sampled less input at each level
    lag: np.ndarray                       # (l0, l2): lag = l0 + l2 v^2, s
    offset: float                         # V, comparator offset at its own inputs
    comparator_noise: float               # V rms at its own inputs, a .noise estimate
    reference_droop: float                # fraction of VREF lost at the first decision
    settle_residue: float                 # fraction of the last DAC step left at decisions 2 .. 10
    decide_offset: float                  # s, clkc to valid at 1 mV
    decide_slope: float                   # s per neper of overdrive below 1 mV
    start_delay: float                    # s, sampling instant to the first clkc
    loop_delay: float                     # s, valid to the next clkc less the decision
    last_delay: float                     # s, tenth valid to the registered word
    window: float                         # s, sampling instant to SAMPLE rising
    noise: bool = True

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "noise":
                continue
            array = np.asarray(value, dtype=float)
            if not np.isfinite(array).all():
                raise MeasurementError(f"model parameter {item.name}: not a finite number")
        for name in ("weights_p", "weights_n"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != WEIGHTS.shape or (value <= 0).any():
                raise MeasurementError(f"model parameter {name}: ten positive capacitances expected")
            setattr(self, name, value)
        if not 0.3 < self.attenuation <= 1:
            raise MeasurementError(f"model parameter attenuation {self.attenuation}: outside 0.3 .. 1")
        levels = np.asarray(self.transfer_levels, dtype=float)
        if levels.ndim != 1 or levels.shape != np.shape(self.transfer_errors) or len(levels) < 2 \
                or (levels <= 0).any() or (np.diff(levels) <= 0).any():
            raise MeasurementError("model parameters transfer_levels, transfer_errors: "
                                   "two or more rising positive levels, one error each")
        if np.shape(self.lag) != (2,):
            raise MeasurementError("model parameter lag: two values expected")
        for name in ("comparator_noise", "reference_droop", "settle_residue", "decide_slope", "window"):
            if getattr(self, name) < 0:
                raise MeasurementError(f"model parameter {name}: negative")

    @property
    def capacitance(self):
        return 0.5 * (self.weights_p.sum() + self.weights_n.sum())


def ideal_parameters(noise=False):
    """A converter with every error term at zero, for tests and the budget."""
    unit = 2.65e-15
    return Parameters(weights_p=WEIGHTS * unit, weights_n=WEIGHTS * unit, attenuation=1.0,
                      temperature=27.0, transfer_levels=np.array([0.5, 1.6]),
                      transfer_errors=np.zeros(2), lag=np.zeros(2),
                      offset=0.0, comparator_noise=0.0, reference_droop=0.0, settle_residue=0.0,
                      decide_offset=0.3e-9, decide_slope=0.0, start_delay=4e-9, loop_delay=3e-9,
                      last_delay=1e-9, window=75e-9, noise=noise)


# ---------------------------------------------------------------------------
# Sampler
# ---------------------------------------------------------------------------
def sampled(parameters, vd, slope, rng=None):
    """Differential input held on the array, V.

    v_s = v + E(v) - (l0 + l2 v^2) dv/dt + n_kTC
    with v the pin differential at the reference instant (the top-switch
    gate at mid-rail) as the pins carry it before the switches kick them,
    E the measured sampled error, odd and piecewise linear through zero, and
    n_kTC of sqrt(2 kT / C_array) rms for both sides.
    """
    v = np.asarray(vd, dtype=float)
    l0, l2 = parameters.lag
    held = v + sampled_error(parameters, v)
    held = held - (l0 + l2 * v ** 2) * np.asarray(slope, dtype=float)
    if parameters.noise and rng is not None:
        held = held + rng.normal(0.0, ktc_noise(parameters), v.shape)
    return held


def sampled_error(parameters, v):
    """E(v): the error table mirrored to negative inputs, zero at zero, flat beyond its ends."""
    levels = np.concatenate([[0.0], parameters.transfer_levels])
    errors = np.concatenate([[0.0], parameters.transfer_errors])
    return np.sign(v) * np.interp(np.abs(v), levels, errors)


def ktc_noise(parameters):
    kelvin = parameters.temperature + 273.15
    return float(np.sqrt(2 * BOLTZMANN * kelvin / parameters.capacitance))


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------
@dataclass
class Conversions:
    codes: np.ndarray                     # controller words
    late: np.ndarray                      # conversion cut by SAMPLE rising
    times: np.ndarray                     # s, sampling instant to the registered word
    residues: np.ndarray = field(repr=False)  # LSB at the pins, (samples, 10)


def decision_time(parameters, overdrive):
    """clkc to valid: t0 + tau ln(1 mV / |overdrive|), never below t0."""
    magnitude = np.maximum(np.abs(overdrive), 1e-9)
    return parameters.decide_offset + parameters.decide_slope * np.maximum(np.log(1e-3 / magnitude), 0.0)


def convert(parameters, vd, slope=0.0, rng=None):
    """Convert differential pin voltages, V, each with its slope, V/s.

    At decision k the comparator sees, at its own inputs,
        x = a (v_s - LSB t_k (1 - d_k) - LSB r_k) - V_os - n_k
    with t_k the threshold of the present DAC state from the measured
    weights, d_k the reference droop (d_1 measured, halving with each
    smaller step), r_k = rho (t_k - t_(k-1)) the part of the last step that
    has not settled, and n_k the comparator noise. dec = 1 when x >= 0.
    """
    vd = np.atleast_1d(np.asarray(vd, dtype=float))
    slope = np.broadcast_to(np.asarray(slope, dtype=float), vd.shape)
    if rng is None and parameters.noise:
        raise MeasurementError("noise terms on but no random generator given")
    held = sampled(parameters, vd, slope, rng) / LSB
    a = parameters.attenuation

    # charge at VREF on each side, as a share of its own array
    share_p = parameters.weights_p / parameters.weights_p.sum()
    share_n = parameters.weights_n / parameters.weights_n.sum()
    count = len(vd)
    high_p = np.full(count, share_p[0])
    high_n = np.full(count, share_n[0])
    codes = np.zeros(count, dtype=int)
    residues = np.zeros((count, DECISIONS))
    elapsed = np.full(count, parameters.start_delay)
    decided = np.full(count, DECISIONS)
    previous = held.copy()

    for decision in range(1, DECISIONS + 1):
        level = UNITS * (high_p - high_n)
        droop = parameters.reference_droop * 2.0 ** (1 - decision)
        # the reset step before decision 1 only scales the input, since that
        # threshold is zero, so its residue is left out
        residue = parameters.settle_residue if decision > 1 else 0.0
        effective = level * (1 - droop) - residue * (level - previous)
        x = a * LSB * (held - effective) - parameters.offset
        if parameters.noise:
            x = x - rng.normal(0.0, parameters.comparator_noise, count)
        bit = x >= 0
        residues[:, decision - 1] = x / (a * LSB)

        # timing: the decision must be registered inside the window
        elapsed = elapsed + decision_time(parameters, x)
        registered = elapsed + (parameters.last_delay if decision == DECISIONS else 0.0)
        cut = (registered > parameters.window) & (decided == DECISIONS)
        decided[cut] = decision - 1
        elapsed = elapsed + parameters.loop_delay

        # switching: the losing side keeps its trial, the other clears it
        codes |= bit.astype(int) << (BITS - decision)
        previous = level
        if decision <= 8:
            high_n = high_n - bit * share_n[decision - 1] + share_n[decision]
            high_p = high_p - ~bit * share_p[decision - 1] + share_p[decision]
        elif decision == 9:
            high_p = high_p + bit * share_p[9]
            high_n = high_n + ~bit * share_n[9]

    late = decided < DECISIONS
    for index in np.flatnonzero(late):
        codes[index] = trial_code(codes[index], decided[index])
    return Conversions(codes=codes, late=late, times=registered, residues=residues)


# ---------------------------------------------------------------------------
# Code density
# ---------------------------------------------------------------------------
def code_density(codes):
    """DNL and INL of codes 1 .. 1022 from a uniform ramp, LSB, and the missing codes.

    The end codes collect the overrange and are left out. INL is taken
    against the line through its own ends.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) < 1024 * 8:
        raise MeasurementError("code density needs a ramp of at least 8 conversions a code")
    if (codes < 0).any() or (codes > CODE_MAX).any():
        raise MeasurementError(f"code outside 0 .. {CODE_MAX}")
    counts = np.bincount(codes, minlength=CODE_MAX + 1)[1:CODE_MAX].astype(float)
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl, int((counts == 0).sum())
