#!/usr/bin/env tclsh
# rfia in-band common-mode rejection, chopper running

source [file join [file dirname [info script]] cmrr.tcl]
source [file join [file dirname [info script]] .. .. outlay study.tcl]
source [file join [file dirname [info script]] .. .. outlay limits.tcl]

namespace eval rfia::inband {
    variable script [file normalize [info script]]
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cells {rfia_chop rfia_res rfia_pair rfia_ota rfia_bias rfia}
    variable period 20e-6
    variable settle 2
    variable periods 4
    variable step 100e-9

    # Common-mode and differential drive amplitudes in V. The common mode
    # swings the inputs from 0.05 to 0.55 V, where the switches still
    # conduct; the differential one keeps the outputs well inside the rails.
    variable amplitude {cm 0.25 dm 0.01}
}

# Write the transient deck of one drive: a 50 kHz sine in phase with the
# chopper, common-mode or differential, of a signed amplitude
proc rfia::inband::deck {header netlist vdd drive amplitude step options} {
    variable period
    variable settle
    variable periods
    set frequency [format %g [expr {1.0 / $period}]]
    set high [format %g [expr {$period / 2 - 10e-9}]]
    set stop [format %g [expr {($settle + $periods) * $period}]]
    switch -- $drive {
        cm {
            lassign [list $amplitude $amplitude] plus minus
        }
        dm {
            lassign [list [expr {$amplitude / 2.0}] [expr {-$amplitude / 2.0}]] plus minus
        }
        default {
            error "inband: unknown drive '$drive' (cm or dm)"
        }
    }
    set lines [list "rfia in-band rejection, $drive drive of $amplitude V, chopper running" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" \
        "vdd vdd 0 $vdd" "vocm vocm 0 0.9" \
        "vinp inp 0 sin(0.3 $plus $frequency 0 0 0)" \
        "vinn inn 0 sin(0.3 $minus $frequency 0 0 0)" \
        "vchop chop 0 pulse(0 $vdd 0 10n 10n $high $period)" \
        "vchopb chopb 0 pulse($vdd 0 0 10n 10n $high $period)" \
        "cloadp outp 0 2p" "cloadn outn 0 2p" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3" \
        $rfia::cmrr::nodeset ".option gmin=1e-15 $options" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 10n $stop 0 $step" "let vd = v(outp) - v(outn)" "let vc = (v(outp) + v(outn)) / 2" \
        "wrdata inband.dat vd vc" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

# Return the baseband differential output of a finished drive run. A run
# whose output common mode left vocm has latched, and fails.
proc rfia::inband::baseband {folder} {
    variable period
    variable settle
    set wave [outlay::waveform::read [file join $folder inband.dat] {time vd vc}]
    set common [outlay::cmrr::period_average [dict get $wave time] [dict get $wave vc] \
        $period [expr {$settle * $period}]]
    if {abs($common - 0.9) > $outlay::cmrr::vocm_slack} {
        error [format "inband: the outputs in %s average %.4f V, latched away from vocm" $folder $common]
    }
    return [outlay::cmrr::period_average [dict get $wave time] [dict get $wave vd] \
        $period [expr {$settle * $period}]]
}

# Write the header and the cells of a tt mismatch sample as signoff writes
# them into a folder; return their paths
proc rfia::inband::sample_files {folder seed} {
    variable root
    variable cells
    set header [outlay::study::write [file join $folder header.spice] \
        [join [outlay::study::sample_header "tt sample $seed" tt typ typ 27 1.8 $seed] \n]\n]
    set text [outlay::study::cells [lmap cell $cells {file join $root rfia schematic $cell.spice}]]
    set netlist [outlay::study::write [file join $folder cells.spice] $text]
    return [list $header $netlist]
}

# Return the tasks of one sample: the held-phase deck and the four drives,
# or else the drives given as {name kind amplitude} with their own time
# step and options
proc rfia::inband::tasks {folder seed {drives {}} {step {}} {options {}}} {
    variable amplitude
    variable script
    if {$step eq ""} {
        set step $rfia::inband::step
    }
    lassign [sample_files $folder $seed] header netlist
    set tasks {}
    if {$drives eq ""} {
        foreach drive {cm dm} {
            foreach sign {plus minus} {
                lappend drives [list ${drive}_$sign $drive \
                    [expr {($sign eq "plus" ? 1 : -1) * [dict get $amplitude $drive]}]]
            }
        }
        set held [file join $folder held]
        outlay::bench::spice_init $held
        outlay::study::write [file join $held cmrr.sp] [rfia::cmrr::deck $header $netlist 1.8]
        lappend tasks [dict create name $seed/held folder $held \
            command [list tclsh $script -run $held cmrr.sp]]
    }
    foreach drive $drives {
        lassign $drive name kind signed
        set run [file join $folder $name]
        outlay::bench::spice_init $run
        file delete [file join $run inband.dat]
        outlay::study::write [file join $run inband.sp] \
            [deck $header $netlist 1.8 $kind $signed $step $options]
        lappend tasks [dict create name $seed/$name folder $run \
            command [list tclsh $script -run $run inband.sp]]
    }
    return $tasks
}

# Return the figures of a finished sample: the held-phase ones from its
# log, and the conversion gains and in-band CMRR of the drives
proc rfia::inband::figures {folder} {
    variable amplitude
    set channel [open [file join $folder held ngspice.log] r]
    set log [read $channel]
    close $channel
    outlay::cmrr::operating $log 1.8 0.9 inband
    set values [outlay::cmrr::parse $log inband]
    set result [outlay::cmrr::figures $values]
    dict set result values $values
    foreach drive {cm dm} {
        set plus [baseband [file join $folder ${drive}_plus]]
        set minus [baseband [file join $folder ${drive}_minus]]
        dict set result ${drive}_offset [expr {($plus + $minus) / 2.0}]
        dict set result ${drive}_gain [outlay::cmrr::drive_gain $plus $minus [dict get $amplitude $drive]]
    }
    dict set result inband_db [outlay::cmrr::inband_db [dict get $result dm_gain] [dict get $result cm_gain]]
    return $result
}

# Run tasks on a number of jobs and fail on the first that failed
proc rfia::inband::run {jobs tasks} {
    set results [outlay::study::run_all inband $jobs $tasks]
    dict for {name result} $results {
        lassign $result code output
        if {$code} {
            error "run $name failed: [string trim $output]"
        }
    }
}

# Run one deck, for a task
if {[lindex $argv 0] eq "-run"} {
    lassign $argv - folder deck
    if {[catch {outlay::bench::run_ngspice $folder $deck inband} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}

# Return the figures that signoff printed for one run of the cmrr bench
proc rfia::inband::signoff_figures {path} {
    if {[catch {open $path r} channel]} {
        error "inband: cannot read $path; run signoff sim signoff/rfia.toml cmrr --schematic first"
    }
    set log [read $channel]
    close $channel
    set figures [dict create values [outlay::cmrr::parse $log inband]]
    foreach name {cmrr_a_db cmrr_b_db} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![outlay::bench::is_number $value]} {
            error "inband: $path holds no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# Return the largest difference between the held-phase figures of a
# sample and signoff's: in dB, and relative on the complex gains
proc rfia::inband::compare {result theirs} {
    set db 0.0
    foreach name {cmrr_a_db cmrr_b_db} {
        set db [expr {max($db, abs([dict get $result $name] - [dict get $theirs $name]))}]
    }
    set share 0.0
    dict for {name ours} [dict get $result values] {
        set difference [outlay::network::csub $ours [dict get $theirs values $name]]
        set share [expr {max($share, [outlay::network::cabs $difference] / [outlay::network::cabs $ours])}]
    }
    return [list $db $share]
}

# Print the figures of the samples, the numerical floor and the check
# against signoff's samples
outlay::bench::main inband {
    lassign $argv folder count jobs signoff_runs
    if {!([string is integer -strict $count] && $count >= 1 || $count eq "auto")
            || ![string is integer -strict $jobs] || $jobs < 1 || $signoff_runs eq ""} {
        error "usage: cmrr_inband.tcl FOLDER SAMPLES|auto JOBS SIGNOFF_RUNS"
    }
    set folder [file normalize $folder]
    set limits [outlay::limits::read [file join $rfia::inband::root signoff rfia.limits.toml]]
    set minimum [outlay::limits::bound $limits cmrr min]
    set samples [dict get $limits specs cmrr samples]
    set amplitude $rfia::inband::amplitude
    set started [clock milliseconds]
    puts "tt mismatch samples, 27 degC, 1.8 V, headers in signoff's form (seed N for sample N)"
    puts [format "Drives: common mode %g V, differential %g V, each at +A and -A; chopper %g kHz, %d periods settled, %d averaged, max step %g ns" \
        [dict get $amplitude cm] [dict get $amplitude dm] [expr {1e-3 / $rfia::inband::period}] \
        $rfia::inband::settle $rfia::inband::periods [expr {$rfia::inband::step * 1e9}]]

    # Time the first sample alone. With auto, the row's samples are run
    # when they take under 10 minutes at this pace, else the first 5.
    set first [clock milliseconds]
    rfia::inband::run $jobs [rfia::inband::tasks [file join $folder sample_1] 1]
    set seconds [expr {([clock milliseconds] - $first) / 1000.0}]
    puts [format "One sample (held-phase deck and four drives) on %d jobs: %.1f s" $jobs $seconds]
    if {$count eq "auto"} {
        set count [expr {$seconds * $samples < 600 ? $samples : 5}]
        puts [format "All %d samples would take about %.0f s, so %d are run" $samples \
            [expr {$seconds * $samples}] $count]
    }

    # Run the rest, then the floor on sample 1: the common-mode drive at
    # zero with two time steps, and at +A and -A with a tighter reltol
    set tasks {}
    for {set seed 2} {$seed <= $count} {incr seed} {
        lappend tasks {*}[rfia::inband::tasks [file join $folder sample_$seed] $seed]
    }
    set floor [file join $folder floor]
    lappend tasks {*}[rfia::inband::tasks $floor 1 {{zero cm 0}}] \
        {*}[rfia::inband::tasks $floor 1 {{zero_step cm 0}} 80e-9] \
        {*}[rfia::inband::tasks $floor 1 [list [list tight_plus cm [dict get $amplitude cm]] \
            [list tight_minus cm [expr {-[dict get $amplitude cm]}]]] {} reltol=1e-5]
    rfia::inband::run $jobs $tasks

    # Print a row a sample
    puts ""
    puts "Held-phase figures (AC at 50 kHz) beside the transient in-band CMRR, dB; gains in V/V"
    puts [format "%-6s %8s %8s %9s %9s %11s %10s %9s  %s" sample held_a held_b held_est \
        dm_gain cm_gain cm_offset inband verdict]
    set misses {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set result [rfia::inband::figures [file join $folder sample_$seed]]
        set verdict [outlay::cmrr::verdict [dict get $result inband_db] $minimum]
        if {$verdict ne "PASS"} {
            lappend misses "sample $seed at [format %.2f [dict get $result inband_db]] dB"
        }
        puts [format "%-6d %8.2f %8.2f %9.2f %9.4f %11.3e %10.3e %9.2f  %s" $seed \
            [dict get $result cmrr_a_db] [dict get $result cmrr_b_db] \
            [dict get $result cmrr_inband_est_db] [dict get $result dm_gain] \
            [dict get $result cm_gain] [dict get $result cm_offset] \
            [dict get $result inband_db] $verdict]
        set results($seed) $result
    }
    puts ""
    puts [format "In-band CMRR under %g dB: %s" $minimum [expr {[llength $misses] ? [join $misses ", "] : "none"}]]

    # Numerical floor
    set zero [rfia::inband::baseband [file join $floor zero]]
    set zero_step [rfia::inband::baseband [file join $floor zero_step]]
    set floor_gain [expr {abs($zero - $zero_step) / (2.0 * [dict get $amplitude cm])}]
    set tight [outlay::cmrr::drive_gain [rfia::inband::baseband [file join $floor tight_plus]] \
        [rfia::inband::baseband [file join $floor tight_minus]] [dict get $amplitude cm]]
    set dm_gain [dict get $results(1) dm_gain]
    puts ""
    puts "Numerical floor on sample 1, as a common-mode conversion gain:"
    puts [format "  common-mode drive at 0 V, max step 100 ns against 80 ns: %.3e V/V, an in-band ceiling of %.1f dB" \
        $floor_gain [expr {20 * log10(abs($dm_gain) / max($floor_gain, 1e-30))}]]
    puts [format "  cm gain at reltol 1e-3: %.4e V/V, at reltol 1e-5: %.4e V/V; in-band %.2f and %.2f dB" \
        [dict get $results(1) cm_gain] $tight [dict get $results(1) inband_db] \
        [outlay::cmrr::inband_db $dm_gain $tight]]

    # Same samples as signoff's
    puts ""
    puts "Held-phase figures against signoff's runs in $signoff_runs:"
    set compared 0
    set worst_db 0.0
    set worst_share 0.0
    for {set seed 1} {$seed <= $count} {incr seed} {
        set path [file join $signoff_runs tt_sample_$seed command.log]
        if {$seed > 1 && ![file exists $path]} {
            continue
        }
        set theirs [rfia::inband::signoff_figures $path]
        lassign [rfia::inband::compare $results($seed) $theirs] db share
        if {$seed == 1} {
            foreach name {cmrr_a_db cmrr_b_db} {
                puts [format "  sample 1 %s: %.3f here, %.3f in signoff's run" $name \
                    [dict get $results(1) $name] [dict get $theirs $name]]
            }
        }
        set worst_db [expr {max($worst_db, $db)}]
        set worst_share [expr {max($worst_share, $share)}]
        incr compared
    }
    puts [format "  %d samples compared: largest difference %.4f dB, %.2e of a complex gain" \
        $compared $worst_db $worst_share]
    if {$worst_db > 0.01 || $worst_share > 1e-4} {
        error "the held-phase figures differ from signoff's, so the samples are not signoff's"
    }
    puts [format "Whole run: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}
