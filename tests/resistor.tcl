# Resistor unit tests

source outlay/bench.tcl
source outlay/resistor.tcl
source outlay/study.tcl

set resistor_folder [file join $scratch resistor]
set resistor_units {{0.35 20} {1.41 169.2} {5.73 400} {5.73 0.5}}
set resistor_corners {typ high low}
set resistor_temps {27 -40 125}

# Return the relative difference of two values
proc resistor_offset {value reference} {
    return [expr {($value - $reference) / double($reference)}]
}

# Return the cards of a kit section with the passive files of a res corner
# swapped in, as the sign-off tool does, each include reached through the
# run folder's kit link
proc resistor_section {process res} {
    set folder [file dirname [outlay::bench::kit_lib]]
    return [lmap card [outlay::study::kit_section $process $res $res] {
        string map [list "$folder/" kit/] $card
    }]
}

# Return the deck lines that measure every unit of one corner at every
# temperature, naming each value r_CORNER_TEMP_INDEX
proc resistor_measures {res} {
    global resistor_units resistor_temps
    set lines {}
    foreach temp $resistor_temps {
        lappend lines "option temp=$temp" "op"
        set tag [string map {- m} $temp]
        for {set index 1} {$index <= [llength $resistor_units]} {incr index} {
            lappend lines "let r_${res}_${tag}_$index = 1m/abs(i(v$index))" \
                "print r_${res}_${tag}_$index"
        }
    }
    return $lines
}

# Write the kit deck: typ is the deck's own circuit, high and low follow as
# circuits of their own, each from the tt section with its passive files
# swapped in. circbyline lowercases its lines, so every include goes
# through a lowercase link to the kit in the run folder.
proc resistor_deck {folder} {
    global resistor_units
    file mkdir $folder
    file delete $folder/kit
    file link -symbolic $folder/kit [file dirname [outlay::bench::kit_lib]]

    set units {}
    set index 0
    foreach unit $resistor_units {
        lassign $unit w l
        incr index
        lappend units "v$index a$index 0 1m" \
            "x$index a$index 0 0 sky130_fd_pr__res_xhigh_po w=$w l=$l"
    }

    set lines [list "* res_xhigh_po units at typ, high and low" \
        {*}[resistor_section tt typ] ".option seed=1" ".temp 27" {*}$units \
        ".control" "set num_threads=1" {*}[resistor_measures typ]]
    foreach res {high low} {
        foreach card [list "* res_xhigh_po units at $res" \
                {*}[resistor_section tt $res] ".option seed=1" ".temp 27" {*}$units ".end"] {
            lappend lines "circbyline $card"
        }
        lappend lines {*}[resistor_measures $res]
    }
    lappend lines "quit" ".endc" ".end"

    set channel [open $folder/units.sp w]
    puts $channel [join $lines \n]
    close $channel
}

# Read every unit value of an ngspice log into a dict keyed by
# {corner temp index}
proc resistor_values {log} {
    global resistor_units resistor_corners resistor_temps
    set printed {}
    foreach line [split $log \n] {
        if {[regexp {^(r_\S+) = (\S+)$} [string trim $line] -> name value]} {
            dict set printed $name $value
        }
    }
    set values {}
    foreach res $resistor_corners {
        foreach temp $resistor_temps {
            set tag [string map {- m} $temp]
            for {set index 1} {$index <= [llength $resistor_units]} {incr index} {
                set name r_${res}_${tag}_$index
                if {![dict exists $printed $name]} {
                    error "resistor values: ngspice printed no $name"
                }
                set value [dict get $printed $name]
                if {![outlay::resistor::number $value] || $value <= 0} {
                    error "resistor values: $name = '$value' is garbled"
                }
                dict set values [list $res $temp $index] $value
            }
        }
    }
    return $values
}

# Run the kit deck once and keep its values, or its error
proc resistor_kit_values {} {
    global resistor_folder resistor_kit
    if {![info exists resistor_kit]} {
        puts "resistor: running the kit deck in $resistor_folder"
        set resistor_kit [list [catch {
            resistor_deck $resistor_folder
            resistor_values [outlay::bench::run_ngspice $resistor_folder units.sp resistor]
        } result] $result]
    }
    lassign $resistor_kit code result
    if {$code} {
        error $result
    }
    return $result
}

# Return every unit whose model value is off ngspice's by more than a bound
proc resistor_against_kit {temps tc bound} {
    global resistor_units resistor_corners
    set values [resistor_kit_values]
    set outside {}
    foreach res $resistor_corners {
        foreach temp $temps {
            set index 0
            foreach unit $resistor_units {
                incr index
                set kit [dict get $values [list $res $temp $index]]
                set model [outlay::resistor::unit {*}$unit -res $res -temp $temp -tc $tc]
                set offset [resistor_offset $model $kit]
                if {abs($offset) > $bound} {
                    lappend outside [format "%s %s degC %s: %.1f against %.1f ohm" \
                        $res $temp [join $unit /] $model $kit]
                }
            }
        }
    }
    return $outside
}

# Read the small ngspice log of a complete run
proc resistor_log_case {} {
    set channel [open tests/cases/resistor_units_log.txt r]
    set text [read $channel]
    close $channel
    return $text
}

# Fixed widths
test resistor-widths "the widths are the ones the layout generator draws" -body {
    outlay::resistor::widths
} -result {0.35 0.69 1.41 2.85 5.73}

# Hand value
test resistor-hand-125 "a 1.41/169.2 um unit at typ, tt, 125 degC is the hand value" -body {
    # leff = 169.2 - 0.0592 = 169.1408 um, weff = 1.41 - 0.056 = 1.354 um
    # body = 2000 * 169.1408 / 1.354 = 249838.6 ohm
    # body tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3, so at 100 K over tnom
    # the body scales by 1 - 0.247 + 0.027 = 0.78 to 194874.1 ohm
    # head = 188.2 / (1.354 + 1.41) = 68.09 ohm, scaled by
    # 1 - 0.043 - 0.13 = 0.827 to 56.31 ohm
    # unit = 194874.1 + 2 * 56.31 = 194986.8 ohm
    set hand [expr {2000 * 169.1408 / 1.354 * 0.78 + 2 * 188.2 / 2.764 * 0.827}]
    set model [outlay::resistor::unit 1.41 169.2 -res typ -process tt -temp 125]
    list [format %.1f $model] [expr {abs([resistor_offset $model $hand]) < 1e-9}]
} -result {194986.8 1}

test resistor-defaults "the defaults are typ, tt, 27 degC and the card coefficients" -body {
    expr {[outlay::resistor::unit 1.41 169.2]
        == [outlay::resistor::unit 1.41 169.2 -res typ -process tt -temp 27 -tc card]}
} -result 1

test resistor-process "the process moves the unit only by the card's sw_polycd, thinner at ff" -body {
    set typical [outlay::resistor::unit 1.41 169.2]
    set slow [outlay::resistor::unit 1.41 169.2 -process ss]
    set fast [outlay::resistor::unit 1.41 169.2 -process ff]
    list [expr {$slow < $typical && $typical < $fast}] \
        [expr {abs([resistor_offset $slow $typical]) < 1e-7}] \
        [expr {[outlay::resistor::unit 1.41 169.2 -process sf] == $typical}] \
        [expr {[outlay::resistor::unit 1.41 169.2 -process fs] == $typical}]
} -result {1 1 1 1}

# Kit values
test resistor-kit-27 "every unit at typ, high and low is the kit's .op value at 27 degC within 0.5 %" -body {
    resistor_against_kit 27 ngspice 0.005
} -result {}

test resistor-card-27 "the card value is 0.3 to 0.6 % under the kit's at 27 degC, by the body's coefficient over 2 K" -body {
    set values [resistor_kit_values]
    set outside {}
    foreach res $resistor_corners {
        set index 0
        foreach unit $resistor_units {
            incr index
            set offset [resistor_offset [outlay::resistor::unit {*}$unit -res $res] \
                [dict get $values [list $res 27 $index]]]
            if {$offset < -0.006 || $offset > -0.003} {
                lappend outside [format "%s %s: %+.3f %%" $res [join $unit /] [expr {100 * $offset}]]
            }
        }
    }
    set outside
} -result {}

test resistor-kit-corners "the high and low kit values are 15 % off typ, so the corner files were swapped in" -body {
    set values [resistor_kit_values]
    set typical [dict get $values {typ 27 2}]
    list [format %.3f [expr {[dict get $values {high 27 2}] / $typical}]] \
        [format %.3f [expr {[dict get $values {low 27 2}] / $typical}]]
} -result {1.150 0.850}

test resistor-kit-125 "the ngspice coefficients give the kit's value at 125 and -40 degC within 0.5 %" -body {
    resistor_against_kit {125 -40} ngspice 0.005
} -result {}

test resistor-kit-body-still "the kit's body does not move with temperature where the card's does" -body {
    set values [resistor_kit_values]
    set moved {}
    foreach res $resistor_corners {
        # Take the three long units only, whose heads are under 0.2 % of the value
        foreach index {1 2 3} {
            set cool [dict get $values [list $res 27 $index]]
            foreach temp {-40 125} {
                set offset [resistor_offset [dict get $values [list $res $temp $index]] $cool]
                if {abs($offset) > 1e-3} {
                    lappend moved "$res $temp degC unit $index: [format %.4f $offset]"
                }
            }
        }
    }
    set card [resistor_offset [outlay::resistor::unit 1.41 169.2 -temp 125] \
        [outlay::resistor::unit 1.41 169.2 -temp 27]]
    list $moved [expr {$card < -0.2}]
} -result {{} 1}

# Length
test resistor-length-high "length inverts unit at high, ss, -40 degC" -body {
    set value [outlay::resistor::unit 1.41 169.2 -res high -process ss -temp -40]
    format %.6f [outlay::resistor::length 1.41 $value -res high -process ss -temp -40]
} -result 169.200000

test resistor-length-low "length inverts unit at low, ff, 125 degC with either coefficient" -body {
    set lengths {}
    foreach tc {card ngspice} {
        set value [outlay::resistor::unit 0.35 20 -res low -process ff -temp 125 -tc $tc]
        lappend lengths [format %.6f \
            [outlay::resistor::length 0.35 $value -res low -process ff -temp 125 -tc $tc]]
    }
    set lengths
} -result {20.000000 20.000000}

test resistor-length-linear "the value is linear in length" -body {
    set short [outlay::resistor::unit 2.85 10 -res high]
    set long [outlay::resistor::unit 2.85 30 -res high]
    set middle [outlay::resistor::unit 2.85 20 -res high]
    expr {abs([resistor_offset $middle [expr {($short + $long) / 2}]]) < 1e-12}
} -result 1

test resistor-length-heads "a value just above the two heads is taken, the heads alone are not" -body {
    set heads [outlay::resistor::unit 1.41 0.0592000001]
    list [expr {[outlay::resistor::length 1.41 [expr {$heads + 1}]] > 0.0592}] \
        [expr {[string match "resistor: * is not above the two heads*" \
            [expect_error {outlay::resistor::length 1.41 [expr {$heads - 0.01}]}]]}]
} -result {1 1}

test resistor-length-garbled "a value that is not a number fails" -body {
    expect_error {outlay::resistor::length 1.41 250k}
} -result "resistor: '250k' is not a resistance"

test resistor-length-width "length refuses a width off the drawn set" -body {
    expect_error {outlay::resistor::length 1.42 250000}
} -match glob -result "resistor: width 1.42 um is not one of the drawn widths*"

# Mismatch and capacitance
test resistor-sigma-one "one 1.41/169.2 um unit has a sigma of 0.0464 / 15.446" -body {
    format %.7f [outlay::resistor::sigma 1.41 169.2]
} -result 0.0030041

test resistor-sigma-four "four units in series halve the sigma of one" -body {
    format %.7f [outlay::resistor::sigma 1.41 169.2 4]
} -result 0.0015020

test resistor-sigma-count "a unit count of zero, a fraction or a word fails" -body {
    list [expect_error {outlay::resistor::sigma 1.41 169.2 0}] \
        [expect_error {outlay::resistor::sigma 1.41 169.2 2.5}] \
        [expect_error {outlay::resistor::sigma 1.41 169.2 four}]
} -result {{resistor: '0' is not a unit count} {resistor: '2.5' is not a unit count} {resistor: 'four' is not a unit count}}

test resistor-sigma-size "sigma refuses a width off the set and a length at the heads" -body {
    list [expect_error {outlay::resistor::sigma 1.40 169.2}] \
        [expect_error {outlay::resistor::sigma 1.41 0.0592}]
} -match glob -result {{resistor: width 1.40 um is not one of*} {resistor: length 0.0592 um is not above*}}

test resistor-body-cap "a 1.41/169.2 um body has 0.106 fF/um2 over 238.57 um2" -body {
    format %.4e [outlay::resistor::body_area_cap 1.41 169.2]
} -result 2.5289e-14

test resistor-body-cap-size "the body capacitance refuses a width off the set and a garbled length" -body {
    list [expect_error {outlay::resistor::body_area_cap 1.42 169.2}] \
        [expect_error {outlay::resistor::body_area_cap 1.41 169.2um}]
} -match glob -result {{resistor: width 1.42 um is not one of*} {resistor: '169.2um' is not a length}}

# Refusals
test resistor-width-above "a width 10 nm above a drawn width fails, naming the set" -body {
    expect_error {outlay::resistor::unit 1.42 169.2}
} -result "resistor: width 1.42 um is not one of the drawn widths (0.35 0.69 1.41 2.85 5.73)"

test resistor-width-below "a width 10 nm below a drawn width fails" -body {
    expect_error {outlay::resistor::unit 1.40 169.2}
} -match glob -result "resistor: width 1.40 um is not one of the drawn widths*"

test resistor-width-garbled "a width that is not a number fails" -body {
    expect_error {outlay::resistor::unit 1.41um 169.2}
} -match glob -result "resistor: width 1.41um um is not one of the drawn widths*"

test resistor-length-limit "a length of 0.0592 um fails and 0.0593 um is taken" -body {
    list [expect_error {outlay::resistor::unit 1.41 0.0592}] \
        [expr {[outlay::resistor::unit 1.41 0.0593] > 0}]
} -result {{resistor: length 0.0592 um is not above the card's 0.0592 um} 1}

test resistor-length-not-number "a length with a unit or of infinity fails" -body {
    list [expect_error {outlay::resistor::unit 1.41 169.2u}] \
        [expect_error {outlay::resistor::unit 1.41 inf}]
} -result {{resistor: '169.2u' is not a length} {resistor: 'inf' is not a length}}

test resistor-temp-not-number "a temperature with a unit or of nan fails" -body {
    list [expect_error {outlay::resistor::unit 1.41 169.2 -temp 27C}] \
        [expect_error {outlay::resistor::unit 1.41 169.2 -temp nan}]
} -result {{resistor: '27C' is not a temperature} {resistor: 'nan' is not a temperature}}

test resistor-res-nokit "an unknown resistor corner fails" -body {
    expect_error {outlay::resistor::unit 1.41 169.2 -res nokit}
} -result "resistor: unknown resistor corner 'nokit' (one of typ high low)"

test resistor-process-nokit "an unknown process corner fails" -body {
    expect_error {outlay::resistor::unit 1.41 169.2 -process nokit}
} -result "resistor: unknown process corner 'nokit' (one of tt ss ff sf fs)"

test resistor-tc-unknown "an unknown coefficient set fails" -body {
    expect_error {outlay::resistor::unit 1.41 169.2 -tc nokit}
} -result "resistor: unknown temperature coefficient 'nokit' (card or ngspice)"

test resistor-option-unknown "an unknown option and an option without a value fail" -body {
    list [expect_error {outlay::resistor::unit 1.41 169.2 -corner typ}] \
        [expect_error {outlay::resistor::unit 1.41 169.2 -res high -temp}]
} -result {{resistor: unknown option '-corner' (-res, -process, -temp or -tc)} {resistor: option -temp has no value}}

# Deck helpers
test resistor-section-high "the high section swaps in the kit's high passive files" -body {
    set cards [resistor_section tt high]
    list [llength [lsearch -all $cards "*res_nom*"]] \
        [llength [lsearch -all $cards "*parameters_res_high.spice"]] \
        [llength [lsearch -all $cards "*res_high__cap_high.spice"]] \
        [llength [lsearch -all $cards "*parameters_cap_high.spice"]]
} -result {0 1 1 1}

test resistor-section-nokit "a section the kit does not have fails" -body {
    expect_error {resistor_section nokit typ}
} -result "study: the kit library has no section 'nokit'"

test resistor-values-case "the reader takes every value of a complete log" -body {
    set values [resistor_values [resistor_log_case]]
    list [dict size $values] [dict get $values {high 125 3}]
} -result {36 1.621685e+05}

test resistor-values-missing "the reader fails on a log without one value" -body {
    set log [regsub -line {^r_low_m40_2 = .*$} [resistor_log_case] ""]
    expect_error {resistor_values $log}
} -result "resistor values: ngspice printed no r_low_m40_2"

test resistor-values-garbled "the reader fails on a garbled value" -body {
    set log [regsub -line {^(r_typ_27_1 = ).*$} [resistor_log_case] {\1nan}]
    expect_error {resistor_values $log}
} -result "resistor values: r_typ_27_1 = 'nan' is garbled"
