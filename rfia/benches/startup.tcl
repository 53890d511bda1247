#!/usr/bin/env tclsh
# rfia start-up bench

source [file join [file dirname [info script]] .. .. outlay waveform.tcl]

namespace eval rfia::startup {
    variable ramp 10e-6
    variable stop 310e-6
    variable step 200e-9
    variable band 0.05

    # The bias resistor carries about 50 mV at 1 uA; under 5 mV the bias
    # counts as dead
    variable floor 5e-3

    # The outputs must end at their common mode, not latched at a rail
    variable vocm 0.9
    variable window 0.25
}

# Write the deck: an operating point at full supply for the known current,
# then the supply, vocm and inputs ramped from zero with no initial
# solution, chopper held
proc rfia::startup::deck {header netlist vdd} {
    variable ramp
    variable stop
    variable step
    set ramped [list vdd $vdd vocm 0.9 inp 0.3 inn 0.3 chop $vdd]
    set lines [list "rfia start-up from a supply ramp" ".include \"$header\"" ".include \"$netlist\"" \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia"]
    dict for {node value} $ramped {
        lappend lines "v$node $node 0 dc $value pwl(0 0 $ramp $value)"
    }
    lappend lines "vchopb chopb 0 0" "cloadp outp 0 2p" "cloadn outn 0 2p" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "op" "let vres = v(xdut.vres)" "echo \"startup_op $&vres\"" \
        "tran 20n $stop 0 $step uic" "wrdata startup.dat v(xdut.vres) v(outp) v(outn)" \
        "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the operating point's bias voltage from the log
proc rfia::startup::operating {log} {
    set found [regexp -all -inline -line {^startup_op (\S+)$} $log]
    if {[llength $found] != 2} {
        error "startup: the log holds [expr {[llength $found] / 2}] operating-point lines, not one"
    }
    set value [lindex $found 1]
    if {![outlay::bench::is_number $value]} {
        error "startup: the operating point '$value' is not a number"
    }
    return $value
}

# Return the start-up time in s from the end of the ramp: the last time
# the bias lies outside the band around its operating value
proc rfia::startup::reading {times values target} {
    variable ramp
    variable band
    variable floor
    set last [outlay::waveform::last_exit $times $values $target $band $ramp $floor]
    return [expr {$last - $ramp}]
}

# Check that the outputs end the record at their common mode
proc rfia::startup::outputs {outp outn} {
    variable vocm
    variable window
    set common [expr {([lindex $outp end] + [lindex $outn end]) / 2.0}]
    if {abs($common - $vocm) > $window} {
        error [format "startup: the outputs end at a common mode of %.3f V, more than %g V from\
            vocm, so the block started latched" $common $window]
    }
    return $common
}

# Run the deck in a folder and return the start-up time in s
proc rfia::startup::measure {folder header netlist vdd} {
    file mkdir $folder
    set channel [open [file join $folder startup.sp] w]
    puts -nonewline $channel [deck $header $netlist $vdd]
    close $channel
    file delete [file join $folder startup.dat]
    set log [outlay::bench::run_ngspice $folder startup.sp startup]
    set target [operating $log]
    set wave [outlay::waveform::read [file join $folder startup.dat] {time vres outp outn}]
    set time [reading [dict get $wave time] [dict get $wave vres] $target]
    outputs [dict get $wave outp] [dict get $wave outn]
    return $time
}

# Print the figure for signoff
outlay::bench::main startup {
    set run [outlay::bench::signoff_run startup]
    set time [rfia::startup::measure [dict get $run folder] [dict get $run header] \
        [dict get $run netlist] [dict get $run vdd]]
    puts [format "start_us = %.3f" [expr {$time * 1e6}]]
}
