# ============================================================================
# corner_slack.tcl  Worst setup and hold slack of each corner
# ============================================================================
set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
    set hold  [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
    puts $report [format "%-6s setup %.4f hold %.4f" $corner $setup $hold]
}
close $report
