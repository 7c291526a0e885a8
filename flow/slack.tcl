# =============================================================================
# slack.tcl    worst slack and output arrivals at each corner
# =============================================================================

# -----------------------------------------------------------------------------
# Worst slack
# -----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_kls_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup -max hold -min} {
        set slack [sta::worst_slack $side -corner $corner]
        puts $report [format "%-6s %-6s %.4f" $corner $check $slack]
    }
}
close $report

# -----------------------------------------------------------------------------
# Output arrivals
# -----------------------------------------------------------------------------

# Each line holds the earliest or latest constrained arrival of one edge at
# one output, counted from the clk edge that launched it. The launching edge
# is read from the path's tag, since OpenSTA gives it nowhere else.
set clock [sta::find_clock clk]
set report [open $::env(REPORTS_DIR)/6_kls_arrival.rpt w]
foreach corner $::env(CORNERS) {
    foreach object [all_outputs] {
        set port [get_full_name $object]
        foreach {transition to} {rise -rise_to fall -fall_to} {
            foreach side {min max} {
                set ends [find_timing_paths $to $object -path_delay $side -corner $corner]
                if {[llength $ends] != 1} {
                    error "slack.tcl: no $side $transition path to $port at $corner"
                }
                set path [[lindex $ends 0] path]
                set edge [expr {$transition eq "rise" ? "^" : "v"}]
                if {![regexp {^\d+ (\S+) ([v^])(min|max) clk ([v^]) } [$path tag] -> found at kind mark]
                        || $found ne $corner || $at ne $edge || $kind ne $side} {
                    error "slack.tcl: cannot read the tag '[$path tag]' at $port"
                }
                set launch [expr {$mark eq "^" ? "rise" : "fall"}]
                set time [expr {([$path arrival] - [$clock time $launch]) * 1e9}]
                puts $report [format "%-6s %-10s %-4s %-4s %-3s %.4f" \
                                  $corner $port $transition $launch $side $time]
            }
        }
    }
}
close $report
