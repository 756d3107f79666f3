"""Tone amplitude tests."""

import numpy as np
import pytest

from fukuro.records import MeasurementError
from fukuro.spectrum import tone_amplitude, tone_over_trend, tones_over_trend


def uneven_time(stop, shortest, longest, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / shortest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


TONES = [
    (2.44e9, 0.3, 0.4),
    (2.438e9, 1.1, -1.0),
    (2e6, 0.05, 1.2),
]


def test_tone_sum_amplitudes_and_phases_within_half_percent():
    time = uneven_time(520e-9, 1e-12, 10e-12)
    signal = 0.7 + sum(size * np.cos(2 * np.pi * frequency * time + phase) for frequency, size, phase in TONES)
    for frequency, size, phase in TONES:
        measured = tone_amplitude(time, signal, frequency, 10e-9, 500e-9)
        expected = size * np.exp(1j * phase)
        assert abs(measured - expected) < 0.005 * size, (frequency, measured, expected)


def test_sine_has_phase_minus_ninety_degrees():
    time = uneven_time(1.1e-6, 0.5e-9, 3e-9)
    measured = tone_amplitude(time, 0.2 * np.sin(2 * np.pi * 2e6 * time), 2e6, 0.0, 500e-9)
    assert measured == pytest.approx(-0.2j, abs=1e-4)


def test_window_drops_the_tail_past_whole_periods():
    time = uneven_time(1.4e-6, 0.5e-9, 3e-9)
    signal = 0.3 * np.cos(2 * np.pi * 2e6 * time) + 0.1 * np.cos(2 * np.pi * 4e6 * time)
    signal[time > 1.05e-6] = 5.0
    measured = tone_amplitude(time, signal, 2e6, 0.0, 500e-9)
    assert measured == pytest.approx(0.3, abs=1e-4)


def test_window_of_one_period_ignores_the_next():
    time = uneven_time(1.2e-6, 0.5e-9, 3e-9)
    signal = np.where(time < 0.5e-6, 0.3, 0.6) * np.cos(2 * np.pi * 2e6 * time)
    assert tone_amplitude(time, signal, 2e6, 0.0, 500e-9, periods=1) == pytest.approx(0.3, abs=1e-3)
    assert tone_amplitude(time, signal, 2e6, 0.5e-6, 500e-9, periods=1) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(MeasurementError, match="holds 2 of the 3 window periods"):
        tone_amplitude(time, signal, 2e6, 0.0, 500e-9, periods=3)


def test_window_shorter_than_one_period_fails():
    time = uneven_time(400e-9, 2e-9, 9e-9)
    signal = np.cos(2 * np.pi * 2e6 * time)
    with pytest.raises(MeasurementError, match="shorter than one window period"):
        tone_amplitude(time, signal, 2e6, 0.0, 500e-9)


def test_window_starting_late_leaves_too_little_record():
    time = uneven_time(900e-9, 2e-9, 9e-9)
    signal = np.cos(2 * np.pi * 2e6 * time)
    assert abs(tone_amplitude(time, signal, 2e6, 300e-9, 500e-9)) == pytest.approx(1, abs=1e-3)
    with pytest.raises(MeasurementError, match="shorter"):
        tone_amplitude(time, signal, 2e6, 450e-9, 500e-9)


def test_window_start_before_record_fails():
    time = uneven_time(1.2e-6, 2e-9, 9e-9) + 100e-9
    with pytest.raises(MeasurementError, match="before the record"):
        tone_amplitude(time, np.cos(2 * np.pi * 2e6 * time), 2e6, 0.0, 500e-9)


def test_window_without_whole_tone_periods_fails():
    time = uneven_time(1.2e-6, 2e-9, 9e-9)
    with pytest.raises(MeasurementError, match="not a whole number"):
        tone_amplitude(time, np.cos(2 * np.pi * 3e6 * time), 3e6, 0.0, 500e-9)


def test_time_running_backwards_fails():
    time = uneven_time(1.2e-6, 2e-9, 9e-9)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasurementError, match="backwards"):
        tone_amplitude(time, np.cos(2 * np.pi * 2e6 * time), 2e6, 0.0, 500e-9)


def test_nan_in_record_fails():
    time = uneven_time(1.2e-6, 2e-9, 9e-9)
    signal = np.cos(2 * np.pi * 2e6 * time)
    signal[20] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        tone_amplitude(time, signal, 2e6, 0.0, 500e-9)


def test_tone_over_decaying_offset_within_tenth_percent():
    # A 65 mV tone on a 36 mV offset that decays with 1.25 us, as at the VGA output
    # after the LO starts; the plain DFT reads it 3.8% high over this window
    time = uneven_time(1.5e-6, 0.5e-9, 3e-9)
    signal = 0.065 * np.sin(2 * np.pi * 2e6 * time + 0.3) + 0.036 * np.exp(-time / 1.25e-6)
    measured = tone_over_trend(time, signal, 2e6, 0.5e-6, 500e-9, periods=1)
    assert abs(measured - 0.065 * np.exp(1j * (0.3 - np.pi / 2))) < 0.001 * 0.065
    plain = abs(tone_amplitude(time, signal, 2e6, 0.5e-6, 500e-9, periods=1))
    assert plain > 1.03 * 0.065


def test_tone_over_trend_phase_both_ways():
    time = uneven_time(520e-9, 0.5e-9, 3e-9)
    for phase in (0.4, -2.0):
        signal = 0.2 * np.cos(2 * np.pi * 2e6 * time + phase) + 0.1 + 3e4 * time
        measured = tone_over_trend(time, signal, 2e6, 10e-9, 500e-9)
        assert abs(measured - 0.2 * np.exp(1j * phase)) < 1e-3 * 0.2


def test_tone_over_trend_refuses_bad_order_and_part_period():
    time = uneven_time(520e-9, 0.5e-9, 3e-9)
    signal = np.cos(2 * np.pi * 2e6 * time)
    with pytest.raises(MeasurementError, match="trend order"):
        tone_over_trend(time, signal, 2e6, 0.0, 500e-9, order=5)
    with pytest.raises(MeasurementError, match="not a whole number"):
        tone_over_trend(time, signal, 2e6, 0.0, 450e-9)
    with pytest.raises(MeasurementError, match="shorter than one window period"):
        tone_over_trend(time, signal, 2e6, 100e-9, 500e-9)


def test_tones_over_trend_find_a_small_product_beside_two_tones():
    # Two tones at 5 and 8 MHz and their product at 2 MHz, 70 dB down, on a trend that
    # moves by twice the product over the window
    time = uneven_time(2.02e-6, 0.2e-9, 1e-9)
    signal = (
        0.2 * np.cos(2 * np.pi * 5e6 * time + 0.4)
        + 0.15 * np.cos(2 * np.pi * 8e6 * time - 1.0)
        + 6e-5 * np.cos(2 * np.pi * 2e6 * time + 2.5)
        + 1e-4 * ((time - 1e-6) / 1e-6) ** 2
    )
    tone_a, tone_b, product = tones_over_trend(time, signal, [5e6, 8e6, 2e6], 1e-6, 1e-6)
    assert abs(tone_a - 0.2 * np.exp(0.4j)) < 1e-3 * 0.2
    assert abs(tone_b - 0.15 * np.exp(-1.0j)) < 1e-3 * 0.15
    assert abs(product - 6e-5 * np.exp(2.5j)) < 0.01 * 6e-5
    plain = tone_amplitude(time, signal, 2e6, 1e-6, 1e-6)
    assert abs(plain - 6e-5 * np.exp(2.5j)) > 0.1 * 6e-5


def test_tones_over_trend_refuses_repeats_and_part_periods():
    time = uneven_time(1.1e-6, 0.5e-9, 3e-9)
    signal = np.cos(2 * np.pi * 5e6 * time)
    with pytest.raises(MeasurementError, match="missing or repeated"):
        tones_over_trend(time, signal, [5e6, 5e6], 0.0, 1e-6)
    with pytest.raises(MeasurementError, match="missing or repeated"):
        tones_over_trend(time, signal, [], 0.0, 1e-6)
    with pytest.raises(MeasurementError, match="not a whole number"):
        tones_over_trend(time, signal, [5e6, 2.5e5], 0.0, 1e-6)
