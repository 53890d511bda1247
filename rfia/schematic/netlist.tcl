# rfia schematic writer

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root outlay sizefile.tcl]

# Input pair: units of each side, then the dummies at the row ends
proc pair_netlist {sizes} {
    set model sky130_fd_pr__[dict get $sizes pair.device]
    set fingers [dict get $sizes pair.fingers_a_unit]
    set unit [format "w=%s l=%s m=%s mult=%s" [dict get $sizes pair.finger_w] [dict get $sizes pair.l] \
        $fingers $fingers]
    set lines [list "* rfia input pair" "* Written by rfia/schematic/netlist.tcl (make netlist) from rfia/sizes.tcl; do not edit." \
        "" ".subckt rfia_pair gp gn dp dn tail vss"]
    foreach {side drain gate} {A dp gp B dn gn} {
        lappend lines "" "* side $side"
        for {set index 1} {$index <= [dict get $sizes pair.units_a_side]} {incr index} {
            lappend lines "X$side$index $drain $gate tail tail $model $unit"
        }
    }
    lappend lines "" "* dummies at the row ends"
    set dummies [expr {2 * [dict get $sizes pair.dummy_columns] * [dict get $sizes pair.rows]}]
    for {set index 1} {$index <= $dummies} {incr index} {
        lappend lines "XD$index tail tail tail tail $model $unit"
    }
    lappend lines "" ".ends rfia_pair"
    return [join $lines \n]\n
}

# Gain network: R1 in series-parallel strings, R2 in series, end dummies
proc res_netlist {sizes} {
    set model sky130_fd_pr__[dict get $sizes res.device]
    set unit [format "w=%s l=%s" [dict get $sizes res.w] [dict get $sizes res.l]]
    set lines [list "* rfia_res gain network" "* Written by rfia/schematic/netlist.tcl (make netlist) from rfia/sizes.tcl; do not edit." \
        "" ".subckt rfia_res ap an sp sn op on vss"]
    set series [dict get $sizes res.r1_series]
    foreach half {p n} {
        lappend lines "" "* R1$half"
        for {set string 1} {$string <= [dict get $sizes res.r1_parallel]} {incr string} {
            for {set index 1} {$index <= $series} {incr index} {
                set from [expr {$index == 1 ? "a$half" : "r1$half${string}_[expr {$index - 1}]"}]
                set to [expr {$index == $series ? "s$half" : "r1$half${string}_$index"}]
                lappend lines "XR1$half${string}_$index $from $to vss $model $unit"
            }
        }
        lappend lines "" "* R2$half"
        set count [dict get $sizes res.r2_series_$half]
        for {set index 1} {$index <= $count} {incr index} {
            set from [expr {$index == 1 ? "s$half" : "r2$half[expr {$index - 1}]"}]
            set to [expr {$index == $count ? "o$half" : "r2$half$index"}]
            lappend lines "XR2$half$index $from $to vss $model $unit"
        }
    }
    lappend lines "" "* Dummies"
    for {set index 1} {$index <= 2 * [dict get $sizes res.dummies_an_end]} {incr index} {
        lappend lines "XRD$index vss vss vss $model $unit"
    }
    lappend lines "" ".ends rfia_res"
    return [join $lines \n]\n
}

# Return the value of a template field: a size, or a size over a whole
# divisor that must divide it
proc field {sizes text template} {
    if {![regexp {^([a-z0-9_]+\.[a-z0-9_]+)(?:/([1-9][0-9]*))?$} $text -> key divisor]} {
        error "$template: '{$text}' is not a size field"
    }
    if {![dict exists $sizes $key]} {
        error "$template: rfia/sizes.tcl has no $key"
    }
    set value [dict get $sizes $key]
    if {$divisor eq ""} {
        return $value
    }
    if {![string is integer -strict $value] || $value % $divisor != 0} {
        error "$template: $key ($value) is not a whole multiple of $divisor"
    }
    return [expr {$value / $divisor}]
}

# Write a line with series=N as N units in series, joined by nodes named
# after the instance
proc series_lines {line template} {
    if {![regexp {^(\S+) (\S+) (\S+) (.*) series=(\S+)$} $line -> name from to rest count]} {
        return [list $line]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "$template: '$count' is not a unit count in: $line"
    }
    set node [string tolower $name]
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        set a [expr {$index == 1 ? $from : "${node}_[expr {$index - 1}]"}]
        set b [expr {$index == $count ? $to : "${node}_$index"}]
        lappend lines "${name}_$index $a $b $rest"
    }
    return $lines
}

# Render a cell template with the sizes
proc template_netlist {sizes path} {
    set template [file tail $path]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    set title [lindex $lines 0]
    set out [list $title "* Written by rfia/schematic/netlist.tcl (make netlist) from rfia/sizes.tcl and\
        rfia/schematic/templates/$template; do not edit."]
    foreach line [lrange $lines 1 end] {
        while {[regexp {\{([^{}]*)\}} $line whole inner]} {
            set line [string map [list $whole [field $sizes $inner $template]] $line]
        }
        if {[string first \{ $line] >= 0 || [string first \} $line] >= 0} {
            error "$template: an unclosed field in: $line"
        }
        lappend out {*}[series_lines $line $template]
    }
    return [join $out \n]\n
}

# Write every cell into a folder
lassign $argv sizes_path folder
if {$sizes_path eq "" || $folder eq ""} {
    puts stderr "usage: netlist.tcl SIZES FOLDER"
    exit 2
}
if {[catch {outlay::sizefile::read $sizes_path} sizes]} {
    puts stderr "netlist: $sizes"
    exit 1
}
file mkdir $folder
set cells [dict create rfia_pair [pair_netlist $sizes] rfia_res [res_netlist $sizes]]
foreach path [lsort [glob -directory [file join [file dirname [info script]] templates] *.spice]] {
    set cell [file rootname [file tail $path]]
    if {[catch {template_netlist $sizes $path} text]} {
        puts stderr "netlist: $text"
        exit 1
    }
    dict set cells $cell $text
}
dict for {cell text} $cells {
    set channel [open [file join $folder $cell.spice] w]
    puts -nonewline $channel $text
    close $channel
    puts "netlist: wrote [file join $folder $cell.spice]"
}
