"""Third-order intercept."""

import math

import numpy as np

from fukuro.records import MeasurementError, finite, positive

# Relative tolerance when matching a product frequency
PRODUCT_TOLERANCE = 1e-6
# Allowed distance of the fitted log-log slope from 3
SLOPE_TOLERANCE = 0.3


def third_order_products(f_a, f_b):
    """Return the products 2 f_a - f_b and 2 f_b - f_a as (lower, upper)."""
    f_a = positive(f_a, "tone frequency")
    f_b = positive(f_b, "tone frequency")
    if f_a == f_b:
        raise MeasurementError(f"the two tones are both at {f_a:.6g} Hz")
    lower, upper = sorted((2 * f_a - f_b, 2 * f_b - f_a))

    # Refuse a product at or below DC, where it would fold onto another line
    if not lower > 0:
        raise MeasurementError(
            f"tones at {f_a:.6g} Hz and {f_b:.6g} Hz put a third-order product at {lower:.6g} Hz, not above zero"
        )
    return lower, upper


def two_tone_coefficient(f_a, amplitude_a, f_b, amplitude_b, f_product, amplitude_product):
    """Return |b3| of a stage y = u + b3 u^3 from the tones and one product at its output.

    The tone that appears twice in f_product = 2 f_doubled - f_single is found from
    the frequencies, so the tones may be given in either order.
    """
    third_order_products(f_a, f_b)
    f_product = positive(f_product, "product frequency")
    amplitude_a = positive(amplitude_a, "tone amplitude")
    amplitude_b = positive(amplitude_b, "tone amplitude")
    amplitude_product = positive(amplitude_product, "product amplitude")

    # Find the doubled tone
    if math.isclose(f_product, 2 * f_a - f_b, rel_tol=PRODUCT_TOLERANCE):
        doubled, single = amplitude_a, amplitude_b
    elif math.isclose(f_product, 2 * f_b - f_a, rel_tol=PRODUCT_TOLERANCE):
        doubled, single = amplitude_b, amplitude_a
    else:
        raise MeasurementError(
            f"{f_product:.9g} Hz is not a third-order product of {float(f_a):.9g} Hz and {float(f_b):.9g} Hz"
        )
    return 4 / 3 * amplitude_product / (doubled**2 * single)


def cubic_intercept(a1, a3):
    """Return the input intercept amplitude of y = a1 x + a3 x^3."""
    a1 = finite(a1, "linear coefficient")
    a3 = finite(a3, "cubic coefficient")
    if a1 == 0:
        raise MeasurementError("linear coefficient is zero")
    if a3 == 0:
        raise MeasurementError("cubic coefficient is zero, so there is no intercept")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def _positive_array(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} are not real numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"no {name} given")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} hold NaN or infinity")
    if not np.all(values > 0):
        raise MeasurementError(f"{name} hold a value that is not positive")
    return values


def intercept_amplitude(inputs, products, gain):
    """Return the input intercept amplitude extrapolated from equal-tone measurements.

    inputs are the tone amplitudes at the receiver input, products the
    third-order product amplitudes at the output and gain the in-band gain at
    the product frequency. With two or more points, the products must rise
    3 dB per dB of input.
    """
    inputs = _positive_array(inputs, "input amplitudes")
    products = _positive_array(products, "product amplitudes")
    if inputs.size != products.size:
        raise MeasurementError(f"{inputs.size} input amplitudes for {products.size} product amplitudes")
    gain = positive(gain, "gain")
    referred = products / gain

    # Check the slope
    if inputs.size >= 2:
        if np.ptp(np.log(inputs)) == 0:
            raise MeasurementError("every input amplitude is the same, so the slope is unknown")
        slope = np.polyfit(np.log(inputs), np.log(referred), 1)[0]
        if abs(slope - 3) > SLOPE_TOLERANCE:
            raise MeasurementError(f"slope {slope:.3g}, not 3")

    # Average the intercepts geometrically
    intercepts = np.sqrt(inputs**3 / referred)
    return float(np.exp(np.mean(np.log(intercepts))))


def amplitude_to_dbm(amplitude, resistance=50.0):
    """Return the power of a sine of the given peak amplitude in resistance, in dBm."""
    amplitude = positive(amplitude, "amplitude")
    resistance = positive(resistance, "resistance")
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def dbm_to_amplitude(power_dbm, resistance=50.0):
    """Return the peak amplitude of a sine of the given power in resistance."""
    power_dbm = finite(power_dbm, "power")
    resistance = positive(resistance, "resistance")
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))
