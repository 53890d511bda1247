# Closed-loop model tests

source outlay/bench.tcl
source rfia/sizing.tcl

set committed [outlay::sizefile::read rfia/sizes.tcl]
set network_scratch [file join $scratch network]
file mkdir $network_scratch
set pi [expr {acos(-1)}]
set tt_point [dict create process tt res typ cap typ temp 27 vdd 1.8]

# Return 1 when a script fails
proc expr_error {script} {
    expr {[catch {uplevel 1 $script}] ? 1 : 0}
}

# Return the relative distance of two complex numbers
proc complex_error {value reference} {
    expr {[outlay::network::cabs [outlay::network::csub $value $reference]]
        / [outlay::network::cabs $reference]}
}

# Return the elements of a two-pole loop: A0 of 1e4, poles at 100 Hz and
# 2 MHz, driven at in and returned at b
proc two_pole_loop {} {
    global pi
    return [list {G a 0 in 0 -1e-3} {g a 0 1e-5} [list c a 0 [expr {1e-5 / (2 * $pi * 100)}]] \
        {G b 0 a 0 -1e-2} {g b 0 1e-4} [list c b 0 [expr {1e-4 / (2 * $pi * 2e6)}]]]
}

proc two_pole_gain {frequency} {
    dict get [outlay::network::solve [two_pole_loop] $frequency {in {1.0 0.0}}] b
}

# Return the elements of an inverting stage on each half, with an ideal
# fully differential amplifier of gain A whose output common mode is held
proc ideal_stage {r1 r2 ron gain mismatch} {
    set list {}
    foreach half {a b} other {b a} {
        set scale [expr {$half eq "a" ? 1 + $mismatch : 1.0}]
        lappend list [list g in$half c$half [expr {1.0 / $ron}]]
        lappend list [list g c$half s$half [expr {1.0 / ($r1 * $scale)}]]
        lappend list [list g s$half o$half [expr {1.0 / $r2}]]
        lappend list [list G o$half 0 s$half s$other [expr {$gain / 2.0}]]
        lappend list [list g o$half 0 1.0]
    }
    return $list
}

proc stage_output {elements frequency va vb} {
    set nodes [outlay::network::solve $elements $frequency \
        [dict create ina [list $va 0.0] inb [list $vb 0.0]]]
    outlay::network::csub [dict get $nodes oa] [dict get $nodes ob]
}

# Closed-loop gain
test network-gain-hand "the gain with a loop gain of 100 and a 1 kOhm switch matches the hand value" -body {
    # R1 100 kOhm, R2 1 MOhm: beta = 101k / 1101k, the ideal gain is
    # 1e6 / 101e3 = 9.90099 and the loop takes 1 / 1.01 of it: 9.80296
    set formula [outlay::network::closed_gain 100e3 1e6 1e3 100]

    # The same stage solved as a network with A beta = 100
    set beta [expr {101e3 / 1101e3}]
    set elements [ideal_stage 100e3 1e6 1e3 [expr {100 / $beta}] 0.0]
    set solved [outlay::network::cabs [stage_output $elements 1.0 0.5 -0.5]]
    list [format %.5f $formula] [format %.4f $solved]
} -result {9.80296 9.8030}

# Resistor noise
test network-resistor-noise "one 250 kOhm resistor over 1 Hz to 1 kHz at 27 degC gives 2.03 uVrms" -body {
    format %.2f [expr {1e6 * [outlay::network::resistor_noise 250e3 27 1 1000]}]
} -result 2.03

test network-resistor-noise-garbled "a negative resistor or a reversed band fails" -body {
    list [expr_error {outlay::network::resistor_noise -1 27 1 1000}] \
        [expr_error {outlay::network::resistor_noise 1e3 27 1000 1}]
} -result {1 1}

# CMRR
test network-cmrr-hand "the CMRR (1 + G)/e of a gain of 10 with 1 % mismatch is 60.8 dB" -body {
    format %.1f [outlay::network::cmrr_db 10 0.01]
} -result 60.8

test network-cmrr-solved "a solved stage with 1 % mismatch in one R1 gives the hand CMRR" -body {
    # Mismatch in R1 of one half takes its gain from 10 to 9.901, so e is
    # 0.099 over the mean gain 9.950, 0.995 %, and (1 + 9.950)/e is 60.83 dB
    set elements [ideal_stage 100e3 1e6 1e-3 1e9 0.01]
    set differential [outlay::network::cabs [stage_output $elements 1e3 0.5 -0.5]]
    set common [outlay::network::cabs [stage_output $elements 1e3 1.0 1.0]]
    format %.2f [expr {20 * log10($differential / $common)}]
} -result 60.83

test network-cmrr-no-mismatch "a CMRR without mismatch has no figure" -body {
    expr_error {outlay::network::cmrr_db 10 0}
} -result 1

# Phase margin
test network-pm-two-pole "the phase margin of a two-pole loop matches the hand value" -body {
    # |T| = 1 where A0^2 = (1 + (f/p1)^2)(1 + (f/p2)^2), found by bisection;
    # the margin is 180 - atan(fc/p1) - atan(fc/p2)
    set low 1e3
    set high 1e8
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        if {1e8 > (1 + ($f / 100.0) ** 2) * (1 + ($f / 2e6) ** 2)} {
            set low $f
        } else {
            set high $f
        }
    }
    set hand [expr {180 - (atan($f / 100.0) + atan($f / 2e6)) * 180 / $pi}]
    set margin [outlay::network::phase_margin two_pole_gain 1 1e9]
    list [format %.2f $hand] [format %.2f [dict get $margin pm]] \
        [expr {abs([dict get $margin fc] / $f - 1) < 1e-3}]
} -result {65.54 65.54 1}

test network-pm-no-crossing "a loop under 1 at the start, or over 1 at the end, fails" -body {
    list [expr_error {outlay::network::phase_margin {apply {f {list 0.5 0.0}}} 1 1e9}] \
        [expr_error {outlay::network::phase_margin {apply {f {list 10.0 0.0}}} 1 1e9}]
} -result {1 1}

test network-pm-inverted "a return inverted at low frequency starts its phase at -180 degrees" -body {
    # -T of a one-pole loop: the phase starts at -180 and the margin is 90
    # degrees less than the loop's own
    set margin [outlay::network::phase_margin {apply {f {
        set value [two_pole_gain $f]
        list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]}}} 1 1e9]
    format %.2f [dict get $margin pm]
} -result -114.46

# Input impedance
test network-zin-bounds "Zin is R1 + Ron when every harmonic is held and (pi^2/8)(R1 + Ron) when none is" -body {
    set y0 [list [expr {1.0 / 251e3}] 0.0]
    set held {}
    set open {}
    for {set k 1} {$k <= 2000} {incr k} {
        lappend held $y0
        lappend open {0.0 0.0}
    }
    list [format %.1f [expr {[outlay::network::chopped_zin $y0 $held] / 1e3}]] \
        [format %.2f [expr {[outlay::network::chopped_zin $y0 $open] / 1e3}]] \
        [format %.2f [expr {$pi * $pi / 8 * 251}]]
} -result {251.0 309.66 309.66}

test network-zin-time "Zin matches the fundamental of the chopped current rebuilt in time" -body {
    # Rebuild the rectified sine's current from its harmonics, chop it back
    # and take the fundamental by summation over one period
    set y0 [list [expr {1.0 / 251e3}] 0.0]
    set harmonics {}
    for {set k 1} {$k <= 60} {incr k} {
        lappend harmonics [outlay::network::cdiv [list [expr {1.0 / 251e3}] [expr {0.3e-5 * $k}]] \
            [list [expr {1.0 + 0.1 * $k * $k}] 0.0]]
    }
    set samples 4096
    set in_phase 0.0
    set quadrature 0.0
    for {set n 0} {$n < $samples} {incr n} {
        set angle [expr {2 * $pi * ($n + 0.5) / $samples}]
        set current [expr {2.0 / $pi * [lindex $y0 0]}]
        set k 0
        foreach y $harmonics {
            incr k
            set c [expr {-4.0 / ($pi * (4.0 * $k * $k - 1))}]
            set current [expr {$current + $c * ([lindex $y 0] * cos(2 * $k * $angle)
                - [lindex $y 1] * sin(2 * $k * $angle))}]
        }
        set chopped [expr {(sin($angle) >= 0 ? 1 : -1) * $current}]
        set in_phase [expr {$in_phase + 2.0 / $samples * $chopped * sin($angle)}]
        set quadrature [expr {$quadrature + 2.0 / $samples * $chopped * cos($angle)}]
    }
    set rebuilt [expr {1.0 / hypot($in_phase, $quadrature)}]
    expr {abs([outlay::network::chopped_zin $y0 $harmonics] / $rebuilt - 1) < 1e-3}
} -result 1

test network-zin-none "a chopped node that draws no current fails" -body {
    expr_error {outlay::network::chopped_zin {0.0 0.0} {{0.0 0.0}}}
} -result 1

# Conversion gain
test network-conversion-gain "the conversion gain of a gain of 10 is 16.08 dB" -body {
    format %.2f [outlay::network::conversion_gain_db 10]
} -result 16.08

# Resistor strings
test network-ladder-units "a string solves as its units drawn one by one" -body {
    # Three strings of four units, each unit with its body capacitance split
    # between its ends, against the same network of single elements
    set lumped {}
    foreach string {0 1 2} {
        set from a
        for {set unit 0} {$unit < 4} {incr unit} {
            set to [expr {$unit == 3 ? "b" : "n${string}_$unit"}]
            lappend lumped [list g $from $to 1e-5] [list c $from 0 5e-14] [list c $to 0 5e-14]
            set from $to
        }
    }
    lappend lumped {g b 0 2e-6}
    set string [list {ladder a b 1e5 1e-13 4 3} {g b 0 2e-6}]
    set driven {a {1.0 0.0}}
    set errors {}
    foreach frequency {0 1e4 1e6 1e8} {
        lappend errors [expr {[complex_error [dict get [outlay::network::solve $string $frequency $driven] b] \
            [dict get [outlay::network::solve $lumped $frequency $driven] b]] < 1e-9}]
    }
    set errors
} -result {1 1 1 1}

test network-unknown-element "an unknown element fails" -body {
    expr_error {outlay::network::solve {{q a 0 1}} 1.0 {}}
} -result 1

# Worst point and margins
test network-worst-orders "the least margin is found in either order" -body {
    set low {"tt, res typ, cap typ, 27 degC, 1.8 V" 19.6 0.1}
    set high {"ss, res high, cap high, 125 degC, 1.62 V" 19.9 0.4}
    list [dict get [rfia::network::worst_entry [list $low $high]] where] \
        [dict get [rfia::network::worst_entry [list $high $low]] where]
} -result {{tt, res typ, cap typ, 27 degC, 1.8 V} {tt, res typ, cap typ, 27 degC, 1.8 V}}

test network-margins-past "a figure just past each limit has a negative margin" -body {
    set limits [outlay::limits::read signoff/rfia.limits.toml]
    set signs {}
    foreach {row value} {gain 19.49 gain 20.51 gain 20.0 noise 8.01 supply_current 60.1
            phase_margin 59.9 cm_phase_margin 59.9 cmrr 59.9 zin 199.9 conversion_gain 15.57
            conversion_gain 16.59 offset 1.01} {
        lappend signs [expr {[rfia::network::margin $limits $row $value] < 0 ? "under" : "met"}]
    }
    set signs
} -result {under under met under under under under under under under under under}

# Capacitors
test network-mim-corners "the MIM capacitance matches the kit's card at each cap corner" -body {
    # The card widens each side by sw_cap_mim_dw and takes sw_cap_mim_ca
    # per um2: 2.00, 2.23 and 1.78 fF/um2 with 0.15, 0.245 and 0.055 um
    lmap corner {typ high low} {
        format %.2f [expr {1e15 * [outlay::capacitor::mim 10 10 $corner]}]
    }
} -result {206.05 234.06 179.96}

test network-mim-kit "a 10 x 10 um MIM reads the model's value in ngspice at tt, hh and ll" -body {
    set folder [file join $network_scratch mim]
    file mkdir $folder
    set results {}
    foreach section {tt hh ll} corner {typ high low} {
        set deck [list "* mim capacitance" ".lib [outlay::bench::kit_lib] $section" \
            "xc a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" "va a 0 dc 0 ac 1" \
            ".control" "set num_threads=1" "ac lin 1 1e6 1e6" \
            "let farad = -imag(i(va)) / (2 * pi * 1e6)" {echo "farad = $&farad"} "quit" ".endc" ".end"]
        set handle [open [file join $folder $section.sp] w]
        puts $handle [join $deck \n]
        close $handle
        set log [with_fixture network_mim_kit {outlay::bench::run_ngspice $folder $section.sp mim}]
        if {![regexp -line {^farad = (\S+)$} $log -> value]} {
            error "mim: ngspice printed no capacitance at $section"
        }
        lappend results [expr {abs($value / [outlay::capacitor::mim 10 10 $corner] - 1) < 0.005}]
    }
    set results
} -result {1 1 1}

test network-mim-garbled "a side under 1 um, a garbled side or an unknown corner fails" -body {
    list [expr_error {outlay::capacitor::mim 0.5 10}] [expr_error {outlay::capacitor::mim x 10}] \
        [expr_error {outlay::capacitor::mim 10 10 nokit}] [outlay::capacitor::square 2e-12]
} -result {1 1 1 31.48}

# The block at tt
set tt_solution [rfia::sizing::solve_point $committed [rfia::sizing::devices $committed] $tt_point]

test network-block-second-simulation "the block's loops and gain match ngspice on the same network" -body {
    # Write the element lists as SPICE and run each drive in ngspice
    set folder [file join $network_scratch block]
    file mkdir $folder
    set cases {
        dm {ina 0 inb 0 ga 0.5 gb -0.5} {sb sa} {1e3 1e5 1e6}
        cm {ina 0 inb 0 lg 1} {0 cg} {1e3 1e5 1e6}
        none {ina 0.5 inb -0.5} {oa ob} {100 5e4}
    }
    set results {}
    foreach {break drives probe frequencies} $cases {
        set elements [rfia::network::elements $committed $tt_solution -break $break]
        set lines [list "* network $break" [string trimright [outlay::network::spice $elements]]]
        dict for {node value} $drives {
            lappend lines "v$node $node 0 dc 0 ac [expr {abs($value)}] [expr {$value < 0 ? 180 : 0}]"
        }
        lappend lines ".control" "set num_threads=1"
        foreach frequency $frequencies {
            lassign $probe plus minus
            set expression [expr {$plus eq "0" ? "-v($minus)" : "v($plus) - v($minus)"}]
            lappend lines "ac lin 1 $frequency $frequency" "let re_out = real($expression)" \
                "let im_out = imag($expression)" "echo \"out $frequency \$&re_out \$&im_out\""
        }
        lappend lines "quit" ".endc" ".end"
        set handle [open [file join $folder $break.sp] w]
        puts $handle [join $lines \n]
        close $handle
        set log [outlay::bench::run_ngspice $folder $break.sp network]
        set driven [dict create]
        dict for {node value} $drives {
            dict set driven $node [list [expr {double($value)}] 0.0]
        }
        foreach frequency $frequencies {
            if {![regexp -line "^out $frequency (\\S+) (\\S+)\$" $log -> re im]} {
                error "network: ngspice printed no output at $frequency Hz for $break"
            }
            set nodes [outlay::network::solve $elements $frequency $driven]
            lassign $probe plus minus
            set value [outlay::network::csub [dict get $nodes $plus] [dict get $nodes $minus]]
            lappend results [expr {[complex_error $value [list $re $im]] < 1e-4}]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test network-block-cmrr "the block's CMRR lies within 1 dB of (1 + G)/e with its own mismatch" -body {
    set figures [rfia::network::closed_figures $committed $tt_solution]
    set gain [expr {pow(10, [dict get $figures gain_db] / 20)}]
    set hand [outlay::network::cmrr_db $gain [dict get $figures mismatch]]
    expr {abs([dict get $figures cmrr_db] - $hand) < 1.0}
} -result 1

test network-block-zin "the block's Zin lies between 2(R1 + Ron) and 2(pi^2/8)(R1 + Ron)" -body {
    set figures [rfia::network::closed_figures $committed $tt_solution]
    set r1 [expr {[dict get $tt_solution r1_value] + [dict get $tt_solution ron]}]
    set zin [dict get $figures zin_network]
    list [expr {$zin > 2 * $r1}] [expr {$zin < 2 * $pi * $pi / 8 * $r1}]
} -result {1 1}

test network-block-chopped-cap "the chopped node's capacitance is two switch gates and half of R1's end units by hand" -body {
    # At tt, 27 degC each switch gate is 4.02 fF of channel and two
    # overlaps of (cgdo + cf) W = (2.449e-10 + 1.41e-12) F/m x 4 um = 0.985 fF.
    # Two gates of 5.99 fF and 2 x 26.2 fF / 2 of body (1.41 x 175.4 um at
    # 0.106 fF/um2) make 38.2 fF.
    set figures [rfia::network::closed_figures $committed $tt_solution]
    format %.1f [expr {[dict get $figures chopped_cap] * 1e15}]
} -result 38.2

test network-block-no-c2 "the differential margin with C2 removed reads under 60 degrees" -body {
    # C2 at the least drawn side of 1 um, 2.3 fF
    set sizes $committed
    dict set sizes c2.w 1
    dict set sizes c2.l 1
    set point [dict create process ss res low cap low temp 125 vdd 1.98]
    set solution [rfia::sizing::solve_point $sizes [rfia::sizing::devices $sizes] $point]
    expr {[dict get [rfia::network::loops $sizes $solution dm] dm_pm] < 60}
} -result 1

test network-block-noise-half "the noise with the pair at half width is higher, and the network part is unchanged" -body {
    set full [rfia::network::noise $committed $tt_solution]
    set half [rfia::network::noise $committed $tt_solution \
        [expr {[dict get $committed pair.fingers_a_unit] * [dict get $committed pair.units_a_side] / 2}]]
    list [expr {[dict get $half pair] > 1.5 * [dict get $full pair]}] \
        [expr {[dict get $half network] == [dict get $full network]}]
} -result {1 1}

test network-offset-hand "the offset's pair and network parts match the hand values at tt" -body {
    # Pair: 3 sqrt(2) 5.856 mV / sqrt(32 x 12.5 x 1) = 1.242 mV. Network: the
    # drop 0.6 V (R1 + Ron)/(R1 + Ron + R2) times the 3 sigma gain mismatch
    set parts [rfia::network::offset $committed $tt_solution]
    set r1 [expr {[dict get $tt_solution r1_value] + [dict get $tt_solution ron]}]
    set r2 [expr {10 * [dict get $tt_solution r1_value]}]
    set hand [expr {0.6 * $r1 / ($r1 + $r2) * [rfia::network::gain_mismatch $committed]}]
    list [format %.3f [expr {[dict get $parts pair] * 1e3}]] \
        [expr {abs([dict get $parts network] / $hand - 1) < 1e-3}]
} -result {1.242 1}

test network-mismatch-kit "the threshold sigma matches the spread of 200 samples in ngspice within 15 %" -body {
    # 200 samples estimate a sigma within about 5 % (one sigma)
    set results {}
    foreach {model w l current} {pfet_01v8 12.5 1 0.125u nfet_01v8 4 8 0.09u nfet_01v8 4 0.5 0.5u} {
        set spread [with_fixture network_mismatch_kit {
            outlay::mismatch::spread [file join $network_scratch mismatch_$model] $model $w $l $current 200 7
        }]
        lappend results [expr {abs($spread / [outlay::mismatch::sigma_vth $model $w $l 1] - 1) < 0.15}]
    }
    set results
} -result {1 1 1}

test network-mismatch-garbled "an unknown model, a garbled size or a finger count of zero fails" -body {
    list [expr_error {outlay::mismatch::sigma_vth nokit 4 1 1}] \
        [expr_error {outlay::mismatch::sigma_vth nfet_01v8 x 1 1}] \
        [expr_error {outlay::mismatch::sigma_vth nfet_01v8 4 1 0}]
} -result {1 1 1}

test network-passives-rz "the nulling resistor is 1/gm2 of the typical point" -body {
    set limits [outlay::limits::read signoff/rfia.limits.toml]
    lassign [rfia::network::size_passives $committed $limits [list $tt_solution] $tt_solution] sizes
    set rz [outlay::resistor::unit [dict get $sizes rz.w] [dict get $sizes rz.l]]
    expr {abs($rz * [dict get $tt_solution ops stage2 gm] - 1) < 0.005}
} -result 1

test network-progress-passives "each trial of the passives reports its setting and margin on stderr alone" -body {
    set limits [outlay::limits::read signoff/rfia.limits.toml]
    lassign [rfia::network::size_passives $committed $limits [list $tt_solution] $tt_solution] sizes
    rfia::network::r2_units $sizes
} -match regexp -result {^\d+$} -output {^$} -errorOutput [join {
    {^(size: R2 of \d+ units, gain at most [\d.]+ dB from the centre\n){3}}
    {(size: C2 at [\d.]+ x formula, differential margin [\d.]+ deg at tt, res typ, cap typ, 27 degC, 1.8 V\n){4}}
    {(size: Cc [\d.]+ pF, differential margin [\d.]+ deg at [^\n]+\n}
    {|size: Cc [\d.]+ pF, \d+ degeneration units, common-mode margin [\d.]+ deg at [^\n]+\n}
    {|size: Cc [\d.]+ pF, \d+ degeneration units, common-mode shift \d+ mV at [^\n]+\n)+$}} ""]

test network-passives-shift-infeasible "a common-mode shift that no Cc holds fails with its point" -body {
    set limits [outlay::limits::read signoff/rfia.limits.toml]
    set saved $rfia::network::shift_max
    set rfia::network::shift_max 0.001
    set message [expect_error {rfia::network::size_passives $committed $limits [list $tt_solution] $tt_solution}]
    set rfia::network::shift_max $saved
    set message
} -match glob -result "sizer: the common-mode shift (max 1 mV for 5 % of the load current) cannot be met at tt, res typ, cap typ, 27 degC, 1.8 V: no Cc up to 6.0 pF holds it*"

test network-passives-infeasible "a phase margin row that no Cc holds fails with its point" -body {
    set limits [outlay::limits::read signoff/rfia.limits.toml]
    dict set limits specs phase_margin min 95
    expect_error {rfia::network::size_passives $committed $limits [list $tt_solution] $tt_solution}
} -match glob -result "sizer: the phase margins (differential 100.0, common mode 65.0 deg) cannot be met at tt, res typ, cap typ, 27 degC, 1.8 V: no Cc up to 6.0 pF*"

test network-missing-table "the noise of a point without its noise table fails" -body {
    set folder [table_copy network_no_noise {pfet_01v8_w12.5/tt_27.noise}]
    with_tables $folder {
        expect_error {rfia::network::noise $committed $tt_solution}
    }
} -match glob -result "table: no noise table for pfet_01v8_w12.5 at corner tt and 27 C*"

test network-sizes-no-compensation "a sizes file without the compensation sizes fails" -body {
    # Drop the Cc, C2 and Rz lines from a copy of the committed sizes
    set channel [open rfia/sizes.tcl r]
    set lines [split [read $channel] \n]
    close $channel
    set path [file join $network_scratch sizes_no_compensation.tcl]
    set channel [open $path w]
    puts $channel [join [lsearch -all -inline -not -regexp $lines {^size (cc|c2|rz)\.}] \n]
    close $channel
    expect_error {outlay::sizefile::read $path}
} -match glob -result "sizes: *sizes_no_compensation.tcl has no cc.w"

test network-sizes-garbled "a garbled capacitor size fails" -body {
    set path [sizes_with cc.w 27,24 [file join $network_scratch sizes_cc_garbled.tcl]]
    expect_error {outlay::sizefile::read $path}
} -match glob -result "sizes: *sizes_cc_garbled.tcl:* gives cc.w = '27,24', which is not a finite decimal number"

# Rows
# Take every predicted row at the typical corner alone
set typical_limits [outlay::limits::read signoff/rfia.limits.toml]
set row_progress {}
foreach {row figure scale form} $rfia::network::predicted {
    dict set typical_limits specs $row corners tt
    dict set typical_limits specs $row at {temp 27 vdd 1.8}
    append row_progress "size: row $row 1/1, 1 solved\n"
}

test network-progress-rows "the row predictions report each row on stderr alone" -body {
    dict size [dict get [rfia::network::evaluate $committed $typical_limits] rows]
} -result 9 -output {} -errorOutput $row_progress

test network-unpredicted-rows "every row of the limits that the model does not predict is listed with its reason" -body {
    set limits [outlay::limits::read signoff/rfia.limits.toml]
    lmap entry [rfia::network::unpredicted_rows $limits] {lrange $entry 0 1}
} -result {{thd {max 1.0 %}} {thd_corners {max 1.0 %}} {startup {max 100 us}} {area {max 40000 um2}}}

test network-unpredicted-unknown "a row that the model neither predicts nor excuses fails" -body {
    set limits [outlay::limits::read signoff/rfia.limits.toml]
    dict set limits specs psrr {figure psrr.psrr_db min 60 unit dB}
    expect_error {rfia::network::unpredicted_rows $limits}
} -result {network: the model neither predicts the row psrr nor gives a reason}

test network-report-unpredicted "the sizing report lists thd_corners as not predicted" -body {
    set channel [open doc/sizing.rst r]
    set text [read $channel]
    close $channel
    regexp -line {^thd_corners +max 1\.0 % +the model is linear} $text
} -result 1

# Common-mode shift of the block
test network-shift-limit "a shift at the rule's 100 mV holds and one just past it fails" -body {
    list [rfia::network::shift_holds 0.1] [rfia::network::shift_holds 0.1001] \
        [expr_error {rfia::network::shift_holds NaN}] [expr_error {rfia::network::shift_holds -0.01}] \
        [expr_error {rfia::network::shift_holds x}]
} -result {1 0 1 1 1}

test network-shift-second-simulation "the model's common-mode shift matches an ngspice op of the schematic within 35 %" -body {
    # Inject the model's 5 % of the first-stage load current into both
    # first-stage outputs of the schematic at tt, 27 degC and 1.8 V, once
    # each way, and take half the move of the output common mode
    set share 0.05
    set model [rfia::network::cm_shift $committed $tt_solution $share]
    set current [expr {$share * [dict get $tt_solution ops load1 id]}]
    set folder [file join $network_scratch shift]
    file mkdir $folder
    set lines [list "common-mode shift" {*}[outlay::study::header "tt temp=27 vdd=1.8" tt typ typ 27 1.8] \
        [block_text] \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" "vdd vdd 0 1.8" "vocm vocm 0 0.9" \
        "vinp inp 0 0.3" "vinn inn 0 0.3" "vchop chop 0 1.8" "vchopb chopb 0 0" \
        "ip 0 xdut.dp 0" "in 0 xdut.dn 0" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3" \
        ".control" "set num_threads=1"]
    foreach sign {1 -1} name {up down} {
        set value [expr {$sign * $current}]
        lappend lines "alter ip dc = $value" "alter in dc = $value" "op" \
            "let cm = (v(outp) + v(outn)) / 2" "echo \"shift $name \$&cm\""
    }
    lappend lines "quit" ".endc" ".end"
    set channel [open $folder/shift.sp w]
    puts $channel [join $lines \n]
    close $channel
    set log [outlay::bench::run_ngspice $folder shift.sp network]
    if {![regexp -line {^shift up (\S+)$} $log -> up] || ![regexp -line {^shift down (\S+)$} $log -> down]} {
        error "network: ngspice printed no common mode in $folder"
    }
    set measured [expr {abs($up - $down) / 2}]
    set ratio [expr {$model / $measured}]
    list [expr {$ratio > 0.65 && $ratio < 1.35}] [format "model %.1f mV, ngspice %.1f mV" \
        [expr {1e3 * $model}] [expr {1e3 * $measured}]]
} -match glob -result {1 *}
