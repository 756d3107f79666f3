"""Model bench."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fukuro.intercept import amplitude_to_dbm, cubic_intercept, intercept_amplitude, two_tone_coefficient
from fukuro.model import ReceiverModel, intercept_cascade, output_amplitude, receiver_noise_factor
from fukuro.records import MeasurementError, complex_column, read_params, read_table, real_column, require
from fukuro.spectrum import tone_amplitude, tone_over_trend, tones_over_trend

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"

# Schematic blocks around the core
BLOCKS = ["coil", "bias", "opamp", "tia_opamp", "tia", "vga", "envelope", "comparator"]

# Simulator set-up, as the sign-off tool writes it for its own decks
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def write_cells(folder, header, netlist):
    """Write cells.sp, which every model deck includes."""
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuit' / (block + '.sp')}" for block in BLOCKS]
    (folder / "cells.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICE_INIT)


def inner_net(netlist_text, instance, path):
    """Name an inner net of the core, flattened in an extraction and hierarchical in a schematic."""
    flat = path.replace(".", "_")
    if re.search(rf"\s{re.escape(flat)}\s", netlist_text):
        return f"{instance}.{flat}"
    return f"{instance}.{path}"


def run_deck(folder, name, text, outputs):
    """Run one deck in folder and fail unless it wrote every output."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / name
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    print(f"model bench: running {name}", flush=True)
    with open(folder / (deck.stem + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped on {name} with exit code {result.returncode}, see {deck.stem}.log")
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing:
        raise MeasurementError(f"{name} wrote no {', '.join(missing)}, see {deck.stem}.log")


def front_end(folder):
    """Norton current, running mixer admittance and transistor gain from the chain transient."""
    params = read_params(folder / "chain.txt")
    f_if, vs_peak, i_inject, t_start, t_period = require(
        params, ["f_if", "vs_peak", "i_inject", "t_start", "t_period"], "chain.txt"
    )
    table = read_table(folder / "chain.dat")
    time = real_column(table, "time", "chain.dat")
    records = {name: real_column(table, name, "chain.dat") for name in ("vout", "vif", "icore")}

    # Tone at the IF, injected current at twice the IF
    # The core's port carries switch currents a thousand times the IF current at every LO
    # edge, so its tones are Fourier integrals over the simulator's own points.
    output = tone_over_trend(time, records["vout"], f_if, t_start, t_period, periods=1)
    voltage, current, injected_voltage, injected_current = (
        tone_amplitude(time, records[name], frequency, t_start, t_period, periods=1)
        for frequency in (f_if, 2 * f_if)
        for name in ("vif", "icore")
    )
    if abs(injected_voltage) == 0 or abs(output) == 0:
        raise MeasurementError("no IF tone in the chain record")

    # The core's port is a Norton source: icore = i_short - y_mix vif
    admittance = -injected_current / injected_voltage
    if not admittance.real > 0:
        raise MeasurementError(f"running mixer admittance {admittance:.4g} S has no positive conductance")
    short_circuit = current + admittance * voltage
    pin = vs_peak / 2
    return {
        "f_if": f_if,
        "mixer_admittance": admittance,
        "transconductance": abs(short_circuit) / pin,
        "transistor_gain_db": 20 * math.log10(abs(output) / pin),
        "tia_input": voltage / current,
    }


def write_admittance(folder, admittance, f_if):
    """Place the running mixer's admittance as a conductance and a capacitance.

    An inductive susceptance becomes a negative capacitance, which is exact in the AC,
    noise and steady IF runs that use it.
    """
    capacitance = admittance.imag / (2 * math.pi * f_if)
    (folder / "admittance.sp").write_text(f".param g_mix={admittance.real:.9g} c_mix={capacitance:.9g}\n")


def small_signal(folder):
    """Noise runs and IF responses per unit Norton current."""
    noise = read_params(folder / "noise.txt")
    gm, rf_excess, if_noise, rs = require(noise, ["gm", "rf_excess", "if_noise", "rs"], "noise.txt")
    responses = {}
    for step in ("11", "10", "01", "00"):
        name = f"response_{step}.dat"
        table = read_table(folder / name)
        frequency = real_column(table, "frequency", name)
        responses[step] = complex_column(table, "vga", name)
        if step == "11":
            responses["tia"] = complex_column(table, "tia", name)
    return {"gm": gm, "rf_excess": rf_excess, "if_noise": if_noise, "rs": rs}, frequency, responses


def magnitude_at(frequency, response, at):
    """Magnitude of a swept response at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:.4g} Hz lies outside the sweep")
    return math.exp(np.interp(math.log(at), np.log(frequency), np.log(np.abs(response))))


def noise_bandwidth(frequency, response, f_if):
    """Equivalent noise bandwidth of a response, normalised to its gain at the IF."""
    power = np.abs(response) ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))) / magnitude_at(frequency, response, f_if) ** 2


def block_intercepts(folder, f_if):
    """Output-referred intercept amplitudes of the TIA and the VGA from the two-tone runs."""
    params = read_params(folder / "two_tone.txt")
    f_a, f_b, t_start, t_period = require(params, ["f_a", "f_b", "t_start", "t_period"], "two_tone.txt")
    steps = sorted(int(value) for name, value in params.items() if name.startswith("level_"))
    if len(steps) < 2:
        raise MeasurementError("two_tone.txt lists fewer than two levels")
    # Fit every product up to the third order, since the detector's load leaves a slow
    # trend at the VGA output that a plain DFT leaks into the 2 MHz product.
    orders = [(m, n) for m in range(-3, 4) for n in range(-3, 4) if 0 < abs(m) + abs(n) <= 3]
    fitted = sorted({abs(m * f_a + n * f_b) for m, n in orders} - {0.0})
    picks = [fitted.index(frequency) for frequency in (f_a, f_b, f_if)]
    intercepts = {}
    for block in ("tia", "lone"):
        tones, products = [], []
        for step in steps:
            name = f"two_tone_{step}"
            table = read_table(folder / name)
            time = real_column(table, "time", name)
            amplitudes = tones_over_trend(time, real_column(table, block, name), fitted, t_start, t_period)
            amplitude_a, amplitude_b, product = (abs(amplitudes[pick]) for pick in picks)

            # Check the product frequency, and take the equal-tone size that gives the same product
            two_tone_coefficient(f_a, amplitude_a, f_b, amplitude_b, f_if, product)
            tones.append((amplitude_a**2 * amplitude_b) ** (1 / 3))
            products.append(product)
        intercepts[block] = intercept_amplitude(tones, products, 1.0)
    return intercepts, f_a, f_b


def rf_intercept(folder):
    """Intercept of the LNTA and held switch at the pin, from the compression of the RF current."""
    params = read_params(folder / "compression.txt")
    f_rf, t_start, t_period = require(params, ["f_rf", "t_start", "t_period"], "compression.txt")
    pins, gains = [], []
    for step in range(4):
        (peak,) = require(params, [f"vs_peak_{step}"], "compression.txt")
        name = f"compression_{step}"
        table = read_table(folder / name)
        time = real_column(table, "time", name)
        current = abs(tone_amplitude(time, real_column(table, "current", name), f_rf, t_start, t_period))
        pins.append(peak / 2)
        gains.append(current / (peak / 2))

    # Fit the current gain as a1 + (3/4) a3 A^2
    slope, intercept = np.polyfit(np.square(pins), gains, 1)
    return cubic_intercept(intercept, 4 / 3 * slope), pins, gains


def comparator_trip(folder):
    """Trip amplitude of the demodulator with a steady tone, referred to the VGA output (V)."""
    match = re.search(r"^trip_mv\s*=\s*(\S+)", (folder / "threshold.log").read_text(), re.MULTILINE)
    if not match:
        raise MeasurementError("threshold.log prints no trip_mv")
    return float(match.group(1)) / 1000


# thr sits 2/3 of the way from rep to env
THRESHOLD_DIVIDER = 2 / 3

# Pattern deck: 1011 repeated seven times after 3 us of rest
PATTERN = (1, 0, 1, 1)
PATTERN_REST = 3e-6
PATTERN_BIT = 1e-6
PATTERN_REPEATS = 7
# The decode post judges each bit from 0.55 to 1.05 of it. The threshold is read at the middle
# of that window, averaged over one period of the envelope's 4 MHz ripple.
DECISION_AT = 0.8
RIPPLE_PERIOD = 0.25e-6


def window_mean(time, trace, start, stop, name):
    """Time average of trace from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"{name} holds fewer than 3 points from {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    span = time[inside][-1] - time[inside][0]
    return float(np.trapezoid(trace[inside], time[inside]) / span)


def bit_fractions(folder):
    """Threshold at each bit of the last 1011, as a fraction of the envelope step of its ones."""
    name = "pattern.dat"
    table = read_table(folder / name)
    time = real_column(table, "time", name)
    envelope = real_column(table, "env", name)
    threshold = real_column(table, "thr", name)
    start = PATTERN_REST + len(PATTERN) * PATTERN_BIT * (PATTERN_REPEATS - 1)
    last = start + (len(PATTERN) - 1 + DECISION_AT) * PATTERN_BIT + RIPPLE_PERIOD / 2
    if time[-1] < last:
        raise MeasurementError(f"{name} ends at {time[-1] * 1e6:.3g} us, before the last decision window does")

    # Levels at rest, then at each decision instant
    rest_envelope = window_mean(time, envelope, PATTERN_REST - 1e-6, PATTERN_REST, name)
    rest_threshold = window_mean(time, threshold, PATTERN_REST - 1e-6, PATTERN_REST, name)
    rises = []
    for index in range(len(PATTERN)):
        centre = start + (index + DECISION_AT) * PATTERN_BIT
        window = (centre - RIPPLE_PERIOD / 2, centre + RIPPLE_PERIOD / 2)
        rises.append((window_mean(time, envelope, *window, name) - rest_envelope,
                      window_mean(time, threshold, *window, name) - rest_threshold))
    step = np.mean([envelope_rise for bit, (envelope_rise, _) in zip(PATTERN, rises) if bit])
    if not step > 0:
        raise MeasurementError(f"{name}: the envelope does not rise in the ones")
    return tuple((bit, threshold_rise / step) for bit, (_, threshold_rise) in zip(PATTERN, rises))
# BER row: input power and comparator offset referred to the VGA output
ROW_POWER_DBM = -74.0
ROW_OFFSET = 0.015


def fit(folder, corner):
    """Run every block deck at this corner and return the fitted model and its record."""
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    nets = {
        "HOLD_P": inner_net(netlist_text, "xcore", "xmix.gp"),
        "HOLD_N": inner_net(netlist_text, "xcore", "xmix.gn"),
        "LNTA_OUT": "xcore.out",
    }

    def deck(name):
        text = (DECKS / name).read_text()
        for placeholder, net in nets.items():
            text = text.replace(placeholder, net)
        return text

    # Front end with the running mixer
    run_deck(folder, "chain.sp", deck("chain.sp"), ["chain.dat", "chain.txt"])
    front = front_end(folder)
    f_if = front["f_if"]
    write_admittance(folder, front["mixer_admittance"], f_if)

    # Small-signal, two-tone and compression runs
    run_deck(folder, "small_signal.sp", deck("small_signal.sp"), ["noise.txt"] + [f"response_{s}.dat" for s in ("11", "10", "01", "00")])
    run_deck(folder, "two_tone.sp", deck("two_tone.sp"), ["two_tone.txt"])
    run_deck(folder, "rf_compression.sp", deck("rf_compression.sp"), ["compression.txt"])
    threshold = re.sub(r"^\.include .*\n", "", (ROOT / "bench" / "threshold.sp").read_text(), flags=re.MULTILINE)
    threshold = threshold.replace("\n", "\n.include cells.sp\n", 1)
    run_deck(folder, "threshold.sp", threshold, [])

    noise, frequency, responses = small_signal(folder)
    mixer_resistance = 1 / abs(front["mixer_admittance"])
    noise_factor = receiver_noise_factor(noise["rf_excess"], noise["gm"], noise["if_noise"], noise["rs"], mixer_resistance)
    transconductance = front["transconductance"]
    gain = transconductance * magnitude_at(frequency, responses["11"], f_if)

    # Third-order intercepts, referred to the pin through each block's gain
    rf_ip3, pins, rf_gains = rf_intercept(folder)
    block_ip3, f_a, f_b = block_intercepts(folder, f_if)
    product = abs(2 * f_a - f_b)

    def gains_to(response):
        return [transconductance * magnitude_at(frequency, response, at) for at in (f_a, f_b, product)]

    points = [(rf_ip3, 1.0, 1.0, 1.0), (block_ip3["tia"], *gains_to(responses["tia"])), (block_ip3["lone"], *gains_to(responses["11"]))]
    iip3_dbm = amplitude_to_dbm(intercept_cascade(points))

    # Threshold at each bit, at this corner's VGA amplitude for the BER row
    amplitude = output_amplitude(20 * math.log10(gain), ROW_POWER_DBM)
    run_deck(folder, "threshold_pattern.sp", deck("threshold_pattern.sp").replace("AMPLITUDE", f"{amplitude:.6g}"), ["pattern.dat"])
    fractions = bit_fractions(folder)

    trip = comparator_trip(folder)
    model = ReceiverModel(
        corner=corner,
        gain_db=20 * math.log10(gain),
        noise_figure_db=10 * math.log10(noise_factor),
        noise_bandwidth_hz=noise_bandwidth(frequency, responses["11"], f_if),
        decision_offset=trip * (1 - THRESHOLD_DIVIDER),
        bit_fractions=fractions,
        iip3_dbm=iip3_dbm,
    )

    record = {
        "corner": corner,
        "f_if": f_if,
        "transconductance": transconductance,
        "mixer_impedance_ohm": [(1 / front["mixer_admittance"]).real, (1 / front["mixer_admittance"]).imag],
        "tia_input_ohm": [front["tia_input"].real, front["tia_input"].imag],
        "transistor_gain_db": front["transistor_gain_db"],
        "gain_db": model.gain_db,
        "noise_figure_db": model.noise_figure_db,
        "noise_bandwidth_hz": model.noise_bandwidth_hz,
        "trip": trip,
        "decision_offset": model.decision_offset,
        "bit_fractions": [list(pair) for pair in model.bit_fractions],
        "pattern_amplitude": amplitude,
        "iip3_dbm": iip3_dbm,
        "rf_ip3_dbm": amplitude_to_dbm(rf_ip3),
        "tia_output_ip3": block_ip3["tia"],
        "vga_output_ip3": block_ip3["lone"],
        "noise": noise,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    # Conversion gain against IF at each gain step
    columns = [frequency] + [20 * np.log10(transconductance * np.abs(responses[step])) for step in ("11", "10", "01", "00")]
    np.savetxt(folder / "if_response.dat", np.column_stack(columns), fmt="%.6g", header="frequency gain_11 gain_10 gain_01 gain_00", comments="")
    return model, record


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # Fit everything before printing a figure
    try:
        write_cells(folder, header, netlist)
        model, record = fit(folder, corner)
        ber = model.worst_ber(ROW_POWER_DBM, ROW_OFFSET)
        sensitivity = model.sensitivity_dbm(ROW_OFFSET)
    except MeasurementError as error:
        print(f"model bench at {corner} failed: {error}", file=sys.stderr)
        return 1

    impedance = record["mixer_impedance_ohm"]
    print(f"model at corner {corner}")
    tia = record["tia_input_ohm"]
    print(f"running mixer at the IF: {impedance[0]:.4g} {impedance[1]:+.4g}j ohm, Norton transconductance {record['transconductance'] * 1e3:.4g} mS")
    print(f"TIA input at the IF: {tia[0]:.4g} {tia[1]:+.4g}j ohm")
    print(f"conversion gain {model.gain_db:.2f} dB (model), {record['transistor_gain_db']:.2f} dB (transistors)")
    print(f"noise figure {model.noise_figure_db:.2f} dB, IF noise bandwidth {model.noise_bandwidth_hz / 1e6:.3g} MHz")
    print(f"demodulator trip {record['trip'] * 1e3:.2f} mV, decision offset {model.decision_offset * 1e3:.2f} mV at the VGA output")
    levels = " ".join(f"{fraction:.3f}" for _, fraction in model.bit_fractions)
    print(f"threshold at the bits of 1011 with {record['pattern_amplitude'] * 1e3:.4g} mV at the VGA output: {levels} of the one level")
    print(f"intercepts: LNTA {record['rf_ip3_dbm']:.1f} dBm at the pin, TIA {record['tia_output_ip3'] * 1e3:.4g} mV and VGA {record['vga_output_ip3'] * 1e3:.4g} mV at their outputs")
    print(f"sensitivity {sensitivity:.2f} dBm at a BER of 1e-3 with {ROW_OFFSET * 1e3:.0f} mV offset")
    print(f"gain_error_db = {abs(model.gain_db - record['transistor_gain_db']):.6g}")
    print(f"ber_m74 = {ber:.6g}")
    print(f"iip3_dbm = {model.iip3_dbm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
