# The top level's control instance on the synthesised notch_ctrl, at each fsel code
#
# The deck is written from spice/notch.spice as it stands: the instance of
# notch_ctrl, the kit cells and every resistor and capacitor on the nets
# between the logic and the integrators' bank pins, each line as the top
# level writes it.  The instance is joined to build/synth/notch_ctrl.spice,
# the synthesised netlist as v2spice.tcl writes it, on the kit's transistor
# cells.  The pins clk, en, fsel0 and fsel1 are driven by their names in
# the top level's port list.  The overload detector is not in the deck, so
# the nets that the top level joins to notch_ctrl's ovl_p and ovl_n are
# held low.  en rises once for each code, with fsel changed while en is
# low, and the bank lines are read at the nets that the top level joins
# to each integrator's bank0 to bank2n pins, against the thermometer of
# the README's timing section: bank k high when the code is at least
# k + 1, bank kn its complement.

source [file join [file dirname [file normalize [info script]]] .. scripts modelbench.tcl]

namespace eval ctrl_top {
    # A clock of 20 MHz: the levels of the bank lines depend on the edges
    # that take a code, not on the clock's rate, and the step below sets
    # the cost, which grows with the simulated time (330 s of one thread at
    # tt for 32.5 periods of 50 ns).  The routed
    # logic's worst half-period path takes about 2 ns at the slow Liberty
    # corner (the flow bench: 398.0 ns of slack in 400 ns).
    variable tclk 50e-9
    # each code's window: fsel set while en is low, en up from 3.2 periods
    # (three rising edges with the new fsel before it), the code taken at
    # the edge of 4.5 periods, the lines read at 5.4 periods
    variable window 6
    variable en_up 3.2
    variable read_at 5.4
    variable en_down 5.7
    # a line is at a level within a tenth of vdd of it
    variable margin 0.1
    # the largest step, at which the kit's flip-flops on transistors count
    # as their gate-level models do (doc/design_notes.rst)
    variable tmax 0.2e-9
}

# Net that an instance joins to a named port of its subcircuit
proc ctrl_top::net_of {element ports port} {
    set index [lsearch -exact $ports $port]
    if {$index < 0} {
        modelbench::fail "[dict get $element name] has no port $port"
    }
    lindex [dict get $element nodes] $index
}

# Elements of a subcircuit body: name, kind, nodes and subcircuit
proc ctrl_top::elements {body} {
    set elements {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set kind [string tolower [string index $name 0]]
        switch -- $kind {
            x {
                set subckt [string tolower [lindex $words end]]
                set nodes [lrange $words 1 end-1]
            }
            r - c {
                set subckt ""
                set nodes [lrange $words 1 2]
            }
            default {
                modelbench::fail "element $name of the top level is neither an instance, a resistor nor a capacitor"
            }
        }
        lappend elements [dict create name $name kind $kind nodes $nodes subckt $subckt line $line]
    }
    return $elements
}

# Level of each code's bank lines: code 0 to 3, bank0 to bank2n
proc ctrl_top::expected {code line} {
    regexp {^bank(\d)(n?)$} $line -> bit complement
    set high [expr {$code >= $bit + 1}]
    expr {$complement eq "" ? $high : !$high}
}

fit::main {
    set settings [modelbench::environment]
    set folder [dict get $settings dir]
    set root $modelbench::root

    # the top level, its subcircuits and the synthesised logic
    set top [file join $root spice notch.spice]
    lassign [modelbench::subcircuit_texts [modelbench::statements [modelbench::flatten $top]]] ports bodies
    if {![dict exists $ports notch]} {
        modelbench::fail "$top defines no subcircuit notch"
    }
    set synth [file join $root build synth notch_ctrl.spice]
    lassign [modelbench::subcircuit_texts [modelbench::statements [modelbench::slurp $synth]]] logic_ports -
    if {![dict exists $logic_ports notch_ctrl]} {
        modelbench::fail "$synth defines no subcircuit notch_ctrl; run make synth"
    }
    set logic [dict get $logic_ports notch_ctrl]
    modelbench::note "synthesised ports: $logic"

    # the control instance, the integrators and the kit cells
    set elements [ctrl_top::elements [dict get $bodies notch]]
    set controls {}
    set integrators {}
    set bank_lines {bank0 bank1 bank2 bank0n bank1n bank2n}
    foreach element $elements {
        set subckt [dict get $element subckt]
        if {$subckt eq "notch_ctrl"} {
            lappend controls $element
        } elseif {$subckt ne "" && [dict exists $ports $subckt]} {
            set pins [dict get $ports $subckt]
            if {[lsearch -exact $pins bank0] >= 0} {
                lappend integrators $element
            }
        }
    }
    if {[llength $controls] != 1} {
        modelbench::fail "the top level has [llength $controls] instances of notch_ctrl, not one"
    }
    set control [lindex $controls 0]
    if {[llength [dict get $control nodes]] != [llength $logic]} {
        modelbench::fail "the top level joins [llength [dict get $control nodes]] nets to notch_ctrl, whose synthesised netlist has [llength $logic] ports"
    }
    modelbench::note "top level: [dict get $control line]"
    if {[llength $integrators] == 0} {
        modelbench::fail "no instance in the top level has bank pins"
    }

    # nets read: each integrator's bank pins
    set reads {}
    foreach element $integrators {
        set pins [dict get $ports [dict get $element subckt]]
        foreach line $bank_lines {
            dict set reads [dict get $element name] $line [ctrl_top::net_of $element $pins $line]
        }
    }

    # nets of the path: those of the logic, then through resistors to the
    # integrators' bank nets; supplies do not extend it
    set supplies {vdd vss}
    set path [lmap node [dict get $control nodes] {expr {$node in $supplies ? [continue] : $node}}]
    set grown 1
    while {$grown} {
        set grown 0
        foreach element $elements {
            if {[dict get $element kind] ne "r"} continue
            lassign [dict get $element nodes] a b
            foreach {from to} [list $a $b $b $a] {
                if {$from in $path && $to ni $path && $to ni $supplies} {
                    lappend path $to
                    set grown 1
                }
            }
        }
    }
    foreach integrator [dict keys $reads] {
        foreach line $bank_lines {
            set net [dict get $reads $integrator $line]
            if {$net ni $path} {
                modelbench::fail "$integrator's $line pin is on $net, which no resistor joins to notch_ctrl"
            }
        }
    }

    # kept lines: the logic, the kit cells and the resistors and capacitors
    # on the path
    set kept {}
    foreach element $elements {
        set keep 0
        switch -- [dict get $element kind] {
            x {
                set keep [expr {$element eq $control || [string match sg13g2_* [dict get $element subckt]]}]
            }
            default {
                foreach node [dict get $element nodes] {
                    if {$node in $path} { set keep 1 }
                }
            }
        }
        if {$keep} {
            lappend kept [dict get $element line]
        }
    }

    # pins driven by name
    set pins [dict get $ports notch]
    foreach pin {clk en fsel0 fsel1 vdd vss} {
        if {$pin ni $pins} {
            modelbench::fail "the top level has no pin $pin"
        }
    }
    set ovl_p [ctrl_top::net_of $control $logic ovl_p]
    set ovl_n [ctrl_top::net_of $control $logic ovl_n]

    # the kit's cells, less those that the cell netlist brings
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set cells [modelbench::drop_subcircuits [modelbench::slurp $library] \
                   [modelbench::subcircuits [dict get $settings netlist]]]
    set cell_file [file join $folder kit_cells.spice]
    set channel [open $cell_file w]
    puts $channel "* the kit's cells, without those of the corner's cell netlist (benches/ctrl_top.tcl)"
    puts -nonewline $channel $cells
    close $channel

    # sources: each code's window, fsel set while en is low
    set tclk $ctrl_top::tclk
    set w [expr {$ctrl_top::window * $tclk}]
    set ramp 200e-9
    set tclkon [expr {$ramp + 2 * $tclk}]
    set t0 [expr {$tclkon + 2.5 * $tclk}]
    set tstop [expr {$t0 + 4 * $w}]
    set en_points [list 0 0]
    set fsel_points {0 {0 0} 1 {0 0}}
    set reads_at {}
    foreach code {0 1 2 3} {
        set start [expr {$t0 + $code * $w}]
        set up [expr {$start + $ctrl_top::en_up * $tclk}]
        set down [expr {$start + $ctrl_top::en_down * $tclk}]
        lappend en_points $up 0 [expr {$up + 2e-9}] {{vdd}} $down {{vdd}} [expr {$down + 2e-9}] 0
        foreach bit {0 1} {
            set points [dict get $fsel_points $bit]
            lappend points $start [lindex $points end] [expr {$start + 2e-9}] \
                [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
            dict set fsel_points $bit $points
        }
        lappend reads_at $code [expr {$start + $ctrl_top::read_at * $tclk}]
    }

    set nets {}
    dict for {integrator lines} $reads {
        dict for {line net} $lines {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set measures {}
    foreach {code time} $reads_at {
        foreach net $nets {
            lappend measures "meas tran level_${code}_$net find v($net) at=[format %.6g $time]"
        }
    }

    set body [join [list \
        "* ngspice's own integration and tolerances in place of the configuration's" \
        "* gear at reltol 1e-4: the kit's cells on transistors alone ran to the end" \
        "* with these and stopped with gear or looser tolerances (doc/design_notes.rst)" \
        ".option method=trap reltol=1e-3 vntol=1e-6 abstol=1e-12 chgtol=1e-14" \
        ".include $cell_file" \
        ".include $synth" \
        "" \
        "* from the subcircuit notch of spice/notch.spice" \
        {*}$kept \
        "" \
        "* pins" \
        "vsupply vdd 0 pwl(0 0 [format %.6g $ramp] {vdd})" \
        "vground vss 0 0" \
        "vclk clks 0 pulse(0 {vdd} [format %.6g $tclkon] 1n 1n [format %.6g [expr {$tclk / 2 - 1e-9}]] [format %.6g $tclk])" \
        "rclk clks clk 100" \
        "ven ens 0 pwl([join $en_points { }])" \
        "ren ens en 100" \
        "vfsel0 fsel0 0 pwl([join [dict get $fsel_points 0] { }])" \
        "vfsel1 fsel1 0 pwl([join [dict get $fsel_points 1] { }])" \
        "* the overload detector's outputs, which the deck leaves out" \
        "vovl_p $ovl_p 0 0" \
        "vovl_n $ovl_n 0 0" \
        "" \
        ".save [join [lmap net $nets {format v(%s) $net}] { }]" \
        ".tran 0.1n [format %.6g $tstop] 0 [format %.6g $ctrl_top::tmax]" \
        ".control" \
        "set norefvalue" \
        "run" \
        {*}$measures \
        ".endc" \
        ".end"] \n]
    set deck [file join $folder ctrl_top.sp]
    modelbench::write_deck $deck "ctrl_top: the top level's control instance on the synthesised notch_ctrl, corner [dict get $settings corner]" \
        [dict get $settings header] [dict get $settings netlist] $body\n
    set text [modelbench::ngspice $folder $deck [file join $folder ctrl_top.log]]

    # each line against the thermometer
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        modelbench::fail "SIGNOFF_VDD is not set to the corner's supply"
    }
    set vdd $::env(SIGNOFF_VDD)
    set errors 0
    set figures {}
    foreach {code -} $reads_at {
        set wrong 0
        set report {}
        dict for {integrator lines} $reads {
            set levels ""
            foreach line $bank_lines {
                set net [dict get $lines $line]
                if {![regexp -line -nocase "^\\s*level_${code}_$net\\s*=\\s*(\\S+)" $text -> value]
                        || ![string is double -strict $value]} {
                    modelbench::fail "no level of $net at code $code in the log"
                }
                set want [ctrl_top::expected $code $line]
                set target [expr {$want ? $vdd : 0.0}]
                set at_level [expr {abs($value - $target) <= $ctrl_top::margin * $vdd}]
                if {!$at_level} { incr wrong }
                append levels [expr {$value > $vdd / 2 ? 1 : 0}]
            }
            lappend report "$integrator bank0..bank2n $levels"
        }
        set thermometer ""
        foreach line $bank_lines { append thermometer [ctrl_top::expected $code $line] }
        modelbench::note "code $code: [join $report {, }], thermometer $thermometer, $wrong off their level"
        incr errors $wrong
        lappend figures bank_errors_code$code $wrong
    }
    list {*}$figures bank_errors $errors
}
