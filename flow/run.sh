#!/usr/bin/env bash
# Stock OpenROAD flow of np_timing on sky130hd, then each corner timed alone on the routed block
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

# flow, from the RTL every run
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: OpenROAD-flow-scripts failed, see $work/flow.log" >&2
  exit 1
fi

export NP_RESULTS=$work/results/sky130hd/np_timing/base
export NP_SDC_FILE=$root/flow/constraint.sdc

# one corner loaded at a time
for corner in slow fast; do
  case $corner in
    slow) export NP_LIBERTY=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) export NP_LIBERTY=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  export NP_CORNER=$corner
  export NP_ANTENNA_REPORT=$work/antenna_$corner.rpt
  openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$work/sta_$corner.log" 2>&1 || {
    tail -30 "$work/sta_$corner.log" >&2
    echo "flow: timing session at $corner failed" >&2
    exit 1
  }
done

cd "$root"
python3 -m measure.flow "$work"
