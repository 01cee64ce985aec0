# ============================================================================
# power.py   average power over whole conversion periods
# ============================================================================
import numpy as np

from .errors import MeasurementError
from .events import checked_wave


def average_power(time, current, voltage, start, stop, period, tolerance=1e-6):
    """Mean of current * voltage from start to stop, by the trapezoidal rule.

    The window must be a whole number of periods, within tolerance of one
    period, and lie inside the record. A current into the pin (the pin
    model's vamm) gives the power drawn by the chip as a positive number.
    voltage is a waveform on the same time points or a constant.
    """
    if np.ndim(voltage) == 0:
        voltage = np.full(np.shape(current), float(voltage))
    time, current, voltage = checked_wave(time, current, voltage)

    # window
    if not period > 0:
        raise MeasurementError("period must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.4g} .. {stop:.4g} s outside the record "
            f"{time[0]:.4g} .. {time[-1]:.4g} s")
    periods = (stop - start) / period
    if round(periods) < 1 or abs(periods - round(periods)) > tolerance:
        raise MeasurementError(f"window is {periods:.6g} periods, not a whole number")

    # integral
    product = current * voltage
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    values = np.concatenate([np.interp([start], time, product), product[inner],
                             np.interp([stop], time, product)])
    return float(np.trapezoid(values, points) / (stop - start))
