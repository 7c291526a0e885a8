# =============================================================================
# slack.tcl    worst setup and hold slack at each corner
# =============================================================================

set report [open $::env(REPORTS_DIR)/6_kls_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup -max hold -min} {
        set slack [sta::worst_slack $side -corner $corner]
        puts $report [format "%-6s %-6s %.4f" $corner $check $slack]
    }
}
close $report
