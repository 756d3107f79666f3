"""Bit error rate and sensitivity yield over the corners."""

import csv
import json
import sys
from pathlib import Path

import numpy as np

from fukuro.model import ReceiverModel, ber_curve, sensitivity_yield
from fukuro.records import MeasurementError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
POWERS_DBM = np.arange(-90.0, -59.0, 2.0)

# Comparator offset of the BER row, and the spread that the threshold row allows (3 sigma 15 mV)
ROW_OFFSET = 0.015
OFFSET_SIGMA = 0.005
DRAWS = 1000
SEED = 7

FIELDS = ["gain_db", "noise_figure_db", "noise_bandwidth_hz", "decision_offset", "iip3_dbm"]

USAGE = """usage: python3 -m fukuro.model_report RUN_FOLDER CSV_FILE
Reads model.json of every corner under RUN_FOLDER/spec/model, prints BER against input
power, the sensitivity and the sensitivity yield, and writes the BER curves to CSV_FILE."""


def load_model(path):
    """Return the fitted model of one corner from the model bench's record."""
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"missing file {path}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    missing = [field for field in ["corner"] + FIELDS if field not in record]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    values = {}
    for field in FIELDS:
        value = record[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementError(f"{path}: {field} is {value!r}, not a number")
        values[field] = float(value)

    # Threshold at each bit of the pattern, or one fraction for every bit in older records
    if "bit_fractions" in record:
        pairs = record["bit_fractions"]
        if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs):
            raise MeasurementError(f"{path}: bit_fractions is {pairs!r}, not a list of [bit, fraction] pairs")
        if not all(isinstance(item, (int, float)) and not isinstance(item, bool) for pair in pairs for item in pair):
            raise MeasurementError(f"{path}: bit_fractions holds something other than numbers")
        values["bit_fractions"] = tuple(tuple(pair) for pair in pairs)
    elif isinstance(record.get("threshold_fraction"), (int, float)) and not isinstance(record["threshold_fraction"], bool):
        values["threshold_fraction"] = float(record["threshold_fraction"])
    else:
        raise MeasurementError(f"{path} lacks bit_fractions and threshold_fraction")
    return ReceiverModel(corner=record["corner"], **values)


def report(folder, csv_path):
    models = []
    for corner in CORNERS:
        print(f"model report: reading {corner}", flush=True)
        models.append(load_model(Path(folder) / "spec" / "model" / corner / "model.json"))

    print("Model parameters, fitted by the model bench at each corner")
    print(f"{'corner':8} {'gain dB':>8} {'NF dB':>6} {'B_n MHz':>8} {'offset mV':>9} {'IIP3 dBm':>9}")
    for model in models:
        print(
            f"{model.corner:8} {model.gain_db:8.2f} {model.noise_figure_db:6.2f} {model.noise_bandwidth_hz / 1e6:8.3f} "
            f"{model.decision_offset * 1e3:9.2f} {model.iip3_dbm:9.1f}"
        )

    # BER with the row's offset on the worse side
    curves = {model.corner: ber_curve(model, POWERS_DBM, ROW_OFFSET) for model in models}
    print()
    print(f"Bit error rate against input power, comparator offset {ROW_OFFSET * 1e3:.0f} mV on the worse side")
    print(f"{'dBm':>5} " + " ".join(f"{model.corner:>9}" for model in models))
    for index, power in enumerate(POWERS_DBM):
        print(f"{power:5.0f} " + " ".join(f"{curves[model.corner][index]:9.2e}" for model in models))

    print()
    for model in models:
        print(f"sensitivity at {model.corner}: {model.sensitivity_dbm(ROW_OFFSET):.2f} dBm for a BER of 1e-3")

    passed, total = sensitivity_yield(models, OFFSET_SIGMA, DRAWS, SEED)
    print(
        f"sensitivity yield at -74 dBm: {passed} of {total} ({100 * passed / total:.1f}%), "
        f"four corners times {DRAWS} comparator offsets of sigma {OFFSET_SIGMA * 1e3:.0f} mV, seed {SEED}"
    )

    with open(csv_path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "power_dbm", "ber"])
        for model in models:
            for power, ber in zip(POWERS_DBM, curves[model.corner]):
                writer.writerow([model.corner, f"{power:.0f}", f"{ber:.4e}"])


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        report(arguments[0], arguments[1])
    except MeasurementError as error:
        print(f"model report failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
