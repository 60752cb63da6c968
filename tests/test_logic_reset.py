# ==============================================================================
# test_logic_reset.py  Tests of the reset test's reader
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

from logic_common import LogicError  # noqa: E402
from reset_test import parse_cases  # noqa: E402


def line(pd, clk, reset_state=1, sleep=0, clamp=0, ready=0, early=0):
    return (f"case pd={pd} clk={clk} reset_state={reset_state} unknown_sleep={sleep} "
            f"unknown_clamp={clamp} unknown_ready={ready} early_ready={early}")


def output(lines):
    return "\n".join(lines + ["reset_tb done", "reset_tb.sv:74: $finish called at 5200 (10ps)"]) + "\n"


CLEAN = [line(0, 0), line(0, 1), line(1, 0), line(1, 1)]


def test_clean_run_has_no_misses():
    assert parse_cases(output(CLEAN)) == {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 0}


def test_misses_counted_by_case():
    lines = [line(0, 0, sleep=1, ready=1), line(0, 1, early=1), line(1, 0, reset_state=0), line(1, 1)]
    assert parse_cases(output(lines)) == {(0, 0): 2, (0, 1): 1, (1, 0): 1, (1, 1): 0}


def test_unfinished_run_fails():
    with pytest.raises(LogicError, match="finish"):
        parse_cases("\n".join(CLEAN))


def test_missing_case_fails():
    with pytest.raises(LogicError, match="4 cases"):
        parse_cases(output(CLEAN[:3]))


def test_repeated_case_fails():
    with pytest.raises(LogicError, match="twice"):
        parse_cases(output(CLEAN + [line(1, 1)]))


def test_garbled_case_is_not_read():
    lines = CLEAN[:3] + [line(1, 1).replace("early_ready=0", "early_ready=x")]
    with pytest.raises(LogicError):
        parse_cases(output(lines))
