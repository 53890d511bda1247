#!/usr/bin/env tclsh
# rfia latched outputs

source [file join [file dirname [info script]] .. .. outlay study.tcl]
source [file join [file dirname [info script]] .. .. outlay waveform.tcl]

namespace eval rfia::latch {
    variable period 20e-6
    variable stop 200e-6
    variable step 200e-9
    variable window 0.25
    variable cells {rfia_chop rfia_res rfia_pair rfia_ota rfia_bias rfia}

    # Mismatch samples at tt, 27 degC, 1.8 V whose first solution was found
    # latched by the distortion bench, with the inputs and chopper phase at
    # its time zero: {sample inp inn chop}. Its sample 21 started at its
    # normal operating point in this deck, so it is not a case here.
    variable cases {
        {17 0.295 0.305 low}
    }
}

# Write the deck: the first solution under the usual node set with the
# case's inputs and the chopper held, then the inputs at 0.30 V and the
# chopper running
proc rfia::latch::deck {header cells inp inn chop} {
    variable period
    variable stop
    variable step
    set vdd 1.8
    set high [format %g [expr {$period / 2 - 10e-9}]]
    set start [expr {$chop eq "low" ? "0 $vdd" : "$vdd 0"}]
    lassign $start chop_start chopb_start
    return [join [list "rfia outputs after a latched first solution" \
        ".include \"$header\"" ".include \"$cells\"" \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" \
        "vdd vdd 0 $vdd" "vocm vocm 0 0.9" \
        "vinp inp 0 pwl(0 $inp 1u 0.3)" "vinn inn 0 pwl(0 $inn 1u 0.3)" \
        "vchop chop 0 pulse($chop_start $chopb_start 10u 10n 10n $high $period)" \
        "vchopb chopb 0 pulse($chopb_start $chop_start 10u 10n 10n $high $period)" \
        "cloadp outp 0 2p" "cloadn outn 0 2p" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 10n $stop 0 $step" "wrdata latch.dat v(outp) v(outn)" \
        "quit" ".endc" ".end"] \n]\n
}

# Judge a case by its output common mode at the start and the end
proc rfia::latch::verdict {first last} {
    variable window
    if {abs($first - 0.9) <= $window} {
        error "the case started at its normal operating point, so it tests nothing"
    }
    return [expr {abs($last - 0.9) > $window ? "latched" : "recovered"}]
}

# Run one case; return {start_cm end_cm}
proc rfia::latch::run {folder case} {
    variable cells
    lassign $case sample inp inn chop
    file mkdir $folder
    outlay::bench::spice_init $folder
    set header [outlay::study::write [file join $folder header.spice] [join [outlay::study::sample_header \
        "tt sample $sample" tt typ typ 27 1.8 $sample] \n]\n]
    set netlist [outlay::study::write [file join $folder cells.spice] [outlay::study::cells [lmap cell $cells {
        file join $outlay::bench::root rfia schematic $cell.spice
    }]]]
    outlay::study::write [file join $folder latch.sp] [deck $header $netlist $inp $inn $chop]
    file delete [file join $folder latch.dat]
    global env
    set env(SPICE_USERINIT_DIR) $folder
    outlay::bench::run_ngspice $folder latch.sp latch
    set wave [outlay::waveform::read [file join $folder latch.dat] {time outp outn}]
    set first [expr {([lindex [dict get $wave outp] 0] + [lindex [dict get $wave outn] 0]) / 2}]
    set last [expr {([lindex [dict get $wave outp] end] + [lindex [dict get $wave outn] end]) / 2}]
    return [list $first $last]
}

outlay::bench::main latch {
    set cases $rfia::latch::cases
    set window $rfia::latch::window
    set stop $rfia::latch::stop
    set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/probe/latch"}]]
    puts "# tclsh rfia/benches/latch.tcl (make check-latch): tt mismatch samples at 27 degC, 1.8 V"
    puts "# first solution with the case's inputs and the chopper held, then inputs at 0.30 V and"
    puts "# the chopper running for [format %g [expr {$stop * 1e6}]] us; latched when the output common mode"
    puts "# ends more than $window V from vocm"
    puts [format "%-7s %6s %6s %5s %10s %10s  %s" sample inp inn chop start_cm end_cm verdict]
    set latched 0
    foreach case $cases {
        lassign $case sample inp inn chop
        lassign [rfia::latch::run [file join $folder sample_$sample] $case] first last
        set verdict [rfia::latch::verdict $first $last]
        if {$verdict eq "latched"} {
            incr latched
        }
        puts [format "%-7s %6.3f %6.3f %5s %10.4f %10.4f  %s" $sample $inp $inn $chop $first $last $verdict]
    }
    if {$latched} {
        puts "latch: FAIL, $latched of [llength $cases] cases end latched"
        exit 1
    }
    puts "latch: PASS"
}
