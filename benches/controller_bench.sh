#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

log=build/rtl/tb_huisarcal_ctrl.log
rm -f "$log"
bash rtl/build.sh tb >&2

verdict=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" 2>/dev/null | tail -n 1)
if [ -z "$verdict" ]; then
  echo "controller_bench: the testbench gave no verdict (see $log)" >&2
  exit 1
fi
failed=${verdict##*, }
failed=${failed% failed}

# checks of case (e), requests during calibration
requests=$(grep -c '^FAIL.*(e)' "$log")
echo "failures = $failed"
echo "request_failures = $requests"
