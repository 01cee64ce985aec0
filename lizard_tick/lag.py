# ============================================================================
# lag.py   tracking lag of the sampled charge
# ============================================================================
from typing import NamedTuple

import numpy as np

from .errors import MeasurementError
from .events import checked_wave

STILL  = 1e6                 # V/s, an input slower than this is held
MOVING = 1e7                 # V/s, an input faster than this is a ramp
PAIRED = 0.1                 # V, a ramp is compared with a held level this close
GAIN_RANGE = (0.3, 1.2)      # held top-plate volts per input volt


class TrackingLag(NamedTuple):
    levels: np.ndarray       # V, input of each ramp at the reference instant
    lags:   np.ndarray       # s, one for each ramp, ordered by level
    gains:  np.ndarray       # top-plate attenuation at each ramp's level
    worst:  float            # s, the lag of largest magnitude, signed
    spread: float            # s, largest less smallest lag


def line_at(time, wave, instants, window=(-1e-9, -0.1e-9), points=11):
    """Level and slope of wave at each instant, from a straight line over a window.

    The window is given relative to each instant. The default ends just
    before it, because the switches' charge kicks the pins once they open,
    so the level is the one that the pins carry without that kick.
    """
    time, wave = checked_wave(time, wave)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) == 0 or not np.isfinite(instants).all():
        raise MeasurementError("instants must be a non-empty 1-D array of finite times")
    start, stop = window
    if not start < stop:
        raise MeasurementError("slope window must start before it stops")
    if (instants + start < time[0]).any() or (instants + stop > time[-1]).any():
        raise MeasurementError("slope window outside the record")
    offsets = np.linspace(start, stop, points)
    levels, slopes = [], []
    for instant in instants:
        values = np.interp(instant + offsets, time, wave)
        slope, level = np.polyfit(offsets, values, 1)
        levels.append(level)
        slopes.append(slope)
    return np.array(levels), np.array(slopes)


def slope_at(time, wave, instants, window=(-1e-9, -0.1e-9), points=11):
    """Slope of wave at each instant, from a straight line over a window (see line_at)."""
    return line_at(time, wave, instants, window, points)[1]


def tracking_lag(levels, slopes, held):
    """Lag of the sampled input behind the reference instant, from held events.

    Each event gives the differential input at the reference instant
    (levels), its slope there, and the top-plate differential held after the
    drivers take a fixed code. Held events (|slope| below STILL) map the held
    voltage back to a sampled input. Every ramp (|slope| above MOVING) is
    compared with the held event nearest its level, through the local slope
    of that map, and its lag is (level - sampled input) / slope. The map
    must fall with the input, as the top-plate equation gives.
    """
    arrays = [np.asarray(array, dtype=float) for array in (levels, slopes, held)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise MeasurementError("levels, slopes and held voltages must be 1-D and of one length")
    if not all(np.isfinite(array).all() for array in arrays):
        raise MeasurementError("levels, slopes or held voltages hold NaN or infinite values")
    levels, slopes, held = arrays

    # events
    still = np.abs(slopes) < STILL
    moving = np.abs(slopes) > MOVING
    if (~(still | moving)).any():
        raise MeasurementError("an event's input is neither held nor ramping")
    if still.sum() < 2 or moving.sum() < 1:
        raise MeasurementError(f"{still.sum()} held and {moving.sum()} ramp events, at least 2 and 1 needed")

    # held map and its local gain
    order = np.argsort(levels[still])
    still_levels, still_held = levels[still][order], held[still][order]
    if (np.diff(still_levels) < 0.05).any():
        raise MeasurementError("held levels closer than 50 mV")
    gains = -np.gradient(still_held, still_levels, edge_order=2 if len(still_levels) > 2 else 1)
    if (gains < GAIN_RANGE[0]).any() or (gains > GAIN_RANGE[1]).any():
        raise MeasurementError(f"top-plate gain {gains.round(3).tolist()} outside {GAIN_RANGE}")

    # ramps against the nearest held level
    ramp_levels, ramp_slopes, ramp_held = levels[moving], slopes[moving], held[moving]
    nearest = np.abs(ramp_levels[:, None] - still_levels[None, :]).argmin(axis=1)
    if (np.abs(ramp_levels - still_levels[nearest]) > PAIRED).any():
        raise MeasurementError(f"a ramp lies more than {PAIRED} V from every held level")
    sampled = still_levels[nearest] - (ramp_held - still_held[nearest]) / gains[nearest]
    lags = (ramp_levels - sampled) / ramp_slopes

    order = np.argsort(ramp_levels)
    lags = lags[order]
    worst = lags[np.abs(lags).argmax()]
    return TrackingLag(ramp_levels[order], lags, gains[nearest][order], float(worst),
                       float(lags.max() - lags.min()))
