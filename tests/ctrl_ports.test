# Ports of the gate-level notch_ctrl against the synthesised subcircuit
#
# The whole-filter decks join the top level's control instance to the
# gate-level subcircuit of benches/ctrl_gates.inc, so that subcircuit must
# take the ports of the synthesised one, name for name and in its order.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]

# port list of one subcircuit, continuation lines joined
proc ports {path cell} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "no subcircuit $cell in $path"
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
} -returnCodes error -match glob -result {no netlist at *}

cleanupTests
