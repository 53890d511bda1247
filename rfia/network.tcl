# rfia closed-loop model

source [file join [file dirname [info script]] .. outlay network.tcl]
source [file join [file dirname [info script]] .. outlay capacitor.tcl]
source [file join [file dirname [info script]] .. outlay mismatch.tcl]

namespace eval rfia::network {
    variable f_gain 100.0
    variable harmonics 40

    # Wiring at each summing node: the pair cell's extracted gate
    # capacitance less its schematic value (1.415 - 1.282 pF), rounded up
    variable summing_wire 0.15e-12

    # Frequency range of the loop sweeps
    variable f_low 10.0
    variable f_high 1e9
}

# Return the passive values of a point: R1 and R2 units, the MIM
# capacitors at the point's cap corner and the resistor bodies
proc rfia::network::passives {sizes solution} {
    set point [dict get $solution point]
    set cap [expr {[dict exists $point cap] ? [dict get $point cap] : "typ"}]
    set options [list -res [dict get $point res] -process [dict get $point process] \
        -temp [dict get $point temp] -tc card]
    set unit [outlay::resistor::unit [dict get $sizes res.w] [dict get $sizes res.l] {*}$options]
    set factor [outlay::capacitor::poly_factor $cap]
    return [dict create unit $unit \
        unit_cap [expr {$factor * [outlay::resistor::body_area_cap [dict get $sizes res.w] [dict get $sizes res.l]]}] \
        cc [outlay::capacitor::mim [dict get $sizes cc.w] [dict get $sizes cc.l] $cap] \
        c2 [outlay::capacitor::mim [dict get $sizes c2.w] [dict get $sizes c2.l] $cap] \
        rz [outlay::resistor::unit [dict get $sizes rz.w] [dict get $sizes rz.l] {*}$options] \
        cmfb_r [expr {[dict get $sizes cmfb.r_series] * [outlay::resistor::unit \
            [dict get $sizes cmfb.r_w] [dict get $sizes cmfb.r_l] {*}$options]}]]
}

# Return the elements of the whole block at one point. The break is none
# (closed loop), dm (the pair gates ga and gb are driven and the summing
# nodes carry their capacitance) or cm (the first-stage load gates lg are
# driven and the CMFB output cg carries their capacitance). Mismatch
# raises the R1 units of half a by that fraction.
proc rfia::network::elements {sizes solution args} {
    variable ::rfia::sizing::c_load
    variable summing_wire
    set options [dict merge {-break none -mismatch 0.0} $args]
    set ops [dict get $solution ops]
    set values [passives $sizes $solution]
    set unit [dict get $values unit]
    set unit_cap [dict get $values unit_cap]
    set s1 [dict get $sizes res.r1_series]
    set p1 [dict get $sizes res.r1_parallel]
    set n2 [r2_units $sizes]

    # Nodes that the pair gates and the load gates hang on
    switch -- [dict get $options -break] {
        none {
            lassign {sa sb cg} gate(a) gate(b) load_gate
        }
        dm {
            lassign {ga gb cg} gate(a) gate(b) load_gate
        }
        cm {
            lassign {sa sb lg} gate(a) gate(b) load_gate
        }
        default {
            error "network: unknown break '[dict get $options -break]'"
        }
    }

    set pair [dict get $ops pair]
    set load1 [dict get $ops load1]
    set stage2 [dict get $ops stage2]
    set load2 [dict get $ops load2]
    set switch [dict get $ops switch]
    set list {}

    # Both halves; the feedback of half a returns from output b
    foreach half {a b} other {b a} {
        set mismatch [expr {$half eq "a" ? [dict get $options -mismatch] : 0.0}]

        # Chopper switch and chopped node
        lappend list [list g in$half c$half [dict get $switch gds]]
        lappend list [list c c$half 0 [expr {2 * [dict get $switch cgg]}]]

        # Gain network, C2 and the wiring at the summing node
        lappend list [list ladder c$half s$half [expr {$unit * (1 + $mismatch)}] $unit_cap $s1 $p1]
        lappend list [list ladder s$half o$other $unit $unit_cap $n2 1]
        lappend list [list c s$half o$other [dict get $values c2]]
        lappend list [list c s$half 0 $summing_wire]

        # Pair device, its gate capacitance on the summing node
        lappend list [list G n1$half t $gate($half) t [dict get $pair gm]]
        lappend list [list g n1$half t [dict get $pair gds]]
        lappend list [list c s$half t [expr {[dict get $pair cgg] - [dict get $pair cgd]}]]
        lappend list [list c s$half n1$half [dict get $pair cgd]]

        # First-stage load, its gate capacitance on the CMFB output
        lappend list [list G n1$half 0 $load_gate 0 [dict get $load1 gm]]
        lappend list [list g n1$half 0 [dict get $load1 gds]]
        lappend list [list c cg 0 [expr {[dict get $load1 cgg] - [dict get $load1 cgd]}]]
        lappend list [list c cg n1$half [dict get $load1 cgd]]

        # Second stage and its load
        lappend list [list G o$half 0 n1$half 0 [dict get $stage2 gm]]
        lappend list [list g o$half 0 [expr {[dict get $stage2 gds] + [dict get $load2 gds]}]]
        lappend list [list c n1$half 0 [expr {[dict get $stage2 cgg] - max(0, [dict get $stage2 cgd])}]]
        lappend list [list c n1$half o$half [expr {max(0, [dict get $stage2 cgd])}]]
        lappend list [list c o$half 0 [expr {$c_load + [dict get $load2 cgd]}]]

        # Miller capacitor and nulling resistor
        lappend list [list g n1$half x$half [expr {1.0 / [dict get $values rz]}]]
        lappend list [list c x$half o$half [dict get $values cc]]
    }

    # Tail current source
    lappend list [list g t 0 [dict get $ops tail gds]]

    # CMFB: each pair senses one output against vocm; the devices at vocm
    # draw from the diode d, and the split tails' resistor degenerates them
    set cmfb_in [dict get $ops cmfb_in]
    set gm [dict get $cmfb_in gm]
    set effective [expr {$gm / (1 + $gm * [dict get $values cmfb_r] / 2)}]
    foreach output {oa ob} {
        lappend list [list G d 0 $output 0 [expr {-$effective / 2}]]
        lappend list [list c $output 0 [dict get $cmfb_in cgg]]
    }
    set cmfb_load [dict get $ops cmfb_load]
    set cmfb_mirror [dict get $ops cmfb_mirror]
    set cmfb_out [dict get $ops cmfb_out]
    lappend list [list g d 0 [expr {[dict get $cmfb_load gm] + [dict get $cmfb_load gds] + [dict get $cmfb_in gds]}]]
    lappend list [list c d 0 [expr {[dict get $cmfb_load cgg] + [dict get $cmfb_mirror cgg]}]]
    lappend list [list G cg 0 d 0 [dict get $cmfb_mirror gm]]
    lappend list [list g cg 0 [expr {[dict get $cmfb_mirror gds] + [dict get $cmfb_out gm] + [dict get $cmfb_out gds]}]]
    lappend list [list c cg 0 [dict get $cmfb_out cgg]]
    return $list
}

# Return the differential loop gain at a frequency
proc rfia::network::dm_loop {elements frequency} {
    set nodes [outlay::network::solve $elements $frequency \
        {ina {0.0 0.0} inb {0.0 0.0} ga {0.5 0.0} gb {-0.5 0.0}}]
    return [outlay::network::csub [dict get $nodes sb] [dict get $nodes sa]]
}

# Return the common-mode loop gain at a frequency
proc rfia::network::cm_loop {elements frequency} {
    set nodes [outlay::network::solve $elements $frequency \
        {ina {0.0 0.0} inb {0.0 0.0} lg {1.0 0.0}}]
    set value [dict get $nodes cg]
    return [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
}

# Return the differential output of the closed loop for input voltages
proc rfia::network::closed {elements frequency va vb} {
    set nodes [outlay::network::solve $elements $frequency \
        [dict create ina [list $va 0.0] inb [list $vb 0.0]]]
    return [list $nodes [outlay::network::csub [dict get $nodes oa] [dict get $nodes ob]]]
}

# Return the loop figures of a point: the differential and common-mode
# phase margins with their crossovers and low-frequency loop gains
proc rfia::network::loops {sizes solution {which {dm cm}}} {
    variable f_low
    variable f_high
    set result [dict create]
    foreach loop $which {
        set elements [elements $sizes $solution -break $loop]
        set margin [outlay::network::phase_margin [list rfia::network::${loop}_loop $elements] \
            $f_low $f_high 4 16]
        dict set result ${loop}_pm [dict get $margin pm]
        dict set result ${loop}_fc [dict get $margin fc]
        dict set result ${loop}_dc [dict get $margin dc]
        dict set result ${loop}_dc_phase [dict get $margin dc_phase]
    }
    return $result
}

# Return the voltage gain from each differential device's gate to the
# pair's gates: the loads through their gm, the second stage and its loads
# through the first stage's gain
proc rfia::network::gate_scales {ops pair_op} {
    set gm1 [dict get $pair_op gm]
    set g1 [expr {[dict get $pair_op gds] + [dict get $ops load1 gds]}]
    return [dict create pair 1.0 \
        load1 [expr {[dict get $ops load1 gm] / $gm1}] \
        stage2 [expr {$g1 / $gm1}] \
        load2 [expr {[dict get $ops load2 gm] / [dict get $ops stage2 gm] * $g1 / $gm1}]]
}

# Return the input-referred noise powers (V^2) of a point over the band:
# every resistor's 4kTR, which ngspice drops from res_xhigh_po bodies, and
# the differential devices of the OTA from the noise tables, referred
# through the noise gain. Pair fingers other than the sized count give the
# half-width figure.
proc rfia::network::noise {sizes solution {pair_fingers {}}} {
    variable ::rfia::sizing::band
    lassign $band f_low f_high
    set point [dict get $solution point]
    set corner [dict get $point process]
    set temp [dict get $point temp]
    set devices [rfia::sizing::devices $sizes]
    set ops [dict get $solution ops]
    set pair_op [dict get $ops pair]
    if {$pair_fingers ne ""} {
        dict set devices pair fingers $pair_fingers
        set pair_op [outlay::sizer::at_id [dict get $devices pair] $corner $temp \
            [dict get $pair_op id] [dict get $pair_op vds] 0]
    }

    # Gain network and switch, both halves, and the noise gain over the gain
    set ron [expr {1.0 / [dict get $ops switch gds]}]
    set network [rfia::sizing::network_noise $sizes $point $ron]
    set r1 [expr {[dict get $solution resist r1] + $ron}]
    set gain_factor [expr {pow(1 + $r1 / [dict get $solution resist r2], 2)}]

    # OTA devices, both sides, referred to the pair's gates
    set parts [dict create network $network]
    dict for {name scale} [gate_scales $ops $pair_op] {
        set op [expr {$name eq "pair" ? $pair_op : [dict get $ops $name]}]
        dict set parts $name [expr {2 * $scale * $scale * $gain_factor * [outlay::sizer::gate_noise \
            [dict get $devices $name] $corner $temp $op $f_low $f_high]}]
    }
    set total 0.0
    dict for {name power} $parts {
        set total [expr {$total + $power}]
    }
    dict set parts total $total
    dict set parts gain_factor $gain_factor
    return $parts
}

# Return the R2 unit count of each half. The model is a half circuit, so
# it refuses halves of different counts instead of taking one of them.
proc rfia::network::r2_units {sizes} {
    set p [dict get $sizes res.r2_series_p]
    set n [dict get $sizes res.r2_series_n]
    if {$p != $n} {
        error "network: R2 has $p units in half p and $n in half n; the model takes equal halves"
    }
    return $p
}

# Set the R2 unit count of both halves
proc rfia::network::set_r2_units {sizesVar count} {
    upvar 1 $sizesVar sizes
    dict set sizes res.r2_series_p $count
    dict set sizes res.r2_series_n $count
}

# Return the 3 sigma relative mismatch between the two half-circuit gains
proc rfia::network::gain_mismatch {sizes} {
    set w [dict get $sizes res.w]
    set l [dict get $sizes res.l]
    set r1 [outlay::resistor::sigma $w $l [expr {[dict get $sizes res.r1_series] * [dict get $sizes res.r1_parallel]}]]
    set r2 [outlay::resistor::sigma $w $l [r2_units $sizes]]
    return [expr {3 * sqrt(2 * ($r1 * $r1 + $r2 * $r2))}]
}

# Return the closed-loop figures of a point: gain at 100 Hz, conversion
# gain, CMRR at the chopper frequency with the 3 sigma mismatch, and Zin
proc rfia::network::closed_figures {sizes solution} {
    variable ::rfia::sizing::f_chop
    variable f_gain
    variable harmonics
    set ops [dict get $solution ops]

    # Gain and conversion gain
    set elements [elements $sizes $solution]
    lassign [closed $elements $f_gain 0.5 -0.5] nodes output
    set gain [outlay::network::cabs $output]
    set result [dict create gain_db [expr {20 * log10($gain)}] \
        conversion_gain_db [outlay::network::conversion_gain_db $gain]]

    # Zin from the switch current at DC and each even harmonic
    set admittances {}
    for {set k 0} {$k <= $harmonics} {incr k} {
        lassign [closed $elements [expr {2 * $k * $f_chop}] 0.5 -0.5] nodes
        set drop [outlay::network::csub {0.5 0.0} [dict get $nodes ca]]
        lappend admittances [outlay::network::cmul [list [expr {2 * [dict get $ops switch gds]}] 0.0] $drop]
    }
    set side [outlay::network::chopped_zin [lindex $admittances 0] [lrange $admittances 1 end]]
    set chopped [expr {2 * [dict get $ops switch cgg] + [dict get $sizes res.r1_parallel]
        * [dict get [passives $sizes $solution] unit_cap] / 2}]
    dict set result zin_network [expr {2 * $side}]
    dict set result zin [expr {2 / (1 / $side + $chopped * $f_chop)}]
    dict set result chopped_cap $chopped

    # CMRR with the mismatch in either sense
    set mismatch [gain_mismatch $sizes]
    set worst Inf
    foreach sense {1 -1} {
        set elements [elements $sizes $solution -mismatch [expr {$sense * $mismatch}]]
        lassign [closed $elements $f_chop 0.5 -0.5] nodes differential
        lassign [closed $elements $f_chop 1.0 1.0] nodes common
        set ratio [expr {[outlay::network::cabs $differential] / [outlay::network::cabs $common]}]
        set worst [expr {min($worst, 20 * log10($ratio))}]
    }
    dict set result cmrr_db $worst
    dict set result mismatch $mismatch
    return $result
}

# Return the 3 sigma input-referred offset of a point and its parts, in
# volts: the threshold mismatch of the differential devices referred to the
# pair's gates, and the gain network's mismatch on the DC current that flows
# from vocm to the input common mode
proc rfia::network::offset {sizes solution} {
    variable ::rfia::sizing::vin_cm
    variable ::rfia::sizing::vocm
    set ops [dict get $solution ops]
    set devices [rfia::sizing::devices $sizes]
    set parts [dict create]
    dict for {name scale} [gate_scales $ops [dict get $ops pair]] {
        set device [dict get $devices $name]
        lassign [outlay::sizer::set_parts [dict get $device set]] model finger_w
        set sigma [outlay::mismatch::sigma_vth $model $finger_w [dict get $device l] \
            [dict get $device fingers]]
        dict set parts $name [expr {3 * sqrt(2) * $sigma * $scale}]
    }

    # The summing node sits R1/(R1 + R2) of the way from the input common
    # mode to vocm, so a gain mismatch e moves the output by that drop times e
    set r1 [expr {[dict get $solution resist r1] + [dict get $solution ron]}]
    set drop [expr {($vocm - $vin_cm) * $r1 / ($r1 + [dict get $solution resist r2])}]
    dict set parts network [expr {$drop * [gain_mismatch $sizes]}]
    set total 0.0
    dict for {name value} $parts {
        set total [expr {$total + $value * $value}]
    }
    dict set parts total [expr {sqrt($total)}]
    return $parts
}

namespace eval rfia::network {
    # Design values of the compensation
    variable pm_margin 5.0
    variable c2_factors {0.75 1.0 1.25 1.5}
    variable cc_values {1.0e-12 1.5e-12 2.0e-12 2.5e-12 3.0e-12 3.5e-12 4.0e-12 5.0e-12 6.0e-12}
    variable rz_w 1.41
    variable cmfb_r_w 0.35
    variable cmfb_r_l 100.0
    variable cmfb_units_max 8

    # The output common mode may move this far for this share of the
    # first-stage load current, the imbalance of design-review finding 1
    variable shift_share 0.05
    variable shift_max 0.1
    variable cc_start 3.0e-12
}

# Return the worst phase margin of a loop over the solutions
proc rfia::network::worst_margin {sizes solutions loop} {
    set records {}
    foreach solution $solutions result [each $solutions [list rfia::network::loops $sizes] $loop] {
        lappend records [dict create value [dict get $result ${loop}_pm] \
            where [rfia::sizing::describe [dict get $solution point]]]
    }
    return [outlay::sizer::worst $records value min]
}

# Return the result of a command on every solution, the solution put after
# the command's words and before the rest. On helpers the solutions are
# shared by their points' places, and the first call that fails, in order,
# raises its error.
proc rfia::network::each {solutions command args} {
    variable ::rfia::sizing::helpers
    if {[llength $helpers] == 0} {
        return [lmap solution $solutions {{*}$command $solution {*}$args}]
    }
    set outcomes [rfia::sizing::share [lmap solution $solutions {list {*}$command $solution {*}$args}] \
        [lmap solution $solutions {rfia::sizing::point_place [dict get $solution point]}]]
    set results {}
    foreach outcome $outcomes {
        lassign $outcome code result errorcode
        if {$code} {
            return -code error -errorcode $errorcode $result
        }
        lappend results $result
    }
    return $results
}

# Return the move of the output common mode in V when both first-stage
# loads carry a share more current, from the network near DC
proc rfia::network::cm_shift {sizes solution share} {
    set elements [elements $sizes $solution]
    set current [expr {$share * [dict get $solution ops load1 id]}]
    foreach half {a b} {
        lappend elements [list G n1$half 0 imbalance 0 $current]
    }
    set nodes [outlay::network::solve $elements 0.1 \
        {ina {0.0 0.0} inb {0.0 0.0} imbalance {1.0 0.0}}]
    lassign [dict get $nodes oa] a_re a_im
    lassign [dict get $nodes ob] b_re b_im
    return [expr {hypot(($a_re + $b_re) / 2, ($a_im + $b_im) / 2)}]
}

# Return 1 where a common-mode shift in V lies within the rule
proc rfia::network::shift_holds {shift} {
    variable shift_max
    if {![string is double -strict $shift] || $shift < 0 || $shift != $shift} {
        error "network: '$shift' is not a common-mode shift"
    }
    return [expr {$shift <= $shift_max}]
}

# Return the worst common-mode shift over the solutions
proc rfia::network::worst_shift {sizes solutions} {
    variable shift_share
    set records {}
    foreach solution $solutions shift [each $solutions [list rfia::network::cm_shift $sizes] $shift_share] {
        lappend records [dict create value $shift \
            where [rfia::sizing::describe [dict get $solution point]]]
    }
    return [outlay::sizer::worst $records value max]
}

# Print the progress line of a compensation trial
proc rfia::network::trial_progress {trial loop worst} {
    rfia::sizing::progress [format "%s, %s margin %.1f deg at %s" $trial $loop \
        [dict get $worst value] [dict get $worst where]]
}

# Give a MIM capacitor its square side
proc rfia::network::place_cap {sizesVar name farad} {
    upvar 1 $sizesVar sizes
    set side [outlay::capacitor::square $farad]
    dict set sizes $name.w $side
    dict set sizes $name.l $side
}

# Size the passives: the R2 unit count that centres the gain row, the
# nulling resistor, C2, Cc and the CMFB degeneration. Returns {sizes report}.
proc rfia::network::size_passives {sizes limits solutions typical} {
    variable pm_margin
    variable c2_factors
    variable cc_values
    variable rz_w
    variable cmfb_r_w
    variable cmfb_r_l
    variable cmfb_units_max
    variable summing_wire
    variable f_gain
    variable cc_start
    variable shift_max
    variable shift_share
    set report [dict create]

    # Provisional compensation, replaced below
    place_cap sizes cc $cc_start
    place_cap sizes c2 0.2e-12
    dict set sizes rz.w $rz_w
    dict set sizes rz.l 10.0
    dict set sizes cmfb.r_w $cmfb_r_w
    dict set sizes cmfb.r_l $cmfb_r_l
    dict set sizes cmfb.r_series $cmfb_units_max

    # Nulling resistor at 1/gm2 of the typical point, so the Miller zero
    # goes far out
    set gm2 [dict get $typical ops stage2 gm]
    dict set sizes rz.l [format %.2f [outlay::resistor::length $rz_w [expr {1.0 / $gm2}]]]

    # R2 units: the count whose gains sit closest to the row's centre
    set gain_min [outlay::limits::bound $limits gain min]
    set gain_max [outlay::limits::bound $limits gain max]
    set centre [expr {($gain_min + $gain_max) / 2.0}]
    set nominal [r2_units $sizes]
    set best {}
    foreach count [list [expr {$nominal - 1}] $nominal [expr {$nominal + 1}]] {
        set_r2_units sizes $count
        set records {}
        foreach solution $solutions {
            lassign [closed [elements $sizes $solution] $f_gain 0.5 -0.5] nodes output
            lappend records [dict create value [expr {abs(20 * log10([outlay::network::cabs $output]) - $centre)}]]
        }
        set spread [dict get [outlay::sizer::worst $records value max] value]
        lappend trials [list $count $spread]
        rfia::sizing::progress [format "R2 of %d units, gain at most %.3f dB from the centre" $count $spread]
        if {$best eq "" || $spread < [lindex $best 1]} {
            set best [list $count $spread]
        }
    }
    set_r2_units sizes [lindex $best 0]
    dict set report centring $trials

    # C2 from the summing node's capacitance, R1 C_sum = R2 C2, then the
    # factor that gives the best worst differential margin
    set values [passives $sizes $typical]
    set pair [dict get $typical ops pair]
    set summing [expr {[dict get $pair cgg] + $summing_wire + [dict get $values unit_cap] / 2
        * ([dict get $sizes res.r1_parallel] + 1)}]
    set ratio [expr {double([dict get $sizes res.r1_series]) / [dict get $sizes res.r1_parallel]
        / [r2_units $sizes]}]
    set c2_formula [expr {$summing * $ratio}]
    set best {}
    foreach factor $c2_factors {
        place_cap sizes c2 [expr {$factor * $c2_formula}]
        set worst [worst_margin $sizes $solutions dm]
        lappend c2_trials [list $factor [dict get $worst value] [dict get $worst where]]
        trial_progress "C2 at $factor x formula" differential $worst
        if {$best eq "" || [dict get $worst value] > [lindex $best 1]} {
            set best [list $factor [dict get $worst value]]
        }
    }
    place_cap sizes c2 [expr {[lindex $best 0] * $c2_formula}]
    dict set report c2 [dict create summing $summing formula $c2_formula factor [lindex $best 0] \
        trials $c2_trials cc $cc_start units $cmfb_units_max]

    # Cc: the least that holds the differential margin, then the fewest
    # degeneration units that hold the common-mode margin
    set dm_target [expr {[outlay::limits::bound $limits phase_margin min] + $pm_margin}]
    set cm_target [expr {[outlay::limits::bound $limits cm_phase_margin min] + $pm_margin}]
    set shift_trials {}
    foreach cc $cc_values {
        place_cap sizes cc $cc
        set failed_kind margin
        set failed [worst_margin $sizes $solutions dm]
        lappend cc_trials [list $cc dm [dict get $failed value] [dict get $failed where]]
        trial_progress [format "Cc %.2f pF" [expr {$cc * 1e12}]] differential $failed
        if {[dict get $failed value] < $dm_target} {
            continue
        }
        dict set sizes cmfb.r_series $cmfb_units_max
        set failed [worst_margin $sizes $solutions cm]
        lappend cc_trials [list $cc cm [dict get $failed value] [dict get $failed where] $cmfb_units_max]
        trial_progress [format "Cc %.2f pF, %d degeneration units" [expr {$cc * 1e12}] \
            $cmfb_units_max] "common-mode" $failed
        if {[dict get $failed value] < $cm_target} {
            continue
        }

        # Bisect the fewest units; the margin rises with the degeneration
        set low 0
        set high $cmfb_units_max
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            dict set sizes cmfb.r_series $middle
            set probe [worst_margin $sizes $solutions cm]
            lappend cc_trials [list $cc cm [dict get $probe value] [dict get $probe where] $middle]
            trial_progress [format "Cc %.2f pF, %d degeneration units" [expr {$cc * 1e12}] \
                $middle] "common-mode" $probe
            if {[dict get $probe value] >= $cm_target} {
                set high $middle
            } else {
                set low $middle
            }
        }
        dict set sizes cmfb.r_series $high

        # The fewest units give the most DC gain; the common mode must hold
        set shift [worst_shift $sizes $solutions]
        lappend shift_trials [list $cc $high [dict get $shift value] [dict get $shift where]]
        rfia::sizing::progress [format "Cc %.2f pF, %d degeneration units, common-mode shift\
            %.0f mV at %s" [expr {$cc * 1e12}] $high [expr {1e3 * [dict get $shift value]}] \
            [dict get $shift where]]
        if {![shift_holds [dict get $shift value]]} {
            set failed [dict create value [dict get $shift value] where [dict get $shift where]]
            set failed_kind shift
            continue
        }
        dict set report cc $cc_trials
        dict set report shift $shift_trials
        dict set report targets [list $dm_target $cm_target]
        dict set report units_max $cmfb_units_max
        return [list $sizes $report]
    }
    if {$failed_kind eq "shift"} {
        outlay::sizer::infeasible [format "the common-mode shift (max %.0f mV for %.0f %% of the load\
            current)" [expr {1e3 * $shift_max}] [expr {100 * $shift_share}]] [dict get $failed where] \
            [format "no Cc up to %.1f pF holds it with the margins, the last trial gave %.0f mV" \
            [expr {[lindex $cc_values end] * 1e12}] [expr {1e3 * [dict get $failed value]}]]
    }
    outlay::sizer::infeasible "the phase margins (differential $dm_target, common mode\
        $cm_target deg)" [dict get $failed where] [format "no Cc up to %.1f pF with up to %d\
        degeneration units holds both, the last trial gave %.1f deg" [expr {[lindex $cc_values end] * 1e12}] \
        $cmfb_units_max [dict get $failed value]]
}

namespace eval rfia::network {
    # Rows that the model predicts: the solution figure, its scale and format
    variable predicted {
        gain            gain_db            1.0   %.3f
        supply_current  supply             1e6   %.1f
        noise           noise              1e6   %.2f
        phase_margin    dm_pm              1.0   %.1f
        cm_phase_margin cm_pm              1.0   %.1f
        cmrr            cmrr_db            1.0   %.1f
        conversion_gain conversion_gain_db 1.0   %.3f
        zin             zin                1e-3  %.0f
        offset          offset             1e3   %.2f
    }

    # Rows that it leaves to their benches, with the reason
    variable unpredicted {
        thd         "the model is linear, so distortion waits for the thd bench"
        thd_corners "the model is linear, so distortion waits for the thd bench"
        startup     "only the start-up's DC on and off conditions are sized; the transient waits for the startup bench"
        area        "the block layout is not drawn yet"
    }
}

# Return the rows of the limits that the model does not predict, each as
# {row limit reason}; a row that it neither predicts nor gives a reason
# for fails
proc rfia::network::unpredicted_rows {limits} {
    variable predicted
    variable unpredicted
    set predicted_rows [lmap {row figure scale form} $predicted {set row}]
    set rows {}
    foreach row [dict keys [dict get $limits specs]] {
        if {$row in $predicted_rows} {
            continue
        }
        if {![dict exists $unpredicted $row]} {
            error "network: the model neither predicts the row $row nor gives a reason"
        }
        lappend rows [list $row [limit_text $limits $row] [dict get $unpredicted $row]]
    }
    return $rows
}

# Return the margin of a value to a row's limits; negative is under
proc rfia::network::margin {limits row value} {
    set spec [dict get $limits specs $row]
    set margin Inf
    if {[dict exists $spec min]} {
        set margin [expr {min($margin, $value - [dict get $spec min])}]
    }
    if {[dict exists $spec max]} {
        set margin [expr {min($margin, [dict get $spec max] - $value)}]
    }
    if {$margin == Inf} {
        error "network: row $row has neither min nor max"
    }
    return $margin
}

# Evaluate every predicted row, or those named, at its points. Returns a
# dict of rows, each a list of {where value margin} in point order, and the
# figures of each point by its description.
proc rfia::network::evaluate {sizes limits {only {}}} {
    variable predicted
    set devices [rfia::sizing::devices $sizes]
    set half [expr {[dict get $devices pair fingers] / 2}]
    set figures [dict create]
    set rows [dict create]
    foreach row $only {
        if {$row ni [lmap {name figure scale form} $predicted {set name}]} {
            error "network: the model does not predict the row $row"
        }
    }

    # Solve every point of the rows at once on the helpers, where there are
    # any, and let the rows below take each point's record in turn
    set shared [dict create]
    if {[llength $::rfia::sizing::helpers]} {
        set wanted [dict create]
        foreach {row figure scale form} $predicted {
            if {($only ne "" && $row ni $only) || ![dict exists $limits specs $row]} {
                continue
            }
            foreach point [rfia::sizing::row_points $limits $row] {
                set where [rfia::sizing::describe $point]
                if {![dict exists $wanted $where]} {
                    dict set wanted $where $point
                }
            }
        }
        set outcomes [rfia::sizing::share \
            [lmap point [dict values $wanted] {list rfia::network::point_record $sizes $devices $point $half}] \
            [lmap point [dict values $wanted] {rfia::sizing::point_place $point}]]
        foreach where [dict keys $wanted] outcome $outcomes {
            dict set shared $where $outcome
        }
    }
    foreach {row figure scale form} $predicted {
        if {$only ne "" && $row ni $only} {
            continue
        }
        if {![dict exists $limits specs $row]} {
            error "network: the limits have no row $row"
        }
        set entries {}
        set points [rfia::sizing::row_points $limits $row]
        set solved 0
        foreach point $points next [lrange $points 1 end] {
            set where [rfia::sizing::describe $point]
            if {![dict exists $figures $where]} {
                incr solved
                if {[dict exists $shared $where]} {
                    lassign [dict get $shared $where] code record errorcode
                    if {$code} {
                        return -code error -errorcode $errorcode $record
                    }
                } else {
                    set record [point_record $sizes $devices $point $half]
                }
                dict set figures $where $record
            }
            set value [expr {$scale * [dict get $figures $where $figure]}]
            lappend entries [list $where $value [margin $limits $row $value]]

            # Report each corner that took new points, and the row's end
            if {$next eq "" || ($solved
                    && [rfia::sizing::corner_key $next] ne [rfia::sizing::corner_key $point])} {
                rfia::sizing::progress "row $row [llength $entries]/[llength $points],\
                    [dict size $figures] solved"
                set solved 0
            }
        }
        dict set rows $row $entries
    }
    return [dict create rows $rows figures $figures]
}

# Return the figures of one point, which are the loops, the closed-loop
# figures, the supply with both resistor models, the noise and the offset
proc rfia::network::point_record {sizes devices point half} {
    variable ::rfia::sizing::f_chop
    set solution [rfia::sizing::solve_point $sizes $devices $point]
    set noise [noise $sizes $solution]
    set record [dict merge [loops $sizes $solution] [closed_figures $sizes $solution]]
    set elements [elements $sizes $solution -break dm]
    dict set record dm_harmonic [outlay::network::cabs [dm_loop $elements [expr {2 * $f_chop}]]]
    dict set record r1_bound [expr {2 * ([dict get $solution r1_value] + [dict get $solution ron])}]
    dict set record supply [dict get $solution supply]
    dict set record supply_flat [rfia::sizing::flat_supply $sizes $devices $point]
    dict set record noise [expr {sqrt([dict get $noise total])}]
    dict set record noise_half [expr {sqrt([dict get [noise $sizes $solution $half] total])}]
    dict set record noise_parts $noise
    set offset [offset $sizes $solution]
    dict set record offset [dict get $offset total]
    dict set record offset_parts $offset
    return $record
}

# Return the entry of a row with the least margin
proc rfia::network::worst_entry {entries} {
    set records {}
    foreach entry $entries {
        lassign $entry where value margin
        lappend records [dict create where $where value $value margin $margin]
    }
    return [outlay::sizer::worst $records margin min]
}

# Return a reStructuredText simple table
proc rfia::network::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-${width}s $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

proc rfia::network::limit_text {limits row} {
    set spec [dict get $limits specs $row]
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "min [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "max [dict get $spec max]"
    }
    return "[join $parts {, }] [dict get $spec unit]"
}

# Return the sizing report, doc/sizing.rst
proc rfia::network::report_text {sizes limits evaluation passive_report} {
    variable predicted
    variable ::outlay::network::pi
    variable summing_wire
    variable harmonics
    set rows [dict get $evaluation rows]
    set figures [dict get $evaluation figures]
    set lines {}
    lappend lines "Sizing report" "=============" "" \
        ".. Generated by rfia/network.tcl and rfia/sizing.tcl with \`make size\` from" \
        "   the device tables and signoff/rfia.limits.toml; do not edit." ""
    lappend lines \
        "This report gives the figures that the closed-loop model predicts for \`\`rfia\`\` with the sizes in" \
        "rfia/sizes.tcl. Every device sits at the operating point that the sizer solves from the tables at" \
        "each corner, temperature and supply. The model is the small-signal network of the whole block:" \
        "chopper switch, R1 and R2 as strings of res_xhigh_po units with their body capacitance, C2, the" \
        "pair, loads, second stage, Miller capacitors with nulling resistors, tail and CMFB. The benches of" \
        "Release 2 will measure what is predicted here." ""

    # Passives
    set values [dict create]
    lappend lines "Passive sizes" "-------------" ""
    set c2 [dict get $passive_report c2]
    lappend lines [table {Part Size Value Rule} [list \
        [list "R1, each half" "[dict get $sizes res.r1_series] x [dict get $sizes res.r1_parallel] units of [dict get $sizes res.w] x [dict get $sizes res.l] um" \
            "[format %.1f [expr {[outlay::resistor::unit [dict get $sizes res.w] [dict get $sizes res.l]] * [dict get $sizes res.r1_series] / [dict get $sizes res.r1_parallel] / 1e3}]] kOhm" \
            "series-parallel, from the noise share"] \
        [list "R2, each half" "[r2_units $sizes] units in series" \
            "[format %.1f [expr {[outlay::resistor::unit [dict get $sizes res.w] [dict get $sizes res.l]] * [r2_units $sizes] / 1e3}]] kOhm" \
            "the count that centres the gain row"] \
        [list "C2, each half" "[dict get $sizes c2.w] x [dict get $sizes c2.l] um MIM" \
            "[format %.3f [expr {[outlay::capacitor::mim [dict get $sizes c2.w] [dict get $sizes c2.l]] * 1e12}]] pF" \
            "[dict get $c2 factor] x R1 C_sum / R2 (C_sum [format %.3f [expr {[dict get $c2 summing] * 1e12}]] pF)"] \
        [list "Cc, each side" "[dict get $sizes cc.w] x [dict get $sizes cc.l] um MIM" \
            "[format %.3f [expr {[outlay::capacitor::mim [dict get $sizes cc.w] [dict get $sizes cc.l]] * 1e12}]] pF" \
            [format "the least that holds both margins and the common mode, with at most %d degeneration units" \
                [dict get $passive_report units_max]]] \
        [list "Rz, each side" "[dict get $sizes rz.w] x [dict get $sizes rz.l] um" \
            "[format %.2f [expr {[outlay::resistor::unit [dict get $sizes rz.w] [dict get $sizes rz.l]] / 1e3}]] kOhm" \
            "1/gm2 at tt, 27 degC, 1.8 V"] \
        [list "CMFB degeneration, each pair" "[dict get $sizes cmfb.r_series] x [dict get $sizes cmfb.r_w] x [dict get $sizes cmfb.r_l] um" \
            "[format %.2f [expr {[dict get $sizes cmfb.r_series] * [outlay::resistor::unit [dict get $sizes cmfb.r_w] [dict get $sizes cmfb.r_l]] / 1e6}]] MOhm" \
            "the fewest units that hold the common-mode margin"]]]
    lappend lines "" \
        "Values are at tt and 27 degC. Both phase margins are held [format %.0f [expr {[lindex [dict get $passive_report targets] 0] - [outlay::limits::bound $limits phase_margin min]}]] degrees over their rows. Each summing node" \
        "carries [format %.2f [expr {$summing_wire * 1e12}]] pF of wiring, the pair cell's extracted gate capacitance less its schematic value." ""

    lappend lines "The compensation was chosen from these trials (worst margin over the points of the row):" ""
    set trial_rows {}
    foreach trial [dict get $c2 trials] {
        lassign $trial factor value where
        lappend trial_rows [list "C2 = $factor x formula" [format "Cc %.2f pF, %d units" \
            [expr {[dict get $c2 cc] * 1e12}] [dict get $c2 units]] differential [format %.1f $value] $where]
    }
    foreach trial [dict get $passive_report cc] {
        lassign $trial cc loop value where units
        set label [expr {$loop eq "dm" ? "differential" : "common mode"}]
        lappend trial_rows [list "Cc [format %.2f [expr {$cc * 1e12}]] pF" \
            [expr {$units eq "" ? "" : "$units units"}] $label [format %.1f $value] $where]
    }
    lappend lines [table {Trial Setting Loop "Margin deg" Where} $trial_rows] ""
    variable shift_share
    variable shift_max
    lappend lines [format "With the fewest degeneration units that hold the common-mode margin at each\
        Cc, the output common mode must move at most %.0f mV when both first-stage loads carry %.0f %%" \
        [expr {1e3 * $shift_max}] [expr {100 * $shift_share}]] \
        "more current (design-review finding 1). The shift is read from the network near DC, worst over" \
        "the points of the supply row:" ""
    set shift_rows {}
    foreach trial [dict get $passive_report shift] {
        lassign $trial cc units value where
        lappend shift_rows [list [format "Cc %.2f pF" [expr {$cc * 1e12}]] "$units units" \
            [format %.1f [expr {1e3 * $value}]] $where]
    }
    lappend lines [table {Trial Setting "Shift mV" Where} $shift_rows] ""
    set centring {}
    foreach trial [dict get $passive_report centring] {
        lassign $trial count spread
        lappend centring [list $count [format %.3f $spread]]
    }
    lappend lines "R2 unit counts tried, with the largest distance of the gain from the row's centre:" ""
    lappend lines [table {"R2 units" "Largest distance dB"} $centring] ""

    # Summary
    lappend lines "Predicted rows" "--------------" ""
    lappend lines "Each row is predicted at the points on which signoff judges it: the corners that the row" \
        "names, the typical corner for a row of mismatch samples, or else every corner, each at every" \
        "temperature and supply of the row's \`\`at\`\` table or at the corner's own. A point is named by its" \
        "process, resistor and capacitor corner, temperature and supply." \
        "The CMRR is taken with the 3 sigma mismatch of the gain network, [format %.2f [expr {100 * [gain_mismatch $sizes]}]] % between the half-circuit gains." ""
    set summary {}
    foreach {row figure scale form} $predicted {
        set worst [worst_entry [dict get $rows $row]]
        set status [expr {[dict get $worst margin] >= 0 ? "met" : "under"}]
        set kind [expr {[dict exists $limits specs $row stretch] ? "stretch" : "binding"}]
        lappend summary [list $row $kind [limit_text $limits $row] [format $form [dict get $worst value]] \
            [format $form [dict get $worst margin]] [dict get $worst where] $status]
    }
    lappend lines [table {Row Kind Limit Worst Margin "Worst point" Predicted} $summary] ""
    lappend lines "Rows that the model does not predict:" ""
    lappend lines [table {Row Limit Reason} [unpredicted_rows $limits]] ""

    # Supply with the flat resistor
    set supply_entries [dict get $rows supply_current]
    set flat_records {}
    set shift_records {}
    foreach entry $supply_entries {
        lassign $entry where value margin
        set flat [expr {1e6 * [dict get $figures $where supply_flat]}]
        lappend flat_records [dict create where $where value $flat \
            margin [margin $limits supply_current $flat]]
        lappend shift_records [dict create where $where value [expr {100 * ($flat / $value - 1)}]]
    }
    set card [worst_entry $supply_entries]
    set flat [outlay::sizer::worst $flat_records margin min]
    set low [outlay::sizer::worst $shift_records value min]
    set high [outlay::sizer::worst $shift_records value max]
    lappend lines "Supply in ngspice" "-----------------" "" \
        "The supply row is predicted with the card's temperature coefficient on the bias and start-up" \
        "resistors, because the part has it, and the sizes and rules take only that figure. ngspice" \
        "holds the body of a res_xhigh_po unit at its 25 degC value, so the whole bias chain is solved" \
        "again with that flat resistor. The flat figure is the one that a supply testbench in ngspice" \
        "is compared with." ""
    lappend lines [table {Resistor "Worst uA" "Margin uA" "Worst point"} [list \
        [list "card coefficient" [format %.1f [dict get $card value]] [format %.1f [dict get $card margin]] \
            [dict get $card where]] \
        [list "flat, as in ngspice" [format %.1f [dict get $flat value]] [format %.1f [dict get $flat margin]] \
            [dict get $flat where]]]] ""
    lappend lines [format "Against the card's figure, the flat figure is %+.1f %% at %s and %+.1f %% at %s." \
        [dict get $low value] [dict get $low where] [dict get $high value] [dict get $high where]] ""

    # Noise
    set noise_rows {}
    foreach entry [dict get $rows noise] {
        lassign $entry where value margin
        set parts [dict get $figures $where noise_parts]
        lappend noise_rows [list $where \
            {*}[lmap name {network pair load1 stage2 load2} {format %.2f [expr {sqrt([dict get $parts $name]) * 1e6}]}] \
            [format %.2f $value] [format %.2f [expr {[dict get $figures $where noise_half] * 1e6}]]]
    }
    lappend lines "Noise" "-----" "" \
        "Noise is referred to the input over 1 Hz to 1 kHz, both halves. The gain network and the switch" \
        "give 4kTR each, with R1 and R2 at the worse of the card's temperature coefficient and ngspice's" \
        "(which holds the body at its 25 degC value). The pair, loads, second stage and its loads come from" \
        "the noise tables at VDS 0.9 V, referred to the pair's gates and then through the noise gain" \
        "(1 + R1/R2)^2. The tail, bias and CMFB are common mode and left out. The last column halves the" \
        "pair at the same current (the pair-width fault)." ""
    lappend lines [table {Point "Network" "Pair" "Loads" "Stage 2" "Stage 2 loads" "Total" "Half pair"} $noise_rows] ""

    # Loops
    set loop_rows {}
    foreach entry [dict get $rows phase_margin] {
        set where [lindex $entry 0]
        set record [dict get $figures $where]
        lappend loop_rows [list $where \
            [format %.1f [expr {20 * log10([dict get $record dm_dc])}]] \
            [format %.0f [expr {[dict get $record dm_fc] / 1e3}]] [format %.1f [dict get $record dm_pm]] \
            [format %.2f [dict get $record dm_harmonic]] \
            [format %.1f [expr {20 * log10([dict get $record cm_dc])}]] \
            [format %.0f [expr {[dict get $record cm_fc] / 1e3}]] [format %.1f [dict get $record cm_pm]]]
    }
    lappend lines "Loops" "-----" "" \
        "The differential loop is broken between each summing node and its pair gate, and the" \
        "common-mode loop at the CMFB output, each with the far side's capacitance kept. The loop gain" \
        "is given at 10 Hz, and the differential loop's magnitude also at 100 kHz, the chopper's second" \
        "harmonic, where it decides how well the summing node holds for Zin. The common-mode return is" \
        "inverted at 10 Hz by the inner loop through the tail (doc/traps.rst)." ""
    lappend lines [table {Point "DM gain dB" "DM fc kHz" "DM margin" "DM at 100 kHz" "CM gain dB" \
        "CM fc kHz" "CM margin"} $loop_rows] ""

    # Input impedance
    set zin_rows {}
    foreach entry [dict get $rows zin] {
        set where [lindex $entry 0]
        set record [dict get $figures $where]
        set bound [dict get $record r1_bound]
        lappend zin_rows [list $where [format %.0f [expr {$bound / 1e3}]] \
            [format %.0f [expr {$bound * $pi * $pi / 8e3}]] \
            [format %.1f [expr {[dict get $record zin_network] / 1e3}]] \
            [format %.1f [expr {[dict get $record chopped_cap] * 1e15}]] \
            [format %.1f [expr {[dict get $record zin] / 1e3}]]]
    }
    lappend lines "Input impedance" "---------------" "" \
        "Zin is differential, for a 50 kHz sine in phase with the chopper. The network's value lies" \
        "between 2(R1 + Ron), where the summing node holds at every harmonic, and 2(pi^2/8)(R1 + Ron)," \
        "where it holds only at baseband. The review's term 1/(Cin fchop) of the chopped node is then" \
        "added in parallel (EIT circuits and systems review, Section IV.B, Eq. 18)." ""
    lappend lines [table {Point "2(R1 + Ron) kOhm" "Upper bound kOhm" "Network kOhm" "Cin fF" \
        "Zin kOhm"} $zin_rows] ""

    # Offset
    set offset_rows {}
    foreach entry [dict get $rows offset] {
        set where [lindex $entry 0]
        set parts [dict get $figures $where offset_parts]
        lappend offset_rows [list $where \
            {*}[lmap name {pair load1 stage2 load2 network total} {format %.3f [expr {[dict get $parts $name] * 1e3}]}]]
    }
    lappend lines "Offset" "------" "" \
        "The offset is the 3 sigma input-referred offset in mV. Each differential device takes the kit's" \
        "threshold mismatch (sw_mm_vth0 over the square root of its gate area, 3.356 mV um for nfet_01v8" \
        "times the card's geometry factor, and 5.856 mV um for pfet_01v8), referred to the pair's gates." \
        "The gain network's 3 sigma" \
        "mismatch acts on the DC drop from the input common mode to the summing node. The parts add as" \
        "squares. Systematic offset is not modelled, because every point is solved symmetric." ""
    lappend lines [table {Point "Pair" "Loads" "Stage 2" "Stage 2 loads" "Network" "Total"} $offset_rows] ""

    # Each row at every point
    lappend lines "Rows at every point" "-------------------" ""
    foreach {row figure scale form} $predicted {
        set spec [dict get $limits specs $row]
        lappend lines $row [string repeat ~ [string length $row]] ""
        lappend lines "Row: [dict get $spec about]. Limit: [limit_text $limits $row]." ""
        set table_rows {}
        foreach entry [dict get $rows $row] {
            lassign $entry where value margin
            set cells [list $where [format $form $value] [format $form $margin]]
            if {$row eq "supply_current"} {
                lappend cells [format $form [expr {$scale * [dict get $figures $where supply_flat]}]]
            }
            lappend table_rows $cells
        }
        set header [list Point "Predicted [dict get $spec unit]" Margin]
        if {$row eq "supply_current"} {
            set header [list Point "Card coefficient uA" Margin "Flat resistor uA"]
        }
        lappend lines [table $header $table_rows] ""
    }
    lappend lines "Note that the network's chopped node already carries Cin, so the added term counts it twice" \
        "and the Zin figure errs low by that term. Zin sums $harmonics even harmonics."
    return [join $lines \n]\n
}
