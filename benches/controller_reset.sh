#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/rtl
log=$out/tb_huisarcal_reset.log
mkdir -p "$out"
rm -f "$log" "$out/tb_huisarcal_reset.vvp"
iverilog -g2012 -Wall -o "$out/tb_huisarcal_reset.vvp" -s tb_huisarcal_reset \
  rtl/tb_huisarcal_reset.sv rtl/huisarcal_ctrl.sv >&2 || exit 1
vvp -n "$out/tb_huisarcal_reset.vvp" >"$log" 2>&1
cat "$log" >&2

figure=$(grep -E '^unknown_outputs = [0-9]+$' "$log" | tail -n 1)
if [ -z "$figure" ]; then
  echo "controller_reset: the reset test gave no verdict (see $log)" >&2
  exit 1
fi
echo "$figure"
