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
    return [expr {[dict get $avt $model] * [kit_factor $model $w $l] / sqrt($w * $l * $fingers)}]
}

# Return the factor by which the kit's card scales the threshold mismatch
# of a finger. The nfet_01v8 card multiplies its whole threshold term,
# mismatch included, by a length, width and area factor (1.18 at 4/0.5 um).
# The pfet_01v8 card adds its mismatch outside the factor.
proc outlay::mismatch::kit_factor {model w l} {
    if {$model ne "nfet_01v8"} {
        return 1.0
    }
    return [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
}

# Return the threshold spread that ngspice gives: the standard deviation
# in volts of the gate voltage of samples diode-connected devices, each
# forced to a current, with the kit's mismatch on (section tt_mm). Extra
# goes on each instance line, for example "m=4 mult=4".
proc outlay::mismatch::spread {folder model w l current samples seed {extra ""}} {
    return [parallel_spread $folder $model [list "w=$w l=$l $extra"] $current $samples $seed \
        "threshold spread $model w=$w l=$l $extra"]
}

# Return the instances of a netlist file whose names match a pattern, and
# whose drain is a net when one is given, as a list of {name model
# parameters}
proc outlay::mismatch::instances {path pattern {drain ""}} {
    if {[catch {open $path r} channel]} {
        error "mismatch: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase $pattern [lindex $words 0]]} {
            continue
        }
        lassign $words name node_d node_g node_s node_b cell
        if {$drain ne "" && $node_d ne $drain} {
            continue
        }
        if {![regexp {^sky130_fd_pr__([np]fet_01v8)$} $cell -> model]} {
            error "mismatch: $name in $path is a '$cell', not a kit FET"
        }
        lappend found [list $name $model [lrange $words 6 end]]
    }
    if {[llength $found] == 0} {
        error "mismatch: $path holds no instance $pattern[expr {$drain ne "" ? " on $drain" : ""}]"
    }
    return $found
}

# Return {model w l fingers} of instances placed in parallel; every one must
# be of the same model, width and length. The fingers are the sum of m.
proc outlay::mismatch::geometry {instances} {
    set fingers 0
    set shape {}
    foreach instance $instances {
        lassign $instance name model parameters
        set values [dict create m 1]
        foreach word $parameters {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![outlay::bench::is_number $value]} {
                error "mismatch: $name has the garbled parameter '$word'"
            }
            dict set values $key $value
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "mismatch: $name has no $key"
            }
        }
        set this [list $model [dict get $values w] [dict get $values l]]
        if {$shape ne "" && $shape ne $this} {
            error "mismatch: $name is $this, not $shape as the others"
        }
        set shape $this
        incr fingers [dict get $values m]
    }
    return [list {*}$shape $fingers]
}

# Return the spread of samples each made of several instances in parallel,
# one parameter text each, diode-connected and forced to a current together
proc outlay::mismatch::parallel_spread {folder model parameters current samples seed {title ""}} {
    set polarity [string index $model 0]
    if {$title eq ""} {
        set title "threshold spread $model, [llength $parameters] instances in parallel"
    }
    set lines [list "* $title" ".lib [outlay::bench::kit_lib] tt_mm" ".options seed=$seed" "vdd vdd 0 1.8"]
    for {set sample 0} {$sample < $samples} {incr sample} {
        set index 0
        foreach text $parameters {
            set name [expr {[llength $parameters] == 1 ? "x$sample" : "x${sample}_[incr index]"}]
            if {$polarity eq "p"} {
                lappend lines "$name g$sample g$sample vdd vdd sky130_fd_pr__$model $text"
            } else {
                lappend lines "$name g$sample g$sample 0 0 sky130_fd_pr__$model $text"
            }
        }
        if {$polarity eq "p"} {
            lappend lines "i$sample g$sample 0 dc $current"
        } else {
            lappend lines "i$sample vdd g$sample dc $current"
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
