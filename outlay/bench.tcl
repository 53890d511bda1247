# Bench helpers

namespace eval outlay::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Return the kit's combined model library
proc outlay::bench::kit_lib {} {
    global env
    return $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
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
