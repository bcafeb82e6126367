# Ports of the gate-level notch_ctrl against the synthesised subcircuit
#
# The whole-filter decks join the top level's control instance to the
# gate-level subcircuit of benches/ctrl_gates.inc, so that subcircuit must
# take the ports of the synthesised one, name for name and in its order.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts modelbench.tcl]

# port list of one subcircuit, through the reader of the ctrl_top bench
proc ports {path cell} {
    lassign [modelbench::subcircuit_texts [modelbench::statements [modelbench::slurp $path]]] lists -
    if {![dict exists $lists $cell]} {
        error "no subcircuit $cell in $path"
    }
    dict get $lists $cell
}

test gate_level_ports {the gate-level notch_ctrl has the synthesised ports in their order} -body {
    set synthesised [ports [file join $root build synth notch_ctrl.spice] notch_ctrl]
    set gates [ports [file join $root benches ctrl_gates.inc] notch_ctrl]
    expr {$gates eq $synthesised ? "equal" : "gate level: $gates; synthesised: $synthesised"}
} -result equal

test synthesised_bits {the synthesised ports name each bit of fsel, bank and bank_n} -body {
    set synthesised [ports [file join $root build synth notch_ctrl.spice] notch_ctrl]
    set missing {}
    foreach port {fsel_0 fsel_1 bank_0 bank_1 bank_2 bank_n_0 bank_n_1 bank_n_2} {
        if {$port ni $synthesised} {
            lappend missing $port
        }
    }
    set missing
} -result {}

test missing_netlist {a missing netlist is an error, not an empty port list} -body {
    ports [file join $root build synth no_such_netlist.spice] notch_ctrl
} -returnCodes error -match glob -result {*no_such_netlist.spice is missing}

test reader_joins_lines {the reader joins continuation lines and drops comments and other subcircuits' lines} -body {
    set text ".subckt a p q\n* a comment\n+ r\nx1 p q\n+ r b\n.ends a\n.subckt b s\n.ends\n"
    lassign [modelbench::subcircuit_texts [modelbench::statements $text]] lists bodies
    list [dict get $lists a] [dict get $bodies a] [dict get $lists b] [dict get $bodies b]
} -result {{p q r} {{x1 p q r b}} s {}}

test reader_leading_continuation {a continuation line with no statement before it is an error} -body {
    modelbench::statements "+ p q\n"
} -returnCodes error -result {a continuation line opens the text}

cleanupTests
