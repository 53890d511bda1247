#!/usr/bin/env tclsh
# rfia supply bench

source [file join [file dirname [info script]] .. .. outlay waveform.tcl]

namespace eval rfia::supply {
    variable period 20e-6
    variable settle 1
    variable periods 3
    variable step 100e-9
}

# Write the deck: the block from its operating point, chopper running
proc rfia::supply::deck {header netlist vdd} {
    variable period
    variable settle
    variable periods
    variable step
    set high [format %g [expr {$period / 2 - 10e-9}]]
    set stop [expr {($settle + $periods) * $period}]
    return [join [list "rfia supply current, chopper running" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" \
        "vdd vdd 0 $vdd" "vocm vocm 0 0.9" "vinp inp 0 0.3" "vinn inn 0 0.3" \
        "vchop chop 0 pulse(0 $vdd 0 10n 10n $high $period)" \
        "vchopb chopb 0 pulse($vdd 0 0 10n 10n $high $period)" \
        "cloadp outp 0 2p" "cloadn outn 0 2p" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3" ".option gmin=1e-15" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 10n $stop 0 $step" "let idd = -i(vdd)" "wrdata supply.dat idd" \
        "quit" ".endc" ".end"] \n]\n
}

# Run the deck in a folder and return the supply current in A, averaged
# over whole chopper periods after the settling ones
proc rfia::supply::measure {folder header netlist vdd} {
    variable period
    variable settle
    variable periods
    file mkdir $folder
    set channel [open [file join $folder supply.sp] w]
    puts -nonewline $channel [deck $header $netlist $vdd]
    close $channel
    file delete [file join $folder supply.dat]
    outlay::bench::run_ngspice $folder supply.sp supply
    set wave [outlay::waveform::read [file join $folder supply.dat] {time idd}]
    return [outlay::waveform::average [dict get $wave time] [dict get $wave idd] \
        [expr {$settle * $period}] [expr {($settle + $periods) * $period}]]
}

# Print the figure for signoff
outlay::bench::main supply {
    set run [outlay::bench::signoff_run supply]
    set idd [rfia::supply::measure [dict get $run folder] [dict get $run header] \
        [dict get $run netlist] [dict get $run vdd]]
    puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
}
