# ============================================================================
# events.py   level crossings and sampled values
# ============================================================================
import numpy as np

from .errors import MeasurementError


def checked_wave(time, *waves):
    """Time and waves as float arrays, checked for length, NaN and order."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time must be a 1-D array of at least two points")
    if not np.isfinite(time).all() or (np.diff(time) <= 0).any():
        raise MeasurementError("time must be finite and increasing")
    arrays = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasurementError(
                f"wave has {wave.shape} points, time has {time.shape}")
        if not np.isfinite(wave).all():
            raise MeasurementError("wave holds NaN or infinite values")
        arrays.append(wave)
    return (time, *arrays)


def crossings(time, wave, level, direction):
    """Times where wave crosses level in the given direction, interpolated."""
    time, wave = checked_wave(time, wave)
    before, after = wave[:-1], wave[1:]
    if direction == "rising":
        index = np.flatnonzero((before < level) & (after >= level))
    elif direction == "falling":
        index = np.flatnonzero((before > level) & (after <= level))
    else:
        raise MeasurementError(f"direction must be rising or falling, not {direction!r}")
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, wave, instants):
    """Wave at the given instants, linearly interpolated inside the record."""
    time, wave = checked_wave(time, wave)
    instants = np.asarray(instants, dtype=float)
    if not np.isfinite(instants).all():
        raise MeasurementError("instants hold NaN or infinite values")
    if (instants < time[0]).any() or (instants > time[-1]).any():
        raise MeasurementError(
            f"instant outside the record {time[0]:.4g} .. {time[-1]:.4g} s")
    return np.interp(instants, time, wave)
