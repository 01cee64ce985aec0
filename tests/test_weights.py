# ============================================================================
# test_weights.py   transitions and DNL from bit weights
# ============================================================================
import numpy as np
import pytest

from lizard_tick import MeasurementError
from lizard_tick.dac import WEIGHTS
from lizard_tick.weights import (bit_error, dnl, dnl_worst, read_weights, transitions,
                                 worst)

IDEAL = WEIGHTS.astype(float)


def short(bit, units=1.0):
    """Ideal weights with units taken from C<bit>."""
    weights = IDEAL.copy()
    weights[9 - bit] -= units
    return weights


def write_record(path, p, n, extra=""):
    lines = ["* bit-group capacitance (F), bot9 first"]
    for side, weights in (("p", p), ("n", n)):
        lines += [f"c{side}{9 - index} = {value * 2.65e-15:.12e}" for index, value in enumerate(weights)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_ideal_weights_give_ideal_transitions():
    levels = transitions(IDEAL, IDEAL)
    assert levels == pytest.approx(np.arange(1, 1024) - 512, abs=1e-12)
    assert dnl_worst(IDEAL, IDEAL) == pytest.approx(0, abs=1e-12)


def test_scale_does_not_matter():
    assert dnl_worst(IDEAL * 2.65e-15, IDEAL * 3.46e-15) == pytest.approx(0, abs=1e-9)


def test_msb_unit_short_on_p():
    # p's C9 of 255 units in an array of 511. Step 511 -> 512 is the MSB trial,
    # 512 * 255/511 - 256 = -256/511. Step 510 -> 511 has p at C8..C0 (256 of
    # 511) against n at C9 and C1 (257): 512 * 256/511 - 257 = -255/511. Code
    # 511 is -1/511 wide. The end steps are 512 * 512/511 - 2 and
    # 512 * 2/511 - 513, so the mean step is (512 * 510 + 511^2) / (511 * 1022)
    # and DNL(511) = -1 - 1022 / 522241.
    values = dnl(short(9), IDEAL)
    expected = -1 - 1022 / 522241
    assert values[511 - 1] == pytest.approx(expected, rel=1e-9)
    assert dnl_worst(short(9), IDEAL) == pytest.approx(-expected, rel=1e-9)


def test_msb_unit_short_on_n_mirrors():
    # the transfer is point-symmetric, so the missing step moves to code 512
    values = dnl(IDEAL, short(9))
    assert values[512 - 1] == pytest.approx(-1 - 1022 / 522241, rel=1e-9)
    assert abs(values[511 - 1]) < 0.01


def test_fraction_of_unit_scales():
    # a weight error of u units moves one step by u LSB, on one side or both
    assert dnl_worst(short(5, 0.25), IDEAL) == pytest.approx(0.25, abs=0.002)
    assert dnl_worst(short(5, 0.25), short(5, 0.25)) == pytest.approx(0.25, abs=0.002)
    assert dnl_worst(short(5, 0.5), IDEAL) == pytest.approx(0.5, abs=0.002)


def test_bit_error_known_answer():
    weights = IDEAL.copy()
    weights[0] *= 1.01                          # C9 1 % large
    error = bit_error(weights)
    assert error[0] == pytest.approx(1.01 * 512 / 514.56 - 1)
    assert error[5] == pytest.approx(512 / 514.56 - 1)


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------
def test_worst_either_sign_both_orders():
    assert worst([0.2, -0.4]) == worst([-0.4, 0.2]) == pytest.approx(0.4)
    assert worst([0.4, -0.2]) == worst([-0.2, 0.4]) == pytest.approx(0.4)


def test_worst_whichever_side():
    large, small = short(9), short(4, 0.3)
    forward = dnl_worst(large, small)
    backward = dnl_worst(small, large)
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward == pytest.approx(dnl_worst(large, IDEAL), abs=0.02)
    assert forward > dnl_worst(small, IDEAL) + 0.5


def test_worst_excess_and_deficit():
    excess = IDEAL.copy()
    excess[1] += 0.3                            # C8 wide: DNL about +0.3
    deficit = short(6, 0.6)                     # C6 narrow: DNL about -0.6
    assert dnl_worst(excess, deficit) == pytest.approx(dnl_worst(deficit, excess), rel=1e-9)
    assert dnl_worst(excess, deficit) == pytest.approx(0.6, abs=0.02)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("weights", [IDEAL[:9], np.append(IDEAL, 1.0), [], None,
                                     np.where(np.arange(10) == 3, np.nan, IDEAL),
                                     short(2, 5.0), ["a"] * 10])
def test_bad_weights_fail(weights):
    with pytest.raises(MeasurementError):
        dnl_worst(weights, IDEAL)
    with pytest.raises(MeasurementError):
        dnl_worst(IDEAL, weights)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.1, np.nan])


def test_read_record(tmp_path):
    p, n = read_weights(write_record(tmp_path / "w.txt", short(9), IDEAL))
    assert p / p[-1] == pytest.approx(short(9))
    assert n / n[-1] == pytest.approx(IDEAL)


@pytest.mark.parametrize("damage", ["drop", "garble", "repeat", "text"])
def test_damaged_record_fails(tmp_path, damage):
    path = write_record(tmp_path / "w.txt", IDEAL, IDEAL)
    lines = path.read_text().splitlines()
    if damage == "drop":
        lines = [line for line in lines if not line.startswith("cn4")]
    elif damage == "garble":
        lines[5] = lines[5].split("=")[0]
    elif damage == "repeat":
        lines.append(lines[3])
    else:
        lines[7] = "cp3 = about 8 fF"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_weights(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_weights(tmp_path / "absent.txt")
