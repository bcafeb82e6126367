# Overload recovery tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches overload_post.tcl]

# Build samples: a quiet output at 2 mV, a 25 mV input sine from start to end,
# and after the end an output that decays as peak * exp(-(t - end)/tau).
# The output is held at the peak during the burst.
proc burst {start end tau count {peak 0.5}} {
    set edges {}
    set vod {}
    set vin {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {0.4e-6 + $k * 0.8e-6}]
        lappend edges $t
        if {$t < $start} {
            lappend vod 0.002
            lappend vin 0.0
        } elseif {$t <= $end} {
            lappend vod [expr {0.002 + $peak}]
            lappend vin [expr {0.025 * sin(2.0 * acos(-1.0) * 100e3 * ($t - $start) + 0.3)}]
        } else {
            lappend vod [expr {0.002 + $peak * exp(-($t - $end) / $tau)}]
            lappend vin 0.0
        }
    }
    dict create edge $edges vod $vod vin $vin period 0.8e-6 fs 1.25e6
}

# Expected recovery: peak down to 10 mV takes tau ln(peak/0.01), rounded up to
# the next sample
proc expected {end tau {peak 0.5}} {
    set t [expr {$end + $tau * log($peak / 0.01)}]
    set k [expr {int(ceil(($t - 0.4e-6) / 0.8e-6))}]
    expr {(0.4e-6 + $k * 0.8e-6 - $end) * 1e6}
}

puts "overload.test: synthetic records"

test recovery-known "recovery time of a known decay, to the sample" -body {
    set samples [burst 40e-6 140e-6 95e-6 900]
    set figures [overload::recovery $samples 40e-6 140e-6 0.01 25 50]
    list [expr {abs([dict get $figures recovery_us] - [expected 140e-6 95e-6]) < 1e-6}] \
        [format %.1f [dict get $figures reference_mv]] \
        [format %.3f [dict get $figures peak_out_v]]
} -result {1 2.0 0.500}

# A factor of two in the decay time doubles the recovery; this catches a band
# or unit slip
test recovery-scales "twice the decay time recovers about twice as late" -body {
    set short [dict get [overload::recovery [burst 40e-6 140e-6 50e-6 900] 40e-6 140e-6 0.01 25 50] recovery_us]
    set long [dict get [overload::recovery [burst 40e-6 140e-6 100e-6 900] 40e-6 140e-6 0.01 25 50] recovery_us]
    expr {abs($long / $short - 2.0) < 0.02}
} -result 1

# The band is on the magnitude, so a negative excursion recovers at the same time
test recovery-sign "a negative excursion recovers at the same time" -body {
    set up [dict get [overload::recovery [burst 40e-6 140e-6 95e-6 900 0.5] 40e-6 140e-6 0.01 25 50] recovery_us]
    set down [dict get [overload::recovery [burst 40e-6 140e-6 95e-6 900 -0.5] 40e-6 140e-6 0.01 25 50] recovery_us]
    expr {$up == $down}
} -result 1

test recovery-input "the input amplitude is read from vin" -body {
    set figures [overload::recovery [burst 40e-6 140e-6 95e-6 900] 40e-6 140e-6 0.01 25 50]
    expr {abs([dict get $figures input_vpp] - 0.05) < 0.002}
} -result 1

# The output rings before the input burst and is quiet after it
test recovery-swapped "an output disturbance ahead of the burst fails" -body {
    set samples [burst 40e-6 140e-6 95e-6 900]
    set edges [dict get $samples edge]
    set vod [dict get $samples vod]
    set swapped {}
    foreach edge $edges output $vod {
        if {$edge < 40e-6} {
            lappend swapped [expr {0.002 + 0.5 * exp(-$edge / 95e-6)}]
        } else {
            lappend swapped 0.002
        }
    }
    dict set samples vod $swapped
    overload::recovery $samples 40e-6 140e-6 0.01 25 50
} -returnCodes error -match glob -result "the output moves by *before the overload"

test recovery-swapped-times "an end ahead of the start fails" -body {
    overload::recovery [burst 40e-6 140e-6 95e-6 900] 140e-6 40e-6 0.01 25 50
} -returnCodes error -match glob -result "*ends at 40 us, before it starts*"

test recovery-never "a record that ends before the output recovers fails" -body {
    overload::recovery [burst 40e-6 140e-6 95e-6 400] 40e-6 140e-6 0.01 25 50
} -returnCodes error -match glob -result "*has not recovered*"

test recovery-no-baseline "a burst too early for a baseline fails" -body {
    overload::recovery [burst 10e-6 110e-6 95e-6 900] 10e-6 110e-6 0.01 25 50
} -returnCodes error -match glob -result "only 13 samples precede*"

test recovery-no-input "a record without the input burst fails" -body {
    set samples [burst 40e-6 140e-6 95e-6 900]
    dict set samples vin [lrepeat 900 0.0]
    overload::recovery $samples 40e-6 140e-6 0.01 25 50
} -returnCodes error -match glob -result "vin holds no overload*"

puts "overload.test: post script on bad records"

# Run the post script in a scratch run folder holding the given record
proc post {record} {
    global root env
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] overload_[pid]]
    file delete -force $folder
    file mkdir $folder
    if {$record ne ""} {
        file copy [file join $root tests cases $record] [file join $folder overload.dat]
    }
    set channel [open [file join $folder run.log] w]
    puts $channel "record_tstop = 7.5e-04\nburst_start = 5.14e-05\nburst_end = 1.514e-04"
    close $channel
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root benches overload_post.tcl] 2>@1} message]
    file delete -force $folder
    list $code $message
}

test post-missing "the post script fails on a missing record" -body {
    lassign [post ""] code message
    list $code [string match "*overload.dat is missing*" $message]
} -result {1 1}

test post-garbled "the post script fails on a garbled record" -body {
    lassign [post garbled.dat] code message
    list $code [string match "*overload_post.tcl: *" $message]
} -result {1 1}

test post-empty "the post script fails on an empty record" -body {
    lassign [post empty.dat] code message
    list $code [string match "*is empty*" $message]
} -result {1 1}

cleanupTests
