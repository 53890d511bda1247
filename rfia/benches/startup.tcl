#!/usr/bin/env tclsh
# rfia start-up bench

set rfia_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $rfia_root outlay waveform.tcl]

namespace eval rfia::startup {
    variable root $::rfia_root
    variable script [file normalize [info script]]
    variable cells {rfia_chop rfia_res rfia_pair rfia_ota rfia_bias rfia}
    variable ramp 10e-6
    variable stop 310e-6
    variable step 200e-9
    variable print 20e-9

    # The study judges the maximum step at this print step
    variable study_print 20e-9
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
proc rfia::startup::deck {header netlist vdd {step {}} {print {}}} {
    variable ramp
    variable stop
    if {$step eq ""} {
        set step $rfia::startup::step
    }
    if {$print eq ""} {
        set print $rfia::startup::print
    }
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
        "tran [format %g $print] $stop 0 [format %g $step] uic" "wrdata startup.dat v(xdut.vres) v(outp) v(outn)" \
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
proc rfia::startup::measure {folder header netlist vdd {step {}} {print {}}} {
    return [dict get [figures $folder $header $netlist $vdd $step $print] start]
}

# Run the deck in a folder; return a dict of the start-up time and the
# time at which the bias last enters its band counted from 0, in s
proc rfia::startup::figures {folder header netlist vdd {step {}} {print {}}} {
    variable band
    variable floor
    file mkdir $folder
    set channel [open [file join $folder startup.sp] w]
    puts -nonewline $channel [deck $header $netlist $vdd $step $print]
    close $channel
    file delete [file join $folder startup.dat]
    set log [outlay::bench::run_ngspice $folder startup.sp startup]
    set target [operating $log]
    set wave [outlay::waveform::read [file join $folder startup.dat] {time vres outp outn}]
    set times [dict get $wave time]
    set values [dict get $wave vres]
    set time [reading $times $values $target]
    outputs [dict get $wave outp] [dict get $wave outn]
    return [dict create start $time \
        entry [outlay::waveform::last_exit $times $values $target $band [lindex $times 0] $floor]]
}

# Run the bench at study points, each {corner temp vdd step_ns print_ns},
# print a line for each and judge the steps. A point named worst stands
# for the row's point with the latest entry into the band, found first by
# a survey of every point at the bench's steps. Jobs is a count, or a list
# of cores such as 6,7 to pin each run to a core of its own.
proc rfia::startup::study {folder jobs points} {
    variable root
    variable cells
    variable step
    variable print
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set limits [outlay::limits::read [file join $root signoff rfia.limits.toml]]
    lassign [outlay::study::jobs_cores $jobs] jobs cores
    foreach point $points {
        if {[llength $point] == 3 && [lindex $point 0] eq "worst"} {
            set point [list worst 0 0 {*}[lrange $point 1 end]]
        }
        if {[llength $point] != 5} {
            error "the study point '$point' is not {corner temp vdd step_ns print_ns} or {worst step_ns print_ns}"
        }
        foreach value [lrange $point 1 end] {
            if {![outlay::bench::is_number $value]} {
                error "the study point '$point' holds '$value', not a number"
            }
        }
        lappend checked $point
    }
    set points $checked
    set folder [file normalize $folder]
    file delete -force $folder
    set netlist [outlay::study::write [file join $folder cells.spice] \
        [outlay::study::cells [lmap cell $cells {file join $root rfia schematic $cell.spice}]]]
    set init [outlay::bench::spice_init [file join $folder spice]]

    # Survey every point of the row for the worst
    if {[lsearch -index 0 $points worst] >= 0} {
        set survey {}
        set spec [dict get $limits specs startup]
        foreach corner [dict get $limits corners] {
            foreach temp [dict get $spec at temp] {
                foreach vdd [dict get $spec at vdd] {
                    lappend survey [list [dict get $corner name] $temp $vdd \
                        [format %g [expr {$step * 1e9}]] [format %g [expr {$print * 1e9}]]]
                }
            }
        }
        puts "Survey of every point of the row at the bench's steps"
        set runs [run_points [file join $folder survey] $jobs $cores $limits $netlist $init $survey]
        set worst [worst_point $runs]
        puts "Worst point: [lrange $worst 0 2], the latest entry into the band"
        puts ""
        set named {}
        foreach point $points {
            if {[lindex $point 0] eq "worst"} {
                set point [list {*}[lrange $worst 0 2] {*}[lrange $point 3 4]]
            }
            if {$point ni $named} {
                lappend named $point
            }
        }
        set points $named
    }

    puts "Step study"
    set runs [run_points [file join $folder steps] $jobs $cores $limits $netlist $init $points]
    puts ""
    judge_study $limits $runs
}

# Read the figures of one study run from its exit code and output, in us
# and s; a failed, missing or garbled run fails
proc rfia::startup::study_figures {code output} {
    set values [outlay::study::line_figures $code $output 3]
    lassign $values start entry seconds
    return [dict create start_us [expr {1e6 * $start}] entry_us [expr {1e6 * $entry}] seconds $seconds]
}

# Return the point of the runs with the latest entry into the band
proc rfia::startup::worst_point {runs} {
    set index [outlay::study::worst [lmap run $runs {dict get [lindex $run 1] entry_us}]]
    return [lindex $runs $index 0]
}

# Run the bench at points in a folder and print a line for each; return a
# list of {point figures}. A run that fails fails the study.
proc rfia::startup::run_points {folder jobs cores limits netlist init points} {
    variable script
    set tasks {}
    foreach point $points {
        lassign $point name temp vdd step_ns print_ns
        set corner [outlay::limits::corner $limits $name]
        set run [file join $folder "${name}_${temp}_${vdd}_${step_ns}ns_p${print_ns}ns"]
        set header [outlay::study::write_header $run $corner $temp $vdd]
        lappend tasks [dict create name [file tail $run] folder $run \
            command [list tclsh $script point [expr {$step_ns * 1e-9}] [expr {$print_ns * 1e-9}]] \
            env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $run \
                SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_CORNER $name SPICE_USERINIT_DIR $init]]
    }
    set where [expr {[llength $cores] ? "cores [join $cores ,], one run a core" : "$jobs jobs"}]
    puts stderr "startup: [llength $tasks] runs on $where in $folder"
    set results [outlay::study::run_all startup $jobs $tasks $cores]

    # Print the figures of every point
    set failures 0
    set runs {}
    puts [format "%-9s %5s %5s %8s %8s %9s %9s %8s" corner temp vdd step_ns print_ns start_us \
        entry_us seconds]
    foreach point $points task $tasks {
        lassign $point name temp vdd step_ns print_ns
        lassign [dict get $results [dict get $task name]] code output
        set head [format "%-9s %5s %5s %8s %8s" $name $temp $vdd $step_ns $print_ns]
        if {[catch {study_figures $code $output} figures]} {
            puts "$head  FAIL $figures"
            incr failures
            continue
        }
        puts [format "%s %9.3f %9.3f %8.2f" $head {*}[dict values $figures]]
        lappend runs [list $point $figures]
    }
    if {$failures} {
        error "$failures of [llength $points] runs failed"
    }
    return $runs
}

# Return the bound of the step rule: a hundredth of the row's limit, in us.
# No other check reads the start-up time.
proc rfia::startup::bounds {limits} {
    return [dict create start_us [list absolute [expr {[outlay::limits::bound $limits startup max] / 100.0}]]]
}

# Judge the maximum step at the bench's print step, then the print step at
# the chosen maximum step, and print the verdicts and the choice
proc rfia::startup::judge_study {limits runs} {
    set bounds [bounds $limits]
    puts [format "Rule: against a quarter of the step, start_us moves less than %g us" \
        [lindex [dict get $bounds start_us] 1]]
    set print_ns [format %g [expr {$rfia::startup::study_print * 1e9}]]
    set steps [judged [series $runs step] $bounds "print $print_ns ns"]
    set step [outlay::study::largest $steps]
    puts "Chosen maximum step: $step ns"
    set chosen_print $print_ns
    set prints [judged [series $runs print] $bounds "step $step ns"]
    if {[dict size $prints]} {
        set chosen_print [outlay::study::largest $prints]
    }
    puts "Chosen print step: $chosen_print ns"

    # Print the figures at the choice, as bounds under the resolution
    set resolution [lindex [dict get $bounds start_us] 1]
    foreach run $runs {
        lassign $run point figures
        lassign $point name temp vdd step_ns run_print
        if {$step_ns != $step || $run_print != $chosen_print} {
            continue
        }
        set start [dict get $figures start_us]
        set text [expr {$start < $resolution ? "under $resolution us" : [format "%.3f us" $start]}]
        puts [format "At %s temp=%s vdd=%s: start_us %s (%.3f), %.2f s" $name $temp $vdd $text $start \
            [dict get $figures seconds]]
    }
    return [list $step $chosen_print]
}

# Group study runs into series that differ only in the maximum step or
# only in the print step; return a dict of series label to {step figures}
proc rfia::startup::series {runs vary} {
    set groups {}
    foreach run $runs {
        lassign $run point figures
        lassign $point name temp vdd step_ns print_ns
        if {$vary eq "step"} {
            dict lappend groups "$name temp=$temp vdd=$vdd, print $print_ns ns" [list $step_ns $figures]
        } else {
            dict lappend groups "$name temp=$temp vdd=$vdd, step $step_ns ns" [list $print_ns $figures]
        }
    }
    return $groups
}

# Judge every series whose label ends in a tail and print one line a
# judged step; return a dict of series to verdicts
proc rfia::startup::judged {groups bounds tail} {
    set verdicts [outlay::study::judge_series $groups $bounds "*, $tail"]
    dict for {label list} $verdicts {
        foreach verdict $list {
            puts [format "%-40s %6s ns against %6s ns: start_us %+.3f, %s" $label \
                [dict get $verdict step] [dict get $verdict reference] \
                [dict get $verdict moves start_us] [expr {[dict get $verdict pass] ? "passes" : "fails"}]]
        }
    }
    return $verdicts
}

# Print the figure for signoff, or run a study point or a study
outlay::bench::main startup {
    set mode [lindex $argv 0]
    if {$mode eq ""} {
        set run [outlay::bench::signoff_run startup]
        set time [rfia::startup::measure [dict get $run folder] [dict get $run header] \
            [dict get $run netlist] [dict get $run vdd]]
        puts [format "start_us = %.3f" [expr {$time * 1e6}]]
    } elseif {$mode eq "point" && $argc == 3} {
        set run [outlay::bench::signoff_run startup]
        set start [clock milliseconds]
        set figures [rfia::startup::figures [dict get $run folder] [dict get $run header] \
            [dict get $run netlist] [dict get $run vdd] [lindex $argv 1] [lindex $argv 2]]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts "study [dict get $figures start] [dict get $figures entry] $seconds"
    } elseif {$mode eq "study" && $argc >= 4} {
        source [file join $rfia::startup::root outlay study.tcl]
        source [file join $rfia::startup::root outlay limits.tcl]
        rfia::startup::study [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
    } else {
        error "usage: startup.tcl | startup.tcl point STEP PRINT | startup.tcl study FOLDER JOBS POINT..."
    }
}
