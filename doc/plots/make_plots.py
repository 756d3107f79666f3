"""Datasheet plots from the run folders of signoff run and signoff sim."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from fukuro.records import read_table, real_column

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
HERE = Path(__file__).resolve().parent


def s11_points(folder):
    points = re.findall(r"(\d\.\d+) GHz  S11 (-?\d+\.\d+) dB", (folder / "post.log").read_text())
    if not points:
        raise SystemExit(f"no S11 points in {folder}/post.log")
    return [float(frequency) for frequency, _ in points], [float(value) for _, value in points]


def plot_s11(runs):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        frequencies, values = s11_points(runs / "s11" / corner)
        axes.plot(frequencies, values, marker="o", label=corner)
    axes.axhline(-10, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB), LO running")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "s11.png")


def plot_decode(runs):
    table = read_table(runs / "decode" / "tt" / "decode.dat")
    time = real_column(table, "time", "decode.dat") * 1e6
    data = real_column(table, "data", "decode.dat")
    figure, axes = plt.subplots(figsize=(5, 2.4), dpi=100)
    axes.plot(time, data)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("data (V)")
    axes.set_title("1011 at -70 dBm, tt", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "decode_tt.png")


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rx/spec")
    decode_runs = Path(sys.argv[2]) if len(sys.argv) > 2 else runs
    print(f"reading S11 runs in {runs} and decode runs in {decode_runs}")
    plot_s11(runs)
    plot_decode(decode_runs)
    print(f"wrote s11.png and decode_tt.png in {HERE}")


if __name__ == "__main__":
    main()
