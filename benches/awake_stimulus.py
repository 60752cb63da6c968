#!/usr/bin/env python3
# ==============================================================================
# awake_stimulus.py  Stimulus of the awake benches
# ==============================================================================
"""Awake benches, typed out by make_stimulus.py. The output is generated; edit this script."""

from stimulus_base import (ROWS, BITS, HIGH_NS, FIRST_ACCESS, Sequence, edge, checkerboard, cell_ic, largest, smallest,
                           sums, held, access_times)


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


def power(first, last):
    return [f"* mean supply power over whole periods, bench drivers excluded",
            f".meas tran ivdd avg i(vvdd) from={edge(first):g}n to={edge(last):g}n",
            f".meas tran ivdda avg i(vvdda) from={edge(first):g}n to={edge(last):g}n",
            ".meas tran power_uw param='-(ivdd*vdd + ivdda*vdda)*1e6'"]


def read_low(cycles):
    """Lowest level of any bitline in the given read cycles."""
    lines = ["* lowest bitline in a read, set by how soon the word line falls after DONE"]
    names = []
    for k in cycles:
        for c in range(BITS):
            for line in ("bl", "blb"):
                name = f"low{line}{c}_{k}"
                lines.append(f".meas tran {name} min v(xdut.{line}{c}) from={edge(k):g}n to={edge(k + 1):g}n")
                names.append(name)
    lines += smallest("read_low", names)
    lines.append(".meas tran bl_read_low_mv param='read_low*1000'")
    return lines


def wrong_bits(total, cycles):
    """Wrong bits of the read checks of the given cycles only."""
    return sums(total, [f"eq_{k}_{c}" for k in cycles for c in range(BITS)])


def bench_access():
    word = 0x5555
    inverse = word ^ 0xFFFF
    first = FIRST_ACCESS
    sequence = Sequence(first + 9)
    # back-to-back writes, one row twice and then the next, every D bit changing;
    # the reads after them give the access after the opposite word
    sequence.access(first, 15, True, inverse)
    sequence.access(first + 1, 15, True, word)
    sequence.access(first + 2, 0, True, inverse)
    sequence.read(first + 3, 0, inverse)
    sequence.read(first + 4, 15, word)
    sequence.read(first + 5, 0, inverse)
    sequence.access(first + 6, 3, True, word)
    sequence.read(first + 7, 3, word)

    # droop on each read after a write (review R1); in a write the drivers start with the word line
    return [*sequence.sources(), *cell_ic([0] * ROWS), *sequence.checks(), *access_times([first + 4, first + 5]),
            *held(first + 6, inverse), *write_droop([first + 3, first + 7]), *restore_drop(sequence, first),
            *read_low([first + 3, first + 4, first + 5]), *wrong_bits("back_to_back_errors", [first + 3, first + 4]),
            f".param tstop={edge(first + 8):g}n"]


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


# Rows written in the power bench, alternating halves and odd and even rows, so
# that the address moves as much as in a run from the low half to the high one.
POWER_ROWS = [0, 9, 2, 11, 4, 13, 6, 15]


def bench_power():
    """Alternating writes and reads, then idle cycles. Each row is written with
    the inverse of its checkerboard word, and each read returns the row written
    one access before, so a failed write shows as wrong bits. Consecutive rows
    differ in parity, so every D bit changes on each write and every Q bit on
    each read. The first read takes row 8, which still holds the opposite word,
    and the last written row is read straight after the last read."""
    words = [checkerboard(row) for row in range(ROWS)]
    first = FIRST_ACCESS
    pairs = len(POWER_ROWS)
    sequence = Sequence(first + 2 * pairs + 3)
    sequence.read(first + 1, 8, words[8])
    for i, row in enumerate(POWER_ROWS):
        sequence.access(first + 2 * i, row, True, words[row] ^ 0xFFFF)
        sequence.read(min(first + 2 * i + 3, first + 2 * pairs), row, words[row] ^ 0xFFFF)
    start, stop = first + 2, first + 2 * pairs
    idle = first + 2 * pairs + 1
    return [*sequence.sources(), *cell_ic(words), *sequence.checks(), *power(start, stop),
            *cycle_energy("read", range(start + 1, stop, 2)), *cycle_energy("write", range(start, stop, 2)),
            *cycle_energy("idle", [idle]), *toggles(sequence.reads),
            f".param tstop={edge(sequence.edges - 1):g}n"]


BENCHES = {
    "checkerboard": bench_checkerboard,
    "checkerboard_inverse": lambda: bench_checkerboard(inverse=True),
    "access": bench_access,
    "power": bench_power,
}
