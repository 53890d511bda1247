# Extracted netlist readers

namespace eval outlay::extracted {}

# Join continuation lines and drop comments
proc outlay::extracted::cards {path} {
    if {![file readable $path]} {
        error "extracted: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "extracted: $path starts with a continuation line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Convert a SPICE length to um
proc outlay::extracted::um {text} {
    set text [string tolower $text]
    set scale 1.0
    if {[regexp {^(.*)u$} $text -> number]} {
        set text $number
    } elseif {[regexp {^(.*)n$} $text -> number]} {
        set text $number
        set scale 1e-3
    } elseif {[string is double -strict $text] && $text != 0 && abs($text) < 1e-3} {
        set scale 1e6
    }
    if {![string is double -strict $text]} {
        error "extracted: '$text' is not a length"
    }
    return [expr {$text * $scale}]
}

# List {name w l} of every res_xhigh_po instance
proc outlay::extracted::res_units {path} {
    set units {}
    foreach card [cards $path] {
        if {![string match -nocase *res_xhigh_po* $card]} {
            continue
        }
        set name [lindex $card 0]
        set w ""
        set l ""
        set named_w ""
        foreach word [lrange $card 1 end] {
            if {[regexp -nocase {^([wl])=(.+)$} $word -> key value]} {
                set [string tolower $key] [um $value]
            } elseif {[regexp -nocase {^sky130_fd_pr__res_xhigh_po_([0-9]+)p([0-9]+)$} \
                    $word -> whole fraction]} {
                set named_w [expr {double("$whole.$fraction")}]
            }
        }

        # Take a fixed-width unit's w from its model name, because Magic
        # extracts it as res_xhigh_po_1p41 with an l and no w
        if {$w eq ""} {
            set w $named_w
        }
        if {$w eq "" || $l eq ""} {
            error "extracted: $path: $name has no w or l: '$card'"
        }
        lappend units [list $name $w $l]
    }
    return $units
}

# Return the units whose w or l differs from the sizes, and check the count
proc outlay::extracted::check_res {sizes units {tolerance 0.001}} {
    set w [dict get $sizes res.w]
    set l [dict get $sizes res.l]
    set expected [expr {2 * ([dict get $sizes res.r1_series]
        * [dict get $sizes res.r1_parallel] + [dict get $sizes res.dummies_an_end])
        + [dict get $sizes res.r2_series_p] + [dict get $sizes res.r2_series_n]}]
    set faults {}
    if {[llength $units] != $expected} {
        lappend faults "[llength $units] res_xhigh_po units where the sizes give $expected"
    }
    foreach unit $units {
        lassign $unit name unit_w unit_l
        if {abs($unit_w - $w) > $tolerance || abs($unit_l - $l) > $tolerance} {
            lappend faults "$name is $unit_w/$unit_l um where the sizes give $w/$l um"
        }
    }
    return $faults
}
