#!/usr/bin/env python3
# ==============================================================================
# model_stimulus.py  Stimulus of the whole-macro read of the model bench
# ==============================================================================
"""Types out the inputs, stored words and measures of one read of row 15
after the opposite word, for the bench drivers of benches/bench_io.inc."""

ROWS = 16
COLUMNS = 16
PERIOD_NS = 10
FIRST_EDGE_NS = 5
READ_EDGE = 2
STOP_NS = 30


def edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def pwl(name, changes):
    """A bench input that starts low and takes each (time, level) with a 0.1 ns edge."""
    points = ["0n 0"]
    level = 0
    for time, new in changes:
        if new == level:
            continue
        points.append(f"{time}n {'{vdd}' if level else 0}")
        points.append(f"{time + 0.1:.1f}n {'{vdd}' if new else 0}")
        level = new
    return f"v{name}_in {name}_in 0 pwl({' '.join(points)})"


def stimulus(word):
    """RST_N released before edge 0, which wakes the sequencer, row 0 read at
    edge 1 and row 15 at edge 2. Every row but row 0 holds word."""
    inverse = word ^ 0xFFFF
    before_first = edge_ns(0) + 1
    before_read = edge_ns(1) + 1
    lines = [
        "* bench inputs, ideal edges into the bench's kit buffers",
        pwl("ce", [(before_first, 1)]),
        pwl("we", []),
        *[pwl(f"a{index}", [(before_read, 1)]) for index in range(4)],
        *[pwl(f"d{index}", []) for index in range(COLUMNS)],
        pwl("pd", []),
        pwl("rst_n", [(3, 1)]),
        "* stored words",
    ]
    for row in range(ROWS):
        value = inverse if row == 0 else word
        for column in range(COLUMNS):
            stored = (value >> column) & 1
            lines.append(f".ic v(xdut.xarray.xc{row}_{column}_q)={{vdda*{stored}}} "
                         f"v(xdut.xarray.xc{row}_{column}_qb)={{vdda*{1 - stored}}}")

    # Q checked before the measured edge and at the end
    lines.append("* wrong bits of the two reads")
    checks = []
    for label, value, at in (("first", inverse, edge_ns(READ_EDGE) - 0.3), ("second", word, STOP_NS - 0.3)):
        for column in range(COLUMNS):
            expected = (value >> column) & 1
            lines.append(f".meas tran q_{label}{column} find v(q{column}) at={at:.1f}n")
            lines.append(f".meas tran wrong_{label}{column} param='abs(q_{label}{column} - {expected}*vdd) > 0.3*vdd ? 1 : 0'")
            checks.append(f"wrong_{label}{column}")
    lines.append(f".meas tran errors_first param='{' + '.join(checks[:COLUMNS])}'")
    lines.append(f".meas tran errors_second param='{' + '.join(checks[COLUMNS:])}'")
    lines.append(".meas tran errors param='errors_first + errors_second'")

    lines.append("* CLK to Q at 50 % on every bit")
    for column in range(COLUMNS):
        lines.append(f".meas tran ta{column} trig v(clk) val='vdd/2' td={edge_ns(READ_EDGE) - 1}n rise=1 "
                     f"targ v(q{column}) val='vdd/2' td={edge_ns(READ_EDGE)}n cross=1")
    return "\n".join(lines) + "\n"
