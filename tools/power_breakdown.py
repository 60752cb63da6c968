#!/usr/bin/env python3
# ==============================================================================
# power_breakdown.py  Cycle energy of the macro, block by block
# ==============================================================================
"""Rerun a power bench with a zero-volt source in every block's supply branch.

The deck is taken from a signoff run folder of the power bench, so the cells,
models, corner and stimulus are exactly those of sign-off. Only the netlist of
sram16x16 is replaced by a probed copy, written to the output folder.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np

DEFAULT_RUN = "build/signoff/pwr_power/spec/power/typ"
DEFAULT_OUT = "build/pwr"

# Supply groups of the top level, by instance name
TOP_GROUPS = [
    ("clkbuf", "Periphery clock buffer", "VDDP", r"xclkbuf"),
    ("cegate", "CE and READY gate, CLAMP inverter", "VDDP", r"xceand|xclampn"),
    ("ffctrl", "CE and WE flip-flops", "VDDP", r"xffce|xffwe"),
    ("ffaddr", "Address flip-flops (4)", "VDDP", r"xffa\d+"),
    ("dclkgate", "Data latch gate", "VDDP", r"xdlinv|xdldly\d|xdlgaten?"),
    ("ffdata", "Data latches (16)", "VDDP", r"xlatd\d+"),
    ("timing", "Timing control", "VDDP", r"xtiming|xtiming_wires"),
    ("rows", "Row decoder and word-line drivers", "VDDP", r"xrows|xrows_wires"),
    ("array", "Array and replica column (VDDA)", "VDDA", r"xarray|xarray_wires"),
]

# Column periphery, by instance name inside column_io
COLUMN_GROUPS = [
    ("precharge", "Precharge and equalise", r"xpc\d+"),
    ("writedrv", "Write drivers", r"xwd\d+"),
    ("senseamp", "Sense amplifiers", r"xsa\d+"),
    ("outlatch", "Output latches and Q drivers", r"xdl\d+"),
]

# Always-on side, by instance name inside power_control
POWER_GROUPS = [
    ("clkgate", "Sequencer clock gate (VDD)", r"xgate"),
    ("sequencer", "Sequencer (VDD)", r"xsequencer"),
    ("header", "Header (VDD)", r"xheader"),
]

# Groups inside a subcircuit, probed in place so that every instance carries them
# (subcircuit, rail, file, instances whose probes are read, groups by element name)
INNER_SPLITS = [
    ("timing_control", "VDDP", "run", ["xtiming"], [
        ("delay", "Clock delay", r"xdelay"),
        ("detect", "Replica precharge and detector", r"xdetect"),
        ("logic", "Phase gates", r"xlogic"),
        ("replica", "Replica word-line driver", r"xrnor|xrdrv|xrclamp"),
    ]),
    ("control_logic", "VDDP", "cells", ["xtiming.xlogic"], [
        ("sae", "SAE driver", r"xmns\d|xmps\d"),
        ("wlen", "WLEN_N gate and driver", r"xmnw\d|xmpw\d"),
        ("wen", "WEN gate and driver", r"xmne\d|xmpe\d"),
        ("pre", "PRE_N gate and driver", r"xmnp\d|xmpp\d"),
    ]),
    ("dout_latch", "VDDP", "cells", [f"xcolumns.xdl{bit}" for bit in range(16)], [
        ("input", "Input inverters on SN and SNB", r"xm[1-4]"),
        ("gates", "Set and reset stacks, clamp devices", r"xm([5-9]|10)"),
        ("latch", "Latch", r"xm(17|18|19|20)"),
        ("qdrv", "Q driver", r"xm(27|28)"),
    ]),
]

# Node voltages of one column and the timing lines, for reading the waveforms
WAVEFORMS = ["xdut.bl0", "xdut.blb0", "xdut.xcolumns.sn0", "xdut.xcolumns.snb0", "xdut.sae",
             "xdut.pre_n", "xdut.wen", "xdut.wlen_n", "xdut.rwl", "xdut.rbl", "xdut.clkp",
             "xdut.xtiming.clk_d", "xdut.xtiming.done", "xdut.wl1", "xdut.wl2", "xdut.vddp"]

# Clock and control lines split into the load each group presents
CLOCK_LOADS = ["ffctrl", "ffaddr", "dclkgate", "timing"]
CLOCK_LABELS = ["CE and WE flip-flops", "address flip-flops", "data latch gate", "timing control"]
CONTROL_LINES = ["SAE", "WEN", "PRE_N", "WLEN_N"]


class BreakdownError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist surgery
# ------------------------------------------------------------------------------

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def find_subckt(lines, name):
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words[:2] and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise BreakdownError(f"subcircuit {name} not found in the run deck")
    return start, end


def swap(words, old, new):
    return [new if word.upper() == old.upper() else word for word in words]


def group_of(instance, groups, pattern_index):
    for group in groups:
        if re.fullmatch(group[pattern_index], instance, re.IGNORECASE):
            return group
    return None


def probed_columns(lines):
    start, end = find_subckt(lines, "column_io")
    header = lines[start].split()
    ports = header[2:]
    if "VDDP" not in [port.upper() for port in ports]:
        raise BreakdownError("column_io has no VDDP port")
    supplies = [f"VDDP_{key.upper()}" for key, _, _ in COLUMN_GROUPS]
    new_ports = []
    for port in ports:
        new_ports += supplies if port.upper() == "VDDP" else [port]
    body = [".subckt column_io_probed " + " ".join(new_ports)]

    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        group = group_of(words[0], COLUMN_GROUPS, 2)
        uses_vddp = any(word.upper() == "VDDP" for word in words)
        if group is None:
            if uses_vddp:
                raise BreakdownError(f"column_io: {words[0]} on VDDP belongs to no group")
            body.append(line)
            continue
        words = swap(words, "VDDP", f"VDDP_{group[0].upper()}")

        # Q of each output latch through its own probe
        if group[0] == "outlatch":
            for index, word in enumerate(words[1:-1], start=1):
                match = re.fullmatch(r"Q(\d+)", word, re.IGNORECASE)
                if match:
                    bit = match.group(1)
                    words[index] = f"q_latch{bit}"
                    body.append(f"vq{bit} q_latch{bit} Q{bit} 0")
        body.append(" ".join(words))
    body.append(".ends column_io_probed")
    return body, supplies


def regrouped(lines, subckt, rail, groups):
    """Instance lines with the rail of each group's devices moved to RAIL_GROUP."""
    body = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        group = group_of(words[0], groups, 2)
        if group is None:
            if any(word.upper() == rail for word in words[1:]):
                raise BreakdownError(f"{subckt}: {words[0]} on {rail} belongs to no group")
            body.append(line)
            continue
        body.append(" ".join(swap(words, rail, f"{rail}_{group[0].upper()}")))
    return body


def split_in_place(lines, subckt, rail, groups):
    """Give each group of a subcircuit its own rail node behind a probe, ports unchanged."""
    start, end = find_subckt(lines, subckt)
    body = [lines[start]]
    body += [f"vp_{key} {rail} {rail}_{key.upper()} 0" for key, _, _ in groups]
    body += regrouped(lines[start + 1:end], subckt, rail, groups)
    body.append(lines[end])
    return lines[:start] + body + lines[end + 1:]


def probed_power_control(lines):
    start, end = find_subckt(lines, "power_control")
    ports = lines[start].split()[2:]
    supplies = [f"VDD_{key.upper()}" for key, _, _ in POWER_GROUPS]
    new_ports = []
    for port in ports:
        new_ports += supplies if port.upper() == "VDD" else [port]
    body = [".subckt power_control_probed " + " ".join(new_ports)]
    body += regrouped(lines[start + 1:end], "power_control", "VDD", POWER_GROUPS)
    body.append(".ends power_control_probed")
    return body, supplies


def inlined(lines, subckt, words):
    """Body of a subcircuit in place of its instance, whose nets must carry
    the port names one by one."""
    start, end = find_subckt(lines, subckt)
    ports = lines[start].split()[2:]
    if [word.upper() for word in words[1:-1]] != [port.upper() for port in ports]:
        raise BreakdownError(f"{words[0]} does not connect {subckt} to nets of its port names")
    return lines[start + 1:end]


def top_body(lines, start, end):
    """Lines of sram16x16 with its input registers written out, so that each
    of their groups is probed as at the top level."""
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[-1].lower() == "input_registers":
            body += inlined(lines, "input_registers", words)
        else:
            body.append(line)
    return body


def probed_top(lines, column_supplies, power_supplies):
    start, end = find_subckt(lines, "sram16x16")
    body = [lines[start], "", "* supply probes"]
    probes = []

    for key, _, rail, _ in TOP_GROUPS:
        body.append(f"vp_{key} {rail} {rail}_{key.upper()} 0")
        probes.append(f"vp_{key}")
    for node in column_supplies:
        key = node.split("_", 1)[1].lower()
        body.append(f"vp_{key} VDDP {node} 0")
        probes.append(f"vp_{key}")
    for node in power_supplies:
        key = node.split("_", 1)[1].lower()
        body.append(f"vp_{key} VDD {node} 0")
        probes.append(f"vp_{key}")
    body.append("vp_colwell VDD VDD_COLWELL 0")
    probes.append("vp_colwell")

    body.append("")
    body.append("* clock line, one branch a group of loads")
    for key in CLOCK_LOADS:
        body.append(f"vk_{key} CLKP CLKP_{key.upper()} 0")
        probes.append(f"vk_{key}")
    body.append("vk_dclk DCLK DCLK_FFDATA 0")
    probes.append("vk_dclk")
    body.append("")
    body.append("* control lines, probed between the timing control and their loads")
    for line_name in CONTROL_LINES:
        body.append(f"vs_{line_name.lower()} {line_name}_DRV {line_name} 0")
        probes.append(f"vs_{line_name.lower()}")
    body.append("")

    seen = set()
    for line in top_body(lines, start, end):
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        instance = words[0]
        if instance.lower() == "xcolumns":
            words = swap(words, "VDDP", " ".join(column_supplies))
            words = swap(words, "VDD", "VDD_COLWELL")
            words[-1] = "column_io_probed"
            seen.add("xcolumns")
        elif instance.lower() == "xpower":
            words = swap(words, "VDD", " ".join(power_supplies))
            words[-1] = "power_control_probed"
            seen.add("xpower")
        else:
            group = group_of(instance, TOP_GROUPS, 3)
            rails = [word for word in words[1:-1] if word.upper() in ("VDD", "VDDP", "VDDA")]
            if group is None:
                if rails:
                    raise BreakdownError(f"sram16x16: {instance} on {rails[0]} belongs to no group")
                body.append(line)
                continue
            key, _, rail, _ = group
            words = swap(words, rail, f"{rail}_{key.upper()}")
            if key in CLOCK_LOADS:
                words = swap(words, "CLKP", f"CLKP_{key.upper()}")
            if key == "ffdata":
                words = swap(words, "DCLK", "DCLK_FFDATA")
            if instance.lower() == "xtiming":
                for line_name in CONTROL_LINES:
                    words = swap(words, line_name, f"{line_name}_DRV")
            seen.add(key)
        body.append(" ".join(words))
    body.append(lines[end])

    missing = {"xcolumns", "xpower"} | {group[0] for group in TOP_GROUPS}
    missing -= seen
    if missing:
        raise BreakdownError("no instance found for " + ", ".join(sorted(missing)))
    return body, probes


def run_inputs(run_dir, out_dir, hint):
    """run.sp and cells.spice of a signoff run folder, with its .spiceinit copied to OUT_DIR."""
    run_sp = os.path.join(run_dir, "run.sp")
    cells = os.path.join(run_dir, "cells.spice")
    spiceinit = os.path.join(run_dir, "..", "..", "..", "spice", ".spiceinit")
    for path in (run_sp, cells, spiceinit):
        if not os.path.isfile(path):
            raise BreakdownError(f"{path}: missing, {hint}")
    os.makedirs(out_dir, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(out_dir, ".spiceinit"))
    return run_sp, cells


def insert_before_end(deck, line, name):
    ends = [index for index, text in enumerate(deck) if text.strip().lower() == ".end"]
    if not ends:
        raise BreakdownError(f"{name} has no .end")
    deck.insert(ends[-1], line)


def write_deck(run_dir, out_dir, options):
    run_sp, cells = run_inputs(run_dir, out_dir, "run the power bench first")

    with open(cells) as handle:
        cell_lines = joined_lines(handle.read())
    with open(run_sp) as handle:
        lines = joined_lines(handle.read())
    original = list(lines)
    inner_probes = []
    for subckt, rail, where, instances, groups in INNER_SPLITS:
        if where == "cells":
            cell_lines = split_in_place(cell_lines, subckt, rail, groups)
        else:
            lines = split_in_place(lines, subckt, rail, groups)
        inner_probes += [f"{instance}.vp_{key}" for instance in instances for key, _, _ in groups]
    with open(os.path.join(out_dir, "cells.spice"), "w") as handle:
        handle.write("\n".join(cell_lines) + "\n")
    columns, column_supplies = probed_columns(lines)
    power, power_supplies = probed_power_control(lines)
    top, probes = probed_top(lines, column_supplies, power_supplies)

    copy = os.path.join(out_dir, "sram16x16_probed.sp")
    with open(copy, "w") as handle:
        handle.write("* sram16x16_probed.sp  generated by tools/power_breakdown.py, do not edit\n\n")
        handle.write("\n".join(columns + [""] + power + [""] + top) + "\n")

    start, end = find_subckt(lines, "sram16x16")
    deck = lines[:start] + [".include sram16x16_probed.sp"] + lines[end + 1:]
    if options:
        deck = [f".option seed=1 {options}" if line.lower().startswith(".option") else line
                for line in deck]
    else:
        # The probed copy's operating point failed under KLU (singular matrix at a
        # probe branch) and converges with the default solver, so KLU is dropped.
        deck = [" ".join(word for word in line.split() if word.lower() != "klu")
                if line.lower().startswith(".option") else line for line in deck]
    saves = [f"i(v.xdut.{probe})" for probe in probes + inner_probes]
    saves += [f"v({node})" for node in WAVEFORMS]
    saves += [f"i(v.xdut.xcolumns.vq{bit})" for bit in range(16)]
    saves += ["i(vvdd)", "i(vvdda)"]
    insert_before_end(deck, ".save " + " ".join(saves), "run deck")
    deck[0] = "* power_breakdown.sp  generated by tools/power_breakdown.py from " + run_sp

    path = os.path.join(out_dir, "power_breakdown.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path, original


# ------------------------------------------------------------------------------
# Simulation and raw file
# ------------------------------------------------------------------------------

def run_ngspice(out_dir):
    log = os.path.join(out_dir, "power_breakdown.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "-r", "power_breakdown.raw", "power_breakdown.sp"],
                                cwd=out_dir, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BreakdownError(f"ngspice exited with {result.returncode}, see {log}")
    return log


def read_raw(path):
    if not os.path.isfile(path):
        raise BreakdownError(f"{path}: missing, the simulation did not finish")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BreakdownError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    names = []
    count = None
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or len(names) != count:
        raise BreakdownError(f"{path}: header unreadable")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    points = values.size // count
    values = values[:points * count].reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Energies
# ------------------------------------------------------------------------------

def windows(lines):
    """Cycle windows of the bench's own energy measurements."""
    found = {"read": [], "write": [], "idle": []}
    pattern = re.compile(r"\.meas\s+tran\s+q_(read|write|idle)_vdd_\d+\s+integ\s+i\(vvdd\)"
                         r"\s+from=(\S+)\s+to=(\S+)", re.IGNORECASE)
    for line in lines:
        match = pattern.match(line.strip())
        if match:
            found[match.group(1)].append((seconds(match.group(2)), seconds(match.group(3))))
    for kind, spans in found.items():
        if not spans:
            raise BreakdownError(f"no {kind} window in the run deck")
    return found


def seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower().rstrip("s")
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def parameter(lines, name):
    value = None
    for line in lines:
        match = re.match(rf"\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            value = float(match.group(1))
    if value is None:
        raise BreakdownError(f"parameter {name} not found in the run deck")
    return value


def charge(time, current, span, positive=False):
    start, stop = span
    if time[0] > start or time[-1] < stop:
        raise BreakdownError(f"window {start:g} to {stop:g} s outside the simulated time")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, current)
    if positive:
        values = np.clip(values, 0, None)
    return np.trapezoid(values, grid)


def cycle_energy(time, current, spans, volts, positive=False):
    """Mean energy a cycle in pJ."""
    return {kind: volts * 1e12 * np.mean([charge(time, current, span, positive) for span in kind_spans])
            for kind, kind_spans in spans.items()}


def breakdown(raw, spans, vdd, vdda):
    time = raw["time"]

    def probe(name):
        key = f"i(v.xdut.{name})"
        if key not in raw:
            raise BreakdownError(f"{key} not in the raw file")
        return raw[key]

    blocks = []
    for key, label, rail, _ in TOP_GROUPS:
        blocks.append((key, label, cycle_energy(time, probe(f"vp_{key}"), spans,
                                                vdda if rail == "VDDA" else vdd)))
    columns = [(key, label, cycle_energy(time, probe(f"vp_{key}"), spans, vdd))
               for key, label, _ in COLUMN_GROUPS]
    power = {key: cycle_energy(time, probe(f"vp_{key}"), spans, vdd) for key, _, _ in POWER_GROUPS}

    # Header's own share is what it draws from VDD less what it delivers on VDDP
    vddp_blocks = [energy for key, _, rail, _ in TOP_GROUPS if rail == "VDDP"
                   for k, _, energy in blocks if k == key] + [energy for _, _, energy in columns]
    header_own = {kind: power["header"][kind] - sum(energy[kind] for energy in vddp_blocks)
                  for kind in spans}
    column_total = {kind: sum(energy[kind] for _, _, energy in columns) for kind in spans}

    split = [key for key, _, _ in blocks].index("array")
    rows = blocks[:split] + [("columns", "Column periphery", column_total)] + blocks[split:]
    rows += [("clkgate", "Sequencer clock gate (VDD)", power["clkgate"]),
             ("sequencer", "Sequencer (VDD)", power["sequencer"]),
             ("header", "Header, own (VDD less VDDP)", header_own),
             ("colwell", "Column n-wells on VDD", cycle_energy(time, probe("vp_colwell"), spans, vdd))]

    inner = []
    for subckt, _, _, instances, groups in INNER_SPLITS:
        parts = []
        for key, label, _ in groups:
            energy = {kind: 0.0 for kind in spans}
            for instance in instances:
                part = cycle_energy(time, probe(f"{instance}.vp_{key}"), spans, vdd)
                for kind in spans:
                    energy[kind] += part[kind]
            parts.append((key, label, energy))
        inner.append((subckt, len(instances), parts))

    bench = {kind: -cycle_energy(time, raw["i(vvdd)"], spans, vdd)[kind]
             - cycle_energy(time, raw["i(vvdda)"], spans, vdda)[kind] for kind in spans}

    lines = [(f"clk_{key}", f"Clock line into {label}", cycle_energy(time, probe(f"vk_{key}"), spans, vdd, True))
             for key, label in zip(CLOCK_LOADS, CLOCK_LABELS)]
    lines.append(("clk_ffdata", "Data latch enable into data latches", cycle_energy(time, probe("vk_dclk"), spans, vdd, True)))
    lines += [(f"line_{name.lower()}", f"{name} line load", cycle_energy(time, probe(f"vs_{name.lower()}"),
                                                                         spans, vdd, True))
              for name in CONTROL_LINES]
    q_energy = {kind: 0.0 for kind in spans}
    for bit in range(16):
        key = f"i(v.xdut.xcolumns.vq{bit})"
        if key not in raw:
            raise BreakdownError(f"{key} not in the raw file")
        energy = cycle_energy(time, raw[key], spans, vdd, True)
        for kind in spans:
            q_energy[kind] += energy[kind]
    lines.append(("line_q", "Q outputs and their loads (16)", q_energy))
    return rows, columns, inner, lines, bench


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

KINDS = ("read", "write", "idle")


def table(title, rows, totals=None):
    out = [title, ""]
    head = f"{'Block':44s} {'Read':>8s} {'Write':>8s} {'Idle':>8s}"
    if totals:
        head += f" {'Read %':>7s} {'Write %':>7s} {'Idle %':>7s}"
    out.append(head)
    for _, label, energy in rows:
        text = f"{label:44s} " + " ".join(f"{energy[kind]:8.3f}" for kind in KINDS)
        if totals:
            text += " " + " ".join(f"{100 * energy[kind] / totals[kind]:7.1f}" if abs(totals[kind]) > 0.01
                                   else f"{'-':>7s}" for kind in KINDS)
        out.append(text)
    return out


def q_toggles(raw, spans, vdd):
    """Fewest Q bits that changed between consecutive reads, sampled 0.5 ns before each read window ends."""
    time = raw["time"]
    words = []
    for _, stop in spans["read"]:
        bits = []
        for bit in range(16):
            key = f"v(q{bit})"
            if key not in raw:
                raise BreakdownError(f"{key} not in the raw file")
            bits.append(np.interp(stop - 0.5e-9, time, raw[key]) > vdd / 2)
        words.append(bits)
    return min(sum(a != b for a, b in zip(first, second)) for first, second in zip(words, words[1:]))


def cpu_time(log):
    with open(log) as handle:
        text = handle.read()
    found = re.findall(r"Total (?:elapsed|analysis) time[^=]*=\s*([0-9.]+)", text)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=DEFAULT_RUN, help="signoff run folder of the power bench")
    parser.add_argument("--out", default=DEFAULT_OUT)
    parser.add_argument("--options", default="", help="replace the deck's .option line, e.g. 'method=trap reltol=1e-3'")
    parser.add_argument("--no-sim", action="store_true", help="reread the last raw file")
    args = parser.parse_args()

    try:
        deck, lines = write_deck(args.run, args.out, args.options)
        log = os.path.join(args.out, "power_breakdown.log")
        if not args.no_sim:
            log = run_ngspice(args.out)
        raw = read_raw(os.path.join(args.out, "power_breakdown.raw"))
        spans = windows(lines)
        vdd, vdda = parameter(lines, "vdd"), parameter(lines, "vdda")
        rows, columns, inner, loads, bench = breakdown(raw, spans, vdd, vdda)
        toggles = q_toggles(raw, spans, vdd)
    except BreakdownError as error:
        print(f"power_breakdown: {error}", file=sys.stderr)
        return 1

    totals = {kind: sum(energy[kind] for _, _, energy in rows) for kind in KINDS}
    report = table("Cycle energy by block (pJ) and share of the total", rows, totals)
    report.append(f"{'Sum of blocks':44s} " + " ".join(f"{totals[kind]:8.3f}" for kind in KINDS))
    report.append(f"{'Bench supplies VDD and VDDA':44s} " + " ".join(f"{bench[kind]:8.3f}" for kind in KINDS))
    report.append("")
    report += table("Column periphery (pJ) and share of the column total", columns,
                    {kind: sum(energy[kind] for _, _, energy in columns) for kind in KINDS})
    report.append("")
    for subckt, count, parts in inner:
        report += table(f"Inside {subckt}, {count} instance{'s' if count > 1 else ''} (pJ) and share", parts,
                        {kind: sum(energy[kind] for _, _, energy in parts) for kind in KINDS})
        report.append("")
    report += table("Charge drawn into line loads, as supply energy (pJ)", loads)
    report.append("")
    report.append(f"Windows: {', '.join(f'{kind} {len(spans[kind])}' for kind in KINDS)}; "
                  f"mean power {100e6 * (np.mean([bench['read'], bench['write']])) * 1e-12 * 1e6:.1f} uW "
                  "for alternating reads and writes at 100 MHz")
    report.append(f"Q bits toggled between consecutive reads, fewest: {toggles} of 16")
    report.append("ngspice times (s): " + " ".join(cpu_time(log)))
    print("\n".join(report))

    # A split that does not add up to the supplies is not a breakdown
    failed = False
    for kind in KINDS:
        if abs(totals[kind] - bench[kind]) > 0.01 * bench[kind]:
            print(f"power_breakdown: {kind} blocks sum to {totals[kind]:.3f} pJ, supplies give {bench[kind]:.3f} pJ",
                  file=sys.stderr)
            failed = True

    with open(os.path.join(args.out, "power_breakdown.json"), "w") as handle:
        json.dump({"deck": deck, "windows": spans, "blocks": rows, "columns": columns, "inner": inner,
                   "lines": loads, "supplies": bench, "q_toggles": int(toggles)}, handle, indent=1)
    with open(os.path.join(args.out, "power_breakdown.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
