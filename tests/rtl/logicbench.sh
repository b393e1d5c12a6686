#!/usr/bin/env bash
# ============================================================================
# logicbench.sh                control logic around the model, all parts
# ============================================================================
# Prints failures = N, the sum over the parts. Exits non-zero when a part does
# not run to its summary (a missing file, a compile error, a crash).

set -u

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logicbench}
params=${LOGICBENCH_PARAMS:-$root/tests/cases/model_params_tt.txt}
mkdir -p "$work"

iverilog -g2012 -o "$work/logicbench.vvp" \
  rtl/shadrv_ctrl.sv model/shadrv_model.sv tests/rtl/logicbench.sv || exit 1

# part, load, extra plusargs
parts=(
  "burst bvd300 +fburst=300e3"
  "listen bvd40 +fburst=40e3"
  "test tester"
)

total=0
status=0
for entry in "${parts[@]}"; do
  read -r part load extra <<< "$entry"
  log="$work/logicbench_${part}_${load}.log"
  vvp -n "$work/logicbench.vvp" +model_params="$params" +model_load="$load" +part="$part" \
    ${extra:-} > "$log" 2>&1
  code=$?
  grep -E "^(FAIL|logicbench)" "$log" | sed "s/^/$load: /"
  summary=$(grep -E "^logicbench $part: [0-9]+ checks, [0-9]+ failed" "$log")
  if [ $code -ne 0 ] || [ -z "$summary" ]; then
    echo "logicbench: part $part with load $load did not finish (exit $code), see $log" >&2
    status=1
    continue
  fi
  failed=$(echo "$summary" | sed -E 's/.* ([0-9]+) failed$/\1/')
  total=$((total + failed))
done

[ $status -eq 0 ] || exit $status
echo "failures = $total"
