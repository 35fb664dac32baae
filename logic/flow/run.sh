#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/kp_seq/base
reports=$work/reports/sky130hd/kp_seq/base
logs=$work/logs/sky130hd/kp_seq/base
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# A short TMPDIR, since Yosys's abc hangs where TMPDIR is long and TERM unset.
export TMPDIR=/tmp

stop() { echo "flow: $1" >&2; exit 1; }

# the number that PATTERN captures on its last match in FILE
figure() {
  local value
  value=$(sed -n "s/$3/\1/p" "$2" 2>/dev/null | tail -n 1)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || stop "no $1 in $2"
  echo "$value"
}

rm -rf "$work"
mkdir -p "$work"
"${flow[@]}" finish >"$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; stop "stopped, see $work/flow.log"; }

# violations left after routing
# The reports are empty when clean, so the counts come from the route log, checked last.
[[ -f $reports/5_route_drc.rpt && -f $reports/drt_antennas.log ]] || stop "no route or antenna report"
route_drc=$(figure "DRC count" "$logs/5_2_route.log" '.*Number of violations = \([0-9]*\)\..*')
antenna_nets=$(figure "antenna net count" "$logs/5_2_route.log" '.*Found \([0-9]*\) net violations.*')
antenna_pins=$(figure "antenna pin count" "$logs/5_2_route.log" '.*Found \([0-9]*\) pin violations.*')

# each corner alone, routed parasitics
for corner in slow fast; do
  view=$("${flow[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z_]*: //p')
  [[ -f $view ]] || stop "no Liberty view for the $corner corner"
  CORNER=$corner LIBERTY=$view RESULTS=$results SDC=$root/logic/flow/kp_seq.sdc \
    openroad -no_init -no_splash -threads 2 -exit logic/flow/sta.tcl >"$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log" >&2; stop "timing at the $corner corner stopped"; }
done
setup_slow=$(figure "setup slack" "$work/sta_slow.log" '^setup_slow_ns = \(.*\)')
hold_slow=$(figure "hold slack" "$work/sta_slow.log" '^hold_slow_ns = \(.*\)')
setup_fast=$(figure "setup slack" "$work/sta_fast.log" '^setup_fast_ns = \(.*\)')
hold_fast=$(figure "hold slack" "$work/sta_fast.log" '^hold_fast_ns = \(.*\)')

lesser() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
echo "flow: routing DRC $route_drc, antenna nets $antenna_nets, antenna pins $antenna_pins"
echo "flow: slow corner setup $setup_slow ns, hold $hold_slow ns"
echo "flow: fast corner setup $setup_fast ns, hold $hold_fast ns"
echo "violations = $((route_drc + antenna_nets + antenna_pins))"
echo "slack_slow_ns = $(lesser "$setup_slow" "$hold_slow")"
echo "slack_fast_ns = $(lesser "$setup_fast" "$hold_fast")"
