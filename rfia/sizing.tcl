# rfia sizing

set rfia_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $rfia_root outlay sizer.tcl]
source [file join $rfia_root outlay limits.tcl]
source [file join $rfia_root outlay resistor.tcl]
source [file join $rfia_root outlay sizefile.tcl]
source [file join $rfia_root outlay study.tcl]
source [file join $rfia_root rfia network.tcl]

namespace eval rfia::sizing {
    variable root $::rfia_root

    # Operating point of the block
    variable vin_cm 0.30
    variable vocm 0.90
    variable f_chop 50e3
    variable c_load 2e-12
    variable band {1 1000}

    variable pset pfet_01v8_w12.5
    variable nset nfet_01v8_w4

    # Typical point, where the bias is set and the supply budgeted
    variable typical_point {process tt res typ cap typ temp 27 vdd 1.8}

    # Bias current at the typical point, and each branch in its units
    variable bias_target 1e-6
    variable tail_ratio 8
    variable stage2_ratio 5
    variable mirror_k 4

    # The CMFB output diode is half a first-stage load, so the pole at the
    # load gates sits twice as high as with a quarter, and the CMFB can be
    # less degenerated for the same margin
    variable cmfb_ratio 2

    # Design rules
    variable saturation_margin 0.05
    variable typical_supply_max 27e-6
    variable pair_widths {150 200 300 400}
    variable pair_columns_max 6
    variable noise_margin_db 3.0
    variable switch_share 200
    variable network_noise_share 0.225
    variable gain_network_unit_w 1.41
    variable bias_unit_w 1.41
    variable startup_unit_w 0.35
    variable startup_unit_l_max 100
    variable startup_pull_leak_share 0.01

    # Proof corners, temperatures, supply and passive corners
    variable proof_corners $outlay::sweep::corners
    variable proof_temps $outlay::sweep::temps
    variable proof_vdd 1.62
    variable proof_res typ
    variable proof_cap typ

    # Solved bias cores
    variable cores
    array set cores {}

    # Helper processes of a sizer run, and the place of each process and
    # temperature among them
    variable helpers {}
    variable places [dict create]
}

# Return a point of a corner at a temperature and supply
proc rfia::sizing::point {corner temp vdd} {
    return [dict create process [dict get $corner process] res [dict get $corner res] \
        cap [dict get $corner cap] temp $temp vdd $vdd]
}

# Return the points of a row, as signoff judges it: the corners it names,
# or the typical corner for a row of samples, or every corner; each at
# every temperature and supply of its at table, or at the corner's own.
# Corners that give the same point give it once.
proc rfia::sizing::row_points {limits row} {
    if {![dict exists $limits specs $row]} {
        error "sizer: the limits have no row $row"
    }
    set spec [dict get $limits specs $row]
    set corners [dict get $limits corners]
    if {[dict exists $spec corners]} {
        set corners [lmap name [dict get $spec corners] {outlay::limits::corner $limits $name}]
    } elseif {[dict exists $spec samples]} {
        set corners [list [typical_corner $corners]]
    }
    set points {}
    set seen {}
    foreach corner $corners {
        set temps [list [dict get $corner temp]]
        set vdds [list [dict get $corner vdd]]
        if {[dict exists $spec at temp]} {
            set temps [dict get $spec at temp]
        }
        if {[dict exists $spec at vdd]} {
            set vdds [dict get $spec at vdd]
        }
        foreach temp $temps {
            foreach vdd $vdds {
                set point [point $corner $temp $vdd]
                set where [describe $point]
                if {$where ni $seen} {
                    lappend seen $where
                    lappend points $point
                }
            }
        }
    }
    return $points
}

# Return the corner at tt with typical passives, or the first corner when
# there is none, as signoff takes for a row of samples
proc rfia::sizing::typical_corner {corners} {
    foreach corner $corners {
        if {[dict get $corner process] eq "tt" && [dict get $corner res] eq "typ"
                && [dict get $corner cap] eq "typ"} {
            return $corner
        }
    }
    return [lindex $corners 0]
}

# Return the sizer's points: those of the supply row, which must name its
# temperatures and supplies
proc rfia::sizing::points {limits} {
    set points [row_points $limits supply_current]
    if {![dict exists $limits specs supply_current at temp]
            || ![dict exists $limits specs supply_current at vdd]} {
        error "sizer: the supply_current row names no temperatures and supplies"
    }
    return $points
}

# Name a point by every part of it: process, resistor and capacitor
# corner, temperature and supply
proc rfia::sizing::describe {point} {
    foreach key {process res cap temp vdd} {
        if {![dict exists $point $key]} {
            error "sizer: a point has no $key"
        }
    }
    return [format "%s, res %s, cap %s, %s degC, %s V" [dict get $point process] \
        [dict get $point res] [dict get $point cap] [dict get $point temp] [dict get $point vdd]]
}

# Print a line of progress. It goes to stderr, so the log on stdout stays
# the same from run to run.
proc rfia::sizing::progress {text} {
    puts stderr "size: $text"
    flush stderr
}

# Return the device dicts of a sizes dict
proc rfia::sizing::devices {sizes} {
    variable pset
    set devices {}
    foreach name {tail load1 stage2 load2 cmfb_in cmfb_tail cmfb_load cmfb_mirror
            cmfb_out bias_n bias_nk bias_p startup_sense startup_pull switch} {
        set model [dict get $sizes $name.device]
        dict set devices $name [dict create \
            set ${model}_w[dict get $sizes $name.finger_w] \
            l [dict get $sizes $name.l] fingers [dict get $sizes $name.fingers]]
    }
    dict set devices pair [dict create \
        set [dict get $sizes pair.device]_w[dict get $sizes pair.finger_w] \
        l [dict get $sizes pair.l] \
        fingers [expr {[dict get $sizes pair.fingers_a_unit] * [dict get $sizes pair.units_a_side]}]]
    return $devices
}

# Resistances at a point, with the card's temperature coefficient, or
# with the body held at 25 degC as ngspice computes it (tc ngspice)
proc rfia::sizing::resistances {sizes point {tc card}} {
    set options [list -res [dict get $point res] -process [dict get $point process] \
        -temp [dict get $point temp] -tc $tc]
    set unit [outlay::resistor::unit [dict get $sizes res.w] [dict get $sizes res.l] {*}$options]
    set bias [outlay::resistor::unit [dict get $sizes bias.r_w] [dict get $sizes bias.r_l] {*}$options]
    set startup [outlay::resistor::unit [dict get $sizes startup.r_w] [dict get $sizes startup.r_l] {*}$options]
    return [dict create \
        r1 [expr {$unit * [dict get $sizes res.r1_series] / [dict get $sizes res.r1_parallel]}] \
        r2 [expr {$unit * [rfia::network::r2_units $sizes]}] \
        bias $bias startup [expr {$startup * [dict get $sizes startup.r_series]}]]
}

# Solve the beta multiplier. Branch A holds the PMOS mirror and the NMOS
# diode, branch B the PMOS diode, the wide NMOS and R in its source. The
# solved core is kept by its three devices, their table loads, the
# resistance and the point, because every solve of the block's points with
# the same bias devices finds the same core.
proc rfia::sizing::bias_core {devices resistance point} {
    variable cores
    set key [list $resistance $point]
    foreach name {bias_p bias_n bias_nk} {
        set device [dict get $devices $name]
        set handle [outlay::table::load [dict get $device set] [dict get $point process] \
            [dict get $point temp]]
        lappend key $device [outlay::table::identity $handle]
    }
    if {[info exists cores($key)]} {
        return $cores($key)
    }
    set state [dict create devices $devices r $resistance point $point ia {}]
    set ib [outlay::sizer::root [list rfia::sizing::core_mismatch $state] 1e-8 3e-5 log 1e-5]
    set cores($key) [core_state $devices $resistance $point $ib]
}

proc rfia::sizing::core_mismatch {state ib} {
    set core [core_state [dict get $state devices] [dict get $state r] [dict get $state point] $ib]
    return [expr {log([dict get $core bias_nk id] / $ib)}]
}

proc rfia::sizing::core_state {devices resistance point ib} {
    set corner [dict get $point process]
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set bias_p [dict get $devices bias_p]
    set bias_n [dict get $devices bias_n]

    # PMOS diode, then the NMOS diode fed by the PMOS mirror
    set diode_p [outlay::sizer::diode $bias_p $corner $temp $ib 0]
    set vsg [dict get $diode_p vgs]
    set ia $ib
    for {set step 0} {$step < 4} {incr step} {
        set diode_n [outlay::sizer::diode $bias_n $corner $temp $ia 0]
        set mirror_p [outlay::sizer::at_vgs $bias_p $corner $temp $vsg \
            [outlay::sizer::clamp_vds [expr {$vdd - [dict get $diode_n vgs]}]] 0]
        set ia [dict get $mirror_p id]
    }
    set diode_n [outlay::sizer::diode $bias_n $corner $temp $ia 0]
    set vgs [dict get $diode_n vgs]

    # Wide NMOS with R in its source
    set drop [expr {$ib * $resistance}]
    set vgs_k [expr {$vgs - $drop}]
    set vds_k [expr {$vdd - $vsg - $drop}]
    if {$vgs_k <= 0 || $drop > 0.9} {
        set wide [dict create id 1e-30]
    } else {
        set wide [outlay::sizer::at_vgs [dict get $devices bias_nk] $corner $temp \
            $vgs_k [outlay::sizer::clamp_vds $vds_k] $drop]
    }
    return [dict create ib $ib ia $ia vbp $vsg vbn $vgs drop $drop \
        bias_p $diode_p bias_p_mirror $mirror_p bias_n $diode_n bias_nk $wide]
}

# Solve the bias chain of a point with the bias and start-up resistors at
# a temperature coefficient: the core, every branch that it feeds and the
# supply current
proc rfia::sizing::bias_chain {sizes devices point tc} {
    variable vin_cm
    variable vocm
    set corner [dict get $point process]
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set resist [resistances $sizes $point $tc]
    set core [bias_core $devices [dict get $resist bias] $point]
    set vbp [dict get $core vbp]
    set vbn [dict get $core vbn]
    set ops [dict create bias_p [dict get $core bias_p] bias_p_mirror [dict get $core bias_p_mirror] \
        bias_n [dict get $core bias_n] bias_nk [dict get $core bias_nk]]

    # Second stage, which sets the first-stage output level
    set load2 [outlay::sizer::at_vgs [dict get $devices load2] $corner $temp $vbp \
        [expr {$vdd - $vocm}] 0]
    set stage2 [outlay::sizer::at_id [dict get $devices stage2] $corner $temp \
        [dict get $load2 id] $vocm 0]
    set v1 [dict get $stage2 vgs]
    dict set ops load2 $load2
    dict set ops stage2 $stage2

    # Tail and pair; the pair's well is tied to its source
    set r1 [dict get $resist r1]
    set r2 [dict get $resist r2]
    set vcm [expr {($r2 * $vin_cm + $r1 * $vocm) / ($r1 + $r2)}]
    set source [expr {$vcm + 1.0}]
    for {set step 0} {$step < 6} {incr step} {
        set tail [outlay::sizer::at_vgs [dict get $devices tail] $corner $temp $vbp \
            [outlay::sizer::clamp_vds [expr {$vdd - $source}]] 0]
        set pair [outlay::sizer::at_id [dict get $devices pair] $corner $temp \
            [expr {[dict get $tail id] / 2}] [outlay::sizer::clamp_vds [expr {$source - $v1}]] 0]
        set source [expr {$vcm + [dict get $pair vgs]}]
    }
    dict set ops tail $tail
    dict set ops pair $pair

    # First-stage loads
    set load1 [outlay::sizer::at_id [dict get $devices load1] $corner $temp \
        [expr {[dict get $tail id] / 2}] [outlay::sizer::clamp_vds $v1] 0]
    dict set ops load1 $load1

    # Common-mode amplifier: two pairs on tails mirrored from the core's
    # NMOS diode, PMOS diode loads, and the mirror into the load reference
    set node [expr {$vocm - 0.5}]
    for {set step 0} {$step < 6} {incr step} {
        set cmfb_tail [outlay::sizer::at_vgs [dict get $devices cmfb_tail] $corner $temp $vbn \
            [outlay::sizer::clamp_vds $node] 0]
        set half [expr {[dict get $cmfb_tail id] / 2}]
        set cmfb_load [outlay::sizer::diode [dict get $devices cmfb_load] $corner $temp \
            [dict get $cmfb_tail id] 0]
        set cmfb_in [outlay::sizer::at_id [dict get $devices cmfb_in] $corner $temp $half \
            [outlay::sizer::clamp_vds [expr {$vdd - [dict get $cmfb_load vgs] - $node}]] \
            [expr {min(0.9, $node)}]]
        set node [expr {$vocm - [dict get $cmfb_in vgs]}]
    }
    set cmfb_mirror [outlay::sizer::at_vgs [dict get $devices cmfb_mirror] $corner $temp \
        [dict get $cmfb_load vgs] 0.9 0]
    set cmfb_out [outlay::sizer::diode [dict get $devices cmfb_out] $corner $temp \
        [dict get $cmfb_mirror id] 0]
    foreach name {cmfb_tail cmfb_load cmfb_in cmfb_out} {
        dict set ops $name [set $name]
    }
    for {set step 0} {$step < 3} {incr step} {
        set cmfb_mirror [outlay::sizer::at_vgs [dict get $devices cmfb_mirror] $corner $temp \
            [dict get $cmfb_load vgs] [outlay::sizer::clamp_vds [expr {$vdd - [dict get $cmfb_out vgs]}]] 0]
        set cmfb_out [outlay::sizer::diode [dict get $devices cmfb_out] $corner $temp \
            [dict get $cmfb_mirror id] 0]
    }
    dict set ops cmfb_mirror $cmfb_mirror
    dict set ops cmfb_out $cmfb_out

    # Start-up pull-up current
    set leak [expr {$vdd / [dict get $resist startup]}]

    # Supply current
    set supply [expr {[dict get $core ib] + [dict get $core ia] + [dict get $tail id]
        + 2 * [dict get $load2 id] + 2 * [dict get $cmfb_tail id] + [dict get $cmfb_out id]
        + $leak}]
    return [dict create resist $resist core $core ops $ops vcm $vcm v1 $v1 source $source \
        node $node leak $leak supply $supply]
}

# Return the supply current of a point with the bias and start-up resistors
# as ngspice computes them. The sizer keeps the card's coefficient, because
# the part has it; this figure is what a supply testbench in ngspice reads.
proc rfia::sizing::flat_supply {sizes devices point} {
    return [dict get [bias_chain $sizes $devices $point ngspice] supply]
}

# Solve one point of the block: every device's bias and the figures
proc rfia::sizing::solve_point {sizes devices point} {
    variable vin_cm
    variable vocm
    variable band
    set corner [dict get $point process]
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set chain [bias_chain $sizes $devices $point card]
    foreach name {resist core ops vcm v1 source node leak supply} {
        set $name [dict get $chain $name]
    }
    set vbp [dict get $core vbp]
    set vbn [dict get $core vbn]
    set r1 [dict get $resist r1]
    set headroom [expr {$vdd - $source}]
    foreach name {load2 stage2 tail pair load1 cmfb_tail} {
        set $name [dict get $ops $name]
    }

    # Start-up: the sense device holds the pull-up node low once the core runs
    set startup_sense [outlay::sizer::at_vgs [dict get $devices startup_sense] $corner $temp \
        $vbn 0.1 0]
    set startup_pull [outlay::sizer::at_vgs [dict get $devices startup_pull] $corner $temp \
        0.1 [outlay::sizer::clamp_vds [expr {$vdd - $vbp}]] 0]
    dict set ops startup_sense $startup_sense
    dict set ops startup_pull $startup_pull

    # Chopper switch, on, with its channel at the input common mode
    set switch [outlay::sizer::at_vgs [dict get $devices switch] $corner $temp \
        [expr {$vdd - $vin_cm}] 0.1 $vin_cm]
    dict set ops switch $switch

    # Input-referred noise of the pair, the loads and the gain network
    lassign $band f_low f_high
    set pair_noise [expr {2 * [outlay::sizer::gate_noise [dict get $devices pair] $corner $temp \
        $pair $f_low $f_high]}]
    set ratio [expr {[dict get $load1 gm] / [dict get $pair gm]}]
    set load_noise [expr {2 * $ratio * $ratio * [outlay::sizer::gate_noise \
        [dict get $devices load1] $corner $temp $load1 $f_low $f_high]}]
    set network_noise [network_noise $sizes $point]

    return [dict create point $point ops $ops resist $resist core $core \
        vcm $vcm v1 $v1 source $source headroom $headroom \
        tail_margin [expr {$headroom - [dict get $tail vdsat] - 0.05}] \
        load1_margin [expr {$v1 - [dict get $load1 vdsat] - 0.05}] \
        pair_margin [expr {$source - $v1 - [dict get $pair vdsat] - 0.05}] \
        load2_margin [expr {$vdd - $vocm - [dict get $load2 vdsat] - 0.05}] \
        stage2_margin [expr {$vocm - [dict get $stage2 vdsat] - 0.05}] \
        cmfb_tail_margin [expr {$node - [dict get $cmfb_tail vdsat] - 0.05}] \
        leak $leak ron [expr {1.0 / [dict get $switch gds]}] supply $supply r1_value $r1 \
        pair_noise $pair_noise load_noise $load_noise network_noise $network_noise \
        pull_share [expr {[dict get $startup_pull id] / [dict get $core ib]}] \
        sense_share [expr {$leak / [dict get $startup_sense id]}]]
}

# Solve every point; return the solutions in point order. A line of
# progress follows each corner's points.
proc rfia::sizing::solve_all {sizes points {stage ""}} {
    variable helpers
    set devices [devices $sizes]
    set solutions {}
    set count [llength $points]
    if {[llength $helpers]} {
        set outcomes [share [lmap point $points {list rfia::sizing::solve_point $sizes $devices $point}] \
            [lmap point $points {point_place $point}]]
    }
    foreach point $points next [lrange $points 1 end] {
        if {[llength $helpers]} {
            set outcomes [lassign $outcomes outcome]
            lassign $outcome code solution
        } else {
            set code [catch {solve_point $sizes $devices $point} solution]
        }
        if {$code} {
            outlay::sizer::infeasible "the operating point" [describe $point] $solution
        }
        lappend solutions $solution
        if {$next eq "" || [corner_key $next] ne [corner_key $point]} {
            set text "bias [llength $solutions]/$count"
            if {$stage ne ""} {
                append text ", $stage"
            }
            progress $text
        }
    }
    return $solutions
}

# Return the process and passive corners of a point
proc rfia::sizing::corner_key {point} {
    return [list [dict get $point process] [dict get $point res] [dict get $point cap]]
}

# Return the worst solution of a figure, with the point it came from
proc rfia::sizing::worst_of {solutions figure sense} {
    set records {}
    foreach solution $solutions {
        lappend records [dict create value [dict get $solution $figure] \
            where [describe [dict get $solution point]]]
    }
    return [outlay::sizer::worst $records value $sense]
}

# Give a device its model, finger width, length and fingers
proc rfia::sizing::place {sizesVar name set_name l fingers} {
    upvar 1 $sizesVar sizes
    lassign [outlay::sizer::set_parts $set_name] model finger_w
    dict set sizes $name.device $model
    dict set sizes $name.finger_w $finger_w
    dict set sizes $name.l $l
    dict set sizes $name.fingers $fingers
}

# Return a finger count over a divisor, which must divide it
proc rfia::sizing::whole_ratio {fingers divisor what} {
    if {$fingers % $divisor != 0} {
        error "sizer: $what would take $fingers / $divisor fingers, not a whole count"
    }
    return [expr {$fingers / $divisor}]
}

# Return the fingers that carry a current at a gm/ID
proc rfia::sizing::fingers_for {set_name corner temp l gm_id id vds vsb} {
    set handle [outlay::table::load $set_name $corner $temp]
    set point [outlay::table::lookup $handle -l $l -vsb $vsb -vds $vds -gm_id $gm_id]
    lassign [outlay::sizer::set_parts $set_name] model finger_w
    return [expr {max(1, round($id / [dict get $point id_w] / $finger_w))}]
}

# Noise power of the gain network of both halves over the band, with a
# switch resistance in series with R1. R1 and R2 are taken with the card's
# temperature coefficient and with the body held at its 25 degC value, as
# ngspice computes it, and the larger power is kept, because the noise row
# is judged in ngspice.
proc rfia::sizing::network_noise {sizes point {ron 0.0}} {
    variable band
    lassign $band f_low f_high
    set worst 0.0
    foreach model {card ngspice} {
        set unit [outlay::resistor::unit [dict get $sizes res.w] [dict get $sizes res.l] \
            -res [dict get $point res] -process [dict get $point process] \
            -temp [dict get $point temp] -tc $model]
        set r1 [expr {$unit * [dict get $sizes res.r1_series] / [dict get $sizes res.r1_parallel] + $ron}]
        set r2 [expr {$unit * [rfia::network::r2_units $sizes]}]
        set power [expr {8 * $outlay::sizer::boltzmann * ([dict get $point temp] + 273.15)
            * $r1 * (1 + $r1 / $r2) * ($f_high - $f_low)}]
        set worst [expr {max($worst, $power)}]
    }
    return $worst
}

# Gain network: unit counts from the gain row's centre, unit length from
# the network's share of the noise row at its worst point
proc rfia::sizing::size_network {sizesVar limits points} {
    upvar 1 $sizesVar sizes
    variable gain_network_unit_w
    variable network_noise_share
    variable band
    set gain_min [outlay::limits::bound $limits gain min]
    set gain_max [outlay::limits::bound $limits gain max]
    set noise_max [expr {[outlay::limits::bound $limits noise max] * 1e-6}]
    set gain [expr {pow(10, ($gain_min + $gain_max) / 40.0)}]
    dict set sizes res.device res_xhigh_po
    dict set sizes res.w $gain_network_unit_w
    dict set sizes res.r1_series 2
    dict set sizes res.r1_parallel 2
    rfia::network::set_r2_units sizes [expr {round($gain)}]
    dict set sizes res.dummies_an_end 1

    # Noise power of the network for a unit length, worst over the points
    set allowed [expr {$network_noise_share * $noise_max * $noise_max}]
    dict set sizes res.l 100.0
    set worst 0.0
    foreach point $points {
        set power [network_noise $sizes $point]
        if {$power > $worst} {
            set worst $power
            set where $point
        }
    }

    # Scale the unit to the allowed power; heads make it slightly short
    set typical [outlay::resistor::unit $gain_network_unit_w 100.0]
    set target [expr {$typical * $allowed / $worst}]
    set length [expr {floor(10 * [outlay::resistor::length $gain_network_unit_w $target]) / 10.0}]
    dict set sizes res.l $length
    return [dict create allowed $allowed where [describe $where] \
        unit [outlay::resistor::unit $gain_network_unit_w $length]]
}

# Bias core: devices at the plan's densities and the resistor that gives
# the target current at tt, 27 degC and 1.8 V
proc rfia::sizing::size_bias {sizesVar p_fingers} {
    upvar 1 $sizesVar sizes
    variable pset
    variable nset
    variable bias_target
    variable mirror_k
    variable bias_unit_w
    set n_fingers [fingers_for $nset tt 27 2 22 $bias_target 0.5 0]
    dict set sizes bias.r_l 50
    place sizes bias_p $pset 2 $p_fingers
    place sizes bias_n $nset 2 $n_fingers
    place sizes bias_nk $nset 2 [expr {$mirror_k * $n_fingers}]
    dict set sizes bias.r_w $bias_unit_w

    variable typical_point
    set devices [devices $sizes]
    set resistance [outlay::sizer::root [list rfia::sizing::core_error $devices $typical_point] \
        1e4 1e6 log 1e-4]
    dict set sizes bias.r_l [format %.2f [outlay::resistor::length $bias_unit_w $resistance]]
}

proc rfia::sizing::core_error {devices point resistance} {
    variable bias_target
    set core [bias_core $devices $resistance $point]
    return [expr {log([dict get $core ib] / $bias_target)}]
}

# Evaluate the pair at one width over every point: its noise, the tail's
# margin, the gate capacitance and the gate area
proc rfia::sizing::pair_trade {sizes solutions width} {
    variable band
    set units [expr {round($width / ([dict get $sizes pair.finger_w] * [dict get $sizes pair.fingers_a_unit]))}]
    dict set sizes pair.units_a_side $units
    set devices [devices $sizes]
    lassign $band f_low f_high
    set noise {}
    set margins {}
    set pairs {}
    foreach solution $solutions {
        set point [dict get $solution point]
        set corner [dict get $point process]
        set temp [dict get $point temp]
        set vdd [dict get $point vdd]
        set vsg [dict get $solution core vbp]
        set source [dict get $solution source]
        for {set step 0} {$step < 6} {incr step} {
            set tail [outlay::sizer::at_vgs [dict get $devices tail] $corner $temp $vsg \
                [outlay::sizer::clamp_vds [expr {$vdd - $source}]] 0]
            set pair [outlay::sizer::at_id [dict get $devices pair] $corner $temp \
                [expr {[dict get $tail id] / 2}] \
                [outlay::sizer::clamp_vds [expr {$source - [dict get $solution v1]}]] 0]
            set source [expr {[dict get $solution vcm] + [dict get $pair vgs]}]
        }
        set power [expr {2 * [outlay::sizer::gate_noise [dict get $devices pair] $corner $temp \
            $pair $f_low $f_high]}]
        lappend pairs [dict create point $point pair $pair power $power v1 [dict get $solution v1] \
            network [dict get $solution network_noise]]
        lappend noise [dict create value [expr {sqrt($power) * 1e6}] where [describe $point]]
        lappend margins [dict create value [expr {$vdd - $source - [dict get $tail vdsat] - 0.05}] \
            headroom [expr {$vdd - $source}] where [describe $point]]
        if {[corner_key $point] eq {tt typ typ} && $temp == 27} {
            set cgg [dict get $pair cgg]
        }
    }
    set worst_noise [outlay::sizer::worst $noise value max]
    set worst_margin [outlay::sizer::worst $margins value min]
    return [dict create width $width units $units pairs $pairs \
        noise [dict get $worst_noise value] noise_where [dict get $worst_noise where] \
        headroom [dict get $worst_margin headroom] margin [dict get $worst_margin value] \
        margin_where [dict get $worst_margin where] \
        cgg [expr {$cgg * 1e12}] area [expr {2 * $width * [dict get $sizes pair.l]}]]
}

# Return the worst ratio of the OTA's noise (pair and first-stage loads)
# to its allowance over the points, for loads of some fingers
proc rfia::sizing::load_noise {trade fingers allowance} {
    variable nset
    variable band
    set load [dict create set $nset l 8 fingers $fingers]
    set records {}
    foreach entry [dict get $trade pairs] {
        set point [dict get $entry point]
        set corner [dict get $point process]
        set temp [dict get $point temp]
        set pair [dict get $entry pair]
        set op [outlay::sizer::at_id $load $corner $temp [dict get $pair id] \
            [outlay::sizer::clamp_vds [dict get $entry v1]] 0]
        set ratio [expr {[dict get $op gm] / [dict get $pair gm]}]
        set power [expr {2 * $ratio * $ratio * [outlay::sizer::gate_noise $load $corner $temp \
            $op {*}$band]}]
        set total [expr {$power + [dict get $entry power] + [dict get $entry network]}]
        lappend records [dict create value [expr {$total / $allowance}] \
            loads [expr {sqrt($power) * 1e6}] total [expr {sqrt($total) * 1e6}] where [describe $point]]
    }
    return [outlay::sizer::worst $records value max]
}

# Size the first-stage loads for one pair width: the fewest fingers, in
# fours for the CMFB output device, that keep the total noise within its
# allowance at every point. Loads in weak inversion lower their flicker
# noise with area, so they are long and wide.
proc rfia::sizing::size_loads {trade allowance} {
    set most 1000
    set worst [load_noise $trade $most $allowance]
    if {[dict get $worst value] > 1} {
        return [dict merge $worst [dict create fingers {}]]
    }
    set low 0
    set high $most
    while {$high - $low > 4} {
        set middle [expr {4 * (($low + $high) / 8)}]
        set probe [load_noise $trade $middle $allowance]
        if {[dict get $probe value] <= 1} {
            set high $middle
            set worst $probe
        } else {
            set low $middle
        }
    }
    return [dict merge $worst [dict create fingers $high]]
}

# Choose the pair width: the least gate area of pair and loads that meets
# the noise allowance with the tail margin kept
proc rfia::sizing::choose_pair {trade} {
    set best {}
    foreach row $trade {
        if {[dict get $row load_fingers] eq "" || [dict get $row margin] < 0} {
            continue
        }
        if {$best eq "" || [dict get $row total_area] < [dict get $best total_area]} {
            set best $row
        }
    }
    if {$best ne ""} {
        dict set best reason "the least gate area of pair and loads that meets the noise allowance\
            with the tail margin kept"
    }
    return $best
}

# Pair rows: the fewest that give an even count of rows and of columns
# with at most six columns. The pair's n-well is tied only from its ring,
# and an array eight columns wide fails Magic's LU.3 rule.
proc rfia::sizing::pair_rows {units} {
    variable pair_columns_max
    for {set rows 2} {$rows <= 2 * $units} {incr rows 2} {
        set columns [expr {2 * $units / $rows}]
        if {(2 * $units) % $rows == 0 && $columns % 2 == 0 && $columns <= $pair_columns_max} {
            return $rows
        }
    }
    error "sizer: $units units a side fit no even count of rows and columns"
}

# Check the supply row at every point; the bias sets it, so it is checked
# as soon as the bias is sized
proc rfia::sizing::check_supply {limits solutions} {
    set limit [outlay::limits::bound $limits supply_current max]
    set worst [worst_of $solutions supply max]
    if {[dict get $worst value] > $limit * 1e-6} {
        outlay::sizer::infeasible "supply_current (max $limit uA)" [dict get $worst where] \
            [format "the block draws %.1f uA" [expr {[dict get $worst value] * 1e6}]]
    }
}

# Size the block; returns {sizes report}
proc rfia::sizing::size {limits} {
    variable pset
    variable nset
    variable bias_target
    variable tail_ratio
    variable stage2_ratio
    variable vocm
    variable pair_widths
    variable switch_share
    variable startup_unit_w
    variable startup_unit_l_max
    variable typical_supply_max
    variable startup_pull_leak_share
    variable cmfb_ratio
    set points [points $limits]
    set report [dict create]

    # Pair and network
    set sizes [dict create pair.device pfet_01v8 pair.finger_w 12.5 pair.l 1 \
        pair.fingers_a_unit 2 pair.units_a_side 12 pair.rows 4 pair.dummy_columns 1]
    dict set report network [size_network sizes $limits $points]

    # Provisional devices, replaced below
    place sizes load1 $nset 8 8
    place sizes cmfb_out $nset 8 2
    place sizes startup_pull $nset 0.5 1
    place sizes switch $nset 0.15 1
    dict set sizes startup.r_w $startup_unit_w
    dict set sizes startup.r_l $startup_unit_l_max
    dict set sizes startup.r_series 40

    # Noise allowance: the row less a margin
    variable noise_margin_db
    set noise_max [expr {[outlay::limits::bound $limits noise max] * 1e-6}]
    set allowance [expr {$noise_max * $noise_max / pow(10, $noise_margin_db / 10.0)}]

    for {set p_fingers 1} {$p_fingers <= 6} {incr p_fingers} {
        puts "size: bias PMOS at $p_fingers finger(s)"
        set stage "bias PMOS at $p_fingers finger(s)"
        set n_fingers [fingers_for $nset tt 27 2 22 $bias_target 0.5 0]
        place sizes tail $pset 2 [expr {$tail_ratio * $p_fingers}]
        place sizes load2 $pset 2 [expr {$stage2_ratio * $p_fingers}]
        place sizes cmfb_load $pset 2 $p_fingers
        place sizes cmfb_mirror $pset 2 [whole_ratio [expr {$p_fingers * $tail_ratio}] [expr {2 * $cmfb_ratio}] \
            "the CMFB mirror"]
        place sizes cmfb_tail $nset 2 $n_fingers
        place sizes startup_sense $nset 2 [expr {2 * $n_fingers}]
        place sizes stage2 $nset 0.5 [fingers_for $nset tt 27 0.5 20 \
            [expr {$stage2_ratio * $bias_target}] $vocm 0]
        place sizes cmfb_in $nset 1 [fingers_for $nset tt 27 1 20 \
            [expr {$bias_target / 2}] 0.5 0.4]
        size_bias sizes $p_fingers

        set solutions [solve_all $sizes $points $stage]
        check_supply $limits $solutions
        set trade {}
        foreach width $pair_widths {
            set row [pair_trade $sizes $solutions $width]
            set loads [size_loads $row $allowance]
            dict set row load_fingers [dict get $loads fingers]
            dict set row load_noise [dict get $loads loads]
            dict set row total_noise [dict get $loads total]
            dict set row total_where [dict get $loads where]
            set load_area [expr {[dict get $loads fingers] eq "" ? Inf
                : 2 * 4.0 * 8 * [dict get $loads fingers]}]
            dict set row total_area [expr {[dict get $row area] + $load_area}]
            lappend trade $row
            if {[dict get $loads fingers] eq ""} {
                progress "pair $width um, $stage: no loads within the noise allowance"
            } else {
                progress "pair $width um, $stage: loads of [dict get $loads fingers] fingers"
            }
        }
        set chosen [choose_pair $trade]
        if {$chosen ne ""} {
            break
        }
    }
    dict set report trade $trade
    if {$chosen eq ""} {
        set widest [lindex $trade end]
        if {[dict get $widest load_fingers] eq ""} {
            outlay::sizer::infeasible "noise (max [outlay::limits::bound $limits noise max] uVrms less\
                $noise_margin_db dB)" [dict get $widest total_where] [format \
                "the widest pair with the widest loads gives %.2f uVrms" [dict get $widest total_noise]]
        }
        outlay::sizer::infeasible "the tail margin" [dict get $widest margin_where] \
            "no pair width up to [dict get $widest width] um keeps the tail's Vdsat plus 50 mV"
    }
    dict set report pair $chosen
    dict set sizes pair.units_a_side [dict get $chosen units]
    dict set sizes pair.rows [pair_rows [dict get $chosen units]]

    # First-stage loads from the chosen row of the trade
    set fingers [dict get $chosen load_fingers]
    place sizes load1 $nset 8 $fingers
    place sizes cmfb_out $nset 8 [whole_ratio $fingers $cmfb_ratio "the CMFB output diode"]
    set solutions [solve_all $sizes $points "loads of $fingers fingers"]

    # Chopper switch: on-resistance under R1 / share at every point
    set worst [worst_of $solutions ron max]
    set r1_least [dict get [worst_of $solutions r1_value min] value]
    place sizes switch $nset 0.15 [expr {int(ceil([dict get $worst value] / ($r1_least / $switch_share)))}]
    dict set report switch $worst
    progress "switch of [dict get $sizes switch.fingers] finger(s)"

    # Start-up pull-up: its current at most half what the sense device sinks
    set records {}
    foreach solution $solutions {
        set point [dict get $solution point]
        set factor [expr {[outlay::resistor::unit $startup_unit_w $startup_unit_l_max \
            -res [dict get $point res] -process [dict get $point process] -temp [dict get $point temp]]
            / [outlay::resistor::unit $startup_unit_w $startup_unit_l_max]}]
        lappend records [dict create value [expr {2 * [dict get $point vdd]
            / [dict get $solution ops startup_sense id] / $factor}] where [describe $point]]
    }
    set needed [dict get [outlay::sizer::worst $records value max] value]
    set series [expr {int(ceil($needed / [outlay::resistor::unit $startup_unit_w $startup_unit_l_max]))}]
    dict set sizes startup.r_series $series
    dict set sizes startup.r_l [format %.2f [expr {ceil(100 * [outlay::resistor::length \
        $startup_unit_w [expr {$needed / $series}]]) / 100.0}]]
    progress "start-up pull-up of $series unit(s)"

    # Final solve and checks
    set solutions [solve_all $sizes $points "final sizes"]
    dict set report solutions $solutions
    check_supply $limits $solutions
    variable typical_point
    set typical [solve_point $sizes [devices $sizes] $typical_point]
    dict set report typical $typical
    if {[dict get $typical supply] > $typical_supply_max} {
        outlay::sizer::infeasible "the typical supply budget" [describe $typical_point] \
            [format "the block draws %.1f uA, over %.0f uA" [expr {[dict get $typical supply] * 1e6}] \
            [expr {$typical_supply_max * 1e6}]]
    }
    foreach margin {tail_margin load1_margin pair_margin load2_margin stage2_margin cmfb_tail_margin} {
        set worst [worst_of $solutions $margin min]
        if {[dict get $worst value] < 0} {
            outlay::sizer::infeasible "the $margin" [dict get $worst where] \
                [format "the margin is %.0f mV" [expr {[dict get $worst value] * 1e3}]]
        }
    }
    set worst [worst_of $solutions pull_share max]
    if {[dict get $worst value] > $startup_pull_leak_share} {
        outlay::sizer::infeasible "the start-up switch-off" [dict get $worst where] \
            [format "the pull device leaks %.2g of the bias current" [dict get $worst value]]
    }

    # Passives of the closed loop
    puts "size: compensation and gain network over [llength $solutions] points"
    lassign [rfia::network::size_passives $sizes $limits $solutions $typical] sizes passives
    dict set report passives $passives
    return [list $sizes $report]
}

# Sizes file text, with the device groups in the order of the block
proc rfia::sizing::sizes_text {sizes command} {
    set groups {
        "Input pair, each side" {pair.device pair.finger_w pair.l pair.fingers_a_unit
            pair.units_a_side pair.rows pair.dummy_columns}
        "Gain network unit and counts, each half" {res.device res.w res.l res.r1_series
            res.r1_parallel res.r2_series_p res.r2_series_n res.dummies_an_end}
        "Chopper switches" switch
        "Tail" tail
        "First-stage loads, each side" load1
        "Second stage, each side" {stage2 load2}
        "Common-mode amplifier" {cmfb_in cmfb_tail cmfb_load cmfb_mirror cmfb_out}
        "Bias core" {bias_n bias_nk bias_p bias.r_w bias.r_l}
        "Start-up" {startup_sense startup_pull startup.r_w startup.r_l startup.r_series}
        "Compensation, each side" {cc.w cc.l c2.w c2.l rz.w rz.l}
        "CMFB degeneration, each pair" {cmfb.r_w cmfb.r_l cmfb.r_series}
    }
    set lines [list "# rfia sizes" \
        "# Generated by rfia/sizing.tcl with `$command`; do not edit." ""]
    set written {}
    foreach {title keys} $groups {
        lappend lines "# $title"
        foreach key $keys {
            if {[string first . $key] < 0} {
                set expanded [list $key.device $key.finger_w $key.l $key.fingers]
            } else {
                set expanded [list $key]
            }
            foreach name $expanded {
                lappend lines [format "size %-22s %s" $name [dict get $sizes $name]]
                lappend written $name
            }
        }
        lappend lines ""
    }
    if {[llength $written] != [dict size $sizes]} {
        error "sizer: the sizes file would leave out\
            [lmap key [dict keys $sizes] {expr {$key in $written ? [continue] : $key}}]"
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# Print the sizing report: the pair's width trade, each device with its
# worst point, and the block's figures at their worst points
proc rfia::sizing::print_report {sizes report} {
    set solutions [dict get $report solutions]
    puts "Pair width trade, each side, L = [dict get $sizes pair.l] um; loads sized for each width"
    puts [format "%6s %7s %7s %7s %7s %-40s %9s %8s %-40s %7s %7s %8s" width pair loads \
        total "load" "noise worst at (uVrms)" headroom margin "margin at" "cgg pF" "pair" "with"]
    puts [format "%6s %7s %7s %7s %7s %-40s %9s %8s %-40s %7s %7s %8s" um uVrms uVrms uVrms \
        fingers "" V mV "" "" um2 "loads"]
    foreach row [dict get $report trade] {
        set fingers [dict get $row load_fingers]
        puts [format "%6g %7.2f %7s %7s %7s %-40s %9.3f %8.0f %-40s %7.2f %7.0f %8s" \
            [dict get $row width] [dict get $row noise] [format %.2f [dict get $row load_noise]] \
            [format %.2f [dict get $row total_noise]] [expr {$fingers eq "" ? "none" : $fingers}] \
            [dict get $row total_where] [dict get $row headroom] [expr {1e3 * [dict get $row margin]}] \
            [dict get $row margin_where] [dict get $row cgg] [dict get $row area] \
            [format %.0f [dict get $row total_area]]]
    }
    set pair [dict get $report pair]
    puts "chosen: [dict get $pair width] um a side, [dict get $pair reason]"
    puts ""

    # Devices
    puts "Devices: size, and gm/ID and drain current at their extremes over the points"
    puts [format "%-14s %-10s %6s %6s %8s %7s %7s %-40s %8s %8s %s" device model \
        finger l fingers "gm/ID" "" "least at" "ID uA" "" "most at"]
    foreach name {pair tail load1 stage2 load2 cmfb_in cmfb_tail cmfb_load cmfb_mirror
            cmfb_out bias_n bias_nk bias_p startup_sense startup_pull switch} {
        set records {}
        foreach solution $solutions {
            set op [dict get $solution ops $name]
            lappend records [dict create gm_id [dict get $op gm_id] id [dict get $op id] \
                where [describe [dict get $solution point]]]
        }
        set low [outlay::sizer::worst $records gm_id min]
        set high [outlay::sizer::worst $records id max]
        set least [outlay::sizer::worst $records id min]
        if {$name eq "pair"} {
            set size [list [dict get $sizes pair.device] [dict get $sizes pair.finger_w] \
                [dict get $sizes pair.l] [expr {[dict get $sizes pair.fingers_a_unit]
                * [dict get $sizes pair.units_a_side]}]]
        } else {
            set size [list [dict get $sizes $name.device] [dict get $sizes $name.finger_w] \
                [dict get $sizes $name.l] [dict get $sizes $name.fingers]]
        }
        puts [format "%-14s %-10s %6s %6s %8s %7.1f %7s %-40s %8.3f %8.3f %s" $name {*}$size \
            [dict get $low gm_id] "" [dict get $low where] [expr {1e6 * [dict get $least id]}] \
            [expr {1e6 * [dict get $high id]}] [dict get $high where]]
    }
    puts ""

    # Rules
    puts "Rules and the point where each binds"
    set trade_row [dict get $report pair]
    foreach {device rule figure sense scale unit} {
        pair "least gate area of pair and loads within the noise allowance" {} {} {} {}
        tail "mirror of the bias PMOS, tail margin kept" tail_margin min 1e3 mV
        load1 "fewest fingers within the noise allowance" load1_margin min 1e3 mV
        stage2 "gm/ID 20 at tt 27 degC, margin checked" stage2_margin min 1e3 mV
        load2 "mirror of the bias PMOS, margin checked" load2_margin min 1e3 mV
        cmfb_in "gm/ID 20 at tt 27 degC" cmfb_tail_margin min 1e3 mV
        cmfb_tail "copy of the bias NMOS diode, margin checked" cmfb_tail_margin min 1e3 mV
        switch "on-resistance under R1 / 200" ron max 1e-3 kOhm
        startup_pull "leak under 1 % of the bias current" pull_share max 1e2 %
    } {
        if {$figure eq ""} {
            puts [format "%-13s %-60s %8.2f %-6s %s" $device $rule [dict get $trade_row total_noise] \
                uVrms [dict get $trade_row total_where]]
            continue
        }
        set worst [worst_of $solutions $figure $sense]
        puts [format "%-13s %-60s %8.3g %-6s %s (%s)" $device $rule \
            [expr {[dict get $worst value] * $scale}] $unit [dict get $worst where] $figure]
    }
    puts ""

    # Figures
    puts "Figures at their worst points"
    foreach {figure sense scale unit label} {
        supply max 1e6 uA "supply current"
        pair_noise max 1e6 uVrms "pair noise, both devices"
        load_noise max 1e6 uVrms "first-stage load noise"
        network_noise max 1e6 uVrms "gain network noise, worse of card and ngspice"
        tail_margin min 1e3 mV "tail margin over Vdsat + 50 mV"
        pair_margin min 1e3 mV "pair margin"
        load1_margin min 1e3 mV "first-stage load margin"
        stage2_margin min 1e3 mV "second-stage margin"
        load2_margin min 1e3 mV "second-stage load margin"
        cmfb_tail_margin min 1e3 mV "CMFB tail margin"
        ron max 1e-3 kOhm "switch on-resistance"
        leak max 1e6 uA "start-up pull-up current"
        pull_share max 1 "" "start-up pull device leak over bias current"
    } {
        set worst [worst_of $solutions $figure $sense]
        set value [dict get $worst value]
        if {[string match *noise $figure]} {
            set value [expr {sqrt($value)}]
        }
        puts [format "%-46s %10.3g %-6s %s" $label [expr {$value * $scale}] $unit [dict get $worst where]]
    }
    set typical [dict get $report typical]
    puts [format "%-46s %10.3g %-6s %s" "supply current, typical" \
        [expr {1e6 * [dict get $typical supply]}] uA [describe [dict get $typical point]]]
    puts [format "%-46s %10.3g %-6s %s" "bias current, typical" \
        [expr {1e6 * [dict get $typical core ib]}] uA [describe [dict get $typical point]]]
}

# Read command-line options over their defaults, failing with the usage
proc rfia::sizing::options {defaults arguments usage} {
    if {[llength $arguments] % 2} {
        error "usage: $usage"
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            error "usage: $usage"
        }
        dict set defaults $option $value
    }
    return $defaults
}

# Return the number of helper processes for a run: one less than JOBS, or
# than the cores that the process may use, as make counts them
proc rfia::sizing::helper_count {} {
    global env
    if {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) >= 1} {
        return [expr {$env(JOBS) - 1}]
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        return 0
    }
    return [expr {$cores - 1}]
}

# Start helper processes, each a tclsh that runs the calls sent to it
proc rfia::sizing::start_helpers {count} {
    variable helpers
    variable root
    for {set index 0} {$index < $count} {incr index} {
        set channel [open |[list [info nameofexecutable] [file join $root rfia sizing.tcl] -serve \
            2>@stderr] r+]
        fconfigure $channel -translation binary -buffering full
        lappend helpers $channel
    }
}

# Close the helpers, which end when their input closes
proc rfia::sizing::stop_helpers {} {
    variable helpers
    foreach channel $helpers {
        catch {close $channel}
    }
    set helpers {}
}

# Send a message as its length in bytes on a line, then its bytes
proc rfia::sizing::send {channel message} {
    set bytes [encoding convertto utf-8 $message]
    puts $channel [string length $bytes]
    puts -nonewline $channel $bytes
    flush $channel
}

# Receive a message. A helper that has gone fails the run.
proc rfia::sizing::receive {channel} {
    if {[gets $channel length] < 0 || ![string is integer -strict $length]} {
        error "sizer: a helper process ended"
    }
    set bytes [read $channel $length]
    if {[string length $bytes] != $length} {
        error "sizer: a helper process ended"
    }
    return [encoding convertfrom utf-8 $bytes]
}

# Return the place of a point. Processes and temperatures are numbered as
# they are first met, so the points that share tables always go to the
# same process and meet its loaded tables and caches.
proc rfia::sizing::point_place {point} {
    variable places
    set key [list [dict get $point process] [dict get $point temp]]
    if {![dict exists $places $key]} {
        dict set places $key [dict size $places]
    }
    return [dict get $places $key]
}

# Run a call at the global level and return {code result errorcode}
proc rfia::sizing::run_call {call} {
    set code [catch {uplevel #0 $call} result options]
    return [list $code $result [expr {$code ? [dict get $options -errorcode] : ""}]]
}

# Run calls on the helpers and in this process, each on the process that
# its place picks, and return {code result errorcode} of each call in
# order. The helpers read the tables from the same folder as this process.
proc rfia::sizing::share {calls places} {
    variable helpers
    set count [expr {[llength $helpers] + 1}]
    set index 0
    foreach call $calls place $places {
        lappend batch([expr {$place % $count}]) $index $call
        incr index
    }
    set tables [array get ::env OUTLAY_TABLES]
    for {set who 1} {$who < $count} {incr who} {
        if {[info exists batch($who)]} {
            send [lindex $helpers [expr {$who - 1}]] [list $tables $batch($who)]
        }
    }
    if {[info exists batch(0)]} {
        foreach {index call} $batch(0) {
            set outcome($index) [run_call $call]
        }
    }
    for {set who 1} {$who < $count} {incr who} {
        if {[info exists batch($who)]} {
            array set outcome [receive [lindex $helpers [expr {$who - 1}]]]
        }
    }
    set outcomes {}
    for {set index 0} {$index < [llength $calls]} {incr index} {
        lappend outcomes $outcome($index)
    }
    return $outcomes
}

# Run the calls sent on stdin until it closes
proc rfia::sizing::serve {} {
    fconfigure stdin -translation binary
    fconfigure stdout -translation binary -buffering full
    while {1} {
        if {[catch {receive stdin} request]} {
            return
        }
        if {[catch {llength $request} length] || $length != 2
                || [catch {dict size [lindex $request 0]}] || [llength [lindex $request 1]] % 2} {
            puts stderr "sizer: a helper got a garbled request"
            exit 1
        }
        lassign $request tables batch
        unset -nocomplain ::env(OUTLAY_TABLES)
        array set ::env $tables
        set reply {}
        foreach {index call} $batch {
            lappend reply $index [run_call $call]
        }
        send stdout $reply
    }
}

# Command line: size ?-limits FILE? ?-out FILE?
proc rfia::sizing::main {arguments} {
    variable root
    set options [options [dict create -limits [file join $root signoff rfia.limits.toml] \
        -out [file join $root rfia sizes.tcl] -report [file join $root doc sizing.rst]] $arguments \
        "outlay size ?-limits FILE? ?-out FILE? ?-report FILE?"]
    set limits [outlay::limits::read [dict get $options -limits]]
    start_helpers [helper_count]
    lassign [size $limits] sizes report
    print_report $sizes $report

    # Closed-loop figures of every row
    puts ""
    puts "size: predicting every row at its points"
    flush stdout
    set evaluation [rfia::network::evaluate $sizes $limits]
    stop_helpers
    print_rows $limits $evaluation
    set text [rfia::network::report_text $sizes $limits $evaluation [dict get $report passives]]

    outlay::sizer::write_file [dict get $options -out] [sizes_text $sizes "make size"] \
        outlay::sizefile::read
    puts "size: wrote [relative [dict get $options -out]]"
    outlay::sizer::write_file [dict get $options -report] $text
    puts "size: wrote [relative [dict get $options -report]]"
}

# Print each predicted row's worst point
proc rfia::sizing::print_rows {limits evaluation} {
    puts [format "%-16s %-22s %10s %10s  %s" row limit worst margin "worst point"]
    foreach {row figure scale form} $rfia::network::predicted {
        set worst [rfia::network::worst_entry [dict get $evaluation rows $row]]
        puts [format "%-16s %-22s %10s %10s  %s%s" $row [rfia::network::limit_text $limits $row] \
            [format $form [dict get $worst value]] [format $form [dict get $worst margin]] \
            [dict get $worst where] [expr {[dict get $worst margin] < 0 ? "  UNDER" : ""}]]
    }

    # Supply with the flat resistor, for the testbench in ngspice
    set records {}
    foreach entry [dict get $evaluation rows supply_current] {
        set where [lindex $entry 0]
        set value [expr {1e6 * [dict get $evaluation figures $where supply_flat]}]
        lappend records [dict create where $where value $value \
            margin [rfia::network::margin $limits supply_current $value]]
    }
    set worst [outlay::sizer::worst $records margin min]
    puts [format "%-16s %-22s %10.1f %10.1f  %s%s" "supply, flat R" \
        [rfia::network::limit_text $limits supply_current] [dict get $worst value] \
        [dict get $worst margin] [dict get $worst where] [expr {[dict get $worst margin] < 0 ? "  UNDER" : ""}]]
}

# Return a path from the project root where it lies inside
proc rfia::sizing::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Return the proof's points: every table corner and temperature, each with
# every device at the bias that the sizer predicts there. A line is printed
# as each point is predicted, in the order of the points. With more than
# one job the points are predicted on that many workers, each in its own
# folder under the proof's folder.
proc rfia::sizing::proof_points {sizes {corners {}} {temps {}} {jobs 1} {folder {}}} {
    variable proof_corners
    variable proof_temps
    variable proof_vdd
    variable proof_res
    variable proof_cap
    if {$corners eq ""} {
        set corners $proof_corners
    }
    if {$temps eq ""} {
        set temps $proof_temps
    }
    set wanted {}
    foreach corner $corners {
        foreach temp $temps {
            lappend wanted [dict create process $corner res $proof_res cap $proof_cap temp $temp vdd $proof_vdd]
        }
    }

    # A garbled job count is left to the proof's own check
    set workers [expr {[string is integer -strict $jobs] && $jobs > 1 && $folder ne ""}]
    if {$workers} {
        set predictions [predict_all $sizes $wanted $jobs $folder]
    }
    set devices [devices $sizes]
    set points {}
    set count [llength $wanted]
    foreach point $wanted {
        if {$workers} {
            lassign [lindex $predictions [llength $points]] result list
        } else {
            lassign [proof_entries $sizes $devices $point] result list
        }
        puts "proof: $result [expr {[llength $points] + 1}]/$count, [describe $point]"
        flush stdout
        lappend points [dict create corner [dict get $point process] temp [dict get $point temp] \
            devices $list]
    }
    return $points
}

# Return the prediction of a proof point as {result devices}, where result
# is predicted or "prediction failed" and each device holds its bias or the
# failure
proc rfia::sizing::proof_entries {sizes devices point} {
    if {[catch {solve_point $sizes $devices $point} solution]} {
        return [list "prediction failed" [proof_devices $devices {} $solution]]
    }
    return [list predicted [proof_devices $devices $solution ""]]
}

# Return the device entries of a proof point from a solution, or each
# marked with a failure
proc rfia::sizing::proof_devices {devices solution failure} {
    set entries [dict merge $devices [dict create bias_p_mirror [dict get $devices bias_p]]]
    set list {}
    dict for {name device} $entries {
        lassign [outlay::sizer::set_parts [dict get $device set]] model finger_w
        set entry [dict create name $name model sky130_fd_pr__$model \
            polarity [string index $model 0] finger_w $finger_w \
            fingers [dict get $device fingers] l [dict get $device l]]
        if {$failure ne ""} {
            dict set entry failed $failure
        } else {
            set op [dict get $solution ops $name]
            foreach key {vgs vds vsb id gm gds cgg} {
                dict set entry $key [dict get $op $key]
            }
        }
        lappend list $entry
    }
    return $list
}

# Predict proof points on workers and return {result devices} of each point
# in order. A worker that fails, or leaves no prediction, fails its point.
proc rfia::sizing::predict_all {sizes points jobs folder} {
    variable root
    set tasks {}
    foreach point $points {
        set run [file join [file normalize $folder] predict_[dict get $point process]_[dict get $point temp]]
        file delete -force $run
        file mkdir $run
        set channel [open [file join $run request.txt] w]
        puts $channel [list sizes $sizes point $point]
        close $channel
        lappend tasks [dict create name [describe $point] folder $run \
            command [list [info nameofexecutable] [file join $root rfia sizing.tcl] -predict]]
    }
    set results [outlay::study::run_all proof $jobs $tasks]

    # Read each prediction
    set devices [devices $sizes]
    set predictions {}
    foreach task $tasks {
        set run [dict get $task folder]
        lassign [dict get $results [dict get $task name]] code output
        if {[catch {
            if {$code} {
                error "exit code $code"
            }
            set channel [open [file join $run prediction.txt] r]
            set prediction [read $channel]
            close $channel
            if {[catch {llength $prediction} length] || $length != 2
                    || [lindex $prediction 0] ni {predicted "prediction failed"}} {
                error "the prediction is garbled"
            }
        } message]} {
            set prediction [list "prediction failed" [proof_devices $devices {} \
                "the prediction worker failed in $run ($message): [string trim $output]"]]
        }
        lappend predictions $prediction
    }
    return $predictions
}

# Command line: proof ?-sizes FILE? ?-jobs N? ?-folder DIR?; returns the exit code
proc rfia::sizing::proof {arguments} {
    variable root
    variable proof_corners
    variable proof_temps
    variable proof_vdd
    variable proof_res
    variable proof_cap
    set options [options [dict create -sizes [file join $root rfia sizes.tcl] -jobs 2 \
        -folder [file join $root build runs proof]] $arguments \
        "outlay proof ?-sizes FILE? ?-jobs N? ?-folder DIR?"]
    set sizes [outlay::sizefile::read [dict get $options -sizes]]
    puts "proof: predicting every device at [llength $proof_corners] process corners and\
        [llength $proof_temps] temperatures, with res $proof_res, cap $proof_cap and $proof_vdd V"
    flush stdout
    set points [proof_points $sizes {} {} [dict get $options -jobs] [dict get $options -folder]]
    file mkdir [dict get $options -folder]
    return [outlay::proof::main $points [dict get $options -folder] [dict get $options -jobs]]
}

# Serve a sizer run as a helper (-serve), or predict one proof point in a
# worker's folder (-predict), where request.txt holds the sizes and the
# point and prediction.txt takes the result
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq "-serve"} {
        rfia::sizing::serve
        exit 0
    }
    if {$argv ne "-predict"} {
        puts stderr "usage: tclsh rfia/sizing.tcl -predict, in a folder that holds request.txt"
        exit 2
    }
    set channel [open request.txt r]
    set request [read $channel]
    close $channel
    set sizes [dict get $request sizes]
    set prediction [rfia::sizing::proof_entries $sizes [rfia::sizing::devices $sizes] \
        [dict get $request point]]
    set channel [open prediction.txt w]
    puts $channel $prediction
    close $channel
    exit 0
}
