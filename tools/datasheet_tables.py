#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py  Figure tables of the datasheet and README from runs
# ==============================================================================
"""Two steps.

pins: keeps the summary table of the pin timing searches as doc/runs/pin_timing.csv.

record: reads one sign-off run (build/signoff/NAME with spec/values.csv and
report.json) and writes doc/runs/NAME.csv, the worst figure of every row at
every corner, with its unit, netlist and status.

write: types the figure tables of doc/datasheet.rst and README.md from the
committed records and the configuration, between their start and end
markers. With --check it changes nothing and fails where a document differs.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from rst_table import rst_table

CORNERS = ["typ", "slow", "fast", "sf", "fs"]

# ------------------------------------------------------------------------------
# Row labels and figure formats
# ------------------------------------------------------------------------------
# label, decimals; a row missing here stops the write, so that every new row
# gets a label on purpose
LABELS = {
    "function_typ":        ("Checkerboard at typical, wrong bits", 0),
    "function":            ("Checkerboard at every corner, wrong bits", 0),
    "read_access":         ("Read access, CLK to Q (ns)", 2),
    "bitline_split":       ("Bitline split at SAE (mV)", 1),
    "sense_errors":        ("Sense errors", 0),
    "read_snm":            ("Read SNM at 1.08 V (mV)", 1),
    "wakeup":              ("Wake-up to first correct data (ns)", 1),
    "pd_leakage":          ("Power-down leakage, 1.32 V, 85 C (nA)", 1),
    "power":               ("Power at 100 MHz, every Q and D toggling (uW)", 1),
    "model_error":         ("Model access error (%)", 2),
    "retention_0v8":       ("Retention at 0.8 V, wrong bits", 0),
    "logic_bench":         ("Logic bench, failed checks", 0),
    "logic_reset":         ("Reset test, unknown outputs", 0),
    "flow_violations":     ("Flow violations", 0),
    "slack_slow":          ("Worst slack at slow, 5 % derate (ns)", 3),
    "slack_fast":          ("Worst slack at fast, 5 % derate (ns)", 3),
    "model_access_typ":    ("Model read access at typical (ns)", 3),
    "flow_uncovered_cells": ("Routed cells no bench simulates", 0),
    "function_inverse":    ("Inverse over the checkerboard, wrong bits", 0),
    "bitline_droop":       ("Bitline droop before the word line (mV)", 1),
    "vddp_drop":           ("VDDP drop in a read or restore (%)", 2),
    "q_hold":              ("Q bits moved by a write of the inverse", 0),
    "back_to_back_writes": ("Back-to-back writes read back, wrong bits", 0),
    "write_failures":      ("Failed writes under mismatch", 0),
    "written_node":        ("Written node at word-line fall (% VDDA)", 1),
    "wake_vddp":           ("VDDP at the wake request (mV)", 1),
    "wake_reset_errors":   ("Wake by RST_N, wrong bits", 0),
    "pd_entry_errors":     ("Entry and wake, storage nodes changed", 0),
    "leakage_clock":       ("Sleep current, CLK running less low (nA)", 2),
    "reset_asleep":        ("RST_N asleep with PD high, to SLEEP (ns)", 2),
    "sense_offset":        ("Sense amplifier offset, worst sample (mV)", 1),
    "sense_offset_sigma":  ("Sense amplifier offset, sigma (mV)", 1),
    "split_inputs":        ("Split at SN and SNB at SAE (mV)", 1),
    "sense_winner":        ("Winning sense node, lowest level (mV)", 1),
    "read_flips":          ("Read row cells flipped by a read", 0),
    "vddp_asleep":         ("VDDP asleep, every CLK and pin level (mV)", 1),
    "input_pin_current":   ("Input pin current asleep (nA)", 2),
    "power_read_back":     ("Power bench words read back wrong, bits", 0),
    "power_q_toggles":     ("Power bench Q toggles between reads", 0),
    "model_cases":         ("Model directed cases that fail", 0),
    "model_params_stale":  ("Model parameters against committed files (%)", 2),
}

# pin timing figures of benches/pin_timing/pin_timing.py: symbol, parameter,
# note; each figure is rounded up to 10 ps, the clock gate's latency to 1 ps
PINS = [
    ("CLK high phase, shortest",    "t_ch",   "CLK high phase, shortest",                 "whole macro"),
    ("CLK low phase, shortest",     "t_cl",   "CLK low phase, shortest",                  "whole macro"),
    ("A, CE, WE setup",             "t_s",    "A, CE, WE setup before CLK rises",         ""),
    ("A, CE, WE hold",              "t_h",    "A, CE, WE hold after CLK rises",           ""),
    ("D setup",                     "t_sd",   "D setup before CLK rises",                 "D latched"),
    ("D hold",                      "t_hd",   "D hold after CLK rises",                   "D latched"),
    ("CLK to Q, nominal phases",    "t_acc",  "CLK to Q, read access",                    "whole macro"),
    ("PD setup, awake",             "t_spd",  "PD setup before CLK rises, awake",         ""),
    ("PD hold, awake",              "t_hpd",  "PD hold after CLK rises, awake",           ""),
    ("PD fall asleep, gate window", "t_gw",   "PD fall asleep, gate window",              "that edge or the next"),
    ("RST_N recovery",              "t_rec",  "RST_N recovery, rise before CLK rises",    ""),
    ("RST_N removal",               "t_rem",  "RST_N removal, rise after CLK rises",      ""),
    ("RST_N low pulse, circuit",    "t_rstc", "RST_N low pulse that resets the sequencer", "circuit alone"),
    ("CLK to GCLK, clock gate",     "t_gclk", "CLK to the sequencer's clock GCLK",        "clock gate latency"),
]

# where each bench's figures come from; signoff names the netlist of a run
# with an extracted block among schematic ones as schematic
SOURCES = {
    "checkerboard": "extracted array", "checkerboard_inverse": "extracted array",
    "access": "extracted array", "wake": "extracted array", "wake_reset": "extracted array",
    "pd_entry": "extracted array", "reset_asleep": "extracted array", "leakage": "extracted array",
    "power": "extracted array", "retention": "extracted array",
    "split": "schematic slice", "snm": "schematic cell", "write_margin": "extracted loads",
    "sense_offset": "schematic", "model": "model, extracted", "model_cases": "model",
    "logic": "model", "reset": "RTL, netlist", "flow": "routed netlist",
}

# the logic rows run once and stand in a table of their own
LOGIC_ROWS = ["logic_bench", "logic_reset", "flow_violations", "slack_slow", "slack_fast"]


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_rows(config):
    """Rows of a configuration and its includes, in file order, as dicts."""
    config = Path(config)
    root = config.parent.parent
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    if include:
        for row in load_rows(root / include):
            row["locked"] = True
            rows.append(row)
    for spec in data.get("spec", []):
        row = dict(spec)
        row.setdefault("locked", False)
        rows.append(row)
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        if row["max"] == 0 and not unit:
            return "0"
        return f"at most {row['max']:g}"
    raise ValueError(f"row {row['name']}: no min or max")


# ------------------------------------------------------------------------------
# Record of a run
# ------------------------------------------------------------------------------
def corner_of(where):
    """Corner of a values.csv 'where' field: 'sf sample 3', 'typ, sigma of 100 samples', 'typ'."""
    word = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    if word not in CORNERS:
        raise ValueError(f"unknown corner in {where!r}")
    return word


def worst_by_corner(values, rows):
    """{(row, corner): (value, unit, netlist)}, the worst sample by the row's limit."""
    direction = {row["name"]: ("min" if "min" in row else "max") for row in rows}
    worst = {}
    for entry in values:
        name = entry["row"]
        if name not in direction:
            raise ValueError(f"row {name} of the run is not in the configuration")
        value = float(entry["value"])
        key = (name, corner_of(entry["where"]))
        if key in worst:
            held = worst[key][0]
            if direction[name] == "min" and value >= held:
                continue
            if direction[name] == "max" and value <= held:
                continue
        worst[key] = (value, entry["unit"], entry["netlist"])
    return worst


def statuses(report):
    """{row: status} from the spec check of a report.json."""
    items = report.get("checks", {}).get("spec", {}).get("items")
    if not items:
        raise ValueError("report.json has no spec items")
    return {item["name"]: item["status"] for item in items}


def record(run, config, out, source):
    run = Path(run)
    rows = load_rows(config)
    with open(run / "spec" / "values.csv", newline="") as handle:
        values = list(csv.DictReader(handle))
    if not values:
        raise ValueError(f"{run}: spec/values.csv holds no figure")
    report = json.loads((run / "report.json").read_text())
    status = statuses(report)
    worst = worst_by_corner(values, rows)
    lines = [f"# generated by tools/datasheet_tables.py record from {source}, do not edit",
             f"# verdict {report.get('verdict')}, signoff {report.get('version')}"]
    body = ["row,corner,value,unit,netlist,status"]
    for (name, corner), (value, unit, netlist) in sorted(
            worst.items(), key=lambda item: (item[0][0], CORNERS.index(item[0][1]))):
        body.append(f"{name},{corner},{value:.6g},{unit},{netlist},{status.get(name, 'unknown')}")
    Path(out).write_text("\n".join(lines + body) + "\n")


def data_rows(path):
    """Rows of a record, past its comment lines."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def read_record(path):
    table = {}
    for entry in data_rows(path):
        table[(entry["row"], entry["corner"])] = entry
    if not table:
        raise ValueError(f"{path}: no figures")
    return table


def pin_record(table, out, source):
    """The summary table of pin_timing.py --table (Figure, slow, fast) as a CSV record."""
    lines = Path(table).read_text().splitlines()
    figures = []
    for line in lines[3:]:
        if line.startswith("="):
            break
        match = re.match(r"^(.*?)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*$", line)
        if not match:
            raise ValueError(f"{table}: unparsed line {line!r}")
        figures.append(match.groups())
    if not lines or not lines[1].startswith("Figure") or not figures:
        raise ValueError(f"{table}: no summary table")
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by tools/datasheet_tables.py pins from {source}, do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["figure", "slow", "fast"])
        writer.writerows(figures)


def round_up(value, step):
    return math.ceil(round(value / step, 6)) * step


def pin_lines(path):
    found = {entry["figure"]: entry for entry in data_rows(path)}
    out = [["t_cyc", "CLK period", "10", "10", "100 MHz"]]
    for name, symbol, parameter, note in PINS:
        if name not in found:
            raise KeyError(f"{path}: no figure {name!r}")
        step, digits = (0.001, 3) if symbol == "t_gclk" else (0.01, 2)
        cells = [f"{round_up(float(found[name][corner]), step):.{digits}f}" for corner in ("slow", "fast")]
        out.append([symbol, parameter] + cells + [note])
        if symbol == "t_rem":
            out.append(["t_rst", "RST_N low pulse", "10", "10", "one clock period"])
    return out


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def label(name):
    if name not in LABELS:
        raise KeyError(f"row {name} has no label in tools/datasheet_tables.py")
    return LABELS[name]


def figure(record_table, name, corner):
    entry = record_table.get((name, corner))
    if entry is None:
        return ""
    decimals = label(name)[1]
    return f"{float(entry['value']):.{decimals}f}"


def status_text(record_table, row):
    found = {entry["status"] for (name, _), entry in record_table.items() if name == row["name"]}
    if not found:
        return "not run"
    if row.get("stretch"):
        # a stretch row gates nothing and has no status of its own in the report
        values = [float(entry["value"]) for (name, _), entry in record_table.items() if name == row["name"]]
        held = all(value >= row["min"] for value in values) if "min" in row else \
            all(value <= row["max"] for value in values)
        return "stretch, met" if held else "stretch, missed"
    if found == {"pass"}:
        text = "met"
    elif "fail" in found:
        text = "missed"
    else:
        text = ", ".join(sorted(found))
    return text


def source_text(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise KeyError(f"bench {bench} has no source in tools/datasheet_tables.py")
    return SOURCES[bench]


def rst_lines(header, lines):
    return rst_table([header] + lines).split("\n")


def md_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in cells) + " |" for cells in lines]
    return out


def corner_lines(record_table, rows):
    lines = []
    for row in rows:
        cells = [label(row["name"])[0], limit_text(row), source_text(row)]
        cells += [figure(record_table, row["name"], corner) for corner in CORNERS]
        lines.append(cells + [status_text(record_table, row)])
    return lines


def tables(config, record_path, pins_path=None):
    rows = load_rows(config)
    record_table = read_record(record_path)
    spec = [row for row in rows if row["locked"] and row["name"] not in LOGIC_ROWS]
    logic = [row for row in rows if row["name"] in LOGIC_ROWS]
    project = [row for row in rows if not row["locked"] and row["name"] not in LOGIC_ROWS]
    corner_header = ["Row", "Limit", "Source"] + CORNERS
    made = {}
    made["spec_rows"] = rst_lines(corner_header + ["Status"], corner_lines(record_table, spec))
    made["project_rows"] = rst_lines(corner_header + ["Status"], corner_lines(record_table, project))
    logic_lines = []
    for row in logic:
        value = next((figure(record_table, row["name"], corner) for corner in CORNERS
                      if (row["name"], corner) in record_table), "")
        logic_lines.append([label(row["name"])[0], limit_text(row), source_text(row), value,
                            status_text(record_table, row)])
    made["logic_rows"] = rst_lines(["Row", "Limit", "Source", "Figure", "Status"], logic_lines)
    made["readme_rows"] = md_table(corner_header + ["Status"], corner_lines(record_table, spec + logic))
    if pins_path:
        made["pin_timing"] = rst_lines(["Symbol", "Parameter", "slow (ns)", "fast (ns)", "Note"],
                                       pin_lines(pins_path))
    return made


# ------------------------------------------------------------------------------
# Documents
# ------------------------------------------------------------------------------
MARKERS = {
    ".rst": (".. table-start: {}", ".. table-end: {}"),
    ".md": ("<!-- table-start: {} -->", "<!-- table-end: {} -->"),
}


def fill(text, suffix, made):
    """The document with every marked table replaced; each marker pair must name a made table."""
    start_form, end_form = MARKERS[suffix]
    pattern = re.compile(re.escape(start_form.format("@")).replace("@", r"(\w+)"))
    names = pattern.findall(text)
    if not names:
        raise ValueError("no table markers")
    for name in names:
        if name not in made:
            raise KeyError(f"no table named {name}")
        start, end = start_form.format(name), end_form.format(name)
        head, rest = text.split(start + "\n", 1)
        if end not in rest:
            raise ValueError(f"table {name} has no end marker")
        _, tail = rest.split(end, 1)
        text = head + start + "\n\n" + "\n".join(made[name]) + "\n\n" + end + tail
    return text


def write(config, record_path, pins_path, documents, check):
    made = tables(config, record_path, pins_path)
    differ = []
    for document in documents:
        path = Path(document)
        old = path.read_text()
        new = fill(old, path.suffix, made)
        if new != old:
            differ.append(str(path))
            if not check:
                path.write_text(new)
    return differ


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="step", required=True)
    rec = sub.add_parser("record")
    rec.add_argument("--run", required=True)
    rec.add_argument("--config", required=True)
    rec.add_argument("--out", required=True)
    rec.add_argument("--source", required=True, help="the run, as the record's header names it")
    pins = sub.add_parser("pins")
    pins.add_argument("--table", required=True, help="the table that pin_timing.py --table wrote")
    pins.add_argument("--out", required=True)
    pins.add_argument("--source", required=True)
    wri = sub.add_parser("write")
    wri.add_argument("--config", required=True)
    wri.add_argument("--record", required=True)
    wri.add_argument("--pins", help="the pin timing record")
    wri.add_argument("--check", action="store_true")
    wri.add_argument("documents", nargs="+")
    args = parser.parse_args(argv)
    if args.step == "record":
        record(args.run, args.config, args.out, args.source)
        return 0
    if args.step == "pins":
        pin_record(args.table, args.out, args.source)
        return 0
    differ = write(args.config, args.record, args.pins, args.documents, args.check)
    for path in differ:
        print(f"{path}: tables differ from the record" if args.check else f"{path}: tables written")
    return 1 if (args.check and differ) else 0


if __name__ == "__main__":
    sys.exit(main())
