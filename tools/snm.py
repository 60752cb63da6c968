#!/usr/bin/env python3
# ==============================================================================
# snm.py  Largest square of a bitcell butterfly
# ==============================================================================
"""Read the two half-butterfly sweeps of benches/snm.sp and print the read SNM.

Each file holds columns v-sweep, v(xcell.q), v(xcell.qb). On a line of slope 1
the two curves are cut at the opposite corners of the square that fits between
them, so the square side in a lobe is the largest difference of the x
coordinates along such lines (Seevinck's 45-degree method).
"""

import os
import sys

import numpy as np

FILES = ("snm_q.dat", "snm_qb.dat")
COLUMNS = ("v-sweep", "v(xcell.q)", "v(xcell.qb)")


class SnmError(Exception):
    pass


def read_curve(path):
    """Return (q, qb) arrays from one wrdata file."""
    if not os.path.isfile(path):
        raise SnmError(f"{path}: missing, the sweep did not run")
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise SnmError(f"{path}: header {header} is not {list(COLUMNS)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SnmError(f"{path}: unreadable data ({error})") from error
    if data.shape[0] < 20 or data.shape[1] != 3:
        raise SnmError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                       "expected at least 20 rows of 3")
    if not np.all(np.isfinite(data)):
        raise SnmError(f"{path}: data holds nan or inf")
    return data[:, 1], data[:, 2]


def lobe_sides(curve_a, curve_b, points=4001):
    """Largest square side in each lobe of the butterfly made by two curves.

    Both curves are (x, y) point sets of falling transfer curves. Returns the
    sides of the lobe where curve_a lies up and right of curve_b, then the
    other one. A lobe that has closed gives a negative side.
    """
    def x_along_diagonals(x, y):
        c = x - y
        order = np.argsort(c)
        c, x = c[order], x[order]
        if np.any(np.diff(c) <= 0):
            keep = np.concatenate(([True], np.diff(c) > 0))
            c, x = c[keep], x[keep]
        return c, x

    c_a, x_a = x_along_diagonals(*curve_a)
    c_b, x_b = x_along_diagonals(*curve_b)
    low, high = max(c_a[0], c_b[0]), min(c_a[-1], c_b[-1])
    if not high > low:
        raise SnmError("the two curves share no diagonal, check the sweep ranges")
    grid = np.linspace(low, high, points)
    difference = np.interp(grid, c_a, x_a) - np.interp(grid, c_b, x_b)
    return float(difference.max()), float(-difference.min())


def read_snm(directory):
    curve_q = read_curve(os.path.join(directory, FILES[0]))
    curve_qb = read_curve(os.path.join(directory, FILES[1]))
    return min(lobe_sides(curve_q, curve_qb))


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        snm = read_snm(directory)
    except SnmError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
