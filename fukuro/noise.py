"""Noise figure by Friis."""

import cmath
import math
from dataclasses import dataclass

from scipy.constants import k as BOLTZMANN

from fukuro.records import MeasurementError

REFERENCE_TEMPERATURE = 290.0
MIXER_CONVERSION = 2 / math.pi


@dataclass(frozen=True)
class NoiseFigure:
    rf_factor: float
    rf_part: float
    if_part: float

    @property
    def factor(self):
        return self.rf_part + self.if_part

    @property
    def db(self):
        return 10 * math.log10(self.factor)


def noise_figure(rf_excess, transconductance, if_noise, source_resistance):
    """Combine the RF and IF noise of the receiver into one noise figure.

    rf_excess is the RF noise referred to the source EMF (V^2/Hz) without the
    source's own, transconductance the RF current into the TIA per volt of EMF
    (A/V), if_noise the IF chain's input noise current (A^2/Hz). The RF part
    counts twice because the image band folds onto the IF.
    """
    if not source_resistance > 0:
        raise MeasurementError(f"source resistance {source_resistance} ohm is not positive")
    if not transconductance > 0:
        raise MeasurementError(f"transconductance {transconductance} A/V is not positive")
    if rf_excess < 0 or if_noise < 0:
        raise MeasurementError("a noise density is negative")

    source_noise = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * source_resistance
    rf_factor = 1 + rf_excess / source_noise
    if_part = if_noise / (MIXER_CONVERSION**2 * transconductance**2 * source_noise)
    return NoiseFigure(rf_factor=rf_factor, rf_part=2 * rf_factor, if_part=if_part)


# Largest difference allowed between the admittance the deck placed and the record's
ADMITTANCE_TOLERANCE = 0.01


def placed_admittance(record_admittance, placed_conductance, placed_susceptance):
    """Return the admittance the deck placed, failing if it is not the record's.

    The deck places the mixer's IF admittance from its own Fourier integrals, and
    record_admittance is the same quantity from the written record.
    """
    if record_admittance == 0 or not cmath.isfinite(record_admittance):
        raise MeasurementError(f"mixer IF admittance from the record is {record_admittance}")
    if not placed_conductance > 0:
        raise MeasurementError(f"placed mixer conductance {placed_conductance} S is not positive")
    placed = complex(placed_conductance, placed_susceptance)
    error = abs(placed - record_admittance) / abs(record_admittance)
    if error > ADMITTANCE_TOLERANCE:
        raise MeasurementError(
            f"the deck placed {placed:.4g} S across the TIA inputs, but its record gives {record_admittance:.4g} S"
        )
    return placed
