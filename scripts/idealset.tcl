# Ideal capacitor set

namespace eval idealset {
    # A infinite, for the Martin-Sedra type-I design of the reference with
    # the hold capacitors of this design, in units of CF1 (integrator 1)
    # and CB2 (integrator 2)
    variable caps {C1 2.027 CF1 1 CB1 1 Ch1 3 C2 59.207 CB2 1 CF2 29.945 CF3 10.687 Ch2 30}

    # summing-node capacitance in the same units: OTA input pair (about
    # 0.45 pF), switch junctions and plate wiring (estimates)
    variable cpar {cpar1 0.5 cpar2 10.0}
}
