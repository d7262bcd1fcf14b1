# POST_FINAL_REPORT_TCL: the routed design's final timing (extracted parasitics, propagated
# clock) at each of the flow's corners on its own, into $REPORTS_DIR/6_finish_corners.rpt.
# The stock 6_finish.rpt gives the worst over both corners; scripts/seq_flow.tcl reads this one.
# Each corner has the sections "<corner> worst_slack -max" and "<corner> worst_slack -min", one
# line each, "worst slack max <ns>" ("none" where no path is constrained), then its worst setup
# and hold paths.
set rpt [file join $::env(REPORTS_DIR) 6_finish_corners.rpt]
set fd [open $rpt w]
close $fd
proc corner_section {rpt title} {
  set fd [open $rpt a]
  puts $fd "\n=========================================================================="
  puts $fd $title
  puts $fd "--------------------------------------------------------------------------"
  close $fd
}
foreach corner $::env(CORNERS) {
  foreach mm {max min} {
    corner_section $rpt "$corner worst_slack -$mm"
    set ws [sta::worst_slack -$mm -scene $corner]
    set fd [open $rpt a]
    if {abs($ws) < 1e6} {
      puts $fd [format "worst slack %s %.4f" $mm $ws]
    } else {
      puts $fd "worst slack $mm none"
    }
    close $fd
  }
  corner_section $rpt "$corner report_checks -path_delay max"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded \
    -fields {slew cap input net fanout} -digits 4 >> $rpt
  corner_section $rpt "$corner report_checks -path_delay min"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded \
    -fields {slew cap input net fanout} -digits 4 >> $rpt
}
