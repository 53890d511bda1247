#!/usr/bin/env tclsh
# Length smoothness probe

source [file join [file dirname [info script]] .. .. outlay bench.tcl]
set lib [outlay::bench::kit_lib]
set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/probe/length"}]
file mkdir $folder

# Each scan holds one device for every length at one bias
set scans {
    nfet 4 ff 125 {vg g 0 0.8} {vd d 0 1.5} {vb b 0 0}
        {0.15 0.165 0.175 0.18 0.182 0.185 0.19 0.195 0.2 0.21 0.22 0.23 0.25}
    pfet 12.5 ss 125 {vg g 0 -0.8035} {vd d 0 -0.51} {vb b 0 0.815}
        {0.5 0.52 0.55 0.59 0.62 0.65 0.7 0.75 0.8 0.9 1}
}
puts "# Written by rfia/benches/length_probe.tcl; drain current and gds/ID against L at one bias"
puts [format "%-5s %6s %-6s %5s %7s %12s %8s" device w_um corner temp l_um id_a gds_id]
foreach {device width corner temp gate drain body lengths} $scans {
    set lines [list "length probe $device" ".lib $lib $corner" ".temp $temp" $gate $drain $body]
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "x$index d g 0 b sky130_fd_pr__${device}_01v8 w=$width l=$length"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set number 1} {$number <= $index} {incr number} {
        set at "@m.x$number.msky130_fd_pr__${device}_01v8"
        lappend lines "print $at\[id\] $at\[gds\]"
    }
    lappend lines ".endc" ".end"
    set handle [open $folder/$device.sp w]
    puts $handle [join $lines \n]
    close $handle

    # Run it and print each length
    set output [exec ngspice -b $folder/$device.sp 2>@1]
    set number 0
    foreach length $lengths {
        incr number
        set at "@m.x$number.msky130_fd_pr__${device}_01v8"
        foreach quantity {id gds} {
            if {![regexp -line "^[string map {. \\. [ \\[ ] \\]} $at]\\\[$quantity\\\] = (\\S+)" \
                    $output -> value($quantity)]} {
                puts stderr "length_probe: no $quantity for $device at L = $length"
                exit 1
            }
        }
        set current [expr {abs($value(id))}]
        puts [format "%-5s %6s %-6s %5s %7s %12.4e %8.4f" $device $width $corner $temp $length \
            $current [expr {$value(gds) / $current}]]
    }
}
