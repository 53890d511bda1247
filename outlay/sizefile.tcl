# Sizes file reader

namespace eval outlay::sizefile {
    variable kinds {
        pair.device word pair.finger_w length pair.l length
        pair.fingers_a_unit count pair.units_a_side count pair.rows count
        pair.dummy_columns count
        res.device word res.w length res.l length res.r1_series count
        res.r1_parallel count res.r2_series count res.dummies_an_end count
        bias.r_w length bias.r_l length
        startup.r_w length startup.r_l length startup.r_series count
        cc.w length cc.l length c2.w length c2.l length rz.w length rz.l length
        cmfb.r_w length cmfb.r_l length cmfb.r_series count
    }
    foreach device {switch tail load1 stage2 load2 cmfb_in cmfb_tail cmfb_load
            cmfb_mirror cmfb_out bias_n bias_nk bias_p startup_sense startup_pull} {
        lappend kinds $device.device word $device.finger_w length \
            $device.l length $device.fingers count
    }
    unset device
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
        if {![valid [dict get $kinds $key] $value]} {
            error "sizes: $path:$number gives $key = '$value',\
                which is not a [dict get $kinds $key]"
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

proc outlay::sizefile::valid {kind value} {
    switch $kind {
        word {
            return [regexp {^[a-z][a-z0-9_]*$} $value]
        }
        length {
            return [expr {[string is double -strict $value] && $value > 0}]
        }
        count {
            return [expr {[string is integer -strict $value] && $value > 0}]
        }
    }
    return 0
}
