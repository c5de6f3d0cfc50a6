set results $::env(FLOW_RESULTS)
set libs [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# one corner loaded at a time, 5% derate early and late
proc corner_slack {lib} {
  global results
  read_liberty $lib
  read_db $results/6_final.odb
  read_sdc $results/6_final.sdc
  read_spef $results/6_final.spef
  set_propagated_clock [all_clocks]
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  set setup [sta::worst_slack_cmd max]
  set hold [sta::worst_slack_cmd min]
  return [list [expr {$setup * 1e9}] [expr {$hold * 1e9}] [request_delay]]
}

# latest change of a switch request after the request clock
proc request_delay {} {
  set latest 0.0
  foreach path_end [find_timing_paths -to [get_ports {pd *_r}] -path_delay max \
                      -group_path_count 1000 -endpoint_path_count 1] {
    set arrival [$path_end data_arrival_time]
    if {$arrival > $latest} { set latest $arrival }
  }
  return [expr {$latest * 1e9}]
}

set corner $::env(FLOW_CORNER)
if {$corner eq "slow"} {
  lassign [corner_slack $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib] setup hold delay
  puts [format "setup_slack_slow_ns = %.4f" $setup]
  puts [format "hold_slack_slow_ns = %.4f" $hold]
  puts [format "request_delay_slow_ns = %.4f" $delay]
} elseif {$corner eq "fast"} {
  lassign [corner_slack $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib] setup hold delay
  puts [format "setup_slack_fast_ns = %.4f" $setup]
  puts [format "hold_slack_fast_ns = %.4f" $hold]
  puts [format "request_delay_fast_ns = %.4f" $delay]
} else {
  read_liberty $libs/sky130_fd_sc_hd__tt_025C_1v80.lib
  read_db $results/6_final.odb
  read_sdc $results/6_final.sdc
  read_spef $results/6_final.spef
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0.1
  set power [sta::design_power [sta::cmd_scene]]
  puts [format "power_uw = %.4f" [expr {[lindex $power 3] * 1e6}]]
  puts [format "leakage_nw = %.4f" [expr {[lindex $power 2] * 1e9}]]
  set antenna [check_antennas]
  puts "antenna_violations = $antenna"
}
