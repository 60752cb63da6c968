#!/usr/bin/env python3
# ==============================================================================
# plot_figures.py  Datasheet plots from sign-off run folders
# ==============================================================================
"""Draws the plots of the datasheet.

The butterfly comes from the files that benches/snm.sp writes in its run
folder. The read and the wake-up are the run decks of the split and wake
benches, run again with the waveforms written out. The bar charts take the
figures of the runs named in their tables below.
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
WAKE_SIGNALS = ["v(clk)", "v(pd)", "v(xdut.sleep)", "v(xdut.clamp)", "v(ready)", "v(xdut.vddp)", "v(xdut.bl0)",
                "v(q0)"]

# ------------------------------------------------------------------------------
# Measured figures of the bar charts
# ------------------------------------------------------------------------------

# Read access on the extracted array, CI run of commit f712399 (access bench)
ACCESS_RUN = "CI run of commit f712399, access bench, extracted array, schematic periphery"
ACCESS_NS = {"typ": 1.37, "slow": 2.20, "fast": 0.89, "sf": 1.67, "fs": 1.79}
ACCESS_LIMIT_NS = 4.0

# Sleep current at fast, 1.32 V, 85 C, leakage bench (run lk_fix2, worst of its
# six macros, CLK held high with the input pins high), and the kit cells of the
# always-on side from the kit cell leakage table (schematic, sequencer note,
# section 6)
LEAKAGE_RUN = "Leakage bench, fast 1.32 V 85 C, CLK and pins high, run lk_fix2"
LEAKAGE_NA = {"Array (VDDA)": 256.6, "Header (VDD to VDDP)": 18.6, "Always-on (VDD)": 103.8,
              "Input pins held high": 3.8}
LEAKAGE_LIMIT_NA = 384.0
ALWAYS_ON_RUN = "Always-on kit cells in their sleep state, cell leakage table (schematic), fast 1.32 V 85 C"
ALWAYS_ON_NA = {"SLEEP flip-flop": 26.2, "CLAMP and grant flip-flops": 41.5, "READY latch": 17.4,
                "Six hand-placed gates": 7.6, "Clock gate": 3.2, "Header driver": 1.2}

# Cycle energy by block at typ, power breakdown of the power bench
POWER_RUN = "Power breakdown of run pwr_power (build/pwr), typ, extracted array"
SMALL_PJ = 0.005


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


def wake_waves(folder, out, simulate=True):
    """The wake bench's run deck again, with the sequence of a wake-up written out."""
    if simulate:
        run_wake(folder)
    draw_wake(folder, out)


def run_wake(folder):
    lines = (Path(folder) / "run.sp").read_text().splitlines()
    if not any(line.lower().startswith(".tran") for line in lines) or lines[-1].lower() != ".end":
        raise SystemExit(f"plot_figures: {folder}/run.sp has no .tran line or no .end at its end")
    # The measurements are left out, since a batch deck with .meas lines and a
    # control section runs its transient twice.
    lines = [line for line in lines[:-1] if not line.lower().startswith(".meas")]
    lines += [".save " + " ".join(WAKE_SIGNALS), ".control", "set wr_singlescale", "run",
              "wrdata waves.txt " + " ".join(WAKE_SIGNALS), ".endc", ".end"]
    (Path(folder) / "plot.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"plot_figures: ngspice failed in {folder}")


def draw_wake(folder, out):
    columns = read_columns(Path(folder) / "waves.txt")
    if len(columns) != 1 + len(WAKE_SIGNALS):
        raise SystemExit(f"plot_figures: {folder}/waves.txt has {len(columns)} columns")
    time = [t * 1e9 for t in columns[0]]
    figure, panels = plt.subplots(4, 1, figsize=(6.5, 6.0), sharex=True)
    groups = ((0, ["v(clk)"]), (1, ["v(pd)", "v(ready)"]), (2, ["v(xdut.sleep)", "v(xdut.clamp)"]),
              (3, ["v(xdut.vddp)", "v(xdut.bl0)", "v(q0)"]))
    for panel, names in groups:
        for name in names:
            index = WAKE_SIGNALS.index(name)
            label = name[2:-1].replace("xdut.", "").upper()
            panels[panel].plot(time, columns[index + 1], label=label, linewidth=0.9)
        panels[panel].set_ylabel("V")
        panels[panel].legend(fontsize=7, loc="upper right", ncol=3)
    panels[3].set_xlabel("time (ns)")
    panels[0].set_title(f"Wake-up from a settled sleep at {Path(folder).name}, run {Path(folder).parts[-4]},"
                        " schematic periphery, extracted array", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def bar_chart(values, title, unit, out, limit=None, width=6.0):
    names = list(values)
    figure, axes = plt.subplots(figsize=(width, 0.45 * len(names) + 1.3))
    axes.barh(names, [values[name] for name in names], color="#4a7ab0")
    for index, name in enumerate(names):
        axes.text(values[name], index, f" {values[name]:g}", va="center", fontsize=7)
    if limit is not None:
        axes.axvline(limit, color="#b04a4a", linestyle="--", linewidth=1)
        axes.text(limit, len(names) - 0.5, f" limit {limit:g}", color="#b04a4a", fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel(unit)
    axes.set_title(title, fontsize=8)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def access_corners(out):
    names = list(ACCESS_NS)
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.bar(names, [ACCESS_NS[name] for name in names], color="#4a7ab0")
    for index, name in enumerate(names):
        axes.text(index, ACCESS_NS[name], f"{ACCESS_NS[name]:.2f}", ha="center", va="bottom", fontsize=7)
    axes.axhline(ACCESS_LIMIT_NS, color="#b04a4a", linestyle="--", linewidth=1)
    axes.text(len(names) - 0.5, ACCESS_LIMIT_NS, "limit 4 ns", color="#b04a4a", fontsize=7, ha="right", va="bottom")
    axes.set_ylim(0, ACCESS_LIMIT_NS * 1.15)
    axes.set_ylabel("CLK to Q (ns)")
    axes.set_xlabel("corner")
    axes.set_title(f"Read access, {ACCESS_RUN}", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def leakage_split(out):
    figure, panels = plt.subplots(2, 1, figsize=(6.5, 4.6))
    for axes, values, title, limit in ((panels[0], LEAKAGE_NA, LEAKAGE_RUN, LEAKAGE_LIMIT_NA),
                                       (panels[1], ALWAYS_ON_NA, ALWAYS_ON_RUN, None)):
        names = list(values)
        axes.barh(names, [values[name] for name in names], color="#4a7ab0")
        for index, name in enumerate(names):
            axes.text(values[name], index, f" {values[name]:g}", va="center", fontsize=7)
        axes.invert_yaxis()
        axes.set_xlabel("nA")
        axes.set_title(title, fontsize=7)
        axes.tick_params(labelsize=7)
    total = sum(LEAKAGE_NA.values())
    panels[0].set_title(f"{LEAKAGE_RUN}, {total:.1f} nA in all against {LEAKAGE_LIMIT_NA:g} nA", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def power_split(path, out):
    """Read, write and idle energy by block from a power_breakdown.json."""
    import json
    content = json.loads(Path(path).read_text())
    try:
        blocks = [dict(name=label, **energy) for _, label, energy in content["blocks"]]
    except (KeyError, TypeError, ValueError):
        raise SystemExit(f"plot_figures: no block table in {path}") from None
    total = {kind: sum(block[kind] for block in blocks) for kind in ("read", "write", "idle")}
    blocks = [block for block in blocks if max(abs(block[kind]) for kind in total) >= SMALL_PJ]
    names = [block["name"] for block in blocks]
    figure, axes = plt.subplots(figsize=(6.5, 0.3 * len(names) + 1.5))
    height = 0.27
    for offset, (kind, colour) in enumerate((("read", "#4a7ab0"), ("write", "#b07a4a"), ("idle", "#7ab04a"))):
        axes.barh([index + (offset - 1) * height for index in range(len(names))],
                  [block[kind] for block in blocks], height=height, label=kind, color=colour)
    axes.set_yticks(range(len(names)))
    axes.set_yticklabels(names, fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("energy a cycle (pJ)")
    axes.legend(fontsize=7)
    axes.set_title(f"{POWER_RUN}\nread {total['read']:.2f}, write {total['write']:.2f}, idle {total['idle']:.2f} pJ"
                   f" a cycle, blocks below {SMALL_PJ * 1000:g} fJ left out", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--snm", help="run folder of one snm sample")
    parser.add_argument("--split", help="run folder of one split run")
    parser.add_argument("--wake", help="run folder of one wake run")
    parser.add_argument("--reuse-waves", action="store_true", help="draw the wake-up from its last waves.txt")
    parser.add_argument("--power", help="power_breakdown.json of a breakdown run")
    parser.add_argument("--bars", action="store_true", help="access and leakage charts from the figures above")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()
    if not any((options.snm, options.split, options.wake, options.power, options.bars)):
        parser.error("nothing to plot")
    if options.snm:
        butterfly(options.snm, os.path.join(options.out, "butterfly.png"))
    if options.split:
        read_waves(options.split, os.path.join(options.out, "read.png"))
    if options.wake:
        wake_waves(options.wake, os.path.join(options.out, "wake.png"), not options.reuse_waves)
    if options.power:
        power_split(options.power, os.path.join(options.out, "power_split.png"))
    if options.bars:
        access_corners(os.path.join(options.out, "access_corners.png"))
        leakage_split(os.path.join(options.out, "leakage_split.png"))


if __name__ == "__main__":
    sys.exit(main())
