# ============================================================================
# test_power.py   average power cases
# ============================================================================
import numpy as np
import pytest

from lizard_tick import MeasurementError, average_power

PERIOD = 100e-9
VDD    = 1.8


def grid(periods=5, points=4000, seed=7):
    """Uneven time points, as a transient writes them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points * periods)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * periods * PERIOD / time[-1]


def waves(time, sign=1):
    phase = 2 * np.pi * time / PERIOD
    current = sign * (1e-3 + 0.4e-3 * np.sin(phase))
    voltage = VDD + 0.05 * np.sin(phase)
    return current, voltage


EXPECTED = VDD * 1e-3 + 0.05 * 0.4e-3 / 2


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("start, periods", [(0.0, 1), (PERIOD, 3), (1.37 * PERIOD, 2)])
def test_sine_ripple(start, periods):
    time = grid()
    current, voltage = waves(time)
    power = average_power(time, current, voltage, start, start + periods * PERIOD, PERIOD)
    assert power == pytest.approx(EXPECTED, rel=1e-5)


def test_wrong_sign_differs():
    time = grid()
    current, voltage = waves(time, sign=-1)
    power = average_power(time, current, voltage, PERIOD, 4 * PERIOD, PERIOD)
    assert power == pytest.approx(-EXPECTED, rel=1e-5)


def test_constant_voltage():
    time = grid()
    current, _ = waves(time)
    power = average_power(time, current, VDD, PERIOD, 3 * PERIOD, PERIOD)
    assert power == pytest.approx(VDD * 1e-3, rel=1e-5)


def test_charge_pulses():
    # 1 pC drawn in a 2 ns pulse each period: 1.8 V * 1 pC / 100 ns
    time = np.linspace(0, 5 * PERIOD, 50001)
    corners = np.array([0, 0.1, 1.9, 2.0]) * 1e-9
    shape = np.array([0, 1, 1, 0]) * 1e-12 / 1.9e-9
    current = np.interp(time % PERIOD, corners, shape)
    power = average_power(time, current, VDD, 0.5 * PERIOD, 4.5 * PERIOD, PERIOD)
    assert power == pytest.approx(VDD * 1e-12 / PERIOD, rel=1e-9)


# ---------------------------------------------------------------------------
# Window and garbled input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("start, stop", [(0, 2.5 * PERIOD), (PERIOD, 1.5 * PERIOD),
                                         (0, 0.999 * PERIOD)])
def test_not_whole_periods(start, stop):
    time = grid()
    current, voltage = waves(time)
    with pytest.raises(MeasurementError, match="not a whole number"):
        average_power(time, current, voltage, start, stop, PERIOD)


@pytest.mark.parametrize("start, stop", [(-PERIOD, PERIOD), (3 * PERIOD, 6 * PERIOD),
                                         (2 * PERIOD, PERIOD)])
def test_window_outside(start, stop):
    time = grid()
    current, voltage = waves(time)
    with pytest.raises(MeasurementError, match="outside the record"):
        average_power(time, current, voltage, start, stop, PERIOD)


def test_truncated_record():
    time = grid()
    current, voltage = waves(time)
    keep = time < 3.5 * PERIOD
    with pytest.raises(MeasurementError, match="outside the record"):
        average_power(time[keep], current[keep], voltage[keep], PERIOD, 4 * PERIOD, PERIOD)
    with pytest.raises(MeasurementError, match="points"):
        average_power(time, current[:-1], voltage, PERIOD, 4 * PERIOD, PERIOD)


def test_garbled():
    time = grid()
    current, voltage = waves(time)
    current[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        average_power(time, current, voltage, PERIOD, 4 * PERIOD, PERIOD)
    current, voltage = waves(time)
    with pytest.raises(MeasurementError, match="period must be positive"):
        average_power(time, current, voltage, PERIOD, 4 * PERIOD, 0)
