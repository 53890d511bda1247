# Common-mode rejection tests

source outlay/cmrr.tcl
source rfia/benches/cmrr.tcl

proc cmrr_log {name} {
    set channel [open tests/cases/$name r]
    set text [read $channel]
    close $channel
    return $text
}

proc cmrr_figures {name} {
    set figures [outlay::cmrr::figures [outlay::cmrr::parse [cmrr_log $name] test]]
    return [lmap key {cmrr_a_db cmrr_b_db worse_phase cmrr_db cmrr_inband_est_db} {
        set value [dict get $figures $key]
        if {[string is double -strict $value]} {
            set value [format %.3f $value]
        }
        set value
    }]
}

proc cmrr_wave {name} {
    set data [outlay::waveform::read tests/cases/$name.dat {time vd}]
    return [list [dict get $data time] [dict get $data vd]]
}

# Held-phase figures. Phase a has |Add| = 10 and |Acd| = 0.001, so
# 80 dB; phase b has |Acd| = 0.005, so 66.021 dB. The phases' Acd differ
# by |-0.0024 - 0.0032j| = 0.004, so the estimate is 20 / 0.004, 73.979 dB.
test cmrr-figures-hand "the figures from complex gains are the hand values" -body {
    cmrr_figures cmrr_log_ok.txt
} -result {80.000 66.021 b 66.021 73.979}

test cmrr-figures-swapped "the worse phase is picked with the phases swapped" -body {
    cmrr_figures cmrr_log_swapped.txt
} -result {66.021 80.000 a 66.021 73.979}

test cmrr-ratio-phase "the ratio takes magnitudes of complex gains" -body {
    format %.3f [outlay::cmrr::ratio_db {0 -10} {0.006 0.008}]
} -result 60.000

test cmrr-parse-missing "a log without one gain fails" -body {
    expect_error {outlay::cmrr::parse [cmrr_log cmrr_log_missing.txt] test}
} -result "test: ngspice printed no acd_b_im"

test cmrr-parse-garbled "a garbled gain fails" -body {
    expect_error {outlay::cmrr::parse [cmrr_log cmrr_log_garbled.txt] test}
} -result "test: acd_a_re is garbled ('6.0000000000e-0x')"

test cmrr-parse-twice "a gain printed twice fails" -body {
    expect_error {outlay::cmrr::parse [cmrr_log cmrr_log_twice.txt] test}
} -result "test: acd_b_re is printed twice"

test cmrr-parse-empty "an empty log fails" -body {
    expect_error {outlay::cmrr::parse "" test}
} -result "test: ngspice printed no add_a_re"

test cmrr-zero-common "a zero common-mode gain gives no figure" -body {
    expect_error {outlay::cmrr::ratio_db {10 0} {0 0}}
} -match glob -result "cmrr: no ratio*"

# Operating point of each phase
test cmrr-operating-ok "a normal operating point passes" -body {
    dict get [outlay::cmrr::operating [cmrr_log cmrr_log_ok.txt] 1.8 0.9 test] b outn
} -result 9.2500000000e-01

test cmrr-operating-latched "outputs latched at the rail fail" -body {
    expect_error {outlay::cmrr::operating [cmrr_log cmrr_log_latched.txt] 1.8 0.9 test}
} -result "test: the operating point of phase b has the outputs at 1.7951 and 1.7951 V, latched away from vocm"

test cmrr-operating-rail "an output past the rail fails" -body {
    expect_error {outlay::cmrr::operating [cmrr_log cmrr_log_latched.txt] 1.6 0.9 test}
} -result "test: the operating point of phase b puts outp at 1.7951440635e+00 V"

test cmrr-operating-missing "a log without one net of the operating point fails" -body {
    set log [join [lsearch -all -inline -not -glob [split [cmrr_log cmrr_log_ok.txt] \n] op_a_sn*] \n]
    expect_error {outlay::cmrr::operating $log 1.8 0.9 test}
} -result "test: ngspice printed no operating point of sn in phase a"

test cmrr-operating-unparsed "an operating-point line of an unknown net fails" -body {
    expect_error {outlay::cmrr::operating [string map {op_a_sn op_a_xx} [cmrr_log cmrr_log_ok.txt]] 1.8 0.9 test}
} -result "test: unparsed line 'op_a_xx = 3.5100000000e-01'"

# Gain network alone. Phase a's drops give 0.56 V / 0.0559 V = 10.01 for
# half p and 0.569 V / 0.0569 V = 10.00 for half n, so e = 0.1 % and
# (1 + 10.005) / 0.001 reads 80.832 dB.
test cmrr-network-hand "the network figure from the drops is the hand value" -body {
    set op [outlay::cmrr::operating [cmrr_log cmrr_log_ok.txt] 1.8 0.9 test]
    format %.3f [outlay::cmrr::network_db [dict get $op a]]
} -result 80.832

test cmrr-network-equal "equal halves give no network figure" -body {
    set op [outlay::cmrr::operating [cmrr_log cmrr_log_ok.txt] 1.8 0.9 test]
    dict set op a ca [expr {0.35 - 0.56 / 10.0}]
    dict set op a cb [expr {0.351 - 0.569 / 10.0}]
    expect_error {outlay::cmrr::network_db [dict get $op a]}
} -result "cmrr: the halves' gains are equal, so the network gives no figure"

# Drives at +A and -A. Both records hold 0.5 V of settling, then periods
# of 20 us whose halves sit at offset + 3 mV and offset + 1 mV, mirrored
# for -A, with a 5 mV offset. Over whole periods that reads 7 mV and
# 3 mV, so the gain at A = 0.1 V is 4 mV / 0.2 V = 0.02 and the offset,
# their mean, 5 mV.
test cmrr-drive-offset "the offset cancels and the gain is the hand value" -body {
    set plus [outlay::cmrr::period_average {*}[cmrr_wave cmrr_plus] 20e-6 20e-6]
    set minus [outlay::cmrr::period_average {*}[cmrr_wave cmrr_minus] 20e-6 20e-6]
    list [format %.6f $plus] [format %.6f $minus] \
        [format %.6f [outlay::cmrr::drive_gain $plus $minus 0.1]] \
        [format %.6f [expr {($plus + $minus) / 2}]]
} -result {0.007000 0.003000 0.020000 0.005000}

test cmrr-drive-part-period "a record of one and a half periods after settling fails" -body {
    expect_error {outlay::cmrr::period_average {*}[cmrr_wave cmrr_plus_short] 20e-6 20e-6}
} -result "cmrr: the record from 2e-05 s to 5e-05 s holds 1.5 chopper periods, not a whole number"

test cmrr-drive-missing "a missing record fails" -body {
    expect_error {cmrr_wave cmrr_no_such}
} -match glob -result "waveform: cannot read*"

test cmrr-drive-zero "a drive of zero amplitude gives no gain" -body {
    expect_error {outlay::cmrr::drive_gain 0.007 0.003 0}
} -result "cmrr: the drive amplitude 0 is not positive"

# One-sigma figure of samples: 60 and 80 dB give ratios 1e-3 and 1e-4,
# whose rms is sqrt((1e-6 + 1e-8) / 2) = 7.1063e-4, or 62.967 dB
test cmrr-rms-hand "the rms figure of unequal samples is the hand value in both orders" -body {
    list [format %.3f [outlay::cmrr::rms_db {60 80}]] [format %.3f [outlay::cmrr::rms_db {80 60}]] \
        [format %.3f [outlay::cmrr::rms_db {70}]]
} -result {62.967 62.967 70.000}

test cmrr-rms-empty "no samples give no rms figure" -body {
    expect_error {outlay::cmrr::rms_db {}}
} -result "cmrr: no figures to take the rms of"

test cmrr-table-missing "a table of runs without their figures fails" -body {
    set folder [file join $scratch cmrr_runs]
    file delete -force $folder
    file mkdir $folder/tt_sample_1 $folder/tt_sample_2
    outlay::study::write $folder/tt_sample_1/command.log [join {"cmrr_db = 70" "cmrr_a_db = 70"
        "cmrr_b_db = 71" "cmrr_network_db = 72" "cmrr_inband_est_db = 120"} \n]
    outlay::study::write $folder/tt_sample_2/command.log "cmrr: ngspice failed\n"
    expect_error {rfia::cmrr::table $folder}
} -match glob -result "cmrr: */tt_sample_2/command.log holds no cmrr_a_db: cmrr: ngspice failed"

# Samples of 70 and 65 dB give an rms of 66.82 dB and 57.27 dB at three
# sigma; their network figures of 72 and 67 dB give 68.82 and 59.27 dB
test cmrr-table-worst "the table picks each corner's worst run" -body {
    set folder [file join $scratch cmrr_runs]
    outlay::study::write $folder/tt_sample_2/command.log [join {"cmrr_db = 65" "cmrr_a_db = 65"
        "cmrr_b_db = 66" "cmrr_network_db = 67" "cmrr_inband_est_db = 120"} \n]
    lindex [rfia::cmrr::table $folder] end
} -result "tt             2    65.00 ( 2)     67.00     66.82     57.27       68.82       59.27"

# In-band figure and its limit
test cmrr-inband-hand "the in-band figure is the ratio of the conversion gains" -body {
    format %.3f [outlay::cmrr::inband_db 6.3 -0.0063]
} -result 60.000

test cmrr-limit "a figure just under 60 dB fails and one just over passes" -body {
    list [outlay::cmrr::verdict 59.99 60] [outlay::cmrr::verdict 60.01 60] \
        [outlay::cmrr::verdict 60 60]
} -result {FAIL PASS PASS}

test cmrr-limit-garbled "a garbled figure cannot be judged" -body {
    expect_error {outlay::cmrr::verdict nan 60}
} -result "cmrr: 'nan' is not a number"

# Header of a mismatch sample
test cmrr-sample-header "a sample header takes the mismatch section and the seed" -body {
    set lines [outlay::study::sample_header "tt sample 7" tt typ typ 27 1.8 7]
    list [lindex $lines 0] [lindex $lines 1] [lrange $lines end-2 end] \
        [llength [lsearch -all -glob $lines ".include *"]]
} -result {{* tt sample 7} {.param MC_MM_SWITCH=1} {{.option seed=7} {.temp 27} {.param vdd=1.8}} 13}

test cmrr-sample-seed "a sample header without a seed fails" -body {
    expect_error {outlay::study::sample_header "tt" tt typ typ 27 1.8 0}
} -result "study: '0' is not a sample seed"

# The bench on the block. One R1 unit of half p 1 % longer gives a gain
# mismatch near 0.25 %, so (1 + G) / e = 11 / 0.0025, 72.9 dB, and the
# figure must fall within 1 dB of it in both phases.
test cmrr-bench-detuned "the bench reads a detuned R1 unit near the hand value" -body {
    set folder [file join $scratch cmrr_detuned]
    outlay::bench::spice_init $folder
    set header [outlay::study::write $folder/header.spice [join [outlay::study::header \
        "tt temp=27 vdd=1.8" tt typ typ 27 1.8] \n]\n]
    set text [string map {"XR1p1_1 ap r1p1_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4"
        "XR1p1_1 ap r1p1_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=177.154"} [block_text]]
    if {[string first l=177.154 $text] < 0} {
        return "the R1 unit to detune is not in the schematic"
    }
    set netlist [outlay::study::write $folder/cells.spice $text]
    set figures [outlay::cmrr::figures [rfia::cmrr::measure $folder $header $netlist 1.8]]
    set hand [expr {20 * log10(11 / 0.0025)}]
    lmap name {cmrr_a_db cmrr_b_db} {
        expr {abs([dict get $figures $name] - $hand) < 1}
    }
} -result {1 1}

test cmrr-bench-no-header "the bench fails when ngspice cannot read its header" -body {
    set folder [file join $scratch cmrr_no_header]
    outlay::bench::spice_init $folder
    set netlist [outlay::study::write $folder/cells.spice [block_text]]
    expect_error {rfia::cmrr::measure $folder $folder/no_such_header.spice $netlist 1.8}
} -match glob -result "cmrr: *"
