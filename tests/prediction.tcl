# Prediction check tests

source rfia/prediction.tcl

set prediction_limits [outlay::limits::read signoff/rfia.limits.toml]
set prediction_report [rfia::prediction::read_report doc/sizing.rst noise uVrms]
set prediction_scratch [file join $scratch prediction]
file mkdir $prediction_scratch

# Write a values file of the noise row at every point of the limits, each
# the committed prediction times a factor in dB; changes maps a point to
# its own dB, and leave names a point to drop
proc prediction_values {name db {changes {}} {leave ""}} {
    global prediction_limits prediction_report prediction_scratch
    set spec [dict get $prediction_limits specs noise]
    set lines [list row,where,value,unit,netlist]
    foreach corner [dict get $prediction_limits corners] {
        foreach temp [dict get $spec at temp] {
            foreach vdd [dict get $spec at vdd] {
                set where [rfia::sizing::describe [rfia::sizing::point $corner $temp $vdd]]
                if {$where eq $leave} {
                    continue
                }
                set shift [expr {[dict exists $changes $where] ? [dict get $changes $where] : $db}]
                set value [expr {[dict get $prediction_report $where] * pow(10, $shift / 20.0)}]
                lappend lines "noise,[dict get $corner name] temp=$temp vdd=$vdd,[format %.5f $value],uVrms,schematic"
            }
        }
    }
    set path [file join $prediction_scratch $name.csv]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Check a values file; return the count of values over 0.5 dB
proc prediction_failed {path} {
    global prediction_limits prediction_report
    set records [rfia::measured::read_values $path]
    lindex [rfia::prediction::check $prediction_limits $prediction_report $records noise 0.5] 1
}

set prediction_worst "ss, res high, cap high, 125 degC, 1.62 V"

test prediction-report "the committed report gives the noise row at all 42 points, 5.95 uVrms at its worst" -body {
    list [dict size $prediction_report] [dict get $prediction_report $prediction_worst]
} -result {42 5.95}

test prediction-within "every point 0.49 dB over or under the prediction passes" -body {
    list [prediction_failed [prediction_values above 0.49]] [prediction_failed [prediction_values below -0.49]]
} -result {0 0}

test prediction-past-above "one point 0.51 dB over the prediction fails, the rest at it" -body {
    prediction_failed [prediction_values one_above 0 [list $prediction_worst 0.51]]
} -result 1

test prediction-past-below "one point 0.51 dB under the prediction fails, the rest at it" -body {
    prediction_failed [prediction_values one_below 0 [list $prediction_worst -0.51]]
} -result 1

test prediction-decibels-hand "twice the predicted noise is 6.02 dB and half is -6.02 dB" -body {
    list [format %.2f [rfia::measured::difference 2.0 1.0 db]] [format %.2f [rfia::measured::difference 1.0 2.0 db]]
} -result {6.02 -6.02}

test prediction-missing-point "a values file without one point fails" -body {
    expect_error {prediction_failed [prediction_values missing 0 {} $prediction_worst]}
} -match glob -result "*no value of noise at $prediction_worst*"

test prediction-garbled-report "a predicted value of 5.6a fails" -body {
    expect_error {rfia::prediction::read_report tests/cases/prediction_report_garbled.rst noise uVrms}
} -match glob -result "*prediction_report_garbled.rst:10 is not a point with a number*"

test prediction-no-section "a report without the noise section fails" -body {
    expect_error {rfia::prediction::read_report tests/cases/prediction_report_no_noise.rst noise uVrms}
} -match glob -result "*has no section for the row noise"

test prediction-command "the command passes at the prediction, fails 1 dB over, and fails on a missing file" -body {
    set results {}
    foreach path [list [prediction_values same 0] [prediction_values over 1.0] $prediction_scratch/none.csv] {
        set code [catch {exec tclsh rfia/prediction.tcl -row noise -db 0.5 $path 2>@1} output]
        regsub {\nchild process exited abnormally$} $output {} output
        lappend results $code [lindex [split $output \n] end]
    }
    set results
} -match glob -result [list 0 "noise prediction: PASS" 1 "noise prediction: FAIL, 42 value(s) over the tolerance" \
    1 "prediction: FAIL, the check could not run"]
