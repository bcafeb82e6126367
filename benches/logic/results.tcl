# Logic testbench summary readers

namespace eval logicresults {}

# the one summary line of a simulation log, as a list of its integers
proc logicresults::summary {text pattern what} {
  set found {}
  foreach line [split $text \n] {
    if {[string match "notch_ctrl*" $line] && [regexp $pattern $line -> first second]} {
      lappend found [list $first $second]
    }
  }
  if {[llength $found] != 1} {
    error "$what: summary line found [llength $found] times"
  }
  return [lindex $found 0]
}

# passed and failed checks of the testbench
proc logicresults::checks {text} {
  summary $text {^notch_ctrl: (\d+) passed, (\d+) failed$} "testbench"
}

# samples taken and unknown outputs of the reset test
proc logicresults::unknowns {text} {
  summary $text {^notch_ctrl reset: (\d+) samples, (\d+) unknown outputs$} "reset test"
}

# periods whose outputs differ between two traces, a missing period included
proc logicresults::trace_mismatches {reference other} {
  set first [split [string trimright $reference \n] \n]
  set second [split [string trimright $other \n] \n]
  if {[llength $first] == 0 || [lindex $first 0] eq ""} {
    error "empty reference trace"
  }
  set count [expr {abs([llength $first] - [llength $second])}]
  foreach a $first b $second {
    if {$a ne "" && $b ne "" && $a ne $b} {
      incr count
    }
  }
  return $count
}
