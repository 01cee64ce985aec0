# ============================================================================
# test_spectrum.py   SNDR, missing bits and code reading cases
# ============================================================================
import numpy as np
import pytest

from lizard_tick import (BITS, MeasurementError, missing_bits, quantised_codes,
                         read_codes, sndr_db, spectrum_dbfs)
from lizard_tick.plots import plot_spectrum

SAMPLES   = 64
CYCLES    = 13
FS        = 10e6
VDD       = 1.8
AMPLITUDE = 1.6 * 10 ** (-0.5 / 20)          # -0.5 dBFS, differential peak


def sine(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE, phase=0.3):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)


def fitted_sndr_db(record, samples, cycles):
    """SNDR from a least-squares sine fit at the known frequency."""
    angle = 2 * np.pi * cycles * np.arange(samples) / samples
    design = np.column_stack([np.sin(angle), np.cos(angle), np.ones(samples)])
    weights, *_ = np.linalg.lstsq(design, record, rcond=None)
    residual = record - design @ weights
    return 10 * np.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / np.mean(residual ** 2))


def bit_waves(codes, period=100e-9, edge=200e-12):
    """Ten bit waveforms holding each code for one period, with ramps."""
    time = [0.0]
    levels = [[VDD * ((codes[0] >> (BITS - 1 - bit)) & 1)] for bit in range(BITS)]
    for index, code in enumerate(codes):
        start = index * period
        time += [start + edge, start + period]
        for bit in range(BITS):
            level = VDD * ((code >> (BITS - 1 - bit)) & 1)
            levels[bit] += [level, level]
    strobes = (np.arange(len(codes)) + 0.5) * period
    return np.array(time), [np.array(wave) for wave in levels], strobes


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_tones_known_answer():
    n = np.arange(SAMPLES)
    signal = 500 * np.sin(2 * np.pi * CYCLES * n / SAMPLES + 0.4)
    spur = 0.5 * np.cos(2 * np.pi * 5 * n / SAMPLES)
    harmonic = 0.2 * np.sin(2 * np.pi * 2 * CYCLES * n / SAMPLES)
    nyquist = 0.1 * np.cos(np.pi * n)
    record = 511.5 + signal + spur + harmonic + nyquist
    expected = 10 * np.log10((500 ** 2 / 2) / (0.5 ** 2 / 2 + 0.2 ** 2 / 2 + 0.1 ** 2))
    assert sndr_db(record, SAMPLES, CYCLES) == pytest.approx(expected, abs=0.01)


def test_quantised_sine_long_record():
    samples, cycles = 4096, 1237
    codes = quantised_codes(sine(samples, cycles))
    assert sndr_db(codes, samples, cycles) == pytest.approx(6.02 * BITS + 1.76 - 0.5, abs=0.5)


@pytest.mark.parametrize("phase", [0.0, 0.3, 0.7, 1.0, 1.3])
def test_quantised_sine_agrees_with_sine_fit(phase):
    codes = quantised_codes(sine(phase=phase))
    expected = fitted_sndr_db(codes.astype(float), SAMPLES, CYCLES)
    assert sndr_db(codes, SAMPLES, CYCLES) == pytest.approx(expected, abs=0.01)


def test_gain_does_not_move_sndr():
    record = sine() + 1e-3 * np.cos(2 * np.pi * 7 * np.arange(SAMPLES) / SAMPLES)
    assert sndr_db(2 * record, SAMPLES, CYCLES) == pytest.approx(
        sndr_db(record, SAMPLES, CYCLES), abs=1e-9)


def test_dbfs_levels():
    frequency, level = spectrum_dbfs(512 + 512 * sine(amplitude=1.0), SAMPLES, CYCLES, FS)
    assert frequency[CYCLES] == pytest.approx(CYCLES * FS / SAMPLES)
    assert level[CYCLES] == pytest.approx(0, abs=1e-9)
    frequency, level = spectrum_dbfs(quantised_codes(sine()), SAMPLES, CYCLES, FS)
    assert level[CYCLES] == pytest.approx(-0.5, abs=0.05)


# ---------------------------------------------------------------------------
# Codes from bit waveforms
# ---------------------------------------------------------------------------
def test_read_codes_record():
    codes = quantised_codes(sine())
    time, bits, strobes = bit_waves(codes)
    read = read_codes(time, bits, strobes, VDD)
    assert np.array_equal(read, codes)
    assert sndr_db(read, SAMPLES, CYCLES) > 58
    assert missing_bits(read) == 0


@pytest.mark.parametrize("first, second", [(0, 9), (4, 5), (1, 2)])
def test_swapped_bits_caught(first, second):
    codes = quantised_codes(sine())
    time, bits, strobes = bit_waves(codes)
    bits[first], bits[second] = bits[second], bits[first]
    swapped = read_codes(time, bits, strobes, VDD)
    assert sndr_db(swapped, SAMPLES, CYCLES) < sndr_db(codes, SAMPLES, CYCLES) - 10


def test_bit_between_rails():
    codes = quantised_codes(sine())
    time, bits, strobes = bit_waves(codes)
    bits[3] = bits[3].copy()
    bits[3][1:3] = 0.9
    with pytest.raises(MeasurementError, match="b4 .* between the rails"):
        read_codes(time, bits, strobes, VDD)


def test_strobe_on_edge():
    codes = np.array([0, 1023, 0, 1023])
    time, bits, _ = bit_waves(codes)
    with pytest.raises(MeasurementError, match="between the rails"):
        read_codes(time, bits, [100e-9 + 100e-12], VDD)


def test_read_codes_garbled():
    codes = quantised_codes(sine())
    time, bits, strobes = bit_waves(codes)
    with pytest.raises(MeasurementError, match="9 bit waveforms"):
        read_codes(time, bits[:9], strobes, VDD)
    with pytest.raises(MeasurementError, match="outside the record"):
        read_codes(time, bits, strobes + 100e-9, VDD)
    with pytest.raises(MeasurementError, match="points"):
        read_codes(time, [bit[:-1] for bit in bits], strobes, VDD)


# ---------------------------------------------------------------------------
# Missing bits
# ---------------------------------------------------------------------------
def test_missing_bits_counted():
    codes = quantised_codes(sine())
    assert missing_bits(codes) == 0
    assert missing_bits(codes & ~1) == 1
    assert missing_bits(codes | 512) == 1
    assert missing_bits((codes & ~0b110000) | 0b100000) == 2
    assert missing_bits(np.full(SAMPLES, 517)) == 10


def test_missing_bits_garbled():
    with pytest.raises(MeasurementError, match="outside"):
        missing_bits([0, 1024])
    with pytest.raises(MeasurementError, match="integers"):
        missing_bits([1.5, 3])
    with pytest.raises(MeasurementError, match="non-empty"):
        missing_bits([])


# ---------------------------------------------------------------------------
# Record that cannot give an SNDR
# ---------------------------------------------------------------------------
def test_truncated_record():
    codes = quantised_codes(sine())
    with pytest.raises(MeasurementError, match="63 samples, expected 64"):
        sndr_db(codes[:-1], SAMPLES, CYCLES)


@pytest.mark.parametrize("cycles", [16, 0, 32, 40])
def test_not_coherent(cycles):
    with pytest.raises(MeasurementError, match="not coherent"):
        sndr_db(quantised_codes(sine()), SAMPLES, cycles)


def test_garbled_record():
    record = sine()
    record[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        sndr_db(record, SAMPLES, CYCLES)
    with pytest.raises(MeasurementError, match="constant"):
        sndr_db(np.full(SAMPLES, 512.0), SAMPLES, CYCLES)


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------
def test_plot_written(tmp_path):
    path = plot_spectrum(tmp_path / "spectrum.png", quantised_codes(sine()), SAMPLES, CYCLES, FS)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_bad_path(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_spectrum(tmp_path / "absent" / "spectrum.png", quantised_codes(sine()),
                      SAMPLES, CYCLES, FS)
