# Coupling of the CB2 plate nets to the summing nodes
#
# usage: tclsh scripts/layout_coupling.tcl build/extracted/integ2.spice
#
# Every unit of the array couples its own bottom plate to its top plate by
# the edge of its TopMetal1 (the same in every unit, so part of its value).
# CB2's coupling is judged by what it has beyond that, taken as the mean of
# CF2's units, and by its coupling to the other half's summing node.

source [file join [file dirname [file normalize [info script]]] captable.tcl]

namespace eval coupling {
    variable limit_ff 0.15
}

# SPICE value with an optional scale suffix, in farads
proc coupling::value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    set text [string tolower $text]
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)f?$} $text -> number suffix]} {
        if {$suffix eq ""} {return [expr {double($number)}]}
        return [expr {$number*$scale($suffix)}]
    }
    error "coupling: unreadable value '$text'"
}

# sum of the two-terminal capacitors between each pair of nets, in fF
proc coupling::read {file} {
    set f [open $file]
    set pairs [dict create]
    set count 0
    while {[gets $f line] >= 0} {
        if {![regexp -nocase {^c\S*\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            close $f
            error "coupling: short capacitor line '$line'"
        }
        lassign $fields name a b text
        set key [join [lsort [list $a $b]] |]
        if {![dict exists $pairs $key]} {dict set pairs $key 0.0}
        dict set pairs $key [expr {[dict get $pairs $key] + [value $text]*1e15}]
        incr count
    }
    close $f
    if {$count == 0} {error "coupling: no capacitors in $file"}
    return $pairs
}

proc coupling::between {pairs a b} {
    set key [join [lsort [list $a $b]] |]
    if {[dict exists $pairs $key]} {return [dict get $pairs $key]}
    return 0.0
}

# figures of one extracted netlist; the units of CF2 come from the table
proc coupling::figures {pairs} {
    set cf2 [dict get $captable::caps(2) CF2]
    set unit_p [expr {[between $pairs cf2p gp]/$cf2}]
    set unit_n [expr {[between $pairs cf2n gn]/$cf2}]
    if {$unit_p <= 0 || $unit_n <= 0} {
        error "coupling: no CF2 plate coupling found, so there is no unit reference"
    }
    set result [dict create]
    dict set result cb2p_gp [between $pairs cb2p gp]
    dict set result cb2n_gn [between $pairs cb2n gn]
    dict set result cb2p_gn [between $pairs cb2p gn]
    dict set result cb2n_gp [between $pairs cb2n gp]
    dict set result unit_p $unit_p
    dict set result unit_n $unit_n
    dict set result excess_p [expr {[dict get $result cb2p_gp] - $unit_p}]
    dict set result excess_n [expr {[dict get $result cb2n_gn] - $unit_n}]
    foreach node {gp gn} {
        set total 0.0
        dict for {key c} $pairs {
            if {$node in [split $key |]} {set total [expr {$total + $c}]}
        }
        dict set result total_$node $total
    }
    return $result
}

# the figures that DR11 bounds
proc coupling::worst {result} {
    set worst 0.0
    foreach key {excess_p excess_n cb2p_gn cb2n_gp} {
        set worst [expr {max($worst, abs([dict get $result $key]))}]
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/layout_coupling.tcl EXTRACTED.spice"
        exit 2
    }
    set file [lindex $argv 0]
    puts "coupling: reading $file"
    if {[catch {coupling::figures [coupling::read $file]} result]} {
        puts stderr $result
        exit 1
    }
    foreach {key text} {
        cb2p_gp "cb2p to gp" cb2n_gn "cb2n to gn" cb2p_gn "cb2p to gn" cb2n_gp "cb2n to gp"
        unit_p "unit plate edge, half p (CF2 mean)" unit_n "unit plate edge, half n (CF2 mean)"
        excess_p "cb2p to gp beyond a unit" excess_n "cb2n to gn beyond a unit"
        total_gp "all wiring capacitance on gp" total_gn "all wiring capacitance on gn"
    } {
        puts [format "coupling: %-38s %8.3f fF" $text [dict get $result $key]]
    }
    set worst [coupling::worst $result]
    if {$worst > $coupling::limit_ff} {
        puts [format "coupling: FAIL, %.3f fF is above %.2f fF" $worst $coupling::limit_ff]
        exit 1
    }
    puts [format "coupling: pass, worst %.3f fF of %.2f fF" $worst $coupling::limit_ff]
}
