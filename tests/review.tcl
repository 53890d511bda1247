# Design review checks

source outlay/study.tcl
source rfia/benches/load_shift.tcl
source rfia/benches/card_tc.tcl
set review_scratch [file join $scratch review]
file mkdir $review_scratch

proc review_case {name} {
    set channel [open tests/cases/$name r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the words of the copy's line that begins with a name
proc review_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# Linear resistor copy. The bias unit is 1.41/33.98 um at typ and tt, so
# weff = 1.41 - 0.056 = 1.354 um, the body at 25 degC is
# 2000 x (33.98 - 0.0592) / 1.354 = 50104.58 ohm and both heads are
# 2 x 188.2 / (1.354 + 1.41) = 136.18 ohm. The body's tc1 at 2000 ohm/sq is
# -1.47e-3 - 5e-7 x 2000 = -2.47e-3.
test review-copy-line "a known res_xhigh_po line becomes a body and heads with the card's coefficients" -body {
    set copy [outlay::study::card_resistors [review_case review_res.spice] tt typ]
    set body [review_line $copy RXRB_body]
    set heads [review_line $copy RXRB_heads]
    list [lrange $body 1 2] [expr {abs([lindex $body 3] / 50104.58 - 1) < 1e-6}] [lindex $body 4] \
        [lrange $heads 2 2] [expr {abs([lindex $heads 3] / 136.18 - 1) < 1e-4}] [lindex $heads 4] \
        [review_line $copy .model] [string match "*XRB vres vss vss sky130_fd_pr__res_xhigh_po*" $copy] \
        [string match "*XN2 vbp vbn vres vss*" $copy]
} -result {{vres xrb__body} 1 card_xhigh_body vss 1 card_xhigh_head {.model card_xhigh_body r tc1=-0.00247 tc2=2.7e-6 tnom=25.0} 0 1}

test review-copy-high "the high corner takes the high sheet and its coefficient" -body {
    # 2300 ohm/sq gives tc1 = -1.47e-3 - 5e-7 x 2300 = -2.62e-3
    set copy [outlay::study::card_resistors [review_case review_res.spice] ss high]
    list [expr {abs([lindex [review_line $copy RXRB_body] 3] / (50104.58 * 1.15) - 1) < 1e-3}] \
        [lindex [review_line $copy .model] 3]
} -result {1 tc1=-0.00262}

test review-copy-none "a netlist without res_xhigh_po fails" -body {
    expect_error {outlay::study::card_resistors [review_case review_no_res.spice] tt typ}
} -result "study: the netlist holds no sky130_fd_pr__res_xhigh_po instance"

test review-copy-garbled "a garbled resistor line fails" -body {
    list [expect_error {outlay::study::card_resistors [review_case review_res_garbled.spice] tt typ}] \
        [expect_error {outlay::study::card_resistors [review_case review_res_extra.spice] tt typ}]
} -result {{study: resistor XRB has 'w=1.4l', not w= or l= with a number} {study: resistor XRB has 'mult=2', not w= or l= with a number}}

test review-copy-corner "an unknown resistor corner fails" -body {
    expect_error {outlay::study::card_resistors [review_case review_res.spice] tt nokit}
} -result "study: unknown resistor corner 'nokit' (one of typ high low)"

# At 125 degC the body is 50104.58 x (1 - 2.47e-3 x 100 + 2.7e-6 x 100^2)
# = 50104.58 x 0.780 = 39081.57 ohm and the heads 136.18 x (1 - 4.3e-4 x 100
# - 1.3e-5 x 100^2) = 136.18 x 0.827 = 112.62 ohm, 39194.19 ohm in all. A
# tnom of 27 would read 0.5 % high, a tc1 of twice or of the other sign far off.
test review-copy-hot "the copy at 125 degC in ngspice is the hand value and outlay/resistor.tcl's card value" -body {
    set copy [outlay::study::card_resistors [review_case review_res.spice] tt typ]
    set lines [list "* bias unit at 125 degC" {*}[lsearch -all -inline -regexp [split $copy \n] {^(\.model|R)}] \
        "vtest vres 0 1" "vss vss 0 0" ".temp 125" ".control" "set num_threads=1" "op" \
        "let r = -1 / i(vtest)" "echo \"unit_ohm \$&r\"" "quit" ".endc" ".end"]
    outlay::study::write $review_scratch/hot/unit.sp [join $lines \n]\n
    set log [outlay::bench::run_ngspice $review_scratch/hot unit.sp review]
    if {![regexp -line {^unit_ohm (\S+)$} $log -> value]} {
        error "no unit_ohm line in the log"
    }
    set card [outlay::resistor::unit 1.41 33.98 -temp 125 -tc card]
    list [expr {abs($value / 39194.19 - 1) < 5e-4}] [expr {abs($value / $card - 1) < 1e-5}]
} -result {1 1}

# Header and width copy
test review-header-high "the header of a high corner swaps in the kit's high passive files" -body {
    set lines [outlay::study::header "ss_hot temp=125 vdd=1.62" ss high high 125 1.62]
    list [llength [lsearch -all $lines "*_nom.spice"]] [llength [lsearch -all $lines "*parameters_res_high.spice"]] \
        [llength [lsearch -all $lines "*res_high__cap_high.spice"]] [lrange $lines end-2 end]
} -result {0 1 1 {{.option seed=1} {.temp 125} {.param vdd=1.62}}}

test review-header-nokit "an unknown process fails" -body {
    expect_error {outlay::study::header "nokit" nokit typ typ 27 1.8}
} -result "study: the kit library has no section 'nokit'"

test review-width "the load width changes in rfia_ota only, and a missing load fails" -body {
    set text [outlay::study::cells {rfia/schematic/rfia_ota.spice}]
    set copy [outlay::study::scale_width $text rfia_ota {XL1P XL1N} 1.05]
    list [lrange [review_line $copy XL1P] 6 end] [lrange [review_line $copy XCO] 6 end] \
        [expect_error {outlay::study::scale_width $text rfia_ota {XL1P XL9} 0.95}]
} -result {{w=4.2 l=8 m=44 mult=44} {w=4 l=8 m=22 mult=22} {study: rfia_ota has no instance XL9}}

# Second-stage current against the design value of 5 uA, the output
# window 0.15 to 1.5 V
test review-current-bound "15 % passes just inside and fails just past, both signs" -body {
    set values [rfia::load_shift::values [review_case review_op_log.txt]]
    lmap current {5.7495e-6 5.7505e-6 4.2505e-6 4.2495e-6} {
        dict set values id_m2p $current
        dict set values id_m2n 5e-6
        dict get [rfia::load_shift::row $values 5e-6 {0.15 1.5}] result
    }
} -result {PASS FAIL PASS FAIL}

test review-current-worse "the worse side sets the error in both orders" -body {
    set values [rfia::load_shift::values [review_case review_op_log.txt]]
    set errors {}
    foreach {p n} {4.6e-6 5.2e-6 5.2e-6 4.6e-6} {
        dict set values id_m2p $p
        dict set values id_m2n $n
        lappend errors [format %.3f [dict get [rfia::load_shift::row $values 5e-6 {0.15 1.5}] error]]
    }
    set errors
} -result {-0.080 -0.080}

test review-output-window "an output common mode outside the window fails with the current inside" -body {
    set values [rfia::load_shift::values [review_case review_op_log.txt]]
    set results {}
    foreach level {0.04 0.85 1.6} {
        dict set values v_outp $level
        dict set values v_outn $level
        set row [rfia::load_shift::row $values 5e-6 {0.15 1.5}]
        lappend results [dict get $row current] [dict get $row result]
    }
    set results
} -result {PASS FAIL PASS PASS PASS FAIL}

test review-op-missing "an op log without a value or with a garbled one fails" -body {
    list [expect_error {rfia::load_shift::values [review_case review_op_missing_log.txt]}] \
        [expect_error {rfia::load_shift::values [review_case review_op_garbled_log.txt]}] \
        [expect_error {rfia::load_shift::values "dc v_dp 0.6 extra"}]
} -result {{load shift: ngspice printed no v_cmfb} {load shift: v_dn is garbled ('0.6z7')} {load shift: unparsed line 'dc v_dp 0.6 extra'}}

# Supply with the card's coefficients against the 60 uA row
test review-supply-bound "60 uA passes at the limit and fails just past it" -body {
    lmap value {59.9999 60 60.0001} {outlay::study::under $value 60}
} -result {PASS PASS FAIL}

test review-supply-worst "the worst of unequal figures is picked in both orders" -body {
    list [outlay::study::worst {40.8 47.5585}] [outlay::study::worst {47.5585 40.8}] \
        [outlay::study::worst {-6.3 5.0} magnitude] [outlay::study::worst {5.0 -6.3} magnitude]
} -result {1 0 0 1}

test review-supply-figure "the bench's figure is read, and a garbled or missing one fails" -body {
    list [rfia::card_tc::figure [review_case review_supply.txt]] \
        [expect_error {rfia::card_tc::figure [review_case review_supply_garbled.txt]}] \
        [expect_error {rfia::card_tc::figure [review_case review_supply_missing.txt]}] \
        [expect_error {outlay::study::worst {}}]
} -result {47.5585 {card tc: the supply figure '4x.5585' is garbled} {card tc: the supply bench printed 0 idd_ua lines} {study: no values to pick the worst from}}

test review-supply-csv "the CSV has signoff's header and one line a point" -body {
    rfia::card_tc::csv supply_current {{ff_cold temp=125 vdd=1.98} 47.5585 {tt temp=-40 vdd=1.62} 15.0993} uA card_tc
} -result "row,where,value,unit,netlist
supply_current,ff_cold temp=125 vdd=1.98,47.5585,uA,card_tc
supply_current,tt temp=-40 vdd=1.62,15.0993,uA,card_tc
"

test review-supply-csv-garbled "a garbled figure does not reach the CSV" -body {
    expect_error {rfia::card_tc::csv supply_current {{tt temp=27 vdd=1.8} nan} uA card_tc}
} -result "card tc: the figure at tt temp=27 vdd=1.8 is garbled ('nan')"

# Mismatch probe reading the netlists
test review-mismatch-pair "side A of the pair reads as 16 instances of 2 fingers, 32 in all" -body {
    set instances [outlay::mismatch::instances rfia/schematic/rfia_pair.spice X* dp]
    list [llength $instances] [outlay::mismatch::geometry $instances] [lindex $instances 0 2]
} -result {16 {pfet_01v8 12.5 1 32} {w=12.5 l=1 m=2 mult=2}}

test review-mismatch-missing "an instance the netlist lacks or a garbled parameter fails" -body {
    list [expect_error {outlay::mismatch::instances rfia/schematic/rfia_ota.spice XL9}] \
        [expect_error {outlay::mismatch::geometry {{XA1 pfet_01v8 {w=12.5 l=1 m=2x}}}}]
} -result {{mismatch: rfia/schematic/rfia_ota.spice holds no instance XL9} {mismatch: XA1 has the garbled parameter 'm=2x'}}

# The nfet card's factor at 4/0.5 um is (0.008 x 16 + 0.992) x
# (0.035 x 1.75 + 0.965) x (0.001 x 28 + 0.999) = 1.120 x 1.02625 x 1.027 = 1.18043
test review-mismatch-factor "the nfet card's geometry factor by hand, and none for the pfet" -body {
    list [format %.4f [outlay::mismatch::kit_factor nfet_01v8 4 0.5]] \
        [outlay::mismatch::kit_factor pfet_01v8 12.5 1]
} -result {1.1804 1.0}
