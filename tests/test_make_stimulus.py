# ==============================================================================
# test_make_stimulus.py  Tests of the bench stimulus generator
# ==============================================================================

import os
import re
import sys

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
