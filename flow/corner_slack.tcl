# ---------------------------------------------------------------------------
# corner_slack.tcl -- worst routed slack at each corner
# ---------------------------------------------------------------------------

# The final report gives the worst slack over both corners at once, and
# report_worst_slack takes no corner here. This report holds one section
# for each corner, from the same session after the routed parasitics are
# read.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $report "Corner: $corner"
    foreach side {max min} {
        set slack [sta::worst_slack_scene $scene $side]
        puts $report "worst slack $side [sta::format_time $slack 4]"
    }
}
close $report
