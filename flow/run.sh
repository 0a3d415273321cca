#!/bin/sh
# Sequencer from RTL to a routed layout in the stock flow, then timed and counted
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
out=$work/figures

fail() {
  echo "flow: $*" >&2
  exit 1
}

# flow
# The flow does not see changes to its configuration, so every run starts clean.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$out"
mkdir -p "$out"
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
echo "flow took $(($(date +%s) - start)) s" >"$work/flow_time.txt"
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "no $file"
done

# timing, power and checks
report() {
  FLOW_CORNER=$1 FLOW_LIBERTY=$liberty/$2 FLOW_RESULTS=$results FLOW_OUT=$out \
    FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/report.tcl" >"$out/$1.log" 2>&1 ||
    fail "the $1 report stopped, see $out/$1.log"
}
report slow sky130_fd_sc_hd__ss_100C_1v60.lib
report fast sky130_fd_sc_hd__ff_n40C_1v95.lib
report typical sky130_fd_sc_hd__tt_025C_1v80.lib

for corner in slow fast typical; do
  [ ! -s "$out/check_setup_$corner.rpt" ] || fail "check_setup at $corner: $out/check_setup_$corner.rpt"
done

# figures
# Each value must read as a finite number, so an empty or infinite slack stops the run.
number() {
  value=$(awk -v key="$2" '$1 == key && $2 ~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ &&
    $2 + 0 < 1e6 && $2 + 0 > -1e6 { print $2 }' "$out/$1.txt" 2>/dev/null)
  [ -n "$value" ] || fail "no $2 in $out/$1.txt"
  echo "$value"
}

slow_setup=$(number slow setup_slack_ns)
slow_hold=$(number slow hold_slack_ns)
fast_setup=$(number fast setup_slack_ns)
fast_hold=$(number fast hold_slack_ns)
cells=$(number typical cells)
area=$(number typical area_um2)
unrouted=$(number typical unrouted_nets)
antennas=$(number typical antenna_nets)

# routing
# The DRC report of the last detailed route must agree with the router's own
# final count.
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "no detailed route DRC report"
logged=$(awk '/DRT-0199/ && /Number of violations = / { count = $NF } END { sub(/\.$/, "", count); print count }' \
  "$work/logs/sky130hd/sequencer/base/5_2_route.log")
markers=$(grep -c 'violation type' "$drc" || true)
[ -n "$logged" ] && [ "$logged" = "$markers" ] ||
  fail "the DRC report holds $markers markers, the router logged '$logged'"
violations=$((markers + unrouted + antennas))

# power
power=$(awk '$1 == "Total" && NF == 6 && $5 ~ /^[0-9.eE+-]+$/ { printf "%.2f\n", $5 * 1e6 }' "$out/power_typical.rpt")
[ -n "$power" ] || fail "no total in $out/power_typical.rpt"

worse() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a + 0 < b + 0 ? a : b) }'
}

echo "worst_slack_slow_ns = $(worse "$slow_setup" "$slow_hold")"
echo "worst_slack_fast_ns = $(worse "$fast_setup" "$fast_hold")"
echo "violations = $violations"
echo "power_uw = $power"
echo "area_um2 = $(awk -v a="$area" 'BEGIN { printf "%.1f\n", a }')"
echo "cells = $cells"
