# Corner slacks and antenna check on the final database

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# Write worst slacks for each corner
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  if {$scene eq "NULL"} { error "corner $corner is not loaded" }
  foreach {check side} {setup max hold min} {
    puts $report "$corner $check [sta::format_time [sta::worst_slack_scene $scene $side] 4]"
  }
}

# Count antenna violations
set nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
puts $report "antenna_nets $nets"
close $report
