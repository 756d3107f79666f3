"""S11 and two-port stability tests."""

import numpy as np
import pytest

from fukuro.records import MeasurementError
from fukuro.sparam import (
    edwards_sinsky_mu,
    least_stability,
    one_port_network,
    reflection_from_record,
    two_port_network,
    worst_reflection,
)

Z0 = 50.0


def uneven_time(stop, shortest, longest, seed=11):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / shortest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def pin_record(load, frequency, time, emf=1.0):
    """Return the pin voltage and the current into the pin for a load behind 50 ohm."""
    current = emf / (Z0 + load)
    voltage = current * load
    phasor = np.exp(2j * np.pi * frequency * time)
    return np.real(voltage * phasor), np.real(current * phasor)


def test_100_ohm_load_gives_one_third():
    time = uneven_time(30e-9, 1e-12, 6e-12)
    voltage, current = pin_record(100.0, 2.4e9, time)
    reflection = reflection_from_record(time, voltage, current, 2.4e9, Z0, 2e-9, 25e-9)
    assert reflection == pytest.approx(1 / 3, abs=1e-3)
    assert 20 * np.log10(abs(reflection)) == pytest.approx(-9.54, abs=0.02)


def test_resistor_and_capacitor_load_gives_textbook_s11():
    frequency = 2.44e9
    resistance = 30.0
    reactance = -1 / (2 * np.pi * frequency * 1e-12)
    time = uneven_time(30e-9, 1e-12, 6e-12)
    voltage, current = pin_record(resistance + 1j * reactance, frequency, time)
    reflection = reflection_from_record(time, voltage, current, frequency, Z0, 2e-9, 25e-9)

    # Check magnitude and the capacitive half of the Smith chart
    magnitude = np.sqrt(((resistance - Z0) ** 2 + reactance**2) / ((resistance + Z0) ** 2 + reactance**2))
    assert abs(reflection) == pytest.approx(magnitude, rel=2e-3)
    assert reflection.imag < -0.3


def test_lo_leak_does_not_move_s11_over_whole_periods_of_both():
    frequency = 2.4e9
    leak_frequency = 2.438e9
    time = uneven_time(520e-9, 1e-12, 6e-12)
    voltage, current = pin_record(100.0, frequency, time)
    leak = 0.2 * np.cos(2 * np.pi * leak_frequency * time + 0.3)
    leaky_voltage = voltage + leak
    leaky_current = current - leak / Z0

    clean = reflection_from_record(time, voltage, current, frequency, Z0, 10e-9, 500e-9)
    leaky = reflection_from_record(time, leaky_voltage, leaky_current, frequency, Z0, 10e-9, 500e-9)
    assert abs(leaky - clean) < 1e-3

    # Show that a window cutting the leak's periods would have moved it
    cut = reflection_from_record(time, leaky_voltage, leaky_current, frequency, Z0, 10e-9, 130e-9)
    assert abs(cut - clean) > 2e-3


def test_worst_s11_does_not_depend_on_point_order():
    frequencies = [2.4e9, 2.44e9, 2.4835e9]
    reflections = [0.1, 0.4j, -0.2]
    for order in ([0, 1, 2], [2, 1, 0], [1, 2, 0]):
        network = one_port_network([frequencies[i] for i in order], [reflections[i] for i in order], Z0)
        worst_db, worst_frequency = worst_reflection(network)
        assert worst_db == pytest.approx(20 * np.log10(0.4))
        assert worst_frequency == 2.44e9


def test_repeated_frequency_fails():
    with pytest.raises(MeasurementError, match="twice"):
        one_port_network([2.4e9, 2.4e9], [0.1, 0.2], Z0)


def drive_two_port(impedance, emf=1.0):
    """Return port voltages and currents (port, run) for a source at each port in turn."""
    loaded = impedance + Z0 * np.eye(2)
    currents = np.linalg.solve(loaded, emf * np.eye(2))
    return impedance @ currents, currents


def tee_pad(series, shunt):
    return np.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)


def waves_to_records(scattering, incident):
    reflected = scattering @ incident
    voltages = np.sqrt(Z0) * (incident + reflected)
    currents = (incident - reflected) / np.sqrt(Z0)
    return voltages, currents


UNSTABLE = np.array([[0.2, 0.3], [5.0, 0.2]], dtype=complex)
UNSTABLE_MU = 0.96 / (0.492 + 1.5)


def test_matched_6_db_pad_gives_mu_of_four():
    voltages, currents = drive_two_port(tee_pad(50 / 3, 200 / 3))
    network = two_port_network([1e9], voltages[None], currents[None], Z0)
    assert network.s[0, 1, 0] == pytest.approx(0.5, abs=1e-9)
    assert network.s[0, 0, 0] == pytest.approx(0, abs=1e-9)
    assert least_stability(network)[0] == pytest.approx(4.0, rel=1e-9)


def test_unmatched_pad_is_stable():
    voltages, currents = drive_two_port(tee_pad(10.0, 30.0))
    network = two_port_network([1e9], voltages[None], currents[None], Z0)
    assert least_stability(network)[0] > 1.0


def test_textbook_unstable_two_port_gives_mu_below_one():
    incident = np.array([[1.0, 0.1], [0.2j, 0.8]])
    voltages, currents = waves_to_records(UNSTABLE, incident)
    network = two_port_network([2.44e9], voltages[None], currents[None], Z0)
    assert np.allclose(network.s[0], UNSTABLE)
    assert least_stability(network)[0] == pytest.approx(UNSTABLE_MU, rel=1e-9)


def test_two_point_sweep_minimum_in_both_orders():
    pad_voltages, pad_currents = drive_two_port(tee_pad(50 / 3, 200 / 3))
    unstable_voltages, unstable_currents = waves_to_records(UNSTABLE, np.eye(2))
    voltages = np.stack([pad_voltages, unstable_voltages])
    currents = np.stack([pad_currents, unstable_currents])
    for order in ([0, 1], [1, 0]):
        frequencies = np.array([1e9, 3e9])[order]
        network = two_port_network(frequencies, voltages[order], currents[order], Z0)
        assert least_stability(network) == pytest.approx((UNSTABLE_MU, 3e9), rel=1e-9)


def test_mu_formula_on_known_s():
    assert edwards_sinsky_mu(UNSTABLE[None])[0] == pytest.approx(0.4819, abs=1e-4)


def test_runs_that_drive_one_port_only_fail():
    voltages, currents = waves_to_records(UNSTABLE, np.array([[1.0, 2.0], [0.0, 0.0]]))
    with pytest.raises(MeasurementError, match="independently"):
        two_port_network([1e9], voltages[None], currents[None], Z0)
