#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
results=$work/results/sky130hd/sar_ctrl/base
reports=$work/reports/sky130hd/sar_ctrl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

export TMPDIR=/tmp
export NUM_CORES=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow, from a clean run folder
mkdir -p "$work"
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

worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

echo "violations = $((route_violations + figures[slow.antenna]))"
echo "slack_slow_ns = $(worst "${figures[slow.setup_ns]}" "${figures[slow.hold_ns]}")"
echo "slack_fast_ns = $(worst "${figures[fast.setup_ns]}" "${figures[fast.hold_ns]}")"
echo "leakage_ua = ${figures[fast.leakage_ua]}"
echo "power_uw = ${figures[typical.power_uw]}"
