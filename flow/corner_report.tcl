# DIETRA encoder, stock flow: the final report's slack at each corner on its own.
# Sourced by ORFS's final report step (POST_FINAL_REPORT_TCL, flow/config.mk) in the flow's
# session, after its extraction: the same design, parasitics and SDC (5 % derate) as
# 6_finish.rpt, whose report_worst_slack takes the worst over both corners.
# Writes $REPORTS_DIR/6_finish_corners.rpt, a section a corner and check, each the flow's
# report_checks -format slack_only (worst slack of each path group); read by flow/report.py.
set rpt $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $rpt w]
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set f [open $rpt a]
    puts $f "\n=========================================================================="
    puts $f "finish corner $corner $check"
    puts $f "--------------------------------------------------------------------------"
    close $f
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $rpt
  }
}
