#!/usr/bin/env bash
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
RTL="$ROOT/rtl"
OUT="$ROOT/build/rtl"
VLNGGEN="${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}"
what="${1:-all}"

mkdir -p "$OUT"

build_so() {
  cd "$OUT"
  rm -rf huisarcal_cosim.so huisarcal_cosim_obj_dir
  local t0 t1
  t0=$(date +%s)
  # vlnggen names the library after the first .v file; Verilator flags follow the sources.
  ngspice -b -q -- "$VLNGGEN" "$RTL/huisarcal_cosim.v" "$RTL/huisarcal_ctrl.sv" \
    --top-module huisarcal_cosim -Wno-fatal >"$OUT/vlnggen.log" 2>&1 || true
  t1=$(date +%s)
  if [ ! -s "$OUT/huisarcal_cosim.so" ]; then
    cat "$OUT/vlnggen.log" >&2
    echo "build.sh: vlnggen did not produce $OUT/huisarcal_cosim.so" >&2
    exit 1
  fi
  # d_cosim takes the ports in the order of Vlng.h; the bit table assumes din, dout_w4 .. dout_w0.
  local order
  order="$(grep -oE 'VL_(IN|OUT)[A-Z0-9]*\(&[a-z0-9_]+,[0-9]+,[0-9]+\)' \
    "$OUT/huisarcal_cosim_obj_dir/Vlng.h" | tr '\n' ' ')"
  if [ "$order" != "VL_IN(&din,20,0) VL_OUT(&dout_w4,25,0) VL_OUT(&dout_w3,25,0) VL_OUT(&dout_w2,25,0) VL_OUT(&dout_w1,25,0) VL_OUT(&dout_w0,24,0) " ]; then
    echo "build.sh: unexpected port order in Vlng.h: $order" >&2
    exit 1
  fi
  echo "built $OUT/huisarcal_cosim.so in $((t1 - t0)) s"
}

run_tb() {
  cd "$OUT"
  rm -f tb_huisarcal_ctrl.vvp tb_status.txt
  iverilog -g2012 -Wall -o tb_huisarcal_ctrl.vvp -s tb_huisarcal_ctrl \
    "$RTL/tb_huisarcal_ctrl.sv" "$RTL/huisarcal_ctrl.sv" "$RTL/huisarcal_cosim.v" \
    "$ROOT/model/huisarcal_analog.sv"
  vvp -n tb_huisarcal_ctrl.vvp +ports="$RTL/cosim_ports.txt" +status="$OUT/tb_status.txt" \
    +params="$ROOT/model/typical.txt" +ideal="$ROOT/tests/cases/model_ideal.txt" >"$OUT/tb_huisarcal_ctrl.log" 2>&1 || true
  local verdict
  verdict="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$OUT/tb_huisarcal_ctrl.log" | tail -n 1 || true)"
  if [ -z "$verdict" ]; then
    tail -n 30 "$OUT/tb_huisarcal_ctrl.log" >&2
    echo "build.sh: testbench printed no verdict (log: $OUT/tb_huisarcal_ctrl.log)" >&2
    exit 1
  fi
  echo "$verdict"
  if [ "$(cat "$OUT/tb_status.txt" 2>/dev/null)" != "PASS" ] || [[ ! "$verdict" =~ \ 0\ failed$ ]]; then
    grep -E '^FAIL' "$OUT/tb_huisarcal_ctrl.log" | head -n 20 >&2 || true
    echo "build.sh: testbench failed (log: $OUT/tb_huisarcal_ctrl.log)" >&2
    exit 1
  fi
}

case "$what" in
  so)  build_so ;;
  tb)  run_tb ;;
  all) build_so; run_tb ;;
  *)   echo "usage: $0 [so|tb]" >&2; exit 2 ;;
esac
