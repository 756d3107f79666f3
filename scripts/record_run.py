"""Run record under runs/values."""

import argparse
import csv
import datetime
import shutil
import subprocess
import sys
from pathlib import Path

from datasheet import INDEX_COLUMNS, KINDS, ROOT, RUN_NAME, RecordError, read_index, read_values, report, show


def head_commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git rev-parse --short HEAD failed ({error})") from None
    return result.stdout.strip()


def record(name, kind, folder, command, runs, commit, date, say=report):
    """Copy a run's values CSV to runs/values/NAME.csv and put its line last in runs.csv."""
    if not RUN_NAME.match(name):
        raise RecordError(f"'{name}' is not a run name (letters, digits, '_', '.' and '-')")
    if kind not in KINDS:
        raise RecordError(f"kind '{kind}' is not one of {', '.join(KINDS)}")
    if not command.strip():
        raise RecordError("the command that made the run is not given")

    # Check the values before anything is written
    source = Path(folder) / "spec" / "values.csv"
    rows = read_values(source)
    say(f"record_run: read {show(source)} ({len(rows)} figures)")
    index = Path(runs) / "values" / "runs.csv"
    entries = read_index(index) if index.exists() else []

    # Copy the values and replace the run's line
    index.parent.mkdir(parents=True, exist_ok=True)
    target = index.parent / f"{name}.csv"
    shutil.copyfile(source, target)
    say(f"record_run: wrote {show(target)}")
    entries = [entry for entry in entries if entry["run"] != name]
    entries.append({"run": name, "kind": kind, "command": command, "commit": commit, "date": date})
    with open(index, "w", newline="") as stream:
        writer = csv.DictWriter(stream, INDEX_COLUMNS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        writer.writerows(entries)
    say(f"record_run: wrote {show(index)} ({len(entries)} runs, {name} last)")


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Records a run's figures under runs/values, with its kind, command, commit and date.")
    parser.add_argument("--commit", help="commit of an earlier run (default: git rev-parse --short HEAD)")
    parser.add_argument("name")
    parser.add_argument("kind", help=" or ".join(KINDS))
    parser.add_argument("folder", help="run folder that holds spec/values.csv")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command that made the run")
    options = parser.parse_args(arguments)
    try:
        commit = options.commit or head_commit()
        date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        record(options.name, options.kind, options.folder, " ".join(options.command), ROOT / "runs", commit, date)
    except RecordError as error:
        print(f"record_run: {error}; nothing recorded", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
