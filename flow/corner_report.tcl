set corner_file $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $corner_file w]
close $channel

# The stock final report gives only the worst path over all corners, so each corner is
# reported on its own here, in the same session as the final timing.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $corner_file a]
    puts $channel "\n==== corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 3 >> $corner_file
  }
}
