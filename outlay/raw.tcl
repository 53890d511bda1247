# ngspice raw file reader

namespace eval outlay::raw {}

# Read every plot of a binary raw file. Each plot is a dict with name,
# points, variables (a list of names) and data (a flat list of doubles,
# point after point, all variables of a point together).
proc outlay::raw::read {path} {
    if {![file readable $path]} {
        error "raw: cannot read $path"
    }
    set handle [open $path rb]
    set bytes [::read $handle]
    close $handle

    set plots {}
    set offset 0
    set total [string length $bytes]
    while {$offset < $total} {
        set mark [string first "Binary:\n" $bytes $offset]
        if {$mark < 0} {
            error "raw: $path has a header with no binary section at byte $offset"
        }
        set header [string range $bytes $offset [expr {$mark - 1}]]
        set plot [parse_header $path $header]
        set start [expr {$mark + 8}]
        set count [expr {[dict get $plot points] * [llength [dict get $plot variables]]}]
        set width [expr {[dict get $plot complex] ? 16 : 8}]
        set end [expr {$start + $count * $width}]
        if {$end > $total} {
            error "raw: $path is truncated in plot [dict get $plot name]"
        }
        binary scan [string range $bytes $start [expr {$end - 1}]] q* values
        if {[dict get $plot complex]} {
            set real {}
            foreach {re im} $values {
                lappend real $re
            }
            set values $real
        }
        dict set plot data $values
        lappend plots $plot
        set offset $end
    }
    if {[llength $plots] == 0} {
        error "raw: $path holds no plot"
    }
    return $plots
}

# Parse the text header of one plot
proc outlay::raw::parse_header {path header} {
    set name ""
    set points -1
    set count -1
    set complex 0
    set variables {}
    set in_variables 0
    foreach line [split $header \n] {
        if {$in_variables} {
            if {[regexp {^\s+(\d+)\s+(\S+)\s} "$line " -> index variable]} {
                lappend variables $variable
                continue
            }
            set in_variables 0
        }
        switch -regexp -matchvar match -- $line {
            {^Plotname: (.*)$} { set name [lindex $match 1] }
            {^Flags: (.*)$} { set complex [string match *complex* [lindex $match 1]] }
            {^No. Variables: (\d+)$} { set count [lindex $match 1] }
            {^No. Points: (\d+)$} { set points [lindex $match 1] }
            {^Variables:} { set in_variables 1 }
        }
    }
    if {$name eq "" || $points < 0 || $count < 0 || [llength $variables] != $count} {
        error "raw: $path has a garbled plot header"
    }
    return [dict create name $name points $points variables $variables complex $complex]
}

# Return the column index of each variable of a plot, as a dict
proc outlay::raw::columns {plot} {
    set columns {}
    set index 0
    foreach variable [dict get $plot variables] {
        dict set columns $variable $index
        incr index
    }
    return $columns
}
