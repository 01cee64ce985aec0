# ============================================================================
# spectrum.py   SNDR and missing bits of a coherent record
# ============================================================================
from math import gcd

import numpy as np

from .codes import BITS, check_codes
from .errors import MeasurementError


def checked_record(record, samples, cycles):
    """Record as a float array of exactly samples points, cycles coherent."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) != samples:
        raise MeasurementError(
            f"record has {len(np.atleast_1d(record))} samples, expected {samples}")
    if not np.isfinite(record).all():
        raise MeasurementError("record holds NaN or infinite values")
    if not 0 < cycles < samples / 2 or gcd(cycles, samples) != 1:
        raise MeasurementError(
            f"{cycles} cycles in {samples} samples is not coherent")
    return record


def bin_power(record):
    """One-sided power of each FFT bin, DC to Nyquist, with no window."""
    samples = len(record)
    power = np.abs(np.fft.rfft(record)) ** 2 / samples ** 2
    power[1:(samples + 1) // 2] *= 2
    return power


def sndr_db(record, samples, cycles):
    """SNDR of a coherent sine record.

    The signal is bin cycles (with its mirror), and noise and distortion are
    every other bin except DC.
    """
    power = bin_power(checked_record(record, samples, cycles))
    total = power[1:].sum()
    if total == 0:
        raise MeasurementError("record is constant")
    signal = power[cycles]
    noise = total - signal
    if noise <= 0:
        return float("inf")
    return float(10 * np.log10(signal / noise))


def spectrum_dbfs(record, samples, cycles, fs_hz, full_scale=1024):
    """Frequency of each bin and its level in dB against a full-scale sine.

    full_scale is the peak-to-peak span in record units (1024 codes).
    """
    power = bin_power(checked_record(record, samples, cycles))
    frequency = np.arange(len(power)) * fs_hz / samples
    floor = (full_scale / 2) ** 2 * 1e-20
    level = 10 * np.log10(np.maximum(power, floor) / ((full_scale / 2) ** 2 / 2))
    return frequency, level


def missing_bits(codes):
    """Number of output bits that never change over the record."""
    codes = check_codes(codes)
    stuck = 0
    for bit in range(BITS):
        values = (codes >> bit) & 1
        stuck += int(values.min() == values.max())
    return stuck
