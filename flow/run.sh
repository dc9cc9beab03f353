#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

export TMPDIR=/tmp
export NUM_CORES=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow, from a clean run folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/sar_ctrl/base
reports=$work/reports/sky130hd/sar_ctrl/base
rm -rf -- "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "stock flow failed, see $work/flow.log"
fi

# detailed router violations
drc=$reports/5_route_drc.rpt
[[ -f $drc ]] || fail "missing $drc"
route_violations=$(grep -c 'violation type' "$drc" || true)

# one session per corner, so no latency is shared between corners
declare -A figures
for corner in slow:ss_n40C_1v60:1.60 fast:ff_100C_1v95:1.95 typical:tt_025C_1v80:1.80; do
  IFS=: read -r name liberty volts <<< "$corner"
  log=$work/timing_$name.log
  if ! FLOW_RESULTS=$results FLOW_LIBERTY=$lib/sky130_fd_sc_hd__$liberty.lib FLOW_VOLTS=$volts \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at $name failed, see $log"
  fi
  while read -r _ key _ value; do
    figures[$name.$key]=$value
  done < <(grep '^figure ' "$log")
done

for key in slow.setup_ns slow.hold_ns slow.antenna fast.setup_ns fast.hold_ns \
    fast.leakage_ua typical.power_uw; do
  [[ -n ${figures[$key]:-} ]] || fail "no $key in the timing logs"
done

# gate-level activity of the final netlist with the kit's cell models, read at the typical corner
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=$results/6_final.v
[[ -f $netlist ]] || fail "missing $netlist"
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -s activity_tb -o "$work/activity.vvp" \
    "$root/flow/activity_tb.sv" "$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
    > "$work/activity_build.log" 2>&1; then
  cat "$work/activity_build.log" >&2
  fail "gate-level build failed, see $work/activity_build.log"
fi

for mode in run pd idle; do
  vcd=$work/activity_$mode.vcd
  rm -f -- "$vcd"
  if ! vvp -n "$work/activity.vvp" "+mode=$mode" "+vcd=$vcd" > "$work/activity_$mode.log" 2>&1; then
    tail -n 20 "$work/activity_$mode.log" >&2
    fail "gate-level simulation ($mode) failed, see $work/activity_$mode.log"
  fi
  [[ -s $vcd ]] || fail "no switching record $vcd"
  log=$work/power_$mode.log
  if ! FLOW_RESULTS=$results FLOW_LIBERTY=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib FLOW_SCOPE=activity_tb/dut \
      FLOW_VCD=$vcd openroad -no_init -no_splash -threads 1 -exit "$root/flow/activity.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "power from activity ($mode) failed, see $log"
  fi
  while read -r _ key _ value; do
    figures[$mode.$key]=$value
  done < <(grep '^figure ' "$log")
  for key in power_uw annotated_pct; do
    [[ -n ${figures[$mode.$key]:-} ]] || fail "no $key in $log"
  done
done

worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

echo "violations = $((route_violations + figures[slow.antenna]))"
echo "slack_slow_ns = $(worst "${figures[slow.setup_ns]}" "${figures[slow.hold_ns]}")"
echo "slack_fast_ns = $(worst "${figures[fast.setup_ns]}" "${figures[fast.hold_ns]}")"
echo "leakage_ua = ${figures[fast.leakage_ua]}"
echo "power_uw = ${figures[typical.power_uw]}"
echo "logic_power_uw = ${figures[run.power_uw]}"
echo "logic_sleep_power_uw = ${figures[pd.power_uw]}"
echo "logic_idle_power_uw = ${figures[idle.power_uw]}"
echo "activity_annotated_pct = $(worst "$(worst "${figures[run.annotated_pct]}" "${figures[pd.annotated_pct]}")" \
    "${figures[idle.annotated_pct]}")"
