# rfia_res layout

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root outlay sizefile.tcl]
source [file join $root outlay layout.tcl]

namespace eval rfia::res {
    namespace path ::outlay::layout

    # Set drawing rules (um)
    variable unit_space 0.48
    variable side_gap 0.8
    variable stub_width 0.4
    variable track_width 0.4
    variable track_pitch 0.8
    variable via_size 0.26
    variable first_track 0.6

    # Leave a wider gap beside the summing tracks to cut their coupling
    variable sum_gap 1.2
    variable ring_gap 0.7
    variable ring_width 0.6
}

# Spread labels evenly by count
proc rfia::res::spread {counts} {
    set total 0
    foreach {label count} $counts {
        incr total $count
    }
    set items {}
    set rank 0
    foreach {label count} $counts {
        for {set j 0} {$j < $count} {incr j} {
            lappend items [list [expr {($j + 0.5) * $total / double($count)}] \
                $rank $label]
        }
        incr rank
    }
    set labels {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $items]] {
        lappend labels [lindex $item 2]
    }
    return $labels
}

# Order the units along the row
proc rfia::res::row_order {counts} {
    set pairs [dict create]
    set odd {}
    dict for {name count} $counts {
        dict set pairs $name [expr {$count / 2}]
        if {$count % 2} {
            lappend odd $name
        }
    }

    # Put one odd unit on the centre and pair the rest about it. A mixed
    # pair shifts both of its centroids, so mixed pairs go next to the
    # centre, where the shift is smallest.
    set centre {}
    if {[llength $odd] % 2} {
        set centre [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    set inner_left {}
    set inner_right {}
    foreach {first second} $odd {
        lappend inner_left $first
        set inner_right [linsert $inner_right 0 $second]
    }

    # Alternate halves, then spread R1 and R2
    set sides [spread [list \
        p [expr {[dict get $pairs r1p] + [dict get $pairs r2p]}] \
        n [expr {[dict get $pairs r1n] + [dict get $pairs r2n]}]]]
    set queues [dict create \
        p [spread [list r2p [dict get $pairs r2p] r1p [dict get $pairs r1p]]] \
        n [spread [list r2n [dict get $pairs r2n] r1n [dict get $pairs r1n]]]]
    set body {}
    foreach half $sides {
        set queue [dict get $queues $half]
        lappend body [lindex $queue 0]
        dict set queues $half [lrange $queue 1 end]
    }

    return [concat $body $inner_left $centre $inner_right [lreverse $body]]
}

# Split one half into series strings
proc rfia::res::strings {order half r1_series} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    set home [expr {$half eq "p" ? -1 : 1}]

    # Run each R1 string towards the centre
    set r1 [lsearch -all -exact $order r1$half]
    set result {}
    for {set first 0} {$first < [llength $r1]} {incr first $r1_series} {
        set group {}
        foreach position [lrange $r1 $first [expr {$first + $r1_series - 1}]] {
            lappend group [list $position [expr {abs($position - $centre)}]]
        }
        set string {}
        foreach item [lsort -real -decreasing -index 1 $group] {
            lappend string [lindex $item 0]
        }
        lappend result [list r1 $string]
    }

    # Start R2 next to the centre on the home side, run outwards, cross
    # once to the far end of the other side and come back in
    set near {}
    set far {}
    foreach position [lsearch -all -exact $order r2$half] {
        set distance [expr {abs($position - $centre)}]
        if {($position - $centre) * $home >= 0} {
            lappend near [list $position $distance]
        } else {
            lappend far [list $position $distance]
        }
    }
    set string {}
    foreach item [lsort -real -index 1 $near] {
        lappend string [lindex $item 0]
    }
    foreach item [lsort -real -decreasing -index 1 $far] {
        lappend string [lindex $item 0]
    }
    lappend result [list r2 $string]
    return $result
}

# Connect the strings into nets
proc rfia::res::netlist {order r1_series} {
    set sides [dict create]
    set terminals [dict create]
    set names [dict create]
    foreach half {p n} {
        # Keep each summing node on its own side
        set sum_side [expr {$half eq "p" ? "bottom" : "top"}]
        set other_side [expr {$half eq "p" ? "top" : "bottom"}]

        set index 0
        foreach item [strings $order $half $r1_series] {
            lassign $item kind units
            set count [llength $units]
            incr index
            for {set node 0} {$node <= $count} {incr node} {
                if {$kind eq "r1"} {
                    set even [expr {($count - $node) % 2 == 0}]
                    set net [expr {$node == 0 ? "a$half" : "r1${half}_${index}_$node"}]
                } else {
                    set even [expr {$node % 2 == 0}]
                    set net [expr {$node == 0 ? "s$half" : "r2${half}_$node"}]
                }
                if {$node == $count} {
                    set net [expr {$kind eq "r1" ? "s$half" : "o$half"}]
                }
                set side [expr {$even ? $sum_side : $other_side}]
                set positions {}
                if {$node > 0} {
                    lappend positions [lindex $units [expr {$node - 1}]]
                }
                if {$node < $count} {
                    lappend positions [lindex $units $node]
                }
                if {[dict exists $sides $net]
                        && [dict get $sides $net] ne $side} {
                    error "net $net would need both sides of the array"
                }
                dict set sides $net $side
                dict lappend terminals $net {*}$positions
            }
            set number 0
            foreach position $units {
                incr number
                if {$kind eq "r1"} {
                    dict set names $position ${kind}${half}_${index}_$number
                } else {
                    dict set names $position ${kind}${half}_$number
                }
            }
        }
    }

    set nets [dict create]
    dict for {net side} $sides {
        dict set nets $net [dict create side $side \
            positions [dict get $terminals $net]]
    }
    return [list $nets $names]
}

# Assign rows to the tracks of one side. The summing node gets the row
# next to the array to itself, and the other nets share rows where their
# spans leave room.
proc rfia::res::tracks {nets side} {
    set spans {}
    set rows [dict create]
    dict for {net info} $nets {
        if {[dict get $info side] ne $side} {
            continue
        }
        set positions [lsort -integer [dict get $info positions]]
        if {[string match s? $net]} {
            dict set rows $net 0
        } else {
            lappend spans [list $net [lindex $positions 0] [lindex $positions end]]
        }
    }
    set ends {}
    foreach span [lsort -integer -index 1 [lsort -index 0 $spans]] {
        lassign $span net low high
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] >= $low} {
            incr row
        }
        if {$row == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $row $high
        }
        dict set rows $net [expr {$row + 1}]
    }
    return $rows
}

# Find the distance of a row from the array
proc rfia::res::track_offset {row} {
    variable first_track
    variable sum_gap
    variable track_pitch
    if {$row == 0} {
        return $first_track
    }
    return [expr {$first_track + $sum_gap + ($row - 1) * $track_pitch}]
}

# Draw the cell
proc rfia::res::build {sizes} {
    variable unit_space
    variable side_gap
    variable stub_width
    variable track_width
    variable via_size
    variable ring_gap
    variable ring_width

    # Read the sizes
    set device [dict get $sizes res.device]
    set width [dict get $sizes res.w]
    set length [dict get $sizes res.l]
    set r1_series [dict get $sizes res.r1_series]
    set r1_units [expr {$r1_series * [dict get $sizes res.r1_parallel]}]
    set dummies [dict get $sizes res.dummies_an_end]
    outlay::layout::require_res_width $width
    set generator sky130::sky130_fd_pr__${device}_[string map {. p} [format %.2f $width]]

    # Plan the row and its wiring
    set order [row_order [dict create \
        r1p $r1_units r1n $r1_units r2p [dict get $sizes res.r2_series_p] \
        r2n [dict get $sizes res.r2_series_n]]]
    lassign [netlist $order $r1_series] nets names
    puts "rfia_res: unit order [join $order { }]"

    # Place the units, dummies at both ends
    cellname create rfia_res
    load rfia_res
    set columns [expr {[llength $order] + 2 * $dummies}]
    set pitch [on_grid [expr {$width + $unit_space}]]
    for {set column 0} {$column < $columns} {incr column} {
        set position [expr {$column - $dummies}]
        if {[dict exists $names $position]} {
            set name [dict get $names $position]
        } else {
            set name dummy_$column
        }
        set x [on_grid [expr {$column * $pitch}]]
        box ${x}um 0um ${x}um 0um
        magic::gencell $generator $name w $width l $length guard 0
    }

    # Find the terminal pads on the first unit
    units microns
    select cell [expr {$dummies > 0 ? "dummy_0" : [dict get $names 0]}]
    lassign [select bbox] unit_x0 unit_y0 unit_x1 unit_y1
    set unit_height [expr {$unit_y1 - $unit_y0}]
    set quarter [expr {$unit_height / 4}]
    box ${unit_x0}um [expr {$unit_y1 - $quarter}]um ${unit_x1}um ${unit_y1}um
    select area m1
    lassign [select bbox] pad_x0 top_y0 pad_x1 top_y1
    box ${unit_x0}um ${unit_y0}um ${unit_x1}um [expr {$unit_y0 + $quarter}]um
    select area m1
    lassign [select bbox] pad_x0 bottom_y0 pad_x1 bottom_y1
    select clear
    set pad_top [expr {($top_y0 + $top_y1) / 2}]
    set pad_bottom [expr {($bottom_y0 + $bottom_y1) / 2}]
    set centre_offset [expr {($pad_x0 + $pad_x1) / 2 - $unit_x0}]

    # Assign tracks above and below the array
    set rows [dict merge [tracks $nets top] [tracks $nets bottom]]
    set reach [dict create top 0 bottom 0]
    dict for {net row} $rows {
        set side [dict get $nets $net side]
        set offset [track_offset $row]
        if {$offset > [dict get $reach $side]} {
            dict set reach $side $offset
        }
    }

    # Draw the stubs, vias and tracks
    set half_stub [expr {$stub_width / 2}]
    set half_track [expr {$track_width / 2}]
    set ports [dict create]
    dict for {net info} $nets {
        set side [dict get $info side]
        set offset [track_offset [dict get $rows $net]]
        if {$side eq "top"} {
            set y [on_grid [expr {$unit_y1 + $offset}]]
            set pad $pad_top
        } else {
            set y [on_grid [expr {$unit_y0 - $offset}]]
            set pad $pad_bottom
        }
        set y0 [on_grid [expr {$y - $half_track}]]
        set y1 [on_grid [expr {$y + $half_track}]]
        set xs {}
        foreach position [dict get $info positions] {
            set x [expr {($position + $dummies) * $pitch + $unit_x0 + $centre_offset}]
            set x0 [on_grid [expr {$x - $half_stub}]]
            set x1 [on_grid [expr {$x + $half_stub}]]
            lappend xs $x0 $x1
            if {$side eq "top"} {
                outlay::layout::rect m1 $x0 $pad $x1 $y1
            } else {
                outlay::layout::rect m1 $x0 $y0 $x1 $pad
            }
            outlay::layout::rect via1 [on_grid [expr {$x - $via_size / 2}]] \
                [on_grid [expr {$y - $via_size / 2}]] \
                [on_grid [expr {$x + $via_size / 2}]] \
                [on_grid [expr {$y + $via_size / 2}]]
        }
        set xs [lsort -real $xs]
        outlay::layout::rect m2 [lindex $xs 0] $y0 [lindex $xs end] $y1
        dict set ports $net [list [lindex $xs 0] $y0 [lindex $xs end] $y1]
    }

    # Draw the substrate ring
    set x0 [on_grid [expr {$unit_x0 - $side_gap - $ring_width}]]
    set x1 [on_grid [expr {$unit_x0 + ($columns - 1) * $pitch + $unit_x1 - $unit_x0
        + $side_gap + $ring_width}]]
    set y0 [on_grid [expr {$unit_y0 - [dict get $reach bottom] - $half_track
        - $ring_gap - $ring_width}]]
    set y1 [on_grid [expr {$unit_y1 + [dict get $reach top] + $half_track
        + $ring_gap + $ring_width}]]
    outlay::layout::ring psub $x0 $y0 $x1 $y1 $ring_width

    # Tie both ends of every dummy to the ring
    set inner_y0 [expr {$y0 + $ring_width / 2}]
    set inner_y1 [expr {$y1 - $ring_width / 2}]
    for {set column 0} {$column < $columns} {incr column} {
        if {$column >= $dummies && $column < $columns - $dummies} {
            continue
        }
        set x [expr {$column * $pitch + $unit_x0 + $centre_offset}]
        set stub_x0 [on_grid [expr {$x - $half_stub}]]
        set stub_x1 [on_grid [expr {$x + $half_stub}]]
        outlay::layout::rect m1 $stub_x0 $pad_top $stub_x1 $inner_y1
        outlay::layout::rect m1 $stub_x0 $inner_y0 $stub_x1 $pad_bottom
    }

    # Label the ports
    foreach port {ap an sp sn op on} {
        outlay::layout::pin $port m2 {*}[dict get $ports $port]
    }
    outlay::layout::pin vss m1 $x0 $y0 $x1 [on_grid [expr {$y0 + $ring_width}]]

    # Report the size
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts [format "rfia_res: %.3f x %.3f um, %.1f um2" [expr {$x1 - $x0}] \
        [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
}

rfia::res::build [outlay::sizefile::read $env(OUTLAY_SIZES)]

# Write the views before the DRC check, because a gds write that follows
# a check in drc(full) loses part of the urpm layer. The GDS goes to a new
# file that replaces the old one only once DRC is clean. The unit cells are
# saved before the cell that uses them, to avoid a stale timestamp.
file mkdir build/gds build/mag
gds write build/gds/rfia_res_new.gds
set units [cellname list children rfia_res]
set here [pwd]
cd build/mag
foreach unit $units {
    load $unit
    save $unit
}
load rfia_res
save rfia_res
cd $here

# Check the full rules and keep the GDS only when they pass
drc style drc(full)
set errors [outlay::layout::drc_count]
puts "rfia_res: $errors Magic DRC errors"
if {$errors != 0} {
    file delete build/gds/rfia_res_new.gds
    error "Magic DRC found $errors errors"
}
file rename -force build/gds/rfia_res_new.gds build/gds/rfia_res.gds
puts "rfia_res: wrote build/gds/rfia_res.gds and build/mag/rfia_res.mag"
