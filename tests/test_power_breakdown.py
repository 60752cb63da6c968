# ==============================================================================
# test_power_breakdown.py  Input registers written out at the top level
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import power_breakdown as pb  # noqa: E402

DECK = """.subckt input_registers CLK CE CLKP CE_Q VDDP VSS
xclkbuf CLKP CLK VDDP VSS sg13g2_buf_2
xffce CE_Q CLKP CE VDDP VDDP VSS sg13g2_dfrbpq_1
.ends input_registers
.subckt sram16x16 CLK CE VDD VSS
xpower CLK VDD VSS power_control
xinputs CLK CE CLKP CE_Q VDDP VSS input_registers
xtiming CLKP CE_Q VDDP VSS timing_control
.ends sram16x16""".splitlines()


def test_input_registers_written_out():
    start, end = pb.find_subckt(DECK, "sram16x16")
    body = pb.top_body(DECK, start, end)
    assert [line.split()[0] for line in body] == ["xpower", "xclkbuf", "xffce", "xtiming"]


def test_renamed_nets_refused():
    deck = [line.replace("xinputs CLK CE CLKP CE_Q", "xinputs CLK CE CLKP CEQ") for line in DECK]
    start, end = pb.find_subckt(deck, "sram16x16")
    with pytest.raises(pb.BreakdownError):
        pb.top_body(deck, start, end)


def test_missing_subcircuit_refused():
    deck = DECK[4:]
    start, end = pb.find_subckt(deck, "sram16x16")
    with pytest.raises(pb.BreakdownError):
        pb.top_body(deck, start, end)
