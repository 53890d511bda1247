#!/usr/bin/env tclsh
# Supply current with the card's resistor coefficients

set rfia_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $rfia_root outlay study.tcl]
source [file join $rfia_root outlay limits.tcl]

namespace eval rfia::card_tc {
    variable root $::rfia_root
    variable cells {rfia_chop rfia_res rfia_pair rfia_ota rfia_bias rfia}
    variable points {{125 1.98} {-40 1.62} {-40 1.98}}
    variable row supply_current

    # Points where the copy with a flat body is run beside the kit's netlist
    variable checks {{tt 125 1.98} {tt -40 1.98}}
}

# Read the figure that the supply bench prints
proc rfia::card_tc::figure {output} {
    set lines [regexp -all -inline -line {^idd_ua = .*$} $output]
    if {[llength $lines] != 1} {
        error "card tc: the supply bench printed [llength $lines] idd_ua lines"
    }
    set value [string trim [lindex [split [lindex $lines 0] =] 1]]
    if {![outlay::bench::is_number $value] || $value <= 0} {
        error "card tc: the supply figure '$value' is garbled"
    }
    return $value
}

# Return the CSV text of the figures, in the form of signoff's values
proc rfia::card_tc::csv {row figures unit netlist} {
    set lines [list row,where,value,unit,netlist]
    foreach {where value} $figures {
        if {![outlay::bench::is_number $value]} {
            error "card tc: the figure at $where is garbled ('$value')"
        }
        lappend lines [join [list $row $where [format %.6g $value] $unit $netlist] ,]
    }
    return [join $lines \n]\n
}

# Return the supply bench task of one point
proc rfia::card_tc::task {name folder header netlist corner temp vdd init} {
    variable root
    return [dict create name $name folder $folder \
        command [list tclsh [file join $root rfia benches supply.tcl]] \
        env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
            SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_CORNER $corner SPICE_USERINIT_DIR $init]]
}

proc rfia::card_tc::main {folder csv_path jobs} {
    variable root
    variable cells
    variable points
    variable row
    variable checks

    # Check the tools and inputs
    if {[auto_execok ngspice] eq ""} {
        error "card tc: ngspice is not on the PATH"
    }
    set limits [outlay::limits::read [file join $root signoff rfia.limits.toml]]
    set maximum [outlay::limits::bound $limits $row max]
    set unit [dict get $limits specs $row unit]
    set text [outlay::study::cells [lmap cell $cells {file join $root rfia schematic $cell.spice}]]
    set folder [file normalize $folder]
    file delete -force $folder $csv_path
    set init [outlay::bench::spice_init [file join $folder spice]]

    puts "# Written by rfia/benches/card_tc.tcl (make check-card-tc) on [clock format [clock seconds] -format %Y-%m-%d]"
    puts "# The supply bench (rfia/benches/supply.tcl) on a copy of the schematic in which every"
    puts "# res_xhigh_po is a linear body and heads at its corner's value, with the card's"
    puts "# coefficients about tnom 25 degC (netlist card_tc). Row $row, max $maximum $unit."

    # Write the copies and the headers of every point
    set tasks {}
    set labels {}
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        set process [dict get $corner process]
        set res [dict get $corner res]
        set copy [outlay::study::write [file join $folder copies $name.spice] \
            [outlay::study::card_resistors $text $process $res]]
        foreach point $points {
            lassign $point temp vdd
            set where "$name temp=$temp vdd=$vdd"
            set run [file join $folder "${name}_${temp}_$vdd"]
            set header [outlay::study::write_header $run $corner $temp $vdd]
            lappend tasks [task $where $run $header $copy $name $temp $vdd $init]
            lappend labels $where card_tc
        }
    }

    # Run the kit's netlist and the copy with a flat body side by side
    set kit [outlay::study::write [file join $folder copies kit.spice] $text]
    foreach check $checks {
        lassign $check name temp vdd
        set corner [outlay::limits::corner $limits $name]
        set process [dict get $corner process]
        set res [dict get $corner res]
        set flat [outlay::study::write [file join $folder copies ${name}_flat.spice] \
            [outlay::study::card_resistors $text $process $res flat]]
        set where "$name temp=$temp vdd=$vdd"
        foreach {netlist label} [list $kit kit $flat flat] {
            set run [file join $folder "${name}_${temp}_${vdd}_$label"]
            set header [outlay::study::write_header $run $corner $temp $vdd]
            lappend tasks [task "$where $label" $run $header $netlist $name $temp $vdd $init]
            lappend labels $where $label
        }
    }
    puts stderr "card tc: [llength $tasks] supply runs on $jobs jobs in $folder"
    set results [outlay::study::run_all "card tc" $jobs $tasks]

    # Read every figure
    set figures {}
    set failures 0
    puts [format "%-30s %-8s %10s  %s" point netlist "$unit" result]
    foreach task $tasks {where label} $labels {
        lassign [dict get $results [dict get $task name]] code output
        if {[catch {
            if {$code} {
                error "the supply bench failed in [dict get $task folder]: [string trim $output]"
            }
            figure $output
        } value]} {
            puts [format "%-30s %-8s %10s  FAIL %s" $where $label - $value]
            incr failures
            continue
        }
        if {$label ne "card_tc"} {
            set reference($where,$label) $value
            puts [format "%-30s %-8s %10.4f" $where $label $value]
            continue
        }
        set result [outlay::study::under $value $maximum]
        if {$result ne "PASS"} {
            incr failures
        }
        lappend figures $where $value
        puts [format "%-30s %-8s %10.4f  %s" $where $label $value $result]
    }

    # Worst figure, the flat copy against the kit, and the CSV
    puts ""
    if {[llength $figures] == 0} {
        error "card tc: no supply figure was read"
    }
    set values [dict values $figures]
    set index [outlay::study::worst $values]
    puts [format "Worst point: %s, %.4f %s against %s %s" [lindex [dict keys $figures] $index] \
        [lindex $values $index] $unit $maximum $unit]
    foreach check $checks {
        lassign $check name temp vdd
        set where "$name temp=$temp vdd=$vdd"
        if {[info exists reference($where,kit)] && [info exists reference($where,flat)]} {
            puts [format "Flat copy against the kit's netlist at %s: %+.3f %%" $where \
                [expr {100 * [outlay::study::error_of $reference($where,flat) $reference($where,kit)]}]]
        }
    }
    outlay::study::write $csv_path [csv $row $figures $unit card_tc]
    set verdict [expr {$failures ? "FAIL" : "PASS"}]
    puts "card tc: $verdict, $failures of [llength $tasks] runs over $maximum $unit or not read"
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/review/card_tc"}]
    set csv_path [expr {$argc > 1 ? [lindex $argv 1] : "build/review/card_tc_supply.csv"}]
    set jobs [expr {$argc > 2 ? [lindex $argv 2] : 2}]
    if {[catch {rfia::card_tc::main $folder $csv_path $jobs} code]} {
        puts "card tc: FAIL, $code"
        exit 1
    }
    exit $code
}
