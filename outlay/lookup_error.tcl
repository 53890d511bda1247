# Table lookup error

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval outlay::lookup_error {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss ff}
    variable temps {-40 125}
    variable count 24
    variable seed 130
    variable gm_id_limits {5 22}
    variable printed [concat {id gm gds gmbs} $::outlay::bench::gate_parts]
    variable quantities {id_w gm_id gds_id gmb_id cgg_w}
}

# Return the median of a list of numbers
proc outlay::lookup_error::median {values} {
    if {[llength $values] == 0} {
        error "lookup error: the median of an empty list"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Return {value index} of the value of largest magnitude, sign kept; the
# first one wins a tie
proc outlay::lookup_error::worst {values} {
    if {[llength $values] == 0} {
        error "lookup error: the worst of an empty list"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "lookup error: '$value' is not a number"
        }
        if {abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return [list [lindex $values $best] $best]
}

# Read the op values that the deck echoes into a dict of device index to
# a dict of values
proc outlay::lookup_error::parse_op {text count} {
    variable printed
    set labels {}
    for {set device 1} {$device <= $count} {incr device} {
        lappend labels $device
    }
    return [outlay::bench::parse_op $text $labels $printed "lookup error" device]
}

# Return the keys of the blocks that the lookup blends for a query
proc outlay::lookup_error::neighbours {handle l vsb vds} {
    set axes [outlay::table::field $handle axes]
    set keys {{}}
    foreach axis {l vsb vds} value [list $l $vsb $vds] scale {log linear linear} {
        set pairs [outlay::table::bracket $handle $axis $value $scale]
        if {[llength $pairs] < 2} {
            error "lookup error: $axis $value is a grid point of [outlay::table::field $handle path]"
        }
        set grown {}
        foreach key $keys {
            foreach pair $pairs {
                lappend grown [concat $key [list [lindex [dict get $axes $axis] [lindex $pair 0]]]]
            }
        }
        set keys $grown
    }
    return $keys
}

# Return the gm/ID span {low high} that every neighbouring block holds,
# kept inside the limits and clear of the flat top near the peak
proc outlay::lookup_error::gm_id_span {handle l vsb vds} {
    variable gm_id_limits
    lassign $gm_id_limits low high
    foreach key [neighbours $handle $l $vsb $vds] {
        set gm_id [dict get [outlay::table::block $handle $key] gm_id]
        set low [expr {max($low, 1.1 * [lindex $gm_id end])}]
        set high [expr {min($high, 0.9 * max(0.0, [tcl::mathfunc::max {*}$gm_id]))}]
    }
    if {$high <= $low} {
        error "lookup error: no gm/ID span at l $l, vsb $vsb, vds $vds in\
            [outlay::table::field $handle path]"
    }
    return [list $low $high]
}

# Return the query points of a table. Each point lies between two grid
# values on every axis, at 20 to 80 % of the interval; L steps through the
# intervals in turn. The draws do not depend on the table, so a set meets
# the same L, VSB, VDS and gm/ID fraction at every corner.
proc outlay::lookup_error::query_points {handle} {
    variable count
    variable seed
    set axes [outlay::table::field $handle axes]
    set l_axis [dict get $axes l]
    set vsb_axis [dict get $axes vsb]
    set vds_axis [dict get $axes vds]
    expr {srand($seed)}

    # Lengths between grid points start where the table takes them
    set first 0
    while {[lindex $l_axis $first] < [outlay::table::field $handle l_off_grid_from]} {
        incr first
    }

    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set step [expr {$first + $index % ([llength $l_axis] - 1 - $first)}]
        set low [lindex $l_axis $step]
        set high [lindex $l_axis [expr {$step + 1}]]
        set l [format %.4g [expr {$low * pow($high / $low, 0.2 + 0.6 * rand())}]]

        set step [expr {int(rand() * ([llength $vsb_axis] - 1))}]
        set low [lindex $vsb_axis $step]
        set high [lindex $vsb_axis [expr {$step + 1}]]
        set vsb [format %.4f [expr {$low + (0.2 + 0.6 * rand()) * ($high - $low)}]]

        set step [expr {int(rand() * ([llength $vds_axis] - 1))}]
        set low [lindex $vds_axis $step]
        set high [lindex $vds_axis [expr {$step + 1}]]
        set vds [format %.4f [expr {$low + (0.2 + 0.6 * rand()) * ($high - $low)}]]

        set fraction [expr {rand()}]
        lassign [gm_id_span $handle $l $vsb $vds] low high
        set target [format %.3f [expr {$low + $fraction * ($high - $low)}]]
        lappend points [dict create l $l vsb $vsb vds $vds fraction $fraction target $target]
    }
    return $points
}

# Write the .op deck with one device for each looked-up point. The whole
# kit library is loaded here, not the FET files that the sweep keeps.
proc outlay::lookup_error::write_deck {path handle points} {
    variable printed
    set model [outlay::table::field $handle model]
    set width [outlay::table::field $handle finger_w]
    set corner [outlay::table::field $handle corner]
    set polarity [outlay::table::field $handle polarity]
    set lines [list "* lookup error $model w=$width $corner [outlay::table::field $handle temp]" \
        ".lib [outlay::bench::kit_lib] $corner" \
        ".temp [outlay::table::field $handle temp]" ".option nomod"]

    # Place one device a point, source at 0 and body reverse biased
    set device 0
    set placed {}
    foreach point $points {
        incr device
        lappend lines {*}[outlay::bench::biased_device $device $model $polarity \
            [format %.6f [dict get $point table vgs]] [dict get $point vds] \
            [dict get $point vsb] "w=$width l=[dict get $point l]"]
        lappend placed [list $device $model]
    }

    # Print the op values
    lappend lines ".control" "set num_threads=1" "op" \
        {*}[outlay::bench::echo_op $placed $printed] "quit" ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Return the percent errors of the lookup against the direct values
proc outlay::lookup_error::errors {point op width} {
    set id [expr {abs([dict get $op id])}]
    if {$id <= 0.0} {
        error "lookup error: no drain current at [describe $point]"
    }
    set direct [dict create \
        id_w [expr {$id / $width}] \
        gm_id [expr {[dict get $op gm] / $id}] \
        gds_id [expr {[dict get $op gds] / $id}] \
        gmb_id [expr {[dict get $op gmbs] / $id}] \
        cgg_w [expr {[outlay::bench::gate_capacitance $op] / $width}]]
    set result {}
    dict for {name value} $direct {
        if {$value == 0.0} {
            error "lookup error: the direct $name is zero at [describe $point]"
        }
        dict set result $name [expr {100.0 * ([dict get $point table $name] / $value - 1.0)}]
    }
    return $result
}

# Describe a query point in one line
proc outlay::lookup_error::describe {point} {
    return [format "l=%s vsb=%s vds=%s gm/ID=%s" [dict get $point l] \
        [dict get $point vsb] [dict get $point vds] [dict get $point target]]
}

# Look up every query point of one table, simulate them and return the
# points, each with its lookup and its errors
proc outlay::lookup_error::check_table {set_name corner temp folder} {
    set handle [outlay::table::load $set_name $corner $temp]
    set points {}
    foreach point [query_points $handle] {
        set found [outlay::table::lookup $handle -l [dict get $point l] \
            -vsb [dict get $point vsb] -vds [dict get $point vds] -gm_id [dict get $point target]]
        dict set point table $found
        lappend points $point
    }

    set run [file join $folder $set_name ${corner}_$temp]
    file delete -force $run
    file mkdir $run
    write_deck [file join $run op.sp] $handle $points
    set values [parse_op [outlay::bench::run_ngspice $run op.sp "lookup error"] [llength $points]]

    set checked {}
    set device 0
    foreach point $points {
        incr device
        dict set point errors [errors $point [dict get $values $device] \
            [outlay::table::field $handle finger_w]]
        lappend checked $point
    }
    return $checked
}

# Return {median worst index} of one quantity over a list of points
proc outlay::lookup_error::statistics {points name} {
    set values [lmap point $points {dict get $point errors $name}]
    set magnitudes [lmap value $values {expr {abs($value)}}]
    return [list [median $magnitudes] {*}[worst $values]]
}

# Format one row of medians and worsts
proc outlay::lookup_error::summary_row {label points} {
    variable quantities
    set row $label
    foreach name $quantities {
        lassign [statistics $points $name] middle extreme index
        append row [format " %7.3f %8.3f %-3s" $middle $extreme [dict get [lindex $points $index] label]]
    }
    return [string trimright $row]
}

# Check every table set at every corner and temperature
proc outlay::lookup_error::main {folder} {
    variable root
    variable corners
    variable temps
    variable quantities
    variable count
    variable gm_id_limits

    set sets [exec [info nameofexecutable] [file join $root bin outlay] table-sets]
    if {[llength $sets] == 0} {
        error "lookup error: bin/outlay lists no table sets"
    }
    puts "# Written by outlay/lookup_error.tcl (make lookup-error) on\
        [clock format [clock seconds] -format %Y-%m-%d]"
    puts "Table lookup by gm/ID against a direct .op of the same device with the whole kit library."
    puts "Errors are 100 * (table / direct - 1) in %, at $count points a table, seed\
        [set [namespace current]::seed]."

    # Run each table
    set results {}
    foreach set_name $sets {
        foreach corner $corners {
            foreach temp $temps {
                set start [clock milliseconds]
                set points [check_table $set_name $corner $temp $folder]
                set labelled {}
                set index 0
                foreach point $points {
                    incr index
                    dict set point label p$index
                    dict set point where "$corner $temp p$index"
                    lappend labelled $point
                }
                dict set results $set_name "$corner $temp" $labelled
                set line [format "%-16s %-2s %4s:" $set_name $corner $temp]
                foreach name $quantities {
                    append line [format " %s %.3f" $name [lindex [statistics $labelled $name] 0]]
                }
                puts "$line (median |error| %), [format %.1f \
                    [expr {([clock milliseconds] - $start) / 1000.0}]] s"
                flush stdout
            }
        }
    }

    # Print the query points
    puts ""
    puts "Query points, the same in every table. The gm/ID target is drawn at the given"
    puts "fraction of the span that every block of the lookup holds, inside\
        [join $gm_id_limits { to }] /V."
    puts ""
    set first [lindex [dict get $results [lindex $sets 0]] 1]
    puts [format "%-5s %7s %7s %7s %8s" point l_um vsb_v vds_v fraction]
    foreach point $first {
        puts [format "%-5s %7s %7s %7s %8.3f" [dict get $point label] [dict get $point l] \
            [dict get $point vsb] [dict get $point vds] [dict get $point fraction]]
    }

    # Print the summary by table
    puts ""
    puts "Median |error| and worst error in % of each quantity, with the point of the worst."
    puts ""
    set header [format "%-16s %-6s %4s" set corner temp]
    foreach name $quantities {
        append header [format " %7s %8s %-3s" $name worst at]
    }
    puts [string trimright $header]
    foreach set_name $sets {
        set all {}
        dict for {table points} [dict get $results $set_name] {
            lassign $table corner temp
            puts [summary_row [format "%-16s %-6s %4s" $set_name $corner $temp] $points]
            lappend all {*}$points
        }
        puts [summary_row [format "%-16s %-6s %4s" $set_name all all] \
            [lmap point $all {dict set point label -}]]
        dict set overall $set_name $all
    }

    # Print the worst point of each quantity
    puts ""
    puts "Worst point of each quantity by set."
    puts ""
    puts [format "%-16s %-8s %7s %8s  %-14s %s" set quantity median worst table point]
    foreach set_name $sets {
        set all [dict get $overall $set_name]
        foreach name $quantities {
            lassign [statistics $all $name] middle extreme index
            set point [lindex $all $index]
            puts [format "%-16s %-8s %7.3f %8.3f  %-14s %s vgs=%.4f" $set_name $name $middle \
                $extreme [dict get $point where] [describe $point] [dict get $point table vgs]]
        }
    }
}

# Command line: ?FOLDER?
if {[info exists argv0] && [file tail $argv0] eq "lookup_error.tcl"} {
    if {$argc > 1} {
        puts stderr "usage: lookup_error.tcl ?FOLDER?"
        exit 2
    }
    set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/runs/lookup_error"}]
    if {[catch {outlay::lookup_error::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
