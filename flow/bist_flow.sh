#!/usr/bin/env bash
# Stock OpenROAD flow of the March C- self-test, then its timing at the slow and fast corners
set -euo pipefail
: "${FLOW_HOME:?bist_flow: FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
start=$(date +%s)

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# synthesise, place, build the tree and route, on two threads
echo "bist_flow: stock flow in $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
     NUM_CORES=2 route > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "bist_flow: the stock flow failed (log $work/flow.log)" >&2
  exit 1
fi
results=$work/results/ihp-sg13g2/bist_marchcm/base
test -s "$results/5_route.odb" || { echo "bist_flow: no 5_route.odb" >&2; exit 1; }

# time each corner in a session of its own
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  mkdir -p "$work/sta/$corner"
  echo "bist_flow: timing at the $corner corner"
  if ! LIBERTY=$liberty ODB=$results/5_route.odb SDC=$root/flow/constraint.sdc RCX_RULES=$platform/rcx_patterns.rules \
       STA_DIR=$work/sta/$corner openroad -threads 1 -no_init -exit "$root/flow/sta.tcl" \
       > "$work/sta/$corner/sta.log" 2>&1; then
    tail -n 20 "$work/sta/$corner/sta.log"
    echo "bist_flow: timing failed at the $corner corner" >&2
    exit 1
  fi
done

# read the figures
python3 "$root/flow/reports.py" "$work"
echo "bist_flow: run time $(( $(date +%s) - start )) s"
