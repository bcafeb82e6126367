# Real-number model against the ideal biquad, and its finite-gain law

source [file join [file dirname [file normalize [info script]]] .. scripts modelbench.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts idealset.tcl]

# Return the ideal set and its summing-node estimate, in farads
proc ideal_set {caps} {
    set result {}
    foreach {name value} $idealset::caps {
        set unit [expr {$name in {C1 CF1 CB1 Ch1} ? [dict get $caps cf1] : [dict get $caps cb2]}]
        dict set result [string tolower $name] [expr {[fit::number $value "ideal $name"] * $unit}]
    }
    if {[dict size $result] != 9} {
        modelbench::fail "the ideal set holds [dict size $result] capacitors, not 9"
    }
    set cp1 [expr {[fit::number [dict get $idealset::cpar cpar1] cpar1] * [dict get $caps cf1]}]
    set cp2 [expr {[fit::number [dict get $idealset::cpar cpar2] cpar2] * [dict get $caps cb2]}]
    list $result $cp1 $cp2
}

# Run the model on a straight-line OTA and fit its impulse
proc linear_qp {vvp folder name caps gain cp1 cp2} {
    set params [file join $folder $name.params]
    modelparams::write $params none $caps [modelparams::linear_curve $gain] $cp1 $cp2
    set samples [modelbench::simulate $vvp $params [file join $folder $name.txt] \
                     stimulus impulse amplitude 1.0 at 50 periods 600]
    set figures [modelbench::fit_impulse $samples]
    modelbench::note [format "%s: A = %g, fp %.6f kHz, Qp %.6f" $name $gain \
                          [dict get $figures fp_khz] [dict get $figures qp]]
    return $figures
}

fit::main {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        modelbench::fail "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder
    set vvp [modelbench::compile $folder]

    # The summing-node capacitance is the estimate of the refinement
    # (0.5 pF on each integrator), because this bench has no corner and runs
    # no block deck.  With A very large it has no effect, and with Cp = 0 the
    # fall below reads about 82 instead of about 111.
    set caps [modelparams::capacitors]
    lassign [ideal_set $caps] ideal cp1 cp2

    # capacitor table, A very large
    set reference [modelbench::ideal_figures $caps]
    set large [linear_qp $vvp $folder large $caps 1e9 $cp1 $cp2]
    set fp_err [expr {100 * abs([dict get $large fp_khz] / [dict get $reference fp_khz] - 1)}]
    set qp_err [expr {100 * abs([dict get $large qp] / [dict get $reference qp] - 1)}]

    # ideal set at A = 100 and A = 1000
    set ideal_qp [dict get [modelbench::ideal_figures $ideal] qp]
    set errors {}
    foreach gain {100 1000} {
        set figures [linear_qp $vvp $folder ideal_$gain $ideal $gain $cp1 $cp2]
        lappend errors [expr {100 * ([dict get $figures qp] / $ideal_qp - 1)}]
    }
    lassign $errors err_100 err_1000
    if {$err_1000 == 0.0} {
        modelbench::fail "the Qp error at A = 1000 is exactly zero"
    }

    list \
        fp_err_pct $fp_err \
        qp_err_pct $qp_err \
        fp_ideal_khz [dict get $reference fp_khz] \
        qp_ideal [dict get $reference qp] \
        qp_err_100_pct $err_100 \
        qp_err_1000_pct $err_1000 \
        qp_err_fall [expr {$err_100 / $err_1000}]
}
