# ============================================================================
# dac.py   reference error, settling residue and dec lead
# ============================================================================
import numpy as np

from .codes import VREF
from .errors import MeasurementError
from .events import value_at

WEIGHTS = np.array([256, 128, 64, 32, 16, 8, 4, 2, 1, 1])   # C9 .. C0, units


def units_at_vref(time, controls, instants, vdd, margin=0.2):
    """Units of one side switched to VREF at each instant.

    controls holds the ten capacitor control waveforms, C9 first. A control
    between the rails at an instant raises, because the DAC was moving.
    """
    if len(controls) != len(WEIGHTS):
        raise MeasurementError(f"{len(controls)} control waveforms, expected {len(WEIGHTS)}")
    levels = np.array([value_at(time, wave, instants) for wave in controls])
    high = levels >= (1 - margin) * vdd
    low = levels <= margin * vdd
    if (~(high | low)).any():
        raise MeasurementError("a capacitor control is between the rails at a decision")
    return WEIGHTS @ high.astype(int)


def vref_error_lsb(vref_at_decisions, vref_quiet, units_p, units_n):
    """Reference error seen by each decision, in LSB.

    The threshold moves by (VREF error) * (Dp - Dn) / 512, and an LSB is
    VREF / 512, so the error in LSB is dV * |Dp - Dn| / VREF.
    """
    error = np.asarray(vref_at_decisions, dtype=float) - np.asarray(vref_quiet, dtype=float)
    sensitivity = np.abs(np.asarray(units_p) - np.asarray(units_n))
    if error.shape != sensitivity.shape:
        raise MeasurementError("reference samples and DAC states differ in number")
    return np.abs(error) * sensitivity / VREF


def settle_error_lsb(plates_p, plates_n, targets_p, targets_n):
    """Residue of the bottom plates at each decision, referred to the top, in LSB.

    plates_x and targets_x are (10, decisions) arrays of plate voltage and of
    the rail that the plate is switched to. A plate error e on C(w) moves the
    differential top voltage by w * e / 512, which is w * e / VREF in LSB.
    """
    arrays = [np.asarray(array, dtype=float) for array in (plates_p, plates_n, targets_p, targets_n)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].shape[0] != len(WEIGHTS):
        raise MeasurementError("plate and target arrays must all be (10, decisions)")
    error_p = arrays[0] - arrays[2]
    error_n = arrays[1] - arrays[3]
    return np.abs(WEIGHTS @ (error_p - error_n)) / VREF


def dec_lead(clock_edges, dec_edges):
    """Time by which each change of dec precedes the clock edge that takes it.

    A dec edge belongs to the first clock edge after it. Clock edges with no
    dec edge since the one before are left out, since dec held its level.
    """
    clock = np.asarray(clock_edges, dtype=float)
    dec = np.asarray(dec_edges, dtype=float)
    if clock.ndim != 1 or len(clock) == 0 or (np.diff(clock) <= 0).any():
        raise MeasurementError("clock edges must be an increasing, non-empty list")
    owner = np.searchsorted(clock, dec, side="left")
    taken = owner < len(clock)
    if not taken.any():
        raise MeasurementError("no dec edge before a clock edge")
    leads = {}
    for edge, index in zip(dec[taken], owner[taken]):
        leads[index] = clock[index] - edge
    return np.array([leads[index] for index in sorted(leads)])
