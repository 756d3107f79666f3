"""Receiver model tests."""

import math

import pytest
from scipy.integrate import quad
from scipy.special import i0e

from fukuro.model import (
    output_amplitude,
    BOLTZMANN,
    ReceiverModel,
    bit_error_rate,
    friis,
    intercept_cascade,
    rayleigh_exceed,
    receiver_noise_factor,
    rician_below,
    sensitivity_yield,
)
from fukuro.noise import noise_figure
from fukuro.records import MeasurementError

SOURCE = 50.0
SOURCE_NOISE = 4 * BOLTZMANN * 290 * SOURCE
GM = 0.03


def nominal(**changes):
    fields = dict(corner="tt", gain_db=60.0, noise_figure_db=12.0, noise_bandwidth_hz=10e6, decision_offset=3e-3)
    fields.update(changes)
    return ReceiverModel(**fields)


def test_rician_without_signal_is_rayleigh():
    assert rician_below(2.0, 0.0, 1.5) == pytest.approx(1 - rayleigh_exceed(2.0, 1.5), rel=1e-12)


def test_rayleigh_exceed():
    assert rayleigh_exceed(3.0, 2.0) == pytest.approx(math.exp(-9 / 8), rel=1e-12)
    assert rayleigh_exceed(-1.0, 2.0) == 1.0


def test_rician_below_matches_its_pdf():
    threshold, amplitude, sigma = 2.5, 3.0, 0.8

    def pdf(x):
        return x / sigma**2 * math.exp(-((x - amplitude) ** 2) / (2 * sigma**2)) * i0e(x * amplitude / sigma**2)

    expected = quad(pdf, 0, threshold)[0]
    assert rician_below(threshold, amplitude, sigma) == pytest.approx(expected, rel=1e-8)
    assert rician_below(0.0, amplitude, sigma) == 0.0


def test_zero_threshold_gives_half():
    assert bit_error_rate(1.0, 0.1, 0.0) == 0.5


@pytest.mark.parametrize("amplitude, sigma", [(-1.0, 0.1), (1.0, 0.0), (math.nan, 0.1), (1.0, math.inf)])
def test_bad_envelope_input_fails(amplitude, sigma):
    with pytest.raises(MeasurementError):
        bit_error_rate(amplitude, sigma, 0.5)


def test_friis_depends_on_order():
    assert friis([(10.0, 2.0), (100.0, 5.0)]) == pytest.approx(2.4)
    assert friis([(100.0, 5.0), (10.0, 2.0)]) == pytest.approx(5.01)


@pytest.mark.parametrize("stages", [[], [(0.0, 2.0)], [(10.0, 0.5)], [(10.0, math.nan)]])
def test_bad_friis_stages_fail(stages):
    with pytest.raises(MeasurementError):
        friis(stages)


def test_intercept_cascade_depends_on_order():
    assert intercept_cascade([(1.0, 1, 1, 1), (2.0, 4, 4, 4)]) == pytest.approx(1 / math.sqrt(5))
    assert intercept_cascade([(2.0, 1, 1, 1), (1.0, 4, 4, 4)]) == pytest.approx(1 / math.sqrt(16.25))

    # Doubled tone counts squared
    assert intercept_cascade([(1.0, 1, 1, 1), (2.0, 2, 3, 4)]) == pytest.approx(1 / math.sqrt(1 + 12 / 16))


@pytest.mark.parametrize("if_resistance", [1e3, 47e3])
def test_receiver_noise_factor_matches_nf_bench(if_resistance):
    if_noise = 1.2 * (2 / math.pi) ** 2 * GM**2 * SOURCE_NOISE
    expected = noise_figure(1.5 * SOURCE_NOISE, GM, if_noise, SOURCE)
    result = receiver_noise_factor(1.5 * SOURCE_NOISE, GM, if_noise, SOURCE, if_resistance)
    assert result == pytest.approx(expected.factor, rel=1e-12)
    assert result == pytest.approx(6.2, rel=1e-12)


def test_output_amplitude_and_threshold():
    model = nominal()
    assert model.output_amplitude(-74.0) == pytest.approx(63.096e-3, rel=1e-4)
    assert model.threshold(-74.0, -1e-3) == pytest.approx(0.5 * 63.096e-3 + 3e-3 - 1e-3, rel=1e-4)


def test_sensitivity_solves_back_to_target():
    model = nominal()
    sensitivity = model.sensitivity_dbm(2e-3)
    assert model.worst_ber(sensitivity, 2e-3) == pytest.approx(1e-3, rel=1e-6)
    assert model.worst_ber(sensitivity - 1.0, 2e-3) > 1e-3


def test_larger_offset_costs_sensitivity():
    model = nominal()
    assert model.sensitivity_dbm(5e-3) > model.sensitivity_dbm(2e-3) + 0.5


def test_lower_gain_raises_ber():
    assert nominal(gain_db=54.0).ber(-74.0) > 10 * nominal().ber(-74.0)


def test_sensitivity_out_of_range_fails():
    with pytest.raises(MeasurementError, match="does not cross"):
        nominal(noise_bandwidth_hz=1e20).sensitivity_dbm(0.0)


def test_yield_without_offset_spread_is_all_or_nothing():
    good = nominal()
    poor = nominal(corner="ff", noise_figure_db=20.0)
    assert sensitivity_yield([good], 0.0, 7, seed=1) == (7, 7)
    assert sensitivity_yield([poor], 0.0, 7, seed=1) == (0, 7)
    assert sensitivity_yield([good, poor], 0.0, 7, seed=1) == (7, 14)
    assert sensitivity_yield([good], 0.0, 7, seed=1, target=good.ber(-74.0)) == (7, 7)


def test_yield_shares_offsets_between_models():
    passed, total = sensitivity_yield([nominal()], 10e-3, 50, seed=3)
    assert 0 < passed < total
    assert sensitivity_yield([nominal(), nominal()], 10e-3, 50, seed=3) == (2 * passed, 2 * total)


def test_yield_refuses_no_draws():
    with pytest.raises(MeasurementError):
        sensitivity_yield([nominal()], 1e-3, 0, seed=1)


@pytest.mark.parametrize("changes", [dict(noise_bandwidth_hz=-1e6), dict(gain_db=math.nan), dict(corner="")])
def test_garbled_model_fails(changes):
    with pytest.raises(MeasurementError):
        nominal(**changes)


def test_bit_fractions_of_one_half_match_the_single_fraction():
    single = nominal(threshold_fraction=0.5)
    pattern = nominal(bit_fractions=((1, 0.5), (0, 0.5), (1, 0.5), (1, 0.5)))
    for power in (-80.0, -74.0, -70.0):
        assert pattern.ber(power, 0.004) == pytest.approx(single.ber(power, 0.004), rel=1e-12)


def test_bit_fractions_average_ones_and_zeros_apart():
    model = nominal(bit_fractions=((1, 0.6), (0, 0.3), (1, 0.5)))
    amplitude, sigma = model.output_amplitude(-74.0), model.noise_sigma()
    offset = 0.002
    missed = [rician_below(f * amplitude + 3e-3 + offset, amplitude, sigma) for f in (0.6, 0.5)]
    false = rayleigh_exceed(0.3 * amplitude + 3e-3 + offset, sigma)
    expected = 0.5 * (sum(missed) / 2 + false)
    assert model.ber(-74.0, offset) == pytest.approx(expected, rel=1e-12)

    # the order of the bits does not matter
    swapped = nominal(bit_fractions=((1, 0.5), (1, 0.6), (0, 0.3)))
    assert swapped.ber(-74.0, offset) == pytest.approx(expected, rel=1e-12)


def test_a_high_threshold_on_a_one_costs_more_than_the_same_on_a_zero_saves():
    flat = nominal(bit_fractions=((1, 0.5), (0, 0.5)))
    high = nominal(bit_fractions=((1, 0.65), (0, 0.5)))
    assert high.ber(-76.0) > flat.ber(-76.0)


@pytest.mark.parametrize("fractions", [((1, 0.5), (1, 0.5)), ((0, 0.5),), ((1, 1.2), (0, 0.5)), ((1, 0.5), (2, 0.5)), ((1, math.nan), (0, 0.5))])
def test_bad_bit_fractions_fail(fractions):
    with pytest.raises(MeasurementError):
        nominal(bit_fractions=fractions)


def test_output_amplitude_known_answer():
    # -74 dBm into 50 ohm is 63.1 uV peak at the pin, and 60 dB makes it 63.1 mV
    assert output_amplitude(60.0, -74.0) == pytest.approx(0.0630957, rel=1e-5)
    assert nominal().output_amplitude(-74.0) == pytest.approx(output_amplitude(60.0, -74.0), rel=1e-12)
    with pytest.raises(MeasurementError):
        output_amplitude(60.0, -74.0, 0.0)
