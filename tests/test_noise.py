"""Noise figure tests."""

import math

import pytest

from fukuro.noise import noise_figure
from fukuro.records import MeasurementError

SOURCE = 50.0
SOURCE_NOISE = 4 * 1.380649e-23 * 290 * SOURCE
GM = 0.03


def if_noise_for(part, gm=GM):
    """Return the IF input noise current that adds part to the noise factor."""
    return part * (2 / math.pi) ** 2 * gm**2 * SOURCE_NOISE


def test_noiseless_if_chain_adds_3_db_for_the_image():
    result = noise_figure(1.5 * SOURCE_NOISE, GM, 0.0, SOURCE)
    assert 10 * math.log10(result.rf_factor) == pytest.approx(3.979, abs=1e-3)
    assert result.db == pytest.approx(3.979 + 3.010, abs=1e-3)


def test_if_noise_is_referred_through_two_over_pi():
    result = noise_figure(1.5 * SOURCE_NOISE, GM, if_noise_for(1.0), SOURCE)
    assert result.if_part == pytest.approx(1.0)
    assert result.db == pytest.approx(10 * math.log10(6.0), abs=1e-6)


def test_halved_gm_raises_nf_by_the_if_part():
    right = noise_figure(1.5 * SOURCE_NOISE, GM, if_noise_for(1.0), SOURCE)
    halved = noise_figure(1.5 * SOURCE_NOISE, GM / 2, if_noise_for(1.0), SOURCE)
    assert right.db == pytest.approx(7.782, abs=1e-3)
    assert halved.db == pytest.approx(10 * math.log10(9.0), abs=1e-6)
    assert halved.db - right.db > 1.5


def test_zero_gm_fails():
    with pytest.raises(MeasurementError, match="transconductance"):
        noise_figure(SOURCE_NOISE, 0.0, 1e-24, SOURCE)


def test_negative_noise_fails():
    with pytest.raises(MeasurementError, match="negative"):
        noise_figure(-SOURCE_NOISE, GM, 1e-24, SOURCE)
