# Magic layout helpers

namespace eval outlay::layout {
    variable kit_res_widths {0.35 0.69 1.41 2.85 5.73}
    variable grid 0.005
}

# Round a length in um to the manufacturing grid
proc outlay::layout::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Refuse a res_xhigh_po width that Magic would clamp without an error
proc outlay::layout::require_res_width {w} {
    variable kit_res_widths
    foreach allowed $kit_res_widths {
        if {abs($w - $allowed) < 1e-6} {
            return
        }
    }
    error "layout: res_xhigh_po width $w um is not one of the kit's widths\
        ($kit_res_widths); Magic would clamp it"
}

proc outlay::layout::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint a tap ring with li and metal1 over it. kind is psub (substrate
# ring) or nsub (well tie ring, to be placed inside an n-well).
proc outlay::layout::ring {kind x0 y0 x1 y1 {width 0.6}} {
    switch $kind {
        psub { set diff psd; set cont psc }
        nsub { set diff nsd; set cont nsc }
        default { error "layout: unknown ring kind $kind" }
    }
    set sides [list \
        $x0 $y0 $x1 [expr {$y0 + $width}] \
        $x0 [expr {$y1 - $width}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $width}] $y1 \
        [expr {$x1 - $width}] $y0 $x1 $y1]
    foreach {a b c d} $sides {
        rect $diff $a $b $c $d
        rect $cont [expr {$a + 0.12}] [expr {$b + 0.12}] \
            [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect li $a $b $c $d
        rect mcon [expr {$a + 0.12}] [expr {$b + 0.12}] \
            [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect m1 $a $b $c $d
    }
}

# Label a port on metal at the centre of a rectangle
proc outlay::layout::pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    magic::port make
}

# Report DRC errors of the current cell; return their count
proc outlay::layout::drc_count {} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "drc: $why ([llength $boxes] places)"
        }
    }
    return $count
}
