# Finger merge tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts merge_fingers.tcl]

set netlist {* test cell
.subckt cell a b g vdd vss
X1 a g b vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=10u l=3u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=4p pd=7u as=8p ps=11u w=10u l=3u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=5u l=3u
X4 a vdd b vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=10u l=3u
X5 a g vdd vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=10u l=0.5u
X6 vdd g a vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=10u l=0.5u
X7 a b cap_cmim l=5.77u w=5.77u
Cw0 a g 1.5e-16
.ends cell
}

proc merged_lines {text} {
    lassign [merge::text $text] merged before after
    list [lsearch -all -inline -regexp [split $merged "\n"] {^X}] $before $after
}

test merge-pair "two fingers in either orientation become one of ng=2" -body {
    lassign [merged_lines $netlist] lines
    lsearch -inline -regexp $lines {^X1 }
} -result {X1 a g b vss sg13_lv_nmos w=20u l=3u ng=2 ad=9p as=6p pd=14u ps=12u pre_layout=0}

test merge-count "fingers of another width or gate stay apart" -body {
    lassign [merged_lines $netlist] lines before after
    list $before $after [llength $lines]
} -result {6 4 5}

test merge-others "capacitors and other lines pass unchanged" -body {
    lassign [merge::text $netlist] merged
    list [regexp {X7 a b cap_cmim l=5.77u w=5.77u} $merged] [regexp {Cw0 a g 1.5e-16} $merged] \
        [regexp {\.ends cell} $merged]
} -result {1 1 1}

test merge-pmos "a PMOS pair with swapped source and drain merges" -body {
    lassign [merged_lines $netlist] lines
    lsearch -inline -regexp $lines {^X5 }
} -result {X5 a g vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=2p as=2p pd=6u ps=6u}

test missing-file "a missing netlist fails" -body {
    merge::main [list [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {merge_fingers: cannot read *}

test garbled-value "an unparsed width fails" -body {
    merge::text ".subckt c a b\nX1 a g b 0 sg13_lv_nmos w=ten l=1u\n.ends\n"
} -returnCodes error -result {merge_fingers: unparsed value 'ten' in X1}

test no-transistor "a netlist without transistors fails" -body {
    merge::text ".subckt c a b\nC1 a b 1f\n.ends\n"
} -returnCodes error -result {merge_fingers: no transistor found}

test open-subckt "a netlist that ends inside a subcircuit fails" -body {
    merge::text ".subckt c a b\nX1 a g b 0 sg13_lv_nmos w=1u l=1u\n"
} -returnCodes error -result {merge_fingers: netlist ends inside a subcircuit}

cleanupTests
