#!/usr/bin/env python3
# ==============================================================================
# flow_report.py  Figures of the sequencer's routed flow
# ==============================================================================
"""Read the stock flow's results, the timing of each corner and the layout
check, and print the flow bench's figures."""

import argparse
import hashlib
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

from verilog_to_spice import ConversionError, parse_module  # noqa: E402

STA_NAMES = ("worst_setup_ns", "worst_hold_ns", "setup_violations", "hold_violations",
             "slew_violations", "capacitance_violations", "fanout_violations")
ASIDE = re.compile(r"^sg13g2_(fill_\d+|tiehi|tielo)$|tap", re.I)


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def parse_sta(text, corner):
    """Figures printed by flow/sta.tcl for one corner."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    if figures.get("corner") != corner:
        raise ReportError(f"timing report is not of the {corner} corner")
    values = {}
    for name in STA_NAMES:
        if name not in figures:
            raise ReportError(f"{corner} timing report has no {name}")
        try:
            values[name] = float(figures[name])
        except ValueError:
            raise ReportError(f"{corner} timing report: {name} = {figures[name]} is not a number")
    for name in ("worst_setup_ns", "worst_hold_ns"):
        if not math.isfinite(values[name]) or abs(values[name]) > 1e6:
            raise ReportError(f"{corner} timing report: {name} = {figures[name]}, so a check is unconstrained")
    return values


def worst_slack(values):
    return min(values["worst_setup_ns"], values["worst_hold_ns"])


# ------------------------------------------------------------------------------
# Routing and layout checks
# ------------------------------------------------------------------------------

def route_metrics(text):
    """Detailed-route DRC markers and antenna nets from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}")
    counts = {}
    for key, name in (("detailedroute__route__drc_errors", "route_drc"),
                      ("detailedroute__antenna__violating__nets", "antenna_nets")):
        if not isinstance(metrics.get(key), int):
            raise ReportError(f"route metrics have no {key}")
        counts[name] = metrics[key]
    return counts


def count_route_markers(text):
    """Markers in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type"))


def count_drc_items(text):
    """Markers in a KLayout report database."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise ReportError("layout check report is not a complete KLayout report database")
    return len(re.findall(r"<item>", text))


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def def_components(text):
    """(instance, master) of every component of a DEF."""
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not match:
        raise ReportError("DEF has no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", match.group(2), flags=re.M)
    if len(components) != int(match.group(1)):
        raise ReportError(f"DEF lists {match.group(1)} components and holds {len(components)}")
    return [(name.replace("\\", ""), master) for name, master in components]


def instances(verilog_text):
    """{instance: (cell, pins)} of a flat gate netlist."""
    try:
        _, _, cells, _ = parse_module(verilog_text)
    except ConversionError as error:
        raise ReportError(str(error))
    return {name: (cell, pins) for cell, name, pins in cells}


def uncovered(components, routed, simulated):
    """Cells of the routed design that the simulated netlist does not hold
    exactly, fill, tap and tie cells aside, with cells that it lost."""
    names = []
    placed = set()
    for name, master in components:
        if ASIDE.search(master):
            continue
        placed.add(name)
        if name not in routed or routed[name] != simulated.get(name):
            names.append(f"{name} ({master})")
    names += [f"{name} ({cell}, not in the routed design)"
              for name, (cell, _) in simulated.items() if name not in placed]
    return names


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", required=True, help="flow results folder")
    parser.add_argument("--reports", required=True, help="flow reports folder")
    parser.add_argument("--logs", required=True, help="flow logs folder")
    parser.add_argument("--sta-slow", required=True)
    parser.add_argument("--sta-fast", required=True)
    parser.add_argument("--drc", required=True, help="KLayout report database")
    parser.add_argument("--synth", required=True, help="synthesised netlist that the benches simulate")
    args = parser.parse_args(argv)

    try:
        synth_text = read(args.synth)
        if digest(read(os.path.join(args.results, "1_2_yosys.v"))) != digest(synth_text):
            raise ReportError(f"the flow was run on another netlist than {args.synth}, so its results are stale")

        timing = {corner: parse_sta(read(path), corner)
                  for corner, path in (("slow", args.sta_slow), ("fast", args.sta_fast))}
        route = route_metrics(read(os.path.join(args.logs, "5_2_route.json")))
        markers = count_route_markers(read(os.path.join(args.reports, "5_route_drc.rpt")))
        layout = count_drc_items(read(args.drc))

        components = def_components(read(os.path.join(args.results, "6_final.def")))
        routed = instances(read(os.path.join(args.results, "6_final.v")))
        simulated = instances(synth_text)
        missing = uncovered(components, routed, simulated)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    electrical = {corner: int(values["slew_violations"] + values["capacitance_violations"]
                              + values["fanout_violations"]) for corner, values in timing.items()}
    parts = {
        "route_drc": max(route["route_drc"], markers),
        "antenna_nets": route["antenna_nets"],
        "layout_drc": layout,
        "electrical_slow": electrical["slow"],
        "electrical_fast": electrical["fast"],
    }
    for name, value in parts.items():
        print(f"# {name}: {value}")
    for name in missing:
        print(f"# uncovered: {name}")
    for corner, values in timing.items():
        print(f"# {corner}: setup {values['worst_setup_ns']:.4f} ns, hold {values['worst_hold_ns']:.4f} ns")

    print(f"violations = {sum(parts.values())}")
    print(f"slack_slow_ns = {worst_slack(timing['slow']):.4f}")
    print(f"slack_fast_ns = {worst_slack(timing['fast']):.4f}")
    print(f"uncovered_cells = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
