"""CPU time of a command, by bench."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CLOCK_TICKS = os.sysconf("SC_CLK_TCK")

# Run folders of signoff, e.g. build/signoff/rx/spec/decode/ss_cold_sample_2/run.sp
RUN_FOLDER = re.compile(r"/spec/(?P<bench>[^/]+)/(?P<corner>[^/]+)(/|$)")
FAULT_FOLDER = re.compile(r"/fault[s]?/(?P<fault>[^/]+)/")


def bench_of(command_line, folder):
    """Bench name of a process from its command line or its working folder, or None."""
    for text in (command_line, folder):
        found = RUN_FOLDER.search(text or "")
        if found:
            fault = FAULT_FOLDER.search(text)
            name = found.group("bench")
            return f"{name} (fault {fault.group('fault')})" if fault else name
    return None


def children(pid):
    """Every descendant of pid, from /proc."""
    parents = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        parents.setdefault(int(fields[1]), []).append(int(entry.name))
    found, queue = [], [pid]
    while queue:
        for child in parents.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


def own_seconds(pid):
    """User and system time of one process, without its children."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / CLOCK_TICKS


def describe(pid):
    command_line = Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
    try:
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        folder = ""
    return command_line, folder


def summary(wall, total, by_bench, cores):
    lines = [f"cores {cores}", f"wall {wall / 60:.2f} min", f"cpu {total / 60:.2f} min (user and system, whole tree)"]
    sampled = sum(by_bench.values())
    for bench, seconds in sorted(by_bench.items(), key=lambda item: -item[1]):
        lines.append(f"bench {bench}: {seconds / 60:.1f} min")
    lines.append(f"benches together {sampled / 60:.1f} min (sampled from /proc), the rest {(total - sampled) / 60:.1f} min")
    return lines


def watch(command, interval, say):
    start = time.monotonic()
    process = subprocess.Popen(command)
    seen = {}
    while True:
        finished, status, usage = os.wait4(process.pid, os.WNOHANG)
        if finished:
            break
        for pid in children(process.pid):
            try:
                if pid not in seen:
                    command_line, folder = describe(pid)
                    seen[pid] = [bench_of(command_line, folder), 0.0]
                seen[pid][1] = own_seconds(pid)
            except OSError:
                continue
        time.sleep(interval)
    wall = time.monotonic() - start
    by_bench = {}
    for bench, seconds in seen.values():
        if bench:
            by_bench[bench] = by_bench.get(bench, 0.0) + seconds
    total = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    for line in summary(wall, total, by_bench, os.cpu_count()):
        say(line)
    return code


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs a command and prints its wall and CPU time, by bench.")
    parser.add_argument("--interval", type=float, default=1.0, help="seconds between samples of /proc")
    parser.add_argument("--out", type=Path, help="file that the summary is appended to")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    options = parser.parse_args(arguments)
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command to run")

    def say(line):
        print(f"cpu_watch: {line}", flush=True)
        if options.out:
            with options.out.open("a") as out:
                out.write(line + "\n")

    return watch(command, options.interval, say)


if __name__ == "__main__":
    sys.exit(main())
