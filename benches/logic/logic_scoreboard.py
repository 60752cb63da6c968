#!/usr/bin/env python3
# ==============================================================================
# logic_scoreboard.py  Reference of the macro's port behaviour and its checks
# ==============================================================================

import bisect
import re
from dataclasses import dataclass

# (sleep, clamp, grant) of each state
ACTIVE = (0, 0, 1)
DRAIN  = (0, 0, 0)
WAKE   = (0, 1, 0)
ASLEEP = (1, 1, 0)
STATES = (ACTIVE, DRAIN, WAKE, ASLEEP)

# Edge table of the power-down sequence: state and sampled PD to next state
NEXT = {
    (ACTIVE, 0): ACTIVE, (ACTIVE, 1): DRAIN,
    (DRAIN, 0):  ACTIVE, (DRAIN, 1):  WAKE,
    (WAKE, 0):   ACTIVE, (WAKE, 1):   ASLEEP,
    (ASLEEP, 0): WAKE,   (ASLEEP, 1): ASLEEP,
}

RESET_SETTLE_PS = 1000   # an asynchronous reset shows within this time


class TraceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------

@dataclass
class Sample:
    time: int
    tag: int
    sleep: str
    clamp: str
    ready: str
    q: str
    words: list


def parse_trace(text):
    """Samples and output changes written by logic_tb.sv."""
    samples, changes, ended = [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "S" and len(fields) == 23:
                samples.append(Sample(int(fields[1]), int(fields[2]), *fields[3:7], fields[7:]))
            elif fields[0] == "X" and len(fields) == 4 and fields[2] in ("s", "c", "r"):
                changes.append((int(fields[1]), fields[2], fields[3]))
            elif fields[0] == "END" and len(fields) == 2:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise TraceError(f"trace line {number} is garbled: {line[:80]}")
    if not ended:
        raise TraceError("the trace ends before the stimulus does")
    return samples, changes


def bit(text):
    return int(text) if text in ("0", "1") else None


def word(text):
    return int(text, 16) if re.fullmatch(r"[0-9a-f]{4}", text) else None


# ------------------------------------------------------------------------------
# Scoreboard
# ------------------------------------------------------------------------------

class Scoreboard:
    """Steps the edge table and the words through the stimulus and compares
    every sample and output change of one run."""

    def __init__(self, events, windows):
        self.windows = windows
        self.changes = {signal: ([], []) for signal in "CEWADPR"}
        self.samples_asked = 0
        for time, signal, value in events:
            if signal == "S":
                self.samples_asked += 1
                continue
            times, values = self.changes[signal]
            times.append(time)
            values.append(value)
        times, values = self.changes["C"]
        self.rises = [t for t, v in zip(times, values) if v == 1]
        self.falls = [t for t, v in zip(times, values) if v == 0 and t > 0]
        self.resets = [t for t, v in zip(*self.changes["R"]) if v == 0]
        self.releases = [t for t, v in zip(*self.changes["R"]) if v == 1 and t > 0]
        self.failures = []
        self.counts = {"accepted": 0, "refused": 0, "sleeps": 0, "resets": len(self.resets)}

    def value(self, signal, time):
        times, values = self.changes[signal]
        index = bisect.bisect_right(times, time) - 1
        if index < 0:
            raise TraceError(f"{signal} has no value at {time} ps")
        return values[index]

    def changes_between(self, signal, start, end):
        times, values = self.changes[signal]
        low = bisect.bisect_left(times, start)
        high = bisect.bisect_right(times, end)
        return [(times[i], values[i]) for i in range(low, high) if times[i] > 0]

    def fail(self, time, kind, text):
        self.failures.append((time, kind, text))

    # --------------------------------------------------------------------------
    # Stimulus rules
    # --------------------------------------------------------------------------

    def check_windows(self, rise, asleep):
        """Raises where the stimulus breaks a window; asleep, a PD fall within
        the clock gate's window before an edge is the one change allowed."""
        w = self.windows
        for signal in "EWAD":
            if self.changes_between(signal, rise - w.setup_input, rise + w.hold_input):
                raise TraceError(f"stimulus changes {signal} inside its window at {rise} ps")
        for time, value in self.changes_between("P", rise - w.setup_pd, rise + w.hold_pd):
            if not (asleep and value == 0 and rise - w.gate <= time <= rise):
                raise TraceError(f"stimulus changes PD inside its window at {rise} ps")
        for release in self.releases:
            if rise - w.recovery <= release <= rise + max(w.removal, w.hold_pd):
                raise TraceError(f"stimulus releases RST_N inside its window at {release} ps")

    # --------------------------------------------------------------------------
    # Edges
    # --------------------------------------------------------------------------

    def run(self, samples, changes):
        if len(samples) != self.samples_asked:
            raise TraceError(f"trace holds {len(samples)} samples of {self.samples_asked}")
        if not self.resets:
            raise TraceError("stimulus never resets the sequencer")

        states = None          # candidate states, None before the first reset
        ready = None           # READY as latched at the last falling edge
        q = None               # expected Q, None where unknown
        words = [None] * 16

        actions = [(t, 0, "rise") for t in self.rises] + [(t, 1, "fall") for t in self.falls]
        actions += [(t, 2, "reset") for t in self.resets]
        actions += [(s.time, 3, s) for s in samples]
        for time, _, action in sorted(actions, key=lambda item: item[:2]):
            if action == "reset":
                states, ready, q = {WAKE}, 0, 0
            elif action == "fall":
                if states is not None:
                    grants = {state[2] for state in states}
                    ready = grants.pop() if len(grants) == 1 else None
            elif action == "rise":
                if states is None:
                    continue
                states, q = self.step(time, states, ready, q, words)
            elif states is not None and time >= self.resets[0] + RESET_SETTLE_PS:
                states, ready, q = self.compare(action, states, ready, q, words)

        self.check_changes(changes)
        return self.failures

    def step(self, rise, states, ready, q, words):
        """One rising edge: the access that READY lets in, then the state."""
        if self.value("R", rise) == 0:
            return {WAKE}, q
        self.check_windows(rise, asleep=ASLEEP in states)

        if self.value("E", rise) == 1:
            self.counts["accepted" if ready == 1 else "refused"] += 1
        if self.value("E", rise) == 1 and ready == 1:
            row = self.value("A", rise)
            if self.value("W", rise) == 1:
                words[row] = self.value("D", rise)
            else:
                q = words[row]

        pd = self.value("P", rise)
        in_gate = any(value == 0 for _, value in self.changes_between("P", rise - self.windows.gate, rise))
        following = set()
        for state in states:
            following.add(NEXT[(state, pd)])
            if state == ASLEEP and in_gate:
                following.add(ASLEEP)
        if states == {WAKE} and following == {ASLEEP}:
            self.counts["sleeps"] += 1
        return following, q

    # --------------------------------------------------------------------------
    # Samples
    # --------------------------------------------------------------------------

    def compare(self, sample, states, ready, q, words):
        time = sample.time
        sleep, clamp, observed_ready = bit(sample.sleep), bit(sample.clamp), bit(sample.ready)

        matching = {s for s in states if (s[0], s[1]) == (sleep, clamp)}
        if not matching:
            expected = " or ".join(f"SLEEP {s[0]} CLAMP {s[1]}" for s in sorted(states))
            self.fail(time, "edge table", f"{expected} expected, SLEEP {sample.sleep} CLAMP {sample.clamp} seen")
            matching = {s for s in STATES if (s[0], s[1]) == (sleep, clamp)} or states
        states = matching

        if sample.tag == 2:
            grants = {s[2] for s in states}
            if observed_ready not in grants:
                self.fail(time, "edge table", f"READY {'/'.join(map(str, sorted(grants)))} expected, "
                                              f"{sample.ready} seen")
            elif len(grants) > 1:
                states = {s for s in states if s[2] == observed_ready}
            ready = observed_ready if observed_ready is not None else ready
        elif ready is not None and observed_ready != ready:
            self.fail(time, "edge table", f"READY {ready} expected in the high phase, {sample.ready} seen")

        if any(s[1] == 1 for s in states):
            q = 0
        if q is not None and word(sample.q) != q:
            self.fail(time, "Q", f"Q {q:04x} expected, {sample.q} seen")
            q = word(sample.q)

        for row in range(16):
            if words[row] is not None and word(sample.words[row]) != words[row]:
                self.fail(time, "word", f"row {row}: {words[row]:04x} expected, {sample.words[row]} seen")
                words[row] = word(sample.words[row])
        return states, ready, q

    # --------------------------------------------------------------------------
    # Output changes
    # --------------------------------------------------------------------------

    def check_changes(self, changes):
        """SLEEP and CLAMP change only in a high phase, READY only in a low
        phase, each at most once a phase and never to an unknown value,
        unless an RST_N fall has just forced them."""
        start = self.resets[0] + RESET_SETTLE_PS
        seen = set()
        for time, name, value in changes:
            if time < start:
                continue
            if any(reset <= time < reset + RESET_SETTLE_PS for reset in self.resets):
                continue
            label = {"s": "SLEEP", "c": "CLAMP", "r": "READY"}[name]
            if value not in ("0", "1"):
                self.fail(time, "edge table", f"{label} goes to {value}")
                continue
            index = bisect.bisect_right(self.rises, time) - 1
            if index < 0:
                continue
            high = index >= len(self.falls) or time < self.falls[index]
            if name in ("s", "c") and not high:
                self.fail(time, "edge table", f"{label} changes in a low phase")
            if name == "r" and high:
                self.fail(time, "edge table", "READY changes in a high phase")
            key = (name, index, high)
            if key in seen:
                self.fail(time, "edge table", f"{label} changes twice in one phase")
            seen.add(key)
