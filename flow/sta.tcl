set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# worst setup slack
# a latch that borrows shows zero slack at its D pin, and its borrow is judged against the
# limit in the SDC, so such ends are left out. A borrow past the limit has negative slack and counts.
set setup 1e30
set kinds [dict create latch 0 gating 0 data 0 register 0]
foreach end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
  set slack [sta::time_sta_ui [$end slack]]
  if {[$end is_latch_check]} {
    dict incr kinds latch
    if {abs($slack) < 1e-6} continue
  } elseif {[$end is_gated_clock]} {
    dict incr kinds gating
  } elseif {[$end is_check]} {
    dict incr kinds register
  }
  set setup [expr {min($setup, $slack)}]
}
foreach end [find_timing_paths -path_delay min -group_path_count 100000 -endpoint_path_count 1] {
  if {[$end is_data_check]} { dict incr kinds data }
}
dict for {kind count} $kinds {
  if {$count == 0} { error "sta: no $kind check at the $corner corner" }
  puts "${kind}_checks_$corner = $count"
}
set hold [worst_slack -min]
if {$setup >= 1e29 || $hold >= 1e29} { error "sta: no constrained path at the $corner corner" }

report_checks -path_delay max -group_path_count 5
report_checks -path_delay min -group_path_count 5
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_${corner}_ns = [format %.3f $setup]"
puts "hold_slack_${corner}_ns = [format %.3f $hold]"
puts "slew_violations_$corner = [sta::max_slew_violation_count]"
puts "capacitance_violations_$corner = [sta::max_capacitance_violation_count]"
puts "fanout_violations_$corner = [sta::max_fanout_violation_count]"
