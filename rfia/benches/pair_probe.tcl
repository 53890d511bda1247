#!/usr/bin/env tclsh
# Input pair probe

source [file join [file dirname [info script]] .. .. outlay bench.tcl]
set lib [outlay::bench::kit_lib]
set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/probe/pair"}]
set widths {150 200 300 400}
set finger 12.5
set current 4u
set gate 0.355
set drain 0.3

# Write one deck for a corner and temperature. The source is held at AC
# ground by a large capacitor, as the tail is for a differential signal.
proc deck {path corner temp} {
    global lib widths finger current gate drain
    set lines [list "input pair probe $corner $temp" \
        ".lib $lib $corner" ".temp $temp"]
    foreach width $widths {
        set count [expr {round($width / $finger)}]
        lappend lines \
            "ib$width 0 s$width dc $current" \
            "xm$width d$width g$width s$width s$width sky130_fd_pr__pfet_01v8 w=$finger l=1 m=$count" \
            "cs$width s$width 0 1" \
            "vd$width d$width 0 $drain" \
            "vg$width g$width 0 $gate ac 1" \
            "h$width o$width 0 vd$width 1" \
            "ro$width o$width 0 1g"
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach width $widths {
        lappend lines "let vsg$width = v(s$width) - $gate" \
            "echo vsg $width \$&vsg$width"
    }
    foreach width $widths {
        lappend lines "noise v(o$width) vg$width dec 20 1 1k" \
            "echo noise $width \$&inoise_total" "setplot op1"
    }
    lappend lines ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Run every corner and collect the table
puts "# Written by rfia/benches/pair_probe.tcl; one side at $current, L = 1 um,\
    fingers of $finger um, noise over 1 Hz to 1 kHz in uVrms"
puts [format "%-7s %5s %6s %8s %10s" corner temp w_um vsg_v noise_uv]
foreach corner {tt ss ff sf fs} {
    foreach temp {-40 125} {
        set run $folder/$corner$temp
        file mkdir $run
        deck $run/probe.sp $corner $temp
        set output [exec ngspice -b $run/probe.sp 2>@1]
        foreach line [split $output \n] {
            if {[regexp {^(vsg|noise) (\d+) (\S+)} $line -> kind width value]} {
                set result($kind,$width) $value
            }
        }
        foreach width $widths {
            if {![info exists result(vsg,$width)] || ![info exists result(noise,$width)]} {
                puts stderr "pair_probe: $run gave no result for $width um"
                exit 1
            }
            puts [format "%-7s %5s %6s %8.3f %10.2f" $corner $temp $width \
                $result(vsg,$width) [expr {$result(noise,$width) * 1e6}]]
        }
        array unset result
    }
}
