#!/usr/bin/env bash
# ============================================================================
# logicflow.sh                 stock OpenROAD flow on shadrv_ctrl
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

# ----------------------------------------------------------------------------
# Work folder, home and cores
# ----------------------------------------------------------------------------

# A sign-off run keeps the flow in its own run folder.
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$(realpath -m "$SIGNOFF_DIR")/flow
else
  work=$root/build/logicflow
fi
rm -rf "$work"
mkdir -p "$work/home"

# Yosys and KLayout write their history under HOME, and abc needs a TMPDIR
# that exists.
export HOME=$work/home
export TMPDIR=/tmp
cores=${NUM_CORES:-$(nproc)}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "logicflow: the flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "logicflow: flow finished in $((SECONDS - start)) s"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

results=$work/results/sky130hd/shadrv_ctrl/base
logs=$work/logs/sky130hd/shadrv_ctrl/base

# corner views as the flow had them
flow_variable() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" "print-$1" 2>/dev/null | sed -n "s/^$1: //p"
}
slow_lib=$(flow_variable SLOW_LIB_FILES)
fast_lib=$(flow_variable FAST_LIB_FILES)
slow_hot_lib=$(flow_variable SLOW_HOT_LIB_FILES)
if [[ -z "$slow_lib" || -z "$fast_lib" || -z "$slow_hot_lib" ]]; then
  echo "logicflow: the configuration names no Liberty for a corner" >&2
  exit 1
fi

drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json")

RESULTS=$results SDC=$root/flow/shadrv_ctrl.sdc \
SLOW_LIB=$slow_lib SLOW_HOT_LIB=$slow_hot_lib FAST_LIB=$fast_lib \
  openroad -no_init -no_splash -exit flow/figures.tcl >"$work/figures.log" 2>&1 || {
  tail -n 40 "$work/figures.log"
  echo "logicflow: the timing session failed, log in $work/figures.log" >&2
  exit 1
}

setup=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/figures.log")
hold=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/figures.log")
antenna=$(sed -n 's/^antenna_nets = \([0-9]\+\)$/\1/p' "$work/figures.log")
margin=$(sed -n 's/^mask_margin_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/figures.log")
if [[ -z "$setup" || -z "$hold" || -z "$antenna" || -z "$margin" ]]; then
  echo "logicflow: a figure is missing, log in $work/figures.log" >&2
  exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_errors = $drc"
echo "antenna_nets = $antenna"
echo "route_violations = $((drc + antenna))"
sed -n 's/^mask margin least at /reset mask margin least at /p' "$work/figures.log"
echo "mask_margin_ns = $margin"
