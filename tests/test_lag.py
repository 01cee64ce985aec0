# ============================================================================
# test_lag.py   tracking-lag measurement cases
# ============================================================================
import numpy as np
import pytest

from lizard_tick import MeasurementError
from lizard_tick.lag import slope_at, tracking_lag

LEVELS = np.array([-1.5, -0.75, 0.0, 0.75, 1.5])
SLOPE  = 5e7                           # V/s, 50 mV/ns
GAIN   = 0.93
OFFSET = 0.012                         # V, charge injection on the held plates


def held_of(sampled):
    """Held top-plate differential for a sampled input, as the array gives it."""
    return OFFSET - GAIN * np.asarray(sampled, dtype=float)


def events(lags, ramp_levels=LEVELS, held=held_of):
    """Held events at LEVELS, then ramps running outward from mid-scale."""
    slopes = np.where(ramp_levels < 0, -SLOPE, SLOPE)
    sampled = ramp_levels - slopes * np.asarray(lags)
    levels = np.concatenate([LEVELS, ramp_levels])
    all_slopes = np.concatenate([np.zeros(len(LEVELS)), slopes])
    return levels, all_slopes, np.concatenate([held(LEVELS), held(sampled)])


# ---------------------------------------------------------------------------
# Lag
# ---------------------------------------------------------------------------
def test_known_lags_on_both_slopes():
    truth = np.array([0.30, 0.20, 0.25, 0.21, 0.31]) * 1e-9
    lag = tracking_lag(*events(truth))
    assert lag.lags == pytest.approx(truth, abs=1e-13)
    assert lag.worst == pytest.approx(0.31e-9, abs=1e-13)
    assert lag.spread == pytest.approx(0.11e-9, abs=1e-13)
    assert lag.gains == pytest.approx(np.full(5, GAIN))


def test_lead_is_negative():
    truth = np.array([-0.1, -0.1, -0.1, -0.1, -0.1]) * 1e-9
    lag = tracking_lag(*events(truth))
    assert lag.lags == pytest.approx(truth, abs=1e-13)
    assert lag.worst < 0


def test_ramps_off_their_level_and_a_bent_map():
    # the instant misses the level by 20 mV and the map bends by 2 %
    def bent(sampled):
        sampled = np.asarray(sampled, dtype=float)
        return held_of(sampled) + 0.01 * sampled ** 2
    truth = np.full(5, 0.2e-9)
    lag = tracking_lag(*events(truth, LEVELS + 0.02, held=bent))
    assert lag.lags == pytest.approx(truth, abs=3e-12)


def test_worst_in_both_orders():
    forward = tracking_lag(*events(np.array([0.1, 0.1, 0.1, 0.1, -0.4]) * 1e-9))
    backward = tracking_lag(*events(np.array([-0.4, 0.1, 0.1, 0.1, 0.1]) * 1e-9))
    assert forward.worst == pytest.approx(-0.4e-9, abs=1e-13)
    assert backward.worst == pytest.approx(-0.4e-9, abs=1e-13)
    assert forward.spread == pytest.approx(0.5e-9, abs=1e-13)


def test_event_order_does_not_matter():
    levels, slopes, held = events(np.array([0.3, 0.2, 0.25, 0.2, 0.3]) * 1e-9)
    order = np.random.default_rng(3).permutation(len(levels))
    lag = tracking_lag(levels[order], slopes[order], held[order])
    assert lag.worst == pytest.approx(0.3e-9, abs=1e-13)


def test_rising_top_plates_fail():
    levels, slopes, held = events(np.full(5, 0.2e-9))
    with pytest.raises(MeasurementError):
        tracking_lag(levels, slopes, -held)


def test_garbled_events_fail():
    levels, slopes, held = events(np.full(5, 0.2e-9))
    with pytest.raises(MeasurementError):
        tracking_lag(levels[:-1], slopes, held)
    broken = held.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        tracking_lag(levels, slopes, broken)
    slow = slopes.copy()
    slow[7] = 3e6                      # neither held nor ramping
    with pytest.raises(MeasurementError):
        tracking_lag(levels, slow, held)


def test_missing_events_fail():
    levels, slopes, held = events(np.full(5, 0.2e-9))
    ramps = slopes != 0
    with pytest.raises(MeasurementError):
        tracking_lag(levels[ramps], slopes[ramps], held[ramps])
    with pytest.raises(MeasurementError):
        tracking_lag(levels[~ramps], slopes[~ramps], held[~ramps])


def test_ramp_without_a_held_level_fails():
    levels, slopes, held = events(np.full(5, 0.2e-9), LEVELS + np.array([0, 0, 0.3, 0, 0]))
    with pytest.raises(MeasurementError):
        tracking_lag(levels, slopes, held)


# ---------------------------------------------------------------------------
# Slope
# ---------------------------------------------------------------------------
def ramp_record(kick=0.0):
    time = np.linspace(0, 20e-9, 2001)
    wave = 0.2 + SLOPE * (time - 5e-9)
    wave[time > 10e-9] += kick         # a step once the switches open
    return time, wave


def test_slope_known_answer():
    time, wave = ramp_record()
    assert slope_at(time, wave, [10e-9, 15e-9]) == pytest.approx([SLOPE, SLOPE], rel=1e-6)
    assert slope_at(time, -wave, [10e-9])[0] == pytest.approx(-SLOPE, rel=1e-6)


def test_slope_ignores_the_kick_after_the_instant():
    time, wave = ramp_record(kick=0.03)
    assert slope_at(time, wave, [10e-9])[0] == pytest.approx(SLOPE, rel=1e-6)


def test_slope_window_outside_record_fails():
    time, wave = ramp_record()
    with pytest.raises(MeasurementError):
        slope_at(time, wave, [0.5e-9])
    with pytest.raises(MeasurementError):
        slope_at(time, wave, [10e-9], window=(1e-9, -1e-9))
    with pytest.raises(MeasurementError):
        slope_at(time, wave[:-1], [10e-9])
