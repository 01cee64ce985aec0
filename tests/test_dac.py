# ============================================================================
# test_dac.py   reference error, settling residue and dec lead cases
# ============================================================================
import numpy as np
import pytest

from lizard_tick import MeasurementError
from lizard_tick.dac import WEIGHTS, dec_lead, settle_error_lsb, units_at_vref, vref_error_lsb

VDD = 1.8


def controls_for(units_code):
    """Ten flat control waves that put the given 10-bit pattern on C9..C0."""
    time = np.array([0.0, 1e-9])
    bits = [(units_code >> (9 - index)) & 1 for index in range(10)]
    return time, [np.full(2, VDD * bit) for bit in bits]


# ---------------------------------------------------------------------------
# DAC state
# ---------------------------------------------------------------------------
def test_units_count_weights():
    time, controls = controls_for(0b1000000001)
    assert units_at_vref(time, controls, [0.5e-9], VDD)[0] == 257
    time, controls = controls_for(0b0000000011)
    assert units_at_vref(time, controls, [0.5e-9], VDD)[0] == 2


def test_units_reject_moving_control():
    time, controls = controls_for(0)
    controls[3] = np.array([0.0, VDD])
    with pytest.raises(MeasurementError):
        units_at_vref(time, controls, [0.5e-9], VDD)


def test_units_reject_missing_control():
    time, controls = controls_for(0)
    with pytest.raises(MeasurementError):
        units_at_vref(time, controls[:9], [0.5e-9], VDD)


# ---------------------------------------------------------------------------
# Reference error
# ---------------------------------------------------------------------------
def test_vref_error_known_answer():
    # 1 mV droop at |Dp - Dn| = 256 is half of 1 mV referred to the input: 0.16 LSB
    error = vref_error_lsb([1.599], [1.6], [384], [128])
    assert error[0] == pytest.approx(0.001 * 256 / 1.6)


def test_vref_error_sign_and_sensitivity():
    low = vref_error_lsb([1.599, 1.601], [1.6, 1.6], [256, 256], [0, 0])
    assert low[0] == pytest.approx(low[1])
    assert vref_error_lsb([1.599], [1.6], [256], [256])[0] == 0


def test_vref_error_worst_in_both_orders():
    large, small = 0.002, 0.0005
    forward = vref_error_lsb([1.6 - large, 1.6 - small], [1.6, 1.6], [256, 256], [0, 0])
    backward = vref_error_lsb([1.6 - small, 1.6 - large], [1.6, 1.6], [256, 256], [0, 0])
    assert forward.max() == backward.max() == pytest.approx(large * 256 / 1.6)


def test_vref_error_rejects_unequal_lengths():
    with pytest.raises(MeasurementError):
        vref_error_lsb([1.6, 1.6], [1.6], [1], [0])


# ---------------------------------------------------------------------------
# Settling residue
# ---------------------------------------------------------------------------
def plates(errors_p, errors_n, decisions=1):
    target = np.zeros((10, decisions))
    return target + np.array(errors_p)[:, None], target + np.array(errors_n)[:, None], target, target


def test_settle_error_msb_known_answer():
    errors_p = np.zeros(10)
    errors_p[0] = 0.01                          # C9 10 mV short of its rail
    residue = settle_error_lsb(*plates(errors_p, np.zeros(10)))
    assert residue[0] == pytest.approx(256 * 0.01 / 1.6)


def test_settle_error_common_mode_cancels():
    same = np.full(10, 0.005)
    assert settle_error_lsb(*plates(same, same))[0] == pytest.approx(0)


def test_settle_error_lsb_weight():
    errors = np.zeros(10)
    errors[9] = 0.0016                          # C0, one unit
    assert settle_error_lsb(*plates(errors, np.zeros(10)))[0] == pytest.approx(0.001)


def test_settle_error_rejects_bad_shape():
    with pytest.raises(MeasurementError):
        settle_error_lsb(np.zeros((9, 1)), np.zeros((9, 1)), np.zeros((9, 1)), np.zeros((9, 1)))


def test_weights_sum_to_array():
    assert WEIGHTS.sum() == 512


# ---------------------------------------------------------------------------
# dec lead
# ---------------------------------------------------------------------------
def test_dec_lead_known_answer():
    clocks = [10e-9, 20e-9, 30e-9]
    decs = [9.4e-9, 29.7e-9]                   # clock 2 takes a held dec
    assert dec_lead(clocks, decs) == pytest.approx([0.6e-9, 0.3e-9])


def test_dec_lead_late_dec_belongs_to_next_clock():
    # a dec edge just after a clock edge is a late decision: its lead is to the next edge
    leads = dec_lead([10e-9, 20e-9], [10.1e-9])
    assert leads == pytest.approx([9.9e-9])


def test_dec_lead_worst_in_both_orders():
    short_first = dec_lead([10e-9, 20e-9], [9.9e-9, 19.0e-9])
    short_last = dec_lead([10e-9, 20e-9], [9.0e-9, 19.9e-9])
    assert short_first.min() == pytest.approx(short_last.min()) == pytest.approx(0.1e-9)


def test_dec_lead_rejects_empty():
    with pytest.raises(MeasurementError):
        dec_lead([], [1e-9])
    with pytest.raises(MeasurementError):
        dec_lead([1e-9], [2e-9])
