#!/usr/bin/env bash
# ==============================================================================
# netlist_xschem.sh  Netlist one xschem leaf as a SPICE subcircuit
# ==============================================================================
set -euo pipefail

schematic=$1
output=$2
root=$(cd "$(dirname "$0")/.." && pwd)

# xschem refuses to start without its folder in HOME, which CI leaves empty
mkdir -p "${HOME:-/tmp}/.xschem" "$(dirname "$output")"

out_dir=$(cd "$(dirname "$output")" && pwd)
cell=$(basename "$schematic" .sch)
xschem --rcfile "$root/xschem/xschemrc" -n -s -q -x \
  --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o "$out_dir" -N "$cell.spice" "$schematic" > "$out_dir/$cell.xschem.log" 2>&1

# a missing or empty subcircuit is a failed netlist
grep -q "^\.subckt $cell " "$output" || { echo "netlist_xschem: no .subckt $cell in $output" >&2; exit 1; }
grep -q "^\.ends" "$output" || { echo "netlist_xschem: $output has no .ends" >&2; exit 1; }
