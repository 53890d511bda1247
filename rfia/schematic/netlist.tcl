# rfia schematic writer

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root outlay sizefile.tcl]

# Input pair: units of each side, then the dummies at the row ends
proc pair_netlist {sizes} {
    set model sky130_fd_pr__[dict get $sizes pair.device]
    set unit [format "w=%s l=%s m=%s" [dict get $sizes pair.finger_w] [dict get $sizes pair.l] \
        [dict get $sizes pair.fingers_a_unit]]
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
        set count [dict get $sizes res.r2_series]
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

# Write both cells into a folder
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
foreach cell {pair res} {
    set channel [open [file join $folder rfia_$cell.spice] w]
    puts -nonewline $channel [${cell}_netlist $sizes]
    close $channel
    puts "netlist: wrote [file join $folder rfia_$cell.spice]"
}
