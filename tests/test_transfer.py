# ============================================================================
# test_transfer.py   best-fit code error cases
# ============================================================================
import numpy as np
import pytest

from lizard_tick import (CODE_MAX, LSB, MeasurementError, crossings, err_max_lsb,
                         ideal_code, quantised_codes, value_at)

FS        = 10e6
SAMPLES   = 16
AMPLITUDE = 1.55                       # V differential peak, 496 LSB
DELAY     = 2e-9                       # s, clock edge to sampling instant
VDD       = 1.8


def ramp(samples=SAMPLES):
    return np.linspace(-1.51, 1.47, samples)


def delayed_run(delay=DELAY, step=10e-12):
    """Pin voltage and a top-switch gate that falls delay after each clock edge."""
    time = np.arange(0, (SAMPLES + 1) / FS, step)
    vd = AMPLITUDE * np.sin(2 * np.pi * FS / SAMPLES * time)
    clock = np.arange(SAMPLES) / FS + 5e-9
    gate = np.full_like(time, VDD)
    for edge in clock:
        # 200 ps fall centred on the sampling instant, high again 25 ns later
        fall = np.clip((time - edge - delay) / 200e-12 + 0.5, 0, 1)
        rise = np.clip((time - edge - 25e-9) / 200e-12, 0, 1)
        gate -= VDD * (fall - rise)
    return time, vd, gate, clock


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_ideal_code_centres():
    assert ideal_code(0.0) == 511.5
    assert ideal_code(-512 * LSB) == -0.5
    assert quantised_codes([-0.5 * LSB, 0.5 * LSB, (0.5 - 512) * LSB, 511.5 * LSB]).tolist() == [511, 512, 0, 1023]


def test_ideal_converter():
    vd = ramp(200)
    fit = err_max_lsb(quantised_codes(vd), vd)
    assert fit.err_max_lsb <= 0.51
    assert fit.gain == pytest.approx(1, abs=1e-3)
    assert fit.offset == pytest.approx(0, abs=0.1)
    assert fit.fitted == 200


def test_gain_two_shows():
    vd = ramp() / 4
    codes = quantised_codes(2 * vd)
    fit = err_max_lsb(codes, vd)
    assert fit.gain == pytest.approx(2, abs=0.01)
    assert fit.err_max_lsb < 1


@pytest.mark.parametrize("shift", [3, -3])
def test_offset_sign(shift):
    vd = ramp()
    fit = err_max_lsb(quantised_codes(vd + shift * LSB), vd)
    assert fit.offset == pytest.approx(shift, abs=0.25)
    assert fit.gain == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("where", [0, SAMPLES // 2, SAMPLES - 1])
def test_one_bad_sample(where):
    vd = ramp()
    codes = quantised_codes(vd)
    codes[where] += 4
    fit = err_max_lsb(codes, vd)
    assert 2.5 < fit.err_max_lsb < 4.5


def test_wrong_rail_not_hidden():
    vd = ramp()
    codes = quantised_codes(vd)
    codes[7] = CODE_MAX
    fit = err_max_lsb(codes, vd)
    assert fit.fitted == SAMPLES - 1
    assert fit.err_max_lsb > 400


def test_overrange_clips_quietly():
    vd = np.linspace(-1.7, 1.7, SAMPLES)
    fit = err_max_lsb(quantised_codes(vd), vd)
    assert fit.fitted == SAMPLES - 2
    assert fit.err_max_lsb <= 0.6


# ---------------------------------------------------------------------------
# Sampling delay
# ---------------------------------------------------------------------------
def test_delayed_sine_measured_instant():
    time, vd, gate, clock = delayed_run()
    instants = crossings(time, gate, VDD / 2, "falling")
    assert instants == pytest.approx(clock + DELAY, abs=1e-12)
    codes = quantised_codes(AMPLITUDE * np.sin(2 * np.pi * FS / SAMPLES * (clock + DELAY)))
    at_instant = err_max_lsb(codes, value_at(time, vd, instants))
    at_edge = err_max_lsb(codes, value_at(time, vd, clock))
    assert at_instant.err_max_lsb < 0.5
    assert at_edge.err_max_lsb > 2


def test_delayed_sine_rising_gate_differs():
    time, vd, gate, clock = delayed_run()
    instants = crossings(time, gate, VDD / 2, "rising")
    assert instants == pytest.approx(clock + 25e-9 + 100e-12, abs=1e-12)
    codes = quantised_codes(AMPLITUDE * np.sin(2 * np.pi * FS / SAMPLES * (clock + DELAY)))
    assert err_max_lsb(codes, value_at(time, vd, instants)).err_max_lsb > 2


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------
def test_truncated():
    vd = ramp()
    with pytest.raises(MeasurementError, match="15 codes but 16"):
        err_max_lsb(quantised_codes(vd)[:-1], vd)


def test_too_few_unclipped():
    vd = np.array([-2, -2, 2, 2, 0.1, 0.2, 0.3])
    with pytest.raises(MeasurementError, match="3 unclipped"):
        err_max_lsb(quantised_codes(vd), vd)


def test_garbled():
    vd = ramp()
    codes = quantised_codes(vd)
    bad = vd.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        err_max_lsb(codes, bad)
    with pytest.raises(MeasurementError, match="outside"):
        err_max_lsb(codes + 1100, vd)
    with pytest.raises(MeasurementError, match="span"):
        err_max_lsb(np.full(SAMPLES, 600), np.full(SAMPLES, 0.3))


def test_value_outside_record():
    time, vd, _, clock = delayed_run()
    with pytest.raises(MeasurementError, match="outside the record"):
        value_at(time, vd, clock - 10e-9)
