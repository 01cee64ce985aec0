# ============================================================================
# timing.py   conversion time from sampling and done edges
# ============================================================================
from typing import NamedTuple

import numpy as np

from .errors import MeasurementError


class ConversionTimes(NamedTuple):
    times: np.ndarray
    worst: float


def checked_edges(edges, name):
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.ndim != 1 or not np.isfinite(edges).all():
        raise MeasurementError(f"{name} edges must be finite times")
    if (np.diff(edges) <= 0).any():
        raise MeasurementError(f"{name} edges must increase")
    return edges


def conversion_times(sampling_edges, done_edges, end=np.inf, cut_ok=False):
    """Time from each sampling edge to the done edge that follows it.

    Every sampling edge must be followed by exactly one done before the next
    sampling edge, or before end for the last one. Done edges at or after end
    are not counted, and a done before the first sampling edge raises. With
    cut_ok, a conversion that the next sampling edge cut short gets NaN in
    place of raising, and worst is then NaN too.
    """
    sampling = checked_edges(sampling_edges, "sampling")
    done = checked_edges(done_edges, "done")
    if len(sampling) == 0:
        raise MeasurementError("no sampling edge")
    if not end > sampling[-1]:
        raise MeasurementError("end must follow the last sampling edge")

    # pair each done with the sampling edge before it
    done = done[done < end]
    if len(done) and done[0] < sampling[0]:
        raise MeasurementError(f"done at {done[0]:.4g} s has no sampling edge")
    owner = np.searchsorted(sampling, done, side="right") - 1
    count = np.bincount(owner, minlength=len(sampling))
    if (count == 0).any() and not cut_ok:
        edge = sampling[np.flatnonzero(count == 0)[0]]
        raise MeasurementError(f"sampling edge at {edge:.4g} s has no done")
    if (count > 1).any():
        edge = sampling[np.flatnonzero(count > 1)[0]]
        raise MeasurementError(f"sampling edge at {edge:.4g} s has several dones")

    times = np.full(len(sampling), np.nan)
    times[owner] = done - sampling[owner]
    return ConversionTimes(times, float(np.nan if np.isnan(times).any() else times.max()))
