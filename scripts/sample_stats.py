"""Mismatch sample statistics."""

import re
import statistics
import sys
from pathlib import Path

USAGE = """usage: python3 scripts/sample_stats.py FOLDER BENCH CORNER COUNT FIGURE [FIGURE ...]
Reads the figures (name = number) that each sample's run and post printed under
FOLDER/spec/BENCH/CORNER_sample_*, and fails unless there are COUNT samples and each has every figure."""


def sample_figures(folder, bench, corner, count, names):
    """Each figure's values over samples 1 to count, or an error for one that is missing."""
    values = {name: [] for name in names}
    runs = sorted((Path(folder) / "spec" / bench).glob(f"{corner}_sample_*"))
    if len(runs) != count:
        raise SystemExit(f"sample_stats: {len(runs)} sample runs of {bench} at {corner} under {folder}, not {count}")
    for run in runs:
        text = "".join(log.read_text(errors="replace") for log in (run / "run.log", run / "post.log") if log.exists())
        for name in names:
            found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
            if not found:
                raise SystemExit(f"sample_stats: {run} has no figure {name}")
            values[name].append(float(found[-1]))
    return values


def main(arguments):
    if len(arguments) < 5:
        raise SystemExit(USAGE)
    folder, bench, corner, count, *names = arguments
    count = int(count)
    if count < 2:
        raise SystemExit("sample_stats: at least two samples are needed for a spread")
    for name, values in sample_figures(folder, bench, corner, count, names).items():
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        print(f"{bench} {name}: {count} samples, mean {mean:.5g}, sigma {sigma:.3g}, "
              f"mean - 3 sigma {mean - 3 * sigma:.5g}, mean + 3 sigma {mean + 3 * sigma:.5g}, "
              f"least {min(values):.5g}, most {max(values):.5g}")


if __name__ == "__main__":
    main(sys.argv[1:])
