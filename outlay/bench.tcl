# Bench helpers

namespace eval outlay::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # BSIM4's cgg holds the intrinsic charge only; with the overlap
    # capacitances it makes the whole dQg/dVg
    variable gate_parts {cgg cgso cgdo cgbo}
}

# Return the kit's combined model library
proc outlay::bench::kit_lib {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
}

# Run ngspice on a deck in its folder and return its log; fail on a
# non-zero exit or an error line, naming the caller
proc outlay::bench::run_ngspice {folder deck name} {
    set saved [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck >& ngspice.log} message]
    cd $saved
    if {[catch {open [file join $folder ngspice.log] r} channel]} {
        error "$name: ngspice left no log in $folder"
    }
    set log [read $channel]
    close $channel
    if {$code} {
        error "$name: ngspice failed in $folder: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|simulation\(s\) aborted} $line]} {
            error "$name: ngspice reported '$line' in $folder"
        }
    }
    return $log
}

# Read NETLIST ?folder? from the command line, exiting on a bad call
proc outlay::bench::netlist_arguments {name default_folder} {
    global argc argv
    if {$argc < 1} {
        puts stderr "usage: $name.tcl NETLIST ?folder?"
        exit 2
    }
    set netlist [file normalize [lindex $argv 0]]
    if {![file readable $netlist]} {
        puts stderr "$name: cannot read $netlist"
        exit 1
    }
    set folder [expr {$argc > 1 ? [lindex $argv 1] : $default_folder}]
    return [list $netlist $folder]
}

# Return the whole gate capacitance of a dict of .op values
proc outlay::bench::gate_capacitance {op} {
    variable gate_parts
    set total 0.0
    foreach part $gate_parts {
        set total [expr {$total + [dict get $op $part]}]
    }
    return $total
}

# Return 1 for a finite number in plain decimal or exponent form
proc outlay::bench::is_number {value} {
    return [expr {[regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
        && abs($value) < 1e30}]
}

# Return the lines that place one transistor with its own gate, drain and
# body sources and its source at 0. The voltages are magnitudes, as the
# tables give them, and a pfet takes them negative.
proc outlay::bench::biased_device {label model polarity vgs vds vsb size} {
    set sign [expr {$polarity eq "p" ? -1 : 1}]
    return [list \
        "vg_$label g_$label 0 dc [expr {$sign * $vgs}]" \
        "vd_$label d_$label 0 dc [expr {$sign * $vds}]" \
        "vb_$label b_$label 0 dc [expr {-$sign * $vsb}]" \
        "x$label d_$label g_$label 0 b_$label $model $size"]
}

# Return the control lines that echo op values of placed transistors, one
# "op LABEL QUANTITY VALUE" line each; devices is a list of {label model}
proc outlay::bench::echo_op {devices quantities} {
    set lines {}
    foreach device $devices {
        lassign $device label model
        foreach quantity $quantities {
            lappend lines "let ${quantity}_$label = @m.x$label.m$model\[$quantity\]" \
                "echo \"op $label $quantity \$&${quantity}_$label\""
        }
    }
    return $lines
}

# Read the echoed op values into a dict of label to quantity to value.
# Every label must have every quantity exactly once, as a finite number;
# describe turns a label into the words of a message.
proc outlay::bench::parse_op {text labels quantities who {describe {}}} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^op\M} $line]} {
            continue
        }
        if {![regexp {^op (\w+) (\w+) (\S+)$} $line -> label quantity value]
                || $quantity ni $quantities} {
            error "$who: unparsed op line '$line'"
        }
        set words [string trim "$describe $label"]
        if {$label ni $labels} {
            error "$who: op line for $words, which is not in the deck"
        }
        if {![is_number $value]} {
            error "$who: the $quantity of $words is garbled ('$value')"
        }
        if {[dict exists $values $label $quantity]} {
            error "$who: the $quantity of $words is printed twice"
        }
        dict set values $label $quantity $value
    }
    foreach label $labels {
        foreach quantity $quantities {
            if {![dict exists $values $label $quantity]} {
                error "$who: ngspice printed no $quantity for [string trim "$describe $label"]"
            }
        }
    }
    return $values
}

# Return what signoff gives a command bench: the header and netlist paths,
# the run folder, the supply and the temperature. A missing one fails.
proc outlay::bench::signoff_run {who} {
    global env
    set run [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR
            vdd SIGNOFF_VDD temp SIGNOFF_TEMP corner SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$who: $name is not set; signoff runs this bench"
        }
        dict set run $key $env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $run $key]]} {
            error "$who: cannot read the $key [dict get $run $key]"
        }
    }
    if {![is_number [dict get $run vdd]] || [dict get $run vdd] <= 0} {
        error "$who: SIGNOFF_VDD is '[dict get $run vdd]', not a supply"
    }
    return $run
}

# Write the start-up file that signoff gives ngspice into a folder, for runs
# made outside signoff, so both behave alike
proc outlay::bench::spice_init {folder} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"
        "set ngbehavior=hsa"} \n]
    close $channel
    return [file normalize $folder]
}

# Run a command bench's body when its script is the one started, and exit 1
# with the bench's name on any error
proc outlay::bench::main {who body} {
    global argv0
    set script [info script]
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} {
        return
    }
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$who: $message"
        exit 1
    }
}
