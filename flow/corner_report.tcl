# Worst slack of each corner, with its worst paths, beside the flow's own
# report, which gives only the worst over both corners. Times in ps.
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $corner_report [format "corner %s setup %s hold %s" $corner \
    [sta::format_time [sta::worst_slack_scene $scene max] 3] \
    [sta::format_time [sta::worst_slack_scene $scene min] 3]]
}
close $corner_report

foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -group_path_count 3 \
    > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -group_path_count 3 \
    > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}

