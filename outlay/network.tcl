# Small-signal network model

namespace eval outlay::network {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23

    # Node numbers and stamps of the networks solved, and the ladder
    # admittances by their arguments
    variable layouts
    variable ladders
    array set layouts {}
    array set ladders {}
}

# Complex helpers, on lists {re im}
proc outlay::network::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc outlay::network::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    if {$den == 0} {
        error "network: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]]
}

proc outlay::network::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc outlay::network::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc outlay::network::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Return the phase in degrees
proc outlay::network::cangle {a} {
    variable pi
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / $pi}]
}

# Return the Y parameters {y11 y12 y21 y22} of a resistor string at an
# angular frequency: count units of ohm in series, each with farad of body
# capacitance split between its two ends, and parallel such strings. Both
# halves of the block and every trial at a point share their ladders, so
# the result is kept by its arguments.
proc outlay::network::ladder_y {ohm farad count parallel omega} {
    variable ladders
    set key [list $ohm $farad $count $parallel $omega]
    if {[info exists ladders($key)]} {
        return $ladders($key)
    }
    set ladders($key) [ladder_chain $ohm $farad $count $parallel $omega]
}

# Chain the units of a ladder
proc outlay::network::ladder_chain {ohm farad count parallel omega} {
    set h [expr {$omega * $farad / 2.0}]

    # One unit is shunt h, series ohm, shunt h: [[a, ohm], [c, a]] with
    # a = 1 + j ohm h and c = j h (2 + j ohm h)
    set a_re 1.0
    set a_im [expr {$ohm * $h}]
    set c_re [expr {-$ohm * $h * $h}]
    set c_im [expr {2.0 * $h}]

    # Chain the units; p, q, u, v are the chain's ABCD entries
    lassign {1.0 0.0 0.0 0.0 0.0 0.0 1.0 0.0} p_re p_im q_re q_im u_re u_im v_re v_im
    for {set step 0} {$step < $count} {incr step} {
        set np_re [expr {$p_re * $a_re - $p_im * $a_im + $q_re * $c_re - $q_im * $c_im}]
        set np_im [expr {$p_re * $a_im + $p_im * $a_re + $q_re * $c_im + $q_im * $c_re}]
        set nq_re [expr {$p_re * $ohm + $q_re * $a_re - $q_im * $a_im}]
        set nq_im [expr {$p_im * $ohm + $q_re * $a_im + $q_im * $a_re}]
        set nu_re [expr {$u_re * $a_re - $u_im * $a_im + $v_re * $c_re - $v_im * $c_im}]
        set nu_im [expr {$u_re * $a_im + $u_im * $a_re + $v_re * $c_im + $v_im * $c_re}]
        set nv_re [expr {$u_re * $ohm + $v_re * $a_re - $v_im * $a_im}]
        set nv_im [expr {$u_im * $ohm + $v_re * $a_im + $v_im * $a_re}]
        lassign [list $np_re $np_im $nq_re $nq_im $nu_re $nu_im $nv_re $nv_im] \
            p_re p_im q_re q_im u_re u_im v_re v_im
    }
    set scale [list [expr {double($parallel)}] 0.0]
    set b [list $q_re $q_im]
    set y12 [cmul $scale [cdiv {-1.0 0.0} $b]]
    return [list [cmul $scale [cdiv [list $v_re $v_im] $b]] $y12 $y12 \
        [cmul $scale [cdiv [list $p_re $p_im] $b]]]
}

# Solve a network at a frequency in Hz. Elements:
#   g A B S                  conductance
#   c A B F                  capacitance
#   G P N CP CN S            S * v(CP, CN) flows from P through the source to N
#   ladder A B OHM F COUNT PARALLEL
# Node 0 is ground. Driven is a dict of node voltages, each complex; the
# result is a dict of every node's voltage.
proc outlay::network::solve {elements frequency driven} {
    variable pi
    variable layouts
    set omega [expr {2 * $pi * $frequency}]

    # Number the unknown nodes once for each network and drive
    set layout_key [list $elements $driven]
    if {![info exists layouts($layout_key)]} {
        set layouts($layout_key) [layout $elements $driven]
    }
    lassign $layouts($layout_key) index size base caps ordered rhs ladders
    set ys {}
    foreach parameters $ladders {
        lappend ys [ladder_y {*}$parameters $omega]
    }

    # Rows of the matrix as lists of real and imaginary parts, the real
    # parts that hang on no ladder already summed
    set zeros [lrepeat $size 0.0]
    for {set row 0} {$row < $size} {incr row} {
        set rhs_re($row) 0.0
        set rhs_im($row) 0.0
        set m_re($row) [lindex $base $row]
        set m_im($row) $zeros
    }

    # Sum the capacitors into entries without a ladder, in element order
    foreach {row column terms} $caps {
        set im 0.0
        foreach {sign value} $terms {
            if {$sign eq "+"} {
                set im [expr {$im + $omega * $value}]
            } else {
                set im [expr {$im + -($omega * $value)}]
            }
        }
        lset m_im($row) $column $im
    }

    # Sum every part of the entries with a ladder, in element order
    foreach {row column terms} $ordered {
        set re 0.0
        set im 0.0
        foreach {kind first second} $terms {
            switch -- $kind {
                const {
                    set re [expr {$re + $first}]
                }
                + {
                    set im [expr {$im + $omega * $second}]
                }
                - {
                    set im [expr {$im + -($omega * $second)}]
                }
                ladder {
                    lassign [lindex $ys $first $second] y_re y_im
                    set re [expr {$re + $y_re}]
                    set im [expr {$im + $y_im}]
                }
            }
        }
        lset m_re($row) $column $re
        lset m_im($row) $column $im
    }

    # Move the driven nodes to the right-hand side
    foreach {row kind first second voltage} $rhs {
        switch -- $kind {
            const {
                set y_re $first
                set y_im 0.0
            }
            + {
                set y_re 0.0
                set y_im [expr {$omega * $second}]
            }
            - {
                set y_re 0.0
                set y_im [expr {-($omega * $second)}]
            }
            ladder {
                lassign [lindex $ys $first $second] y_re y_im
            }
        }
        lassign $voltage v_re v_im
        set rhs_re($row) [expr {$rhs_re($row) - ($y_re * $v_re - $y_im * $v_im)}]
        set rhs_im($row) [expr {$rhs_im($row) - ($y_re * $v_im + $y_im * $v_re)}]
    }

    # Eliminate with partial pivoting. No entry is ever -0.0, so a column
    # whose pivot-row entry is zero can be left out of the update with the
    # same bits as a result, as long as the factor is finite. Only the rows
    # with a nonzero entry under the pivot are searched and updated, in the
    # same order. Entries left of the pivot are never read again, so whole
    # rows are swapped and those entries are not updated.
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        set best [expr {hypot([lindex $m_re($k) $k], [lindex $m_im($k) $k])}]
        set rows {}
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            set a_re [lindex $m_re($row) $k]
            set a_im [lindex $m_im($row) $k]
            if {$a_re == 0 && $a_im == 0} {
                continue
            }
            lappend rows $row
            if {hypot($a_re, $a_im) > $best} {
                set best [expr {hypot($a_re, $a_im)}]
                set pivot $row
            }
        }
        if {$best == 0} {
            error "network: the network is singular at [format %.4g $frequency] Hz"
        }
        if {$pivot != $k} {

            # The old pivot row takes the place of the chosen one
            if {[lindex $m_re($k) $k] == 0 && [lindex $m_im($k) $k] == 0} {
                set rows [lsearch -all -inline -exact -integer -not $rows $pivot]
            }
            foreach name {m_re m_im rhs_re rhs_im} {
                set swap [set ${name}($k)]
                set ${name}($k) [set ${name}($pivot)]
                set ${name}($pivot) $swap
            }
        }
        set pivot_re $m_re($k)
        set pivot_im $m_im($k)
        set sparse {}
        for {set column [expr {$k + 1}]} {$column < $size} {incr column} {
            set b_re [lindex $pivot_re $column]
            set b_im [lindex $pivot_im $column]
            if {$b_re != 0 || $b_im != 0} {
                lappend sparse $column $b_re $b_im
            }
        }
        set upper($k) $sparse
        if {[llength $rows] == 0} {
            continue
        }
        set p_re [lindex $pivot_re $k]
        set p_im [lindex $pivot_im $k]
        set den [expr {$p_re * $p_re + $p_im * $p_im}]
        set r_re $rhs_re($k)
        set r_im $rhs_im($k)
        foreach row $rows {
            set a_re [lindex $m_re($row) $k]
            set a_im [lindex $m_im($row) $k]
            set f_re [expr {($a_re * $p_re + $a_im * $p_im) / $den}]
            set f_im [expr {($a_im * $p_re - $a_re * $p_im) / $den}]
            set entries $sparse
            if {!(abs($f_re) < Inf && abs($f_im) < Inf)} {
                set entries {}
                for {set column [expr {$k + 1}]} {$column < $size} {incr column} {
                    lappend entries $column [lindex $pivot_re $column] [lindex $pivot_im $column]
                }
            }
            set target_re $m_re($row)
            set target_im $m_im($row)
            unset m_re($row) m_im($row)
            foreach {column b_re b_im} $entries {
                lset target_re $column [expr {[lindex $target_re $column] - ($f_re * $b_re - $f_im * $b_im)}]
                lset target_im $column [expr {[lindex $target_im $column] - ($f_re * $b_im + $f_im * $b_re)}]
            }
            set m_re($row) $target_re
            set m_im($row) $target_im
            set rhs_re($row) [expr {$rhs_re($row) - ($f_re * $r_re - $f_im * $r_im)}]
            set rhs_im($row) [expr {$rhs_im($row) - ($f_re * $r_im + $f_im * $r_re)}]
        }
    }

    # Substitute back over the nonzero entries of each row, or over every
    # entry once a value found is not finite
    set finite 1
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set s_re $rhs_re($row)
        set s_im $rhs_im($row)
        set entries $upper($row)
        if {!$finite} {
            set entries {}
            for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
                lappend entries $column [lindex $m_re($row) $column] [lindex $m_im($row) $column]
            }
        }
        foreach {column a_re a_im} $entries {
            set s_re [expr {$s_re - ($a_re * $x_re($column) - $a_im * $x_im($column))}]
            set s_im [expr {$s_im - ($a_re * $x_im($column) + $a_im * $x_re($column))}]
        }
        set p_re [lindex $m_re($row) $row]
        set p_im [lindex $m_im($row) $row]
        set den [expr {$p_re * $p_re + $p_im * $p_im}]
        set x_re($row) [expr {($s_re * $p_re + $s_im * $p_im) / $den}]
        set x_im($row) [expr {($s_im * $p_re - $s_re * $p_im) / $den}]
        if {!(abs($x_re($row)) < Inf && abs($x_im($row)) < Inf)} {
            set finite 0
        }
    }

    set result $driven
    dict set result 0 {0.0 0.0}
    dict for {node row} $index {
        dict set result $node [list $x_re($row) $x_im($row)]
    }
    return $result
}

# Return the node numbers and the stamps of a network with some nodes
# driven: the count of unknowns, the real parts that hang on no ladder, the
# capacitors of those entries, the parts of the entries with a ladder, the
# parts of the right-hand side and the ladders. The layout holds the driven
# voltages, so it is kept by the elements and the driven dict together.
proc outlay::network::layout {elements driven} {
    set index [dict create]
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            g - c - ladder {
                set nodes [lrange $element 1 2]
            }
            G {
                set nodes [lrange $element 1 4]
            }
            default {
                error "network: unknown element '$element'"
            }
        }
        foreach node $nodes {
            if {$node ne "0" && ![dict exists $driven $node] && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    set size [dict size $index]
    if {$size == 0} {
        error "network: no unknown node"
    }

    # Gather the parts of every entry and of the right-hand side in element
    # order. A part is const (a conductance), + or - (a capacitor) or ladder
    # (an admittance of a ladder by its number).
    set ladders {}
    set rhs {}
    set entries [dict create]
    foreach element $elements {
        switch -- [lindex $element 0] {
            g {
                lassign $element kind a b value
                set negative [expr {-$value}]
                set parts [list $a $a const $value {} $b $b const $value {} \
                    $a $b const $negative {} $b $a const $negative {}]
            }
            c {
                lassign $element kind a b value
                set parts [list $a $a + {} $value $b $b + {} $value $a $b - {} $value $b $a - {} $value]
            }
            G {
                lassign $element kind p n cp cn value
                set negative [expr {-$value}]
                set parts [list $p $cp const $value {} $p $cn const $negative {} \
                    $n $cp const $negative {} $n $cn const $value {}]
            }
            ladder {
                lassign $element kind a b ohm farad count parallel
                set number [llength $ladders]
                lappend ladders [list $ohm $farad $count $parallel]
                set parts [list $a $a ladder $number 0 $a $b ladder $number 1 \
                    $b $a ladder $number 2 $b $b ladder $number 3]
            }
        }
        foreach {row_node column_node kind first second} $parts {
            if {![dict exists $index $row_node] || $column_node eq "0"} {
                continue
            }
            set row [dict get $index $row_node]
            if {[dict exists $driven $column_node]} {
                lappend rhs $row $kind $first $second [dict get $driven $column_node]
            } else {
                dict lappend entries [list $row [dict get $index $column_node]] $kind $first $second
            }
        }
    }

    # Sum the real parts of the entries without a ladder now. A capacitor
    # adds 0.0 to a real part and a conductance 0.0 to an imaginary part,
    # which changes no bits, because no entry is ever -0.0.
    set base {}
    for {set row 0} {$row < $size} {incr row} {
        lappend base [lrepeat $size 0.0]
    }
    set caps {}
    set ordered {}
    dict for {place terms} $entries {
        lassign $place row column
        if {"ladder" in [lmap {kind first second} $terms {set kind}]} {
            lappend ordered $row $column $terms
            continue
        }
        set re 0.0
        set signs {}
        foreach {kind first second} $terms {
            if {$kind eq "const"} {
                set re [expr {$re + $first}]
            } else {
                lappend signs $kind $second
            }
        }
        lset base $row $column $re
        if {[llength $signs]} {
            lappend caps $row $column $signs
        }
    }
    return [list $index $size $base $caps $ordered $rhs $ladders]
}

# Return the phase margin of a loop gain: the command is called with a
# frequency and returns the complex loop gain, whose phase is near 0 at low
# frequency for negative feedback. The result holds pm (degrees), fc (Hz),
# the low-frequency magnitude dc and its phase dc_phase.
proc outlay::network::phase_margin {command f_low f_high {per_decade 10} {refine 30}} {
    set first [{*}$command $f_low]
    set dc [cabs $first]
    if {$dc <= 1} {
        error "network: the loop gain at [format %.3g $f_low] Hz is [format %.3g $dc], under 1"
    }
    set steps [expr {int(ceil($per_decade * log10($f_high / $f_low)))}]
    # Start the phase between -270 and 90 degrees, so a loop whose return
    # is inverted at low frequency by an inner positive loop starts at -180
    set previous_f $f_low
    set previous_phase [cangle $first]
    if {$previous_phase > 90} {
        set previous_phase [expr {$previous_phase - 360.0}]
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set f [expr {$f_low * pow($f_high / $f_low, double($step) / $steps)}]
        set value [{*}$command $f]
        set phase [unwrap [cangle $value] $previous_phase]
        if {[cabs $value] <= 1} {
            lassign [crossing $command $previous_f $previous_phase $f $refine] fc phase
            return [dict create pm [expr {180.0 + $phase}] fc $fc dc $dc \
                dc_phase [cangle $first]]
        }
        set previous_f $f
        set previous_phase $phase
    }
    error "network: the loop gain stays over 1 up to [format %.3g $f_high] Hz"
}

# Bisect the unity crossing between two frequencies on a log scale
proc outlay::network::crossing {command f_low phase_low f_high refine} {
    set phase $phase_low
    for {set step 0} {$step < $refine} {incr step} {
        set f [expr {sqrt($f_low * $f_high)}]
        set value [{*}$command $f]
        set phase [unwrap [cangle $value] $phase_low]
        if {[cabs $value] > 1} {
            set f_low $f
            set phase_low $phase
        } else {
            set f_high $f
        }
    }
    set f [expr {sqrt($f_low * $f_high)}]
    return [list $f [unwrap [cangle [{*}$command $f]] $phase_low]]
}

# Bring a phase within 180 degrees of a reference
proc outlay::network::unwrap {phase reference} {
    while {$phase - $reference > 180} {
        set phase [expr {$phase - 360.0}]
    }
    while {$phase - $reference < -180} {
        set phase [expr {$phase + 360.0}]
    }
    return $phase
}

# Return the closed-loop gain of an inverting stage with a finite loop gain
proc outlay::network::closed_gain {r1 r2 ron loop_gain} {
    return [expr {$r2 / ($r1 + $ron) / (1.0 + 1.0 / $loop_gain)}]
}

# Return the rms thermal noise in volts of a resistor over a band
proc outlay::network::resistor_noise {ohm temp f_low f_high} {
    variable boltzmann
    if {$ohm < 0 || $f_high < $f_low} {
        error "network: a resistor of $ohm ohm over $f_low to $f_high Hz has no noise figure"
    }
    return [expr {sqrt(4 * $boltzmann * ($temp + 273.15) * $ohm * ($f_high - $f_low))}]
}

# Return the CMRR (1 + G)/e in dB of a resistive stage of gain G with a
# relative mismatch e between its two half-circuit gains
proc outlay::network::cmrr_db {gain mismatch} {
    if {$mismatch <= 0} {
        error "network: a mismatch of $mismatch gives no CMRR figure"
    }
    return [expr {20 * log10((1.0 + $gain) / $mismatch)}]
}

# Return the carrier-to-baseband gain in dB of a chopped stage of gain G
proc outlay::network::conversion_gain_db {gain} {
    variable pi
    return [expr {20 * log10(2.0 / $pi * $gain)}]
}

# Return the input impedance of one side of a chopper ahead of a resistive
# stage, for a sine in phase with the chopper. The chopped node then carries
# the rectified sine. Its DC part sees the admittance y0, and harmonics holds
# the admittances at 2, 4, ... times the chopper frequency.
proc outlay::network::chopped_zin {y0 harmonics} {
    variable pi
    set y0 [expr {[lindex $y0 0]}]
    set in_phase [expr {8.0 / ($pi * $pi) * $y0}]
    set quadrature 0.0
    set k 0
    foreach y $harmonics {
        incr k
        set c [expr {-4.0 / ($pi * (4.0 * $k * $k - 1))}]
        set b [expr {8.0 * $k / ($pi * (4.0 * $k * $k - 1))}]
        set in_phase [expr {$in_phase + $c * $c * [lindex $y 0]}]
        set quadrature [expr {$quadrature - $c * $b * [lindex $y 1]}]
    }
    set current [expr {hypot($in_phase, $quadrature)}]
    if {$current <= 0} {
        error "network: the chopped node draws no current"
    }
    return [expr {1.0 / $current}]
}

# Return a SPICE netlist of the elements, for a second simulation. Ladders
# are written unit by unit with their body capacitance.
proc outlay::network::spice {elements} {
    set lines {}
    set count 0
    foreach element $elements {
        incr count
        switch -- [lindex $element 0] {
            g {
                lassign $element kind a b value
                lappend lines "R$count $a $b [expr {1.0 / $value}]"
            }
            c {
                lassign $element kind a b value
                lappend lines "C$count $a $b $value"
            }
            G {
                lassign $element kind p n cp cn value
                lappend lines "G$count $p $n $cp $cn $value"
            }
            ladder {
                lassign $element kind a b ohm farad units parallel
                for {set string 0} {$string < $parallel} {incr string} {
                    set from $a
                    for {set unit 0} {$unit < $units} {incr unit} {
                        set to [expr {$unit == $units - 1 ? $b : "l${count}_${string}_$unit"}]
                        lappend lines "R${count}_${string}_$unit $from $to $ohm"
                        if {$farad > 0} {
                            lappend lines "C${count}_${string}_${unit}a $from 0 [expr {$farad / 2.0}]"
                            lappend lines "C${count}_${string}_${unit}b $to 0 [expr {$farad / 2.0}]"
                        }
                        set from $to
                    }
                }
            }
            default {
                error "network: unknown element '$element'"
            }
        }
    }
    return [join $lines \n]\n
}
