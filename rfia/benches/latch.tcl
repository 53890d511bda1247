#!/usr/bin/env tclsh
# rfia latched first solutions

source [file join [file dirname [info script]] .. .. outlay study.tcl]
source [file join [file dirname [info script]] .. .. outlay waveform.tcl]

namespace eval rfia::latch {
    variable vdd 1.8
    variable vocm 0.9
    variable period 20e-6
    variable stop 200e-6
    variable step 200e-9
    variable window 0.25
    variable rail_margin 0.1
    variable cells {rfia_chop rfia_res rfia_pair rfia_ota rfia_bias rfia}

    # Nets of the top cell that the physical start keeps from the latched
    # solution
    variable kept {outp outn xdut.dp xdut.dn xdut.tail xdut.cmfb}

    # Mismatch samples at tt, 27 degC, 1.8 V whose first solution the
    # distortion bench found latched, with the inputs and chopper phase at
    # its time zero: {sample inp inn chop}. Its sample 21 starts at its
    # normal operating point in this deck, so it is not a case here.
    variable cases {
        {17 0.295 0.305 low}
    }
}

# Return the deck's lines up to the analysis: the block with the case's
# inputs, which return to 0.30 V after 1 us, and the chopper held until
# 10 us, then running
proc rfia::latch::circuit {title header cells inp inn chop} {
    variable vdd
    variable period
    set high [format %g [expr {$period / 2 - 10e-9}]]
    lassign [expr {$chop eq "low" ? "0 $vdd" : "$vdd 0"}] first second
    return [list $title ".include \"$header\"" ".include \"$cells\"" \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" \
        "vdd vdd 0 $vdd" "vocm vocm 0 0.9" \
        "vinp inp 0 pwl(0 $inp 1u 0.3)" "vinn inn 0 pwl(0 $inn 1u 0.3)" \
        "vchop chop 0 pulse($first $second 10u 10n 10n $high $period)" \
        "vchopb chopb 0 pulse($second $first 10u 10n 10n $high $period)" \
        "cloadp outp 0 2p" "cloadn outn 0 2p" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3"]
}

# Read the node voltages that 'print all' wrote after an operating point
proc rfia::latch::nodes {log} {
    set nodes [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value] && [string first # $name] < 0} {
            if {![outlay::bench::is_number $value]} {
                error "the operating point gives $name as '$value'"
            }
            dict set nodes $name $value
        }
    }
    foreach name {outp outn} {
        if {![dict exists $nodes $name]} {
            error "the operating point has no $name"
        }
    }
    return $nodes
}

# Return the nodes of an operating point that lie outside the rails
proc rfia::latch::outside {nodes} {
    variable vdd
    variable rail_margin
    set list {}
    dict for {name value} $nodes {
        if {$value > $vdd + $rail_margin || $value < -$rail_margin} {
            lappend list $name
        }
    }
    return $list
}

# Judge a case: the first solution must be latched, a latched solution
# with every node inside the rails is a latch of the circuit, and one with
# nodes outside them must recover from a physical start
proc rfia::latch::verdict {first outside last} {
    variable window
    variable vocm
    if {abs($first - $vocm) <= $window} {
        error "the case started at its normal operating point, so it tests nothing"
    }
    if {$outside == 0} {
        return "latched inside the rails"
    }
    return [expr {abs($last - $vocm) > $window ? "latched from a physical start" : "recovered"}]
}

# Run one case; return {first_cm outside_count last_cm highest_node}
proc rfia::latch::run {folder case} {
    variable cells
    variable kept
    variable vdd
    variable stop
    variable step
    global env
    lassign $case sample inp inn chop
    file mkdir $folder
    set env(SPICE_USERINIT_DIR) [outlay::bench::spice_init $folder]
    set header [outlay::study::write [file join $folder header.spice] [join [outlay::study::sample_header \
        "tt sample $sample" tt typ typ 27 $vdd $sample] \n]\n]
    set netlist [outlay::study::write [file join $folder cells.spice] [outlay::study::cells [lmap cell $cells {
        file join $outlay::bench::root rfia schematic $cell.spice
    }]]]

    # First solution under the usual node set
    set lines [circuit "rfia first solution" $header $netlist $inp $inn $chop]
    lappend lines ".control" "set num_threads=1" "op" "print all" "quit" ".endc" ".end"
    outlay::study::write [file join $folder op.sp] [join $lines \n]\n
    set nodes [nodes [outlay::bench::run_ngspice $folder op.sp latch]]
    set first [expr {([dict get $nodes outp] + [dict get $nodes outn]) / 2}]
    set outside [outside $nodes]
    set highest [lindex [lsort -real -decreasing [lmap {name value} $nodes {expr {abs($value)}}]] 0]

    # Physical start: the kept nets at their latched values, every node
    # outside the rails at the input common mode, then the chopper running
    set ics {}
    foreach name $kept {
        lappend ics "v($name)=[expr {min(max([dict get $nodes $name], 0.0), $vdd)}]"
    }
    foreach name $outside {
        lappend ics "v($name)=0.3"
    }
    set lines [circuit "rfia from a physical start near the first solution" $header $netlist $inp $inn $chop]
    lappend lines ".ic [join $ics { }]" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 10n $stop 0 $step" "wrdata latch.dat v(outp) v(outn)" "quit" ".endc" ".end"
    outlay::study::write [file join $folder latch.sp] [join $lines \n]\n
    file delete [file join $folder latch.dat]
    outlay::bench::run_ngspice $folder latch.sp latch
    set wave [outlay::waveform::read [file join $folder latch.dat] {time outp outn}]
    set last [expr {([lindex [dict get $wave outp] end] + [lindex [dict get $wave outn] end]) / 2}]
    return [list $first [llength $outside] $last $highest]
}

outlay::bench::main latch {
    set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/probe/latch"}]]
    puts "# tclsh rfia/benches/latch.tcl: tt mismatch samples at 27 degC, 1.8 V. The first solution"
    puts "# with the case's inputs and the chopper held, then a start with the outputs, first-stage"
    puts "# drains, tail and CMFB output at their values in it and every node outside the rails at"
    puts "# 0.3 V, the inputs at 0.30 V and the chopper running for\
        [format %g [expr {$rfia::latch::stop * 1e6}]] us. A case passes when its"
    puts "# latched solution needs nodes outside the rails and the physical start ends within\
        $rfia::latch::window V of vocm."
    puts [format "%-7s %6s %6s %5s %9s %8s %12s %9s  %s" sample inp inn chop first_cm outside \
        highest_v end_cm verdict]
    set failed 0
    foreach case $rfia::latch::cases {
        lassign $case sample inp inn chop
        lassign [rfia::latch::run [file join $folder sample_$sample] $case] first outside last highest
        set verdict [rfia::latch::verdict $first $outside $last]
        if {$verdict ne "recovered"} {
            incr failed
        }
        puts [format "%-7s %6.3f %6.3f %5s %9.4f %8d %12.4g %9.4f  %s" $sample $inp $inn $chop $first \
            $outside $highest $last $verdict]
    }
    if {$failed} {
        puts "latch: FAIL, $failed of [llength $rfia::latch::cases] cases latched"
        exit 1
    }
    puts "latch: PASS"
}
