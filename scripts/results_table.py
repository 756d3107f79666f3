"""Table of results for the README."""

import csv
import sys
from pathlib import Path

USAGE = """usage: python3 scripts/results_table.py EXTRACTED_FOLDERS SCHEMATIC_FOLDERS
Prints a markdown row for each row of the specification, with the schematic and extracted
figures at each corner, from spec/values.csv of each folder. Folders are separated by commas, and a
later one's figures replace an earlier one's. A figure that no folder holds is a dash."""

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# Rows of the table: the specification's row, its words, its limit, digits shown
ROWS = [
    ("gain", "Conversion gain, maximum gain (dB)", "at least 60", 1),
    ("s11", "S11, worst of nine tones 2.400 to 2.484 GHz (dB)", "at most -10", 1),
    ("nf", "Noise figure estimate, running mixer (dB)", "at most 13 (stretch 10)", 2),
    ("supply_current", "Supply current, LO running (mA)", "at most 3.0 at tt", 2),
    ("decode", "Bit errors, -70 dBm 1011", "0", 0),
    ("decode_mismatch", "Bit errors, -70 dBm 1011, three mismatch samples", "0 at ss_cold", 0),
    ("threshold_spread", "Comparator threshold, 1 sigma of 30 samples (mV)", "at most 5 at ss_cold", 2),
    ("lnta_stability", "LNTA stability factor mu, 0.1 to 10 GHz", "at least 1", 3),
    ("tia_stability", "TIA phase margin, differential (deg)", "at least 45", 1),
    ("tia_cm_stability", "TIA phase margin, common mode (deg)", "at least 45", 1),
    ("vga_stability", "VGA phase margin, worst step, differential (deg)", "at least 45", 1),
    ("vga_cm_stability", "VGA phase margin, worst step, common mode (deg)", "at least 45", 1),
    ("servo_stability", "LNTA bias servo phase margin (deg)", "at least 45", 1),
    ("bias_startup", "Start-up from a dead supply (us)", "at most 10", 2),
]


def read_values(folders):
    """Values by (row, corner) from the spec/values.csv of comma-separated run folders.

    A row's figures at a corner in a later folder replace those of an earlier one.
    """
    values = {}
    for folder in folders.split(","):
        path = Path(folder) / "spec" / "values.csv"
        if not path.exists():
            raise SystemExit(f"results_table: {path} does not exist")
        found = {}
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].replace(",", " ").split()[0]
                found.setdefault((record["row"], corner), []).append(float(record["value"]))
        values.update(found)
    return values


def shown(values, row, corner, digits):
    """The figure of a row at a corner; for sampled rows, the worst sample or the statistic."""
    found = values.get((row, corner), [])
    if not found:
        return "-"
    worst = max(found) if row in ("decode", "decode_mismatch") else found[0]
    return f"{worst:.{digits}f}"


# Rows whose benches hold no drawn part, so that one figure serves both columns
UNDRAWN = {"threshold_spread", "tia_stability", "tia_cm_stability", "vga_stability", "vga_cm_stability",
           "servo_stability"}


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(USAGE)
    extracted, schematic = read_values(arguments[0]), read_values(arguments[1])
    print("| Row | Limit | " + " | ".join(f"{corner} (sch / ext)" for corner in CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for row, words, limit, digits in ROWS:
        if row in UNDRAWN:
            cells = [shown(extracted, row, corner, digits) for corner in CORNERS]
        else:
            cells = [f"{shown(schematic, row, corner, digits)} / {shown(extracted, row, corner, digits)}"
                     for corner in CORNERS]
        print(f"| {words} | {limit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
