# share of pins annotated from the switching record, in percent, from the text of
# report_activity_annotation
proc annotated_share {report} {
  set pins 0
  set recorded ""
  foreach line [split $report "\n"] {
    if {[regexp {^\s*(\w+)\s+(\d+)\s*$} $line -> source count]} {
      incr pins $count
      if {$source eq "vcd"} { set recorded $count }
    }
  }
  if {$recorded eq "" || $pins == 0} {
    error "no pin counts in the activity annotation report"
  }
  return [expr {100.0 * $recorded / $pins}]
}
