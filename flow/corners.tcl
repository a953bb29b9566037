# The flow's final-report hook (POST_FINAL_REPORT_TCL), after the final extraction, with both corners of
# CORNERS loaded. Writes REPORTS_DIR/6_corners.rpt, which benches/flow.py reads:
#   "corner NAME setup|hold SLACK ps"   each corner's own worst slack (worst_slack -corner)
#   "crossings outside the synchroniser N", then one "crossing FROM -> TO" line for each (FB's registers
#   and the ports ERRUP and ERRDN)
# and then each corner's worst setup and hold paths.
set report $::env(REPORTS_DIR)/6_corners.rpt
set out [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $out [format "corner %s %s %.2f ps" $corner $check [worst_slack -corner $corner -$side]]
  }
}

# REF and FB are one asynchronous clock group pair in the SDC, which hides every path between them: list
# the data paths that cross elsewhere than into the synchroniser's first stage (sync.meta, rtl/count_sync.sv)
set fb_registers [all_registers -clock FB]
set crossings {}
set fb_outputs [get_pins -of_objects $fb_registers -filter "direction == output"]
foreach end [get_fanout -from $fb_outputs -endpoints_only -flat] {
  set name [get_full_name $end]
  if {[$end is_top_level_port]} { lappend crossings "FB counter -> $name"; continue }
  # an unloaded cell output (the counter's half adders' SN) ends no path into another register
  if {[get_property $end direction] ne "input"} continue
  if {[lsearch -exact $fb_registers [$end instance]] >= 0} continue
  if {[string match {sync.meta\[*\]*/D} $name]} continue
  lappend crossings "FB counter -> $name"
}
set fb_data [get_pins -of_objects $fb_registers -filter "direction == input && name == D"]
foreach start [get_fanin -to $fb_data -startpoints_only -flat] {
  if {[$start is_top_level_port]} {
    if {[get_full_name $start] ne "FB"} { lappend crossings "[get_full_name $start] -> FB counter" }
    continue
  }
  if {[lsearch -exact $fb_registers [$start instance]] >= 0} continue
  lappend crossings "[get_full_name $start] -> FB counter"
}
# ERRUP and ERRDN, timed by no clock, must reach the lock detector's synchroniser alone (lock_detect.flags_meta)
foreach port {ERRUP ERRDN} {
  foreach end [get_fanout -from [get_ports $port] -endpoints_only -flat] {
    set name [get_full_name $end]
    if {[$end is_top_level_port]} {
      if {$name ne $port} { lappend crossings "$port -> $name" }
      continue
    }
    if {[get_property $end direction] ne "input"} continue
    if {[string match {lock_detect.flags_meta\[*\]*/D} $name]} continue
    lappend crossings "$port -> $name"
  }
}
puts $out "crossings outside the synchroniser [llength $crossings]"
foreach crossing $crossings { puts $out "crossing $crossing" }
close $out

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded >> $report
  report_checks -corner $corner -path_delay min -format full_clock_expanded >> $report
}
