#!/usr/bin/env python3
# ==============================================================================
# kit_verilog.py  Kit cell models in a form that Icarus accepts
# ==============================================================================
"""Writes a run-time copy of the kit's standard-cell Verilog without the
specify paths that Icarus refuses."""

import argparse
import os
from pathlib import Path

KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def strip_ifnone(text):
    """Drops every `ifnone` line and the path line that follows it. Removing
    whole specify blocks instead would leave the delayed signals of the timing
    checks undriven, and every flip-flop would stay at x."""
    lines = text.splitlines(keepends=True)
    kept = []
    skip_next = False
    removed = 0
    for line in lines:
        if skip_next:
            skip_next = False
            continue
        if line.strip() == "ifnone":
            skip_next = True
            removed += 1
            continue
        kept.append(line)
    if skip_next:
        raise ValueError("an ifnone line ends the file without its path")
    return "".join(kept), removed


def write_copy(out_dir, pdk_root=None):
    """Writes sg13g2_stdcell.v and sg13g2_udp.v into out_dir and returns their paths."""
    source = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    cells = source / "sg13g2_stdcell.v"
    primitives = source / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise FileNotFoundError(f"kit Verilog not found: {path}")
    text, removed = strip_ifnone(cells.read_text())
    if removed == 0:
        raise ValueError(f"no ifnone path in {cells}, so the kit Verilog is not the one expected")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sg13g2_stdcell.v").write_text(text)
    (out / "sg13g2_udp.v").write_text(primitives.read_text())
    return [out / "sg13g2_udp.v", out / "sg13g2_stdcell.v"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder of the copy")
    options = parser.parse_args()
    for path in write_copy(options.out):
        print(path)


if __name__ == "__main__":
    main()
