# ============================================================================
# test_model.py   behavioural converter and its block figures
# ============================================================================
from dataclasses import replace

import numpy as np
import pytest

from lizard_tick import LSB, MeasurementError, sndr_db
from lizard_tick.blocks import comparator_figures, controller_delays, printed, timing_figures
from lizard_tick.dac import WEIGHTS
from lizard_tick.model import (Parameters, code_density, convert, dac_state, ideal_parameters, sampled,
                               threshold, trial_code)
from lizard_tick.weights import dnl, thresholds

SAMPLES   = 4096
CYCLES    = 2047
AMPLITUDE = 1.6 * 10 ** (-0.5 / 20)
UNIT      = 2.65e-15


def sine(phase=0.3):
    angle = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + phase
    return AMPLITUDE * np.sin(angle), AMPLITUDE * 2 * np.pi * CYCLES / SAMPLES * 10e6 * np.cos(angle)


def ramp(hits=64, span=1.02):
    return np.linspace(-span, span, 1024 * hits) * 512 * LSB


# ---------------------------------------------------------------------------
# Ideal converter
# ---------------------------------------------------------------------------
def test_ideal_sndr_is_quantisation():
    theory = 6.02 * 10 + 1.76 - 0.5
    codes = convert(ideal_parameters(), *sine()).codes
    assert sndr_db(codes, SAMPLES, CYCLES) == pytest.approx(theory, abs=0.5)


def test_ideal_codes_are_floor():
    vd = ramp(hits=4) + 0.37 * LSB / 4
    expected = np.clip(np.floor(vd / LSB) + 512, 0, 1023)
    assert (convert(ideal_parameters(), vd).codes == expected).all()


def test_switching_matches_weights_thresholds():
    weights_p = WEIGHTS * UNIT * (1 + 0.01 * np.sin(np.arange(10)))
    weights_n = WEIGHTS * UNIT * (1 - 0.007 * np.cos(np.arange(10)))
    for code in (0, 1, 341, 512, 682, 1023):
        for decision in range(1, 11):
            high_p, high_n = dac_state(code, decision)
            level = threshold(weights_p, weights_n, high_p, high_n)
            assert level == pytest.approx(thresholds(weights_p, weights_n, code)[decision - 1], abs=1e-9)


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------
def test_missing_unit_on_bot8_gives_the_weights_dnl():
    weights = WEIGHTS.astype(float) * UNIT
    short = weights.copy()
    short[1] -= UNIT
    parameters = replace(ideal_parameters(), weights_p=short)
    predicted = dnl(short, weights)
    measured, _, missing = code_density(convert(parameters, ramp(hits=256)).codes)
    assert measured == pytest.approx(predicted, abs=0.03)
    assert np.abs(measured).max() == pytest.approx(np.abs(predicted).max(), abs=0.02)
    assert missing == int((predicted < -0.99).sum())


def test_dnl_worst_in_both_orders():
    # a unit too many on the p side gives the same worst as one too few on n
    weights = WEIGHTS.astype(float) * UNIT
    heavy = weights.copy()
    heavy[1] += UNIT
    light = weights.copy()
    light[1] -= UNIT
    first = code_density(convert(replace(ideal_parameters(), weights_p=heavy), ramp(hits=256)).codes)[0]
    second = code_density(convert(replace(ideal_parameters(), weights_n=light), ramp(hits=256)).codes)[0]
    assert np.abs(first).max() > 0.3
    assert np.abs(first).max() == pytest.approx(np.abs(second).max(), abs=0.03)


# ---------------------------------------------------------------------------
# Comparator offset and noise
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("shift", [3, -2])
def test_offset_of_k_lsb_shifts_every_code_by_k(shift):
    base = replace(ideal_parameters(), attenuation=0.86)
    vd = np.linspace(-0.9, 0.9, 5000) * 512 * LSB + 0.3 * LSB
    reference = convert(base, vd).codes
    moved = convert(replace(base, offset=-shift * base.attenuation * LSB), vd).codes
    assert (moved - reference == shift).all()


def test_comparator_noise_lowers_sndr_by_the_power_sum():
    sigma = 1e-3
    parameters = replace(ideal_parameters(noise=True), comparator_noise=sigma * 0.86, attenuation=0.86,
                         temperature=-273.15)
    codes = convert(parameters, *sine(), rng=np.random.default_rng(5)).codes
    signal = AMPLITUDE ** 2 / 2
    predicted = 10 * np.log10(signal / (LSB ** 2 / 12 + sigma ** 2))
    assert sndr_db(codes, SAMPLES, CYCLES) == pytest.approx(predicted, abs=0.4)


def test_noise_off_draws_nothing():
    parameters = replace(ideal_parameters(noise=False), comparator_noise=5e-3)
    vd, slope = sine()
    assert (convert(parameters, vd, slope).codes == convert(ideal_parameters(), vd, slope).codes).all()


def test_noise_on_needs_a_generator():
    with pytest.raises(MeasurementError):
        convert(ideal_parameters(noise=True), *sine())


# ---------------------------------------------------------------------------
# Sampler
# ---------------------------------------------------------------------------
def test_sampled_error_is_odd_and_lag_delays():
    parameters = replace(ideal_parameters(), transfer_levels=np.array([0.5, 1.5]),
                         transfer_errors=np.array([2e-3, 1e-3]), lag=np.array([0.1e-9, 0.0]))
    levels = np.array([-1.5, -0.5, -0.25, 0.0, 0.25, 0.5, 1.5])
    held = sampled(parameters, levels, 0.0) - levels
    assert held == pytest.approx([-1e-3, -2e-3, -1e-3, 0.0, 1e-3, 2e-3, 1e-3])
    rising = sampled(parameters, 0.0, 50e6)
    assert rising == pytest.approx(-5e-3)


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------
def test_conversion_past_its_window_sets_late():
    vd = np.array([0.4, -0.77, 1.1]) + 0.3 * LSB
    full = convert(ideal_parameters(), vd)
    assert not full.late.any()
    # first clkc at 4 ns, then 0.3 + 3 ns a decision: five decisions by 20 ns
    cut = convert(replace(ideal_parameters(), window=20e-9), vd)
    assert cut.late.all()
    for code, expected in zip(cut.codes, full.codes):
        assert code == (expected >> 5 << 5) | (1 << 4)


def test_trial_code_is_the_sar_register():
    assert trial_code(0b1011001110, 0) == 0b1000000000
    assert trial_code(0b1011001110, 3) == 0b1011000000
    assert trial_code(0b1011001110, 9) == 0b1011001111
    assert trial_code(0b1011001110, 10) == 0b1011001110


def test_small_overdrive_takes_longer():
    parameters = replace(ideal_parameters(), decide_slope=25e-12)
    near = convert(parameters, np.array([0.01 * LSB])).times[0]
    far = convert(parameters, np.array([0.49 * LSB])).times[0]
    assert near > far


# ---------------------------------------------------------------------------
# Parameters and block figures
# ---------------------------------------------------------------------------
def test_garbled_parameters_fail():
    with pytest.raises(MeasurementError):
        replace(ideal_parameters(), attenuation=float("nan"))
    with pytest.raises(MeasurementError):
        replace(ideal_parameters(), weights_p=WEIGHTS[:9] * UNIT)
    with pytest.raises(MeasurementError):
        replace(ideal_parameters(), transfer_levels=np.array([1.0, 0.5]))
    with pytest.raises(TypeError):
        Parameters(weights_p=WEIGHTS * UNIT)


def test_printed_value_missing_repeated_or_garbled_fails():
    assert printed("t_wait = 1.5e-09\n", "t_wait") == pytest.approx(1.5e-9)
    assert printed("v(topp) = 8.5e-01,-6.8e-05\n", "v(topp)") == pytest.approx(complex(0.85, -6.8e-5))
    for output in ("", "t_wait = 1.5e-09\nt_wait = 1.6e-09\n", "t_wait = nan\n", "t_wait = 1.5e-0x9\n"):
        with pytest.raises(MeasurementError):
            printed(output, "t_wait")


def test_timing_figures_need_every_figure():
    good = "t_first = 1.5e-09\nt_wait = 1.5e-09\nt_chain = 9e-10\n"
    assert timing_figures(good)["t_chain"] == pytest.approx(0.9e-9)
    with pytest.raises(MeasurementError):
        timing_figures("t_first = 1.5e-09\nt_wait = 1.5e-09\n")
    with pytest.raises(MeasurementError):
        timing_figures("t_first = 1.5e-09\nt_wait = -1.5e-09\nt_chain = 9e-10\n")


def comparator_output(signs, extra=""):
    inputs = [-0.05, 0.05, 0.0, 0.025, 0.0125, 0.00625, 0.009375, 0.0109375]
    times = [2.6e-10, 2.7e-10, 3.4e-10, 3.1e-10, 3.5e-10, 3.9e-10, 3.7e-10, 3.8e-10]
    lines = [f"step {index} input {value} decision {sign} decide {time}"
             for index, (value, sign, time) in enumerate(zip(inputs, signs, times))]
    return "\n".join(lines) + "\noffset_v = 1.0e-02\nt_int = 1.75e-10\nnoise_v = 3.3e-04\n" + extra


def test_comparator_figures_and_a_bracket_that_fails():
    figures = comparator_figures(comparator_output([-1.8, 1.8, -1.8, 1.8, 1.8, -1.8, -1.8, -1.8]))
    assert figures["offset"] == pytest.approx(0.01)
    assert figures["comparator_noise"] == pytest.approx(3.3e-4)
    with pytest.raises(MeasurementError):
        comparator_figures(comparator_output([1.8, 1.8, -1.8, 1.8, 1.8, -1.8, -1.8, -1.8]))
    with pytest.raises(MeasurementError):
        comparator_figures(comparator_output([-1.8, 1.8, -1.8]))
    with pytest.raises(MeasurementError):
        comparator_figures(comparator_output([-1.8, 1.8, -1.8, 1.8, 1.8, -1.8, -1.8, -1.8]).replace(
            "noise_v = 3.3e-04", "noise_v = garbled"))


def test_controller_delays_of_a_corner_that_is_not_there():
    with pytest.raises(MeasurementError):
        controller_delays(7)


def test_code_density_of_a_short_ramp_fails():
    with pytest.raises(MeasurementError):
        code_density(np.arange(1024))
