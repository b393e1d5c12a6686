#!/usr/bin/env bash
# ============================================================================
# reset.sh                     Icarus reset test of shadrv_ctrl
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-$root/build/rtl/reset}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/tb_reset.vvp" rtl/shadrv_ctrl.sv tests/rtl/tb_reset.sv
vvp -n "$work/tb_reset.vvp" | tee "$work/tb_reset.log"

grep -q '^unknown_outputs = [0-9]\+$' "$work/tb_reset.log" || {
  echo "reset.sh: the test printed no figure" >&2
  exit 1
}
