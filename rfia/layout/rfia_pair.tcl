# rfia input pair layout

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root outlay sizefile.tcl]
source [file join $root outlay layout.tcl]

namespace eval rfia::pair {
    namespace path ::outlay::layout

    # Set the drawing choices in um
    variable via1 0.26
    variable pad 0.32
    variable bus 1.0
    variable gate_bus 0.8
    variable bus_space 0.3
    variable bar_gap 0.2
    variable bar_height 0.3
    variable strap 1.0
    variable strap_space 0.4
    variable strap_to_ring 0.5
    variable tap_clearance 0.5
    variable tap_width 0.6
    variable well_overlap 0.4
    variable well_to_guard 1.0
}

proc rfia::pair::box_at {layer x0 y0 x1 y1} {
    rect $layer [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
}

proc rfia::pair::centred {layer x y width height} {
    box_at $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Drop a via1 from a device strip to the metal2 bus across it
proc rfia::pair::strip_via {x y} {
    variable via1
    variable pad
    variable bus
    set height [expr {$bus - 0.3}]
    centred m1 $x $y $pad $height
    centred via1 $x $y $via1 $height
}

# Join a metal2 bus to a metal3 strap where they cross
proc rfia::pair::strap_via {x0 x1 y0 y1} {
    box_at via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] \
        [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# Check the sizes and derive the array
proc rfia::pair::plan {sizes} {
    variable bus
    set device [dict get $sizes pair.device]
    set units [dict get $sizes pair.units_a_side]
    set rows [dict get $sizes pair.rows]
    if {![string match pfet_* $device]} {
        error "pair: $device is no PMOS device, and the pair must share\
            one n-well"
    }
    if {(2 * $units) % $rows != 0} {
        error "pair: 2 x $units units cannot fill $rows equal rows"
    }
    set columns [expr {2 * $units / $rows}]
    if {$rows % 2 != 0 || $columns % 2 != 0} {
        error "pair: $units units a side in $rows rows give a $rows x\
            $columns array, and a common-centroid checkerboard needs an\
            even number of rows and of columns"
    }
    # Refuse gates so short that the kit alternates the poly contacts
    # between the ends, because the gate bars below need them at both.
    set l [dict get $sizes pair.l]
    if {$l < 0.26} {
        error "pair: l $l um is under 0.26 um, where the kit puts each\
            finger's gate contact at one end only"
    }
    set w [dict get $sizes pair.finger_w]
    if {$w / 4.0 < $bus + 0.14} {
        error "pair: finger_w $w um leaves no room for three buses across\
            a unit"
    }
    return [dict create device $device w $w l $l \
        fingers [dict get $sizes pair.fingers_a_unit] rows $rows \
        columns $columns dummies [dict get $sizes pair.dummy_columns]]
}

# Assign a kind and a centre to every unit, and check the centroids
proc rfia::pair::arrange {plan pitch_x pitch_y unit_y} {
    dict with plan {}
    set total [expr {$columns + 2 * $dummies}]
    set sum [dict create a {0 0} b {0 0}]
    set placed [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $total} {incr column} {
            set x [expr {($column + 0.5) * $pitch_x}]
            set y [expr {$row * $pitch_y + $unit_y / 2.0}]
            set active [expr {$column - $dummies}]
            if {$active < 0 || $active >= $columns} {
                set kind dummy
            } else {
                set kind [expr {($row + $active) % 2 == 0 ? "a" : "b"}]
                lassign [dict get $sum $kind] sum_x sum_y
                dict set sum $kind [list [expr {$sum_x + $x}] [expr {$sum_y + $y}]]
            }
            dict set placed $row $column [list $kind $x $y]
        }
    }
    foreach axis {0 1} {
        if {abs([lindex [dict get $sum a] $axis]
                - [lindex [dict get $sum b] $axis]) > 1e-6} {
            error "pair: the centroids of A and B do not coincide"
        }
    }
    return $placed
}

# Wire one unit to the buses of its row
proc rfia::pair::wire_unit {kind x y half l fingers finger_pitch} {
    variable via1
    variable pad
    variable bar_gap
    variable bar_height
    set first [expr {$x - $fingers * $finger_pitch / 2.0}]
    set last [expr {$x + $fingers * $finger_pitch / 2.0}]
    set bar_y [expr {$half + $bar_gap + $bar_height / 2.0}]
    switch $kind {
        a {
            set drain_y [expr {$y + $half / 2.0}]
            set gate_y [expr {$y + $bar_y}]
        }
        b {
            set drain_y [expr {$y - $half / 2.0}]
            set gate_y [expr {$y - $bar_y}]
        }
        dummy {
            set drain_y $y
        }
    }

    # Connect drains on even strips and sources on odd ones
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$first + $strip * $finger_pitch}]
        strip_via $strip_x [expr {$strip % 2 == 0 ? $drain_y : $y}]
    }

    # Tie a dummy gate to its strips at both ends
    if {$kind eq "dummy"} {
        set tie [expr {$bar_gap + $bar_height + 0.3}]
        foreach end {1 -1} {
            centred m1 $x [expr {$y + $end * ($half + $tie / 2.0 - 0.3)}] \
                [expr {$last - $first + $pad}] $tie
        }
        return
    }

    # Join the gate contacts with a bar and drop it to the gate bus
    set bar_width [expr {$finger_pitch * ($fingers - 1) + $l}]
    centred m1 $x $gate_y $bar_width $bar_height
    centred via1 $x $gate_y [expr {$bar_width - 0.1}] $via1
}

proc rfia::pair::build {sizes} {
    variable bus
    variable gate_bus
    variable bus_space
    variable bar_gap
    variable strap
    variable strap_space
    variable strap_to_ring
    variable tap_clearance
    variable tap_width
    variable well_overlap
    variable well_to_guard

    set plan [plan $sizes]
    dict with plan {}
    set half [expr {$w / 2.0}]
    set finger_pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]

    # Start the cell
    cellname create rfia_pair
    load rfia_pair
    drc off

    # Place one unit to learn its size
    set generator sky130::sky130_fd_pr__$device
    set parameters [list w $w l $l nf $fingers guard 0]
    box 0 0 0 0
    magic::gencell $generator unit_0_0 {*}$parameters
    set unit [instance list celldef unit_0_0]
    if {$unit eq ""} {
        error "pair: the kit generator placed no unit"
    }

    # Confirm the unit's sizes, because the kit clamps bad ones with only
    # a message on stderr
    set drawn [cellname list property $unit parameters]
    foreach {key value} $parameters {
        if {![dict exists $drawn $key]
                || abs([dict get $drawn $key] - $value) > 1e-6} {
            error "pair: the kit drew $unit with $key\
                [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : "unset"}],\
                not $value"
        }
    }
    select cell unit_0_0
    lassign [select bbox] x0 y0 x1 y1
    set unit_x [magic::i2u [expr {$x1 - $x0}]]
    set unit_y [magic::i2u [expr {$y1 - $y0}]]
    set pitch_x $unit_x
    set gate_reach [expr {$half + $bar_gap + $gate_bus}]
    set pitch_y [expr {2 * $gate_reach + $bus_space}]
    set placed [arrange $plan $pitch_x $pitch_y $unit_y]
    puts "rfia_pair: placing $rows rows of [dict size [dict get $placed 0]] units of $unit"

    # Place the other units
    dict for {row line} $placed {
        dict for {column spot} $line {
            if {$row == 0 && $column == 0} {
                continue
            }
            lassign $spot kind x y
            set x0 [on_grid [expr {$x - $unit_x / 2.0}]]
            set y0 [on_grid [expr {$y - $unit_y / 2.0}]]
            box ${x0}um ${y0}um ${x0}um ${y0}um
            magic::gencell $generator unit_${row}_$column {*}$parameters
        }
    }

    # Wire the units and note the row buses
    set buses [dict create]
    dict for {row line} $placed {
        set y [expr {$row * $pitch_y + $unit_y / 2.0}]
        dict set buses $row gp [expr {$y + $half + $bar_gap}] [expr {$y + $gate_reach}]
        dict set buses $row gn [expr {$y - $gate_reach}] [expr {$y - $half - $bar_gap}]
        dict set buses $row dp [expr {$y + ($half - $bus) / 2.0}] \
            [expr {$y + ($half + $bus) / 2.0}]
        dict set buses $row dn [expr {$y - ($half + $bus) / 2.0}] \
            [expr {$y - ($half - $bus) / 2.0}]
        dict set buses $row tail [expr {$y - $bus / 2.0}] [expr {$y + $bus / 2.0}]
        dict for {column spot} $line {
            lassign $spot kind x
            wire_unit $kind $x $y $half $l $fingers $finger_pitch
        }
    }

    # Draw the well tap ring and the n-well
    set array_x1 [expr {[dict size [dict get $placed 0]] * $pitch_x}]
    set array_y1 [expr {($rows - 1) * $pitch_y + $unit_y}]
    set tap_x0 [on_grid [expr {-$tap_clearance - $tap_width}]]
    set tap_y0 [on_grid [expr {-$tap_clearance - $tap_width}]]
    set tap_x1 [on_grid [expr {$array_x1 + $tap_clearance + $tap_width}]]
    set tap_y1 [on_grid [expr {$array_y1 + $tap_clearance + $tap_width}]]
    ring nsub $tap_x0 $tap_y0 $tap_x1 $tap_y1 $tap_width
    set well_x0 [expr {$tap_x0 - $well_overlap}]
    set well_y0 [expr {$tap_y0 - $well_overlap}]
    set well_x1 [expr {$tap_x1 + $well_overlap}]
    set well_y1 [expr {$tap_y1 + $well_overlap}]
    box_at nwell $well_x0 $well_y0 $well_x1 $well_y1

    # Run the straps, side A on the left and side B mirrored on the right
    set step [expr {$strap + $strap_space}]
    foreach net {tail dp gp} slot {0 1 2} {
        set x1 [on_grid [expr {$tap_x0 - $strap_to_ring - $slot * $step}]]
        dict set straps left $net [list [on_grid [expr {$x1 - $strap}]] $x1]
    }
    foreach net {tail dn gn} slot {0 1 2} {
        set x0 [on_grid [expr {$tap_x1 + $strap_to_ring + $slot * $step}]]
        dict set straps right $net [list $x0 [on_grid [expr {$x0 + $strap}]]]
    }
    set strap_y0 [on_grid [lindex [dict get $buses 0 gn] 0]]
    set strap_y1 [on_grid [lindex [dict get $buses [expr {$rows - 1}] gp] 1]]
    foreach side {left right} {
        dict for {net span} [dict get $straps $side] {
            rect m3 [lindex $span 0] $strap_y0 [lindex $span 1] $strap_y1
        }
    }

    # Draw the row buses on metal2 with their vias
    dict for {row spans} $buses {
        dict for {net span} $spans {
            lassign $span y0 y1
            switch $net {
                gp - dp {
                    set x0 [lindex [dict get $straps left $net] 0]
                    set x1 $array_x1
                }
                gn - dn {
                    set x0 0
                    set x1 [lindex [dict get $straps right $net] 1]
                }
                tail {
                    set x0 [lindex [dict get $straps left tail] 0]
                    set x1 [lindex [dict get $straps right tail] 1]
                }
            }
            box_at m2 $x0 $y0 $x1 $y1
            foreach side {left right} {
                if {[dict exists $straps $side $net]} {
                    strap_via {*}[dict get $straps $side $net] $y0 $y1
                }
            }
            if {$net eq "tail"} {
                foreach ring_x [list $tap_x0 [expr {$tap_x1 - $tap_width}]] {
                    box_at via1 [expr {$ring_x + 0.17}] [expr {$y0 + 0.15}] \
                        [expr {$ring_x + $tap_width - 0.17}] [expr {$y1 - 0.15}]
                }
            }
        }
    }

    # Close the substrate guard ring around everything
    set far_left [lindex [dict get $straps left gp] 0]
    set far_right [lindex [dict get $straps right gn] 1]
    set guard_x0 [on_grid [expr {min($far_left - $strap_to_ring,
        $well_x0 - $well_to_guard) - $tap_width}]]
    set guard_x1 [on_grid [expr {max($far_right + $strap_to_ring,
        $well_x1 + $well_to_guard) + $tap_width}]]
    set guard_y0 [on_grid [expr {min($strap_y0 - $strap_to_ring,
        $well_y0 - $well_to_guard) - $tap_width}]]
    set guard_y1 [on_grid [expr {max($strap_y1 + $strap_to_ring,
        $well_y1 + $well_to_guard) + $tap_width}]]
    ring psub $guard_x0 $guard_y0 $guard_x1 $guard_y1 $tap_width

    # Label the ports in order
    foreach net {gp gn dp dn tail} side {left right left right left} {
        lassign [dict get $straps $side $net] x0 x1
        pin $net m3 $x0 $strap_y0 $x1 $strap_y1
    }
    pin vss m1 $guard_x0 $guard_y0 $guard_x1 \
        [on_grid [expr {$guard_y0 + $tap_width}]]

    return [list $guard_x0 $guard_y0 $guard_x1 $guard_y1]
}

set sizes [outlay::sizefile::read $env(OUTLAY_SIZES)]
set outline [rfia::pair::build $sizes]

# Check DRC before writing anything
puts "rfia_pair: checking DRC"
drc style drc(full)
drc on
set errors [outlay::layout::drc_count]
lassign $outline x0 y0 x1 y1
puts [format "rfia_pair: %.3f x %.3f um, %.1f um2, %d DRC errors" \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [expr {($x1 - $x0) * ($y1 - $y0)}] $errors]
if {$errors != 0} {
    error "rfia_pair has $errors DRC errors"
}

# Write the views
file mkdir [file join $root build gds] [file join $root build mag]
select top cell
gds write [file join $root build gds rfia_pair.gds]
set here [pwd]
cd [file join $root build mag]
writeall force rfia_pair {*}[cellname list children rfia_pair]
cd $here
puts "rfia_pair: wrote build/gds/rfia_pair.gds and build/mag/rfia_pair.mag"
