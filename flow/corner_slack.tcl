# =====================================================================
# corner_slack.tcl   Worst setup and hold slack at each corner
# =====================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "%-6s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts $report [format "%-6s hold  %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
