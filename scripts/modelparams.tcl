# Parameters of the real-number model

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file normalize [info script]]] captable.tcl]

namespace eval modelparams {
    # Summing-node capacitance besides the OTA input: switch junctions, array
    # top-plate parasitics and wiring of one half.  It is an estimate, the
    # same as in scripts/idealset.tcl (0.5 pF in all, 0.45 pF of it the OTA).
    variable wiring 50e-15

    variable keys {c1 cf1 cb1 ch1 c2 cb2 cf2 cf3 ch2}
}

# Raise a failure that the benches report as their reason
proc modelparams::fail {message} {
    return -code error -errorcode {FIT FAILURE} $message
}

# Capacitors of both arrays in farads, from the capacitor table
proc modelparams::capacitors {} {
    set caps {}
    foreach side {1 2} {
        foreach {name value} $captable::caps($side) {
            dict set caps [string tolower $name] [expr {$value * $captable::unit($side)}]
        }
    }
    return $caps
}

# The same capacitors in the units of scripts/sclinear.tcl
proc modelparams::sclinear_set {caps} {
    set result {}
    foreach key {C1 CF1 CB1 Ch1} {
        dict set result $key [expr {[dict get $caps [string tolower $key]] / [dict get $caps cf1]}]
    }
    foreach key {C2 CB2 CF2 CF3 Ch2} {
        dict set result $key [expr {[dict get $caps [string tolower $key]] / [dict get $caps cb2]}]
    }
    return $result
}

# Read the transfer curve of one ota_curve run
#
# The record holds p2, vod and vid.  Each period's end of p2 gives one point,
# and the points of the sweep from the top step down to the bottom step form
# the curve.  Its input axis is shifted so that it crosses zero at zero, so
# that an offset of the OTA, which the integrators cancel, does not reach the
# model.  The loop's own offset after saturation (the bench's DC paths leak
# while vid is large) moves the points along the curve, not the curve.
proc modelparams::read_curve {record_path log_path} {
    set nsettle [fit::log_value $log_path curve_nsettle]
    set nstep [fit::log_value $log_path curve_nstep]
    set tstop [fit::log_value $log_path curve_tstop]
    set cin [fit::log_value $log_path cin_ota_ff]
    if {$nstep < 4 || $nstep != int($nstep) || $nsettle != int($nsettle)} {
        fail "curve_nstep $nstep or curve_nsettle $nsettle in [file tail $log_path] is not a usable count"
    }
    if {$cin <= 0 || $cin > 5000} {
        fail "cin_ota_ff = $cin in [file tail $log_path] is not an OTA input capacitance"
    }
    set nstep [expr {int($nstep)}]
    set nsettle [expr {int($nsettle)}]

    # sample at the end of each p2
    set record [fit::read_record $record_path]
    set samples [fit::sample $record]
    set period [dict get $samples period]
    fit::check_end $record $tstop $period
    if {abs($period - 800e-9) > 1e-9} {
        fail [format "p2 falls every %.4g ns, not every 800 ns" [expr {$period * 1e9}]]
    }
    set levels {}
    foreach edge [dict get $samples edge] vod [dict get $samples vod] vid [dict get $samples vin] {
        dict set levels [expr {int(floor($edge / $period)) - $nsettle}] [list $vid $vod]
    }

    # take the sweep down, from +nstep to -nstep
    set vid {}
    set vod {}
    for {set step [expr {$nstep}]} {$step <= 3 * $nstep} {incr step} {
        if {![dict exists $levels $step]} {
            fail "[file tail $record_path] has no end of p2 in period [expr {$step + $nsettle}]"
        }
        lassign [dict get $levels $step] x y
        lappend vid $x
        lappend vod $y
    }
    set vid [lreverse $vid]
    set vod [lreverse $vod]
    # check the shape
    foreach earlier [lrange $vid 0 end-1] later [lrange $vid 1 end] {
        if {$later <= $earlier} {
            fail [format "vid does not rise along the sweep (%.6g V after %.6g V)" $later $earlier]
        }
    }

    # find the zero crossing and the chord across it
    set cross -1
    for {set k 1} {$k < [llength $vod] - 2} {incr k} {
        if {[lindex $vod $k] <= 0 && [lindex $vod $k+1] > 0} {
            set cross $k
            break
        }
    }
    if {$cross < 0} {
        fail "vod does not cross zero inside the sweep"
    }
    lassign [lrange $vid $cross $cross+1] x0 x1
    lassign [lrange $vod $cross $cross+1] y0 y1
    set vid0 [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
    set gain [expr {($y1 - $y0) / ($x1 - $x0)}]
    if {$gain < 10} {
        fail [format "small-signal gain %.4g of the curve is not an OTA's" $gain]
    }
    set vid [lmap x $vid {expr {$x - $vid0}}]
    return [dict create vid $vid vod $vod gain $gain cin [expr {$cin * 1e-15}] \
                offset_vid $vid0 \
                swing [expr {min(-[lindex $vod 0], [lindex $vod end])}]]
}

# A straight-line OTA of gain A
proc modelparams::linear_curve {gain} {
    dict create vid [list -1.0 1.0] vod [list [expr {-$gain}] $gain] gain $gain
}

# Write the parameter file that model/notch_model.sv reads
proc modelparams::write {path corner caps curve cp1 cp2} {
    variable keys
    set channel [open $path w]
    puts $channel "# aboard-notch model parameters, written by scripts/modelparams.tcl"
    puts $channel "corner $corner"
    puts $channel [format "gain %.12g" [dict get $curve gain]]
    foreach key $keys {
        puts $channel [format "%s %.12g" $key [dict get $caps $key]]
    }
    puts $channel [format "cp1 %.12g" $cp1]
    puts $channel [format "cp2 %.12g" $cp2]
    foreach x [dict get $curve vid] y [dict get $curve vod] {
        puts $channel [format "curve %.12g %.12g" $x $y]
    }
    puts $channel "end"
    close $channel
}

# Read a parameter file back (the sweep rescales its curves)
proc modelparams::load {path} {
    if {![file exists $path]} {
        fail "parameter file $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result [dict create vid {} vod {}]
    set finished 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} continue
        set key [lindex $fields 0]
        switch -- $key {
            end {
                set finished 1
                break
            }
            corner {
                dict set result corner [lindex $fields 1]
            }
            curve {
                if {[llength $fields] != 3} {
                    fail "[file tail $path] line $number: expected curve VID VOD"
                }
                dict lappend result vid [fit::number [lindex $fields 1] "[file tail $path] line $number"]
                dict lappend result vod [fit::number [lindex $fields 2] "[file tail $path] line $number"]
            }
            default {
                if {[llength $fields] != 2} {
                    fail "[file tail $path] line $number: expected $key VALUE"
                }
                dict set result $key [fit::number [lindex $fields 1] "[file tail $path] line $number"]
            }
        }
    }
    if {!$finished} {
        fail "[file tail $path] has no end line"
    }
    return $result
}
