#!/usr/bin/env tclsh
# Input pair gate capacitance

source [file join [file dirname [info script]] .. .. outlay bench.tcl]
set lib [outlay::bench::kit_lib]
lassign [outlay::bench::netlist_arguments pair_cin build/probe/pair_cin] netlist folder
set run $folder/[file rootname [file tail $netlist]]
file mkdir $run

# Write the deck with one copy of the pair for each driven gate. The tail
# is held at AC ground, as it is for a differential signal.
set lines [list "pair gate capacitance" ".lib $lib tt" ".include $netlist" ".temp 27"]
foreach side {p n} {
    set gp [expr {$side eq "p" ? "ac 1" : ""}]
    set gn [expr {$side eq "n" ? "ac 1" : ""}]
    lappend lines \
        "x$side gp$side gn$side dp$side dn$side tail$side 0 rfia_pair" \
        "vgp$side gp$side 0 0.355 $gp" "vgn$side gn$side 0 0.355 $gn" \
        "vdp$side dp$side 0 0.3" "vdn$side dn$side 0 0.3" \
        "itail$side 0 tail$side 8u" "ctail$side tail$side 0 1"
}
lappend lines ".control" "set num_threads=1" "ac lin 1 10k 10k" \
    "print abs(imag(i(vgpp)))/(2*pi*10e3) abs(imag(i(vgnn)))/(2*pi*10e3)" \
    ".endc" ".end"
set handle [open $run/cin.sp w]
puts $handle [join $lines \n]
close $handle

# Run it and print each side in pF
set output [exec ngspice -b $run/cin.sp 2>@1]
puts "# Written by rfia/benches/pair_cin.tcl on [lindex $argv 0]; tt, 27 degC, 4 uA a side"
foreach {name source} {gp vgpp gn vgnn} {
    if {![regexp -line "abs\\(imag\\(i\\($source\\)\\)\\)/\\(2\\*pi\\*10e3\\) = (\\S+)" $output -> value]} {
        puts stderr "pair_cin: no capacitance at $name"
        exit 1
    }
    puts [format "c_%s %.3f pF" $name [expr {$value * 1e12}]]
}
