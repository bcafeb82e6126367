# CB2 coupling tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts layout_coupling.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] coupling_test_[pid]]
file mkdir $scratch

# Write an extracted netlist with CF2 at 0.5 fF a unit and the given CB2 lines
proc netlist {name lines} {
    set cf2 [dict get $captable::caps(2) CF2]
    set path [file join $::scratch $name.spice]
    set f [open $path w]
    puts $f "* integ2, extracted by Magic"
    puts $f ".subckt integ2 gp gn vss"
    puts $f [format "Cw0 cf2p gp %.6ge-15" [expr {0.5*$cf2}]]
    puts $f [format "Cw1 gn cf2n %.6gf" [expr {0.5*$cf2}]]
    foreach line $lines {puts $f $line}
    puts $f ".ends"
    close $f
    return $path
}

test excess-known {CB2 beyond a unit and across the halves} -body {
    set r [coupling::figures [coupling::read [netlist known {
        "Cw2 cb2p gp 0.62f" "Cw3 gn cb2n 0.55e-15" "Cw4 cb2p gn 0.03f" "Cw5 cb2n gp 0.04f"}]]]
    format "%.3f %.3f %.3f %.3f" [dict get $r excess_p] [dict get $r excess_n] \
        [dict get $r cb2n_gp] [coupling::worst $r]
} -result {0.120 0.050 0.040 0.120}

test excess-sums {parallel lines of one pair add up} -body {
    set r [coupling::figures [coupling::read [netlist sums {
        "Cw2 cb2p gp 0.3f" "Cw3 gp cb2p 0.3f"}]]]
    format "%.3f" [dict get $r cb2p_gp]
} -result {0.600}

test worst-doubled {a doubled excess is above the limit} -body {
    set r [coupling::figures [coupling::read [netlist doubled {"Cw2 cb2p gp 0.8f"}]]]
    expr {[coupling::worst $r] > $coupling::limit_ff}
} -result 1

test no-file {a missing netlist fails} -body {
    coupling::read [file join $scratch none.spice]
} -returnCodes error -match glob -result {couldn't open*}

test garbled {an unreadable value fails} -body {
    coupling::read [netlist garbled {"Cw2 cb2p gp lots"}]
} -returnCodes error -match glob -result {coupling: unreadable value*}

test no-reference {a netlist without CF2's coupling has no unit reference} -body {
    set path [file join $scratch bare.spice]
    set f [open $path w]
    puts $f "Cw0 cb2p gp 0.5f"
    close $f
    coupling::figures [coupling::read $path]
} -returnCodes error -match glob -result {coupling: no CF2 plate coupling*}

file delete -force $scratch
cleanupTests
