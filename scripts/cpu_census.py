#!/usr/bin/env python3
# ------------------------------------------------------------------------
# cpu_census.py  CPU time of every process under a sign-off run
# ------------------------------------------------------------------------
"""Samples /proc while a sign-off runs and charges each process's CPU
time to the bench folder it ran in.

signoff gives every run its own folder, build/signoff/NAME/spec/BENCH/RUN,
and the extraction and checks of a drawn cell run under
build/signoff/NAME/cells/CELL. A process is charged to the first two
levels below the configuration's folder, so ngspice, magic, netgen,
klayout and the flow's tools are all counted. A process seen only
between two samples is missed, so the interval is short and the missed
share is small against benches of minutes.
"""
import argparse
import csv
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def process_times(root):
    """{pid: (name, folder, cpu seconds, last argument)} of the processes that run under root."""
    found = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            folder = os.readlink(f"/proc/{entry.name}/cwd")
            with open(f"/proc/{entry.name}/stat") as handle:
                stat = handle.read()
            with open(f"/proc/{entry.name}/cmdline", "rb") as handle:
                arguments = handle.read().split(b"\0")
        except OSError:
            continue
        if not folder.startswith(root):
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        seconds = (int(fields[11]) + int(fields[12])) / TICKS
        last = next((word.decode(errors="replace") for word in reversed(arguments) if word), "")
        found[int(entry.name)] = (name, folder, seconds, last)
    return found


def charge(folder, root):
    """CONFIG/spec/BENCH or CONFIG/cells/CELL below root, else the folder as given."""
    parts = Path(folder).relative_to(root).parts
    if len(parts) >= 3 and parts[1] in ("spec", "cells"):
        return "/".join(parts[:3])
    return "/".join(parts) or "."


def summary(rows, root):
    """{(group, name): cpu seconds} summed over processes."""
    totals = defaultdict(float)
    for _, name, folder, seconds, _ in rows:
        totals[(charge(folder, root), name)] += seconds
    return dict(totals)


def main():
    parser = argparse.ArgumentParser(description="Charge the CPU time of a sign-off run to its benches.")
    parser.add_argument("--root", required=True, help="the sign-off output folder, e.g. build/signoff")
    parser.add_argument("--out", required=True, help="CSV of every process seen")
    parser.add_argument("--interval", type=float, default=0.5)
    arguments = parser.parse_args()
    root = str(Path(arguments.root).resolve())

    seen = {}
    running = True

    def stop(*_):
        nonlocal running
        running = False

    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    while running:
        for pid, (name, folder, seconds, last) in process_times(root).items():
            seen[pid] = (name, folder, max(seconds, seen.get(pid, ("", "", 0.0, ""))[2]), last)
        time.sleep(arguments.interval)

    rows = [(pid, name, folder, seconds, last) for pid, (name, folder, seconds, last) in seen.items()]
    with open(arguments.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "name", "folder", "cpu_s", "argument"])
        writer.writerows(sorted(rows))
    for (group, name), seconds in sorted(summary(rows, root).items(), key=lambda item: -item[1]):
        print(f"{seconds / 60:9.1f} min  {name:<12} {group}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
