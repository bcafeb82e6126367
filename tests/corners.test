# Corner summary tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory corners_scratch]

proc write_log {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test read-runs "every filter run is read, other lines are passed over" -body {
    set runs [corners::read_log [file join $cases corners_run.txt]]
    list [dict keys $runs] [dict get $runs fast_hot qp]
} -result {{tt slow_cold fast_hot {tt sample 1} {tt sample 2}} 30.40}

test split-runs "samples are kept apart from corners" -body {
    set runs [corners::read_log [file join $cases corners_run.txt]]
    corners::split_runs $runs
} -result {{tt slow_cold fast_hot} {{tt sample 1} {tt sample 2}}}

# The corners put the largest Qp last and the largest fp in the middle,
# so a spread that takes the first or last run as its extreme fails.
test spread-corners "least, greatest, mean and sigma over the corners" -body {
    set runs [corners::read_log [file join $cases corners_run.txt]]
    lassign [corners::spread $runs {tt slow_cold fast_hot} fp_khz] least greatest mean sigma
    lassign [corners::spread $runs {tt slow_cold fast_hot} qp] qleast qgreatest
    list $least $greatest [format %.4f $mean] [format %.4f $sigma] $qleast $qgreatest
} -result {99.70 100.10 99.9000 0.2000 29.90 30.40}

test spread-order "the extremes do not depend on the order of the runs" -body {
    set runs [corners::read_log [file join $cases corners_run.txt]]
    set forward [corners::spread $runs {{tt sample 1} {tt sample 2}} fp_khz]
    set backward [corners::spread $runs {{tt sample 2} {tt sample 1}} fp_khz]
    list [lrange $forward 0 1] [expr {$forward eq $backward}]
} -result {{99.80 100.00} 1}

test report-tables "the record lists every run and both spreads" -body {
    set runs [corners::read_log [file join $cases corners_run.txt]]
    lassign [corners::report $runs] text corner_count sample_count
    list $corner_count $sample_count [regexp {mismatch, sigma} $text] [regexp {     - 82.4} $text]
} -result {3 2 1 1}

test missing-log "a missing log fails" -body {
    corners::read_log [file join $scratch nothing.log]
} -returnCodes error -match glob -result {corners: cannot read *}

test empty-log "a log without filter runs fails" -body {
    corners::read_log [write_log empty.log "row fp, met\n"]
} -returnCodes error -result "corners: [file join $scratch empty.log] holds no filter run"

test garbled-figure "an unparsed figure fails" -body {
    corners::read_log [write_log garbled.log "filter tt: fp_khz=99.9, qp=thirty, fz_khz=249\n"]
} -returnCodes error -result {corners: unparsed figure 'qp=thirty' of tt}

test missing-figure "a run without one of the figures fails" -body {
    corners::read_log [write_log short.log "filter tt: fp_khz=99.9, fz_khz=249, qp=30, hp_db=28, notch_db=80, idd_ua=397\n"]
} -returnCodes error -result {corners: tt has no release_periods}

test nan-figure "a figure that is not a number fails" -body {
    corners::read_log [write_log nan.log "filter tt: fp_khz=nan, fz_khz=249, qp=30, hp_db=28, notch_db=80, idd_ua=397, release_periods=16\n"]
} -returnCodes error -result {corners: fp_khz of tt is nan}

cleanupTests
