# Cell check and cell bench tests

# Extracted resistor check. The case netlists hold the 1.41/169.2 um unit
# and the unit counts of the first sizes, so they are checked against those.
set case_sizes [dict merge $sizes {res.w 1.41 res.l 169.2 res.r1_series 2 res.r1_parallel 2
    res.r2_series_p 10 res.r2_series_n 10 res.dummies_an_end 1}]

test extracted-ok "a netlist with every unit as sized passes" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_ok.spice]
} -result {}

test extracted-w-off "a unit 5 nm wider than sized fails" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_w_off.spice]
} -result {{XR3 is 1.415/169.2 um where the sizes give 1.41/169.2 um}}

test extracted-l-off "a unit 5 nm longer than sized fails" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_l_off.spice]
} -result {{XR3 is 1.41/169.205 um where the sizes give 1.41/169.2 um}}

test extracted-count "a netlist one unit short fails" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_count_short.spice]
} -result {{29 res_xhigh_po units where the sizes give 30}}

test extracted-named-ok "a unit whose width is in its model name passes" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_named_ok.spice]
} -result {}

test extracted-named-0p69 "a unit of the 0.69 um model fails" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_named_0p69.spice]
} -result {{X12 is 0.69/169.2 um where the sizes give 1.41/169.2 um}}

test extracted-garbled "a unit with an empty length fails" -body {
    expect_error {outlay::extracted::res_units tests/cases/extracted_res_garbled.spice}
} -match glob -result "*XR0 has no w or l*"

test extracted-no-l "a unit without a length fails" -body {
    expect_error {outlay::extracted::res_units tests/cases/extracted_res_no_l.spice}
} -match glob -result "*XR0 has no w or l*"

test extracted-missing "a missing netlist fails" -body {
    expect_error {outlay::extracted::res_units tests/cases/no_such.spice}
} -match glob -result "extracted: cannot read*"

test res-extracted-w-l "every extracted res_xhigh_po w and l equals the sizes" -body {
    file delete -force build/extracted/rfia_res.spice
    exec signoff extract signoff/rfia.toml rfia_res 2>@1
    outlay::extracted::check_res $sizes \
        [outlay::extracted::res_units build/extracted/rfia_res.spice]
} -result {}

# Bench arithmetic on known elements
proc bench_lines {script netlist folder} {
    set output [exec tclsh $script $netlist $folder 2>@1]
    return [split $output \n]
}

test res-values-known "the network values read back known unequal resistors" -body {
    set lines [with_fixture res_values_known {
        bench_lines rfia/benches/res_values.tcl tests/cases/res_known_values.spice $scratch/values
    }]
    lrange [lsearch -inline $lines "tt *"] 1 4
} -result {100.00 1000.00 110.00 1200.00}

test res-values-hand "the typical unit is the model card's hand value within 0.5 %" -body {
    set lines [with_fixture res_values_hand {
        bench_lines rfia/benches/res_values.tcl rfia/schematic/rfia_res.spice $scratch/values
    }]
    lassign [lrange [lsearch -inline $lines "tt *"] 1 6] r1p r2p r1n r2n unit hand
    list [expr {abs($unit / $hand - 1) < 0.005}] \
        [expr {abs($r2p / $r1p - 10) < 0.05 && abs($r2n / $r1n - 10) < 0.05}]
} -result {1 1}

test res-values-missing "the network values fail without a netlist" -body {
    catch {exec tclsh rfia/benches/res_values.tcl tests/cases/no_such.spice $scratch/values 2>@1} output
} -result 1

test pair-cin-known "the gate capacitance reads back known unequal capacitors" -body {
    set lines [with_fixture pair_cin_known {
        bench_lines rfia/benches/pair_cin.tcl tests/cases/pair_known_caps.spice $scratch/cin
    }]
    list [lsearch -inline $lines "c_gp *"] [lsearch -inline $lines "c_gn *"]
} -result {{c_gp 1.000 pF} {c_gn 2.500 pF}}

test pair-cin-missing "the gate capacitance bench fails without a netlist" -body {
    catch {exec tclsh rfia/benches/pair_cin.tcl tests/cases/no_such.spice $scratch/cin 2>@1} output
} -result 1

# Guard-ring rule
test guard-ring-drawn "the rule passes on the drawn pair" -body {
    lassign [magic_run $root rfia/layout/guard_ring_rule.tcl \
        OUTLAY_GDS=build/gds/rfia_pair.gds] code output
    list $code [string match "*guard ring: PASS*" $output]
} -result {0 1}

test guard-ring-missing "the rule fails without a layout" -body {
    lassign [magic_run $root rfia/layout/guard_ring_rule.tcl \
        OUTLAY_GDS=build/gds/no_such_pair.gds] code output
    list $code [string match "*guard ring: FAIL*" $output]
} -result {1 1}

test guard-ring-deleted "the rule fails on a copy built without the ring" -body {
    set copy $scratch/noring
    file delete -force $copy
    file mkdir $copy
    foreach part {outlay rfia tests} {
        file copy $root/$part $copy/$part
    }
    file mkdir $copy/build/gds $copy/build/mag
    exec patch -d $copy -p1 -s -i $root/tests/faults/guard_ring.patch
    lassign [magic_run $copy rfia/layout/rfia_pair.tcl OUTLAY_SIZES=rfia/sizes.tcl] code output
    if {$code} {
        return "build failed: $output"
    }
    lassign [magic_run $copy rfia/layout/guard_ring_rule.tcl \
        OUTLAY_GDS=build/gds/rfia_pair.gds] code output
    list $code [string match "*guard ring: FAIL*" $output]
} -result {1 1}
