#!/usr/bin/env python3
# ==============================================================================
# reset_test.py  Sequencer views released from reset in Icarus
# ==============================================================================
"""Run benches/logic/reset_tb.sv on the RTL, the synthesised and the routed
netlist and print the outputs left unknown or wrong after the release."""

import re
import sys

from logic_common import ROOT, LogicError, check_views, icarus, run_folder

VIEWS = ("rtl", "synthesised", "routed")
CASES = 4
CASE_LINE = re.compile(r"case pd=([01]) clk=([01]) reset_state=([01]) unknown_sleep=([01]) "
                       r"unknown_clamp=([01]) unknown_ready=([01]) early_ready=([01])")


def parse_cases(output):
    """{(pd, clk): misses} of one run; a miss is an output unknown after the
    release, READY high before the falling edge after edge m+1, or a reset
    state other than SLEEP 0, CLAMP 1, READY 0."""
    if "reset_tb done" not in output:
        raise LogicError("the reset testbench did not finish")
    cases = {}
    for match in CASE_LINE.finditer(output):
        pd, clk, reset_state, *flags = (int(value) for value in match.groups())
        if (pd, clk) in cases:
            raise LogicError(f"case pd={pd} clk={clk} reported twice")
        cases[(pd, clk)] = sum(flags) + (1 - reset_state)
    if len(cases) != CASES:
        raise LogicError(f"expected {CASES} cases, found {len(cases)}")
    return cases


def main():
    folder = run_folder("reset")
    total = 0
    try:
        views = check_views(VIEWS)
        for name, view in zip(VIEWS, views):
            output = icarus(folder, f"reset_{name}", [ROOT / "benches" / "logic" / "reset_tb.sv", view])
            cases = parse_cases(output)
            for (pd, clk), misses in sorted(cases.items()):
                print(f"# {name} pd={pd} clk={clk}: {misses}")
            total += sum(cases.values())
    except LogicError as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
