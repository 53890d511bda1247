#!/usr/bin/env tclsh
# rfia noise bench

source [file join [file dirname [info script]] .. .. outlay noise.tcl]

namespace eval rfia::noise {
    variable start 1
    variable stop 1e3

    # The log-log rule on 20 points a decade is within 0.1 % of 200 points
    # on the block (tests/noise.tcl)
    variable per_decade 20

    # The R1 unit whose in-circuit value is checked against its probe
    variable check_unit xr1p1_1
    variable check_tolerance 0.005

    variable phases {a b}
    variable parts {network pair loads stage2 stage2_loads other}
}

# Return the part of the model that a device of the block belongs to
proc rfia::noise::part {device} {
    set path [split [string tolower $device] .]
    if {[lindex $path 1] ne "xdut"} {
        return other
    }
    set cell [lindex $path 2]
    set instance [lindex $path 3]
    if {$cell in {xres xchop}} {
        return network
    }
    if {$cell eq "xpair"} {
        return pair
    }
    if {$cell eq "xota"} {
        switch -- $instance {
            xl1p - xl1n { return loads }
            xm2p - xm2n { return stage2 }
            xl2p - xl2n { return stage2_loads }
        }
    }
    return other
}

# Write the deck: the block with each chopper phase held in turn, an
# operating point and a .noise of the differential output against a
# balanced differential input
proc rfia::noise::deck {header cells vdd} {
    variable start
    variable stop
    variable per_decade
    variable check_unit
    set unit xdut.xres.$check_unit
    set lines [list "rfia noise, chopper held in each phase" ".include \"$header\"" \
        ".include \"$cells\"" "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" \
        "vdd vdd 0 $vdd" "vocm vocm 0 0.9" "vcm cm 0 0.3" "vdm dm 0 dc 0 ac 1" \
        "einp inp cm dm 0 0.5" "einn inn cm dm 0 -0.5" \
        "vchop chop 0 $vdd" "vchopb chopb 0 0" "cloadp outp 0 2p" "cloadn outn 0 2p" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3" \
        ".control" "set num_threads=1" "set filetype=binary"]
    set plot 1
    foreach phase {a b} {
        if {$phase eq "b"} {
            lappend lines "alter vchop dc=0" "alter vchopb dc=$vdd"
        }
        lappend lines "op" \
            "let unit_v = v($unit.t1) - v($unit.t2)" \
            "let unit_i = @r.$unit.rend1\[i\]" \
            "echo \"op $phase \$&v(chop) \$&v(outp) \$&v(outn) \$&v(xdut.sp) \$&v(xdut.sn) \$&unit_v \$&unit_i\"" \
            "noise v(outp,outn) vdm dec $per_decade $start $stop 1" \
            "setplot noise$plot" "write noise_$phase.raw" \
            "setplot noise[expr {$plot + 1}]" \
            "echo \"total $phase \$&inoise_total\""
        incr plot 2
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read and check one phase's operating point from the log; return the
# in-circuit value of the R1 unit in ohm
proc rfia::noise::operating {log phase vdd} {
    if {![regexp -line "^op $phase (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\\s*\$" $log \
            -> chop outp outn sp sn unit_v unit_i]} {
        error "ngspice printed no operating point for phase $phase"
    }
    foreach {net value} [list chop $chop outp $outp outn $outn sp $sp sn $sn unit_v $unit_v unit_i $unit_i] {
        if {![outlay::bench::is_number $value]} {
            error "phase $phase: $net reads '$value'"
        }
    }
    foreach {net value} [list outp $outp outn $outn sp $sp sn $sn] {
        if {$value < -0.1 || $value > $vdd + 0.1} {
            error "the operating point of phase $phase puts $net at $value V"
        }
    }
    set expected [expr {$phase eq "a" ? $vdd : 0}]
    if {abs($chop - $expected) > 1e-6} {
        error "chop is at $chop V in phase $phase"
    }
    if {abs(($outp + $outn) / 2.0 - 0.9) > 0.25} {
        error "the operating point of phase $phase has the outputs at $outp and $outn V, far from vocm"
    }
    if {abs($unit_i) < 1e-9} {
        error "the R1 unit carries [format %.3g $unit_i] A in phase $phase, too little to read"
    }
    return [expr {$unit_v / $unit_i}]
}

# Read ngspice's own integrated input noise of a phase from the log
proc rfia::noise::ngspice_total {log phase} {
    if {![regexp -line "^total $phase (\\S+)\\s*\$" $log -> value]
            || ![outlay::bench::is_number $value] || $value <= 0} {
        error "ngspice printed no integrated noise for phase $phase"
    }
    return $value
}

# Run the bench in a folder; return a dict of figures in V and the lines
# to print
proc rfia::noise::measure {folder header netlist vdd} {
    variable check_unit
    variable check_tolerance
    variable phases
    variable parts
    file mkdir $folder
    set channel [open $netlist r]
    set text [read $channel]
    close $channel

    # Measure each unit's body under the run's header, then add its noise
    set units [outlay::noise::units [outlay::noise::instances $text]]
    set bodies [outlay::noise::measure_bodies [file join $folder probe] $header $units]
    lassign [outlay::noise::inject $text $bodies] copy count
    set cells [file join $folder noise_cells.spice]
    set channel [open $cells w]
    puts $channel $copy
    close $channel
    set notes {}
    dict for {unit body} $bodies {
        lappend notes [format "noise: %s um body %.2f kOhm" [join $unit /] [expr {$body / 1e3}]]
    }
    lappend notes "noise: body noise added across $count res_xhigh_po instances"

    # Run both phases in one ngspice
    set channel [open [file join $folder noise.sp] w]
    puts -nonewline $channel [deck $header $cells $vdd]
    close $channel
    foreach phase $phases {
        file delete [file join $folder noise_$phase.raw]
    }
    set log [outlay::bench::run_ngspice $folder noise.sp noise]

    # Check the R1 unit in the circuit against its probe, then integrate
    set figures [dict create]
    foreach phase $phases {
        set in_circuit [operating $log $phase $vdd]
        set probe [check_value $text $bodies]
        set share [expr {$in_circuit / $probe - 1}]
        lappend notes [format "noise: phase %s, R1 unit %s %.2f kOhm in the circuit, %.2f kOhm probed (%+.3f %%)" \
            $phase $check_unit [expr {$in_circuit / 1e3}] [expr {$probe / 1e3}] [expr {100 * $share}]]
        if {abs($share) > $check_tolerance} {
            error [lindex $notes end]
        }

        set spectrum [outlay::noise::read_spectrum [file join $folder noise_$phase.raw]]
        set total [outlay::noise::total $spectrum]
        set split [outlay::noise::parts $spectrum rfia::noise::part]
        set miss [outlay::noise::check_parts $total $split]
        set theirs [ngspice_total $log $phase]
        set gain [expr {[lindex [dict get $spectrum output] 0] / [lindex [dict get $spectrum input] 0]}]
        lappend notes [format "noise: phase %s, gain %.2f dB at %g Hz, %.4f uV rms (ngspice %.4f), parts %+.3f %%" \
            $phase [expr {20 * log10($gain)}] [lindex [dict get $spectrum frequency] 0] \
            [expr {$total * 1e6}] [expr {$theirs * 1e6}] [expr {100 * $miss}]]
        dict set figures $phase [dict create total $total parts $split ngspice $theirs]
    }

    # Report the worse phase, also referred to the carrier
    set totals [dict map {phase figure} $figures {dict get $figure total}]
    set worse [outlay::noise::worse $totals]
    set result [dict create worse $worse notes $notes]
    dict set result vn [dict get $totals $worse]
    dict set result vn_carrier [expr {[dict get $totals $worse] * acos(-1) / 2}]
    foreach phase $phases {
        dict set result vn_$phase [dict get $totals $phase]
        dict set result ngspice_$phase [dict get $figures $phase ngspice]
    }
    set split [dict get $figures $worse parts]
    foreach name $parts {
        dict set result vn_$name [expr {[dict exists $split $name] ? [dict get $split $name] : 0.0}]
    }
    return $result
}

# Return the probed body of the R1 unit that the check reads
proc rfia::noise::check_value {text bodies} {
    variable check_unit
    foreach instance [outlay::noise::instances $text] {
        if {[string equal -nocase [dict get $instance name] $check_unit]
                && [dict get $instance cell] eq "rfia_res"} {
            return [dict get $bodies [list [dict get $instance w] [dict get $instance l]]]
        }
    }
    error "the netlist has no $check_unit in rfia_res"
}

# Print the figures for signoff
outlay::bench::main noise {
    set run [outlay::bench::signoff_run noise]
    if {[catch {rfia::noise::measure [file normalize [dict get $run folder]] \
            [file normalize [dict get $run header]] [file normalize [dict get $run netlist]] \
            [dict get $run vdd]} result]} {
        error [regsub {^noise: } $result {}]
    }
    puts [join [dict get $result notes] \n]
    puts "noise: phase [dict get $result worse] is the worse"
    foreach name {vn vn_carrier vn_a vn_b vn_network vn_pair vn_loads vn_stage2 vn_stage2_loads vn_other} {
        puts [format "%s_uv = %.4f" $name [expr {[dict get $result $name] * 1e6}]]
    }
}
