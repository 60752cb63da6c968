# ==============================================================================
# test_pin_timing.py  Tests of the pin timing searches and their output
# ==============================================================================

import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "pin_timing"))

import pin_timing as pt  # noqa: E402

VDD = 1.2


def ramp_waves(edge_at, output_at, rising=True, extra=None):
    """A clock edge and one output moving at known times, as 1 ps samples."""
    time = np.arange(0.0, 20.0, 0.001)
    clk = VDD * np.clip((time - edge_at) / 0.1 + 0.5, 0, 1)
    out = VDD * np.clip((time - output_at) / 0.1 + 0.5, 0, 1)
    if not rising:
        out = VDD - out
    if extra is not None:
        out = np.where((time > extra[0]) & (time < extra[1]), VDD - out, out)
    return pt.Waves(time, {"clk": clk, "out": out})


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_crossing_time_and_direction():
    time = np.linspace(0, 4, 4001)
    values = VDD * np.abs(np.sin(np.pi * time / 4 * 2))
    found = pt.crossings(time, values, VDD / 2, 0, 4)
    assert [direction for _, direction in found] == [1, -1, 1, -1]
    assert found[0][0] == pytest.approx(1 / 3, abs=1e-3)
    assert found[1][0] == pytest.approx(5 / 3, abs=1e-3)


def test_read_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(clk) v(xctl.xpower.gclk)\n 0 0 0\n 1e-9 1.2 0.6\n 2e-9 0 1.2\n")
    waves = pt.read_waves(str(path))
    assert list(waves.time) == pytest.approx([0, 1, 2])
    assert waves["xctl.xpower.gclk"][2] == pytest.approx(1.2)


def test_read_waves_missing(tmp_path):
    with pytest.raises(pt.PinTimingError):
        pt.read_waves(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("body", [
    " time v(clk)\n 0 0\n 1e-9 x\n",
    " time v(clk)\n 0 0\n 1e-9 1.2 3\n",
    " time v(clk)\n",
    " time v(clk)\n 2e-9 0\n 1e-9 1.2\n",
])
def test_read_waves_garbled(tmp_path, body):
    path = tmp_path / "waves.txt"
    path.write_text(body)
    with pytest.raises(pt.PinTimingError):
        pt.read_waves(str(path))


def test_missing_signal():
    with pytest.raises(pt.PinTimingError):
        ramp_waves(5, 5.3)["gclk"]


# ------------------------------------------------------------------------------
# Judgement of one edge
# ------------------------------------------------------------------------------

def test_delay_known():
    waves = ramp_waves(5.0, 5.3)
    edge = pt.clock_edge(waves, 5.0, VDD)
    assert edge == pytest.approx(5.0, abs=2e-3)
    passed, delay, _ = pt.judge_bit(waves, "out", VDD, edge, 0, 1)
    assert passed and delay == pytest.approx(0.3, abs=2e-3)


def test_delay_against_reference():
    waves = ramp_waves(5.0, 5.3)
    assert pt.judge_bit(waves, "out", VDD, 5.0, 0, 1, reference=0.28)[0]
    assert not pt.judge_bit(waves, "out", VDD, 5.0, 0, 1, reference=0.15)[0]


def test_wrong_direction_fails():
    waves = ramp_waves(5.0, 5.3, rising=False)
    assert not pt.judge_bit(waves, "out", VDD, 5.0, 0, 1)[0]
    assert pt.judge_bit(waves, "out", VDD, 5.0, 1, 0)[0]


def test_glitch_fails():
    waves = ramp_waves(5.0, 5.3, extra=(6.0, 6.5))
    assert not pt.judge_bit(waves, "out", VDD, 5.0, 0, 1)[0]


def test_hold_without_move():
    waves = ramp_waves(5.0, 15.0)
    assert pt.judge_bit(waves, "out", VDD, 5.0, 0, 0)[0]
    moving = ramp_waves(5.0, 5.3)
    assert not pt.judge_bit(moving, "out", VDD, 5.0, 0, 0)[0]



def test_latch_settled_before_edge():
    waves = ramp_waves(5.0, 4.2)
    passed, delay, _ = pt.judge_latch(waves, "out", VDD, 5.0, 1)
    assert passed and delay == pytest.approx(-0.8, abs=2e-3)


def test_latch_settled_late_fails():
    assert pt.judge_latch(ramp_waves(5.0, 5.15), "out", VDD, 5.0, 1)[0]
    passed, delay, _ = pt.judge_latch(ramp_waves(5.0, 5.4), "out", VDD, 5.0, 1)
    assert not passed and delay == pytest.approx(0.4, abs=2e-3)


def test_latch_wrong_value_fails():
    assert not pt.judge_latch(ramp_waves(5.0, 4.2), "out", VDD, 5.0, 0)[0]
    assert pt.judge_latch(ramp_waves(5.0, 4.2, rising=False), "out", VDD, 5.0, 0)[0]


def test_latch_taking_later_data_fails():
    waves = ramp_waves(5.0, 4.2, extra=(6.0, 12.0))
    assert not pt.judge_latch(waves, "out", VDD, 5.0, 1)[0]

def test_missing_clock_edge():
    waves = ramp_waves(5.0, 5.3)
    with pytest.raises(pt.PinTimingError):
        pt.clock_edge(waves, 12.0, VDD)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def search(bisection, passes):
    while not bisection.done():
        point = bisection.point()
        bisection.record(passes(point), dict(pin_offset=point))
    return bisection


def test_bisection_setup_side():
    found = search(pt.Bisection("setup", -1.0, 1.0, 10), lambda t: t <= 0.237)
    assert found.passing <= 0.237 < found.failing
    assert found.failing - found.passing == pytest.approx(2.0 / 2 ** 10)
    assert found.last_pass["pin_offset"] == found.passing


def test_bisection_hold_side():
    found = search(pt.Bisection("hold", 1.0, -1.0, 10), lambda t: t >= -0.41)
    assert found.failing < -0.41 <= found.passing
    assert found.passing - found.failing == pytest.approx(2.0 / 2 ** 10)


def test_bisection_bad_ends():
    with pytest.raises(pt.PinTimingError):
        search(pt.Bisection("setup", -1.0, 1.0, 4), lambda t: False)
    with pytest.raises(pt.PinTimingError):
        search(pt.Bisection("setup", -1.0, 1.0, 4), lambda t: True)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_pwl_edges():
    line = pt.pwl("a_in", "a_in", [(0.0, 0), (10.0, 1), (20.0, 0)])
    assert line.startswith("va_in a_in 0 pwl(")
    assert "9.9500n 0 10.0500n {vdd} 19.9500n {vdd} 20.0500n 0" in line


def test_pwl_too_close():
    with pytest.raises(pt.PinTimingError):
        pt.pwl("a_in", "a_in", [(0.0, 0), (10.0, 1), (10.05, 0)])


def test_input_events_offsets():
    trials = (("setup", 1), ("hold", 0))
    events, due = pt.input_events(trials, [-0.2, 0.3])
    prep0, test0 = pt.trial_edges(0)
    prep1, test1 = pt.trial_edges(1)
    assert (pt.edge_time(test0) - 0.2, 1) in events
    assert (pt.edge_time(test1) + 0.3, 1) in events
    assert due[test0] == 1 and due[prep0] == 0
    assert due[test1] == 0 and due[prep1] == 1


def test_sequencer_edges():
    assert pt.next_state(pt.ACTIVE, 1) == pt.DRAIN
    assert pt.next_state(pt.DRAIN, 1) == pt.WAKE
    assert pt.next_state(pt.WAKE, 1) == pt.ASLEEP
    assert pt.next_state(pt.ASLEEP, 0) == pt.WAKE
    assert pt.next_state(pt.WAKE, 0) == pt.ACTIVE
    assert pt.next_state(pt.DRAIN, 0) == pt.ACTIVE


def test_phase_words():
    words = pt.final_words()
    assert words[15] == pt.INVERSE and words[0] == pt.WORD
    assert pt.initial_words()[3] == pt.WORD


# ------------------------------------------------------------------------------
# Collection
# ------------------------------------------------------------------------------

FIGURES = {
    "input_setup": 0.11, "input_hold": 0.21, "data_setup": -0.05, "data_hold": 0.34,
    "pd_setup": 0.02, "pd_hold": 0.25, "rst_recovery": 0.12, "rst_removal": 0.31,
    "rst_pulse": 0.09, "clk_high": 1.3, "clk_low": 0.9, "gate_window": 0.33, "clock_latency": 0.164,
}


def corner_results(scale):
    return {f"{name}_search": dict(figure=name, value=value * scale) for name, value in FIGURES.items()}


def write_corner(folder, corner, results):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "pin_timing_power.json"), "w") as handle:
        json.dump(dict(corner=corner, results=results), handle)


@pytest.mark.parametrize("slow_scale, fast_scale", [(2.0, 1.0), (1.0, 2.0)])
def test_collect_takes_worst(tmp_path, slow_scale, fast_scale):
    write_corner(tmp_path / "slow", "slow", corner_results(slow_scale))
    write_corner(tmp_path / "fast", "fast", corner_results(fast_scale))
    values, tcl = pt.collect(pt.read_results([str(tmp_path)]))
    assert values["HOLD_INPUT_NS"] == pytest.approx(0.68 + pt.GUARD_NS)
    assert values["SETUP_INPUT_NS"] == pytest.approx(0.22 + pt.GUARD_NS)
    assert values["GATE_WINDOW_NS"] == pytest.approx(0.66 + pt.GUARD_NS)
    assert values["PULSE_RST_NS"] == pytest.approx(10.0)
    assert tcl["pd_hold_slow_ns"] == pytest.approx(0.25 * slow_scale + pt.GUARD_NS)
    assert tcl["pd_hold_fast_ns"] == pytest.approx(0.25 * fast_scale + pt.GUARD_NS)
    assert tcl["clock_latency_slow_ns"] == pytest.approx(0.164 * slow_scale)
    assert tcl["pd_setup_slow_ns"] == pytest.approx(0.02 * slow_scale + 0.06)
    assert values["SETUP_PD_NS"] == pytest.approx(0.04 + 0.06)
    assert tcl["rst_recovery_fast_ns"] == pytest.approx(0.12 * fast_scale + pt.GUARD_NS)


def test_collect_missing_corner(tmp_path):
    write_corner(tmp_path / "slow", "slow", corner_results(1.0))
    with pytest.raises(pt.PinTimingError):
        pt.read_results([str(tmp_path)])


def test_collect_missing_figure(tmp_path):
    results = corner_results(1.0)
    del results["pd_hold_search"]
    write_corner(tmp_path / "slow", "slow", results)
    write_corner(tmp_path / "fast", "fast", results)
    with pytest.raises(pt.PinTimingError):
        pt.collect(pt.read_results([str(tmp_path)]))


def test_collect_garbled(tmp_path):
    write_corner(tmp_path / "fast", "fast", corner_results(1.0))
    os.makedirs(tmp_path / "slow")
    (tmp_path / "slow" / "pin_timing_power.json").write_text("{not json")
    with pytest.raises(pt.PinTimingError):
        pt.read_results([str(tmp_path)])


def test_outputs(tmp_path):
    write_corner(tmp_path / "slow", "slow", corner_results(1.0))
    write_corner(tmp_path / "fast", "fast", corner_results(0.5))
    svh, tcl = tmp_path / "pin_timing.svh", tmp_path / "pin_timing.tcl"
    assert pt.main(["--collect", str(tmp_path), "--svh", str(svh), "--tcl", str(tcl)]) == 0
    text = svh.read_text()
    assert text.startswith("// pin_timing.svh  generated by benches/pin_timing/pin_timing.py")
    for name in ("SETUP_INPUT_NS", "HOLD_INPUT_NS", "SETUP_PD_NS", "HOLD_PD_NS", "RECOVERY_RST_NS",
                 "REMOVAL_RST_NS", "PULSE_RST_NS", "CLK_HIGH_MIN_NS", "CLK_LOW_MIN_NS", "GATE_WINDOW_NS"):
        assert f"localparam real {name} " in text
    lines = tcl.read_text().splitlines()
    assert lines[0].startswith("# pin_timing.tcl  generated by")
    assert ["set", "rst_removal_fast_ns", "0.210"] in [line.split() for line in lines]


def test_main_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pt.main(["--part", "power"]) == 1


def test_collect_duty_phases(tmp_path):
    results = corner_results(1.0)
    del results["clk_high_search"], results["clk_low_search"]
    write_corner(tmp_path / "slow", "slow", results)
    write_corner(tmp_path / "fast", "fast", results)
    with pytest.raises(pt.PinTimingError):
        pt.collect(pt.read_results([str(tmp_path)]))
    values, _ = pt.collect(pt.read_results([str(tmp_path)]), duty_phases=True)
    assert values["CLK_HIGH_MIN_NS"] == values["CLK_LOW_MIN_NS"] == pytest.approx(4.0)


@pytest.mark.parametrize("slow_value, fast_value", [(0.5, 0.2), (0.2, 0.5)])
def test_figure_table_worst_of_searches(slow_value, fast_value):
    results = {"slow": {"a": dict(figure="pd_hold", value=slow_value), "b": dict(figure="pd_hold", value=0.1)},
               "fast": {"a": dict(figure="pd_hold", value=fast_value), "b": dict(figure="pd_hold", value=0.3)}}
    row = [line.split() for line in pt.figure_table(results).splitlines() if line.startswith("PD hold")][0]
    assert row[-2:] == [f"{slow_value:.3f}", f"{max(fast_value, 0.3):.3f}"]


def test_bisection_open_end():
    found = search(pt.Bisection("clk_high", 5.0, 0.2, 6, open_end=True), lambda width: True)
    assert found.unbounded and found.passing == pytest.approx(0.2) and found.step == 2


def sequencer_waves(reset_at, width, clamp_delay):
    """RST_N pulsed low from ACTIVE at reset_at; CLAMP rises clamp_delay after the fall, then the
    sequencer wakes on the edge at 25 ns."""
    time = np.arange(0.0, 35.0, 0.002)
    clk = VDD * ((((time - 5.0) % 10.0) < 5.0) & (time >= 5.0))

    def step(at, rising=True):
        level = np.clip((time - at) / 0.05 + 0.5, 0, 1)
        return VDD * (level if rising else 1 - level)

    rst_n = VDD - step(reset_at) + step(reset_at + width)
    clamp = step(reset_at + clamp_delay) - step(25.9)
    grant = VDD - step(reset_at + 0.3) + step(25.5)
    sleep = np.zeros_like(time)
    ready = VDD - step(reset_at + 0.3)
    return pt.Waves(time, {"clk": clk, "rst_n": rst_n, "sleep": sleep, "clamp": clamp,
                           "xctl.xpower.xsequencer.grant": grant, "ready": ready})


def test_pulse_judged_after_fall():
    assert pt.judge_pulse(sequencer_waves(16.5, 0.3, 1.5), VDD, 16.5)[0]
    assert pt.judge_pulse(sequencer_waves(16.5, 1.2, 1.5), VDD, 16.5)[0]


def test_pulse_not_reset():
    assert not pt.judge_pulse(sequencer_waves(16.5, 0.3, 3.0), VDD, 16.5)[0]


def test_pulse_missing():
    waves = sequencer_waves(16.5, 0.3, 1.5)
    waves.columns["rst_n"] = np.full_like(waves.time, VDD)
    assert not pt.judge_pulse(waves, VDD, 16.5)[0]


def test_round_up():
    assert pt.round_up(0.1234) == pytest.approx(0.13)
    assert pt.round_up(-0.0081) == 0.0 and str(pt.round_up(-0.0081)) == "0.0"
    assert pt.round_up(-0.392) == pytest.approx(-0.39)
