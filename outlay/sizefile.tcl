# Sizes file reader

source [file join [file dirname [info script]] number.tcl]

namespace eval outlay::sizefile {
    variable kinds {
        pair.device word pair.finger_w finger_w pair.l l
        pair.fingers_a_unit count pair.units_a_side count pair.rows count
        pair.dummy_columns count
        res.device word res.w res_w res.l res_l res.r1_series count
        res.r1_parallel count res.r2_series_p count res.r2_series_n count
        res.dummies_an_end count
        bias.r_w res_w bias.r_l res_l
        startup.r_w res_w startup.r_l res_l startup.r_series count
        cc.w cap_side cc.l cap_side c2.w cap_side c2.l cap_side
        rz.w res_w rz.l res_l
        cmfb.r_w res_w cmfb.r_l res_l cmfb.r_series count
    }
    foreach device {switch tail load1 stage2 load2 cmfb_in cmfb_tail cmfb_load
            cmfb_mirror cmfb_out bias_n bias_nk bias_p startup_sense startup_pull} {
        lappend kinds $device.device word $device.finger_w finger_w \
            $device.l l $device.fingers count
    }
    unset device

    # Range of each kind, in um or a count. The lower ends are the kit's
    # least drawn sizes; the upper ends only catch a runaway number.
    variable ranges {
        finger_w {0.42 100 um} l {0.15 100 um}
        res_w {0.35 5.73 um} res_l {0.5 1000 um}
        cap_side {2 100 um} count {1 1000 {}}
    }
}

# Read a sizes file into a dict, refusing anything but size lines
proc outlay::sizefile::read {path} {
    variable kinds
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    set sizes [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3
                || [lindex $line 0] ne "size"} {
            error "sizes: $path:$number is garbled: '$line'"
        }
        lassign $line unused key value
        if {![dict exists $kinds $key]} {
            error "sizes: $path:$number names an unknown size $key"
        }
        if {[dict exists $sizes $key]} {
            error "sizes: $path:$number gives $key a second time"
        }
        set problem [problem [dict get $kinds $key] $value]
        if {$problem ne ""} {
            error "sizes: $path:$number gives $key = '$value', which $problem"
        }
        dict set sizes $key $value
    }

    # every size present
    foreach key [dict keys $kinds] {
        if {![dict exists $sizes $key]} {
            error "sizes: $path has no $key"
        }
    }
    return $sizes
}

# Return what is wrong with a value of a kind, or nothing
proc outlay::sizefile::problem {kind value} {
    variable ranges
    if {$kind eq "word"} {
        if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
            return "is not a device name"
        }
        return ""
    }
    lassign [dict get $ranges $kind] low high unit
    if {$kind eq "count"} {
        if {![outlay::number::whole $value]} {
            return "is not a whole number"
        }
    } elseif {![outlay::number::decimal $value]} {
        return "is not a finite decimal number"
    }
    if {$value < $low || $value > $high} {
        return [string trim "is outside $low to $high $unit"]
    }
    return ""
}
