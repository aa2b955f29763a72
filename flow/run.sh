#!/bin/bash
# Usage: flow/run.sh WORK_FOLDER
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_FOLDER" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")
flow_home=$(realpath "${FLOW_HOME:?FLOW_HOME is not set}")
case "$work/" in
  "$flow_home"/*) echo "the work folder must lie outside $flow_home" >&2; exit 2 ;;
esac

# The work folder is emptied first, so only an empty one or one that this script made is taken.
marker=$work/.tanphi_flow
if [ -d "$work" ] && [ -n "$(ls -A "$work")" ] && [ ! -f "$marker" ]; then
  echo "$work holds files that this script did not write: give an empty or new folder" >&2
  exit 2
fi

export TANPHI_ROOT=$root
export TANPHI_SDC=$root/flow/constraint.sdc
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/tanphi_digital/base
logs=$work/logs/sky130hd/tanphi_digital/base
report=$work/flow_report.txt

rm -rf "$work"
mkdir -p "$work"
touch "$marker"
start=$(date +%s)

# STOCK FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
     finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "the stock flow failed: see $work/flow.log" >&2
  exit 1
fi
flow_end=$(date +%s)

# SIGN-OFF TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) liberty=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! FLOW_RESULTS=$results STA_LIBERTY=$liberty STA_REPORT=$work/sta_$corner.txt \
       openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -30 "$work/sta_$corner.log" >&2
    echo "timing at the $corner corner failed: see $work/sta_$corner.log" >&2
    exit 1
  fi
done

# ROUTE VIOLATIONS
# The detailed router logs its count after every iteration, and the last one is the design's.
violations=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
if [ -z "$violations" ]; then
  echo "no violation count in $logs/5_2_route.log" >&2
  exit 1
fi

# REPORT
{
  for corner in slow fast; do
    echo "[$corner]"
    cat "$work/sta_$corner.txt"
  done
  echo "[route]"
  echo "violations = $violations"
  echo "[run]"
  echo "flow_s = $((flow_end - start))"
  echo "total_s = $(( $(date +%s) - start ))"
} > "$report"
cat "$report"
