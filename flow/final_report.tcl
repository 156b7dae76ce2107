# Worst slack at each corner and unrouted nets, written for the flow bench
set report [open $::env(REPORTS_DIR)/6_mode_logic.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -corner $corner] 0]
    if { $path == "" } {
      puts $report "$check $corner none"
      continue
    }
    set slack [sta::format_time [$path slack] 4]
    set endpoint [get_full_name [[$path pin] port]]
    puts $report "$check $corner $slack $endpoint"
  }
}

# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts $report "unrouted $unrouted"
close $report
