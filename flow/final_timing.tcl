# ============================================================================
# final_timing.tcl             Slack at each corner and the derate in force
# ============================================================================
set report_name $::env(REPORTS_DIR)/6_final_timing.rpt
set report [open $report_name w]

proc worst_end { corner side args } {
  set ends [find_timing_paths -scenes $corner -path_delay $side \
    -group_path_count 1 -sort_by_slack {*}$args]
  if { [llength $ends] == 0 } {
    error "final_timing.tcl: no $side path at corner $corner"
  }
  return [lindex $ends 0]
}

# ----------------------------------------------------------------------------
# Worst slack at each corner
# ----------------------------------------------------------------------------
# The slack is taken from the path end. The slack of its path object reads
# as minus the arrival until required times have been found.
foreach corner $::env(CORNERS) {
  foreach { check side } { setup max hold min } {
    set slack [[worst_end $corner $side] slack]
    puts $report [format "%s_slack_%s_ns = %.4f" $check $corner [expr { $slack * 1e9 }]]
  }
}

# ----------------------------------------------------------------------------
# Derate in force
# ----------------------------------------------------------------------------
# The derate is read back from the timer: the delay of the worst register
# to register path, from its launching clock pin to its end, with and
# without it. The flow's own derate.tcl is then sourced again.
proc path_delay { corner side from to } {
  set path [[worst_end $corner $side -from $from -to $to] path]
  return [list [expr { [$path arrival] - [[$path start_path] arrival] }] \
    [[$path start_path] pin] [$path pin]]
}

set registers [list [all_registers -clock_pins] [all_registers -data_pins]]
foreach { side corner check } { late slow max early fast min } {
  lassign [path_delay $corner $check {*}$registers] derated($side) from($side) to($side)
}
unset_timing_derate
foreach { side corner check } { late slow max early fast min } {
  set plain($side) [lindex [path_delay $corner $check $from($side) $to($side)] 0]
}
source $::env(PLATFORM_DIR)/derate.tcl

puts $report [format "derate_late_pct = %.3f" [expr { ($derated(late) / $plain(late) - 1) * 100 }]]
puts $report [format "derate_early_pct = %.3f" [expr { (1 - $derated(early) / $plain(early)) * 100 }]]
close $report
puts "final_timing.tcl: wrote $report_name"
