# Sizer helpers

source [file join [file dirname [info script]] table.tcl]

namespace eval outlay::sizer {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Boltzmann constant and electron charge
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # Device points already found, by table load and arguments
    variable points
    array set points {}
}

# Return the device and finger width of a table set such as pfet_01v8_w12.5
proc outlay::sizer::set_parts {set_name} {
    if {![regexp {^([a-z0-9_]+)_w([0-9]+(?:\.[0-9]+)?)$} $set_name -> device width]} {
        error "sizer: $set_name is not a table set"
    }
    return [list $device $width]
}

# Return the point of a device at a gate voltage. The device is a dict with
# set, l and fingers; the result holds the table columns scaled to the
# device (id, gm, gds, gmb, cgg and the ratios).
proc outlay::sizer::at_vgs {device corner temp vgs vds vsb} {
    variable points
    set handle [outlay::table::load [dict get $device set] $corner $temp]
    set key [list at_vgs [outlay::table::identity $handle] $device $vgs $vds $vsb]
    if {[info exists points($key)]} {
        return $points($key)
    }
    set point [outlay::table::lookup $handle -l [dict get $device l] \
        -vsb $vsb -vds $vds -vgs $vgs]
    set points($key) [scaled $handle $device $point $vds $vsb]
}

# Return the point of a device carrying a drain current
proc outlay::sizer::at_id {device corner temp id vds vsb} {
    variable points
    set handle [outlay::table::load [dict get $device set] $corner $temp]
    set key [list at_id [outlay::table::identity $handle] $device $id $vds $vsb]
    if {[info exists points($key)]} {
        return $points($key)
    }
    lassign [set_parts [dict get $device set]] model finger_w
    set width [expr {$finger_w * [dict get $device fingers]}]
    set point [outlay::table::lookup $handle -l [dict get $device l] \
        -vsb $vsb -vds $vds -id_w [expr {$id / $width}]]
    set points($key) [scaled $handle $device $point $vds $vsb]
}

# Return the point of a diode-connected device, whose drain sits at its gate
proc outlay::sizer::diode {device corner temp id vsb} {
    variable points
    set handle [outlay::table::load [dict get $device set] $corner $temp]
    set key [list diode [outlay::table::identity $handle] $device $id $vsb]
    if {[info exists points($key)]} {
        return $points($key)
    }
    set vds 0.9
    for {set step 0} {$step < 20} {incr step} {
        set point [at_id $device $corner $temp $id [clamp_vds $vds] $vsb]
        set vgs [dict get $point vgs]
        if {abs($vgs - $vds) < 1e-4} {
            break
        }
        set vds $vgs
    }
    if {$vgs < 0.1 || $vgs > 1.8} {
        error "sizer: a diode at [format %.3g $id] A needs VGS [format %.3f $vgs] V,\
            outside the table's drain axis"
    }
    set points($key) $point
}

# Keep a drain voltage inside the table's drain axis
proc outlay::sizer::clamp_vds {vds} {
    return [expr {min(1.8, max(0.1, $vds))}]
}

proc outlay::sizer::scaled {handle device point vds vsb} {
    lassign [set_parts [dict get $device set]] model finger_w
    set scaled [outlay::table::device $handle $point $finger_w [dict get $device fingers]]
    return [dict merge $point $scaled [dict create vds $vds vsb $vsb \
        gm_id [dict get $point gm_id] vdsat [expr {2.0 / [dict get $point gm_id]}]]]
}

# Return the gate-referred noise power (V^2) of a device at its point over a band
proc outlay::sizer::gate_noise {device corner temp point f_low f_high} {
    set handle [outlay::table::load [dict get $device set] $corner $temp noise]
    set row [outlay::table::lookup $handle -l [dict get $device l] \
        -vsb [dict get $point vsb] -vgs [dict get $point vgs]]
    return [outlay::table::gate_noise $row [dict get $point width] $f_low $f_high]
}

# Return the record with the greatest (or least) value of a key; a tie keeps
# the first record
proc outlay::sizer::worst {records key {sense max}} {
    if {$sense ni {max min}} {
        error "sizer: worst takes max or min, not $sense"
    }
    if {[llength $records] == 0} {
        error "sizer: no records to pick the worst $key from"
    }
    set best ""
    foreach record $records {
        if {![dict exists $record $key]} {
            error "sizer: a record has no $key"
        }
        set value [dict get $record $key]
        if {![string is double -strict $value]} {
            error "sizer: $key '$value' is not a number"
        }
        if {$best eq "" || ($sense eq "max" && $value > [dict get $best $key])
                || ($sense eq "min" && $value < [dict get $best $key])} {
            set best $record
        }
    }
    return $best
}

# Find a root of a command between two bounds by false position with the
# Illinois step. The command is called with one value and must change sign
# between the bounds; with scale log the search runs on the logarithm.
proc outlay::sizer::root {command low high {scale linear} {tolerance 1e-6} {steps 60}} {
    set log [expr {$scale eq "log"}]
    set x_low [expr {$log ? log($low) : $low}]
    set x_high [expr {$log ? log($high) : $high}]
    set f_low [{*}$command $low]
    set f_high [{*}$command $high]
    if {$f_low * $f_high > 0} {
        error "sizer: no root between $low and $high ($f_low, $f_high)"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set x [expr {($x_low * $f_high - $x_high * $f_low) / ($f_high - $f_low)}]
        set value [expr {$log ? exp($x) : $x}]
        set f [{*}$command $value]
        if {$f == 0 || abs($x_high - $x_low) < $tolerance} {
            return $value
        }
        if {$f * $f_high < 0} {
            set x_low $x_high
            set f_low $f_high
        } else {
            set f_low [expr {$f_low / 2.0}]
        }
        set x_high $x
        set f_high $f
        if {abs($f) < $tolerance} {
            return $value
        }
    }
    error "sizer: no root found in $steps steps between $low and $high"
}

# Raise an infeasible target: the sizer stops and writes nothing
proc outlay::sizer::infeasible {target where message} {
    return -code error -errorcode {OUTLAY INFEASIBLE} \
        "sizer: $target cannot be met at $where: $message"
}

# Write a file through a temporary copy, so a failed run leaves it
# untouched; a check command, given the copy's path, may refuse it first
proc outlay::sizer::write_file {path text {check {}}} {
    set temporary $path.new
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    if {$check ne "" && [catch {{*}$check $temporary} message]} {
        file delete $temporary
        error $message
    }
    file rename -force $temporary $path
}

# Return the thermal voltage at a temperature in degC
proc outlay::sizer::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}
