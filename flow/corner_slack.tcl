# ==============================================================================
# corner_slack.tcl -- worst slack of each corner in the final session
# ==============================================================================

# The final report gives only the worst slack over both corners, so each
# corner is written here on the extracted parasitics. Setup includes recovery
# and hold includes removal.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
    if { $path == "" } {
      error "no $check path at corner $corner"
    }
    puts $report [format "%-5s %-5s %s %s" $corner $check \
      [sta::format_time [$path slack] 4] [get_full_name [$path pin]]]
  }
}
close $report
