# res_xhigh_po unit model

namespace eval outlay::resistor {
    variable widths {0.35 0.69 1.41 2.85 5.73}
    variable lost_length 0.0592
    variable sheet {typ 2000.0 high 2300.0 low 1700.0}
    variable head_scale {typ 1.0 high 1.125 low 0.875}
    variable polycd {tt 0.0 ss 5.5e-9 ff -5.5e-9 sf 0.0 fs 0.0}
    variable mismatch 0.0464
    variable area_cap 0.106e-15

    # The card's temperature coefficients about tnom; the body's tc1 follows
    # the sheet resistance (body_tc1)
    variable tnom 25.0
    variable body_tc2 2.7e-6
    variable head_tc1 -4.3e-4
    variable head_tc2 -1.3e-5
}

# Return the card's body coefficient tc1 of a sheet resistance in ohm per
# square
proc outlay::resistor::body_tc1 {sheet} {
    return [expr {-1.47e-3 - 5e-7 * $sheet}]
}

# Return the widths that the layout generator draws
proc outlay::resistor::widths {} {
    variable widths
    return $widths
}

# Return the resistance of one unit in ohm at zero bias
proc outlay::resistor::unit {w l args} {
    variable lost_length
    check_width $w
    check_length $l
    lassign [parts $w [options $args]] per_um heads
    return [expr {$per_um * ($l - $lost_length) + $heads}]
}

# Return the unit length that gives a resistance in ohm
proc outlay::resistor::length {w value args} {
    variable lost_length
    check_width $w
    if {![number $value] || $value <= 0} {
        error "resistor: '$value' is not a resistance"
    }
    lassign [parts $w [options $args]] per_um heads
    if {$value <= $heads} {
        error "resistor: $value ohm is not above the two heads of a $w um unit\
            ([format %.1f $heads] ohm)"
    }
    return [expr {$lost_length + ($value - $heads) / $per_um}]
}

# Return the relative mismatch sigma of one unit or of count units in series
proc outlay::resistor::sigma {w l {count 1}} {
    variable mismatch
    check_width $w
    check_length $l
    if {![string is integer -strict $count] || $count < 1} {
        error "resistor: '$count' is not a unit count"
    }
    return [expr {$mismatch / sqrt($w * $l * $count)}]
}

# Return the body capacitance to the substrate in farad
proc outlay::resistor::body_area_cap {w l} {
    variable area_cap
    check_width $w
    check_length $l
    return [expr {$area_cap * $w * $l}]
}

# Read the options into a dict over the defaults
proc outlay::resistor::options {words} {
    variable sheet
    variable polycd
    set chosen [dict create -res typ -process tt -temp 27 -tc card]
    if {[llength $words] % 2} {
        error "resistor: option [lindex $words end] has no value"
    }
    foreach {name value} $words {
        switch -- $name {
            -res {
                if {![dict exists $sheet $value]} {
                    error "resistor: unknown resistor corner '$value'\
                        (one of [dict keys $sheet])"
                }
            }
            -process {
                if {![dict exists $polycd $value]} {
                    error "resistor: unknown process corner '$value'\
                        (one of [dict keys $polycd])"
                }
            }
            -temp {
                if {![number $value]} {
                    error "resistor: '$value' is not a temperature"
                }
            }
            -tc {
                if {$value ni {card ngspice}} {
                    error "resistor: unknown temperature coefficient '$value'\
                        (card or ngspice)"
                }
            }
            default {
                error "resistor: unknown option '$name'\
                    (-res, -process, -temp or -tc)"
            }
        }
        dict set chosen $name $value
    }
    return $chosen
}

# Return {body ohm per um of effective length, both heads in ohm}
proc outlay::resistor::parts {w chosen} {
    variable sheet
    variable head_scale
    variable polycd
    set corner [dict get $chosen -res]
    set rs [dict get $sheet $corner]

    # Take the effective width less the crowding term
    # The card adds sw_polycd, which is in metres, to a width in um, so the
    # process moves the width by 11 fm at most. Keep it as written to match
    # ngspice.
    set weff [expr {$w - 0.056 + 2 * [dict get $polycd [dict get $chosen -process]]}]
    set crowded [expr {$weff - 0.0672 * max(0.69 - $w, 0)}]

    # Find the body per um and the two heads at tnom
    set per_um [expr {$rs / $crowded}]
    set heads [expr {2 * 188.2 / ($crowded + 1.41) * [dict get $head_scale $corner]}]

    # Apply the coefficients around tnom
    # ngspice drops the body's coefficients because the body is a behavioural
    # resistor, so -tc ngspice scales the heads only.
    variable tnom
    variable body_tc2
    variable head_tc1
    variable head_tc2
    set delta [expr {[dict get $chosen -temp] - $tnom}]
    set heads [expr {$heads * (1 + $head_tc1 * $delta + $head_tc2 * $delta ** 2)}]
    if {[dict get $chosen -tc] eq "card"} {
        set per_um [expr {$per_um * (1 + [body_tc1 $rs] * $delta + $body_tc2 * $delta ** 2)}]
    }
    return [list $per_um $heads]
}

proc outlay::resistor::check_width {w} {
    variable widths
    if {[number $w]} {
        foreach allowed $widths {
            if {abs($w - $allowed) < 1e-6} {
                return
            }
        }
    }
    error "resistor: width $w um is not one of the drawn widths ($widths)"
}

proc outlay::resistor::check_length {l} {
    variable lost_length
    if {![number $l]} {
        error "resistor: '$l' is not a length"
    }
    if {$l <= $lost_length} {
        error "resistor: length $l um is not above the card's $lost_length um"
    }
}

# Tell whether a text is a finite number; Tcl reads inf and nan as doubles
proc outlay::resistor::number {text} {
    if {![string is double -strict $text] || [catch {expr {$text - $text}} zero]} {
        return 0
    }
    return [expr {$zero == 0}]
}
