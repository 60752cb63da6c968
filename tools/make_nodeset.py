#!/usr/bin/env python3
# ==============================================================================
# make_nodeset.py  Node guesses for a bench's operating point
# ==============================================================================
"""Solve the operating point of a signoff run folder's deck at its corner and
write every node as a .nodeset line, scaled by the bench supply, so that the
same file serves every corner.

With --parts the deck is cut into the circuits that share only the named nets,
and each is solved alone at the start of a transient, so that its .ic lines
hold. A deck of several sleeping macros converges that way in about a minute
a macro, where the whole deck with its .ic lines stays in gmin stepping."""

import argparse
import os
import re
import shutil
import subprocess
import sys

from power_breakdown import BreakdownError, insert_before_end, joined_lines, read_raw, run_inputs

SUPPLY_NODE = "vdd_src"
# below this share of the supply a node is written as 0
FLOOR = 1e-4


class NodesetError(Exception):
    pass


def initial_nodes(lines):
    """Nodes that the deck sets by .ic, which are left to it."""
    nodes = set()
    for line in lines:
        if line.strip().lower().startswith(".ic"):
            nodes.update(name.lower() for name in re.findall(r"v\(([^)]+)\)", line, re.I))
    return nodes


def op_deck(run_dir, out_dir):
    """Copy of run.sp with the transient, its measures and its saves replaced by
    .op, and the nodes that it sets by .ic."""
    try:
        run_sp, cells = run_inputs(run_dir, out_dir, "run the bench through signoff sim first")
    except BreakdownError as error:
        raise NodesetError(str(error))
    shutil.copy(cells, os.path.join(out_dir, "cells.spice"))

    with open(run_sp) as handle:
        lines = joined_lines(handle.read())
    # the deck's own guesses are left out, so that a stale file cannot steer the result
    dropped = (".tran", ".meas", ".save", ".nodeset", ".include nodeset")
    deck, in_control = [], False
    for line in lines:
        word = line.strip().lower()
        # a mismatch run carries its analysis in a control block
        if word.startswith(".control"):
            in_control = True
        elif not in_control and not word.startswith(dropped):
            deck.append(line)
        elif word.startswith(".endc"):
            in_control = False
    try:
        insert_before_end(deck, ".op", run_sp)
    except BreakdownError as error:
        raise NodesetError(str(error))
    path = os.path.join(out_dir, "op.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path, initial_nodes(lines)


# element letters and how many of their leading fields are nodes; X takes all but its last
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2,
              "m": 4, "q": 3, "j": 3}


def element_nodes(line):
    """Nodes of a top-level element line, or None for a line that is not an element."""
    words = line.split()
    if not words or words[0][0] in ".*+":
        return None
    kind = words[0][0].lower()
    fields = [word for word in words[1:] if "=" not in word]
    if kind == "x":
        return [node.lower() for node in fields[:-1]]
    if kind not in NODE_COUNT:
        raise NodesetError(f"element of unknown kind: {words[0]}")
    return [node.lower() for node in fields[:NODE_COUNT[kind]]]


def split_parts(lines, shared):
    """Cut a deck into the circuits that meet only at ground and the SHARED nets.

    Returns the common lines, kept in every part, and one list of lines for each
    part. An .ic line is cut into the parts of the instances that it names.
    """
    shared = {net.lower() for net in shared} | {"0", "gnd"}
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    elements, depth = [], 0
    for index, line in enumerate(lines):
        word = line.strip().lower()
        if word.startswith((".subckt", ".control")):
            depth += 1
        elif word.startswith((".ends", ".endc")):
            depth -= 1
        elif depth == 0:
            nodes = element_nodes(line)
            if nodes is not None:
                own = [node for node in nodes if node not in shared]
                elements.append((index, line.split()[0].lower(), own))
                if own:
                    first = root(own[0])
                    for node in own[1:]:
                        parent[root(node)] = first

    part_of_element = {name: root(own[0]) for _, name, own in elements if own}
    owner = {index: root(own[0]) for index, _, own in elements if own}
    keys = list(dict.fromkeys(owner[index] for index in sorted(owner)))
    if len(keys) < 2:
        raise NodesetError("the deck does not fall into parts at the shared nets")
    parts = {key: [] for key in keys}
    common = []
    for index, line in enumerate(lines):
        if index in owner:
            parts[owner[index]].append(line)
        elif line.strip().lower().startswith(".ic"):
            for assignment in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line, re.I):
                node = assignment[0].lower()
                top = node.split(".")[0]
                key = part_of_element.get(top) or (root(node) if node in parent else None)
                if key is None:
                    raise NodesetError(f".ic on {node}, which no part holds")
                parts[key].append(f".ic v({assignment[0]})={assignment[1]}")
        else:
            common.append(line)
    return common, [parts[key] for key in keys]


def solve_parts(deck, out_dir, shared):
    """Each part's deck at the start of a transient, which holds its .ic lines;
    the voltages of every part, the first part's value for a shared node."""
    common, parts = split_parts(deck, shared)
    voltages = {}
    for number, lines in enumerate(parts):
        folder = os.path.join(out_dir, f"part{number}")
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(out_dir, ".spiceinit"), folder)
        shutil.copy(os.path.join(out_dir, "cells.spice"), folder)
        part = [line for line in common if line.strip().lower() != ".op"]
        ends = [index for index, text in enumerate(part) if text.strip().lower() == ".end"]
        part[ends[-1]:ends[-1]] = lines + [".tran 1p 1p"]
        with open(os.path.join(folder, "op.sp"), "w") as handle:
            handle.write("\n".join(part) + "\n")
        for name, values in solve(folder).items():
            voltages.setdefault(name, values[:1])
    return voltages


def solve(out_dir):
    log = os.path.join(out_dir, "op.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "-r", "op.raw", "op.sp"],
                                cwd=out_dir, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise NodesetError(f"ngspice exited with {result.returncode}, see {log}")
    try:
        return read_raw(os.path.join(out_dir, "op.raw"))
    except BreakdownError as error:
        raise NodesetError(str(error))


def nodeset_lines(voltages, supply_node=SUPPLY_NODE, skipped=()):
    """One .nodeset line per circuit node, as a share of the bench supply."""
    supply = voltages.get(f"v({supply_node})")
    if supply is None:
        raise NodesetError(f"no node {supply_node} in the operating point")
    supply = float(supply[0])
    if supply <= 0:
        raise NodesetError(f"{supply_node} at {supply} V")
    lines = []
    for name, values in voltages.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        # device-internal nodes carry a '#' and cannot be named in a deck
        if not match or "#" in name or match.group(1) in skipped:
            continue
        share = float(values[0]) / supply
        value = "0" if abs(share) < FLOOR else f"{{vdd*{share:.4f}}}"
        lines.append(f".nodeset v({match.group(1)})={value}")
    if not lines:
        raise NodesetError("no circuit node in the operating point")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff run folder of one bench and corner")
    parser.add_argument("--work", required=True, help="folder for the operating-point deck")
    parser.add_argument("--out", required=True, help="include file to write")
    parser.add_argument("--supply", default=SUPPLY_NODE, help="node that carries the bench supply")
    parser.add_argument("--parts", nargs="+", metavar="NET",
                        help="solve apart the circuits that meet only at these nets, each with its .ic lines")
    options = parser.parse_args()
    try:
        deck, skipped = op_deck(options.run, options.work)
        if options.parts:
            with open(deck) as handle:
                voltages = solve_parts(joined_lines(handle.read()), options.work, options.parts)
        else:
            voltages = solve(options.work)
        lines = nodeset_lines(voltages, options.supply, skipped)
    except NodesetError as error:
        sys.exit(f"make_nodeset: {error}")
    bench = os.path.normpath(options.run).split(os.sep)[-2:]
    header = [f"* {os.path.basename(options.out)}  generated by tools/make_nodeset.py, do not edit",
              f"* operating point of the {bench[0]} bench at {bench[1]}, as shares of the bench supply"]
    with open(options.out, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"make_nodeset: {len(lines)} nodes into {options.out}")


if __name__ == "__main__":
    main()
