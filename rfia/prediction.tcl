# rfia measured against the committed sizing report

set rfia_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $rfia_root rfia measured.tcl]

namespace eval rfia::prediction {
    variable root $::rfia_root
}

# Read the predicted table of one row from a sizing report. Returns a dict
# of point text to value in the row's unit.
proc rfia::prediction::read_report {path row unit} {
    if {![file isfile $path] || ![file readable $path]} {
        error "prediction: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Find the row's own section, a title underlined with tildes
    set start -1
    for {set index 0} {$index < [llength $lines] - 1} {incr index} {
        if {[lindex $lines $index] eq $row
                && [regexp {^~+$} [lindex $lines [expr {$index + 1}]]]} {
            set start [expr {$index + 2}]
            break
        }
    }
    if {$start < 0} {
        error "prediction: $path has no section for the row $row"
    }

    # Take the first simple table of the section
    set rules {}
    for {set index $start} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^~+$} $line]} {
            break
        }
        if {[regexp {^=+( +=+)*$} $line]} {
            lappend rules $index
            if {[llength $rules] == 3} {
                break
            }
        }
    }
    if {[llength $rules] != 3} {
        error "prediction: the $row section of $path holds no whole table"
    }
    lassign $rules top middle bottom
    set spans {}
    foreach match [regexp -all -indices -inline {=+} [lindex $lines $top]] {
        lappend spans $match
    }
    set header [cells [lindex $lines [expr {$top + 1}]] $spans]
    set column [lsearch -exact $header "Predicted $unit"]
    if {[lindex $header 0] ne "Point" || $column < 0} {
        error "prediction: the $row table of $path has the columns '[join $header {, }]', not\
            Point and Predicted $unit"
    }

    # Check each line's point and value
    set values [dict create]
    for {set index [expr {$middle + 1}]} {$index < $bottom} {incr index} {
        set fields [cells [lindex $lines $index] $spans]
        set where [lindex $fields 0]
        set value [lindex $fields $column]
        if {$where eq "" || ![outlay::number::decimal $value]} {
            error "prediction: $path:[expr {$index + 1}] is not a point with a number:\
                '[lindex $lines $index]'"
        }
        if {[dict exists $values $where]} {
            error "prediction: $path:[expr {$index + 1}] gives $where a second time"
        }
        dict set values $where $value
    }
    if {[dict size $values] == 0} {
        error "prediction: the $row table of $path holds no point"
    }
    return $values
}

# Split a line of a simple table at the columns of its rules
proc rfia::prediction::cells {line spans} {
    set result {}
    set count [llength $spans]
    for {set index 0} {$index < $count} {incr index} {
        set from [lindex $spans $index 0]
        set to [expr {$index == $count - 1 ? [string length $line] : [lindex $spans $index 1]}]
        lappend result [string trim [string range $line $from $to]]
    }
    return $result
}

# Compare every point of a row with the report. Returns {lines failed}.
proc rfia::prediction::check {limits report records row tolerance} {
    set unit [dict get $limits specs $row unit]
    set measured [rfia::measured::collect $limits $records [list $row] ""]
    set lines [list [format "%-42s %10s %10s %8s" Point Predicted Measured dB]]
    set failed 0
    foreach point [dict get $measured points $row] {
        set where [rfia::sizing::describe $point]
        if {![dict exists $report $where]} {
            error "prediction: the report has no $row at $where"
        }
        set predicted [dict get $report $where]
        foreach value [dict get $measured values $row $where] {
            set difference [rfia::measured::difference $value $predicted db]
            set over [expr {abs($difference) > $tolerance}]
            incr failed $over
            lappend lines [format "%-42s %10s %10s %+8.2f%s" $where $predicted $value $difference \
                [expr {$over ? "  over" : ""}]]
        }
    }
    return [list $lines $failed]
}

# Command line
proc rfia::prediction::main {words} {
    variable root
    set usage "usage: tclsh rfia/prediction.tcl -row ROW -db TOLERANCE ?-report FILE? ?-limits FILE? VALUES.csv"
    set options [dict create -row "" -db "" -report [file join $root doc sizing.rst] \
        -limits [file join $root signoff rfia.limits.toml]]
    while {[llength $words] > 1 && [string index [lindex $words 0] 0] eq "-"} {
        set words [lassign $words name value]
        if {![dict exists $options $name]} {
            error $usage
        }
        dict set options $name $value
    }
    if {[llength $words] != 1 || [dict get $options -row] eq ""
            || ![outlay::number::decimal [dict get $options -db]] || [dict get $options -db] <= 0} {
        error $usage
    }
    set row [dict get $options -row]
    set limits [outlay::limits::read [dict get $options -limits]]
    if {![dict exists $limits specs $row]} {
        error "prediction: the limits have no row $row"
    }
    set report [read_report [dict get $options -report] $row [dict get $limits specs $row unit]]
    set records [rfia::measured::read_values [lindex $words 0]]
    lassign [check $limits $report $records $row [dict get $options -db]] lines failed
    puts "$row prediction: measured in [lindex $words 0] against\
        [rfia::sizing::relative [dict get $options -report]], within [dict get $options -db] dB"
    puts [join $lines \n]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfia::prediction::main $argv} failed]} {
        puts stderr [expr {[string match prediction:* $failed] || [string match usage:* $failed]
            ? $failed : "prediction: $failed"}]
        puts "prediction: FAIL, the check could not run"
        exit 1
    }
    set row [lindex $argv [expr {[lsearch -exact $argv -row] + 1}]]
    if {$failed} {
        puts "$row prediction: FAIL, $failed value(s) over the tolerance"
        exit 1
    }
    puts "$row prediction: PASS"
}
