# Logic bench and flow report reader tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root flow reports.tcl]
source [file join $root benches logic results.tcl]

proc case {name} {
  flowreport::read_report [file join $::cases $name]
}

# timing at the slow corner of a routed run
test timing-known "slacks and derate of a real corner log" -body {
  set timing [flowreport::timing [case logic_timing_slow.txt]]
  list [dict get $timing setup_slack] [dict get $timing hold_slack] \
    [format %.3f [dict get $timing late_pct]] [format %.3f [dict get $timing early_pct]]
} -result {398.2317 0.3661 5.000 5.000}

test timing-half-period "slack of the falling-edge flip-flop's half-period path" -body {
  dict get [flowreport::timing [case logic_timing_slow.txt]] half_period_slack
} -result 399.075195

test timing-half-period-untimed "an untimed half-period path fails" -body {
  set text [case logic_timing_slow.txt]
  set start [string first "== half-period path" $text]
  set end [string first "== worst slack" $text]
  flowreport::timing [string replace $text $start $end-1 "== half-period path with derate\nNo paths found.\n\n"]
} -returnCodes error -result {no slack in "half-period path with derate"}

test timing-garbled "a slack that is not a number fails" -body {
  flowreport::timing [case logic_timing_garbled.txt]
} -returnCodes error -result {worst min slack is not a number: -----}

test timing-section-missing "a log cut off before the slacks fails" -body {
  set text [case logic_timing_slow.txt]
  flowreport::timing [string range $text 0 [string first "== worst slack" $text]-1]
} -returnCodes error -result {section "worst slack with derate" found 0 times}

test timing-infinite "an infinite slack of an untimed design fails" -body {
  set text [string map {"worst slack max 398.2317" "worst slack max INF"} [case logic_timing_slow.txt]]
  flowreport::timing $text
} -returnCodes error -result {worst max slack is not a number: INF}

test timing-missing "a missing report fails" -body {
  flowreport::read_report [file join $cases logic_timing_none.txt]
} -returnCodes error -match glob -result {missing report *logic_timing_none.txt}

# detailed routing: the last iteration counts
test route-known "violations after the last routing iteration" -body {
  flowreport::route_violations [case logic_route.txt]
} -result 0

test route-garbled "a violation count that is not an integer fails" -body {
  flowreport::route_violations [case logic_route_garbled.txt]
} -returnCodes error -result {violation count is not an integer: many}

test route-none "a log without a count fails" -body {
  flowreport::route_violations "\[INFO DRT-0194\] Start detail routing.\n"
} -returnCodes error -result {no violation count in the detailed routing log}

# summaries of the testbench and the reset test
test checks-known "passed and failed checks" -body {
  logicresults::checks "notch_ctrl: start-up sequence\nnotch_ctrl: 1277 passed, 2 failed\n"
} -result {1277 2}

test checks-missing "a run without its summary fails" -body {
  logicresults::checks "notch_ctrl: start-up sequence\n"
} -returnCodes error -result {testbench: summary line found 0 times}

test checks-garbled "a garbled summary fails" -body {
  logicresults::checks "notch_ctrl: 1277 passed, x failed\n"
} -returnCodes error -result {testbench: summary line found 0 times}

test unknowns-known "samples and unknown outputs" -body {
  logicresults::unknowns "notch_ctrl reset: 598 samples, 3 unknown outputs\n"
} -result {598 3}

test unknowns-twice "two summaries in one log fail" -body {
  logicresults::unknowns "notch_ctrl reset: 598 samples, 0 unknown outputs\nnotch_ctrl reset: 598 samples, 0 unknown outputs\n"
} -returnCodes error -result {reset test: summary line found 2 times}

# RTL against netlist traces
test trace-equal "equal traces differ nowhere" -body {
  logicresults::trace_mismatches "1 0 1 0 0\n2 1 1 0 0\n" "1 0 1 0 0\n2 1 1 0 0\n"
} -result 0

test trace-differ "a changed and a missing period count" -body {
  logicresults::trace_mismatches "1 0 1 0 0\n2 1 1 0 0\n3 1 0 1 0\n" "1 0 1 0 0\n2 1 0 1 0\n"
} -result 2

test trace-empty "an empty reference trace fails" -body {
  logicresults::trace_mismatches "" "1 0 1 0 0\n"
} -returnCodes error -result {empty reference trace}

cleanupTests
