#!/usr/bin/env bash
# pb_tune_ctrl through the stock OpenROAD flow (sky130hd), then OpenSTA at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found on PATH" >&2; exit 1; }
done

work=$root/build/flow
results=$work/results/sky130hd/pb_tune_ctrl/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# a fresh run every time, so no report is left from an earlier one
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    >"$work/flow.log" 2>&1; then
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# The corner libraries must match SLOW_LIB_FILES and FAST_LIB_FILES in config.mk.
for corner in slow:sky130_fd_sc_hd__ss_100C_1v60 fast:sky130_fd_sc_hd__ff_n40C_1v95; do
  name=${corner%%:*}
  if ! STA_LIB=$lib_dir/${corner#*:}.lib STA_RESULTS=$results STA_SDC=$root/flow/pb_tune_ctrl.sdc \
      openroad -no_init -exit "$root/flow/sta.tcl" >"$work/sta_$name.log" 2>&1; then
    echo "flow: OpenSTA failed at the $name corner, see $work/sta_$name.log" >&2
    exit 1
  fi
done

exec python3 "$root/flow/report.py" "$work"
