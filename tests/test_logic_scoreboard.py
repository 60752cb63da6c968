# ==============================================================================
# test_logic_scoreboard.py  Tests of the logic bench's stimulus and scoreboard
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

import logic_stimulus  # noqa: E402
from logic_scoreboard import Scoreboard, TraceError, parse_trace  # noqa: E402
from logic_stimulus import PERIOD_PS, Stimulus, StimulusError, Windows, read_windows  # noqa: E402

PIN_TIMING = """\
// pin_timing.svh  written by a script
localparam real SETUP_INPUT_NS  = 0.08;
localparam real HOLD_INPUT_NS   = -0.02;
localparam real SETUP_PD_NS     = 0.15;
localparam real HOLD_PD_NS      = 0.21;
localparam real RECOVERY_RST_NS = 0.3;
localparam real REMOVAL_RST_NS  = 0.25;
localparam real PULSE_RST_NS    = 10.0;
localparam real CLK_HIGH_MIN_NS = 1.9;
localparam real CLK_LOW_MIN_NS  = 2.1;
localparam real GATE_WINDOW_NS  = 0.3;
"""

WINDOWS = Windows(setup_input=100, hold_input=100, setup_pd=100, hold_pd=100, recovery=100,
                  removal=100, pulse=10000, gate=300)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def test_windows_read_in_ps():
    windows = read_windows(PIN_TIMING)
    assert windows == Windows(setup_input=80, hold_input=0, setup_pd=150, hold_pd=210, recovery=300,
                              removal=250, pulse=10000, gate=300)


def test_windows_missing_name_fails():
    with pytest.raises(StimulusError, match="GATE_WINDOW_NS"):
        read_windows(PIN_TIMING.replace("GATE_WINDOW_NS", "GATE_NS"))


def test_windows_wider_than_the_clock_fail():
    with pytest.raises(StimulusError):
        read_windows(PIN_TIMING.replace("HOLD_PD_NS      = 0.21", "HOLD_PD_NS      = 6.0"))


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def windows_broken(stimulus):
    """Changes of PD and RST_N inside their windows of any rising edge."""
    events = stimulus.sorted_events()
    rises = [t for t, signal, value in events if signal == "C" and value == 1]
    w = stimulus.windows
    broken = []
    for time, signal, value in events:
        for rise in rises:
            if signal == "P" and rise - max(w.setup_pd, w.gate) <= time <= rise + w.hold_pd:
                broken.append((time, signal))
            if signal == "R" and value == 1 and rise - w.recovery <= time <= rise + max(w.removal, w.hold_pd):
                broken.append((time, signal))
    return broken


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_stimulus_clear_of_windows(seed):
    stimulus = Stimulus(read_windows(PIN_TIMING), seed)
    stimulus.reset()
    logic_stimulus.random_cycles(stimulus, 400)
    assert stimulus.edges >= 401
    assert windows_broken(stimulus) == []


@pytest.mark.parametrize("extra_ps", [0, 3000, 6000, 9999, 15000])
def test_reset_pulse_long_enough_and_clear(extra_ps):
    stimulus = Stimulus(read_windows(PIN_TIMING), 1)
    stimulus.reset(extra_ps=extra_ps)
    (fall, _, _), (release, _, _) = [event for event in stimulus.sorted_events() if event[1] == "R" and event[0] > 0]
    assert release - fall >= 10000
    assert windows_broken(stimulus) == []


def test_pd_change_placed_before_edge():
    stimulus = Stimulus(WINDOWS, 1)
    stimulus.edge(pd=1, pd_ps=150)
    changes = [t for t, signal, value in stimulus.events if signal == "P" and value == 1]
    assert changes == [logic_stimulus.START_PS - 150]


# ------------------------------------------------------------------------------
# Scoreboard
# ------------------------------------------------------------------------------

def scenario():
    """Reset, wake, a write and a read of row 3, PD for one edge with a write
    taken on it, and a write refused on the next edge."""
    stimulus = Stimulus(WINDOWS, 1)
    stimulus.reset(extra_ps=0)                                   # edge at 10 ns held in reset
    stimulus.edge()                                              # 20 ns, edge m+1
    stimulus.edge(ce=1, we=1, a=3, d=0x1234)                     # 30 ns
    stimulus.edge(ce=1, we=0, a=3)                               # 40 ns
    stimulus.edge(ce=1, we=1, a=3, d=0xFFFF, pd=1, pd_ps=2000)   # 50 ns, edge n
    stimulus.edge(ce=1, we=1, a=3, d=0x5555, pd=0, pd_ps=2000)   # 60 ns, refused
    stimulus.edge()                                              # 70 ns
    return stimulus


# per edge: SLEEP, CLAMP, READY in the high phase, READY at the end, Q, row 3
GOOD = [(0, 1, 0, 0, "0000", "xxxx"), (0, 0, 0, 1, "0000", "xxxx"), (0, 0, 1, 1, "0000", "1234"),
        (0, 0, 1, 1, "1234", "1234"), (0, 0, 1, 0, "1234", "ffff"), (0, 0, 0, 1, "1234", "ffff"),
        (0, 0, 1, 1, "1234", "ffff")]
GOOD_CHANGES = [(6000, "r", "0"), (6000, "s", "0"), (6000, "c", "1"), (20100, "c", "0"),
                (25100, "r", "1"), (55100, "r", "0"), (65100, "r", "1")]


def trace(rows=GOOD, changes=GOOD_CHANGES, end=True):
    lines = [f"X {t} {name} {value}" for t, name, value in changes]
    for index, (sleep, clamp, ready_high, ready_end, q, row3) in enumerate(rows):
        rise = logic_stimulus.START_PS + index * PERIOD_PS
        words = ["xxxx"] * 3 + [row3] + ["xxxx"] * 12
        for time, tag, ready in ((rise + 4800, 1, ready_high), (rise + 9800, 2, ready_end)):
            lines.append(f"S {time} {tag} {sleep} {clamp} {ready} {q} {' '.join(words)}")
    if end:
        lines.append("END 80000")
    return "\n".join(sorted(lines, key=lambda line: int(line.split()[1]) if line[0] != "E" else 1 << 40)) + "\n"


def failures(rows=GOOD, changes=GOOD_CHANGES):
    return Scoreboard(scenario().sorted_events(), WINDOWS).run(*parse_trace(trace(rows, changes)))


def test_correct_run_passes():
    assert failures() == []


def test_ready_rising_one_edge_early_fails():
    rows = list(GOOD)
    rows[0] = (0, 1, 0, 1, "0000", "xxxx")
    changes = GOOD_CHANGES[:3] + [(15100, "r", "1")] + GOOD_CHANGES[3:4] + GOOD_CHANGES[5:]
    found = failures(rows, changes)
    assert [kind for _, kind, _ in found] == ["edge table", "edge table"]


def test_ready_held_through_the_pd_edge_fails():
    rows = list(GOOD)
    rows[4] = (0, 0, 1, 1, "1234", "ffff")
    found = failures(rows, GOOD_CHANGES[:5])
    assert found[0][:2] == (59800, "edge table")


def test_clamp_falling_in_low_phase_fails():
    changes = list(GOOD_CHANGES)
    changes[3] = (26000, "c", "0")
    rows = list(GOOD)
    rows[1] = (0, 1, 0, 1, "0000", "xxxx")
    found = failures(rows, changes)
    assert ("edge table" in {kind for _, kind, _ in found}) and len(found) >= 2


def test_refused_write_changing_a_word_fails():
    rows = list(GOOD)
    rows[5] = (0, 0, 0, 1, "1234", "5555")
    rows[6] = (0, 0, 1, 1, "1234", "5555")
    found = failures(rows)
    assert found[0][:2] == (64800, "word") and len(found) == 1


def test_wrong_read_fails():
    rows = list(GOOD)
    rows[3] = (0, 0, 1, 1, "0000", "1234")
    found = failures(rows)
    assert {kind for _, kind, _ in found} == {"Q"}


def test_unknown_ready_fails():
    changes = GOOD_CHANGES + [(65200, "r", "x"), (65300, "r", "1")]
    assert len(failures(changes=changes)) >= 1


def test_truncated_trace_fails():
    with pytest.raises(TraceError):
        parse_trace(trace(end=False))


def test_missing_samples_fail():
    text = "\n".join(line for line in trace().splitlines() if not line.startswith("S 74800"))
    with pytest.raises(TraceError, match="samples"):
        Scoreboard(scenario().sorted_events(), WINDOWS).run(*parse_trace(text))


def test_garbled_trace_fails():
    with pytest.raises(TraceError):
        parse_trace(trace().replace("S 34800 1", "S 34800 one"))


def test_stimulus_inside_window_fails():
    stimulus = scenario()
    stimulus.events.append((50000 - 50, "P", 1))
    with pytest.raises(TraceError, match="PD"):
        Scoreboard(stimulus.sorted_events(), WINDOWS).run(*parse_trace(trace()))
