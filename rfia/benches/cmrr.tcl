#!/usr/bin/env tclsh
# rfia common-mode rejection bench

source [file join [file dirname [info script]] .. .. outlay cmrr.tcl]

namespace eval rfia::cmrr {
    variable frequency 50e3

    # Start the first-stage drains and the CMFB output near their values
    # as well. With the common node set alone, 11 of the row's 210 samples
    # reached a latched or non-physical operating point (Traps, Kit models
    # in ngspice). The deck also sets gmin as the supply bench does. With
    # neither, tt sample 21 settled with both outputs at the rail.
    variable nodeset ".nodeset v(xdut.dp)=0.62 v(xdut.dn)=0.62 v(xdut.cmfb)=0.52"
}

# Write the deck: AC at the chopper frequency with the chopper held in
# each phase, a differential and then a common-mode drive in each
proc rfia::cmrr::deck {header netlist vdd} {
    variable frequency
    variable nodeset
    set lines [list "rfia common-mode rejection, chopper held in each phase" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" \
        "vdd vdd 0 $vdd" "vocm vocm 0 0.9" \
        "vinp inp 0 dc 0.3 ac 0.5" "vinn inn 0 dc 0.3 ac 0.5 180" \
        "vchop chop 0 $vdd" "vchopb chopb 0 0" \
        "cloadp outp 0 2p" "cloadn outn 0 2p" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3" \
        $nodeset ".option gmin=1e-15" ".control" "set num_threads=1"]
    foreach phase {a b} {
        if {$phase eq "b"} {
            lappend lines "alter vchop dc = 0" "alter vchopb dc = $vdd" \
                "alter vinp acmag = 0.5" "alter vinn acmag = 0.5" "alter vinn acphase = 180"
        }
        lappend lines "op"
        foreach net {outp outn sp sn ca cb} {
            set probe [expr {$net in {outp outn} ? "v($net)" : "v(xdut.$net)"}]
            lappend lines "let op_${phase}_$net = $probe" "print op_${phase}_$net"
        }
        lappend lines "ac lin 1 $frequency $frequency" \
            "let add_${phase}_re = real(v(outp) - v(outn))" \
            "let add_${phase}_im = imag(v(outp) - v(outn))" \
            "print add_${phase}_re add_${phase}_im" \
            "alter vinp acmag = 1" "alter vinn acmag = 1" "alter vinn acphase = 0" \
            "ac lin 1 $frequency $frequency" \
            "let acd_${phase}_re = real(v(outp) - v(outn))" \
            "let acd_${phase}_im = imag(v(outp) - v(outn))" \
            "print acd_${phase}_re acd_${phase}_im"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Run the deck in a folder and return the complex gains of both phases,
# after a check of each phase's operating point, and the figure of the
# gain network alone
proc rfia::cmrr::measure {folder header netlist vdd} {
    file mkdir $folder
    set channel [open [file join $folder cmrr.sp] w]
    puts -nonewline $channel [deck $header $netlist $vdd]
    close $channel
    set log [outlay::bench::run_ngspice $folder cmrr.sp cmrr]
    set op [outlay::cmrr::operating $log $vdd 0.9 cmrr]
    set values [outlay::cmrr::parse $log cmrr]
    dict set values network_db [outlay::cmrr::network_db [dict get $op a]]
    return $values
}

# Return the lines that print the figures and the gains
proc rfia::cmrr::report {values} {
    set figures [outlay::cmrr::figures $values]
    set lines {}
    foreach name {cmrr_db cmrr_a_db cmrr_b_db cmrr_inband_est_db} {
        lappend lines [format "%s = %.3f" $name [dict get $figures $name]]
    }
    lappend lines [format "cmrr_network_db = %.3f" [dict get $values network_db]]
    foreach phase {a b} {
        foreach gain {add acd} {
            lassign [dict get $values ${gain}_$phase] re im
            lappend lines [format "%s_%s_re = %.6e" $gain $phase $re] \
                [format "%s_%s_im = %.6e" $gain $phase $im]
        }
    }
    return $lines
}

# Return the lines of a table of signoff's runs of this bench, one row a
# run, and for each corner the worst run and the one-sigma and three-sigma
# figures of all its samples and of the gain network alone. A run without
# its figures fails the table.
proc rfia::cmrr::table {runs} {
    set names {cmrr_a_db cmrr_b_db cmrr_db cmrr_network_db cmrr_inband_est_db}
    set rows {}
    foreach folder [glob -nocomplain -directory $runs -type d *_sample_*] {
        if {![regexp {^(\w+)_sample_(\d+)$} [file tail $folder] -> corner sample]} {
            error "cmrr: unexpected run folder $folder"
        }
        set path [file join $folder command.log]
        if {[catch {open $path r} channel]} {
            error "cmrr: $folder holds no command.log"
        }
        set log [read $channel]
        close $channel
        set row [list $corner $sample]
        foreach name $names {
            if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![outlay::bench::is_number $value]} {
                error "cmrr: $path holds no $name: [string trim $log]"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "cmrr: $runs holds no sample runs"
    }
    set rows [lsort -index 0 [lsort -index 1 -integer $rows]]

    set lines [list [format "%-8s %6s %9s %9s %9s %11s %11s" corner sample cmrr_a cmrr_b cmrr \
        network held_est]]
    foreach row $rows {
        lappend lines [format "%-8s %6d %9.3f %9.3f %9.3f %11.3f %11.3f" {*}$row]
    }
    lappend lines "" [format "%-8s %7s %13s %9s %9s %11s %11s %11s" corner samples \
        "worst (sample)" network 1sigma 3sigma net_1sigma net_3sigma]
    foreach corner [lsort -unique [lmap row $rows {lindex $row 0}]] {
        set mine [lsearch -all -inline -index 0 $rows $corner]
        set worst [lindex [lsort -real -index 4 $mine] 0]
        set total [outlay::cmrr::rms_db [lmap row $mine {lindex $row 4}]]
        set network [outlay::cmrr::rms_db [lmap row $mine {lindex $row 5}]]
        set three [expr {20 * log10(3)}]
        lappend lines [format "%-8s %7d %8.2f (%2d) %9.2f %9.2f %9.2f %11.2f %11.2f" $corner [llength $mine] \
            [lindex $worst 4] [lindex $worst 1] [lindex $worst 5] $total [expr {$total - $three}] \
            $network [expr {$network - $three}]]
    }
    return $lines
}

# Print the figures for signoff, or with -table RUNS the table of
# signoff's runs
outlay::bench::main cmrr {
    if {[lindex $argv 0] eq "-table"} {
        puts [join [rfia::cmrr::table [lindex $argv 1]] \n]
    } else {
        set run [outlay::bench::signoff_run cmrr]
        set values [rfia::cmrr::measure [dict get $run folder] [dict get $run header] \
            [dict get $run netlist] [dict get $run vdd]]
        puts [join [rfia::cmrr::report $values] \n]
    }
}
