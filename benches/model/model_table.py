#!/usr/bin/env python3
# ==============================================================================
# model_table.py  Tables of the model document from model bench runs
# ==============================================================================
"""Print the figures and parameter tables of the model document, section 6,
from the command logs of model bench runs."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from rst_table import rst_table  # noqa: E402

CORNERS = ("typ", "slow", "fast", "sf", "fs")

# parameter rows: label, printed name, scale, decimals
PARAMETER_ROWS = [
    ("t_wl",    "t_wl_ns",                1.0,   3),
    ("t_rwl",   "t_rwl_ns",               1.0,   3),
    ("C_rbl",   "c_rbl_ff",               1.0,   2),
    ("V_pre",   "v_pre_v",                1.0,   2),
    ("V_trip",  "v_trip_v",               1.0,   3),
    ("I_rep",   "i_rep_ua",               1.0,   1),
    ("I_cell",  "i_cell_ua",              1.0,   1),
    ("C_bl",    "c_bl_ff",                1.0,   1),
    ("t_sae",   "t_sae_ns",               1.0,   3),
    ("t_q0",    "t_q0_ns",                1.0,   3),
    ("tau_sa",  "tau_sa_ns",              1.0,   4),
    ("t_vddp",  "t_vddp_ns",              1.0,   2),
    ("t_rbl",   "model_t_rbl_ns",         1.0,   3),
    ("V_split", "model_split_mv",         0.001, 3),
    ("t_q",     "model_t_q_ns",           1.0,   3),
]

SUMMARY = ("model_access_ns", "transistor_access_ns", "access_error_pct", "params_stale_pct", "cpu_total_s")

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def parse_figures(text):
    """Figures printed as 'name = number'; a name printed twice with two
    values is refused."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures and figures[name] != value:
            raise TableError(f"{name} printed twice with different values")
        figures[name] = value
    return figures


def read_run(folder):
    """Corners and figures of one model bench run folder (build/signoff/NAME)."""
    logs = sorted(Path(folder).glob("spec/model/*/command.log"))
    if not logs:
        raise TableError(f"{folder}: no model bench log")
    found = []
    for log in logs:
        corner = log.parent.name
        if corner not in CORNERS:
            raise TableError(f"{folder}: unknown corner {corner}")
        figures = parse_figures(log.read_text())
        needed = list(SUMMARY) + [name for _, name, _, _ in PARAMETER_ROWS]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise TableError(f"{folder}, {corner}: no figure for {', '.join(missing)}, so the run did not finish")
        found.append((corner, figures))
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def summary_table(runs):
    rows = [("Corner", "Model (ns)", "Transistors (ns)", "Error (%)", "Stale (%)", "CPU (s)", "Run")]
    for corner, name, figures in runs:
        rows.append((corner, f"{figures['model_access_ns']:.3f}", f"{figures['transistor_access_ns']:.3f}",
                     f"{figures['access_error_pct']:.2f}", f"{figures['params_stale_pct']:.2f}",
                     f"{figures['cpu_total_s']:.0f}", name))
    return rst_table(rows)


def parameter_table(runs):
    rows = [("Parameter",) + tuple(corner for corner, _, _ in runs)]
    for label, name, scale, decimals in PARAMETER_ROWS:
        rows.append((label,) + tuple(f"{figures[name] * scale:.{decimals}f}" for _, _, figures in runs))
    return rst_table(rows)


def tables(folders):
    runs = []
    for folder in folders:
        runs += [(corner, Path(folder).name, figures) for corner, figures in read_run(folder)]
    corners = [corner for corner, _, _ in runs]
    if len(set(corners)) != len(corners):
        raise TableError("two runs of one corner")
    runs.sort(key=lambda run: CORNERS.index(run[0]))
    return summary_table(runs) + "\n\n" + parameter_table(runs) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="run folders, build/signoff/NAME")
    options = parser.parse_args(argv)
    try:
        sys.stdout.write(tables(options.runs))
    except (TableError, OSError) as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
