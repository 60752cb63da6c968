#!/usr/bin/env python3
# ==============================================================================
# cpu_table.py  CPU minutes of every ngspice run, by bench
# ==============================================================================
"""Sums the time that ngspice prints at the end of each of its logs below a
sign-off folder (Total elapsed time, which includes reading the models), and
prints one row per bench and configuration. A run is one run folder, whose
time is that of every ngspice log in it: run.log of a deck, or the logs of
a command bench's own decks."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
CIRCUIT = re.compile(r"^Circuit: ", re.M)


def run_seconds(log):
    """Seconds of one run; the last figure counts, as ngspice prints it cumulatively."""
    found = ELAPSED.findall(log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log}: no 'Total elapsed time' line")
    return float(found[-1])


def bench_of(log, top):
    """(configuration, bench) from build/signoff/CONFIG/.../BENCH/RUN/run.log."""
    parts = log.relative_to(top).parts
    if len(parts) < 4:
        raise ValueError(f"{log}: not of the form CONFIG/.../BENCH/RUN/run.log")
    return parts[0], "/".join(parts[1:-2])


def is_ngspice_log(log):
    return log.name == "run.log" or CIRCUIT.search(log.read_text(errors="replace")) is not None


def table(top):
    folders = defaultdict(float)
    for log in sorted(top.rglob("*.log")):
        # signoff's own log of a fault run is no ngspice run; those sit under spec/
        if "spec" not in log.relative_to(top).parts[:-1] or not is_ngspice_log(log):
            continue
        folders[log.parent] += run_seconds(log)
    if not folders:
        raise ValueError(f"{top}: no run.log found")
    runs = defaultdict(list)
    for folder, seconds in sorted(folders.items()):
        runs[bench_of(folder / "run.log", top)].append(seconds)
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff")
    parser.add_argument("--budget", type=float, default=200, help="CPU minutes for the whole run")
    parser.add_argument("--longest", type=float, default=20, help="CPU minutes for one run")
    options = parser.parse_args()
    top = Path(options.folder)
    if not top.is_dir():
        sys.exit(f"cpu_table: {top} is not a folder")
    try:
        runs = table(top)
    except ValueError as error:
        sys.exit(f"cpu_table: {error}")

    print(f"| {'Configuration':<14} | {'Bench':<32} | {'Runs':>4} | {'CPU min':>8} | {'Longest':>8} |")
    print(f"|{'-' * 16}|{'-' * 34}|{'-' * 6}|{'-' * 10}|{'-' * 10}|")
    total, longest = 0.0, 0.0
    for (config, bench), seconds in sorted(runs.items()):
        total += sum(seconds)
        longest = max(longest, max(seconds))
        print(f"| {config:<14} | {bench:<32} | {len(seconds):>4} | {sum(seconds) / 60:>8.1f} | "
              f"{max(seconds) / 60:>8.1f} |")
    print(f"cpu_total_min = {total / 60:.1f} (budget {options.budget:g})")
    print(f"cpu_longest_run_min = {longest / 60:.1f} (budget {options.longest:g})")


if __name__ == "__main__":
    main()
