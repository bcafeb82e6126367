# Capacitor table in cells of each array
# Values from scripts/refine.tcl at OTA gains of 55.4 dB to 58.2 dB
# (the ota bench at four corners).  Integrator 1 is scaled so that CF1
# is 1 pF (four 250 fF cells); integrator 2 counts 50 fF cells with CB2
# one cell.

namespace eval captable {
    variable unit
    variable caps
    set unit(1) 250e-15
    set unit(2) 50e-15
    set caps(1) {C1 8.0576 CF1 4 CB1 4 Ch1 12}
    set caps(2) {C2 58.9176 CB2 1 CF2 29.8841 CF3 10.6652 Ch2 30}
}

# Split a value in units into whole cells and one fractional cell with the
# unit's perimeter-to-area ratio (value v = n + f, a cell of 1 + f units).
# Returns the whole count and the fractional cell's width and length in
# um, or only the count where the value is whole.
proc captable::split {name value side} {
    set whole [expr {int(floor($value + 1e-9))}]
    set frac [expr {$value - $whole}]
    if {$frac > 0.005} {
        set f [expr {1.0 + $frac}]
        set root [expr {sqrt($f*$f - $f)}]
        return [list [expr {$whole - 1}] [expr {$side*($f + $root)}] [expr {$side*($f - $root)}]]
    }
    if {$frac > 1e-9} {
        error "$name = $value leaves a sliver of $frac units"
    }
    return [list $whole]
}
