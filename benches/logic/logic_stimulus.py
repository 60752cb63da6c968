#!/usr/bin/env python3
# ==============================================================================
# logic_stimulus.py  Directed and random stimulus of the logic bench
# ==============================================================================

import random
import re
from dataclasses import dataclass

PERIOD_PS = 10000
HALF_PS   = PERIOD_PS // 2
START_PS  = 10000
INPUT_PS  = 500        # CE, WE, A and D change this long after a falling edge
RESET_PS  = 1000       # RST_N falls this long after a falling edge
SAMPLE_PS = 200        # samples this long before each clock edge
MARGIN_PS = 50         # "just outside" a window
WINDOW_NAMES = ("SETUP_INPUT_NS", "HOLD_INPUT_NS", "SETUP_PD_NS", "HOLD_PD_NS", "RECOVERY_RST_NS",
                "REMOVAL_RST_NS", "PULSE_RST_NS", "GATE_WINDOW_NS")


class StimulusError(Exception):
    pass


# ------------------------------------------------------------------------------
# Windows of the pins
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Windows:
    """Pin windows in ps; negative setup or hold figures count as zero."""
    setup_input: int
    hold_input: int
    setup_pd: int
    hold_pd: int
    recovery: int
    removal: int
    pulse: int
    gate: int


def read_windows(text):
    """Windows from the localparams of model/pin_timing.svh."""
    values = {}
    for name, number in re.findall(r"localparam\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*;", text):
        try:
            values[name] = float(number)
        except ValueError:
            raise StimulusError(f"{name} = {number} is not a number")
    missing = [name for name in WINDOW_NAMES if name not in values]
    if missing:
        raise StimulusError(f"pin timing lacks {', '.join(missing)}")
    ps = [max(0, round(values[name] * 1000)) for name in WINDOW_NAMES]
    windows = Windows(*ps)
    if windows.setup_pd + windows.hold_pd + 4 * MARGIN_PS >= HALF_PS or windows.pulse > 4 * PERIOD_PS:
        raise StimulusError(f"pin windows {windows} do not fit a {PERIOD_PS} ps clock")
    return windows


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

class Stimulus:
    """Events on a fixed clock; edge k rises at START_PS + k PERIOD_PS."""

    def __init__(self, windows, seed):
        self.windows = windows
        self.random = random.Random(seed)
        self.events = [(0, "C", 0), (0, "E", 0), (0, "W", 0), (0, "A", 0), (0, "D", 0),
                       (0, "P", 0), (0, "R", 1)]
        self.edges = 0
        self.pd = 0
        self.rst_n = 1

    def edge_ps(self, index):
        return START_PS + index * PERIOD_PS

    # --------------------------------------------------------------------------
    # Edges
    # --------------------------------------------------------------------------

    def edge(self, ce=0, we=0, a=0, d=0, pd=None, pd_ps=None):
        """One rising edge that takes ce, we, a and d, with PD at pd. A PD
        change comes pd_ps before the edge, or at a random time clear of every
        window."""
        t = self.edge_ps(self.edges)
        for signal, value in (("E", ce), ("W", we), ("A", a), ("D", d)):
            self.events.append((t - HALF_PS + INPUT_PS, signal, value))
        if pd is not None and pd != self.pd:
            if pd_ps is None:
                w = self.windows
                pd_ps = self.random.randint(max(w.setup_pd, w.gate) + 4 * MARGIN_PS,
                                            PERIOD_PS - w.hold_pd - 4 * MARGIN_PS)
            self.events.append((t - pd_ps, "P", pd))
            self.pd = pd
        self.events += [(t, "C", 1), (t + HALF_PS, "C", 0),
                        (t + HALF_PS - SAMPLE_PS, "S", 1), (t + PERIOD_PS - SAMPLE_PS, "S", 2)]
        self.edges += 1

    def random_access(self, pd=None, pd_ps=None, ce=None):
        r = self.random
        self.edge(ce=int(r.random() < 0.75) if ce is None else ce, we=int(r.random() < 0.5),
                  a=r.randrange(16), d=r.randrange(1 << 16), pd=pd, pd_ps=pd_ps)

    # --------------------------------------------------------------------------
    # Reset
    # --------------------------------------------------------------------------

    def reset(self, extra_ps=None):
        """RST_N low from the low phase before the next edge for at least its
        shortest pulse, released clear of recovery and removal, with accesses
        asked on every edge that it holds."""
        w = self.windows
        fall = self.edge_ps(self.edges) - HALF_PS + RESET_PS
        after = max(w.removal, w.hold_pd) + 4 * MARGIN_PS
        before = w.recovery + 4 * MARGIN_PS
        earliest = fall + w.pulse + MARGIN_PS
        if extra_ps is None:
            extra_ps = self.random.randrange(PERIOD_PS)
        release = earliest + extra_ps
        while True:
            index = (release - START_PS) // PERIOD_PS
            offset = release - self.edge_ps(index)
            if offset < after:
                release = self.edge_ps(index) + after
            elif offset > PERIOD_PS - before:
                release = self.edge_ps(index + 1) + after
            else:
                break
        self.events.append((fall, "R", 0))
        self.events.append((release, "R", 1))
        while self.edge_ps(self.edges) < release:
            self.random_access(ce=1)

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    def sorted_events(self):
        order = {"C": 0, "R": 1, "P": 2, "E": 3, "W": 3, "A": 3, "D": 3, "S": 4}
        return sorted(self.events, key=lambda event: (event[0], order[event[1]]))

    def text(self):
        return "".join(f"{t} {signal} {value:x}\n" for t, signal, value in self.sorted_events())


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def write_all(stimulus):
    for row in range(16):
        stimulus.edge(ce=1, we=1, a=row, d=stimulus.random.randrange(1 << 16))


def asked(stimulus, count, pd=None, pd_ps=None):
    """Accesses asked on every edge, PD changed on the first."""
    for index in range(count):
        stimulus.random_access(pd=pd if index == 0 else None, pd_ps=pd_ps if index == 0 else None, ce=1)


def directed(stimulus):
    """The directed cases, each from the active state with known words."""
    w = stimulus.windows
    inside_gate = max(1, w.gate // 2)
    after_hold = PERIOD_PS - w.hold_pd - MARGIN_PS
    before_setup = w.setup_pd + MARGIN_PS

    # unknown state, reset, every word written and read
    stimulus.reset()
    stimulus.edge()
    write_all(stimulus)
    for row in range(16):
        stimulus.edge(ce=1, we=0, a=row)

    # PD for one edge, then back at the next
    asked(stimulus, 1)
    asked(stimulus, 1, pd=1)
    asked(stimulus, 4, pd=0)

    # PD falling during entry, after edges n and n+1
    asked(stimulus, 2, pd=1)
    asked(stimulus, 4, pd=0)

    # PD rising during wake-up, between edges m and m+1
    asked(stimulus, 6, pd=1)
    asked(stimulus, 1, pd=0)
    asked(stimulus, 4, pd=1)
    asked(stimulus, 5, pd=0)

    # PD falling asleep inside the clock gate's window, either edge accepted
    for _ in range(8):
        asked(stimulus, 5, pd=1)
        asked(stimulus, 5, pd=0, pd_ps=inside_gate)

    # PD awake just outside its setup window, then just outside its hold window
    asked(stimulus, 3, pd=1, pd_ps=before_setup)
    asked(stimulus, 3, pd=0, pd_ps=before_setup)
    asked(stimulus, 3, pd=1, pd_ps=after_hold)
    asked(stimulus, 6, pd=0, pd_ps=after_hold)
    asked(stimulus, 1, pd=1, pd_ps=before_setup)
    asked(stimulus, 4, pd=0, pd_ps=after_hold)

    # PD rising just outside the hold window of edge m+1
    asked(stimulus, 6, pd=1)
    asked(stimulus, 2, pd=0)
    asked(stimulus, 6, pd=1, pd_ps=after_hold)
    asked(stimulus, 4, pd=0)

    # RST_N while asleep with PD high, then awake with writes asked
    asked(stimulus, 6, pd=1)
    stimulus.reset()
    asked(stimulus, 4)
    asked(stimulus, 4, pd=0)
    stimulus.reset()
    asked(stimulus, 4)
    for row in range(16):
        stimulus.edge(ce=1, we=0, a=row)


def random_cycles(stimulus, count):
    """count random edges; PD requests of random length, RST_N pulses."""
    r = stimulus.random
    lengths = [1] * 5 + [2] * 3 + [3] * 2 + list(range(4, 9)) + list(range(9, 41, 4))
    end = stimulus.edges + count
    while stimulus.edges < end:
        draw = r.random()
        if draw < 0.04:
            stimulus.random_access(pd=1)
            for _ in range(r.choice(lengths) - 1):
                stimulus.random_access()
            stimulus.random_access(pd=0)
        elif draw < 0.05:
            stimulus.reset(extra_ps=r.randrange(2 * PERIOD_PS))
        else:
            stimulus.random_access()
