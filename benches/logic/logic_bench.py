#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py  Self-checking run of the model with each sequencer view
# ==============================================================================
"""Drive the model with the RTL sequencer and then with the synthesised
netlist, check both against the reference and print the failed checks."""

import argparse
import sys

from logic_common import ROOT, LogicError, check_views, icarus, run_folder
from logic_scoreboard import Scoreboard, TraceError, parse_trace
from logic_stimulus import Stimulus, StimulusError, directed, random_cycles, read_windows

SEED = 1
RANDOM_EDGES = 10000
VIEWS = ("rtl", "synthesised")
SHOWN = 10


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    model = ROOT / "model"
    folder = run_folder("logic")

    total = 0
    try:
        pin_timing = model / "pin_timing.svh"
        if not pin_timing.is_file():
            raise LogicError(f"{pin_timing} is missing")
        windows = read_windows(pin_timing.read_text())

        stimulus = Stimulus(windows, SEED)
        directed(stimulus)
        first_random = stimulus.edges
        random_cycles(stimulus, RANDOM_EDGES)
        events = stimulus.sorted_events()
        (folder / "stimulus.txt").write_text(stimulus.text())
        print(f"# {first_random} directed and {stimulus.edges - first_random} random edges")

        for name, view in zip(VIEWS, check_views(VIEWS)):
            trace = folder / f"trace_{name}.txt"
            icarus(folder, f"logic_{name}",
                   [ROOT / "benches" / "logic" / "logic_tb.sv", ROOT / "model" / "sram16x16.sv", view],
                   include_dirs=[model],
                   plusargs=[f"+stimulus={folder / 'stimulus.txt'}", f"+trace={trace}"])
            scoreboard = Scoreboard(events, windows)
            failures = scoreboard.run(*parse_trace(trace.read_text()))
            counts = scoreboard.counts
            print(f"# {name}: {counts['accepted']} accesses taken, {counts['refused']} refused, "
                  f"{counts['sleeps']} entries into sleep, {counts['resets']} resets")
            print(f"# {name}: {len(failures)} failed checks")
            for time, kind, text in failures[:SHOWN]:
                print(f"#   {time / 1000:.3f} ns {kind}: {text}")
            total += len(failures)
    except (LogicError, StimulusError, TraceError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
