#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform_dir=$flow_home/platforms/ihp-sg13g2
out=$root/build/flow
work=$out/orfs
results=$work/results/ihp-sg13g2/huisarcal_ctrl/base
logs=$work/logs/ihp-sg13g2/huisarcal_ctrl/base
activity=$out/activity
reports=$out/sta
started=$(date +%s)

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

rm -rf "$out"
mkdir -p "$activity" "$reports"
touch "$out/started"

# stock flow, synthesis to 6_final
echo "flow: ORFS into $work" >&2
if ! (cd "$out" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$flow_home" finish) > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    fail "the stock flow failed (see $out/flow.log)"
fi
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done
written=$(find "$flow_home" -newer "$out/started" -print -quit)
[ -z "$written" ] || fail "the flow wrote into $flow_home ($written)"
awk '/^Log /{table = ""} {table = table $0 "\n"} /^Total /{last = table} END{printf "%s", last}' \
    "$out/flow.log" >&2

# violations left by the detailed router
grep -q 'Complete detail routing' "$logs/5_2_route.log" || fail "detailed routing did not complete"
route_violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$logs/5_2_route.json") \
    || fail "no violation count in $logs/5_2_route.json"
last_logged=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+$') \
    || fail "no violation count in the detailed route log"
[ "$route_violations" = "$last_logged" ] \
    || fail "route metrics ($route_violations) and log ($last_logged) disagree"

# switching activity
# The RTL and the routed netlist run the same stimulus. Only the netlist's VCD names every pin, so
# it is the one read for power, and the two must agree on every conversion result.
iverilog -g2012 -o "$activity/rtl.vvp" flow/activity_tb.sv rtl/huisarcal_ctrl.sv \
    || fail "the RTL testbench does not compile"
vvp -n "$activity/rtl.vvp" > "$activity/rtl.log" || fail "the RTL simulation failed"
iverilog -g2012 -o "$activity/netlist.vvp" flow/activity_tb.sv "$results/6_final.v" \
    "$platform_dir/verilog/sg13g2_stdcell.v" 2> "$activity/netlist_build.log" \
    || fail "the netlist testbench does not compile (see $activity/netlist_build.log)"
vvp -n "$activity/netlist.vvp" +vcd="$activity/activity.vcd" > "$activity/netlist.log" \
    || fail "the netlist simulation failed"
rtl_signature=$(grep -E '^dout_signature ' "$activity/rtl.log" || true)
netlist_signature=$(grep -E '^dout_signature ' "$activity/netlist.log" || true)
[ -n "$rtl_signature" ] && [ "$rtl_signature" = "$netlist_signature" ] \
    || fail "RTL ($rtl_signature) and netlist ($netlist_signature) results differ"
grep -qE '^conversions 400$' "$activity/netlist.log" || fail "the stimulus did not finish its conversions"
cat "$activity/netlist.log" >&2

# timing at each corner, one corner a session
run_sta() {
    local corner=$1 liberty=$2 mode=$3
    FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_CORNER=$corner FLOW_MODE=$mode \
        FLOW_LIBERTY=$platform_dir/lib/$liberty FLOW_SDC=$root/flow/constraint.sdc \
        FLOW_VCD=$activity/activity.vcd FLOW_VCD_SCOPE=activity_tb/dut \
        sta -no_init -no_splash -exit flow/sta.tcl > "$reports/$corner.log" 2>&1 \
        || fail "OpenSTA failed at the $corner corner (see $reports/$corner.log)"
}

run_sta slow sg13g2_stdcell_slow_1p08V_125C.lib timing
run_sta fast sg13g2_stdcell_fast_1p32V_m40C.lib timing
run_sta typ sg13g2_stdcell_typ_1p20V_25C.lib power

figure() {
    local value
    value=$(grep -E "^$2 " "$reports/$1.log" | tail -n 1 | awk '{print $NF}')
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 in $reports/$1.log"
    echo "$value"
}

setup_slow=$(figure slow 'worst slack max')
setup_fast=$(figure fast 'worst slack max')
hold_slow=$(figure slow 'worst slack min')
hold_fast=$(figure fast 'worst slack min')
power_w=$(figure typ power_w)
echo "setup slack: slow $setup_slow ns, fast $setup_fast ns; hold slack: slow $hold_slow ns, fast $hold_fast ns" >&2

if [ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ]; then
    cp -r "$reports" "$SIGNOFF_DIR/controller_flow_sta"
    cp "$logs/5_2_route.log" "$out/flow.log" "$SIGNOFF_DIR/"
fi

finished=$(date +%s)
echo "run time $((finished - started)) s; CPU time, user and system, of the script and of the tools:" >&2
times >&2

python3 - "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast" "$route_violations" "$power_w" <<'PY'
import sys
setup_slow, setup_fast, hold_slow, hold_fast, violations, power = sys.argv[1:]
print(f"setup_slack_ns = {min(float(setup_slow), float(setup_fast)):.4f}")
print(f"hold_slack_ns = {min(float(hold_slow), float(hold_fast)):.4f}")
print(f"route_violations = {int(violations)}")
print(f"power_uw = {float(power) * 1e6:.2f}")
PY
