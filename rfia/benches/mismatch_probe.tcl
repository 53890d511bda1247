#!/usr/bin/env tclsh
# Threshold mismatch probe

source [file join [file dirname [info script]] .. .. outlay mismatch.tcl]
source [file join [file dirname [info script]] .. sizing.tcl]
set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/probe/mismatch"}]
set schematic [file join [file dirname [info script]] .. schematic]
set samples 200
set seeds {7 11 13}
set tolerance 0.10

puts "# Written by rfia/benches/mismatch_probe.tcl (make probe-mismatch)"
puts "# tt_mm, 27 degC, seeds $seeds of $samples diode-connected samples each; sigma of the gate voltage"
puts "# pooled over the seeds, each about its own mean"
puts "# model: outlay::mismatch::sigma_vth of the total finger count, with the card's geometry factor (kit)"
puts [format "%-10s %-34s %8s %12s %12s %7s %7s" model instance "ID uA" "ngspice mV" "model mV" ratio kit]

# Print a row: the spread, the model's sigma and their ratio
proc row {model label current sigma fingers w l} {
    set expected [outlay::mismatch::sigma_vth $model $w $l $fingers]
    set ratio [expr {$sigma / $expected}]
    puts [format "%-10s %-34s %8s %12.3f %12.3f %7.3f %7.3f" $model $label [format %.3g [expr {$current * 1e6}]] \
        [expr {$sigma * 1e3}] [expr {$expected * 1e3}] $ratio [outlay::mismatch::kit_factor $model $w $l]]
    flush stdout
    return $ratio
}

# Return the spread pooled over the seeds, of single instances or of
# instances in parallel
proc pooled {folder kind arguments} {
    global seeds samples
    set sum 0.0
    foreach seed $seeds {
        set run [file join $folder seed_$seed]
        if {$kind eq "single"} {
            lassign $arguments model w l current extra
            set sigma [outlay::mismatch::spread $run $model $w $l $current $samples $seed $extra]
        } else {
            lassign $arguments model parameters current title
            set sigma [outlay::mismatch::parallel_spread $run $model $parameters $current $samples $seed $title]
        }
        set sum [expr {$sum + $sigma * $sigma}]
    }
    return [expr {sqrt($sum / [llength $seeds])}]
}

# Single fingers, then four fingers with and without mult
foreach {model w l current extra fingers} {
    pfet_01v8 12.5 1 0.125e-6 "" 1
    nfet_01v8 4 8 0.09e-6 "" 1
    pfet_01v8 12.5 1 0.5e-6 "m=4 mult=4" 4
    pfet_01v8 12.5 1 0.5e-6 "m=4" 4
} {
    set label [string map {" " _ = ""} "${model}_$extra"]
    set sigma [pooled [file join $folder $label] single [list $model $w $l $current $extra]]
    row $model "$w/$l $extra" $current $sigma $fingers $w $l
}

# The block's own instance lines, each at its current at tt, 27 degC, 1.8 V
set sizes [outlay::sizefile::read [file join [file dirname [info script]] .. sizes.tcl]]
set solution [rfia::sizing::solve_point $sizes [rfia::sizing::devices $sizes] $rfia::sizing::typical_point]
set misses {}
foreach {cell pattern drain device label} {
    rfia_pair X* dp pair "pair side A, XA1 to XA16"
    rfia_ota XL1P "" load1 "first-stage load XL1P"
    rfia_ota XT "" tail "tail XT"
    rfia_ota XM2P "" stage2 "second stage XM2P"
    rfia_bias XN1 "" bias_n "bias diode XN1"
    rfia_bias XN2 "" bias_nk "bias XN2"
} {
    set instances [outlay::mismatch::instances [file join $schematic $cell.spice] $pattern $drain]
    lassign [outlay::mismatch::geometry $instances] model w l fingers
    set current [dict get $solution ops $device id]
    set parameters [lmap instance $instances {join [lindex $instance 2]}]
    set sigma [pooled [file join $folder $cell.$device] parallel \
        [list $model $parameters $current "threshold spread of $label in $cell.spice"]]
    set shape [lindex $instances 0 2]
    set text [expr {[llength $instances] > 1 ? "[llength $instances] x $w/$l [lrange $shape 2 end]" \
        : "$w/$l [lrange $shape 2 end]"}]
    set ratio [row $model "$text" $current $sigma $fingers $w $l]
    if {abs($ratio - 1) > $tolerance} {
        lappend misses "$label ($cell.spice) at [format %.3f $ratio]"
    }
}
puts ""
puts "Rows from the netlists judged against sigma_vth of their total finger count, within\
    [expr {round($tolerance * 100)}] % ([expr {$samples * [llength $seeds]}] samples)."
if {[llength $misses]} {
    puts "Outside: [join $misses {; }]"
} else {
    puts "Every row from the netlists agrees."
}
