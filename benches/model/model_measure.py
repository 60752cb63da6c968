#!/usr/bin/env python3
# ==============================================================================
# model_measure.py  Reads block runs and derives the model parameters
# ==============================================================================
"""Parsing of ngspice logs and data files, and the arithmetic that turns
block-run figures into model parameters."""

import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")

# order and units of the parameters in model/params/CORNER.svh
PARAMETERS = [
    ("T_WL_NS",   "clock to the word line of row 15 at 50 %"),
    ("T_RWL_NS",  "replica word line ramp, 0 to 100 %"),
    ("C_RBL_FF",  "replica bitline, detector, precharge and wire"),
    ("V_PRE_V",   "bitline precharge level"),
    ("V_TRIP_V",  "replica detector trip"),
    ("I_REP_UA",  "replica cells, word line up, mean over the fall to the trip"),
    ("I_CELL_UA", "one bitcell of row 15, bitline at the precharge level"),
    ("C_BL_FF",   "bitline with the column periphery, charge over split"),
    ("T_SAE_NS",  "replica trip to SAE at 50 %, 16 columns"),
    ("T_Q0_NS",   "SAE to Q at a split equal to V_PRE"),
    ("TAU_SA_NS", "sense amplifier and latch, per e-fold of split"),
    ("T_VDDP_NS", "SLEEP fall to VDDP within 5 %"),
]


class MeasureError(Exception):
    """A block run gave no figure, or a figure that cannot be used."""


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def parse_measures(text, names):
    """Values of the named .meas results in an ngspice log. A name that is
    missing, failed or printed twice with different values raises."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        value = float(match.group(2))
        if name in found and found[name] != value:
            raise MeasureError(f"{name} printed twice with different values")
        found[name] = value
    failed = [name for name in names if name.lower() not in found]
    if failed:
        raise MeasureError("no value for " + ", ".join(failed))
    for name in names:
        if not math.isfinite(found[name.lower()]):
            raise MeasureError(f"{name} is not finite")
    return {name: found[name.lower()] for name in names}


def read_columns(path, count):
    """Columns of a wrdata file. ngspice repeats the sweep variable before
    each vector, so a file of N vectors has 2N columns; the first column and
    every second one after it are returned."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row") from None
        if len(values) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {2 * count} expected")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows")
    return [list(column) for column in zip(*rows)]


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def crossing(x, y, level):
    """First x where y crosses level, by linear interpolation."""
    for i in range(1, len(x)):
        low, high = y[i - 1] - level, y[i] - level
        if low == 0.0:
            return x[i - 1]
        if low * high < 0.0:
            return x[i - 1] + (x[i] - x[i - 1]) * low / (low - high)
    raise MeasureError(f"the curve never crosses {level}")


def effective_current(voltage, current, low, high):
    """The constant current that discharges a fixed capacitance from high to
    low in the same time as the measured current: the harmonic mean of |I|
    over [low, high], by the trapezoidal rule on the sweep points."""
    if not low < high:
        raise MeasureError(f"empty range {low} to {high}")
    if voltage[0] > low or voltage[-1] < high:
        raise MeasureError(f"the sweep does not cover {low} to {high}")
    points = [(v, abs(i)) for v, i in zip(voltage, current) if low <= v <= high]
    points = [(low, abs(interpolate(voltage, current, low)))] + points + [(high, abs(interpolate(voltage, current, high)))]
    integral = 0.0
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 <= 0.0 or i1 <= 0.0:
            raise MeasureError("the current vanishes inside the range")
        integral += (v1 - v0) * (1.0 / i0 + 1.0 / i1) / 2.0
    return (high - low) / integral


def interpolate(x, y, at):
    for i in range(1, len(x)):
        if x[i - 1] <= at <= x[i]:
            if x[i] == x[i - 1]:
                return y[i]
            return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / (x[i] - x[i - 1])
    raise MeasureError(f"{at} outside the sweep")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def worst(values, largest=True):
    """The largest (or smallest) of a non-empty list of finite values."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values) if largest else min(values)


def fit_sense(v_pre, split_small, t_small, split_large, t_large):
    """t_q0 and tau_sa of t_q = t_q0 + tau_sa ln(v_pre / split) through two runs.
    A split is taken at most at v_pre. Where the two runs resolve within 1 % of
    each other with the smaller split not the slower, the sense time no longer
    depends on the split and tau_sa is 0, with t_q0 the slower of the two; a
    larger reversal means swapped or broken runs."""
    if not 0.0 < split_small < split_large:
        raise MeasureError("the two splits must be positive and distinct, smaller first")
    if t_small < t_large - 0.01 * t_large:
        raise MeasureError(f"SAE to Q is not longer at the smaller split ({t_small} against {t_large} ns)")
    split_small, split_large = min(split_small, v_pre), min(split_large, v_pre)
    if split_small == split_large or t_small <= t_large:
        return max(t_small, t_large), 0.0
    tau = (t_small - t_large) / math.log(split_large / split_small)
    return t_large - tau * math.log(v_pre / split_large), tau


def write_params(path, params, generator):
    """Writes the parameters as SystemVerilog localparams, first line naming the generator."""
    missing = [name for name, _ in PARAMETERS if name not in params]
    if missing:
        raise MeasureError("parameters missing: " + ", ".join(missing))
    lines = [f"// {Path(path).name}  {generator}"]
    for name, about in PARAMETERS:
        lines.append(f"localparam real {name:<9} = {params[name]:.6g};  // {about}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The localparams of a parameter file, by name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"\s*localparam\s+real\s+(\w+)\s*=\s*({NUMBER})\s*;", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name, _ in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path}: parameters missing: " + ", ".join(missing))
    return found


def stale_pct(fresh, committed):
    """Largest difference between two parameter sets, as a share of the larger
    magnitude of the two, so that a parameter at zero in one of them counts."""
    differences = []
    for name, _ in PARAMETERS:
        scale = max(abs(fresh[name]), abs(committed[name]))
        differences.append(0.0 if scale == 0.0 else abs(committed[name] - fresh[name]) / scale * 100.0)
    return max(differences)
