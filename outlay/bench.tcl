# Bench helpers

namespace eval outlay::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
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
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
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
