"""Long signoff sim runs with their progress."""

import subprocess
import sys
import time
from pathlib import Path

INTERVAL = 60


def progress_lines(folder):
    """Return the newest progress line of each run under folder."""
    lines = []
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        steps = [line for line in log.read_text(errors="replace").splitlines() if ": run " in line]
        if steps:
            lines.append(f"{log.parent.name}: {steps[-1].split(': ', 1)[1]}")
    return lines


def result_lines(folder):
    """Return the bit lines that each run's post printed."""
    lines = []
    for log in sorted(Path(folder).glob("spec/*/*/post.log")):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith(("sent ", "ones between", "bits that change")):
                lines.append(f"{log.parent.name}: {line}")
    return lines


def main(arguments):
    if len(arguments) < 3 or arguments[0] != "--out":
        print("usage: python3 scripts/follow.py --out FOLDER signoff sim ...", file=sys.stderr)
        return 2
    folder = Path(arguments[1])
    command = arguments[2:] + ["--out", str(folder)]

    # Start the run and report every minute
    print("running:", " ".join(command), flush=True)
    start = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    shown = {}
    while True:
        try:
            output, _ = process.communicate(timeout=INTERVAL)
            break
        except subprocess.TimeoutExpired:
            minutes = (time.monotonic() - start) / 60
            news = [line for line in progress_lines(folder) if shown.get(line.split(":", 1)[0]) != line]
            for line in news:
                shown[line.split(":", 1)[0]] = line
                print(f"[{minutes:5.1f} min] {line}", flush=True)
            if not news:
                print(f"[{minutes:5.1f} min] still running", flush=True)

    # Print what signoff and the posts said
    print(output, end="", flush=True)
    for line in result_lines(folder):
        print(line)
    print(f"took {(time.monotonic() - start) / 60:.1f} min")
    return process.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
