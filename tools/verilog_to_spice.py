#!/usr/bin/env python3
# ==============================================================================
# verilog_to_spice.py  Yosys gate netlist to a SPICE subcircuit
# ==============================================================================
"""Convert a flat Yosys gate netlist of kit standard cells to a .subckt.

Pins are written in the order of the kit's own cell subcircuits, and the
supplies VDD and VSS are added as the last two ports. Flip-flops and latches
are named after the net on their Q pin (xreg_NET), so that a bench can set
their state by initial conditions.
"""

import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
STORAGE = re.compile(r"sg13g2_(df|dl|sdf)")

DEFAULT_CELLS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
)

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cell ports
# ------------------------------------------------------------------------------

def read_cell_ports(path):
    """Map each .subckt name in a SPICE file to its port list."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read cell netlist {path}: {error.strerror}")

    ports = {}
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not ports:
        raise ConversionError(f"no .subckt found in cell netlist {path}")
    return ports


# ------------------------------------------------------------------------------
# Verilog parsing
# ------------------------------------------------------------------------------

def net_name(name):
    """A Verilog identifier as a SPICE node name."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    if not re.fullmatch(r"[A-Za-z0-9_$.]+", name):
        raise ConversionError(f"net name {name!r} has no SPICE form")
    return name


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_module(text):
    """Return (name, ports, instances, aliases) of the only module."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(" + IDENT + r")\s*\((.*?)\)\s*;(.*?)\bendmodule",
                         text, flags=re.S)
    if len(modules) != 1:
        raise ConversionError(f"expected one complete module, found {len(modules)}")
    name, port_text, body = modules[0]
    ports = [net_name(p) for p in port_text.split(",") if p.strip()]

    aliases = []
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            if statement.split(keyword, 1)[1].lstrip().startswith("["):
                raise ConversionError(f"vector declaration not supported: {statement}")
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(" + IDENT + r")\s*=\s*(" + IDENT + r")", statement)
            if not match:
                raise ConversionError(f"only net-to-net assign is supported: {statement}")
            aliases.append((net_name(match.group(1)), net_name(match.group(2))))
            continue
        match = re.fullmatch(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise ConversionError(f"cannot parse statement: {statement[:60]}")
        cell, instance, pin_text = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(" + IDENT + r")?\s*\)", pin_text):
            if not net:
                raise ConversionError(f"{instance}: pin {pin} is left open")
            if pin in pins:
                raise ConversionError(f"{instance}: pin {pin} connected twice")
            pins[pin] = net_name(net)
        if not pins:
            raise ConversionError(f"{instance}: no named pin connections")
        instances.append((cell, net_name(instance), pins))
    if not instances:
        raise ConversionError(f"module {name} holds no cell instances")
    return net_name(name), ports, instances, aliases


# ------------------------------------------------------------------------------
# SPICE output
# ------------------------------------------------------------------------------

def resolve_aliases(ports, aliases):
    """Merge assigned nets, keeping the port name where there is one."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise ConversionError(f"ports {a} and {b} are joined by an assign")
        if b in ports:
            a, b = b, a
        parent[b] = a
    return find


def convert(verilog_text, cell_ports, source_name):
    name, ports, instances, aliases = parse_module(verilog_text)
    for supply in SUPPLIES:
        if supply in ports:
            raise ConversionError(f"module {name} already has a port {supply}")
    find = resolve_aliases(ports, aliases)

    lines = [
        f"* {name}.spice  generated by tools/verilog_to_spice.py from {source_name}",
        f".subckt {name} {' '.join(ports + list(SUPPLIES))}",
    ]
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            raise ConversionError(f"{instance}: cell {cell} is not in the kit netlist")
        order = cell_ports[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise ConversionError(f"{instance}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in pins:
                nodes.append(find(pins[pin]))
            else:
                raise ConversionError(f"{instance}: pin {pin} of {cell} is not connected")
        if STORAGE.match(cell) and "Q" in pins:
            instance = f"reg_{find(pins['Q'])}"
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys gate netlist (write_verilog -noattr)")
    parser.add_argument("--cells", default=DEFAULT_CELLS, help="kit cell SPICE netlist")
    args = parser.parse_args(argv)

    try:
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise ConversionError(f"cannot read netlist {args.netlist}: {error.strerror}")
        spice = convert(text, read_cell_ports(args.cells), args.netlist)
    except ConversionError as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
