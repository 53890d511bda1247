# Sizer tests

source rfia/sizing.tcl

set sizer_scratch [file join $scratch sizer]
file mkdir $sizer_scratch
set committed [outlay::sizefile::read rfia/sizes.tcl]
set typical [dict create process tt res typ cap typ temp 27 vdd 1.8]
set limits [outlay::limits::read signoff/rfia.limits.toml]

# Common-source stage
test sizer-cs-stage "a common-source stage's width from gm/ID matches the table rows by hand" -body {
    # nfet at a grid length, drain voltage and body voltage, so only the
    # gate axis is interpolated: find the two stored rows around gm/ID 15
    # and interpolate ID/W geometrically between them
    set handle [outlay::table::load nfet_01v8_w4 tt 27]
    set vgs_axis [dict get [outlay::table::field $handle axes] vgs]
    set rows {}
    foreach vgs $vgs_axis {
        lappend rows [outlay::table::row $handle {1 0 0.9} $vgs]
    }
    for {set index [expr {[llength $rows] - 2}]} {$index >= 0} {incr index -1} {
        set high [lindex $rows $index]
        set low [lindex $rows [expr {$index + 1}]]
        if {[dict get $high gm_id] >= 15 && [dict get $low gm_id] <= 15} {
            break
        }
    }
    set fraction [expr {([dict get $high gm_id] - 15.0) / ([dict get $high gm_id] - [dict get $low gm_id])}]
    set id_w [expr {exp(log([dict get $high id_w]) + $fraction
        * (log([dict get $low id_w]) - log([dict get $high id_w])))}]
    set hand_width [expr {10e-6 / $id_w}]
    set fingers [rfia::sizing::fingers_for nfet_01v8_w4 tt 27 1 15 10e-6 0.9 0]
    set point [outlay::table::lookup $handle -l 1 -vsb 0 -vds 0.9 -gm_id 15]
    list [format %.4f [expr {[dict get $point id_w] / $id_w}]] \
        [expr {$fingers == round($hand_width / 4)}] [expr {$fingers > 1}]
} -result {1.0000 1 1}

# Worst pick
test sizer-worst-orders "the worst record is found in either order, and a tie keeps the first" -body {
    set a [dict create value 1.5 where a]
    set b [dict create value 2.5 where b]
    set c [dict create value 2.5 where c]
    list [dict get [outlay::sizer::worst [list $a $b] value max] where] \
        [dict get [outlay::sizer::worst [list $b $a] value max] where] \
        [dict get [outlay::sizer::worst [list $a $b] value min] where] \
        [dict get [outlay::sizer::worst [list $b $a] value min] where] \
        [dict get [outlay::sizer::worst [list $b $c] value max] where]
} -result {b b a a b}

test sizer-worst-garbled "a worst pick over a garbled, missing or empty value fails" -body {
    list [expect_error {outlay::sizer::worst {{value x where a}} value max}] \
        [expect_error {outlay::sizer::worst {{where a}} value max}] \
        [expect_error {outlay::sizer::worst {} value max}] \
        [expect_error {outlay::sizer::worst {{value 1}} value most}]
} -result {{sizer: value 'x' is not a number} {sizer: a record has no value}\
    {sizer: no records to pick the worst value from} {sizer: worst takes max or min, not most}}

test sizer-root "the root search finds a root on both scales and refuses a bracket without one" -body {
    list [format %.6f [outlay::sizer::root {apply {x {expr {$x * $x - 2}}}} 0 3]] \
        [format %.6f [outlay::sizer::root {apply {x {expr {log($x) - 1}}}} 1 100 log 1e-9]] \
        [string match "sizer: no root between*" \
            [expect_error {outlay::sizer::root {apply {x {expr {$x * $x + 1}}}} 0 3}]]
} -result {1.414214 2.718282 1}

# Bias core at 125 degC with the card's coefficient
test sizer-bias-hot "the bias current at tt, 125 degC takes the card's resistor coefficient" -body {
    set point [dict create name tt process tt res typ temp 125 vdd 1.8]
    set sizes $committed
    set w [dict get $sizes bias.r_w]
    set l [dict get $sizes bias.r_l]

    # Resistor by hand: 2000 ohm/sq body over the effective width, the
    # heads, and the card's tc1 = -1.47e-3 - 5e-7 * 2000 and tc2 = 2.7e-6
    # of the body and -4.3e-4, -1.3e-5 of the heads, from 25 degC
    set weff [expr {$w - 0.056}]
    set body [expr {2000.0 * ($l - 0.0592) / $weff * (1 - 2.47e-3 * 100 + 2.7e-6 * 1e4)}]
    set heads [expr {2 * 188.2 / ($weff + 1.41) * (1 - 4.3e-4 * 100 - 1.3e-5 * 1e4)}]
    set hand [expr {$body + $heads}]
    set resistance [dict get [rfia::sizing::resistances $sizes $point] bias]

    # The core: the NMOS diode's VGS less the wide device's VGS equals I R
    set devices [rfia::sizing::devices $sizes]
    set core [rfia::sizing::bias_core $devices $resistance $point]
    set ib [dict get $core ib]
    set wide [dict get $core bias_nk]
    set difference [expr {[dict get $core vbn] - [dict get $wide vgs] - $ib * $resistance}]

    # Weak inversion: I = n Ut ln(4) / R with n near 1.3
    set estimate [expr {1.3 * [outlay::sizer::thermal_voltage 125] * log(4) / $resistance}]
    list [expr {abs($resistance / $hand - 1) < 1e-3}] [expr {abs($difference) < 1e-3}] \
        [expr {abs($ib / $estimate - 1) < 0.25}] [expr {abs([dict get $wide id] / $ib - 1) < 1e-3}]
} -result {1 1 1 1}

# Damaged tables
test sizer-missing-table "a missing corner and temperature fails" -body {
    set folder [table_copy missing {nfet_01v8_w4/ss_125.tbl}]
    with_tables $folder {
        expect_error {rfia::sizing::solve_point $committed [rfia::sizing::devices $committed] \
            [dict create process ss res high cap high temp 125 vdd 1.62]}
    }
} -match glob -result "table: no device table for nfet_01v8_w4 at corner ss and 125 C*"

test sizer-garbled-table "a garbled table fails" -body {
    set folder [table_copy garbled {nfet_01v8_w4/tt_27.tbl}]
    set source [file join [outlay::table::folder] nfet_01v8_w4 tt_27.tbl]
    set channel [open $source rb]
    set bytes [read $channel]
    close $channel
    set channel [open [file join $folder nfet_01v8_w4 tt_27.tbl] wb]
    puts -nonewline $channel [string map {"block l=1 vsb=0 vds=0.9\n0 " "block l=1 vsb=0 vds=0.9\n0.0 "} $bytes]
    close $channel
    with_tables $folder {
        expect_error {rfia::sizing::solve_point $committed [rfia::sizing::devices $committed] $typical}
    }
} -match glob -result "table: * is garbled*"

# Helper processes
test sizer-helpers-same "points and loop margins found on a helper are those found here, in order" -body {
    set points [lrange [lsearch -all -inline -regexp [rfia::sizing::points $limits] {temp 27 }] 0 3]
    set alone [rfia::sizing::solve_all $committed $points]
    set margin [rfia::network::worst_margin $committed $alone dm]
    rfia::sizing::start_helpers 1
    set shared [rfia::sizing::solve_all $committed $points]
    set shared_margin [rfia::network::worst_margin $committed $shared dm]
    rfia::sizing::stop_helpers
    list [expr {$shared eq $alone}] [expr {$shared_margin eq $margin}] \
        [llength [lsort -unique [lmap point $points {rfia::sizing::point_place $point}]]]
} -result {1 1 2} -errorOutput {^(size: bias \d/4\n)+$} -match regexp

test sizer-helpers-errors "a call that fails on a helper gives its message and error code in its place" -body {
    rfia::sizing::start_helpers 1
    set outcomes [rfia::sizing::share {{expr {1 + 1}} {error refused} {outlay::sizer::infeasible supply here "too much"}} {1 0 1}]
    rfia::sizing::stop_helpers
    set outcomes
} -result {{0 2 {}} {1 refused NONE} {1 {sizer: supply cannot be met at here: too much} {OUTLAY INFEASIBLE}}}

test sizer-helpers-tables "a helper reads the tables from the folder set when the calls are sent" -body {
    set folder [table_copy helper_garbled {nfet_01v8_w4/tt_27.tbl}]
    set source [file join [outlay::table::folder] nfet_01v8_w4 tt_27.tbl]
    set channel [open $source rb]
    set bytes [read $channel]
    close $channel
    set channel [open [file join $folder nfet_01v8_w4 tt_27.tbl] wb]
    puts -nonewline $channel [string map {"block l=1 vsb=0 vds=0.9\n0 " "block l=1 vsb=0 vds=0.9\n0.0 "} $bytes]
    close $channel
    rfia::sizing::start_helpers 1
    set call [list rfia::sizing::solve_point $committed [rfia::sizing::devices $committed] $typical]
    set garbled [with_tables $folder {rfia::sizing::share [list $call] 1}]
    set kept [rfia::sizing::share [list $call] 1]
    rfia::sizing::stop_helpers
    list [lindex $garbled 0 0] [string match "table: * is garbled*" [lindex $garbled 0 1]] \
        [lindex $kept 0 0] [expr {[lindex $kept 0 1] eq [rfia::sizing::solve_point $committed \
        [rfia::sizing::devices $committed] $typical]}]
} -result {1 1 0 1}

test sizer-helper-ended "a helper that has gone fails the call" -body {
    rfia::sizing::start_helpers 1
    set channel [lindex $rfia::sizing::helpers 0]
    rfia::sizing::send $channel garbled
    set message [expect_error {rfia::sizing::share {{expr 1}} {1}}]
    rfia::sizing::stop_helpers
    set message
} -result {sizer: a helper process ended}

# Infeasible target
test sizer-infeasible-supply "a supply row of 5 uA fails with its corner and leaves the sizes alone" -body {
    set out [file join $sizer_scratch sizes_kept.tcl]
    file copy -force rfia/sizes.tcl $out
    set before [file mtime $out]
    puts "sizer-infeasible-supply: sizing against a 5 uA supply row"
    set code [catch {exec [info nameofexecutable] bin/outlay size \
        -limits tests/cases/limits_supply_5ua.toml -out $out 2>@1} output]
    list $code [regexp {supply_current \(max 5 uA\) cannot be met at \w+, res \w+, cap \w+, -?\d+ degC, [\d.]+ V:} \
        $output] \
        [exec cmp rfia/sizes.tcl $out] [expr {[file mtime $out] == $before}] \
        [file exists $out.new]
} -result {1 1 {} 1 0}

# Sizes file
test sizer-sizes-text "the committed sizes file is exactly what the writer gives" -body {
    set channel [open rfia/sizes.tcl r]
    set text [read $channel]
    close $channel
    expr {[rfia::sizing::sizes_text $committed "make size"] eq $text}
} -result 1

test sizer-sizes-extra "a size the writer does not place fails" -body {
    expect_error {rfia::sizing::sizes_text [dict merge $committed {spare.l 1}] "make size"}
} -result {sizer: the sizes file would leave out spare.l}

test sizer-devices "every sized device reads from the committed sizes" -body {
    set devices [rfia::sizing::devices $committed]
    list [dict size $devices] [dict get $devices pair fingers] [dict get $devices load1 set]
} -result [list 16 [expr {[dict get $committed pair.fingers_a_unit] * [dict get $committed pair.units_a_side]}] \
    nfet_01v8_w4]

test sizer-pair-rows "the pair takes the fewest rows with at most six even columns" -body {
    list [rfia::sizing::pair_rows 6] [rfia::sizing::pair_rows 12] [rfia::sizing::pair_rows 16] \
        [expect_error {rfia::sizing::pair_rows 3}]
} -result {2 4 8 {sizer: 3 units a side fit no even count of rows and columns}}

# Figures against a hand calculation or a second simulation
test sizer-network-noise "the gain network's noise matches 4kTR by hand" -body {
    # One 250 kOhm unit a half in R1 and a very long R2: both halves give
    # sqrt(2 * 4 k T R * 999 Hz) = sqrt(2) * 2.03 uVrms at 27 degC
    set sizes $committed
    dict set sizes res.l [outlay::resistor::length [dict get $sizes res.w] 250e3 -tc ngspice]
    dict set sizes res.r1_series 1
    dict set sizes res.r1_parallel 1
    rfia::network::set_r2_units sizes 1000000
    set noise [expr {sqrt([rfia::sizing::network_noise $sizes $typical]) * 1e6}]
    format %.2f [expr {$noise / sqrt(2)}]
} -result 2.03

test sizer-switch-ron "the switch on-resistance matches 1/gds of a direct .op" -body {
    set solution [rfia::sizing::solve_point $committed [rfia::sizing::devices $committed] $typical]
    set fingers [dict get $committed switch.fingers]
    # Gate at 1.8 V, channel at the 0.3 V input common mode, 0.1 V across
    set gds {@m.x1.msky130_fd_pr__nfet_01v8[gds]}
    set op [with_fixture sizer_switch_ron {
        direct_op switch tt 27 [list "vg g 0 1.8" "vd d 0 0.4" "vs s 0 0.3" "vb b 0 0" \
            "x1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=$fingers"] [list $gds]
    }]
    set direct [expr {1.0 / [dict get $op $gds]}]
    format %.1f [expr {100 * ([dict get $solution ron] / $direct - 1)}]
} -match regexp -result {^-?[0-4]\.\d$}

test sizer-write-refused "a written file that its check refuses leaves the old file" -body {
    set path [file join $sizer_scratch written.tcl]
    set channel [open $path w]
    puts $channel "old"
    close $channel
    set message [expect_error {outlay::sizer::write_file $path "size pair.l\n" outlay::sizefile::read}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [string match "sizes: *written.tcl.new:1 is garbled*" $message] $text [file exists $path.new]
} -result {1 {old
} 0}

test sizer-options "odd or unknown options fail with the usage" -body {
    list [rfia::sizing::options {-a 1 -b 2} {-b 3} "x ?-a A? ?-b B?"] \
        [expect_error {rfia::sizing::options {-a 1} {-a} "x ?-a A?"}] \
        [expect_error {rfia::sizing::options {-a 1} {-c 2} "x ?-a A?"}]
} -result {{-a 1 -b 3} {usage: x ?-a A?} {usage: x ?-a A?}}

# Point names
test sizer-point-names "every point is named by its parts, names no corner it is not at, and no two share a name" -body {
    # A corner name that is also the point's process names the process
    set wrong {}
    set names {}
    foreach point [rfia::sizing::points $limits] {
        set where [rfia::sizing::describe $point]
        lappend names $where
        if {![regexp {^(\w+), res (\w+), cap (\w+), (-?[\d.]+) degC, ([\d.]+) V$} $where -> \
                process res cap temp vdd]
                || [list $process $res $cap $temp $vdd] ne [lmap key {process res cap temp vdd} {
                    dict get $point $key}]} {
            lappend wrong "'$where' is not process, res, cap, temperature and supply"
        }
        set words [regexp -all -inline {\w+} $where]
        foreach corner [dict get $limits corners] {
            set name [dict get $corner name]
            if {$name ni $words || ($name eq [dict get $point process] && [lindex $words 0] eq $name)} {
                continue
            }
            if {[dict get $corner temp] != [dict get $point temp] || [dict get $corner vdd] != [dict get $point vdd]} {
                lappend wrong "'$where' names $name"
            }
        }
    }
    list [llength $names] [llength [lsort -unique $names]] $wrong
} -result {42 42 {}}

test sizer-point-names-typical "the typical point is named like every other" -body {
    rfia::sizing::describe $rfia::sizing::typical_point
} -result {tt, res typ, cap typ, 27 degC, 1.8 V}

test sizer-point-names-missing "a point without its capacitor corner has no name" -body {
    expect_error {rfia::sizing::describe {process tt res typ temp 27 vdd 1.8}}
} -result {sizer: a point has no cap}

test sizer-point-names-reports "the sizing report and log name no corner of the limits but tt" -body {
    # tt is also the process of the typical corner
    set found {}
    foreach path {doc/sizing.rst doc/runs/size.txt} {
        set channel [open $path r]
        set words [regexp -all -inline {\w+} [read $channel]]
        close $channel
        foreach corner [dict get $limits corners] {
            set name [dict get $corner name]
            if {$name ne [dict get $corner process] && $name in $words} {
                lappend found "$path: $name"
            }
        }
    }
    set found
} -result {}

# Points of each row
proc row_names {limits row} {
    lmap point [rfia::sizing::row_points $limits $row] {rfia::sizing::describe $point}
}

test sizer-row-points-corners "a row that names every corner takes each at its own temperature and supply" -body {
    row_names $limits cmrr
} -result {{tt, res typ, cap typ, 27 degC, 1.8 V} {ss, res high, cap high, 125 degC, 1.62 V}\
    {ss, res low, cap low, -40 degC, 1.62 V} {ff, res low, cap low, -40 degC, 1.98 V}\
    {ff, res high, cap high, 125 degC, 1.62 V} {sf, res typ, cap typ, -40 degC, 1.62 V}\
    {fs, res typ, cap typ, -40 degC, 1.62 V}}

test sizer-row-points-samples "a row of samples without corners takes the typical corner alone" -body {
    list [row_names $limits offset] [row_names $limits thd] [llength [row_names $limits thd_corners]]
} -result {{{tt, res typ, cap typ, 27 degC, 1.8 V}} {{tt, res typ, cap typ, 27 degC, 1.8 V}} 42}

test sizer-row-points-typical "the typical corner is found in any place, and the first corner stands in without one" -body {
    set corners [dict get $limits corners]
    set last [dict replace $limits corners [list {*}[lrange $corners 1 end] [lindex $corners 0]]]
    set none [dict replace $limits corners [lrange $corners 1 end]]
    list [row_names $last offset] [row_names $none offset]
} -result {{{tt, res typ, cap typ, 27 degC, 1.8 V}} {{ss, res high, cap high, 125 degC, 1.62 V}}}

test sizer-row-points-named "a row's corners in its own order, at its at table" -body {
    set changed $limits
    dict set changed specs gain corners {ff_cold tt}
    dict set changed specs gain at {temp {27} vdd {1.62}}
    row_names $changed gain
} -result {{ff, res low, cap low, 27 degC, 1.62 V} {tt, res typ, cap typ, 27 degC, 1.62 V}}

test sizer-row-points-once "two corners at the same point give it once" -body {
    set changed $limits
    dict lappend changed corners {name tt_again process tt res typ cap typ vdd 1.8 temp 27}
    list [llength [rfia::sizing::points $changed]] [llength [row_names $changed cmrr]] \
        [llength [row_names $changed zin]]
} -result {42 7 7}

test sizer-row-points-missing "a missing row, or a supply row without temperatures and supplies, fails" -body {
    set changed $limits
    dict unset changed specs supply_current at
    list [expect_error {rfia::sizing::row_points $limits psrr}] \
        [expect_error {rfia::sizing::points $changed}]
} -result {{sizer: the limits have no row psrr}\
    {sizer: the supply_current row names no temperatures and supplies}}

# Progress
test sizer-progress-bias "the bias solve reports each corner's points on stderr alone" -body {
    set points [lsearch -all -inline -regexp [rfia::sizing::points $limits] {temp 27 }]
    set points [lrange $points 0 3]
    llength [rfia::sizing::solve_all $committed $points "test"]
} -match regexp -result {^4$} -output {^$} \
    -errorOutput {^size: bias 2/4, test\nsize: bias 4/4, test\n$}

test sizer-progress-proof "the proof reports each point as it is predicted, or its prediction fails" -body {
    set points [rfia::sizing::proof_points $committed {tt nokit} 27]
    list [llength $points] [dict exists [lindex [dict get [lindex $points 1] devices] 0] failed]
} -match regexp -result {^2 1$} \
    -output {^proof: predicted 1/2, tt, res typ, cap typ, 27 degC, 1.62 V\nproof: prediction failed 2/2, nokit, res typ, cap typ, 27 degC, 1.62 V\n$}

test sizer-proof-workers "proof points predicted on two workers are those predicted here, printed in order" -body {
    set here [rfia::sizing::proof_points $committed {tt nokit} 27]
    set folder [file join $sizer_scratch proof_workers]
    set workers [rfia::sizing::proof_points $committed {tt nokit} 27 2 $folder]
    list [expr {$workers eq $here}] [lsort [glob -tails -directory $folder predict_*]]
} -result {1 {predict_nokit_27 predict_tt_27}} -match exact \
    -output "[string repeat "proof: predicted 1/2, tt, res typ, cap typ, 27 degC, 1.62 V\nproof: prediction failed 2/2, nokit, res typ, cap typ, 27 degC, 1.62 V\n" 2]"

test sizer-load-shift-model "model tasks of the load-shift check give the designs found here; a failed or garbled task fails its points" -body {
    source rfia/benches/load_shift.tcl
    set folder [file join $sizer_scratch load_shift_model]
    file delete -force $folder
    set corner [outlay::limits::corner $limits tt]
    set tasks [rfia::load_shift::model_tasks $folder $committed [list $corner] {27} {1.62}]
    set results [outlay::study::run_all "sizer test" 1 $tasks]
    set found [rfia::load_shift::model_results $tasks $results]
    set here [rfia::load_shift::design_entry $committed [rfia::sizing::devices $committed] $corner 27 1.62]
    set name [dict get [lindex $tasks 0] name]
    set failed [rfia::load_shift::model_results $tasks [dict create $name {1 "no tclsh"}]]
    outlay::study::write [file join [dict get [lindex $tasks 0] folder] design.txt] "garbled\n"
    set garbled [rfia::load_shift::model_results $tasks $results]
    list [llength $tasks] [expr {[dict get $found {tt 27 1.62}] eq $here}] [lindex $here 0] \
        [lindex [dict get $failed {tt 27 1.62}] 0] \
        [string match "the model task failed in * (exit code 1): no tclsh" [lindex [dict get $failed {tt 27 1.62}] 1]] \
        [string match "the model task failed in * (design.txt is garbled)*" [lindex [dict get $garbled {tt 27 1.62}] 1]]
} -result {1 1 ok error 1 1}

test sizer-whole-ratio "a finger count that the ratio divides is taken and one with a remainder fails" -body {
    list [rfia::sizing::whole_ratio 44 2 "the diode"] [expect_error {rfia::sizing::whole_ratio 45 2 "the diode"}]
} -result {22 {sizer: the diode would take 45 / 2 fingers, not a whole count}}
