# Device table tests

source outlay/sweep.tcl
source outlay/table.tcl

# Scratch folder and sizes of tests/all.tcl, made here when run alone
if {![info exists scratch]} {
    set scratch [makeDirectory scratch]
}
if {![info exists sizes]} {
    set sizes [outlay::sizefile::read rfia/sizes.tcl]
}
set table_scratch [file join $scratch tables]
file mkdir $table_scratch
set pfet [outlay::table::load pfet_01v8_w12.5 tt 27]
set nfet [outlay::table::load nfet_01v8_w4 tt 27]
set pfet_noise [outlay::table::load pfet_01v8_w12.5 tt 27 noise]

# Return the relative difference of two numbers in percent
proc percent {value reference} {
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# Copy a table set's tt 27 table into a scratch folder, passing its text
# through a command prefix that damages it
proc damaged_table {name command} {
    global table_scratch
    set folder [file join $table_scratch $name pfet_01v8_w12.5]
    file mkdir $folder
    set source [file join [outlay::table::folder] pfet_01v8_w12.5 tt_27.tbl]
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder tt_27.tbl] w]
    puts -nonewline $handle [{*}$command $text]
    close $handle
    return [file join $folder tt_27.tbl]
}

# Grid points
test table-grid-row "a lookup on a grid point returns the stored row" -body {
    set stored [outlay::table::row $pfet {1 0 0.9} 0.8]
    set found [outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -vgs 0.8]
    set differences {}
    foreach column {id_w gm_id gds_id gmb_id cgg_w cgs_w cgd_w vth} {
        if {[dict get $found $column] != [dict get $stored $column]} {
            lappend differences $column
        }
    }
    set differences
} -result {}

test table-grid-gm-id "a lookup by a stored gm/ID returns that row's gate voltage" -body {
    set stored [outlay::table::row $nfet {2 0.3 1.2} 0.75]
    set found [outlay::table::lookup $nfet -l 2 -vsb 0.3 -vds 1.2 -gm_id [dict get $stored gm_id]]
    list [format %.6f [dict get $found vgs]] [expr {abs([percent [dict get $found id_w] [dict get $stored id_w]]) < 1e-6}]
} -result {0.750000 1}

test table-id-w-inverse "a lookup by ID/W inverts a lookup by gm/ID along one sweep" -body {
    set forward [outlay::table::lookup $pfet -l 1.4 -vsb 0.6 -vds 0.9 -gm_id 13.7]
    set back [outlay::table::lookup $pfet -l 1.4 -vsb 0.6 -vds 0.9 -id_w [dict get $forward id_w]]
    format %.6f [dict get $back gm_id]
} -result 13.700000

test table-id-w-inverse-between "the two lookups agree within 0.5 % between grid points" -body {
    set forward [outlay::table::lookup $pfet -l 1.2 -vsb 0.3 -vds 0.77 -gm_id 13.7]
    set back [outlay::table::lookup $pfet -l 1.2 -vsb 0.3 -vds 0.77 -id_w [dict get $forward id_w]]
    expr {abs([percent [dict get $back gm_id] 13.7]) < 0.5}
} -result 1

# Interpolated points against a direct .op, with the thermal noise hand check
set pfet_point [outlay::table::lookup $pfet -l 1.2 -vsb 0.2 -vds 0.925 -gm_id 12.3]
set nfet_point [outlay::table::lookup $nfet -l 2.4 -vsb 0.45 -vds 0.675 -gm_id 9.1]
set pfet_vgs [dict get $pfet_point vgs]
set nfet_vgs [dict get $nfet_point vgs]
set op_lines [list \
    "vgp gp 0 [expr {-$pfet_vgs}]" "vdp dp 0 -0.925" "vbp bp 0 0.2" \
    "xp dp gp 0 bp sky130_fd_pr__pfet_01v8 w=12.5 l=1.2" \
    "vgn gn 0 $nfet_vgs" "vdn dn 0 0.675" "vbn bn 0 -0.45" \
    "xn dn gn 0 bn sky130_fd_pr__nfet_01v8 w=4 l=2.4" \
    "vgq gq 0 -0.9 ac 1" "vdq dq 0 -0.9" "hq oq 0 vdq 1" \
    "xq dq gq 0 0 sky130_fd_pr__pfet_01v8 w=12.5 l=4"]
set op_saves {}
foreach {device model} {xp pfet_01v8 xn nfet_01v8 xq pfet_01v8} {
    foreach quantity {id gm gds gmbs cgg cgso cgdo cgbo vdsat} {
        lappend op_saves "@m.$device.msky130_fd_pr__$model\[$quantity\]"
    }
}
set op_noise {"noise v(oq) vgq dec 3 1 1k" "setplot noise1"
    "print inoise_spectrum[0]" "print inoise_spectrum[9]"}
set op_saves [concat $op_saves {inoise_spectrum[0] inoise_spectrum[9]}]
set op [with_fixture table_direct_op {direct_op interpolated tt 27 $op_lines $op_saves $op_noise}]
proc op_value {device model quantity} {
    global op
    return [dict get $op "@m.$device.msky130_fd_pr__$model\[$quantity\]"]
}

# Return the errors in % of ID/W, gm/ID and cgg/W of a point against the op;
# the op's cgg is the intrinsic part, so its overlap capacitances are added
proc point_errors {point device model width} {
    set id [expr {abs([op_value $device $model id])}]
    set cgg 0.0
    foreach part {cgg cgso cgdo cgbo} {
        set cgg [expr {$cgg + [op_value $device $model $part]}]
    }
    set errors [list \
        [percent [dict get $point id_w] [expr {$id / $width}]] \
        [percent [dict get $point gm_id] [expr {[op_value $device $model gm] / $id}]] \
        [percent [dict get $point cgg_w] [expr {$cgg / $width}]]]
    puts "    errors [lmap error $errors {format %.3f%% $error}]"
    return $errors
}

test table-interpolated-pfet "an interpolated pfet point is within 1 % of a direct .op" -body {
    lmap error [point_errors $pfet_point xp pfet_01v8 12.5] {expr {abs($error) < 1.0}}
} -result {1 1 1}

test table-interpolated-nfet "an interpolated nfet point is within 1 % of a direct .op" -body {
    lmap error [point_errors $nfet_point xn nfet_01v8 4.0] {expr {abs($error) < 1.0}}
} -result {1 1 1}

# The card's tnoiMod = 1 channel noise is
# 4kT ((beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs + gds)^2) Vdseff / Id,
# with beta = rnoia = 0.69 and theta = rnoib = 0.34 for pfet_01v8. The
# velocity-saturation terms of beta and theta are below 0.1 % at L = 4 um.
test table-noise-thermal "the thermal noise row is the card's 4kT gamma gm within 3 %" -body {
    set gm [op_value xq pfet_01v8 gm]
    set gmb [op_value xq pfet_01v8 gmbs]
    set gds [op_value xq pfet_01v8 gds]
    set id [expr {abs([op_value xq pfet_01v8 id])}]
    set vdsat [expr {abs([op_value xq pfet_01v8 vdsat])}]
    set first [expr {$vdsat - 0.9 - 0.01}]
    set vdseff [expr {$vdsat - 0.5 * ($first + sqrt($first * $first + 4 * 0.01 * $vdsat))}]
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set channel [expr {$kt4 * (pow(0.69 * ($gm + $gmb) + $gds, 2)
        - pow(0.34, 2) * pow($gm + $gmb + $gds, 2)) * $vdseff / $id}]
    set gamma [expr {$channel / ($kt4 * $gm)}]
    set hand [expr {$channel / ($gm * $gm) * 12.5}]
    set row [outlay::table::lookup $pfet_noise -l 4 -vsb 0 -vgs 0.9]
    puts "    gamma $gamma, hand [format %.4g $hand], table [format %.4g [dict get $row thermal_w]] V^2 um/Hz"
    expr {abs([percent [dict get $row thermal_w] $hand]) < 3.0}
} -result 1

test table-noise-direct "the noise row gives a direct .noise at 1 Hz and 1 kHz within 2 %" -body {
    set row [outlay::table::lookup $pfet_noise -l 4 -vsb 0 -vgs 0.9]
    set results {}
    foreach frequency {1 1000} index {0 9} {
        set density [expr {([dict get $row thermal_w] + [dict get $row flicker_w]
            / pow($frequency, [dict get $row exponent])) / 12.5}]
        set direct [expr {pow([dict get $op "inoise_spectrum\[$index\]"], 2)}]
        puts "    $frequency Hz: table [format %.4g $density], direct [format %.4g $direct] V^2/Hz"
        lappend results [expr {abs([percent $density $direct]) < 2.0}]
    }
    set results
} -result {1 1}

test table-noise-integral "the gate noise integral is the hand value" -body {
    set point [dict create thermal_w 1e-16 flicker_w 1e-10 exponent 1.0]
    set unity [outlay::table::gate_noise $point 10 1 1000]
    dict set point exponent 0.84
    set sloped [outlay::table::gate_noise $point 10 1 1000]
    list [format %.5g $unity] [format %.5g $sloped]
} -result [list [format %.5g [expr {1e-17 * 999 + 1e-11 * log(1000)}]] \
    [format %.5g [expr {1e-17 * 999 + 1e-11 * (pow(1000, 0.16) - 1) / 0.16}]]]

# Third point of the parabola, the nearer neighbour on either side
test table-bracket-nearer "the third point is the nearer neighbour, on either side" -body {
    lmap value {0.35 0.55 0.1 0.8} {
        lmap pair [outlay::table::bracket $pfet vsb $value] {lindex $pair 0}
    }
} -result {{1 2 0} {1 2 3} {0 1 2} {2 3 1}}

test table-bracket-length-bin "along L the three points stay inside the kit's L bin" -body {
    set edges [outlay::table::field $pfet bin_l]
    lmap value {0.3 0.45 0.6 0.17} {
        lmap pair [outlay::table::bracket $pfet l $value log $edges] {
            lindex [dict get [outlay::table::field $pfet axes] l] [lindex $pair 0]
        }
    }
} -result {{0.25 0.35 0.5} {0.35 0.5 0.25} {0.5 0.7 1} {0.165 0.18 0.15}}

test table-bracket-two-points "a bin with two grid points gives a straight line in log L" -body {
    lmap pair [outlay::table::bracket $pfet l 0.3 log {0.25 0.35}] {
        format %.6f [lindex $pair 1]
    }
} -result [list [format %.6f [expr {log(0.35 / 0.3) / log(0.35 / 0.25)}]] \
    [format %.6f [expr {log(0.3 / 0.25) / log(0.35 / 0.25)}]]]

test table-short-length "an L between grid points below 0.25 um fails, a grid L there is taken" -body {
    list [expect_error {outlay::table::lookup $nfet -l 0.19 -vsb 0 -vds 0.9 -gm_id 10}] \
        [dict exists [outlay::table::lookup $nfet -l 0.21 -vsb 0 -vds 0.9 -gm_id 10] id_w] \
        [dict exists [outlay::table::lookup $nfet -l 0.26 -vsb 0 -vds 0.9 -gm_id 10] id_w]
} -match glob -result "{table: l 0.19 lies between grid points below 0.25 um*take one of 0.15, 0.165, 0.18, 0.21, 0.25 um} 1 1"

test table-odd-options "an option without a value fails" -body {
    expect_error {outlay::table::lookup $pfet -l 1 -vsb 0 -vds}
} -match glob -result "table: options come in pairs*"

test table-bracket-parabola "the weights reproduce a parabola and sum to one" -body {
    set pairs [outlay::table::bracket $pfet vsb 0.41]
    set sum 0.0
    set square 0.0
    foreach pair $pairs {
        lassign $pair index weight
        set node [lindex {0 0.3 0.6 0.9} $index]
        set sum [expr {$sum + $weight}]
        set square [expr {$square + $weight * $node * $node}]
    }
    list [format %.9f $sum] [format %.9f $square]
} -result [list 1.000000000 [format %.9f [expr {0.41 * 0.41}]]]

# Axis ends
foreach {axis low high} {l 0.1499 8.001 vsb -0.0001 0.9001 vds 0.0999 1.8001} {
    foreach value [list $low $high] {
        test table-past-$axis-$value "a query at $axis $value fails" -body {
            set query [dict create -l 1 -vsb 0 -vds 0.9 -gm_id 10]
            dict set query -$axis $value
            expect_error {outlay::table::lookup $pfet {*}$query}
        } -match glob -result "table: $axis $value is outside the table*"
    }
}

test table-past-vgs "a gate voltage past either end fails" -body {
    list [expect_error {outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -vgs -0.0001}] \
        [expect_error {outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -vgs 1.8001}]
} -match glob -result "{table: vgs -0.0001 is outside*} {table: vgs 1.8001 is outside*}"

test table-past-gm-id "a gm/ID just past the peak or the strong end fails" -body {
    set block [outlay::table::block $pfet {1 0 0.9}]
    set values [dict get $block gm_id]
    set peak [tcl::mathfunc::max {*}$values]
    set end [lindex $values end]
    list [expect_error {outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -gm_id [expr {$peak * 1.0001}]}] \
        [expect_error {outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -gm_id [expr {$end * 0.9999}]}] \
        [string match "vgs *" [outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -gm_id [expr {$peak * 0.9999}]]]
} -match glob -result "{table: gm_id * is outside the table*} {table: gm_id * is outside the table*} 1"

test table-past-id-w "an ID/W just past the strong end fails" -body {
    set block [outlay::table::block $pfet {1 0 0.9}]
    set end [lindex [dict get $block id_w] end]
    expect_error {outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -id_w [expr {$end * 1.0001}]}
} -match glob -result "table: id_w * is outside the table*"

# Crossing of gm/ID, given in both orders
proc synthetic_table {name gm_values {units {}} {capacitances intrinsic_and_overlap}} {
    global table_scratch
    set lines [list "# outlay device table" "# kit sky130A" "# model sky130_fd_pr__nfet_01v8" \
        "# corner tt" "# temp 27" "# finger_w 4" "# bin_w 3 5" \
        "# bin_l 0.15 0.18 0.25 0.5 1 2 4 8 20.2" "# l_off_grid_from 0.25" "# polarity n" \
        "# axis l 1" "# axis vsb 0" "# axis vds 0.9" \
        "# axis vgs [lmap index [lsearch -all $gm_values *] {format %g [expr {0.1 * ($index + 1)}]}]" \
        "# columns vgs id_w gm_id gds_id gmb_id cgg_w cgs_w cgd_w vth"]
    if {$capacitances ne ""} {
        lappend lines "# capacitances $capacitances"
    }
    if {$units ne ""} {
        lappend lines "# units $units"
    }
    lappend lines "block l=1 vsb=0 vds=0.9"
    set index 0
    foreach gm_id $gm_values {
        incr index
        lappend lines "[format %g [expr {0.1 * $index}]] [expr {1e-9 * $index}] $gm_id 0.1 0.2 1e-15 1e-15 1e-18 0.5"
    }
    set path [file join $table_scratch $name.tbl]
    outlay::sweep::write_file $path $lines [llength $gm_values]
    return [outlay::table::load_file $path]
}

test table-intrinsic-refused "a device table without the overlap capacitances is refused" -body {
    list [expect_error {synthetic_table intrinsic_missing {12 14 16} {} {}}] \
        [expect_error {synthetic_table intrinsic_only {12 14 16} {} intrinsic}]
} -match glob -result "{table: * holds the intrinsic gate capacitances only; rebuild it with make tables}\
    {table: * holds the intrinsic gate capacitances only; rebuild it with make tables}"

test table-crossing-orders "the gm/ID crossing is found wherever the peak lies" -body {
    set early [synthetic_table peak_early {20 25 22 18 12}]
    set late [synthetic_table peak_late {12 22 25 20 18}]
    list [format %.3f [dict get [outlay::table::lookup $early -l 1 -vsb 0 -vds 0.9 -gm_id 21] vgs]] \
        [format %.3f [dict get [outlay::table::lookup $late -l 1 -vsb 0 -vds 0.9 -gm_id 21] vgs]] \
        [string match "table: gm_id 21 is outside*" \
            [expect_error {outlay::table::lookup [synthetic_table peak_end {12 14 16 18 20}] -l 1 -vsb 0 -vds 0.9 -gm_id 21}]]
} -result {0.325 0.380 1}

test table-crossing-twice "a gm/ID met twice is taken at the higher current" -body {
    set twice [synthetic_table twice {22 25 20 21.5 18}]
    format %.4f [dict get [outlay::table::lookup $twice -l 1 -vsb 0 -vds 0.9 -gm_id 21] vgs]
} -result 0.4143

# Damaged and missing tables
test table-missing "a missing table fails" -setup {
    set saved [array get ::env OUTLAY_TABLES]
    set ::env(OUTLAY_TABLES) $table_scratch
} -body {
    expect_error {outlay::table::load pfet_01v8_w12.5 tt 27}
} -cleanup {
    unset ::env(OUTLAY_TABLES)
    array set ::env $saved
} -match glob -result "table: no device table for pfet_01v8_w12.5 at corner tt and 27 C*"

test table-not-built "a table not built names the make target of its kind" -setup {
    set saved [array get ::env OUTLAY_TABLES]
    set ::env(OUTLAY_TABLES) $table_scratch
} -body {
    lmap kind {device noise} {
        regexp -inline {make \S+ builds it} \
            [expect_error {outlay::table::load nfet_01v8_w4 sf -40 $kind}]
    }
} -cleanup {
    unset ::env(OUTLAY_TABLES)
    array set ::env $saved
} -result {{{make build/tables/nfet_01v8_w4/sf_-40.tbl builds it}} {{make build/tables/nfet_01v8_w4/sf_-40.noise builds it}}}

test table-nokit "a corner named nokit fails in the lookup and in the sweep" -body {
    list [expect_error {outlay::table::load pfet_01v8_w12.5 nokit 27}] \
        [expect_error {outlay::sweep::kit_lines nokit}]
} -match glob -result "{table: corner nokit is not one of tt, ss, ff, sf, fs} {sweep: corner nokit is not a section of*}"

test table-unknown "an unknown temperature, set or kind names the known ones" -body {
    list [expect_error {outlay::table::load pfet_01v8_w12.5 tt 26}] \
        [expect_error {outlay::table::load nokit_w4 tt 27}] \
        [expect_error {outlay::table::load pfet_01v8_w12.5 tt 27 foo}]
} -result {{table: temperature 26 is not one of -40, 27, 125} {table: nokit_w4 is not a table set (DEVICE_wWIDTH, DEVICE one of nfet_01v8, pfet_01v8)} {table: kind foo is not one of device, noise}}

test table-truncated "a truncated table fails" -body {
    set path [damaged_table truncated {apply {{text} {string range $text 0 end-5000}}}]
    expect_error {outlay::table::load_file $path}
} -match glob -result "table: * is truncated*"

test table-garbled "a table with one changed digit fails" -body {
    set path [damaged_table garbled {apply {{text} {
        set at [string first "\n0.5 " $text 1000000]
        string replace $text [expr {$at + 6}] [expr {$at + 6}] X
    }}}]
    expect_error {outlay::table::load_file $path}
} -match glob -result "table: * is garbled*"

test table-garbled-row "a garbled row under a good checksum fails when read" -body {
    set table [synthetic_table garbled_row {12 22 25 20 18}]
    set path [outlay::table::field $table path]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [lrange [split [string trimright $text \n] \n] 0 end-1]
    lset lines end-1 [string map {0.2 abc} [lindex $lines end-1]]
    outlay::sweep::write_file $path.edited $lines 5
    set table [outlay::table::load_file $path.edited]
    expect_error {outlay::table::lookup $table -l 1 -vsb 0 -vds 0.9 -gm_id 21}
} -match glob -result "table: * is garbled in block*"

# Number forms of the options
test table-number-forms "an option in any form but a finite decimal is refused by name" -body {
    set wrong {}
    foreach option {l vsb vds vgs gm_id id_w} {
        foreach form {Inf NaN 0x10 0b11 0o17 010 1e400} {
            set query [dict create -l 1 -vsb 0 -vds 0.9]
            dict set query [expr {$option in {vgs id_w} ? "-$option" : "-gm_id"}] 15
            dict set query -$option $form
            set message [expect_error {outlay::table::lookup $pfet {*}$query}]
            if {$message ne "table: -$option '$form' is not a decimal number"} {
                lappend wrong "$option $form: $message"
            }
        }
    }
    set wrong
} -result {}

test table-number-accepted "an exponent form gives the plain decimal's lookup" -body {
    expr {[outlay::table::lookup $pfet -l 1.0 -vsb 0.0 -vds 9e-1 -gm_id 1.5E1]
        eq [outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -gm_id 15]}
} -result 1

# Quantities and derived figures
test table-quantities "the derived figures are the hand values of a point" -body {
    set point [dict create vgs 0.8 id_w 2e-6 gm_id 10 gds_id 0.04 gmb_id 2 \
        cgg_w 4e-15 cgs_w 3e-15 cgd_w 1e-16 vth 0.5]
    set derived {}
    foreach quantity [lrange [outlay::table::quantities $pfet $point] 9 end] {
        lassign $quantity name value unit
        lappend derived $name [format %.6g $value] $unit
    }
    set derived
} -result [list gm_w 2e-05 S/um gm_gds 250 1 \
    ft [format %.6g [expr {2e-5 / (2 * acos(-1) * 4e-15)}]] Hz vstar 0.2 V]

test table-quantities-zero "a point with gds/ID or cgg/W of zero or less gives no figure" -body {
    set point [outlay::table::row $pfet {1 0 0.9} 0.8]
    list [expect_error {outlay::table::quantities $pfet [dict replace $point gds_id 0]}] \
        [expect_error {outlay::table::quantities $pfet [dict replace $point cgg_w -1e-15]}]
} -match glob -result "{table: gm_gds needs gds_id above zero, not '0', in *} {table: ft needs cgg_w above zero, not '-1e-15', in *}"

test table-quantities-no-units "a table without units in its header gives no quantities" -body {
    set table [synthetic_table no_units {12 22 25 20 18}]
    expect_error {outlay::table::quantities $table [outlay::table::row $table {1 0 0.9} 0.3]}
} -match glob -result "table: * has no units in its header"

test table-units-short "a table with fewer units than columns is refused" -body {
    expect_error {synthetic_table units_short {12 22 25 20 18} {V A/um 1/V}}
} -match glob -result "table: * has 3 units for 9 columns"

# Width bins
test table-bin-same "a finger width in the swept bin scales by width" -body {
    set point [outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -vgs 0.8]
    set device [outlay::table::device $pfet $point 12.5 24]
    format %.4f [expr {[dict get $device id] / ([dict get $point id_w] * 300)}]
} -result 1.0000

test table-bin-other "a finger width in another W bin is refused" -body {
    set point [outlay::table::lookup $pfet -l 1 -vsb 0 -vds 0.9 -vgs 0.8]
    list [expect_error {outlay::table::device $pfet $point 5 10}] \
        [expect_error {outlay::table::device $nfet $point 5 10}] \
        [string is list [outlay::table::device $nfet $point 4.99 10]]
} -match glob -result "{table: a finger of 5 um is outside the W bin (7 to 1010 um)*} {table: a finger of 5 um is outside the W bin (3 to 5 um)*} 1"

test table-pair-bin "the pair's finger width lies in the bin of a pfet table set" -body {
    set width [dict get $sizes pair.finger_w]
    expr {$width >= [lindex [outlay::table::field $pfet bin_w] 0]
        && $width < [lindex [outlay::table::field $pfet bin_w] 1]}
} -result 1

test sweep-no-bin "a finger width that no W bin holds is refused" -body {
    expect_error {outlay::sweep::width_bin pfet_01v8 0.2}
} -match glob -result "sweep: no W bin of sky130_fd_pr__pfet_01v8 holds a finger of 0.2 um"

test sweep-set-garbled "a garbled table set name is refused" -body {
    list [expect_error {outlay::sweep::parse_set pfet_01v8}] \
        [expect_error {outlay::sweep::parse_set nokit_w4}]
} -match glob -result "{sweep: pfet_01v8 is not a table set*} {sweep: nokit_w4 is not a table set*}"

# Front end
test front-end-lookup "the front end prints a lookup" -body {
    set output [exec bin/outlay lookup pfet_01v8_w12.5 tt 27 l=1 vsb=0 vds=0.9 vgs=0.8]
    set stored [outlay::table::row $pfet {1 0 0.9} 0.8]
    regexp -line {^id_w\s+(\S+)\s+A/um$} $output -> printed
    expr {abs([percent $printed [dict get $stored id_w]]) < 1e-3}
} -result 1

test front-end-lookup-refused "the front end fails on a query outside the table" -body {
    list [catch {exec bin/outlay lookup pfet_01v8_w12.5 tt 27 l=9 vsb=0 vds=0.9 gm_id=10 2>@1} output] \
        [string match "*l 9 is outside the table*" $output]
} -result {1 1}

test front-end-table-sets "the front end lists both table sets" -body {
    exec bin/outlay table-sets
} -result "pfet_01v8_w12.5 nfet_01v8_w4"

test noise-past-l "a noise query past the L axis fails" -body {
    expect_error {outlay::table::lookup $pfet_noise -l 8.001 -vsb 0 -gm_id 10}
} -match glob -result "table: l 8.001 is outside the table*"

# Raw reader
proc write_raw {path header values} {
    set handle [open $path wb]
    puts -nonewline $handle "$header\nBinary:\n[binary format q* $values]"
    close $handle
}

set raw_header "Title: raw test\nDate: now\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage"

test raw-read "a raw plot reads back its values" -body {
    set path [file join $table_scratch good.raw]
    write_raw $path $raw_header {1 2e-9 10 1e-9}
    set plot [lindex [outlay::raw::read $path] 0]
    list [dict get $plot points] [dict get $plot variables] [dict get $plot data]
} -result {2 {frequency onoise_spectrum} {1.0 2e-9 10.0 1e-9}}

test raw-truncated "a raw plot short of its data fails" -body {
    set path [file join $table_scratch short.raw]
    write_raw $path $raw_header {1 2e-9 10}
    expect_error {outlay::raw::read $path}
} -match glob -result "raw: * is truncated*"

test raw-garbled "a raw plot with a garbled header fails" -body {
    set path [file join $table_scratch garbled.raw]
    write_raw $path [string map {"No. Points: 2" "No. Points: two"} $raw_header] {1 2e-9 10 1e-9}
    expect_error {outlay::raw::read $path}
} -match glob -result "raw: * has a garbled plot header"
