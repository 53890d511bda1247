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
    variable step 200e-9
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
proc rfia::thd::deck {header netlist vdd step settle} {
    variable chopper
    variable tone
    variable amplitude
    variable common
    variable window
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
        "tran 10n $stop 0 [format %g $step]" "let vo = v(outp) - v(outn)" \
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
proc rfia::thd::measure {folder header netlist vdd {step {}} {settle {}}} {
    if {$step eq ""} {
        set step $rfia::thd::step
    }
    if {$settle eq ""} {
        set settle $rfia::thd::settle
    }
    file mkdir $folder
    set channel [open [file join $folder thd.sp] w]
    puts -nonewline $channel [deck $header $netlist $vdd $step $settle]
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

# Run the bench at study points, each {corner temp vdd step_ns settle_us},
# on jobs at once, and print a line for each
proc rfia::thd::study {folder jobs points} {
    variable root
    variable script
    variable cells
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set limits [outlay::limits::read [file join $root signoff rfia.limits.toml]]
    set folder [file normalize $folder]
    file delete -force $folder
    set netlist [outlay::study::write [file join $folder cells.spice] \
        [outlay::study::cells [lmap cell $cells {file join $root rfia schematic $cell.spice}]]]
    set init [outlay::bench::spice_init [file join $folder spice]]

    # Write the header of every point
    set tasks {}
    foreach point $points {
        lassign $point name temp vdd step_ns settle_us
        set corner [outlay::limits::corner $limits $name]
        set run [file join $folder "${name}_${temp}_${vdd}_${step_ns}ns_${settle_us}us"]
        set header [outlay::study::write_header $run $corner $temp $vdd]
        lappend tasks [dict create name [file tail $run] folder $run \
            command [list tclsh $script point [expr {$step_ns * 1e-9}] [expr {$settle_us * 1e-6}]] \
            env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $run \
                SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_CORNER $name SPICE_USERINIT_DIR $init]]
    }
    puts stderr "thd: [llength $tasks] runs on $jobs jobs in $folder"
    set results [outlay::study::run_all thd $jobs $tasks]

    # Print the figures of every point
    set failures 0
    puts [format "%-9s %5s %5s %8s %9s %10s %10s %11s %8s" corner temp vdd step_ns settle_us \
        thd_pct fund_mv fourier_pct seconds]
    foreach point $points task $tasks {
        lassign $point name temp vdd step_ns settle_us
        lassign [dict get $results [dict get $task name]] code output
        if {$code || ![regexp -line {^study (\S+) (\S+) (\S+) (\S+)$} $output -> pct mv fourier seconds]} {
            puts [format "%-9s %5s %5s %8s %9s  FAIL %s" $name $temp $vdd $step_ns $settle_us \
                [string trim $output]]
            incr failures
            continue
        }
        puts [format "%-9s %5s %5s %8s %9s %10.5f %10.4f %11.5f %8.1f" $name $temp $vdd \
            $step_ns $settle_us $pct $mv $fourier $seconds]
    }
    if {$failures} {
        error "$failures of [llength $points] runs failed"
    }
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
    } elseif {$mode eq "point" && $argc == 3} {
        set run [outlay::bench::signoff_run thd]
        set figures [rfia::thd::measure [dict get $run folder] [dict get $run header] \
            [dict get $run netlist] [dict get $run vdd] [lindex $argv 1] [lindex $argv 2]]
        puts "study [dict get $figures thd_pct] [dict get $figures fund_mv]\
            [dict get $figures fourier_pct] [dict get $figures seconds]"
    } elseif {$mode eq "fundamental" && $argc == 3} {
        rfia::thd::fundamental_check [lindex $argv 1] [lindex $argv 2]
    } elseif {$mode eq "study" && $argc >= 4} {
        rfia::thd::study [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
    } else {
        error "usage: thd.tcl | thd.tcl point STEP SETTLE | thd.tcl study FOLDER JOBS POINT...\
            | thd.tcl fundamental THD_RUN AC_RUN"
    }
}
