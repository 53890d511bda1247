# Threshold mismatch of the kit's FETs

source [file join [file dirname [info script]] bench.tcl]

namespace eval outlay::mismatch {
    # The kit's sw_mm_vth0 of each model in V um: delvto takes
    # sw_mm_vth0 * AGAUSS(0, 1, 1) / sqrt(l * w * mult)
    variable avt {nfet_01v8 3.356e-3 pfet_01v8 5.856e-3}
}

# Return the threshold sigma in volts of one device of fingers x w x l um
proc outlay::mismatch::sigma_vth {model w l fingers} {
    variable avt
    if {![dict exists $avt $model]} {
        error "mismatch: no threshold mismatch for '$model' (one of [dict keys $avt])"
    }
    foreach {name value} [list width $w length $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "mismatch: '$value' is not a $name"
        }
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "mismatch: '$fingers' is not a finger count"
    }
    return [expr {[dict get $avt $model] / sqrt($w * $l * $fingers)}]
}

# Return the threshold spread that ngspice gives: the standard deviation
# in volts of the gate voltage of samples diode-connected devices, each
# forced to a current, with the kit's mismatch on (section tt_mm). Extra
# goes on each instance line, for example "m=4 mult=4".
proc outlay::mismatch::spread {folder model w l current samples seed {extra ""}} {
    set polarity [string index $model 0]
    set lines [list "* threshold spread $model w=$w l=$l $extra" \
        ".lib [outlay::bench::kit_lib] tt_mm" ".options seed=$seed" "vdd vdd 0 1.8"]
    for {set sample 0} {$sample < $samples} {incr sample} {
        if {$polarity eq "p"} {
            lappend lines "x$sample g$sample g$sample vdd vdd sky130_fd_pr__$model w=$w l=$l $extra" \
                "i$sample g$sample 0 dc $current"
        } else {
            lappend lines "x$sample g$sample g$sample 0 0 sky130_fd_pr__$model w=$w l=$l $extra" \
                "i$sample vdd g$sample dc $current"
        }
    }
    lappend lines ".control" "set num_threads=1" "op" "print all" "quit" ".endc" ".end"
    file mkdir $folder
    set channel [open [file join $folder spread.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set log [outlay::bench::run_ngspice $folder spread.sp mismatch]

    # Read every gate voltage
    set values {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        if {![regexp -line "^g$sample = (\\S+)\$" $log -> value]
                || ![outlay::bench::is_number $value]} {
            error "mismatch: ngspice printed no gate voltage g$sample in $folder"
        }
        lappend values $value
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $samples}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($samples - 1))}]
}
