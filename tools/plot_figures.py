#!/usr/bin/env python3
# ==============================================================================
# plot_figures.py  Datasheet plots from sign-off run folders
# ==============================================================================
"""Draws the read butterfly and the replica-timed read of the datasheet.

The butterfly comes from the files that benches/snm.sp writes in its run
folder. The read is the split bench's run deck, run again with the waveforms
written out.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIGNALS = ["v(rwl)", "v(rbl)", "v(sae)", "v(bl0)", "v(blb0)", "v(wl3)"]


def read_columns(path):
    """Numeric rows of an ngspice wrdata or print file, as columns."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            continue
    if not rows:
        raise SystemExit(f"plot_figures: no numbers in {path}")
    return list(zip(*rows))


def butterfly(folder, out):
    q = read_columns(Path(folder) / "snm_q.dat")
    qb = read_columns(Path(folder) / "snm_qb.dat")
    figure, axes = plt.subplots(figsize=(4, 4))
    axes.plot(q[1], q[2], label="qb driven by q")
    axes.plot(qb[1], qb[2], label="q driven by qb")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title("Read butterfly, one sample")
    axes.legend(fontsize=7)
    axes.set_aspect("equal")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def read_waves(folder, out):
    deck = (Path(folder) / "run.sp").read_text()
    write = "wrdata waves.txt " + " ".join(SIGNALS)
    deck, count = re.subn(r"(?m)^(tran .*)$", r"\1\n" + write, deck, count=1)
    if not count:
        raise SystemExit(f"plot_figures: no tran line in {folder}/run.sp")
    (Path(folder) / "plot.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"plot_figures: ngspice failed in {folder}")
    columns = read_columns(Path(folder) / "waves.txt")
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for index, name in enumerate(SIGNALS):
        axes.plot([t * 1e9 for t in columns[2 * index]], columns[2 * index + 1], label=name[2:-1].upper())
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Replica-timed read, column slice")
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--snm", required=True, help="run folder of one snm sample")
    parser.add_argument("--split", required=True, help="run folder of one split run")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()
    butterfly(options.snm, os.path.join(options.out, "butterfly.png"))
    read_waves(options.split, os.path.join(options.out, "read.png"))


if __name__ == "__main__":
    sys.exit(main())
