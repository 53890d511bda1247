# Measured page tests

source outlay/bench.tcl
source rfia/measured.tcl

set measured_sizes [outlay::sizefile::read rfia/sizes.tcl]
set measured_scratch [file join $scratch measured]
file mkdir $measured_scratch

# Run the generator on case files; return {exit-code output page-written}
proc measured_run {arguments} {
    global measured_scratch
    set page [file join $measured_scratch page.rst]
    file delete -force $page
    set code [catch {exec tclsh rfia/measured.tcl -label "test case" -out $page {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output [file exists $page]]
}

# Return the last line of a run's output
proc measured_message {result} {
    lindex [split [lindex $result 1] \n] end
}

# Generate the page of the tt cases once; the model runs at the six tt points
proc measured_case_page {} {
    global measured_scratch
    set page [file join $measured_scratch case_page.rst]
    if {![file exists $page]} {
        puts "measured: generating the page of the tt cases"
        exec tclsh rfia/measured.tcl -label "test case" -rows "gain supply_current" -corners tt \
            -card tests/cases/measured_card_tt.csv -card-label "test case, card copy" -out $page \
            tests/cases/measured_gain_tt.csv tests/cases/measured_supply_tt.csv 2>@1
    }
    set channel [open $page r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Return the page line of a point in the table under a heading
proc measured_line {heading point} {
    set lines [measured_case_page]
    set start [lsearch -exact $lines $heading]
    if {$start < 0} {
        return "no heading $heading"
    }
    set found [lsearch -inline -glob [lrange $lines $start end] "$point *"]
    return [regsub -all { +} $found " "]
}

# Refusals
test measured-missing-figure "a supply point missing from the values fails and writes no page" -body {
    set result [measured_run {-rows supply_current -corners tt tests/cases/measured_missing.csv}]
    list [lindex $result 0] [lindex $result 2] [measured_message $result]
} -result {1 0 {measured: no value of supply_current at tt, res typ, cap typ, 125 degC, 1.98 V; the page needs every point of the row}}

test measured-missing-row "values of the gain row alone fail when the page needs the supply row" -body {
    set result [measured_run {-rows "gain supply_current" -corners tt tests/cases/measured_gain_tt.csv}]
    list [lindex $result 0] [lindex $result 2] [measured_message $result]
} -result {1 0 {measured: the values hold no supply_current; give the run that measured it, or leave the row out of -rows}}

test measured-garbled "a value of 31.4O or nan fails and writes no page" -body {
    set results {}
    foreach {name value} {garbled 31.4O nan nan} {
        set result [measured_run [list -rows supply_current -corners tt tests/cases/measured_$name.csv]]
        lappend results [lindex $result 0] [lindex $result 2] [expr {[measured_message $result] eq
            "measured: tests/cases/measured_$name.csv:7 gives supply_current at 'tt temp=125 vdd=1.98' as '$value', which is not a finite decimal number"}]
    }
    set results
} -result {1 0 1 1 0 1}

test measured-unknown-corner "a where at an unknown corner fails and writes no page" -body {
    set result [measured_run {-rows supply_current -corners tt tests/cases/measured_unknown_corner.csv}]
    list [lindex $result 0] [lindex $result 2] [string match \
        "measured: tests/cases/measured_unknown_corner.csv:5 names an unknown corner 'tt_warm' *" \
        [measured_message $result]]
} -result {1 0 1}

test measured-no-header "a values file without its header fails and writes no page" -body {
    set result [measured_run {-rows supply_current -corners tt tests/cases/measured_no_header.csv}]
    list [lindex $result 0] [lindex $result 2] [measured_message $result]
} -result {1 0 {measured: tests/cases/measured_no_header.csv:1 is not the header 'row,where,value,unit,netlist'}}

test measured-unparsed "a line without its netlist field fails and writes no page" -body {
    set result [measured_run {-rows supply_current -corners tt tests/cases/measured_unparsed.csv}]
    list [lindex $result 0] [lindex $result 2] [string match \
        "measured: tests/cases/measured_unparsed.csv:4 is not a line of *" [measured_message $result]]
} -result {1 0 1}

test measured-three-phases "three gain values at one point fail" -body {
    set result [measured_run {-rows gain -corners tt tests/cases/measured_three_phases.csv}]
    list [lindex $result 0] [lindex $result 2] [measured_message $result]
} -result {1 0 {measured: 3 values of gain at tt, res typ, cap typ, -40 degC, 1.62 V, where the row has 2 a point}}

test measured-card-in-main "supply of the card's netlist among the schematic values fails" -body {
    set result [measured_run {-rows supply_current -corners tt tests/cases/measured_card_in_main.csv}]
    list [lindex $result 0] [lindex $result 2] [string match "*card_tc netlist, which is given with -card" \
        [measured_message $result]]
} -result {1 0 1}

test measured-card-no-cold "a card-coefficient copy without a -40 degC point fails" -body {
    set result [measured_run {-rows supply_current -corners tt -card tests/cases/measured_card_no_cold.csv
        -card-label "test case" tests/cases/measured_supply_tt.csv}]
    list [lindex $result 0] [lindex $result 2] [measured_message $result]
} -result {1 0 {measured: the card-coefficient supply has no value at -40 degC}}

test measured-no-label "a run without its label fails with the usage" -body {
    set page [file join $measured_scratch page.rst]
    file delete -force $page
    list [catch {exec tclsh rfia/measured.tcl -out $page tests/cases/measured_supply_tt.csv 2>@1} output] \
        [string match "usage: *" $output] [file exists $page]
} -result {1 1 0}

# Differences and marks
test measured-mark-gain-orders "a gain difference of 0.11 dB is marked and 0.09 dB is not, in either order" -body {
    set tolerance [dict get $rfia::measured::rows gain tolerance]
    set high {high 20.0 {20.11}}
    set low {low 20.0 {20.09}}
    set results {}
    foreach entries [list [list $high $low] [list $low $high]] {
        set compared [rfia::measured::compare $entries absolute $tolerance]
        lappend results [lmap mark [rfia::measured::marked $compared] {lindex $mark 0}] \
            [dict get [rfia::measured::largest $compared] where]
    }
    set results
} -result {high high high high}

test measured-mark-gain-below "a gain 0.11 dB under the model is marked and 0.09 dB under is not, in either order" -body {
    set high {high 20.0 {19.89}}
    set low {low 20.0 {19.91}}
    set results {}
    foreach entries [list [list $high $low] [list $low $high]] {
        set compared [rfia::measured::compare $entries absolute 0.1]
        lappend results [lmap mark [rfia::measured::marked $compared] {lindex $mark 0}] \
            [format %.2f [dict get [rfia::measured::largest $compared] value]]
    }
    set results
} -result {high -0.11 high -0.11}

test measured-largest-phases "the larger of two unequal phases is found in either order" -body {
    set results {}
    foreach values {{20.05 20.12} {20.12 20.05}} {
        set compared [rfia::measured::compare [list [list point 20.0 $values]] absolute 0.1]
        set top [rfia::measured::largest $compared]
        lappend results [dict get $top phase] [lmap mark [rfia::measured::marked $compared] {lindex $mark 1}]
    }
    set results
} -result {2 2 1 1}

test measured-difference-percent "the supply difference is measured less predicted, in percent of the prediction" -body {
    # 24.00 uA against 22.64669 uA: 1.35331 / 22.64669 = +5.976 %
    list [format %.3f [rfia::measured::difference 24.00 22.64669 percent]] \
        [format %.3f [rfia::measured::difference 20.11 20.0 absolute]]
} -result {5.976 0.110}

# Page of the tt cases
test measured-page-supply "the supply at tt, 27 degC, 1.62 V is compared with the flat figure by hand" -body {
    # Model at this point (make size): flat 23.57867 uA, card 23.70039 uA.
    # The case gives 24.98 uA: (24.98 - 23.57867) / 23.57867 = +5.94 %, over
    # 5 %. Against the card figure it would be +5.40 %, twice the
    # difference +11.89 % and the sign swapped -5.94 %.
    measured_line supply_current "tt, res typ, cap typ, 27 degC, 1.62 V"
} -result {tt, res typ, cap typ, 27 degC, 1.62 V 23.58 23.70 24.98 +5.94 over}

test measured-page-card "the card copy at tt, -40 degC, 1.62 V is compared with the card figure by hand" -body {
    # Card figure 15.67137 uA; the case gives 14.85 uA:
    # (14.85 - 15.67137) / 15.67137 = -5.24 %, over 5 %
    measured_line "Supply with the card's coefficient" "tt, res typ, cap typ, -40 degC, 1.62 V"
} -result {tt, res typ, cap typ, -40 degC, 1.62 V 15.67 14.85 -5.24 over}

test measured-page-phases "a gain point with two values keeps both, and one value stands for both phases" -body {
    list [measured_line gain "tt, res typ, cap typ, -40 degC, 1.62 V"] \
        [measured_line gain "tt, res typ, cap typ, 125 degC, 1.62 V"]
} -result {{tt, res typ, cap typ, -40 degC, 1.62 V 19.982 19.981 19.870 -0.001 -0.112 over} {tt, res typ, cap typ, 125 degC, 1.62 V 19.974 19.978 as phase 1 +0.004 as phase 1}}

test measured-page-marked "the marked section lists the three points over their tolerance" -body {
    set lines [measured_case_page]
    lsearch -all -inline -glob $lines "- *"
} -result {{- gain at tt, res typ, cap typ, -40 degC, 1.62 V, phase 2: -0.112 dB} {- supply_current at tt, res typ, cap typ, 27 degC, 1.62 V: +5.94 %} {- supply_current, card copy, at tt, res typ, cap typ, -40 degC, 1.62 V: -5.24 %}}

test measured-page-generated "the page names its generator, its runs and says do not edit" -body {
    set lines [measured_case_page]
    list [expr {[lsearch -glob $lines "*Generated by rfia/measured.tcl*"] >= 0}] \
        [expr {[lsearch -glob $lines "*do not edit*"] >= 0}] \
        [llength [lsearch -all -regexp $lines {^tests/cases/measured_\w+\.csv +test case}]]
} -result {1 1 3}

# Flat-resistor supply of the model
test measured-flat-resistor-hand "the flat bias resistor holds its body at 25 degC and the card's is higher when cold, lower when hot" -body {
    set w [dict get $measured_sizes bias.r_w]
    set l [dict get $measured_sizes bias.r_l]
    set devices [rfia::sizing::devices $measured_sizes]
    set results {}
    foreach temp {-40 125} {
        set point [dict create process tt res typ cap typ temp $temp vdd 1.62]

        # Body 2000 ohm/sq over the effective width, held at 25 degC, with
        # the heads' -4.3e-4 and -1.3e-5; the card scales the body by
        # 1 - 2.47e-3 dT + 2.7e-6 dT^2
        set delta [expr {$temp - 25.0}]
        set weff [expr {$w - 0.056}]
        set body [expr {2000.0 * ($l - 0.0592) / $weff}]
        set heads [expr {2 * 188.2 / ($weff + 1.41) * (1 - 4.3e-4 * $delta - 1.3e-5 * $delta ** 2)}]
        set card [expr {$body * (1 - 2.47e-3 * $delta + 2.7e-6 * $delta ** 2) + $heads}]
        set flat [dict get [rfia::sizing::resistances $measured_sizes $point ngspice] bias]
        lappend results [expr {abs($flat / ($body + $heads) - 1) < 1e-6}] \
            [expr {abs([dict get [rfia::sizing::resistances $measured_sizes $point] bias] / $card - 1) < 1e-6}]

        # Lower resistance, more current
        set solution [rfia::sizing::solve_point $measured_sizes $devices $point]
        set supply_flat [rfia::sizing::flat_supply $measured_sizes $devices $point]
        lappend results [expr {$supply_flat > [dict get $solution supply] ? "flat higher" : "card higher"}]
    }
    set results
} -result {1 1 {flat higher} 1 1 {card higher}}

test measured-flat-ngspice "the flat supply figure matches an ngspice .op of the block at tt, 1.62 V, 27 and -40 degC" -body {
    set folder [file join $measured_scratch ngspice]
    file mkdir $folder
    set lines [list "* rfia supply at tt, 1.62 V, 27 and -40 degC" ".lib [outlay::bench::kit_lib] tt" ".temp 27"]
    foreach cell {rfia_pair rfia_res rfia_chop rfia_ota rfia_bias rfia} {
        lappend lines ".include [file normalize rfia/schematic/$cell.spice]"
    }
    lappend lines "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" "vdd vdd 0 1.62" "vocm vocm 0 0.9" \
        "vinp inp 0 0.3" "vinn inn 0 0.3" "vchop chop 0 1.62" "vchopb chopb 0 0" \
        "cloadp outp 0 2p" "cloadn outn 0 2p" ".nodeset v(outp)=0.9 v(outn)=0.9" \
        ".control" "set num_threads=1" \
        "op" "let idd = -i(vdd)" {echo "idd 27 $&idd"} \
        "option temp=-40" "op" "let idd = -i(vdd)" {echo "idd -40 $&idd"} ".endc" ".end"
    set channel [open [file join $folder supply.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set log [with_fixture measured_flat_ngspice {
        outlay::bench::run_ngspice $folder supply.sp measured-flat-ngspice
    }]

    # Model and ngspice at each temperature
    set devices [rfia::sizing::devices $measured_sizes]
    set results {}
    foreach temp {27 -40} {
        if {![regexp -line "^idd $temp (\\S+)\$" $log -> measured] || ![outlay::bench::is_number $measured]} {
            return "ngspice printed no supply at $temp degC"
        }
        set point [dict create process tt res typ cap typ temp $temp vdd 1.62]
        set flat [rfia::sizing::flat_supply $measured_sizes $devices $point]
        set card [dict get [rfia::sizing::solve_point $measured_sizes $devices $point] supply]
        lappend results [expr {abs($measured / $flat - 1) < 0.01}] \
            [expr {abs($measured / $card - 1) > 0.1 ? "card off" : "card near"}]
    }
    set results
} -result {1 {card near} 1 {card off}}

# Noise row and its parts
proc measured_noise_page {runs} {
    global measured_scratch
    set page [file join $measured_scratch noise_page.rst]
    file delete -force $page
    set code [catch {exec tclsh rfia/measured.tcl -label "test case" -rows noise -corners tt \
        -noise-runs $runs -out $page tests/fixtures/noise_values_tt.csv 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set text ""
    if {[file exists $page]} {
        set channel [open $page r]
        set text [read $channel]
        close $channel
    }
    return [list $code [lindex [split $output \n] end] $text]
}

# Copy the tt noise runs into run folders as signoff leaves them, each
# command.txt of the fixture as command.log, with the log of one point
# changed by a string map
proc measured_noise_runs {name {point ""} {map {}}} {
    global measured_scratch
    set folder [file join $measured_scratch $name]
    file delete -force $folder
    foreach run [glob -type d -directory tests/fixtures/noise_runs_tt *] {
        file mkdir [file join $folder [file tail $run]]
        file copy [file join $run command.txt] [file join $folder [file tail $run] command.log]
    }
    if {$point eq ""} {
        return $folder
    }
    set log [file join $folder $point command.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set channel [open $log w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $folder
}

test measured-noise-mark-orders "a noise point 0.51 dB over or under the model is marked and 0.49 dB is not" -body {
    set predicted 5.0
    set results {}
    foreach db {0.51 0.49 -0.51 -0.49} {
        set value [expr {$predicted * pow(10, $db / 20.0)}]
        lappend results [lindex [rfia::measured::compare [list [list here $predicted [list $value]]] db 0.5] 0 4]
    }
    set results
} -result {1 0 1 0}

test measured-noise-page "the tt noise page compares 5.7656 uVrms with the model and lists every part" -body {
    set limits [outlay::limits::read signoff/rfia.limits.toml]
    dict set limits specs noise corners tt
    set predicted [dict get [rfia::network::evaluate $measured_sizes $limits noise] \
        figures "tt, res typ, cap typ, 27 degC, 1.62 V" noise]
    lassign [measured_noise_page [measured_noise_runs whole]] code message text
    set lines [split $text \n]
    set row [lsearch -inline -glob $lines "tt, res typ, cap typ, 27 degC, 1.62 V  *5.77 *"]
    set difference [format %+.2f [expr {20 * log10(5.7656e-6 / $predicted)}]]
    set part [lsearch -inline -glob [lrange $lines [lsearch $lines "Noise by part"] end] \
        "tt, res typ, cap typ, 27 degC, 1.62 V*"]
    list $code [expr {[lindex $row end] eq $difference}] [regexp { / 3\.46 } $part] [regexp {0\.0001$} $part]
} -result {0 1 1 1}

test measured-noise-part-missing "a noise run without its pair line fails and writes no page" -body {
    set runs [measured_noise_runs no_pair tt_temp_27_vdd_1.62 {"vn_pair_uv = 3.4600\n" ""}]
    lrange [measured_noise_page $runs] 0 2
} -match glob -result {1 {*tt_temp_27_vdd_1.62/command.log has no vn_pair_uv} {}}

test measured-noise-part-garbled "a noise part of 3.4x fails and writes no page" -body {
    set runs [measured_noise_runs garbled tt_temp_27_vdd_1.62 {"vn_pair_uv = 3.4600\n" "vn_pair_uv = 3.4x\n"}]
    lrange [measured_noise_page $runs] 0 2
} -match glob -result {1 {*gives vn_pair_uv as '3.4x', which is not a number} {}}

test measured-noise-run-name "a noise run folder not named CORNER_temp_T_vdd_V fails" -body {
    set runs [measured_noise_runs renamed tt_temp_27_vdd_1.62 {}]
    file rename [file join $runs tt_temp_27_vdd_1.62] [file join $runs tt_27]
    lrange [measured_noise_page $runs] 0 1
} -match glob -result {1 {*the noise run folder tt_27 is not CORNER_temp_T_vdd_V}}

# CMRR row of mismatch samples
test measured-three-sigma-hand "samples of 60 dB give a 3 sigma figure of 50.46 dB, and 60 and 66 dB give 52.49 dB in either order" -body {
    list [format %.2f [rfia::measured::three_sigma_db {60 60}]] \
        [format %.2f [rfia::measured::three_sigma_db {60 66}]] \
        [format %.2f [rfia::measured::three_sigma_db {66 60}]] \
        [format %.2f [expr {-20 * log10(3 * sqrt((1e-6 + pow(10, -6.6)) / 2))}]]
} -result {50.46 52.49 52.49 52.49}

test measured-cmrr-mark "a 3 sigma figure 3.1 dB over or under the model is marked and 2.9 dB is not" -body {
    set results {}
    foreach shift {3.1 2.9 -3.1 -2.9} {
        lappend results [lindex [rfia::measured::compare [list [list here 62.9 [list [expr {62.9 + $shift}]]]] \
            absolute 3.0] 0 4]
    }
    set results
} -result {1 0 1 0}

test measured-cmrr-page "the tt cmrr page gives the samples' 3 sigma figure and the worst of the 30" -body {
    set page [file join $measured_scratch cmrr_page.rst]
    exec tclsh rfia/measured.tcl -label "test case" -rows cmrr -corners tt -out $page \
        tests/fixtures/cmrr_values_tt.csv 2>@1
    set values [lmap record [rfia::measured::read_values tests/fixtures/cmrr_values_tt.csv] {
        dict get $record value
    }]
    set channel [open $page r]
    set line [lsearch -inline -glob [split [read $channel] \n] "tt, res typ, cap typ, 27 degC, 1.8 V *"]
    close $channel
    set cells [regexp -all -inline {\S+} [string range $line 36 end]]
    list [expr {[lindex $cells 1] eq [format %.1f [rfia::measured::three_sigma_db $values]]}] \
        [lindex $cells 3] [expr {[lindex $cells 4] eq [format %.1f [tcl::mathfunc::min {*}$values]]}]
} -result {1 30 1}

test measured-cmrr-missing-sample "29 samples at a corner fail" -body {
    set path [file join $measured_scratch cmrr_29.csv]
    set channel [open tests/fixtures/cmrr_values_tt.csv r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 end-1]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lrange [measured_run [list -rows cmrr -corners tt $path]] 0 1
} -match glob -result {1 {*29 values of cmrr at tt, res typ, cap typ, 27 degC, 1.8 V, where the row has 30 samples*}}

test measured-cmrr-sample-garbled "a where of 'tt sample x' fails" -body {
    set path [file join $measured_scratch cmrr_garbled.csv]
    set channel [open tests/fixtures/cmrr_values_tt.csv r]
    set text [string map {"tt sample 7," "tt sample x,"} [read $channel]]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lrange [measured_run [list -rows cmrr -corners tt $path]] 0 1
} -match glob -result {1 {*has a where that is not 'CORNER temp=T vdd=V' or 'CORNER sample N': 'tt sample x'*}}
