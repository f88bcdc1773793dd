# ==============================================================================
# report.tcl    Worst slack at each corner after routing
# ==============================================================================
# Runs after the stock final report, with the extracted parasitics loaded.
# Each line holds the corner, the check and the worst slack in ns.

set slack_file [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
    puts $slack_file [format "%-6s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts $slack_file [format "%-6s hold  %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $slack_file
