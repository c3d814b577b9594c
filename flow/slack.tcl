# worst slack at each corner, after routing and extraction
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $out "time unit [sta::unit_scale_abbrev_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts $out "corner $corner $check [format %.4f [sta::worst_slack -corner $corner $side]]"
  }
}
close $out
