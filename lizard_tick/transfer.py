# ============================================================================
# transfer.py   code error after a best-fit offset and gain
# ============================================================================
from typing import NamedTuple

import numpy as np

from .codes import CODE_MAX, LSB, check_codes
from .errors import MeasurementError


class TransferFit(NamedTuple):
    err_max_lsb: float
    gain:        float
    offset:      float       # LSB at mid-scale
    fitted:      int

MID_SCALE = 511.5


def ideal_code(vd_volts):
    """Continuous code of a differential input, code c centred at c."""
    return np.asarray(vd_volts, dtype=float) / LSB + MID_SCALE


def err_max_lsb(codes, vd_volts, min_fitted=4):
    """Worst |code - fit| after a least-squares fit of gain and offset.

    The fit is code = MID_SCALE + gain * (ideal - MID_SCALE) + offset, which
    gives the offset in LSB at mid-scale. vd_volts is the differential pin
    voltage at each measured sampling instant. Clipped codes (0 and CODE_MAX)
    stay out of the fit. They are still compared against the fit clipped to
    the code range, so a sample wrongly stuck at a rail is not hidden.
    """
    codes = check_codes(codes)
    vd = np.asarray(vd_volts, dtype=float)
    if vd.shape != codes.shape:
        raise MeasurementError(f"{len(codes)} codes but {vd.size} voltages")
    if not np.isfinite(vd).all():
        raise MeasurementError("voltages hold NaN or infinite values")

    # fit on unclipped samples
    ideal = ideal_code(vd)
    inside = (codes > 0) & (codes < CODE_MAX)
    if inside.sum() < min_fitted:
        raise MeasurementError(
            f"{inside.sum()} unclipped samples, at least {min_fitted} needed")
    if np.ptp(ideal[inside]) < 2:
        raise MeasurementError("unclipped samples span less than two codes")
    design = np.column_stack([ideal[inside] - MID_SCALE, np.ones(inside.sum())])
    (gain, offset), *_ = np.linalg.lstsq(design, codes[inside] - MID_SCALE, rcond=None)

    # error
    fit = MID_SCALE + gain * (ideal - MID_SCALE) + offset
    fit = np.where(inside, fit, np.clip(fit, 0, CODE_MAX))
    error = np.abs(codes - fit).max()
    return TransferFit(float(error), float(gain), float(offset), int(inside.sum()))
