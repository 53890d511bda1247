# Common-mode rejection readings

source [file join [file dirname [info script]] network.tcl]
source [file join [file dirname [info script]] waveform.tcl]

namespace eval outlay::cmrr {
    variable phases {a b}
    variable gains {add acd}

    variable nets {outp outn sp sn ca cb}

    # A record may miss a whole number of periods by this share of one
    variable period_slack 1e-6

    # An output common mode further than this from vocm is latched
    variable vocm_slack 0.25
}

# Read the complex gains that the held-phase deck prints, one
# "NAME = VALUE" line each for add and acd of both phases, real and
# imaginary. Returns a dict of add_a, acd_a, add_b and acd_b to {re im}.
proc outlay::cmrr::parse {log who} {
    variable phases
    variable gains
    set found [dict create]
    foreach line [split $log \n] {
        set line [string trim $line]
        if {![regexp {^(add|acd)_([ab])_(re|im)\M} $line -> gain phase part]} {
            continue
        }
        if {![regexp {^\w+ = (\S+)$} $line -> value]} {
            error "$who: unparsed line '$line'"
        }
        set name ${gain}_${phase}_$part
        if {![outlay::bench::is_number $value]} {
            error "$who: $name is garbled ('$value')"
        }
        if {[dict exists $found $name]} {
            error "$who: $name is printed twice"
        }
        dict set found $name [expr {double($value)}]
    }
    set values [dict create]
    foreach phase $phases {
        foreach gain $gains {
            set pair {}
            foreach part {re im} {
                set name ${gain}_${phase}_$part
                if {![dict exists $found $name]} {
                    error "$who: ngspice printed no $name"
                }
                lappend pair [dict get $found $name]
            }
            dict set values ${gain}_$phase $pair
        }
    }
    return $values
}

# Read the operating point that the deck prints before each phase, one
# "op_PHASE_NET = VALUE" line each, and refuse one off the rails or with
# the outputs latched away from vocm. Returns a dict of phase to net to
# value.
proc outlay::cmrr::operating {log vdd vocm who} {
    variable phases
    variable nets
    variable vocm_slack
    set found [dict create]
    foreach line [split $log \n] {
        set line [string trim $line]
        if {![regexp {^op_} $line]} {
            continue
        }
        if {![regexp {^op_([ab])_(\w+) = (\S+)$} $line -> phase net value] || $net ni $nets} {
            error "$who: unparsed line '$line'"
        }
        if {![outlay::bench::is_number $value]} {
            error "$who: the operating point of $net in phase $phase is garbled ('$value')"
        }
        if {[dict exists $found $phase $net]} {
            error "$who: the operating point of $net in phase $phase is printed twice"
        }
        dict set found $phase $net $value
    }
    foreach phase $phases {
        foreach net $nets {
            if {![dict exists $found $phase $net]} {
                error "$who: ngspice printed no operating point of $net in phase $phase"
            }
            set value [dict get $found $phase $net]
            if {$value < -0.1 || $value > $vdd + 0.1} {
                error "$who: the operating point of phase $phase puts $net at $value V"
            }
        }
        set common [expr {([dict get $found $phase outp] + [dict get $found $phase outn]) / 2.0}]
        if {abs($common - $vocm) > $vocm_slack} {
            error [format "%s: the operating point of phase %s has the outputs at %.4f and %.4f V,\
                latched away from vocm" $who $phase [dict get $found $phase outp] [dict get $found $phase outn]]
        }
    }
    return $found
}

# Return the CMRR in dB that the gain network alone gives, (1 + G) / e,
# from the DC drops of one phase's operating point. Each half's R1 and R2
# carry the same current, so its drops give its gain R2/R1, with the
# switches left out. R2 of half p returns from outn.
proc outlay::cmrr::network_db {op} {
    foreach net {outp outn sp sn ca cb} {
        set $net [dict get $op $net]
    }
    if {$sp == $ca || $sn == $cb} {
        error "cmrr: no drop across R1 in the operating point"
    }
    set gain_p [expr {($outn - $sp) / ($sp - $ca)}]
    set gain_n [expr {($outp - $sn) / ($sn - $cb)}]
    set mismatch [expr {$gain_p / $gain_n - 1}]
    if {abs($mismatch) < 1e-12} {
        error "cmrr: the halves' gains are equal, so the network gives no figure"
    }
    return [expr {20 * log10((1 + ($gain_p + $gain_n) / 2) / abs($mismatch))}]
}

# Return 20 log10 of the ratio of two complex magnitudes
proc outlay::cmrr::ratio_db {numerator denominator} {
    set top [outlay::network::cabs $numerator]
    set bottom [outlay::network::cabs $denominator]
    if {!($top > 0) || !($bottom > 0)} {
        error "cmrr: no ratio of |$numerator| over |$denominator|"
    }
    return [expr {20 * log10($top / $bottom)}]
}

# Return the held-phase figures: each phase's CMRR, the worse of the two
# with its phase, and the in-band estimate 2 |Add| / |Acd,A - Acd,B|,
# taken with the smaller |Add|
proc outlay::cmrr::figures {values} {
    set result [dict create]
    foreach phase {a b} {
        dict set result cmrr_${phase}_db [ratio_db [dict get $values add_$phase] \
            [dict get $values acd_$phase]]
    }
    set a [dict get $result cmrr_a_db]
    set b [dict get $result cmrr_b_db]
    dict set result worse_phase [expr {$b < $a ? "b" : "a"}]
    dict set result cmrr_db [expr {min($a, $b)}]
    set add [expr {min([outlay::network::cabs [dict get $values add_a]],
        [outlay::network::cabs [dict get $values add_b]])}]
    set difference [outlay::network::csub [dict get $values acd_a] [dict get $values acd_b]]
    dict set result cmrr_inband_est_db [ratio_db [list [expr {2 * $add}] 0.0] $difference]
    return $result
}

# Return the CMRR in dB of the rms rejection ratio of samples, the
# one-sigma figure when the conversion has no mean
proc outlay::cmrr::rms_db {figures} {
    if {[llength $figures] == 0} {
        error "cmrr: no figures to take the rms of"
    }
    set sum 0.0
    foreach figure $figures {
        if {![outlay::bench::is_number $figure]} {
            error "cmrr: '$figure' is not a number"
        }
        set sum [expr {$sum + pow(10, -$figure / 10.0)}]
    }
    return [expr {-10 * log10($sum / [llength $figures])}]
}

# Return the mean of a waveform over the whole chopper periods from a
# settling time to the end of the record. A record whose end is not a
# whole number of periods past the settling time fails.
proc outlay::cmrr::period_average {times values period settle} {
    variable period_slack
    if {!($period > 0)} {
        error "cmrr: the period $period is not positive"
    }
    set end [lindex $times end]
    set count [expr {($end - $settle) / $period}]
    if {$count < 1 || abs($count - round($count)) > $period_slack} {
        error [format "cmrr: the record from %g s to %g s holds %.6g chopper periods, not a whole number" \
            $settle $end $count]
    }
    return [outlay::waveform::average $times $values $settle $end]
}

# Return the gain from the baseband readings of a drive at +A and at -A.
# Whatever does not follow the drive, such as the offset or the charge
# injection, cancels in the difference.
proc outlay::cmrr::drive_gain {plus minus amplitude} {
    foreach value [list $plus $minus $amplitude] {
        if {![outlay::bench::is_number $value]} {
            error "cmrr: '$value' is not a number"
        }
    }
    if {!($amplitude > 0)} {
        error "cmrr: the drive amplitude $amplitude is not positive"
    }
    return [expr {($plus - $minus) / (2.0 * $amplitude)}]
}

# Return the in-band CMRR in dB from the differential and common-mode
# conversion gains
proc outlay::cmrr::inband_db {differential common} {
    return [ratio_db [list $differential 0.0] [list $common 0.0]]
}

# Return PASS when a figure is at or above a minimum
proc outlay::cmrr::verdict {value minimum} {
    foreach number [list $value $minimum] {
        if {![outlay::bench::is_number $number]} {
            error "cmrr: '$number' is not a number"
        }
    }
    return [expr {$value >= $minimum ? "PASS" : "FAIL"}]
}
