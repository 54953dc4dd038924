set report [open $::env(REPORTS_DIR)/6_corner_checks.rpt w]

# worst slack of each corner
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
  puts $report "worst slack max [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "worst slack min [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts $report "unrouted nets $unrouted"

close $report
