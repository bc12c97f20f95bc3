# Timing and routing figures of the routed logic, run by ORFS's "make run"
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# OpenRCX's extraction from the finish step, whose one set of nominal rules serves both corners
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# A design with no timed path reports an infinite slack, which is no figure.
proc slack { side } {
  set value [worst_slack -$side]
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no $side slack: $value"
  }
  return $value
}

proc route_violations { } {
  set file [open $::env(LOG_DIR)/5_2_route.json]
  set text [read $file]
  close $file
  if { ![regexp {"detailedroute__route__drc_errors":\s*(\d+)\s*[,\}]} $text -> count] } {
    error "no violation count in 5_2_route.json"
  }
  return $count
}

set setup [slack max]
set hold [slack min]
set violations [route_violations]
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "violations = $violations"
