"""S-parameters from port waves."""

import numpy as np
import skrf

from fukuro.records import MeasurementError
from fukuro.spectrum import tone_amplitude


def power_waves(voltage, current, z0):
    """Return the incident and reflected waves for a real reference impedance z0."""
    if not z0 > 0:
        raise MeasurementError(f"reference impedance {z0} ohm is not positive")
    scale = 2 * np.sqrt(z0)
    incident = (np.asarray(voltage) + z0 * np.asarray(current)) / scale
    reflected = (np.asarray(voltage) - z0 * np.asarray(current)) / scale
    return incident, reflected


def reflection_from_record(time, voltage, current, frequency, z0, start, window_period):
    """Return S11 at one tone from the pin voltage and the current into the pin."""
    voltage_tone = tone_amplitude(time, voltage, frequency, start, window_period)
    current_tone = tone_amplitude(time, current, frequency, start, window_period)
    incident, reflected = power_waves(voltage_tone, current_tone, z0)
    if incident == 0:
        raise MeasurementError(f"no incident wave at {frequency:.6g} Hz")
    return complex(reflected / incident)


def _frequency(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise MeasurementError("no frequency points")
    if np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise MeasurementError("frequency points must be positive")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasurementError("a frequency point is given twice")
    return frequencies


def one_port_network(frequencies, reflections, z0):
    """Return a one-port skrf Network, sorted by frequency."""
    frequencies = _frequency(frequencies)
    reflections = np.asarray(reflections, dtype=complex)
    if reflections.shape != frequencies.shape:
        raise MeasurementError("frequencies and reflections differ in length")
    order = np.argsort(frequencies)
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequencies[order], unit="Hz"),
        s=reflections[order].reshape(-1, 1, 1),
        z0=z0,
    )


def worst_reflection(network):
    """Return the largest |S11| in dB and its frequency in Hz."""
    magnitude_db = network.s_db[:, 0, 0]
    worst = int(np.argmax(magnitude_db))
    return float(magnitude_db[worst]), float(network.f[worst])


def two_port_network(frequencies, voltages, currents, z0):
    """Return a two-port skrf Network from two driven runs.

    voltages and currents have the shape (points, port, run), with currents
    positive into the two-port. Each run must drive the ports with independent
    incident waves, as a source at one port and z0 at the other does.
    """
    frequencies = _frequency(frequencies)
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    shape = (frequencies.size, 2, 2)
    if voltages.shape != shape or currents.shape != shape:
        raise MeasurementError("port voltages and currents must be 2 by 2 at every frequency")

    # Solve S from incident and reflected wave matrices
    incident, reflected = power_waves(voltages, currents, z0)
    determinant = np.linalg.det(incident)
    scale = np.max(np.abs(incident), axis=(1, 2)) ** 2
    if np.any(np.abs(determinant) <= 1e-12 * scale):
        raise MeasurementError("the two runs do not drive the ports independently")
    scattering = reflected @ np.linalg.inv(incident)

    order = np.argsort(frequencies)
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequencies[order], unit="Hz"),
        s=scattering[order],
        z0=z0,
    )


def edwards_sinsky_mu(scattering):
    """Return the stability factor mu at each point of an (points, 2, 2) S array."""
    s11 = scattering[:, 0, 0]
    s12 = scattering[:, 0, 1]
    s21 = scattering[:, 1, 0]
    s22 = scattering[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasurementError("mu is undefined where the two-port is unilateral with S22 equal to delta conj(S11)")
    return (1 - np.abs(s11) ** 2) / denominator


def least_stability(network):
    """Return the least mu over the sweep and its frequency in Hz."""
    mu = edwards_sinsky_mu(network.s)
    least = int(np.argmin(mu))
    return float(mu[least]), float(network.f[least])
