#!/usr/bin/env bash
# usage: flow/figures.sh FOLDER, the folder of flow/run.sh
# each count must be read once, and a missing line is an error, never a zero
set -euo pipefail

folder=$1
work=$folder/orfs
reports=$work/reports/sky130hd/sda_cal/base
route_log=$work/logs/sky130hd/sda_cal/base/5_2_route.log

fail() { echo "flow: $*" >&2; exit 1; }

value() {
  local found
  test -f "$1" || fail "no $(basename "$1")"
  found=$(sed -n -E "s/^$2 = (-?[0-9]+(\.[0-9]+)?)\$/\\1/p" "$1")
  test "$(printf '%s\n' "$found" | grep -c .)" = 1 || fail "no single '$2' line in $(basename "$1")"
  echo "$found"
}

# routing DRC, antennas of the last check of the route, KLayout DRC
drc_report=$reports/5_route_drc.rpt
test -f "$drc_report" || fail "no routing DRC report"
test -f "$route_log" || fail "no route log"
# each marker is a 'violation type:' line and its indented srcs, comment and bbox lines
route_drc=$(awk '
  /^violation type: ./ { markers++; next }
  markers && /^\t(srcs:|comment:|bbox = \(.*\) - \(.*\) on Layer .)/ { next }
  /^[ \t]*$/ { next }
  { unread++ }
  END { print unread ? "unread " unread : markers + 0 }' "$drc_report")
[[ $route_drc =~ ^[0-9]+$ ]] || fail "routing DRC report: ${route_drc#unread } lines not read"
# the router's own count after its last iteration must agree with the report
logged_drc=$(sed -n -E 's/.*DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' "$route_log" | tail -n 1)
test -n "$logged_drc" || fail "no violation count in the route log"
test "$route_drc" = "$logged_drc" || fail "the routing DRC report holds $route_drc violations, the route log $logged_drc"
antenna_nets=$(sed -n -E 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$route_log" | tail -n 1)
antenna_pins=$(sed -n -E 's/.*ANT-0001\] Found ([0-9]+) pin violations.*/\1/p' "$route_log" | tail -n 1)
test -n "$antenna_nets" && test -n "$antenna_pins" || fail "antenna counts not read from the route log"
antenna=$((antenna_nets + antenna_pins))
test -f "$reports/6_drc_count.rpt" || fail "no KLayout DRC count"
klayout_drc=$(tr -d ' \n' < "$reports/6_drc_count.rpt")
[[ $klayout_drc =~ ^[0-9]+$ ]] || fail "KLayout DRC count not read"

# timing, the worse corner of each
setup=() hold=() electrical=0
for corner in slow fast; do
  log=$folder/sta_$corner.log
  setup+=("$(value "$log" "setup_slack_${corner}_ns")")
  hold+=("$(value "$log" "hold_slack_${corner}_ns")")
  for kind in slew capacitance fanout; do
    count=$(value "$log" "${kind}_violations_$corner")
    electrical=$((electrical + count))
  done
done

echo "route_drc = $route_drc"
echo "antenna_violations = $antenna"
echo "klayout_drc = $klayout_drc"
echo "setup_slack_ns = $(printf '%s\n' "${setup[@]}" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "${hold[@]}" | sort -g | head -n 1)"
echo "violations = $((route_drc + antenna + klayout_drc + electrical))"
