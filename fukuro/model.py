"""Receiver model."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import brentq
from scipy.stats import rice

from fukuro.records import MeasurementError, finite, positive

REFERENCE_TEMPERATURE = 290.0

# Search range of the sensitivity
SEARCH_LOW_DBM = -130.0
SEARCH_HIGH_DBM = -20.0
# Smallest BER taken into a logarithm
BER_FLOOR = 1e-300


def friis(stages):
    """Return the noise factor of a cascade of (available power gain, noise factor) stages."""
    stages = list(stages)
    if not stages:
        raise MeasurementError("no stages in the cascade")

    factor = 0.0
    gain = 1.0
    for number, stage in enumerate(stages, start=1):
        try:
            stage_gain, stage_factor = stage
        except (TypeError, ValueError):
            raise MeasurementError(f"stage {number} is not a (gain, noise factor) pair") from None
        stage_gain = positive(stage_gain, f"stage {number} gain")
        stage_factor = finite(stage_factor, f"stage {number} noise factor")
        if stage_factor < 1:
            raise MeasurementError(f"stage {number} noise factor {stage_factor:.6g} is below 1")

        # Add the stage's excess noise referred to the input
        factor += stage_factor if number == 1 else (stage_factor - 1) / gain
        gain *= stage_gain
    return factor


def receiver_noise_factor(rf_excess, transconductance, if_noise, source_resistance, if_resistance):
    """Return the receiver's noise factor as an RF stage followed by the IF chain.

    rf_excess, transconductance and if_noise are as in fukuro.noise.noise_figure.
    if_resistance is the reference resistance at the IF port, which cancels.
    """
    rf_excess = finite(rf_excess, "RF excess noise")
    if_noise = finite(if_noise, "IF noise current")
    if rf_excess < 0 or if_noise < 0:
        raise MeasurementError("a noise density is negative")
    transconductance = positive(transconductance, "transconductance")
    source_resistance = positive(source_resistance, "source resistance")
    if_resistance = positive(if_resistance, "IF resistance")
    thermal = 4 * BOLTZMANN * REFERENCE_TEMPERATURE

    # LNTA and passive mixer, with the image band doubling the RF part
    rf_factor = 2 * (1 + rf_excess / (thermal * source_resistance))
    # Available gain is ((2/pi) gm V)^2 R_if / 4 out over V^2 / (4 Rs) in
    rf_gain = (2 / math.pi) ** 2 * transconductance**2 * source_resistance * if_resistance

    # IF chain
    if_factor = 1 + if_noise * if_resistance / thermal
    return friis([(rf_gain, rf_factor), (1.0, if_factor)])


def intercept_cascade(points):
    """Return the receiver-input intercept amplitude of a cascade.

    Each point is (ip3_amplitude, gain_tone_a, gain_tone_b, gain_product): the
    stage's intercept amplitude at its own input, and the gain from the receiver
    input to that input at the doubled tone, the single tone and the product.
    The stages' products are added in magnitude, which is the worst case.
    """
    points = list(points)
    if not points:
        raise MeasurementError("no stages in the cascade")

    total = 0.0
    for number, point in enumerate(points, start=1):
        try:
            ip3, gain_a, gain_b, gain_product = point
        except (TypeError, ValueError):
            raise MeasurementError(f"stage {number} is not an (ip3, gain, gain, gain) group") from None
        ip3 = positive(ip3, f"stage {number} intercept amplitude")
        gain_a = positive(gain_a, f"stage {number} gain at the first tone")
        gain_b = positive(gain_b, f"stage {number} gain at the second tone")
        gain_product = positive(gain_product, f"stage {number} gain at the product")
        total += gain_a**2 * gain_b / (gain_product * ip3**2)
    return 1 / math.sqrt(total)


def _check_envelope(sigma, amplitude=0.0):
    sigma = positive(sigma, "noise sigma")
    amplitude = finite(amplitude, "signal amplitude")
    if amplitude < 0:
        raise MeasurementError(f"signal amplitude {amplitude:.6g} is negative")
    return sigma, amplitude


def rayleigh_exceed(threshold, sigma):
    """Return the chance that the noise envelope alone exceeds threshold (a zero read as a one)."""
    sigma, _ = _check_envelope(sigma)
    threshold = finite(threshold, "threshold")
    if threshold <= 0:
        return 1.0
    return math.exp(-(threshold**2) / (2 * sigma**2))


def rician_below(threshold, amplitude, sigma):
    """Return the chance that the envelope of signal and noise stays below threshold (a one read as a zero)."""
    sigma, amplitude = _check_envelope(sigma, amplitude)
    threshold = finite(threshold, "threshold")
    if threshold <= 0:
        return 0.0
    return float(rice.cdf(threshold / sigma, amplitude / sigma))


def bit_error_rate(amplitude, sigma, threshold):
    """Return the BER of an envelope decision with ones and zeros equally likely."""
    return 0.5 * (rayleigh_exceed(threshold, sigma) + rician_below(threshold, amplitude, sigma))


def output_amplitude(gain_db, power_dbm, source_resistance=50.0):
    """Return the VGA output amplitude for an available power at the antenna pin, with this gain."""
    power = 1e-3 * 10 ** (finite(power_dbm, "input power") / 10)
    return 10 ** (finite(gain_db, "gain") / 20) * math.sqrt(2 * power * positive(source_resistance, "source resistance"))


@dataclass(frozen=True)
class ReceiverModel:
    corner: str
    gain_db: float
    noise_figure_db: float
    noise_bandwidth_hz: float
    decision_offset: float
    threshold_fraction: float = 0.5
    source_resistance: float = 50.0
    iip3_dbm: float | None = None
    # (bit, fraction) at each bit of a repeated pattern, in place of threshold_fraction
    bit_fractions: tuple | None = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise MeasurementError(f"corner {self.corner!r} is not a name")
        finite(self.gain_db, "gain")
        finite(self.decision_offset, "decision offset")
        positive(self.noise_bandwidth_hz, "noise bandwidth")
        positive(self.source_resistance, "source resistance")
        if finite(self.noise_figure_db, "noise figure") < 0:
            raise MeasurementError(f"noise figure {self.noise_figure_db} dB is negative")
        if not 0 < finite(self.threshold_fraction, "threshold fraction") < 1:
            raise MeasurementError(f"threshold fraction {self.threshold_fraction} is not between 0 and 1")
        if self.iip3_dbm is not None:
            finite(self.iip3_dbm, "IIP3")
        if self.bit_fractions is not None:
            object.__setattr__(self, "bit_fractions", tuple((int(bit), float(fraction)) for bit, fraction in self.bit_fractions))
            bits = [bit for bit, _ in self.bit_fractions]
            if not set(bits) == {0, 1}:
                raise MeasurementError(f"bit fractions {self.bit_fractions!r} need a one and a zero, and bits of 0 or 1 only")
            for _, fraction in self.bit_fractions:
                if not 0 < finite(fraction, "bit fraction") < 1:
                    raise MeasurementError(f"bit fraction {fraction} is not between 0 and 1")

    @property
    def gain(self):
        return 10 ** (self.gain_db / 20)

    @property
    def noise_factor(self):
        return 10 ** (self.noise_figure_db / 10)

    def output_amplitude(self, power_dbm):
        """Return the VGA output amplitude for an available power at the antenna pin."""
        return output_amplitude(self.gain_db, power_dbm, self.source_resistance)

    def noise_sigma(self):
        """Return the output noise per quadrature, with the noise figure flat over the noise bandwidth."""
        return math.sqrt(
            self.noise_factor
            * BOLTZMANN
            * REFERENCE_TEMPERATURE
            * self.source_resistance
            * self.gain**2
            * self.noise_bandwidth_hz
        )

    def threshold(self, power_dbm, offset):
        """Return the decision threshold, with offset the comparator's own referred to the VGA output."""
        offset = finite(offset, "comparator offset")
        return self.threshold_fraction * self.output_amplitude(power_dbm) + self.decision_offset + offset

    def ber(self, power_dbm, offset=0.0):
        """Return the BER with ones and zeros equally likely, each averaged over its bits of the pattern."""
        amplitude, sigma = self.output_amplitude(power_dbm), self.noise_sigma()
        if self.bit_fractions is None:
            return bit_error_rate(amplitude, sigma, self.threshold(power_dbm, offset))
        offset = finite(offset, "comparator offset")
        missed, false = [], []
        for bit, fraction in self.bit_fractions:
            threshold = fraction * amplitude + self.decision_offset + offset
            if bit:
                missed.append(rician_below(threshold, amplitude, sigma))
            else:
                false.append(rayleigh_exceed(threshold, sigma))
        return 0.5 * (sum(missed) / len(missed) + sum(false) / len(false))

    def worst_ber(self, power_dbm, offset):
        return max(self.ber(power_dbm, offset), self.ber(power_dbm, -offset))

    def sensitivity_dbm(self, offset, target=1e-3):
        """Return the input power at which worst_ber is target."""
        target = finite(target, "target BER")
        if not 0 < target < 1:
            raise MeasurementError(f"target BER {target:.6g} is not between 0 and 1")

        def excess(power_dbm):
            return math.log10(max(self.worst_ber(power_dbm, offset), BER_FLOOR)) - math.log10(target)

        # Check the bracket
        low, high = excess(SEARCH_LOW_DBM), excess(SEARCH_HIGH_DBM)
        if low * high > 0:
            raise MeasurementError(
                f"{self.corner}: BER does not cross {target:.3g} between {SEARCH_LOW_DBM:g} and {SEARCH_HIGH_DBM:g} dBm"
            )
        return brentq(excess, SEARCH_LOW_DBM, SEARCH_HIGH_DBM)


def sensitivity_yield(models, sigma_offset, draws, seed, limit_dbm=-74.0, target=1e-3):
    """Return (passed, total) over every model and comparator offset drawn.

    The offsets are drawn once and shared by every model, and a pair passes
    when its BER at limit_dbm is at most target.
    """
    models = list(models)
    if not models:
        raise MeasurementError("no receiver models")
    sigma_offset = finite(sigma_offset, "offset sigma")
    if sigma_offset < 0:
        raise MeasurementError(f"offset sigma {sigma_offset:.6g} is negative")
    if isinstance(draws, bool) or not isinstance(draws, (int, np.integer)) or draws < 1:
        raise MeasurementError(f"draw count {draws!r} is not a positive whole number")

    offsets = np.random.default_rng(seed).normal(0, sigma_offset, draws)
    passed = sum(model.ber(limit_dbm, offset) <= target for model in models for offset in offsets)
    return int(passed), len(models) * int(draws)


def ber_curve(model, powers_dbm, offset):
    return [model.worst_ber(power, offset) for power in powers_dbm]
