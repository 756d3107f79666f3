"""Model bench and model report tests."""

import json
import math

import numpy as np
import pytest

from fukuro.model_bench import bit_fractions, front_end, magnitude_at, noise_bandwidth
from fukuro.model_report import load_model
from fukuro.records import MeasurementError

F_IF = 2e6
PIN = 31.6e-6
Y_MIX = 1.1e-3 + 2e-5j
Y_TIA = 5e-3 - 6e-3j


def write_chain(folder, short_circuit, injected, gain):
    """Write a chain record of a Norton source into a TIA, with a current injected at twice the IF."""
    time = np.linspace(0.0, 0.9e-6, 36001)
    node = {1: short_circuit / (Y_MIX + Y_TIA), 2: injected / (Y_MIX + Y_TIA)}
    core = {1: short_circuit - Y_MIX * node[1], 2: -Y_MIX * node[2]}

    def wave(phasors):
        return sum((phasor * np.exp(2j * np.pi * harmonic * F_IF * time)).real for harmonic, phasor in phasors.items())

    output = (gain * PIN * np.exp(0.3j) * np.exp(2j * np.pi * F_IF * time)).real + 0.02 * np.exp(-time / 1e-6)
    table = np.column_stack([time, output, wave(node), wave(core)])
    np.savetxt(folder / "chain.dat", table, header="time vout vif icore", comments="", fmt="%.15e")
    (folder / "chain.txt").write_text(
        f"f_if {F_IF}\nvs_peak {2 * PIN}\ni_inject {abs(injected)}\nt_start 0.4e-6\nt_period 0.5e-6\n"
    )


def test_front_end_recovers_the_norton_source(tmp_path):
    short_circuit = 0.35e-6 * np.exp(1.2j)
    write_chain(tmp_path, short_circuit, 1e-6 * np.exp(-0.5j), 2000.0)
    front = front_end(tmp_path)
    assert abs(front["mixer_admittance"] - Y_MIX) < 1e-3 * abs(Y_MIX)
    assert front["transconductance"] == pytest.approx(abs(short_circuit) / PIN, rel=1e-3)
    assert front["transistor_gain_db"] == pytest.approx(20 * math.log10(2000.0), abs=0.01)


def test_front_end_refuses_a_garbled_record(tmp_path):
    write_chain(tmp_path, 0.35e-6, 1e-6, 2000.0)
    (tmp_path / "chain.txt").write_text("f_if 2e6\nvs_peak x\n")
    with pytest.raises(MeasurementError):
        front_end(tmp_path)


def test_noise_bandwidth_of_one_pole():
    corner = 5e6
    frequency = np.logspace(4, 8, 2001)
    response = 1 / (1 + 1j * frequency / corner)
    expected = corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner)) * (1 + (F_IF / corner) ** 2)
    assert noise_bandwidth(frequency, response, F_IF) == pytest.approx(expected, rel=0.01)


def test_magnitude_between_points_and_outside_the_sweep():
    frequency = np.array([1e6, 4e6])
    response = np.array([10.0, 2.5])
    assert magnitude_at(frequency, response, 2e6) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        magnitude_at(frequency, response, 5e6)


def test_model_record_missing_or_garbled(tmp_path):
    record = {
        "corner": "tt",
        "gain_db": 66.0,
        "noise_figure_db": 9.0,
        "noise_bandwidth_hz": 4.8e6,
        "decision_offset": 0.01,
        "threshold_fraction": 0.5,
        "iip3_dbm": -31.0,
    }
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    assert load_model(path).gain_db == 66.0

    path.write_text(json.dumps({**record, "gain_db": "high"}))
    with pytest.raises(MeasurementError, match="gain_db"):
        load_model(path)
    path.write_text(json.dumps({key: value for key, value in record.items() if key != "noise_figure_db"}))
    with pytest.raises(MeasurementError, match="lacks"):
        load_model(path)
    path.write_text("{")
    with pytest.raises(MeasurementError):
        load_model(path)
    with pytest.raises(MeasurementError, match="missing"):
        load_model(tmp_path / "none.json")


def write_pattern(folder, rises, step=0.2, end=31e-6):
    """Write a pattern record whose threshold holds a known rise over each bit of the last 1011."""
    time = np.arange(0.0, end, 10e-9)
    ones = np.zeros_like(time)
    threshold = np.full_like(time, 0.52)
    for repeat in range(7):
        for index, bit in enumerate((1, 0, 1, 1)):
            start = 3e-6 + (4 * repeat + index) * 1e-6
            inside = (time >= start) & (time < start + 1e-6)
            ones[inside] = bit
            if repeat == 6:
                threshold[inside] += rises[index]
    # envelope step with a 4 MHz ripple of a quarter of the step in the ones
    envelope = 0.5 + ones * step * (1 + 0.25 * np.sin(2 * math.pi * 4e6 * time))
    np.savetxt(folder / "pattern.dat", np.column_stack([time, envelope, threshold]), header="time env thr", comments="")


def test_bit_fractions_known_answer(tmp_path):
    write_pattern(tmp_path, [0.12, 0.06, 0.10, 0.11])
    fractions = bit_fractions(tmp_path)
    assert [bit for bit, _ in fractions] == [1, 0, 1, 1]
    assert [fraction for _, fraction in fractions] == pytest.approx([0.6, 0.3, 0.5, 0.55], abs=5e-3)


def test_bit_fractions_short_or_flat_record_fails(tmp_path):
    write_pattern(tmp_path, [0.1, 0.05, 0.1, 0.1], end=20e-6)
    with pytest.raises(MeasurementError, match="ends at"):
        bit_fractions(tmp_path)
    write_pattern(tmp_path, [0.1, 0.05, 0.1, 0.1], step=0.0)
    with pytest.raises(MeasurementError, match="does not rise"):
        bit_fractions(tmp_path)
    (tmp_path / "pattern.dat").write_text("time env thr\n1 x 2\n")
    with pytest.raises(MeasurementError):
        bit_fractions(tmp_path)


def test_model_record_with_bit_fractions(tmp_path):
    record = {"corner": "ss_hot", "gain_db": 64.0, "noise_figure_db": 10.8, "noise_bandwidth_hz": 4.5e6,
              "decision_offset": 0.009, "iip3_dbm": -29.0, "bit_fractions": [[1, 0.63], [0, 0.33], [1, 0.47], [1, 0.58]]}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    assert load_model(path).bit_fractions == ((1, 0.63), (0, 0.33), (1, 0.47), (1, 0.58))

    path.write_text(json.dumps({**record, "bit_fractions": [[1, "high"], [0, 0.3]]}))
    with pytest.raises(MeasurementError, match="other than numbers"):
        load_model(path)
    path.write_text(json.dumps({key: value for key, value in record.items() if key != "bit_fractions"}))
    with pytest.raises(MeasurementError, match="lacks bit_fractions"):
        load_model(path)
