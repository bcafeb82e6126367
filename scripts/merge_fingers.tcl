#!/usr/bin/env tclsh
# Finger merge of an extracted netlist

# Magic extracts every gate finger as a transistor of its own, so a device
# drawn as 16 fingers costs 16 model evaluations.  Fingers in parallel (same
# gate, bulk, model, width and length, and the same pair of source and drain
# nets in either order) are written as one transistor with ng fingers, as
# the schematic has it.  Junction areas and perimeters are summed on the
# side of the first finger's drain.

namespace eval merge {}

proc merge::fail {message} {
    error "merge_fingers: $message"
}

proc merge::value {text where} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> number unit] || ![string is double -strict $number]} {
        fail "unparsed value '$text' in $where"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    if {![dict exists $scale $unit]} {
        fail "unknown unit in '$text' in $where"
    }
    expr {$number * [dict get $scale $unit]}
}

# Read a transistor line: name, drain, gate, source, bulk, model, parameters
proc merge::transistor {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        fail "short transistor line '$line'"
    }
    lassign $words name drain gate source bulk model
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key text]} {
            fail "unparsed parameter '$word' in '$line'"
        }
        dict set parameters $key $text
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "no $key in '$line'"
        }
    }
    list $name $drain $gate $source $bulk $model $parameters
}

proc merge::is_transistor {line} {
    regexp {^[Xx]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_(lv|hv)_(nmos|pmos)\s} $line
}

# Merge the parallel fingers of every subcircuit of a netlist text
proc merge::text {text} {
    set output {}
    set groups [dict create]
    set order {}
    set inside 0
    set before 0
    set after 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            set groups [dict create]
            set order {}
            lappend output $line
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {!$inside} {
                fail ".ends without .subckt"
            }
            foreach key $order {
                lappend output [join_group [dict get $groups $key]]
                incr after
            }
            set inside 0
            lappend output $line
            continue
        }
        if {$inside && [is_transistor $line]} {
            lassign [transistor $line] name drain gate source bulk model parameters
            set pair [lsort [list $drain $source]]
            set key [list $model $gate $bulk $pair [dict get $parameters l] [value [dict get $parameters w] $name]]
            if {![dict exists $groups $key]} {
                lappend order $key
            }
            dict lappend groups $key [list $name $drain $gate $source $bulk $model $parameters]
            incr before
            continue
        }
        lappend output $line
    }
    if {$inside} {
        fail "netlist ends inside a subcircuit"
    }
    if {$before == 0} {
        fail "no transistor found"
    }
    list [join $output "\n"] $before $after
}

# Write one transistor for a group of parallel fingers
proc merge::join_group {fingers} {
    lassign [lindex $fingers 0] name drain gate source bulk model parameters
    set count 0
    set width 0.0
    foreach side {ad as pd ps} {
        set sum($side) 0.0
    }
    foreach finger $fingers {
        lassign $finger fname fdrain - fsource - - fparameters
        set fingers_here 1
        if {[dict exists $fparameters ng]} {
            set fingers_here [dict get $fparameters ng]
        }
        incr count $fingers_here
        set width [expr {$width + [value [dict get $fparameters w] $fname]}]
        set flip [expr {$fdrain ne $drain}]
        foreach {key mirror} {ad as as ad pd ps ps pd} {
            set target [expr {$flip ? $mirror : $key}]
            if {[dict exists $fparameters $key]} {
                set sum($target) [expr {$sum($target) + [value [dict get $fparameters $key] $fname]}]
            }
        }
    }
    set words [list $name $drain $gate $source $bulk $model]
    lappend words [format "w=%.6gu" [expr {$width * 1e6}]] "l=[dict get $parameters l]" "ng=$count"
    foreach key {ad as} {
        lappend words [format "%s=%.6gp" $key [expr {$sum($key) * 1e12}]]
    }
    foreach key {pd ps} {
        lappend words [format "%s=%.6gu" $key [expr {$sum($key) * 1e6}]]
    }
    dict for {key text} $parameters {
        if {$key ni {w l ng ad as pd ps}} {
            lappend words "$key=$text"
        }
    }
    join $words " "
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: merge_fingers.tcl EXTRACTED OUTPUT"
    }
    lassign $arguments input output
    if {![file readable $input]} {
        fail "cannot read $input"
    }
    puts "merge_fingers: reading $input"
    set channel [open $input r]
    set text [read $channel]
    close $channel
    lassign [text $text] merged before after
    set channel [open $output w]
    puts $channel "* Generated by scripts/merge_fingers.tcl from $input: parallel fingers merged"
    puts $channel $merged
    close $channel
    puts "merge_fingers: $before transistors written as $after, to $output"
}

if {[info script] eq $::argv0} {
    if {[catch {merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
