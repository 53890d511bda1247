#!/usr/bin/env tclsh
# Threshold mismatch probe

source [file join [file dirname [info script]] .. .. outlay mismatch.tcl]
set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/probe/mismatch"}]

puts "# Written by rfia/benches/mismatch_probe.tcl (make probe-mismatch)"
puts "# tt_mm, 27 degC, seed 7, 200 diode-connected samples each; sigma of the gate voltage"
puts [format "%-10s %-16s %8s %12s %12s" model instance "ID uA" "ngspice mV" "model mV"]

# Single fingers, then four fingers with and without mult
foreach {model w l current extra fingers} {
    pfet_01v8 12.5 1 0.125u "" 1
    nfet_01v8 4 8 0.09u "" 1
    pfet_01v8 12.5 1 0.5u "m=4 mult=4" 4
    pfet_01v8 12.5 1 0.5u "m=4" 4
} {
    set label [string map {" " _ = ""} "${model}_$extra"]
    set sigma [outlay::mismatch::spread [file join $folder $label] $model $w $l $current 200 7 $extra]
    puts [format "%-10s %-16s %8s %12.3f %12.3f" $model "$w/$l $extra" [string trimright $current u] \
        [expr {$sigma * 1e3}] [expr {[outlay::mismatch::sigma_vth $model $w $l $fingers] * 1e3}]]
}
