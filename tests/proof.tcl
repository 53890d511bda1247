# Sizing proof runner

source outlay/proof.tcl

set proof_scratch [file join $scratch proof]
file mkdir $proof_scratch

# Two devices at the test bias, without predictions
set proof_pfet {name mp model sky130_fd_pr__pfet_01v8 polarity p finger_w 12.5 fingers 2
    l 1 vgs 0.8 vds 0.9 vsb 0}
set proof_nfet {name mn model sky130_fd_pr__nfet_01v8 polarity n finger_w 4 fingers 3
    l 0.5 vgs 0.6 vds 0.5 vsb 0.3}

# Read a canned ngspice log
proc proof_case {name} {
    set channel [open tests/cases/proof_$name.txt r]
    set text [read $channel]
    close $channel
    return $text
}

# Return a device with its predictions set to the simulated values times a factor
proc proof_predicted {device simulated factor} {
    foreach quantity {id gm gds cgg} {
        dict set device $quantity [expr {$factor * abs([dict get $simulated $quantity])}]
    }
    return $device
}

# Return errors and verdicts of a device predicted at a factor of canned values
proc proof_scaled {factor} {
    set simulated {id 2.0e-5 gm 4.0e-4 gds 1.0e-6 cgg 5.0e-14}
    set errors [outlay::proof::compare \
        [proof_predicted {name m1} $simulated $factor] $simulated]
    set result {}
    dict for {quantity error} $errors {
        lappend result $quantity [format %.3f $error] [outlay::proof::verdict $error]
    }
    return $result
}

# Errors and the limit
test proof-under-high "an error just under 5 % passes" -body {
    proof_scaled 1.049
} -result {id 4.900 PASS gm 4.900 PASS gds 4.900 PASS cgg 4.900 PASS}

test proof-under-low "an error just under -5 % passes" -body {
    proof_scaled 0.951
} -result {id -4.900 PASS gm -4.900 PASS gds -4.900 PASS cgg -4.900 PASS}

test proof-over-high "an error just over 5 % fails" -body {
    proof_scaled 1.051
} -result {id 5.100 FAIL gm 5.100 FAIL gds 5.100 FAIL cgg 5.100 FAIL}

test proof-over-low "an error just over -5 % fails" -body {
    proof_scaled 0.949
} -result {id -5.100 FAIL gm -5.100 FAIL gds -5.100 FAIL cgg -5.100 FAIL}

test proof-pfet-sign "a negative simulated drain current is taken as a magnitude" -body {
    dict map {quantity error} [outlay::proof::compare \
        {name mp id 1.0e-5 gm 2.0e-4 gds 2.0e-9 cgg 6.0e-14} \
        {id -1.0e-5 gm 2.0e-4 gds 2.0e-9 cgg 6.0e-14}] {format %.3f $error}
} -result {id 0.000 gm 0.000 gds 0.000 cgg 0.000}

test proof-compare-zero "a zero simulated value fails" -body {
    expect_error {outlay::proof::compare {name mp id 1.0e-5 gm 2.0e-4 gds 2.0e-9 cgg 6.0e-14} \
        {id 1.0e-5 gm 0 gds 2.0e-9 cgg 6.0e-14}}
} -result "proof: the simulated gm of mp is zero"

test proof-compare-zero-gds "a zero simulated gds fails" -body {
    expect_error {outlay::proof::compare {name mp id 1.0e-5 gm 2.0e-4 gds 2.0e-9 cgg 6.0e-14} \
        {id 1.0e-5 gm 2.0e-4 gds 0.0 cgg 6.0e-14}}
} -result "proof: the simulated gds of mp is zero"

test proof-compare-garbled "a simulated value that is not a number fails" -body {
    expect_error {outlay::proof::compare {name mp id 1.0e-5 gm 2.0e-4 gds 2.0e-9 cgg 6.0e-14} \
        {id nan gm 2.0e-4 gds 2.0e-9 cgg 6.0e-14}}
} -result "proof: the simulated id of mp is not a number ('nan')"

test proof-compare-missing "a missing predicted value fails" -body {
    expect_error {outlay::proof::compare {name mp id 1.0e-5} \
        {id 1.0e-5 gm 2.0e-4 gds 2.0e-9 cgg 6.0e-14}}
} -result "proof: mp has no predicted gm"

test proof-compare-missing-cgg "a missing predicted cgg fails" -body {
    expect_error {outlay::proof::compare {name mp id 1.0e-5 gm 2.0e-4 gds 2.0e-9} \
        {id 1.0e-5 gm 2.0e-4 gds 2.0e-9 cgg 6.0e-14}}
} -result "proof: mp has no predicted cgg"

test proof-compare-missing-simulated "a missing simulated gds fails" -body {
    expect_error {outlay::proof::compare {name mp id 1.0e-5 gm 2.0e-4 gds 2.0e-9 cgg 6.0e-14} \
        {id 1.0e-5 gm 2.0e-4 cgg 6.0e-14}}
} -result "proof: mp has no simulated gds"

# Devices refused before the deck
test proof-problem-no-cgg "a device without a predicted cgg is refused" -body {
    outlay::proof::problem [dict remove \
        [proof_predicted $proof_pfet {id 6e-8 gm 1e-6 gds 3e-9 cgg 6e-14} 1.0] cgg]
} -result "no cgg"

test proof-problem-garbled-gds "a predicted gds that is not a number is refused" -body {
    outlay::proof::problem [dict replace \
        [proof_predicted $proof_pfet {id 6e-8 gm 1e-6 gds 3e-9 cgg 6e-14} 1.0] gds nan]
} -result "the predicted gds 'nan' is not a number"

test proof-verdict-garbled "an error that is not a number fails" -body {
    list [outlay::proof::verdict nan] [outlay::proof::verdict {}]
} -result {FAIL FAIL}

# Worst pick
test proof-worst-order "the worst is the largest magnitude in either order" -body {
    set rows [list {device a error 2.5} {device b error -4.0} {device c error 3.0}]
    list [dict get [outlay::proof::worst $rows] device] \
        [dict get [outlay::proof::worst [lreverse $rows]] device]
} -result {b b}

test proof-worst-pair "the worst of a pair is the larger magnitude in either order" -body {
    list [dict get [outlay::proof::worst {{device a error -1.0} {device b error 6.0}}] device] \
        [dict get [outlay::proof::worst {{device b error 6.0} {device a error -1.0}}] device]
} -result {b b}

test proof-worst-tie "the first row wins a tie" -body {
    list [dict get [outlay::proof::worst {{device a error -3.0} {device b error 3.0}}] device] \
        [dict get [outlay::proof::worst {{device b error 3.0} {device a error -3.0}}] device]
} -result {a b}

test proof-worst-none "rows without an error give no worst" -body {
    list [outlay::proof::worst {}] [outlay::proof::worst {{device a result FAIL}}]
} -result {{} {}}

# Op reader
test proof-parse-good "the reader takes every value and adds the overlap capacitances to cgg" -body {
    set values [outlay::proof::parse [proof_case good] [list $proof_pfet $proof_nfet]]
    dict for {name op} $values {
        dict set values $name cgg [format %.6e [dict get $op cgg]]
    }
    set values
} -result {mp {id 6.21581E-08 gm 1.25443E-06 gds 2.59278E-09 cgg 6.858979e-14}\
    mn {id 9.9656E-07 gm 2.37307E-05 gds 2.09387E-07 cgg 2.860286e-14}}

test proof-parse-no-gm "a missing gm fails" -body {
    expect_error {outlay::proof::parse [proof_case no_gm] [list $proof_pfet $proof_nfet]}
} -result "proof: ngspice printed no gm for mn"

test proof-parse-no-gds "a missing gds fails" -body {
    expect_error {outlay::proof::parse [proof_case no_gds] [list $proof_pfet $proof_nfet]}
} -result "proof: ngspice printed no gds for mp"

test proof-parse-no-cgg "a missing cgg fails" -body {
    expect_error {outlay::proof::parse [proof_case no_cgg] [list $proof_pfet $proof_nfet]}
} -result "proof: ngspice printed no cgg for mn"

test proof-parse-no-cgdo "a missing overlap capacitance fails" -body {
    expect_error {outlay::proof::parse [proof_case no_cgdo] [list $proof_pfet $proof_nfet]}
} -result "proof: ngspice printed no cgdo for mp"

test proof-parse-twice "a value printed twice fails" -body {
    expect_error {outlay::proof::parse [proof_case twice] [list $proof_pfet $proof_nfet]}
} -result "proof: the id of mp is printed twice"

test proof-parse-garbled "a garbled number fails" -body {
    expect_error {outlay::proof::parse [proof_case garbled] [list $proof_pfet $proof_nfet]}
} -result "proof: the id of mn is garbled ('9.96.56E-07')"

test proof-parse-device "a device that is not printed fails" -body {
    set extra [dict replace $proof_nfet name mx]
    expect_error {outlay::proof::parse [proof_case good] [list $proof_pfet $proof_nfet $extra]}
} -result "proof: ngspice printed no id for mx"

test proof-parse-empty "an op line without a value fails" -body {
    set text [string map {"op mp gm 1.25443E-06" "op mp gm "} [proof_case good]]
    expect_error {outlay::proof::parse $text [list $proof_pfet $proof_nfet]}
} -result "proof: unparsed op line 'op mp gm'"

# Deck
test proof-deck-signs "the deck biases a pfet negative and leaves out a failed device" -body {
    set point [list corner tt temp 27 devices [list \
        [proof_predicted $proof_pfet {id 6e-8 gm 1e-6 gds 3e-9 cgg 6e-14} 1.0] \
        [proof_predicted $proof_nfet {id 1e-6 gm 2e-5 gds 2e-7 cgg 2e-14} 1.0] \
        {name mf failed "table: refused"}]]
    set path [file join $proof_scratch deck.sp]
    set written [outlay::proof::write_deck $path $point]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    list [llength $written] [lindex $lines 1] [lindex $lines 2] \
        [lsearch -all -inline -regexp $lines {^[vx]}] [llength [lsearch -all $lines *mf*]]
} -match glob -result {2 {.lib */sky130A/libs.tech/combined/sky130.lib.spice tt} {.temp 27}\
    {{vg_mp g_mp 0 dc -0.8} {vd_mp d_mp 0 dc -0.9} {vb_mp b_mp 0 dc 0}\
    {xmp d_mp g_mp 0 b_mp sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2}\
    {vg_mn g_mn 0 dc 0.6} {vd_mn d_mn 0 dc 0.5} {vb_mn b_mn 0 dc -0.3}\
    {xmn d_mn g_mn 0 b_mn sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3}} 0}

test proof-deck-echo "the deck prints every value of every device with the overlap capacitances" -body {
    set channel [open [file join $proof_scratch deck.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    lsearch -all -inline -glob $lines {echo *}
} -result {{echo "op mp id $&id_mp"} {echo "op mp gm $&gm_mp"} {echo "op mp gds $&gds_mp"}\
    {echo "op mp cgg $&cgg_mp"} {echo "op mp cgso $&cgso_mp"} {echo "op mp cgdo $&cgdo_mp"}\
    {echo "op mp cgbo $&cgbo_mp"} {echo "op mn id $&id_mn"} {echo "op mn gm $&gm_mn"}\
    {echo "op mn gds $&gds_mn"} {echo "op mn cgg $&cgg_mn"} {echo "op mn cgso $&cgso_mn"}\
    {echo "op mn cgdo $&cgdo_mn"} {echo "op mn cgbo $&cgbo_mn"}}

# Run log
test proof-log-empty "an empty run log fails" -body {
    expect_error {outlay::proof::read_run $proof_scratch "" 0 "" [list $proof_pfet]}
} -match glob -result "proof: ngspice left an empty log in *"

test proof-log-exit "a non-zero exit fails though every value is printed" -body {
    expect_error {outlay::proof::read_run $proof_scratch [proof_case good] 1 \
        "child process exited abnormally" [list $proof_pfet $proof_nfet]}
} -match glob -result "proof: ngspice failed in * (child process exited abnormally)"

test proof-log-error-line "an error line fails though ngspice exits cleanly" -body {
    set text "Error: no such vector\n[proof_case good]"
    expect_error {outlay::proof::read_run $proof_scratch $text 0 "" [list $proof_pfet $proof_nfet]}
} -match glob -result "proof: ngspice reported 'Error: no such vector' in *"

# Points refused before any run
test proof-run-no-points "a proof without points fails" -body {
    expect_error {outlay::proof::run {} $proof_scratch}
} -result "proof: no points"

test proof-run-twice "a corner and temperature given twice fails" -body {
    set point {corner tt temp 27 devices {{name mf failed refused}}}
    expect_error {outlay::proof::run [list $point $point] $proof_scratch}
} -result "proof: tt 27 is given twice"

test proof-run-jobs "a job count of zero fails" -body {
    expect_error {outlay::proof::run {{corner tt temp 27 devices {{name mf failed refused}}}} \
        $proof_scratch 0}
} -result "proof: the job count '0' is not a positive integer"

test proof-deck-empty "a deck without a device to simulate fails" -body {
    expect_error {outlay::proof::write_deck [file join $proof_scratch deck.sp] \
        [list corner tt temp 27 devices [list $proof_pfet {name mf failed "table: refused"}]]}
} -result "proof: tt 27 has no device to simulate"

test proof-main-refused "a proof refused before any run fails with its reason" -body {
    outlay::proof::main {} $proof_scratch
} -result 1 -output "proof: FAIL, no points\n"

# Failed predictions, without ngspice
test proof-run-failed "failed predictions and a device without a bias fail unsimulated" -body {
    set broken [dict remove \
        [proof_predicted $proof_nfet {id 1e-6 gm 2e-5 gds 2e-7 cgg 2e-14} 1.0] vgs]
    set points [list [list corner tt temp 27 devices [list {name mf failed "table: refused"} $broken]] \
        {corner ss temp -40 devices {{name mg failed "table: refused"}}}]
    outlay::proof::run $points [file join $proof_scratch failed] 1
} -result {rows 12 failures 12 unsimulated 12 worst {}}

test proof-main-failed "the closing line fails a proof with a failed prediction" -body {
    outlay::proof::main {{corner tt temp 27 devices {{name mf failed "table: refused"}}}} \
        [file join $proof_scratch failed]
} -match glob -result 1 -output "*mf *FAIL  prediction failed: table: refused\n*proof:\
    FAIL, 0 of 4 rows over 5 %, 4 without a value, no error computed\n"

# Closing line
test proof-summary-pass "the closing line of a passing proof names the worst row" -body {
    outlay::proof::summary {rows 4 failures 0 unsimulated 0
        worst {error -3.25 device mp corner ss temp -40 quantity gm}}
} -result "proof: PASS, 4 rows, worst error -3.250 % (mp ss -40 gm)"

test proof-summary-fail "the closing line of a failing proof counts the rows over the limit" -body {
    outlay::proof::summary {rows 30 failures 3 unsimulated 0
        worst {error 5.1 device mn corner ff temp 125 quantity id}}
} -result "proof: FAIL, 3 of 30 rows over 5 %, worst error 5.100 % (mn ff 125 id)"

# Direct op at tt 27, the reference for the predictions below
set proof_truth {}
test proof-direct "a direct op of both devices gives id, gm, gds and cgg" -body {
    set folder [file join $proof_scratch direct]
    file delete -force $folder
    file mkdir $folder
    set devices [list [proof_predicted $proof_pfet {id 1 gm 1 gds 1 cgg 1} 1.0] \
        [proof_predicted $proof_nfet {id 1 gm 1 gds 1 cgg 1} 1.0]]
    outlay::proof::write_deck [file join $folder op.sp] \
        [list corner tt temp 27 devices $devices]
    set proof_truth [outlay::proof::parse [with_fixture proof_direct {
        outlay::bench::run_ngspice $folder op.sp proof
    }] $devices]
    list [dict keys $proof_truth] [dict keys [dict get $proof_truth mp]] \
        [dict keys [dict get $proof_truth mn]]
} -result {{mp mn} {id gm gds cgg} {id gm gds cgg}}

# Return both devices predicted at a factor of the direct op
proc proof_devices {factor} {
    global proof_pfet proof_nfet proof_truth
    return [list [proof_predicted $proof_pfet [dict get $proof_truth mp] $factor] \
        [proof_predicted $proof_nfet [dict get $proof_truth mn] $factor]]
}

# Return the errors and verdicts of both devices at a factor of the direct op
proc proof_compared {factor} {
    global proof_truth
    set result {}
    foreach device [proof_devices $factor] {
        set name [dict get $device name]
        dict for {quantity error} [outlay::proof::compare $device [dict get $proof_truth $name]] {
            lappend result "$name $quantity [format %.3f $error] [outlay::proof::verdict $error]"
        }
    }
    return $result
}

test proof-direct-3 "predictions 3 % above the direct op pass" -body {
    proof_compared 1.03
} -result {{mp id 3.000 PASS} {mp gm 3.000 PASS} {mp gds 3.000 PASS} {mp cgg 3.000 PASS}\
    {mn id 3.000 PASS} {mn gm 3.000 PASS} {mn gds 3.000 PASS} {mn cgg 3.000 PASS}}

test proof-direct-6 "predictions 6 % above the direct op fail" -body {
    proof_compared 1.06
} -result {{mp id 6.000 FAIL} {mp gm 6.000 FAIL} {mp gds 6.000 FAIL} {mp cgg 6.000 FAIL}\
    {mn id 6.000 FAIL} {mn gm 6.000 FAIL} {mn gds 6.000 FAIL} {mn cgg 6.000 FAIL}}

# Full runs with ngspice
test proof-run-pass "a run of predictions 3 % above the direct op passes" -body {
    set result [with_fixture proof_run_pass {
        outlay::proof::run [list [list corner tt temp 27 devices [proof_devices 1.03]]] \
            [file join $proof_scratch pass]
    }]
    list [dict get $result rows] [dict get $result failures] [dict get $result unsimulated] \
        [format %.3f [dict get $result worst error]] [dict get $result worst corner] \
        [dict get $result worst temp]
} -result {8 0 0 3.000 tt 27}

test proof-run-nokit "an ngspice failure fails every device of its point" -body {
    lassign [proof_devices 1.03] good
    set bad [dict replace $good name mk model nokit_fet]
    with_fixture proof_run_nokit {
        outlay::proof::run [list [list corner tt temp 27 devices [list $good $bad]]] \
            [file join $proof_scratch nokit]
    }
} -result {rows 8 failures 8 unsimulated 8 worst {}}

test proof-run-jobs-forms "a job count written 010 or 0x2 fails" -body {
    lmap jobs {010 0x2} {
        expect_error {outlay::proof::run {{corner tt temp 27 devices {{name mf failed refused}}}} \
            $proof_scratch $jobs}
    }
} -result {{proof: the job count '010' is not a positive integer} {proof: the job count '0x2' is not a positive integer}}
