# Shared steps of the command benches (the model benches and ctrl_top)

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] modelparams.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval modelbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fs 1.25e6
    variable pi [expr {acos(-1.0)}]
}

# Print progress on stderr, so that stdout holds figures alone
proc modelbench::note {message} {
    puts stderr "[file tail $::argv0]: $message"
}

# Raise a failure that the benches report as their reason
proc modelbench::fail {message} {
    return -code error -errorcode {FIT FAILURE} $message
}

# Settings that signoff passes to a command
proc modelbench::environment {} {
    set settings {}
    foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST corner SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
        dict set settings $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file exists [dict get $settings $key]]} {
            fail "[dict get $settings $key] does not exist"
        }
    }
    file mkdir [dict get $settings dir]
    return $settings
}

# Read a whole text file
proc modelbench::slurp {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a deck: title, the corner's header, the cells, then the body
proc modelbench::write_deck {path title header netlist body} {
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts -nonewline $channel $body
    close $channel
}

# Run ngspice on a deck in its folder, with the kit's .spiceinit beside it
proc modelbench::ngspice {folder deck log} {
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel

    note "ngspice [file tail $deck] in $folder"
    set start [clock seconds]
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]
    note "ngspice [file tail $deck] took [expr {[clock seconds] - $start}] s"
    if {$status} {
        fail "ngspice on [file tail $deck] failed ($message), see $log"
    }

    # The exit status misses errors inside .control, so the log is read too.
    set text [slurp $log]
    foreach pattern {{(?i)^\s*error\y.*$} {(?i)^.*timestep too small.*$} {(?i)^.*simulation\(s\) aborted.*$}
                     {(?i)^.* failed!.*$} {(?i)^.*no simulations run.*$}} {
        if {[regexp -line -- $pattern $text line]} {
            fail "ngspice on [file tail $deck]: [string trim $line] (see $log)"
        }
    }
    return $text
}

# Capacitors between nets of both integrators in the corner's cell netlist
proc modelbench::extracted_couplings {netlist} {
    set names [subcircuits $netlist]
    foreach cell {integ1 integ2} {
        if {$cell ni $names} {
            fail "[file tail $netlist] holds no $cell, so the model has no summing-node capacitances"
        }
    }
    dict create \
        1 [modelparams::read_couplings $netlist integ1] \
        2 [modelparams::read_couplings $netlist integ2]
}

# Run the OTA curve deck at the corner, take the summing-node capacitances
# of both integrators from the extracted netlist, and write the model's
# parameter file with the values of every code
proc modelbench::block_parameters {settings} {
    variable root
    set folder [dict get $settings dir]
    set source [slurp [file join $root benches ota_curve.sp]]
    set body [join [lrange [split $source \n] 1 end] \n]
    set deck [file join $folder ota_curve.sp]
    write_deck $deck "OTA transfer curve, corner [dict get $settings corner]" \
        [dict get $settings header] [dict get $settings netlist] $body
    set log [file join $folder ota_curve.log]
    ngspice $folder $deck $log
    set curve [modelparams::read_curve [file join $folder curve.dat] $log]
    set cin [dict get $curve cin]

    # values of every code, the specified code's as the default
    set couplings [extracted_couplings [dict get $settings netlist]]
    set codes {}
    foreach code {0 1 2 3} {
        dict set codes $code [modelparams::code_values $code $cin $couplings]
    }
    set specified [dict get $codes $captable::specified]
    set params [file join $folder model.params]
    modelparams::write $params [dict get $settings corner] $specified $curve \
        [dict get $specified cp1] [dict get $specified cp2] $codes

    set table [modelparams::capacitors]
    note [format "curve: gain %.2f dB, swing +-%.3f V, OTA input %.1f fF" \
              [expr {20 * log10([dict get $curve gain])}] [dict get $curve swing] [expr {$cin * 1e15}]]
    note [format "extracted at code %d: Cp %.1f fF and %.1f fF, CB2 +%.3f fF, CF2 +%.2f fF, CF3 +%.2f fF, CF1 +%.2f fF, CB1 +%.2f fF" \
              $captable::specified [expr {[dict get $specified cp1] * 1e15}] [expr {[dict get $specified cp2] * 1e15}] \
              {*}[lmap key {cb2 cf2 cf3 cf1 cb1} {expr {([dict get $specified $key] - [dict get $table $key]) * 1e15}}]]
    return [dict create params $params curve $curve codes $codes \
                cp1 [dict get $specified cp1] cp2 [dict get $specified cp2] \
                cb2_extra [expr {[dict get $specified cb2] - [dict get $table cb2]}]]
}

# Compile the model and its testbench
proc modelbench::compile {folder} {
    variable root
    set vvp [file join $folder notch_model.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model notch_model.sv] \
                    [file join $root model notch_tb.sv] 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {![file exists $vvp]} {
        fail "iverilog wrote no $vvp"
    }
    return $vvp
}

# Run the model; options are the testbench's plusargs without the +
proc modelbench::simulate {vvp params out args} {
    set plusargs [list +params=$params +out=$out]
    foreach {name value} $args {
        lappend plusargs +$name=$value
    }
    file delete $out
    if {[catch {exec vvp -n $vvp {*}$plusargs 2>@1} message]} {
        fail "the model stopped: [lindex [split [string trim $message] \n] 0]"
    }
    if {[regexp -line {^(FATAL|ERROR).*$} $message line]} {
        fail "the model stopped: $line"
    }
    return [read_samples $out]
}

# Read the model's samples: n, time, u, vout and v1, one line a period
proc modelbench::read_samples {path} {
    set lines [split [string trim [slurp $path]] \n]
    set name [file tail $path]
    if {[lindex $lines 0] ne "n time u vout v1"} {
        fail "$name line 1: expected the header \"n time u vout v1\""
    }
    if {[llength $lines] < 2} {
        fail "$name holds no samples"
    }
    set samples [dict create edge {} vin {} vod {} v1 {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            fail "$name line $number: expected five fields, got [llength $fields]"
        }
        if {[lindex $fields 0] != $number - 2} {
            fail "$name line $number: sample [lindex $fields 0] is out of order"
        }
        foreach key {edge vin vod v1} field [lrange $fields 1 end] {
            dict lappend samples $key [fit::number $field "$name line $number"]
        }
    }
    set edges [dict get $samples edge]
    dict set samples period [expr {([lindex $edges end] - [lindex $edges 0]) / max([llength $edges] - 1, 1)}]
    dict set samples fs [expr {1.0 / [dict get $samples period]}]
    return $samples
}

# Impulse of the filter bench: 1 V for one period after 50 periods at zero,
# then 132 periods of tail at 1.25 MHz, the same time in pole time
# constants at another code
proc modelbench::impulse {vvp params out {code ""} args} {
    if {$code eq ""} {
        set code $captable::specified
    }
    set fs [modelparams::clock $code]
    set tail [expr {int(round(132 * $fs / 1.25e6))}]
    simulate $vvp $params $out stimulus impulse amplitude 1.0 at 50 periods [expr {51 + $tail}] \
        fsel $code period [expr {1e9 / $fs}] {*}$args
}

# Fit a model impulse as benches/filter_post.tcl fits the transistors, with
# the least tail and the notch of the code's filter deck
proc modelbench::fit_impulse {samples {code ""}} {
    if {$code eq ""} {
        set code $captable::specified
    }
    set fs [modelparams::clock $code]
    fit::impulse $samples [expr {int(round(120 * $fs / 1.25e6))}] 2 [expr {$fs / 5.0}]
}

# Ideal biquad of the capacitors with A infinite: the denominator of
# equation 14, C1 (C2 + CB2) + (CF2 CB1 - C1 (2 C2 + CB2)) z^-1 + C1 C2 z^-2,
# mapped to fp and Qp as sclinear::figures maps its poles
proc modelbench::ideal_figures {caps {fs 1.25e6}} {
    variable pi
    foreach key {c1 cb1 c2 cb2 cf2} {
        set $key [dict get $caps $key]
    }
    set a0 [expr {$c1 * ($c2 + $cb2)}]
    set b1 [expr {($cf2 * $cb1 - $c1 * (2.0 * $c2 + $cb2)) / $a0}]
    set b2 [expr {$c1 * $c2 / $a0}]
    set r [expr {sqrt($b2)}]
    set theta [expr {acos(-$b1 / (2.0 * $r))}]
    set fp [expr {$fs / (2.0 * $pi) * sqrt($theta ** 2 + log($r) ** 2)}]
    set qp [expr {-($pi * $fp / $fs) / log($r)}]
    return [dict create fp_khz [expr {$fp / 1e3}] qp $qp]
}

# Tone through the model: build-up, then one exact window
#
# The window holds the fewest whole periods of 20 kHz, two or more, that
# fill a whole number of samples (125 samples at 1.25 MHz).  The build-up
# lasts 40 resonance time constants (Qp/(pi fp), about 95 us) at every
# code, so the ringing at fp left in the window is far below any harmonic
# of interest.  Options are those of simulate; fsel picks the code.
proc modelbench::tone {vvp params out amplitude args} {
    set code [expr {[dict exists $args fsel] ? [dict get $args fsel] : $captable::specified}]
    set fs [modelparams::clock $code]
    dict set args fsel $code
    dict set args period [expr {1e9 / $fs}]
    set cycles 2
    while {abs($cycles * $fs / 20e3 - round($cycles * $fs / 20e3)) > 1e-6} {
        incr cycles
    }
    set window [expr {int(round($cycles * $fs / 20e3))}]
    set buildup [expr {int(round(4800 * $fs / 1.25e6))}]
    set samples [simulate $vvp $params $out stimulus tone frequency 20e3 amplitude $amplitude \
                     periods [expr {$buildup + $window}] {*}$args]
    set vod [lrange [dict get $samples vod] $buildup end]
    if {[llength $vod] != $window} {
        fail "the tone run holds [llength $vod] samples after the build-up, $window are needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$vod] / double($window)}]
    set vod [lmap value $vod {expr {$value - $mean}}]
    return [dict create \
        amplitude [spectrum::amplitude $vod $cycles] \
        hd3_dbc [spectrum::harmonic_dbc $vod $cycles 3] \
        hd2_dbc [spectrum::harmonic_dbc $vod $cycles 2] \
        peak [tcl::mathfunc::max {*}[lmap value $vod {expr {abs($value)}}]]]
}

# Tone at a given output amplitude: the input is set from the model's gain
# at 20 kHz, found with a tone 20 times smaller
proc modelbench::tone_at {vvp params folder output args} {
    set probe [expr {$output / 20.0}]
    set small [tone $vvp $params [file join $folder tone_small.txt] $probe {*}$args]
    set gain [expr {[dict get $small amplitude] / $probe}]
    if {$gain <= 0} {
        fail "the model passes no 20 kHz tone"
    }
    set input [expr {$output / $gain}]
    set result [tone $vvp $params [file join $folder tone.txt] $input {*}$args]
    dict set result input $input
    dict set result gain_20k $gain
    return $result
}

# Text of a deck with its includes in place, relative to each file's folder
proc modelbench::flatten {path {depth 0}} {
    if {$depth > 8} {
        fail "includes nest too deep at $path"
    }
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set target [file normalize [file join [file dirname $path] $name]]
            lappend lines "* from [file tail $target]" [flatten $target [expr {$depth + 1}]]
        } elseif {$depth > 0 && [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend lines $line
        }
    }
    join $lines \n
}

# Statements of a SPICE text: continuation lines joined, comments and
# blank lines dropped
proc modelbench::statements {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $lines] == 0} {
                fail "a continuation line opens the text"
            }
            lset lines end "[lindex $lines end] [string trim $rest]"
        } else {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Port list and body of every subcircuit among the statements, as two
# dictionaries keyed by the subcircuit's name in lower case
proc modelbench::subcircuit_texts {statements} {
    set ports {}
    set bodies {}
    set name ""
    foreach line $statements {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> subckt pins]} {
            set name [string tolower $subckt]
            dict set ports $name [regexp -all -inline {\S+} $pins]
            dict set bodies $name {}
        } elseif {[regexp -nocase {^\.ends\y} $line]} {
            set name ""
        } elseif {$name ne ""} {
            dict lappend bodies $name $line
        }
    }
    list $ports $bodies
}

# Names of the subcircuits in a netlist
proc modelbench::subcircuits {path} {
    set names {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [slurp $path]] {
        lappend names [string tolower $name]
    }
    return $names
}

# Drop the deck's own copies of the given subcircuits
proc modelbench::drop_subcircuits {text names} {
    set lines {}
    set skipping ""
    foreach line [split $text \n] {
        if {$skipping ne ""} {
            if {[regexp -nocase {^\s*\.ends\y} $line]} {
                lappend lines "* $skipping comes from the cell netlist"
                set skipping ""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [string tolower $name] in $names} {
            set skipping $name
            continue
        }
        lappend lines $line
    }
    if {$skipping ne ""} {
        fail "subcircuit $skipping has no .ends"
    }
    join $lines \n
}

# Run a whole-filter deck on the corner's cells and return its log text
proc modelbench::filter_deck {settings name} {
    variable root
    set folder [dict get $settings dir]
    set cosim [file join $root build cosim notch_ctrl.vvp]
    if {![file exists $cosim]} {
        fail "$cosim is missing, run make cosim"
    }
    set text [flatten [file join $root benches $name.sp]]
    set lines [split $text \n]
    set body [join [lrange $lines 1 end] \n]
    set body [drop_subcircuits $body [subcircuits [dict get $settings netlist]]]
    set body [string map [list {$ROOT} $root] $body]
    set deck [file join $folder $name.sp]
    write_deck $deck "[lindex $lines 0], corner [dict get $settings corner]" \
        [dict get $settings header] [dict get $settings netlist] $body\n
    set log [file join $folder $name.log]
    ngspice $folder $deck $log
    return $log
}
