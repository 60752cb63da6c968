#!/usr/bin/env python3
# ==============================================================================
# model_plot.py  Model against transistor read access by corner
# ==============================================================================
"""Reads the model bench's figures from its signoff run folders and draws the
model's read access against the transistors' at each corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))

import model_measure as measure                         # noqa: E402

CORNERS = ["typ", "slow", "fast", "sf", "fs"]
FIGURES = ["model_access_ns", "transistor_access_ns", "access_error_pct"]


def corner_figures(runs, corners=CORNERS):
    """The figures of each corner, from RUN/spec/model/CORNER*/command.log
    under any of the run folders; a corner found in none of them fails."""
    table = {}
    for corner in corners:
        logs = [log for run in runs for log in sorted(Path(run).glob(f"spec/model/{corner}/command.log"))]
        if not logs:
            raise measure.MeasureError(f"no model run at {corner} in {', '.join(map(str, runs))}")
        table[corner] = measure.parse_measures(logs[-1].read_text(), FIGURES)
        table[corner]["run"] = logs[-1].parents[3].name
    return table


def plot(table, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(table)
    positions = range(len(corners))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.bar([p - 0.18 for p in positions], [table[c]["transistor_access_ns"] for c in corners], 0.36,
             label="transistors, extracted array", color="#4a6fa5")
    axes.bar([p + 0.18 for p in positions], [table[c]["model_access_ns"] for c in corners], 0.36,
             label="model", color="#d9a441")
    for p, corner in zip(positions, corners):
        top = max(table[corner]["transistor_access_ns"], table[corner]["model_access_ns"])
        axes.text(p, top + 0.04, f"{table[corner]['access_error_pct']:.1f} %", ha="center", fontsize=8)
    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("Read access, CLK to Q (ns)")
    axes.set_ylim(0, max(table[c]["transistor_access_ns"] for c in corners) * 1.25)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run folders of the model bench")
    parser.add_argument("--out", default="doc/model_access.png")
    options = parser.parse_args()
    try:
        table = corner_figures(options.runs)
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"model_plot: {error}")
    for corner, values in table.items():
        print(f"{corner:5} {values['model_access_ns']:.3f} {values['transistor_access_ns']:.3f} "
              f"{values['access_error_pct']:.2f} {values['run']}")
    plot(table, options.out)


if __name__ == "__main__":
    main()
