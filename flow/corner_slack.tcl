# flow/corner_slack.tcl: POST_FINAL_REPORT_TCL of the stock flow (set in flow/config.mk).
# The flow's own final report (6_finish.rpt) gives the worst setup and hold slack over both
# corners together, and so only the corner that binds each. This hook runs in the same final
# session (routed layout, its extracted SPEF, clocks propagated, the flow's written-out SDC)
# and writes the worst setup and hold slack of each corner in CORNERS, one line each, with the
# worst path of each path group after it, to REPORTS_DIR/6_finish_corners.rpt. flow/run.sh
# reads the lines.

# OpenSTA's reports here are in the Liberty's time unit; the figures are in ns.
if { [sta::format_time 1e-9 3] != "1.000" } {
  error "corner_slack.tcl: the timing unit is not 1 ns"
}

set pt_rpt $::env(REPORTS_DIR)/6_finish_corners.rpt
set pt_fh [open $pt_rpt w]
puts $pt_fh "# worst slack of each corner, final timing with the extracted SPEF (ns)"
close $pt_fh

foreach pt_corner $::env(CORNERS) {
  foreach {pt_kind pt_delay} {setup max hold min} {
    set pt_paths [find_timing_paths -path_delay $pt_delay -scenes $pt_corner \
                    -group_path_count 1 -sort_by_slack]
    if { [llength $pt_paths] == 0 } {
      error "corner_slack.tcl: no $pt_kind path at corner $pt_corner"
    }
    set pt_slack [sta::format_time [[lindex $pt_paths 0] slack] 4]
    set pt_fh [open $pt_rpt a]
    puts $pt_fh "${pt_kind}_slack $pt_corner = $pt_slack"
    close $pt_fh
    report_checks -path_delay $pt_delay -scenes $pt_corner -format full_clock_expanded \
      -fields {slew cap fanout} >> $pt_rpt
  }
}
puts "corner_slack.tcl: wrote $pt_rpt"
