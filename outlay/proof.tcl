# Sizing proof

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] number.tcl]

namespace eval outlay::proof {
    variable limit 5.0
    variable quantities {id gm gds cgg}
    variable printed [concat {id gm gds} $::outlay::bench::gate_parts]
    variable keys {name model polarity finger_w fingers l vgs vds vsb id gm gds cgg}
    variable output
    variable finished {}
    variable wake 0
    array set output {}
}

# Return the name of a device for messages and rows
proc outlay::proof::label {device} {
    if {[catch {dict exists $device name} exists] || !$exists} {
        return (unnamed)
    }
    return [dict get $device name]
}

# Return why a device cannot be simulated, or nothing when it can
proc outlay::proof::problem {device} {
    variable keys
    variable quantities
    if {[catch {dict size $device}]} {
        return "the device is not a dict"
    }
    if {[dict exists $device failed]} {
        return "prediction failed: [dict get $device failed]"
    }
    foreach key $keys {
        if {![dict exists $device $key]} {
            return "no $key"
        }
    }
    if {![regexp {^\w+$} [dict get $device name]]} {
        return "the name is not a word"
    }
    if {![regexp {^\w+$} [dict get $device model]]} {
        return "the model '[dict get $device model]' is not a word"
    }
    if {[dict get $device polarity] ni {p n}} {
        return "the polarity '[dict get $device polarity]' is neither p nor n"
    }
    foreach key {finger_w l} {
        set value [dict get $device $key]
        if {![outlay::bench::is_number $value] || $value <= 0} {
            return "$key '$value' is not a positive length"
        }
    }
    set fingers [dict get $device fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        return "fingers '$fingers' is not a positive integer"
    }
    foreach key {vgs vds vsb} {
        set value [dict get $device $key]
        if {![outlay::bench::is_number $value] || $value < 0} {
            return "$key '$value' is not a voltage magnitude"
        }
    }
    foreach key $quantities {
        if {![outlay::bench::is_number [dict get $device $key]]} {
            return "the predicted $key '[dict get $device $key]' is not a number"
        }
    }
    return ""
}

# Return, for each device of a point, why it fails as given, or nothing
# for a device to simulate
proc outlay::proof::refusals {devices} {
    set messages {}
    set names {}
    foreach device $devices {
        set message [problem $device]

        # Names meet case-blind in ngspice, so xA and xa are the same device
        if {$message eq ""} {
            set key [string tolower [dict get $device name]]
            if {$key in $names} {
                set message "the name is used twice in this point"
            }
            lappend names $key
        }
        lappend messages $message
    }
    return $messages
}

# Return the devices of a point to simulate
proc outlay::proof::simulated {devices} {
    set kept {}
    foreach device $devices message [refusals $devices] {
        if {$message eq ""} {
            lappend kept $device
        }
    }
    return $kept
}

# Write the .op deck of a point and return the devices placed in it;
# devices that fail as given are left out
proc outlay::proof::write_deck {path point} {
    variable printed
    foreach key {corner temp devices} {
        if {![dict exists $point $key]} {
            error "proof: a point has no $key"
        }
    }
    set corner [dict get $point corner]
    set temp [dict get $point temp]
    set devices [simulated [dict get $point devices]]
    if {[llength $devices] == 0} {
        error "proof: $corner $temp has no device to simulate"
    }
    set lines [list "* proof $corner $temp" ".lib [outlay::bench::kit_lib] $corner" \
        ".temp $temp" ".option nomod" ".option seed=130"]

    # Place each device with its own sources, source at 0
    set placed {}
    foreach device $devices {
        set name [dict get $device name]
        lappend lines {*}[outlay::bench::biased_device $name [dict get $device model] \
            [dict get $device polarity] [dict get $device vgs] [dict get $device vds] \
            [dict get $device vsb] "w=[dict get $device finger_w] l=[dict get $device l]\
            m=[dict get $device fingers]"]
        lappend placed [list $name [dict get $device model]]
    }

    # Print the op values
    lappend lines ".control" "set num_threads=1" "op" \
        {*}[outlay::bench::echo_op $placed $printed] "quit" ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $devices
}

# Read the echoed op values into a dict of device name to {id gm gds cgg}.
# BSIM4's cgg holds the intrinsic charge only, so the overlap capacitances
# are added to it, as the tables do.
proc outlay::proof::parse {log devices} {
    variable printed
    set values [outlay::bench::parse_op $log [lmap device $devices {dict get $device name}] \
        $printed proof]
    dict for {name op} $values {
        dict set values $name [dict create id [dict get $op id] gm [dict get $op gm] \
            gds [dict get $op gds] cgg [outlay::bench::gate_capacitance $op]]
    }
    return $values
}

# Return the errors 100 * (predicted / simulated - 1) in % of id, gm, gds
# and cgg
proc outlay::proof::compare {device simulated} {
    variable quantities
    set name [label $device]
    set errors {}
    foreach quantity $quantities {
        if {![dict exists $device $quantity]} {
            error "proof: $name has no predicted $quantity"
        }
        if {![dict exists $simulated $quantity]} {
            error "proof: $name has no simulated $quantity"
        }
        set predicted [dict get $device $quantity]
        set value [dict get $simulated $quantity]
        if {![outlay::bench::is_number $predicted]} {
            error "proof: the predicted $quantity of $name is not a number ('$predicted')"
        }
        if {![outlay::bench::is_number $value]} {
            error "proof: the simulated $quantity of $name is not a number ('$value')"
        }

        # The simulated drain current of a pfet is signed
        if {$quantity eq "id"} {
            set value [expr {abs($value)}]
        }
        if {$value == 0.0} {
            error "proof: the simulated $quantity of $name is zero"
        }
        dict set errors $quantity [expr {100.0 * ($predicted / $value - 1.0)}]
    }
    return $errors
}

# Return PASS or FAIL for an error in %
proc outlay::proof::verdict {error} {
    variable limit
    if {![outlay::bench::is_number $error]} {
        return FAIL
    }
    return [expr {abs($error) <= $limit ? "PASS" : "FAIL"}]
}

# Return the row of largest error magnitude, the first one on a tie, or
# nothing when no row has an error
proc outlay::proof::worst {rows} {
    set found {}
    foreach row $rows {
        if {![dict exists $row error]} {
            continue
        }
        if {$found eq "" || abs([dict get $row error]) > abs([dict get $found error])} {
            set found $row
        }
    }
    return $found
}

# Format one result row
proc outlay::proof::format_row {row width} {
    set cells {}
    foreach key {predicted simulated} {
        if {[dict exists $row $key] && [outlay::bench::is_number [dict get $row $key]]} {
            lappend cells [format %.4e [dict get $row $key]]
        } else {
            lappend cells -
        }
    }
    if {[dict exists $row error]} {
        lappend cells [format %.3f [dict get $row error]]
    } else {
        lappend cells -
    }
    set text [format "%-*s %-6s %5s %-8s %11s %11s %8s %s" $width [dict get $row device] \
        [dict get $row corner] [dict get $row temp] [dict get $row quantity] {*}$cells \
        [dict get $row result]]
    if {[dict exists $row note]} {
        append text "  " [dict get $row note]
    }
    return $text
}

# Return the rows of a device that has no simulated values
proc outlay::proof::failed_rows {device corner temp note} {
    variable quantities
    set rows {}
    foreach quantity $quantities {
        set row [dict create device [label $device] corner $corner temp $temp \
            quantity $quantity result FAIL note $note]
        if {![catch {dict get $device $quantity} predicted]} {
            dict set row predicted $predicted
        }
        lappend rows $row
    }
    return $rows
}

# Start ngspice on a point's deck in its folder, its output through a pipe
proc outlay::proof::launch {index folder} {
    variable output
    set saved [pwd]
    cd $folder
    set code [catch {open |[list ngspice -b op.sp 2>@1] r} channel]
    cd $saved
    if {$code} {
        error "proof: cannot start ngspice in $folder: $channel"
    }
    set output($index) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [namespace code [list collect $index $channel]]
}

# Gather the output of a run and note its exit at the end
proc outlay::proof::collect {index channel} {
    variable output
    variable finished
    variable wake
    append output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    dict set finished $index [list $code $message]
    incr wake
}

# Check a finished run and return its op values; fail on a non-zero exit,
# an error line or a missing log
proc outlay::proof::read_run {folder log code message devices} {
    set path [file join $folder ngspice.log]
    if {[catch {open $path w} channel]} {
        error "proof: cannot write $path"
    }
    puts -nonewline $channel $log
    close $channel
    if {[string trim $log] eq ""} {
        error "proof: ngspice left an empty log in $folder"
    }
    set first ""
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            set first [string trim $line]
            break
        }
    }
    if {$code && $first ne ""} {
        error "proof: ngspice failed in $folder ($first)"
    }
    if {$code} {
        error "proof: ngspice failed in $folder ($message)"
    }
    if {$first ne ""} {
        error "proof: ngspice reported '$first' in $folder"
    }
    return [parse $log $devices]
}

# Return the rows of a finished point in the order of its devices; a
# failure of the run fails every device
proc outlay::proof::point_rows {point values failure} {
    variable quantities
    set corner [dict get $point corner]
    set temp [dict get $point temp]
    set devices [dict get $point devices]
    set rows {}
    foreach device $devices message [refusals $devices] {
        if {$message ne ""} {
            lappend rows {*}[failed_rows $device $corner $temp $message]
            continue
        }
        if {$failure ne ""} {
            lappend rows {*}[failed_rows $device $corner $temp "no simulated value"]
            continue
        }
        set name [dict get $device name]
        if {[catch {compare $device [dict get $values $name]} errors]} {
            lappend rows {*}[failed_rows $device $corner $temp $errors]
            continue
        }
        foreach quantity $quantities {
            set error [dict get $errors $quantity]
            lappend rows [dict create device $name corner $corner temp $temp \
                quantity $quantity predicted [dict get $device $quantity] \
                simulated [dict get $values $name $quantity] error $error \
                result [verdict $error]]
        }
    }
    return $rows
}

# Check the points before any run
proc outlay::proof::check_points {points} {
    if {[llength $points] == 0} {
        error "proof: no points"
    }
    set seen {}
    foreach point $points {
        if {[catch {dict size $point}]} {
            error "proof: a point is not a dict"
        }
        foreach key {corner temp devices} {
            if {![dict exists $point $key]} {
                error "proof: a point has no $key"
            }
        }
        set corner [dict get $point corner]
        set temp [dict get $point temp]
        if {![regexp {^\w+$} $corner]} {
            error "proof: the corner '$corner' is not a word"
        }
        if {![outlay::bench::is_number $temp]} {
            error "proof: the temperature '$temp' at $corner is not a number"
        }
        if {[llength [dict get $point devices]] == 0} {
            error "proof: $corner $temp has no devices"
        }
        if {"$corner $temp" in $seen} {
            error "proof: $corner $temp is given twice"
        }
        lappend seen "$corner $temp"
    }
}

# Simulate every point and print its rows as it finishes; return the row
# count, the failure count and the worst error
proc outlay::proof::run {points folder {jobs 2}} {
    variable output
    variable finished
    variable wake

    if {![outlay::number::whole $jobs] || $jobs < 1} {
        error "proof: the job count '$jobs' is not a positive integer"
    }
    check_points $points
    set folder [file normalize $folder]

    # Size the device column
    set width 6
    foreach point $points {
        foreach device [dict get $point devices] {
            set width [expr {max($width, [string length [label $device]])}]
        }
    }
    puts "proof: [llength $points] corner and temperature points on $jobs jobs in $folder"
    puts [format "%-*s %-6s %5s %-8s %11s %11s %8s %s" $width device corner temp quantity \
        predicted simulated error_% result]
    flush stdout

    array unset output
    set finished {}
    set pending {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend pending $index
    }
    set running {}
    while {[llength $pending] || [dict size $running] || [dict size $finished]} {

        # Start points up to the job count
        while {[dict size $running] < $jobs && [llength $pending]} {
            set pending [lassign $pending index]
            set point [lindex $points $index]
            set folder_of($index) [file join $folder \
                "[dict get $point corner]_[dict get $point temp]"]
            set start($index) [clock milliseconds]
            set failure($index) ""
            if {[llength [simulated [dict get $point devices]]] == 0} {
                dict set finished $index none
            } elseif {[catch {
                file delete -force $folder_of($index)
                file mkdir $folder_of($index)
                write_deck [file join $folder_of($index) op.sp] $point
                launch $index $folder_of($index)
            } message]} {
                set failure($index) $message
                dict set finished $index none
            } else {
                dict set running $index 1
            }
        }
        if {[dict size $finished] == 0} {
            vwait [namespace current]::wake
        }

        # Check and print one finished point
        set index [lindex [dict keys $finished] 0]
        set exit [dict get $finished $index]
        dict unset finished $index
        dict unset running $index
        set point [lindex $points $index]
        set values {}
        if {$exit ne "none" && [catch {
            read_run $folder_of($index) $output($index) {*}$exit \
                [simulated [dict get $point devices]]
        } values]} {
            set failure($index) $values
        }
        set elapsed [expr {([clock milliseconds] - $start($index)) / 1000.0}]
        set where "[dict get $point corner] [dict get $point temp]"
        if {$failure($index) ne ""} {
            puts "$where: $failure($index)"
        }
        set rows($index) [point_rows $point $values $failure($index)]
        foreach row $rows($index) {
            puts [format_row $row $width]
        }
        puts [format "%s: done in %.1f s" $where $elapsed]
        flush stdout
    }

    # Count the rows in the order of the points
    set all {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend all {*}$rows($index)
    }
    set failures 0
    set unsimulated 0
    foreach row $all {
        if {[dict get $row result] ne "PASS"} {
            incr failures
        }
        if {![dict exists $row error]} {
            incr unsimulated
        }
    }
    set found [worst $all]
    if {$found ne ""} {
        set found [dict filter $found key error device corner temp quantity]
    }
    return [dict create rows [llength $all] failures $failures \
        unsimulated $unsimulated worst $found]
}

# Return the closing line of a proof
proc outlay::proof::summary {result} {
    variable limit
    dict with result {}
    set limit_text "[format %g $limit] %"
    if {$worst eq ""} {
        set worst_text "no error computed"
    } else {
        set worst_text [format "worst error %.3f %% (%s %s %s %s)" [dict get $worst error] \
            [dict get $worst device] [dict get $worst corner] [dict get $worst temp] \
            [dict get $worst quantity]]
    }
    if {$failures == 0 && $rows > 0 && $worst ne ""} {
        return "proof: PASS, $rows rows, $worst_text"
    }
    set text "proof: FAIL, [expr {$failures - $unsimulated}] of $rows rows over $limit_text"
    if {$unsimulated} {
        append text ", $unsimulated without a value"
    }
    return "$text, $worst_text"
}

# Run the proof, print its closing line and return the exit code
proc outlay::proof::main {points folder {jobs 2}} {
    if {[catch {run $points $folder $jobs} result]} {
        regsub {^proof: } $result {} result
        puts "proof: FAIL, $result"
        flush stdout
        return 1
    }
    puts [summary $result]
    flush stdout
    return [expr {[dict get $result failures] > 0 || [dict get $result worst] eq ""}]
}
