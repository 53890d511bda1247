#!/usr/bin/env tclsh
# rfia distortion bench

set rfia_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $rfia_root outlay fft.tcl]
source [file join $rfia_root outlay study.tcl]
source [file join $rfia_root outlay limits.tcl]

namespace eval rfia::thd {
    variable root $::rfia_root
    variable script [file normalize [info script]]
    variable cells {rfia_chop rfia_res rfia_pair rfia_ota rfia_bias rfia}

    variable chopper 50e3
    variable tone 1e3
    variable amplitude 10e-3
    variable common 0.3
    variable window 1e-3
    variable settle 0.1e-3
    variable step 300e-9
    variable print 1200e-9

    # The study judges the maximum step at this print step
    variable study_print 10e-9
    variable highest 7
    variable count 20000

    # Demodulated by a square wave, the tone reaches the baseband at 2/pi of
    # its amplitude times R2/R1
    variable gain 10
    variable band 0.1
    variable vocm 0.9
    variable cm_band 0.25
}

# Write the deck: the chopper running and one tone at the carrier plus the
# baseband frequency, so the chopper brings it down to the baseband
# frequency. The amplitude is the differential peak, half on each input.
proc rfia::thd::deck {header netlist vdd step settle {print {}}} {
    variable chopper
    variable tone
    variable amplitude
    variable common
    variable window
    if {$print eq ""} {
        set print $rfia::thd::print
    }
    set period [expr {1.0 / $chopper}]
    set high [format %g [expr {$period / 2 - 10e-9}]]
    set stop [format %g [expr {$settle + $window}]]
    set frequency [format %g [expr {$chopper + $tone}]]

    # Start both inputs at the common mode, and guess the first stage and
    # the CMFB as well. With the outputs and summing nodes alone, two
    # mismatch samples at tt found a state with both outputs at a rail,
    # where the chopper then left them.
    set half [format %g [expr {$amplitude / 2}]]
    return [join [list "rfia distortion, chopper running" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" \
        "vdd vdd 0 $vdd" "vocm vocm 0 0.9" \
        "vinp inp 0 dc $common sin($common $half $frequency)" \
        "vinn inn 0 dc $common sin($common -$half $frequency)" \
        "vchop chop 0 pulse(0 $vdd 0 10n 10n $high [format %g $period])" \
        "vchopb chopb 0 pulse($vdd 0 0 10n 10n $high [format %g $period])" \
        "cloadp outp 0 2p" "cloadn outn 0 2p" \
        [join {".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3"
            "v(xdut.tail)=1.22 v(xdut.dp)=0.62 v(xdut.dn)=0.62 v(xdut.cmfb)=0.52"}] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran [format %g $print] $stop 0 [format %g $step]" "let vo = v(outp) - v(outn)" \
        "let cm = (v(outp) + v(outn)) / 2" "wrdata thd.dat vo cm" \
        "set nfreqs=8" "set fourgridsize=20000" "fourier [format %g $tone] vo" \
        "quit" ".endc" ".end"] \n]\n
}

# Return the amplitudes in V of the fundamental and its harmonics from a
# record of the differential output, over the window after the settling time
proc rfia::thd::reading {times values settle} {
    variable chopper
    variable tone
    variable window
    variable highest
    variable count
    set end [expr {$settle + $window}]

    # The stop time passes through a decimal print, so the record can end a
    # rounding error short of the window. End the window there.
    set last [lindex $times end]
    if {$end > $last && $end - $last < 1e-12} {
        set end $last
    }
    return [outlay::fft::harmonics $times $values $settle $end $tone $chopper $highest $count]
}

# Refuse a record whose outputs sit away from vocm or whose fundamental is
# not the demodulated tone
proc rfia::thd::check {times common_mode settle fundamental} {
    variable window
    variable amplitude
    variable gain
    variable band
    variable vocm
    variable cm_band
    set end [expr {min($settle + $window, [lindex $times end])}]
    set mean [outlay::waveform::average $times $common_mode $settle $end]
    if {abs($mean - $vocm) > $cm_band} {
        error [format "the outputs sit at %.4f V, more than %g V from vocm" $mean $cm_band]
    }
    set expected [expr {2.0 / acos(-1) * $amplitude * $gain}]
    if {abs($fundamental / $expected - 1) > $band} {
        error [format "the fundamental is %.4f mV, not within %g %% of %.4f mV" \
            [expr {1e3 * $fundamental}] [expr {100 * $band}] [expr {1e3 * $expected}]]
    }
}

# Read the distortion that ngspice's own fourier command printed
proc rfia::thd::fourier_pct {log} {
    set found [regexp -all -inline -line {THD:\s*(\S+)\s*%} $log]
    if {[llength $found] != 2 || ![outlay::bench::is_number [lindex $found 1]]} {
        error "the log holds no single fourier THD"
    }
    return [lindex $found 1]
}

# Run the deck in a folder; return the figures and the simulation time
proc rfia::thd::measure {folder header netlist vdd {step {}} {settle {}} {print {}}} {
    if {$step eq ""} {
        set step $rfia::thd::step
    }
    if {$settle eq ""} {
        set settle $rfia::thd::settle
    }
    file mkdir $folder
    set channel [open [file join $folder thd.sp] w]
    puts -nonewline $channel [deck $header $netlist $vdd $step $settle $print]
    close $channel
    file delete [file join $folder thd.dat]
    set start [clock milliseconds]
    set log [outlay::bench::run_ngspice $folder thd.sp thd]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set wave [outlay::waveform::read [file join $folder thd.dat] {time vo cm}]
    set amplitudes [reading [dict get $wave time] [dict get $wave vo] $settle]
    check [dict get $wave time] [dict get $wave cm] $settle [lindex $amplitudes 0]
    return [dict create thd_pct [outlay::fft::thd_pct $amplitudes] \
        fund_mv [expr {1e3 * [lindex $amplitudes 0]}] amplitudes $amplitudes \
        fourier_pct [fourier_pct $log] seconds $seconds]
}

# Run the bench at study points, each {corner temp vdd step_ns settle_us
# ?print_ns? ?sample?}, on jobs at once, print a line for each and judge
# the steps. Jobs is a count, or a list of cores such as 6,7 to pin each
# run to a core of its own.
proc rfia::thd::study {folder jobs points} {
    variable root
    variable script
    variable cells
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set limits [outlay::limits::read [file join $root signoff rfia.limits.toml]]
    set folder [file normalize $folder]
    lassign [outlay::study::jobs_cores $jobs] jobs cores
    set points [lmap point $points {study_point $point}]
    file delete -force $folder
    set netlist [outlay::study::write [file join $folder cells.spice] \
        [outlay::study::cells [lmap cell $cells {file join $root rfia schematic $cell.spice}]]]
    set init [outlay::bench::spice_init [file join $folder spice]]

    # Write the header of every point
    set tasks {}
    foreach point $points {
        lassign $point name temp vdd step_ns settle_us print_ns sample
        set corner [outlay::limits::corner $limits $name]
        set run [file join $folder "${name}_s${sample}_${temp}_${vdd}_${step_ns}ns_${settle_us}us_p${print_ns}ns"]
        set header [outlay::study::write_point_header $run $corner $temp $vdd $sample]
        lappend tasks [dict create name [file tail $run] folder $run \
            command [list tclsh $script point [expr {$step_ns * 1e-9}] [expr {$settle_us * 1e-6}] \
                [expr {$print_ns * 1e-9}]] \
            env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $run \
                SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_CORNER $name SPICE_USERINIT_DIR $init]]
    }
    set where [expr {[llength $cores] ? "cores [join $cores ,], one run a core" : "$jobs jobs"}]
    puts stderr "thd: [llength $tasks] runs on $where in $folder, the finest steps first"
    set longest [lsort -real -index 1 [lmap point $points task $tasks {list $task [lindex $point 3]}]]
    set results [outlay::study::run_all thd $jobs [lmap pair $longest {lindex $pair 0}] $cores]

    # Print the figures of every point
    set failures 0
    set runs {}
    puts [format "%-9s %6s %5s %5s %8s %9s %8s %10s %10s %11s %8s" corner sample temp vdd step_ns \
        settle_us print_ns thd_pct fund_mv fourier_pct seconds]
    foreach point $points task $tasks {
        lassign $point name temp vdd step_ns settle_us print_ns sample
        lassign [dict get $results [dict get $task name]] code output
        set head [format "%-9s %6s %5s %5s %8s %9s %8s" $name $sample $temp $vdd $step_ns $settle_us $print_ns]
        if {[catch {study_figures $code $output} figures]} {
            puts "$head  FAIL $figures"
            incr failures
            continue
        }
        puts [format "%s %10.5f %10.4f %11.5f %8.1f" $head {*}[dict values $figures]]
        lappend runs [list $point $figures]
    }
    if {$failures} {
        error "$failures of [llength $points] runs failed"
    }
    puts ""
    judge_study $runs
}

# Read the figures of one study run from its exit code and output; a
# failed, missing or garbled run fails
proc rfia::thd::study_figures {code output} {
    set values [outlay::study::line_figures $code $output 4]
    lassign $values pct mv fourier seconds
    return [dict create thd_pct $pct fund_mv $mv fourier_pct $fourier seconds $seconds]
}

# Fill in a study point's print step (10 ns) and sample (0, the corner
# itself) when they are left out
proc rfia::thd::study_point {point} {
    variable study_print
    if {[llength $point] ni {5 6 7}} {
        error "the study point '$point' is not {corner temp vdd step_ns settle_us ?print_ns? ?sample?}"
    }
    lassign $point name temp vdd step_ns settle_us print_ns sample
    if {$print_ns eq ""} {
        set print_ns [format %g [expr {$study_print * 1e9}]]
    }
    if {$sample eq ""} {
        set sample 0
    }
    foreach value [list $temp $vdd $step_ns $settle_us $print_ns] {
        if {![outlay::bench::is_number $value]} {
            error "the study point '$point' holds '$value', not a number"
        }
    }
    if {![string is integer -strict $sample] || $sample < 0} {
        error "the study point '$point' has the sample '$sample'"
    }
    return [list $name $temp $vdd $step_ns $settle_us $print_ns $sample]
}

# Return the bounds of the step rule: a hundredth of the row's limit on
# the distortion, in percentage points, and the 0.1 % to which the
# fundamental is held
proc rfia::thd::bounds {} {
    variable root
    set limits [outlay::limits::read [file join $root signoff rfia.limits.toml]]
    set maximum [outlay::limits::bound $limits thd max]
    if {[outlay::limits::bound $limits thd_corners max] != $maximum} {
        error "the rows thd and thd_corners have different limits"
    }
    return [dict create thd_pct [list absolute [expr {$maximum / 100.0}]] \
        fund_mv [list relative 1e-3]]
}

# Group study runs into series that differ only in one key (step or
# print) and return a dict of series label to {step figures} runs
proc rfia::thd::series {runs vary} {
    set groups {}
    foreach run $runs {
        lassign $run point figures
        lassign $point name temp vdd step_ns settle_us print_ns sample
        set where [expr {$sample ? "$name sample $sample" : "$name temp=$temp vdd=$vdd"}]
        if {$vary eq "step"} {
            set label "$where, settle $settle_us us, print $print_ns ns"
            set step $step_ns
        } else {
            set label "$where, settle $settle_us us, step $step_ns ns"
            set step $print_ns
        }
        dict lappend groups $label [list $step $figures]
    }
    return $groups
}

# Judge the maximum step at the default print step, then the print step at
# the chosen maximum step, and print the verdicts and the choice
proc rfia::thd::judge_study {runs} {
    set bounds [bounds]
    set resolution [lindex [dict get $bounds thd_pct] 1]
    puts [format "Rule: against a quarter of the step, thd_pct moves less than %g %% and fund_mv\
        less than %g %%" $resolution [expr {100 * [lindex [dict get $bounds fund_mv] 1]}]]
    set print_ns [format %g [expr {$rfia::thd::study_print * 1e9}]]
    set settle_us [format %g [expr {$rfia::thd::settle * 1e6}]]

    # Judge the maximum step
    set verdicts [judged [series $runs step] $bounds "print $print_ns ns" $settle_us]
    set step [outlay::study::largest $verdicts]
    puts "Chosen maximum step: $step ns"

    # Judge the print step at the chosen maximum step
    set chosen_print $print_ns
    set prints [judged [series $runs print] $bounds "step $step ns" $settle_us]
    if {[dict size $prints]} {
        set chosen_print [outlay::study::largest $prints]
    }
    puts "Chosen print step: $chosen_print ns"

    # Print the figures at the choice, as bounds under the resolution
    foreach run $runs {
        lassign $run point figures
        lassign $point name temp vdd step_ns run_settle run_print sample
        if {$step_ns != $step || $run_print != $chosen_print || $run_settle != $settle_us} {
            continue
        }
        set where [expr {$sample ? "$name sample $sample" : "$name temp=$temp vdd=$vdd"}]
        set pct [dict get $figures thd_pct]
        set text [expr {$pct < $resolution ? "under $resolution %" : [format "%.5f %%" $pct]}]
        puts [format "At %s: thd_pct %s (%.5f), fund_mv %.4f, %.1f s" $where $text $pct \
            [dict get $figures fund_mv] [dict get $figures seconds]]
    }
    return [list $step $chosen_print]
}

# Judge every series whose label ends in a tail at the default settling
# time and print one line a judged step; return a dict of series to
# verdicts
proc rfia::thd::judged {groups bounds tail settle_us} {
    set verdicts [outlay::study::judge_series $groups $bounds "*settle $settle_us us, $tail"]
    dict for {label list} $verdicts {
        foreach verdict $list {
            set moves [dict get $verdict moves]
            puts [format "%-46s %6s ns against %6s ns: thd_pct %+.5f, fund_mv %+.4f %%, %s" $label \
                [dict get $verdict step] [dict get $verdict reference] [dict get $moves thd_pct] \
                [expr {100 * [dict get $moves fund_mv]}] \
                [expr {[dict get $verdict pass] ? "passes" : "fails"}]]
        }
    }
    return $verdicts
}

# Read the lines that signoff sim prints for a bench into a dict of point
# to figure; a point given twice or a garbled figure fails
proc rfia::thd::sim_figures {path bench figure} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+ temp=\\S+ vdd=\\S+): (.*)\$" $line -> where values]} {
            continue
        }
        if {![regexp "(?:^|, )$figure=(\[^,\\s\]+)" $values -> value]
                || ![outlay::bench::is_number $value]} {
            error "$path gives no $figure for $bench at $where"
        }
        if {[dict exists $figures $where]} {
            error "$path gives $bench at $where twice"
        }
        dict set figures $where $value
    }
    if {[dict size $figures] == 0} {
        error "$path holds no $figure of $bench"
    }
    return $figures
}

# Print the fundamental of every point of a distortion run beside 2/pi of
# the tone times the gain that the ac bench read at the same point
proc rfia::thd::fundamental_check {thd_path ac_path} {
    variable amplitude
    set fundamentals [sim_figures $thd_path thd fund_mv]
    set gains [sim_figures $ac_path ac gain_db]
    puts [format "%-28s %10s %9s %11s %8s" point fund_mv gain_db expected_mv ratio]
    set ratios {}
    dict for {where fundamental} $fundamentals {
        if {![dict exists $gains $where]} {
            error "$ac_path has no gain at $where"
        }
        set gain [dict get $gains $where]
        set expected [expr {2.0 / acos(-1) * $amplitude * pow(10, $gain / 20.0) * 1e3}]
        set ratio [expr {$fundamental / $expected}]
        lappend ratios $ratio
        puts [format "%-28s %10.4f %9.4f %11.4f %8.5f" $where $fundamental $gain $expected $ratio]
    }
    puts [format "%d points, fund_mv over 2/pi x 10 mV x gain from %.5f to %.5f" \
        [llength $ratios] [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
}

# Print the figures for signoff, or run a study point or a study
outlay::bench::main thd {
    set mode [lindex $argv 0]
    if {$mode eq ""} {
        set run [outlay::bench::signoff_run thd]
        set figures [rfia::thd::measure [dict get $run folder] [dict get $run header] \
            [dict get $run netlist] [dict get $run vdd]]
        puts [format "thd_pct = %.5f" [dict get $figures thd_pct]]
        puts [format "fund_mv = %.4f" [dict get $figures fund_mv]]
    } elseif {$mode eq "point" && $argc in {3 4}} {
        set run [outlay::bench::signoff_run thd]
        set figures [rfia::thd::measure [dict get $run folder] [dict get $run header] \
            [dict get $run netlist] [dict get $run vdd] [lindex $argv 1] [lindex $argv 2] [lindex $argv 3]]
        puts "study [dict get $figures thd_pct] [dict get $figures fund_mv]\
            [dict get $figures fourier_pct] [dict get $figures seconds]"
    } elseif {$mode eq "fundamental" && $argc == 3} {
        rfia::thd::fundamental_check [lindex $argv 1] [lindex $argv 2]
    } elseif {$mode eq "study" && $argc >= 4} {
        rfia::thd::study [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
    } else {
        error "usage: thd.tcl | thd.tcl point STEP SETTLE ?PRINT? | thd.tcl study FOLDER JOBS POINT...\
            | thd.tcl fundamental THD_RUN AC_RUN"
    }
}
