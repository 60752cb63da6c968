#!/usr/bin/env python3
# ==============================================================================
# stimulus_base.py  Input sequences and read checks of the benches
# ==============================================================================
"""Sequence, waveform and measurement helpers shared by the stimulus of every bench."""

ROWS = 16
BITS = 16
PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
HIGH_NS = 5.0
EDGE_NS = 0.1
INPUT_DELAY_NS = 1.0     # inputs change this long after an edge
SAMPLE_BEFORE_NS = 0.3   # Q is sampled this long before the next edge
FIRST_ACCESS = 1         # edge 0 after the reset acts as edge m+1

INPUTS = ["CE", "WE", "A0", "A1", "A2", "A3", *(f"D{c}" for c in range(BITS)), "PD"]



def edge(k):
    return FIRST_EDGE_NS + k * PERIOD_NS


def checkerboard(row, inverse=False):
    return sum(((row + c + inverse) % 2) << c for c in range(BITS))


class Sequence:
    """Input levels at each rising edge, and the reads that must return a word."""

    def __init__(self, edges):
        self.edges = edges
        self.levels = {name: [0] * edges for name in INPUTS}
        self.rst_n = [(0.0, 0), (3.0, 0), (3.0 + EDGE_NS, 1)]
        self.pd_points = None
        self.reads = []

    def set(self, k, **levels):
        for name, value in levels.items():
            self.levels[name][k] = value

    def access(self, k, row, write, word=0):
        self.set(k, CE=1, WE=int(write), **{f"A{i}": (row >> i) & 1 for i in range(4)})
        if write:
            self.set(k, **{f"D{c}": (word >> c) & 1 for c in range(BITS)})

    def read(self, k, row, word):
        self.access(k, row, False)
        self.reads.append((k, row, word))

    def pd(self, first, last):
        for k in range(first, last):
            self.set(k, PD=1)

    def sources(self):
        lines = ["* bench inputs, ideal edges into the bench's kit buffers"]
        for name in INPUTS:
            if name == "PD" and self.pd_points:
                lines.append(pwl("vpd_in", "pd_in", self.pd_points))
                continue
            points, level = [(0.0, self.levels[name][0])], self.levels[name][0]
            for k in range(1, self.edges):
                if self.levels[name][k] != level:
                    change = edge(k - 1) + INPUT_DELAY_NS
                    points += [(change, level), (change + EDGE_NS, self.levels[name][k])]
                    level = self.levels[name][k]
            lines.append(pwl(f"v{name.lower()}_in", f"{name.lower()}_in", points))
        lines.append(pwl("vrst_n_in", "rst_n_in", self.rst_n))
        return lines

    def checks(self, total="errors"):
        lines = ["* read checks: Q sampled before the next edge, 1 for a wrong bit"]
        names = []
        for k, row, word in self.reads:
            at = edge(k + 1) - SAMPLE_BEFORE_NS
            for c in range(BITS):
                name = f"q_{k}_{c}"
                expected = (word >> c) & 1
                lines.append(f".meas tran s{name} find v(q{c}) at={at:g}n")
                lines.append(f".meas tran e{name} param='abs(s{name} - {expected}*vdd) > 0.3*vdd ? 1 : 0'")
                names.append(f"e{name}")
        lines += sums(total, names)
        return lines


def pwl(name, node, points):
    body = " ".join(f"{t:g}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def sums(total, names, group=16):
    """A sum of many measures, in parts short enough for ngspice's parser."""
    lines, parts = [], []
    for start in range(0, len(names), group):
        part = f"{total}_part{start // group}"
        lines.append(f".meas tran {part} param='{' + '.join(names[start:start + group])}'")
        parts.append(part)
    lines.append(f".meas tran {total} param='{' + '.join(parts) if parts else '0'}'")
    return lines


def cell_ic(words, supply="vdda"):
    """Initial storage node levels for every cell, from one word a row."""
    lines = ["* stored words"]
    for row in range(ROWS):
        for c in range(BITS):
            bit = (words[row] >> c) & 1
            node = f"xdut.xarray.xc{row}_{c}"
            lines.append(f".ic v({node}_q)={{{supply}*{bit}}} v({node}_qb)={{{supply}*{1 - bit}}}")
    return lines


def largest(total, names, pick="max"):
    """The largest of many measures, as a chain of max()."""
    lines = [f".meas tran {total}_0 param='{names[0]}'"]
    for i, name in enumerate(names[1:], 1):
        lines.append(f".meas tran {total}_{i} param='{pick}({total}_{i - 1}, {name})'")
    lines.append(f".meas tran {total} param='{total}_{len(names) - 1}'")
    return lines


def smallest(total, names):
    return largest(total, names, "min")


def held(k, word, total="q_disturb"):
    """Q bits that leave their level at any time in cycle k."""
    lines = [f"* Q must hold through cycle {k}"]
    names = []
    for c in range(BITS):
        bit = (word >> c) & 1
        kind, bad = ("min", "< 0.7*vdd") if bit else ("max", "> 0.3*vdd")
        lines.append(f".meas tran h_{k}_{c} {kind} v(q{c}) from={edge(k):g}n to={edge(k + 1) - SAMPLE_BEFORE_NS:g}n")
        lines.append(f".meas tran eh_{k}_{c} param='h_{k}_{c} {bad} ? 1 : 0'")
        names.append(f"eh_{k}_{c}")
    return lines + sums(total, names)


def storage_checks(words, at, total="errors"):
    """Every storage node against its word at one time."""
    lines = [f"* storage nodes at {at:g} ns"]
    names = []
    for row in range(ROWS):
        lines.append(".save " + " ".join(f"v(xdut.xarray.xc{row}_{c}_q)" for c in range(BITS)))
    for row in range(ROWS):
        for c in range(BITS):
            bit = (words[row] >> c) & 1
            name = f"n_{row}_{c}"
            lines.append(f".meas tran s{name} find v(xdut.xarray.xc{row}_{c}_q) at={at:g}n")
            lines.append(f".meas tran e{name} param='abs(s{name} - {bit}*vdda) > 0.3*vdda ? 1 : 0'")
            names.append(f"e{name}")
    return lines + sums(total, names)


def access_times(reads, total="read_access_ns"):
    """CLK rising to each Q bit at 50 %, on the given read edges, and their largest."""
    lines = ["* CLK to Q at 50 % on every bit"]
    names = []
    for k in reads:
        for c in range(BITS):
            name = f"ta_{k}_{c}"
            lines.append(f".meas tran {name} trig v(clk) val='vdd/2' td={edge(k) - 1:g}n rise=1 "
                         f"targ v(q{c}) val='vdd/2' td={edge(k):g}n cross=1")
            names.append(name)
    lines += largest(total + "_s", names)
    lines.append(f".meas tran {total} param='{total}_s*1e9'")
    return lines
