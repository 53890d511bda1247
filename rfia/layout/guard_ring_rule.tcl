# rfia_pair guard-ring rule

namespace eval rfia::guard_ring {
    # Name the cell and the Magic layers of each group
    variable cell rfia_pair
    variable ring_layers {psubdiff psubdiffcont}
    variable guarded {^(nwell|dnwell|.*mos.*|.*diff|.*diffc|.*diffcont)$}
}

proc rfia::guard_ring::say {text} {
    puts "guard ring: $text"
    flush stdout
}

# Read the rectangles of one flattened .mag into ring and guarded lists
proc rfia::guard_ring::read_mag {path} {
    variable ring_layers
    variable guarded
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set ring {}
    set shapes {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line unused layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line \
                unused x0 y0 x1 y1]} {
            continue
        }
        if {$layer in $ring_layers} {
            lappend ring [list $x0 $y0 $x1 $y1]
        } elseif {[regexp $guarded $layer]} {
            lappend shapes [list $layer $x0 $y0 $x1 $y1]
        }
    }
    return [list $ring $shapes]
}

# Return the first guarded shape that the outside reaches, or nothing
proc rfia::guard_ring::find_leak {ring shapes} {
    # Compress the coordinates onto every rectangle edge
    set xs {}
    set ys {}
    foreach rect [concat $ring [lmap shape $shapes {lrange $shape 1 4}]] {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set index 0
    foreach x $xs {
        set column($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set row($y) $index
        incr index
    }
    set width [expr {[llength $xs] - 1}]
    set height [expr {[llength $ys] - 1}]

    # Mark the ring cells
    set grid [lrepeat [expr {$width * $height}] 0]
    foreach rect $ring {
        lassign $rect x0 y0 x1 y1
        for {set j $row($y0)} {$j < $row($y1)} {incr j} {
            for {set i $column($x0)} {$i < $column($x1)} {incr i} {
                lset grid [expr {$j * $width + $i}] 1
            }
        }
    }

    # Flood from the margin. Diagonal steps are allowed, so ring pieces
    # that meet only at a corner do not count as closed.
    lset grid 0 2
    set queue [list 0 0]
    set head 0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        set j [lindex $queue [expr {$head + 1}]]
        incr head 2
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $width || $nj >= $height} {
                continue
            }
            set cell [expr {$nj * $width + $ni}]
            if {[lindex $grid $cell] == 0} {
                lset grid $cell 2
                lappend queue $ni $nj
            }
        }
    }

    # Check the edge cells of every guarded shape
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        set i0 $column($x0)
        set i1 [expr {$column($x1) - 1}]
        set j0 $row($y0)
        set j1 [expr {$row($y1) - 1}]
        for {set i $i0} {$i <= $i1} {incr i} {
            foreach j [list $j0 $j1] {
                if {[lindex $grid [expr {$j * $width + $i}]] == 2} {
                    return $shape
                }
            }
        }
        for {set j $j0} {$j <= $j1} {incr j} {
            foreach i [list $i0 $i1] {
                if {[lindex $grid [expr {$j * $width + $i}]] == 2} {
                    return $shape
                }
            }
        }
    }
    return {}
}

proc rfia::guard_ring::microns {values} {
    return [lmap value $values {format %.3f [magic::i2u $value]}]
}

proc rfia::guard_ring::check {gds} {
    variable cell
    if {![file readable $gds]} {
        return "cannot read $gds"
    }

    # Load and flatten the cell
    say "reading $gds"
    gds read $gds
    if {$cell ni [cellname list top] && $cell ni [cellname list allcells]} {
        return "$gds holds no cell $cell"
    }
    load $cell
    set flat ${cell}_guard_flat
    flatten $flat
    load $flat

    # Save it as text and read the rectangles back
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        guard_ring_[pid]]
    file mkdir $folder
    set path [file join $folder $flat.mag]
    try {
        save $path
        lassign [read_mag $path] ring shapes
    } finally {
        file delete -force $folder
    }
    say "[llength $ring] ring and [llength $shapes] well or device rectangles"
    if {[llength $ring] == 0} {
        return "$cell has no p+ substrate tap (psubdiff)"
    }
    if {[llength $shapes] == 0} {
        return "$cell has no n-well or device to guard"
    }

    # Flood from outside and look for exposed shapes
    set leak [find_leak $ring $shapes]
    if {$leak ne ""} {
        set layer [lindex $leak 0]
        return "$layer ([microns [lrange $leak 1 4]] um) can be reached from\
            outside, so the p+ substrate ring is open or missing"
    }

    # Report the ring's extent
    set xs {}
    set ys {}
    foreach rect $ring {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set extent [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    say "PASS $cell is enclosed by a closed p+ substrate tap ring\
        ([microns $extent] um) around [llength $shapes] well and device rectangles"
    return ""
}

set gds build/gds/rfia_pair.gds
if {[info exists env(OUTLAY_GDS)] && $env(OUTLAY_GDS) ne ""} {
    set gds $env(OUTLAY_GDS)
}
if {[catch {rfia::guard_ring::check $gds} reason]} {
    set reason "error while checking: $reason"
}
if {$reason ne ""} {
    rfia::guard_ring::say "FAIL $reason"
    exit 1
}
