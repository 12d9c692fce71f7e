# ==========================================================================
# figures.tcl  worst slack of each corner after extraction
# ==========================================================================
set figures [open $::env(REPORTS_DIR)/cal_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts $figures [format "%s %s %.4f" $check $corner [sta::worst_slack $side -corner $corner]]
  }
}
close $figures
