#!/usr/bin/env python3
# ==============================================================================
# pin_timing.py  Setup, hold, recovery and pulse searches at the pins
# ==============================================================================
"""Searches of the timing windows of the macro pins on transistors."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from rst_table import rst_table  # noqa: E402

PATHS = os.path.join(HERE, "pin_paths.sp")

PERIOD = 10.0
FIRST_EDGE = 5.0
EDGE_NS = 0.1
DELAY_SLACK = 1.10
RAIL_SHARE = 0.25
SETTLE_NS = 4.0
SHORT_GCLK_NS = 2.5
BRACKET = 0.8
# the gate window reaches past 0.8 ns at slow, where a PD fall 0.8 ns before
# the edge woke on the next edge
GATE_BRACKET_NS = 2.0
PULSE_EDGE_NS = 0.02
PULSE_SETTLE_NS = 2.5
SCAN_TRIALS = 8
RUNT_SHARE = 0.3


class PinTimingError(Exception):
    pass


# ==============================================================================
# Waveforms
# ==============================================================================

class Waves:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.columns:
            raise PinTimingError(f"signal {name} missing from the waveform file")
        return self.columns[name]


def read_waves(path):
    if not os.path.isfile(path):
        raise PinTimingError(f"{path}: missing, the simulation did not run")
    with open(path) as handle:
        head = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise PinTimingError(f"{path}:{number}: not a row of numbers") from None
            if len(rows[-1]) != len(head):
                raise PinTimingError(f"{path}:{number}: {len(rows[-1])} columns, header has {len(head)}")
    if len(head) < 2 or len(rows) < 2:
        raise PinTimingError(f"{path}: no waveform in the file")
    data = np.array(rows)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in head]
    time = data[:, 0] * 1e9
    if np.any(np.diff(time) < 0):
        raise PinTimingError(f"{path}: time runs backwards")
    return Waves(time, {name: data[:, index] for index, name in enumerate(names) if index})


def crossings(time, values, level, start, stop):
    """Times and directions (+1 rising, -1 falling) where values cross level in [start, stop]."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment <= stop:
            found.append((moment, 1 if v1 > v0 else -1))
    return found


def level_at(waves, name, moment):
    return float(np.interp(moment, waves.time, waves[name]))


def clock_edge(waves, near, vdd, name="clk"):
    """50 % rising crossing of the clock within 1 ns of its commanded time."""
    found = [moment for moment, direction in crossings(waves.time, waves[name], vdd / 2, near - 1.0, near + 1.0)
             if direction > 0]
    if len(found) != 1:
        raise PinTimingError(f"no single rising edge of {name} near {near:.2f} ns")
    return found[0]


def pin_crossing(waves, name, near, vdd, window=3.0):
    """50 % crossing of an input pin nearest to a commanded time."""
    found = crossings(waves.time, waves[name], vdd / 2, near - window, near + window)
    if not found:
        raise PinTimingError(f"{name} does not cross near {near:.2f} ns")
    return min(found, key=lambda item: abs(item[0] - near))[0]


# ==============================================================================
# Judgement of one edge
# ==============================================================================

def judge_bit(waves, name, vdd, edge, before, after, reference=None, settle=SETTLE_NS):
    """Check one output over an edge: its level before, at most one move, its level after.

    Returns (passed, delay, reason). A bit that must change crosses 50 % exactly
    once in the right direction, no later than DELAY_SLACK times its reference
    delay. A bit that must hold does not cross at all.
    """
    level_before = level_at(waves, name, edge - 0.05)
    if abs(level_before - before * vdd) > RAIL_SHARE * vdd:
        return False, None, f"{name} at {level_before:.3f} V before the edge, expected {before}"
    moves = crossings(waves.time, waves[name], vdd / 2, edge, edge + settle)
    level_after = level_at(waves, name, edge + settle)
    if abs(level_after - after * vdd) > RAIL_SHARE * vdd:
        return False, None, f"{name} at {level_after:.3f} V after the edge, expected {after}"
    if before == after:
        if moves:
            return False, None, f"{name} moved {len(moves)} times while it must hold"
        return True, None, "held"
    direction = 1 if after > before else -1
    if len(moves) != 1 or moves[0][1] != direction:
        return False, None, f"{name} crossed {len(moves)} times"
    delay = moves[0][0] - edge
    if reference is not None and delay > DELAY_SLACK * reference:
        return False, delay, f"{name} delay {delay:.3f} ns against reference {reference:.3f} ns"
    return True, delay, "moved"


# The data latches are open in the low phase before a write, so their outputs
# move before the edge. A data bit must hold the value due at the edge from
# this time after the edge on.
LATCH_SETTLED_NS = 0.2


def judge_latch(waves, name, vdd, edge, value, settle=SETTLE_NS):
    """Check one latch output over the edge that closes it: settled at the due
    value LATCH_SETTLED_NS after the edge, and still there after settle.

    Returns (passed, delay, reason), the delay being the last 50 % crossing
    relative to the edge, or None if the output did not cross near the edge.
    """
    moves = crossings(waves.time, waves[name], vdd / 2, edge - 1.0, edge + settle)
    level_after = level_at(waves, name, edge + settle)
    if abs(level_after - value * vdd) > RAIL_SHARE * vdd:
        return False, None, f"{name} at {level_after:.3f} V after the edge, expected {value}"
    delay = moves[-1][0] - edge if moves else None
    if delay is not None and delay > LATCH_SETTLED_NS:
        return False, delay, f"{name} settled {delay:.3f} ns after the edge"
    return True, delay, "settled"


# ==============================================================================
# Bisection
# ==============================================================================

class Bisection:
    """Bisection by count between a passing and a failing offset.

    The first two trials check the two ends; an end that does not behave as
    given ends the search with an error, so an undecided bracket never passes.
    """

    def __init__(self, name, pass_end, fail_end, count, open_end=False):
        if pass_end == fail_end:
            raise PinTimingError(f"{name}: empty bracket")
        self.open_end = open_end
        self.unbounded = False
        self.name = name
        self.passing = pass_end
        self.failing = fail_end
        self.count = count
        self.step = 0
        self.last_pass = None
        self.last_fail = None

    def done(self):
        return self.unbounded or self.step >= self.count + 2

    def point(self):
        if self.step == 0:
            return self.passing
        if self.step == 1:
            return self.failing
        return (self.passing + self.failing) / 2

    def record(self, passed, detail=None):
        point = self.point()
        if self.step == 0 and not passed:
            raise PinTimingError(f"{self.name}: fails at the passing end {point:+.3f} ns ({detail})")
        if self.step == 1 and passed:
            if not self.open_end:
                raise PinTimingError(f"{self.name}: passes at the failing end {point:+.3f} ns")
            # the circuit still works at the shortest trial, which bounds the figure
            self.unbounded = True
        if passed:
            self.passing = point
            self.last_pass = detail
        else:
            self.failing = point
            self.last_fail = detail
        self.step += 1


# ==============================================================================
# Decks
# ==============================================================================

def pwl(name, node, events, edge=EDGE_NS, vdd_expression="{vdd}"):
    """A PWL source from (time in ns, level) changes, with edges of the given time centred on each change."""
    events = sorted(events)
    level = events[0][1]
    points = [(0.0, level)]
    for moment, new in events[1:]:
        if new == level:
            continue
        if moment - edge / 2 <= points[-1][0]:
            raise PinTimingError(f"{name}: changes at {moment:.3f} ns too close together")
        points.append((moment - edge / 2, level))
        points.append((moment + edge / 2, new))
        level = new
    text = " ".join(f"{moment:.4f}n {vdd_expression if value else 0}" for moment, value in points)
    return f"v{name} {node} 0 pwl({text})"


def clock_source(low_ns=None, high_ns=None):
    high = PERIOD / 2 if high_ns is None else high_ns
    period = PERIOD if low_ns is None else high + low_ns
    start = FIRST_EDGE - EDGE_NS / 2
    return (f"vclk_in clk_in 0 pulse(0 {{vdd}} {start:.4f}n {EDGE_NS}n {EDGE_NS}n "
            f"{high - EDGE_NS:.4f}n {period:.4f}n)")


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


SUPPLIES = """* supplies through a small source resistance, drivers on their own supply
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vdrv vdrv 0 {vdd}
xbclk clk clk_in vdrv 0 sg13g2_buf_4"""


# control-section lines that run the transient and ready wrdata's columns
WAVE_RUN = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run"]


def power_deck(header, events, tstop, waves_name, reset_edge=EDGE_NS):
    lines = [
        "* pin timing trial of the power control, generated by benches/pin_timing/pin_timing.py",
        f".include {header}",
        ".include sg13g2_stdcell.spice",
        f".include {PATHS}",
        SUPPLIES,
        clock_source(),
        pwl("pd_in", "pd_in", events["pd"]),
        pwl("rst_n_in", "rst_n_in", events["rst_n"], edge=reset_edge),
        "xbpd pd pd_in vdrv 0 sg13g2_buf_1",
        "xbrst rst_n rst_n_in vdrv 0 sg13g2_buf_1",
        "xctl clk pd rst_n sleep clamp ready vdd vddp 0 control_path",
        "xloads clk 0 ready clamp vddp 0 pin_loads",
        f".tran 0.01n {tstop:.3f}n 0 0.05n",
        ".control",
        *WAVE_RUN,
        f"wrdata {waves_name} v(clk) v(pd) v(rst_n) v(sleep) v(clamp) v(ready)"
        " v(xctl.xpower.xsequencer.grant) v(xctl.xpower.gclk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Within 1.2 % of gear at reltol 1e-4 on clock to output, and on the late side
INPUT_OPTIONS = ".option method=trap reltol=5e-4"
INPUT_PINS = ["ce", "we", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in range(16)]


def input_deck(header, events, tstop, waves_name, options=""):
    lines = [
        "* pin timing trial of the input path, generated by benches/pin_timing/pin_timing.py",
        f".include {header}",
        ".include sg13g2_stdcell.spice",
        f".include {PATHS}",
        SUPPLIES,
        clock_source(),
        pwl("pd_in", "pd_in", [(0.0, 0)]),
        pwl("rst_n_in", "rst_n_in", [(0.0, 0), (RESET_RELEASE, 1)]),
        "xbpd pd pd_in vdrv 0 sg13g2_buf_1",
        "xbrst rst_n rst_n_in vdrv 0 sg13g2_buf_1",
    ]
    for pin in INPUT_PINS:
        lines.append(pwl(f"{pin}_in", f"{pin}_in", events.get(pin, [(0.0, 0)])))
        lines.append(f"xb{pin} {pin} {pin}_in vdrv 0 sg13g2_buf_1")
    # the power control drives CLAMP, SLEEP, READY and VDDP of the input path
    lines += [
        "xpower clk pd rst_n sleep clamp ready vdd vddp 0 power_control",
        "xpower_wires sleep clamp ready 0 power_control_wires",
        options,
        "xin clk ce we a0 a1 a2 a3 " + " ".join(f"d{bit}" for bit in range(16))
        + " ready clamp sleep ce_q we_q a_q0 a_q1 a_q2 a_q3 d_q0 d_q1 d_q2 d_q3 clkp vddp vdd 0 input_path",
        f".tran 0.01n {tstop:.3f}n 0 0.05n",
        ".control",
        *WAVE_RUN,
        f"wrdata {waves_name} v(clk) v(ce) v(we) v(a0) v(d0) v(ce_q) v(we_q) v(a_q0) v(d_q0) v(d_q2)"
        " v(xin.xregs.dclk) v(clkp) v(ready) v(clamp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Simulation
# ==============================================================================

class Simulator:
    """Runs ngspice decks in a work folder and keeps the CPU seconds of every run."""

    def __init__(self, work, header, vdd):
        self.work = work
        self.header = header
        self.vdd = vdd
        self.runs = 0
        self.cpu = 0.0
        os.makedirs(work, exist_ok=True)
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(kit):
            raise PinTimingError(f"{kit}: kit .spiceinit missing")
        with open(kit) as handle:
            init = handle.read()
        with open(os.path.join(work, ".spiceinit"), "w") as handle:
            handle.write(init + "\nset num_threads=1\n")

    def run(self, name, text):
        deck = os.path.join(self.work, name + ".sp")
        log = os.path.join(self.work, name + ".log")
        waves = name + ".txt"
        if os.path.exists(os.path.join(self.work, waves)):
            os.remove(os.path.join(self.work, waves))
        with open(deck, "w") as handle:
            handle.write(text.replace("WAVES", waves))
        env = dict(os.environ)
        env.setdefault("PDK_ROOT", "/opt/pdk")
        env["PDK"] = "ihp-sg13g2"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.work, stdout=handle,
                                    stderr=subprocess.STDOUT, env=env)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.runs += 1
        with open(log) as handle:
            text_log = handle.read()
        if result.returncode != 0 or re.search(r"(?i)timestep too small|simulation aborted|fatal", text_log):
            raise PinTimingError(f"ngspice failed on {deck}, see {log}")
        return read_waves(os.path.join(self.work, waves))


# ==============================================================================
# Power control searches
# ==============================================================================

# State codes (SLEEP, CLAMP, grant) of the sequencer
ACTIVE = (0, 0, 1)
DRAIN = (0, 0, 0)
WAKE = (0, 1, 0)
ASLEEP = (1, 1, 0)
STATE_BITS = ("sleep", "clamp", "xctl.xpower.xsequencer.grant")

RESET_RELEASE = 2.0


def next_state(state, pd):
    sleep, clamp, grant = state
    return (int(pd and clamp and not grant), int(sleep or (pd and not grant)), int(not pd and not sleep))


def judge_state(waves, vdd, edge, before, after, references=None):
    """All three state bits over one edge, and READY after the falling edge that follows."""
    delays = {}
    for bit, name in enumerate(STATE_BITS):
        reference = None if references is None else references.get(name)
        passed, delay, reason = judge_bit(waves, name, vdd, edge, before[bit], after[bit], reference)
        if not passed:
            return False, delays, reason
        if delay is not None:
            delays[name] = delay
    ready_moves = crossings(waves.time, waves["ready"], vdd / 2, edge, edge + PERIOD / 2 - 0.1)
    if ready_moves:
        return False, delays, "READY moved in the high phase"
    ready = level_at(waves, "ready", edge + PERIOD - 0.3)
    if abs(ready - after[2] * vdd) > RAIL_SHARE * vdd:
        return False, delays, f"READY at {ready:.3f} V before the next edge, expected {after[2]}"
    return True, delays, "state right"


def power_searches():
    """Each search: its stimulus as a function of the offset, and its checks.

    An offset is the commanded time of the input change less the commanded
    clock edge. The figure is read from the pins of the passing trial.
    """
    searches = []

    def pd_search(name, kind, state, pd_before, edge_index, prefix):
        pd_after = 1 - pd_before
        taken = pd_after if kind == "setup" else pd_before
        expected = next_state(state, taken)

        def stimulus(offset):
            events = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)], "pd": prefix + [(edge_time(edge_index) + offset, pd_after)]}
            checks = [(edge_index, state, expected)]
            return events, checks, edge_time(edge_index) + PERIOD + 0.5
        searches.append(dict(name=name, kind=kind, figure="pd_" + kind, input="pd", edge=edge_index,
                             stimulus=stimulus, pass_end=-BRACKET if kind == "setup" else BRACKET,
                             fail_end=BRACKET if kind == "setup" else -BRACKET))

    # ACTIVE after edge 0, tests on edge 1
    pd_search("pd_rise_active_setup", "setup", ACTIVE, 0, 1, [(0.0, 0)])
    pd_search("pd_rise_active_hold", "hold", ACTIVE, 0, 1, [(0.0, 0)])
    pd_search("pd_fall_active_setup", "setup", ACTIVE, 1, 1, [(0.0, 0), (edge_time(0) + 3.0, 1)])
    pd_search("pd_fall_active_hold", "hold", ACTIVE, 1, 1, [(0.0, 0), (edge_time(0) + 3.0, 1)])
    # WAKE from the reset, tests on edge 0
    pd_search("pd_rise_wake_setup", "setup", WAKE, 0, 0, [(0.0, 0)])
    pd_search("pd_rise_wake_hold", "hold", WAKE, 0, 0, [(0.0, 0)])
    pd_search("pd_fall_wake_setup", "setup", WAKE, 1, 0, [(0.0, 1)])
    pd_search("pd_fall_wake_hold", "hold", WAKE, 1, 0, [(0.0, 1)])
    # DRAIN after edge 1, tests on edge 2
    pd_search("pd_fall_drain_setup", "setup", DRAIN, 1, 2, [(0.0, 0), (edge_time(0) + 3.0, 1)])
    pd_search("pd_fall_drain_hold", "hold", DRAIN, 1, 2, [(0.0, 0), (edge_time(0) + 3.0, 1)])

    def reset_search(name, kind, pd):
        def stimulus(offset):
            events = {"rst_n": [(0.0, 0), (edge_time(1) + offset, 1)], "pd": [(0.0, pd)]}
            if kind == "recovery":
                checks = [(1, WAKE, next_state(WAKE, pd))]
            else:
                checks = [(1, WAKE, WAKE), (2, WAKE, next_state(WAKE, pd))]
            return events, checks, edge_time(checks[-1][0]) + PERIOD + 0.5
        searches.append(dict(name=name, kind=kind, figure="rst_" + kind, input="rst_n", edge=1,
                             stimulus=stimulus, pass_end=-BRACKET if kind == "recovery" else BRACKET,
                             fail_end=BRACKET if kind == "recovery" else -BRACKET))

    reset_search("rst_release_recovery", "recovery", 0)
    reset_search("rst_release_removal", "removal", 0)
    reset_search("rst_release_pd_recovery", "recovery", 1)
    reset_search("rst_release_pd_removal", "removal", 1)
    return searches


def pulse_searches():
    """Shortest RST_N low pulse from ACTIVE with READY high, in the high and in the low phase."""
    searches = []
    for phase, start in (("high", 1.5), ("low", 5.2)):
        def stimulus(width, start=start):
            begin = edge_time(1) + start
            events = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1), (begin, 0), (begin + width, 1)], "pd": [(0.0, 0)]}
            return events, begin, edge_time(3) + 0.5
        searches.append(dict(name=f"rst_pulse_{phase}", kind="pulse", figure="rst_pulse", input="rst_n",
                             stimulus=stimulus, pass_end=1.2, fail_end=0.03))
    return searches


def judge_pulse(waves, vdd, begin):
    """After the pulse the sequencer is in WAKE with READY low, and the next edges wake it normally."""
    moves = crossings(waves.time, waves["rst_n"], vdd / 2, begin - 1, begin + 3)
    if [direction for _, direction in moves] != [-1, 1]:
        return False, "RST_N did not make one low pulse"
    # judged a fixed time after the fall, so that a short pulse is not given
    # less time for CLAMP to settle than a long one
    settled = moves[0][0] + PULSE_SETTLE_NS
    for bit, name in enumerate(STATE_BITS):
        if abs(level_at(waves, name, settled) - WAKE[bit] * vdd) > RAIL_SHARE * vdd:
            return False, f"{name} not reset after the pulse"
    if level_at(waves, "ready", settled) > RAIL_SHARE * vdd:
        return False, "READY not reset after the pulse"
    edge_index = int(np.ceil((settled - FIRST_EDGE) / PERIOD + 1e-9))
    edge = clock_edge(waves, edge_time(edge_index), vdd)
    for bit, name in enumerate(STATE_BITS):
        passed, _, reason = judge_bit(waves, name, vdd, edge, WAKE[bit], ACTIVE[bit])
        if not passed:
            return False, reason
    return True, "reset and woke"


def window_stimulus(offset):
    """Asleep after edge 0; PD falls offset before edge 2 (a negative offset is after it)."""
    return {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)], "pd": [(0.0, 1), (edge_time(2) - offset, 0)]}, edge_time(4) + 0.5


def gclk_pulse(waves, vdd, edge):
    """Width of the first GCLK high phase that starts near this edge, or None when GCLK stays low."""
    moves = crossings(waves.time, waves["xctl.xpower.gclk"], vdd / 2, edge - 0.5, edge + PERIOD / 2 + 0.5)
    if not moves:
        peak = np.max(waves["xctl.xpower.gclk"][(waves.time >= edge - 0.5) & (waves.time <= edge + PERIOD / 2)])
        if peak > RUNT_SHARE * vdd:
            return 0.0
        return None
    if moves[0][1] < 0 or len(moves) < 2:
        return 0.0
    return moves[1][0] - moves[0][0]


def judge_window(waves, vdd, allow_next):
    """Wake on edge 2 with a full GCLK pulse, or, where allowed, on edge 3 with none at edge 2."""
    edge3 = clock_edge(waves, edge_time(2), vdd)
    edge4 = clock_edge(waves, edge_time(3), vdd)
    width = gclk_pulse(waves, vdd, edge3)
    if width is not None:
        if width < SHORT_GCLK_NS:
            return False, "this", f"short GCLK pulse of {width:.3f} ns"
        passed, _, reason = judge_state(waves, vdd, edge3, ASLEEP, WAKE)
        return passed, "this", reason
    if not allow_next:
        return False, "next", "woke on the next edge"
    passed, _, reason = judge_state(waves, vdd, edge3, ASLEEP, ASLEEP)
    if not passed:
        return False, "next", reason
    width = gclk_pulse(waves, vdd, edge4)
    if width is None or width < SHORT_GCLK_NS:
        return False, "next", "no full GCLK pulse on the next edge"
    passed, _, reason = judge_state(waves, vdd, edge4, ASLEEP, WAKE)
    return passed, "next", reason


def run_power(simulator, count, log, wanted=lambda name: True, save=lambda results: None):
    vdd = simulator.vdd
    results = {}

    # clock gate delay with the sequencer's load, awake
    events = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)], "pd": [(0.0, 0)]}
    waves = simulator.run("gate_delay", power_deck(simulator.header, events, edge_time(2) + 0.5, "WAVES"))
    delays = []
    for index in (0, 1, 2):
        edge = clock_edge(waves, edge_time(index), vdd)
        gclk = [moment for moment, direction in
                crossings(waves.time, waves["xctl.xpower.gclk"], vdd / 2, edge, edge + 2) if direction > 0]
        if not gclk:
            raise PinTimingError("GCLK did not rise after an awake edge")
        delays.append(gclk[0] - edge)
    results["gate_delay"] = dict(figure="clock_latency", value=max(delays), run="gate_delay")
    log(f"gate_delay_ns = {max(delays):.4f}")

    for search in power_searches():
        if not wanted(search["name"]):
            continue
        bisection = Bisection(search["name"], search["pass_end"], search["fail_end"], count)
        references = None
        while not bisection.done():
            offset = bisection.point()
            events, checks, tstop = search["stimulus"](offset)
            name = f"{search['name']}_{bisection.step}"
            waves = simulator.run(name, power_deck(simulator.header, events, tstop, "WAVES"))
            passed, reason, measured = True, "", None
            found = {}
            for number, (edge_index, before, after) in enumerate(checks):
                edge = clock_edge(waves, edge_time(edge_index), vdd)
                if edge_index == search["edge"]:
                    measured = pin_crossing(waves, search["input"], edge_time(edge_index) + offset, vdd) - edge
                refs = None if references is None else references.get(number)
                ok, delays, why = judge_state(waves, vdd, edge, before, after, refs)
                found[number] = delays
                if not ok:
                    passed, reason = False, why
                    break
            if bisection.step == 0 and passed:
                references = found
            bisection.record(passed, dict(offset=offset, pin_offset=measured, reason=reason, run=name))
        detail = bisection.last_pass
        kind = search["kind"]
        value = -detail["pin_offset"] if kind in ("setup", "recovery") else detail["pin_offset"]
        results[search["name"]] = dict(figure=search["figure"], value=value, run=detail["run"],
                                       pass_offset=bisection.passing, fail_offset=bisection.failing,
                                       fail_reason=(bisection.last_fail or {}).get("reason"))
        log(f"{search['name']}_ns = {value:.4f}")
        save(results)

    for search in pulse_searches():
        if not wanted(search["name"]):
            continue
        bisection = Bisection(search["name"], search["pass_end"], search["fail_end"], count)
        while not bisection.done():
            width = bisection.point()
            events, begin, tstop = search["stimulus"](width)
            name = f"{search['name']}_{bisection.step}"
            waves = simulator.run(name, power_deck(simulator.header, events, tstop, "WAVES", PULSE_EDGE_NS))
            passed, reason = judge_pulse(waves, vdd, begin)
            falls = [m for m, d in crossings(waves.time, waves["rst_n"], vdd / 2, begin - 1, begin + 3) if d < 0]
            rises = [m for m, d in crossings(waves.time, waves["rst_n"], vdd / 2, begin - 1, begin + 3) if d > 0]
            measured = (rises[-1] - falls[0]) if falls and rises else 0.0
            bisection.record(passed, dict(offset=width, pin_offset=measured, reason=reason, run=name))
        detail = bisection.last_pass
        results[search["name"]] = dict(figure="rst_pulse", value=detail["pin_offset"], run=detail["run"],
                                       pass_offset=bisection.passing, fail_offset=bisection.failing,
                                       fail_reason=(bisection.last_fail or {}).get("reason"))
        log(f"{search['name']}_ns = {detail['pin_offset']:.4f}")
        save(results)

    if wanted("gate_window"):
        results.update(run_window(simulator, count, log))
    return results


def run_window(simulator, count, log):
    """The clock gate's window for a PD fall while asleep, then a scan across it."""
    vdd = simulator.vdd
    bisection = Bisection("gate_window", GATE_BRACKET_NS, 0.0, count)
    while not bisection.done():
        offset = bisection.point()
        events, tstop = window_stimulus(offset)
        name = f"gate_window_{bisection.step}"
        waves = simulator.run(name, power_deck(simulator.header, events, tstop, "WAVES"))
        passed, _, reason = judge_window(waves, vdd, allow_next=False)
        edge = clock_edge(waves, edge_time(2), vdd)
        measured = edge - pin_crossing(waves, "pd", edge_time(2) - offset, vdd)
        bisection.record(passed, dict(offset=offset, pin_offset=measured, reason=reason, run=name))
    window = bisection.last_pass["pin_offset"]
    results = {"gate_window": dict(figure="gate_window", value=window, run=bisection.last_pass["run"],
                                   pass_offset=bisection.passing, fail_offset=bisection.failing,
                                   fail_reason=(bisection.last_fail or {}).get("reason"))}
    log(f"gate_window_ns = {window:.4f}")

    # every PD fall from just outside the window to just after the edge wakes cleanly
    scan = []
    for offset in np.linspace(bisection.passing + 0.05, -0.3, SCAN_TRIALS):
        events, tstop = window_stimulus(float(offset))
        name = f"gate_scan_{len(scan)}"
        waves = simulator.run(name, power_deck(simulator.header, events, tstop, "WAVES"))
        passed, edge_taken, reason = judge_window(waves, vdd, allow_next=True)
        edge = clock_edge(waves, edge_time(2), vdd)
        measured = edge - pin_crossing(waves, "pd", edge_time(2) - float(offset), vdd)
        scan.append(dict(offset=float(offset), pin_offset=measured, passed=passed, edge=edge_taken,
                         reason=reason, run=name))
    failures = [item for item in scan if not item["passed"]]
    results["gate_scan"] = dict(figure="gate_scan_failures", value=len(failures), trials=scan)
    log(f"gate_scan_failures = {len(failures)}")
    return results


# ==============================================================================
# Input path searches
# ==============================================================================

# Each trial takes two edges: a preparing edge that takes the opposite value
# with wide margins, then the tested edge. Setup trials change the input to
# the value to be taken near the tested edge; hold trials change it away from
# the value to be taken just after the edge.
TRIALS = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))
FIRST_PREP = 1
INPUT_SIGNALS = {
    "inputs": (("a0", "a_q0"), ("ce", "ce_q"), ("we", "we_q")),
    "data": (("d0", "d_q0"),),
}


def trial_edges(index):
    return FIRST_PREP + 2 * index, FIRST_PREP + 2 * index + 1


def input_events(trials, offsets, initial=None):
    """Level changes of one input pin for its trials, and the value due at each edge of a trial."""
    level = 1 - trials[0][1] if initial is None else initial
    events = [(0.0, level)]
    due = {}
    for index, ((kind, value), offset) in enumerate(zip(trials, offsets)):
        prep, test = trial_edges(index)
        if level != 1 - value:
            events.append((edge_time(prep) - 3.0, 1 - value))
        if kind == "setup":
            events.append((edge_time(test) + offset, value))
            level = value
        else:
            events.append((edge_time(prep) + 4.0, value))
            events.append((edge_time(test) + offset, 1 - value))
            level = 1 - value
        due[prep] = 1 - value
        due[test] = value
    return events, due


def judge_input_trial(waves, vdd, pin, output, index, trial, offset, references, data_output=None):
    """The flip-flop or data latch takes the value due at the tested edge; a write also moves its data latch."""
    kind, value = trial
    prep, test = trial_edges(index)
    edge = clock_edge(waves, edge_time(test), vdd)
    measured = pin_crossing(waves, pin, edge_time(test) + offset, vdd) - edge
    reference = None if references is None else references.get((output, index))
    if output.startswith("d_q"):
        passed, delay, reason = judge_latch(waves, output, vdd, edge, value)
    else:
        passed, delay, reason = judge_bit(waves, output, vdd, edge, 1 - value, value, reference)
    delays = {(output, index): delay}
    if passed and data_output is not None:
        passed, delay, reason = judge_latch(waves, data_output, vdd, edge, 1)
        delays[(data_output, index)] = delay
    return passed, measured, delays, reason


def run_inputs(simulator, count, log, wanted=lambda name: True, save=lambda results: None):
    vdd = simulator.vdd
    results = {}
    last_test = trial_edges(len(TRIALS) - 1)[1]
    for deck_name, signals in INPUT_SIGNALS.items():
        if not wanted(deck_name):
            continue
        searches = {}
        for pin, output in signals:
            for index, trial in enumerate(TRIALS):
                kind, value = trial
                pass_end, fail_end = (-BRACKET, BRACKET) if kind == "setup" else (BRACKET, -BRACKET)
                searches[(pin, index)] = Bisection(f"{pin}_{kind}_{'rise' if value else 'fall'}",
                                                   pass_end, fail_end, count)
        references = None
        step = 0
        while not all(search.done() for search in searches.values()):
            events = {}
            for pin, output in signals:
                offsets = [searches[(pin, index)].point() for index in range(len(TRIALS))]
                # WE starts high so that the data flip-flops are written with 0 before the trials
                events[pin], _ = input_events(TRIALS, offsets, initial=1 if pin == "we" else None)
            if deck_name == "data":
                events["we"] = [(0.0, 1)]
            else:
                # a separate data bit for each write trial, raised just before its tested edge
                for index, (_, value) in enumerate(TRIALS):
                    if value:
                        events[f"d{index}"] = [(0.0, 0), (edge_time(trial_edges(index)[1]) - 3.0, 1)]
            name = f"{deck_name}_{step}"
            waves = simulator.run(name, input_deck(simulator.header, events, edge_time(last_test) + 4.5, "WAVES",
                                                   INPUT_OPTIONS))
            found = {}
            for pin, output in signals:
                for index, trial in enumerate(TRIALS):
                    search = searches[(pin, index)]
                    if search.done():
                        continue
                    data_output = f"d_q{index}" if pin == "we" and trial[1] == 1 else None
                    passed, measured, delays, reason = judge_input_trial(
                        waves, vdd, pin, output, index, trial, search.point(), references, data_output)
                    found.update(delays)
                    search.record(passed, dict(offset=search.point(), pin_offset=measured, reason=reason, run=name))
            if step == 0:
                references = found
            step += 1
        for (pin, index), search in searches.items():
            kind = TRIALS[index][0]
            detail = search.last_pass
            value = -detail["pin_offset"] if kind == "setup" else detail["pin_offset"]
            results[search.name] = dict(figure=f"{'data' if pin.startswith('d') else 'input'}_{kind}", value=value,
                                        run=detail["run"], pass_offset=search.passing, fail_offset=search.failing,
                                        fail_reason=(search.last_fail or {}).get("reason"))
            log(f"{search.name}_ns = {value:.4f}")
        save(results)
    return results


# ==============================================================================
# CLK phase searches on the whole macro
# ==============================================================================

WORD = 0x5555
INVERSE = 0xFFFF ^ WORD
# cycle: (write, row, word written or read)
PHASE_CYCLES = (
    (True, 15, WORD),
    (False, 0, INVERSE),
    (False, 15, WORD),
    (True, 0, WORD),
    (True, 15, INVERSE),
    (False, 15, INVERSE),
    (False, 0, WORD),
)
PHASE_FIRST_ACCESS = 15.0
# shortest phase tried, about one edge of the bench's clock buffer at each end
SHORTEST_PHASE_NS = 0.2
PHASE_OPTIONS = ".option method=trap reltol=5e-4 klu"
# A phase deck that stops under the trapezoidal rule is run once more under the
# sign-off setting, as are the later decks of the part, and the log says so.
PHASE_FALLBACK_OPTIONS = ".option method=gear reltol=1e-4 klu"


def initial_words():
    """Rows 0 and 15 hold the inverse of the written word, the rest alternate."""
    return {row: INVERSE if row in (0, 15) else (WORD if row % 2 else INVERSE) for row in range(16)}


def final_words():
    words = initial_words()
    for write, row, word in PHASE_CYCLES:
        if write:
            words[row] = word
    return words


def phase_edges(high, low):
    """Rising edges: edge 0 at the nominal time for the reset release, then the accesses at high + low."""
    edges = [FIRST_EDGE, PHASE_FIRST_ACCESS]
    for _ in range(len(PHASE_CYCLES)):
        edges.append(edges[-1] + high + low)
    return edges


def phase_clock(high, low):
    """Clock PWL: the nominal high phase after edge 0, then the trial phases."""
    edges = phase_edges(high, low)
    events = [(0.0, 0), (edges[0], 1), (edges[0] + PERIOD / 2, 0)]
    for moment in edges[1:]:
        events += [(moment, 1), (moment + high, 0)]
    return events


def phase_inputs(high, low):
    """Input levels of every access, changed in the middle of the longer phase before its edge."""
    edges = phase_edges(high, low)
    names = ["ce", "we", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in range(16)]
    events = {name: [(0.0, 0)] for name in names}
    for index, (write, row, word) in enumerate(PHASE_CYCLES):
        edge = edges[index + 1]
        moment = edge - low / 2 if low >= high else edge - low - high / 2
        levels = {"ce": 1, "we": int(write)}
        levels.update({f"a{bit}": (row >> bit) & 1 for bit in range(4)})
        if write:
            levels.update({f"d{bit}": (word >> bit) & 1 for bit in range(16)})
        for name in names:
            value = levels.get(name, events[name][-1][1] if name.startswith("d") else 0)
            events[name].append((moment, value))
    last = edges[-1]
    moment = last - low / 2 if low >= high else last - low - high / 2
    events["ce"].append((moment, 0))
    return events


def phase_deck(header, netlist, high, low, waves_name, options=PHASE_OPTIONS):
    with open(os.path.join(ROOT, "benches", "bench_io.inc")) as handle:
        bench_io = [line for line in handle.read().splitlines() if not line.startswith("vclk_in")]
    clock = pwl("clk_in", "clk_in", phase_clock(high, low))
    inputs = phase_inputs(high, low)
    edges = phase_edges(high, low)
    tstop = edges[-1] + 0.5
    lines = [
        "* pin timing trial of the CLK phases, generated by benches/pin_timing/pin_timing.py",
        f".include {header}",
        options,
        ".include sg13g2_stdcell.spice",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'sram16x16.sp')}",
        *bench_io,
        clock,
        f".include {os.path.join(ROOT, 'benches', 'power_up.inc')}",
        pwl("pd_in", "pd_in", [(0.0, 0)]),
        pwl("rst_n_in", "rst_n_in", [(0.0, 0), (3.0, 1)]),
    ]
    for name, events in inputs.items():
        lines.append(pwl(f"{name}_in", f"{name}_in", events))
    for row, word in initial_words().items():
        for bit in range(16):
            value = (word >> bit) & 1
            lines.append(f".ic v(xdut.xarray.xc{row}_{bit}_q)={{vdda*{value}}} "
                         f"v(xdut.xarray.xc{row}_{bit}_qb)={{vdda*{1 - value}}}")
    saves = " ".join(f"v(q{bit})" for bit in range(16))
    cells = [f"v(xdut.xarray.xc{row}_{bit}_q)" for row in range(16) for bit in range(16)]
    lines += [f".save v(clk) {saves}"]
    lines += [f".save {' '.join(cells[index:index + 16])}" for index in range(0, len(cells), 16)]
    # Measured in the control section: a .meas line in a batch deck with a
    # control section makes ngspice run the transient a second time.
    lines += [
        f".tran 0.1n {tstop:.4f}n 0 0.5n",
        ".control",
        *WAVE_RUN,
        f"wrdata {waves_name} v(clk) {saves}",
    ]
    lines += [f"meas tran cell_{row}_{bit} find v(xdut.xarray.xc{row}_{bit}_q) at={tstop - 0.1:.4f}n"
              for row in range(16) for bit in range(16)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_cells(log_path):
    """Storage node levels printed by the deck's measurements."""
    with open(log_path) as handle:
        text = handle.read()
    cells = {}
    for row, bit, value in re.findall(r"^cell_(\d+)_(\d+)\s*=\s*(\S+)", text, re.M):
        try:
            cells[(int(row), int(bit))] = float(value)
        except ValueError:
            raise PinTimingError(f"{log_path}: cell_{row}_{bit} unreadable") from None
    if len(cells) != 256:
        raise PinTimingError(f"{log_path}: {len(cells)} storage nodes measured, 256 expected")
    return cells


def judge_phases(waves, cells, vdd, vdda, high, low):
    """Count wrong Q bits of every read and wrong storage nodes at the end."""
    edges = phase_edges(high, low)
    wrong = 0
    for index, (write, row, word) in enumerate(PHASE_CYCLES):
        if write:
            continue
        sample = clock_edge(waves, edges[index + 2], vdd) + 0.2
        for bit in range(16):
            level = level_at(waves, f"q{bit}", sample)
            if abs(level - ((word >> bit) & 1) * vdd) > 0.3 * vdd:
                wrong += 1
    stored = 0
    for row, word in final_words().items():
        for bit in range(16):
            if abs(cells[(row, bit)] - ((word >> bit) & 1) * vdda) > 0.3 * vdda:
                stored += 1
    return wrong, stored


def access_time(waves, vdd, high, low):
    """CLK to Q at 50 % of the last read, worst bit."""
    edges = phase_edges(high, low)
    edge = clock_edge(waves, edges[len(PHASE_CYCLES)], vdd)
    times = []
    for bit in range(16):
        moves = crossings(waves.time, waves[f"q{bit}"], vdd / 2, edge, edge + PERIOD)
        if len(moves) != 1:
            raise PinTimingError(f"q{bit} crossed {len(moves)} times in the last read")
        times.append(moves[0][0] - edge)
    return max(times)


def run_phases(simulator, count, log, wanted=lambda name: True, save=lambda results: None):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist):
        raise PinTimingError("SIGNOFF_NETLIST with the extracted array must be set")
    vdd = simulator.vdd
    vdda = float(os.environ.get("SIGNOFF_VDDA", vdd))
    results = {}
    options = PHASE_OPTIONS
    for phase in ("high", "low"):
        if not wanted(f"clk_{phase}"):
            continue
        bisection = Bisection(f"clk_{phase}", PERIOD / 2, SHORTEST_PHASE_NS, count, open_end=True)
        while not bisection.done():
            width = bisection.point()
            high, low = (width, PERIOD / 2) if phase == "high" else (PERIOD / 2, width)
            name = f"clk_{phase}_{bisection.step}"
            try:
                waves = simulator.run(name, phase_deck(simulator.header, netlist, high, low, "WAVES", options))
            except PinTimingError as error:
                if options == PHASE_FALLBACK_OPTIONS:
                    raise
                log(f"{name}: {error}; this and the later decks run with '{PHASE_FALLBACK_OPTIONS}'")
                options = PHASE_FALLBACK_OPTIONS
                name = f"{name}_gear"
                waves = simulator.run(name, phase_deck(simulator.header, netlist, high, low, "WAVES", options))
            cells = read_cells(os.path.join(simulator.work, name + ".log"))
            wrong, stored = judge_phases(waves, cells, vdd, vdda, high, low)
            detail = dict(offset=width, pin_offset=width, wrong_q=wrong, wrong_cells=stored, run=name,
                          reason=f"{wrong} wrong Q bits, {stored} wrong storage nodes")
            if bisection.step == 0:
                results["clock_to_q"] = dict(figure="clock_to_q", value=access_time(waves, vdd, high, low), run=name)
                log(f"clock_to_q_ns = {results['clock_to_q']['value']:.4f}")
            bisection.record(wrong == 0 and stored == 0, detail)
        detail = bisection.last_pass
        results[f"clk_{phase}"] = dict(figure=f"clk_{phase}", value=detail["offset"], run=detail["run"],
                                       pass_offset=bisection.passing, fail_offset=bisection.failing,
                                       fail_reason=(bisection.last_fail or {}).get("reason"),
                                       no_failure=bisection.unbounded)
        log(f"clk_{phase}_min_ns = {detail['offset']:.4f}")
        if bisection.unbounded:
            log(f"clk_{phase}_no_failure = 1")
        save(results)
    return results


# ==============================================================================
# Collection over the corners
# ==============================================================================

def worst(results, figure):
    """Largest value of a figure over the searches and corners, with where it came from."""
    found = [(entry["value"], corner, name) for corner, searches in results.items()
             for name, entry in searches.items() if entry.get("figure") == figure]
    if not found:
        raise PinTimingError(f"no search gave {figure}")
    return max(found)


def corner_value(results, corner, figure):
    found = [entry["value"] for entry in results.get(corner, {}).values() if entry.get("figure") == figure]
    if not found:
        raise PinTimingError(f"no search at {corner} gave {figure}")
    return max(found)


def read_results(folders):
    """Results by corner from the JSON files that the parts wrote, slow and fast both required."""
    results = {}
    for folder in folders:
        for directory, _, files in os.walk(folder):
            for file_name in files:
                if not re.match(r"pin_timing_\w+\.json$", file_name):
                    continue
                with open(os.path.join(directory, file_name)) as handle:
                    try:
                        content = json.load(handle)
                    except json.JSONDecodeError:
                        raise PinTimingError(f"{os.path.join(directory, file_name)}: not JSON") from None
                corner = content.get("corner")
                if corner is None or "results" not in content:
                    raise PinTimingError(f"{os.path.join(directory, file_name)}: no corner or results")
                results.setdefault(corner, {}).update(content["results"])
    for corner in ("slow", "fast"):
        if corner not in results:
            raise PinTimingError(f"no results at the {corner} corner")
    return results


def round_up(value, step=0.01):
    # adding 0.0 turns a negative zero into zero
    return float(np.ceil(value / step - 1e-9) * step) + 0.0


DUTY_PHASE_NS = 4.0

# Each published window is the measured worst plus this guard band, so that
# the flow and the model check the figures that the system is given, with
# room for the searches' step and the cell libraries' rounding.
GUARD_NS = 0.05

# PD setup carries 60 ps. With 50 ps the flow read -0.007 ns of setup slack at
# slow from PD to the SLEEP flip-flop (run fl_trial2), because the kit's slow
# Liberty, at 125 C, asks more than the search found at 85 C.
WIDER_GUARDS_NS = {"pd_setup": 0.06}


def guard(figure):
    return WIDER_GUARDS_NS.get(figure, GUARD_NS)


def collect(results, period_ns=PERIOD, duty_phases=False):
    """The figures of the model and the flow, each the worst over slow and fast.

    With duty_phases, the CLK phases are the 40 % duty limit of the clock
    (4 ns at 100 MHz) in place of the phase searches.
    """
    names = {
        "SETUP_INPUT_NS": ("input_setup", "data_setup"),
        "HOLD_INPUT_NS": ("input_hold", "data_hold"),
        "SETUP_PD_NS": ("pd_setup",),
        "HOLD_PD_NS": ("pd_hold",),
        "RECOVERY_RST_NS": ("rst_recovery",),
        "REMOVAL_RST_NS": ("rst_removal",),
        "PULSE_RST_CIRCUIT_NS": ("rst_pulse",),
        "CLK_HIGH_MIN_NS": ("clk_high",),
        "CLK_LOW_MIN_NS": ("clk_low",),
        "GATE_WINDOW_NS": ("gate_window",),
    }
    if duty_phases:
        del names["CLK_HIGH_MIN_NS"], names["CLK_LOW_MIN_NS"]
    values = {}
    for name, figures in names.items():
        values[name] = round_up(max(worst(results, figure)[0] + guard(figure) for figure in figures))
    if duty_phases:
        values["CLK_HIGH_MIN_NS"] = values["CLK_LOW_MIN_NS"] = DUTY_PHASE_NS
    values["PULSE_RST_NS"] = max(values["PULSE_RST_CIRCUIT_NS"], period_ns)
    tcl = {}
    for corner in ("slow", "fast"):
        tcl[f"clock_latency_{corner}_ns"] = round_up(corner_value(results, corner, "clock_latency"), 0.001)
        for figure in ("pd_setup", "pd_hold", "rst_recovery", "rst_removal"):
            tcl[f"{figure}_{corner}_ns"] = round_up(corner_value(results, corner, figure) + guard(figure))
    return values, tcl


COMMENTS = {
    "SETUP_INPUT_NS": "A, D, CE, WE before CLK rises",
    "HOLD_INPUT_NS": "A, D, CE, WE after CLK rises",
    "SETUP_PD_NS": "PD, awake, before CLK rises",
    "HOLD_PD_NS": "PD, awake, after CLK rises",
    "RECOVERY_RST_NS": "RST_N rise before CLK rises",
    "REMOVAL_RST_NS": "RST_N rise after CLK rises",
    "PULSE_RST_NS": "shortest RST_N low pulse, one clock period",
    "PULSE_RST_CIRCUIT_NS": "shortest RST_N low pulse that resets the sequencer",
    "CLK_HIGH_MIN_NS": "shortest CLK high phase",
    "CLK_LOW_MIN_NS": "shortest CLK low phase",
    "GATE_WINDOW_NS": "asleep, a PD fall this close before CLK rises may wake on that edge or the next",
}


def search_table(results):
    """Every search at slow and fast with its passing trial, as reStructuredText rows."""
    names = sorted({name for corner in results.values() for name, entry in corner.items() if "value" in entry})
    rows = [("Search", "Figure", "slow (ns)", "fast (ns)", "Passing trial, slow / fast")]
    for name in names:
        cells = [name, results["slow"].get(name, results["fast"].get(name, {})).get("figure", "")]
        runs = []
        for corner in ("slow", "fast"):
            entry = results[corner].get(name)
            cells.append("" if entry is None else f"{entry['value']:.3f}")
            runs.append("" if entry is None else str(entry.get("run", "")))
        cells.append(" / ".join(runs))
        rows.append(tuple(cells))
    return rst_table(rows)


FIGURE_NAMES = (
    ("input_setup", "A, CE, WE setup"),
    ("input_hold", "A, CE, WE hold"),
    ("data_setup", "D setup"),
    ("data_hold", "D hold"),
    ("pd_setup", "PD setup, awake"),
    ("pd_hold", "PD hold, awake"),
    ("rst_recovery", "RST_N recovery"),
    ("rst_removal", "RST_N removal"),
    ("rst_pulse", "RST_N low pulse, circuit"),
    ("gate_window", "PD fall asleep, gate window"),
    ("clk_high", "CLK high phase, shortest"),
    ("clk_low", "CLK low phase, shortest"),
    ("clock_to_q", "CLK to Q, nominal phases"),
    ("clock_latency", "CLK to GCLK, clock gate"),
)


def figure_table(results):
    """Each figure of the datasheet at slow and fast, worst over its searches."""
    rows = [("Figure", "slow (ns)", "fast (ns)")]
    for figure, label in FIGURE_NAMES:
        cells = [label]
        for corner in ("slow", "fast"):
            found = [entry["value"] for entry in results[corner].values() if entry.get("figure") == figure]
            cells.append(f"{max(found):.3f}" if found else "not run")
        rows.append(tuple(cells))
    return rst_table(rows)


def write_svh(values, path, source, duty_phases=False):
    lines = [f"// pin_timing.svh  generated by benches/pin_timing/pin_timing.py from {source}, do not edit",
             "// Worst over the slow and fast corners, in ns, from transistor-level searches at the pins, plus a 50 ps guard band (60 ps on PD setup)."]
    if duty_phases:
        lines.append("// The CLK phases are the 40 % duty limit of the clock; their search has not run.")
    width = max(len(name) for name in values)
    for name in COMMENTS:
        if name in values:
            lines.append(f"localparam real {name.ljust(width)} = {values[name]:6.3f};  // {COMMENTS[name]}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_tcl(tcl, path, source):
    lines = [f"# pin_timing.tcl  generated by benches/pin_timing/pin_timing.py from {source}, do not edit",
             "# In ns, from transistor-level searches at the pins; hold, removal, setup and recovery carry a 50 ps guard band, PD setup 60 ps."]
    width = max(len(name) for name in tcl)
    for name, value in tcl.items():
        lines.append(f"set {name.ljust(width)} {value:.3f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--part", choices=("power", "inputs", "phases"))
    parser.add_argument("--count", type=int, default=int(os.environ.get("PIN_TIMING_COUNT", "7")),
                        help="bisection steps after the two ends (PIN_TIMING_COUNT)")
    parser.add_argument("--only", default=os.environ.get("PIN_TIMING_ONLY"),
                        help="run only the searches whose names match this expression (PIN_TIMING_ONLY)")
    parser.add_argument("--collect", nargs="+", metavar="FOLDER", help="run folders to read")
    parser.add_argument("--duty-phases", action="store_true",
                        help="with --collect, CLK phases from the duty limit instead of their search")
    parser.add_argument("--table", help="with --collect, write the table of every search to this file")
    parser.add_argument("--svh", default=os.path.join(ROOT, "model", "pin_timing.svh"))
    parser.add_argument("--tcl", default=os.path.join(ROOT, "flow", "pin_timing.tcl"))
    args = parser.parse_args(argv)

    try:
        if args.collect:
            results = read_results(args.collect)
            values, tcl = collect(results, duty_phases=args.duty_phases)
            source = " ".join(os.path.relpath(os.path.abspath(folder), ROOT) for folder in args.collect)
            write_svh(values, args.svh, source, args.duty_phases)
            write_tcl(tcl, args.tcl, source)
            for name, value in {**values, **tcl}.items():
                print(f"{name.lower()} = {value:.3f}")
            if args.table:
                with open(args.table, "w") as handle:
                    handle.write(figure_table(results) + "\n\n" + search_table(results) + "\n")
            return 0
        if not args.part:
            parser.error("give --part or --collect")
        run_dir = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        corner = os.environ.get("SIGNOFF_CORNER")
        vdd = os.environ.get("SIGNOFF_VDD")
        if not (run_dir and header and corner and vdd):
            raise PinTimingError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_CORNER and SIGNOFF_VDD must be set")
        simulator = Simulator(os.path.join(run_dir, args.part), header, float(vdd))
        lines = []

        def log(line):
            lines.append(line)
            print(line, flush=True)

        def wanted(name):
            return args.only is None or re.search(args.only, name) is not None

        def save(results):
            with open(os.path.join(run_dir, f"pin_timing_{args.part}.json"), "w") as handle:
                json.dump(dict(corner=corner, part=args.part, count=args.count, runs=simulator.runs,
                               cpu_s=simulator.cpu, results=results), handle, indent=1)

        part = {"power": run_power, "inputs": run_inputs, "phases": run_phases}[args.part]
        save(part(simulator, args.count, log, wanted, save))
        print(f"{args.part}_runs = {simulator.runs}")
        print(f"{args.part}_cpu_s = {simulator.cpu:.1f}")
        return 0
    except PinTimingError as error:
        print(f"pin_timing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
