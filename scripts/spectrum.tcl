# Exact-window spectrum of sampled tones

package require Tcl 8.6

namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]
}

# Raise a failure that the benches report as their reason
proc spectrum::fail {message} {
    return -code error -errorcode {FIT FAILURE} $message
}

# Peak amplitude of DFT bin k of a window (a sine of amplitude a in an
# exact window reads a)
proc spectrum::amplitude {values bin} {
    variable pi
    set count [llength $values]
    if {$count < 4} {
        fail "a window of $count samples is too short"
    }
    if {$bin < 1 || 2 * $bin >= $count || $bin != int($bin)} {
        fail "bin $bin lies outside 1 to [expr {($count - 1) / 2}] of a $count-sample window"
    }
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $values {
        set angle [expr {2.0 * $pi * $bin * $n / $count}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr n
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Harmonic of a given order in dB relative to the fundamental, where the
# window holds exactly `cycles` periods of the fundamental
proc spectrum::harmonic_dbc {values cycles order} {
    set fundamental [amplitude $values $cycles]
    set largest [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    if {$fundamental <= 1e-6 * $largest || $fundamental == 0.0} {
        fail "the window holds no fundamental in bin $cycles"
    }
    set harmonic [amplitude $values [expr {$order * $cycles}]]
    if {$harmonic == 0.0} {
        fail "harmonic $order is exactly zero, so its level is unbounded"
    }
    return [expr {20.0 * log10($harmonic / $fundamental)}]
}
