# Capacitance check

source outlay/cap_check.tcl

set cap_scratch [file join $scratch cap_check]
file delete -force $cap_scratch

# Read an AC log case of two points at 1 MHz
proc cap_case {name {count 4}} {
    return [outlay::cap_check::read_ac tests/cases/cap_check_ac_$name.txt $count 1e6]
}

# Return a row with an error, as the check writes it
proc cap_row {error {l 1.2}} {
    return [dict create set nfet_01v8_w4 corner ss temp -40 region saturation l $l vsb 0 \
        vds 0.925 vgs 0.905 quantity cgd ac 1e-15 lookup 1e-15 error $error \
        result [outlay::cap_check::verdict $error]]
}

# Limit
test cap-check-limit "1.99 % passes and 2.01 % fails, with the AC above and below the lookup" -body {
    lmap factor {1.0199 0.9801 1.0201 0.9799} {
        set error [outlay::cap_check::error_of [expr {20e-15 * $factor}] 20e-15]
        list [format %.2f $error] [outlay::cap_check::verdict $error]
    }
} -result {{1.99 PASS} {-1.99 PASS} {2.01 FAIL} {-2.01 FAIL}}

test cap-check-rows "a point gives a cgg and a cgd row against the lookup times the finger width" -body {
    set point [dict create region saturation l 1.2 vsb 0 vds 0.925 vgs 0.905]
    set lookup [dict create cgg_w 5e-15 cgd_w 2.5e-16]
    set measured [list [list [expr {20e-15 * 0.9801}] [expr {1e-15 * 1.0201}]]]
    lmap row [outlay::cap_check::rows nfet_01v8_w4 ss -40 [list $point] $measured [list $lookup] 4] {
        list [dict get $row quantity] [format %.4g [dict get $row lookup]] \
            [format %.2f [dict get $row error]] [dict get $row result]
    }
} -result {{cgg 2e-14 -1.99 PASS} {cgd 1e-15 2.01 FAIL}}

test cap-check-lookup-zero "a lookup of zero or below, or a value that is not a number, fails" -body {
    list [expect_error {outlay::cap_check::error_of 1e-15 0}] \
        [expect_error {outlay::cap_check::error_of 1e-15 -1e-15}] \
        [expect_error {outlay::cap_check::error_of nan 1e-15}]
} -result {{cap check: a lookup of 0 F} {cap check: a lookup of -1e-15 F} {cap check: 'nan' is not a number}}

# AC log
test cap-check-ac-read "the AC log gives each gate current, and the gate-driven copy's current turns sign" -body {
    set values [cap_case ok]
    lmap pair [outlay::cap_check::capacitances $values 1e6] {
        lmap value $pair {format %.4f [expr {$value * 1e15}]}
    }
} -result {{20.0000 1.0000} {50.0000 12.5000}}

test cap-check-ac-missing "a missing AC log fails" -body {
    expect_error {outlay::cap_check::read_ac tests/cases/cap_check_ac_none.txt 4 1e6}
} -result {cap check: ngspice wrote no AC log tests/cases/cap_check_ac_none.txt}

test cap-check-ac-garbled "a garbled value or nan in the AC log fails" -body {
    list [expect_error {cap_case garbled}] [expect_error {cap_case nan}]
} -result {{cap check: tests/cases/cap_check_ac_garbled.txt is garbled at '6.2831853z-09'} {cap check: tests/cases/cap_check_ac_nan.txt is garbled at 'nan'}}

test cap-check-ac-count "an AC log with a value missing, or read for another count, fails" -body {
    list [expect_error {cap_case short}] [expect_error {cap_case ok 6}]
} -result {{cap check: tests/cases/cap_check_ac_short.txt holds 3 values, not 4} {cap check: tests/cases/cap_check_ac_ok.txt holds 4 values, not 6}}

test cap-check-ac-lines "an empty AC log or one of two lines fails" -body {
    list [expect_error {cap_case empty}] [expect_error {cap_case twice}]
} -result {{cap check: tests/cases/cap_check_ac_empty.txt holds 0 lines, not one} {cap check: tests/cases/cap_check_ac_twice.txt holds 2 lines, not one}}

test cap-check-ac-frequency "an AC log at another frequency fails" -body {
    expect_error {cap_case frequency}
} -result {cap check: tests/cases/cap_check_ac_frequency.txt is at 1.0000000e+05 Hz, not 1e6 Hz}

test cap-check-odd-currents "an odd count of gate currents fails" -body {
    expect_error {outlay::cap_check::capacitances {1e-9 2e-9 3e-9} 1e6}
} -result {cap check: 3 gate currents, not a pair a point}

# Worst row
test cap-check-worst-order "the worst row is the larger magnitude in either order, the first on a tie" -body {
    set rows [list [cap_row 0.5 0.3] [cap_row -1.2 6.5]]
    list [dict get [outlay::cap_check::worst $rows] l] \
        [dict get [outlay::cap_check::worst [lreverse $rows]] l] \
        [dict get [outlay::cap_check::worst [list [cap_row 1.5 0.3] [cap_row -1.5 6.5]]] l] \
        [dict get [outlay::cap_check::worst [list [cap_row -1.5 6.5] [cap_row 1.5 0.3]]] l]
} -result {6.5 6.5 0.3 6.5}

# Closing line
test cap-check-summary "the closing line passes only with every row inside and no table fault" -body {
    list [outlay::cap_check::summary [list [cap_row 1.99] [cap_row -0.5]] 0] \
        [outlay::cap_check::summary [list [cap_row 2.01] [cap_row -0.5]] 0] \
        [outlay::cap_check::summary [list [cap_row 0.5]] 1] \
        [outlay::cap_check::summary {} 0]
} -result {{cap check: PASS, 2 rows within 2 %, worst +1.990 % (nfet_01v8_w4 ss -40 saturation l=1.2 cgd)} {cap check: FAIL, 1 of 2 rows over 2 %, worst +2.010 % (nfet_01v8_w4 ss -40 saturation l=1.2 cgd)} {cap check: FAIL, 0 of 1 rows over 2 %, 1 table not checked, worst +0.500 % (nfet_01v8_w4 ss -40 saturation l=1.2 cgd)} {cap check: FAIL, 0 of 0 rows over 2 %, no row}}

# Listed misses
proc cap_listed_row {error} {
    set point [dict create region saturation l 0.3 vsb 0 vds 1.125 vgs 1.305]
    set measured [list [list 20e-15 [expr {1e-15 * (1 + $error / 100.0)}]]]
    return [lindex [outlay::cap_check::rows pfet_01v8_w12.5 ff 125 [list $point] $measured \
        [list [dict create cgg_w 1.6e-15 cgd_w 8e-17]] 12.5] 1]
}

test cap-check-miss-row "a listed row over 2 % reads MISS and passes, while an unlisted one fails" -body {
    set listed [cap_listed_row 2.714]
    list [dict get $listed result] [dict get $listed miss] \
        [outlay::cap_check::summary [list $listed [cap_row 0.5]] 0] \
        [outlay::cap_check::summary [list $listed [cap_row 2.01]] 0]
} -result {MISS cap_series_resistance {cap check: PASS, 1 rows within 2 %, worst +0.500 % (nfet_01v8_w4 ss -40 saturation l=1.2 cgd), listed miss outlay:miss:cap_series_resistance +2.714 % (pfet_01v8_w12.5 ff 125 saturation l=0.3 cgd)} {cap check: FAIL, 1 of 2 rows over 2 %, worst +2.010 % (nfet_01v8_w4 ss -40 saturation l=1.2 cgd), listed miss outlay:miss:cap_series_resistance +2.714 % (pfet_01v8_w12.5 ff 125 saturation l=0.3 cgd)}}

test cap-check-miss-stale "a listed row back within 2 % fails, so the list stays true" -body {
    set listed [cap_listed_row 1.99]
    list [dict get $listed result] [outlay::cap_check::summary [list $listed] 0]
} -result {PASS {cap check: FAIL, 0 of 1 rows over 2 %, pfet_01v8_w12.5 ff 125 saturation l=0.3 cgd is listed as outlay:miss:cap_series_resistance but within 2 %, worst +1.990 % (pfet_01v8_w12.5 ff 125 saturation l=0.3 cgd)}}

test cap-check-miss-pending "a listed miss must have its row in signoff/pending" -body {
    set listed [cap_listed_row 2.714]
    file mkdir $cap_scratch
    set without [file join $cap_scratch pending_without]
    set channel [open $without w]
    puts $channel "outlay:miss:noise_carrier  another miss"
    close $channel
    list [outlay::cap_check::unlisted [list $listed] signoff/pending] \
        [outlay::cap_check::unlisted [list $listed] $without] \
        [outlay::cap_check::summary [list $listed] 0 cap_series_resistance] \
        [expect_error {outlay::cap_check::unlisted [list $listed] [file join $cap_scratch no_pending]}]
} -match glob -result {{} cap_series_resistance {cap check: FAIL, 0 of 1 rows over 2 %, outlay:miss:cap_series_resistance is not in signoff/pending, no row, listed miss outlay:miss:cap_series_resistance +2.714 % (pfet_01v8_w12.5 ff 125 saturation l=0.3 cgd)} {cap check: cannot read */no_pending}}

# Points
test cap-check-region-margin "a point 99 mV inside its region fails and one 101 mV inside passes" -body {
    set triode [dict create region triode l 1.2 vsb 0 vds 0.175 vgs 1.205]
    set saturation [dict create region saturation l 1.2 vsb 0 vds 0.925 vgs 0.905]
    list [expect_error {outlay::cap_check::check_region $triode 0.929}] \
        [expect_error {outlay::cap_check::check_region $triode 0.931}] \
        [expect_error {outlay::cap_check::check_region $saturation 0.081}] \
        [expect_error {outlay::cap_check::check_region $saturation 0.079}]
} -result {{no error} {cap check: triode l=1.2 vsb=0 vds=0.175 vgs=1.205 is not in triode by 0.1 V (vgs - vth 0.2740 V, vds 0.175 V)} {no error} {cap check: saturation l=1.2 vsb=0 vds=0.925 vgs=0.905 is not in saturation by 0.1 V (vgs - vth 0.8260 V, vds 0.925 V)}}

test cap-check-region-name "a region that is neither saturation nor triode fails" -body {
    expect_error {outlay::cap_check::check_region [dict create region linear l 1.2 vsb 0 \
        vds 0.175 vgs 1.205] 0.5}
} -result {cap check: region 'linear' is neither saturation nor triode}

test cap-check-grid "every point lies off the grid, and a point on the grid or below 0.25 um fails" -body {
    set handle [outlay::table::load nfet_01v8_w4 ss -40]
    set points [concat [outlay::cap_check::points_of nfet_01v8] [outlay::cap_check::points_of pfet_01v8]]
    set base [lindex $points 1]
    list [llength $points] [lsort -unique [lmap point $points {
            expect_error {outlay::cap_check::check_grid $handle $point}
        }]] \
        [lmap change {{l 0.35} {vsb 0.3} {vds 0.9} {vgs 0.9} {l 0.2}} {
            expect_error {outlay::cap_check::check_grid $handle [dict replace $base {*}$change]}
        }]
} -result {12 {{no error}} {{cap check: l 0.35 is a grid point (saturation l=0.35 vsb=0.45 vds=0.925 vgs=0.905)} {cap check: vsb 0.3 is a grid point (saturation l=1.2 vsb=0.3 vds=0.925 vgs=0.905)} {cap check: vds 0.9 is a grid point (saturation l=1.2 vsb=0.45 vds=0.9 vgs=0.905)} {cap check: vgs 0.9 is a grid point (saturation l=1.2 vsb=0.45 vds=0.925 vgs=0.9)} {cap check: l 0.2 is below 0.25 um (saturation l=0.2 vsb=0.45 vds=0.925 vgs=0.905)}}}

test cap-check-unknown-device "a device without points fails" -body {
    expect_error {outlay::cap_check::points_of nfet_nokit}
} -result {cap check: no points for nfet_nokit}

# Faults
test cap-check-no-tables "a run without its tables prints each table as not checked and fails" -body {
    set empty [file join $cap_scratch no_tables]
    file mkdir $empty
    with_tables $empty {
        lassign [outlay::cap_check::run {nfet_01v8_w4} [file join $cap_scratch runs]] rows faults
    }
    list [llength $rows] $faults [outlay::cap_check::summary $rows $faults]
} -match glob -output "*cap check: nfet_01v8_w4 ss -40 not checked: table: no device table*" \
    -result {0 4 {cap check: FAIL, 0 of 0 rows over 2 %, 4 tables not checked, no row}}

test cap-check-main-fails "the command fails with its closing line when no table is there" -body {
    set empty [file join $cap_scratch no_tables_main]
    file mkdir $empty
    with_tables $empty {
        set code [outlay::cap_check::main [file join $cap_scratch main]]
    }
    set code
} -match glob -output "*cap check: FAIL, 0 of 0 rows over 2 %, 8 tables not checked, no row\n" -result 1

# Measurement against a transient run. A ramp of 20 mV over 1 us on the gate
# or the drain makes a gate current of dQg/dt, so cgg and cgd follow from
# the current at the ramp's middle, apart from the AC analysis.
proc cap_transient {folder device width corner point} {
    set model sky130_fd_pr__$device
    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set vgs [expr {$sign * [dict get $point vgs]}]
    set vds [expr {$sign * [dict get $point vds]}]
    set vbs [expr {-$sign * [dict get $point vsb]}]
    set size "w=$width l=[dict get $point l]"
    set lines [list "* cap check transient $device $corner 27" \
        {*}[outlay::sweep::kit_lines $corner] ".temp 27" ".option nomod" \
        "vb b 0 dc $vbs" \
        "vg_g g_g 0 pwl(0 [expr {$vgs - 0.01}] 1u [expr {$vgs + 0.01}])" "vd_g d_g 0 dc $vds" \
        "xg d_g g_g 0 b $model $size" \
        "vg_d g_d 0 dc $vgs" "vd_d d_d 0 pwl(0 [expr {$vds - 0.01}] 1u [expr {$vds + 0.01}])" \
        "xd d_d g_d 0 b $model $size" \
        ".control" "set num_threads=1" "set numdgt=8" "tran 1n 1u 0 1n" \
        "meas tran ig_g find i(vg_g) at=0.5u" "meas tran ig_d find i(vg_d) at=0.5u" \
        "print ig_g ig_d" "quit" ".endc" ".end"]
    file mkdir $folder
    set channel [open [file join $folder tran.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set log [outlay::bench::run_ngspice $folder tran.sp "cap check transient"]
    if {![regexp -line {^ig_g = (\S+)$} $log -> gate] || ![regexp -line {^ig_d = (\S+)$} $log -> drain]} {
        error "cap check transient: no gate currents in $folder"
    }
    return [list [expr {-$gate / 2e4}] [expr {$drain / 2e4}]]
}

# Measure one point of a device with the check's own deck
proc cap_measured {folder device width corner point} {
    file mkdir $folder
    outlay::cap_check::write_deck [file join $folder cap.sp] $device $width $corner 27 [list $point]
    outlay::bench::run_ngspice $folder cap.sp "cap check"
    set currents [outlay::cap_check::read_ac [file join $folder ac.txt] 2 1e6]
    return [lindex [outlay::cap_check::capacitances $currents 1e6] 0]
}

test cap-check-measured-transient "the AC cgg and cgd of each device agree with a transient ramp within 0.5 %" -body {
    set result {}
    foreach {device width point} {
        nfet_01v8 4 {region saturation l 1 vsb 0 vds 0.9 vgs 0.682}
        pfet_01v8 12.5 {region saturation l 0.3 vsb 0 vds 1.125 vgs 1.305}
    } {
        set folder [file join $cap_scratch measured $device]
        lassign [with_fixture cap_check_measured {
            list [cap_measured $folder/ac $device $width tt $point] \
                [cap_transient $folder/tran $device $width tt $point]
        }] ac transient
        foreach name {cgg cgd} measured $ac ramp $transient {
            lappend result [format "%s %s %.3f fF %s" $device $name [expr {$measured * 1e15}] \
                [expr {abs($measured / $ramp - 1.0) <= 0.005 ? "agrees" : "differs by [format %.3f \
                    [expr {100.0 * ($measured / $ramp - 1.0)}]] %"}]]
        }
    }
    set result
} -result {{nfet_01v8 cgg 22.512 fF agrees} {nfet_01v8 cgd 0.990 fF agrees} {pfet_01v8 cgg 23.988 fF agrees} {pfet_01v8 cgd 0.885 fF agrees}}

# The point where the intrinsic values alone gave cgd 200 times low: nfet_01v8,
# W 4 um, L 1 um, tt, 27 degC, VGS 0.682 V, VDS 0.9 V
test cap-check-reference-point "the lookup's cgg and cgd at the reference point are within 1 % of the AC run" -body {
    set point {region saturation l 1 vsb 0 vds 0.9 vgs 0.682}
    lassign [with_fixture cap_check_reference {
        cap_measured [file join $cap_scratch reference] nfet_01v8 4 tt $point
    }] cgg cgd
    set lookup [outlay::table::lookup [outlay::table::load nfet_01v8_w4 tt 27] -l 1 -vsb 0 \
        -vds 0.9 -vgs 0.682]
    set result {}
    foreach name {cgg cgd} measured [list $cgg $cgd] {
        set table [expr {[dict get $lookup ${name}_w] * 4}]
        set error [outlay::cap_check::error_of $measured $table]
        puts [format "    %s AC %.4f fF, lookup %.4f fF, error %+.3f %%" $name [expr {$measured * 1e15}] \
            [expr {$table * 1e15}] $error]
        lappend result [expr {abs($error) < 1.0}]
    }
    set result
} -result {1 1}
