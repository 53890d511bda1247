# Coherent Fourier readings

source [file join [file dirname [info script]] waveform.tcl]

namespace eval outlay::fft {
    # Both periods must fit the window to this share of a cycle
    variable tolerance 1e-6
}

# Return the number of whole cycles of a frequency in a window, failing
# when the window does not hold a whole number of them
proc outlay::fft::cycles {window frequency what} {
    variable tolerance
    if {!($window > 0) || !($frequency > 0)} {
        error "fft: the window $window s or the $what frequency $frequency Hz is not positive"
    }
    set exact [expr {$window * $frequency}]
    set whole [expr {round($exact)}]
    if {$whole < 1 || abs($exact - $whole) > $tolerance} {
        error [format "fft: the window of %g s holds %.6g periods of the %s at %g Hz,\
            not a whole number" $window $exact $what $frequency]
    }
    return $whole
}

# Check that a record is usable over a window: times that rise at every
# point, a window inside the record and enough own points in it
proc outlay::fft::check_record {times values from to least} {
    if {[llength $times] != [llength $values]} {
        error "fft: the record holds [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "fft: the record holds fewer than two time points"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {!($time > $previous)} {
            error "fft: the time does not rise at $time s (after $previous s)"
        }
        set previous $time
    }
    outlay::waveform::check_window $times $from $to
    set inside 0
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            incr inside
        }
    }
    if {$inside < $least} {
        error "fft: the record holds $inside points from $from to $to s, fewer than $least"
    }
}

# Return the record linearly interpolated at count evenly spaced times from
# the start of the window, the end excluded. The times must rise.
proc outlay::fft::resample {times values from to count} {
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "fft: cannot resample $from to $to s from a record of\
            [lindex $times 0] to [lindex $times end] s"
    }
    set span [expr {double($to - $from)}]
    set last [expr {[llength $times] - 1}]
    set index 0
    set samples {}
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$from + $span * $point / $count}]
        while {$index < $last - 1 && [lindex $times $index+1] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend samples [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# Return the peak amplitudes of the fundamental and its harmonics up to
# the highest, from the record over a window that holds whole periods of
# the fundamental and of the chopper
proc outlay::fft::harmonics {times values from to fundamental chopper highest count {least 1000}} {
    set window [expr {$to - $from}]
    set cycles [cycles $window $fundamental fundamental]
    cycles $window $chopper chopper
    if {$highest < 2} {
        error "fft: the highest harmonic is $highest, so there is nothing to sum"
    }
    if {$count <= 2 * $highest * $cycles} {
        error "fft: $count points cannot resolve harmonic $highest of $cycles cycles"
    }
    check_record $times $values $from $to $least
    set samples [resample $times $values $from $to $count]

    # Tabulate one turn so every bin indexes the same table
    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set point 0} {$point < $count} {incr point} {
        lappend cosines [expr {cos(2 * $pi * $point / $count)}]
        lappend sines [expr {sin(2 * $pi * $point / $count)}]
    }

    # Sum each harmonic's bin
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $highest} {incr harmonic} {
        set bin [expr {$harmonic * $cycles}]
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach sample $samples {
            set real [expr {$real + $sample * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $sample * [lindex $sines $phase]}]
            set phase [expr {($phase + $bin) % $count}]
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $count}]
    }
    return $amplitudes
}

# Return the total harmonic distortion in percent: the harmonics from the
# second on over the fundamental
proc outlay::fft::thd_pct {amplitudes} {
    if {[llength $amplitudes] < 2} {
        error "fft: [llength $amplitudes] amplitudes hold no harmonic"
    }
    foreach amplitude $amplitudes {
        if {![outlay::bench::is_number $amplitude] || $amplitude < 0} {
            error "fft: the amplitude '$amplitude' is not a magnitude"
        }
    }
    set fundamental [lindex $amplitudes 0]
    if {!($fundamental > 0)} {
        error "fft: the fundamental is zero"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}
