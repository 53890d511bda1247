# cap_mim_m3_1 model

namespace eval outlay::capacitor {
    variable area {typ 2.0e-15 high 2.23e-15 low 1.78e-15}
    variable grow {typ 0.15 high 0.245 low 0.055}
    variable poly_scale {typ 1.0 high 1.19 low 0.81}
    variable least_side 1.0
}

# Return the capacitance in farad of a w x l um cap_mim_m3_1 at a cap
# corner. The card widens each side by sw_cap_mim_dw before the area term.
proc outlay::capacitor::mim {w l {corner typ}} {
    variable area
    variable grow
    variable least_side
    check_corner $corner
    foreach side [list $w $l] {
        if {![string is double -strict $side] || $side < $least_side} {
            error "capacitor: side '$side' um is not a cap_mim_m3_1 side\
                (at least $least_side um, capm.1)"
        }
    }
    set dw [dict get $grow $corner]
    return [expr {[dict get $area $corner] * ($w + $dw) * ($l + $dw)}]
}

# Return the side in um of the square cap_mim_m3_1 of a capacitance at
# the typical corner, rounded up to the 0.01 um grid
proc outlay::capacitor::square {farad} {
    variable area
    variable grow
    variable least_side
    if {![string is double -strict $farad] || $farad <= 0} {
        error "capacitor: '$farad' is not a capacitance"
    }
    set side [expr {sqrt($farad / [dict get $area typ]) - [dict get $grow typ]}]
    return [format %.2f [expr {max($least_side, ceil(100 * $side - 1e-6) / 100.0)}]]
}

# Return the factor on the poly body capacitance at a cap corner
proc outlay::capacitor::poly_factor {corner} {
    variable poly_scale
    check_corner $corner
    return [dict get $poly_scale $corner]
}

proc outlay::capacitor::check_corner {corner} {
    variable area
    if {![dict exists $area $corner]} {
        error "capacitor: unknown cap corner '$corner' (one of [dict keys $area])"
    }
}
