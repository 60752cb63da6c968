# ==============================================================================
# test_make_stimulus.py  Tests of the bench stimulus generator
# ==============================================================================

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import stimulus_base as stimulus  # noqa: E402
import awake_stimulus  # noqa: E402
import sleep_stimulus  # noqa: E402


def test_checkerboard_words():
    assert stimulus.checkerboard(0) == 0xAAAA
    assert stimulus.checkerboard(1) == 0x5555
    assert stimulus.checkerboard(0, inverse=True) == 0x5555


def test_input_changes_after_the_previous_edge():
    sequence = stimulus.Sequence(4)
    sequence.access(2, 3, True, 0x0001)
    line = next(line for line in sequence.sources() if line.startswith("vce_in"))
    change = stimulus.edge(1) + stimulus.INPUT_DELAY_NS
    assert f"{change:g}n 0 {change + stimulus.EDGE_NS:g}n {{vdd}}" in line
    address = next(line for line in sequence.sources() if line.startswith("va1_in"))
    assert "{vdd}" in address
    data = next(line for line in sequence.sources() if line.startswith("vd1_in"))
    assert "{vdd}" not in data


def test_read_check_expects_each_bit():
    sequence = stimulus.Sequence(3)
    sequence.read(1, 0, 0x0002)
    lines = sequence.checks()
    assert any("eq_1_1 param='abs(sq_1_1 - 1*vdd)" in line for line in lines)
    assert any("eq_1_0 param='abs(sq_1_0 - 0*vdd)" in line for line in lines)
    sample = next(line for line in lines if line.startswith(".meas tran sq_1_0 "))
    assert f"at={stimulus.edge(2) - stimulus.SAMPLE_BEFORE_NS:g}n" in sample


def test_sums_cover_every_name_once():
    names = [f"e{i}" for i in range(40)]
    lines = stimulus.sums("total", names)
    used = re.findall(r"\be\d+\b", " ".join(lines))
    assert sorted(used) == sorted(names)
    assert lines[-1].startswith(".meas tran total param=")


def test_largest_and_smallest_chain_in_either_order():
    for names in (["a", "b"], ["b", "a"]):
        high = stimulus.largest("worst", names)
        low = stimulus.smallest("least", names)
        assert "max(worst_0, " in high[1] and "min(least_0, " in low[1]
        assert high[-1] == ".meas tran worst param='worst_1'"


def test_sleep_state_sets_slave_latches():
    lines = " ".join(sleep_stimulus.sleep_ic())
    assert "v(xdut.sleep)={vdd}" in lines
    assert "xreg_sleep.net5)={vdd}" in lines
    assert "xreg_clamp_n.net5)=0" in lines
    assert "xgate.en)=0" in lines


def test_read_low_takes_the_lowest_of_both_lines():
    lines = awake_stimulus.read_low([3])
    first = next(line for line in lines if line.startswith(".meas tran lowbl0_3 "))
    assert f"min v(xdut.bl0) from={stimulus.edge(3):g}n to={stimulus.edge(4):g}n" in first
    assert any(line.startswith(".meas tran lowblb15_3 min v(xdut.blb15)") for line in lines)
    assert any("min(read_low_0, lowblb0_3)" in line for line in lines)
    assert lines[-1] == ".meas tran bl_read_low_mv param='read_low*1000'"


def test_wrong_bits_count_only_the_given_reads():
    lines = awake_stimulus.wrong_bits("late", [11, 12])
    used = re.findall(r"\beq_\d+_\d+\b", " ".join(lines))
    assert sorted(used) == sorted(f"eq_{k}_{c}" for k in (11, 12) for c in range(16))
    assert lines[-1].startswith(".meas tran late param=")


def test_access_writes_back_to_back_with_every_bit_changing():
    lines = awake_stimulus.bench_access()
    data = [line for line in lines if line.startswith("vd") and "_in " in line]
    assert len(data) == 16
    first = stimulus.FIRST_ACCESS
    for line in data:
        times = [float(time) for time in re.findall(r"([\d.]+)n", line)]
        for k in (first + 1, first + 2):
            change = stimulus.edge(k - 1) + stimulus.INPUT_DELAY_NS
            assert change in times
    assert any(line.startswith(".meas tran back_to_back_errors param=") for line in lines)
    assert any(f"sq_{first + 4}_0 find v(q0)" in line for line in lines)


# ------------------------------------------------------------------------------
# Leakage bench: six sleeping macros and their pin currents
# ------------------------------------------------------------------------------

def macro_block(lines, suffix):
    start = lines.index(next(line for line in lines if line.startswith(f"* macro xdut{suffix}:")))
    end = next((i for i, line in enumerate(lines) if i > start and line.startswith("* macro ")), len(lines))
    return lines[start:end]


def test_leakage_cases_cover_every_clock_and_pin_level():
    cases = {(clock, level) for _, clock, level in sleep_stimulus.LEAKAGE_CASES}
    assert cases == {(clock, level) for clock in ("running", 0, 1) for level in (0, 1)}
    suffixes = [suffix for suffix, _, _ in sleep_stimulus.LEAKAGE_CASES]
    assert len(set(suffixes)) == len(suffixes)


def test_leakage_drives_every_static_pin_through_a_sensor():
    lines = sleep_stimulus.bench_leakage()
    for suffix, clock, level in sleep_stimulus.LEAKAGE_CASES:
        block = macro_block(lines, suffix)
        for pin in sleep_stimulus.STATIC_PINS:
            driven = "vdrv" if level or pin in ("pd", "rst_n") else "0"
            assert any(line.endswith(f" {pin}_drv{suffix} {driven} vdrv 0 sg13g2_buf_1") for line in block), pin
            assert f"vpin_{pin}{suffix} {pin}_drv{suffix} {pin}{suffix} 0" in block
        if clock == "running":
            assert f"xbclk{suffix} clk{suffix} clk_in vdrv 0 sg13g2_buf_4" in block
            assert not any(line.startswith(f"vpin_clk{suffix} ") for line in block)
        else:
            held = "vdrv" if clock else "0"
            assert f"xbclk{suffix} clk_drv{suffix} {held} vdrv 0 sg13g2_buf_4" in block
            assert f"vpin_clk{suffix} clk_drv{suffix} clk{suffix} 0" in block
    high = " ".join(macro_block(lines, "clkhighhigh"))
    assert "xdutclkhighhigh clkclkhighhigh ceclkhighhigh weclkhighhigh a0clkhighhigh" in high
    assert "+ pdclkhighhigh rst_nclkhighhigh readyclkhighhigh vddclkhighhigh vddaclkhighhigh 0 sram16x16" in high
    assert sum(line.startswith(".ic v(xdutclkhighhigh.xarray.") for line in lines) == 256
    assert any(line.startswith(".ic v(xdutclkhighhigh.sleep)={vdd}") for line in lines)


def test_leakage_counts_only_the_pins_held_high():
    assert sleep_stimulus.high_pins(0) == ["pd", "rst_n"]
    assert len(sleep_stimulus.high_pins(1)) == 24
    assert sleep_stimulus.high_pins(0, 1) == ["pd", "rst_n", "clk"]
    assert sleep_stimulus.high_pins(1, 0) == sleep_stimulus.high_pins(1)
    lines = sleep_stimulus.bench_leakage()
    measured = [line.split()[2] for line in lines if line.startswith(".meas tran i_") and " avg i(vpin_" in line]
    assert "i_pd" in measured and "i_d0" not in measured and "i_d15high" in measured
    assert "i_clkclkhigh" in measured and "i_clkclkhighhigh" in measured
    assert "i_clkclklow" not in measured and "i_clk" not in measured
    assert len(measured) == 2 + 24 + 2 + 24 + 3 + 25


def run_ngspice(tmp_path, lines):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+\d.eE]+)", result.stdout, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def leakage_toy(supply_na, pin_na, vddp, leave_out=None):
    """Sources named as in the bench, each drawing a set current: the supplies of
    each case, and each pin held high in it. Supply currents flow out of the
    source, pin currents into the macro."""
    lines = ["* leakage measures on set currents",
             ".subckt rail in",
             "r1 in vddp 1k",
             "r2 vddp 0 1k",
             ".ends"]
    for suffix, clock, level in sleep_stimulus.LEAKAGE_CASES:
        for supply in ("vvdd", "vvdda"):
            lines += [f"{supply}{suffix} {supply}{suffix}_p 0 0",
                      f"i{supply}{suffix} {supply}{suffix}_p 0 {supply_na[suffix] / 2}n"]
        for pin in sleep_stimulus.high_pins(level, clock):
            if pin + suffix == leave_out:
                continue
            lines += [f"vdrive_{pin}{suffix} {pin}_drv{suffix} 0 1",
                      f"vpin_{pin}{suffix} {pin}_drv{suffix} {pin}{suffix} 0",
                      f"i_{pin}{suffix} {pin}{suffix} 0 {pin_na[suffix]}n"]
        lines += [f"vrail{suffix} rail{suffix} 0 {2 * vddp.get(suffix, 0.004)}", f"xdut{suffix} rail{suffix} rail"]
    window = "from=25n to=85n"
    lines += sleep_stimulus.leakage_figures(window)
    names = []
    for suffix, _, _ in sleep_stimulus.LEAKAGE_CASES:
        lines.append(f".meas tran vddp{suffix}_avg avg v(xdut{suffix}.vddp) {window}")
        names.append(f"vddp{suffix}_avg")
    lines += sleep_stimulus.worst_of("vddp_asleep", names)
    lines += [".meas tran vddp_asleep_mv param='vddp_asleep*1000'", ".tran 1n 85n", ".end"]
    return lines


def uniform(value):
    return {suffix: value for suffix, _, _ in sleep_stimulus.LEAKAGE_CASES}


def test_leakage_known_answer(tmp_path):
    supply = {"": 300.0, "high": 250.0, "clklow": 298.0, "clklowhigh": 240.0, "clkhigh": 296.0, "clkhighhigh": 230.0}
    pins = {"": 1.0, "high": 5.0, "clklow": 1.0, "clklowhigh": 1.0, "clkhigh": 1.0, "clkhighhigh": 1.0}
    values = run_ngspice(tmp_path, leakage_toy(supply, pins, {"": 0.004, "high": 1.05}))
    assert values["totalhigh_na"] == pytest.approx(250.0 + 24 * 5.0, abs=0.01)
    assert values["totalclkhigh_na"] == pytest.approx(296.0 + 3 * 1.0, abs=0.01)
    assert values["totalclkhighhigh_na"] == pytest.approx(230.0 + 25 * 1.0, abs=0.01)
    assert values["leakage_na"] == pytest.approx(370.0, abs=0.01)
    assert values["input_pin_na"] == pytest.approx(120.0, abs=0.01)
    assert values["clock_delta_na"] == pytest.approx(2.0, abs=0.01)
    assert values["vddp_asleep_mv"] == pytest.approx(1050.0, rel=1e-4)


def test_leakage_picks_the_worst_case_wherever_it_stands(tmp_path):
    for worst in ("", "clkhighhigh"):
        supply = uniform(300.0)
        supply[worst] = 380.0
        pins = uniform(0.01)
        pins[worst] = 0.2
        vddp = uniform(0.004)
        vddp[worst] = 0.2
        values = run_ngspice(tmp_path, leakage_toy(supply, pins, vddp))
        count = len(sleep_stimulus.high_pins(*{"": (0, "running"), "clkhighhigh": (1, 1)}[worst]))
        assert values["leakage_na"] == pytest.approx(380.0 + count * 0.2, abs=0.01)
        assert values["input_pin_na"] == pytest.approx(count * 0.2, abs=0.01)
        assert values["vddp_asleep_mv"] == pytest.approx(200.0, rel=1e-4)


@pytest.mark.parametrize("leave_out", ["pd", "clkclkhigh", "rst_nclkhighhigh"])
def test_leakage_without_a_pin_sensor_gives_no_figure(tmp_path, leave_out):
    lines = leakage_toy(uniform(300.0), uniform(1.0), {}, leave_out=leave_out)
    values = run_ngspice(tmp_path, lines)
    assert "totalclklow_na" in values
    assert "leakage_na" not in values and "input_pin_na" not in values


# ------------------------------------------------------------------------------
# Power bench: reads return the words written
# ------------------------------------------------------------------------------

def power_accesses():
    """Each access of the power bench as (edge, write, row, word), from its sources and checks."""
    sequence_lines = awake_stimulus.bench_power()
    reads = {}
    for line in sequence_lines:
        match = re.match(r"\.meas tran eq_(\d+)_(\d+) param='abs\(sq_\d+_\d+ - (\d)\*vdd\)", line)
        if match:
            k, c, bit = map(int, match.groups())
            reads[k] = reads.get(k, 0) | (bit << c)
    return reads


def test_power_reads_back_the_words_written():
    first = stimulus.FIRST_ACCESS
    rows = awake_stimulus.POWER_ROWS
    reads = power_accesses()
    assert sorted(reads) == [first + 1 + 2 * i for i in range(len(rows))] + [first + 2 * len(rows)]
    written = [stimulus.checkerboard(row) ^ 0xFFFF for row in rows]
    # every read after the first returns a written word, which differs from the stored one in every bit
    assert [reads[k] for k in sorted(reads)][1:] == written
    assert all(word ^ stimulus.checkerboard(row) == 0xFFFF for row, word in zip(rows, written))
    words = [reads[k] for k in sorted(reads)]
    assert all(a ^ b == 0xFFFF for a, b in zip(words, words[1:]))
    assert all(a ^ b == 0xFFFF for a, b in zip(written, written[1:]))
    assert len(set(rows)) == len(rows) and 8 not in rows


def level_at(line, at):
    """Level of a PWL source line at a time in ns, 1 for {vdd}."""
    points = re.findall(r"([\d.]+)n (\{vdd\}|0)", line)
    level = None
    for time, value in points:
        if float(time) <= at:
            level = int(value != "0")
    return level


def test_power_writes_change_every_data_pin_and_total_wrong_bits():
    lines = awake_stimulus.bench_power()
    first = stimulus.FIRST_ACCESS
    sources = {c: next(line for line in lines if line.startswith(f"vd{c}_in ")) for c in range(16)}
    writes = [stimulus.edge(first + 2 * i) for i in range(len(awake_stimulus.POWER_ROWS))]
    words = [sum(level_at(sources[c], at) << c for c in range(16)) for at in writes]
    assert words[0] == stimulus.checkerboard(awake_stimulus.POWER_ROWS[0]) ^ 0xFFFF
    assert all(a ^ b == 0xFFFF for a, b in zip(words, words[1:]))
    assert any(line.startswith(".meas tran errors param=") for line in lines)
    assert ".meas tran ivdd avg i(vvdd) from=35n to=175n" in lines


# ------------------------------------------------------------------------------
# Wake bench: PD falls inside the gate window
# ------------------------------------------------------------------------------

def test_wake_request_falls_before_the_refusing_edge():
    lines = sleep_stimulus.bench_wake()
    pd = next(line for line in lines if line.startswith("vpd_in "))
    fall = stimulus.edge(2) - sleep_stimulus.WAKE_LEAD_NS
    assert f"{fall:g}n {{vdd}} {fall + stimulus.EDGE_NS:g}n 0" in pd
    assert 0 < sleep_stimulus.WAKE_LEAD_NS < 0.5
    retention = next(line for line in sleep_stimulus.bench_retention() if line.startswith("vpd_in "))
    after = stimulus.edge(1) + 0.2
    assert f"{after:g}n {{vdd}}" in retention
