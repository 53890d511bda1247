#!/usr/bin/env tclsh
# First-stage load noise probe

source [file join [file dirname [info script]] .. .. outlay bench.tcl]
set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/probe/load_noise"}]
set lib [outlay::bench::kit_lib]

puts "# Written by rfia/benches/load_noise.tcl (make probe-load-noise)"
puts "# nfet_01v8, L = 8 um, tt, 27 degC, VDS 0.55 V, 3.16 uA; drain noise from 1 Hz to 1 kHz"
puts [format "%-12s %10s %14s" "w x m (um)" "VGS (V)" "noise (nA rms)"]

# Find the gate voltage for the current, then integrate the drain noise
foreach {width count} {1 1 4 8 4 124} {
    set run [file join $folder w${width}_m$count]
    file mkdir $run
    set channel [open [file join $run noise.sp] w]
    puts $channel [join [list "* load noise w=$width m=$count" ".lib $lib tt" ".temp 27" \
        "vd d 0 0.55" "vsense d dd 0" \
        "x1 dd g 0 0 sky130_fd_pr__nfet_01v8 w=$width l=8 m=$count" \
        "vg g 0 dc 0.5 ac 1" "hout out 0 vsense 1" "rout out 0 1e9" \
        ".control" "set num_threads=1" "dc vg 0.3 1.5 0.001" "let drain = i(vsense)" \
        "meas dc vgs_found when drain=3.16e-6" "alter vg dc = \$&vgs_found" \
        "noise v(out) vg dec 10 1 1000" "setplot noise2" "print onoise_total" \
        ".endc" ".end"] \n]
    close $channel
    set log [outlay::bench::run_ngspice $run noise.sp load_noise]
    if {![regexp -line {^vgs_found\s+=\s+(\S+)} $log -> vgs]
            || ![regexp -line {^onoise_total = (\S+)} $log -> total]} {
        puts stderr "load_noise: $run printed no gate voltage or noise total"
        exit 1
    }
    puts [format "%-12s %10.4f %14.4f" "$width x $count" $vgs [expr {$total * 1e9}]]
}
