#!/usr/bin/env bash
# controller_tb: the controller's Icarus testbench (rtl/tb_huisarcal_ctrl.sv, an ideal array around the
# RTL) as a signoff command bench. Prints its failure counts as figures:
#   failures          every failed check of the testbench
#   request_failures  failed checks of case (e): a start request during calibration is held until
#                     cal_done and served then, with dvalid low throughout the calibration
# Exits non-zero when the testbench does not reach its verdict line (a crash or a build failure).
set -uo pipefail
cd "$(dirname "$0")/.."
log=build/rtl/tb_huisarcal_ctrl.log
rm -f "$log"
bash rtl/build.sh tb >&2
verdict=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" 2>/dev/null | tail -n 1)
if [ -z "$verdict" ]; then
  echo "controller_tb: the testbench gave no verdict (see $log)" >&2
  exit 1
fi
failed=${verdict##*, }
failed=${failed% failed}
requests=$(grep -c '^FAIL.*(e)' "$log")
echo "failures = $failed"
echo "request_failures = $requests"
