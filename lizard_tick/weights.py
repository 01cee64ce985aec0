# ============================================================================
# weights.py   code transitions and DNL from measured bit weights
# ============================================================================
import re
from pathlib import Path

import numpy as np

from .dac import WEIGHTS
from .errors import MeasurementError

CODES = 1024
UNITS = int(WEIGHTS.sum())                  # units a side, 512


def check_weights(weights, side="weights"):
    """Ten finite, non-negative bit-group capacitances, C9 first, as an array."""
    try:
        values = np.asarray(weights, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{side}: not a list of numbers") from None
    if values.shape != WEIGHTS.shape:
        raise MeasurementError(f"{side}: {values.size} values, expected {len(WEIGHTS)} (C9 .. C0)")
    if not np.isfinite(values).all():
        raise MeasurementError(f"{side}: NaN or infinite value")
    if (values < 0).any() or values.sum() <= 0:
        raise MeasurementError(f"{side}: negative or all-zero capacitance")
    return values


def bit_error(weights):
    """Relative error of each bit group against its share of its own array, C9 first."""
    values = check_weights(weights)
    return values / values.sum() * UNITS / WEIGHTS - 1


# ---------------------------------------------------------------------------
# Switching
# ---------------------------------------------------------------------------
def thresholds(weights_p, weights_n, code):
    """Threshold of each of the ten decisions that give code, in LSB.

    Each side starts with C9 at VREF. After decision k (1 to 8) the side that
    lost keeps its trial capacitor, the other clears it, and both set the next
    one. After decision 9 the side that lost sets C0. The threshold is the
    differential top-plate charge balance, each side divided by its own array.
    """
    p = check_weights(weights_p, "p side")[::-1]
    n = check_weights(weights_n, "n side")[::-1]
    high_p = np.zeros(10, dtype=bool)
    high_n = np.zeros(10, dtype=bool)
    high_p[9] = high_n[9] = True

    levels = np.empty(10)
    for decision in range(1, 11):
        levels[decision - 1] = UNITS * (p[high_p].sum() / p.sum() - n[high_n].sum() / n.sum())
        bit = (code >> (10 - decision)) & 1
        if decision <= 8:
            trial = 9 - decision
            (high_n if bit else high_p)[trial + 1] = False
            high_p[trial] = high_n[trial] = True
        elif decision == 9:
            (high_p if bit else high_n)[0] = True
    return levels


def transitions(weights_p, weights_n):
    """Input level in LSB at which the output steps from code c - 1 to c, c = 1 .. 1023.

    Codes c - 1 and c share every bit above the lowest set bit of c, so the
    step is the threshold of the decision on that bit with c's earlier bits.
    """
    levels = np.empty(CODES - 1)
    for code in range(1, CODES):
        lowest = (code & -code).bit_length() - 1
        levels[code - 1] = thresholds(weights_p, weights_n, code)[9 - lowest]
    return levels


# ---------------------------------------------------------------------------
# DNL
# ---------------------------------------------------------------------------
def dnl(weights_p, weights_n):
    """DNL of codes 1 .. 1022 in LSB, against the mean step between the end transitions."""
    levels = transitions(weights_p, weights_n)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise MeasurementError("transfer does not rise from code 0 to code 1023")
    return np.diff(levels) / step - 1


def worst(values):
    """Largest magnitude, of either sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise MeasurementError("empty or non-finite values")
    return float(np.abs(values).max())


def dnl_worst(weights_p, weights_n):
    """Worst |DNL| in LSB over every code."""
    return worst(dnl(weights_p, weights_n))


# ---------------------------------------------------------------------------
# Bench record
# ---------------------------------------------------------------------------
def read_weights(path):
    """Bit-group capacitances written by the mismatch bench, as (p, n) arrays.

    Lines read 'cpN = value' and 'cnN = value' for N = 9 .. 0; lines that
    start with '*' are comments. Every name must appear exactly once.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no weights record")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\s*c([pn])(\d)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}")
        name = f"c{match.group(1)}{match.group(2)}"
        if name in found:
            raise MeasurementError(f"{path}:{number}: {name} repeated")
        try:
            found[name] = float(match.group(3))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    sides = []
    for side in "pn":
        names = [f"c{side}{bit}" for bit in range(9, -1, -1)]
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasurementError(f"{path}: missing {', '.join(missing)}")
        sides.append(check_weights([found[name] for name in names], f"{side} side"))
    return tuple(sides)
