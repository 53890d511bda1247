# Gate capacitance check

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval outlay::cap_check {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {ss ff}
    variable temps {-40 125}
    variable frequency 1e6
    variable limit 2.0
    variable region_margin 0.1
    variable quantities {cgg cgd}
    variable pending [file join $root signoff pending]

    # Rows that stay over the limit as listed misses, keyed by set, corner,
    # temperature, region, L and quantity, each with its signoff/pending row
    # outlay:miss:NAME. A listed row that comes back within the limit fails,
    # so the list stays true.
    variable misses {
        {pfet_01v8_w12.5 ff 125 saturation 0.3 cgd} cap_series_resistance
    }

    # Points as {region l vsb vds vgs}, with the voltages as magnitudes from
    # the source. L, VDS and VGS lie between grid points, and VSB is 0 or
    # between grid points.
    variable points [dict create \
        nfet_01v8 {
            {saturation 0.3 0 1.125 0.805}
            {saturation 1.2 0.45 0.925 0.905}
            {saturation 6.5 0.15 0.675 0.755}
            {triode 0.3 0.45 0.125 1.505}
            {triode 1.2 0 0.175 1.205}
            {triode 6.5 0.15 0.225 1.405}
        } \
        pfet_01v8 {
            {saturation 0.3 0 1.125 1.305}
            {saturation 1.2 0.45 0.925 1.405}
            {saturation 6.5 0.15 0.675 1.255}
            {triode 0.3 0.45 0.125 1.755}
            {triode 1.2 0 0.175 1.705}
            {triode 6.5 0.15 0.225 1.795}
        }]
}

# Return the points of a device as dicts
proc outlay::cap_check::points_of {device} {
    variable points
    if {![dict exists $points $device]} {
        error "cap check: no points for $device"
    }
    return [lmap point [dict get $points $device] {
        lassign $point region l vsb vds vgs
        dict create region $region l $l vsb $vsb vds $vds vgs $vgs
    }]
}

# Describe a point in one line
proc outlay::cap_check::describe {point} {
    return [format "%s l=%s vsb=%s vds=%s vgs=%s" [dict get $point region] [dict get $point l] \
        [dict get $point vsb] [dict get $point vds] [dict get $point vgs]]
}

# Fail unless a point lies between grid points in L, VDS and VGS and at or
# above the shortest off-grid length, with VSB at 0 or between grid points
proc outlay::cap_check::check_grid {handle point} {
    set axes [outlay::table::field $handle axes]
    foreach axis {l vds vsb} {
        set value [dict get $point $axis]
        if {[lsearch -exact -real [dict get $axes $axis] $value] >= 0
                && !($axis eq "vsb" && $value == 0)} {
            error "cap check: $axis $value is a grid point ([describe $point])"
        }
    }
    set vgs [dict get $point vgs]
    if {[lsearch -exact -real [dict get $axes vgs] $vgs] >= 0} {
        error "cap check: vgs $vgs is a grid point ([describe $point])"
    }
    set lowest [outlay::table::field $handle l_off_grid_from]
    if {[dict get $point l] < $lowest} {
        error "cap check: l [dict get $point l] is below $lowest um ([describe $point])"
    }
}

# Fail unless a point lies in its region by the margin, judged by the
# threshold that the table gives at the point
proc outlay::cap_check::check_region {point vth} {
    variable region_margin
    set overdrive [expr {[dict get $point vgs] - $vth}]
    set vds [dict get $point vds]
    switch -- [dict get $point region] {
        saturation { set clearance [expr {$vds - $overdrive}] }
        triode { set clearance [expr {$overdrive - $vds}] }
        default { error "cap check: region '[dict get $point region]' is neither saturation nor triode" }
    }
    if {$clearance < $region_margin} {
        error [format "cap check: %s is not in %s by %g V (vgs - vth %.4f V, vds %s V)" \
            [describe $point] [dict get $point region] $region_margin $overdrive $vds]
    }
}

# Write the AC deck of one table. Each point has two copies of the device,
# one driven at the gate and one at the drain.
proc outlay::cap_check::write_deck {path device width corner temp points} {
    variable frequency
    set model sky130_fd_pr__$device
    set polarity [expr {$device eq "pfet_01v8" ? "p" : "n"}]
    set lines [list "* cap check $device w=$width $corner $temp" \
        {*}[outlay::sweep::kit_lines $corner] ".temp $temp" ".option nomod"]

    # Place both copies of each point
    set index 0
    set currents {}
    foreach point $points {
        incr index
        lappend lines "* point $index [describe $point]"
        foreach {label driven} [list g$index 0 d$index 1] {
            set placed [outlay::bench::biased_device $label $model $polarity [dict get $point vgs] \
                [dict get $point vds] [dict get $point vsb] "w=$width l=[dict get $point l]"]
            lset placed $driven "[lindex $placed $driven] ac 1"
            lappend lines {*}$placed
            lappend currents "imag(i(vg_$label))"
        }
    }

    # Write the gate currents
    lappend lines ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "set wr_singlescale" "set numdgt=7" "wrdata ac.txt [join $currents]" "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the AC log: one line of the frequency and then count values
proc outlay::cap_check::read_ac {path count frequency} {
    if {[catch {open $path r} channel]} {
        error "cap check: ngspice wrote no AC log $path"
    }
    set text [string trim [read $channel]]
    close $channel
    set lines [split $text \n]
    if {$text eq "" || [llength $lines] != 1} {
        error "cap check: $path holds [expr {$text eq "" ? 0 : [llength $lines]}] lines, not one"
    }
    set fields [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $fields] != $count + 1} {
        error "cap check: $path holds [expr {[llength $fields] - 1}] values, not $count"
    }
    foreach field $fields {
        if {![outlay::bench::is_number $field]} {
            error "cap check: $path is garbled at '$field'"
        }
    }
    set first [lindex $fields 0]
    if {abs($first / $frequency - 1.0) > 1e-6} {
        error "cap check: $path is at $first Hz, not $frequency Hz"
    }
    return [lrange $fields 1 end]
}

# Return {cgg cgd} in F of each point from the imaginary parts of the gate
# currents. ngspice gives the current into a source's positive node, which
# is the gate current with its sign turned. Cgd is -dQg/dVd.
proc outlay::cap_check::capacitances {currents frequency} {
    if {[llength $currents] % 2} {
        error "cap check: [llength $currents] gate currents, not a pair a point"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set result {}
    foreach {gate drain} $currents {
        lappend result [list [expr {-$gate / $omega}] [expr {$drain / $omega}]]
    }
    return $result
}

# Return the error in % of a measured value against its lookup
proc outlay::cap_check::error_of {measured lookup} {
    foreach value [list $measured $lookup] {
        if {![outlay::bench::is_number $value]} {
            error "cap check: '$value' is not a number"
        }
    }
    if {$lookup <= 0} {
        error "cap check: a lookup of $lookup F"
    }
    return [expr {100.0 * ($measured / $lookup - 1.0)}]
}

# Return PASS or FAIL for an error in %
proc outlay::cap_check::verdict {error} {
    variable limit
    return [expr {abs($error) <= $limit ? "PASS" : "FAIL"}]
}

# Return the row of largest error magnitude, the first one on a tie
proc outlay::cap_check::worst {rows} {
    set found {}
    foreach row $rows {
        if {$found eq "" || abs([dict get $row error]) > abs([dict get $found error])} {
            set found $row
        }
    }
    return $found
}

# Return the rows of one table, a cgg and a cgd row a point. A listed miss
# over the limit reads MISS.
proc outlay::cap_check::rows {set_name corner temp points measured lookups width} {
    variable quantities
    variable misses
    set rows {}
    foreach point $points pair $measured lookup $lookups {
        foreach quantity $quantities value $pair {
            set table [expr {[dict get $lookup ${quantity}_w] * $width}]
            set error [error_of $value $table]
            set row [dict merge $point [dict create set $set_name corner $corner temp $temp \
                quantity $quantity ac $value lookup $table error $error result [verdict $error]]]
            set key [list $set_name $corner $temp [dict get $point region] [dict get $point l] $quantity]
            if {[dict exists $misses $key]} {
                dict set row miss [dict get $misses $key]
                if {[dict get $row result] eq "FAIL"} {
                    dict set row result MISS
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

# Return the names of the listed misses that signoff/pending lacks
proc outlay::cap_check::unlisted {rows path} {
    if {[catch {open $path r} channel]} {
        error "cap check: cannot read $path"
    }
    set listed {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^outlay:miss:(\S+)} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
    set missing {}
    foreach row $rows {
        if {[dict get $row result] eq "MISS" && [dict get $row miss] ni $listed
                && [dict get $row miss] ni $missing} {
            lappend missing [dict get $row miss]
        }
    }
    return $missing
}

# Return the column heads of the rows
proc outlay::cap_check::header {} {
    return [format "%-16s %-6s %4s %-10s %5s %5s %6s %6s %-8s %9s %9s %8s %s" set corner temp \
        region l_um vsb_v vds_v vgs_v quantity ac_fF lookup_fF error_% result]
}

# Format one row
proc outlay::cap_check::format_row {row} {
    return [format "%-16s %-6s %4s %-10s %5s %5s %6s %6s %-8s %9.4f %9.4f %8.3f %s" \
        [dict get $row set] [dict get $row corner] [dict get $row temp] [dict get $row region] \
        [dict get $row l] [dict get $row vsb] [dict get $row vds] [dict get $row vgs] \
        [dict get $row quantity] [expr {[dict get $row ac] * 1e15}] \
        [expr {[dict get $row lookup] * 1e15}] [dict get $row error] [dict get $row result]]
}

# Look up, simulate and compare every point of one table; return its rows
proc outlay::cap_check::check_table {set_name corner temp folder} {
    variable frequency
    lassign [outlay::sweep::parse_set $set_name] device width
    set handle [outlay::table::load $set_name $corner $temp]
    set width [outlay::table::field $handle finger_w]
    set points [points_of $device]

    # Look up each point
    set lookups {}
    foreach point $points {
        check_grid $handle $point
        set lookup [outlay::table::lookup $handle -l [dict get $point l] -vsb [dict get $point vsb] \
            -vds [dict get $point vds] -vgs [dict get $point vgs]]
        check_region $point [dict get $lookup vth]
        lappend lookups $lookup
    }

    # Run the AC deck
    set run [file join $folder $set_name ${corner}_$temp]
    file delete -force $run
    file mkdir $run
    write_deck [file join $run cap.sp] $device $width $corner $temp $points
    outlay::bench::run_ngspice $run cap.sp "cap check"
    set currents [read_ac [file join $run ac.txt] [expr {2 * [llength $points]}] $frequency]
    return [rows $set_name $corner $temp $points [capacitances $currents $frequency] $lookups $width]
}

# Describe where a row lies
proc outlay::cap_check::where {row} {
    return [format "%s %s %s %s l=%s %s" [dict get $row set] [dict get $row corner] \
        [dict get $row temp] [dict get $row region] [dict get $row l] [dict get $row quantity]]
}

# Return the closing line from the rows, the count of table faults and the
# listed misses that signoff/pending lacks
proc outlay::cap_check::summary {rows faults {unlisted {}}} {
    variable limit
    set kept {}
    set missed {}
    set stale {}
    foreach row $rows {
        switch -- [dict get $row result] {
            MISS { lappend missed $row }
            PASS {
                lappend kept $row
                if {[dict exists $row miss]} {
                    lappend stale $row
                }
            }
            default { lappend kept $row }
        }
    }
    set failures [llength [lsearch -all -exact [lmap row $rows {dict get $row result}] FAIL]]
    set found [worst $kept]
    set worst_text "no row"
    if {$found ne ""} {
        set worst_text [format "worst %+.3f %% (%s)" [dict get $found error] [where $found]]
    }
    set miss_text ""
    foreach row $missed {
        append miss_text [format ", listed miss outlay:miss:%s %+.3f %% (%s)" [dict get $row miss] \
            [dict get $row error] [where $row]]
    }
    if {$failures == 0 && $faults == 0 && [llength $stale] == 0 && [llength $unlisted] == 0
            && [llength $rows] > 0} {
        return "cap check: PASS, [llength $kept] rows within [format %g $limit] %, $worst_text$miss_text"
    }
    set text "cap check: FAIL, $failures of [llength $rows] rows over [format %g $limit] %"
    if {$faults} {
        append text ", $faults [expr {$faults == 1 ? "table" : "tables"}] not checked"
    }
    foreach row $stale {
        append text ", [where $row] is listed as outlay:miss:[dict get $row miss] but within\
            [format %g $limit] %"
    }
    foreach name $unlisted {
        append text ", outlay:miss:$name is not in signoff/pending"
    }
    return "$text, $worst_text$miss_text"
}

# Check every table set at each corner and temperature; print the rows and
# return {rows faults}
proc outlay::cap_check::run {sets folder} {
    variable corners
    variable temps
    variable frequency
    variable limit
    if {[llength $sets] == 0} {
        error "cap check: no table sets"
    }
    set folder [file normalize $folder]
    puts "cap check: [join $sets {, }] at [join $corners {, }] and [join $temps {, }] degC,\
        AC at [format %g $frequency] Hz, limit [format %g $limit] %, runs in $folder"
    puts [header]
    flush stdout

    set rows {}
    set faults 0
    foreach set_name $sets {
        foreach corner $corners {
            foreach temp $temps {
                set start [clock milliseconds]
                if {[catch {check_table $set_name $corner $temp $folder} found]} {
                    regsub {^cap check: } $found {} found
                    puts "cap check: $set_name $corner $temp not checked: $found"
                    incr faults
                    flush stdout
                    continue
                }
                foreach row $found {
                    puts [format_row $row]
                }
                lappend rows {*}$found
                puts [format "cap check: %s %s %s done in %.1f s" $set_name $corner $temp \
                    [expr {([clock milliseconds] - $start) / 1000.0}]]
                flush stdout
            }
        }
    }
    return [list $rows $faults]
}

# Run the check on the table sets that bin/outlay lists; return the exit code
proc outlay::cap_check::main {folder} {
    variable root
    if {[catch {
        set sets [exec [info nameofexecutable] [file join $root bin outlay] table-sets]
        run $sets $folder
    } result]} {
        regsub {^cap check: } $result {} result
        puts "cap check: FAIL, $result"
        return 1
    }
    lassign $result rows faults
    variable pending
    if {[catch {unlisted $rows $pending} missing]} {
        regsub {^cap check: } $missing {} missing
        puts "cap check: FAIL, $missing"
        return 1
    }
    set line [summary $rows $faults $missing]
    puts $line
    return [expr {![string match "cap check: PASS*" $line]}]
}

# Command line: ?FOLDER?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc > 1} {
        puts stderr "usage: cap_check.tcl ?FOLDER?"
        exit 2
    }
    set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/runs/cap_check"}]
    exit [outlay::cap_check::main $folder]
}
