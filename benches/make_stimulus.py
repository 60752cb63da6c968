#!/usr/bin/env python3
# ==============================================================================
# make_stimulus.py  Types out bench stimulus and read checks
# ==============================================================================
"""Writes benches/stimulus/NAME.inc for each bench. The output is generated; edit this script."""

import argparse
from pathlib import Path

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


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bench_checkerboard(inverse=False):
    """One pass from the settled awake state: every cell flips in the writes, then all rows are read."""
    sequence = Sequence(FIRST_ACCESS + 2 * ROWS + 1)
    k = FIRST_ACCESS
    for row in range(ROWS):
        sequence.access(k, row, True, checkerboard(row, inverse))
        k += 1
    for row in range(ROWS):
        sequence.read(k, row, checkerboard(row, inverse))
        k += 1
    stored = [checkerboard(row, not inverse) for row in range(ROWS)]
    return [*sequence.sources(), *cell_ic(stored), *sequence.checks(),
            "* READY must be up before the first access",
            f".meas tran ready_first find v(ready) at={edge(FIRST_ACCESS) - 1:g}n",
            f".param tstop={edge(sequence.edges - 1):g}n"]


def write_droop(cycles):
    """How far each bitline falls between the edge and the replica word line at 10 %."""
    lines = ["* bitline droop from the edge to the start of the word line, and the split it leaves"]
    names, pairs = [], []
    for k in cycles:
        for c in range(BITS):
            for line in ("bl", "blb"):
                name = f"d{line}{c}_{k}"
                lines.append(f".meas tran a{name} find v(xdut.{line}{c}) at={edge(k):g}n")
                lines.append(f".meas tran b{name} find v(xdut.{line}{c}) when v(xdut.rwl)='0.1*vdd' rise=1 from={edge(k):g}n")
                # a bitline that the last restore is still raising has no droop
                lines.append(f".meas tran {name} param='max(a{name} - b{name}, 0)'")
                names.append(name)
            pair = f"s{c}_{k}"
            lines.append(f".meas tran {pair} param='abs(dbl{c}_{k} - dblb{c}_{k})'")
            pairs.append(pair)
    lines += largest("droop", names)
    lines.append(".meas tran bl_droop_mv param='droop*1000'")
    lines += largest("early_split", pairs)
    lines.append(".meas tran bl_early_split_mv param='early_split*1000'")
    return lines


def restore_drop(sequence, first):
    """Lowest VDDP while the precharge restores the bitlines after each write, and over the whole run."""
    lines = ["* periphery rail in the low phase after each write, and anywhere"]
    names = []
    for k in range(first, sequence.edges - 1):
        if sequence.levels["WE"][k] and sequence.levels["CE"][k]:
            name = f"vddp_after_{k}"
            lines.append(f".meas tran {name} min v(xdut.vddp) from={edge(k) + HIGH_NS:g}n to={edge(k + 1):g}n")
            names.append(name)
    lines += smallest("vddp_restore", names)
    lines += [".meas tran vddp_drop_pct param='(vdd - vddp_restore)/vdd*100'",
              f".meas tran vddp_any min v(xdut.vddp) from={edge(first):g}n to={edge(sequence.edges - 1):g}n",
              ".meas tran vddp_any_drop_pct param='(vdd - vddp_any)/vdd*100'"]
    return lines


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


def power(first, last):
    return [f"* mean supply power over whole periods, bench drivers excluded",
            f".meas tran ivdd avg i(vvdd) from={edge(first):g}n to={edge(last):g}n",
            f".meas tran ivdda avg i(vvdda) from={edge(first):g}n to={edge(last):g}n",
            ".meas tran power_uw param='-(ivdd*vdd + ivdda*vdda)*1e6'"]


def bench_access():
    word = 0x5555
    inverse = word ^ 0xFFFF
    first = FIRST_ACCESS
    sequence = Sequence(first + 8)
    sequence.access(first, 15, True, word)
    sequence.access(first + 1, 0, True, inverse)
    sequence.read(first + 2, 0, inverse)
    sequence.read(first + 3, 15, word)
    sequence.read(first + 4, 0, inverse)
    sequence.access(first + 5, 3, True, word)
    sequence.read(first + 6, 3, word)
    # droop on each read after a write (review R1); in a write the drivers start with the word line
    return [*sequence.sources(), *cell_ic([0] * ROWS), *sequence.checks(), *access_times([first + 3, first + 4]),
            *held(first + 5, inverse), *write_droop([first + 2, first + 6]), *restore_drop(sequence, first),
            f".param tstop={edge(first + 7):g}n"]


def cycle_energy(name, cycles):
    """Mean energy of the given cycles from VDD and from VDDA, in pJ."""
    lines = [f"* {name} cycle energy"]
    for supply, source in (("vdd", "vvdd"), ("vdda", "vvdda")):
        names = []
        for k in cycles:
            charge = f"q_{name}_{supply}_{k}"
            lines.append(f".meas tran {charge} integ i({source}) from={edge(k):g}n to={edge(k + 1):g}n")
            names.append(charge)
        lines.append(f".meas tran e_{name}_{supply}_pj param='-({' + '.join(names)})/{len(names)}*{supply}*1e12'")
    return lines


def toggles(reads):
    """Q bits that change between consecutive reads, fewest over the run."""
    lines = ["* Q toggles between consecutive reads"]
    names = []
    for (previous, _, _), (k, _, _) in zip(reads, reads[1:]):
        bits = [f"(abs(sq_{k}_{c} - sq_{previous}_{c}) > 0.5*vdd ? 1 : 0)" for c in range(BITS)]
        lines += sums(f"toggles_{k}", bits)
        names.append(f"toggles_{k}")
    return lines + largest("q_toggles", names, "min")


def bench_power():
    """Alternating writes and reads, every D bit and every Q bit changing each time, then idle cycles."""
    words = [checkerboard(row) for row in range(ROWS)]
    pairs = ROWS // 2
    first = FIRST_ACCESS
    sequence = Sequence(first + 2 * pairs + 3)
    for i in range(pairs):
        sequence.access(first + 2 * i, i, True, words[i] ^ 0xFFFF)
        sequence.read(first + 2 * i + 1, pairs + i, words[pairs + i])
    start, stop = first + 2, first + 2 * pairs
    idle = first + 2 * pairs + 1
    return [*sequence.sources(), *cell_ic(words), *sequence.checks(), *power(start, stop),
            *cycle_energy("read", range(start + 1, stop, 2)), *cycle_energy("write", range(start, stop, 2)),
            *cycle_energy("idle", [idle]), *toggles(sequence.reads),
            f".param tstop={edge(sequence.edges - 1):g}n"]


def write(name, lines):
    Path(name).write_text("\n".join([f"* {Path(name).name}  generated by benches/make_stimulus.py, do not edit", *lines, ""]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/stimulus")
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    write(out / "checkerboard.inc", bench_checkerboard())
    write(out / "checkerboard_inverse.inc", bench_checkerboard(inverse=True))
    write(out / "access.inc", bench_access())
    write(out / "power.inc", bench_power())

    # power-down benches
    import sleep_stimulus
    for name, bench in sleep_stimulus.BENCHES.items():
        write(out / f"{name}.inc", bench())


if __name__ == "__main__":
    main()
