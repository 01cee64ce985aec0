# ============================================================================
# test_timing.py   crossings and conversion time cases
# ============================================================================
import numpy as np
import pytest

from lizard_tick import MeasurementError, conversion_times, crossings

VDD    = 1.8
PERIOD = 100e-9
TRACK  = 25e-9                         # SAMPLE high at the start of each period
EDGE   = 200e-12


def pulse_train(starts, width, stop):
    """Piecewise-linear logic wave, high from each start for width, with ramps."""
    time, level = [0.0], [0.0]
    for start in starts:
        time += [start, start + EDGE, start + width, start + width + EDGE]
        level += [0.0, VDD, VDD, 0.0]
    time.append(stop)
    level.append(0.0)
    return np.array(time), np.array(level)


def run(conversion_ns):
    """SAMPLE and done waves for conversions of the given lengths."""
    count = len(conversion_ns)
    stop = count * PERIOD
    rises = np.arange(count) * PERIOD + 1e-9
    time, sample = pulse_train(rises, TRACK, stop)
    falls = rises + TRACK + EDGE / 2
    dones = falls + np.array(conversion_ns) * 1e-9 - EDGE / 2
    done_time, done = pulse_train(dones, 5e-9, stop)
    return time, sample, done_time, done


def measure(conversion_ns, sample_direction="falling", done_direction="rising"):
    time, sample, done_time, done = run(conversion_ns)
    sampling = crossings(time, sample, VDD / 2, sample_direction)
    finished = crossings(done_time, done, VDD / 2, done_direction)
    return conversion_times(sampling, finished)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
def test_crossings_ramp():
    time = np.array([0, 1, 2, 3, 4.0])
    wave = np.array([0, 1, 2, 1, 0.0])
    assert crossings(time, wave, 0.5, "rising") == pytest.approx([0.5])
    assert crossings(time, wave, 0.5, "falling") == pytest.approx([3.5])
    assert crossings(time, wave, 1.5, "rising") == pytest.approx([1.5])


def test_crossings_sine():
    time = np.linspace(0, 3e-6, 30001)
    wave = np.sin(2 * np.pi * 1e6 * time)
    assert crossings(time, wave, 0.5, "rising") == pytest.approx(
        (np.arange(3) + 1 / 12) * 1e-6, abs=1e-12)
    assert crossings(time, wave, 0.5, "falling") == pytest.approx(
        (np.arange(3) + 5 / 12) * 1e-6, abs=1e-12)


def test_crossings_garbled():
    time = np.array([0, 1, 2, 3.0])
    with pytest.raises(MeasurementError, match="rising or falling"):
        crossings(time, time, 1, "rise")
    with pytest.raises(MeasurementError, match="points"):
        crossings(time, time[:-1], 1, "rising")
    with pytest.raises(MeasurementError, match="NaN"):
        crossings(time, [0, np.nan, 1, 2], 1, "rising")
    with pytest.raises(MeasurementError, match="increasing"):
        crossings([0, 1, 1, 2], time, 1, "rising")


# ---------------------------------------------------------------------------
# Conversion times
# ---------------------------------------------------------------------------
def test_known_times():
    expected = [31.0, 40.5, 35.0, 52.25]
    result = measure(expected)
    assert result.times * 1e9 == pytest.approx(expected, abs=1e-3)
    assert result.worst * 1e9 == pytest.approx(52.25, abs=1e-3)


@pytest.mark.parametrize("conversion_ns", [[60.0, 31.0, 33.0, 32.0], [31.0, 33.0, 32.0, 60.0]])
def test_worst_either_end(conversion_ns):
    assert measure(conversion_ns).worst * 1e9 == pytest.approx(60.0, abs=1e-3)


def test_swapped_sampling_edge_differs():
    expected = [31.0, 40.5, 35.0, 52.25]
    right = measure(expected)
    wrong = measure(expected, sample_direction="rising")
    assert wrong.times - right.times == pytest.approx(np.full(4, TRACK), abs=1e-12)


def test_swapped_done_edge_differs():
    expected = [31.0, 40.5, 35.0, 52.25]
    wrong = measure(expected, done_direction="falling")
    assert wrong.times * 1e9 == pytest.approx(np.array(expected) + 5, abs=1e-3)


def test_missing_done():
    with pytest.raises(MeasurementError, match="2.5e-08 s has no done"):
        conversion_times([25e-9, 125e-9], [155e-9])
    with pytest.raises(MeasurementError, match="1.25e-07 s has no done"):
        conversion_times([25e-9, 125e-9], [55e-9])


def test_done_without_sampling_edge():
    with pytest.raises(MeasurementError, match="has no sampling edge"):
        conversion_times([25e-9, 125e-9], [10e-9, 55e-9, 155e-9])


def test_second_done():
    with pytest.raises(MeasurementError, match="several dones"):
        conversion_times([25e-9, 125e-9], [55e-9, 60e-9, 155e-9])


def test_end_of_window():
    result = conversion_times([25e-9, 125e-9], [55e-9, 160e-9, 255e-9], end=225e-9)
    assert result.times * 1e9 == pytest.approx([30, 35])
    with pytest.raises(MeasurementError, match="end must follow"):
        conversion_times([25e-9, 125e-9], [55e-9, 160e-9], end=100e-9)


def test_truncated_record():
    time, sample, done_time, done = run([31.0, 40.5, 35.0, 52.25])
    cut = done_time < 3 * PERIOD + TRACK + 40e-9
    sampling = crossings(time, sample, VDD / 2, "falling")
    finished = crossings(done_time[cut], done[cut], VDD / 2, "rising")
    with pytest.raises(MeasurementError, match="has no done"):
        conversion_times(sampling, finished)


def test_garbled_edges():
    with pytest.raises(MeasurementError, match="no sampling edge"):
        conversion_times([], [55e-9])
    with pytest.raises(MeasurementError, match="increase"):
        conversion_times([125e-9, 25e-9], [55e-9, 155e-9])
    with pytest.raises(MeasurementError, match="finite"):
        conversion_times([25e-9, np.nan], [55e-9, 155e-9])


# ---------------------------------------------------------------------------
# Conversions cut short by the next sampling edge
# ---------------------------------------------------------------------------
def test_cut_conversion_raises_by_default():
    time, sample, done_time, done = run([30, 40, 35])
    sampling = crossings(time, sample, VDD / 2, "falling")
    dones = crossings(done_time, done, VDD / 2, "rising")
    with pytest.raises(MeasurementError):
        conversion_times(sampling, np.delete(dones, 1))


def test_cut_conversion_is_nan_when_allowed():
    time, sample, done_time, done = run([30, 40, 35])
    sampling = crossings(time, sample, VDD / 2, "falling")
    dones = crossings(done_time, done, VDD / 2, "rising")
    result = conversion_times(sampling, np.delete(dones, 1), cut_ok=True)
    assert np.isnan(result.times[1]) and np.isnan(result.worst)
    assert result.times[[0, 2]] == pytest.approx([30e-9, 35e-9], abs=1e-12)
