#!/usr/bin/env python3
# ============================================================================
# lag_post.py   figures of the tracking-lag record
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lizard_tick import MeasurementError, crossings, read_wrdata, value_at  # noqa: E402
from lizard_tick.lag import slope_at, tracking_lag  # noqa: E402

EVENTS = 10
HOLD   = 5e-9                # s after the reference instant, drivers settled


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = read_wrdata(folder / "lag.dat")
    time = record["time"]

    # reference instants: the top-switch gate at mid-rail, as conv16 takes them
    instants = crossings(time, record["v(xs.top_on)"], vdd / 2, "falling")
    if len(instants) != EVENTS:
        raise MeasurementError(f"{len(instants)} sampling events in the record, {EVENTS} expected")
    holds = instants + HOLD
    if (value_at(time, record["v(drv_en)"], holds) < 0.9 * vdd).any():
        raise MeasurementError("drivers not enabled when the held top plates are read")
    if (value_at(time, record["v(xs.top_on)"], holds) > 0.1 * vdd).any():
        raise MeasurementError("top-plate switches not open when the held top plates are read")

    # input at the instant, and the held top-plate differential
    input_diff = record["v(vinp)"] - record["v(vinn)"]
    levels = value_at(time, input_diff, instants)
    slopes = slope_at(time, input_diff, instants)
    held = value_at(time, record["v(topp)"] - record["v(topn)"], holds)
    lag = tracking_lag(levels, slopes, held)

    print(f"lag_ns = {lag.worst * 1e9:.4f}")
    print(f"lag_spread_ns = {lag.spread * 1e9:.4f}")
    for index, (level, value, gain) in enumerate(zip(lag.levels, lag.lags, lag.gains), start=1):
        print(f"level_{index}_v = {level:.4f}")
        print(f"lag_{index}_ns = {value * 1e9:.4f}")
        print(f"gain_{index} = {gain:.4f}")
    print(f"slope_v_per_ns = {np.abs(slopes[np.abs(slopes) > 1e7]).mean() * 1e-9:.4f}")


if __name__ == "__main__":
    main()
