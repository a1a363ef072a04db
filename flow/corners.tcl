# worst slack of each corner on the extracted routing
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack] 0]
    if {$path eq ""} { error "no $check path at the $corner corner" }
    puts $report "$corner $check [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
  }
}
close $report
