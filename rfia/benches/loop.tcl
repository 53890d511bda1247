#!/usr/bin/env tclsh
# rfia loop bench

set here [file dirname [info script]]
source [file join $here .. .. outlay loop.tcl]
source [file join $here .. .. outlay bench.tcl]

proc fail {message} {
    puts stderr "loop: [regsub {^loop: } $message {}]"
    exit 1
}

# Read the run's settings
if {[catch {outlay::bench::signoff_run loop} run]} {
    fail $run
}
set header [file normalize [dict get $run header]]
set netlist [file normalize [dict get $run netlist]]
set folder [file normalize [dict get $run folder]]
set vdd [dict get $run vdd]
file mkdir $folder

# Cut the summing nodes and the CMFB output in a copy of the top cell
if {[catch {outlay::loop::copy $netlist rfia {sp sn cmfb} rfia_loop} copy]} {
    fail $copy
}
set channel [open $folder/loop_cells.spice w]
puts -nonewline $channel [dict get $copy text]
close $channel

set cuts [dict get $copy sides]
foreach net {sp sn cmfb} {
    lassign [dict get $cuts $net] driver gates moved
    puts "loop: $net cut, $moved gates moved to $gates, $driver stays with the rest of the net"
}
lassign [dict get $cuts sp] sp sp_gates
lassign [dict get $cuts sn] sn sn_gates
lassign [dict get $cuts cmfb] cmfb cmfb_gates

# Half p's R2 returns from outn, so the summing nodes are driven in
# antiphase for the differential loop, and the CMFB output alone carries
# the common mode
set breaks [dict create \
    dm [list [list $sp $sp_gates 1] [list $sn $sn_gates -1]] \
    cm [list [list $cmfb $cmfb_gates 1]]]
set sweep "dec 40 10 1g"

# Write the deck
set nodes [lmap port [dict get $copy ports] {expr {$port eq "vss" ? 0 : $port}}]
set lines [list "rfia loop: Tian's method at the summing nodes and the CMFB output" \
    ".include \"$header\"" ".include loop_cells.spice" \
    "xdut $nodes rfia_loop" \
    "vdd vdd 0 {vdd}" "vocm vocm 0 0.9" "vinp inp 0 0.3" "vinn inn 0 0.3" \
    "vchop chop 0 $vdd" "vchopb chopb 0 0" "cloadp outp 0 2p" "cloadn outn 0 2p"]
dict for {name sides} $breaks {
    lappend lines {*}[outlay::loop::sources $name $sides]
}

# Start the chopped nodes at the input common mode. From 0 V the
# operating point settled on the summing nodes at -6877 V (ff_hot at
# -40 degC and 1.98 V, chop low).
set nodeset ".nodeset v(outp)=0.9 v(outn)=0.9"
foreach net {ca cb} {
    if {$net in [dict get $copy nets]} {
        append nodeset " v(xdut.$net)=0.3"
    }
}

# Hold the chopper in each phase with alter, because a reset between the
# phases has also led to that operating point
lappend lines $nodeset ".control" "set num_threads=1" "set numdgt=10" "set wr_singlescale" \
    "set wr_vecnames"
foreach phase {high low} {
    if {$phase eq "low"} {
        lappend lines "alter vchop dc=0" "alter vchopb dc=$vdd"
    }
    lappend lines "op"
    foreach net {chop outp outn sp sn} {
        lappend lines "let op_$net = v($net)"
    }
    lappend lines "echo \"op $phase \$&op_chop \$&op_outp \$&op_outn \$&op_sp \$&op_sn\""
    dict for {name sides} $breaks {
        lappend lines {*}[outlay::loop::control $name $sides $sweep ${name}_$phase]
    }
}
lappend lines ".endc" ".end"
set channel [open $folder/loop.sp w]
puts $channel [join $lines \n]
close $channel

# Run both phases in one ngspice
if {[catch {outlay::bench::run_ngspice $folder loop.sp loop} log]} {
    fail $log
}

# Refuse an operating point off the rails or latched away from vocm, and
# a phase whose chopper did not move
foreach phase {high low} chop [list $vdd 0] {
    if {![regexp -line "^op $phase (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\\s*\$" $log -> \
            chop_op outp outn sp_op sn_op]} {
        fail "ngspice printed no operating point for chop $phase in $folder/ngspice.log"
    }
    foreach {net value} [list chop $chop_op outp $outp outn $outn sp $sp_op sn $sn_op] {
        if {![outlay::bench::is_number $value] || $value < -0.1 || $value > $vdd + 0.1} {
            fail "the operating point with chop $phase puts $net at $value V"
        }
    }
    if {abs($chop_op - $chop) > 1e-6} {
        fail "chop is at $chop_op V in the $phase phase"
    }
    if {abs(($outp + $outn) / 2.0 - 0.9) > 0.25} {
        fail "the operating point with chop $phase has the outputs at $outp and $outn V, far from vocm"
    }
    puts [format "loop: chop %s, outputs at %.4f and %.4f V, summing nodes at %.4f and %.4f V" \
        $phase $outp $outn $sp_op $sn_op]
}

# Read each loop in each phase
set figures {}
foreach phase {high low} {
    foreach name {dm cm} figure {pm_deg cm_pm_deg} words {differential common-mode} {
        if {[catch {
            lassign [outlay::loop::gain $name [dict get $breaks $name] $folder/${name}_$phase] \
                frequencies gains
            outlay::loop::margin $frequencies $gains
        } result]} {
            fail "chop $phase, $words loop: [regsub {^loop: } $result {}]"
        }
        puts [format "loop: chop %s, %s loop, %.2f deg at %.1f kHz, %.1f dB and %.1f deg at %.0f Hz" \
            $phase $words [dict get $result pm] [expr {[dict get $result fc] / 1e3}] \
            [expr {20 * log10([dict get $result dc])}] [dict get $result dc_phase] \
            [lindex $frequencies 0]]
        lappend figures [format "%s = %.2f" $figure [dict get $result pm]]
    }
}
puts [join $figures \n]
