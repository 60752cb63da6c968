#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  Stock OpenROAD flow of the sequencer and its checks
# ==============================================================================
set -euo pipefail

# `run_flow.sh build` runs the flow into build/flow (a Makefile step), and
# `run_flow.sh` alone times and checks its results in the run folder.
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

if [[ ${1:-} == build ]]; then
  rm -rf "$work"
  mkdir -p "$work"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" finish > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; echo "run_flow: the flow failed, see $work/flow.log" >&2; exit 1; }
  exit 0
fi

out=${SIGNOFF_DIR:-$work/check}
mkdir -p "$out"
for file in 6_final.v 6_final.def 6_final.spef 6_final.gds 1_2_yosys.v; do
  [[ -s $results/$file ]] || { echo "run_flow: $results/$file is missing, run make build/flow/flow.done" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Timing at each corner
# ------------------------------------------------------------------------------

for corner in slow fast; do
  case $corner in
    slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_CORNER=$corner STA_RESULTS=$results STA_LIBERTY=$liberty STA_SDC=$root/flow/constraint.sdc \
    PIN_TIMING=$root/flow/pin_timing.tcl \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1 \
    || { tail -20 "$out/sta_$corner.log"; echo "run_flow: timing at $corner failed" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Layout check
# ------------------------------------------------------------------------------

# The kit's minimal deck without its density rules, which judge a whole chip
# and not a block of nine cells on a 160 um die.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$out/drc.lyrdb" -rd densityRules=false \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$out/drc.log" 2>&1 \
  || { tail -20 "$out/drc.log"; echo "run_flow: layout check failed" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$root/flow/flow_report.py" --results "$results" --reports "$reports" --logs "$logs" \
  --sta-slow "$out/sta_slow.log" --sta-fast "$out/sta_fast.log" --drc "$out/drc.lyrdb" \
  --synth "$root/build/sequencer/sequencer.v"
