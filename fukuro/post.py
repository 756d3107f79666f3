"""Bench post-processing."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from fukuro.bits import decode_burst, pattern_text
from fukuro.noise import noise_figure, placed_admittance
from fukuro.records import (
    MeasurementError,
    complex_column,
    read_params,
    read_table,
    real_column,
    require,
)
from fukuro.sparam import (
    least_stability,
    one_port_network,
    reflection_from_record,
    two_port_network,
    worst_reflection,
)
from fukuro.spectrum import tone_amplitude, tone_over_trend


def _count(value, name):
    if value != int(value) or value < 1:
        raise MeasurementError(f"{name} must be a whole number of at least 1, got {value:g}")
    return int(value)


def _figure(name, value):
    return f"{name} = {value:.6g}"


# Largest gain difference between two consecutive IF periods of a settled record
SETTLED_DB = 0.1


def frontend(folder):
    params = read_params(folder / "params.txt")
    f_if, vs_peak, t_start, t_period = require(params, ["f_if", "vs_peak", "t_start", "t_period"], "params.txt")
    if not vs_peak > 0:
        raise MeasurementError(f"source amplitude {vs_peak} V is not positive")
    table = read_table(folder / "frontend.dat")
    time = real_column(table, "time", "frontend.dat")
    output = real_column(table, "vout", "frontend.dat")

    # Gain in two consecutive windows, which must agree. The LO's start leaves a decaying
    # offset at the VGA output (its input coupling recharging), fitted away as a trend.
    gains = []
    for start in (t_start, t_start + t_period):
        amplitude = abs(tone_over_trend(time, output, f_if, start, t_period, periods=1))
        if amplitude == 0:
            raise MeasurementError("no IF tone at the output")
        gains.append(20 * math.log10(amplitude / (vs_peak / 2)))
    if abs(gains[1] - gains[0]) > SETTLED_DB:
        raise MeasurementError(
            f"gain moved from {gains[0]:.3f} to {gains[1]:.3f} dB between two IF periods, so the output has not settled"
        )
    return [
        f"IF amplitude {amplitude:.6g} V peak for {vs_peak / 2:.6g} V peak at the pin",
        f"gain {gains[0]:.3f} dB from {t_start * 1e6:.3g} us, {gains[1]:.3f} dB one IF period later",
        _figure("gain_db", gains[1]),
    ]


def s11(folder):
    params = read_params(folder / "params.txt")
    count, z0, t_start, t_period = require(params, ["n_tones", "z0", "t_start", "t_period"], "params.txt")
    count = _count(count, "n_tones")
    frequencies = require(params, [f"f_{index}" for index in range(1, count + 1)], "params.txt")

    # One multi-tone record serves every point where the bench wrote s11.dat.
    shared = folder / "s11.dat"
    reflections = []
    for index, frequency in enumerate(frequencies, start=1):
        name = "s11.dat" if shared.exists() else f"s11_{index}.dat"
        table = read_table(folder / name)
        time = real_column(table, "time", name)
        voltage = real_column(table, "vpin", name)
        current = real_column(table, "ipin", name)
        reflections.append(reflection_from_record(time, voltage, current, frequency, z0, t_start, t_period))

    network = one_port_network(frequencies, reflections, z0)
    worst_db, worst_frequency = worst_reflection(network)
    lines = [
        f"{frequency / 1e9:.4f} GHz  S11 {value:.2f} dB"
        for frequency, value in zip(network.f, network.s_db[:, 0, 0])
    ]
    lines.append(f"worst at {worst_frequency / 1e9:.4f} GHz")
    lines.append(_figure("s11_max_db", worst_db))
    return lines


def mixer_admittance(folder):
    """Return the running mixer's IF admittance from its record, checked against the one placed."""
    params = read_params(folder / "impedance.txt")
    f_if, t_start, t_period, conductance, susceptance = require(
        params, ["f_if", "t_start", "t_period", "g_placed", "b_placed"], "impedance.txt"
    )
    table = read_table(folder / "mixer.dat")
    time = real_column(table, "time", "mixer.dat")
    voltage = tone_amplitude(time, real_column(table, "vd", "mixer.dat"), f_if, t_start, t_period)
    current = tone_amplitude(time, real_column(table, "id", "mixer.dat"), f_if, t_start, t_period)
    if voltage == 0:
        raise MeasurementError("no IF drive across the mixer ports")
    return placed_admittance(current / voltage, conductance, susceptance), f_if


def nf(folder):
    admittance, f_if = mixer_admittance(folder)
    impedance = 1 / admittance
    values = read_params(folder / "noise.txt")
    rf_excess, gm, if_noise, rs = require(values, ["rf_excess", "gm", "if_noise", "rs"], "noise.txt")
    result = noise_figure(rf_excess, gm, if_noise, rs)
    return [
        f"running mixer at {f_if / 1e6:.4g} MHz: {impedance.real:.4g} {impedance.imag:+.4g}j ohm differential "
        f"(|Z| {abs(impedance):.4g} ohm), placed noiselessly across the TIA inputs",
        f"RF noise factor {result.rf_factor:.4g} ({10 * math.log10(result.rf_factor):.2f} dB), "
        f"doubled by the image band to {result.rf_part:.4g}",
        f"IF noise factor added {result.if_part:.4g}",
        _figure("nf_db", result.db),
    ]


def _port_run(folder, name):
    table = read_table(folder / name)
    frequency = real_column(table, "frequency", name)
    order = np.argsort(frequency)
    waves = [complex_column(table, label, name)[order] for label in ("v1", "v2", "i1", "i2")]
    return frequency[order], waves


def lnta_stability(folder):
    params = read_params(folder / "params.txt")
    (z0,) = require(params, ["z0"], "params.txt")
    frequency, first = _port_run(folder, "port1.dat")
    other_frequency, second = _port_run(folder, "port2.dat")
    if frequency.shape != other_frequency.shape or not np.allclose(frequency, other_frequency, rtol=1e-7, atol=0):
        raise MeasurementError("port1.dat and port2.dat hold different frequencies")

    # Stack runs as columns
    voltages = np.stack([np.stack(first[:2], axis=1), np.stack(second[:2], axis=1)], axis=2)
    currents = np.stack([np.stack(first[2:], axis=1), np.stack(second[2:], axis=1)], axis=2)
    network = two_port_network(frequency, voltages, currents, z0)
    mu, at = least_stability(network)
    return [f"least mu at {at / 1e9:.4g} GHz", _figure("mu_min", mu)]


def decode(folder):
    params = read_params(folder / "params.txt")
    supply, bit_period, first_bit, delay, count, lo_start = require(
        params, ["vdd", "bit_period", "t_first", "delay", "n_bits", "t_lo"], "params.txt"
    )
    count = _count(count, "n_bits")
    sent = require(params, [f"bit_{index}" for index in range(1, count + 1)], "params.txt")
    if any(bit not in (0, 1) for bit in sent):
        raise MeasurementError("a sent bit is neither 0 nor 1")
    if f"bit_{count + 1}" in params:
        raise MeasurementError(f"params.txt holds more bits than n_bits {count}")
    sent = [int(bit) for bit in sent]

    table = read_table(folder / "decode.dat")
    time = real_column(table, "time", "decode.dat")
    data = real_column(table, "data", "decode.dat")
    burst = decode_burst(time, data, supply, bit_period, first_bit, delay, sent, lo_start)
    unsteady = ", ".join(str(index) for index in burst.unsteady) or "none"
    return [
        f"sent {pattern_text(sent)} received {pattern_text(burst.received)}",
        f"ones between the LO start and the burst: {burst.false_ones}",
        f"bits that change level in their middle half: {unsteady}",
        _figure("bit_errors", burst.errors),
    ]


MODES = {
    "frontend": frontend,
    "s11": s11,
    "nf": nf,
    "lnta_stability": lnta_stability,
    "decode": decode,
}


def main(arguments=None, environment=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    environment = os.environ if environment is None else environment
    if len(arguments) != 1 or arguments[0] not in MODES:
        print(f"usage: python3 -m fukuro.post {{{','.join(MODES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]

    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        print(f"{bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    corner = environment.get("SIGNOFF_CORNER", "unknown")
    temperature = environment.get("SIGNOFF_TEMP", "unknown")

    # Measure everything before printing a figure
    try:
        lines = MODES[bench](Path(folder))
    except MeasurementError as error:
        print(f"{bench} post failed: {error}", file=sys.stderr)
        return 1
    print(f"{bench} at corner {corner}, {temperature} C")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
