#!/usr/bin/env tclsh
# Instance multiplier probe

source [file join [file dirname [info script]] .. .. outlay bench.tcl]
set lib [outlay::bench::kit_lib]
set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/probe/mult"}]
file mkdir $folder

# Write the deck
set handle [open $folder/probe.sp w]
puts $handle [join [list "instance multiplier probe" ".lib $lib tt" ".temp -40" \
    "vg g 0 0.355" "vs s 0 1.4" \
    "xone d1 g s s sky130_fd_pr__pfet_01v8 w=200 l=1" "vone d1 0 0.3" \
    "xm d2 g s s sky130_fd_pr__pfet_01v8 w=5 l=1 m=40" "vm d2 0 0.3" \
    "xmult d3 g s s sky130_fd_pr__pfet_01v8 w=5 l=1 mult=40" "vmult d3 0 0.3" \
    ".control" "set num_threads=1" "dc vs 0.9 1.9 0.0005" \
    "meas dc one find v(s) when i(vone)=5e-6" \
    "meas dc m find v(s) when i(vm)=5e-6" \
    "meas dc mult find v(s) when i(vmult)=5e-6" ".endc" ".end"] \n]
close $handle

# Run it and print Vsg of each
set output [exec ngspice -b $folder/probe.sp 2>@1]
puts "# Written by rfia/benches/mult_probe.tcl; Vsg at 5 uA, tt, -40 degC"
foreach name {one m mult} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> source]} {
        puts stderr "mult_probe: no result for $name"
        exit 1
    }
    puts [format "%-5s %.3f V" $name [expr {$source - 0.355}]]
}
