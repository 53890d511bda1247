# Waveform readings

source [file join [file dirname [info script]] bench.tcl]

namespace eval outlay::waveform {}

# Read a wrdata file written with wr_singlescale and wr_vecnames: a header
# of vector names, then one row of numbers a time point. Returns a dict of
# name to list, with the scale under its own name.
proc outlay::waveform::read {path names} {
    if {[catch {open $path r} channel]} {
        error "waveform: cannot read $path"
    }
    set text [::read $channel]
    close $channel
    set lines [lmap line [split $text \n] {
        expr {[string trim $line] eq "" ? [continue] : [string trim $line]}
    }]
    if {[llength $lines] < 3} {
        error "waveform: $path holds fewer than two time points"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != [llength $names]} {
        error "waveform: $path has the columns '$header', not [llength $names] ($names)"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "waveform: $path line $number has [llength $values] values, not [llength $names]"
        }
        foreach name $names value $values {
            if {![outlay::bench::is_number $value]} {
                error "waveform: $path line $number holds '$value', which is not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
    }
    return $columns
}

# Check that times rise and that a window lies inside them
proc outlay::waveform::check_window {times from to} {
    if {[llength $times] < 2} {
        error "waveform: fewer than two time points"
    }
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "waveform: time runs backwards at $time"
        }
        set previous $time
    }
    if {!($from < $to)} {
        error "waveform: the window $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "waveform: the window $from to $to lies outside the record\
            [lindex $times 0] to [lindex $times end]"
    }
}

# Return the value at a time by linear interpolation. Where the record
# steps at that time, the value after the step is taken, or the value
# before it with side left.
proc outlay::waveform::at {times values time {side right}} {
    set index [lsearch -bisect -real $times $time]
    if {$side eq "left"} {
        while {$index > 0 && [lindex $times $index] >= $time} {
            incr index -1
        }
    }
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Return the mean of a waveform over a window, by the trapezoid rule on
# the simulator's own time points, with both ends interpolated
proc outlay::waveform::average {times values from to} {
    check_window $times $from $to
    set points [list [list $from [at $times $values $from]]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $to [at $times $values $to left]]
    set area 0.0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left t0 v0
        lassign $right t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Return the last time after a start at which a waveform lies outside a
# band of share around a target, with the crossing into the band
# interpolated; the start itself when it never leaves. It fails when the
# target is not above a floor, or when the record ends outside the band.
proc outlay::waveform::last_exit {times values target share from floor} {
    check_window $times $from [lindex $times end]
    if {!($target > $floor)} {
        error "waveform: the target $target is not above the floor $floor"
    }
    set low [expr {$target * (1 - $share)}]
    set high [expr {$target * (1 + $share)}]
    set final [lindex $values end]
    if {$final < $low || $final > $high} {
        error [format "waveform: the record ends at %.4g, outside %.4g to %.4g" $final $low $high]
    }
    set last $from
    set previous_time $from
    set previous_value [at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        set inside_before [expr {$previous_value >= $low && $previous_value <= $high}]
        set inside [expr {$value >= $low && $value <= $high}]
        if {!$inside_before && $inside} {
            set edge [expr {$previous_value < $low ? $low : $high}]
            set last [expr {$previous_time + ($time - $previous_time)
                * ($edge - $previous_value) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $last
}
