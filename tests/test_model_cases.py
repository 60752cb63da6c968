# ==============================================================================
# test_model_cases.py  Verdicts and corner files of the directed model cases
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))

import model_cases  # noqa: E402

PARAMS = """// typ.svh  generated
localparam real T_WL_NS   = 0.788315;  // clock to the word line
localparam real I_CELL_UA = 58.4648;  // one bitcell
localparam real T_VDDP_NS = 5.92432;  // SLEEP fall to VDDP within 5 %
"""


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_failures_counted():
    text = ("case asleep_hold fail at 256.000 ns: row 0 holds xxxx, a5a5 expected\n"
            "case asleep_hold fail at 256.000 ns: row 1 holds xxxx, b4b4 expected\n"
            "case asleep_hold done: 2 failures\n")
    failed, notes = model_cases.parse_case(text, "asleep_hold")
    assert len(failed) == 2
    assert failed[1].startswith("256.000 ns: row 1")
    assert notes == []


def test_pass_with_note():
    text = ("case gate_window: woke on the first edge 1 times, on the second 5 times\n"
            "case gate_window done: 0 failures\n")
    failed, notes = model_cases.parse_case(text, "gate_window")
    assert failed == []
    assert notes == ["woke on the first edge 1 times, on the second 5 times"]


def test_other_case_ignored():
    text = "case removal fail at 1.000 ns: state known\ncase recovery done: 0 failures\n"
    assert model_cases.parse_case(text, "recovery") == ([], [])


@pytest.mark.parametrize("text", [
    "",
    "case recovery fail at 1.000 ns: state known\n",
    "case recovery done: 0 failures\ncase recovery done: 0 failures\n",
    "case recovery fail at 1.000 ns: state known\ncase recovery done: 0 failures\n",
    "case recovery done: 2 failures\n",
    "case recovery done: many failures\n",
])
def test_missing_or_garbled_verdict(text):
    with pytest.raises(model_cases.CaseError):
        model_cases.parse_case(text, "recovery")


# ------------------------------------------------------------------------------
# Corner files
# ------------------------------------------------------------------------------

def test_variant_sets_one_parameter():
    text = model_cases.variant_params(PARAMS, "I_CELL_UA", 1.0)
    assert "I_CELL_UA = 1.0;" in text
    assert "T_WL_NS   = 0.788315;" in text
    assert "58.4648" not in text


def test_variant_of_missing_parameter_fails():
    with pytest.raises(model_cases.CaseError):
        model_cases.variant_params(PARAMS, "C_BL_FF", 1.0)


def test_every_variant_is_reachable():
    for name, _ in model_cases.VARIANTS.values():
        assert f"real {name}" in (Path(__file__).resolve().parents[1] / "model" / "params" / "typ.svh").read_text()
    assert set(model_cases.CASES.values()) <= {"typ"} | set(model_cases.VARIANTS)


def test_write_params(tmp_path):
    typical = tmp_path / "typ.svh"
    typical.write_text(PARAMS)
    files = model_cases.write_params(tmp_path, typical)
    assert set(files) == {"typ"} | set(model_cases.VARIANTS)
    assert "T_VDDP_NS = 40.0;" in files["vddp_slow"].read_text()
    assert "I_CELL_UA = 58.4648;" in files["vddp_slow"].read_text()
