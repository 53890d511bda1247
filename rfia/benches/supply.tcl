#!/usr/bin/env tclsh
# rfia supply bench

set rfia_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $rfia_root outlay waveform.tcl]

namespace eval rfia::supply {
    variable root $::rfia_root
    variable script [file normalize [info script]]
    variable cells {rfia_chop rfia_res rfia_pair rfia_ota rfia_bias rfia}
    variable period 20e-6
    variable settle 1
    variable periods 3
    variable step 100e-9

    # Both phases must leave the outputs at their common mode
    variable vocm 0.9
    variable window 0.25

    # Largest share between the held-phase figure and the running chopper
    variable agreement 1e-3
}

# Write the deck: the block from its operating point with each chopper
# phase held, phase a (chop high) and then phase b, and with the chopper
# running from 0 when a maximum step is given
proc rfia::supply::deck {header netlist vdd {step {}}} {
    variable period
    variable settle
    variable periods
    set high [format %g [expr {$period / 2 - 10e-9}]]
    set stop [expr {($settle + $periods) * $period}]
    set lines [list "rfia supply current, chopper held in each phase" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" \
        "vdd vdd 0 $vdd" "vocm vocm 0 0.9" "vinp inp 0 0.3" "vinn inn 0 0.3" \
        "vchop chop 0 dc $vdd pulse(0 $vdd 0 10n 10n $high $period)" \
        "vchopb chopb 0 dc 0 pulse($vdd 0 0 10n 10n $high $period)" \
        "cloadp outp 0 2p" "cloadn outn 0 2p" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3" \
        ".option gmin=1e-15" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]

    # Hold each phase. The op reads the dc values and the transient the
    # pulses, so the alter leaves the running chopper as written.
    foreach phase {a b} {
        if {$phase eq "b"} {
            lappend lines "alter vchop dc = 0" "alter vchopb dc = $vdd"
        }
        lappend lines "op" "let idd_$phase = -i(vdd)" "let outp_$phase = v(outp)" \
            "let outn_$phase = v(outn)" \
            "echo \"supply_$phase \$&idd_$phase \$&outp_$phase \$&outn_$phase\""
    }
    if {$step ne ""} {
        lappend lines "tran 10n $stop 0 [format %g $step]" "let idd = -i(vdd)" \
            "wrdata supply.dat idd"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the held phases from the log; return a dict of phase to
# {current outp outn}, refusing outputs away from vocm
proc rfia::supply::phases {log} {
    variable vocm
    variable window
    set phases {}
    foreach line [split $log \n] {
        if {![regexp {^supply_(\S+)} $line -> phase]} {
            continue
        }
        if {![regexp {^supply_([ab]) (\S+) (\S+) (\S+)$} [string trim $line] -> phase current outp outn]} {
            error "supply: unparsed phase line '[string trim $line]'"
        }
        foreach value [list $current $outp $outn] {
            if {![outlay::bench::is_number $value]} {
                error "supply: phase $phase holds '$value', not a number"
            }
        }
        if {[dict exists $phases $phase]} {
            error "supply: phase $phase is printed twice"
        }
        set common [expr {($outp + $outn) / 2.0}]
        if {abs($common - $vocm) > $window} {
            error [format "supply: in phase %s the outputs sit at a common mode of %.3f V,\
                more than %g V from vocm" $phase $common $window]
        }
        dict set phases $phase [list $current $outp $outn]
    }
    foreach phase {a b} {
        if {![dict exists $phases $phase]} {
            error "supply: the log holds no current for phase $phase"
        }
    }
    return $phases
}

# Return the supply current in A of a 50 % clock from the held phases.
# Each 10 ns edge is split at its midpoint, half to each phase.
proc rfia::supply::held {phases} {
    set sum 0.0
    foreach phase {a b} {
        set sum [expr {$sum + [lindex [dict get $phases $phase] 0]}]
    }
    return [expr {$sum / 2}]
}

# Return the running-chopper current in A from a record, averaged over
# whole chopper periods after the settling ones
proc rfia::supply::running {path} {
    variable period
    variable settle
    variable periods
    set wave [outlay::waveform::read $path {time idd}]
    return [outlay::waveform::average [dict get $wave time] [dict get $wave idd] \
        [expr {$settle * $period}] [expr {($settle + $periods) * $period}]]
}

# Run the deck in a folder; return a dict of the phases, the held figure
# in A and, with a step, the running figure in A
proc rfia::supply::measure {folder header netlist vdd {step {}}} {
    file mkdir $folder
    set channel [open [file join $folder supply.sp] w]
    puts -nonewline $channel [deck $header $netlist $vdd $step]
    close $channel
    file delete [file join $folder supply.dat]
    set log [outlay::bench::run_ngspice $folder supply.sp supply]
    set phases [phases $log]
    set figures [dict create phases $phases held [held $phases]]
    if {$step ne ""} {
        dict set figures running [running [file join $folder supply.dat]]
    }
    return $figures
}

# Return the difference of two figures as a share of the second
proc rfia::supply::difference {value reference} {
    foreach number [list $value $reference] {
        if {![outlay::bench::is_number $number]} {
            error "supply: '$number' is not a number"
        }
    }
    if {$reference == 0} {
        error "supply: a reference current of zero"
    }
    return [expr {$value / double($reference) - 1}]
}

# Return the first difference over the agreement, or {} when all hold.
# Rows is a list of {point held running}.
proc rfia::supply::disagreement {rows} {
    variable agreement
    if {[llength $rows] == 0} {
        error "supply: no point to compare"
    }
    foreach row $rows {
        lassign $row point held running
        set share [difference $held $running]
        if {!(abs($share) < $agreement)} {
            return [list $point $share]
        }
    }
    return {}
}

# Read the figures of one study run from its exit code and output:
# {phase_a phase_b running op_seconds seconds}. A failed, missing or
# garbled run fails.
proc rfia::supply::study_figures {code output} {
    return [outlay::study::line_figures $code $output 5]
}

# Run the held phases and the running chopper at the bench's step and at a
# quarter of it, at every corner at 27 degC and both supplies, and print
# both figures and their difference
proc rfia::supply::study {folder jobs} {
    variable root
    variable script
    variable cells
    variable step
    variable agreement
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set limits [outlay::limits::read [file join $root signoff rfia.limits.toml]]
    lassign [outlay::study::jobs_cores $jobs] jobs cores
    set folder [file normalize $folder]
    file delete -force $folder
    set netlist [outlay::study::write [file join $folder cells.spice] \
        [outlay::study::cells [lmap cell $cells {file join $root rfia schematic $cell.spice}]]]
    set init [outlay::bench::spice_init [file join $folder spice]]

    # Write the header of every point, twice with the quarter step
    set tasks {}
    set points {}
    set fine [expr {$step / 4}]
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        foreach vdd {1.62 1.98} {
            foreach run_step [list $step $fine] {
                set label [format "%s_27_%s_%gns" $name $vdd [expr {$run_step * 1e9}]]
                set run [file join $folder $label]
                set header [outlay::study::write_header $run $corner 27 $vdd]
                lappend tasks [dict create name $label folder $run \
                    command [list tclsh $script point $run_step] \
                    env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $run \
                        SIGNOFF_VDD $vdd SIGNOFF_TEMP 27 SIGNOFF_CORNER $name \
                        SPICE_USERINIT_DIR $init]]
            }
            lappend points [list $name $vdd]
        }
    }
    puts stderr "supply: [llength $tasks] runs in $folder"
    set results [outlay::study::run_all supply $jobs $tasks $cores]

    # Print both figures of every point
    set step_ns [format %g [expr {$step * 1e9}]]
    set fine_ns [format %g [expr {$fine * 1e9}]]
    puts [format "%-8s %5s %9s %9s %9s %10s %10s %9s %9s %8s %8s" corner vdd phase_a phase_b held \
        tran_${step_ns}ns tran_${fine_ns}ns held_pct step_pct op_s tran_s]
    set rows {}
    set failures 0
    foreach point $points {
        lassign $point name vdd
        set figures {}
        foreach run_step [list $step $fine] {
            set label [format "%s_27_%s_%gns" $name $vdd [expr {$run_step * 1e9}]]
            lassign [dict get $results $label] code output
            if {[catch {study_figures $code $output} values]} {
                puts [format "%-8s %5s  FAIL %s" $name $vdd $values]
                incr failures
                set figures {}
                break
            }
            lappend figures $values
        }
        if {[llength $figures] != 2} {
            continue
        }
        lassign [lindex $figures 0] phase_a phase_b coarse op_seconds seconds
        set running [lindex $figures 1 2]
        set held [expr {($phase_a + $phase_b) / 2}]
        lappend rows [list "$name 27 degC $vdd V" $held $running]
        puts [format "%-8s %5s %9.4f %9.4f %9.4f %10.4f %10.4f %+9.4f %+9.4f %8.2f %8.2f" $name $vdd \
            [expr {1e6 * $phase_a}] [expr {1e6 * $phase_b}] [expr {1e6 * $held}] \
            [expr {1e6 * $coarse}] [expr {1e6 * $running}] \
            [expr {100 * [difference $held $running]}] [expr {100 * [difference $coarse $running]}] \
            $op_seconds $seconds]
    }
    if {$failures} {
        error "$failures of [llength $points] points failed"
    }

    # Judge the held figure against the running chopper at the fine step
    puts ""
    set worst [outlay::study::worst [lmap row $rows {difference [lindex $row 1] [lindex $row 2]}] magnitude]
    lassign [lindex $rows $worst] point held running
    puts [format "Largest difference: %+.4f %% at %s (held %.4f uA, running %.4f uA)" \
        [expr {100 * [difference $held $running]}] $point [expr {1e6 * $held}] [expr {1e6 * $running}]]
    set missed [disagreement $rows]
    if {[llength $missed] == 0} {
        puts "supply study: PASS, the held phases give the running chopper within\
            [format %g [expr {100 * $agreement}]] % at every point"
        return 0
    }
    puts [format "supply study: FAIL, the held phases miss the running chopper by %+.4f %% at %s" \
        [expr {100 * [lindex $missed 1]}] [lindex $missed 0]]
    return 1
}

# Print the figure for signoff, or run a study point or the study
outlay::bench::main supply {
    set mode [lindex $argv 0]
    if {$mode eq ""} {
        set run [outlay::bench::signoff_run supply]
        set figures [rfia::supply::measure [dict get $run folder] [dict get $run header] \
            [dict get $run netlist] [dict get $run vdd]]
        set phases [dict get $figures phases]
        puts [format "idd_ua = %.4f" [expr {[dict get $figures held] * 1e6}]]
        puts [format "idd_a_ua = %.4f" [expr {[lindex [dict get $phases a] 0] * 1e6}]]
        puts [format "idd_b_ua = %.4f" [expr {[lindex [dict get $phases b] 0] * 1e6}]]
    } elseif {$mode eq "point" && $argc == 2} {
        set run [outlay::bench::signoff_run supply]
        set start [clock milliseconds]
        rfia::supply::measure [file join [dict get $run folder] op] [dict get $run header] \
            [dict get $run netlist] [dict get $run vdd]
        set op_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set start [clock milliseconds]
        set figures [rfia::supply::measure [dict get $run folder] [dict get $run header] \
            [dict get $run netlist] [dict get $run vdd] [lindex $argv 1]]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set phases [dict get $figures phases]
        puts "study [lindex [dict get $phases a] 0] [lindex [dict get $phases b] 0]\
            [dict get $figures running] $op_seconds $seconds"
    } elseif {$mode eq "study" && $argc == 3} {
        source [file join $rfia::supply::root outlay study.tcl]
        source [file join $rfia::supply::root outlay limits.tcl]
        exit [rfia::supply::study [lindex $argv 1] [lindex $argv 2]]
    } else {
        error "usage: supply.tcl | supply.tcl point STEP | supply.tcl study FOLDER JOBS"
    }
}
