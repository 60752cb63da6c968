#!/usr/bin/env python3
# ==============================================================================
# sleep_stimulus.py  Stimulus of the power-down benches
# ==============================================================================
"""Power-down benches, typed out by make_stimulus.py. The output is generated; edit this script."""

from stimulus_base import (ROWS, BITS, EDGE_NS, Sequence, edge, checkerboard, cell_ic, largest, sums,
                           storage_checks)


def bench_pd_entry():
    # The reset ends at 3 ns and edge 0 acts as edge m+1, so edge 1 takes the
    # first access. Edges 5 and 6 stay asleep, and the nodes are compared two
    # edges after the clamps release.
    words = [checkerboard(row) for row in range(ROWS)]
    sequence = Sequence(11)
    sequence.access(1, 7, True, 0x1234)
    # a write on the edge that samples PD first is still accepted
    sequence.access(2, 9, True, 0xBEEF)
    sequence.pd(2, 7)
    expected = list(words)
    expected[7], expected[9] = 0x1234, 0xBEEF
    return [*sequence.sources(), *cell_ic(words), *storage_checks(expected, edge(10)),
            f".param tstop={edge(10) + 1:g}n"]


SLEEP_STATE = {"sleep": 1, "clamp_n": 0, "grant": 0}


def sleep_ic(prefix="xdut"):
    """The settled sleep state: SLEEP and CLAMP high, READY low, the clock gate closed.

    Each kit flip-flop keeps its state in its slave latch (net5, with net1 and
    net2 its inverse), so those nodes are set as well as Q.
    """
    sequencer = f"{prefix}.xpower.xsequencer"
    lines = ["* asleep: sequencer flip-flops, READY latch and clock enable"]
    for name, bit in SLEEP_STATE.items():
        level, inverse = ("{vdd}", "0") if bit else ("0", "{vdd}")
        cell = f"{sequencer}.xreg_{name}"
        # SLEEP leaves the sequencer, so its node carries the top-level name
        node = f"{prefix}.sleep" if name == "sleep" else f"{sequencer}.{name}"
        lines.append(f".ic v({node})={level} v({cell}.net5)={level} "
                     f"v({cell}.net1)={inverse} v({cell}.net2)={inverse}")
    lines += [f".ic v({sequencer}.xreg_ready.qint)=0 v({sequencer}.xreg_ready.qint_b)={{vdd}}",
              f".ic v({prefix}.xpower.xgate.en)=0 v({prefix}.xpower.xgate.enb)={{vdd}} v({prefix}.xpower.gclk)=0"]
    return lines


# The wake bench's PD source starts to fall this long before the CLK source's
# 50 % point, inside the clock gate's window. That edge refuses the request and
# the next one wakes the macro, which gives the longest wake-up.
WAKE_LEAD_NS = 0.4


def asleep(sequence, wake_edge, lead=None):
    """PD high from the start and no reset. PD falls 0.2 ns after edge
    wake_edge - 1, or LEAD ns before it, and edge wake_edge wakes the macro."""
    sequence.rst_n = [(0.0, 1)]
    if lead is None:
        fall = edge(wake_edge - 1) + 0.2
    else:
        fall = edge(wake_edge - 1) - lead
    sequence.pd_points = [(0.0, 1), (fall, 1), (fall + EDGE_NS, 0)]


def wake_figures(first_read, words):
    lines = ["* wake request to the last bit of the first read at 50 %",
             ".meas tran t_request when v(pd)='vdd/2' fall=1"]
    names = []
    for c in range(BITS):
        lines.append(f".meas tran t_q{c} when v(q{c})='vdd/2' rise=1 from={edge(first_read):g}n")
        names.append(f"t_q{c}")
    lines += largest("t_last", names)
    lines.append(".meas tran wakeup_ns param='(t_last - t_request)*1e9'")
    lines += ["* periphery rail and bitlines at the wake request",
              ".meas tran vddp_at_wake find v(xdut.vddp) when v(pd)='vdd/2' fall=1",
              ".meas tran vddp_at_wake_mv param='vddp_at_wake*1000'"]
    names = []
    for c in range(BITS):
        for line in ("bl", "blb"):
            lines.append(f".meas tran w{line}{c} find v(xdut.{line}{c}) when v(pd)='vdd/2' fall=1")
            names.append(f"w{line}{c}")
    lines += largest("bl_at_wake", names, "min")
    lines.append(".meas tran bl_min_at_wake_mv param='bl_at_wake*1000'")
    lines += ["* Q must be low from the wake until the first read", *held_low(edge(first_read))]
    return lines + rail_figures()


def rail_figures():
    """VDDP ramp from SLEEP falling, and VDDP when CLAMP falls, as a share of VDD."""
    return [".save v(xdut.sleep) v(xdut.clamp) v(xdut.vddp)",
            "* periphery rail ramp and its level when the clamps release",
            ".meas tran t_sleep_fall when v(xdut.sleep)='vdd/2' fall=1",
            ".meas tran t_vddp_95 when v(xdut.vddp)='0.95*vdd' rise=1",
            ".meas tran vddp_ramp_ns param='(t_vddp_95 - t_sleep_fall)*1e9'",
            ".meas tran vddp_clamp find v(xdut.vddp) when v(xdut.clamp)='vdd/2' fall=1",
            ".meas tran vddp_at_clamp_pct param='vddp_clamp/vdd*100'"]


def held_low(until):
    lines, names = [], []
    for c in range(BITS):
        lines.append(f".meas tran early_q{c} max v(q{c}) from=1n to={until:g}n")
        lines.append(f".meas tran e_early_q{c} param='early_q{c} > 0.3*vdd ? 1 : 0'")
        names.append(f"e_early_q{c}")
    return lines + sums("q_high_asleep", names)


def read_and_cell_checks(sequence, words, at):
    """The sequence's reads and every storage node at AT, summed into errors."""
    return [*sequence.checks("read_errors"), *storage_checks(words, at, "cell_errors"),
            ".meas tran errors param='read_errors + cell_errors'"]


def sleep_words():
    words = [checkerboard(row) for row in range(ROWS)]
    words[5] = 0xFFFF
    return words


def bench_wake():
    sequence = Sequence(7)
    asleep(sequence, 3, WAKE_LEAD_NS)
    for k in range(3, 6):
        sequence.access(k, 5, False)
    sequence.reads.append((5, 5, 0xFFFF))
    lead = ["* PD fall before the refusing edge, at the pins",
            f".meas tran t_refusing_edge when v(clk)='vdd/2' rise=1 from={edge(2) - 1:g}n",
            ".meas tran pd_lead_ns param='(t_refusing_edge - t_request)*1e9'"]
    return [*sequence.sources(), *sleep_ic(), *cell_ic(sleep_words()), *sequence.checks(),
            *wake_figures(5, 0xFFFF), *lead, f".param tstop={edge(6) + 1:g}n"]


def bench_retention():
    """Rows 0 and 1 hold inverse words, so their reads take every column both
    ways, and row 5 holds all ones. Every storage node is then compared."""
    words = sleep_words()
    sequence = Sequence(8)
    asleep(sequence, 2)
    for k in range(2, 4):
        sequence.access(k, 0, False)
    for k, row in enumerate((0, 1, 5), start=4):
        sequence.read(k, row, words[row])
    restore = [f"* array supply lowered while asleep, restored from {edge(0):g} ns to {edge(0) + 5:g} ns",
               f"vvdda vdda_src 0 pwl(0 {{vdda_retain}} {edge(0):g}n {{vdda_retain}} {edge(0) + 5:g}n {{vdda}})"]
    return [*sequence.sources(), *restore, *sleep_ic(), *cell_ic(words, "vdda_retain"),
            *read_and_cell_checks(sequence, words, edge(7)), f".param tstop={edge(7) + 1:g}n"]


def bench_wake_reset():
    """Wake by the shortest legal RST_N pulse, one period, released 1 ns before edge 4.

    RST_N is released synchronously by the system, so edge 4 acts as edge m+1
    and is refused, and edge 5 is the first access accepted. Writes to the
    all-ones row on edges 3 and 4 must be lost, and the writes to row 6 on
    edges 5 and 6 must land. Both rows are read back, and then every storage
    node is compared.
    """
    words = sleep_words()
    sequence = Sequence(10)
    asleep(sequence, 3)
    sequence.rst_n = [(0.0, 1), (edge(4) - 11.0, 1), (edge(4) - 11.0 + EDGE_NS, 0),
                      (edge(4) - 1.0, 0), (edge(4) - 1.0 + EDGE_NS, 1)]
    for k in (3, 4):
        sequence.access(k, 5, True, 0x0000)
    for k in (5, 6):
        sequence.access(k, 6, True, 0x1234)
    expected = list(words)
    expected[6] = 0x1234
    sequence.read(7, 5, expected[5])
    sequence.read(8, 6, expected[6])
    return [*sequence.sources(), *sleep_ic(), *cell_ic(words), *read_and_cell_checks(sequence, expected, edge(9)),
            *rail_figures(), f".param tstop={edge(9) + 1:g}n"]


def bench_reset_asleep():
    """RST_N pulsed while asleep with PD held high: the macro must go back to sleep."""
    sequence = Sequence(9)
    sequence.rst_n = [(0.0, 1), (edge(1) + 0.5, 1), (edge(1) + 0.5 + EDGE_NS, 0),
                      (edge(2) + 0.5, 0), (edge(2) + 0.5 + EDGE_NS, 1)]
    sequence.pd_points = [(0.0, 1)]
    return [*sequence.sources(), *sleep_ic(), *cell_ic(sleep_words()),
            "* SLEEP must fall with the reset and rise again through the entry edges",
            f".meas tran t_sleep_off when v(xdut.sleep)='vdd/2' fall=1",
            f".meas tran t_released when v(rst_n)='vdd/2' rise=1",
            f".meas tran t_sleep_on when v(xdut.sleep)='vdd/2' rise=1 from={edge(2):g}n",
            ".meas tran resleep_ns param='(t_sleep_on - t_released)*1e9'",
            f".param tstop={edge(8):g}n"]


# Asleep, every input sits at a static level but a running CLK. A pin held high
# is fed by its bench driver rather than the macro's supplies, so its current
# is added to its case. A running CLK is left out, because its driver only
# charges and discharges gates in each period.
STATIC_PINS = ["ce", "we", *(f"a{i}" for i in range(4)), *(f"d{c}" for c in range(BITS)), "pd", "rst_n"]
SLEEP_LEVELS = {"pd": 1, "rst_n": 1}
LEAKAGE_CASES = [
    # suffix, CLK (running, 0 or 1), level of A, CE, WE and D
    ("", "running", 0),
    ("high", "running", 1),
    ("clklow", 0, 0),
    ("clklowhigh", 0, 1),
    ("clkhigh", 1, 0),
    ("clkhighhigh", 1, 1),
]


def high_pins(level, clock="running"):
    pins = [pin for pin in STATIC_PINS if SLEEP_LEVELS.get(pin, level)]
    return pins + ["clk"] if clock == 1 else pins


def leakage_macro(suffix, clock, level):
    """One sleeping macro with its supplies, input drivers, pin sensors and Q loads."""
    state = "high" if level else "low"
    held = "running" if clock == "running" else f"held {'high' if clock else 'low'}"
    lines = [f"* macro xdut{suffix}: CLK {held}, A, CE, WE and D {state}, PD and RST_N high",
             f"vvdd{suffix} vdd_src{suffix} 0 {{vdd}}",
             f"rvdd{suffix} vdd_src{suffix} vdd{suffix} 0.5",
             f"vvdda{suffix} vdda_src{suffix} 0 {{vdda}}",
             f"rvdda{suffix} vdda_src{suffix} vdda{suffix} 0.5"]
    lines.append("* input drivers, each through a 0 V source that reads its pin current")
    if clock == "running":
        lines.append(f"xbclk{suffix} clk{suffix} clk_in vdrv 0 sg13g2_buf_4")
    else:
        lines += [f"xbclk{suffix} clk_drv{suffix} {'vdrv' if clock else '0'} vdrv 0 sg13g2_buf_4",
                  f"vpin_clk{suffix} clk_drv{suffix} clk{suffix} 0"]
    for pin in STATIC_PINS:
        driven = "vdrv" if SLEEP_LEVELS.get(pin, level) else "0"
        name = "rst" if pin == "rst_n" else pin
        lines += [f"xb{name}{suffix} {pin}_drv{suffix} {driven} vdrv 0 sg13g2_buf_1",
                  f"vpin_{pin}{suffix} {pin}_drv{suffix} {pin}{suffix} 0"]
    pins = [f"{pin}{suffix}" for pin in STATIC_PINS[:22]]
    outputs = [f"q{c}{suffix}" for c in range(BITS)]
    lines += [f"xdut{suffix} clk{suffix} " + " ".join(pins[:6]),
              "+ " + " ".join(pins[6:]),
              "+ " + " ".join(outputs),
              f"+ pd{suffix} rst_n{suffix} ready{suffix} vdd{suffix} vdda{suffix} 0 sram16x16",
              "* Q loads"]
    for c in range(BITS):
        lines += [f"xlq{c}{suffix} ql{c}{suffix} q{c}{suffix} vdrv 0 sg13g2_inv_1",
                  f"xcq{c}{suffix} q{c}{suffix} 0 cparasitic c=10f"]
    return lines


def worst_of(total, names):
    """The largest of a few measures in one expression, which fails when any of them failed.

    ngspice's max() passes over a failed first argument, and a chain of
    measures carries on from a failed link, so every operand is also summed
    with weight zero.
    """
    expression = names[0]
    for name in names[1:]:
        expression = f"max({expression}, {name})"
    return [f".meas tran {total} param='{expression} + 0*({' + '.join(names)})'"]


def leakage_figures(window):
    """Sleep current of each case, supplies and high pins, and the worst case."""
    lines = ["* mean supply and pin currents over whole periods"]
    saves = []
    for suffix, clock, level in LEAKAGE_CASES:
        saves += [f"i(vvdd{suffix})", f"i(vvdda{suffix})"]
        lines.append(f".meas tran i_supply{suffix} avg par('i(vvdd{suffix}) + i(vvdda{suffix})') {window}")
        names = []
        for pin in high_pins(level, clock):
            saves.append(f"i(vpin_{pin}{suffix})")
            lines.append(f".meas tran i_{pin}{suffix} avg i(vpin_{pin}{suffix}) {window}")
            names.append(f"i_{pin}{suffix}")
        lines += sums(f"i_pins{suffix}", names)
        lines += [f".meas tran pins{suffix}_na param='i_pins{suffix}*1e9'",
                  f".meas tran total{suffix}_na param='-i_supply{suffix}*1e9 + pins{suffix}_na'"]
    suffixes = [suffix for suffix, _, _ in LEAKAGE_CASES]
    lines += worst_of("leakage_na", [f"total{suffix}_na" for suffix in suffixes])
    lines += worst_of("input_pin_na", [f"pins{suffix}_na" for suffix in suffixes])
    lines += [".meas tran clock_delta_na param='abs(i_supply - i_supplyclklow)*1e9'"]
    return [".save " + " ".join(saves), *lines]


def leakage_split(window, suffix):
    """Array, header channel and the always-on rest of one macro."""
    header = f"@n.xdut{suffix}.xpower.xheader.xm5.nsg13_lv_pmos[ids]"
    return [f".save {header}",
            f".meas tran i_array{suffix} avg i(vvdda{suffix}) {window}",
            f".meas tran i_vdd{suffix} avg i(vvdd{suffix}) {window}",
            f".meas tran i_header{suffix} avg {header} {window}",
            f".meas tran array{suffix}_na param='-i_array{suffix}*1e9'",
            f".meas tran header{suffix}_na param='abs(i_header{suffix})*1e9'",
            f".meas tran always_on{suffix}_na param='-i_vdd{suffix}*1e9 - header{suffix}_na'"]


def bench_leakage():
    """Six macros asleep: CLK running, held low and held high, each with every
    input pin low and with A, CE, WE and D high."""
    lines = []
    for suffix, clock, level in LEAKAGE_CASES:
        lines += leakage_macro(suffix, clock, level)
        lines += [line.replace("xdut.", f"xdut{suffix}.") for line in cell_ic(sleep_words())]
        lines += sleep_ic(f"xdut{suffix}")
    first, last = 2, 8
    window = f"from={edge(first):g}n to={edge(last):g}n"
    lines += leakage_figures(window)
    for suffix, _, _ in LEAKAGE_CASES:
        lines += leakage_split(window, suffix)

    # collapsed rail in every case, and the floating bitlines that set the array's share
    rails = [f"v(xdut{suffix}.vddp)" for suffix, _, _ in LEAKAGE_CASES]
    lines.append(".save " + " ".join(rails))
    names = []
    for suffix, _, _ in LEAKAGE_CASES:
        lines.append(f".meas tran vddp{suffix}_avg avg v(xdut{suffix}.vddp) {window}")
        names.append(f"vddp{suffix}_avg")
    lines += worst_of("vddp_asleep", names)
    lines.append(".meas tran vddp_asleep_mv param='vddp_asleep*1000'")
    lines.append(".save " + " ".join(f"v(xdut.{line}{c})" for c in range(BITS) for line in ("bl", "blb")))
    names = []
    for c in range(BITS):
        for line in ("bl", "blb"):
            lines.append(f".meas tran a{line}{c} avg v(xdut.{line}{c}) {window}")
            names.append(f"a{line}{c}")
    lines += largest("bl_high", names)
    lines += largest("bl_low", names, "min")
    lines += [".meas tran bl_high_mv param='bl_high*1000'",
              ".meas tran bl_low_mv param='bl_low*1000'",
              f".param tstop={edge(last):g}n"]
    return lines


BENCHES = {
    "pd_entry": bench_pd_entry,
    "wake": bench_wake,
    "retention": bench_retention,
    "wake_reset": bench_wake_reset,
    "leakage": bench_leakage,
    "reset_asleep": bench_reset_asleep,
}
