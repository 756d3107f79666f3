"""Third-order intercept tests."""

import math

import numpy as np
import pytest

from fukuro.intercept import (
    amplitude_to_dbm,
    cubic_intercept,
    dbm_to_amplitude,
    intercept_amplitude,
    third_order_products,
    two_tone_coefficient,
)
from fukuro.records import MeasurementError

# Tones and products over a 1 us record
F_A = 5e6
F_B = 8e6
F_LOW = 2e6
F_HIGH = 11e6
RECORD = 1e-6
POINTS = 1000

A1 = 4.0
A3 = -0.1


def lines(amplitude_a, amplitude_b):
    """Return the output line amplitudes of y = A1 x + A3 x^3 driven by two tones."""
    time = np.arange(POINTS) * RECORD / POINTS
    x = amplitude_a * np.cos(2 * np.pi * F_A * time) + amplitude_b * np.cos(2 * np.pi * F_B * time)
    spectrum = 2 * np.abs(np.fft.rfft(A1 * x + A3 * x**3)) / POINTS
    return {frequency: spectrum[round(frequency * RECORD)] for frequency in (F_A, F_B, F_LOW, F_HIGH)}


def test_products_are_sorted():
    assert third_order_products(F_B, F_A) == (F_LOW, F_HIGH)
    assert third_order_products(F_A, F_B) == (F_LOW, F_HIGH)


@pytest.mark.parametrize("f_a, f_b", [(5e6, 5e6), (0.0, 8e6), (-5e6, 8e6), (1e6, 3e6)])
def test_bad_tones_fail(f_a, f_b):
    with pytest.raises(MeasurementError):
        third_order_products(f_a, f_b)


def test_cubic_gives_3_to_1_slope_and_its_intercept():
    inputs = np.array([0.01, 0.02, 0.04])
    products = np.array([lines(amplitude, amplitude)[F_LOW] for amplitude in inputs])
    slope = np.polyfit(np.log(inputs), np.log(products), 1)[0]
    assert slope == pytest.approx(3.0, abs=1e-6)

    expected = math.sqrt(4 / (3 * abs(A3 / A1)))
    assert cubic_intercept(A1, A3) == pytest.approx(expected)
    assert intercept_amplitude(inputs, products, A1) == pytest.approx(expected, rel=0.01)


def test_coefficient_is_recovered_with_tones_in_either_order():
    # Unequal tones, so that a swapped doubled tone is off by 2
    found = lines(0.01, 0.02)
    expected = abs(A3) / A1**3
    low = two_tone_coefficient(F_A, found[F_A], F_B, found[F_B], F_LOW, found[F_LOW])
    swapped = two_tone_coefficient(F_B, found[F_B], F_A, found[F_A], F_LOW, found[F_LOW])
    high = two_tone_coefficient(F_B, found[F_B], F_A, found[F_A], F_HIGH, found[F_HIGH])
    assert low == pytest.approx(expected, rel=0.01)
    assert swapped == low
    assert high == pytest.approx(expected, rel=0.01)


def test_frequency_that_is_no_product_fails():
    with pytest.raises(MeasurementError, match="not a third-order product"):
        two_tone_coefficient(F_A, 0.04, F_B, 0.04, 3e6, 1e-6)


@pytest.mark.parametrize("amplitude", [0.0, -0.04, math.nan, math.inf])
def test_bad_tone_amplitude_fails(amplitude):
    with pytest.raises(MeasurementError):
        two_tone_coefficient(F_A, amplitude, F_B, 0.04, F_LOW, 1e-6)


def test_slope_of_2_fails():
    inputs = [0.01, 0.02, 0.04]
    products = [1e-4 * (amplitude / 0.01) ** 2 for amplitude in inputs]
    with pytest.raises(MeasurementError, match="slope 2, not 3"):
        intercept_amplitude(inputs, products, 1.0)


@pytest.mark.parametrize(
    "inputs, products, gain",
    [
        ([], [], 1.0),
        ([0.01, 0.02], [1e-6], 1.0),
        ([0.0, 0.02], [1e-6, 8e-6], 1.0),
        ([0.01, math.nan], [1e-6, 8e-6], 1.0),
        ([0.01, 0.02], [1e-6, 8e-6], 0.0),
    ],
)
def test_bad_extrapolation_input_fails(inputs, products, gain):
    with pytest.raises(MeasurementError):
        intercept_amplitude(inputs, products, gain)


def test_cubic_without_a3_fails():
    with pytest.raises(MeasurementError, match="zero"):
        cubic_intercept(1.0, 0.0)


def test_dbm_conversion():
    assert amplitude_to_dbm(1.0) == pytest.approx(10.0)
    assert dbm_to_amplitude(-74.0) == pytest.approx(63.096e-6, rel=1e-4)
    assert amplitude_to_dbm(dbm_to_amplitude(-20.0, 100.0), 100.0) == pytest.approx(-20.0)
